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
| taps, nine | at most 270 | 251.5 | model bench, tt |
| summing stage at rest | at most 140 | 174.9 | model bench, tt (165 to 186 over the corners) |
| element at rest | at most 435 | 451.2 | model bench, tt |
| element over the kernels run | at most 455 (limit 480) | 448.1 | kernels, tt |

The summing stage is over its share: the rest current through RT (about 39 uA) and the
follower's 20 uA return through the sink, the quarter-size replica of the SUM branch draws about
21 uA, the output nfet stands at 23 uA for the input resistance at -FS, and the DUMP sensor with
its idle replica keeps its 54 uA from the second build. The element still meets the row and the
target of 455 uA over the kernels run.

## Output noise, 1 kHz to 50 MHz, all codes +1

| Source | Planned at ss_hot, uV | Measured at ss_hot, uV |
|---|---|---|
| nine taps | 600 | 606 |
| summing stage | 450 | 517 |
| bias lines | 50 | 135 |
| ladders | 100 | 99 |
| total | 850 | 814 |

Measured by `make noise-budget` (tools/noise_budget.py, .noise with per-device contributions,
every block as a schematic, on the final netlists). The noise bench of the sign-off run reads the
whole element with the drawn cells extracted (see the README). In the summing stage the SUM
follower's voltage noise times 1 + C(SUM)/CT (245 uV), the four rest-sink units (140 uV each),
the lead resistor (149 uV) and the replica's sink (81 uV) are the largest shares. The output
pole is about 7.4 ns at ss_hot (model bench), so the noise band is wider than the second
build's 13.7 ns and the taps' share grew with it.

## Settling at ss_hot

| Stage | Planned | Measured | Run |
|---|---|---|---|
| tap IOUT, full-scale step to 1%, in the element | 18 ns to 0.5% | 50.3 / 45.3 ns (rise / fall) | settling probe of the centre tap, ss_hot, schematic |
| summing stage alone, full-scale current step with a 15 ns edge, to 1% | 30 ns | see doc/notes/sum_stage.md | sum_stage_tran, ss_hot |
| summing stage inside the element, after the taps | | 23 / 16 ns | settling probe, ss_hot, schematic |
| element, full-scale input step to 1% | 42 ns | 74.6 / 60.0 ns | settling, ss_hot, extracted |

## Offset sigma, all codes +1

| Part | Planned, mV | Measured, mV | Run |
|---|---|---|---|
| taps (one tap's input-referred offset) | about 5 | 3.98 | tap_vi_dc with mismatch, tt, 40 seeds |
| summing stage | about 3 | about 4.3 | sum_stage_offset device table with nine ladders, tt |
| element | 6 (at most 8) | 5.93 (30 samples), 6.48 (100 samples) | offset, tt, extracted (README) |

The summing stage's table is led by the SUM, DUMP and replica followers (2.0, 1.7 and 1.6 mV),
whose thresholds move SUM against DUMP or against the replica's own level; the ladders carry
the SUM-DUMP difference to OUT about 2.2 times. RT's 32 units and the replica's 32 give about
1.1 mV each. The two shares do not add up to the element's figure: the block table puts the
taps' inputs open, and the 100-sample run is the measure.
