sum_stage output offset by device, from DC sensitivity to a threshold or resistor step

* OPTIONS
.option gmin=1e-15

* PARAMETERS
.param vref=1.0 vocm=0.9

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

* LADDERS
* Nine tap ladders at code +7 with their tap inputs open, as the taps are at rest. SUM and DUMP
* see each other only through them, so the two followers' level difference reaches OUT as in
* the element.
VMAG mag 0 {vdd}
XLAD1 vdd 0 mag mag mag in1 sum dump tap_ladder
XLAD2 vdd 0 mag mag mag in2 sum dump tap_ladder
XLAD3 vdd 0 mag mag mag in3 sum dump tap_ladder
XLAD4 vdd 0 mag mag mag in4 sum dump tap_ladder
XLAD5 vdd 0 mag mag mag in5 sum dump tap_ladder
XLAD6 vdd 0 mag mag mag in6 sum dump tap_ladder
XLAD7 vdd 0 mag mag mag in7 sum dump tap_ladder
XLAD8 vdd 0 mag mag mag in8 sum dump tap_ladder
XLAD9 vdd 0 mag mag mag in9 sum dump tap_ladder
.include ../../cells/tap_ladder.spice

* DUT
XDUT vdd 0 vocm sum dump out pb pbc nb nbc vfg sum_stage
.include ../../cells/sum_stage.spice
* ADC sampler of the element testbench, tracking
.include ../parts/testbench.spice
XADC out adc vdd 0 adc_sampler

.control
set num_threads=1

* REST
op
let out0 = v(out)
set out0 = "$&out0"
let out_mv = 1e3 * (v(out) - v(vocm))
let sum_dump_mv = 1e3 * (v(sum) - v(dump))
let sum_vt0_mv = 1e3 * (v(sum) - v(vt0))
echo "out_minus_vocm_mv = $&out_mv"
echo "sum_minus_dump_mv = $&sum_dump_mv"
echo "sum_vt0_mv = $&sum_vt0_mv"
set total = 0

* THRESHOLDS
* One loop a device type. The sigma is the kit's coefficient over the root of the device's
* whole area, W L m read from the instance. Each step starts from the corner's own delvto.
set coefficient = 5.5
foreach dev xmsf xmrf xmdf xmdc xmdb1 xmdb2 xmdl xmdm xmqf xmql xmqm
  let sigma_mv = $coefficient / sqrt(1e12 * @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[w] * @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[l] * @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[m])
  set sigma_mv = "$&sigma_mv"
  let vt_base = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[delvto]
  set vt_base = "$&vt_base"
  alter @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[delvto] = $vt_base + 1m
  op
  let share = abs(1e3 * (v(out) - $out0)) * $sigma_mv
  let sum_squares = $total + share * share
  set total = "$&sum_squares"
  echo "offset_{$dev}_mv = $&share"
  alter @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[delvto] = $vt_base
end
set coefficient = 3.4
foreach dev xmbn xmon xmod xmk1 xmk2 xmk3 xmk4 xmrn xmrk xmva xmvb xmvt xmdli xmdmi xmda0 xmds
+ xmqs xmqli xmqmi xmqa0 xmqd xmqe
  let sigma_mv = $coefficient / sqrt(1e12 * @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[w] * @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[l] * @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[m])
  set sigma_mv = "$&sigma_mv"
  let vt_base = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[delvto]
  set vt_base = "$&vt_base"
  alter @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[delvto] = $vt_base + 1m
  op
  let share = abs(1e3 * (v(out) - $out0)) * $sigma_mv
  let sum_squares = $total + share * share
  set total = "$&sum_squares"
  echo "offset_{$dev}_mv = $&share"
  alter @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[delvto] = $vt_base
end
set coefficient = 5.9
foreach dev xmsp1 xmsp2 xmsp3 xmsp4 xmbr xmop xmob xmrp xmro xmvla xmvlb xmdbp xmdbc xmdp xmdab
+ xmdps xmdpk xmqp xmqh1 xmqh2 xmqab xmqps xmqpk xmqr
  let sigma_mv = $coefficient / sqrt(1e12 * @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[w] * @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[l] * @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[m])
  set sigma_mv = "$&sigma_mv"
  let vt_base = @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[delvto]
  set vt_base = "$&vt_base"
  alter @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[delvto] = $vt_base + 1m
  op
  let share = abs(1e3 * (v(out) - $out0)) * $sigma_mv
  let sum_squares = $total + share * share
  set total = "$&sum_squares"
  echo "offset_{$dev}_mv = $&share"
  alter @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[delvto] = $vt_base
end

* RESISTORS
* Head and body both step by 1%. The sigma is 1.19% for one W=0.69 L=13.14 unit (one of RT's),
* over the root of the body's area against that unit's.
let unit_area = @r.xdut.xrt11.rbody[w] * @r.xdut.xrt11.rbody[l]
set unit_area = "$&unit_area"
foreach dev xrsp1 xrsp2 xrsp3 xrsp4 xrbr xrbf xrz xrab xrt11 xrt12 xrt13 xrt14
+ xrt15 xrt16 xrt17 xrt18 xrt21 xrt22 xrt23 xrt24 xrt25 xrt26 xrt27 xrt28
+ xrt31 xrt32 xrt33 xrt34 xrt35 xrt36 xrt37 xrt38 xrt41 xrt42 xrt43 xrt44
+ xrt45 xrt46 xrt47 xrt48 xrk1 xrk2 xrk3 xrk4 xrrp xrr101 xrr102 xrr103
+ xrr104 xrr105 xrr106 xrr107 xrr108 xrr109 xrr110 xrr111 xrr112 xrr113 xrr114 xrr115
+ xrr116 xrr201 xrr202 xrr203 xrr204 xrr205 xrr206 xrr207 xrr208 xrr209 xrr210 xrr211
+ xrr212 xrr213 xrr214 xrr215 xrr216 xrrk xrva xrvb xrkf xrdz xrdab xrqab xrfs
  let sigma_pct = 1.19 * sqrt($unit_area / (@r.xdut.{$dev}.rbody[w] * @r.xdut.{$dev}.rbody[l]))
  set sigma_pct = "$&sigma_pct"
  let r_body = @r.xdut.{$dev}.rbody[resistance]
  set r_body = "$&r_body"
  let r_head = @r.xdut.{$dev}.rhead[resistance]
  set r_head = "$&r_head"
  alter @r.xdut.{$dev}.rbody[resistance] = $r_body * 1.01
  alter @r.xdut.{$dev}.rhead[resistance] = $r_head * 1.01
  op
  let share = abs(1e3 * (v(out) - $out0)) * $sigma_pct
  let sum_squares = $total + share * share
  set total = "$&sum_squares"
  echo "offset_{$dev}_mv = $&share"
  alter @r.xdut.{$dev}.rbody[resistance] = $r_body
  alter @r.xdut.{$dev}.rhead[resistance] = $r_head
end

let total_mv = sqrt($total)
echo "offset_sigma_mv = $&total_mv"
.endc
.end
