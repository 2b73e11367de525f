# Element model

The model is the transfer function of the vibkernelmac architecture (section Transfer function)
with every term measured on its own block at the corner it is run at:

    OUT - VOCM = T(i_sum),    i_sum = sum_k r(m_k) i_k(x_k, s_k) / (1 + g_out r_in(m_k)) + loading
    i_k(x, s) = c0 + c1 x + c2 x^2 + c3 x^3   (x = VIN_k - VREF, one polynomial for each sign)
    n_body = 2 / (c1 RDEG),   T(i) = offset + rt i + t2 i^2 + t3 i^3

The code is in model/ (numpy and scipy), and the command bench benches/model.py fits it and
judges it at each corner of the sign-off run (`[[bench]] name = "model"` in
signoff/vibkernelmac.toml). It simulates through the corner's header and netlist, so the ladders
and the summing stage are their extracted layouts and the taps and bias their schematics, and it
keeps nothing between runs.

## Terms and the runs that measure them

| Term | Name in the code | Block run (benches/model/) | How it is taken |
|---|---|---|---|
| tap V-I polynomial, both signs | `Tap.positive`, `Tap.negative` | tap.sp, at VREF 0.94, 1.00 and 1.06 V | cubic fit over x = -0.21 to +0.21 V, IOUT held at the stage's idle SUM level |
| gm, n_body | `Tap.gm`, `Tap.n_body` | tap.sp | c1 at VREF = 1.0 V; RDEG read from nine res_high_po units in the same deck |
| tap output conductance | `Tap.g_out` | tap.sp | IOUT held 50 mV above and below the SUM level |
| ladder ratio per code | `Ladder.ratio`, `Ladder.dump_ratio` | ladder.sp, codes 0 to 7 | slope of I(SUM) and I(DUMP) against I(IN) over +-3 uA, SUM and DUMP held at their idle levels |
| ladder input resistance and port conductances | `Ladder.r_in`, `Ladder.ports` | ladder.sp | V(IN) slope; SUM and DUMP each moved by 10 mV |
| transimpedance and offset | `Stage.transfer` (rt, offset) | stage.sp, at the three VREF levels | cubic fit of OUT - VOCM against a current into SUM, +-20 uA |
| SUM and DUMP input resistance | `Stage.sum_level`, `Stage.dump_level` | stage.sp | cubic fits of V(SUM) and V(DUMP) against their currents |
| output pole | `Stage.tau` | stage_dynamic.sp | exponential fit to the tail of +-15 uA steps into SUM with the ADC's 1 pF on OUT; the slowest of four steps |
| noise densities | `Tap.noise`, `Ladder.noise`, `Stage.out_noise` | tap.sp, ladder.sp, stage_dynamic.sp (.noise) | tap and ladder current noise into a held node; the stage's output noise with SUM and DUMP joined by 0, 80 and 160 uS |
| transimpedance over frequency | `Stage.z_sum`, `Stage.z_dump` | stage_dynamic.sp (.ac) | OUT against a current into SUM and into DUMP, at the same three conductances |
| supply current by block | printed | tap.sp, stage.sp | the bias block and IBIAS on their own source |

The element is solved in that order. Each tap's current passes its ladder, which sends r(m) of
it to SUM and the rest to DUMP. SUM and DUMP then move by their input resistances, and the
difference drives current across the nine ladders through their port conductances. The
stage's polynomial turns the current into SUM into OUT. A sequence of outputs follows the output
pole from one sample to the next, read 98.5 ns after the pixel step as the sign-off benches read
OUT.

Three effects shaped this form, and each was met as a disagreement (doc/failures.md, Model):

- The follower gate level VFG is made from VREF, so SUM, DUMP, the stage's offset and the taps'
  idle current all move with the input common mode. The testbench's VREF follower gives 0.95 V
  at ss_cold and 1.056 V at ff_hot, so the static terms are measured at three VREF levels and
  carried to the pins' VREF by a quadratic through them.
- A tap's noise reaches OUT through DUMP as well as SUM. Above a few MHz the DUMP follower's
  impedance rises and the ladders' SUM to DUMP conductance carries its voltage into SUM. The
  stage's noise and transimpedances are therefore measured with that conductance in place, and
  each tap's SUM and DUMP shares are added with their phase.
- "Every code +1" in the specification's terms is the full weight, SGN low and m = 7 on the
  pins. The noise and settling benches run at m = 7.

## Mismatch

For the filtered image the nine taps are nine separate runs of tap_mismatch.sp with the kit's
mismatch switched on in a copy of the corner's header, at seeds 1 to 9. Each run gives its tap's
offset current at x = 0 and its gain error from x = -0.2 to +0.2 V. The bias block is in each
run and is drawn again with its tap, so a share of the bias mismatch, which the nine taps of one
element would share, appears as independent per-tap error. The summing stage's own offset is one
run of stage_mismatch.sp at seed 1001. The locked row image_error takes the taps' mismatch, and
a project row, image_error_stage_offset, adds the stage's drawn offset. Note that the draws
depend on the netlist's device order, so a new extraction draws a new set.

## What the model leaves out

- Large-signal settling. The model's output pole is the small-signal tail of the summing stage
  alone. The full-scale step at m = 7 settles in 72 to 105 ns (settling bench), set by slew and
  overshoot in the stage and by the taps' B half, none of which the model holds.
- The bias block's noise (26 uV of 833 uV at tt in `make noise-budget`, schematic) and its
  shared mismatch.
- Each tap's curvature beyond the cubic and its dependence on the ladder input voltage beyond
  g_out. VREF outside 0.94 to 1.06 V is an extrapolation.
- The ADC sampler's pedestal. The model gives OUT before the ADC opens, and is compared there.

## Results

From the model bench in the sign-off run that the README names (the ladders and the summing
stage extracted, the taps and the bias block as schematics). The Sobel sequence is 12 windows
down column 28 of the test image from row 42, across the disc's lower rim and the dark band,
first with Sobel x and then with Sobel y.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| model against transistors, worst of 24 periods (% of 600 mV) | 0.182 | 0.292 | 0.270 | 0.143 | 0.206 | 1 |
| image error, taps' mismatch (% of 600 mV) | 0.521 | 0.984 | 0.491 | 0.768 | 0.415 | 2.5 |
| image error with the stage's drawn offset (% of 600 mV) | 0.362 | 1.434 | 0.831 | 0.386 | 0.462 | 2.5 (project row) |
| stage offset drawn at seed 1001 (mV) | +2.96 | +3.13 | +2.90 | +2.97 | +2.68 | |
| output noise, every code +1, model (uV) | 777 | 720 | 814 | 729 | 835 | |
| output noise, noise bench on the transistors (uV) | 825 | 755 | 843 | 778 | 897 | 1000 |

The largest disagreements, 0.8 to 1.8 mV, fall on the Sobel y windows at the edge of the dark
band and inside it, where the inputs sit near -200 mV, and most of them are an offset that the
model leaves out at that input level (the flat windows inside the band read 0.8 to 1.6 mV). The
model's noise reads 3 to 7% under the noise bench; the bias block's noise, which it leaves out,
is 146 uV of the 844 uV of `make noise-budget` at ss_hot on the schematic.

With the planted fault tests/faults/rdeg_unit_left_out.patch (one RDEG unit of nine left out in
every tap) the model's n_body reads 1.037 to 1.045 and the image error 2.72 to 2.98%, so the
image error row fails at every corner while the model still agrees with the faulty transistors
within 0.67%.
