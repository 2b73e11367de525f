# tap_vi

The tap turns one pixel voltage into a signed current for its ladder. A pair of transmission gates driven by SGN and the cell's own inverter routes VIN and VREF to the two input gates (VA, VB), swapped when SGN is high. Each gate drives an nfet_01v8_lvt W=5 L=2, the same device that the bias block uses as its VT0 replica, and RDEG (nine res_high_po units in series) joins the two sources. Each input device is fed from the top by IB = 3.5 uA of PB units under a PBC cascode. A local loop holds its current at IB: the drain drives an lvt level-shift follower (about 4.6 uA from an NB unit) whose source is the tail gate. The source therefore follows the gate with slope 1/n and the whole signal current i = (VA - VB)/(n RDEG) flows in RDEG, so the tails carry IB - i and IB + i.

Each tail gate also drives a copy of the same size. Copy B feeds a PMOS mirror that sources IB + i into IOUT, and copy A sinks IB - i from IOUT, so IOUT carries 2i and no bias current. Copy B has an lvt cascode with its gate on VREF. This holds its drain near VT0, the resting level of the tails, and copy A sits on IOUT, which the ladder holds near the same level. Both copies then see drain errors of opposite sign, and the even-order term cancels. The PMOS mirror is a wide-swing cascode whose cascode gates are tied to VSS. The kit's pfet_01v8 has a threshold near 1 V at L = 2, so this places both mirror drains 0.45 to 0.8 V below VDD with no bias line.

We found three things about the devices that set the sizes:

- pfet_01v8 current does not scale with width. At the PB gate voltage a W=7 L=2 device carries 2.37 uA against 1.0 uA for the W=2 unit, and W=8 with nf=4 carries 3.41 uA. Each top source is therefore three whole PB units in parallel plus two units in series (about half a unit), which gives 3.46 uA at every corner.
- The PMOS mirror node PG sits only 0.45 to 0.55 V above VSS at ss_cold, because pfet Vsg is about 1.25 V there. This is too low for the copy-B cascode to follow VB, so its gate is on VREF instead.
- The local loop has its dominant pole at the input drain and its second pole at the tail gate. Without compensation it oscillates at every corner. An nfet_01v8 W=8 L=5 MOS capacitor on each input drain damps it. A W=4 L=5 capacitor was enough with an ideal source on IOUT, but with a ladder on IOUT the loop showed 34 degrees (damping 0.30 at 56 MHz), and the doubled capacitor gives 68 degrees.

The tails and copies are nfet_01v8 W=8 L=2 in moderate inversion. At ss_cold with VIN = 0.8 V the tail drain is at 0.185 V and the tail's vdsat is 0.092 V, so the tail is still saturated. The least saturation margin is in the copy-B cascode at ss_cold with VB = 1.2 V (SGN high), where Vds is 0.131 V against a vdsat of 0.111 V.

## Ports

| Pin | Level | Notes |
|---|---|---|
| VDD, VSS | 1.71 to 1.89 V | |
| VREF | 1.0 V | gate loads only (input pair through the swap, copy-B cascode) |
| VIN | VREF +- 200 mV | gate load only through the swap |
| SGN | 0 or VDD | high makes the weight negative |
| IOUT | VT0 +- 0.15 V | sources +2 (VIN - VREF)/(n RDEG) while SGN is low |
| PB, PBC | bias bus | top sources, whole W=2 L=2 units with W=2 L=1 cascodes |
| NB | bias bus | level-shift sinks (W=4 L=2, about 4.6 uA each) |
| NBC | bias bus | not used by this cell |

## Results

All figures are from the schematic with estimated wire loads, the bias bus made by ideal-current-fed unit devices, and IOUT held by an ideal source at the VT0 of an lvt replica (at VT0 - 0.15 V and VT0 + 0.15 V for the _lo and _hi rows). gm_us and n_body are taken as the slope at VIN = VREF. lin_err_pct is the worst deviation from the least-squares line over +-200 mV, as a percentage of the full-scale current.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|
| RDEG (kOhm) | 76.37 | 83.81 | 88.27 | 64.89 | 68.33 | tap_vi_dc |
| gm_us, SGN low | 22.70 | 20.64 | 19.64 | 26.69 | 25.32 | tap_vi_dc |
| gm_us_neg, SGN high | -22.70 | -20.64 | -19.64 | -26.68 | -25.31 | tap_vi_dc |
| n_body | 1.154 | 1.156 | 1.154 | 1.155 | 1.156 | tap_vi_dc |
| n_body_lo / n_body_hi | 1.146 / 1.165 | 1.147 / 1.170 | 1.146 / 1.165 | 1.147 / 1.167 | 1.149 / 1.166 | tap_vi_dc |
| lin_err_pct (SGN low / high) | 0.77 / 0.60 | 1.07 / 0.89 | 0.92 / 0.75 | 0.68 / 0.50 | 0.60 / 0.41 | tap_vi_dc |
| offset_na at VT0 | -2.5 | -3.8 | -2.0 | -3.0 | -1.6 | tap_vi_dc |
| offset_na_lo / offset_na_hi | -60.7 / 71.2 | -70.3 / 83.6 | -54.7 / 68.4 | -67.7 / 75.7 | -52.6 / 61.5 | tap_vi_dc |
| idd_ua | 22.98 | 24.20 | 23.03 | 22.86 | 21.78 | tap_vi_dc |

| Figure | tt | ss_hot | Bench |
|---|---|---|---|
| settle_ns_rise, 0.8 to 1.2 V, to 0.5% | 52.0 | 52.7 | tap_vi_step |
| settle_ns_fall, 1.2 to 0.8 V, to 0.5% | 65.4 | 63.9 | tap_vi_step |
| overshoot_pct_rise / fall | 0 / 0 | 0 / 0 | tap_vi_step |
| small step 10 mV at VIN = 1.0 V: overshoot %, settle ns | 0.02, 31.1 | 0.00, 36.5 | tap_vi_step |
| small step 10 mV near 1.2 V: overshoot %, settle ns | 0, 52.7 | 0, 52.8 | tap_vi_step |
| small step 10 mV near 0.8 V: overshoot %, settle ns | 0, 84.6 | 0, 78.6 | tap_vi_step |
| out_noise_pa_rthz at 1 MHz | 3.90 | 3.97 | tap_vi_noise |
| out_noise_pa_rms, 1 kHz to 50 MHz | 24370 | 24710 | tap_vi_noise |
| in_noise_nv_rthz at 1 MHz | 172 | 202 | tap_vi_noise |

The integrated input-referred figure printed by tap_vi_noise (in_noise_uv_rms) is not meaningful above the tap's bandwidth and is not used.

The largest contributors to the output current noise at ss_hot, integrated over 1 kHz to 50 MHz, from the run with the earlier W=4 L=5 compensation, are:

| Device | nA rms |
|---|---|
| tail A, copy A, tail B, copy B | 10.3, 10.2, 10.0, 8.6 |
| PMOS mirror output, input | 5.5, 4.6 |
| level-shift sinks (NB units) | 5.0, 4.9 |
| level-shift followers | 4.9, 4.8 |
| top sources and their cascodes, all | 9.5 |
| RDEG, all nine units | 7.4 |

## Calibration of the noise budget

Referred to OUT through RT (7/8) = 14.9 kOhm at tt, one tap gives 58 nV/rtHz at 1 MHz, and nine uncorrelated taps give 174 nV/rtHz (figures from the run with the earlier W=4 L=5 compensation; the density at 1 MHz did not change). The architecture's budget has 115 nV/rtHz for all nine taps, so the taps alone are about 1.5 times their share. Over a 35 MHz noise bandwidth this is about 1.03 mV, which already exceeds the 1 mV row. The tails and their copies account for most of it. Also note that the level-shift sink noise reaches the output, because the loop turns it into a tail-gate error that the copy reproduces.

## What is short or not run

- Gain. n_body at tt is 1.154 against the 1.167 assumed in the element's gain constant, so the tap's Gm is 1.1% high (target under 1%). It is nearly the same at every corner (1.153 to 1.156). The cause is the copies' drain levels. The tails' drains swing by +-i RDEG/2 while both copies stay near VT0, and the nfet_01v8 at L = 2 in moderate inversion has a gds/Id of about 0.1 /V. Longer tails and copies would reduce this at the cost of the tail-gate pole.
- Output conductance. IOUT moved by 0.3 V changes the output current by 130 nA (about 2.3 MOhm), mostly through copy A, which cannot be cascoded at IOUT = VT0 - 0.15 V. n_body also moves by 1.7% across that range.
- Settling. With the doubled compensation the output current settles to 0.5% in 52 to 65 ns for full-scale steps, and in 79 to 85 ns for small steps near VIN = 0.8 V, where one tail runs at about 1.2 uA and its loop is slowest. This is the main reason the element misses its 50 ns settling row. The local loop's speed is set by the input-drain capacitor against the tail gm, which varies by a factor of about 5 over the range, and its stability by the tail-gate pole (follower at 4.6 uA into the tail and copy gates).
- Noise, as calibrated above, is over its share in the noise budget of the vibkernelmac architecture (section Budgets).
- The top sources are not resistor-degenerated, and their matching enters the offset directly.
- Not run: mismatch (offset sigma, and the matching of tails, copies, mirror and top sources), the tail-gate pole and loop phase margin as separate figures (only the step overshoot above), the crossings outside the five corners, and the start-up of the local loops from a power ramp.
