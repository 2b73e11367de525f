vibkernelmac model: the summing stage alone, transfer and input resistances at one VREF level

* MODELS AND CELLS
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/parts/testbench.spice

* SUPPLIES
* The bias block and IBIAS have their own source, so the block's current reads alone.
Vdd vdd 0 {vdd}
Vddbias vddbias 0 {vdd}
Vref vref 0 @VREF@

* BIAS
Xibias ibias_source vddbias bias_source
Vibias ibias_source ibias 0
Xbias vddbias 0 ibias vref pb pbc nb nbc vfg bias

* DUT
* SUM and DUMP are fed by current sources, as by the ladders' high output resistance.
Isum 0 sum dc 0
Idump 0 dump dc 0
Xdut vdd 0 vocm sum dump out pb pbc nb nbc vfg sum_stage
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

* IDLE LEVELS
op
let vsum0 = v(sum)
let vdump0 = v(dump)
let vout0 = v(out) - v(vocm)
echo "vsum0 = $&vsum0"
echo "vdump0 = $&vdump0"
let idd_stage = -i(vdd)
let idd_bias = -i(vddbias)
echo "vout0 = $&vout0"
echo "idd_stage = $&idd_stage"
echo "idd_bias = $&idd_bias"

* TRANSFER AND SUM INPUT RESISTANCE
dc isum -@IFS@ @IFS@ @ISWEEP@
wrdata stage_sum.txt v(out) v(vocm) v(sum) v(dump)

* DUMP INPUT RESISTANCE
dc idump -@IFS@ @IFS@ @IDUMPSWEEP@
wrdata stage_dump.txt v(out) v(vocm) v(sum) v(dump)

.endc
.end
