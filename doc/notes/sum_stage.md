# sum_stage

SUM and DUMP are each held at VT0 by a class-AB flipped voltage follower. At SUM the follower is three VFG units (nfet_01v8_lvt W=2 L=0.5) at 15 uA, cascoded by three more units whose gate sits two lvt diodes above the input node. Its drain, the control node, drives two matched lvt followers of 10 uA each. The first one drives the N shunt (nfet_01v8, eight W=4 L=1 units) directly. The second one drives the P shunt (pfet_01v8, six W=4 L=1 units) through a resistor that carries a controlled current IAB less a fixed 2 uA, bypassed by a MIM capacitor, so the P gate can sit above or below the N gate. Both shunt gates move together with the control node, which gives push-pull with a defined idle. The P shunt reaches SUM through a pfet cascode whose gate is on VSS, which holds its drain one Vsg above ground (1.10 to 1.32 V over corners and states). DUMP has no copy, so its follower is two units at 10 uA and its level shifts run at 5 uA, with the shift resistor doubled.

The control node carries 1.8 pF (1.25 pF at DUMP) in series with a short res_high_po (1.8 kOhm at SUM, 4 kOhm at DUMP), which sets the dominant pole against the second pole at SUM (the follower's gm over the SUM capacitance) and adds a zero below it.

IAB comes from a replica inside the cell: one follower unit, one N shunt unit fed 3.5 uA at its control node, the two level shifts at half current and a one-unit P shunt whose current is mirrored against 2 uA of PB units on the AB line. The AB node (3.2 pF) is the only high-impedance node of that loop, and the replica's own shift resistor has no bypass, so the loop has one dominant pole. The SUM and DUMP sensors and the TIA output stage take their IAB sources from AB. The SUM shunts idle at about 29 uA (N) and 11.5 uA (P) at every corner, and the DUMP shunts at 25 and 12.7 uA. N and P differ by the follower bias and the 2 uA of the cascode-gate diodes, which enter the node through the follower.

The SUM N shunt current is copied 1:1 into node X by a matched device whose drain a regulated cascode holds at the SUM level (a pfet pair at 4 uA drives an lvt cascode, with 0.4 pF on its gate for the low-current end near -FS). The P shunt current is copied by a matched pfet whose cascode has its gate on VSS as well, so both P drains sit at one level (4 to 7 mV apart). Seventeen PB units, through a pfet cascode that holds them near the resting control-node level, return the follower and diode bias at X. Only the signal current then reaches RT.

The TIA is a two-stage amplifier with RT (two res_high_po units W=0.69 L=13.14) and CT (0.88 pF, see the element section below) from X to OUT. The input pair (lvt W=20 L=1, VOCM on the non-inverting side) has one 20 uA tail at the middle of two RT units of degeneration, so the tail noise is common mode and the linear range at X is about 0.25 V. The mirror load's diode is closed through an lvt follower (two units at 5 uA, the density of the output level shifts), which lifts the A-side drain to the level of the gain node, so the load pair sees equal drain voltages. The gain node drives a scaled copy of the sensor pair: two level shifts of 10 uA at half the VFG density (four units each, so the gain node stays low enough for the load pair at ss_cold), the same IAB shift to the output pfet gate with a 0.8 pF bypass, and an output pair of ten nfet and twelve pfet W=2 L=0.5 units (the shunt W/L at a quarter of the area, which keeps the level-shift poles high). The output idles at 27 to 39 uA. Miller compensation is 0.21 pF with 11 kOhm in series. The resistor's pole with the gain node lies inside the output stage's own Miller loop (OUT through CC to the gain node and back through the level shifts), so it is kept small, and CC balances that loop at -FS against the TIA loop at +FS, whose feedback factor the larger CT raises. CT is set by the element's rising step and its noise rather than by the TIA loop. The taps deliver full scale in about 20 ns, and with 0.47 pF X left the first stage's linear range and OUT overshot by 130 mV. CT went from 0.47 to 0.88 pF, and the Miller capacitor from 0.17 to 0.21 pF, for the noise row once the DUMP control node was cut from 2.6 to 1.25 pF, because DUMP then no longer slews after a pattern that reverses the taps' currents into DUMP (design failures, sum_stage). Every NB load of the cell sits behind a local RC filter (one RT unit and 0.5 pF), as the TIA tail did in the first cut.

Scaled copies of a bus unit are written as the unit with m and mult, because a single wide device carries the wrong current in this kit.

## Ports

| Pin | Level | Notes |
|---|---|---|
| VDD, VSS | 1.71 to 1.89 V | |
| VOCM | 0.9 V | gate load only |
| SUM | VT0 | current input, full scale 0.62 V over RT (40 to 54 uA) |
| DUMP | VT0 | current input, up to 62/55 of the SUM full scale |
| OUT | VOCM + RT I(SUM) | into the ADC sampler and its 1 pF |
| PB, PBC, NB, NBC | bias bus | 1 uA units, NB and NBC filtered again inside |
| VFG | about 1.05 V at tt | gate load only |

Internal nets that the element benches probe: x (node X), sum_gate and dump_gate (N shunt gates).

## Benches

All figures below are from the schematic, run with tools/blockrun.py on the block benches in benches/blocks/, at the five corners of the locked limits file. OUT drives the element testbench's own ADC sampler (a tracking lvt transmission gate onto 1 pF). The other stand-ins are ideal: a bias bus of diode-connected units fed by current sources, VT0 from a tap input device (W=5 L=2) at 4.5 uA, VFG from a follower unit at VT0 behind one RT unit and 1 pF, and ladders as a resistor to VT0 (3 kOhm in the DC, transient and noise benches, 9 kOhm and 0.6 pF in the loop bench, 9 kOhm in the offset bench). Full scale in the DC and loop benches is 0.62 V over two bare RT units at the corner, with DUMP at 62/55 of it and the same sign.

| Bench | Figures |
|---|---|
| sum_stage_dc | transfer, RT error, INL, N-to-P gain step, levels, idle currents, supply by branch, saturation margins, Rin |
| sum_stage_loop | closed-loop responses at SUM, DUMP, OUT and X, judged with measure.stability |
| sum_stage_ladder_loop | the same with nine tap_ladder cells on SUM and DUMP, fed by ideal tap currents with 50 fF each, codes all +7 and the centre tap alone |
| sum_stage_tran | full-scale step of +-40 uA with 1 ns edges into SUM, settling to 1% at the ADC capacitor |
| sum_stage_noise | .noise at OUT from 1 kHz to 50 MHz with per-device contributions |
| sum_stage_offset | DC sensitivity of OUT to a 1 mV threshold step of each device, times its Pelgrom sigma |

## Results

The loop, noise and settling rows are from this revision (11 kOhm and 0.21 pF of Miller compensation, CT 0.75 pF). The other rows are from the first round's netlist, whose DC circuit this revision keeps unchanged, and the ladder loop bench and the noise at ss_cold, ff_cold and ff_hot were not rerun.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| block supply at zero input, uA | 213.3 | 207.1 | 212.8 | 214.3 | 220.2 |
| SUM N / P shunt idle, uA | 29.0 / 11.5 | 28.6 / 11.7 | 29.0 / 11.5 | 29.0 / 11.5 | 29.2 / 11.3 |
| DUMP N / P shunt idle, uA | 25.3 / 12.7 | 24.9 / 12.9 | 25.3 / 12.7 | 25.3 / 12.7 | 25.5 / 12.6 |
| output N / P idle, uA | 31.5 / 32.1 | 26.7 / 26.9 | 31.2 / 31.8 | 32.4 / 33.0 | 37.9 / 38.8 |
| P shunt at +FS (SUM), uA | 5.1 | 5.4 | 5.7 | 4.4 | 4.7 |
| N shunt at -FS (SUM), uA | 4.3 | 5.2 | 6.0 | 2.7 | 3.3 |
| RT error against two bare units, % | -0.40 | -1.15 | -0.70 | -0.31 | -0.34 |
| deviation from a line over full scale, mV | 0.06 | 0.34 | 0.12 | 0.04 | 0.07 |
| N-to-P gain step at zero current, % | 0.018 | 0.022 | -0.000 | 0.013 | 0.023 |
| OUT - VOCM at zero, own (bench stand-in removed), mV | 1.6 | 2.5 | 1.1 | 1.4 | -1.3 |
| X - VOCM at zero / +FS / -FS, mV | 2.6 / 1.6 / 3.6 | 7.4 / 5.3 / 11.3 | 3.6 / 2.1 / 5.3 | 1.9 / 0.9 / 2.7 | -0.7 / -1.7 / 0.1 |
| Rin SUM at zero / +FS / -FS, Ohm | 3.4 / 3.0 / 4.2 | 10.1 / 16.8 / 7.3 | 7.1 / 8.5 / 6.9 | 2.1 / 1.6 / 2.8 | 2.7 / 1.9 / 3.8 |
| worst saturation margin over the states, mV | 82 (xmop) | 3 (xmtlb) | -26 (xmop, +FS) | 184 (xmop) | 42 (xmpk) |
| worst loop margin, deg | 60.1 (SUM, +FS) | 55.9 (SUM, +FS) | 60.6 (X, +FS) | 55.2 (OUT, -FS) | 55.3 (OUT, -FS) |
| SUM loop, worst of three states, deg | 60.1 | 55.9 | 60.8 | 58.1 | 61.5 |
| DUMP loop, worst of three states, deg | 70.1 | 66.7 | 69.5 | 69.2 | 69.4 |
| worst loop margin with nine ladders, deg (first round) | 56.5 (X, +FS) | 56.5 (OUT, +FS) | 54.5 (OUT, zero) | 51.6 (X, +FS) | 51.7 (DUMP, single) |
| output noise, block alone, uV rms | 737 | | 801 | | |
| offset sigma, block alone, mV | 8.7 | 10.2 | 9.2 | 8.1 | 7.3 |
| settling to 1%, rise / fall, ns | 57.0 / 70.8 | 76.6 / 81.7 | 81.5 / 96.5 | 36.5 / 51.3 | 43.9 / 62.9 |

The own offset at zero removes the current that the bench's 3 kOhm stand-in draws because SUM sits 1.4 to 3.1 mV below VT0; SUM and DUMP sit at the same level, so in the element that current is not there. Rin at ss_cold and +FS (16.8 Ohm) is still 345 times below 5.8 kOhm, the nine ladders' value at ff_cold, and more against the ladders' own value at ss_cold. The -26 mV at ss_hot is the output pfet at +FS, with OUT at 1.53 V on a 1.71 V supply; X stays within 2.1 mV there, so the loop still holds.

## Budgets

### Supply by branch

Measured at zero input, from the supply_* figures of sum_stage_dc (every device of the cell that draws from VDD). The bench's own stand-ins add 12.5 uA to its idd figure.

| Branch | Plan, uA | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| SUM follower and cascode-gate diodes | | 16.8 | 16.4 | 16.9 |
| SUM P shunt (returns through the N shunt) | | 11.5 | 11.7 | 11.3 |
| SUM copies: P copy, follower cancel, regulated cascode | | 32.2 | 32.2 | 32.2 |
| idle replica | | 18.4 | 18.3 | 18.4 |
| SUM sensor with copies, cancel and replica | 75 | 78.9 | 78.6 | 78.8 |
| SUM level shifts (two followers, IAB and I0) | 20 with the cascodes | 21.9 | 21.9 | 22.0 |
| DUMP sensor with its level shifts | 30 | 35.5 | 35.4 | 35.5 |
| TIA first stage with the mirror lift | 45 with the output | 23.8 | 23.5 | 24.1 |
| TIA output with its level shifts | | 53.1 | 47.8 | 59.9 |
| total | 170 | 213.3 | 207.1 | 220.2 |

At -FS the block draws 271 (tt) to 291 uA (ff_cold), because the P shunts and the P copy carry the signal from VDD.

### Noise by device

Output noise from 1 kHz to 50 MHz at ss_hot, sum_stage_noise, the DUT's per-device contributions summed in power (the stand-ins are left out). The plan allows 480 uV in all.

| Source | ss_hot, uV | tt, uV |
|---|---|---|
| SUM N copy (xmcp) | 334 | 313 |
| SUM N shunt (xmss) | 276 | 265 |
| SUM N level shift and its NB sink (xmsl, xmsli) | 296 | 268 |
| SUM follower and its PB bias (xmsf, xmsp) | 298 | 262 |
| follower cancel (xmxp) | 120 | 114 |
| SUM P copy and P shunt (xmpc, xmsps) | 139 | 135 |
| TIA tail, loads, lift and pair (xmtt, xmtlb, xmtla, xmtf, xmtfi, xmta, xmtb) | 399 | 365 |
| everything else (RT, output stage, replica, DUMP, bias filters) | 292 | 265 |
| block alone | 801 | 737 |

The density at 1 MHz is 224 nV/rtHz at ss_hot with the stand-ins. The block is about 150 uV quieter than in the first round, mostly because the larger CT and CC narrow the band that reaches OUT. The N shunt gate carries the level-shift noise to the copy above the SUM loop's bandwidth, and the N pair at 29 uA is the largest single group.

### Settling by stage

sum_stage_tran, a -40 to +40 uA step into SUM with 1 ns edges, 1% of the step at the ADC capacitor.

| Stage | Plan | tt | ss_hot | ff_hot |
|---|---|---|---|---|
| SUM copy current, t90 after the edge | SUM loop above 60 MHz | 24.7 ns | 33.7 ns | 24.4 ns |
| X excursion up / down | linear within 200 mV | 229 / 192 mV | 261 / 209 mV | 207 / 164 mV |
| OUT slew rise / fall, V/us | 100 both ways | 43 / 52 | 37 / 44 | 43 / 54 |
| settling rise / fall to 1%, ns | 35 | 57.0 / 70.8 | 81.5 / 96.5 | 43.9 / 62.9 |

At ss_cold and ff_cold the settling is 76.6 / 81.7 and 36.5 / 51.3 ns, and the copy current's t90 is 26.0 and 18.4 ns. The larger CT and CC cost this bench up to 17 ns against the first round, because its ideal 1 ns step reaches X at once, while in the element the taps' own rise sets how far X moves (see Element benches).

The sensor, not the TIA, sets the time. A positive step cuts the follower off, and its 17 uA then slew the 1.8 pF control node by about 0.17 V (T4 foresaw this). A negative step hands the current to the P shunt, whose gate follows its level shift only partly through the bypass capacitor and the rest through the 93 kOhm shift resistor, so SUM sits 11 mV below VT0 40 ns after the edge and recovers with a time constant near 35 ns. A smaller control-node capacitor speeds the sensor but then drives X beyond the first stage's linear range (see the design failures, sum_stage).

### Offset by device

sum_stage_offset at tt: each device's DC sensitivity times its Pelgrom sigma (3.4, 5.5 and 5.9 mV um over the root of its whole area). The plan's share for this block is about 3 mV.

| Device | Area, um2 | Sigma of Vth, mV | OUT per mV | Share, mV |
|---|---|---|---|---|
| SUM follower (xmsf) | 3 | 3.18 | 1.30 | 4.14 |
| SUM N shunt (xmss) | 32 | 0.60 | 6.59 | 3.96 |
| SUM N copy (xmcp) | 32 | 0.60 | 6.54 | 3.92 |
| SUM P copy (xmpc) | 24 | 1.20 | 2.07 | 2.50 |
| SUM P shunt (xmsps) | 24 | 1.20 | 2.07 | 2.49 |
| follower bias (xmsp) | 60 | 0.76 | 2.96 | 2.25 |
| follower cancel (xmxp) | 68 | 0.72 | 2.38 | 1.70 |
| TIA load pair (xmtla, xmtlb) | 16 each | 1.48 | 0.91 | 1.34, 1.36 |
| TIA input pair (xmta, xmtb) | 20 each | 1.23 | 1.00 | 1.23, 1.23 |
| cascode-gate diode bias (xmsbp) | 8 | 2.09 | 0.25 | 0.53 |
| all others | | | | under 0.2 each |
| total | | | | 8.70 |

This table is from the W=2 L=0.5 follower unit; the unit is now W=6 L=1.5 (nine times the area, same W/L), which puts the follower's share near 1.4 mV by the same sigma law (not rerun). The follower's share is its threshold moving SUM against VT0 through the 9 kOhm stand-in. In the element the DUMP follower adds the same through the ladders, because the SUM-to-DUMP level difference is what reaches OUT. The N pair's share follows from its transconductance at 29 uA (0.49 mS) through RT.

## Not met

- Supply: 213 uA at tt against about 175 uA, which leaves the element at 552 uA against 480 (kernels at tt). The idle replica (18 uA), the TIA output idle (31 uA) and its 10 uA level shifts are the largest items outside the plan. Halving the P idle and cutting the replica's shift current to a fifth saved 26 uA, but the replica's shift follower then turned off at ff_hot and the lower P idle slowed the falling step (see the design failures, sum_stage).
- Noise: 801 uV at ss_hot for the block alone against 480 uV. The element meets its limit by 6%.
- Offset: 8.7 mV sigma at tt against the 3 mV share (first round's table, the DC circuit is unchanged).
- Settling: 78.7 / 73.4 ns in the element at ss_hot against 50, and 81.5 / 96.5 ns on the block bench against 35.
- Slew: OUT moves at 37 to 50 V/us rising and 44 to 60 V/us falling (sum_stage_tran, every corner) against 100 V/us.
- The output pfet leaves saturation at ss_hot and +FS by 26 mV.
- SUM loop bandwidth: the margins are 56 to 70 degrees, but with 0.6 pF at SUM the loop settles the copy current in about 34 ns rather than the 60 MHz of T4.

## Element benches

These figures are from `signoff sim` on the schematic of this revision, with the rebuilt taps (IB 4.5 uA), the rebuilt bias and the drawn ladder, one run folder a bench and corner (build/sum2/BENCH_CORNER_cc10). The summing bench ran on the 0.17 pF Miller capacitor, which leaves the DC circuit as it is.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| stability, the bench's worst response (centre tap's output, every code at -FS), deg | 28.6 | 38.7 | 36.5 | 21.7 | 26.1 |
| stability, worst response at OUT, X, SUM or DUMP, deg | 58.5 (DUMP, +FS) | 62.2 (OUT, +FS) | 55.2 (OUT, centre tap at -FS) | 50.9 (OUT, -FS) | 52.1 (DUMP, centre tap at +FS) |
| settling, rise / fall, ns | | | 78.7 / 73.4 | | |
| noise at OUT, uV | | | 943.0 | | |
| kernels: weighted-sum error, mV | 2.91 | 13.48 | | | |
| kernels: magnitude step error, mV | 0.52 | 1.10 | | | |
| kernels: element supply, uA | 552.3 | 541.7 | | | |
| summing node ratio | | | | 1940 | |
| start-up, us | | 2.38 | | | |

The worst response of the stability bench is a 102 to 127 MHz pair at the centre tap's output at every corner, and it did not move with any change in this cell. A Tian probe at the tap's mirror gate reads 24.3 degrees at 103 MHz at ff_cold and -FS, so it is the tap's buffered mirror loop (see the design failures, sum_stage). At the stage's own nets the damping is 0.49 or more everywhere. tools/tian.py at ff_cold puts the output stage's Miller loop at 64.7 and 50.6 degrees (+FS and -FS) and the TIA loop at 51.9 and 64.4 degrees.

The rising step sets the settling. The taps deliver the full-scale current within about 20 ns, X moves by about 250 mV, and OUT overshoots and then undershoots by about 11 mV near 80 ns after the edge, close to the 1% band. The figure therefore jumps by up to 15 ns with small changes (75.6 and 85.0 ns with 0.17 pF of CC and 12 or 11 kOhm). The noise limit is met by 6%, and the larger CT and CC are what bring it there (1017.6 uV with 0.67 pF of CT and 0.17 pF of CC). The element's supply of 552 uA at tt is the same with the first round's netlist (kernels at tt, 552.25 uA), because this revision changes no bias current.

## Not run

- The element's settling and noise at corners other than ss_hot, and kernels at ss_hot, ff_cold and ff_hot.
- The ladder loop bench, and the block noise at ss_cold, ff_cold and ff_hot, in this revision.
- A mismatch run of the block; the offset figure is the per-device table above.
- A block-level start-up bench for the replica loop.
- The crossings outside the five corners, and any extracted netlist.

## Layout

The cell is drawn by layout/sum_stage.tcl from the kit's Magic generators (`make layout` writes build/layout/sum_stage.gds, `make layout-png` the picture doc/plots/sum_stage.png). Every device is one line of the table at the top of the script: instance, generator (n, nlvt, p, r or c), w, l, m, fingers per generated cell, place and nets. The wiring is derived from the nets by name, so a new size or a new device is a change to that line alone.

- A MOS with m units is drawn as m/fingers generated cells of that many fingers, with the gate contacts below and guard 0. LVS merges the fingers and cells back into one device with m units.
- The place is a row, or row:group for a matched set. The devices of one group are interleaved unit by unit (fingers 1), in table order or in the order that the script's `orders` list gives, and closed by a dummy of the same unit at each end. The dummies have drain, gate and source joined on metal1 and taken to the rail, so LVS drops them as shorted devices.
- A resistor's generator follows its width (0.35, 0.69 or 2.85 um). A resistor with fingers 1 is one straight 0.69 um resistor, and its first net leaves upwards, so a series string alternates the order of its nets and each inner node stays a short track beside the row. Fingers above 1 are the segments of one snake, whose drawn segment is set so that the extracted length is the schematic's: the 100 um resistors are 4 x 24.85 um, RZ 2 x 19.5 um, RAB 16 x 25.14 um at 0.35 um, the sink resistors 4 x 14.935 um at 2.85 um.
- A capacitor's top plate is the first net. A port that no device uses (NBC) gets a labelled metal2 pad below the channel.

The cell is 209.6 by 279.8 um (58653 um2), built in four sections from the bottom up. Each section has rows on both sides of a trunk channel and starts above the taller side of the section below. In the channel the SUM trunk sits beside VSS and OUT between VSS and VDD, so that neither runs beside the other or beside sum_ctl.

| Section | Left rows, from the bottom | Right rows |
|---|---|---|
| rest control | the OTA tail, the replica output nfet and the OTA pair (interleaved); the OTA load pair (interleaved) and the replica output pfet; the replica's eight RT units | the replica control-node capacitor, the sink_r capacitor, the sink-gate filter (the 100 um snake) and its capacitor; the five sink resistors, 2.85 um snakes in one row |
| SUM | the rest sinks and the replica sink, K1 K2 R K3 K4 between dummies; the followers, S D S R S D S between dummies (SUM, DUMP, rest replica); the reference sink, the out_nb diode and the output nfet; the follower-bias pfets and the reference, SP1 SP2 BR RP SP3 SP4 between dummies; the PB units of out_nb and the output pfet; the six degeneration snakes, the fb_g filter snake and its capacitor | RT strings 1 and 2; RT strings 3 and 4; CT, CAB, RZ and CZ, and RAB |
| DUMP | unchanged, but for its follower, which moved into the SUM follower row | |
| idle replica | unchanged (its follower XMQF stays in its own row) | |

Matching: the followers share one row and one generated W=6 L=1.5 unit, with the SUM, DUMP and replica units centred on one another; the four sink units and the replica sink are one common-centroid row, and their five resistors are one generated 2.85 um snake in a row of their own; the six follower-bias pfets are one row of one unit, and their six degeneration resistors (with the fb_g filter and the sink-gate filter) are one generated 100 um snake; RT's 32 units and the replica's 8 are the generated W=0.69 L=13.14 unit that the ladders, the two bench units and RFS use, RT as two rows of 16 on the right of the channel and the replica as one row of 8 on the left just below them.

Drains and sources leave each row on metal1 upwards to one metal2 track for each net, and gates leave downwards to the gate and rail tracks. A p-tap strip under every nfet row ties the substrate to VSS at every gap between cells, and rows whose devices stand taller than 12 um (the W=16 sinks) get a second strip above them. The pfet rows sit in one n-well each, with an n-tap strip tied to VDD in the same way. Nets that have more than one track are joined by metal3 trunks in the channel, and tracks of the right-hand side cross the channel on metal4 to their trunks. Every net is labelled on its first track, so the extracted netlist keeps the schematic's names (sum_ctl, dump_ctl, dump_gate, out_ng, rep_out and sink_g, which benches probe, among them), and the ports are made in the schematic's port order.

| Figure | Value | Run |
|---|---|---|
| area | 209.6 x 279.8 um, 58653 um2 | signoff run signoff/sum_stage.toml |
| DRC, Magic drc(full) | 0 errors | make layout, and the drc check of that run |
| DRC, the kit's KLayout deck | 0 errors | drc check of that run |
| LVS | matched, 128 devices and 11 ports; 14 dummies dropped | lvs check of that run |
| extracted devices | 171 MOS (14 of them dummies), 59 resistors, 12 MIM capacitors; every resistor at the schematic's length | build/extracted/sum_stage.spice |
| wiring capacitance, sum_ctl, SUM, OUT, out_ng | 64, 80, 73, 45 fF | build/extracted/sum_stage.spice |
| wiring capacitance, DUMP, VFG, fb_g, sink_g, sink_r, rep_out | 51, 43, 63, 126, 80, 26 fF | build/extracted/sum_stage.spice |
| of these, OUT to SUM (beside CT), sum_ctl to out_ng (beside CAB), SUM to sum_ctl, OUT to sum_ctl | 17, 17, 6, 3 fF | build/extracted/sum_stage.spice |

The sign-off row of this block is its transimpedance error. Bench benches/transimpedance.sp drives nine currents into SUM from -40 to +40 uA, with SUM and DUMP loaded by 3 kOhm to a VT0 replica (the nine ladders' stand-in) and the bias bus made of one unit of each line fed from an ideal 1 uA. It fits a line to OUT and, since the stage inverts (OUT - VOCM = -RT I(SUM)), compares -slope with two bare res_high_po W=0.69 L=13.14 units measured in the same run. The bar is 1.5%.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| transimpedance error, %, extracted | 0.562 | 0.702 | 0.719 | 0.451 | 0.566 |
| transimpedance error, %, schematic | 0.562 | 0.702 | 0.719 | 0.451 | 0.566 |
| the same, extracted, SUM unloaded (1 GOhm in place of 3 kOhm) | 0.122 | 0.135 | 0.148 | 0.107 | 0.141 |

The slope is short of RT at every corner, and the layout adds nothing to it (the two netlists agree to 0.00001 points). Most of the error is the 3 kOhm load: the loop leaves SUM an input resistance of 10 to 17 Ohm, so 0.34 to 0.57% of the current goes into the ladders' stand-in instead of RT. The load still stands for the nine ladders, which did not change, so the bench keeps it.

## Not done in the layout

- The element benches (stability, settling, start-up, kernels, noise) were not rerun on the extracted one-loop stage; only the transimpedance row was, at the five corners. The wiring puts 17 fF beside CT (OUT to SUM, about 7% of it) and 17 fF beside CAB (sum_ctl to out_ng).
- The resistor rows have no dummies, and the capacitors sit in their own rows rather than over the devices, so the area is larger than it needs to be. The DUMP and idle-replica sections are as they were, and their 16 x 23 um snakes extract 0.53% short.
- The idle replica's follower XMQF stays in its own section rather than beside the SUM and DUMP followers.
- Mismatch was not simulated on the extracted stage.

