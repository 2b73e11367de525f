ADC sampler hold error over the output range

* DUT
.include ../parts/testbench.spice
.param level=0.9
Vin in 0 {level}
Xsampler in hold track trackb adc_sampler

* CLOCKS
* The switch opens at 50 ns; the held value is read 7 ns later. The source here is stiff, so
* the dummies, sized for the element's own output, overcorrect near 1.5 V.
Vtrack track 0 PWL(0 {vdd} 50n {vdd} 51n 0)
Vtrackb trackb 0 PWL(0 0 50n 0 51n {vdd})

.control
set num_threads=1
foreach level 0.3 0.6 0.9 1.2 1.5
  alterparam level = $level
  reset
  tran 0.1n 60n
  meas tran held find v(hold) at=58n
  let error = (held - $level) * 1000
  echo "hold_error_mv_$level = $&error"
end
.endc
.end
