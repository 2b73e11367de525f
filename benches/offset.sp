vibkernelmac offset: all codes +1, every pixel at the reference level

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
Vpixel_step pixel_step 0 0

* A transient, not the operating point alone, so a loop that settles wrong shows.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out vocm vref vin1 vin2 vin3 vin4 vin5 vin6 vin7 vin8 vin9
tran 1n 3u 0 10n
wrdata offset.txt out vocm vref vin1 vin2 vin3 vin4 vin5 vin6 vin7 vin8 vin9
.endc
.end
