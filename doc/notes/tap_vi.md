# tap_vi

The tap turns one pixel voltage into a signed current for its ladder. Transmission gates driven by SGN and the cell's own inverter route VIN and VREF to the two input gates (VA, VB), swapped when SGN is high. Each gate drives an nfet_01v8_lvt W=5 L=2, the same device as the bias block's VT0 replica, and RDEG (nine res_high_po units W=0.69 L=13.14) joins the two sources. Each input device is fed from the top by IB = 4.5 uA. A local loop holds its current at IB: the drain drives a wide lvt level-shift follower whose source is the tail gate, so the source follows the gate with slope 1/n and the signal current i = (VA - VB)/(n RDEG) flows in RDEG. The tails carry IB - i and IB + i.

Each tail gate also drives a copy of the same size. Copy A sinks IB - i from IOUT. Copy B, held near VT0 by an lvt cascode with its gate on VREF, feeds a PMOS mirror that sources IB + i into IOUT, so IOUT carries 2i.

The cell differs from the first cut in these points:

- Top sources. Each half is three pfet_01v8 W=4 L=4 units, each with its own res_high_po (W=0.69 L=120, about 0.1 V at 1.5 uA), gated from a local reference. The reference is one pfet unit over a res_high_po W=0.69 L=126, pulled by one cascoded NB unit and a half unit (two NB units in series, 0.46 uA), so it runs at 1.46 uA, close to the 1.5 uA of a top unit. Its noise and mismatch reach both halves alike and cancel at IOUT. There is no room for a cascode above DA at ss_cold, so the resistor gives the output resistance. PB and PBC are no longer used by the tap, and the ports stay.
- Tails and copies are nfet_01v8 W=36 L=0.75 with two fingers, each over 1.6 RDEG units (res_high_po W=0.69 L=21, 48 mV at IB). At this W/L the short channel carries the current with less gate charge and a lower Vdsat than the W=16 L=2 devices they replace, so the tail gate is faster and the tail stays saturated at 7.0 uA (ss_cold, VIN = 0.8 V) over the larger source resistor, which holds the offset and noise (see Local loops).
- Level shifts are lvt W=20 L=0.5 on four NB units. The wide follower lowers DA by about 70 mV, which the degenerated top sources need at ss_cold, and its gm against the tail and copy gates is the local loop's second pole.
- The loop's compensation is an nfet_01v8 W=3 L=5 MOS capacitor on each input drain through a res_high_po W=0.69 L=40. The resistor adds a zero that the loop needs at the largest tail current, where its gain is highest.
- PMOS mirror. The mirror gate PG is driven by an lvt follower (W=4 L=0.5, 2 uA) from the mirror's input drain MD, and the two pfets (W=8 L=1) each sit over a res_high_po W=0.69 L=70 (about 0.15 V at IB). The copy-B cascode now works into MD near 1 V, so PG may fall to 0.16 V at ss_cold. The small pfets keep PG fast and the resistors set the matching. The input side has no cascode, because MD swings from 0.7 to 1.5 V over the corners.

## Ports

| Pin | Level | Notes |
|---|---|---|
| VDD, VSS | 1.71 to 1.89 V | |
| VREF | 1.0 V | gate loads only (input pair through the swap, copy-B cascode) |
| VIN | VREF +- 200 mV | gate load only through the swap |
| SGN | 0 or VDD | high makes the weight negative |
| IOUT | VT0 - 0.15 to VT0 + 0.35 V | sinks 2 (VIN - VREF)/(n RDEG) while SGN is low |
| PB, PBC | bias bus | not used |
| NB | bias bus | reference sinks (1.5 units), level-shift sinks (4 units each), mirror follower sink (2 units) |
| NBC | bias bus | cascodes of the reference sinks |

## Budget

| Row | Planned | Measured (worst corner) | Bench |
|---|---|---|---|
| supply at tt | at most 30 uA | 29.81 uA (29.93 at ff_cold) | tap_vi_dc, tt |
| output noise at 1 MHz, ss_hot | 3.4 pA/rtHz | 2.97 pA/rtHz | tap_vi_noise, ss_hot |
| input-referred offset sigma | 4.0 mV | 3.97 mV (40 seeds) | tap_vi_dc, tt |
| full-scale settling to 0.5%, ss_hot | 18 ns | 30.3 / 35.5 ns, 39.4 / 38.2 ns with SGN high | tap_vi_step, tap_vi_step_neg, ss_hot |
| small steps at the ends, to 0.5% | 25 ns | 25 to 42 ns | tap_vi_step, tap_vi_step_neg, all corners |
| A/B skew, ss_hot | under 2 ns | 5.7 / 4.8 ns with SGN low, 9.6 / 10.5 ns with SGN high | tap_vi_step, tap_vi_step_neg, ss_hot |
| local loop, Tian probe | 50 degrees (45 at the crossed corners) | 56.6 degrees (49.7 at ss_lowrc), 30 to 40 MHz at rest | tap_vi_loop, eight corners |
| linearity error | at most the first cut's (1.07%) | 0.90% | tap_vi_dc, ss_cold |
| n_body | near 1.167 | 1.164 to 1.170 | tap_vi_dc, all corners |

The supply splits as follows at tt (tap_vi_dc and an operating point of tap_vi_step, tt).

| Branch | Planned (uA) | Measured (uA) |
|---|---|---|
| top reference, one and a half NB units | 1.5 | 1.46 |
| top sources, 2 x IB | 9.0 | 8.93 |
| PMOS mirror, input and output side | 9.0 | 8.92 |
| level-shift followers, four NB units each | 8.0 | 8.41 |
| mirror follower, two NB units | 2.0 | 2.08 |
| total | 29.5 | 29.81 |

The first round's tap drew 31.4 uA (reference 3 uA, level shifts 8 uA). The fourth level-shift unit came back with the local-loop rework, which leaves 0.19 uA of the 30 uA at tt. IB, set by the reference, is 4.42 to 4.49 uA over the five corners (tap_vi_headroom, VIN = 0.8 to 1.2 V).

## Results

The polarity swap's senses were exchanged for the one-loop summing stage, which inverts: SGN low now puts VIN on the B gate and VREF on the A gate, so a positive weight sinks current from the ladder. The tables below were taken before that change. Only the swap's gate wiring changed, so each figure now belongs to the other SGN level: the rows marked SGN low describe SGN high, tap_vi_step_neg describes SGN low, and the worst loop case is the B half at VIN = 0.8 V with SGN high. tap_vi_dc at tt read the same gm, n_body, offset and supply with the sign of IOUT reversed (28.40 uS, 1.165, -8.4 nA, 27.71 uA).

The table below also predates the local-loop rework (Local loops), which replaced the tails, copies, level-shift sinks and compensation. Its rows for the DC transfer, noise, settling and loops are superseded by that section's table. All figures are from the schematic with estimated wire loads. The bias bus is made by ideal-current-fed unit devices, with the NB master cascoded by NBC as in the bias block. tap_vi_dc and tap_vi_noise hold IOUT at the VT0 of an lvt replica at 4.5 uA, and the _lo and _hi rows hold it at VT0 - 0.15 V and VT0 + 0.15 V. tap_vi_step loads IOUT with a ladder stand-in of 50 kOhm to VT0 and 20 fF, and tap_vi_loop with 25, 50 and 80 kOhm. tap_vi_step_neg is the same step with SGN high, so VIN drives the B half and IOUT steps the other way.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|
| RDEG (kOhm) | 60.43 | 66.33 | 69.81 | 51.38 | 54.06 | tap_vi_dc |
| gm_us, SGN low | 28.40 | 25.76 | 24.56 | 33.42 | 31.77 | tap_vi_dc |
| n_body | 1.165 | 1.170 | 1.166 | 1.165 | 1.164 | tap_vi_dc |
| n_body_lo / n_body_hi | 1.162 / 1.171 | 1.167 / 1.178 | 1.163 / 1.174 | 1.161 / 1.171 | 1.161 / 1.170 | tap_vi_dc |
| lin_err_pct, SGN low / high | 0.55 / 0.33 | 1.067 / 0.57 | 0.89 / 0.63 | 0.36 / 0.16 | 0.40 / 0.15 | tap_vi_dc |
| offset_na at VT0 | -8.4 | -24.6 | -6.8 | -8.2 | +11.1 | tap_vi_dc |
| offset_na_lo / offset_na_hi | -58.4 / 58.8 | -77.1 / 52.1 | -52.0 / 59.4 | -64.7 / 63.4 | -36.6 / 72.3 | tap_vi_dc |
| idd_ua | 27.71 | 27.69 | 27.56 | 27.84 | 27.68 | tap_vi_dc |
| IB (uA), VIN = 1.0 V | 4.46 | 4.47 | 4.43 | 4.49 | 4.45 | tap_vi_headroom |
| settle_ns_rise / fall, 0.8 to 1.2 V, to 0.5% | 31.9 / 43.4 | 42.4 / 41.3 | 36.4 / 47.9 | 45.2 / 39.7 | 38.0 / 48.7 | tap_vi_step |
| overshoot_pct_rise / fall | 0.45 / 0.04 | 0.63 / 0.06 | 0.25 / 0.09 | 0.59 / 0.00 | 0.25 / 0.00 | tap_vi_step |
| skew_ns_rise / fall, B half after A half | 3.0 / 4.5 | 2.9 / 5.1 | 4.1 / 5.6 | 2.3 / 3.5 | 3.3 / 3.5 | tap_vi_step |
| small step settle ns, mid / top / bottom | 35 / 46 / 52 | 37 / 44 / 40 | 42 / 50 / 50 | 29 / 45 / 64 | 33 / 52 / 75 | tap_vi_step |
| small step overshoot %, worst | 0.03 | 0.27 | 0.14 | 0.12 | 0.47 | tap_vi_step |
| settle_ns_rise / fall, SGN high | 41.7 / 33.8 | 37.6 / 31.1 | 46.1 / 38.4 | 38.3 / 31.5 | 48.3 / 39.0 | tap_vi_step_neg |
| skew_ns_rise / fall, SGN high | 0.76 / -0.60 | 0.89 / -1.51 | 0.55 / -0.83 | 0.75 / -0.28 | 0.37 / 0.15 | tap_vi_step_neg |
| small step settle ns, SGN high, mid / top / bottom | 36 / 44 / 56 | 37 / 41 / 46 | 42 / 49 / 57 | 30 / 40 / 63 | 33 / 50 / 75 | tap_vi_step_neg |
| pm_deg_worst, equivalent two-pole margin | >= 65.5 | 57.3 | >= 65.5 | >= 65.5 | >= 65.5 | tap_vi_loop |
| closed-loop bandwidth at rest, MHz (A / B, 25 kOhm) | 24 / 24 | 25 / 27 | 20 / 21 | 27 / 27 | 21 / 22 | tap_vi_loop |
| closed-loop bandwidth, starved / fullest tail, MHz | 14 / 60 | 17 / 89 | 13 / 56 | 13 / 60 | 11 / 40 | tap_vi_loop |
| out_noise_pa_rthz at 1 MHz | 3.19 | 2.96 | 3.23 | 3.15 | 3.57 | tap_vi_noise |
| out_noise_pa_rms, 1 kHz to 50 MHz | 20430 | 19010 | 20670 | 20170 | 22600 | tap_vi_noise |

tap_vi_loop reads each copy current across its source resistor while VIN carries a small AC signal, and converts the peaking over the low-frequency value into the phase margin of the equivalent two-pole loop. A response without peaking reads 65.5 degrees, its lower bound. The worst case is the A half at VIN = 0.8 V and ss_cold, where tail A carries the most current. The 80 kOhm stand-in is run at rest only, and 50 kOhm only where IOUT stays inside the ladder's swing. The bandwidths are read on the bench's frequency grid, so they step by about 6%.

Against the first round at ss_hot, the supply fell from 31.4 to 27.7 uA and the noise density stayed at 3.23 pA/rtHz, while full-scale settling went from 35 / 44 to 36 / 48 ns and the bandwidth at rest from 25 to 20 MHz. Three level-shift units lower the tail-gate pole, and the larger drain capacitor that restores the margin lowers the loop's crossover.

The output conductance is unchanged at about 2.6 MOhm (tt, offset_na_hi - offset_na_lo over 0.3 V).

The largest shares of the integrated output noise at ss_hot (tap_vi_noise, 20.67 nA rms in total) are copies B and A 7.2 and 7.1, tails B and A 5.3 and 5.0, level-shift followers and their sinks 4.1 to 4.5 each, input devices 3.3 and 2.9, mirror pfets 2.0 and 1.9, and each top unit 1.9. The reference adds under 0.5 for each of its devices, and the bench's own NB master 2.0.

## Local loops

Each half's loop runs from the input drain DA through the level-shift follower XLSA to the tail gate GA, through the tail XTLA into the input source SA, and back through XINA to DA. DA integrates the error current of XINA on the drain capacitor XCDA, and the follower drives the gates of the tail and its copy. Broken at DA,

    T(s) = gm_t (1 + s RZ CD) / (s CD (1 + s CGA / gm_ls)),    gm_t = gm / (1 + gm RS)

where gm and RS are the tail's transconductance and source resistor, CD and RZ the drain capacitor and its series resistor, CGA the tail and copy gates and gm_ls the follower's transconductance. The crossover gm_t/(2 pi CD) follows the tail current. The starved tail (IB - i) crosses at 35 to 60% of the fullest one (IB + i), so the fullest tail at ss with low resistors sets CD and RZ and the starved tail sets the settling. The fullest tail also sits closest to triode, where the source node SA adds its own lag.

As built, each half has:

- tail and copy, nfet_01v8 W=36 L=0.75, two fingers, over res_high_po W=0.69 L=21 (1.6 RDEG units)
- level-shift follower, nfet_01v8_lvt W=20 L=0.5, on four NB units (4 uA)
- drain capacitor, nfet_01v8 W=3 L=5 (about 0.12 pF), through res_high_po W=0.69 L=40 (about 15 kOhm at tt)

The tail and copy keep the old pair's offset and noise on 84% of its gate area. At this W/L the short channel needs less gate charge for its current, which raises the tail-gate pole, and has a lower Vdsat, which pays for 1.6 units of degeneration at the fullest tail (ss_cold, VIN = 0.8 V). The fourth level-shift unit raises gm_ls by a third, and the smaller gate and faster follower let the drain capacitor drop from W=7 to W=3.

tap_vi_loop measures both loops with a Tian probe at the input drains, as tools/tian.py does in the element. Its `.tian` line makes blockrun read a copy of the cell in which XLSA's gate sits on DA_tian behind Vtian_da and Itian_da (and XLSB's on DB_tian), and the deck drives each probe with a unit voltage and then a unit current at VIN = 0.8, 1.0 and 1.2 V and both SGN levels, with the 25 kOhm stand-in. It prints ugf_mhz_tian_HALF_SGN_VIN and pm_deg_tian_HALF_SGN_VIN for every case and pm_deg_tian_worst. At zero the probes close the loops, so the closed-loop figures of the deck are unchanged.

The figures below are from the schematic with estimated wire loads. The Tian case is the half, the SGN level and VIN. The worst case is always the half that carries IB + i at VIN = 0.8 V (B with SGN low).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|
| Tian margin, worst (degrees) | 59.8 | 57.6 | 59.2 | 58.7 | 56.6 | tap_vi_loop |
| Tian crossover, starved to fullest tail (MHz) | 20 to 43 | 23 to 40 | 19 to 36 | 18 to 50 | 15 to 41 | tap_vi_loop |
| Tian crossover at rest, A / B (MHz) | 34.4 / 34.8 | 34.8 / 35.2 | 29.6 / 29.8 | 39.3 / 39.9 | 31.7 / 32.1 | tap_vi_loop |
| settle_ns_rise / fall, SGN low | 39.6 / 37.7 | 37.3 / 33.4 | 30.3 / 35.5 | 36.3 / 38.9 | 45.6 / 46.0 | tap_vi_step |
| settle_ns_rise / fall, SGN high | 39.2 / 32.0 | 37.5 / 34.8 | 39.4 / 38.2 | 40.9 / 27.7 | 45.8 / 42.4 | tap_vi_step_neg |
| small steps mid / top / bottom, SGN low (ns) | 25 / 36 / 28 | 29 / 36 / 25 | 32 / 41 / 32 | 19 / 35 / 27 | 33 / 40 / 31 | tap_vi_step |
| small steps mid / top / bottom, SGN high (ns) | 25 / 28 / 36 | 31 / 30 / 37 | 33 / 34 / 42 | 24 / 28 / 34 | 33 / 32 / 39 | tap_vi_step_neg |
| full-scale overshoot, worst (%) | 2.94 | 1.24 | 0.84 | 7.60 | 6.33 | tap_vi_step, tap_vi_step_neg |
| skew_ns_rise / fall, SGN low / high | 4.7 / 4.2, 7.8 / 8.4 | 5.1 / 3.4, 7.7 / 9.5 | 5.7 / 4.8, 9.6 / 10.5 | 3.9 / 4.0, 6.5 / 6.6 | 4.1 / 5.1, 8.3 / 7.5 | tap_vi_step, tap_vi_step_neg |
| lin_err_pct, SGN low / high | 0.21 / 0.42 | 0.41 / 0.90 | 0.37 / 0.62 | 0.11 / 0.31 | 0.12 / 0.38 | tap_vi_dc |
| idd_ua | 29.81 | 29.80 | 29.66 | 29.93 | 29.76 | tap_vi_dc |
| out_noise_pa_rthz / out_noise_pa_rms | 2.94 / 19010 | | 2.97 / 18800 | | | tap_vi_noise |

The shorter copy lowers the output resistance from about 2.6 to 2.3 MOhm (tt, offset_na_hi - offset_na_lo over 0.3 V). The crossed corners give 56.4 degrees at ff_hot_lowv, 49.7 at ss_lowrc and 65.6 at ff_highrc (tap_vi_loop, crossover 15 to 47 MHz). Before the rework the worst margins were 63.1 and 58.8 degrees with crossovers of 7.5 to 28 MHz, and tap_vi_step at ss_hot read 52.3 / 43.2 ns full scale and 47 / 62 / 60 ns for the small steps (SGN high 42.6 / 54.9 and 47 / 61 / 60 ns). The integrated noise was 19630 pA at ss_hot and the offset 3.98 mV.

In the element (schematic, `signoff sim`) the settling row reads 62.9 ns at ss_hot against 74.6 ns with the previous tap. The stability row reads 45.88 degrees at ff_cold and 53.6 at ss_hot against 46.28 and 55.89, the worst response being DUMP's, and the tap responses read 52.1 to 60.5 degrees at ff_cold. tools/tian.py puts the centre tap's local loops at 55.4 to 71.5 degrees and its mirror loop at 70.7 to 71.9 degrees at ff_cold (zero, +FS and -FS).

The copy currents, read by a build copy of tap_vi_step at ss_hot, settle to 0.5% of their own steps as follows. With the bench's NB stand-in both copies also carry a common-mode drift of 0.2 to 0.5% that decays over 60 to 100 ns. The mirror follower's sink couples PG into NB, NB moves the reference, and the slow reference gate RG moves IB in both halves. The drift cancels at IOUT. With XMFI's gate on a buffered copy of NB, or with 100 pF on NB and NBC, the drift is gone, and the second column gives the loops alone.

| Copy, ss_hot (ns) | bench NB | NB held by 100 pF |
|---|---|---|
| copy A, full scale rise / fall, SGN low | 36 / 41 | 34 / 37 |
| copy B, full scale rise / fall, SGN low | 29 / 28 | 30 / 31 |
| copy A, small mid / top / bottom, SGN low | 42 / 54 / 65 | 27 / 48 / 20 |
| copy B, small mid / top / bottom, SGN low | 24 / 26 / 55 | 21 / 25 / 22 |
| copy A, full scale rise / fall, SGN high | 41 / 44 | 37 / 41 |
| copy B, full scale rise / fall, SGN high | 29 / 24 | 31 / 26 |
| copy A - copy B, full scale and small, both SGN | 19 to 46 | 19 to 46 |

Copy A at the top of the range (48 ns) is not the loop. With SGN low and VIN at 1.2 V the 50 kOhm stand-in pulls IOUT 0.25 V below VT0, beyond the ladder's swing, and copy A leaves saturation, so its current follows IOUT and with it the mirror. With IOUT held at VT0 (a 10 Ohm stand-in) the same step settles in 25 ns.

The full-scale steps overshoot at ff (5.5 to 7.6% at ff_cold). At ss_hot the overshoot stays under 0.9%. The larger signal current at ff moves the falling tail gate by 0.15 V, which the 4 uA sink slews while the smaller drain capacitor winds up, and copy A overshoots by 4%. The copy B step now also reaches the mirror fast enough that the mirror output overshoots by 10% and MD by 20% (a build copy of tap_vi_step_neg at ff_cold with 25 kOhm).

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

Forty mismatch runs of tap_vi_dc at tt (`--mismatch`, seeds 1 to 40) give an offset at IOUT = VT0 with an RMS of 3.97 mV referred to the input (mean 0.42 mV, largest 10.8 mV), against 3.98 mV before the local-loop rework. A 40-sample sigma reads within about 11% of the true one. The table comes from the first round's netlist and was not rebuilt for the new tails and copies (W=36 L=0.75 over 1.6 units), which have about the old pair's share: 40 runs with W=32 L=1 over 1.5 units read 3.89 mV. The systematic offset is 0.3 mV at tt and 0.96 mV at ss_cold (offset_na over gm_us), from the mirror input working at a different Vsd than its output.

## Headroom

tap_vi_headroom reads each device's Vds over its Vdsat at VIN = 0.8, 1.0 and 1.2 V with IOUT at VT0 and SGN low. At ss_cold the least margins are at VIN = 0.8 V, in the half that carries IB + i: 43 mV in tail B and 93 mV in top source B, then 28 mV in the mirror follower's sink (PG at 0.147 V) and 44 mV in the mirror output pfet. The input devices keep at least 0.61 V over Vdsat at ss_cold and 0.16 V at ff_hot, and the level-shift sinks at least 0.29 V (operating points of tap_vi_step at ss_cold and ff_hot). The reference cascode sits 3 mV inside its Vdsat at ss_cold (7 mV in the first round) because the reference gate RG falls to 0.30 V there. Its NB unit keeps 71 mV, so the reference current holds (IB 4.47 uA at ss_cold). At ff_hot the least margin is 48 mV in the reference sink, and MD reaches 1.49 V.

## Mirror drain capacitor

A cap_mim_m3_1 of about 50 fF (W=L=5) was added on the mirror input drain MD after the block figures above were taken. In the element the buffered mirror closes a loop from MD through the lvt follower to PG and back through the mirror input pfet, and with only about 20 fF on MD it crossed unity above the PG pole: a Tian probe (tools/tian.py, schematic) read 24 to 36 degrees at 103 to 154 MHz at ff_cold, and the element's stability bench read 21.7 degrees at the centre tap's output. With 35 fF the probe reads 64 to 66 degrees at ff_cold and 71 to 73 degrees at ss_hot, and 68 to 70 degrees at tt in every state. The cost is the B half's delay: with 35 fF tap_vi_step at ss_hot reads a skew of 8.0 / 8.9 ns and a full-scale settling of 39.7 / 51.7 ns (rise / fall). The 50 fF value was not rerun on the block benches.

## What is short or not run

- Settling. Full-scale steps settle to 0.5% in 30 to 40 ns at ss_hot and small steps at the ends in 32 to 42 ns, against 18 and 25 ns (Local loops). The local loops cross unity at 19 to 36 MHz at ss_hot, and the tail and copy gates cannot shrink further without raising the offset or the linearity error.
- Skew. The B half reaches IOUT 2.3 to 5.6 ns after the A half (target under 1 ns). At ss_hot the half-swing crossings put copy B 1.1 ns (rising) and 2.4 ns (falling) after copy A, the copy-B cascode another 1.5 ns, and the mirror with its follower another 1.4 to 1.6 ns. Copy B is late because VIN drives the A half directly while loop B sees the step only through RDEG. With SGN high VIN drives the B half, whose lead then cancels the cascode and mirror delay, and the skew is -1.5 to 0.9 ns over the corners (tap_vi_step_neg). A fix must therefore act with SGN low only, and those tried so far (Design failures, tap_vi, A/B skew) cost settling. A faster mirror follower or a wider copy-B cascode does not change it.
- Loop bandwidth. 30 to 40 MHz at rest and 15 to 25 MHz at the starved tail (Tian probe, tap_vi_loop, five corners).
- Linearity at ss_cold is 0.90% against the first cut's 1.07% (tap_vi_dc, ss_cold, SGN high).
- The closed-loop peaking of tap_vi_loop (pm_deg_worst) now reads 31.6 to 56.1 degrees, well below the Tian margins, because the drain zero sits in the forward path from VIN to the copy currents and lifts the response without a loop resonance. The Tian figures are the loop margins.
- The offset table was not rebuilt for this round. The devices changed since the first round (reference, level-shift sinks, drain capacitors) carried under 0.3 nA/mV, and the tails and copies are covered by the 40 mismatch runs.
- Before the local-loop rework, a copy of tap_vi_step with the stand-in at 25 kOhm, run once at ss_hot, settles in 43.4 / 47.6 ns full scale and 42 / 50 / 57 ns for the small steps, with skews of 5.6 / 5.0 ns. At 80 kOhm a full-scale step drives IOUT 0.4 V from VT0, beyond the ladder's swing, so that case was not read.
- Not run: the block benches other than tap_vi_loop at the crossed corners, start-up of the local loops from a power ramp, the noise bench with the stand-in at 25 and 80 kOhm, and the element benches with this tap other than settling at ss_hot and stability at ff_cold and ss_hot.
