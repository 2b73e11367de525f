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
The branch now carries 4 uA with half the resistor, which gives 1.4 to 2.1 us over the corners,
still above the 1 us aim.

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
shared, changed nothing once the wiring was there (19.5 degrees at attempt 2). The stage's
compensation needs to allow for about 50 fF on tia_ctl and about 120 fF on the output P gate
tia_pg, which is a circuit change and was not made here.

## Testbench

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
