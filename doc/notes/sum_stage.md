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

## Layout

The cell is drawn by layout/sum_stage.tcl from the kit's Magic generators (`make layout` writes build/layout/sum_stage.gds, `make layout-png` the picture doc/sum_stage.png). Every device is one line of the table at the top of the script: instance, generator (n, nlvt, p, r or c), w, l, m, fingers per generated cell, place and nets. The wiring is derived from the nets by name, so a new size or a new device is a change to that line alone.

- A MOS with m units is drawn as m/fingers generated cells of that many fingers, with the gate contacts below and guard 0. LVS merges the fingers and cells back into one device with m units.
- The place is a row, or row:group for a matched set. The devices of one group are interleaved unit by unit (fingers 1) and closed by a dummy of the same unit at each end. The dummies have drain, gate and source joined on metal1 and taken to the rail, so LVS drops them as shorted devices.
- A resistor's fingers are the series segments of one generated snake. RT, RTIA, the two TIA bias filter resistors and the three units of RZ (39.42 um, drawn as three 13.14 um units in series) are all the same generated unit, the one that RDEG is built from. The 92, 184 and 368 um resistors are snakes of 4, 8 and 16 segments of 23 um.
- A capacitor's top plate is the first net.

| Row | Side | Contents |
|---|---|---|
| sink, sink2 | left | the NB sinks of the level shifts, the replica and the TIA, and the replica's detector mirror (interleaved) |
| tail | left | the TIA tail and its cascode, the DUMP N shunt, the replica N shunt, the regulated-cascode load mirror (interleaved) and the output nfet |
| nshunt | left | the SUM and DUMP level-shift followers (each pair interleaved), the SUM N shunt and its copy (interleaved unit by unit), the replica and TIA followers |
| follow | left | the SUM, DUMP and replica followers with their cascodes and diodes, the copy cascode, the TIA input pair (interleaved) |
| pab | left | the AB units, the PBC cascodes and the TIA load mirror (interleaved) |
| pshunt | left | the SUM P shunt and its copy, then their cascodes, each interleaved; the regulated-cascode pair (interleaved); the other P shunts and cascodes and the output pfet |
| psum, pdump | left | the PB units of the SUM side, and of the DUMP side, the replica and the TIA |
| resistors | right | the 13.14 um units and the two short zero resistors, then the snakes |
| caps1 to caps3 | right | the 17 MIM capacitors |

Drains and sources leave each row on metal1 upwards to one metal2 track for each net, and gates leave downwards to the gate and rail tracks. A p-tap strip under every nfet row ties the substrate to VSS at every gap between cells, and rows whose devices stand taller than 12 um get a second strip above them. The pfet rows sit in one n-well each, with an n-tap strip tied to VDD in the same way. Nets that have more than one track are joined by metal3 trunks in a channel between the two sides (56 trunks at 0.8 um pitch). The channel order puts a supply or bypassed bias trunk between the signal trunks and leaves an empty place on each side of the TIA gain node (tia_ctl). Tracks of the right-hand side cross the channel on metal4 to their trunks, so that they never meet those of the left. Capacitor bottom plates come down to their tracks on metal3, and top plates leave on metal4 and drop through a via3 1.7 um below the capacitor. Every net is labelled on its first track, so the extracted netlist keeps the schematic's names (probes such as xdut.xsum.x and xdut.xsum.sum_gate reach it), and the ports are made in the schematic's port order.

| Figure | Value | Run |
|---|---|---|
| area | 325.4 x 175.9 um, 57219 um2 | signoff run signoff/sum_stage.toml |
| DRC, Magic drc(full) | 0 errors | make layout, and the drc check of that run |
| DRC, the kit's KLayout deck | 0 errors | drc check of that run |
| LVS | matched, 22 dummies dropped | lvs check of that run |
| extracted devices | 377 MOS, 20 resistors, 17 MIM capacitors | build/extracted/sum_stage.spice |
| snake lengths as extracted, 92 / 184 / 368 um | 92.57 / 183.73 / 366.05 um | build/extracted/sum_stage.spice |
| wiring capacitance, SUM, DUMP, X, OUT | 90, 71, 106, 130 fF | build/extracted/sum_stage.spice |
| wiring capacitance, sum_gate, dump_gate, copy | 199, 178, 63 fF | build/extracted/sum_stage.spice |
| wiring capacitance, tia_ctl, tia_a, reg | 49, 108, 98 fF | build/extracted/sum_stage.spice |
| coupling X to OUT, OUT to reg, tia_a to tia_ctl | 30, 17, 4 fF | build/extracted/sum_stage.spice |

The estimated wire loads (10 fF on SUM and DUMP, 5 fF on X, OUT and the N shunt gates, 3 fF on the copy) are gone from the schematic. The extracted loads are ten to forty times larger, because every track runs to the channel and the trunks span most of the cell's height. The largest single term on the shunt gates is the coupling to their level-shift sources (95 fF from sum_gate to sum_s1), which lies in parallel with the 1.8 pF level-shift bypass. The snakes come out within 0.6% of their lengths, and the 13.14 um units exactly.

The sign-off row of this block is its transimpedance error. Bench benches/transimpedance.sp drives nine currents into SUM from -40 to +40 uA, with SUM and DUMP loaded by 3 kOhm to a VT0 replica (a tap input device at 4.5 uA, buffered) and the bias bus made of one unit of each line fed from an ideal 1 uA. It fits a line to OUT and compares its slope with two bare res_high_po W=0.69 L=13.14 units measured in the same run. The bar is 0.5%, which is 3.1 mV of the 0.62 V full-scale output, an eighth of the 24 mV weighted-sum error limit and the share that the ladder's division row takes. The schematic meets it by 0.13 points at its worst corner, which leaves room for the mismatch of the copies and the RT units.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| RT of two units, kOhm | 13.43 | 14.74 | 15.51 | 11.42 | 12.01 |
| transimpedance error, %, extracted | 0.303 | 0.343 | 0.371 | 0.269 | 0.314 |
| transimpedance error, %, schematic | 0.303 | 0.344 | 0.372 | 0.269 | 0.313 |

The error is the same on both netlists to within 0.002 points, because the row is a DC one and the layout adds only capacitance. The slope is below RT at every corner. The whole `signoff run signoff/sum_stage.toml -j 2` ends SIGNOFF PASS in 110 s of wall time.

Every row of the element now simulates the extracted stage. Bench benches/summing.sp at tt (`signoff sim signoff/vibkernelmac.toml summing --corner tt`, with the extracted ladders and stage) gives a SUM input resistance of 3.07 Ohm and a ratio of 2759 to the ladders' 8473 Ohm, against 3.08 Ohm and 2750 with every block as schematic, and a bar of at least 100.

The layout costs loop margin. Bench benches/stability.sp at ff_cold gives 21.8 degrees with the extracted stage and ladders (worst loop_3_out), against 27.7 degrees with every block as schematic (worst loop_2_out). The row already stands missed on the schematic. The block bench benches/blocks/sum_stage_loop.sp at ff_cold shows where it goes:

| Netlist of the stage, block loop bench at ff_cold | worst margin, deg |
|---|---|
| schematic, no wire loads | 57.4 |
| extracted, every parasitic capacitor removed | 40.9 |
| extracted, first two-sided floorplan | 14.3 |
| extracted, first two-sided floorplan without the capacitors on tia_ctl | 31.6 |
| extracted, as committed | 21.6 |

The load on the TIA gain node tia_ctl (49 fF) and on the output P gate tia_pg (121 fF, of which 44 fF lies across its bypass capacitor) weigh most. Without any wiring the stage still loses 16.5 degrees. That loss comes from the multi-finger devices on sum_ctl and dump_ctl, whose shared drains halve the junction capacitance there (59.6 degrees with the schematic's junction areas put back). The compensation has to allow for these loads. The attempts made in the layout are listed in Design failures, section sum_stage layout.

## Not done in the layout

- The loop margins above are not recovered. The stage's compensation needs to be set on the extracted netlist.
- The resistors have no dummies, and the capacitors sit in their own rows rather than over the devices, so the area is larger than it needs to be.
- The snakes are extracted 0.6% long (92 um), 0.15% short (184 um) and 0.5% short (368 um), so the replica's 368 um resistor and the sensors' 184 um resistors differ by 0.4% in ratio. The segment length was not trimmed to match.
- Mismatch was not simulated on the extracted stage. Only the transimpedance row at five corners, the summing bench at tt and the stability bench at ff_cold were run on it.
