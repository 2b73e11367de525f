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

## Not run

- The crossed corners outside CI (ff at 85 C and 1.71 V, passives against transistors) were not run.
- Mismatch was run on six seeds at tt during sizing only, and the bench does not print it.
