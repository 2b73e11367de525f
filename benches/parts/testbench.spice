* PIXEL SOURCE FOLLOWER
* Body tied to source (its own p-well over deep n-well), so the pin follows the gate 1:1.
* Output resistance about 3.5 kOhm at 10 uA.
.subckt pixel_follower gate pin supply
Xfollower supply gate pin pin sky130_fd_pr__nfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
Isink pin 0 10u
.ends pixel_follower

* ADC SAMPLER
* Transmission gate onto the ADC's 1 pF; tracks while TRACK is high. Low-threshold devices,
* because a plain nfet_01v8 and pfet_01v8 pair is off near mid-supply at ss_cold and 1.71 V.
.subckt adc_sampler in hold track trackb
Xswitchn in track hold 0 sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xswitchp in trackb hold supply_well sky130_fd_pr__pfet_01v8_lvt W=18 L=0.35 ad=5.22 as=5.22 pd=36.58 ps=36.58
* Dummies on the held side take back the channel charge that the switches release. The pfet
* dummy is two thirds of its switch, not half, because OUT is not a stiff source: with it the
* step at opening is under 2 mV at every corner with OUT near 1.5 V.
Xdummyn hold trackb hold 0 sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xdummyp hold track hold supply_well sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
Vwell supply_well 0 {vdd}
Xsample hold 0 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
.ends adc_sampler

* BIAS CURRENT
* The readout's 10 uA with 10 MOhm of output resistance, from its own supply.
.subckt bias_source pin supply
Ibias supply pin 10u
Rout supply pin 10meg
.ends bias_source
