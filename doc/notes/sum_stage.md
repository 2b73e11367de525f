# sum_stage

SUM is the transimpedance stage's own input. An nfet_01v8_lvt follower (XMSF, four W=6 L=1.5 units) has its gate on the filtered VFG, its source on SUM and its drain on the control node sum_ctl. Four degenerated pfet units (XMSP1 to XMSP4, W=8 L=4, each over a W=1.41 L=204 res_high_po) feed it IF, copied from one reference unit of the same size (XMBR) that five NB units (XMBN) pull, with its gate filtered by XRBF (400 um of res_high_po) and XCBF (30 x 30 um). The control node drives the output pfet XMOP (sixteen W=5 L=0.5 units) directly. The output nfet XMON (sixteen W=2 L=0.5 units) has its gate out_ng coupled to sum_ctl through XCAB and biased through the 400 um resistor XRAB from a diode (XMOD) fed by three PB units, so at DC it is a fixed sink (about 25 uA in sum_stage_dc) and above the XRAB XCAB corner both devices push and pull. RT and CT run from OUT back to SUM. RT is 32 res_high_po units, four strings of eight in parallel, which is two units' value. CT is a 12 x 12 um MIM capacitor. A lead (XRZ, 19 um of res_high_po or about 9.5 kOhm, in series with XCZ, 28 x 28 um or 1.58 pF at tt, to VSS) sits at sum_ctl.

OUT rests at VOCM and SUM at VT0, so RT carries (VOCM - VT0)/RT at rest, and the follower's IF enters SUM as well. Four degenerated sinks (XMK1 to XMK4, nfet_01v8 W=32 L=8 over 5.73 x 109.2 um of res_high_po) take both. Their gate sink_g comes from a 1:4 replica of the SUM branch: one follower unit (XMRF) fed by one bias unit (XMRP), an output pair at a quarter of the output stage's units (XMRO, XMRN with its gate on out_nb), two strings of sixteen RT units in parallel (XRR101 to XRR216, four times RT) and one sink unit (XMRK). The replica has no C_L, CT or lead, so its own follower loop, closed at rep_ctl, is compensated by XCRC (10 x 10 um) to VSS and the Miller capacitor XCRM (10 x 10 um) from rep_out. An nfet pair (XMVA, XMVB, W=8 L=16) with source resistors (XRVA, XRVB, 33 um of res_high_po each, about 17 kOhm), a pfet mirror load (XMVLA, XMVLB, W=16 L=8, each drawn as two W=8 units) and a tail of six NB units (XMVT, 6 uA) drives the replica sink's gate sink_r so that the replica output rep_out sits at VOCM. The load is wide for a low Vsg, which holds vo_d high enough to keep XMVA saturated at 1.71 V. XCKR (32 x 32 um, about 2 pF) on sink_r is the rest loop's dominant pole, and sink_g follows sink_r through XRKF (30 um, about 15 kOhm) and XCKF (30 x 30 um). The DUMP sensor (class-AB FVF, no copy) and the idle replica that sets its P shunt's idle through AB are those of the second build, but for the DUMP control node's zero, XCDC (32 x 32 um, about 2 pF) over XRDZ (6 um of res_high_po).

Each loop has one governing relation.

- SUM loop: the input resistance is the follower's 1/gm divided by the loop gain through sum_ctl and the output stage, so it is highest where the output pfet carries least current, which is -FS (OUT low). Its crossover is set by the follower's gm against the capacitance at SUM, with CT feeding back to sum_ctl through the follower (cascode compensation).
- Lead: Rz C1 = RT (C_L + CT) places the zero at sum_ctl on OUT's own pole, with Rz built of RT's unit and C1 a MIM capacitor, so that the two track over the corners.
- Rest loop: the replica's sink carries IF/4 + (VOCM - VT0)/(4 RT) when rep_out sits at VOCM, and the stage's sinks copy it four times, so OUT - VOCM at zero input equals the replica's own error (rep_out - VOCM and the pair's offset) one to one. In sum_stage_dc rep_out - VOCM reads -1.64 (tt), -3.17 (ss_cold), -1.79 (ss_hot), -1.38 (ff_cold) and -0.13 mV (ff_hot). An operating point of the same deck puts vo_d at 0.42 V at ss_cold, its lowest, where XMVA has 0.30 V of Vds, 149 mV above its saturation voltage.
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

The figures below come from the schematic, run with tools/blockrun.py on the decks in benches/blocks/ at the five corners of the locked limits file (one run folder a deck and corner, build/blocks/DECK/CORNER). They are for the cell's final values: the lead at XRZ L=19 and XCZ W=L=28, the Miller capacitor XCRM W=L=10 in the rest replica, the rest control pair at W=8 L=16 over XRVA and XRVB (W=0.69 L=33) with its load at W=16 L=8 and a 6 uA tail (XMVT m=6), XCKR W=L=32 on sink_r, the sink-gate filter XRKF at L=30, the DUMP control capacitor XCDC at W=L=32 over XRDZ at L=6, the rest sink units at W=32 L=8 over W=5.73 resistors, the follower-bias units XMSP1 to XMSP4, the replica's XMRP and the reference XMBR at W=8 L=4 over W=1.41 L=204 resistors, and the replica resistor as two strings of sixteen units. CT is XCT W=L=12 and the follower-bias reference filter XRBF L=400 and XCBF W=L=30. OUT drives the element testbench's own ADC sampler (a tracking lvt transmission gate onto 1 pF). The other stand-ins are ideal: a bias bus of diode-connected units fed by 1 uA sources, VT0 from a tap input device (W=5 L=2) at 4.5 uA, VFG from a follower unit at VT0 behind one RT unit and 1 pF, and ladders as 7.3 kOhm to VT0 on SUM and on DUMP (with 0.6 pF in the loop, transient and noise decks). That is the nine ladders' output resistance at code +7 at tt in the element's summing bench with the ladders extracted (7283 Ohm, and 4822 Ohm at ff_cold to 11347 Ohm at ss_hot). Full scale is 0.6 V over two bare RT units at the corner. The stage inverts, so +FS (OUT high) draws full scale out of SUM, and DUMP carries 8/7 of it at the same sign.

| Bench | Figures |
|---|---|
| sum_stage_dc | RT, CT and C1 at the corner, transfer slope and its deviation from a line, levels at zero, +FS and -FS, OUT - VOCM with and without the stand-in's current, branch currents, supply by branch, saturation margins, Rin at SUM and DUMP (AC at 1 Hz, the stand-in taken out), and OUT and supply after a 1 us supply ramp |
| sum_stage_tran | -FS to +FS and back with 15 ns edges: settling to 1% at the ADC capacitor from the start of the edge, SUM excursion, sum_ctl swing, 20 to 80% slope at OUT, and the slope again with 1 ns edges |
| sum_stage_loop | closed-loop responses at SUM, DUMP, OUT and sum_ctl at zero, +FS and -FS, judged with `SIGNOFF_DIR=build/blocks/sum_stage_loop/CORNER python3 -m measure.stability` |
| sum_stage_ladder_loop | the same with nine tap_ladder cells between SUM and DUMP fed by ideal tap currents with 50 fF each, codes all +7, and the centre tap alone (single) |
| sum_stage_noise | .noise at OUT from 1 kHz to 50 MHz with noiseless ladder stand-ins: density at 1 and 10 MHz, with and without the stand-ins, integrated noise, and the stage's devices summed by group |
| sum_stage_offset | with nine tap_ladder cells at code +7 between SUM and DUMP and the tap inputs open: OUT - VOCM, and each device's DC sensitivity of OUT to a 1 mV threshold step or a 1% resistor step times its sigma, with the root-sum-square |

The offset deck is the only one in which SUM and DUMP see each other through the ladders, as in the element. The other decks tie each node to VT0 through its own stand-in, which draws (VT0 - SUM)/7.3 kOhm at rest, so sum_stage_dc prints OUT - VOCM both as simulated and with that current taken out (the stage's own). The offset deck's lists and the noise deck's groups hold every MOS and resistor of the cell, XRVA and XRVB among them.

## Targets against measured

The targets are the summing stage's block targets in the architecture's Budgets section. Schematic, block decks at each corner. A figure outside its target is marked with its excess, or with its shortfall where the target is a least value.

| Target | Bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| settling to 1%, 15 ns edge, fall / rise, at most 30 ns | sum_stage_tran | 32.8 (+2.8) / 38.6 (+8.6) | 38.5 (+8.5) / 44.9 (+14.9) | 41.9 (+11.9) / 49.7 (+19.7) | 25.8 / 30.3 (+0.3) | 28.1 / 32.9 (+2.9) |
| SUM loop, zero / +FS / -FS, at least 55 deg | sum_stage_loop | 62.5 / 61.3 / 71.8 | 69.2 / 62.3 / 69.0 | 68.5 / 64.8 / 71.6 | 62.7 / 58.5 / 72.6 | 66.1 / 62.6 / 74.5 |
| SUM loop with nine ladders, zero / +FS / -FS, at least 55 deg | sum_stage_ladder_loop | 66.3 / 66.8 / 66.9 | 62.6 / 62.7 / 61.6 | 65.2 / 65.2 / 64.8 | 60.0 / 60.0 / 64.2 | 60.6 / 61.6 / 64.0 |
| SUM excursion in a full-scale step, at most 40 mV | sum_stage_tran | 56.6 (+16.6) | 47.7 (+7.7) | 61.4 (+21.4) | 51.5 (+11.5) | 71.3 (+31.3) |
| density at OUT at 10 MHz, stage alone, at most 70 nV/rtHz | sum_stage_noise | 64.4 | 60.6 | 76.8 (+6.8) | 53.6 | 67.9 |
| the same with the VFG, VT0 and bias bus stand-ins | sum_stage_noise | 76.0 (+6.0) | 70.1 (+0.1) | 89.6 (+19.6) | 63.9 | 81.7 (+11.7) |
| CT, at most 0.32 pF | sum_stage_dc | 0.295 | 0.334 (+0.014) | 0.334 (+0.014) | 0.259 | 0.259 |
| stage at rest, at most 140 uA | sum_stage_dc | 169.7 (+29.7) | 164.2 (+24.2) | 161.7 (+21.7) | 178.9 (+38.9) | 172.9 (+32.9) |
| Rin at SUM, zero / +FS / -FS, at most 20 Ohm | sum_stage_dc | 11.9 / 10.5 / 33.6 (+13.6) | 15.4 / 22.8 (+2.8) / 30.3 (+10.3) | 14.8 / 19.0 / 36.4 (+16.4) | 9.5 / 7.8 / 31.1 (+11.1) | 11.4 / 8.8 / 43.9 (+23.9) |
| offset shares, root-sum-square, at most 3 mV | sum_stage_offset | 4.56 (+1.56) | 4.74 (+1.74) | 4.04 (+1.04) | 5.16 (+2.16) | 4.16 (+1.16) |
| OUT - VOCM at zero with nine ladders, within 3 mV | sum_stage_offset | 2.04 | 8.05 (+5.05) | 4.55 (+1.55) | 1.41 | 4.00 (+1.00) |
| OUT - VOCM at zero, the stage's own, within 3 mV | sum_stage_dc | -1.64 | -3.18 (+0.18) | -1.80 | -1.38 | -0.13 |

The stage's own OUT - VOCM at zero is the replica's error: rep_out sits 0.13 (ff_hot) to 3.17 mV (ss_cold) below VOCM, which is within 0.02 mV of the stage's own figure at every corner. With the ladders between SUM and DUMP the followers' level difference adds to it. SUM sits 1.2 to 5.4 mV above DUMP (sum_stage_offset), most at ss_cold and ss_hot, and the current that this drives through the ladders leaves through RT, so OUT with the ladders sits 2.8 to 11.2 mV above the stage's own figure. It is outside 3 mV at ss_cold (8.05 mV), ss_hot (4.55 mV) and ff_hot (4.00 mV).

CT exceeds its target at ss_cold and ss_hot, where the capacitors are at their high corner (XCT is 12 x 12 um).

## Levels and currents

sum_stage_dc, schematic.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| RT from two bare units, kOhm | 13.43 | 14.74 | 15.51 | 11.42 | 12.01 |
| transfer slope against RT, % | -0.29 | -0.35 | -0.34 | -0.25 | -0.30 |
| deviation from a line over full scale, mV | 0.46 | 0.28 | 0.46 | 0.46 | 0.66 |
| C1 of the lead, pF | 1.58 | 1.78 | 1.78 | 1.40 | 1.40 |
| SUM - VT0 at zero / +FS / -FS, mV | 0.9 / 0.5 / 1.7 | 4.9 / 4.3 / 5.7 | 3.5 / 2.9 / 4.3 | 0.1 / -0.3 / 0.9 | 1.0 / 0.5 / 2.0 |
| DUMP - VT0 at zero, mV | -1.1 | -0.5 | -1.1 | -1.1 | -1.7 |
| OUT - VOCM at zero, with the 7.3 kOhm stand-in's current, mV | 0.06 | 6.82 | 5.61 | -1.18 | 1.56 |
| the same after a 1 us supply ramp, mV | 0.06 | 6.82 | 5.61 | -1.18 | 1.56 |
| rep_out - VOCM, mV | -1.64 | -3.17 | -1.79 | -1.38 | -0.13 |
| sum_ctl at zero / +FS / -FS, V | 0.75 / 0.70 / 0.84 | 0.57 / 0.52 / 0.64 | 0.75 / 0.70 / 0.85 | 0.77 / 0.73 / 0.86 | 0.96 / 0.90 / 1.08 |
| follower IF, uA | 18.9 | 16.5 | 18.2 | 19.2 | 19.6 |
| rest sink, uA | 57.4 | 53.8 | 51.2 | 64.6 | 59.3 |
| RT at rest, uA | 38.6 | 37.9 | 33.5 | 45.4 | 39.9 |
| sink against replica sink | 4.000 | 4.000 | 4.000 | 4.000 | 4.000 |
| output pfet at zero / +FS / -FS, uA | 63.5 / 110.0 / 16.6 | 62.6 / 105.2 / 19.6 | 58.3 / 98.6 / 17.6 | 70.3 / 125.0 / 15.3 | 65.0 / 116.7 / 12.9 |
| output nfet at zero / +FS / -FS, uA | 24.9 / 26.8 / 22.5 | 24.7 / 26.7 / 22.3 | 24.9 / 26.5 / 22.7 | 25.0 / 27.1 / 22.4 | 25.1 / 26.9 / 22.8 |
| Rin at DUMP, zero / +FS / -FS, Ohm | 3.4 / 3.7 / 2.8 | 9.1 / 6.0 / 15.7 | 6.7 / 6.0 / 8.0 | 2.1 / 2.4 / 1.5 | 2.6 / 3.2 / 1.8 |
| saturation margin, output pfet at +FS, mV | 155 | 70 | 49 | 253 | 228 |
| saturation margin, follower at +FS, mV | 222 | 94 | 196 | 261 | 362 |
| saturation margin, rest sink, least of the three states, mV | 132 | 121 | 112 | 152 | 149 |

### Supply by branch

sum_stage_dc at zero input, every device of the cell that draws from VDD, measured on the stage's own supply source.

| Branch | Budget, uA | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| follower bias and its reference (XMSP1 to XMSP4, XMBR) | 20 to 30 | 23.7 | 20.6 | 22.8 | 24.0 | 24.5 |
| output stage: RT's rest current and the nfet idle through XMOP, and XMOB | 45 to 60 beyond IF for the rest path, 25 for the output | 66.5 | 65.6 | 61.3 | 73.4 | 68.0 |
| rest replica and its control pair | | 25.4 | 24.1 | 23.7 | 27.5 | 26.3 |
| DUMP sensor | 30 | 35.7 | 35.5 | 35.6 | 35.7 | 35.7 |
| idle replica | none | 18.4 | 18.3 | 18.4 | 18.4 | 18.4 |
| stage at rest | at most 140 | 169.7 | 164.2 | 161.7 | 178.9 | 172.9 |

At +FS the stage draws 225 to 270 uA, because the output pfet carries the signal, and at -FS 113 to 115 uA. The output stage's nfet has its gate on a fixed level at DC and takes about 25 uA in every state, so the output pfet carries RT's rest current plus that idle. The rest replica's branch includes the control pair's tail of six NB units, which carries 4.9 uA at tt (an operating point of the same deck). The idle replica serves the DUMP sensor alone.

## Transient

sum_stage_tran, schematic, -FS to +FS (1.19 V at the ADC capacitor) and back with 15 ns edges, then with 1 ns edges.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| settling to 1%, fall / rise, ns | 32.8 / 38.6 | 38.5 / 44.9 | 41.9 / 49.7 | 25.8 / 30.3 | 28.1 / 32.9 |
| undershoot after the fall / overshoot after the rise, mV | 2.6 / 0.1 | 0.7 / 0.0 | 1.7 / 0.1 | 5.9 / 0.0 | 9.6 / 0.1 |
| SUM excursion, up in the fall / down in the rise, mV | 56.6 / 34.6 | 47.7 / 29.1 | 61.4 / 38.0 | 51.5 / 32.7 | 71.3 / 45.3 |
| sum_ctl swing, mV | 193 | 172 | 203 | 182 | 213 |
| slope at OUT, 15 ns edges, fall / rise, V/us | 63 / 72 | 59 / 64 | 55 / 61 | 68 / 81 | 65 / 81 |
| slope at OUT, 1 ns edges, fall / rise, V/us | 93 / 104 | 83 / 84 | 71 / 74 | 108 / 157 | 92 / 133 |

The 15 ns edge itself moves OUT at 80 V/us. OUT follows it in the rise at ff_cold and ff_hot (81 V/us at both) and lags it in the fall at every corner (55 to 68 V/us) and in the rise at tt, ss_cold and ss_hot (61 to 72 V/us). With 1 ns edges the output stage slews at 71 to 157 V/us, below the 100 V/us of the settling budget in the fall at tt, ss_cold, ss_hot and ff_hot and in the rise at ss_cold and ss_hot.

The rising output settles last at every corner, 4.5 to 7.8 ns later than the falling one. Neither edge rings beyond the 1% band of 12 mV: OUT undershoots by 0.7 to 9.6 mV after the fall (most at ff_hot) and overshoots by 0.1 mV at most after the rise. C1 is 1.58 pF and Rz 9.5 kOhm at tt, so Rz C1 is about 15 ns against RT (C_L + CT), about 17 ns with the sampler's 1 pF, and the lead's zero sits just above OUT's pole.

## Loop responses

measure.stability on the closed-loop responses, degrees. The worst of each deck is listed with its response.

| Response | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| sum_stage_loop, SUM, zero / +FS / -FS | 62.5 / 61.3 / 71.8 | 69.2 / 62.3 / 69.0 | 68.5 / 64.8 / 71.6 | 62.7 / 58.5 / 72.6 | 66.1 / 62.6 / 74.5 |
| sum_stage_loop, OUT and sum_ctl, worst | 61.3 (+FS) | 62.3 (+FS) | 64.8 (+FS) | 58.5 (+FS) | 62.6 (+FS) |
| sum_stage_loop, DUMP, zero / +FS / -FS | 62.6 / 61.2 / 55.1 | 58.1 / 62.3 / 49.8 | 62.8 / 65.1 / 56.2 | 62.6 / 58.3 / 54.1 | 65.7 / 63.8 / 59.3 |
| sum_stage_ladder_loop, SUM, zero / +FS / -FS / single | 66.3 / 66.8 / 66.9 / 67.1 | 62.6 / 62.7 / 61.6 / 70.1 | 65.2 / 65.2 / 64.8 / 68.5 | 60.0 / 60.0 / 64.2 / 64.1 | 60.6 / 61.6 / 64.0 / 60.1 |
| sum_stage_ladder_loop, OUT and sum_ctl, worst | 66.3 (zero) | 69.4 (+FS) | 65.1 (+FS) | 60.0 (+FS) | 60.1 (single) |
| sum_stage_ladder_loop, DUMP, zero / +FS / -FS / single | 66.3 / 66.8 / 67.0 / 69.3 | 62.6 / 62.7 / 61.6 / 73.8 | 65.2 / 65.3 / 64.8 / 70.7 | 60.0 / 60.0 / 64.2 / 64.3 | 60.6 / 61.6 / 64.0 / 60.2 |
| sum_stage_ladder_loop, worst of the deck | 66.3 (every response, zero) | 61.6 (SUM and DUMP, -FS) | 64.8 (SUM and DUMP, -FS) | 60.0 (every response, +FS) | 60.1 (SUM and OUT, single) |

The SUM loop meets 55 degrees in every state at every corner, with and without the ladders. Without them it is weakest at +FS, where the output pfet carries the most current (58.5 degrees at ff_cold is the least). With the nine ladders the least is 60.0 degrees, at ff_cold at zero and at +FS (pairs at 49 and 59 MHz), and the centre tap alone at ff_hot gives 60.1 degrees (a pair at 28 MHz). The ladders couple SUM and DUMP, so in most states both responses show the same pair. The DUMP sensor at -FS of sum_stage_loop carries 8/7 of full scale into DUMP, the whole of every tap's current, which only codes at zero give. It reads 49.8 to 59.3 degrees there, set by a pair at 89 to 124 MHz (damping 0.48 to 0.60), and is below 55 degrees at ss_cold and ff_cold. With the ladders the DUMP response is at least 60.0 degrees at every corner.

### Rest replica's own loop

The replica's follower unit, its output pair and the replica RT form a loop of their own, closed at rep_ctl. No block deck judges it and no target names it. XCRM was added because this loop oscillated near 22 MHz. On a copy of sum_stage_loop.sp that injects its test current at rep_out and at rep_ctl instead (at zero input, not kept in the project), measure.stability finds the same least damped pair in either response, at 5.2 to 7.8 MHz with damping 0.56 to 0.73, or 56.7 (ss_cold), 60.7 (ss_hot), 61.5 (tt), 63.8 (ff_cold) and 66.7 degrees (ff_hot). Every other pair that counts has a damping of 0.94 or more, among them one at 16 to 23 MHz at every corner. At tt the rest loop's Tian return ratio falls through one once, at 1.4 MHz, with no peak above it (Tian probe, below). The 6 uA tail is there for start-up, and no block deck times start-up. The 1 us supply ramp of sum_stage_dc leaves OUT at its operating-point level at every corner.

### Tian probe

`python3 tools/tian.py --corner tt --jobs 2` (the command of `make tian`, with two simulations at a time) on the schematic of the whole element in the element testbench, every code +7 at zero and with every input 200 mV above (+FS) or below (-FS) VREF, and the centre tap alone at +FS and -FS. The SUM loop is broken at sum_ctl (the output pfet's gate and XCAB on the probe's far side), the DUMP loop at dump_ctl, the idle replica at AB, and the rest loop at rep_out (the control pair's gate XMVB on the far side).

| Loop | zero | +FS | -FS | centre tap alone, +FS | centre tap alone, -FS |
|---|---|---|---|---|---|
| sum, deg at MHz | 67.3 at 40.0 | 65.9 at 48.6 | 74.2 at 23.4 | 70.8 at 62.9 | 71.1 at 58.2 |
| dump, deg at MHz | 98.1 at 39.9 | 101.2 at 35.0 | 95.5 at 42.9 | 71.7 at 18.9 | 65.4 at 37.9 |
| idle replica (AB), deg at MHz | 76.5 at 4.1 | 76.5 at 4.1 | 76.5 at 4.1 | 76.5 at 4.1 | 76.5 at 4.1 |
| rest, deg at MHz | 84.9 at 1.4 | 84.9 at 1.4 | 84.9 at 1.4 | 84.9 at 1.4 | 84.9 at 1.4 |
| tap_a, deg at MHz | 72.3 at 28.6 | 70.3 at 35.0 | 75.8 at 16.8 | 70.6 at 35.0 | 75.8 at 16.8 |
| tap_b, deg at MHz | 72.8 at 29.9 | 77.2 at 17.1 | 67.2 at 35.7 | 77.2 at 17.1 | 67.2 at 35.7 |
| tap_mirror, deg at MHz | 72.4 at 95.8 | 61.2 at 68.2 | 77.6 at 104.8 | 61.2 at 68.3 | 77.5 at 104.7 |

The SUM loop's own return ratio crosses at 23 to 63 MHz with 65.9 to 74.2 degrees, least at +FS. The block decks' pole fit at tt reads 61.3 to 71.8 degrees without the ladders and 66.3 to 67.1 degrees with them. The DUMP loop reads 65.4 degrees or more, least with the centre tap alone at -FS.

The rest loop's return ratio falls through one once, at 1.4 MHz with 84.9 degrees, and keeps falling above it. Its phase passes -180 degrees at 7.4 MHz with a gain of 0.28 (11.1 dB of gain margin). The rest and idle replica loops do not see the signal, so their margins do not change with the state.

## Noise

sum_stage_noise, schematic, .noise at OUT from 1 kHz to 50 MHz with noiseless ladder stand-ins. The groups are the stage's own devices summed in power.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| density at 1 MHz, stage alone / with stand-ins, nV/rtHz | 117 / 140 | 106 / 120 | 124 / 150 | 107 / 130 | 125 / 155 |
| density at 10 MHz, stage alone / with stand-ins, nV/rtHz | 64.4 / 76.0 | 60.6 / 70.1 | 76.8 / 89.6 | 53.6 / 63.9 | 67.9 / 81.7 |
| integrated, stage alone, uV | 452 | 404 | 494 | 403 | 494 |
| integrated, with stand-ins, uV | 516 | 451 | 565 | 459 | 568 |

| Group | tt, uV | ss_hot, uV |
|---|---|---|
| rest sink (XMK1 to XMK4, XRK1 to XRK4) | 271 | 286 |
| follower (XMSF) | 205 | 242 |
| rest replica and its control pair, with the sink gate filter | 171 | 179 |
| follower bias with its reference and filter (XMSP, XRSP, XMBR, XRBR, XMBN, XRBF) | 156 | 167 |
| lead resistor (XRZ) | 138 | 154 |
| RT | 88 | 93 |
| output stage (XMOP, XMON, XRAB, XMOD, XMOB) | 87 | 97 |
| DUMP sensor | 31 | 31 |
| idle replica | 16 | 17 |
| bias filter (XRFS) | 15 | 12 |
| stage alone | 452 | 494 |
| stand-ins: VFG, VT0, bias bus | 192, 105, 119 | 219, 133, 97 |

The noise budget gives the summing stage 450 uV at ss_hot, and the stage alone reads 494 uV there. The sink, the follower's bias and the rest replica each reach OUT through RT as current noise at SUM, the replica's through sink_g. The rest replica's group holds the control pair's source resistors XRVA and XRVB.

## Offset by device

sum_stage_offset. Each share is the DC sensitivity of OUT to a 1 mV threshold step (1% for a resistor) times the device's sigma. For a MOS that is the kit's 3.4 (nfet_01v8), 5.5 (nfet_01v8_lvt) and 5.9 (pfet_01v8) mV um over the root of the whole area W L m. For a resistor it is 1.19% for one res_high_po unit (W=0.69 L=13.14) over the root of the ratio of the resistor's body area to that unit's (the kit's body is 0.001 um narrower and 0.247 um longer than drawn). A device written with m counts its whole area. Sensitivities are those at tt, and for a row of several devices that of one of them. Such a row gives the root-sum-square of its devices' shares.

| Device | Kind | Area, um2 | Sigma | OUT per step at tt, mV | Share tt, mV | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|---|
| SUM follower (XMSF) | nfet_01v8_lvt | 36.0 | 0.92 mV | 2.45 per mV | 2.25 | 2.42 | 1.91 | 2.62 | 2.02 |
| DUMP follower (XMDF) | nfet_01v8_lvt | 18.0 | 1.30 mV | 1.59 per mV | 2.06 | 2.33 | 1.57 | 2.60 | 1.73 |
| replica follower unit (XMRF) | nfet_01v8_lvt | 9.0 | 1.83 mV | 0.88 per mV | 1.62 | 1.62 | 1.64 | 1.61 | 1.62 |
| follower bias reference sink (XMBN) | nfet_01v8 | 10.0 | 1.08 mV | 1.11 per mV | 1.20 | 0.54 | 0.65 | 1.60 | 1.12 |
| RT, 32 units (XRT11 to XRT48) | res_high_po | 9.1 each | 1.19 % | 0.16 per 1% | 1.09 | 1.18 | 1.09 | 1.09 | 1.01 |
| replica RT, 32 units (XRR101 to XRR216) | res_high_po | 9.1 each | 1.19 % | 0.16 per 1% | 1.08 | 1.15 | 1.07 | 1.09 | 1.00 |
| DUMP follower bias (XMDP) | pfet_01v8 | 40.0 | 0.93 mV | 1.01 per mV | 0.94 | 1.05 | 0.71 | 1.20 | 0.79 |
| replica sink (XMRK) | nfet_01v8 | 256.0 | 0.21 mV | 3.87 per mV | 0.82 | 0.87 | 0.80 | 0.84 | 0.75 |
| replica follower bias (XMRP) | pfet_01v8 | 32.0 | 1.04 mV | 0.77 per mV | 0.80 | 0.81 | 0.80 | 0.79 | 0.78 |
| rest control load (XMVLB) | pfet_01v8 | 128.0 | 0.52 mV | 1.48 per mV | 0.77 | 0.80 | 0.78 | 0.75 | 0.74 |
| rest control load (XMVLA) | pfet_01v8 | 128.0 | 0.52 mV | 1.47 per mV | 0.77 | 0.79 | 0.78 | 0.75 | 0.74 |
| replica sink resistor (XRRK) | res_high_po | 625.7 | 0.14 % | 4.26 per 1% | 0.61 | 0.68 | 0.63 | 0.58 | 0.51 |
| follower bias, 4 devices (XMSP1 to XMSP4) | pfet_01v8 | 32.0 each | 1.04 mV | 0.25 per mV | 0.52 | 0.53 | 0.49 | 0.55 | 0.51 |
| replica follower bias resistor (XRRP) | res_high_po | 287.6 | 0.21 % | 2.02 per 1% | 0.43 | 0.42 | 0.49 | 0.36 | 0.39 |
| rest sink, 4 devices (XMK1 to XMK4) | nfet_01v8 | 256.0 each | 0.21 mV | 0.97 per mV | 0.41 | 0.44 | 0.40 | 0.42 | 0.37 |
| rest control source resistor (XRVA) | res_high_po | 22.8 | 0.76 % | 0.48 per 1% | 0.36 | 0.37 | 0.40 | 0.32 | 0.34 |
| rest control source resistor (XRVB) | res_high_po | 22.8 | 0.76 % | 0.48 per 1% | 0.36 | 0.37 | 0.40 | 0.32 | 0.34 |
| rest sink resistors (XRK1 to XRK4) | res_high_po | 625.7 each | 0.14 % | 1.06 per 1% | 0.31 | 0.34 | 0.31 | 0.29 | 0.25 |
| rest control pair (XMVB) | nfet_01v8 | 128.0 | 0.30 mV | 1.01 per mV | 0.30 | 0.30 | 0.30 | 0.30 | 0.30 |
| rest control pair (XMVA) | nfet_01v8 | 128.0 | 0.30 mV | 1.01 per mV | 0.30 | 0.30 | 0.30 | 0.30 | 0.30 |
| follower bias resistors (XRSP1 to XRSP4) | res_high_po | 287.6 each | 0.21 % | 0.66 per 1% | 0.28 | 0.28 | 0.30 | 0.25 | 0.25 |
| follower bias reference (XMBR) | pfet_01v8 | 32.0 | 1.04 mV | 0.21 per mV | 0.22 | 0.11 | 0.12 | 0.30 | 0.22 |
| follower bias reference resistor (XRBR) | res_high_po | 287.6 | 0.21 % | 0.56 per 1% | 0.12 | 0.06 | 0.07 | 0.14 | 0.11 |
| all others (45 devices), together | | | | | 0.09 | 0.12 | 0.08 | 0.11 | 0.09 |
| root-sum-square | | | | | 4.56 | 4.74 | 4.04 | 5.16 | 4.16 |

The SUM and DUMP followers are the largest shares (2.25 and 2.06 mV at tt), both through the ladders, and the replica's follower unit comes next (1.62 mV). RT's 32 units and the replica's 32 give about the same 1.08 to 1.09 mV at tt, as a 1% step in one unit of either moves OUT by 0.16 mV. The architecture (Blocks, and U3 of the design review) builds RT from eight units and the replica from 32. The replica has its 32 units, and RT has 32 rather than eight. The replica's sink (XMRK, XRRK), its follower unit (XMRF) and its bias unit (XMRP) are each a single device against four in the stage. The replica's own devices (XRR101 to XRR216, XMRF, XMRK, XMRP, XRRK, XRRP) give 2.38 mV of the 4.56 mV at tt. The rest control OTA (XMVA, XMVB, XMVLA, XMVLB, XRVA, XRVB, XMVT) gives 1.28 mV, most of it from the W=16 L=8 load pair (0.77 mV each) and the source resistors (0.36 mV each).

## Not met

Schematic, block decks, against the block targets above.

- Supply: 162 to 179 uA at rest against 140 uA, 22 to 39 uA over. The idle replica (18.3 to 18.4 uA), which only sets the DUMP P shunt's idle, and the DUMP sensor's 5.5 to 5.7 uA over its 30 uA are the items outside the budget.
- Rin at -FS: 30.3 to 43.9 Ohm against 20 Ohm at every corner, and 22.8 Ohm at +FS at ss_cold. The output nfet is a fixed sink at DC, so at -FS the output pfet carries only 13 to 20 uA, and the loop gain falls with its gm.
- CT: 0.334 pF at ss_cold and ss_hot against 0.32 pF.
- Settling: the rising output takes 38.6 (tt), 44.9 (ss_cold), 49.7 (ss_hot), 30.3 (ff_cold) and 32.9 ns (ff_hot) against 30 ns, and the falling output 32.8 (tt), 38.5 (ss_cold) and 41.9 ns (ss_hot). The fall meets it at ff_cold (25.8 ns) and ff_hot (28.1 ns).
- SUM excursion: 56.6 (tt), 47.7 (ss_cold), 61.4 (ss_hot), 51.5 (ff_cold) and 71.3 mV (ff_hot) against 40 mV, every corner.
- OUT at zero, the stage's own: -3.18 mV at ss_cold against 3 mV. This is the rest replica's error (rep_out 3.17 mV below VOCM), and so the rest control pair's. An operating point of sum_stage_dc's deck at ss_cold has the pair saturated (XMVA at 0.30 V of Vds, 149 mV above its saturation voltage) but its drains apart, with vo_d at 0.42 V against 0.84 V on sink_r, and the tail XMVT at 81 mV of Vds carrying 4.5 uA rather than 6 uA (4.9 uA at tt). We have not separated the shares of these in the error.
- OUT at zero with the nine ladders: 8.05 (ss_cold), 4.55 (ss_hot) and 4.00 mV (ff_hot) against 3 mV. SUM sits 5.4, 4.6 and 2.7 mV above DUMP there, and the current that this drives through the ladders leaves through RT.
- Offset: 4.04 to 5.16 mV against 3 mV. The SUM and DUMP followers give 2.25 and 2.06 mV at tt, the rest replica's own devices 2.38 mV and the rest control OTA 1.28 mV.
- Noise: the stage alone reads 76.8 nV/rtHz at 10 MHz at ss_hot against 70, and 494 uV integrated at ss_hot against its 450 uV share (452 uV at tt and 494 uV at ff_hot). With the bench's VFG, VT0 and bias stand-ins the density at 10 MHz reads 76.0 (tt), 70.1 (ss_cold), 89.6 (ss_hot) and 81.7 (ff_hot).
- DUMP loop: 49.8 degrees at ss_cold and 54.1 degrees at ff_cold with 8/7 of full scale into DUMP (sum_stage_loop, -FS).

## Not run

- Mismatch samples of the block, and the block decks on the extracted netlist (only the transimpedance row ran extracted). The crossed corners ran sum_stage_dc alone (the crossed-corner record).
- A block start-up deck beyond the 1 us supply ramp of sum_stage_dc.
- The Tian probe at corners other than tt.

## With the faster taps

The taps of this build settle about twice as fast, and the stage now sets the element's settling (59.9 / 53.8 ns at ss_hot with the W=0.6 ladders and XRZ at L=20, settling, extracted). Every falling step ends at -FS, where XMOP carries only XMON's standing current less RT's return (about 17 uA against 93 uA at +FS), so the SUM loop there crosses at 20.7 MHz against 41.5 MHz (Tian probe at sum_ctl, ss_hot, schematic) and the lead's zero, placed for +FS, leaves a slow, overshooting fall. We tried the lead alone and the output stage's standing current with the lead, on the extracted stage with the faster taps (the design failures, section sum_stage, one-loop stage, Element settling held back by the lead and Falling step slow at -FS):

| XMOB units | XMOP units | XCAB | XCZ, XRZ | Settling ss_hot rise / fall (ns) | Stability, worst (deg) | Supply tt (uA) | Kept |
|---|---|---|---|---|---|---|---|
| 3 | 16 | 10 | 28, L=20 | 59.9 / 53.8 | 45.3 (ff_cold) | within 480 | yes |
| 3 | 16 | 10 | 24, L=20 | 39.2 / 63.4 | 48.5 (second build's taps) | | no |
| 5 | 12 | 14 | 30, L=17 | 45.5 / 38.9 | 46.2 at the five corners, 38.4 at ss_lowrc | 481 | no, supply |
| 4 | 12 | 14 | 30, L=17 | 50.03 / 41.24 | 35.7 (ff_hot) | | no, stability |
| 4 | 12 | 14 | 29, L=17 | 46.4 / 40.2 | 36.5 (ff_hot) | | no, stability |
| 4 | 12 | 14 | 28, L=17 | 43.9 / 55.0 | 37.0 (ff_hot) | | no, stability |

XMON's standing current sets the -FS loop, and through XMOP's share of the current at +FS also the ff_hot margin, so no value tried met the settling, stability and supply rows together. The cell keeps the second build's output stage and XCZ, with XRZ at L=19 for the wider ladder units of the crossed-corner repair (the design failures, section Element at the crossed corners).

## Layout

The cell is drawn by layout/sum_stage.tcl from the kit's Magic generators (`make layout` writes build/layout/sum_stage.gds, `make layout-png` the picture doc/plots/sum_stage.png). Every device is one line of the table at the top of the script: instance, generator (n, nlvt, p, r or c), w, l, m, fingers per generated cell, place and nets. The wiring is derived from the nets by name, so a new size or a new device is a change to that line alone.

- A MOS with m units is drawn as m/fingers generated cells of that many fingers, with the gate contacts below and guard 0. LVS merges the fingers and cells back into one device with m units.
- The place is a row, or row:group for a matched set. The devices of one group are interleaved unit by unit (fingers 1), in table order or in the order that the script's `orders` list gives, and closed by a dummy of the same unit at each end. The dummies have drain, gate and source joined on metal1 and taken to the rail, so LVS drops them as shorted devices.
- A resistor's generator follows its width (0.35, 0.69, 1.41 or 5.73 um). A resistor with fingers 1 is one straight 0.69 um resistor, and its first net leaves upwards, so a series string alternates the order of its nets and each inner node stays a short track beside the row. Fingers above 1 are the segments of one snake, whose drawn segment is set so that the extracted length comes close to the schematic's (extracted resistor lengths, below): the sink-gate filter RKF is 2 x 14.48 um, the rest control's source resistors RVA and RVB 2 x 15.98 um each, RZ 2 x 8.983 um, the fb_g filter RBF 16 x 25.125 um, RAB 16 x 25.14 um at 0.35 um, the follower-bias resistors 4 x 51.4 um at 1.41 um and the sink resistors 2 x 56.545 um at 5.73 um.
- A capacitor's top plate is the first net. A port that no device uses (NBC) gets a labelled metal2 pad below the channel.

The cell is 233.2 by 372.6 um (86903 um2), built in four sections from the bottom up. Each section has rows on both sides of a trunk channel and starts above the taller side of the section below. In the channel the SUM trunk sits beside VSS and OUT between VSS and VDD, so that neither runs beside the other or beside sum_ctl.

| Section | Left rows, from the bottom | Right rows |
|---|---|---|
| rest control | the OTA tail, the replica output nfet and the OTA pair (interleaved); the OTA load pair, two W=8 L=8 units of each interleaved A B A B between dummies, and the replica output pfet; the replica's two strings of 16 RT units, one row each | the replica control-node capacitor CRC and the Miller capacitor CRM (10 x 10 um each), the OTA source resistors RVA and RVB (33 um snakes), the sink_r capacitor CKR (32 x 32 um), the sink-gate filter RKF (the 30 um snake) and its capacitor; the five sink resistors, 5.73 um snakes in one row |
| SUM | the rest sinks and the replica sink, K1 K2 R K3 K4 between dummies; the followers, S D S R S D S between dummies (SUM, DUMP, rest replica); the reference sink, the out_nb diode and the output nfet; the follower-bias pfets and the reference, SP1 SP2 BR RP SP3 SP4 between dummies; the PB units of out_nb and the output pfet; the six degeneration snakes and the fb_g filter snake | RT strings 1 and 2; RT strings 3 and 4; CT, CAB, RZ, CZ (28 x 28 um), RAB and the fb_g filter capacitor |
| DUMP | unchanged, but for its follower, which moved into the SUM follower row, and XRDZ, a straight 6 um resistor | |
| idle replica | unchanged (its follower XMQF stays in its own row) | |

Matching: the followers share one row and one generated W=6 L=1.5 unit, with the SUM, DUMP and replica units centred on one another. The four W=32 L=8 sink units and the replica sink are one common-centroid row (K1 K2 R K3 K4 between dummies), and their five resistors are one generated 5.73 um snake in a row of their own. The six W=8 L=4 follower-bias pfets, the reference among them, are one row of one unit, and their six degeneration resistors are one generated 1.41 um snake in one row. RT's 32 units and the replica's 32 are the generated W=0.69 L=13.14 unit that the ladders, the two bench units and RFS use, RT as two rows of 16 on the right of the channel and the replica as two rows of 16, one string each, on the left just below them.

Drains and sources leave each row on metal1 upwards to one metal2 track for each net, and gates leave downwards to the gate and rail tracks. A p-tap strip under every nfet row ties the substrate to VSS at every gap between cells, and rows whose devices stand taller than 12 um (the W=32 sinks) get a second strip above them. The sinks still reach 16 um from both strips, so every gap of their row also gets a tap at mid height, tied to the strip below on metal1. The pfet rows sit in one n-well each, with an n-tap strip tied to VDD in the same way. Nets that have more than one track are joined by metal3 trunks in the channel, and tracks of the right-hand side cross the channel on metal4 to their trunks. Every net is labelled on its first track, so the extracted netlist keeps the schematic's names (sum_ctl, dump_ctl, dump_gate, out_ng, rep_out and sink_g, which benches probe, among them), and the ports are made in the schematic's port order.

The figures below are from one run of `signoff run signoff/sum_stage.toml` on build/layout/sum_stage.gds as layout/sum_stage.tcl draws the cell. The run took the cell through DRC, LVS, extraction and the transimpedance row, and ended SIGNOFF PASS. The extracted netlist is the one that run writes.

| Figure | Value | Run |
|---|---|---|
| area | 233.2 x 372.6 um, 86903 um2 | signoff run signoff/sum_stage.toml |
| DRC, Magic drc(full) | 0 errors | drc check of that run |
| DRC, the kit's KLayout deck | 0 errors | drc check of that run |
| LVS | matched uniquely, 104 devices and 57 nets after netgen's merging, 11 ports | lvs check of that run |
| extracted devices | 177 MOS (dummies included, each shorted to its rail), 85 resistors, 13 MIM capacitors | extracted netlist of that run |
| extracted resistor lengths | within 0.07% of the schematic's, but XRZ 18.94 um (0.32% short), XRKF 29.95 um (0.17% short), XRVA and XRVB 32.95 um (0.15% short), XRBF 401.93 um (0.48% long), XRDAB and XRQAB 366.05 um (0.53% short) | extracted netlist of that run |
| wiring capacitance, whole cell | 2639 fF | pex check of that run |
| wiring capacitance, sum_ctl, SUM, OUT, out_ng | 69, 99, 79, 43 fF | extracted netlist of that run |
| wiring capacitance, DUMP, VFG, fb_g, sink_g, sink_r, rep_out | 56, 48, 132, 159, 162, 73 fF | extracted netlist of that run |
| of these, OUT to SUM (beside CT), sum_ctl to out_ng (beside CAB), SUM to sum_ctl, OUT to sum_ctl | 19, 16, 6, 3 fF | extracted netlist of that run |

The sign-off row of this block is its transimpedance error. Bench benches/transimpedance.sp drives nine currents into SUM from -40 to +40 uA, with SUM and DUMP loaded by 3 kOhm to a VT0 replica (the nine ladders' stand-in) and the bias bus made of one unit of each line fed from an ideal 1 uA. It fits a line to OUT and, since the stage inverts (OUT - VOCM = -RT I(SUM)), compares -slope with two bare res_high_po W=0.69 L=13.14 units measured in the same run. The bar is 1.5%. The extracted row comes from the sign-off run above, the schematic row from `signoff sim signoff/sum_stage.toml transimpedance --schematic` and the unloaded row from `signoff sim signoff/sum_stage.toml transimpedance --at rlad=1e9` on the same extracted netlist, each at the five corners.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| transimpedance error, %, extracted | 0.539 | 0.686 | 0.682 | 0.435 | 0.530 |
| transimpedance error, %, schematic | 0.539 | 0.686 | 0.682 | 0.435 | 0.530 |
| the same, extracted, SUM unloaded (1 GOhm in place of 3 kOhm) | 0.108 | 0.126 | 0.128 | 0.097 | 0.120 |

The slope is short of RT at every corner, and the layout adds nothing to it (the two netlists agree to 0.00002 points). Most of the error is the 3 kOhm load: the loop leaves SUM an input resistance of 10 to 17 Ohm, so 0.34 to 0.56% of the current goes into the ladders' stand-in instead of RT. The nine ladders at code +7 present 4822 (ff_cold) to 11347 Ohm (ss_hot) in the element's summing bench, so the 3 kOhm of this bench overstates the error.

## Not done in the layout

- Of the block's own benches only the transimpedance row ran on the extracted stage. The wiring puts 19 fF beside CT (OUT to SUM, about 6.5% of it at tt) and 16 fF beside CAB (sum_ctl to out_ng).
- The resistor rows have no dummies, and the capacitors sit in their own rows rather than over the devices, so the area is larger than it needs to be. The DUMP and idle-replica sections are as they were, and their 16 x 23 um snakes extract 0.53% short.
- The idle replica's follower XMQF stays in its own section rather than beside the SUM and DUMP followers.
- Mismatch was not simulated on the extracted stage.

