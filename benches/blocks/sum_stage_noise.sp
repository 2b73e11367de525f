sum_stage output noise from 1 kHz to 50 MHz

* OPTIONS
.option gmin=1e-15

* PARAMETERS
.param vref=1.0 vocm=0.9 rlad=7.3k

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

* LADDER STAND-INS
* Nine ladders at code +7, about 7.3 kOhm and 0.6 pF, noiseless, so that only the stage and the
* bias stand-ins count.
ISUM 0 sum dc 0 ac 0
RSUM sum vt0 {rlad} noisy=0
CSUM sum 0 0.6p
IDUMP 0 dump dc 0 ac 0
RDUMP dump vt0 {rlad} noisy=0
CDUMP dump 0 0.6p

* DUT
XDUT vdd 0 vocm sum dump out pb pbc nb nbc vfg sum_stage
.include ../../cells/sum_stage.spice
* ADC sampler of the element testbench, tracking
.include ../parts/testbench.spice
XADC out adc vdd 0 adc_sampler

.control
set num_threads=1
set sqrnoise
op
noise v(out) ISUM dec 20 1k 50meg 1

* DENSITY
* The stage's own density leaves out the stand-ins for VFG, VT0, the bias bus and the sampler.
setplot noise1
let density = sqrt(onoise_spectrum)
let stand_ins = onoise.m.xfg.msky130_fd_pr__nfet_01v8_lvt + onoise_r.xrfg.rbody + onoise_r.xrfg.rhead
let stand_ins = stand_ins + onoise.m.xtap.msky130_fd_pr__nfet_01v8_lvt + onoise.m.xnb.msky130_fd_pr__nfet_01v8
let stand_ins = stand_ins + onoise.m.xnbc.msky130_fd_pr__nfet_01v8 + onoise.m.xpb.msky130_fd_pr__pfet_01v8 + onoise.m.xpbc.msky130_fd_pr__pfet_01v8
let stand_ins = stand_ins + onoise.m.xadc.xswitchn.msky130_fd_pr__nfet_01v8_lvt + onoise.m.xadc.xswitchp.msky130_fd_pr__pfet_01v8_lvt
let stand_ins = stand_ins + onoise.m.xadc.xdummyn.msky130_fd_pr__nfet_01v8_lvt + onoise.m.xadc.xdummyp.msky130_fd_pr__pfet_01v8_lvt
let stage_density = sqrt(onoise_spectrum - stand_ins)
let f = frequency
let k = 0
while f[k] < 0.999e6
  let k = k + 1
end
let density_nv_1mhz = 1e9 * density[k]
let stage_nv_1mhz = 1e9 * stage_density[k]
while f[k] < 0.999e7
  let k = k + 1
end
let density_nv_10mhz = 1e9 * density[k]
let stage_nv_10mhz = 1e9 * stage_density[k]
echo "out_noise_density_nv_1mhz = $&density_nv_1mhz"
echo "out_noise_density_nv_10mhz = $&density_nv_10mhz"
echo "stage_density_nv_1mhz = $&stage_nv_1mhz"
echo "stage_density_nv_10mhz = $&stage_nv_10mhz"

* INTEGRATED
setplot noise2
let total_uv = 1e6 * sqrt(onoise_total)
echo "out_noise_uv = $&total_uv"

* STAGE BY GROUP
* Each group's integrated noise at OUT, its devices summed in power.
let stage = 0
let power = onoise_total.m.xdut.xmsf.msky130_fd_pr__nfet_01v8_lvt
let stage = stage + power
let noise_uv = 1e6 * sqrt(power)
echo "noise_follower_uv = $&noise_uv"
let power = onoise_total.m.xdut.xmsp1.msky130_fd_pr__pfet_01v8 + onoise_total_r.xdut.xrsp1.rbody + onoise_total_r.xdut.xrsp1.rhead + onoise_total.m.xdut.xmsp2.msky130_fd_pr__pfet_01v8
let power = power + onoise_total_r.xdut.xrsp2.rbody + onoise_total_r.xdut.xrsp2.rhead + onoise_total.m.xdut.xmsp3.msky130_fd_pr__pfet_01v8 + onoise_total_r.xdut.xrsp3.rbody
let power = power + onoise_total_r.xdut.xrsp3.rhead + onoise_total.m.xdut.xmsp4.msky130_fd_pr__pfet_01v8 + onoise_total_r.xdut.xrsp4.rbody + onoise_total_r.xdut.xrsp4.rhead
let power = power + onoise_total.m.xdut.xmbr.msky130_fd_pr__pfet_01v8 + onoise_total_r.xdut.xrbr.rbody + onoise_total_r.xdut.xrbr.rhead + onoise_total.m.xdut.xmbn.msky130_fd_pr__nfet_01v8
let power = power + onoise_total_r.xdut.xrbf.rbody + onoise_total_r.xdut.xrbf.rhead
let stage = stage + power
let noise_uv = 1e6 * sqrt(power)
echo "noise_follower_bias_uv = $&noise_uv"
let power = onoise_total_r.xdut.xrt11.rbody + onoise_total_r.xdut.xrt11.rhead + onoise_total_r.xdut.xrt12.rbody + onoise_total_r.xdut.xrt12.rhead
let power = power + onoise_total_r.xdut.xrt13.rbody + onoise_total_r.xdut.xrt13.rhead + onoise_total_r.xdut.xrt14.rbody + onoise_total_r.xdut.xrt14.rhead
let power = power + onoise_total_r.xdut.xrt15.rbody + onoise_total_r.xdut.xrt15.rhead + onoise_total_r.xdut.xrt16.rbody + onoise_total_r.xdut.xrt16.rhead
let power = power + onoise_total_r.xdut.xrt17.rbody + onoise_total_r.xdut.xrt17.rhead + onoise_total_r.xdut.xrt18.rbody + onoise_total_r.xdut.xrt18.rhead
let power = power + onoise_total_r.xdut.xrt21.rbody + onoise_total_r.xdut.xrt21.rhead + onoise_total_r.xdut.xrt22.rbody + onoise_total_r.xdut.xrt22.rhead
let power = power + onoise_total_r.xdut.xrt23.rbody + onoise_total_r.xdut.xrt23.rhead + onoise_total_r.xdut.xrt24.rbody + onoise_total_r.xdut.xrt24.rhead
let power = power + onoise_total_r.xdut.xrt25.rbody + onoise_total_r.xdut.xrt25.rhead + onoise_total_r.xdut.xrt26.rbody + onoise_total_r.xdut.xrt26.rhead
let power = power + onoise_total_r.xdut.xrt27.rbody + onoise_total_r.xdut.xrt27.rhead + onoise_total_r.xdut.xrt28.rbody + onoise_total_r.xdut.xrt28.rhead
let power = power + onoise_total_r.xdut.xrt31.rbody + onoise_total_r.xdut.xrt31.rhead + onoise_total_r.xdut.xrt32.rbody + onoise_total_r.xdut.xrt32.rhead
let power = power + onoise_total_r.xdut.xrt33.rbody + onoise_total_r.xdut.xrt33.rhead + onoise_total_r.xdut.xrt34.rbody + onoise_total_r.xdut.xrt34.rhead
let power = power + onoise_total_r.xdut.xrt35.rbody + onoise_total_r.xdut.xrt35.rhead + onoise_total_r.xdut.xrt36.rbody + onoise_total_r.xdut.xrt36.rhead
let power = power + onoise_total_r.xdut.xrt37.rbody + onoise_total_r.xdut.xrt37.rhead + onoise_total_r.xdut.xrt38.rbody + onoise_total_r.xdut.xrt38.rhead
let power = power + onoise_total_r.xdut.xrt41.rbody + onoise_total_r.xdut.xrt41.rhead + onoise_total_r.xdut.xrt42.rbody + onoise_total_r.xdut.xrt42.rhead
let power = power + onoise_total_r.xdut.xrt43.rbody + onoise_total_r.xdut.xrt43.rhead + onoise_total_r.xdut.xrt44.rbody + onoise_total_r.xdut.xrt44.rhead
let power = power + onoise_total_r.xdut.xrt45.rbody + onoise_total_r.xdut.xrt45.rhead + onoise_total_r.xdut.xrt46.rbody + onoise_total_r.xdut.xrt46.rhead
let power = power + onoise_total_r.xdut.xrt47.rbody + onoise_total_r.xdut.xrt47.rhead + onoise_total_r.xdut.xrt48.rbody + onoise_total_r.xdut.xrt48.rhead
let stage = stage + power
let noise_uv = 1e6 * sqrt(power)
echo "noise_rt_uv = $&noise_uv"
let power = onoise_total.m.xdut.xmk1.msky130_fd_pr__nfet_01v8 + onoise_total_r.xdut.xrk1.rbody + onoise_total_r.xdut.xrk1.rhead + onoise_total.m.xdut.xmk2.msky130_fd_pr__nfet_01v8
let power = power + onoise_total_r.xdut.xrk2.rbody + onoise_total_r.xdut.xrk2.rhead + onoise_total.m.xdut.xmk3.msky130_fd_pr__nfet_01v8 + onoise_total_r.xdut.xrk3.rbody
let power = power + onoise_total_r.xdut.xrk3.rhead + onoise_total.m.xdut.xmk4.msky130_fd_pr__nfet_01v8 + onoise_total_r.xdut.xrk4.rbody + onoise_total_r.xdut.xrk4.rhead
let stage = stage + power
let noise_uv = 1e6 * sqrt(power)
echo "noise_sink_uv = $&noise_uv"
let power = onoise_total.m.xdut.xmrf.msky130_fd_pr__nfet_01v8_lvt + onoise_total.m.xdut.xmrp.msky130_fd_pr__pfet_01v8 + onoise_total_r.xdut.xrrp.rbody + onoise_total_r.xdut.xrrp.rhead
let power = power + onoise_total.m.xdut.xmro.msky130_fd_pr__pfet_01v8 + onoise_total.m.xdut.xmrn.msky130_fd_pr__nfet_01v8
let power = power + onoise_total.m.xdut.xmrk.msky130_fd_pr__nfet_01v8 + onoise_total_r.xdut.xrrk.rbody
let power = power + onoise_total_r.xdut.xrrk.rhead + onoise_total.m.xdut.xmva.msky130_fd_pr__nfet_01v8 + onoise_total.m.xdut.xmvb.msky130_fd_pr__nfet_01v8 + onoise_total.m.xdut.xmvla.msky130_fd_pr__pfet_01v8
let power = power + onoise_total.m.xdut.xmvlb.msky130_fd_pr__pfet_01v8 + onoise_total.m.xdut.xmvt.msky130_fd_pr__nfet_01v8 + onoise_total_r.xdut.xrkf.rbody + onoise_total_r.xdut.xrkf.rhead
let power = power + onoise_total_r.xdut.xrva.rbody + onoise_total_r.xdut.xrva.rhead + onoise_total_r.xdut.xrvb.rbody + onoise_total_r.xdut.xrvb.rhead
foreach dev xrr101 xrr102 xrr103 xrr104 xrr105 xrr106 xrr107 xrr108
+ xrr109 xrr110 xrr111 xrr112 xrr113 xrr114 xrr115 xrr116
+ xrr201 xrr202 xrr203 xrr204 xrr205 xrr206 xrr207 xrr208
+ xrr209 xrr210 xrr211 xrr212 xrr213 xrr214 xrr215 xrr216
  let power = power + onoise_total_r.xdut.{$dev}.rbody + onoise_total_r.xdut.{$dev}.rhead
end
let stage = stage + power
let noise_uv = 1e6 * sqrt(power)
echo "noise_rest_control_uv = $&noise_uv"
let power = onoise_total.m.xdut.xmop.msky130_fd_pr__pfet_01v8 + onoise_total.m.xdut.xmon.msky130_fd_pr__nfet_01v8 + onoise_total_r.xdut.xrab.rbody + onoise_total_r.xdut.xrab.rhead
let power = power + onoise_total.m.xdut.xmod.msky130_fd_pr__nfet_01v8 + onoise_total.m.xdut.xmob.msky130_fd_pr__pfet_01v8
let stage = stage + power
let noise_uv = 1e6 * sqrt(power)
echo "noise_output_uv = $&noise_uv"
let power = onoise_total_r.xdut.xrz.rbody + onoise_total_r.xdut.xrz.rhead
let stage = stage + power
let noise_uv = 1e6 * sqrt(power)
echo "noise_lead_uv = $&noise_uv"
let power = onoise_total.m.xdut.xmdf.msky130_fd_pr__nfet_01v8_lvt + onoise_total.m.xdut.xmdc.msky130_fd_pr__nfet_01v8_lvt + onoise_total.m.xdut.xmdb1.msky130_fd_pr__nfet_01v8_lvt + onoise_total.m.xdut.xmdb2.msky130_fd_pr__nfet_01v8_lvt
let power = power + onoise_total.m.xdut.xmdbp.msky130_fd_pr__pfet_01v8 + onoise_total.m.xdut.xmdbc.msky130_fd_pr__pfet_01v8 + onoise_total.m.xdut.xmdp.msky130_fd_pr__pfet_01v8 + onoise_total_r.xdut.xrdz.rbody
let power = power + onoise_total_r.xdut.xrdz.rhead + onoise_total.m.xdut.xmdl.msky130_fd_pr__nfet_01v8_lvt + onoise_total.m.xdut.xmdli.msky130_fd_pr__nfet_01v8 + onoise_total.m.xdut.xmdm.msky130_fd_pr__nfet_01v8_lvt
let power = power + onoise_total.m.xdut.xmdmi.msky130_fd_pr__nfet_01v8 + onoise_total_r.xdut.xrdab.rbody + onoise_total_r.xdut.xrdab.rhead + onoise_total.m.xdut.xmdab.msky130_fd_pr__pfet_01v8
let power = power + onoise_total.m.xdut.xmda0.msky130_fd_pr__nfet_01v8 + onoise_total.m.xdut.xmds.msky130_fd_pr__nfet_01v8 + onoise_total.m.xdut.xmdps.msky130_fd_pr__pfet_01v8 + onoise_total.m.xdut.xmdpk.msky130_fd_pr__pfet_01v8
let stage = stage + power
let noise_uv = 1e6 * sqrt(power)
echo "noise_dump_sensor_uv = $&noise_uv"
let power = onoise_total.m.xdut.xmqp.msky130_fd_pr__pfet_01v8 + onoise_total.m.xdut.xmqh1.msky130_fd_pr__pfet_01v8 + onoise_total.m.xdut.xmqh2.msky130_fd_pr__pfet_01v8 + onoise_total.m.xdut.xmqf.msky130_fd_pr__nfet_01v8_lvt
let power = power + onoise_total.m.xdut.xmqs.msky130_fd_pr__nfet_01v8 + onoise_total.m.xdut.xmql.msky130_fd_pr__nfet_01v8_lvt + onoise_total.m.xdut.xmqli.msky130_fd_pr__nfet_01v8 + onoise_total.m.xdut.xmqm.msky130_fd_pr__nfet_01v8_lvt
let power = power + onoise_total.m.xdut.xmqmi.msky130_fd_pr__nfet_01v8 + onoise_total_r.xdut.xrqab.rbody + onoise_total_r.xdut.xrqab.rhead + onoise_total.m.xdut.xmqab.msky130_fd_pr__pfet_01v8
let power = power + onoise_total.m.xdut.xmqa0.msky130_fd_pr__nfet_01v8 + onoise_total.m.xdut.xmqps.msky130_fd_pr__pfet_01v8 + onoise_total.m.xdut.xmqpk.msky130_fd_pr__pfet_01v8 + onoise_total.m.xdut.xmqd.msky130_fd_pr__nfet_01v8
let power = power + onoise_total.m.xdut.xmqe.msky130_fd_pr__nfet_01v8 + onoise_total.m.xdut.xmqr.msky130_fd_pr__pfet_01v8
let stage = stage + power
let noise_uv = 1e6 * sqrt(power)
echo "noise_idle_replica_uv = $&noise_uv"
let power = onoise_total_r.xdut.xrfs.rbody + onoise_total_r.xdut.xrfs.rhead
let stage = stage + power
let noise_uv = 1e6 * sqrt(power)
echo "noise_bias_filter_uv = $&noise_uv"
let stage_uv = 1e6 * sqrt(stage)
echo "stage_noise_uv = $&stage_uv"

* STAND-INS
let power = onoise_total.m.xfg.msky130_fd_pr__nfet_01v8_lvt + onoise_total_r.xrfg.rbody + onoise_total_r.xrfg.rhead
let noise_uv = 1e6 * sqrt(power)
echo "noise_vfg_stand_in_uv = $&noise_uv"
let power = onoise_total.m.xtap.msky130_fd_pr__nfet_01v8_lvt
let noise_uv = 1e6 * sqrt(power)
echo "noise_vt0_stand_in_uv = $&noise_uv"
let power = onoise_total.m.xnb.msky130_fd_pr__nfet_01v8 + onoise_total.m.xnbc.msky130_fd_pr__nfet_01v8 + onoise_total.m.xpb.msky130_fd_pr__pfet_01v8 + onoise_total.m.xpbc.msky130_fd_pr__pfet_01v8
let noise_uv = 1e6 * sqrt(power)
echo "noise_bias_bus_stand_in_uv = $&noise_uv"
print all
.endc
.end
