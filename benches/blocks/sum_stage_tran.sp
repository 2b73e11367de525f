sum_stage full-scale current steps into the ADC load

* OPTIONS
.option gmin=1e-15 reltol=1e-4 method=gear

* PARAMETERS
.param vref=1.0 vocm=0.9 rlad=7.3k edge=15n fast=1n

* SUPPLIES
VDD vdd 0 {vdd}
VOCM vocm 0 {vocm}

* BIAS BUS STAND-INS
IPB pb 0 1u
XPB pb pb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
VPBCS pbc_s 0 {vdd-0.3}
IPBC pbc 0 1u
XPBC pbc pbc pbc_s vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
INB vdd nb 1u
XNB nb nb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
VNBCS nbc_s 0 0.25
INBC vdd nbc 1u
XNBC nbc nbc nbc_s 0 sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VT0 AND VFG
.include ../parts/vfg_stand_in.spice

* RT CALIBRATION
* Full scale is 0.6 V over two bare units at the corner.
IRU 0 ru_top 10u
XRU1 ru_top ru_mid 0 sky130_fd_pr__res_high_po W=0.69 L=13.14
XRU2 ru_mid ru_bot 0 sky130_fd_pr__res_high_po W=0.69 L=13.14
VRU ru_bot 0 0.9
BFS full_scale 0 v = 0.6 * 10u / (v(ru_top) - v(ru_bot))

* STEPS
* -1 draws full scale out of SUM (OUT high). The 15 ns edges are the taps' own rise; the pair of
* 1 ns edges at the end shows the output stage's slew.
VSTEP step 0 pwl(0 0 300n 0 {300n+edge} -1 500n -1 {500n+edge} 1 700n 1 {700n+edge} -1
+ 900n -1 {900n+fast} 1 1100n 1 {1100n+fast} -1 1300n -1)

* LADDER STAND-INS
* Nine ladders at code +7, about 7.3 kOhm and 0.6 pF on each node. DUMP takes the taps' last
* eighth, a seventh of the SUM current.
GSUM 0 sum cur = 'v(full_scale) * v(step)'
RSUM sum vt0 {rlad}
CSUM sum 0 0.6p
GDUMP 0 dump cur = 'v(full_scale) * v(step) / 7'
RDUMP dump vt0 {rlad}
CDUMP dump 0 0.6p

* DUT
XDUT vdd 0 vocm sum dump out pb pbc nb nbc vfg sum_stage
.include ../../cells/sum_stage.spice
* ADC sampler of the element testbench, tracking
.include ../parts/testbench.spice
XADC out adc vdd 0 adc_sampler

.control
set num_threads=1
save out adc sum dump xdut.sum_ctl vocm vt0
tran 0.05n 1300n

* SETTLED LEVELS
meas tran sum_rest avg v(sum) from=250n to=300n
meas tran vhigh avg v(adc) from=480n to=500n
meas tran vlow avg v(adc) from=680n to=700n
meas tran vhigh2 avg v(adc) from=880n to=900n
let step_v = vhigh - vlow
let band = 0.01 * abs(step_v)
echo "step_v = $&step_v"

* SETTLING TO 1%
* Last time outside the band of each level, from the start of the edge.
let t = time
let n = length(t)
let k = 0
let last_fall = 500n
let last_rise = 700n
while k < n
  if t[k] > 500n
    if t[k] < 700n
      if abs(v(adc)[k] - vlow) > band
        let last_fall = t[k]
      end
    end
  end
  if t[k] > 700n
    if t[k] < 900n
      if abs(v(adc)[k] - vhigh2) > band
        let last_rise = t[k]
      end
    end
  end
  let k = k + 1
end
let settle_fall_ns = 1e9 * (last_fall - 500n)
let settle_rise_ns = 1e9 * (last_rise - 700n)
echo "settle_fall_ns = $&settle_fall_ns"
echo "settle_rise_ns = $&settle_rise_ns"
meas tran low_min min v(adc) from=500n to=700n
meas tran high_max max v(adc) from=700n to=900n
let undershoot_fall_mv = 1e3 * (vlow - low_min)
let overshoot_rise_mv = 1e3 * (high_max - vhigh2)
echo "undershoot_fall_mv = $&undershoot_fall_mv"
echo "overshoot_rise_mv = $&overshoot_rise_mv"

* SUM EXCURSION
meas tran sum_max_fall max v(sum) from=500n to=700n
meas tran sum_min_fall min v(sum) from=500n to=700n
meas tran sum_max_rise max v(sum) from=700n to=900n
meas tran sum_min_rise min v(sum) from=700n to=900n
let sum_up_fall_mv = 1e3 * (sum_max_fall - sum_rest)
let sum_down_fall_mv = 1e3 * (sum_rest - sum_min_fall)
let sum_up_rise_mv = 1e3 * (sum_max_rise - sum_rest)
let sum_down_rise_mv = 1e3 * (sum_rest - sum_min_rise)
echo "sum_excursion_up_fall_mv = $&sum_up_fall_mv"
echo "sum_excursion_down_fall_mv = $&sum_down_fall_mv"
echo "sum_excursion_up_rise_mv = $&sum_up_rise_mv"
echo "sum_excursion_down_rise_mv = $&sum_down_rise_mv"
meas tran ctl_max max v(xdut.sum_ctl) from=500n to=900n
meas tran ctl_min min v(xdut.sum_ctl) from=500n to=900n
let sum_ctl_swing_mv = 1e3 * (ctl_max - ctl_min)
echo "sum_ctl_swing_mv = $&sum_ctl_swing_mv"

* SLEW AT OUT
* Mean slope between 20% and 80% of each step.
meas tran out_low avg v(out) from=680n to=700n
meas tran out_high avg v(out) from=880n to=900n
let out_20 = out_low + 0.2 * (out_high - out_low)
let out_80 = out_low + 0.8 * (out_high - out_low)
meas tran fall_80 when v(out) = $&out_80 fall=1 from=500n
meas tran fall_20 when v(out) = $&out_20 fall=1 from=500n
meas tran rise_20 when v(out) = $&out_20 rise=1 from=700n
meas tran rise_80 when v(out) = $&out_80 rise=1 from=700n
meas tran fast_fall_80 when v(out) = $&out_80 fall=1 from=900n
meas tran fast_fall_20 when v(out) = $&out_20 fall=1 from=900n
meas tran fast_rise_20 when v(out) = $&out_20 rise=1 from=1100n
meas tran fast_rise_80 when v(out) = $&out_80 rise=1 from=1100n
let slew_fall_v_us = 0.6 * (out_high - out_low) / (fall_20 - fall_80) / 1e6
let slew_rise_v_us = 0.6 * (out_high - out_low) / (rise_80 - rise_20) / 1e6
let slew_fall_1ns_v_us = 0.6 * (out_high - out_low) / (fast_fall_20 - fast_fall_80) / 1e6
let slew_rise_1ns_v_us = 0.6 * (out_high - out_low) / (fast_rise_80 - fast_rise_20) / 1e6
echo "slew_fall_v_us = $&slew_fall_v_us"
echo "slew_rise_v_us = $&slew_rise_v_us"
echo "slew_fall_1ns_v_us = $&slew_fall_1ns_v_us"
echo "slew_rise_1ns_v_us = $&slew_rise_1ns_v_us"
.endc
.end
