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
  copies and a buffered, degenerated PMOS mirror give IOUT = -2 (VIN - VREF)/(n RDEG) with SGN
  low: a transmission-gate pair then puts VIN on the B gate, so a positive weight sinks current.
  The top sources are degenerated units copied from a local reference.
- **tap_ladder** is a 3-bit MOS R-2R divider after Bult and Geelen: 16 identical nfet_01v8 units
  in triode, where each switched half is also a resistor. m/8 of the tap current goes to SUM and
  the rest to DUMP.
- **sum_stage** makes SUM the input of a one-loop transimpedance stage. An lvt follower (four
  units of the bias block's VFG unit at 5 uA) has its source on SUM and drives the output pfet
  from its drain; the output nfet's gate is AC-coupled from that drain and stands at 23 uA. RT
  (32 res_high_po units, two units' value) and CT (0.29 pF) from OUT back to SUM close the loop,
  with a lead (10 kOhm, 1.6 pF) at the control node, so OUT - VOCM = -RT I(SUM) and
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

From a clean-clone run of .ci/run (`signoff run signoff/vibkernelmac.toml`) on the revision that
this README describes, with the ladders and the summing stage extracted from their layouts and
the taps and the bias as schematics. signoff labels every row "on the schematic", because two
of the four cells have no layout. Each row is the worst over the five corners unless it names
one. The budgets behind these rows are in doc/notes/element.md.

| Row | Limit | Measured | Worst corner | Status |
|---|---|---|---|---|
| Weighted-sum error, typical corner | at most 24 mV | 3.54 mV | tt | met |
| Weighted-sum error, every corner | at most 24 mV | 17.6 mV (3.5 to 17.6) | ss_hot | met |
| Weighted-sum error, stretch | at most 12 mV | 17.6 mV | ss_hot | missed (stretch) |
| Settling to 1% of a full-scale step into 1 pF | at most 50 ns | 104.5 ns (72.3 to 104.5) | ss_hot | missed, pending |
| Supply current, IBIAS included | at most 480 uA | 517.4 uA | tt | missed, pending |
| Output noise, 1 kHz to 50 MHz, all codes +1 | at most 1000 uV | 975 uV (773 to 975) | ff_hot | met |
| Output noise, stretch | at most 500 uV | 975 uV | ff_hot | missed (stretch) |
| Output offset sigma, all codes +1 | at most 8 mV | 6.80 mV | tt, 30 samples | met (see below) |
| Ladder resistance over SUM input resistance | at least 100 | 454.6 (454.6 to 2671) | ss_cold | met |
| Phase margin, worst loop | at least 45 deg | 46.5 deg (46.5 to 53.9) | ff_cold | met |
| Start-up to within 6 mV, working state | at most 5 us | 2.80 us (2.19 to 2.80) | ss_cold | met |
| Each tap alone at m = 1, 2, 4 (project row) | at most 4.8 mV | 1.04 mV (0.44 to 1.04) | ss_cold | met |
| Model against transistors, Sobel | at most 1% | 0.46% (0.17 to 0.46) | ss_cold | met, model |
| RMS error of a filtered 64x64 image | at most 2.5% | 0.56% (0.34 to 0.56) | ss_cold | met, model |
| The same with the summing stage's drawn offset (project row) | at most 2.5% | 3.18% (2.18 to 3.18) | ss_cold | missed, pending |
| Ladder division error over the codes (tap_ladder configuration) | at most 0.5% | 0.040% (0.031 to 0.040) | ff_hot | met, extracted |
| Transimpedance against two RT units (sum_stage configuration) | at most 1.5% | 1.12% (0.30 to 1.12) | ss_cold | met, extracted |

Every figure by corner, with min, typ and max, the block currents, the settling of both steps and
the model's records, is in the datasheet (doc/datasheet.md).

The kernels bench also prints the error read at OUT just before the sampling edge, which leaves
out the ADC model's pedestal: 5.0 (tt), 14.6 (ss_cold), 19.7 (ss_hot), 4.0 (ff_cold) and 6.0 mV
(ff_hot), against the held 3.5, 15.4, 17.6, 5.9 and 8.2 mV. The worst period at ss_hot is the
box blur on the all -200 mV pattern, the full-scale step, which settling limits.

The offset row is met in this run, but its 30 samples are drawn per device in netlist order, so
every new extraction draws a new set: the same DC circuit read 9.35 mV in a single `signoff sim`
run on an earlier extraction and 9.63 mV on the schematic (doc/failures.md, sum_stage, offset).
A sigma from 30 samples carries about 13% of its value as its own spread, so the margin to 8 mV
is not established by this run.

The two model rows come from the command bench `model` (benches/model.py, doc/notes/model.md).
At each corner it runs the tap, the ladder and the summing stage alone through the sign-off
header and netlist, fits the transfer function's terms (the tap's polynomial with n_body, the
ladder ratio per code, the SUM and DUMP input resistances, rt, the offset, the output pole and
the noise densities), runs the whole element on 12 windows of the test image with Sobel x and
then Sobel y, and compares the two at OUT before the ADC opens. It then filters a seeded 64x64
image with the four kernels through the model, with its noise and with nine taps drawn from
mismatch runs at fixed seeds. The summing stage's own drawn offset (+15.3 mV at tt, seed 1001,
against the offset row's sigma of 6.80 mV) takes the image error to 3.18%, which is kept as a
project row on the pending list. The second planted circuit fault
(tests/faults/rdeg_unit_left_out.patch, one RDEG unit of every tap left out) moves the model's
n_body from 1.166 to 1.039 and is caught by the image error row (2.72 to 2.98%).

Outside CI, the crossed corners (doc/crossings.md, `make crossings`, ladders and summing stage
extracted) and the Tian-probe cross-check of the loop margins (doc/tian.md, `make tian`, schematic
at tt) were run on the final netlists. The crossed corners meet every row but settling, except the
stability row at ff_highrc (ff, 1.89 V, -20 C, high R and C): 32.8 degrees for the centre tap's
mirror loop alone at -FS, listed in signoff/pending. Every loop reads 54 degrees or more with its
own Tian probe at tt, but the pole fit on the schematic reads a coupled pair in the SUM response
at -FS at 42.2 degrees, which the extracted netlist of the sign-off run damps (see doc/tian.md).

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
    make crossings     # outside CI: block benches and element rows at the crossed corners, into doc/crossings.md
    make tian          # outside CI: Tian-probe margins of every loop at tt on the schematic
    make noise-budget  # outside CI: the element's output noise by block at ss_hot, from .noise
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
two-pole phase margin.

## CI

.ci/run installs the Python packages, runs `make test` (pytest, the layout with Magic's DRC, then
`signoff run` on signoff/sum_stage.toml, signoff/tap_ladder.toml and signoff/vibkernelmac.toml),
and prints signoff/pending. The last clean-clone run (commit ad1963c, with an empty HOME) exited
0 in 1965 s on 8 cores: 80 pytest cases passed, sum_stage and tap_ladder ended SIGNOFF PASS,
and vibkernelmac SIGNOFF OPEN with every open row on the pending list (its spec check 1169 s
with 30 mismatch samples and the model bench, its two planted faults' reruns 715 s). The runs
before it on 123bdce (2585 s, on a machine shared with three other model-bench runs) and on
70ca2ea (2140 s) read the same figures. The model bench, about 7 minutes a corner, takes the
run past the 30 minutes aimed at. The figures in Results and in the datasheet are from these
runs.
