# Element budgets

These tables roll the block budgets up to the element, planned against measured. The planned
figures are the targets of the vibkernelmac architecture, section Budgets. Block figures come
from the block notes (tools/blockrun.py on benches/blocks/, schematic); element figures come from
the sign-off run named in the README (the ladders and the summing stage extracted, the taps and
the bias as schematics) unless a row names another run.

## Supply current at tt

| Part | Planned, uA | Measured, uA | Run |
|---|---|---|---|
| bias with IBIAS | 25 | 24.75 | bias_op, tt |
| taps, nine | 260 to 280 | 249.4 (27.71 each) | tap_vi_dc, tt |
| summing stage at rest | 170 | 213.3 | sum_stage_dc, tt |
| element at rest | 455 to 475 | 487.5 | sum of the three rows above |
| element over the kernels run | at most 480 | 517.5 | kernels, tt |

The kernels run averages more than the sum at rest because the class-AB shunts and the output
stage carry signal current from the supply. The summing stage's idle replica (18 uA), its output
stage idle (about 31 uA each side) and its 10 uA level shifts are the items over plan.

## Output noise, 1 kHz to 50 MHz, all codes +1

| Source | Planned at ss_hot, uV | Measured at ss_hot, uV |
|---|---|---|
| nine taps | 680 | 475 |
| summing stage | 480 | 729 |
| bias lines | 50 | 27 |
| ladders | 100 | 71 |
| total | 850 | 874 |

Measured by `make noise-budget` (tools/noise_budget.py, .noise with per-device contributions,
every block as a schematic). The noise bench of the sign-off run reads the whole element with
the drawn cells extracted (see the README). In the summing stage the TIA's first stage (tail,
load pair, mirror lift), the SUM N shunt and its copy, and the SUM level shift with its sink are
the largest shares. A CT of 1.06 pF met the 1000 uV row at every corner, but the kernels then
missed the weighted-sum row at ss_hot. With the DUMP control node at 1.25 pF, CT is 0.88 pF and
the Miller capacitor 0.21 pF, which hold the kernels at ss_hot and bring ff_hot from 1263 to
below 1000 uV (design failures, sum_stage, noise, Attempt 4). The table above is from that
final netlist (CT 0.88 pF), schematic, at ss_hot.

## Settling at ss_hot

| Stage | Planned | Measured | Run |
|---|---|---|---|
| tap IOUT, full-scale step to 0.5% | 25 ns | 39.7 / 51.7 ns (rise / fall) | tap_vi_step, ss_hot, 35 fF mirror capacitor |
| skew between a tap's halves | under 1 ns | 8.0 / 8.9 ns | tap_vi_step, ss_hot |
| summing stage alone, full-scale current step to 1% | 35 ns | 81.5 / 96.5 ns | sum_stage_tran, ss_hot, CT 0.75 pF |
| element, full-scale input step to 1% | 45 ns | see the README | settling, ss_hot |

## Offset sigma, all codes +1

| Part | Planned, mV | Measured, mV | Run |
|---|---|---|---|
| taps (one tap's input-referred offset) | about 5 | 3.98 | tap_vi_dc with mismatch, tt, 40 seeds |
| summing stage | about 3 | 8.7 | sum_stage_offset device table, tt |
| element | 6 (at most 8) | see the README | offset, tt, 30 samples |

The summing stage's table (first-round netlist) is led by its SUM follower (3 um2, 4.1 mV), the
N shunt and the N copy (4.0 and 3.9 mV) and the P pair (2.5 mV each). In the element the SUM and
DUMP followers also set the level difference between SUM and DUMP, which reaches OUT through the
ladders; with both followers at nine times the area the element's offset went from 12.15 to
9.35 mV (offset, tt, 30 samples, extracted, build/s10/offset_tt).
