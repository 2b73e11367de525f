vibkernelmac model: one tap alone with device mismatch, three input levels at the positive sign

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
Vin vin 0 1.0
Vsgn sgn 0 0
Xdut vdd 0 vref vin sgn iout pb pbc nb nbc tap_vi
Vmeas iout hold 0
Vhold hold 0 @VHOLD@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vin 0.8 1.2 0.2
wrdata tap_mismatch.txt i(vmeas)
.endc
.end
