# tap_ladder

The ladder is a 3-bit MOS R-2R current divider after Bult and Geelen. Every resistor is the same nfet_01v8 unit (W=0.7 L=2.5) in triode with its gate high, about 22 kOhm at the VT0 channel level at tt. Each 2R leg is two switched halves of two units in series, one half to SUM gated by the bit and one to DUMP gated by its complement, so the switches are the resistors. The series R between legs is one unit with its gate at VDD, and the 2R termination is two units to DUMP. Three small inverters in the cell make the complements, so only the true bits are ports.

With equal gate voltages the division is exact as far as the units match. The design bench below measures a systematic error of 0.016 to 0.036% of the code +7 output at +-6 uA over the five corners. SUM and DUMP must sit at the same level, because any difference drives current across the ladder.

The unit's width is set by the tap's output copy. At +FS the tap sinks its current out of IN, so IN sits below SUM by the ladder's input drop, and the copy needs drain room there. The case that sets it is ss, 1.71 V, 85 C with low resistors, where RDEG is low, so the taps' current is largest, and the units' resistance is the highest. At W=0.7 the tap output holds at 0.21 V there (element DC sweep, every code +1, schematic) and the kernels bench reads 20.6 mV against the 24 mV limit (ss_hot_lowrc, ladders and summing stage extracted). A W=0.6 unit leaves the output at 0.18 V and the copy about 0.13 V of Vds. Wider units carry the SUM-DUMP level difference and its mismatch to OUT more strongly, so the element's offset and noise rise and its summing ratio falls. At W=0.8 the kernels bench reads 17.4 mV at that corner, but the offset sigma over 100 samples is 0.5 mV higher and the noise at ff_hot 24 uV higher (element benches, ladders and summing stage extracted).

The length is kept at 2.5 um because the units' distributed gate capacitance sets the ladder's settling, 7 to 17 ns to 0.1% over the corners (table below). Mismatch on six seeds at tt (the design bench below run with `--mismatch`, seeds 1 to 6, schematic) moves the worst ratio error at +-6 uA to 0.13 to 0.29% of the code +7 output. Each code is its own ladder in that bench, so every seed draws eight ladders for each input current.

## Ports

| Pin | Level | Notes |
|---|---|---|
| VDD, VSS | 1.71 to 1.89 V | gates of the series and termination units |
| MAG0, MAG1, MAG2 | 0 or VDD | magnitude bits, MAG2 the MSB |
| IN | VT0 -179 to +259 mV | -6 to +6 uA from tap_vi |
| SUM | VT0 | m/8 of the current at IN leaves here |
| DUMP | VT0 | the rest leaves here |

## Results

Bench benches/blocks/tap_ladder_dc.sp, run with tools/blockrun.py at the five corners of the locked limits file, netlist: schematic. SUM and DUMP are held at VT0 by an ideal source that copies a tap input device replica at 3.5 uA, so each corner gets its own VT0. Ratio errors are the worst over the codes 0 to 7 of I(SUM)/I(IN) - m/8, in percent of 7/8.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| VT0 (V) | 0.395 | 0.355 | 0.399 | 0.393 | 0.437 |
| ratio error at +6 uA (%) | -0.027 | -0.024 | -0.016 | -0.029 | -0.035 |
| ratio error at 0.01 uA (%) | -0.080 | -0.071 | -0.167 | -0.079 | -0.178 |
| ratio error at -6 uA (%) | -0.030 | -0.027 | -0.030 | -0.029 | -0.036 |
| V(IN) - VT0 at +6 uA (mV) | 150 | 148 | 259 | 95 | 159 |
| V(IN) - VT0 at -6 uA (mV) | -123 | -117 | -179 | -85 | -132 |
| output resistance from SUM, code 7 (kOhm) | 67.6 | 65.3 | 103.5 | 45.2 | 72.3 |
| output resistance from SUM, code 0 (Ohm) | 3.3e11 | 3.3e11 | 3.2e11 | 3.3e11 | 3.2e11 |
| I(SUM) settling to 0.1% after an 8 uA step, code 7 (ns) | 10.7 | 10.5 | 17.1 | 7.1 | 11.2 |

Notes on the figures:

- The 0.01 uA error is not the division's own. It is a fixed current that the ladder loses to the substrate, the same at code 0 and code 7, about 10 pA at tt and 22 pA at ss_hot. At 27 C and below it is almost all the simulator's gmin of 1e-12 S across each junction, and at 85 C about half. The code 0 output resistance is gmin-limited in the same way. With gmin at 1e-14 S the error falls to -0.001% at tt, ss_cold and ff_cold, and stays at -0.088% at ss_hot and -0.090% at ff_hot. The 12.0 and 12.5 pA that the ladder still loses at 85 C equal the sum of the units' drain and source junction currents in the same run, so the rest is junction leakage.
- The input swing is asymmetric because the channel approaches pinch-off as IN rises. The code 7 output resistance is 3.05 units, so the unit is about 34 kOhm at VT0 at ss_hot, the highest of the five corners.
- The ladder contains no passives, so a crossed corner gives the figures of the locked corner with the same process, supply and temperature. The same bench prints the ss_hot figures exactly at ss_hot_lowrc, the ss_cold figures at ss_lowrc and the ff_cold figures at ff_highrc. At ff_hot_lowv (ff, 1.71 V, 85 C) it gives 88.7 kOhm of code 7 output resistance, IN at +212 and -156 mV, and ratio errors no larger than the table's worst.
- In the element's summing bench the nine ladders at code +7 give 4822 Ohm at ff_cold, the lowest corner, so the SUM input resistance must stay below 48 Ohm there for a ratio of 100 (figures by corner below).
- The transient step sees 20 fF at IN for the tap's output and ideal SUM and DUMP sources. The sum stage's own input resistance is not included.

The gmin figures come from copies of the bench with `.option gmin=1e-14`: the whole bench at ss_hot and ff_hot, and a deck with only the 0.01 uA ladders at codes 0 and 7, which also prints the junction currents, at all five corners. At tt the whole bench does not converge with that gmin (gmin and source stepping fail), because the off halves' middle nodes float.

## Layout

The cell is drawn by layout/tap_ladder.tcl from the kit's Magic generators (`make layout` writes build/layout/tap_ladder.gds, `make layout-png` the picture doc/plots/tap_ladder.png). The 16 units sit in one row at a 3.5 um pitch with a dummy unit at each end. Every pair of halves is mirrored about the row centre, so each 2R leg, the termination and the two series units share one centroid:

| Position | 1 to 8 | 9 to 16 |
|---|---|---|
| unit | xr2 xt0a xd0a xs0a xd1a xs1a xd2a xs2a | xs2b xd2b xs1b xd1b xs0b xd0b xt0b xr1 |

The dummies have drain, gate and source joined to VSS, so LVS drops them as shorted devices and the schematic keeps its 22 devices. The three inverter nfets follow the row, and the three pfets sit in the generator's n-tap guard rings at the right end.

Drains and sources leave the units on metal1 upwards to one metal2 track for each net, and gates leave downwards to the bit, complement and supply tracks. The inverter devices are drawn with their gate contact on top, so their inputs reach the bit tracks above the row and their outputs the complement tracks below. Three metal1 links beside the right dummy join each bit's upper and lower tracks. A p-tap strip under the nfet row, below the gate pads, ties the substrate to VSS. The ports are labelled on their metal2 tracks in the schematic's port order.

| Figure | Value | Run |
|---|---|---|
| area | 87.4 x 15.4 um, 1344 um2 | signoff run signoff/tap_ladder.toml |
| DRC, Magic drc(full) | 0 errors | drc check of that run |
| DRC, the kit's KLayout deck | 0 errors | drc check of that run |
| LVS | 22 devices and 8 ports matched, dummies dropped | lvs check of that run |
| wiring capacitance, IN, SUM, DUMP | 5.1, 3.1, 4.4 fF | extracted netlist of that run |
| wiring capacitance, N1, N0 | 11.0, 10.2 fF | extracted netlist of that run |

The schematic carries no wire loads, and every row of the element simulates the extracted ladder.

The sign-off row of this block is its division error. Bench benches/ladder.sp holds SUM and DUMP at VT0 from a tap input device replica at 4.5 uA, drives IN at +6, +0.1 and -6 uA, and takes the worst |I(SUM)/I(IN) - m/8| over the codes 0 to 7, in percent of the code 7 output. The bar is 0.5%, which is about 3 mV of output at full scale, an eighth of the 24 mV weighted-sum error limit. The schematic meets it more than ten times over, which leaves room for the 0.13 to 0.29% that mismatch gave on six seeds at tt. The small input is 0.1 uA rather than 10 nA, so that the simulator's gmin does not set the figure.

| Figure, netlist extracted | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| VT0 (V) | 0.381 | 0.343 | 0.383 | 0.380 | 0.421 |
| division error at +6 uA (%) | 0.028 | 0.025 | 0.020 | 0.029 | 0.035 |
| division error at +0.1 uA (%) | 0.008 | 0.007 | 0.017 | 0.008 | 0.018 |
| division error at -6 uA (%) | 0.030 | 0.028 | 0.031 | 0.029 | 0.036 |
| division error, worst (%) | 0.030 | 0.028 | 0.031 | 0.029 | 0.036 |

The schematic gives the same figures to the digits shown (`signoff sim signoff/tap_ladder.toml ladder --schematic`), because the row is a DC one and the layout adds only capacitance.

The element runs with the extracted ladder. Bench benches/summing.sp in the element's sign-off run (`signoff run signoff/vibkernelmac.toml`, ladders and summing stage extracted) gives the nine ladders' output resistance over the SUM input resistance as follows, against a bar of at least 100:

| Figure, netlist extracted | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| nine ladders at code +7 (Ohm) | 7283 | 6618 | 11347 | 4822 | 8270 |
| SUM input resistance (Ohm) | 31.9 | 26.1 | 37.8 | 27.2 | 55.0 |
| ladders over SUM input resistance | 228.1 | 253.8 | 300.6 | 177.6 | 150.3 |

The planted layout fault tests/faults/ladder_msb_outputs_exchanged.patch puts the MSB's right-hand SUM and DUMP halves on each other's tracks. The run rebuilds the layout from the patched script and LVS refuses it. The whole `signoff run signoff/tap_ladder.toml -j 2` ends SIGNOFF PASS in 17 s of wall time.

## Not run

- The division row was not run at any crossed corner. The design bench was run at all four crossed corners (schematic).
- The design bench drives +-6 uA only, so the tap output at the taps' own full-scale current comes from the element DC sweep alone.
- Mismatch was run on six seeds at tt only, on the schematic. It was not run at the other corners.
- On the extracted ladder, only the division row at five corners and the element's benches were run. The design bench (swing, output resistance from SUM, settling) and mismatch were not run on it.
- The junction leakage was separated from gmin at codes 0 and 7 only, and not at the crossed corners.
- The cell was not compacted. The tracks above the row take nearly half its height, and a floorplan in two rows was not tried.
