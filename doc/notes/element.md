# Element budgets

These tables roll the block budgets up to the element, planned against measured. The planned
figures are the targets of the vibkernelmac architecture, section Budgets. Block figures come
from the block notes (tools/blockrun.py on benches/blocks/, schematic); element figures come from
the sign-off run named in the README (the ladders and the summing stage extracted, the taps and
the bias as schematics) unless a row names another run.

## Supply current at tt

| Part | Planned, uA | Measured, uA | Run |
|---|---|---|---|
| bias with IBIAS | 25 | 24.7 | model bench, block split at idle, tt |
| taps, nine | at most 270 | 261.1 | model bench, tt |
| summing stage at rest | at most 140 | 175.0 | model bench, tt (165 to 186 over the corners) |
| element at rest | at most 435 | 460.9 | model bench, tt |
| element over the kernels run | at most 455 (limit 480) | 457.9 | kernels, tt |

The summing stage is over its share: the rest current through RT (about 39 uA) and the
follower's 20 uA return through the sink, the quarter-size replica of the SUM branch draws about
21 uA, the output nfet stands at 23 uA for the input resistance at -FS, and the DUMP sensor with
its idle replica keeps its 54 uA from the second build. The element meets the row, but not the
target of 455 uA over the kernels run.

## Output noise, 1 kHz to 50 MHz, all codes +1

| Source | Planned at ss_hot, uV | Measured at ss_hot, uV |
|---|---|---|
| nine taps | 600 | 626 |
| summing stage | 450 | 537 |
| bias lines | 50 | 146 |
| ladders | 100 | 105 |
| total | 850 | 844 |

Measured by `make noise-budget` (tools/noise_budget.py, .noise with per-device contributions,
every block as a schematic, on the final netlists). The noise bench of the sign-off run reads the
whole element with the drawn cells extracted (see the README). In the summing stage the SUM
follower's voltage noise times 1 + C(SUM)/CT (262 uV), the four rest-sink units (139 uV each),
the lead resistor (156 uV) and the replica's sink (82 uV) are the largest shares. The output
pole is about 7.0 ns at ss_hot (model bench), so the noise band is wider than the second
build's 13.7 ns and the taps' share grew with it.

## Settling at ss_hot

| Stage | Planned | Measured | Run |
|---|---|---|---|
| tap IOUT, full-scale step to 1%, in the element | 18 ns to 0.5% | 26.0 / 36.7 ns (rise / fall), the copies 21.5 to 29.3 ns | settle-budget, ss_hot, extracted |
| summing stage alone, full-scale current step with a 15 ns edge, to 1% | 30 ns | see doc/notes/sum_stage.md | sum_stage_tran, ss_hot |
| summing stage inside the element, after the taps | | 29 / 20 ns | settle-budget, ss_hot, extracted |
| element, full-scale input step to 1% | 42 ns | 55.4 / 57.1 ns | settling, ss_hot, extracted |

With the faster taps (doc/notes/tap_vi.md) the budget at ss_hot on the final netlists, ladders and summing stage extracted (`make settle-budget SETTLE_NETLIST=extracted`), reads:

| Signal, rise / fall in ns | ss_hot, extracted |
|---|---|
| centre tap IOUT (9.7 uA) | 26.0 / 36.7 |
| copy A (XCPA) | 21.5 / 26.5 |
| mirror output (XMOUTC) | 29.3 / 25.5 |
| tail gate GA | 20.2 / 26.6 |
| tail gate GB | 27.4 / 22.3 |
| SUM, band 1% of OUT's step | 30.6 / 34.1 |
| OUT | 55.0 / 56.9 |
| ADC held sample | 55.4 / 57.1 |

The tap's parts settle within 30 ns, and IOUT on the falling step takes longer than either copy because SUM, which moves 61 mV from its final level on that step, carries the ladder node and so the tap's output capacitance with it. OUT follows 29 ns (rising) and 20 ns (falling) after IOUT, so the summing stage sets the row (sum_stage notes, With the faster taps). The rest of this section was taken with the second build's taps.

### Settling by stage

`make settle-budget` (tools/settle_budget.py) runs the settling bench's own stimulus (every code
+7, every pixel stepped from -200 to +200 mV and back with 1 ns edges) on a copy of the element
with a 0 V source between the centre tap and its ladder. It gives the time after the input edge
from which each signal stays within 1% of its own step. SUM comes back almost to its old level,
and whatever it still lacks appears at OUT one to one, so its band is 1% of OUT's step. With the
ladders and the summing stage extracted (`SETTLE_NETLIST=extracted`) the ADC's held sample reads
74.6 / 60.0 ns at ss_hot, the settling bench's own figure.

| Signal, rise / fall in ns | ss_hot, schematic | ss_hot, extracted | tt, schematic |
|---|---|---|---|
| centre tap IOUT (9.6 uA at ss_hot, 11.2 uA at tt) | 51.3 / 45.7 | 51.2 / 45.1 | 46.4 / 41.6 |
| copy A (XCPA) | 37.2 / 42.5 | 37.3 / 42.7 | 34.1 / 40.7 |
| mirror output (XMOUTC) | 57.9 / 47.1 | 57.6 / 46.9 | 52.5 / 41.1 |
| tail gate GA | 35.7 / 44.5 | 35.7 / 44.6 | 32.1 / 44.3 |
| tail gate GB | 50.0 / 36.4 | 49.5 / 36.3 | 48.8 / 32.8 |
| SUM, band 1% of OUT's step | 36.5 / 38.8 | 37.9 / 41.2 | 28.2 / 31.1 |
| OUT | 73.2 / 61.5 | 74.2 / 59.7 | 61.5 / 53.4 |
| ADC held sample | 73.7 / 61.7 | 74.6 / 60.0 | 61.8 / 53.5 |

On a rising step at ss_hot, GA and copy A settle in 36 to 37 ns, while GB takes 50 ns and the
mirror output 58 ns. On a falling step GB settles first (36 ns), GA and copy A at 43 to 45 ns,
and the mirror output at 47 ns. The mirror output is the last of the tap both ways, 8 to 11 ns
after GB, and sets IOUT. OUT follows IOUT by 22 ns (rising) and
16 ns (falling) at ss_hot. SUM moves 34 and 32 mV from its level during the steps (schematic,
ss_hot) and is back within 12 mV well before OUT settles.

### Lead capacitor against noise

The lead XCZ at sum_ctl was varied in a copy of the summing stage (not committed), with the
second build's taps, in the settling and noise benches on the schematic of every block:

| XCZ (W = L, um) | Settling ss_hot, rise / fall, ns | Settling ff_hot, rise / fall, ns | Noise ss_hot, uV | Noise ff_hot, uV |
|---|---|---|---|---|
| 28 (1.6 pF, the cell) | 73.7 / 61.7 | 69.7 / 60.9 | 814 | 850 |
| 24 | 59.8 / 53.7 | 63.7 / 51.5 | 836 | 884 |
| 20 | 52.9 / 49.2 | 62.5 / 42.0 | 868 | 932 |

At W = L = 24 the stage gives back 14 ns at ss_hot for 34 uV at ff_hot and stays under our own
900 uV. At 20 the ff_hot noise passes 900 uV. The ff_hot rising step gains little below 24
(63.7 to 62.5 ns), because there the centre tap's IOUT itself settles only at 56.7 ns
(settle-budget, ff_hot, schematic, XCZ at 28).

## Offset sigma, all codes +1

| Part | Planned, mV | Measured, mV | Run |
|---|---|---|---|
| taps (one tap's input-referred offset) | about 5 | 4.43 | tap_vi_dc with mismatch, tt, 40 seeds |
| summing stage | about 3 | about 4.6 | sum_stage_offset device table with nine ladders, tt |
| element | 6 (at most 8) | 6.89 (30 samples), 7.99 (100 samples) | offset, tt, extracted (README) |

The summing stage's table is led by the SUM, DUMP and replica followers (2.3, 2.1 and 1.6 mV),
whose thresholds move SUM against DUMP or against the replica's own level; the ladders carry
the SUM-DUMP difference to OUT about 1.6 times. RT's 32 units and the replica's 32 give about
1.1 mV each. The two shares do not add up to the element's figure: the block table puts the
taps' inputs open, and the 100-sample run is the measure.
