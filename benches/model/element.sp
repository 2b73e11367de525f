vibkernelmac model: the whole element on Sobel x and Sobel y windows of the test image

* OPTIONS
.option method=gear

* MODELS AND CELLS
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/vibkernelmac.spice
.include @ROOT@/benches/parts/testbench.spice
.include @ROOT@/benches/parts/element.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vpixel_supply pixel_supply 0 {vdd}

* STIMULUS
.include @ROOT@/benches/parts/pixels.spice
.include @ROOT@/benches/parts/bias_current.spice
.include stimulus.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save hold out vocm vref vin1 vin2 vin3 vin4 vin5 vin6 vin7 vin8 vin9
tran 0.5n $&tstop 0 2n
wrdata element.txt hold out vocm vref vin1 vin2 vin3 vin4 vin5 vin6 vin7 vin8 vin9
.endc
.end
