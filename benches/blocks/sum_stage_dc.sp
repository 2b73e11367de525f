sum_stage DC transfer, levels and input resistance

* OPTIONS
.option gmin=1e-15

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

* VT0 from a tap input device, VFG from a follower unit at VT0
VREF vref 0 {vref}
XTAP vdd vref vt0_tap 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
ITAP vt0_tap 0 3.5u
EVT0 vt0 0 vt0_tap 0 1
IFG vdd vfg 5u
XFG vfg vfg vt0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ladder stand-ins
ISUM 0 sum dc 0 ac 0
RSUM sum vt0 {rlad}
IDUMP 0 dump dc 0 ac 0
RDUMP dump vt0 {rlad}

* DUT
XDUT vdd 0 vocm sum dump out pb pbc nb nbc vfg sum_stage
.include ../../cells/sum_stage.spice
RTG out adc 1k
CADC adc 0 1p

* two bare units to calibrate RT at the corner
IRU 0 ru_top 10u
XRU1 ru_top ru_mid 0 sky130_fd_pr__res_high_po W=0.69 L=16.9
XRU2 ru_mid ru_bot 0 sky130_fd_pr__res_high_po W=0.69 L=16.9
VRU ru_bot 0 0.9

.control
set num_threads=1

* transfer, fitted over the swing that the corner's RT allows
op
let rt_units = (v(ru_top) - v(ru_bot)) / 10u
set rt_units = $&rt_units
dc ISUM -45u 45u 1u
let iin = "i-sweep"
let vout = v(out) - v(vocm)
let ifit = 0.6 / $rt_units
if ifit > 45u
  let ifit = 45u
end
let inside = abs(iin) le ifit
let count = mean(inside)
let mi = mean(inside * iin) / count
let mo = mean(inside * vout) / count
let slope = mean(inside * (iin - mi) * (vout - mo)) / mean(inside * (iin - mi) * (iin - mi))
let rt_kohm = slope / 1e3
let rt_units_kohm = $rt_units / 1e3
let rt_error_pct = 100 * (slope / $rt_units - 1)
let fit = mo + slope * (iin - mi)
let inl_mv = 1e3 * vecmax(inside * abs(vout - fit))
let fit_range_ua = 1e6 * ifit
echo "rt_units_kohm = $&rt_units_kohm"
echo "rt_kohm = $&rt_kohm"
echo "rt_error_pct = $&rt_error_pct"
echo "fit_range_ua = $&fit_range_ua"
echo "inl_mv = $&inl_mv"

* levels, headroom and input resistance at zero and at both ends
foreach state 0 1 2
  if $state = 0
    alter ISUM dc = 0
    alter IDUMP dc = 0
    set label = zero
  end
  if $state = 1
    alter ISUM dc = 45u
    alter IDUMP dc = 50u
    set label = pos
  end
  if $state = 2
    alter ISUM dc = -45u
    alter IDUMP dc = -50u
    set label = neg
  end
  op
  let out_mv = 1e3 * (v(out) - v(vocm))
  let sum_mv = 1e3 * (v(sum) - v(vt0))
  let dump_mv = 1e3 * (v(dump) - v(vt0))
  let vt0_v = v(vt0)
  let idd_ua = -1e6 * i(vdd)
  echo "vt0_v_$label = $&vt0_v"
  echo "out_minus_vocm_mv_$label = $&out_mv"
  echo "sum_vt0_mv_$label = $&sum_mv"
  echo "dump_vt0_mv_$label = $&dump_mv"
  echo "idd_ua_$label = $&idd_ua"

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
  let margin = abs(@m.xdut.xmcc.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xmcc.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  if margin < worst
    let worst = margin
    set worst_name = xmcc
  end
  let margin = abs(@m.xdut.xmsl.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xmsl.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  if margin < worst
    let worst = margin
    set worst_name = xmsl
  end
  let margin = abs(@m.xdut.xmdl.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xmdl.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  if margin < worst
    let worst = margin
    set worst_name = xmdl
  end
  let margin = abs(@m.xdut.xmss.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmss.msky130_fd_pr__nfet_01v8[vdsat])
  if margin < worst
    let worst = margin
    set worst_name = xmss
  end
  let margin = abs(@m.xdut.xmds.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmds.msky130_fd_pr__nfet_01v8[vdsat])
  if margin < worst
    let worst = margin
    set worst_name = xmds
  end
  let margin = abs(@m.xdut.xmcp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmcp.msky130_fd_pr__nfet_01v8[vdsat])
  if margin < worst
    let worst = margin
    set worst_name = xmcp
  end
  let margin = abs(@m.xdut.xmsp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmsp.msky130_fd_pr__pfet_01v8[vdsat])
  if margin < worst
    let worst = margin
    set worst_name = xmsp
  end
  let margin = abs(@m.xdut.xmspc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmspc.msky130_fd_pr__pfet_01v8[vdsat])
  if margin < worst
    let worst = margin
    set worst_name = xmspc
  end
  let margin = abs(@m.xdut.xmdp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmdp.msky130_fd_pr__pfet_01v8[vdsat])
  if margin < worst
    let worst = margin
    set worst_name = xmdp
  end
  let margin = abs(@m.xdut.xmdpc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmdpc.msky130_fd_pr__pfet_01v8[vdsat])
  if margin < worst
    let worst = margin
    set worst_name = xmdpc
  end
  let margin = abs(@m.xdut.xmxp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmxp.msky130_fd_pr__pfet_01v8[vdsat])
  if margin < worst
    let worst = margin
    set worst_name = xmxp
  end
  let margin = abs(@m.xdut.xmxpc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmxpc.msky130_fd_pr__pfet_01v8[vdsat])
  if margin < worst
    let worst = margin
    set worst_name = xmxpc
  end
  let worst_mv = 1e3 * worst
  echo "sat_margin_mv_$label = $&worst_mv ($worst_name)"
  let follower_vds_mv = 1e3 * (v(xdut.sum_fol) - v(sum))
  let follower_margin_mv = 1e3 * (@m.xdut.xmsf.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xmsf.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  echo "follower_vds_mv_$label = $&follower_vds_mv"
  echo "follower_margin_mv_$label = $&follower_margin_mv"
  let x_mv = 1e3 * (v(xdut.x) - v(vocm))
  echo "x_minus_vocm_mv_$label = $&x_mv"
  print v(xdut.sum_ctl) v(xdut.sum_gate) v(xdut.sum_fol) v(xdut.sum_cg) v(xdut.dump_ctl) v(xdut.copy) v(xdut.x) v(xdut.reg) v(xdut.gp) v(xdut.gn)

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
