vibkernelmac model: the summing stage alone, noise, transimpedances and output step

* MODELS AND CELLS
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/parts/testbench.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vref vref 0 1.0

* BIAS
Xibias ibias_source vdd bias_source
Vibias ibias_source ibias 0
Xbias vdd 0 ibias vref pb pbc nb nbc vfg bias

* DUT
* SUM and DUMP are fed by current sources, as by the ladders' high output resistance.
Isum 0 sum dc 0 ac 1
Idump 0 dump dc 0 ac 0
* Steps of the full-scale SUM current and back, with 1 ns edges, for the output pole.
Istep 0 sum PWL(0 0 0.5u 0 0.501u @ISTEP@ 0.7u @ISTEP@ 0.701u 0 0.9u 0 0.901u -@ISTEP@ 1.1u -@ISTEP@ 1.101u 0)
Xdut vdd 0 vocm sum dump out pb pbc nb nbc vfg sum_stage
* The ladders join SUM to DUMP through their port conductance; Rports sweeps it for the noise.
Rports sum dump 1g noisy=0
CwSUM sum 0 60f
CwDUMP dump 0 60f
CwOUT out 0 20f
Vocm vocm_source 0 0.9
Rocm vocm_source vocm 1k noisy=0

* ADC SAMPLER, TRACKING
Xadc out hold track trackb adc_sampler
Vtrack track 0 {vdd}
Vtrackb trackb 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* NOISE AND TRANSIMPEDANCES, SUM AND DUMP JOINED BY 0, 80 AND 160 US
foreach load 1g 12.5k 6.25k
  alter rports = $load
  noise v(out) isum dec 20 1k 100meg
  setplot previous
  set file = "stage_noise_{$load}.txt"
  wrdata $file onoise_spectrum inoise_spectrum
  ac dec 20 1k 100meg
  let z_re = real(v(out))
  let z_im = imag(v(out))
  set file = "stage_ac_sum_{$load}.txt"
  wrdata $file z_re z_im
  alter isum acmag = 0
  alter idump acmag = 1
  ac dec 20 1k 100meg
  let z_re = real(v(out))
  let z_im = imag(v(out))
  set file = "stage_ac_dump_{$load}.txt"
  wrdata $file z_re z_im
  alter isum acmag = 1
  alter idump acmag = 0
  destroy all
end
alter rports = 1g

* STEPS
tran 0.2n 1.3u 0 0.2n
wrdata stage_step.txt v(out) v(vocm)
.endc
.end
