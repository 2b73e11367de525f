vibkernelmac settling: all codes +1, every pixel stepped -200 mV to +200 mV and back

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
.include parts/static.spice
* Every gate steps from -200 mV to +200 mV at 1.0 us and back at 1.4 us, with 1 ns edges.
Vpixel_step pixel_step 0 PWL(0 -0.2 1u -0.2 1.001u 0.2 1.4u 0.2 1.401u -0.2)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save hold out
tran 0.1n 1.8u 0 0.5n
wrdata settling.txt hold out
.endc
.end
