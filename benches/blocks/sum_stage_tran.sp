sum_stage settling of a full-scale step into the ADC load

* OPTIONS
.option gmin=1e-15 reltol=1e-4

* PARAMETERS
.param vref=1.0 vocm=0.9 rlad=3k

* SOURCES
VDD vdd 0 {vdd}
VOCM vocm 0 {vocm}

* bias bus stand-ins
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

* VT0 and VFG
.include ../parts/vfg_stand_in.spice

* ladder stand-ins
* 40 uA is full scale at ss_hot, 0.62 V over that corner's RT
ISUM 0 sum dc 0 pwl(0 -40u 200n -40u 201n 40u 400n 40u 401n -40u 600n -40u)
RSUM sum vt0 {rlad}
IDUMP 0 dump dc 0 ac 0
RDUMP dump vt0 {rlad}

* DUT
XDUT vdd 0 vocm sum dump out pb pbc nb nbc vfg sum_stage
.include ../../cells/sum_stage.spice
* ADC sampler of the element testbench, tracking
.include ../parts/testbench.spice
XADC out adc vdd 0 adc_sampler

.control
set num_threads=1
save out adc sum dump xdut.x vocm @m.xdut.xmcp.msky130_fd_pr__nfet_01v8[id]
tran 0.05n 600n

* settled levels at the end of each half period
meas tran vhigh avg v(adc) from=380n to=400n
meas tran vlow avg v(adc) from=580n to=600n
let step_v = vhigh - vlow
let band = 0.01 * abs(step_v)
echo "step_v = $&step_v"

* last excursion outside 1% of the final value, rising then falling
let vdev = abs(v(adc) - vhigh)
let t = time
let n = length(t)
let k = 0
let last_rise = 0
let last_fall = 0
while k < n
  if t[k] > 200n
    if t[k] < 400n
      if vdev[k] > band
        let last_rise = t[k]
      end
    end
  end
  if t[k] > 400n
    if abs(v(adc)[k] - vlow) > band
      let last_fall = t[k]
    end
  end
  let k = k + 1
end
let settle_rise_ns = 1e9 * (last_rise - 200n)
let settle_fall_ns = 1e9 * (last_fall - 400n)
echo "settle_rise_ns = $&settle_rise_ns"
echo "settle_fall_ns = $&settle_fall_ns"

* slew rate at OUT
let slope = deriv(v(out))
let slew_rise_v_us = vecmax(slope) / 1e6
let slew_fall_v_us = -vecmin(slope) / 1e6
echo "slew_rise_v_us = $&slew_rise_v_us"
echo "slew_fall_v_us = $&slew_fall_v_us"
meas tran overshoot_max max v(adc) from=200n to=400n
meas tran undershoot_min min v(adc) from=400n to=600n
let overshoot_mv = 1e3 * (overshoot_max - vhigh)
let undershoot_mv = 1e3 * (vlow - undershoot_min)
echo "overshoot_mv = $&overshoot_mv"
meas tran x_high max v(xdut.x) from=200n to=600n
meas tran x_low min v(xdut.x) from=200n to=600n
let x_up_mv = 1e3 * (x_high - v(vocm)[0])
let x_down_mv = 1e3 * (v(vocm)[0] - x_low)
echo "x_excursion_up_mv = $&x_up_mv"
echo "x_excursion_down_mv = $&x_down_mv"

* SUM copy current, the sensor's own rise time
let copy_ua = 1e6 * @m.xdut.xmcp.msky130_fd_pr__nfet_01v8[id]
meas tran copy_low avg copy_ua from=180n to=200n
meas tran copy_high avg copy_ua from=380n to=400n
let copy_10 = copy_low + 0.1 * (copy_high - copy_low)
let copy_90 = copy_low + 0.9 * (copy_high - copy_low)
meas tran t10 when copy_ua = $&copy_10 rise=1 from=200n
meas tran t90 when copy_ua = $&copy_90 rise=1 from=200n
let copy_t10_ns = 1e9 * (t10 - 200n)
let copy_t90_ns = 1e9 * (t90 - 200n)
echo "copy_t10_ns = $&copy_t10_ns"
echo "copy_t90_ns = $&copy_t90_ns"
echo "undershoot_mv = $&undershoot_mv"
.endc
.end
