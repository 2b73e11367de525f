vibkernelmac stability: closed-loop responses at the element's own nets, five operating states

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
Vpixel_step pixel_step 0 dc 0 ac 0

* PROBES
* One AC source at a time: current into SUM, DUMP, OUT and the SUM follower's control node
* sum_ctl (read at the same node), and every pixel gate, read at the centre tap's output for its
* local loops.
Iprobe_sum 0 xdut.sum dc 0 ac 0
Iprobe_dump 0 xdut.dump dc 0 ac 0
Iprobe_out 0 out dc 0 ac 0
Iprobe_ctl 0 xdut.xsum.sum_ctl dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* states: 1 zero, 2 +FS, 3 -FS with every code +1; 4 and 5 the centre tap alone at +FS and -FS
foreach state 1 2 3 4 5
  if $state = 1
    alterparam dv_all = 0
  end
  if $state = 2
    alterparam dv_all = 0.2
  end
  if $state = 3
    alterparam dv_all = -0.2
  end
  if $state = 4
    alterparam dv_all = 0.2
    alterparam w_all = 0
    alterparam w5 = 7
  end
  if $state = 5
    alterparam dv_all = -0.2
  end
  reset

  alter @iprobe_sum[acmag] = 1
  ac dec 20 10k 5g
  wrdata loop_{$state}_sum.txt v(xdut.sum)
  alter @iprobe_sum[acmag] = 0

  alter @iprobe_dump[acmag] = 1
  ac dec 20 10k 5g
  wrdata loop_{$state}_dump.txt v(xdut.dump)
  alter @iprobe_dump[acmag] = 0

  alter @iprobe_out[acmag] = 1
  ac dec 20 10k 5g
  wrdata loop_{$state}_out.txt v(out)
  alter @iprobe_out[acmag] = 0

  alter @iprobe_ctl[acmag] = 1
  ac dec 20 10k 5g
  wrdata loop_{$state}_sum_ctl.txt v(xdut.xsum.sum_ctl)
  alter @iprobe_ctl[acmag] = 0

  alter @vpixel_step[acmag] = 1
  ac dec 20 10k 5g
  wrdata loop_{$state}_tap.txt v(xdut.itap5)
  alter @vpixel_step[acmag] = 0
end
.endc
.end
