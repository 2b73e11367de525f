# Tian cross-check of the loop margins

Each loop of the element is broken at one net inside its cell by a Tian probe (a series voltage source and a shunt current source, two AC runs), which gives the return ratio itself. tools/tian.py moves the listed devices' terminals on that net to the probe's far side, so every forward path out of the net passes through the probe. The run is on the schematic of every block in the element testbench at tt, in the states of the stability bench: every code +7 at zero, every input 200 mV above (+FS) or below (-FS) VREF, and the centre tap alone at +FS and -FS.

We ran `python3 tools/tian.py --corner tt --jobs 4` (the command of `make tian`, with four simulations at a time) on the one-loop summing stage at its final values: the lead at XRZ L=19 (about 9.5 kOhm) and XCZ W=L=28 (1.58 pF), the Miller capacitor XCRM W=L=10 in the rest replica, the rest control pair at W=8 L=16 over XRVA and XRVB (W=0.69 L=33) with its load at W=16 L=8 and a 6 uA tail, XCKR W=L=32 on sink_r, the sink-gate filter XRKF at L=30, the DUMP control capacitor XCDC at W=L=32 over XRDZ at L=6, the rest sink units at W=32 L=8, the follower-bias units and their reference at W=8 L=4 over W=1.41 L=204 resistors, and the replica resistor as two strings of sixteen units. CT is XCT W=L=12 and the follower-bias reference filter XRBF L=400 and XCBF W=L=30. The ladder units are W=0.7 L=2.5. The taps are those of this build: tails and copies W=16 L=1 over 1.25 RDEG units, drain capacitors W=4 L=5, and the self-cascoded PMOS mirror without a capacitor on MD, whose loop is broken at PG with both pfets and both cascodes on the probe's far side.

## Loops

| Loop | Cell | Broken at | On the probe's far side |
|---|---|---|---|
| sum | sum_stage | sum_ctl | output pfet gate (XMOP) and XCAB |
| dump | sum_stage | dump_ctl | XMDL, XMDM |
| replica (idle replica) | sum_stage | AB | XMQAB |
| rest | sum_stage | rep_out | control pair gate (XMVB) |
| tap_a | tap_vi, centre tap | DA | XLSA |
| tap_b | tap_vi, centre tap | DB | XLSB |
| tap_mirror | tap_vi, centre tap | PG | XMIN, XMINC, XMOUT, XMOUTC |

The TIA, Miller, regulator and lift loops of the second build's stage went with that stage, and the one-loop stage has no equivalent of them.

## Tian probe margins

The table is the output of tools/tian.py as printed, which takes the last frequency at which the return ratio falls through one.

| Loop | State | Unity gain (MHz) | Phase margin (deg) |
|---|---|---|---|
| sum | zero | 40.0 | 67.3 |
| sum | +FS | 48.6 | 65.9 |
| sum | -FS | 23.4 | 74.2 |
| sum | centre tap alone at +FS | 62.9 | 70.8 |
| sum | centre tap alone at -FS | 58.2 | 71.1 |
| dump | zero | 39.9 | 98.1 |
| dump | +FS | 35.0 | 101.2 |
| dump | -FS | 42.9 | 95.5 |
| dump | centre tap alone at +FS | 18.9 | 71.7 |
| dump | centre tap alone at -FS | 37.9 | 65.4 |
| replica | zero | 4.1 | 76.5 |
| replica | +FS | 4.1 | 76.5 |
| replica | -FS | 4.1 | 76.5 |
| replica | centre tap alone at +FS | 4.1 | 76.5 |
| replica | centre tap alone at -FS | 4.1 | 76.5 |
| rest | zero | 1.4 | 84.9 |
| rest | +FS | 1.4 | 84.9 |
| rest | -FS | 1.4 | 84.9 |
| rest | centre tap alone at +FS | 1.4 | 84.9 |
| rest | centre tap alone at -FS | 1.4 | 84.9 |
| tap_a | zero | 28.6 | 72.3 |
| tap_a | +FS | 35.0 | 70.3 |
| tap_a | -FS | 16.8 | 75.8 |
| tap_a | centre tap alone at +FS | 35.0 | 70.6 |
| tap_a | centre tap alone at -FS | 16.8 | 75.8 |
| tap_b | zero | 29.9 | 72.8 |
| tap_b | +FS | 17.1 | 77.2 |
| tap_b | -FS | 35.7 | 67.2 |
| tap_b | centre tap alone at +FS | 17.1 | 77.2 |
| tap_b | centre tap alone at -FS | 35.7 | 67.2 |
| tap_mirror | zero | 95.8 | 72.4 |
| tap_mirror | +FS | 68.2 | 61.2 |
| tap_mirror | -FS | 104.8 | 77.6 |
| tap_mirror | centre tap alone at +FS | 68.3 | 61.2 |
| tap_mirror | centre tap alone at -FS | 104.7 | 77.5 |

The SUM loop reads 65.9 to 74.2 degrees and crosses at 23 to 63 MHz, highest with the centre tap alone. The DUMP loop reads 65.4 degrees or more, least with the centre tap alone at -FS. The rest loop and the idle replica do not see the signal, so their margins do not change with the state.

The rest loop's return ratio falls through one once, at 1.4 MHz, and keeps falling above it. Its phase passes -180 degrees at 7.3 MHz with a gain of 0.28 (11.0 dB of gain margin). The rest replica's own follower loop, closed at rep_ctl, has no probe of its own here. The summing stage notes (Loop responses, Rest replica's own loop) judge it from its closed-loop responses.

Every loop reads 61.2 degrees or more with its own probe. The lowest is the tap's mirror loop at +FS and with the centre tap alone at +FS (61.2 degrees at 68 MHz), then the SUM loop at +FS (65.9 degrees) and tap_b at -FS (67.2 degrees at 35.7 MHz). The taps' local loops cross at 17 to 36 MHz. The summing stage notes (Loop responses, Tian probe) set these against the stage's block decks.

## Against the pole-fit margins

The element's stability bench (pole fit of closed-loop responses, ladders and summing stage extracted, in the sign-off run that the README names) reads 61.5 degrees as its worst at tt, against 61.2 degrees for the worst loop here (the tap's mirror at +FS, schematic). The bench cannot say which loop a pole pair belongs to, so the comparison is of the worst figures only, and at tt alone.
