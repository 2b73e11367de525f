sum_stage DC transfer, levels and input resistance

* OPTIONS
.option gmin=1e-15

* PARAMETERS
.param vref=1.0 vocm=0.9 rlad=3k isum=0 idump=0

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

* LADDER STAND-INS
ISUM 0 sum dc {isum} ac 0
RSUM sum vt0 {rlad}
IDUMP 0 dump dc {idump} ac 0
RDUMP dump vt0 {rlad}

* DUT
XDUT vdd 0 vocm sum dump out pb pbc nb nbc vfg sum_stage
.include ../../cells/sum_stage.spice
* ADC sampler of the element testbench, tracking
.include ../parts/testbench.spice
XADC out adc vdd 0 adc_sampler

* RT CALIBRATION
* Two bare units give RT at the corner, and full scale is taken as 0.62 V over it.
IRU 0 ru_top 10u
XRU1 ru_top ru_mid 0 sky130_fd_pr__res_high_po W=0.69 L=13.14
XRU2 ru_mid ru_bot 0 sky130_fd_pr__res_high_po W=0.69 L=13.14
VRU ru_bot 0 0.9

.control
set num_threads=1

* TRANSFER
op
let rt_units = (v(ru_top) - v(ru_bot)) / 10u
let full_scale = 0.62 / rt_units
let full_scale_ua = 1e6 * full_scale
let dump_scale = full_scale * 62 / 55
set fs = $&full_scale
set fd = $&dump_scale
set rt_units = $&rt_units
echo "full_scale_ua = $&full_scale_ua"
dc ISUM -60u 60u 1u
let iin = "i-sweep"
let vout = v(out) - v(vocm)
let inside = abs(iin) le $fs
let count = mean(inside)
let mi = mean(inside * iin) / count
let mo = mean(inside * vout) / count
let slope = mean(inside * (iin - mi) * (vout - mo)) / mean(inside * (iin - mi) * (iin - mi))
let rt_kohm = slope / 1e3
let rt_units_kohm = $rt_units / 1e3
let rt_error_pct = 100 * (slope / $rt_units - 1)
let fit = mo + slope * (iin - mi)
let inl_mv = 1e3 * vecmax(inside * abs(vout - fit))
echo "rt_units_kohm = $&rt_units_kohm"
echo "rt_kohm = $&rt_kohm"
echo "rt_error_pct = $&rt_error_pct"
echo "inl_mv = $&inl_mv"

* GAIN ON EACH SIDE OF ZERO
let upper = (iin ge 0) * inside
let lower = (iin le 0) * inside
let mu = mean(upper * iin) / mean(upper)
let vu = mean(upper * vout) / mean(upper)
let slope_pos = mean(upper * (iin - mu) * (vout - vu)) / mean(upper * (iin - mu) * (iin - mu))
let ml = mean(lower * iin) / mean(lower)
let vl = mean(lower * vout) / mean(lower)
let slope_neg = mean(lower * (iin - ml) * (vout - vl)) / mean(lower * (iin - ml) * (iin - ml))
let np_step_pct = 100 * (slope_pos / slope_neg - 1)
echo "np_step_pct = $&np_step_pct"

* STATES
foreach state 0 1 2
  if $state = 0
    alterparam isum = 0
    alterparam idump = 0
    set label = zero
  end
  if $state = 1
    alterparam isum = $fs
    alterparam idump = $fd
    set label = pos
  end
  if $state = 2
    alterparam isum = -$fs
    alterparam idump = -$fd
    set label = neg
  end
  reset
  op
  let out_mv = 1e3 * (v(out) - v(vocm))
  let sum_mv = 1e3 * (v(sum) - v(vt0))
  let dump_mv = 1e3 * (v(dump) - v(vt0))
  let x_mv = 1e3 * (v(xdut.x) - v(vocm))
  let idd_ua = -1e6 * i(vdd)
  echo "out_minus_vocm_mv_$label = $&out_mv"
  let stand_in_mv = 1e3 * $rt_units * (v(vt0) - v(sum)) / 3000
  let own_offset_mv = out_mv - stand_in_mv
  echo "own_out_mv_$label = $&own_offset_mv"
  echo "sum_vt0_mv_$label = $&sum_mv"
  echo "dump_vt0_mv_$label = $&dump_mv"
  echo "x_minus_vocm_mv_$label = $&x_mv"
  echo "idd_ua_$label = $&idd_ua"

  * supply by branch, every device that draws from VDD
  let supply_ua = 1e6 * (abs(@m.xdut.xmsp.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xmsbp.msky130_fd_pr__pfet_01v8[id]))
  echo "supply_sum_follower_ua_$label = $&supply_ua"
  let supply_ua = 1e6 * (abs(@m.xdut.xmsps.msky130_fd_pr__pfet_01v8[id]))
  echo "supply_sum_p_shunt_ua_$label = $&supply_ua"
  let supply_ua = 1e6 * (abs(@m.xdut.xmsl.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xmsm.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xmsab.msky130_fd_pr__pfet_01v8[id]))
  echo "supply_sum_shifts_ua_$label = $&supply_ua"
  let supply_ua = 1e6 * (abs(@m.xdut.xmpc.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xmxp.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xmrt.msky130_fd_pr__pfet_01v8[id]))
  echo "supply_sum_copies_ua_$label = $&supply_ua"
  let supply_ua = 1e6 * (abs(@m.xdut.xmdp.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xmdbp.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xmdps.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xmdl.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xmdm.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xmdab.msky130_fd_pr__pfet_01v8[id]))
  echo "supply_dump_sensor_ua_$label = $&supply_ua"
  let supply_ua = 1e6 * (abs(@m.xdut.xmqp.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xmqh1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xmql.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xmqm.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xmqab.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xmqps.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xmqr.msky130_fd_pr__pfet_01v8[id]))
  echo "supply_replica_ua_$label = $&supply_ua"
  let supply_ua = 1e6 * (abs(@m.xdut.xmtla.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xmtlb.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xmtf.msky130_fd_pr__nfet_01v8_lvt[id]))
  echo "supply_tia_first_ua_$label = $&supply_ua"
  let supply_ua = 1e6 * (abs(@m.xdut.xmop.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xmol.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xmom.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xmoab.msky130_fd_pr__pfet_01v8[id]))
  echo "supply_tia_output_ua_$label = $&supply_ua"

  * idle and signal currents of the class-AB devices
  let sum_n_ua = 1e6 * @m.xdut.xmss.msky130_fd_pr__nfet_01v8[id]
  let sum_p_ua = 1e6 * @m.xdut.xmsps.msky130_fd_pr__pfet_01v8[id]
  let dump_n_ua = 1e6 * @m.xdut.xmds.msky130_fd_pr__nfet_01v8[id]
  let dump_p_ua = 1e6 * @m.xdut.xmdps.msky130_fd_pr__pfet_01v8[id]
  let out_n_ua = 1e6 * @m.xdut.xmon.msky130_fd_pr__nfet_01v8[id]
  let out_p_ua = 1e6 * @m.xdut.xmop.msky130_fd_pr__pfet_01v8[id]
  echo "sum_n_ua_$label = $&sum_n_ua"
  echo "sum_p_ua_$label = $&sum_p_ua"
  echo "dump_n_ua_$label = $&dump_n_ua"
  echo "dump_p_ua_$label = $&dump_p_ua"
  echo "out_n_ua_$label = $&out_n_ua"
  echo "out_p_ua_$label = $&out_p_ua"
  let p_drains_mv = 1e3 * (v(xdut.pcopy) - v(xdut.sum_pd))
  let n_drains_mv = 1e3 * (v(xdut.copy) - v(sum))
  echo "p_drain_step_mv_$label = $&p_drains_mv"
  echo "n_drain_step_mv_$label = $&n_drains_mv"
  let sum_pd_v = v(xdut.sum_pd)
  echo "p_cascode_level_v_$label = $&sum_pd_v"

  * saturation margin vds - vdsat of the devices that carry the signal
  let worst = 10
  set worst_name = none
  let margin = abs(@m.xdut.xmsf.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xmsf.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  if margin < worst
    let worst = margin
    set worst_name = xmsf
  end
  let margin = abs(@m.xdut.xmsc.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xmsc.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  if margin < worst
    let worst = margin
    set worst_name = xmsc
  end
  let margin = abs(@m.xdut.xmsp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmsp.msky130_fd_pr__pfet_01v8[vdsat])
  if margin < worst
    let worst = margin
    set worst_name = xmsp
  end
  let margin = abs(@m.xdut.xmsl.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xmsl.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  if margin < worst
    let worst = margin
    set worst_name = xmsl
  end
  let margin = abs(@m.xdut.xmsm.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xmsm.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  if margin < worst
    let worst = margin
    set worst_name = xmsm
  end
  let margin = abs(@m.xdut.xmss.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmss.msky130_fd_pr__nfet_01v8[vdsat])
  if margin < worst
    let worst = margin
    set worst_name = xmss
  end
  let margin = abs(@m.xdut.xmsps.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmsps.msky130_fd_pr__pfet_01v8[vdsat])
  if margin < worst
    let worst = margin
    set worst_name = xmsps
  end
  let margin = abs(@m.xdut.xmspk.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmspk.msky130_fd_pr__pfet_01v8[vdsat])
  if margin < worst
    let worst = margin
    set worst_name = xmspk
  end
  let margin = abs(@m.xdut.xmcp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmcp.msky130_fd_pr__nfet_01v8[vdsat])
  if margin < worst
    let worst = margin
    set worst_name = xmcp
  end
  let margin = abs(@m.xdut.xmcc.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xmcc.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  if margin < worst
    let worst = margin
    set worst_name = xmcc
  end
  let margin = abs(@m.xdut.xmpc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpc.msky130_fd_pr__pfet_01v8[vdsat])
  if margin < worst
    let worst = margin
    set worst_name = xmpc
  end
  let margin = abs(@m.xdut.xmpk.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpk.msky130_fd_pr__pfet_01v8[vdsat])
  if margin < worst
    let worst = margin
    set worst_name = xmpk
  end
  let margin = abs(@m.xdut.xmxp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmxp.msky130_fd_pr__pfet_01v8[vdsat])
  if margin < worst
    let worst = margin
    set worst_name = xmxp
  end
  let margin = abs(@m.xdut.xmxk.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmxk.msky130_fd_pr__pfet_01v8[vdsat])
  if margin < worst
    let worst = margin
    set worst_name = xmxk
  end
  let margin = abs(@m.xdut.xmdf.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xmdf.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  if margin < worst
    let worst = margin
    set worst_name = xmdf
  end
  let margin = abs(@m.xdut.xmdc.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xmdc.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  if margin < worst
    let worst = margin
    set worst_name = xmdc
  end
  let margin = abs(@m.xdut.xmdp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmdp.msky130_fd_pr__pfet_01v8[vdsat])
  if margin < worst
    let worst = margin
    set worst_name = xmdp
  end
  let margin = abs(@m.xdut.xmds.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmds.msky130_fd_pr__nfet_01v8[vdsat])
  if margin < worst
    let worst = margin
    set worst_name = xmds
  end
  let margin = abs(@m.xdut.xmdps.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmdps.msky130_fd_pr__pfet_01v8[vdsat])
  if margin < worst
    let worst = margin
    set worst_name = xmdps
  end
  let margin = abs(@m.xdut.xmdpk.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmdpk.msky130_fd_pr__pfet_01v8[vdsat])
  if margin < worst
    let worst = margin
    set worst_name = xmdpk
  end
  let margin = abs(@m.xdut.xmta.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xmta.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  if margin < worst
    let worst = margin
    set worst_name = xmta
  end
  let margin = abs(@m.xdut.xmtb.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xmtb.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  if margin < worst
    let worst = margin
    set worst_name = xmtb
  end
  let margin = abs(@m.xdut.xmtla.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmtla.msky130_fd_pr__pfet_01v8[vdsat])
  if margin < worst
    let worst = margin
    set worst_name = xmtla
  end
  let margin = abs(@m.xdut.xmtlb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmtlb.msky130_fd_pr__pfet_01v8[vdsat])
  if margin < worst
    let worst = margin
    set worst_name = xmtlb
  end
  let margin = abs(@m.xdut.xmon.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmon.msky130_fd_pr__nfet_01v8[vdsat])
  if margin < worst
    let worst = margin
    set worst_name = xmon
  end
  let margin = abs(@m.xdut.xmop.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmop.msky130_fd_pr__pfet_01v8[vdsat])
  if margin < worst
    let worst = margin
    set worst_name = xmop
  end
  let worst_mv = 1e3 * worst
  echo "sat_margin_mv_$label = $&worst_mv ($worst_name)"

  alter ISUM ac = 1
  alter IDUMP ac = 0
  ac lin 1 1 1
  let rin_sum_ohm = 1 / (1 / real(v(sum)) - 1 / 3000)
  echo "rin_sum_ohm_$label = $&rin_sum_ohm"
  alter ISUM ac = 0
  alter IDUMP ac = 1
  ac lin 1 1 1
  let rin_dump_ohm = 1 / (1 / real(v(dump)) - 1 / 3000)
  echo "rin_dump_ohm_$label = $&rin_dump_ohm"
  alter IDUMP ac = 0
end
.endc
.end
