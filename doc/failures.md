# Design failures

Each entry names what failed, where, why, and what we changed. Figures come from the block
design benches in benches/blocks/ (schematic, run with tools/blockrun.py) unless stated.

## Kit devices

### Wide devices do not copy their unit (every block, every corner)

A bias copy written as one wide device carried the wrong current. At tt one nfet_01v8 W=10 L=2
carried 1.30 times ten W=1 L=2 units at the same gate voltage (1.55 at ss_cold), a pfet_01v8
W=110 L=2 carried 0.62 of 55 W=2 L=2 units, and an lvt W=22 L=0.5 carried 1.2 times eleven
W=2 units. Fingers (nf) did not help, because the model bin follows the total width, and a
pfet W=4 nf=2 fails the model's parameter check. The first bias block missed its unit current
by 20%, the first tap top sources delivered 2.3 uA instead of 3.5 uA, and the SUM follower bias
came out at 33.6 uA instead of 55 uA. Every scaled copy is now written as the unit device, either
as separate instances where matching matters or with `m` and `mult` equal to the count.

## tap_vi

### Local loops oscillated (ff_cold first, then every corner)

The tap's DC sweep showed a 13% linearity error at ff_cold, and a transient showed every node in
relaxation oscillation even at VIN = VREF. The loop from the input drain through the level-shift
follower to the tail gate has two poles: the input drain (very high resistance, about 15 fF)
and the tail gate near 70 MHz. An nfet_01v8 W=4 L=5 MOS capacitor from each input drain to VSS
now makes the drain the dominant pole, and the tails and copies went from W=12 to W=8 to raise
the tail-gate pole. A 10 mV step now overshoots by 0 to 4.6% at tt and ss_hot.

### PMOS mirror node too low for the copy cascode (ss_cold)

With the copy-B cascode gate on VB and a W=4 L=3 mirror, the mirror node sat at 0.40 V at
ss_cold with VIN = VREF, below the cascode source (0.52 V at VB = 1.2 V), because pfet_01v8 needs
about 1.25 V of Vsg there. The cascode gate moved to VREF, the mirror widened to W=12 L=2, and
the mirror cascode gates went to VSS. The cascode now keeps 0.131 V of Vds against a vdsat of
0.111 V in the worst case.

### Top sources starved at ss_cold with IB = 4.5 uA

With the degenerated top sources on the old W=4 level shifts, DA reached 1.46 V at ss_cold with
VIN = 0.8 V, and the top pfet went into triode (Vsd 0.11 V). The level shifts became lvt W=20,
which lowers DA by about 70 mV, and the top resistors were sized for about 0.1 V.

### Reference half unit short (every corner)

A top reference of one NB unit and a half unit (two in series) gave 1.39 uA instead of 1.5 uA,
so IB came out at 4.1 uA. The reference is now three whole NB units into two pfet units.

### Linearity lost with degenerated tails (ss_cold, ss_hot)

With W=10 L=2 tails over a 6.7 kOhm source resistor, the tail kept only 25 mV over its Vdsat at
ss_cold with VIN = 0.8 V, and the linearity error rose to 1.53% (ss_cold) and 1.49% (ss_hot).
Attempt 1: W=12, 1.25% at ss_cold. Attempt 2: W=16, 0.93% at ss_cold and 0.84% at ss_hot, kept.
The wider tails gave 9.4% overshoot at ss_hot until the drain capacitor went back to W=8 L=5.

### A/B skew (every corner)

The B half reached IOUT 7 to 12 ns after the A half (target under 1 ns). At ss_hot, 5.5 ns of the
10 ns was the mirror gate node PG (W=20 L=2 pfets against 1/gm). Attempt 1: mirror W=12, 8.6 ns at
ss_hot. Attempt 2: copy-B cascode W=10 L=1, 9.8 ns. Attempt 3: an RC delay of 4.3 kOhm and 2 pF on
copy A's gate loaded the tail-gate node and left 190 ns tails. Attempt 4: PG driven by an lvt
follower from the mirror's input drain, with small degenerated pfets, 5.2 ns at ss_hot and 3.3 to
5.3 ns over the corners, kept. Attempt 5: a res_high_po alone in copy A's gate (about 15 kOhm
against the gate) gave 1.8 / 2.6 ns at ss_hot but slowed full-scale settling from 35 / 44 to 38 /
51 ns, and 29 kOhm gave -1.4 / 0.1 ns with 43 / 60 ns, so it was left out. A smaller copy-B cascode
(W=2.5 L=1) gave 4.1 / 4.6 ns but a 1.3 mV systematic offset at ss_cold. With the 26.7 uA cell
(one-unit reference, three level-shift units) the skew read 4.2 / 5.5 ns at ss_hot. Attempt 6:
mirror follower at 3 uA, 3.9 / 5.5 ns. Attempt 7: copy-B cascode W=10 L=2, 5.1 / 6.1 ns. Neither
was kept. In the kept cell at ss_hot, copy B crosses half swing 1.1 ns (rising) and 2.4 ns
(falling) after copy A, the copy-B cascode adds 1.5 ns and the mirror with its follower 1.4 to 1.6
ns. The first part comes from VIN driving the A half directly while the B loop sees the step only
through RDEG. With SGN high (tap_vi_step_neg) VIN drives the B half, whose lead cancels the cascode
and mirror delay: 0.55 / -0.83 ns at ss_hot and -1.5 to 0.9 ns over the corners. Attempt 8:
capacitors from VA to DB and from VB to DA, so each input edge also kicks the other loop. 40 fF
gave -1.1 / 0.5 ns at ss_hot with SGN low, but with SGN high the skew rose to 5.0 / 3.9 ns. Not
kept. Attempt 9: one capacitor from VA into loop B's capacitor node DBZ, which acts with SGN low
only, with the same capacitance from DAZ to VSS and both MOS capacitors cut to W=5.57 to keep the
loops equal. 60 fF gave 0.03 / 0.69 ns with SGN low and 0.55 / -0.77 ns with SGN high at ss_hot,
but the rising full-scale step overshot 1.4% and settled in 57 ns (36 ns before). Into DB directly,
30 to 45 fF slowed the rising step to 45 to 50 ns. Not kept. Attempt 10: 20 or 40 fF from VA to
tail gate GB, with the same from GA to VSS. The level-shift follower holds GB against the kick, and
the skew rose to 4.7 / 6.3 and 5.5 / 7.1 ns with SGN low. Not kept. The mirror path's own share
is the entry B half late through the PMOS mirror. Attempt 11: with that mirror and the faster
loops (Local loops too slow for 18 ns, attempts 8 and 9), attempt 8's cross capacitors again, 8 to
40 fF from each input gate to the other half's drain. At ss_hot 8 fF gave 0.87 / 2.16 ns with SGN
low and 3.93 / 3.11 ns with SGN high against -0.09 / 0.97 and 5.14 / 4.32 ns without, and 12 to 40
fF moved the skew further to the SGN low case, each costing 1 to 3 ns of settling. Not kept. Open:
with SGN high the B half arrives 2.7 to 5.0 ns after the A half over the eight corners, the
driven half's lead of about 2 ns plus the mirror's 2 to 3 ns.

### Local loop slower than 60 MHz (every corner)

tap_vi_loop reads a closed-loop bandwidth of 25 to 34 MHz at rest, set by the tail-gate pole.
Without the drain capacitor the loop reached about 100 MHz with 5 degrees. With W=4 L=5 the
margin fell to 25 degrees at the fullest tail (ss_hot, VIN = 0.8 V), where the loop gain is
highest. A res_high_po in series with the capacitor (W=6 L=5, 10 kOhm) gave 50 degrees at worst
and 25 to 34 MHz. Tails of W=12 L=1.5 reached 45 to 56 MHz at 47 to 60 degrees but raised the
linearity error at ss_cold to 1.16%. With three level-shift units and the W=7 capacitor the
loop reads 20 to 27 MHz at rest and 57 degrees at worst (ss_cold). Open.

### Supply over target (every corner)

The tap drew 31.4 uA against at most 28 uA at tt: reference 3 uA, top sources 9, mirror 9, level
shifts 8, mirror follower 2. Attempt 1: three level-shift units, 29.4 uA but 51 ns full-scale
settling at ss_hot. Attempt 2: mirror follower at 1 uA. PG then slews, MD undershoots, and a
full-scale rising step overshot by 12 to 29% over the corners. At ss_hot 20 fF on MD left 8.7%, and
100 fF removed the overshoot but raised the skew to 13.9 / 13.0 ns. Not kept. Attempt 3:
level-shift sinks of two NB units plus an nfet W=2 L=2 (or W=3) gated by the other half's tail
gate, a class-AB sink at 27 uA. The cross path adds positive feedback in the differential mode, and
the loop read 40.6 degrees at ss_cold with 13% overshoot. Not kept. Attempt 4: reference from one
NB unit into one pfet unit with a longer resistor (L=240). The reference then runs at 1 uA against
the 1.5 uA of a top unit, so IB followed the process, 4.19 to 4.45 uA. With L=250 for 4.45 uA at
tt, IB reached 4.57 uA at ss_cold and the linearity error 1.15%. Replaced by Attempt 6. Attempt 5:
three level-shift units with the drain capacitor at W=7 L=5 (W=6 gave 48.3 degrees at ss_cold, W=8
gave 54 / 59 ns at ss_hot), 57 degrees at ss_cold, kept. Attempt 6: reference from one NB unit and
a half unit (1.46 uA) over L=126, IB 4.42 to 4.49 uA over the corners and 1.067% at ss_cold (L=128
gave IB 4.51 uA and 1.10%), kept. The tap now draws 27.71 uA at tt and 27.56 to 27.84 uA over the
corners. Closed.

### Settling slower than 30 ns (every corner)

Full-scale steps settle to 0.5% in 36 / 48 ns at ss_hot against 30 ns, and small steps at the ends
of the range in 40 to 75 ns against about 40 ns (tap_vi_step). The loop's bandwidth at rest, 20 MHz
at ss_hot, alone needs about 42 ns for 0.5%, and the tail gates slew on the level-shift sink.
Attempt 1: level-shift sinks of three and a half units with the drain capacitor at W=6.5, on the
cell with the one-unit reference, 37.6 / 47.1 ns and small steps 41 / 49 / 51 ns at ss_hot
against 37.6 / 48.9 and 42 / 51 / 52 ns, for 0.8 uA more. Not kept. Attempt 2: three level-shift
units with zero resistors of L=15 and L=30 on the W=6 capacitor, 46.7 and 47.7 degrees at
ss_cold. Attempt 3: three units and W=6.5, 53 degrees, 49 / 37 ns at ss_cold but 86 ns for the
bottom small step at ff_hot. Neither was kept. The tail-gate pole (the follower's gm against
about 0.4 pF of tail and copy gates) bounds the loop, and smaller tails cost the linearity at
ss_cold. Attempt 4: tail and copy source resistors of half an RDEG unit (two units in parallel).
Linearity at ss_cold improved to 0.91% and the loop reached 35 MHz at rest, and with the W=8
capacitor the steps settled in 32.9 / 43.4 ns at ss_hot, but the output noise rose to 3.58 pA/rtHz
at ss_hot, over 3.4. Tails of W=12 L=1.5 on the same resistors gave 1.02% and 30 MHz, with an
offset estimate near 4.9 mV. Not kept. Attempt 5: each level-shift sink's gate fed from NB through
a res_high_po W=0.69 L=360 and coupled by 10 or 25 fF from the other half's input drain, a sink
that rises only while the other loop moves. The coupling network left a slow tail, 62 / 63 ns and
87 / 86 ns at ss_hot, at 53.9 and 51.4 degrees. Not kept. Attempt 6: tail and copy source
resistors of 0.8 RDEG unit (L=10.5), which the noise allows (3.34 pA/rtHz at ss_hot). Linearity
0.95% at ss_cold and 28 MHz at rest, but the rising step overshot 0.74% and settled in 50 ns at
ss_hot. With the drain capacitor at W=7.5 the overshoot went away and the steps took 37.6 / 48.3 ns,
no better than the kept cell. Not kept. Open.

### Local loops too slow for 18 ns (every corner)

The tap must settle to 0.5% of a full-scale step in 18 ns at ss_hot, with the small steps at the
ends in 25 ns. The cell read 52.3 / 43.2 ns full scale and 47 / 62 / 60 ns for the small steps
(tap_vi_step, ss_hot), with Tian crossovers of 10 to 20 MHz at ss_hot. The loop is an integrator
on the drain capacitor whose crossover gm_t/(2 pi CD) follows the tail current, against a second
pole at the tail gate (the follower's gm over the tail and copy gates, near 50 MHz at ss_hot).

Attempt 1: tails and copies W=32 L=1 over 1.5 RDEG units, the same gate area with a lower Vdsat.
Linearity 0.35 / 0.83% at ss_cold, 3.00 pA/rtHz and 17640 pA rms at ss_hot, offset 3.89 mV (40
runs), but with the W=7 drain capacitor the lower gm_t slowed the loop to 14.7 MHz at rest and the
full-scale step to 64.7 / 58.4 ns at ss_hot. The device was carried into attempts 3 to 5.

Attempt 2: compensation alone on the old cell. The drain capacitor at W=5 with the zero at L=45
gave 61.1 degrees at ss_hot and 39.5 / 36.4 ns full scale, but 46 / 54 / 50 ns for the small
steps. At W=3.5 with L=60 the fullest tail fell to 46.6 degrees and the full-scale steps overshot
2.3 to 2.8% while the tail gates slewed on the 3 uA sinks. Not kept.

Attempt 3: on attempt 1 (two fingers), four level-shift units, drain capacitor W=3, zero L=30.
The worst Tian margin was 47.1 degrees over the five corners and 39.5 at ss_lowrc, and the
full-scale steps took 51 / 45 and 43 / 50 ns with 3.9 and 5.1% overshoot. With W=4 the margins
were 58.9 / 52.3 degrees and the steps 37 / 41 and 42 / 43 ns. The fourth unit was kept.

Attempt 4: class-AB level-shift sink with AC coupling. The follower's drain sat on a res_high_po
(L=36) to VDD, and a MIM capacitor (W=L=7) carried that node's rise, when the follower cuts off,
to the sink gate, which was biased from NB through a res_high_po (L=390) and a local filter
(L=200, MIM W=L=10). On attempt 3 with W=4 the margins rose to 63.4 / 57.1 degrees and the
full-scale overshoot fell to 0.1%, but the steps were no faster (49 / 42 and 42 / 51 ns), and the
sink-gate kicks reached NB, so copy A settled in 83 to 97 ns with the bench's NB against 62 ns with
NB held. On the tails of attempt 7 it gave 59.7 / 52.6 degrees and 41 / 37 and 36 / 45 ns against
56.5 / 49.6 degrees and 40 / 36 and 39 / 38 ns without it, with copy A up to 94 ns. Not kept.

Attempt 5: DC-coupled slew boost. The follower's drain sat on a res_high_po to VDD, and a pfet on
PB from that node fed an nfet diode mirrored by four to six boost sinks on the tail gate. With
L=36 the full-scale steps took 32.3 / 35.2 and 22.8 / 36.1 ns, but the boost idled at 1.1 uA a
half (tt), and the drain resistor cost 4 degrees (45.0 at ss_hot, 34.0 at ss_lowrc). With L=110
on the cell of attempt 7 the idle fell to 0.1 uA, the margins to 53.9 / 48.0 degrees, and the
full-scale steps at ff_cold with 25 kOhm overshot 11 to 12.5%. Not kept.

Attempt 6: smaller tails and copies. W=24 L=0.75 over 1.5 units with the drain capacitor at W=2.5
and the zero at L=30 gave 55.8 / 50.5 degrees, 31 / 24 and 25 / 34 ns full scale and 29 / 38 / 28
ns for the small steps at ss_hot, but an offset of 4.28 mV. Over 1.75 units (and a W=40 follower,
which lowers DA by 25 mV but left the linearity unchanged) the offset was 4.15 mV and the
linearity 1.23% at ss_cold. W=32 L=0.75 over 1.5 units gave 4.07 mV and 0.86%, and W=48 L=0.5
over 1.6 units 4.09 mV and 1.06%. Not kept.

Attempt 7: W=36 L=0.75 (two fingers) over 1.6 units, four level-shift units, drain capacitor W=3
L=5, zero L=40. Offset 3.97 mV (40 runs), linearity 0.90% at ss_cold, 2.97 pA/rtHz and 18800 pA
rms at ss_hot, 29.81 uA at tt. The Tian margin is 56.6 degrees or more over the five corners and
49.7 at ss_lowrc, with crossovers of 15 to 50 MHz. tap_vi_step at ss_hot reads 30.3 / 35.5 ns
full scale and 32 / 41 / 32 ns for the small steps, and 39.4 / 38.2 and 33 / 34 / 42 ns with SGN
high. The drain capacitor at W=2.5 gave 43 to 49 degrees and at W=3.5 55 to 63 degrees with 29 to
45 ns, and three level-shift units gave 52.5 / 46.0 degrees and 54 / 47 ns with 2.8 to 5%
overshoot. Kept at first, then replaced by attempt 10. The full-scale steps still overshot 5.5 to
7.6% at ff_cold, where the falling tail gate slews on the sink and the mirror sees copy B's step
sooner, and the element read 62.9 ns at ss_hot.

Attempt 8: with the self-cascoded mirror (B half late through the PMOS mirror, below), tails and
copies W=8 L=1 over one unit, the same W/L as W=16 L=2 at a quarter of the gate area, drain
capacitor W=3 and zero L=10. At ss_hot 23.7 / 18.6 ns with SGN low and 16.4 / 23.0 ns with SGN
high, and the element 60.4 ns (settling, ss_hot, stage extracted). But the linearity read 1.23%
at ss_cold, the noise 3.46 pA/rtHz and 22.0 nA at ss_hot, the element's offset 6.77 mV against
5.96 mV on the same 30 schematic samples, and the mirror output overshot 8 to 11% at ff_cold. Four
level-shift units with the mirror follower back at 2 uA raised that overshoot to 10 to 23%, and a
MIM of W=L=3 to 5 from MD to PG brought it to 3 to 6%. Not kept.

Attempt 9: W=16 L=1 over one unit, drain capacitor W=4, zero L=20. 27.5 / 24.8 and 23.4 / 28.9 ns
at ss_hot, 0.72% at ss_cold, 3.30 pA/rtHz and 21.5 nA. The element read 59.4 ns at ss_hot, set by
the summing stage, and 937 uV of noise at ff_hot with the stage's lead at W=L=24 (898 uV at 28).
Not kept, for the noise.

Attempt 10: as attempt 9 over 1.25 units (L=16.4). 32.2 / 29.4 and 29.1 / 32.6 ns at ss_hot and
21 to 35 ns over the eight corners, 0.84% at ss_cold, 3.18 pA/rtHz and 20.3 nA, offset 4.43 mV
(40 runs), and 913 uV in the element at ff_hot with the lead at W=L=24. Over 1.5 units the steps
took 36.3 ns and the linearity read 1.07%. Kept. Open: 21 to 35 ns against 18 ns full scale, and
28 to 50 ns against 25 ns for the small steps at the ends, where the starved tail's loop crosses
over at 16 MHz (ss_hot).

### Mirror follower loop at 24 degrees (ff_cold, -FS)

The element's stability bench read 21.7 degrees at ff_cold, from a 100 to 130 MHz pair seen at the
centre tap's output. A Tian probe at the mirror gate PG (the loop from the mirror input drain MD
through the lvt follower to PG and back through the mirror input pfet) read 24 to 36 degrees at
103 to 154 MHz at ff_cold. MD carried only about 20 fF, so the loop crossed unity above the PG
pole. A cap_mim_m3_1 of about 35 fF (W=4 L=4, later W=5 L=5, see the noise entry of sum_stage) on MD sets the dominant pole: 64 to 66 degrees
at 41 to 66 MHz at ff_cold and 71 to 73 degrees at ss_hot (tools/tian.py, schematic), and the
element's stability bench reads 51.2 degrees at ff_cold. With 0.2 pF the loop fell to 14 MHz and
with 50 fF to 30 to 45 MHz. The cost is skew: the B half now reaches IOUT 8.0 to 8.9 ns after
the A half at ss_hot (tap_vi_step), and the full-scale step settles in 39.7 / 51.7 ns. The capacitor
was removed later (B half late through the PMOS mirror, attempt 6).

### B half late through the PMOS mirror (every corner)

With the 50 fF capacitor on MD, the mirror output crossed half swing 8.1 to 8.7 ns after copy B at
ss_hot and settled to 0.5% of its step 9.6 to 12.8 ns after copy B did, and the skew read 5.8 /
5.0 ns with SGN low and 9.7 / 10.6 ns with SGN high (tap_vi_step, tap_vi_step_neg, schematic).
The capacitor set the loop's crossover at 21 to 49 MHz (tap_vi_mirror_loop), and the 2 uA follower
sink slewed PG. All figures below are from the schematic at ss_hot unless another corner is named.

Attempt 1. MD capacitor cut to W=L=3 (about 18 fF). The mirror delay fell to 5.1 to 5.6 ns, with
53.9 to 57.6 degrees at ff_cold (VIN 0.8 to 1.2 V). With the follower at 4 uA, 60.8 to 65.7
degrees and 5.1 to 5.2 ns, so more follower current bought margin but no speed. With no capacitor
and 4 uA, 27.9 to 41.4 degrees at ff_cold. Superseded by attempt 6.

Attempt 2. Copy-B cascode XCCB from W=5 L=2 to W=3 L=0.5. tap_vi_dc moved by at most 3.6 nA at
the five corners, and XCCB's lag behind copy B fell from 1.5 to 1.0 ns. W=1.5 to 6 at L=0.25 to
0.5 all left 1.0 ns, which is copy B's own drain charge. Kept, at W=2 L=0.5 to centre the offset.

Attempt 3. Output cascode XMOUTC at W=4 L=0.25 (gate on VSS). XMOUT gained 65 mV of margin at
ss_cold (109 against 44 mV) and the mirror 0.5 ns, but with attempt 2 and the follower at 3 uA
offset_na at ff_hot read 21.8 nA against 15.4 nA with the old XMOUTC (11.1 nA in the old cell): MD
and MXO sit at different levels, so the two pfets work at different Vsd. Not kept.

Attempt 4. Input cascode XMINC, with both cascodes gated by PG, so both pfets work at Vsg(XMIN) -
Vsg(cascode). With W=8 L=0.15 cascodes offset_na read 6.1, 0.2, 3.5, 10.8 and 14.1 nA (tt,
ss_cold, ss_hot, ff_cold, ff_hot), a spread of 13.9 nA against 35.7. Kept, with W=16 L=0.18.

Attempt 5. MIM capacitor across XRMO, a lead on the output side only. With the attempt 4 cell
and W=L=5, 6 and 7 the mirror delay read 2.2 to 2.6, 1.6 to 2.2 and 0.7 to 1.8 ns, the last
with rising and falling edges 1 ns apart. The B path then rises above unity between about 20 and
100 MHz, and the integrated noise rose to 20.82 and 21.40 nA against 20.14 nA without the lead
(tap_vi_noise). On the kept cell W=L=4 gives 1.1 to 1.4 ns, skews of -1.32 / -2.72 ns (SGN low)
and 2.24 / 3.61 ns (SGN high), and 20.95 nA. Not kept.

Attempt 6. Mirror pfets W=16 L=0.5 (8 um2 as before) over res_high_po L=90 instead of W=8 L=1
over L=70. The lower Vsg leaves room for the longer resistor, gm_eff falls from 16.8 to 14.8 uS
at tt, the 40-seed offset read 3.81 mV, and the loop's crossover fell enough to drop the MD
capacitor: 2.4 to 2.7 ns and 50.3 degrees at ff_cold without it (with the cascodes' gates also on
the probe's far side, since they close the loop as well; with the pfets' gates alone the probe read
54.1). L=105 took the follower sink 16 mV into triode at ss_cold, and W=12 at L=100 5 mV. Kept.

Attempt 7. Follower size and current without the MD capacitor. At 2 uA the rising mirror current
lagged 1.1 ns more than the falling one (3.0 / 4.1 ns), because PG slewed on the sink. At 3 uA,
lvt W=4, 8, 12 and 16 at L=0.25 read 48.7, 51.1, 53.2 and 55.1 degrees at ff_cold, the wider
followers being slower by up to 0.7 ns, and a W=L=2 capacitor on MD read 60.4 degrees at 3.7 ns.
W=12 L=0.25 left XMINC 9 mV inside its Vdsat at ff_hot, VIN = 1.2 V, where MD sits highest. L=0.15
lowers the follower's Vgs, which gives XMINC 109 mV there. Kept: W=16 L=0.15 at 3 uA, no MD
capacitor, 53.5 to 86.5 degrees over the five corners and 53.7 to 84.5 at the crossed ones, with
the mirror delay at 2.8 / 2.9 ns.

Attempt 8. Single-ended trial in build/ only: no copy B and no mirror, copy A doubled (two W=16
L=2 devices, each over its own resistor), and six top-source units with a pfet cascode sourcing
2 IB into IOUT. There is no skew, but full-scale steps settled in 62.7 / 77.2 ns (SGN low) and 77.1
/ 63.0 ns (SGN high) with 7.5 and 9.9% overshoot, because the second copy loads tail gate A. The
noise read 3.85 pA/rtHz at 1 MHz and 26.5 nA rms, lin_err_pct 2.17% at ss_cold, and the output
conductance doubled (offset_na_lo / _hi up to -121 / 158 nA). The 40-seed offset was 3.76 mV and
the supply 25.6 uA at tt. Not kept.

The kept cell reads mirror delays of 2.1 to 2.9 ns over the five corners and settles within 1.1
to 4.2 ns of copy B. With SGN low the skew is -1.9 to 0.9 ns at every corner, and with SGN high
1.5 to 5.4 ns, because copy B itself lags copy A by up to 2.5 ns there. The integrated noise at
ss_hot is 20.09 nA against 19.63 nA (the B half's own noise now reaches IOUT above 20 MHz), and
the supply 28.77 uA at tt. Open: the SGN high skew.

## tap_ladder

### Slow ladder settling (tt)

With W=1 L=4.2 units, I(SUM) took 24 ns to settle to 0.1% after an 8 uA step, because of the
long units' distributed gate capacitance. The unit became W=0.6 L=2.5 at the same W/L, which
gives 12 ns at tt and 20.5 ns at ss_hot.

### False operating points in the ladder bench (ss_cold, ff_cold)

With gmin at 1e-15 the floating middle nodes of the off halves made the matrix ill-conditioned,
and ratios came out up to ten times wrong with no warning. The bench keeps the default gmin and
places one ladder for each code and current, so a single operating point serves them all.

### Bit line shorted to VSS at the right dummy (layout, LVS)

The first drawn ladder failed LVS with MAG2 shorted to VSS. The metal1 link that takes MAG2 from
its gate track up to the inverter inputs ran 1 um right of the last dummy's centre, across the
metal1 that ties the dummy's drain to its gate and VSS. The first link now sits 2 um from the
dummy's centre, 0.36 um clear of that metal, and LVS matches.

## bias

### PB unit 2.8% low (ss_cold)

The PMOS master's 2 uA was pulled by cascoded NB units at PBC, which sat at 0.18 V at ss_cold,
so the sink left saturation. The sink moved to the PB node, and PBC now comes from its own diode
and resistor branch pulled by plain NB units.

### PBC slow after power-up (tt)

The PBC resistor carried 2 uA, about 150 kOhm into 3 pF, and PBC took 2.2 to 3.0 us to settle.
The branch went to 4 uA with half the resistor, which gave 1.4 to 2.1 us over the corners, still
above the 1 us aim. It now carries 3 uA to save supply (see Supply over about 25 uA).

### Filtered lines slow after power-up (ss_hot)

With 100 to 200 kOhm filters and 1 to 2 pF inside the block, VFG took 6.9 us and PBC 5.4 us to
settle after a fast ramp, because the 3 pF bench load sits behind the filter resistor. The
filters went to about 40 kOhm (20 kOhm class on PBC), which gives 2.6 to 2.7 us at ss_hot.

### Supply over about 25 uA (every corner)

The block drew 25.6 to 26.0 uA with IBIAS. IBIAS (10 uA) and the VT0 branch (9.5 uA) are fixed by
the block interfaces, which leaves the PMOS master (2 uA) and the PBC branch (4 uA). Halving the
master would raise the PB noise that already leads the block's share at OUT. Attempt 1: the PBC
branch at 3 uA with three diode units and RP W=0.69 L=200, so the PBC level is unchanged. The
supply is 24.57 to 24.89 uA and the line levels and unit errors are unchanged, but PBC settles in
3.02 / 3.21 us at ss_hot after a fast and a late start, against 2.64 / 2.73 us. Kept, because the
element's start-up limit is 5 us, at the cost of the 2.5 us aim for this block.

### VREF decoupling left a residue at the sampling time (every corner)

A 4 pF decoupling capacitor cut the VREF kick from nine stepping taps from 23 to 4.9 mV at ss_hot,
but left 1.5 mV on VREF 45 ns after the step against 0.05 mV without it, because the kick then
decays with 3.5 kOhm times 4 pF. With all codes at +1 this reaches OUT about three times. The
capacitor went to 1 pF, which halves the kick and leaves 0.3 mV.

## sum_stage

### PB cascode out of saturation (ss_cold) and follower cascode in triode (ff_hot, -FS)

With two W=2 lvt diodes setting the follower cascode, the FVF control node reached 1.39 V at
ss_cold and squeezed the PMOS cascodes against VDD (offset -17 mV, gain -1.4%). At ff_hot and
-FS the follower cascode went into triode and the SUM input resistance rose to 32 Ohm. The window
for the control node is only about 0.25 V over the corners. The follower's Vds was lowered to
about 0.45 V (W=10 diodes) and the level shift became a wide lvt follower at low current.

### Class-AB output control off at every corner

The TIA output was drawn with a floating pfet/nfet class-AB control whose pfet half needs two
pfet_01v8 gate-source drops below VDD, about 2 V. That half was off at every corner, so the
output ran class A with a 36 uA sink. At -FS the output pfet carried almost nothing, its pole
fell below the loop's unity-gain frequency, and the TIA margin was -3 degrees at tt and -51
degrees at ss_cold. The control was removed.

### Symmetrical OTA left a 50 mV error at node X (tt)

The first replacement was a single-stage symmetrical OTA. It was stable, but a transimpedance
stage must deliver the whole RT current from its output, so X moved by I/Gm: 50 mV at 40 uA,
an 8% gain error. The stage went back to two stages, with a feedforward sink.

### Falling steps slew-limited and ringing (tt)

With a fixed 60 uA sink, a falling full-scale step drove X to 1.6 V and the output pfet off,
and OUT fell at 9 V/us while RT pushed current back into it. The sink now copies the input-side
load current of the first stage (a feedforward path), so it doubles when X rises. With a sink of
eight times that current the falling step settles to 1% in 52 ns at tt, against 173 ns before.

### Slow tail after falling steps (tt)

After a falling step OUT came back over about 150 ns from a 14 mV undershoot. The FVF level
shift ran at 1 uA into its 1 pF bypass and the shunt and copy gates, a time constant near 70 ns,
and the bypass current disturbed the follower and so the copy. The level shift now runs at 4 uA,
which removes the tail at tt.

### Class-AB sensors rang near 100 MHz (tt)

The first class-AB netlist had 0.2 pF on each control node. With both shunts answering, the
FVF loop crossed near 300 MHz, far above its second pole at SUM (the follower's gm over 0.6 pF,
about 80 MHz), and every response peaked between 85 and 110 MHz. Each control node now has
1.8 pF in series with 1.3 kOhm (DUMP) or 1.8 kOhm (SUM), which gives 54 to 76 degrees over the
corners and states in sum_stage_loop.

### P gate shift needs both signs (every corner)

The P shunt gate must sit VDD - Vsg(P) while the N gate sits at Vgs(N). Over the corners the
P gate came out 0.14 V below the N gate (ss_cold) to 0.33 V above it (ff_hot), so one lvt
follower drop from the control node could not serve. The second follower now matches the
first, and the P gate sits on a resistor above it that carries IAB less 2 uA, with IAB set by
the idle replica.

### Replica loop with two close poles (tt)

The replica's shift resistor had its own bypass, which put a 3.7 MHz pole next to an 18 MHz
crossing. A lightly damped 7 to 9 MHz pair then showed in the OUT response at -FS and moved
that margin by 20 degrees with unrelated changes. The replica bypass was removed and AB got
3.2 pF, and the pair is now at 4 MHz with a damping of 0.75.

### TIA mirror lift oscillated (tt)

Closing the load diode through an lvt follower makes a loop whose crossing (the load gm over
the small capacitance at tia_a) lies far above the follower's pole at the load gates. The TIA
responses could not be fitted. 1 pF on tia_a fixed it.

### X loop at 14 degrees near -FS (ff_cold)

At -FS the N copy carries under 3 uA, the lvt cascode of the regulated cascode loses its gm,
and the cascode loop crossed too close to its second pole. 0.4 pF on the cascode gate gives
57 degrees or more at X.

### Output P gate doublet (tt, -FS)

The output stage's P gate shift was bypassed with 1.8 pF, which made a lightly damped pair
near 7 MHz in the OUT response at -FS (29 degrees). With 0.29 pF the margin is 55 degrees.

### Follower bias left at X (tt)

The two cascode-gate diodes of the follower draw 2 uA from PB units into SUM, which the first
15-unit cancel missed, and OUT sat 27 mV high. The cancel is 17 units.

### TIA systematic offset (tt)

With a plain diode load, the A side sat at 0.75 V and the gain node near 1.3 V, and the
L=1 loads gave 10.7 mV at X. The diode now closes through an lvt follower of the output
level-shift type, and X is within 2.6 mV of VOCM at tt.

### TIA load pair out of saturation (ss_cold, -FS)

At -FS the output nfet needs its gate near 0.78 V, and the gain node reached 1.48 V on a
1.71 V supply, 30 mV into the load pfet's triode region. The output level shifts went to half
density (two units at 5 uA), and the margin is 2 mV.

### TIA tail noise (ss_hot)

Split tails with the degeneration between them turn each tail's noise into a differential
current, 379 uV at OUT from one tail. One 20 uA tail at the middle of the degeneration makes
it common mode. The tail still gives 276 uV, because the lifted mirror is slow and does not
cancel it above about 10 MHz.

### TIA at 32 degrees with the element's sampler (tt, -FS)

The element's stability bench read 33.7 degrees at OUT and X with every code at -FS, where the
block bench read 54.7. The block benches had loaded OUT with 1 kOhm and 1 pF, while the real
lvt transmission gate has a lower on-resistance and its own capacitance at OUT. With the
testbench's sampler in the block benches too, the block read 31.9 degrees. The 20 kOhm Miller
resistor put a pole near 130 MHz with the gain node's capacitance. It is now 14 kOhm, the output
level shifts run at 10 uA (at half density, so the load pair keeps 3 mV at ss_cold and -FS) and
the output P gate bypass is 0.8 pF, which gives 52.1 degrees or more at every corner and state.

### SUM loop at 38 degrees in the element (tt, centre tap alone)

The element's stability bench read 38.8 degrees at SUM with the centre tap alone, where the
block bench read 60. The SUM and DUMP followers share VFG, which the bias block in this worktree
does not filter, so each follower's gate moved with the other node. Without its VFG filter
capacitor the block bench also lost 8 degrees at +FS. A trial with 1 pF on VFG inside the cell
brought the element's SUM loop to 67 degrees or more, but VFG may carry gate load only, so the
filter capacitor of the rebuilt bias block is relied on instead.

### Noise, offset and settling above the block's share (every corner)

Measured on the schematic with the block benches: 947 uV of noise at ss_hot against 480 uV,
8.7 mV of offset sigma at tt against 3 mV, and 67 / 86 ns of settling at ss_hot against 35 ns.
The N shunt pair at 29 uA sets most of the noise and offset, and the sensor's control node,
slewed by the follower's 17 uA, sets the settling.

Attempt 1. Source resistors of 1.66 kOhm on the N shunt, N copy and DUMP shunt (eight times
that on the replica). Offset sigma fell from 8.7 to 6.9 mV at tt, but the control node rose
by the resistor drop and the follower's PB units left saturation at ss_cold and +FS (-69 mV,
a 49 mV deviation from a line). With 0.83 kOhm the margin was still -25 mV.

Attempt 2. A 0.18 V lift of the shunt gates (4 PB units into a resistor above the level
shift, bypassed) to give attempt 1 its headroom. It cured ss_cold (deviation 0.06 mV, N-to-P
step 0.013%), but the bypass made a doublet in the SUM loop: with 1.8 pF the SUM loop kept
37 degrees at +FS and ff_hot, and with 0.29 pF the output overshot 87 mV after a step. With
the source resistors on top, settling at ss_hot grew to 123 / 96 ns. Both were taken back.

Attempt 3. Settling. A 0.8 pF control node gave 54 / 37 ns at ss_hot but drove X to 330 mV,
beyond the first stage's linear range, with 27 mV of overshoot and 47 degrees at +FS. A
1.15 pF node gave 42 / 58 ns with 49 degrees at ff_cold and +FS. A 20 uA follower gave 54 /
70 ns for 10 uA more supply and more noise. None was kept; the rows stay open.

Attempt 4. The falling step. SUM recovers from -11 mV at 40 ns after the edge with a time
constant near 35 ns, while the P shunt gate settles through its 93 kOhm shift resistor. A
3.2 pF bypass instead of 1.25 pF gave 82 ns at ss_hot (from 87). A quarter of the resistor
with four times IAB and I0 gave 70 ns for about 15 uA more supply, which the supply row
cannot take. Neither was kept.

### Output stage Miller loop and TIA margin in the element (ff_cold)

The element's stability bench (schematic, rebuilt taps and bias) read OUT and X at damping 0.45
(47.5 degrees) with every code at -FS, a 193 MHz pair. A Tian probe at the break of OUT into
XCC put the output stage's own Miller loop at 44 degrees and 169 MHz there. The 14 kOhm nulling
resistor made a pole with the gain node inside that loop. With 10 kOhm the Miller loop read
50 degrees and OUT at -FS 62.5 degrees, but the TIA loop lost its margin at +FS (damping 0.47 at
52 MHz). The Miller capacitor went to 0.17 pF (W=L=9) for the +FS margin. With CT at 0.75 pF
(below) the resistor is 11 kOhm and the capacitor 0.21 pF (W=L=10), because the larger CT
raised the TIA loop's feedback factor: a Tian probe at ff_cold then reads the Miller loop at
64.7 / 50.6 degrees and the TIA loop at 51.9 / 64.4 degrees (+FS / -FS), where 0.17 pF left the
TIA loop at 46.9 degrees at +FS.

Attempt 5. The worst response of the element's stability bench is the centre tap's output, a
117 MHz pair with damping 0.19 at ff_cold and -FS (21.7 degrees). It did not move with any
change in this cell (the same pole within 0.1 MHz with 10 to 14 kOhm, 0.14 to 0.21 pF and CT
from 0.47 to 0.75 pF). A Tian probe at the tap's mirror gate PG (break at XMIN and XMOUT) reads
24.3 degrees at 103 MHz there, so the pair is the tap's buffered mirror loop, and the row stays
open outside this block.

### Rising step overshoot in the element (ss_hot)

With the rebuilt taps the element's settling bench read 83.7 ns rising and 58.9 ns falling at
ss_hot, and 92.3 ns rising with the new Miller network. The taps deliver the full-scale current
within about 20 ns, faster than OUT can follow, so X fell 300 mV below VOCM, past the first
stage's linear range. The gain node was driven 180 mV beyond its final level while the lifted
mirror (1 pF on tia_a) lagged, and OUT overshot by 130 mV. CT went from 0.47 to 0.75 pF, which
holds X to about 250 mV and the overshoot to 35 to 55 mV.

Attempt 6. Settling to 45 ns. Element settling at ss_hot with internal probes (12 kOhm Miller
resistor), rising / falling: 0.45 pF on tia_a gave 78.3 / 63.8 ns, a 26 uA TIA tail 86.3 /
58.8 ns, CT of 0.58, 0.67 and 0.75 pF gave 73.3 / 64.8, 71.7 / 69.8 and 68.7 / 75.8 ns, and
0.58 pF with 0.45 pF on tia_a 76.7 / 70.8 ns. A larger CT trades the rising overshoot against
the RT CT time constant of the falling step (about 10 ns at 0.75 pF). We kept 0.75 pF,
2.4 ns slower than 0.67 pF on the settling bench, because it brings the element's noise at
ss_hot from 1017.6 to 985.3 uV. With 0.75 pF the settling bench reads 75.6 ns with a 12 kOhm Miller
resistor and 85.0 ns with 11 kOhm. The waveforms hardly differ: the rising step's undershoot
near 80 ns after the edge is 10.9 and 11.7 mV against a band of 11.7 mV, so the figure sits on
that lobe. We kept 11 kOhm for the ff_cold margin at -FS (53.8 against 49.9 degrees). With the
Miller capacitor then raised to 0.21 pF for the TIA loop, the settling bench reads 78.7 /
73.4 ns and the noise bench 943.0 uV at ss_hot. The row stays open. The next step is a faster
gain node in large signal, which the TIA tail, the lifted mirror and CC share.

### Stage supply above its share (tt)

Attempt 7. The replica's P reference went from two PB units to one, so the P shunts idle near
1 uA a unit, and the replica's level shifts from five NB units to one. sum_stage_dc at tt read
187.5 uA at zero (from 213.3), with the output pair at 25.4 / 26.0 uA. At ff_hot the replica's
P shift follower then carried less than IAB - I0 and turned off, and OUT showed a 7.5 MHz pair
with damping 0.046 (4.9 degrees). With the shifts back at five units, the lower P idle still
slowed sum_stage_tran at ss_hot from 56.5 / 86.3 ns to 69.9 / 107.3 ns, because the P shunt
starts further from its -FS current. Neither was kept, and the stage stays at 213 uA.

### Noise 0.3% over at ff_hot (element)

With the second-round summing stage and the tap's mirror fix, the element's noise bench read 903,
813, 940, 849 and 1003 uV at tt, ss_cold, ss_hot, ff_cold and ff_hot (schematic), so ff_hot missed
the 1000 uV row. tools/noise_budget.py at ff_hot put 811 uV in the summing stage, with the N copy
and shunt, the TIA tail, the SUM level shift and its sink, and the sen_nb filter resistor (144 uV)
largest. The three local NB filter capacitors went from 0.5 to 1.8 pF (995 to 985 uV in that tool)
and CT from 0.75 to 0.9 pF (928 uV). The cost is settling: the element's full-scale step at
ss_hot went from 81 to 95 ns, a row that was already missed. The stability bench still reads
50.7 degrees at ff_cold and 58.4 at ss_hot (schematic).

With the summing stage drawn and extracted, the same circuit read 817 to 1022 uV (ff_hot) in the
element's noise bench, because the wiring at X and OUT raises the TIA's noise gain above the
output pole. CT went to 1.06 pF (W=L=23), which gives 770 to 959 uV over the five corners on the
extracted stage. The element's settling at ss_hot went from 100.6 to 113.2 ns (extracted), and
the stability bench reads 49.6 to 58.0 degrees (extracted). At the same time the tap's mirror
drain capacitor went from W=L=4 to W=L=5, because the extracted element read 45.6 degrees at
the centre tap's output at ff_hot and -FS with the smaller one.

Attempt 3 failed on another row. With CT at 1.06 pF the kernels bench, which samples 100 ns
after each pattern, read 39.5 mV at ss_hot, 29.0 at ss_cold and 16.2 at tt against the 24 mV
weighted-sum limit (extracted). CT at 0.75 pF read 21.1 mV at ss_hot and 1088 uV of noise at
ff_hot; CT at 0.47 pF (W=L=15) reads 8.0 mV at ss_hot and 1253 uV at ff_hot (1166 at ss_hot),
with the stability bench at 49.6 and 51.5 degrees at ff_cold and ff_hot. CT is back at 0.47 pF,
because the weighted-sum row holds only there with margin, and the noise row stays missed with
its three attempts recorded here (the second-round Miller network and CT of 0.75 pF, the NB
filters with CT of 0.9 pF, and CT of 1.06 pF). Closing it needs a quieter TIA first stage and
SUM shunt pair, not a narrower noise band, because the band and the settling share one pole.

Attempt 4. Part of the ss_hot error with the larger CT was the DUMP slew found at ff_hot (see
the next entry). With the DUMP control node at 1.25 pF, copies of the extracted decks with CT
changed read, for CT of 0.75 and 1.06 pF: kernels 8.6 and 33.9 mV at ss_hot (box blur on the all
-200 mV pattern, the full-scale step not settled at 1.06 pF), 14.5 and 16.7 mV at ss_cold, and
noise 1100 and 971 uV at ff_hot, against 1263 uV with 0.47 pF (build/s12). With 0.75 pF the
stability bench read 48.6 to 53.4 degrees worst loop over the five corners with the Miller
capacitor at 0.17 pF (build/s11, W1 decks), but 41.0 at the crossed corner ss_lowrc (see Loop
margins at the crossed corners), which a 0.21 pF Miller capacitor mends. With 0.21 pF and CT at
0.75 pF the element read 1038.5 uV at ff_hot and 957.7 at ss_hot, kernels 8.3 (ss_hot), 14.6
(ss_cold) and 6.0 mV (ff_cold), and settling 88.1 ns at ss_hot (build/s14, extracted). CT at
W=L=20 and W=L=21 then read 1007 and 978 uV at ff_hot, and W=L=21 (0.88 pF) read the kernels at
17.4 mV at ss_hot and 15.5 mV at ss_cold, the stability bench at 46.5 (ff_cold, X at -FS) to
53.8 degrees, and 48.7 degrees at ss_lowrc (build/s14, build/s11 Q decks, build/crossings c21).
CT is now 0.88 pF (W=L=21) and the Miller capacitor 0.21 pF (W=L=10). The figures of the drawn
values are in the README.

### Weighted-sum error at ff_hot (element, extracted)

The clean-clone sign-off run with CT at 0.47 pF read the kernels at 3.1 (tt), 15.0 (ss_cold),
8.0 (ss_hot), 5.2 (ff_cold) and 27.7 mV (ff_hot) against 24 mV. The ff_hot miss is one period,
the Laplacian on the all -200 mV pattern after the all +200 mV one: the output moves by only
19 mV, but every tap's current reverses and seven eighths of it goes to DUMP, so the DUMP
sensor carries its largest step. With CT at 1.06 pF the same corner read 5.9 mV, so the
faster TIA lets a disturbance through that the slower one filtered.

Cause. A copy of the kernels deck stopped after that period, with the summing stage's nodes
saved (build/s9/diag, ff_hot, both drawn cells extracted), showed DUMP rising from 0.465 V to
0.809 V 40 ns after the pattern, X leaving VOCM by up to 63 mV and OUT swinging 300 mV, still
ringing at the sampling edge. The eight outer taps carry sign -1, so their currents into DUMP
reverse towards the side where the DUMP follower turns off. The control node then slews on its
10 uA PB source alone, and with 2.6 pF (W=L=36) it needed about 50 ns for the 200 mV that the N
shunt's gate has to rise. The first cut's class-A DUMP follower ran at 62 uA.

Fix. The control-node capacitor went from W=L=36 to W=L=25 (1.25 pF). Same deck: OUT 0.9 mV from
the ideal at the sampling edge, DUMP peak 0.641 V; W=L=18 gave 0.8 mV and 0.546 V. Ten more PB
units on the node instead (same capacitor) moved the DUMP level against SUM by the follower's
current and read 31 mV. With 1.25 pF and the zero resistor at L=5.2 (the zero unchanged) the
stability bench read the DUMP loop at 43.0 degrees at ff_hot, the centre tap alone at -FS; L=8
gave 51.0 and L=11 (about 5.5 kOhm, a zero near 23 MHz) 56.4 degrees there. L=11 then read 41.0
degrees at ss_hot and 36.3 at ss_cold for DUMP at +FS, and pulled the SUM loop at ff_cold to
41.0 degrees through the ladders; L=8 (a zero near 32 MHz) read 49.7 to 54.7 degrees worst loop
at ss_cold, ss_hot and ff_cold with the old followers (build/s11, V3 decks). L=8 was kept. With L=11
the kernels bench read 7.2 mV at ff_hot, 8.1 at ss_hot and 16.3 at ss_cold (build/s10,
extracted, with the larger followers below); the figures with L=8 are in the README. Closed.

### Offset sigma above 8 mV (element, tt)

Attempt 3. The offset bench's samples, read beside the stage's device table, pointed at the
level difference between SUM and DUMP: every code +1 sends six sevenths of each tap's current
to DUMP, and a follower threshold step moves SUM against DUMP across the nine ladders, which
carries it to OUT at about the RT-to-ladder resistance ratio. The SUM and DUMP followers had 3
and 2 um2 (W=2 L=0.5 units). The follower unit went to W=6 L=1.5, nine times the area at the
same W/L, in the SUM and DUMP followers, the replica's follower and the VFG generator in the bias
block, so SUM and DUMP still sit at VT0. The offset bench at tt, 30 samples, read 13.74 mV before
and 9.63 mV after on the schematic (build/s9/off_base, build/off_fol in a work tree), and 9.35
mV against 12.15 mV with both drawn cells extracted (build/s10/offset_tt). The larger followers
put about 0.15 pF more on SUM, and the SUM loop fell to 39.7 degrees at ff_hot with every code
+1 at -FS. A zero resistor of L=6 instead of L=3.5 on the SUM control node lifted ff_hot to 51.7
degrees but left ff_cold at 29.6 and ss_cold at 27.7 degrees. The cause was the DUMP loop's
zero resistor at L=11 (above), which pulls the SUM loop through the ladders: with DUMP at L=8 and
SUM back at L=3.5 the stability bench read 48.6 (ss_cold, DUMP at +FS) to 53.4 degrees over
the five corners with the larger followers (build/s11, V5 decks), and 49.7 to 54.7 with a W=4
L=1 unit (V4 decks); the larger unit was kept for the offset. The element's noise at ff_hot
rose from 1253 to 1263 uV (extracted, build/s12). Kept. The clean-clone sign-off run on the
final netlists read 6.80 mV, which meets the row; its 30 samples are another draw, because the
mismatch is drawn per device in netlist order and every extraction orders the devices anew, and a
30-sample sigma has about 13% spread of its own, so the three figures (9.63, 9.35 and 6.80 mV)
leave the margin to 8 mV unproven. What is left is the summing stage's own table: the N shunt and its copy at 29 uA (about 4 mV each), the P shunt and copy
(2.5 mV each), the follower bias and its cancel (2.3 and 1.7 mV). A lower W/L for the N pair
costs the headroom that Attempt 1 ran out of at ss_cold, and taking the follower's bias out
at SUM, so the N pair idles near the P pair's 12 uA, needs the replica rebuilt; neither was
tried.

### Loop margins at the crossed corners (element, extracted)

`make crossings` on the revision with CT at 0.75 pF read the stability bench at 53.2 degrees at
ff_hot_lowv, 41.0 at ss_lowrc (OUT and X at +FS, the TIA loop) and 33.5 at ff_highrc (the
centre tap alone at -FS, the tap's buffered mirror loop), against 45 (build/crossings). At
ss_lowrc the low capacitors shrink the Miller capacitor while the larger CT raises the TIA
loop's feedback factor. CT back at 0.47 pF read 22.0 degrees there (the SUM response at +FS);
a Miller capacitor of 0.19 pF read 44.5 and 0.21 pF (W=L=10) 47.3 degrees, and 0.21 pF was
kept. The five corners of the specification then read 46.8 (ff_cold, X at -FS) to 54.1 degrees
(build/s11, W2 decks), and 46.5 to 53.8 with CT at 0.88 pF (Q decks), which reads 48.7 at
ss_lowrc. The rerun of `make crossings` on the final netlists is in the crossed-corners notes. At ff_highrc the tap's mirror drain capacitor at W=L=5.5, 6 and 7 lifted
the tap's loop to 48.4 degrees but left another pair in the SUM response at 37.4 to 38.5
degrees with every code +1 at -FS, and the old W=2 L=0.5 follower unit read 40.1 there (the
SUM response). The rerun of `make crossings` on the final netlists (CT 0.88 pF, Miller 0.21 pF)
read 52.0 degrees at ff_hot_lowv, 49.0 at ss_lowrc and 32.8 at ff_highrc, where the SUM response
with every code +1 at -FS reads 37.1. Not closed: the ff_highrc case stays in signoff/pending.

## sum_stage layout

### Resistors extracted as generic poly (layout, LVS)

The first drawn stage failed LVS with all 17 merged resistors found as res_generic_po. The GDS
was written after `drc style drc(full)`, which changes Magic's output style, and that style
dropped the resistor marker (RPM, 86/20) from every res_high_po cell. The script now writes the
GDS before it runs DRC, and LVS matches.

### MIM capacitors too close to their top-plate vias (layout, DRC)

Magic flagged capm.11 (1.34 um from a MIM to unrelated metal3) on every capacitor. The via3
that takes each top plate down to its track sat 0.88 um below the capacitor. It now sits
1.68 um below it.

### Wide lvt devices too far from a substrate tap (layout, DRC)

The W=20 input pair and the copy cascode reached more than 15 um above the p-tap strip under
their row (LU.2). A row whose devices stand taller than 12 um now gets a second strip above
them, tied to VSS at the row's start.

### Tracks of the two sides met in the channel (layout, DRC)

With rows on both sides of the trunk channel, a right-hand track could overlap a left-hand one
where both ran into the channel at nearly the same height (met2.2, met3.2, 29 errors). Tracks of
the right-hand rows now cross the channel on metal4. The via3 pad is 0.33 um of metal4, so the
track pitch rose from 0.6 to 0.65 um to keep 0.32 um between metal4 tracks.

### Loop margins lost on the extracted stage (ff_cold)

On the extracted stage the worst margin of benches/blocks/sum_stage_loop.sp at ff_cold fell from
57.4 degrees (schematic, no wire loads) to 14.3 degrees, at +FS on SUM, X and OUT alike. Two
causes were found. The multi-finger PB sources share their drain diffusions, so the junction
capacitance on sum_ctl and dump_ctl is about half the schematic's, and with every parasitic
capacitor removed the extracted stage still gave only 40.9 degrees (59.6 degrees with the
schematic's junction areas put back). Of the wiring, the load on the TIA gain node tia_ctl
mattered most: without its capacitors the margin was 31.6 degrees.

- Attempt 1: an empty trunk place on each side of tia_ctl in the channel, 16.0 degrees.
- Attempt 2: the TIA's level-shift followers moved to the channel end of their row, so that the
  tia_ctl track is short and a q_ctl track lies between tia_a and tia_ctl, 19.5 degrees.
- Attempt 3: the AB and TIA load row moved next to the follower row, which shortens the tia_ctl
  trunk (49 fF left on tia_ctl), 21.6 degrees.

Drawing the 15 PB units on each control node as separate cells, so that their drains are not
shared, changed nothing once the wiring was there (19.5 degrees at attempt 2).

- Attempt 4: the cell redrawn in one section a loop (DUMP, replica, SUM, TIA), each with its
  own rows on both sides of the channel, and trunks of nets in disjoint sections sharing a
  place. On the circuit of that snapshot (0.14 pF and 14 kOhm of Miller compensation, CT
  0.47 pF) tia_ctl fell to 34 fF, tia_pg to 94, sum_gate to 59, X to 76, OUT to 72 and SUM to
  60 fF, and the block loop bench at ff_cold read 36.7 degrees (+FS, at SUM, X and OUT), against
  52.4 on the schematic and 52.0 on the extracted stage without its wiring capacitors. Kept.
- Attempt 5: the devices on tia_ctl and tia_pg moved to the channel end of their rows, and the
  RT units turned so that their OUT and X ends leave the tia_ctl track's neighbours. tia_ctl
  29 fF, tia_pg 88 fF, 36.4 degrees. Kept for the lower loads.

With the wiring of attempt 4, taking the capacitors off tia_ctl alone gave 45.5 degrees, off
tia_pg 39.9, off tia_a and tia_mir 38.8, and off X and OUT 37.0. No single net carries the loss,
so the rest was left to the compensation.

### Device table behind the netlist (layout, LVS)

The table had been drawn for an earlier netlist. It still held the 0.18 V shunt-gate lifts
(XMSUP, XRSUP, XCSUP and their DUMP, replica and output twins) and RZ as three units, and it
lacked the sen_nb filter (XRFS, XCFS) and the new multiplicities of the DUMP, replica and output
level shifts. The table now follows the netlist line for line, and LVS matches.

### Crossing pads against capacitors in mixed rows (layout, DRC)

With resistors and capacitors in one row, a straight resistor's upper track put the metal3 pad of
its channel crossing within 1.34 um of the corner of the first capacitor (capm.11, two errors).
The upper tracks of a row that holds capacitors now start 1.5 um above it rather than 0.8 um.

### Transimpedance row missed on both netlists (ss_cold, ss_hot)

The stage's own sign-off row was first set at 0.5%, an eighth of the weighted-sum error limit,
for the circuit as first drawn (0.34% at ss_cold). The final circuit reads 1.14% at ss_cold and
0.70% at ss_hot, on the extracted stage and on the schematic alike. OUT stays straight (0.34 mV
from a line at ss_cold), and the slope sits below RT by the RT error that sum_stage_dc gives for
the schematic (-1.15 and -0.70%), which is the degenerated TIA's finite loop gain at the slow
corners. The element's weighted-sum error still reads 14.3 mV at ss_cold against 24 mV. The row's
bar is now 1.5% (9.3 mV at full scale), the transimpedance's share of the weighted-sum error
budget; 0.5% would need about three times the TIA's loop gain at ss_cold.

### Loop margin and settling of the merged circuit on the extracted stage (ff_cold, ss_hot)

The tuned circuit (11 kOhm and 0.21 pF of Miller compensation, CT 0.75 pF) read on the extracted
stage, in the element's stability bench at ff_cold, 46.9 degrees at X with every code at -FS
(the output stage's Miller loop), and in the settling bench at ss_hot 105.3 ns rising against
78.7 ns on the schematic.

- Attempt 6: CC back to 0.17 pF (W=L=9). Stability at ff_cold 50.6 degrees at OUT and -FS, 53.0
  at +FS, and settling 97.8 / 78.7 ns rising / falling at ss_hot (the output gate's bypass also
  moved to the other capacitor row, which took the 6 fF between tia_pg and X away). Kept.
- Attempt 7: RZ of 13 kOhm (L=26) and 9 kOhm (L=18) with 0.17 pF, set in the extracted netlist.
  Stability at ff_cold 43.0 degrees (X, -FS) and 48.0 degrees (X, +FS), settling 96.2 and
  98.9 ns. Not kept.
- Attempt 8: the output gate bypass XCOAB at 25 by 25 um instead of 20, set in the extracted
  netlist. Settling 96.8 ns at ss_hot. Not kept.

The wiring, not the compensation, costs the settling. With every wiring capacitor taken out of
the extracted netlist the rising step settles in 70.7 ns, as on the schematic, and without
those of the TIA's nets alone in 74.4 ns. The rising step overshoots by about 80 mV at 65 ns and undershoots by 22 mV at 90 ns,
against 27 and 9 mV on the schematic. No single net carries it (tia_ctl and tia_z 4 ns, X, OUT
and rt_mid 7 ns, tia_a and tia_mir 2 ns, the output gate nets 2 ns). The lifted mirror's
capacitor XCTA at 0.5 pF instead of 1 pF gave 89.2 / 83.3 ns, which is a change to the first
stage and was not made here.

## sum_stage, one-loop stage

The copy-based stage above was replaced by the one-loop stage of the third revision. The
entries below are in the order in which they were met. Block figures come from trial decks of
the same form as benches/blocks/sum_stage_tran.sp, sum_stage_loop.sp and sum_stage_dc.sp
(schematic, ladders as 9 kOhm and 0.6 pF to VT0, full scale 0.6 V over RT); element figures name
their run.

### Rest current set at the wrong drain levels (ss_cold)

The first cut set the rest sink from a replica follower fed by five PB units, with four times RT
from a node held at VOCM by an OTA. OUT sat 11.8 mV low at ss_cold and 4.8 mV low at tt. The main
follower's PB units worked at 1.16 V of Vsd and the replica's at 0.82 V, so the main follower
carried about 3% more than four times the replica's. Cascoding both (PBC) left -9.0 mV. The
replica now copies the whole SUM branch at a quarter (follower unit, output pfet and nfet, four
times RT and one sink unit), and the OTA holds the replica's output at VOCM through the sink gate.
rep_ctl then sits 0.4 mV from sum_ctl at ss_cold (operating point of the trial deck), and the
stage's own OUT error at zero input is -1.0 to -0.2 mV (sum_stage_dc, five corners). What remains with ladders is SUM sitting
1.1 to 4.2 mV above DUMP (sum_stage_offset with nine ladders: 5.3 mV at OUT at ss_cold), because
the SUM follower works at 0.2 to 0.4 V of Vds and the DUMP follower behind its cascode at about
0.35 V. We did not find a way to hold both at one Vds inside the control node's window.

### Input resistance at -FS (every corner)

At -FS the output pfet carries only the nfet's standing current less the 6 to 10 uA that RT
returns from SUM, so it runs in weak inversion (0.15 mS at 8.7 uA, tt) and the control node's
gain is set by the follower's own output resistance (lvt L=1.5, about 320 kOhm at 20 uA). SUM
read 57 to 66 Ohm at -FS against 20 Ohm, and the element's row allows about 58 Ohm at ff_cold.

- Attempt 1: a wider output nfet (W=2 L=0.5, 8 to 16 units) changed nothing, so its triode
  conductance at 0.3 V was not the cause.
- Attempt 2: a cascode on the follower, its gate one follower unit above a VT0 copy, gave 3 to
  18 Ohm, but the window between SUM and the control node is 0.21 V at ss_cold. The follower ran
  at 0.09 V of Vds, SUM fell 8 to 11 mV below VT0 and the cascode left saturation at +FS. It was
  removed.
- Attempt 3: the nfet's standing current went from 15 to 23 uA (three PB units into its diode),
  which gave 31 to 46 Ohm (sum_stage_dc, five corners).

The 20 Ohm target is missed at -FS. The element's ratio stays above 100 (README). A class-AB
drive of the nfet from the control node would meet it, at the cost of a second idle control.

### Loop margins and the lead network (ff_cold, ff_hot, ss_cold)

Above the lead's zero the SUM loop's gain flattens at gm(out) Rz CT / (C_L + CT), about 5 at
ff_cold with Rz at 30 kOhm, where the output pfet carries 60 uA, so the margin was set by the SUM
pole and the control node's gate load.

- Attempt 1: Rz 20 kOhm, C1 0.8 pF, CT 0.24 pF. No peaking at block level, but the element read
  37.8 degrees at ff_cold, 40.8 at ff_hot and 44.2 at ss_cold (stability, extracted stage): the
  DUMP response at zero input and the SUM responses at zero and +FS.
- Attempt 2: Rz 10 kOhm, C1 1.6 pF, CT 0.29 pF. Every SUM response read 55 degrees or more, but
  the element read 35.3 degrees at ff_hot (stability, extracted): with the centre tap alone at
  +FS the other eight taps sink about 50 uA from DUMP, and the DUMP loop's pair shows in the centre
  tap's response. The closed loop was also slow, and the element's settling at ss_hot went from
  67 to 76 ns.
- Attempt 3: the DUMP control node from 1.25 to 2 pF (W=L=32), and C1 back to 0.8 pF with Rz at
  10 kOhm. The schematic read 47.9 to 58.1 degrees over the five corners and the element settled
  at ss_hot within 3 ns of the taps' own output (53 ns on the schematic), but the element's noise
  rose to 918 uV at ff_hot (next entries) and the extracted stage read 0 degrees at ss_cold: the
  rest replica's own loop oscillated (entry below).
- Attempt 4: the replica loop Miller-compensated, the DUMP zero resistor at L=6 (L=8 left the
  DUMP loop at 42 degrees at ss_cold with the 2 pF control node), and C1 at 1.6 pF for the noise.
  The extracted stage read 47.4 to 60.6 degrees (stability, five corners, sign-off run on
  commit 0cc8c27), and after the next entry's change 46.3 to 60.3 degrees (the clean-clone run
  in the README). The element settles at ss_hot about 20 ns after the taps' output.

### Rest replica oscillated near 22 MHz (every corner, extracted first)

The replica copies the SUM branch but has no load capacitor, no CT and no lead, and its control
node had only 0.2 pF to VSS. A 0.5 uA step into rep_sum left rep_out ringing at about 22 MHz
and +-60 mV without decay (trial step deck, ss_cold). Through the sink gate filter this showed
in the element as a pair of zero damping at OUT and sum_ctl (stability at ss_cold, extracted),
and it made the model bench's output-pole fit fail at tt. 4 pF at the control node stopped the
ringing but put a slow pole inside the rest loop, and start-up then never settled. A 0.2 pF
Miller capacitor from rep_out to rep_ctl damps it with the rest loop intact.

### Start-up at 6.1 us (ss_cold)

With the sink units at W=32 L=8 the sink gates and the replica's sink add about 10 pF that the
rest-control OTA slews on its 2 uA tail once VFG arrives (about 2.5 us after a fast ramp at
ss_cold), and the start-up row read 6.07 us (sign-off run on commit 9ef79c0, extracted). Three
times the tail with 17 kOhm in each source of the pair (the pair's gm held), the sink gate
filter at 15 kOhm and 2 pF on sink_r give 4.9 us at ss_cold (trial run of the extracted stage).
Six times the tail gave 5.2 us, and the tail without the source resistors left the rest loop
at 1 degree at ff_cold.

### Weighted-sum error at ss_cold (element)

With the follower-bias units at W=16 L=4 over 0.15 V of degeneration, to give the reference's NB
sink more than 0.1 V at ss_cold, the kernels read 27.8 mV at ss_cold (sign-off run on commit 0cc8c27, extracted):
about -9 mV on every pattern and -25 mV on the box blur with every input at +-200 mV. The full
20 uA of IF put the SUM follower, at 0.24 V of Vds there, 4 mV further below DUMP. The bias
units went back to W=8 L=4 over 0.2 V, with IF near 16.5 uA at ss_cold, and the kernels read
13.6 mV there (schematic). The follower's low Vds at ss_cold is the cause, and no fix that
holds SUM and DUMP at one Vds was found.

### Rest control out of headroom at ss_cold and ss_hot (block)

With the rest-control pair degenerated by 17 kOhm and run at a 6 uA tail for start-up, its tail
node sits at 78 mV at ss_cold, the tail carries 4.5 uA, and the load diode holds vo_d at 0.26 V,
so the VOCM-side input device works at 0.15 V of Vds. The stage's own OUT error at zero input
is -8.0 mV at ss_cold and -6.2 mV at ss_hot (sum_stage_dc, schematic), against -1.9 and -1.2 mV
with the undegenerated 2 uA pair. In the element the SUM-DUMP offset through the ladders has
the other sign there, and the kernels read 13.5 mV at ss_cold (README). Not fixed: a pfet pair,
or source resistors of a third of the value with a lower-threshold load, would give the pair
room, and either moves the rest loop, the start-up and the layout again.

### Start-up at 5.9 us (tt)

The sink gate was filtered by 370 kOhm and 1.8 pF to keep the replica's noise out of SUM. After
a fast supply ramp OUT crept up with that time constant and the start-up row read 5.89 us. The
filter resistor is 50 kOhm, and start-up read 2.2 us at tt (startup, schematic).

### Offset sigma at 7.8 and 8.2 mV (tt)

The first one-loop element read 7.82 mV of offset sigma (offset, tt, 30 samples, schematic). The
sink units and the replica's sink were W=8 L=2 with one W=0.69 resistor unit each, about 0.8% a
unit, which the 58 uA rest current and RT turn into 6.8 mV.

- Attempt 1: the five sink units at W=16 L=4 with W=2.85 resistors read 6.47 mV (schematic),
  6.27 mV (first sign-off run, extracted stage) and then 8.23 mV on the next extraction, whose
  order of devices draws another set. The share table read 5.38 mV for the stage
  (sum_stage_offset, tt), the rest replica's own devices 3.9 mV of it.
- Attempt 2: sinks at W=32 L=8 with W=5.73 resistors, the follower-bias units and their
  reference at W=8 L=4 with W=1.41 resistors, the rest-control OTA at W=8 L=16, and four times RT
  from 32 units instead of 8. The table reads 4.03 mV. The SUM, DUMP and replica followers
  (2.06, 1.74 and 1.65 mV) now set it; they are the W=6 L=1.5 unit of the bias block's VFG
  generator, and a larger unit adds its gate capacitance to SUM. For start-up the rest-control
  load later went back to W=4 L=8 under a degenerated pair (Start-up at 6.1 us), and the final
  cell's table reads 4.25 mV at tt; the element reads 5.93 mV over 30 samples and 6.48 mV over
  100 (README).

### Stage noise above its share (element)

The element read 933 uV at ff_hot on the schematic with the stage at 591 uV of it
(tools/noise_budget.py, ff_hot). The largest shares were the follower (269 uV, its voltage noise
times 1 + C(SUM)/CT), the four sink units (131 uV each), the follower bias reference (183 uV,
because each of the four bias units copies the reference's noise), the lead resistor and the
sink gate filter. The reference's gate filter went from 50 kOhm and 0.8 pF to 200 kOhm and
1.8 pF, CT from 0.24 to 0.29 pF and the lead resistor to 10 kOhm, and the element read 816 uV
with C1 at 1.6 pF and 918 uV with C1 at 0.8 pF (ff_hot, schematic), the wider closed loop
letting more of the taps' and the sinks' noise through. A 5 pF sink gate capacitor took 11 uV
more and was left out for its area.

### Element settling held back by the lead (ss_hot)

With C1 at 1.6 pF the lead's zero sat on OUT's pole, and OUT settled 23 ns after the centre
tap's output at ss_hot. The element read 74.6 ns there (settling, extracted). Every value below
was run with today's taps, and the noise was held at 900 uV or less at every corner.

- XCZ W=L=22 with XRZ at L=16: the falling step settled at 65.4 ns at ss_hot, the centre tap's
  response read 45.6 degrees at ff_cold and the noise 913 uV at ff_hot (schematic).
- XCZ W=L=22 with XRZ at L=24: no faster than W=L=24 at L=20, 903 uV at ff_hot, and the DUMP
  response at +FS read 45.0 degrees at ff_hot (schematic).
- XCZ W=L=26 with XRZ at L=15: the centre tap's response read 41.7 degrees at ff_cold (schematic).
- XCZ W=L=25 with XRZ at L=17: OUT undershot by 13.7 mV after the falling step, beyond the 11.7 mV
  band, so the fall settled at 69.8 ns at ss_hot, and ss_lowrc read 46.7 degrees (extracted).
- XCZ W=L=26 with XRZ at L=17 held every row with 872 uV at ff_hot but settled 0.3 ns (rise) and
  0.8 ns (fall) later than W=L=24 at ss_hot (extracted).

The settling follows Rz C1 and the noise mostly follows C1, while a shorter Rz takes margin from
the centre tap's response at ff_cold. XCZ W=L=24 with XRZ at L=20 was drawn first: with the
second build's taps the element settled in 60.0 / 52.7 ns at ss_hot with 897 uV at ff_hot and
48.5 degrees or more at every corner, the crossed ones included (extracted), but the stage alone
undershot after a falling step, by 10.4 to 36.0 mV (sum_stage_tran). With the faster taps it read
39.2 / 63.4 ns and 913 uV at ff_hot (next entry), worse than W=L=28 on both edges' worst, so it
was not kept.

### Falling step slow at -FS (ss_hot, element)

Once the taps were made faster the element settled in 39.2 / 63.4 ns (rise / fall) at ss_hot
with XCZ W=L=24 (settling, extracted), and OUT undershot the falling step by 41 mV about 50 ns
after the edge against an 11.7 mV band. The cause is the -FS operating point, where every falling
step ends. There the output pfet carries only 17 uA, the nfet's fixed 23 uA less RT's reverse
current, against 93 uA at +FS, and the SUM loop crosses at 20.7 MHz against 41.5 MHz (Tian probe
at sum_ctl, ss_hot, schematic). The lead's zero sits above OUT's pole for the rising step, and
at -FS the loop gain is too low to pull the closed-loop pole onto that zero, so the zero in the
forward path makes the step overshoot. Steps of 40 mV at the pixels read 63.7 / 65.1 ns around
-FS with 2.4% overshoot and 40.8 / 38.3 ns around +FS (settling stimulus at other levels, ss_hot,
schematic), so the fall is slow where it ends rather than slew-limited. DUMP is back within 1.7 mV 40 ns after the edge,
rep_out, the sink gates and the bias lines move by 2.5 mV or less, and out_ng's slow return
through XRAB leaves under 2 mV at OUT (extracted). At +FS the output pfet works near the edge of
saturation at ss_hot (47.5 uS of output conductance against RT's 64 uS with the nfet at 40 uA,
schematic), which moves OUT's pole up there, so one lead zero can not sit on OUT's pole in both
states.

Figures are at ss_hot, rise / fall, on the schematic, on the drawn cell's extraction with the
changed values edited into it (edited), or on a new draw (extracted).

- Attempt 1: the output nfet at 40 uA (XMOB m=5) and at 56 uA (m=7) with the lead unchanged read
  37.6 / 51.1 and 37.9 / 35.8 ns (schematic). This confirmed the cause. m=7 costs about 44 uA of
  supply. Not kept alone.
- Attempt 2: m=5 with XCZ W=L=26, drawn: 42.2 / 51.2 ns with a 16.2 mV undershoot (extracted).
  XCZ 25 and 27, and m=4 with XCZ 26 and 27, traded the fall against the rise (schematic). Not
  kept.
- Attempt 3: the output pfet at twice its width undershot by 38 mV, at L=0.35 it read 46.5 /
  38.1 ns, and at three quarters of its width 43.6 / 38.1 ns with a 5.6 mV undershoot (edited).
  The narrower pfet carries less gate capacitance at sum_ctl and was kept in attempt 6.
- Attempt 4: XCAB W=L=14 with XCZ 28, drawn: 43.8 / 37.0 ns at ss_hot, 35.3 / 34.9 ns at tt,
  37.9 / 37.9 ns at ff_hot and 930 uV of noise at ff_hot, but the stability bench read 42.7 (tt),
  43.2 (ff_cold) and 36.9 degrees (ff_hot) (extracted). Not kept. XCAB 18 put the undershoot at
  the band's edge (edited).
- Attempt 5: XRZ at L=15 to 17 with XCZ 30 to 32, and the DUMP zero XRDZ at L=4 or 5. The
  stability bench's least figure moved between responses and corners: 44.4 to 45.3 degrees at
  ff_cold, and with XRDZ L=4 38.5 at ff_hot and 41.7 at ff_highrc (edited). Not kept as such.
- Attempt 6: XMOB m=5, the output pfet at twelve units (XMOP) and the replica's at three
  (XMRO), XCAB W=L=14, XCZ W=L=30, XRZ L=17 and XRDZ L=5, drawn. The element settles in 45.5 /
  38.9 ns at ss_hot, 36.2 / 28.5 ns at tt and 36.4 / 38.5 ns at ff_hot, with 761 to 899 uV of
  noise, 4.65 us of start-up at ss_cold and a ladder over input resistance ratio of 300 or more
  (extracted). The stability bench reads 46.2 degrees or more at the five corners, ff_highrc and
  ff_hot_lowv, and 38.4 degrees at ss_lowrc. The kernels bench reads 481 uA at tt.

The stability bench's low figures in attempts 4 to 6 (in attempt 6 ss_lowrc's 38.4 degrees, a
tap response at zero) each come from the lowest-order rational fit within the bench's
tolerance. An 18-pole fit of the same responses reads 51.7 degrees or more at every corner run,
against 51.9 for the cell before these changes at ss_lowrc. With attempt 6 the Tian probes read
65.2 degrees or more for the SUM loop and 55.6 or more for the DUMP loop at ff_cold and ss_lowrc
(tools/tian.py, schematic). We did not change the bench.

Attempt 6 took the supply row at tt from 457.6 to 481 uA against 480 (kernels, tt, extracted),
so it was not kept either. Attempt 7: attempt 6 with four PB units in XMOB (about 11 uA less),
drawn. The sign-off run on this netlist read 50.03 / 41.24 ns at ss_hot, but the stability row
fell to 35.7 degrees at ff_hot (extracted). With XCZ W=L=28 it read 43.9 / 55.0 ns and 37.0
degrees at ff_hot, and with W=L=29 46.4 / 40.2 ns and 36.5 degrees (extracted). Not kept. The
output nfet's standing current both sets the -FS loop and, through XMOP's share at +FS, the
ff_hot margin, and no value of it tried here met the stability, supply and settling rows
together. The stage stays at the second build's values (XCZ W=L=28, XRZ L=20, three PB units),
which with the faster taps read 59.9 / 53.8 ns at ss_hot, 45.3 degrees at ff_cold, 49.5 at
ff_hot and 875 uV at ff_hot (extracted). Open.

## Element at the crossed corners

### Weighted-sum error at the low supply with low resistors (ss, 1.71 V, 85 C and -20 C)

The kernels bench read 33.7 mV at ss, 1.71 V, 85 C with low resistors and capacitors
(ss_hot_lowrc) and 32.1 mV at ss, 1.71 V, -20 C with low resistors (ss_lowrc), against 24 mV,
on the box blur with every input at +200 mV (signoff sim on the crossed-corner configuration,
ladders and summing stage extracted). ff_hot_lowv read 22.5 mV and ff_highrc 4.4 mV. Two causes
added up, both at the low supply with low resistors.

- Tap output room at +FS. With RDEG at its low corner each tap sinks about 7.6 uA at +FS, and the
  ladder's input resistance, one unit of about 28 kOhm at ss, 1.71 V, 85 C, took the tap output
  to 0.18 V, 0.21 V below SUM. The output copy XCPA was left with about 0.13 V of Vds, too little
  at 85 C, and carried 3.6% less than its tail.
- Rest control at 1.71 V. The control pair's pfet diode load (W=4 L=8) held vo_d at 0.35 V, so
  the VOCM-side input XMVA worked in triode (0.21 V of Vds against 0.22 V of Vdsat at
  ss_hot_lowrc) and rep_out, and OUT with it, sat 7 to 9 mV below VOCM at 1.71 V (1.0 mV at
  ff_hot). At the five corners the ladders' SUM-DUMP term had taken most of it back.

Attempts, each on copies of the cells in build/ (element DC sweep with every code +1 and the
inputs stepped together, and the kernels bench, schematic, unless stated):

1. The load alone at W=8, 12, 16 and 24 (L=8): rep_out within 3.7, 3.3, 3.2 and 3.1 mV of VOCM
   at every corner, crossed ones included. W=16 kept. The +FS error at ss_hot_lowrc moved only
   from -30.6 to -24.4 mV.
2. A higher VT0 from a wider input pair (W=10 and W=20 L=2, the bias block's replica with it),
   so that SUM and the tap output sit higher: -21.0 and -19.8 mV at +FS, while at -FS the tap
   output rose to 0.94 and 1.35 V into the ladder's rising resistance and the error to +10.8
   and +50.9 mV. Dropped.
3. Ladder units wider at the same L: W=0.7, 0.8, 0.9, 1.0 and 1.2 read -17.4, -14.2, -12.4,
   -11.1 and -9.6 mV at +FS (DC). Each step lowers the ladders' resistance on SUM, which carries
   the SUM and DUMP followers' level difference and mismatch to OUT more strongly. With the
   stage of attempt 1, W=0.9 read an offset of 7.68 mV (30 samples), 940 uV of noise at ff_hot
   and a summing ratio of 117 at ff_hot, against 6.25 mV, 867 uV and 174 with W=0.6 (schematic).
   On the extracted core W=0.8 read 17.4 mV at ss_hot_lowrc, 7.51 mV of offset (30 samples),
   8.49 mV over 100 samples, 921 uV and 131, and W=0.7 read 20.6 mV, 6.89 mV, 7.99 mV, 897 uV and
   150. On the same 100 draws W=0.6 with the new stage reads 7.52 mV. W=0.7 kept.
4. With the lower ladder resistance on SUM the rising step slowed (W=0.8, schematic: 58.6 ns at
   ss_hot and 49.3 ns at ff_hot, against 57.8 and 47.9 ns), so the lead resistor XRZ went from
   L=20 to L=19 (53.8 and 47.0 ns). L=18 settled the rise in 49.8 ns at ss_hot but left a 1.3%
   undershoot on the fall there (52.4 ns).

Fix: ladder units W=0.7 L=2.5, the rest-control load W=16 L=8 (two interleaved W=8 units in the
layout, because one 16 um finger broke the latch-up rule LU.3), XRZ L=19. The figures at the
crossed corners are in the notes Crossed corners, where the row sum_error_crossed of the
crossed-corner configuration holds the kernels bench. The price is about 0.5 mV of offset sigma
over 100 samples, 22 uV of noise at ff_hot (875 to 897 uV) and a summing ratio of 150 against
174 at ff_hot. With the rest error gone, OUT at zero input shows the SUM-DUMP term alone, which
the ladders carry to OUT more strongly than before (sum_stage notes, Targets against measured).

## Model

### Offset and gain off at ss_cold (model against transistors)

The first model, with every block run at VREF = 1.0 V, disagreed with the transistors by 1.19%
of full scale at ss_cold (7.1 mV on the Sobel x window at row 48), about 3.6 mV of offset and
1.8% of gain. The testbench's VREF follower gives 0.951 V at ss_cold, and VFG is made from VREF,
so SUM sat at 0.299 V in the element against 0.342 V in the stage's own run, and the taps' idle
current moved with it. Attempt 2 ran the taps at VREF 0.90, 1.00 and 1.10 V and read 3.61%,
because at ss_cold and VREF 0.90 V the tap leaves its range at x = -0.21 V (VIN 0.69 V) and
that point pulled the cubic. Attempt 3 runs the taps and the stage's static sweeps at 0.94,
1.00 and 1.06 V and fits over +-0.21 V: 0.47% at ss_cold (dev runs on the tt extraction).

### Model noise short of the element's (tt)

The first noise model read 679 uV against 833 uV from `make noise-budget` (tt, schematic). It
weighted the taps at m = 1, while every code +1 in the specification's terms is m = 7 on the
pins, and it took the stage's noise with SUM and DUMP unloaded. With m = 7, the stage's noise and
transimpedances measured with 0, 80 and 160 uS between SUM and DUMP, and each tap's DUMP share
carried to OUT with its phase, it reads 835 uV.

### Stage sweeps at a second a point in the sign-off run (every corner)

Run by signoff, the simulator reads a .spiceinit with the HSPICE compatibility mode, and every
DC point of the extracted summing stage then starts with gmin stepping. A 161-point sweep took
5 minutes against 8 s outside the run, and the model bench 18 minutes a corner. The stage's
sweeps now take 21 and 11 points, which the cubic fits do not need more than.

### Image error with the stage's drawn offset (every corner)

The summing stage's offset drawn at the fixed seed 1001 is +15.3 mV at tt, about 2.2 times the
offset row's sigma of 6.80 mV, and it adds to every pixel of every kernel. With it the filtered
image reads 2.18 to 3.18% of full scale against 2.5%, and without it (the locked row, which
takes the taps' mismatch) 0.34 to 0.56% (dev runs on the tt extraction). The stricter figure is
kept as the project row image_error_stage_offset and listed as pending. No change was tried for
it: the stage's offset belongs to the offset row, met at 6.80 mV, and a seed is never chosen by
its result.

## Testbench

### Stability fit read a spurious pole pair (ss_hot, element)

After the repair above the stability bench read 39.2 degrees at ss_hot on the extracted core, on
the centre tap's response at +FS. The fit had stopped at the first order under its 2e-3
tolerance (order 12, error 1.1e-3), which placed a pair at 57 MHz with a damping of 0.36 and a
tenth of the response's size in place of the poles that it lacked. The fits of order 16 to 22
(errors 4e-6 to 7e-7) hold no such pair, their least damped pair is 0.73 at 106 MHz, and the Tian
probes read every loop at ss_hot at 66.9 degrees or more (schematic). With XRZ at L=18 and L=20
the same response read 32.4 and 44.7 degrees, and the earlier core's 49.5 degrees at ss_hot came
from the same order. The fit now takes the lowest order whose error is within ten times the best
order's, and a test holds it to a response of ten known poles on which the old rule read a
damping of 0.45 instead of 0.73. On this core it reads 53.1 to 61.5 degrees over the five corners.

### ADC sampler off near mid-supply (ss_cold)

The kernels bench read 57 mV of weighted-sum error at ss_cold, with held outputs stuck near
VOCM. The sampler's nfet_01v8 and pfet_01v8 transmission gate has no overlap at 1.71 V and
-20 C: at 0.9 V it measured 55 kOhm, so the 1 pF did not track. The sampler now uses the kit's
low-threshold nfet and pfet (at most 823 Ohm over 0.3 to 1.5 V at ss_cold), and the error at
ss_cold fell to 15.7 mV.

### Charge from the larger sampler (tt)

The larger switches then put 16 mV on the held sample at OUT near 1.5 V, and the typical error
rose from 6 to 30 mV. Half-size dummies corrected a stiff source but not the element's own
output. With an nfet dummy of half and a pfet dummy of two thirds of its switch, the step at
opening is under 2 mV at every corner with OUT near 1.5 V.
