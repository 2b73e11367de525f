# tap_ladder

The ladder is a 3-bit MOS R-2R current divider after Bult and Geelen. Every resistor is the same nfet_01v8 unit (W=0.6 L=2.5) in triode with its gate high, about 25 kOhm at the VT0 channel level. Each 2R leg is two switched halves of two units in series, one half to SUM gated by the bit and one to DUMP gated by its complement, so the switches are the resistors. The series R between legs is one unit with its gate at VDD, and the 2R termination is two units to DUMP. Three small inverters in the cell make the complements, so only the true bits are ports.

With equal gate voltages the division is exact as far as the units match. We measure a systematic error of about 0.03% of the code +7 output at +-6 uA, which is what body effect and the kit's device model leave. SUM and DUMP must sit at the same level, because any difference drives current across the ladder.

We first drew the unit at W=1 L=4.2. The distributed gate capacitance then gave 24 ns to 0.1% at tt, so the unit was shortened to L=2.5 at the same W/L, which roughly halves the settling time. Mismatch on six seeds at tt moves the worst ratio error to 0.1 to 0.3% of the code +7 output.

## Ports

| Pin | Level | Notes |
|---|---|---|
| VDD, VSS | 1.71 to 1.89 V | gates of the series and termination units |
| MAG0, MAG1, MAG2 | 0 or VDD | magnitude bits, MAG2 the MSB |
| IN | VT0 -100 to +340 mV | -6 to +6 uA from tap_vi |
| SUM | VT0 | m/8 of the current at IN leaves here |
| DUMP | VT0 | the rest leaves here |

## Results

Bench benches/blocks/tap_ladder_dc.sp, netlist: schematic. SUM and DUMP are held at VT0 by an ideal source that copies a tap input device replica at 3.5 uA, so each corner gets its own VT0. Ratio errors are the worst over the codes 0 to 7 of I(SUM)/I(IN) - m/8, in percent of 7/8.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| VT0 (V) | 0.395 | 0.355 | 0.399 | 0.393 | 0.437 |
| ratio error at +6 uA (%) | -0.029 | -0.027 | -0.014 | -0.031 | -0.038 |
| ratio error at 0.01 uA (%) | -0.080 | -0.071 | -0.159 | -0.079 | -0.169 |
| ratio error at -6 uA (%) | -0.033 | -0.031 | -0.034 | -0.031 | -0.040 |
| V(IN) - VT0 at +6 uA (mV) | 183 | 183 | 340 | 112 | 190 |
| V(IN) - VT0 at -6 uA (mV) | -143 | -138 | -211 | -98 | -153 |
| output resistance from SUM, code 7 (kOhm) | 80.0 | 78.0 | 124.7 | 52.6 | 84.6 |
| output resistance from SUM, code 0 (Ohm) | 3.3e11 | 3.3e11 | 3.2e11 | 3.3e11 | 3.2e11 |
| I(SUM) settling to 0.1% after an 8 uA step, code 7 (ns) | 12.2 | 12.1 | 20.5 | 7.9 | 12.7 |

Notes on the figures:

- The 0.01 uA error is set by the simulator's gmin (1e-12 S on every node) against 10 nA, not by the devices. The code 0 output resistance is gmin-limited in the same way.
- The input swing is asymmetric because the channel approaches pinch-off as IN rises. At ss_hot the unit reaches 35 kOhm and IN rises 340 mV at +6 uA. The largest tap current at ss_hot is only about 3.9 uA, because RDEG is 1.15 times typical there. The swing at that current was not run.
- Nine ladders at code 7 give about 5.8 kOhm combined at ff_cold, the lowest corner, so the SUM input resistance must stay below 58 Ohm there.
- The transient step sees 20 fF at IN for the tap's output and ideal SUM and DUMP sources. The sum stage's own input resistance is not included.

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
| DRC, Magic drc(full) | 0 errors | make layout, and the drc check of that run |
| DRC, the kit's KLayout deck | 0 errors | drc check of that run |
| LVS | matched, dummies dropped | lvs check of that run |
| wiring capacitance, IN, SUM, DUMP | 5.0, 3.1, 4.3 fF | build/extracted/tap_ladder.spice |
| wiring capacitance, N1, N0 | 11.0, 10.1 fF | build/extracted/tap_ladder.spice |

The estimated wire loads (3 fF on IN, SUM and DUMP, 1 fF on N1 and N0) are gone from the schematic, and every row of the element now simulates the extracted ladder.

The sign-off row of this block is its division error. Bench benches/ladder.sp holds SUM and DUMP at VT0 from a tap input device replica at 4.5 uA, drives IN at +6, +0.1 and -6 uA, and takes the worst |I(SUM)/I(IN) - m/8| over the codes 0 to 7, in percent of the code 7 output. The bar is 0.5%, which is about 3 mV of output at full scale, an eighth of the 24 mV weighted-sum error limit. The schematic meets it more than ten times over, which leaves room for the 0.1 to 0.3% that mismatch adds. The small input is 0.1 uA rather than 10 nA, so that the simulator's gmin does not set the figure.

| Figure, netlist extracted | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| VT0 (V) | 0.381 | 0.343 | 0.383 | 0.380 | 0.421 |
| division error at +6 uA (%) | 0.030 | 0.028 | 0.018 | 0.031 | 0.038 |
| division error at +0.1 uA (%) | 0.008 | 0.007 | 0.016 | 0.008 | 0.017 |
| division error at -6 uA (%) | 0.033 | 0.031 | 0.035 | 0.031 | 0.040 |
| division error, worst (%) | 0.033 | 0.031 | 0.035 | 0.031 | 0.040 |

The schematic gives the same figures to the digits shown (`signoff sim signoff/tap_ladder.toml ladder --schematic`), because the row is a DC one and the layout adds only capacitance.

The element runs with the extracted ladder. Bench benches/summing.sp at tt (`signoff sim signoff/vibkernelmac.toml summing --corner tt`) gives the same figures on the extracted ladder as on the schematic: SUM input resistance 0.624 Ohm, the nine ladders' output resistance 8484 Ohm, ratio 13586 against a bar of at least 100.

The planted layout fault tests/faults/ladder_msb_outputs_exchanged.patch puts the MSB's right-hand SUM and DUMP halves on each other's tracks. The run rebuilds the layout from the patched script and LVS refuses it. The whole `signoff run signoff/tap_ladder.toml` ends SIGNOFF PASS in 13 to 14 s of wall time.

## Not run

- The crossed corners outside CI (ff at 85 C and 1.71 V, passives against transistors) were not run.
- Mismatch was run on six seeds at tt during sizing only, and the bench does not print it.
- On the extracted ladder, only the division row at five corners and the summing bench at tt were run. The settling step, the output resistance and mismatch were not run on it.
- The cell was not compacted. The tracks above the row take nearly half its height, and a floorplan in two rows was not tried.
