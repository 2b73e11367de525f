# sum_stage

SUM and DUMP are each the source of a flipped voltage follower. The follower is made of VFG units (nfet_01v8_lvt W=2 L=0.5, 5 uA each), 11 at SUM and 12 at DUMP, fed at the drain by a cascoded source of PB units. The follower is itself cascoded, with its cascode gate set by two lvt diodes stacked on the input node, so it sits near 0.4 V of Vds. A wide lvt source follower at 4 uA, bypassed by 1 pF, shifts the control node down to the nfet_01v8 shunt gate (W=36 L=1.8). The level shift gives the follower cascode its drain room at ff_hot and -FS, where the shunt gate falls to about 0.6 V. The nine ladders put about 0.5 pF on SUM and DUMP, which moves the second pole of the FVF loop (gm of the follower over that capacitance) down. A 2.3 pF MIM capacitor on each control node therefore sets the dominant pole.

The SUM shunt current is copied by a matched device whose drain is held at the SUM level by a regulated cascode (a pfet pair at 4 uA drives an lvt cascode into node X). A cascoded source of 57 PB units cancels the quiescent current at X, so only the signal reaches RT.

The TIA has two stages. The input pair (lvt W=20 L=1) has split 10 uA tails with two RT units between the sources, which lowers Gm so that a small Miller capacitor (0.2 pF with a one-unit nulling resistor) keeps the loop stable while the 20 uA of tail still slews it fast. The output pfet is driven from the gain node. The output sink copies the input side's load current eight times, so it rests at about 80 uA, above the largest RT current, and doubles when X rises. A floating class-AB control needs a pfet and an nfet diode stacked under 1.71 V, which does not fit, so this feedforward sink stands in for it. The tails' NB and NBC reach them through a local RC filter (one RT unit and 0.5 pF each), because the shared bias lines otherwise coupled the TIA to the taps and X rang at 60 MHz. RT is two res_high_po units from X to OUT with CT (0.3 pF) across them.

Scaled copies of a bus unit are written as the unit with m and mult, because a single wide device carries the wrong current in this kit.

## Ports

| Pin | Level | Notes |
|---|---|---|
| VDD, VSS | 1.71 to 1.89 V | |
| VOCM | 0.9 V | gate load only |
| SUM | VT0 | current input, -45 to +45 uA |
| DUMP | VT0 | current input, -50 to +50 uA |
| OUT | VOCM + RT I(SUM) | into 1 kOhm and 1 pF |
| PB, PBC, NB, NBC | bias bus | 1 uA units |
| VFG | about 1.05 V at tt | follower gate level |

## Results

Netlist: schematic, with ideal stand-ins for the bias bus, for VT0 (a tap input device at 3.5 uA), and for the ladders (a current source with 3 kOhm to VT0 in the DC, transient and noise benches, 9 kOhm and 0.6 pF in the loop bench). The full-scale states are +-35 uA at tt and +-30 uA at ss_hot in the DC bench, and +-30 uA in the loop bench. The loop margins are the pole-fit margins of benches/blocks/sum_stage_loop.sp, judged by measure.stability.

| Figure | tt | ss_hot | Bench |
|---|---|---|---|
| RT error against two units measured in the same run, % | -0.20 | -0.23 | sum_stage_dc |
| worst deviation from a line, mV | 0.13 | 0.08 | sum_stage_dc |
| OUT - VOCM at zero input, mV | 11.3 | 14.1 | sum_stage_dc |
| SUM - VT0 at zero input, mV | -1.76 | -2.10 | sum_stage_dc |
| X - VOCM at zero / +FS / -FS, mV | 2.0 / 0.7 / 3.7 | 2.4 / -119 / 41 | sum_stage_dc |
| Rin SUM at zero / +FS / -FS, Ohm | 0.31 / 0.23 / 1.15 | 0.48 / 0.61 / 1.78 | sum_stage_dc |
| follower Vds - Vdsat, mV | 297 | 240 | sum_stage_dc |
| worst signal-path saturation margin, mV | 103 | 24 | sum_stage_dc |
| supply current at zero input, uA | 302 | 302 | sum_stage_dc |
| worst loop margin, deg | 40.7 (X, -FS) | 57.3 (SUM, +FS) | sum_stage_loop |
| settling to 1% of a 70 uA step, rise / fall, ns | 58 / 85 | 88 / 104 | sum_stage_tran |
| output noise 1 kHz to 50 MHz, uV rms | 1139 | 1259 | sum_stage_noise |
| noise density at 1 MHz, nV/rtHz | 221 | 270 | sum_stage_noise |

The offset at zero input comes almost wholly from SUM sitting about 2 mV below VT0 into the bench's 3 kOhm stand-in. In the element the ladders are driven by current sources, so what counts there is the SUM to DUMP difference, which is under 0.1 mV. The ss_hot transient and DC states drive a larger step than that corner's full scale (0.6 V / 19.6 kOhm is 31 uA), so X leaves VOCM by up to 119 mV there.

## Not met

- The TIA rests at 80 uA in its output and 20 uA in its tails, so the stage draws about 300 uA at tt against its 230 uA share of the 480 uA row.
- Settling of this stage alone takes 58 to 104 ns for a 1 ns current step. The element's settling row is missed (see the README).
- The stage alone makes 1.14 to 1.26 mV of output noise, above the element's 1 mV row. The SUM shunt and its copy are the largest contributors.
