vibkernelmac kernels: every kernel on stepped pixel patterns, held by the ADC sampler

* OPTIONS
.option method=gear

* DUT
.include ../cells/bias.spice
.include ../cells/tap_vi.spice
.include ../cells/tap_ladder.spice
.include ../cells/sum_stage.spice
.include ../cells/vibkernelmac.spice
.include parts/testbench.spice
.include parts/element.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vpixel_supply pixel_supply 0 {vdd}

* STIMULUS
.include parts/pixels.spice
.include parts/bias_current.spice
.include parts/kernels_stimulus.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save hold out vocm vref vin1 vin2 vin3 vin4 vin5 vin6 vin7 vin8 vin9 i(vdd) i(vibias)
tran 0.5n $&tstop 0 2n
wrdata kernels.txt hold out vocm vref vin1 vin2 vin3 vin4 vin5 vin6 vin7 vin8 vin9 i(vdd) i(vibias)
.endc
.end
