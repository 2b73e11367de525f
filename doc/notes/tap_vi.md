# tap_vi

The tap turns one pixel voltage into a signed current for its ladder. Transmission gates driven by SGN and the cell's own inverter route VIN and VREF to the two input gates (VA, VB), swapped when SGN is high. Each gate drives an nfet_01v8_lvt W=5 L=2, the same device as the bias block's VT0 replica, and RDEG (nine res_high_po units W=0.69 L=13.14) joins the two sources. Each input device is fed from the top by IB = 4.5 uA. A local loop holds its current at IB: the drain drives a wide lvt level-shift follower whose source is the tail gate, so the source follows the gate with slope 1/n and the signal current i = (VA - VB)/(n RDEG) flows in RDEG. The tails carry IB - i and IB + i.

Each tail gate also drives a copy of the same size. Copy A sinks IB - i from IOUT. Copy B, held near VT0 by an lvt cascode with its gate on VREF, feeds a wide-swing PMOS mirror that sources IB + i into IOUT, so IOUT carries 2i.

Changes against the first cut:

- Top sources. Each half is three pfet_01v8 W=4 L=4 units, each with its own res_high_po (W=0.69 L=120, about 0.1 V at 1.5 uA), gated from a local reference of two identical units pulled by three cascoded NB units. The reference noise and mismatch reach both halves alike and cancel at IOUT. There is no room for a cascode above DA at ss_cold, so the resistor provides the output resistance. PB and PBC are no longer used by the tap; the ports stay.
- Tails and copies are nfet_01v8 W=16 L=2, each with one RDEG unit in its source (45 mV at IB). W=16 keeps the tail saturated at 0.18 V and 7 uA (ss_cold, VIN = 0.8 V). At W=10 and W=12 the linearity error rose to 1.5% and 1.25% at ss_cold.
- Level shifts are lvt W=20 L=0.5 at 4 NB units. The wide follower lowers DA by about 70 mV, which the degenerated top sources need at ss_cold.
- PMOS mirror W=20 L=2 (was W=12) for PG headroom and matching; the copy-B cascode keeps 40 mV over its Vdsat at ss_cold with VB = 1.2 V.

## Ports

| Pin | Level | Notes |
|---|---|---|
| VDD, VSS | 1.71 to 1.89 V | |
| VREF | 1.0 V | gate loads only (input pair through the swap, copy-B cascode) |
| VIN | VREF +- 200 mV | gate load only through the swap |
| SGN | 0 or VDD | high makes the weight negative |
| IOUT | VT0 - 0.15 to VT0 + 0.35 V | sources +2 (VIN - VREF)/(n RDEG) while SGN is low |
| PB, PBC | bias bus | not used |
| NB | bias bus | reference sinks (3 units) and level-shift sinks (4 units each) |
| NBC | bias bus | cascodes of the reference sinks |

## Results

Schematic with estimated wire loads. The bias bus is made by ideal-current-fed unit devices (the NB master cascoded by NBC as in the bias block). tap_vi_dc and tap_vi_noise hold IOUT at the VT0 of an lvt replica at 4.5 uA. tap_vi_step loads IOUT with a ladder stand-in of 50 kOhm to VT0 and 20 fF. The _lo and _hi rows hold IOUT at VT0 - 0.15 V and VT0 + 0.15 V.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|
| RDEG (kOhm) | 60.43 | 66.33 | 69.81 | 51.38 | 54.06 | tap_vi_dc |
| gm_us, SGN low | 28.50 | 25.87 | 24.65 | 33.51 | 31.84 | tap_vi_dc |
| n_body | 1.161 | 1.165 | 1.162 | 1.162 | 1.162 | tap_vi_dc |
| n_body_lo / n_body_hi | 1.158 / 1.168 | 1.162 / 1.173 | 1.159 / 1.169 | 1.158 / 1.167 | 1.158 / 1.167 | tap_vi_dc |
| lin_err_pct, SGN low / high | 0.48 / 0.41 | 0.93 / 0.86 | 0.84 / 0.76 | 0.29 / 0.22 | 0.32 / 0.23 | tap_vi_dc |
| offset_na at VT0 | -2.5 | -3.2 | -2.0 | -3.0 | -1.8 | tap_vi_dc |
| idd_ua | 29.36 | 29.30 | 29.35 | 29.39 | 29.38 | tap_vi_dc |
| settle_ns_rise / fall, 0.8 to 1.2 V, to 0.5% | 37.1 / 57.9 | 46.5 / 49.7 | 40.5 / 60.5 | 39.7 / 58.0 | 54.6 / 72.9 | tap_vi_step |
| overshoot_pct_rise / fall | 0.10 / 0.01 | 0.91 / 0.06 | 0.27 / 0.04 | 0.00 / 0.00 | 0.00 / 0.00 | tap_vi_step |
| skew_ns_rise / fall, B half after A half | 10.6 / 8.4 | 9.9 / 8.8 | 12.2 / 9.8 | 9.4 / 7.0 | 11.9 / 8.0 | tap_vi_step |
| small step settle ns, mid / top / bottom | 36 / 43 / 75 | 47 / 35 / 58 | 41 / 44 / 70 | 41 / 47 / 92 | 50 / 58 / 106 | tap_vi_step |
| small step overshoot %, worst | 0.46 | 0.74 | 0.40 | 0.55 | 0.53 | tap_vi_step |
| out_noise_pa_rthz at 1 MHz | 3.38 | 3.16 | 3.43 | 3.33 | 3.74 | tap_vi_noise |
| out_noise_pa_rms, 1 kHz to 50 MHz | 20770 | 19410 | 20790 | 20700 | 22600 | tap_vi_noise |

Against the first cut at ss_hot, n_body moved from 1.154 to 1.162 (1.167 assumed in the gain constant), the linearity error from 0.92% to 0.84%, the full-scale settling from 53/64 ns to 41/61 ns, and the output noise density from 3.97 to 3.43 pA/rtHz at 9/7 of the current.

The largest shares of the integrated output noise at ss_hot (tap_vi_noise, nA rms) are copy A 7.1, mirror output 6.4, the bench's own NB master 5.8, copy B 5.6, mirror input 5.2, tails 5.2 and 4.9, copy source resistors 4.4 and 3.6, level-shift followers and their sinks 3.8 to 4.4, input devices 3.0 and 2.5, top units 1.9 each. The NB master belongs to the bench; in the element its line is filtered in the bias block.

## Offset

Mismatch runs of tap_vi_dc at tt (`--mismatch`, seeds 1 to 10) give these offsets at IOUT = VT0, referred to the input through gm_us = 28.5 uS:

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| offset_na | 13.5 | -285.7 | -70.9 | -167.2 | 75.9 | -296.0 | -55.3 | -54.0 | -49.9 | 31.6 |
| input-referred (mV) | 0.5 | -10.2 | -2.5 | -5.8 | 2.7 | -10.6 | -1.9 | -1.9 | -1.7 | 1.1 |

The RMS over the ten seeds is 5.2 mV (4.4 mV about their mean). Ten samples read about 22% high or low.

The per-device table below is a hand estimate at tt, the sensitivity gm_eff times n RDEG / 2 (35.1 kOhm) times the kit's Pelgrom sigma. It was not yet checked device by device in simulation.

| Device | sigma Vt (mV) | gm_eff (uS) | Input-referred sigma (mV) |
|---|---|---|---|
| input pair, each (lvt W=5 L=2) | 1.74 | (direct) | 1.74 |
| tails and copies, each (W=16 L=2, 6.7 kOhm source) | 0.60 | 55 | 1.16 |
| mirror, each (pfet W=20 L=2) | 0.93 | 55 | 1.80 |
| top units, six (pfet W=4 L=4, about 50 kOhm) | 1.47 | 9 | 0.46 each |
| total, root sum of squares | | | 4.4 |

## What is short or not run

- Skew. The B half reaches IOUT 7 to 12 ns after the A half (target under 1 ns). A trace at ss_hot splits the 10 ns into 2.3 ns of loop B lagging loop A, 1.2 ns in the copy-B cascode, 5.5 ns at the mirror gate node PG (W=20 L=2, about 0.45 pF against 1/gm) and 1.4 ns in the mirror cascode.
- Settling. Full-scale steps settle in 37 to 73 ns and small steps near VIN = 0.8 V in 58 to 106 ns against the 25 ns target. The slow part is the mirror at low current, because copy B starves there.
- Loop margin was not measured as a figure. The step overshoot stays under 1% at every corner. No Tian-probe or closed-loop AC bench exists yet for the local loop, so the 60 MHz and 50 degree rows are open.
- Offset: 5.2 mV RMS over ten seeds against about 5 mV.
- Not run: the crossings outside the five corners, start-up of the local loops from a power ramp, the ladder stand-in at 25 and 80 kOhm (only 50 kOhm was run).
