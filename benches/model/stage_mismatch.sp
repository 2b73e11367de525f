vibkernelmac model: the summing stage alone with device mismatch, output offset at idle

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
Isum 0 sum 0
Idump 0 dump 0
Xdut vdd 0 vocm sum dump out pb pbc nb nbc vfg sum_stage
Vocm vocm 0 0.9

.control
set num_threads=1
op
let vout0 = v(out) - v(vocm)
echo "vout0 = $&vout0"
.endc
.end
