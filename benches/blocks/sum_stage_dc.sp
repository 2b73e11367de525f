sum_stage DC levels, transfer, input resistance and branch currents

* OPTIONS
.option gmin=1e-15

* PARAMETERS
.param vref=1.0 vocm=0.9 rlad=7.3k isum=0 idump=0

* SUPPLIES
* The stage has its own supply source, so its current leaves out the stand-ins.
VDD vdd 0 {vdd}
VDUT vdd_dut 0 dc {vdd} pwl(0 0 1u {vdd})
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

* LADDER STAND-INS
* Nine ladders at code +7 are about 7.3 kOhm. DUMP carries 8/7 of the SUM full scale at the same
* sign, which is every tap's whole current with every code at zero.
ISUM 0 sum dc {isum} ac 0
RSUM sum vt0 {rlad}
IDUMP 0 dump dc {idump} ac 0
RDUMP dump vt0 {rlad}

* DUT
XDUT vdd_dut 0 vocm sum dump out pb pbc nb nbc vfg sum_stage
.include ../../cells/sum_stage.spice
* ADC sampler of the element testbench, tracking
.include ../parts/testbench.spice
XADC out adc vdd 0 adc_sampler

* RT CALIBRATION
* Two bare units give RT at the corner, and full scale is 0.6 V over it.
IRU 0 ru_top 10u
XRU1 ru_top ru_mid 0 sky130_fd_pr__res_high_po W=0.69 L=13.14
XRU2 ru_mid ru_bot 0 sky130_fd_pr__res_high_po W=0.69 L=13.14
VRU ru_bot 0 0.9

.control
set num_threads=1

* FULL SCALE
op
let rt_units = (v(ru_top) - v(ru_bot)) / 10u
let full_scale = 0.6 / rt_units
let dump_scale = full_scale * 8 / 7
let full_scale_ua = 1e6 * full_scale
let rt_units_kohm = rt_units / 1e3
set fs = "$&full_scale"
set fd = "$&dump_scale"
set rt = "$&rt_units"
let rlad = @rsum[resistance]
set rlad = "$&rlad"
echo "rt_units_kohm = $&rt_units_kohm"
echo "full_scale_ua = $&full_scale_ua"
let ct_pf = 1e12 * @c.xdut.xct.c1[capacitance]
let cz_pf = 1e12 * @c.xdut.xcz.c1[capacitance]
echo "ct_pf = $&ct_pf"
echo "cz_pf = $&cz_pf"

* TRANSFER
* The stage inverts, so the slope is -RT.
dc ISUM -60u 60u 1u
let iin = "i-sweep"
let vout = v(out) - v(vocm)
let inside = abs(iin) le $fs
let count = mean(inside)
let mi = mean(inside * iin) / count
let mo = mean(inside * vout) / count
let slope = mean(inside * (iin - mi) * (vout - mo)) / mean(inside * (iin - mi) * (iin - mi))
let rt_kohm = -slope / 1e3
let rt_error_pct = 100 * (-slope / $rt - 1)
let fit = mo + slope * (iin - mi)
let inl_mv = 1e3 * vecmax(inside * abs(vout - fit))
echo "rt_kohm = $&rt_kohm"
echo "rt_error_pct = $&rt_error_pct"
echo "inl_mv = $&inl_mv"
let upper = (iin ge 0) * inside
let lower = (iin le 0) * inside
let mu = mean(upper * iin) / mean(upper)
let vu = mean(upper * vout) / mean(upper)
let slope_up = mean(upper * (iin - mu) * (vout - vu)) / mean(upper * (iin - mu) * (iin - mu))
let ml = mean(lower * iin) / mean(lower)
let vl = mean(lower * vout) / mean(lower)
let slope_down = mean(lower * (iin - ml) * (vout - vl)) / mean(lower * (iin - ml) * (iin - ml))
let gain_step_pct = 100 * (slope_up / slope_down - 1)
echo "gain_step_pct = $&gain_step_pct"

* STATES
* pos and neg name the sign of OUT - VOCM, so pos draws current out of SUM.
foreach state 0 1 2
  if $state = 0
    alterparam isum = 0
    alterparam idump = 0
    set istate = 0
    set label = zero
  end
  if $state = 1
    alterparam isum = -$fs
    alterparam idump = -$fd
    set istate = -$fs
    set label = pos
  end
  if $state = 2
    alterparam isum = $fs
    alterparam idump = $fd
    set istate = $fs
    set label = neg
  end
  reset
  op

  * levels
  let out_mv = 1e3 * (v(out) - v(vocm))
  let stand_in_mv = 1e3 * $rt * (v(vt0) - v(sum)) / $rlad
  let own_mv = out_mv + stand_in_mv
  let sum_mv = 1e3 * (v(sum) - v(vt0))
  let dump_mv = 1e3 * (v(dump) - v(vt0))
  let sum_ctl_v = v(xdut.sum_ctl)
  let out_ng_v = v(xdut.out_ng)
  let sink_g_v = v(xdut.sink_g)
  let rep_out_mv = 1e3 * (v(xdut.rep_out) - v(vocm))
  let rep_sum_mv = 1e3 * (v(xdut.rep_sum) - v(sum))
  echo "out_minus_vocm_mv_$label = $&out_mv"
  echo "own_out_mv_$label = $&own_mv"
  echo "sum_vt0_mv_$label = $&sum_mv"
  echo "dump_vt0_mv_$label = $&dump_mv"
  echo "sum_ctl_v_$label = $&sum_ctl_v"
  echo "out_ng_v_$label = $&out_ng_v"
  echo "sink_g_v_$label = $&sink_g_v"
  echo "rep_out_minus_vocm_mv_$label = $&rep_out_mv"
  echo "rep_sum_minus_sum_mv_$label = $&rep_sum_mv"

  * main branches
  let follower_ua = 1e6 * @m.xdut.xmsf.msky130_fd_pr__nfet_01v8_lvt[id]
  let sink_ua = 1e6 * (@m.xdut.xmk1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmk2.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmk3.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmk4.msky130_fd_pr__nfet_01v8[id])
  let rt_ua = sink_ua - follower_ua - 1e6 * ($istate + (v(vt0) - v(sum)) / $rlad)
  let out_p_ua = 1e6 * abs(@m.xdut.xmop.msky130_fd_pr__pfet_01v8[id])
  let out_n_ua = 1e6 * @m.xdut.xmon.msky130_fd_pr__nfet_01v8[id]
  let replica_ua = 1e6 * @m.xdut.xmrk.msky130_fd_pr__nfet_01v8[id]
  let sink_ratio = sink_ua / replica_ua
  let dump_n_ua = 1e6 * @m.xdut.xmds.msky130_fd_pr__nfet_01v8[id]
  let dump_p_ua = 1e6 * abs(@m.xdut.xmdps.msky130_fd_pr__pfet_01v8[id])
  echo "follower_ua_$label = $&follower_ua"
  echo "sink_ua_$label = $&sink_ua"
  echo "rt_ua_$label = $&rt_ua"
  echo "out_p_ua_$label = $&out_p_ua"
  echo "out_n_ua_$label = $&out_n_ua"
  echo "replica_sink_ua_$label = $&replica_ua"
  echo "sink_ratio_$label = $&sink_ratio"
  echo "dump_n_ua_$label = $&dump_n_ua"
  echo "dump_p_ua_$label = $&dump_p_ua"

  * supply by branch, every device that draws from VDD
  let idd_ua = -1e6 * i(vdut)
  echo "idd_ua_$label = $&idd_ua"
  let supply_ua = 1e6 * (abs(@m.xdut.xmsp1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xmsp2.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xmsp3.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xmsp4.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xmbr.msky130_fd_pr__pfet_01v8[id]))
  echo "supply_follower_ua_$label = $&supply_ua"
  let supply_ua = 1e6 * (abs(@m.xdut.xmop.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xmob.msky130_fd_pr__pfet_01v8[id]))
  echo "supply_output_ua_$label = $&supply_ua"
  let supply_ua = 1e6 * (abs(@m.xdut.xmrp.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xmro.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xmvla.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xmvlb.msky130_fd_pr__pfet_01v8[id]))
  echo "supply_rest_replica_ua_$label = $&supply_ua"
  let supply_ua = 1e6 * (abs(@m.xdut.xmdp.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xmdbp.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xmdps.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xmdab.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xmdl.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xmdm.msky130_fd_pr__nfet_01v8_lvt[id]))
  echo "supply_dump_sensor_ua_$label = $&supply_ua"
  let supply_ua = 1e6 * (abs(@m.xdut.xmqp.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xmqh1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xmqab.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xmqps.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xmqr.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xmql.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xmqm.msky130_fd_pr__nfet_01v8_lvt[id]))
  echo "supply_idle_replica_ua_$label = $&supply_ua"

  * saturation margin vds - vdsat of the signal path
  let margin = abs(@m.xdut.xmsf.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xmsf.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let margin_mv = 1e3 * margin
  echo "sat_margin_follower_mv_$label = $&margin_mv"
  let margin = abs(@m.xdut.xmsp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmsp1.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_mv = 1e3 * margin
  echo "sat_margin_follower_bias_mv_$label = $&margin_mv"
  let margin = abs(@m.xdut.xmop.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmop.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_mv = 1e3 * margin
  echo "sat_margin_out_p_mv_$label = $&margin_mv"
  let margin = abs(@m.xdut.xmon.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmon.msky130_fd_pr__nfet_01v8[vdsat])
  let margin_mv = 1e3 * margin
  echo "sat_margin_out_n_mv_$label = $&margin_mv"
  let margin = abs(@m.xdut.xmk1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmk1.msky130_fd_pr__nfet_01v8[vdsat])
  let margin_mv = 1e3 * margin
  echo "sat_margin_sink_mv_$label = $&margin_mv"

  * input resistance, the stand-in taken out
  alter ISUM ac = 1
  alter IDUMP ac = 0
  ac lin 1 1 1
  let rin_sum_ohm = 1 / (1 / real(v(sum)) - 1 / $rlad)
  echo "rin_sum_ohm_$label = $&rin_sum_ohm"
  alter ISUM ac = 0
  alter IDUMP ac = 1
  ac lin 1 1 1
  let rin_dump_ohm = 1 / (1 / real(v(dump)) - 1 / $rlad)
  echo "rin_dump_ohm_$label = $&rin_dump_ohm"
  alter IDUMP ac = 0
end

* REST FROM A SUPPLY RAMP
* The operating point above is checked against a start from zero supply, because a loop left
* at a false operating point would otherwise go unnoticed.
alterparam isum = 0
alterparam idump = 0
reset
tran 10n 20u uic
meas tran out_ramp avg v(out) from=19u to=20u
meas tran vocm_ramp avg v(vocm) from=19u to=20u
meas tran idd_ramp avg i(vdut) from=19u to=20u
let out_ramp_mv = 1e3 * (out_ramp - vocm_ramp)
let idd_ramp_ua = -1e6 * idd_ramp
echo "out_minus_vocm_mv_ramp = $&out_ramp_mv"
echo "idd_ua_ramp = $&idd_ramp_ua"
.endc
.end
