vibkernelmac start-up: supply and bias ramps, late bias, and starts from nodes held at a rail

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

* PARAMETERS
* ramp: supply and bias rise time; bias_delay: bias after supply; powered: 1 when the
* supply is up from the start; held: the rail (0 or 1) at which the held nodes start.
.param ramp=0.1u bias_delay=0 powered=0 held=0

* SUPPLIES
Vdd vdd 0 PWL(0 {vdd*powered} 1n {vdd*powered} {1n+ramp} {vdd})
Vpixel_supply pixel_supply 0 PWL(0 {vdd*powered} 1n {vdd*powered} {1n+ramp} {vdd})

* BIAS CURRENT
* The readout's 10 uA with 10 MOhm of output resistance, rising with its own supply.
Ibias_ramp pixel_supply ibias PWL(0 {10u*powered} {1n+bias_delay} {10u*powered} {1n+bias_delay+ramp} 10u)
Rbias_out pixel_supply ibias 10meg

* STIMULUS
* Every pixel 100 mV above the reference, so a working element settles 300 mV above VOCM.
.include parts/pixels.spice
.include parts/static.spice
Vpixel_step pixel_step 0 0.1

* HELD NODES
.ic v(out)={vdd*held} v(hold)={vdd*held} v(xdut.xsum.sum_ctl)={vdd*held} v(xdut.xsum.dump_gate)={vdd*held}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out vocm vref vin1 vin2 vin3 vin4 vin5 vin6 vin7 vin8 vin9

alterparam ramp = 0.1u
reset
tran 5n 20u 0 20n
wrdata startup_fast_ramp.txt out vocm vref vin1 vin2 vin3 vin4 vin5 vin6 vin7 vin8 vin9

alterparam ramp = 10u
reset
tran 5n 20u 0 20n
wrdata startup_slow_ramp.txt out vocm vref vin1 vin2 vin3 vin4 vin5 vin6 vin7 vin8 vin9

alterparam ramp = 0.1u
alterparam bias_delay = 1u
reset
tran 5n 20u 0 20n
wrdata startup_late_bias.txt out vocm vref vin1 vin2 vin3 vin4 vin5 vin6 vin7 vin8 vin9

alterparam bias_delay = 0
alterparam powered = 1
alterparam held = 1
reset
tran 5n 20u 0 20n
wrdata startup_held_high.txt out vocm vref vin1 vin2 vin3 vin4 vin5 vin6 vin7 vin8 vin9

alterparam held = 0
reset
tran 5n 20u 0 20n
wrdata startup_held_low.txt out vocm vref vin1 vin2 vin3 vin4 vin5 vin6 vin7 vin8 vin9
.endc
.end
