# tap_vi

The tap turns one pixel voltage into a signed current for its ladder. Transmission gates driven by SGN and the cell's own inverter route VIN and VREF to the two input gates (VA, VB), swapped when SGN is high. Each gate drives an nfet_01v8_lvt W=5 L=2, the same device as the bias block's VT0 replica, and RDEG (nine res_high_po units W=0.69 L=13.14) joins the two sources. Each input device is fed from the top by IB = 4.5 uA. A local loop holds its current at IB: the drain drives a wide lvt level-shift follower whose source is the tail gate, so the source follows the gate with slope 1/n and the signal current i = (VA - VB)/(n RDEG) flows in RDEG. The tails carry IB - i and IB + i.

Each tail gate also drives a copy of the same size. Copy A sinks IB - i from IOUT. Copy B, held near VT0 by an lvt cascode with its gate on VREF, feeds a PMOS mirror that sources IB + i into IOUT, so IOUT carries 2i.

The cell differs from the first cut in these points:

- Top sources. Each half is three pfet_01v8 W=4 L=4 units, each with its own res_high_po (W=0.69 L=120, about 0.1 V at 1.5 uA), gated from a local reference. The reference is one pfet unit over a res_high_po W=0.69 L=126, pulled by one cascoded NB unit and a half unit (two NB units in series, 0.46 uA), so it runs at 1.46 uA, close to the 1.5 uA of a top unit. Its noise and mismatch reach both halves alike and cancel at IOUT. There is no room for a cascode above DA at ss_cold, so the resistor gives the output resistance. PB and PBC are no longer used by the tap, and the ports stay.
- Tails and copies are nfet_01v8 W=16 L=2, each over one RDEG unit (45 mV at IB). W=16 keeps the tail saturated at 0.18 V and 7 uA (ss_cold, VIN = 0.8 V).
- Level shifts are lvt W=20 L=0.5 on three NB units. The wide follower lowers DA by about 70 mV, which the degenerated top sources need at ss_cold.
- The loop's compensation is an nfet_01v8 W=7 L=5 MOS capacitor on each input drain through a res_high_po W=0.69 L=20. The resistor adds a zero that the loop needs at the largest tail current, where its gain is highest. W=7 keeps the margin above 50 degrees with the lower tail-gate pole of three level-shift units, where W=6 sufficed with four.
- PMOS mirror. The mirror gate PG is driven by an lvt follower from the mirror's input drain MD, so the copy-B cascode works into MD near 1 V while PG falls to 0.17 V at ss_cold. Both mirror pfets have a cascode gated by PG, and MD carries no capacitor. The section PMOS mirror below gives the sizes and figures.

## Ports

| Pin | Level | Notes |
|---|---|---|
| VDD, VSS | 1.71 to 1.89 V | |
| VREF | 1.0 V | gate loads only (input pair through the swap, copy-B cascode) |
| VIN | VREF +- 200 mV | gate load only through the swap |
| SGN | 0 or VDD | high makes the weight negative |
| IOUT | VT0 - 0.15 to VT0 + 0.35 V | sinks 2 (VIN - VREF)/(n RDEG) while SGN is low |
| PB, PBC | bias bus | not used |
| NB | bias bus | reference sinks (1.5 units), level-shift sinks (3 units each), mirror follower sink (3 units) |
| NBC | bias bus | cascodes of the reference sinks |

## Budget

| Row | Planned | Measured (worst corner) | Bench |
|---|---|---|---|
| supply at tt | at most 30 uA | 28.77 uA (28.91 at ff_cold) | tap_vi_dc, tt |
| output noise at 1 MHz, ss_hot | 3.4 pA/rtHz | 3.23 pA/rtHz | tap_vi_noise, ss_hot |
| input-referred offset sigma | 5 mV | 3.9 mV (table), 3.94 mV (40 seeds) | tap_vi_dc, tt |
| full-scale settling to 0.5%, ss_hot | 30 ns | 45.8 / 38.9 ns with SGN low, 36.9 / 47.6 ns with SGN high | tap_vi_step, tap_vi_step_neg, ss_hot |
| small steps at the ends, to 0.5% | about 40 ns | 40 to 75 ns | tap_vi_step, all corners |
| A/B skew, ss_hot | under 2 ns | 0.54 / -1.18 ns with SGN low, 3.79 / 5.36 ns with SGN high | tap_vi_step, tap_vi_step_neg, ss_hot |
| local loop | above 60 MHz, 50 degrees, under 2% | 20 to 27 MHz at rest, 57.3 degrees, 0.63% | tap_vi_loop, tap_vi_step, all corners |
| linearity error | at most the first cut's (1.07%) | 1.067% | tap_vi_dc, ss_cold |
| n_body | near 1.167 | 1.164 to 1.170 | tap_vi_dc, all corners |

The supply splits as follows at tt (tap_vi_dc and an operating point of the same deck, tt).

| Branch | Planned (uA) | Measured (uA) |
|---|---|---|
| top reference, one and a half NB units | 1.5 | 1.46 |
| top sources, 2 x IB | 9.0 | 8.93 |
| PMOS mirror, input and output side | 9.0 | 8.92 |
| level-shift followers, three NB units each | 6.0 | 6.33 |
| mirror follower, three NB units (PMOS mirror section) | 3.0 | 3.14 |
| total | 28.5 | 28.77 |

The first round's tap drew 31.4 uA (reference 3 uA, level shifts 8 uA). IB, set by the reference, is 4.42 to 4.49 uA over the five corners (tap_vi_headroom, VIN = 0.8 to 1.2 V).

## Results

The polarity swap's senses were exchanged for the one-loop summing stage, which inverts: SGN low now puts VIN on the B gate and VREF on the A gate, so a positive weight sinks current from the ladder. The tables below were taken before that change. Only the swap's gate wiring changed, so each figure now belongs to the other SGN level: the rows marked SGN low describe SGN high, tap_vi_step_neg describes SGN low, and the worst loop case is the B half at VIN = 0.8 V with SGN high. tap_vi_dc at tt read the same gm, n_body, offset and supply with the sign of IOUT reversed (28.40 uS, 1.165, -8.4 nA, 27.71 uA).

All figures are from the schematic with estimated wire loads. The bias bus is made by ideal-current-fed unit devices, with the NB master cascoded by NBC as in the bias block. tap_vi_dc and tap_vi_noise hold IOUT at the VT0 of an lvt replica at 4.5 uA, and the _lo and _hi rows hold it at VT0 - 0.15 V and VT0 + 0.15 V. tap_vi_step loads IOUT with a ladder stand-in of 50 kOhm to VT0 and 20 fF, and tap_vi_loop with 25, 50 and 80 kOhm. tap_vi_step_neg is the same step with SGN high, so VIN drives the B half and IOUT steps the other way.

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

## Offset

The per-device table takes each device's DC sensitivity of IOUT to a 1 mV gate step (a netlist copy with a series source at the gate, tt, IOUT at VT0), refers it to the input through gm_us = 28.4 uS, and multiplies it by the kit's Pelgrom sigma. Resistor shares use the kit's res_high_po matching of 2.06%um and the resistor's share of the degenerated branch.

| Device | Sensitivity (nA/mV) | sigma Vt (mV) | Input-referred sigma (mV) |
|---|---|---|---|
| input pair, each (lvt W=5 L=2) | 28.4 | 1.74 | 1.74 |
| tails and copies, each (W=16 L=2) | 50.6 | 0.60 | 1.07 |
| mirror pfets, each (W=16 L=0.5) | 14.8 | 2.07 | 1.07 |
| top units, six (pfet W=4 L=4) | 9.7 | 1.47 | 0.50 |
| tail and copy source resistors, four | | | 0.37 |
| mirror resistors, two | | | 0.28 |
| reference units, copy-B cascode, level shifts, follower | under 0.3 | | under 0.02 |
| total, root sum of squares | | | 3.9 |

Forty mismatch runs of tap_vi_dc at tt (`--mismatch`, seeds 1 to 40) give an offset at IOUT = VT0 with an RMS of 3.98 mV referred to the input (mean -0.42 mV, largest 10.9 mV). A 40-sample sigma reads within about 11% of the true one. The table's sensitivities come from the first round's netlist, whose pair, tails, copies, mirror and top units are unchanged. The systematic offset is 0.3 mV at tt and 0.96 mV at ss_cold (offset_na over gm_us), from the mirror input working at a different Vsd than its output.

## Headroom

tap_vi_headroom reads each device's Vds over its Vdsat at VIN = 0.8, 1.0 and 1.2 V with IOUT at VT0. At ss_cold the least margins are 40 mV in tail A and 90 mV in top source A at VIN = 0.8 V, and at VIN = 1.2 V 36 mV in the mirror follower's sink (PG at 0.155 V), 51 mV in the mirror output pfet and 0.18 V in copy B. The input devices keep at least 0.61 V over Vdsat. The reference cascode sits 3 mV inside its Vdsat at ss_cold (7 mV in the first round) because the reference gate RG falls to 0.30 V there. Its NB unit keeps 71 mV, so the reference current holds (IB 4.47 uA at ss_cold). At ff_hot MD reaches 1.49 V and the mirror input keeps 0.26 V.

## PMOS mirror

The mirror sources copy B's current IB + i into IOUT. Copy B's drain YB is held near VT0 by the lvt cascode XCCB (gate on VREF), whose drain is the mirror's input node MD. An lvt follower XMF copies MD down to the mirror gate PG, so MD sits 0.71 to 1.45 V above VSS (enough for XCCB) while PG falls to 0.17 V at ss_cold, VIN = 0.8 V, where the mirror carries its largest current.

```
           VDD            VDD           VDD
            |              |             |
          XRMI           XRMO           XMF lvt W=16 L=0.15
            | MSI          | MSO         |
  PG --| XMIN     PG --| XMOUT     MD --+-- PG
            | MXI          | MXO         |
  PG --| XMINC    PG --| XMOUTC        XMFI, 3 NB units
            |              |             |
            MD            IOUT          VSS
            |
 VREF --| XCCB lvt W=2 L=0.5
            | YB
   GB --| XCPB (copy B)
```

| Device | Size | Reason |
|---|---|---|
| XMIN, XMOUT | pfet_01v8 W=16 L=0.5 | 8 um2 each for matching; W/L = 32 keeps Vsg low, which leaves room for the resistor |
| XRMI, XRMO | res_high_po W=0.69 L=90 | about 42 kOhm, 0.19 V at IB; L=105 took the follower sink out of saturation at ss_cold |
| XMINC, XMOUTC | pfet_01v8 W=16 L=0.18, gates on PG | both pfets work at Vsg(XMIN) - Vsg(cascode), whatever the levels of MD and IOUT |
| XMF | nfet_01v8_lvt W=16 L=0.15 | a low Vgs keeps MD below the input cascode's source at ff_hot, VIN = 1.2 V |
| XMFI | three NB units, 3 uA | at 2 uA PG slews and a rising mirror current lags 1 ns more than a falling one |
| XCCB | nfet_01v8_lvt W=2 L=0.5 | centres the systematic offset over the corners |

Each mirror pfet is degenerated to gm_eff = gm/(1 + gm R), about 15 uS at tt (14.8 nA per mV of threshold at IOUT, gm R about 3). The loop from MD through the follower to PG and back through the input pfet and its cascode integrates the error current on MD, so it crosses unity near gm_eff/(2 pi C_MD), where C_MD is only the drains on MD and the follower's gate. The PG pole, the follower's gm + gmb over the gate capacitance, must stay above that crossing. The mirror's delay is about one over the crossing's angular frequency. The earlier cell held the crossing down with a 50 fF MIM on MD and lost 8 ns in the mirror at ss_hot. The longer resistors now lower gm_eff instead, and the bootstrapped gates of the degenerated pfets keep C_PG small, so the loop runs near 100 MHz without the capacitor. Because both cascodes follow PG, the input pfet no longer works at a different Vsd from the output pfet, which set the old cell's systematic offset (-24.6 nA at ss_cold, +11.1 nA at ff_hot).

Results on the schematic with estimated wire loads. The Tian probe of tap_vi_mirror_loop breaks the loop at PG with both mirror pfets and both cascodes on its far side, IOUT into the 50 kOhm and 20 fF stand-in, at VIN = 0.8, 1.0 and 1.2 V with SGN low. mirror_delay_ns is the time from copy B's half-swing crossing to the mirror output's (XMOUTC), and mirror_settle_ns the time by which the mirror output settles to 0.5% of its own step after copy B does (tap_vi_step and tap_vi_step_neg, full-scale steps, rise / fall).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|
| pm_deg at VIN 0.8 / 1.0 / 1.2 | 77.7 / 72.4 / 61.3 | 86.5 / 81.3 / 70.1 | 79.9 / 75.4 / 67.2 | 75.3 / 69.1 / 54.3 | 69.2 / 63.7 / 53.5 | tap_vi_mirror_loop |
| ugf_mhz at VIN 0.8 / 1.0 / 1.2 | 104 / 95 / 67 | 98 / 99 / 75 | 89 / 82 / 62 | 121 / 109 / 66 | 101 / 90 / 56 | tap_vi_mirror_loop |
| mirror_delay_ns, SGN low | 2.50 / 2.45 | 2.55 / 2.49 | 2.94 / 2.81 | 2.17 / 2.28 | 2.47 / 2.27 | tap_vi_step |
| mirror_delay_ns, SGN high | 2.40 / 2.46 | 2.51 / 2.51 | 2.79 / 2.90 | 2.18 / 2.15 | 2.30 / 2.47 | tap_vi_step_neg |
| mirror_settle_ns, SGN low | 3.6 / 2.1 | 3.1 / 1.9 | 3.8 / 2.6 | 3.7 / 1.7 | 4.2 / 1.9 | tap_vi_step |
| mirror_settle_ns, SGN high | 2.1 / 3.5 | 1.1 / 3.2 | 2.5 / 3.8 | 1.8 / 3.5 | 1.9 / 4.1 | tap_vi_step_neg |
| skew_ns, SGN low | 0.66 / -1.21 | 0.92 / -1.87 | 0.54 / -1.18 | 0.60 / -1.21 | 0.05 / -0.38 | tap_vi_step |
| skew_ns, SGN high | 2.52 / 4.30 | 2.33 / 5.00 | 3.79 / 5.36 | 1.50 / 3.34 | 2.85 / 3.23 | tap_vi_step_neg |
| settle_ns, SGN low | 41.3 / 34.2 | 37.6 / 31.8 | 45.8 / 38.9 | 37.7 / 31.7 | 47.3 / 39.4 | tap_vi_step |
| settle_ns, SGN high | 32.4 / 43.0 | 41.9 / 41.2 | 36.9 / 47.6 | 45.2 / 39.0 | 38.4 / 47.7 | tap_vi_step_neg |
| offset_na at VT0 / _lo / _hi | -2.1 / -53.5 / 66.7 | -8.9 / -62.6 / 69.0 | -3.1 / -49.8 / 64.4 | 0.7 / -57.8 / 74.2 | 5.1 / -44.6 / 68.3 | tap_vi_dc |
| idd_ua | 28.77 | 28.73 | 28.62 | 28.91 | 28.76 | tap_vi_dc |
| out_noise_pa_rthz at 1 MHz | 3.19 | 2.95 | 3.23 | 3.15 | 3.57 | tap_vi_noise |
| out_noise_pa_rms, 1 kHz to 50 MHz | 20020 | 18550 | 20090 | 19880 | 22270 | tap_vi_noise |

The crossed corners read 69.3 / 63.8 / 53.7 degrees (ff_hot_lowv), 77.0 / 70.7 / 55.9 (ss_lowrc) and 84.5 / 79.6 / 68.8 (ff_highrc) on tap_vi_mirror_loop. In the element, tools/tian.py (schematic, centre tap) reads 54.7 to 75.5 degrees at ff_cold over its five states, and 61.5 to 77.7 (tt), 70.4 to 86.2 (ss_cold), 67.2 to 79.6 (ss_hot) and 53.6 to 69.3 (ff_hot) at zero, +FS and -FS.

tap_vi_headroom (IOUT at VT0) leaves the least margins at ss_cold with VIN = 0.8 V: 52 mV in the follower sink (PG at 0.171 V), 80 mV in XMIN and 93 mV in XMOUT. XMINC keeps at least 109 mV (ff_hot, VIN = 1.2 V, MD at 1.45 V) and XCCB at least 325 mV. The follower's third unit raises the tap's supply from 27.71 to 28.77 uA at tt.

The mirror pfets' offset share falls from 1.23 to 1.07 mV each (14.8 nA/mV, 2.07 mV sigma), and the mirror resistors' share is unchanged, so the table's total becomes 3.9 mV. Forty mismatch runs of tap_vi_dc at tt (seeds 1 to 40) give 3.94 mV RMS referred to the input (mean 0.02 mV, largest 9.5 mV). The draws follow the netlist order, which changed, so this is another sample of the same spread and not a paired comparison.

The faster B path passes more of the B half's own noise above 20 MHz, which the old mirror filtered. The integrated noise at ss_hot rises from 19.63 to 20.09 nA, all of it between 20 and 50 MHz (2.74 against 2.55 pA/rtHz at 50 MHz). Copy B's share rises from 5.75 to 6.86 nA, while that of the bench's NB master falls from 4.81 to 1.73 nA, because both halves now carry it alike. The density at 1 MHz is unchanged. tap_vi_loop reads the B half at VIN = 0.8 V and ss_cold at 52.6 degrees against 54.6 in the old cell. PG now moves faster and couples through the follower sink's gate into the bench's bare NB node, which also drives the level-shift sinks. With that sink fed from a buffered copy of NB the same case reads 58.0 degrees. In the element NB carries the bias block's 1 pF filter and about 3 pF of gates.

The element's stability bench on the schematic (`signoff sim crossings/vibkernelmac.toml stability --schematic`) reads 53.96 degrees at ff_cold, the worst being the tap response at +FS, and 58.99 at ff_highrc. The old cell read 56.18 and 58.88 on the same run, where its tap response at +FS read 63.3 degrees.

## What is short or not run

- Settling. Full-scale steps settle to 0.5% in 32 to 49 ns and small steps at the ends in 40 to 75 ns, against 30 and 40 ns at ss_hot. Small steps settle with the loop's bandwidth at rest (20 to 27 MHz), which the tail-gate pole limits, and full-scale steps add the slew of the tail gates on the level-shift sink (3 uA into about 0.4 pF). Shrinking the tails raises the linearity error at ss_cold past 1.07%, and more level-shift current does not fit in the supply (Design failures, tap_vi, settling attempts). Tail and copy source resistors of half an RDEG unit give 35 MHz and 0.91% at ss_cold but 3.58 pA/rtHz at ss_hot, and 0.8 of a unit stays inside the noise but needs the margin back from the drain capacitor.
- Skew. With SGN low the B half reaches IOUT -1.9 to 0.9 ns from the A half at the five corners, and with SGN high 1.5 to 5.4 ns after it (tap_vi_step, tap_vi_step_neg), against 2 ns. The mirror adds 2.1 to 2.9 ns (section PMOS mirror). The rest is copy B against copy A: copy B leads by 1.6 to 4.4 ns when VIN drives the B gate (SGN low) and lags by up to 2.5 ns when it drives the A gate, because the loop whose input device carries the step responds first. No mirror delay puts both signs inside 2 ns until the loops are faster. An MIM across XRMO cancels most of the mirror's delay at a noise cost (Design failures, tap_vi, B half late through the PMOS mirror).
- Loop bandwidth. 20 to 27 MHz at rest against 60 MHz, 11 to 17 MHz at the starved tail.
- Linearity at ss_cold is 1.067%, inside the first cut's 1.07% with little room, and it follows IB closely (1.10% at IB = 4.51 uA).
- The loop margin is a closed-loop figure. No Tian probe was run on the local loop.
- The offset table was not rebuilt for this round. The devices that changed (reference, level-shift sinks, drain capacitors) carried under 0.3 nA/mV, and 40 mismatch runs agree with the table.
- A copy of tap_vi_step with the stand-in at 25 kOhm, run once at ss_hot, settles in 43.4 / 47.6 ns full scale and 42 / 50 / 57 ns for the small steps, with skews of 5.6 / 5.0 ns. At 80 kOhm a full-scale step drives IOUT 0.4 V from VT0, beyond the ladder's swing, so that case was not read.
- Not run: the crossings outside the five corners, start-up of the local loops from a power ramp, the noise bench with the stand-in at 25 and 80 kOhm, and the element benches with this tap.
