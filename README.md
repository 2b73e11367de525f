# vibkernelmac

vibkernelmac is an analog 3x3 convolution element in SKY130. It takes nine pixel voltages
from a pixel-row readout and gives one signed weighted sum to a column ADC, settled within one
10 MS/s clock, with no trim, from 1.71 to 1.89 V and -20 to 85 C:

    OUT - VOCM = (1/3) * sum_k s_k * (m_k / 7) * (VIN_k - VREF)

Each coefficient is a sign bit and a 3-bit magnitude on static pins. Full scale is 600 mV,
reached with every code at +7 and every input 200 mV above VREF. Every block is on transistors,
the nine ladders and the summing stage are drawn in Magic and simulated extracted, and the whole
element works at every corner in ngspice. A Python model fitted from the blocks at each corner
agrees with the transistors and filters a test image, and the datasheet (doc/datasheet.md)
gives every figure by corner. Settling is still missed (see Results).

## Design

    VIN_k --[TG swap by SGN_k]--> tap_vi (x9) --2i--> tap_ladder (x9) --m/8--> SUM --> sum_stage --> OUT
    VREF  --'                                            '--rest--> DUMP --'     (follower into a
    IBIAS --> bias (cascoded mirrors, VT0 replica) --> every block              class-AB output,
                                                                                RT || CT to SUM)

- **tap_vi** turns one pixel into a signed current. An nfet_01v8_lvt pair with nine res_high_po
  units of degeneration (RDEG) has split tails, each driven by a local loop through an lvt level
  shift so the input device's current stays at IB = 4.5 uA and Gm = 1/(n RDEG). Degenerated tail
  copies (W=16 L=1, half the gate of the second build's, for loops near 30 MHz) and a buffered,
  self-cascoded PMOS mirror give IOUT = -2 (VIN - VREF)/(n RDEG) with SGN low: a
  transmission-gate pair then puts VIN on the B gate, so a positive weight sinks current. The top
  sources are degenerated units copied from a local reference.
- **tap_ladder** is a 3-bit MOS R-2R divider after Bult and Geelen: 16 identical nfet_01v8 units
  in triode, where each switched half is also a resistor. m/8 of the tap current goes to SUM and
  the rest to DUMP.
- **sum_stage** makes SUM the input of a one-loop transimpedance stage. An lvt follower (four
  units of the bias block's VFG unit at 5 uA) has its source on SUM and drives the output pfet
  from its drain; the output nfet's gate is AC-coupled from that drain and stands at 23 uA. RT
  (32 res_high_po units, two units' value) and CT (0.29 pF) from OUT back to SUM close the loop,
  with a lead (9.5 kOhm, 1.6 pF) at the control node, so OUT - VOCM = -RT I(SUM) and
  RT/RDEG = 2/9 sets the gain of 1/3. A degenerated sink at SUM takes the follower's 20 uA and
  RT's rest current (VOCM - VT0)/RT, set by a quarter-size replica of the whole SUM branch whose
  output a small OTA holds at VOCM. DUMP keeps the class-AB flipped-voltage-follower sensor of
  the second build, its idle current set by a replica loop.
- **bias** makes every bias from the 10 uA IBIAS with cascoded mirrors of unit devices, and the
  follower gate level from a replica of a tap input device. Every line leaves the block through
  an RC filter, and a MIM capacitor decouples VREF.

Block notes with their own design benches are in doc/notes/. The design review with the test
covering each finding is doc/design_review.rst, and the design failures met so far are in
doc/failures.md.

## Results

From the clean-clone run of .ci/run named in section CI, whose `signoff run
signoff/vibkernelmac.toml` simulated the ladders and the summing stage extracted from their
layouts and the taps and the bias block as schematics. signoff labels every row "on the
schematic", because two of the four cells have no layout. Each row is the worst over the five
corners unless it names one; the budgets behind these rows are in doc/notes/element.md, the
tap's own in doc/notes/tap_vi.md and the summing stage's in doc/notes/sum_stage.md.

| Row | Limit | Measured | Worst corner | Status |
|---|---|---|---|---|
| Weighted-sum error, typical corner | at most 24 mV | 9.17 mV | tt | met |
| Weighted-sum error, every corner | at most 24 mV | 12.67 mV (9.13 to 12.67) | ss_cold | met |
| Weighted-sum error, stretch | at most 12 mV | 12.67 mV | ss_cold | missed (stretch) |
| Settling to 1% of a full-scale step into 1 pF | at most 50 ns | 57.1 ns (38.6 to 57.1) | ss_hot | missed, pending (was 59.9) |
| Supply current, IBIAS included | at most 480 uA | 457.9 uA | tt | met |
| Output noise, 1 kHz to 50 MHz, all codes +1 | at most 1000 uV | 897 uV (755 to 897) | ff_hot | met |
| Output noise, stretch | at most 500 uV | 897 uV | ff_hot | missed (stretch) |
| Output offset sigma, all codes +1 | at most 8 mV | 6.89 mV | tt, 30 samples | met (100 samples below) |
| Ladder resistance over SUM input resistance | at least 100 | 150.3 (150.3 to 300.6) | ff_hot | met |
| Phase margin, worst loop | at least 45 deg | 53.1 deg (53.1 to 61.5) | ss_cold | met |
| Start-up to within 6 mV, working state | at most 5 us | 4.48 us (3.33 to 4.48) | ss_cold | met |
| Each tap alone at m = 1, 2, 4 (project row) | at most 4.8 mV | 1.39 mV (0.56 to 1.39) | ff_cold | met |
| Model against transistors, Sobel | at most 1% | 0.29% (0.14 to 0.29) | ss_cold | met, model |
| RMS error of a filtered 64x64 image | at most 2.5% | 0.98% (0.41 to 0.98) | ss_cold | met, model |
| The same with the summing stage's drawn offset (project row) | at most 2.5% | 1.43% (0.36 to 1.43) | ss_cold | met, model |
| Ladder division error over the codes (tap_ladder configuration) | at most 0.5% | 0.036% | ff_hot | met, extracted |
| Transimpedance against two RT units (sum_stage configuration) | at most 1.5% | 0.686% (0.435 to 0.686) | ss_cold | met, extracted |

The weighted-sum error rows cover every kernel and pattern of the kernels bench, whose sequence
holds no step from -FS to +FS; such a step adds what the settling row leaves unsettled.

By corner (tt, ss_cold, ss_hot, ff_cold, ff_hot), from the same run:

| Row | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| weighted-sum error, held, mV (the kernels bench's sequence) | 9.2 | 12.7 | 9.9 | 11.3 | 9.1 |
| the same at OUT before the sampling edge, mV | 6.6 | 13.9 | 11.1 | 8.1 | 7.9 |
| settling, rising / falling step, ns | 44.9 / 45.1 | 38.8 / 48.6 | 55.4 / 57.1 | 38.6 / 37.4 | 48.1 / 47.6 |
| noise, uV | 825 | 755 | 843 | 778 | 897 |
| ladder over SUM input resistance | 228.1 | 253.8 | 300.6 | 177.6 | 150.3 |
| SUM input resistance, worst state, Ohm | 31.9 | 26.1 | 37.8 | 27.2 | 55.0 |
| phase margin, deg | 61.5 | 53.1 | 59.0 | 54.9 | 54.1 |
| start-up, us | 3.86 | 4.48 | 4.42 | 3.34 | 3.33 |
| model against transistors, % | 0.18 | 0.29 | 0.27 | 0.14 | 0.21 |
| image error, % | 0.52 | 0.98 | 0.49 | 0.77 | 0.41 |
| transimpedance error, % | 0.539 | 0.686 | 0.682 | 0.435 | 0.530 |

Against the run before the crossed-corner repair (1dc0a67), the wider ladder units, the rest
control's wider load and the shorter lead resistor (doc/failures.md, Element at the crossed
corners) lowered the weighted-sum error at every corner (17.15 to 12.67 mV at ss_cold, 16.48 to
9.95 mV at ss_hot) and the settling row at ss_hot from 59.9 to 57.1 ns. They cost 0.7 mV of
offset sigma (6.19 to 6.89 mV), 22 uV of noise at ff_hot (875 to 897 uV) and part of the summing
ratio (174.3 to 150.3 at ff_hot), and the image error rose from 0.67 to 0.98% at ss_cold, where
OUT sits 3.8 to 4.6 mV above VOCM on the Sobel windows whose ideal sum is zero (model bench). The phase margins are read with the stability
bench's corrected fit (doc/failures.md, Testbench): 53.1 to 61.5 degrees, where the earlier fit
read 39.2 degrees at ss_hot from a spurious pole pair. The worst kernel period is the box blur
with every input at +200 mV at tt, ff_cold and ff_hot, the box blur at -200 mV at ss_hot and
the Laplacian at -200 mV at ss_cold.

Settling. Each tap's copies settle within 1% of a full-scale step 21 to 29 ns after the
input edge at ss_hot (make settle-budget, extracted) (block benches in doc/notes/tap_vi.md: 21 to 35 ns to 0.5% over eight corners,
against 40 to 55 ns), and the summing stage sets what is left: OUT follows the tap's output by
29 ns on the rising step and 20 ns on the falling one, which is now the slower of the two at
ss_hot (57.1 against 55.4 ns). The falling step ends at -FS, where the output pfet carries only
the output nfet's standing current less RT's return, so the SUM loop there crosses at half its
+FS frequency and the lead's zero leaves a slow, overshooting edge. More standing current with a
larger lead settled both edges within 46 ns at ss_hot, but took the supply to 481 uA at tt, and
one PB unit less put the phase margin at 36 degrees at ff_hot (doc/notes/sum_stage.md, With the
faster taps). The row stays on the pending list. Settling is missed at ss_hot. At ss_cold it is
met by little, with VREF at 0.95 V, the benches' follower level there (48.6 ns), and with VREF
at 1.0 V (48.7 ns, the rising step; settling bench with the VREF follower's gate raised to
1.6586 V, outside CI).

The model rows come from the command bench `model` (benches/model.py, doc/notes/model.md). At
each corner it runs the tap, the ladder and the summing stage alone through the sign-off header
and netlist, fits the transfer function's terms, runs the whole element on 12 windows of the
test image with Sobel x and then Sobel y, and compares the two at OUT before the ADC opens. It
then filters a seeded 64x64 image with the four kernels through the model, with its noise and
with nine taps drawn from mismatch runs at fixed seeds. The model carries DUMP's idle level
against SUM's through the ladders. The second planted circuit fault
(tests/faults/rdeg_unit_left_out.patch) is caught by the image error row.

Outside CI, on the netlists of the run above: the crossed corners (doc/crossings.md, `make
crossings`, ladders and summing stage extracted) meet every row but settling (51.2 ns at
ff_hot_lowv, 53.8 ns at ss_hot_lowrc and 53.7 ns at ff_highrc; 46.7 ns at ss_lowrc). The
crossed-corner configuration holds the kernels bench there to the 24 mV of the weighted-sum
error (row sum_error_crossed): it reads 11.9 mV at ff_hot_lowv, 20.2 mV at ss_lowrc, 20.6 mV at
ss_hot_lowrc and 3.8 mV at ff_highrc, against 22.5, 32.1, 33.7 and 4.4 mV before the repair. The
stability row reads 54.5 degrees or more there and the centre tap's loops 53.5 degrees or more
(the mirror loop at ff_hot_lowv). The Tian-probe cross-check at tt (doc/tian.md, schematic)
reads every loop at 61.2 degrees or more, the SUM loop at 65.9 to 74.2 and the taps' local
loops at 67.2 to 77.2. The 100-sample offset run (`make offset100`'s command with 3 jobs) reads
7.99 mV, inside the row's 8 mV by less than the spread of about 7% of a 100-sample sigma. On
the same 100 draws the core with the earlier ladder units reads 7.52 mV; the run before the
repair read 6.99 mV on its own draws.

## Ports

| Pin | Direction | Level | Notes |
|---|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V | one supply |
| IBIAS | input | 10 uA into the pin | from the readout's bias generator |
| VREF | input | 1.0 V | pixel reference level, gate load only |
| VOCM | input | 0.9 V | ADC mid-scale level, gate load only |
| VIN1 to VIN9 | input | VREF +- 200 mV | raster order, VIN5 is the centre |
| SGN1 to SGN9 | input | logic | high makes the weight negative |
| MAG1_0 to MAG9_2 | input | logic | magnitude m, bit 2 the MSB |
| OUT | output | VOCM +- 600 mV | into the ADC's 1 pF sampling capacitor |

## Commands

    make sim           # the kernels bench at tt, with its table of results
    make test          # what CI runs: pytest, the layout, then signoff run on every configuration in signoff/
    make layout        # build/layout/tap_ladder.gds and sum_stage.gds from layout/*.tcl, with Magic's DRC
    make layout-png    # doc/plots/tap_ladder.png and sum_stage.png (needs $PYTHON_EXE with klayout)
    make plots         # outside CI: model runs at tt, ss_cold and ff_hot, settling at ss_hot, then doc/plots/*.png
    make crossings     # outside CI: block benches, element rows and the tap's Tian loops at the crossed corners, into doc/crossings.md
    make tian          # outside CI: Tian-probe margins of every loop at tt on the schematic
    make noise-budget  # outside CI: the element's output noise by block at ss_hot, from .noise
    make settle-budget # outside CI: when each stage settles after the settling bench's steps (SETTLE_CORNER, SETTLE_NETLIST)
    make offset100     # outside CI: the offset row with 100 mismatch samples at tt, into build/offset100

`make stimulus` writes benches/parts/kernels_stimulus.spice again from measure/stimulus.py; a
pytest fails when the committed file is stale. Block design benches run outside sign-off with
`python3 tools/blockrun.py benches/blocks/DECK.sp --corner CORNER`, at the five corners and at
the crossed ones of crossings/vibkernelmac.toml.

## Layout

The drawn core is the nine ladders and the summing stage. Each is one short Magic script that
places the kit's device generators and draws its own wires (layout/tap_ladder.tcl,
layout/sum_stage.tcl); only the scripts are committed, and `make layout` builds the GDS. The
ladder's 16 units sit in one common-centroid row with dummies at both ends (87.4 by 15.4 um). The
summing stage is drawn one section a loop (rest control, SUM, DUMP sensor, idle replica), with
the SUM, DUMP and replica followers interdigitated, the rest sinks common-centroid around their
replica, and RT, its replica and every other 13.14 um unit drawn alike (233.2 by 372.6 um). Each drawn cell has a configuration of kind analog with one row on that block alone:
signoff/tap_ladder.toml (division error over the codes, at most 0.5%) and signoff/sum_stage.toml
(transimpedance against two RT units, at most 1.5%). The planted layout fault
(tests/faults/ladder_msb_outputs_exchanged.patch, the MSB's SUM and DUMP halves exchanged in the
ladder script) is caught by LVS.

![tap_ladder](doc/plots/tap_ladder.png)

## Tools

- signoff, the project's sign-off command. Only its last line SIGNOFF PASS means signed off.
  SIGNOFF OPEN means that everything that failed is listed in signoff/pending.
- ngspice 45 and the SKY130 PDK under $PDK_ROOT (sky130A).
- Python 3.11 with numpy, scipy, pytest, matplotlib and pillow (requirements.txt; .ci/run installs them).

## Pending list

signoff/pending holds every row of the specification that is not met yet, with its measured
value, and every part that is not built yet. CI prints it. A row is removed as soon as its item passes, because signoff fails a
pending row under which nothing fails.

## Testbench

The benches in benches/ are plain ngspice decks that share benches/parts/: pixel and VREF source
followers (nfet_01v8 with its body on its source, about 3.5 kOhm), the 10 uA bias source with
10 MOhm of output resistance, 1 ns edges on every stepped source, and an ADC model that samples
OUT onto a 1 pF cap_mim_m3_1 through a transmission gate. The sampler uses the kit's
low-threshold nfet and pfet, because an nfet_01v8 and pfet_01v8 gate is off near 0.9 V at ss_cold
(55 kOhm); it stays under 823 Ohm from 0.3 to 1.5 V at ss_cold. Figures computed in Python
(measure/) have known-answer tests in tests/.

The kernels bench runs box blur, Sobel x and y and a Laplacian on eleven patterns, each tap alone
at +7 and -7 on four patterns, and each tap alone at m = 1, 2 and 4, 144 periods of 100 ns. The
stability bench fits the closed-loop responses at SUM, DUMP, OUT, the SUM follower's control node
(sum_ctl) and a tap output in five operating states and converts the worst-damped pole pair to a
two-pole phase margin. The pole pairs come from the lowest fit order whose error
is within ten times that of the best order tried.

## CI

.ci/run installs the Python packages, runs `make test` (pytest, the layout with Magic's DRC, then
`signoff run` on signoff/sum_stage.toml, signoff/tap_ladder.toml and signoff/vibkernelmac.toml),
and prints signoff/pending. The clean-clone run on commit e0d83bc (with an empty HOME and a
copy of shared/ beside the clone) exited 0 in 675 s on 8 cores: 86 pytest cases passed,
sum_stage and tap_ladder ended SIGNOFF PASS, and vibkernelmac SIGNOFF OPEN with its only open
row, settling, on the pending list (its spec check 393 s with 30 mismatch samples and the model
bench, its two planted faults' reruns 248 s). Its values.csv is the same as that of the
sign-off run of the same netlists from which the figures in Results and in the datasheet were
first written.
