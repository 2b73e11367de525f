Design review
=============

The architecture was reviewed before any circuit existed, and a second reading of the plan
and the specification followed once the first cut was under way. Each finding below is a
concrete failing case. The table gives the fix we built (or the reason there is none) and the
run that covers it, with that run's result where it has run. Runs are named as bench, corner
and netlist; ``signoff`` means the whole ``signoff run`` of the sign-off configuration.

First review (R1 to R13)
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - R1
     - A body factor n of 1.2 in the gain constant put +3.6% (22 mV) on every kernel.
     - high
     - RT and RDEG from one res_high_po unit, RT = 2 units and RDEG = 9 (W=0.69 L=13.14 since
       the revision). The deep n-well body tie was not needed for the typical row.
     - tap_vi_dc, five corners, schematic: n_body 1.164 to 1.171 (1.167 in the gain constant).
       model, five corners, signoff: n_body 1.165 to 1.173 and rt/rdeg 0.2204 to 0.2217.
       kernels, sum_error_typical: see README.
   * - R2
     - A 1 uA level shift could not drive the matched tail gates.
     - high
     - Level shifts at 4.6 uA. The tails are W=8 L=2 in moderate inversion instead of the
       planned 0.25 V overdrive, because the tail drain sits at 0.18 V at ss_cold with
       VIN = 0.8 V. The local loop is compensated at the input drain (MOS capacitor W=8 L=5).
     - stability and settling, every corner, schematic: see README (both still open).
   * - R3
     - Copies worked at other drain voltages than the devices they copy.
     - high
     - Copy B cascoded to the resting tail level (lvt cascode, gate on VREF), copy A on the
       ladder input, SUM and DUMP at VT0 through the replica-derived VFG, and the SUM copy's
       drain held at SUM by a regulated cascode.
     - kernels, all-VREF pattern, every corner; startup; both in the README.
   * - R4
     - The offset bench counted its own source followers.
     - high
     - offset_mv is OUT - VOCM - (1/3) sum s_k (m_k/7) (V(VIN_k) - V(VREF)) at the pins.
     - pytest test_offset (a planted follower offset leaves the figure unchanged): passes.
   * - R5
     - A single nfet switch could not sample above about 0.9 V.
     - medium
     - The ADC model samples through a transmission gate. With nfet_01v8 and pfet_01v8 the
       gate was itself off near 0.9 V at ss_cold (55 kOhm), so the bench's sampler uses the
       kit's low-threshold nfet and pfet (W=6 and W=18) with dummies on the held side.
     - adc_sampler_ron, ss_cold: at most 823 Ohm over 0.3 to 1.5 V. kernels, ss_cold,
       signoff: 15.7 mV (57 mV with the plain gate).
   * - R6
     - Matching areas put signal poles far below the claimed bandwidth.
     - high
     - Not closed. The tap's local loops close at 20 to 27 MHz, set by the tail-gate pole of
       the level-shift follower against the tail and copy gates, and the summing stage's sensor
       and TIA set most of the element's settling.
     - settling, every corner: missed, pending.
   * - R7
     - Full-scale currents follow RDEG, the biases did not.
     - high
     - SUM follower 55 uA and DUMP 60 uA, sized for the ff_cold full scale. The summing bench
       runs zero, +FS, -FS with every code +1 and the centre tap alone at +FS and -FS.
     - summing, every corner, schematic: ratio at least 2736 (ff_hot).
   * - R8
     - The stability row could not be measured once sum_stage is drawn.
     - high
     - Margins from closed-loop responses at the element's own nets (current into SUM, DUMP,
       OUT and node X, a pixel step read at a tap output), each fitted with a rational
       function. The worst-damped pole pair that shapes a response is converted to the margin
       of the two-pole loop with the same damping. A Tian probe on the schematic
       (tools/tian.py, ``make tian``) cross-checks the conversion loop by loop.
     - pytest test_stability (45 and 60 degrees, behind an output pole and a zero) and
       test_tian: pass. Tian at tt, schematic, final values, five states: every loop 54.0
       degrees or more. The pole fit on the same schematic agrees within about 10 degrees on
       the TIA, DUMP and tap responses, but reads the SUM response at -FS at 42.2 degrees, a
       pair of the coupled loops that no single probe sees (the Tian cross-check notes).
       stability, every corner, extracted: see README.
   * - R9
     - The start-up band equalled the static error allowed, and one ramp explored one path.
     - medium
     - The band is taken around OUT's own settled value, with fast and slow ramps, a late
       IBIAS, and starts from OUT, the ADC capacitor and both shunt gates held at each rail.
     - startup, every corner, schematic: at most 2.08 us (ss_cold).
   * - R10
     - Output noise was 1.2 to 1.4 mV against the 1 mV row.
     - high
     - Filtered bias lines, class-AB sensors, degenerated tails and copies, taps at 9/7 of
       their first current, CT at 0.88 pF for the noise band with a 0.21 pF Miller capacitor,
       and the DUMP control node at 1.25 pF so that the kernels still settle at ss_hot (C13).
     - noise, every corner, summing stage and ladders extracted: 773 to 975 uV (ff_hot), met.
       tools/noise_budget.py at ss_hot, schematic: taps 475, summing stage 729, ladders 71,
       bias 27 uV.
   * - R11
     - RT and node X put a pole inside the TIA loop.
     - medium
     - CT (cap_mim_m3_1, 0.3 pF) across RT.
     - stability, every corner.
   * - R12
     - The offset margin was gone.
     - medium
     - Met in the sign-off run, with a thin margin. The taps now meet their share (input-referred sigma 3.98 mV over 40 seeds,
       degenerated top sources, tails and copies). The SUM and DUMP followers, whose level
       difference reaches OUT through the ladders, went from 3 and 2 um2 to 27 and 18 um2. The
       summing stage's N shunt and copy at 29 uA, its P shunt and copy, and the follower bias
       and its cancel are what is left.
     - offset, tt, 30 samples, summing stage and ladders extracted: 6.80 mV in the sign-off
       run (met); 9.35 mV on an earlier extraction, whose samples are another draw.
   * - R13
     - CI time had no margin.
     - medium
     - Single-tap codes run on four patterns only, and the planted kernels fault is aimed at
       sum_error_typical, which runs at tt.
     - CI wall time in the README.

Second review (S1 to S4)
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - S1
     - A start that latches with OUT at a rail settles at once onto its own "settled" value,
       so a stuck or dead element passed the start-up row.
     - high
     - Every start must also end within 24 mV of VOCM plus the coded weighted sum. Otherwise
       the start reports the whole 20 us run, which fails the 5 us row.
     - pytest test_startup (stuck at the rail, dead at mid-scale): passes. startup, every
       corner: every start ends in the working state.
   * - S2
     - Converting response peaking to phase margin passed a 25 degree loop hidden behind the
       output pole, and an impedance response misled the conversion.
     - high
     - The bench no longer reads peaking. Each response is fitted with a rational function and
       every pole pair that shapes it is converted, so an impedance rising from a low DC
       value or a pair behind the output pole gives its own damping. Node X and a tap output
       are probed as well. Loops are probed by injection at nets inside the schematic cells,
       not by a Tian probe.
     - pytest test_stability: the hidden 25 degree loop reads 25 degrees; the 45 and 60 degree
       loops read within 1 degree with an added output pole and zero and as impedances.
   * - S3
     - At ff_hot and -FS the SUM and DUMP followers had no drain-source voltage left.
     - high
     - A level shift (wide lvt follower at 4 uA, bypassed by 1 pF) between each follower's
       control node and its shunt gate, and a cascoded follower.
     - sum_stage_dc, tt and ss_hot: follower Vds - Vdsat at least 240 mV. summing, ff_hot,
       schematic: ratio 2736.
   * - S4
     - Swapped magnitude bits on taps that the kernels drive only at m = 0 or 7 passed every
       row.
     - high
     - The kernels bench drives each tap alone at m = 1, 2 and 4 with +200 mV, and the
       project row magnitude_bits fails when the change from all codes 0 is wrong by more
       than half a step (4.8 mV). The planted fault swaps bits 0 and 2 of the centre tap.
     - kernels, every corner: magnitude_bits in the README. The fault is caught.

Changes found while building
----------------------------

These change the architecture's topology or its starting points, so they are listed with the
case that forced them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - Case
     - Failing case
     - Change
     - Covering run
   * - B1
     - A wide device does not carry k times its unit's current in this kit (a pfet W=110 L=2
       carries 0.62 of 55 W=2 units), so every scaled bias copy was wrong by 15 to 70%.
     - Every scaled copy is the unit device, as separate instances or with m and mult.
     - bias_op, every corner: cascoded unit copies within 0.08%.
   * - B2
     - The floating class-AB control of the TIA needs a pfet and an nfet diode stacked under
       1.71 V, so it was off, and the TIA lost its margin at -FS (-3 degrees at tt).
     - Two-stage TIA with a degenerated input pair and a feedforward sink that copies the
       input side's load current eight times.
     - stability and settling, every corner.
   * - B3
     - The nine ladders put about 0.5 pF on SUM and DUMP, and the FVF loops fell to 16 to 25
       degrees.
     - A 2.3 pF MIM capacitor on each FVF control node sets the dominant pole.
     - sum_stage_loop, tt and ss_hot; stability, every corner.
   * - B4
     - The shared NB and NBC lines coupled the TIA tails to the taps and the FVFs, and X
       rang at 60 MHz with 35 degrees.
     - A local RC filter on the TIA tail bias.
     - stability, every corner.
   * - B5
     - The tap's local loop had 34 degrees with a ladder on its output.
     - Input-drain compensation doubled (MOS capacitor W=8 L=5).
     - stability, every corner; tap_vi_step, tt and ss_hot.

Third review (T1 to T5)
-----------------------

The plan was revised after the first cut had been measured (class-AB sensors and output,
raised tap currents, filtered bias lines, new budgets), and the revision was read again for
faults that could be shown. Figures below are from the block benches (tools/blockrun.py,
schematic, five corners) unless a row names an element bench.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - T1
     - The SUM follower's bias enters SUM, so the 1:1 copies pull it out of X and OUT sits
       13 mV per uA above VOCM on every kernel.
     - high
     - Seventeen PB units, the follower's and its cascode-gate diodes' bias, return that
       current into X through a pfet cascode with its gate on VSS.
     - sum_stage_dc, five corners: own OUT offset at zero 1.1 to 2.5 mV. kernels, all-VREF
       pattern, every corner (signoff).
   * - T2
     - Nothing set the class-AB idle current, so the P shunt idled below 1 uA at ss_cold and
       near 40 uA at ff_hot.
     - high
     - An idle replica inside the summing stage (one follower, one shunt of each kind, the
       level shifts at half current) sets the current of a shift resistor before every P
       gate, so the P gate may sit above or below the N gate.
     - sum_stage_dc, five corners: SUM shunts idle at 28.6 to 29.2 uA (N) and 11.3 to 11.7 uA
       (P), and the P shunt keeps 4.4 to 5.7 uA at +FS.
   * - T3
     - The P copy could not work at the P shunt's drain level, which put the P ratio 1.1 to
       1.6% high.
     - high
     - Both the P shunt and the P copy reach their nodes through a pfet cascode with its gate
       on VSS, so both drains sit one Vsg above ground (1.10 to 1.32 V).
     - sum_stage_dc, five corners: the two P drains within 4 to 7 mV, N-to-P gain step at
       zero current at most 0.025%.
   * - T4
     - A follower at a few uA could not give a 60 MHz SUM loop.
     - high
     - SUM follower at 15 uA with its bias cancelled as in T1, level shifts at 10 uA.
     - sum_stage_loop and sum_stage_ladder_loop: every loop at least 51.6 degrees. Not
       closed for speed: with 0.6 pF of ladders at SUM the copy current takes 34 ns to 90%
       at ss_hot, and the settling row is still missed (see the README).
   * - T5
     - The settling budget did not add up, and X moves about 200 mV during a full-scale step.
     - high
     - The TIA's first stage has one tail at the middle of four RT units of degeneration
       (about 0.3 V of linear range at X, 140 V/us of slew).
     - sum_stage_tran: X moves 233 mV up and 160 mV down at ss_hot and the stage stays
       linear. The settling row is still missed (see the README).

Changes made in the revision
----------------------------

These change the topology of a block or the plan's starting points, found while the revision
was built. Figures are from the block benches (schematic, five corners) unless stated.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - Case
     - Failing case
     - Change
     - Covering run and result
   * - C1
     - The tap's undegenerated PB-unit top sources set most of the first cut's 12.8 mV output
       offset sigma, and no cascode fits above the input drain at ss_cold.
     - Each top source is three pfet W=4 L=4 units, each over its own res_high_po, gated from
       a local reference (one and a half NB units into one degenerated pfet unit). PB and PBC
       no longer reach the tap.
     - tap_vi_dc with mismatch, tt, 40 seeds: input-referred sigma 3.98 mV. The per-device
       table gives 4.0 mV.
   * - C2
     - The tails and copies set most of the tap's noise and a large part of its offset.
     - One RDEG unit under each tail and copy, which are widened to W=16 L=2 to stay saturated
       at 0.18 V at ss_cold.
     - tap_vi_noise, ss_hot: 3.23 pA/rtHz at 1 MHz (3.4 planned). tap_vi_dc, ss_cold:
       linearity error 1.067%.
   * - C3
     - The wide PMOS mirror's gate node put 12 ns between the tap's two halves and had no
       headroom at ss_cold.
     - An lvt follower at 2 uA from the mirror input drain drives the mirror gate. The mirror
       pfets are small (W=8 L=1) over res_high_po, with no input cascode.
     - tap_vi_step, ss_hot: skew 4.1 to 5.6 ns with SGN low and under 1.5 ns with SGN high.
       The skew target of 1 ns is not met.
   * - C4
     - The tap's local loop fell to 25 degrees at its fullest tail.
     - A res_high_po in series with each input-drain MOS capacitor adds a zero.
     - tap_vi_loop, five corners: at least 57.3 degrees.
   * - C5
     - The tap drew 31.4 uA, which put the element at 541 uA over the kernels run.
     - Level-shift sinks of three NB units, and the smaller top reference of C1.
     - tap_vi_dc, tt: 27.71 uA.
   * - C6
     - The P shunt's gate must sit 0.14 V below the N gate at ss_cold and 0.33 V above it at
       ff_hot, which one follower drop cannot cover.
     - A follower matched to the N level shift, then a res_high_po carrying the replica-set
       current less 2 uA, bypassed by a MIM capacitor.
     - sum_stage_dc, five corners: N shunt idle 28.6 to 29.2 uA, P shunt 11.3 to 11.7 uA.
   * - C7
     - A floating class-AB control of the TIA output needs about 2 V at ss_cold, and the first
       cut's feedforward sink idled at 80 uA.
     - The output is a scaled sensor pair on the replica's control line.
     - sum_stage_dc: output idle 27 to 39 uA; the output stage's Miller loop at 55.6 degrees
       or more at tt (Tian).
   * - C8
     - The P cascodes needed a generated 1.1 to 1.2 V level.
     - The P shunt's and the P copy's cascodes have their gates on VSS, so both drains sit one
       Vsg above ground.
     - sum_stage_dc: the two P drains within 4 to 7 mV.
   * - C9
     - The control node reaches 1.5 V at ss_cold and +FS, beyond a PBC cascode's range, so the
       follower's bias cannot be cascoded.
     - Seventeen PB units through a VSS-gated cascode return the follower's bias at X (T1).
     - sum_stage_dc: own OUT offset 1.1 to 2.5 mV.
   * - C10
     - Split TIA tails gave 379 uV of noise, and a plain diode load left 10.7 mV at X.
     - One tail at the middle of the degeneration, and the load diode closed through an lvt
       follower so that both load devices see one drain level.
     - sum_stage_dc: X error 2.6 mV at tt.
   * - C11
     - The tap's buffered mirror (C3) closed a follower loop at 24 degrees (ff_cold, -FS),
       which held the element's stability row at 21.7 degrees.
     - A cap_mim_m3_1 of about 50 fF on the mirror input drain sets that loop's dominant pole.
     - Tian at ff_cold and ss_hot: 64 to 73 degrees with 35 fF. stability, every corner,
       extracted: 49.6 degrees or more.
   * - C12
     - The drawn summing stage put 30 to 90 fF of wiring on the TIA's nets and X, so the noise
       bench read 1022 uV at ff_hot extracted, against 928 uV for the same circuit as a
       schematic in tools/noise_budget.py, and the Miller loop lost margin.
     - Each loop drawn in its own section with local straps, and the Miller capacitor at
       0.17 pF. CT went to 1.06 pF for the noise and back, because the kernels then missed the
       weighted-sum row at ss_hot; it is 0.75 pF since C13.
     - noise and stability, every corner, extracted: see the README (noise missed at ss_hot
       and ff_hot, pending).
   * - C13
     - After a pattern that reverses the outer taps' currents into DUMP (the Laplacian, all
       +200 mV to all -200 mV) the DUMP follower turned off and its 2.6 pF control node slewed
       on 10 uA. DUMP rose 340 mV and the held sum missed by 27.7 mV at ff_hot (extracted).
     - DUMP control node at 1.25 pF (W=L=25) with its zero resistor at L=8, about 4 kOhm.
     - kernels and stability, every corner, extracted: see the README.
   * - C14
     - A threshold step in the SUM or the DUMP follower moves SUM against DUMP, and the nine
       ladders carry the difference to OUT: with 3 and 2 um2 it was the element's largest
       offset share (12.15 mV sigma in all, extracted).
     - Follower unit W=6 L=1.5, nine times the area at the same W/L, in the SUM, DUMP and
       replica followers and the bias block's VFG generator.
     - offset, tt, 30 samples, extracted: 9.35 mV (build/s10), then 6.80 mV in the sign-off
       run on the final netlists, met.

Fourth review (U1 to U5)
------------------------

The second build met every row but settling and supply, and its measurements led to the one-loop
summing stage: SUM is the transimpedance stage's own input, an lvt follower drives a class-AB
output from its drain, and RT with CT from OUT back to SUM closes the follower's loop. The
revision was read again for faults that could be shown. Block figures are from the summing
stage's block benches (tools/blockrun.py, schematic, five corners); element figures are from
the sign-off run named in the README, with the ladders and the summing stage extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - U1
     - The one-loop stage inverts (OUT = VOCM - RT I(SUM)), and the taps still sourced current
       for a positive weight, so box blur at +200 mV would have put OUT near 0.3 V.
     - high
     - The polarity swap's senses are exchanged: SGN low puts VIN on the B gate and VREF on
       the A gate, so a positive weight sinks current from its ladder.
     - tap_vi_dc, tt, schematic: IOUT reverses sign for the same SGN with gm, n_body, offset
       and supply unchanged. kernels, every corner, extracted: see the README (box blur and
       the single taps at +7 and -7 among the patterns).
   * - U2
     - The rest sink took only (VOCM - VT0)/RT, but the follower's own current IF also enters
       SUM, so OUT would sit IF RT low (230 to 460 mV).
     - high
     - The sink takes IF + (VOCM - VT0)/RT, set by a quarter-size replica of the whole SUM
       branch (follower unit, output pfet and nfet, four times RT, one sink unit) whose output
       an OTA holds at VOCM through the sink gate. The replica's own loop is Miller-compensated
       (it oscillated near 22 MHz with only a capacitor to VSS at its control node).
     - sum_stage_dc, five corners: the stage's own OUT error at zero input within 3 mV.
       kernels (all-VREF pattern) and offset: see the README.
   * - U3
     - With 0.52 V across RT at rest, RT against its replica and the sink against its replica
       turn resistor and threshold mismatch into offset (about 8 mV for the element).
     - high
     - RT from 32 units (four strings of eight) and the replica resistor from 32 units, the sink
       and its replica unit W=32 L=8 over W=5.73 resistors, the rest-control OTA pair W=8 L=16
       with source resistors, every device of the rest path in the offset table. The table
       reads about 4 mV for the stage, above the plan's 3 mV: the SUM, DUMP and replica
       followers (the bias block's W=6 L=1.5 VFG unit) now set it.
     - sum_stage_offset, five corners (doc/notes/sum_stage.md). offset, tt, 30 samples, and
       the 100-sample run outside CI: see the README.
   * - U4
     - Broken at the control node, the loop sees a pole at 1/(RT (C_L + CT)) and an integrator,
       which leaves 38 to 45 degrees.
     - high
     - A lead at the control node, Rz C1 near RT (C_L + CT). Rz is 10 kOhm and C1 1.6 pF rather
       than the planned 40 kOhm and 0.6 pF, because the output pfet carries the rest current and
       its gm (about 1 mS, not 0.2 mS) sets the loop gain above the zero, gm Rz CT / (C_L + CT).
     - sum_stage_loop, sum_stage_ladder_loop and the Tian probe at tt (doc/tian.md).
       stability, every corner, extracted: see the README.
   * - U5
     - The settling cascade left out the ladder, and with it the targets gave 46 ns on the
       schematic.
     - medium
     - CT at 0.29 pF (W=L=12, 0.33 pF at the high capacitor corner). The stage now adds a few
       nanoseconds to the taps' own settling at ss_hot with C1 at 0.8 pF and about 20 ns with
       C1 at 1.6 pF, which the noise row took; the taps' output is within 1% of the step only
       45 to 50 ns after the input edge at ss_hot.
     - settling, every corner, extracted, and a probe of the taps' output inside the element:
       see the README. The row stays open for the taps.

Changes made for the one-loop stage
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - Case
     - Failing case
     - Change
     - Covering run and result
   * - D1
     - The copy-based stage of the second build missed settling (104.5 ns at ss_hot) and supply
       (517.4 uA at tt) together; its copies, cancel source, node X and TIA first stage drew
       about 100 uA and set most of its noise.
     - The one-loop stage was built first, as planned, and kept: it met the supply row and
       lowered settling and noise at once, so the fallback (the copy-based stage with its
       standing currents halved) was not built. Both stages' element figures, extracted: copy
       based 517.4 uA, 104.5 ns, 975 uV, 46.5 degrees, 6.80 mV; one-loop in the README.
     - kernels, settling, noise, stability and offset, every corner, extracted: see the README.
   * - D2
     - At -FS the output pfet carries only the nfet's standing current less RT's return, so
       the SUM input resistance rose to 57 to 66 Ohm; a follower cascode does not fit in the
       0.21 V between SUM and the control node at ss_cold.
     - The output nfet stands at 23 uA (three PB units into its diode). SUM reads 31 to 46 Ohm
       at -FS against the block target of 20 Ohm.
     - sum_stage_dc, five corners. summing, every corner, extracted: see the README.
   * - D3
     - With the centre tap alone at +FS the other eight taps sink about 50 uA from DUMP, and
       the DUMP loop's pair read 35.3 degrees at ff_hot in the centre tap's response.
     - The DUMP control node at 2 pF (W=L=32) with its zero resistor at L=6.
     - stability, every corner, extracted: see the README.
   * - D4
     - The SUM follower works at 0.24 V of Vds at ss_cold, against about 0.35 V for the DUMP
       follower behind its cascode, so SUM sits below DUMP and the ladders carry the
       difference to OUT. A stronger follower-bias reference made it 4 mV worse at ss_cold
       (kernels 27.8 mV there).
     - The follower-bias reference stays at one W=8 L=4 pfet over 204 um of 1.41 um
       res_high_po, whose NB sink runs near 0.1 V at ss_cold and lowers IF there.
     - kernels, ss_cold, schematic: 13.6 mV. kernels, every corner, extracted: see the README.

Changes made for the taps at full speed
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - Case
     - Failing case
     - Change
     - Covering run and result
   * - F1
     - The tap's local loops crossed over at 20 to 27 MHz, bounded by the tail-gate pole (the
       level-shift follower against about 0.31 pF of W=16 L=2 tail and copy gates), and the
       full-scale step took 40 to 55 ns at ss_hot.
     - Tails and copies W=16 L=1, the same W/L at half the gate area, over 1.25 RDEG units
       instead of one, and the drain capacitors at W=4 L=5 instead of W=7. Smaller gates and
       sinks that drive the tail gates class-AB were tried and dropped (doc/failures.md).
     - tap_vi_step, tap_vi_step_neg, tap_vi_loop, eight corners, schematic: 21 to 35 ns, Tian
       margins of 60 degrees or more (doc/notes/tap_vi.md). settling, every corner, extracted:
       see the README.
   * - F2
     - The buffered PMOS mirror's loop needed a 50 fF capacitor on its input drain MD, which
       delayed the B half by 8 to 9 ns at ss_hot, and its pfets worked at different Vsd.
     - Mirror pfets W=16 L=0.5 over 90 um resistors with cascodes gated by PG, the follower
       W=16 L=0.15 at 3 uA, no capacitor on MD, the copy-B cascode W=2 L=0.5. The heavier
       degeneration holds the loop's crossover below the PG pole.
     - tap_vi_mirror_loop, eight corners: 52.8 degrees at worst. tap_vi_step: mirror delay 1.9
       to 3.2 ns. tools/tian.py in the element: doc/tian.md.
   * - F3
     - With the faster taps the summing stage sets the settling row: the falling step ends at
       -FS, where the output pfet carries only the nfet's standing current less RT's return, and
       the SUM loop there crosses at half its +FS frequency and settles the step slowly.
     - Not changed. More standing current in the output nfet with a larger lead settled both
       edges within 46 ns at ss_hot, but took the supply to 481 uA at tt, and with one PB unit
       less the stability row fell to 36 degrees at ff_hot (doc/failures.md, one-loop stage).
       The stage keeps the second build's values, and the settling row stays open.
     - settling, stability, kernels, every corner, extracted: see the README.

Changes made for the crossed corners
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - Case
     - Failing case
     - Change
     - Covering run and result
   * - C1
     - At 1.71 V with low resistors the tap's output copy lost saturation at +FS and the rest
       control sat in triode: 33.7 mV of error.
     - Ladder units W=0.7, rest-control load W=16, XRZ L=19.
     - kernels, crossed corners: Crossed corners.
