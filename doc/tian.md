# Tian cross-check of the loop margins

Each loop of the element is broken at one net inside its cell by a Tian probe (a series voltage source and a shunt current source, two AC runs), which gives the return ratio itself. tools/tian.py moves the listed devices' terminals on that net to the probe's far side, so every forward path out of the net passes through the probe. The run is on the schematic of every block in the element testbench at tt, in the states of the stability bench: every code +7 at zero, every input 200 mV above (+FS) or below (-FS) VREF, and the centre tap alone at +FS and -FS.

We ran `python3 tools/tian.py --corner tt --jobs 2` (the command of `make tian`, with two simulations at a time) on the one-loop summing stage with the lead at XRZ L=20 (about 10 kOhm) and XCZ W=L=20 (0.81 pF), the DUMP control capacitor XCDC at W=L=32, the rest sink units at W=32 L=8, the follower-bias units and their reference at W=8 L=4 over W=1.41 L=204 resistors, the rest control pair and load at W=8 L=16, and the replica resistor as two strings of sixteen units. CT is XCT W=L=12 and the follower-bias reference filter XRBF L=400 and XCBF W=L=30. The tap carries its 50 fF mirror drain capacitor (XCMD W=L=5).

## Loops

| Loop | Cell | Broken at | On the probe's far side |
|---|---|---|---|
| sum | sum_stage | sum_ctl | output pfet gate (XMOP) and XCAB |
| dump | sum_stage | dump_ctl | XMDL, XMDM |
| replica (idle replica) | sum_stage | AB | XMQAB |
| rest | sum_stage | rep_out | control pair gate (XMVB) |
| tap_a | tap_vi, centre tap | DA | XLSA |
| tap_b | tap_vi, centre tap | DB | XLSB |
| tap_mirror | tap_vi, centre tap | PG | XMIN, XMOUT |

The TIA, Miller, regulator and lift loops of the second build's stage went with that stage, and the one-loop stage has no equivalent of them.

## Tian probe margins

The table is the output of tools/tian.py as printed, which takes the last frequency at which the return ratio falls through one.

| Loop | State | Unity gain (MHz) | Phase margin (deg) |
|---|---|---|---|
| sum | zero | 42.3 | 60.5 |
| sum | +FS | 50.2 | 61.7 |
| sum | -FS | 26.1 | 61.6 |
| sum | centre tap alone at +FS | 62.8 | 66.4 |
| sum | centre tap alone at -FS | 58.4 | 65.9 |
| dump | zero | 60.1 | 91.3 |
| dump | +FS | 54.3 | 95.0 |
| dump | -FS | 65.2 | 88.7 |
| dump | centre tap alone at +FS | 21.9 | 79.6 |
| dump | centre tap alone at -FS | 49.6 | 69.5 |
| replica | zero | 4.1 | 76.5 |
| replica | +FS | 4.1 | 76.5 |
| replica | -FS | 4.1 | 76.5 |
| replica | centre tap alone at +FS | 4.1 | 76.5 |
| replica | centre tap alone at -FS | 4.1 | 76.5 |
| rest | zero | 28.7 | 140.3 |
| rest | +FS | 28.7 | 140.4 |
| rest | -FS | 28.7 | 140.3 |
| rest | centre tap alone at +FS | 28.7 | 140.4 |
| rest | centre tap alone at -FS | 28.7 | 140.4 |
| tap_a | zero | 18.8 | 73.2 |
| tap_a | +FS | 23.0 | 70.7 |
| tap_a | -FS | 10.7 | 76.1 |
| tap_a | centre tap alone at +FS | 22.9 | 71.0 |
| tap_a | centre tap alone at -FS | 10.7 | 76.1 |
| tap_b | zero | 19.8 | 74.5 |
| tap_b | +FS | 11.0 | 78.6 |
| tap_b | -FS | 23.4 | 66.6 |
| tap_b | centre tap alone at +FS | 11.0 | 78.6 |
| tap_b | centre tap alone at -FS | 23.4 | 66.6 |
| tap_mirror | zero | 34.3 | 74.5 |
| tap_mirror | +FS | 25.7 | 73.9 |
| tap_mirror | -FS | 37.1 | 75.2 |
| tap_mirror | centre tap alone at +FS | 25.7 | 73.9 |
| tap_mirror | centre tap alone at -FS | 37.1 | 75.3 |

The SUM loop reads 60.5 to 66.4 degrees and crosses at 26 to 63 MHz, highest with the centre tap alone. With the lead at XCZ W=L=28 it read 69.7 to 77.5 degrees, so it lost 7.7 to 15.9 degrees in every state. The DUMP loop, whose control capacitor XCDC grew from 25 x 25 to 32 x 32 um, gained 11.0 to 15.7 degrees and now reads 69.5 degrees or more, least with the centre tap alone at -FS. The tap loops moved by 0.1 degree at most. The rest loop and the idle replica do not see the signal, so their margins do not change with the state.

The rest loop's row is not its phase margin. Its return ratio first falls through one at 2.0 MHz with 83.8 degrees in every state, then rises again to a peak of 5.9 at 26 MHz, where its phase turns by about 165 degrees between 24 and 28 MHz, and falls through one a second time at 28.7 MHz, which is the crossing that the script reports. The phase passes -180 degrees at 13.8 MHz with a gain of 0.38 (8.3 dB of gain margin) and does not pass it again while the gain is above one, so the return ratio does not encircle -1. The peak sits near the pair of the rest replica's own follower loop, which the summing stage notes (Loop responses, Rest replica's own loop) give at 18 to 28 MHz with damping 0.06 to 0.10. With the previous values the script read 83.8 degrees at 4.7 MHz for this loop.

Leaving out the rest loop's second crossing, every loop reads 60.5 degrees or more with its own probe. The lowest is the SUM loop at zero (60.5 degrees at 42.3 MHz). The summing stage notes (Loop responses, Tian probe) set these against the stage's block decks.

## Against the pole-fit margins

The comparison with the element's stability bench (pole fit) was not rerun for the one-loop stage, so this file has no element figures for it. The comparison that stood here was made on the second build's stage and no longer applies.
