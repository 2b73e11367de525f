# Tian cross-check of the loop margins

Each loop of the element is broken at one net inside its cell by a Tian probe (a series voltage source and a shunt current source, two AC runs), which gives the return ratio itself. tools/tian.py moves the listed devices' terminals on that net to the probe's far side, so every forward path out of the net passes through the probe. The run is on the schematic of every block in the element testbench at tt, in the states of the stability bench: every code +7 at zero, every input 200 mV above (+FS) or below (-FS) VREF, and the centre tap alone at +FS and -FS.

We ran `python3 tools/tian.py --corner tt --jobs 2` (the command of `make tian`, with two simulations at a time) on the one-loop summing stage with the lead at XRZ L=20 (about 10 kOhm) and XCZ W=L=28, CT at XCT W=L=12, and the follower-bias reference filter at XRBF L=400 and XCBF W=L=30. The tap carries its 50 fF mirror drain capacitor (XCMD W=L=5).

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

| Loop | State | Unity gain (MHz) | Phase margin (deg) |
|---|---|---|---|
| sum | zero | 45.6 | 70.4 |
| sum | +FS | 54.8 | 69.7 |
| sum | -FS | 26.1 | 77.5 |
| sum | centre tap alone at +FS | 72.3 | 74.1 |
| sum | centre tap alone at -FS | 66.8 | 74.1 |
| dump | zero | 64.9 | 79.6 |
| dump | +FS | 59.6 | 82.3 |
| dump | -FS | 69.5 | 77.7 |
| dump | centre tap alone at +FS | 26.6 | 63.9 |
| dump | centre tap alone at -FS | 53.1 | 58.1 |
| replica | zero | 4.1 | 76.5 |
| replica | +FS | 4.1 | 76.5 |
| replica | -FS | 4.1 | 76.5 |
| replica | centre tap alone at +FS | 4.1 | 76.5 |
| replica | centre tap alone at -FS | 4.1 | 76.5 |
| rest | zero | 4.7 | 83.8 |
| rest | +FS | 4.7 | 83.8 |
| rest | -FS | 4.7 | 83.8 |
| rest | centre tap alone at +FS | 4.7 | 83.8 |
| rest | centre tap alone at -FS | 4.7 | 83.8 |
| tap_a | zero | 18.8 | 73.2 |
| tap_a | +FS | 23.0 | 70.8 |
| tap_a | -FS | 10.7 | 76.0 |
| tap_a | centre tap alone at +FS | 22.9 | 70.9 |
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

Every loop reads 58.1 degrees or more with its own probe. The lowest is the DUMP loop with the centre tap alone at -FS (58.1 degrees at 53.1 MHz). The SUM loop reads 69.7 to 77.5 degrees and crosses at 26 to 72 MHz, highest with the centre tap alone. The rest loop and the idle replica do not see the signal, so their margins do not change with the state. The summing stage notes (Loop responses, Tian probe) set these against the stage's block decks.

## Against the pole-fit margins

The comparison with the element's stability bench (pole fit) was not rerun for the one-loop stage, so this file has no element figures for it. The comparison that stood here was made on the second build's stage and no longer applies.
