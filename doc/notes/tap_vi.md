# tap_vi

The tap turns one pixel voltage into a signed current for its ladder. Transmission gates driven by SGN and the cell's own inverter route VIN and VREF to the two input gates (VA, VB), swapped when SGN is high. Each gate drives an nfet_01v8_lvt W=5 L=2, the same device as the bias block's VT0 replica, and RDEG (nine res_high_po units W=0.69 L=13.14) joins the two sources. Each input device is fed from the top by IB = 4.5 uA. A local loop holds its current at IB: the drain drives a wide lvt level-shift follower whose source is the tail gate, so the source follows the gate with slope 1/n and the signal current i = (VA - VB)/(n RDEG) flows in RDEG. The tails carry IB - i and IB + i.

Each tail gate also drives a copy of the same size. Copy A sinks IB - i from IOUT. Copy B, held near VT0 by an lvt cascode with its gate on VREF, feeds a PMOS mirror that sources IB + i into IOUT, so IOUT carries 2i.

The cell differs from the first cut in these points:

- Top sources. Each half is three pfet_01v8 W=4 L=4 units, each with its own res_high_po (W=0.69 L=120, about 0.1 V at 1.5 uA), gated from a local reference of two identical units pulled by three cascoded NB units. The reference's noise and mismatch reach both halves alike and cancel at IOUT. There is no room for a cascode above DA at ss_cold, so the resistor gives the output resistance. PB and PBC are no longer used by the tap, and the ports stay.
- Tails and copies are nfet_01v8 W=16 L=2, each over one RDEG unit (45 mV at IB). W=16 keeps the tail saturated at 0.18 V and 7 uA (ss_cold, VIN = 0.8 V).
- Level shifts are lvt W=20 L=0.5 on four NB units. The wide follower lowers DA by about 70 mV, which the degenerated top sources need at ss_cold.
- The loop's compensation is an nfet_01v8 W=6 L=5 MOS capacitor on each input drain through a res_high_po W=0.69 L=20. The resistor adds a zero that the loop needs at the largest tail current, where its gain is highest.
- PMOS mirror. The mirror gate PG is driven by an lvt follower (W=4 L=0.5, 2 uA) from the mirror's input drain MD, and the two pfets (W=8 L=1) each sit over a res_high_po W=0.69 L=70 (about 0.15 V at IB). The copy-B cascode now works into MD near 1 V, so PG may fall to 0.16 V at ss_cold. The small pfets keep PG fast and the resistors set the matching. The input side has no cascode, because MD swings from 0.7 to 1.5 V over the corners.

## Ports

| Pin | Level | Notes |
|---|---|---|
| VDD, VSS | 1.71 to 1.89 V | |
| VREF | 1.0 V | gate loads only (input pair through the swap, copy-B cascode) |
| VIN | VREF +- 200 mV | gate load only through the swap |
| SGN | 0 or VDD | high makes the weight negative |
| IOUT | VT0 - 0.15 to VT0 + 0.35 V | sources +2 (VIN - VREF)/(n RDEG) while SGN is low |
| PB, PBC | bias bus | not used |
| NB | bias bus | reference sinks (3 units), level-shift sinks (4 units each), mirror follower sink (2 units) |
| NBC | bias bus | cascodes of the reference sinks |

## Budget

| Row | Planned | Measured (worst corner) | Bench |
|---|---|---|---|
| supply at tt | 28 to 30 uA | 31.4 uA | tap_vi_dc, tt |
| output noise at 1 MHz, ss_hot | 3.4 pA/rtHz | 3.24 pA/rtHz | tap_vi_noise, ss_hot |
| input-referred offset sigma | 5 mV | 4.0 mV (table), 3.59 mV (20 seeds) | tap_vi_dc, tt |
| full-scale settling to 0.5%, ss_hot | 25 ns | 35 / 44 ns | tap_vi_step, ss_hot |
| A/B skew, ss_hot | under 1 ns | 5.2 / 5.3 ns | tap_vi_step, ss_hot |
| local loop | above 60 MHz, 50 degrees, under 2% | 25 to 34 MHz at rest, 50.1 degrees, 0.56% | tap_vi_loop, tap_vi_step, all corners |
| linearity error | at most the first cut's (1.07%) | 1.05% | tap_vi_dc, ss_cold |
| n_body | near 1.167 | 1.164 to 1.171 | tap_vi_dc, all corners |

## Results

All figures are from the schematic with estimated wire loads. The bias bus is made by ideal-current-fed unit devices, with the NB master cascoded by NBC as in the bias block. tap_vi_dc and tap_vi_noise hold IOUT at the VT0 of an lvt replica at 4.5 uA, and the _lo and _hi rows hold it at VT0 - 0.15 V and VT0 + 0.15 V. tap_vi_step loads IOUT with a ladder stand-in of 50 kOhm to VT0 and 20 fF, and tap_vi_loop with 25, 50 and 80 kOhm.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|
| RDEG (kOhm) | 60.43 | 66.33 | 69.81 | 51.38 | 54.06 | tap_vi_dc |
| gm_us, SGN low | 28.40 | 25.75 | 24.56 | 33.42 | 31.77 | tap_vi_dc |
| n_body | 1.165 | 1.171 | 1.167 | 1.165 | 1.164 | tap_vi_dc |
| n_body_lo / n_body_hi | 1.162 / 1.171 | 1.168 / 1.179 | 1.163 / 1.174 | 1.161 / 1.171 | 1.161 / 1.170 | tap_vi_dc |
| lin_err_pct, SGN low / high | 0.55 / 0.34 | 1.05 / 0.55 | 0.92 / 0.65 | 0.36 / 0.15 | 0.41 / 0.16 | tap_vi_dc |
| offset_na at VT0 | -8.7 | -24.5 | -7.4 | -8.2 | +10.6 | tap_vi_dc |
| offset_na_lo / offset_na_hi | -58.7 / 58.8 | -77.0 / 52.1 | -52.9 / 59.4 | -64.6 / 63.4 | -37.4 / 72.3 | tap_vi_dc |
| idd_ua | 31.44 | 31.31 | 31.42 | 31.47 | 31.51 | tap_vi_dc |
| settle_ns_rise / fall, 0.8 to 1.2 V, to 0.5% | 31.1 / 39.7 | 27.8 / 37.8 | 35.3 / 43.5 | 29.2 / 36.5 | 37.9 / 44.3 | tap_vi_step |
| overshoot_pct_rise / fall | 0.03 / 0.00 | 0.13 / 0.01 | 0.02 / 0.02 | 0.56 / 0.00 | 0.03 / 0.00 | tap_vi_step |
| skew_ns_rise / fall, B half after A half | 4.4 / 4.3 | 4.3 / 4.9 | 5.2 / 5.3 | 3.9 / 3.3 | 4.6 / 3.5 | tap_vi_step |
| small step settle ns, mid / top / bottom | 32 / 41 / 47 | 33 / 39 / 37 | 38 / 45 / 46 | 27 / 41 / 57 | 30 / 47 / 64 | tap_vi_step |
| small step overshoot %, worst | 0.01 | 0.19 | 0.08 | 0.05 | 0.25 | tap_vi_step |
| pm_deg_worst, equivalent two-pole margin | >= 65.5 | 50.1 | 56.5 | >= 65.5 | >= 65.5 | tap_vi_loop |
| closed-loop bandwidth at rest, MHz (A / B, 25 kOhm) | 28 / 28 | 30 / 32 | 25 / 25 | 32 / 34 | 25 / 27 | tap_vi_loop |
| closed-loop bandwidth, starved / fullest tail, MHz | 17 / 89 | 20 / 112 | 16 / 84 | 15 / 84 | 13 / 56 | tap_vi_loop |
| out_noise_pa_rthz at 1 MHz | 3.19 | 2.95 | 3.24 | 3.15 | 3.58 | tap_vi_noise |
| out_noise_pa_rms, 1 kHz to 50 MHz | 20650 | 19210 | 20960 | 20330 | 22980 | tap_vi_noise |

tap_vi_loop reads each copy current across its source resistor while VIN carries a small AC signal, and converts the peaking over the low-frequency value into the phase margin of the equivalent two-pole loop. A response without peaking reads 65.5 degrees, its lower bound. The worst case at ss_cold and ss_hot is the A half at VIN = 0.8 V, where tail A carries the most current. The 80 kOhm stand-in is run at rest only, and 50 kOhm only where IOUT stays inside the ladder's swing.

Against the first cut at ss_hot, n_body moved from 1.154 to 1.167 (1.167 assumed in the gain constant), the linearity error stayed at 0.92% with SGN low and fell from 0.75% to 0.65% with SGN high, full-scale settling from 53 / 64 ns to 35 / 44 ns, small steps near 0.8 V from 79 to 46 ns, and the output noise density from 3.97 to 3.24 pA/rtHz at 9/7 of the current.

The output conductance is unchanged at about 2.6 MOhm (tt, offset_na_hi - offset_na_lo over 0.3 V).

In the element noise bench at ss_hot (run once as a sanity check with the first-cut summing stage) the nine taps give 552 uV at OUT against the 680 uV share. The largest shares of the integrated output noise at ss_hot (tap_vi_noise, nA rms of 20.96 in total) are copies B and A 7.1 and 7.0, tails B and A 5.6 and 5.2, the copy source resistors 4.5 and 4.5, level-shift followers and their sinks 3.8 to 4.2, input devices 3.5 and 3.1, mirror resistors 3.4 each, tail source resistors 3.1 and 2.9, loop-zero resistors 2.9 and 2.6, RDEG 5.2 for all nine units, and each top unit 2.0. The bench's own NB master adds 2.1.

## Offset

The per-device table takes each device's DC sensitivity of IOUT to a 1 mV gate step (a netlist copy with a series source at the gate, tt, IOUT at VT0), refers it to the input through gm_us = 28.4 uS, and multiplies it by the kit's Pelgrom sigma. Resistor shares use the kit's res_high_po matching of 2.06%um and the resistor's share of the degenerated branch.

| Device | Sensitivity (nA/mV) | sigma Vt (mV) | Input-referred sigma (mV) |
|---|---|---|---|
| input pair, each (lvt W=5 L=2) | 28.4 | 1.74 | 1.74 |
| tails and copies, each (W=16 L=2) | 50.6 | 0.60 | 1.07 |
| mirror pfets, each (W=8 L=1) | 16.8 | 2.09 | 1.23 |
| top units, six (pfet W=4 L=4) | 9.7 | 1.47 | 0.50 |
| tail and copy source resistors, four | | | 0.37 |
| mirror resistors, two | | | 0.28 |
| reference units, copy-B cascode, level shifts, follower | under 0.3 | | under 0.02 |
| total, root sum of squares | | | 4.0 |

Twenty mismatch runs of tap_vi_dc at tt (`--mismatch`, seeds 1 to 20) give an offset at IOUT = VT0 with an RMS of 3.59 mV referred to the input (mean +0.05 mV, largest 8.1 mV). A 20-sample sigma reads within about 16% of the true one. The systematic offset is 0.3 mV at tt and 0.95 mV at ss_cold (offset_na over gm_us), from the mirror input working at a different Vsd than its output.

## Headroom

At ss_cold with IOUT at VT0, the least margins over Vdsat are 40 mV in tail A and 80 mV in top source A at VIN = 0.8 V, and 0.18 V in copy B at VIN = 1.2 V, where PG falls to 0.155 V and the follower sink still conducts its 2 uA. The input devices keep 0.62 V of Vds. At ff_hot MD reaches 1.49 V and the mirror input keeps 0.33 V of Vsd.

## What is short or not run

- Skew. The B half reaches IOUT 3.3 to 5.3 ns after the A half (target under 1 ns). A trace at ss_hot puts 2 ns of it in loop B's tail following its gate later than tail A (a large-signal effect of the rising against the falling tail), 1.5 ns in the copy-B cascode and 2 ns in the buffered mirror.
- Settling. Full-scale steps settle to 0.5% in 28 to 44 ns and small steps at the ends in 37 to 64 ns, against about 25 ns at ss_hot. Full-scale steps are limited by the tail-gate slew on the level-shift sink (4 uA into about 0.4 pF of tail and copy gates).
- Loop bandwidth. The closed-loop bandwidth at rest is 25 to 34 MHz against the 60 MHz target, and 13 to 20 MHz at the starved tail. The tail-gate pole (four level-shift units against the W=16 L=2 tail and copy) sets it. Smaller tails (W=12 L=1.5) gave 45 to 56 MHz but raised the linearity error at ss_cold to 1.16%.
- Supply is 31.4 uA against 28 to 30 uA. Three level-shift units instead of four gave 29.4 uA but a 51 ns full-scale settling at ss_hot.
- The loop margin is a closed-loop figure. No Tian probe was run on the local loop.
- Not run: the crossings outside the five corners, start-up of the local loops from a power ramp, and the step and noise benches with the stand-in at 25 and 80 kOhm.
