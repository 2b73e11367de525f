# vibkernelmac datasheet

vibkernelmac is one element of an analog 3x3 convolution in SKY130. It takes nine pixel
voltages and gives their signed weighted sum at OUT, settled for a column ADC that samples
once a 10 MS/s clock, with no trim, from 1.71 to 1.89 V and -20 to 85 C:

    OUT - VOCM = (1/3) * sum_k s_k * (m_k / 7) * (VIN_k - VREF)

Each weight is a sign s_k (pin SGNk high makes it negative) and a 3-bit magnitude m_k = 0 to 7
(pins MAGk_2 to MAGk_0). In the terms of the specification a code of +1 is the full weight,
SGN low and m = 7, so "every code +1" below means m = 7 on every tap. Full scale is 600 mV at OUT,
with every weight at +1 and every input 200 mV above VREF.

Each tap turns VIN - VREF into a current 2 (VIN - VREF)/(n RDEG) with a degenerated lvt pair,
a 3-bit MOS R-2R ladder passes m/8 of it to the summing node SUM and the rest to DUMP, and the
summing stage holds SUM at the taps' resting level and returns its current to OUT through RT, so
OUT - VOCM = -RT I(SUM); a positive weight therefore makes its tap sink current.
RT and RDEG are two and nine units of one res_high_po resistor, so the gain tracks the resistor
corners and is left with the body factor n (1.165 to 1.173 over the corners).

## Pins

| Pin | Direction | Level | Notes |
|---|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V | one supply for the whole element |
| IBIAS | input | 10 uA into the pin | the only bias; every internal current is mirrored from it |
| VREF | input | 1.0 V | pixel reference level; gate loads and a MIM decoupling capacitor inside |
| VOCM | input | 0.9 V | ADC mid-scale level, gate load only |
| VIN1 to VIN9 | input | VREF +- 200 mV | raster order, VIN5 the centre |
| SGN1 to SGN9 | input | CMOS logic | high makes the weight negative |
| MAG1_0 to MAG9_2 | input | CMOS logic | magnitude m, bit 2 the MSB |
| OUT | output | VOCM +- 600 mV | drives the ADC's 1 pF sampling capacitor |

## Key parameters

Min, typ and max are over the five corners of the specification (tt; ss at 1.71 V with high R
and C at -20 and 85 C; ff at 1.89 V with low R and C at -20 and 85 C), typ being tt. Every
figure is from the clean-clone sign-off run named in the README (section CI), with the nine
ladders and the summing stage extracted from their layouts and the taps and the bias block as
schematics, unless the run column names another. "model" is the command bench `model` of that
run, which fits the element's model from its blocks at each corner (doc/notes/model.md).

| Parameter | Min | Typ | Max | Unit | Limit | Run |
|---|---|---|---|---|---|---|
| Weighted-sum error, held by the ADC model, every kernel and pattern of the kernels bench, whose sequence holds no step from -FS to +FS; such a step adds what the settling row leaves unsettled | 9.13 | 9.17 | 12.67 (ss_cold) | mV | 24 | kernels |
| Error of OUT itself before the ADC opens | 6.63 | 6.63 | 13.93 (ss_cold) | mV | | kernels |
| Each tap alone at m = 1, 2, 4, change from m = 0 | 0.56 | 0.87 | 1.39 (ff_cold) | mV | 4.8 | kernels |
| Settling to 1%, every code +1, -200 to +200 mV step (1.18 V at OUT) | 38.6 | 44.9 | 55.4 (ss_hot) | ns | 50 | settling |
| Settling to 1%, the step back | 37.4 | 45.1 | 57.1 (ss_hot) | ns | 50 | settling |
| Supply current over the kernels run, IBIAS included | | 457.9 | | uA | 480 at tt | kernels |
| Supply current at rest: nine taps | 259.2 | 261.1 | 263.1 | uA | | model |
| Supply current at rest: summing stage | 165.3 | 175.0 | 185.7 | uA | | model |
| Supply current at rest: bias block with IBIAS | 24.6 | 24.7 | 24.9 | uA | | model |
| Output noise, 1 kHz to 50 MHz, every code +1 | 755 | 825 | 897 (ff_hot) | uV rms | 1000 | noise |
| The same from the model | 720 | 777 | 835 | uV rms | | model |
| Output offset sigma, every code +1 | | 6.89 | | mV | 8 | offset, tt, 30 samples |
| The same over 100 samples | | 7.99 | | mV | | offset, tt, 100 samples, outside CI |
| Ladder over SUM input resistance | 150.3 (ff_hot) | 228.1 | 300.6 | | at least 100 | summing |
| Phase margin, worst loop | 53.1 (ss_cold) | 61.5 | 61.5 | deg | at least 45 | stability |
| Start-up to within 6 mV | 3.33 | 3.86 | 4.48 (ss_cold) | us | 5 | startup |
| Model against transistors, Sobel x and y, 24 windows | 0.14 | 0.18 | 0.29 (ss_cold) | % of FS | 1 | model |
| RMS error of the filtered 64x64 image, taps' mismatch | 0.41 | 0.52 | 0.98 (ss_cold) | % of FS | 2.5 | model |
| The same with the summing stage's drawn offset | 0.36 | 0.36 | 1.43 (ss_cold) | % of FS | 2.5 (project row) | model |
| Transimpedance against two RT units | 0.435 | 0.539 | 0.686 (ss_cold) | % | 1.5 | transimpedance, sum_stage configuration |
| Ladder division error over the codes | 0.028 | 0.030 | 0.036 (ff_hot) | % | 0.5 | ladder, tap_ladder configuration |

Settling is missed at ss_hot, where it stands on the pending list (signoff/pending) and the
summing stage's falling step sets it. At ss_cold it is met by little: 48.6 ns with VREF at
0.95 V, the benches' follower level there, and 48.7 ns (the rising step) with VREF at 1.0 V
(settling bench with the VREF follower's gate raised from 1.61 to 1.6586 V, extracted core,
outside CI).
The weighted-sum error and the noise also miss their stretch goals (12 mV and 500 uV).

## Model parameters

The model's terms at each corner (model bench). gm is the tap's transconductance at VREF = 1.0 V
and n_body = 2/(gm RDEG); rt and the offset are the summing stage's transfer from a current into
SUM; tau is the small-signal tail of a 15 uA step into SUM with 1 pF on OUT.

| Term | tt | ss_cold | ss_hot | ff_cold | ff_hot | Unit |
|---|---|---|---|---|---|---|
| rdeg | 60.43 | 66.33 | 69.81 | 51.38 | 54.06 | kOhm |
| gm | 28.46 | 25.80 | 24.61 | 33.49 | 31.83 | uS |
| n_body | 1.1629 | 1.1688 | 1.1642 | 1.1626 | 1.1623 | |
| tap output conductance | 386 | 402 | 357 | 426 | 372 | nS |
| rt | 13.415 | 14.724 | 15.496 | 11.406 | 12.001 | kOhm |
| rt/rdeg (2/9 = 0.2222) | 0.22200 | 0.22197 | 0.22198 | 0.22202 | 0.22198 | |
| stage offset, nominal devices, SUM and DUMP open | -1.69 | -3.19 | -1.81 | -1.43 | -0.18 | mV |
| SUM input resistance | 11.81 | 15.48 | 14.82 | 9.42 | 11.25 | Ohm |
| ladder output resistance, m = 7 | 66.6 | 64.9 | 102.2 | 44.6 | 71.2 | kOhm |
| output pole tau | 5.41 | 6.70 | 6.97 | 4.27 | 4.07 | ns |

The stage offset is taken with SUM and DUMP fed by current sources. In the element the ladders
carry DUMP's idle level against SUM's to the stage, which the model adds. SUM sits above DUMP
most at ss_cold, so there OUT rests 3.8 to 4.6 mV above VOCM on the Sobel windows whose ideal
sum is zero (model bench, transistors).

The ladder's ratio of I(SUM) to I(IN) is m/8 within 0.01% of full scale at every code and corner
(tt: 1.0003, 2.0002, 3.0005, 3.9992, 4.9995, 5.9994 and 6.9997 eighths).

## Records from the model

CI cannot afford the whole transfer over every code or a long noise record on the transistors,
so these come from the model.

The centre tap alone at every code from -7 to +7, swept over the whole input range, with the
other taps at code 0 (model bench, every corner):

| Corner | Gain error over the 14 codes | Worst OUT - ideal over every code and input |
|---|---|---|
| tt | -0.47 to -0.38% | 1.90 mV |
| ss_cold | -0.72 to -0.57% | 3.19 mV |
| ss_hot | -0.80 to -0.70% | 1.81 mV |
| ff_cold | -0.33 to -0.25% | 1.87 mV |
| ff_hot | -0.62 to -0.54% | 0.62 mV |

The gain error is nearly the same at every code, so it is a gain constant rather than a code
error. Part of it is the tap's output conductance (357 to 426 nS) against the ladder's
input resistance, and the rest is n_body away from its design value. The worst OUT error at
ss_cold holds the stage's offset there.

Output noise density at OUT with every code +1 (model bench):

| Frequency | tt | ss_cold | ss_hot | ff_cold | ff_hot | Unit |
|---|---|---|---|---|---|---|
| 1 kHz | 1086 | 1120 | 1041 | 1151 | 1012 | nV/sqrt(Hz) |
| 10 kHz | 442 | 452 | 436 | 457 | 418 | nV/sqrt(Hz) |
| 100 kHz | 246 | 243 | 262 | 235 | 243 | nV/sqrt(Hz) |
| 1 MHz | 188 | 179 | 198 | 177 | 197 | nV/sqrt(Hz) |
| 10 MHz | 123 | 119 | 137 | 108 | 127 | nV/sqrt(Hz) |
| 30 MHz | 97 | 85 | 96 | 94 | 109 | nV/sqrt(Hz) |

Flicker noise of the summing stage sets the low end, and the band above 1 MHz, where the
output pole rolls the taps' and the stage's white noise off, holds most of the integrated
figure.

## Plots

Made by `make plots` from its own runs of the model bench (tt, ss_cold, ff_hot) and the
settling bench (ss_hot), and by `make layout-png`; each plot names its run in its footer.

![Transfer and error](plots/transfer.png)

![Settling at ss_hot](plots/settling.png)

![Output noise density](plots/noise.png)

![Filtered test image](plots/image.png)

## Interface

- VREF must come from a source like a pixel-row follower, a few kOhm at most. The benches drive
  it through an nfet_01v8 source follower of about 3.5 kOhm whose pin sits at 0.95 V at ss_cold
  and 1.056 V at ff_hot, and every row above holds with it. The follower gate level inside the
  element is made from VREF, so OUT's offset and the taps' idle current follow VREF. On
  transistors the rows hold with VREF at 1.0 V and at the benches' follower levels. With VREF at
  0.94 V the weighted-sum error reads 23.9 mV at ss_cold, within 0.1 mV of its 24 mV row,
  because the -200 mV inputs (0.74 V) reach the bottom of the taps' input range, and 13.6 mV at
  ss_hot (kernels bench with the follower's gate lowered, extracted core, outside CI). The
  model's fit from 0.94 to 1.06 V does not show this.
- The pixel inputs are gate loads behind the tap's transmission-gate swap. The benches step them
  through the same 3.5 kOhm followers with 1 ns edges at the start of each 100 ns period.
- VOCM is a gate load; the benches feed it through 1 kOhm.
- IBIAS is 10 uA into the pin; the benches use a source with 10 MOhm of output resistance.
  Every internal line is filtered inside the element. Start-up to within 6 mV takes at most
  4.5 us from the supply and bias ramps.
- The codes are static pins. They may change with the pixel step at the start of a period, and
  the kernels bench changes them there.
- The ADC should sample at the end of the period. The benches read OUT 1.5 ns before a
  transmission gate (low-threshold nfet and pfet, at most 823 Ohm) opens onto a 1 pF
  cap_mim_m3_1; the held error above includes that sampler's pedestal.

## Drawn core

The nine ladders and the summing stage are drawn, each by a short Magic script that places the
kit's device generators (layout/tap_ladder.tcl, layout/sum_stage.tcl), with zero DRC errors and
an LVS match in their own configurations. The ladder is 87.4 by 15.4 um (1344 um2) and the
summing stage 233.2 by 372.6 um (86903 um2), so the drawn core is about 99000 um2 before
placement. The taps and the bias block are not drawn.

![tap_ladder layout](plots/tap_ladder.png)

![sum_stage layout](plots/sum_stage.png)

## Not characterised

- The taps and the bias block are simulated as schematics with estimated wire loads. Only the
  ladders and the summing stage are extracted, and no top-level layout exists.
- The crossed corners (ss at 1.71 V with low R and C at -20 and 85 C, ff at 1.71 V and 85 C
  with low R and C, and ff at 1.89 V and -20 C with high R and C) run outside CI by `make
  crossings` (doc/crossings.md). Every row holds there but settling (51.2 ns at ff, 1.71 V,
  85 C, 53.8 ns at ss, 1.71 V, 85 C with low R and C, and 53.7 ns at ff, 1.89 V, -20 C). The
  weighted-sum error reads 20.6 mV at worst there (ss, 1.71 V, 85 C with low R and C).
- Offset sigma was run at tt only, with 30 samples in CI and 100 outside it; a new extraction
  draws a new set.
- Noise is from .noise at one operating point (every input at VREF). ngspice has no periodic
  noise analysis, so the sampled noise of the clocked readout is an estimate from .noise.
- The model holds no large-signal settling (doc/notes/model.md) and no bias-block noise.
- Power-supply rejection and temperatures outside -20 to 85 C. VREF on transistors other than
  1.0 V, the benches' follower levels (0.95 V at ss_cold to 1.056 V at ff_hot) and 0.94 V at
  ss_cold and ss_hot.
