# sum_stage

SUM is the transimpedance stage's own input. An nfet_01v8_lvt follower (XMSF, four W=6 L=1.5 units) has its gate on the filtered VFG, its source on SUM and its drain on the control node sum_ctl. Four degenerated pfet units (XMSP1 to XMSP4, each over 100 um of res_high_po) feed it IF, copied from one reference unit (XMBR) that five NB units (XMBN) pull, with its gate filtered by XRBF (400 um of res_high_po) and XCBF (30 x 30 um). The control node drives the output pfet XMOP (sixteen W=5 L=0.5 units) directly. The output nfet XMON (sixteen W=2 L=0.5 units) has its gate out_ng coupled to sum_ctl through XCAB and biased through the 400 um resistor XRAB from a diode (XMOD) fed by three PB units, so at DC it is a fixed sink (about 25 uA in sum_stage_dc) and above the XRAB XCAB corner both devices push and pull. RT and CT run from OUT back to SUM. RT is 32 res_high_po units, four strings of eight in parallel, which is two units' value. CT is a 12 x 12 um MIM capacitor. A lead (XRZ, 20 um of res_high_po or about 10 kOhm, in series with XCZ, 28 x 28 um, to VSS) sits at sum_ctl.

OUT rests at VOCM and SUM at VT0, so RT carries (VOCM - VT0)/RT at rest, and the follower's IF enters SUM as well. Four degenerated sinks (XMK1 to XMK4, nfet_01v8 W=16 L=4 over 2.85 x 54.3 um of res_high_po) take both. Their gate sink_g comes from a 1:4 replica of the SUM branch: one follower unit (XMRF) fed by one bias unit (XMRP), an output pair at a quarter of the output stage's units (XMRO, XMRN with its gate on out_nb), eight RT units in series (XRR1 to XRR8, four times RT) and one sink unit (XMRK). An nfet pair with a pfet mirror load (XMVA, XMVB, XMVLA, XMVLB, tail XMVT) drives the replica sink's gate sink_r so that the replica output rep_out sits at VOCM, and sink_g follows sink_r through XRKF and XCKF. The DUMP sensor (class-AB FVF, no copy) and the idle replica that sets its P shunt's idle through AB are those of the second build.

Each loop has one governing relation.

- SUM loop: the input resistance is the follower's 1/gm divided by the loop gain through sum_ctl and the output stage, so it is highest where the output pfet carries least current, which is -FS (OUT low). Its crossover is set by the follower's gm against the capacitance at SUM, with CT feeding back to sum_ctl through the follower (cascode compensation).
- Lead: Rz C1 = RT (C_L + CT) places the zero at sum_ctl on OUT's own pole, with Rz built of RT's unit and C1 a MIM capacitor, so that the two track over the corners.
- Rest loop: the replica's sink carries IF/4 + (VOCM - VT0)/(4 RT) when rep_out sits at VOCM, and the stage's sinks copy it four times, so OUT - VOCM at zero input equals the replica's own error (rep_out - VOCM and the pair's offset) one to one.
- DUMP loop: the FVF's input resistance is the follower's 1/gm over its gain at dump_ctl, as in the second build.
- Idle replica: AB is set so that a one-unit copy of the DUMP P shunt carries its idle against PB units.

A scaled copy of a bus unit is written as the unit with m and mult, because a single wide device carries the wrong current in this kit (design failures, kit devices).

## Ports

| Pin | Level | Notes |
|---|---|---|
| VDD, VSS | 1.71 to 1.89 V | |
| VOCM | 0.9 V | gate load only (XMVA) |
| SUM | VT0 | current input, full scale 0.6 V over RT (38.7 to 52.6 uA over the corners) |
| DUMP | VT0 | current input, up to 8/7 of the SUM full scale |
| OUT | VOCM - RT I(SUM) | into the ADC sampler and its 1 pF |
| PB, PBC, NB, NBC | bias bus | 1 uA units; NB filtered again inside, NBC unused |
| VFG | VT0 plus a follower unit's Vgs | gate load only |

Internal nets that the benches probe are sum_ctl, out_ng, sink_g, rep_out, rep_sum and dump_ctl.

## Benches

The figures below come from the schematic, run with tools/blockrun.py on the decks in benches/blocks/ at the five corners of the locked limits file (one run folder a deck and corner, build/blocks/DECK/CORNER). They are for the lead at XRZ L=20 and XCZ W=L=28, CT at XCT W=L=12 and the follower-bias reference filter at XRBF L=400 and XCBF W=L=30. OUT drives the element testbench's own ADC sampler (a tracking lvt transmission gate onto 1 pF). The other stand-ins are ideal: a bias bus of diode-connected units fed by 1 uA sources, VT0 from a tap input device (W=5 L=2) at 4.5 uA, VFG from a follower unit at VT0 behind one RT unit and 1 pF, and ladders as 9 kOhm to VT0 on SUM and on DUMP (with 0.6 pF in the loop, transient and noise decks). Full scale is 0.6 V over two bare RT units at the corner. The stage inverts, so +FS (OUT high) draws full scale out of SUM, and DUMP carries 8/7 of it at the same sign.

| Bench | Figures |
|---|---|
| sum_stage_dc | RT, CT and C1 at the corner, transfer slope and its deviation from a line, levels at zero, +FS and -FS, OUT - VOCM with and without the stand-in's current, branch currents, supply by branch, saturation margins, Rin at SUM and DUMP (AC at 1 Hz, the stand-in taken out), and OUT and supply after a 1 us supply ramp |
| sum_stage_tran | -FS to +FS and back with 15 ns edges: settling to 1% at the ADC capacitor from the start of the edge, SUM excursion, sum_ctl swing, 20 to 80% slope at OUT, and the slope again with 1 ns edges |
| sum_stage_loop | closed-loop responses at SUM, DUMP, OUT and sum_ctl at zero, +FS and -FS, judged with `SIGNOFF_DIR=build/blocks/sum_stage_loop/CORNER python3 -m measure.stability` |
| sum_stage_ladder_loop | the same with nine tap_ladder cells between SUM and DUMP fed by ideal tap currents with 50 fF each, codes all +7, and the centre tap alone (single) |
| sum_stage_noise | .noise at OUT from 1 kHz to 50 MHz with noiseless ladder stand-ins: density at 1 and 10 MHz, with and without the stand-ins, integrated noise, and the stage's devices summed by group |
| sum_stage_offset | with nine tap_ladder cells at code +7 between SUM and DUMP and the tap inputs open: OUT - VOCM, and each device's DC sensitivity of OUT to a 1 mV threshold step or a 1% resistor step times its sigma, with the root-sum-square |

The offset deck is the only one in which SUM and DUMP see each other through the ladders, as in the element. The other decks tie each node to VT0 through its own stand-in, which draws (VT0 - SUM)/9 kOhm at rest, so sum_stage_dc prints OUT - VOCM both as simulated and with that current taken out (the stage's own).

## Targets against measured

The targets are the summing stage's block targets in the architecture's Budgets section. Schematic, block decks at each corner. A figure outside its target is marked with its excess.

| Target | Bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| settling to 1%, 15 ns edge, fall / rise, at most 30 ns | sum_stage_tran | 34.0 / 40.7 (+10.7) | 39.9 / 46.8 (+16.8) | 43.4 / 52.4 (+22.4) | 26.0 / 31.8 (+1.8) | 27.9 / 35.1 (+5.1) |
| SUM loop, zero / +FS / -FS, at least 55 deg | sum_stage_loop | 63.6 / 59.3 / 70.3 | 69.1 / 60.6 / 67.4 | 67.4 / 62.9 / 70.1 | 60.9 / 56.7 / 71.3 | 65.7 / 60.6 / 73.8 |
| SUM loop with nine ladders, zero / +FS / -FS, at least 55 deg | sum_stage_ladder_loop | 69.6 / 68.3 / 70.0 | 74.2 / 69.1 / 55.4 | 73.0 / 75.0 / 70.5 | 62.5 / 62.8 / 67.9 | 64.3 / 64.5 / 67.5 |
| SUM excursion in a full-scale step, at most 40 mV | sum_stage_tran | 55.6 (+15.6) | 45.1 (+5.1) | 59.8 (+19.8) | 50.3 (+10.3) | 70.5 (+30.5) |
| density at OUT at 10 MHz, stage alone, at most 70 nV/rtHz | sum_stage_noise | 58.3 | 54.2 | 68.3 | 49.3 | 62.1 |
| the same with the VFG, VT0 and bias bus stand-ins | sum_stage_noise | 68.3 | 62.3 | 79.1 (+9.1) | 58.6 | 74.3 (+4.3) |
| CT, at most 0.32 pF | sum_stage_dc | 0.295 | 0.334 (+0.014) | 0.334 (+0.014) | 0.259 | 0.259 |
| stage at rest, at most 140 uA | sum_stage_dc | 166.8 (+26.8) | 162.2 (+22.2) | 159.2 (+19.2) | 175.8 (+35.8) | 169.6 (+29.6) |
| Rin at SUM, zero / +FS / -FS, at most 20 Ohm | sum_stage_dc | 12.1 / 10.7 / 34.4 (+14.4) | 15.6 / 22.6 / 30.8 (+10.8) | 15.2 / 19.2 / 37.9 (+17.9) | 9.7 / 7.9 / 31.6 (+11.6) | 11.8 / 9.1 / 46.1 (+26.1) |
| offset shares, root-sum-square, at most 3 mV | sum_stage_offset | 5.38 (+2.38) | 5.61 (+2.61) | 5.05 (+2.05) | 5.79 (+2.79) | 4.97 (+1.97) |
| OUT - VOCM at zero with nine ladders, within 3 mV | sum_stage_offset | 1.88 | 5.34 (+2.34) | 3.40 (+0.40) | 1.44 | 3.32 (+0.32) |
| OUT - VOCM at zero, the stage's own, within 3 mV | sum_stage_dc | -1.00 | -1.90 | -1.21 | -0.82 | -0.23 |

The stage's own OUT - VOCM at zero is the replica's error: rep_out sits 0.22 to 1.89 mV below VOCM, which is within 0.02 mV of the stage's own figure at every corner. With the ladders between SUM and DUMP the followers' level difference adds to it. SUM sits 1.1 to 4.2 mV above DUMP (sum_stage_offset), most at ss_cold and ss_hot, and the current that this drives through the ladders leaves through RT.

CT now exceeds its target at ss_cold and ss_hot, because XCT grew from 11 x 11 to 12 x 12 um and the capacitors are at their high corner there. The settling and SUM excursion rows got worse with the new lead (see Transient).

## Levels and currents

sum_stage_dc, schematic.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| RT from two bare units, kOhm | 13.43 | 14.74 | 15.51 | 11.42 | 12.01 |
| transfer slope against RT, % | -0.27 | -0.32 | -0.32 | -0.23 | -0.29 |
| deviation from a line over full scale, mV | 0.44 | 0.26 | 0.46 | 0.44 | 0.67 |
| C1 of the lead, pF | 1.59 | 1.78 | 1.78 | 1.40 | 1.40 |
| SUM - VT0 at zero / +FS / -FS, mV | 0.8 / 0.3 / 1.6 | 3.7 / 3.0 / 4.5 | 2.9 / 2.4 / 3.8 | 0.1 / -0.4 / 0.9 | 1.0 / 0.5 / 2.0 |
| DUMP - VT0 at zero, mV | -1.1 | -0.5 | -1.1 | -1.1 | -1.7 |
| OUT - VOCM at zero, with the 9 kOhm stand-in's current, mV | 0.16 | 4.14 | 3.81 | -0.75 | 1.16 |
| the same after a 1 us supply ramp, mV | 0.16 | 4.14 | 3.81 | -0.75 | 1.16 |
| sum_ctl at zero / +FS / -FS, V | 0.75 / 0.70 / 0.84 | 0.57 / 0.52 / 0.64 | 0.75 / 0.70 / 0.85 | 0.77 / 0.73 / 0.86 | 0.96 / 0.90 / 1.08 |
| follower IF, uA | 19.0 | 17.0 | 18.4 | 19.2 | 19.6 |
| rest sink, uA | 57.5 | 54.4 | 51.4 | 64.6 | 59.3 |
| RT at rest, uA | 38.6 | 37.8 | 33.4 | 45.4 | 39.9 |
| sink against replica sink | 4.000 | 4.000 | 4.000 | 4.000 | 4.000 |
| output pfet at zero / +FS / -FS, uA | 63.5 / 110.0 / 16.6 | 62.5 / 105.1 / 19.5 | 58.2 / 98.5 / 17.5 | 70.4 / 125.1 / 15.4 | 65.0 / 116.7 / 12.9 |
| output nfet at zero / +FS / -FS, uA | 24.9 / 26.8 / 22.5 | 24.7 / 26.7 / 22.3 | 24.9 / 26.5 / 22.7 | 25.0 / 27.1 / 22.4 | 25.1 / 26.9 / 22.8 |
| Rin at DUMP, zero / +FS / -FS, Ohm | 3.4 / 3.7 / 2.8 | 9.1 / 6.0 / 15.7 | 6.7 / 6.0 / 8.0 | 2.1 / 2.4 / 1.5 | 2.6 / 3.2 / 1.8 |
| saturation margin, output pfet at +FS, mV | 154 | 73 | 51 | 252 | 229 |
| saturation margin, follower at +FS, mV | 222 | 94 | 196 | 261 | 362 |
| saturation margin, rest sink, mV | 130 | 116 | 109 | 151 | 148 |

### Supply by branch

sum_stage_dc at zero input, every device of the cell that draws from VDD, measured on the stage's own supply source.

| Branch | Budget, uA | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| follower bias and its reference (XMSP1 to XMSP4, XMBR) | 20 to 30 | 23.7 | 21.2 | 23.0 | 24.0 | 24.5 |
| output stage: RT's rest current and the nfet idle through XMOP, and XMOB | 45 to 60 beyond IF for the rest path, 25 for the output | 66.5 | 65.5 | 61.2 | 73.4 | 68.0 |
| rest replica and its control pair | | 22.5 | 21.6 | 21.0 | 24.3 | 23.0 |
| DUMP sensor | 30 | 35.7 | 35.5 | 35.6 | 35.7 | 35.7 |
| idle replica | none | 18.4 | 18.3 | 18.4 | 18.4 | 18.4 |
| stage at rest | at most 140 | 166.8 | 162.2 | 159.2 | 175.8 | 169.6 |

At +FS the stage draws 222 to 267 uA, because the output pfet carries the signal, and at -FS about 110 uA. The output stage's nfet has its gate on a fixed level at DC and takes about 25 uA in every state, so the output pfet carries RT's rest current plus that idle. The idle replica now serves the DUMP sensor alone.

## Transient

sum_stage_tran, schematic, -FS to +FS (1.19 V at the ADC capacitor) and back with 15 ns edges, then with 1 ns edges.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| settling to 1%, fall / rise, ns | 34.0 / 40.7 | 39.9 / 46.8 | 43.4 / 52.4 | 26.0 / 31.8 | 27.9 / 35.1 |
| undershoot after the fall / overshoot after the rise, mV | 0.1 / 0.1 | 0.1 / 0.0 | 0.1 / 0.1 | 1.4 / 0.0 | 3.7 / 0.1 |
| SUM excursion, up in the fall / down in the rise, mV | 55.6 / 33.4 | 45.1 / 27.6 | 59.8 / 36.4 | 50.3 / 31.8 | 70.5 / 44.1 |
| sum_ctl swing, mV | 195 | 176 | 206 | 183 | 216 |
| slope at OUT, 15 ns edges, fall / rise, V/us | 64 / 72 | 60 / 64 | 56 / 60 | 69 / 80 | 66 / 80 |
| slope at OUT, 1 ns edges, fall / rise, V/us | 99 / 101 | 90 / 83 | 77 / 73 | 113 / 150 | 97 / 129 |

The 15 ns edge itself moves OUT at 80 V/us. OUT follows it only in the rise at ff_cold and ff_hot, and lags it elsewhere (56 to 72 V/us). With 1 ns edges the output stage slews at 73 to 150 V/us, below the 100 V/us of the settling budget in at least one direction at every corner but ff_cold. The rising output (current drawn out of SUM) settles last at every corner. Its 1% band is 12 mV, and OUT enters it from below without overshoot. The undershoot after the fall at ff_cold and ff_hot is down from 26.1 and 33.8 mV to 1.4 and 3.7 mV.

Settling, SUM excursion and slopes got worse with the new lead, whose C1 at sum_ctl doubled (1.59 against 0.81 pF at tt) behind half the resistance. With the previous lead (XRZ L=40, XCZ W=L=20) and the new CT and filter, sum_stage_tran at tt on a copy of the cell reads 27.1 / 33.3 ns, 34.5 mV and 144 / 157 V/us.

## Loop responses

measure.stability on the closed-loop responses, degrees. The worst of each deck is listed with its response.

| Response | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| sum_stage_loop, SUM, zero / +FS / -FS | 63.6 / 59.3 / 70.3 | 69.1 / 60.6 / 67.4 | 67.4 / 62.9 / 70.1 | 60.9 / 56.7 / 71.3 | 65.7 / 60.6 / 73.8 |
| sum_stage_loop, OUT and sum_ctl, worst | 59.0 (+FS) | 60.2 (+FS) | 62.6 (+FS) | 56.5 (+FS) | 60.6 (+FS) |
| sum_stage_loop, DUMP, zero / +FS / -FS | 55.9 / 64.0 / 44.9 | 49.6 / 59.1 / 38.9 | 56.2 / 63.7 / 46.7 | 55.9 / 64.3 / 42.7 | 60.6 / 67.1 / 48.5 |
| sum_stage_ladder_loop, SUM, zero / +FS / -FS / single | 69.6 / 68.3 / 70.0 / 66.8 | 74.2 / 69.1 / 55.4 / 71.4 | 73.0 / 75.0 / 70.5 / 68.7 | 62.5 / 62.8 / 67.9 / 65.0 | 64.3 / 64.5 / 67.5 / 66.6 |
| sum_stage_ladder_loop, DUMP, worst | 60.8 (+FS) | 52.9 (-FS) | 58.3 (-FS) | 50.5 (-FS) | 56.5 (+FS) |
| sum_stage_ladder_loop, worst of the deck | 60.8 (DUMP, +FS) | 52.9 (DUMP, -FS) | 58.3 (DUMP, -FS) | 50.5 (DUMP, -FS) | 56.5 (DUMP, +FS) |

The SUM loop is weakest at +FS, where the output pfet carries the most current, and at the fast corners, and it meets 55 degrees in every state at every corner. The DUMP sensor at -FS of sum_stage_loop carries 8/7 of full scale into DUMP, the whole of every tap's current, which only codes at zero give. It reads 38.9 degrees at ss_cold there, and 52.9 degrees with the ladders. The DUMP response is now the worst of both decks at every corner.

These figures got worse, judged against the previous values rerun on a copy of the cell with the pole fit of measure.stability.

- The DUMP responses of sum_stage_loop moved by 0.3 degrees or less.
- The SUM response at -FS with the ladders at ss_cold fell from 56.0 to 55.4 degrees. It is set by a pair near 130 MHz that the new values leave in place (damping 0.554 before, 0.546 now), while the SUM loop's own pair moved from 37.5 MHz at damping 0.58 to 30 MHz at 0.86.
- The DUMP response with the ladders at +FS at tt fell from 62.4 to 60.8 degrees, because a pair near 160 MHz lost damping (0.66 to 0.63) with the new lead and CT.

### Tian probe

`python3 tools/tian.py --corner tt --jobs 2` (the command of `make tian`, with two simulations at a time) on the schematic of the whole element in the element testbench, every code +7 at zero and with every input 200 mV above (+FS) or below (-FS) VREF, and the centre tap alone at +FS and -FS. The SUM loop is broken at sum_ctl (the output pfet's gate and XCAB on the probe's far side), the DUMP loop at dump_ctl, the idle replica at AB, and the rest loop at rep_out (the control pair's gate XMVB on the far side).

| Loop | zero | +FS | -FS | centre tap alone, +FS | centre tap alone, -FS |
|---|---|---|---|---|---|
| sum, deg at MHz | 70.4 at 45.6 | 69.7 at 54.8 | 77.5 at 26.1 | 74.1 at 72.3 | 74.1 at 66.8 |
| dump, deg at MHz | 79.6 at 64.9 | 82.3 at 59.6 | 77.7 at 69.5 | 63.9 at 26.6 | 58.1 at 53.1 |
| idle replica (AB), deg at MHz | 76.5 at 4.1 | 76.5 at 4.1 | 76.5 at 4.1 | 76.5 at 4.1 | 76.5 at 4.1 |
| rest, deg at MHz | 83.8 at 4.7 | 83.8 at 4.7 | 83.8 at 4.7 | 83.8 at 4.7 | 83.8 at 4.7 |
| tap_a, deg at MHz | 73.2 at 18.8 | 70.8 at 23.0 | 76.0 at 10.7 | 70.9 at 22.9 | 76.1 at 10.7 |
| tap_b, deg at MHz | 74.5 at 19.8 | 78.6 at 11.0 | 66.6 at 23.4 | 78.6 at 11.0 | 66.6 at 23.4 |
| tap_mirror, deg at MHz | 74.5 at 34.3 | 73.9 at 25.7 | 75.2 at 37.1 | 73.9 at 25.7 | 75.3 at 37.1 |

The SUM loop's own return ratio crosses at 26 to 72 MHz with 69.7 to 77.5 degrees in every state, against 51.3 to 57.5 degrees with the previous values. The block decks' pole fit at tt reads 59.3 to 70.3 degrees without the ladders and 66.8 to 70.0 degrees with them. The rest and idle replica loops do not see the signal, so their margins do not change with the state. The DUMP loop gained up to 0.6 degrees. Only tap_a at -FS got worse, by 0.1 degree, and since the tap itself is unchanged this comes from the stage's new impedance at SUM and DUMP, which the tap's output sees through its ladder.

## Noise

sum_stage_noise, schematic, .noise at OUT from 1 kHz to 50 MHz with noiseless ladder stand-ins. The groups are the stage's own devices summed in power.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| density at 1 MHz, stage alone / with stand-ins, nV/rtHz | 126 / 144 | 113 / 123 | 130 / 149 | 120 / 137 | 137 / 160 |
| density at 10 MHz, stage alone / with stand-ins, nV/rtHz | 58.3 / 68.3 | 54.2 / 62.3 | 68.3 / 79.1 | 49.3 / 58.6 | 62.1 / 74.3 |
| integrated, stage alone, uV | 414 | 367 | 447 | 375 | 458 |
| integrated, with stand-ins, uV | 467 | 404 | 506 | 421 | 520 |

| Group | tt, uV | ss_hot, uV |
|---|---|---|
| rest sink (XMK1 to XMK4, XRK1 to XRK4) | 230 | 242 |
| follower (XMSF) | 178 | 209 |
| follower bias with its reference and filter (XMSP, XRSP, XMBR, XRBR, XMBN, XRBF) | 133 | 140 |
| rest replica and its control pair, with the sink gate filter | 195 | 202 |
| lead resistor (XRZ) | 128 | 142 |
| RT | 88 | 93 |
| output stage (XMOP, XMON, XRAB, XMOD, XMOB) | 79 | 88 |
| DUMP sensor | 26 | 26 |
| bias filter (XRFS) | 14 | 12 |
| idle replica | 14 | 15 |
| stage alone | 414 | 447 |
| stand-ins: VFG, VT0, bias bus | 164, 88, 109 | 186, 111, 95 |

The noise budget gives the summing stage 450 uV at ss_hot, and the stage alone reads 447 uV. The sink, the follower's bias and the rest replica each reach OUT through RT as current noise at SUM, the replica's through sink_g. The larger reference filter (XRBF, XCBF) gives most of the fall in the follower-bias group (213 to 133 uV at tt) and all of the fall in the bias-bus stand-in (200 to 109 uV).

The lead resistor's and the output stage's groups got worse (109 to 128 uV and 66 to 79 uV at tt) with the new lead, since on a copy of the cell with the previous lead and the new CT and filter they read 102 and 62 uV.

## Offset by device

sum_stage_offset. Each share is the DC sensitivity of OUT to a 1 mV threshold step (1% for a resistor) times the device's sigma: the kit's 3.4 (nfet_01v8), 5.5 (nfet_01v8_lvt) and 5.9 (pfet_01v8) mV um over the root of the whole area W L m, and 1.19% for one res_high_po unit (W=0.69 L=13.14) over the root of the area ratio. A device written with m counts its whole area. Sensitivities are those at tt, and for a row of several devices that of one of them. Such a row gives the root-sum-square of its devices' shares.

| Device | Kind | Area, um2 | Sigma | OUT per step at tt, mV | Share tt, mV | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|---|
| replica RT, 8 units (XRR1 to XRR8) | res_high_po | 9.1 each | 1.19 % | 0.64 per 1% | 2.17 | 2.31 | 2.15 | 2.17 | 2.00 |
| SUM follower (XMSF) | nfet_01v8_lvt | 36.0 | 0.92 mV | 2.22 per mV | 2.04 | 2.18 | 1.74 | 2.37 | 1.85 |
| DUMP follower (XMDF) | nfet_01v8_lvt | 18.0 | 1.30 mV | 1.34 per mV | 1.74 | 1.95 | 1.30 | 2.23 | 1.48 |
| replica follower unit (XMRF) | nfet_01v8_lvt | 9.0 | 1.83 mV | 0.90 per mV | 1.65 | 1.64 | 1.67 | 1.63 | 1.64 |
| replica sink (XMRK) | nfet_01v8 | 64.0 | 0.42 mV | 3.87 per mV | 1.65 | 1.75 | 1.60 | 1.68 | 1.50 |
| replica follower bias (XMRP) | pfet_01v8 | 8.0 | 2.09 mV | 0.76 per mV | 1.58 | 1.61 | 1.59 | 1.56 | 1.53 |
| replica sink resistor (XRRK) | res_high_po | 154.8 | 0.29 % | 4.32 per 1% | 1.24 | 1.39 | 1.27 | 1.19 | 1.04 |
| RT, 32 units (XRT11 to XRT48) | res_high_po | 9.1 each | 1.19 % | 0.16 per 1% | 1.09 | 1.17 | 1.09 | 1.09 | 1.01 |
| follower bias reference sink (XMBN) | nfet_01v8 | 10.0 | 1.08 mV | 0.96 per mV | 1.03 | 0.54 | 0.60 | 1.37 | 0.95 |
| follower bias, 4 devices (XMSP1 to XMSP4) | pfet_01v8 | 8.0 each | 2.09 mV | 0.24 per mV | 0.99 | 1.02 | 0.95 | 1.05 | 0.96 |
| replica follower bias resistor (XRRP) | res_high_po | 69.0 | 0.43 % | 2.04 per 1% | 0.88 | 0.88 | 0.99 | 0.75 | 0.79 |
| rest sink, 4 devices (XMK1 to XMK4) | nfet_01v8 | 64.0 each | 0.42 mV | 0.97 per mV | 0.82 | 0.88 | 0.80 | 0.84 | 0.75 |
| DUMP follower bias (XMDP) | pfet_01v8 | 40.0 | 0.93 mV | 0.85 per mV | 0.79 | 0.88 | 0.59 | 1.03 | 0.68 |
| rest sink resistors (XRK1 to XRK4) | res_high_po | 154.8 each | 0.29 % | 1.07 per 1% | 0.62 | 0.69 | 0.63 | 0.59 | 0.52 |
| rest control pair (XMVB) | nfet_01v8 | 32.0 | 0.60 mV | 1.01 per mV | 0.60 | 0.61 | 0.60 | 0.60 | 0.60 |
| rest control pair (XMVA) | nfet_01v8 | 32.0 | 0.60 mV | 1.00 per mV | 0.60 | 0.60 | 0.60 | 0.60 | 0.60 |
| rest control load (XMVLB) | pfet_01v8 | 32.0 | 1.04 mV | 0.57 per mV | 0.60 | 0.59 | 0.62 | 0.58 | 0.62 |
| rest control load (XMVLA) | pfet_01v8 | 32.0 | 1.04 mV | 0.57 per mV | 0.59 | 0.58 | 0.61 | 0.58 | 0.61 |
| follower bias resistors (XRSP1 to XRSP4) | res_high_po | 69.0 each | 0.43 % | 0.64 per 1% | 0.55 | 0.55 | 0.59 | 0.50 | 0.50 |
| follower bias reference (XMBR) | pfet_01v8 | 8.0 | 2.09 mV | 0.18 per mV | 0.37 | 0.20 | 0.22 | 0.51 | 0.37 |
| follower bias reference resistor (XRBR) | res_high_po | 69.0 | 0.43 % | 0.48 per 1% | 0.21 | 0.11 | 0.14 | 0.24 | 0.19 |
| all others (45 devices), together | | | | | 0.08 | 0.11 | 0.07 | 0.10 | 0.08 |
| root-sum-square | | | | | 5.38 | 5.61 | 5.05 | 5.79 | 4.97 |

The replica's eight RT units are the largest share. RT is 32 units and its replica 8, so a step in one replica unit moves OUT four times as much as a step in one RT unit, and the replica's units together give twice RT's share. The architecture (Blocks, and U3 of the design review) builds RT from eight units and the replica from 32, the other way round. The replica's sink (XMRK, XRRK), its follower unit (XMRF) and its bias unit (XMRP) are each a single device against four in the stage. The SUM and DUMP followers come next, through the ladders.

## Not met

Schematic, block decks, against the block targets above.

- Supply: 159 to 176 uA at rest against 140 uA, 19 to 36 uA over. The idle replica (18.4 uA), which now only sets the DUMP P shunt's idle, and the DUMP sensor's 5.7 uA over its 30 uA are the items outside the budget.
- Rin at -FS: 30.8 to 46.1 Ohm against 20 Ohm at every corner, and 22.6 Ohm at +FS at ss_cold. The output nfet is a fixed sink at DC, so at -FS the output pfet carries only 13 to 20 uA, and the loop gain falls with its gm.
- CT: 0.334 pF at ss_cold and ss_hot against 0.32 pF.
- Settling: the rising output takes 40.7 (tt), 46.8 (ss_cold), 52.4 (ss_hot), 31.8 (ff_cold) and 35.1 ns (ff_hot) against 30 ns, and the falling output 34.0 (tt), 39.9 (ss_cold) and 43.4 ns (ss_hot).
- SUM excursion: 45.1 (ss_cold) to 70.5 mV (ff_hot) against 40 mV, at every corner.
- Offset: 4.97 to 5.79 mV against 3 mV. The rest replica's own devices (XRR1 to XRR8, XMRF, XMRK, XMRP, XRRK, XRRP) give 3.9 mV of the 5.38 mV at tt.
- OUT at zero with the ladders: 5.34 (ss_cold), 3.40 (ss_hot) and 3.32 mV (ff_hot) against 3 mV, from the SUM-to-DUMP level difference. The stage's own figure is within 1.9 mV.
- Noise: the stage alone meets the 70 nV/rtHz density at 10 MHz at every corner (68.3 at ss_hot) and its 450 uV share at ss_hot (447 uV), but with the bench's VFG, VT0 and bias stand-ins it reads 79.1 at ss_hot and 74.3 at ff_hot.
- DUMP loop: 38.9 to 48.5 degrees with 8/7 of full scale into DUMP (sum_stage_loop, -FS) and 49.6 degrees at zero at ss_cold, and 50.5 (ff_cold) and 52.9 degrees (ss_cold) at -FS with the ladders.

## Not run

- The element benches (settling, noise, stability, kernels, offset) with this stage.
- The crossed corners, mismatch samples of the block, and any extracted netlist of this stage.
- A block start-up deck beyond the 1 us supply ramp of sum_stage_dc.

## Layout

The cell is drawn by layout/sum_stage.tcl from the kit's Magic generators (`make layout` writes build/layout/sum_stage.gds, `make layout-png` the picture doc/plots/sum_stage.png). Every device is one line of the table at the top of the script: instance, generator (n, nlvt, p, r or c), w, l, m, fingers per generated cell, place and nets. The wiring is derived from the nets by name, so a new size or a new device is a change to that line alone.

- A MOS with m units is drawn as m/fingers generated cells of that many fingers, with the gate contacts below and guard 0. LVS merges the fingers and cells back into one device with m units.
- The place is a row, or row:group for a matched set. The devices of one group are interleaved unit by unit (fingers 1), in table order or in the order that the script's `orders` list gives, and closed by a dummy of the same unit at each end. The dummies have drain, gate and source joined on metal1 and taken to the rail, so LVS drops them as shorted devices.
- A resistor's generator follows its width (0.35, 0.69, 1.41, 2.85 or 5.73 um). A resistor with fingers 1 is one straight 0.69 um resistor, and its first net leaves upwards, so a series string alternates the order of its nets and each inner node stays a short track beside the row. Fingers above 1 are the segments of one snake, whose drawn segment is set so that the extracted length is the schematic's: the 100 um resistors are 4 x 24.85 um, RZ 2 x 19.5 um, RAB 16 x 25.14 um at 0.35 um, the follower-bias resistors 4 x 51.4 um at 1.41 um, the sink resistors 2 x 56.545 um at 5.73 um (109.3 um extracted).
- A capacitor's top plate is the first net. A port that no device uses (NBC) gets a labelled metal2 pad below the channel.

The cell is 224.1 by 368.0 um (82460 um2), built in four sections from the bottom up. Each section has rows on both sides of a trunk channel and starts above the taller side of the section below. In the channel the SUM trunk sits beside VSS and OUT between VSS and VDD, so that neither runs beside the other or beside sum_ctl.

| Section | Left rows, from the bottom | Right rows |
|---|---|---|
| rest control | the OTA tail, the replica output nfet and the OTA pair (interleaved); the OTA load pair (interleaved) and the replica output pfet; the replica's two strings of 16 RT units, one row each | the replica control-node capacitor, the sink_r capacitor, the sink-gate filter (the 100 um snake) and its capacitor; the five sink resistors, 5.73 um snakes in one row |
| SUM | the rest sinks and the replica sink, K1 K2 R K3 K4 between dummies; the followers, S D S R S D S between dummies (SUM, DUMP, rest replica); the reference sink, the out_nb diode and the output nfet; the follower-bias pfets and the reference, SP1 SP2 BR RP SP3 SP4 between dummies; the PB units of out_nb and the output pfet; the six degeneration snakes and the fb_g filter snake | RT strings 1 and 2; RT strings 3 and 4; CT, CAB, RZ, CZ, RAB and the fb_g filter capacitor |
| DUMP | unchanged, but for its follower, which moved into the SUM follower row | |
| idle replica | unchanged (its follower XMQF stays in its own row) | |

Matching: the followers share one row and one generated W=6 L=1.5 unit, with the SUM, DUMP and replica units centred on one another. The four W=32 L=8 sink units and the replica sink are one common-centroid row (K1 K2 R K3 K4 between dummies), and their five resistors are one generated 5.73 um snake in a row of their own. The six W=8 L=4 follower-bias pfets, the reference among them, are one row of one unit, and their six degeneration resistors are one generated 1.41 um snake in one row. RT's 32 units and the replica's 32 are the generated W=0.69 L=13.14 unit that the ladders, the two bench units and RFS use, RT as two rows of 16 on the right of the channel and the replica as two rows of 16, one string each, on the left just below them.

Drains and sources leave each row on metal1 upwards to one metal2 track for each net, and gates leave downwards to the gate and rail tracks. A p-tap strip under every nfet row ties the substrate to VSS at every gap between cells, and rows whose devices stand taller than 12 um (the W=32 sinks) get a second strip above them. The sinks still reach 16 um from both strips, so every gap of their row also gets a tap at mid height, tied to the strip below on metal1. The pfet rows sit in one n-well each, with an n-tap strip tied to VDD in the same way. Nets that have more than one track are joined by metal3 trunks in the channel, and tracks of the right-hand side cross the channel on metal4 to their trunks. Every net is labelled on its first track, so the extracted netlist keeps the schematic's names (sum_ctl, dump_ctl, dump_gate, out_ng, rep_out and sink_g, which benches probe, among them), and the ports are made in the schematic's port order.

| Figure | Value | Run |
|---|---|---|
| area | 224.1 x 368.0 um, 82460 um2 | signoff run signoff/sum_stage.toml |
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

