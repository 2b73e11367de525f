vibkernelmac output noise by device: all codes +1, noiseless sources

* Run by tools/noise_budget.py, which groups the devices' shares by block.

* DUT
.include ../../cells/bias.spice
.include ../../cells/tap_vi.spice
.include ../../cells/tap_ladder.spice
.include ../../cells/sum_stage.spice
.include ../../cells/vibkernelmac.spice
.include ../parts/testbench.spice
.include ../parts/element.spice

* SUPPLIES
Vdd vdd 0 {vdd}

* NOISELESS SOURCES
Vref_pin vref 0 dc 1.0 ac 1
Vpin1 vin1 0 1.0
Vpin2 vin2 0 1.0
Vpin3 vin3 0 1.0
Vpin4 vin4 0 1.0
Vpin5 vin5 0 1.0
Vpin6 vin6 0 1.0
Vpin7 vin7 0 1.0
Vpin8 vin8 0 1.0
Vpin9 vin9 0 1.0
Ibias vdd ibias 10u
.param vref_gate=1.61
.include ../parts/static.spice
Vpixel_step pixel_step 0 0

.control
set num_threads=1
noise v(out) Vref_pin dec 20 1k 50meg 1
setplot noise2
print all > noise_shares.txt
.endc
.end
