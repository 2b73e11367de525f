ADC sampler switch resistance over the output range

* DUT
.include ../parts/testbench.spice
Vin in 0 0.9
Vprobe hold_probe 0 0.9
Vmeter hold hold_probe 0
Xsampler in hold track trackb adc_sampler

* CLOCKS
Vtrack track 0 {vdd}
Vtrackb trackb 0 0

.control
set num_threads=1
* 1 mV across the switch at each level; Ron is 1 mV over the current
let worst = 0
foreach level 0.3 0.5 0.7 0.9 1.1 1.3 1.5
  alter vin dc = $level
  let below = $level - 0.001
  alter vprobe dc = $&below
  op
  let ron = 0.001 / abs(i(vmeter))
  echo "level $level V: ron $&ron Ohm"
  if ron > worst
    let worst = ron
  end
end
echo "ron_max_ohm = $&worst"
.endc
.end
