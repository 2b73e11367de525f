sum_stage output offset by device, from DC sensitivity to a threshold step

* OPTIONS
.option gmin=1e-15

* PARAMETERS
.param vref=1.0 vocm=0.9 rlad=9k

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
* Nine ladders at code +7 on both nodes.
RSUM sum vt0 {rlad}
RDUMP dump vt0 {rlad}

* DUT
XDUT vdd 0 vocm sum dump out pb pbc nb nbc vfg sum_stage
.include ../../cells/sum_stage.spice
* ADC sampler of the element testbench, tracking
.include ../parts/testbench.spice
XADC out adc vdd 0 adc_sampler

* SIGMA
* Each device's threshold sigma is the kit's Pelgrom coefficient (3.4 nfet_01v8, 5.5 lvt and
* 5.9 pfet_01v8 mV um) over the root of its whole area. A device written with m counts its
* whole area, as its units would be drawn apart. Each step is taken from the corner's own
* delvto, which the corner files set.

.control
set num_threads=1
op
let out0 = v(out)
set out0 = "$&out0"
let offset_mv = 1e3 * (v(out) - v(vocm))
echo "out_minus_vocm_mv = $&offset_mv"
set total = 0
let vt_base = @m.xdut.xmsf.msky130_fd_pr__nfet_01v8_lvt[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmsf.msky130_fd_pr__nfet_01v8_lvt[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 3.1754
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmsf_mv = $&share"
alter @m.xdut.xmsf.msky130_fd_pr__nfet_01v8_lvt[delvto] = $vt_base
let vt_base = @m.xdut.xmsc.msky130_fd_pr__nfet_01v8_lvt[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmsc.msky130_fd_pr__nfet_01v8_lvt[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 3.1754
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmsc_mv = $&share"
alter @m.xdut.xmsc.msky130_fd_pr__nfet_01v8_lvt[delvto] = $vt_base
let vt_base = @m.xdut.xmsb1.msky130_fd_pr__nfet_01v8_lvt[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmsb1.msky130_fd_pr__nfet_01v8_lvt[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 2.4597
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmsb1_mv = $&share"
alter @m.xdut.xmsb1.msky130_fd_pr__nfet_01v8_lvt[delvto] = $vt_base
let vt_base = @m.xdut.xmsb2.msky130_fd_pr__nfet_01v8_lvt[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmsb2.msky130_fd_pr__nfet_01v8_lvt[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 2.4597
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmsb2_mv = $&share"
alter @m.xdut.xmsb2.msky130_fd_pr__nfet_01v8_lvt[delvto] = $vt_base
let vt_base = @m.xdut.xmsbp.msky130_fd_pr__pfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmsbp.msky130_fd_pr__pfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 2.0860
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmsbp_mv = $&share"
alter @m.xdut.xmsbp.msky130_fd_pr__pfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmsbc.msky130_fd_pr__pfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmsbc.msky130_fd_pr__pfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 2.9500
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmsbc_mv = $&share"
alter @m.xdut.xmsbc.msky130_fd_pr__pfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmsp.msky130_fd_pr__pfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmsp.msky130_fd_pr__pfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 0.7617
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmsp_mv = $&share"
alter @m.xdut.xmsp.msky130_fd_pr__pfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmsl.msky130_fd_pr__nfet_01v8_lvt[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmsl.msky130_fd_pr__nfet_01v8_lvt[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 3.8891
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmsl_mv = $&share"
alter @m.xdut.xmsl.msky130_fd_pr__nfet_01v8_lvt[delvto] = $vt_base
let vt_base = @m.xdut.xmsli.msky130_fd_pr__nfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmsli.msky130_fd_pr__nfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 0.7603
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmsli_mv = $&share"
alter @m.xdut.xmsli.msky130_fd_pr__nfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmsm.msky130_fd_pr__nfet_01v8_lvt[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmsm.msky130_fd_pr__nfet_01v8_lvt[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 3.8891
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmsm_mv = $&share"
alter @m.xdut.xmsm.msky130_fd_pr__nfet_01v8_lvt[delvto] = $vt_base
let vt_base = @m.xdut.xmsmi.msky130_fd_pr__nfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmsmi.msky130_fd_pr__nfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 0.7603
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmsmi_mv = $&share"
alter @m.xdut.xmsmi.msky130_fd_pr__nfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmsab.msky130_fd_pr__pfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmsab.msky130_fd_pr__pfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 1.2043
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmsab_mv = $&share"
alter @m.xdut.xmsab.msky130_fd_pr__pfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmsa0.msky130_fd_pr__nfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmsa0.msky130_fd_pr__nfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 1.7000
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmsa0_mv = $&share"
alter @m.xdut.xmsa0.msky130_fd_pr__nfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmss.msky130_fd_pr__nfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmss.msky130_fd_pr__nfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 0.6010
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmss_mv = $&share"
alter @m.xdut.xmss.msky130_fd_pr__nfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmsps.msky130_fd_pr__pfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmsps.msky130_fd_pr__pfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 1.2043
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmsps_mv = $&share"
alter @m.xdut.xmsps.msky130_fd_pr__pfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmspk.msky130_fd_pr__pfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmspk.msky130_fd_pr__pfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 2.4087
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmspk_mv = $&share"
alter @m.xdut.xmspk.msky130_fd_pr__pfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmcp.msky130_fd_pr__nfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmcp.msky130_fd_pr__nfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 0.6010
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmcp_mv = $&share"
alter @m.xdut.xmcp.msky130_fd_pr__nfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmcc.msky130_fd_pr__nfet_01v8_lvt[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmcc.msky130_fd_pr__nfet_01v8_lvt[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 1.7393
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmcc_mv = $&share"
alter @m.xdut.xmcc.msky130_fd_pr__nfet_01v8_lvt[delvto] = $vt_base
let vt_base = @m.xdut.xmrt.msky130_fd_pr__pfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmrt.msky130_fd_pr__pfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 1.4750
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmrt_mv = $&share"
alter @m.xdut.xmrt.msky130_fd_pr__pfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmra.msky130_fd_pr__pfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmra.msky130_fd_pr__pfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 2.9500
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmra_mv = $&share"
alter @m.xdut.xmra.msky130_fd_pr__pfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmrb.msky130_fd_pr__pfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmrb.msky130_fd_pr__pfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 2.9500
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmrb_mv = $&share"
alter @m.xdut.xmrb.msky130_fd_pr__pfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmrla.msky130_fd_pr__nfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmrla.msky130_fd_pr__nfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 1.7000
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmrla_mv = $&share"
alter @m.xdut.xmrla.msky130_fd_pr__nfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmrlb.msky130_fd_pr__nfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmrlb.msky130_fd_pr__nfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 1.7000
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmrlb_mv = $&share"
alter @m.xdut.xmrlb.msky130_fd_pr__nfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmpc.msky130_fd_pr__pfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmpc.msky130_fd_pr__pfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 1.2043
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmpc_mv = $&share"
alter @m.xdut.xmpc.msky130_fd_pr__pfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmpk.msky130_fd_pr__pfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmpk.msky130_fd_pr__pfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 2.4087
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmpk_mv = $&share"
alter @m.xdut.xmpk.msky130_fd_pr__pfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmxp.msky130_fd_pr__pfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmxp.msky130_fd_pr__pfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 0.7155
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmxp_mv = $&share"
alter @m.xdut.xmxp.msky130_fd_pr__pfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmxk.msky130_fd_pr__pfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmxk.msky130_fd_pr__pfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 3.4064
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmxk_mv = $&share"
alter @m.xdut.xmxk.msky130_fd_pr__pfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmdf.msky130_fd_pr__nfet_01v8_lvt[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmdf.msky130_fd_pr__nfet_01v8_lvt[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 3.1754
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmdf_mv = $&share"
alter @m.xdut.xmdf.msky130_fd_pr__nfet_01v8_lvt[delvto] = $vt_base
let vt_base = @m.xdut.xmdc.msky130_fd_pr__nfet_01v8_lvt[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmdc.msky130_fd_pr__nfet_01v8_lvt[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 3.1754
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmdc_mv = $&share"
alter @m.xdut.xmdc.msky130_fd_pr__nfet_01v8_lvt[delvto] = $vt_base
let vt_base = @m.xdut.xmdb1.msky130_fd_pr__nfet_01v8_lvt[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmdb1.msky130_fd_pr__nfet_01v8_lvt[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 2.4597
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmdb1_mv = $&share"
alter @m.xdut.xmdb1.msky130_fd_pr__nfet_01v8_lvt[delvto] = $vt_base
let vt_base = @m.xdut.xmdb2.msky130_fd_pr__nfet_01v8_lvt[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmdb2.msky130_fd_pr__nfet_01v8_lvt[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 2.4597
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmdb2_mv = $&share"
alter @m.xdut.xmdb2.msky130_fd_pr__nfet_01v8_lvt[delvto] = $vt_base
let vt_base = @m.xdut.xmdbp.msky130_fd_pr__pfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmdbp.msky130_fd_pr__pfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 2.0860
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmdbp_mv = $&share"
alter @m.xdut.xmdbp.msky130_fd_pr__pfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmdbc.msky130_fd_pr__pfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmdbc.msky130_fd_pr__pfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 2.9500
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmdbc_mv = $&share"
alter @m.xdut.xmdbc.msky130_fd_pr__pfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmdp.msky130_fd_pr__pfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmdp.msky130_fd_pr__pfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 0.7617
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmdp_mv = $&share"
alter @m.xdut.xmdp.msky130_fd_pr__pfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmdl.msky130_fd_pr__nfet_01v8_lvt[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmdl.msky130_fd_pr__nfet_01v8_lvt[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 3.8891
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmdl_mv = $&share"
alter @m.xdut.xmdl.msky130_fd_pr__nfet_01v8_lvt[delvto] = $vt_base
let vt_base = @m.xdut.xmdli.msky130_fd_pr__nfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmdli.msky130_fd_pr__nfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 0.7603
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmdli_mv = $&share"
alter @m.xdut.xmdli.msky130_fd_pr__nfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmdm.msky130_fd_pr__nfet_01v8_lvt[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmdm.msky130_fd_pr__nfet_01v8_lvt[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 3.8891
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmdm_mv = $&share"
alter @m.xdut.xmdm.msky130_fd_pr__nfet_01v8_lvt[delvto] = $vt_base
let vt_base = @m.xdut.xmdmi.msky130_fd_pr__nfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmdmi.msky130_fd_pr__nfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 0.7603
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmdmi_mv = $&share"
alter @m.xdut.xmdmi.msky130_fd_pr__nfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmdab.msky130_fd_pr__pfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmdab.msky130_fd_pr__pfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 1.2043
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmdab_mv = $&share"
alter @m.xdut.xmdab.msky130_fd_pr__pfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmda0.msky130_fd_pr__nfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmda0.msky130_fd_pr__nfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 1.7000
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmda0_mv = $&share"
alter @m.xdut.xmda0.msky130_fd_pr__nfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmds.msky130_fd_pr__nfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmds.msky130_fd_pr__nfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 0.6010
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmds_mv = $&share"
alter @m.xdut.xmds.msky130_fd_pr__nfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmdps.msky130_fd_pr__pfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmdps.msky130_fd_pr__pfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 1.2043
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmdps_mv = $&share"
alter @m.xdut.xmdps.msky130_fd_pr__pfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmdpk.msky130_fd_pr__pfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmdpk.msky130_fd_pr__pfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 2.4087
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmdpk_mv = $&share"
alter @m.xdut.xmdpk.msky130_fd_pr__pfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmqp.msky130_fd_pr__pfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmqp.msky130_fd_pr__pfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 1.7032
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmqp_mv = $&share"
alter @m.xdut.xmqp.msky130_fd_pr__pfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmqh1.msky130_fd_pr__pfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmqh1.msky130_fd_pr__pfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 2.9500
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmqh1_mv = $&share"
alter @m.xdut.xmqh1.msky130_fd_pr__pfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmqh2.msky130_fd_pr__pfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmqh2.msky130_fd_pr__pfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 2.9500
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmqh2_mv = $&share"
alter @m.xdut.xmqh2.msky130_fd_pr__pfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmqf.msky130_fd_pr__nfet_01v8_lvt[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmqf.msky130_fd_pr__nfet_01v8_lvt[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 5.5000
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmqf_mv = $&share"
alter @m.xdut.xmqf.msky130_fd_pr__nfet_01v8_lvt[delvto] = $vt_base
let vt_base = @m.xdut.xmqs.msky130_fd_pr__nfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmqs.msky130_fd_pr__nfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 1.7000
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmqs_mv = $&share"
alter @m.xdut.xmqs.msky130_fd_pr__nfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmql.msky130_fd_pr__nfet_01v8_lvt[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmql.msky130_fd_pr__nfet_01v8_lvt[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 5.5000
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmql_mv = $&share"
alter @m.xdut.xmql.msky130_fd_pr__nfet_01v8_lvt[delvto] = $vt_base
let vt_base = @m.xdut.xmqli.msky130_fd_pr__nfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmqli.msky130_fd_pr__nfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 1.0752
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmqli_mv = $&share"
alter @m.xdut.xmqli.msky130_fd_pr__nfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmqm.msky130_fd_pr__nfet_01v8_lvt[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmqm.msky130_fd_pr__nfet_01v8_lvt[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 5.5000
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmqm_mv = $&share"
alter @m.xdut.xmqm.msky130_fd_pr__nfet_01v8_lvt[delvto] = $vt_base
let vt_base = @m.xdut.xmqmi.msky130_fd_pr__nfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmqmi.msky130_fd_pr__nfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 1.0752
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmqmi_mv = $&share"
alter @m.xdut.xmqmi.msky130_fd_pr__nfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmqab.msky130_fd_pr__pfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmqab.msky130_fd_pr__pfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 1.7032
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmqab_mv = $&share"
alter @m.xdut.xmqab.msky130_fd_pr__pfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmqa0.msky130_fd_pr__nfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmqa0.msky130_fd_pr__nfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 2.4042
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmqa0_mv = $&share"
alter @m.xdut.xmqa0.msky130_fd_pr__nfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmqps.msky130_fd_pr__pfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmqps.msky130_fd_pr__pfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 2.9500
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmqps_mv = $&share"
alter @m.xdut.xmqps.msky130_fd_pr__pfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmqpk.msky130_fd_pr__pfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmqpk.msky130_fd_pr__pfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 5.9000
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmqpk_mv = $&share"
alter @m.xdut.xmqpk.msky130_fd_pr__pfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmqd.msky130_fd_pr__nfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmqd.msky130_fd_pr__nfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 2.4042
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmqd_mv = $&share"
alter @m.xdut.xmqd.msky130_fd_pr__nfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmqe.msky130_fd_pr__nfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmqe.msky130_fd_pr__nfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 2.4042
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmqe_mv = $&share"
alter @m.xdut.xmqe.msky130_fd_pr__nfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmqr.msky130_fd_pr__pfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmqr.msky130_fd_pr__pfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 2.0860
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmqr_mv = $&share"
alter @m.xdut.xmqr.msky130_fd_pr__pfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmtt.msky130_fd_pr__nfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmtt.msky130_fd_pr__nfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 0.5376
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmtt_mv = $&share"
alter @m.xdut.xmtt.msky130_fd_pr__nfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmtc.msky130_fd_pr__nfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmtc.msky130_fd_pr__nfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 0.7603
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmtc_mv = $&share"
alter @m.xdut.xmtc.msky130_fd_pr__nfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmta.msky130_fd_pr__nfet_01v8_lvt[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmta.msky130_fd_pr__nfet_01v8_lvt[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 1.2298
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmta_mv = $&share"
alter @m.xdut.xmta.msky130_fd_pr__nfet_01v8_lvt[delvto] = $vt_base
let vt_base = @m.xdut.xmtb.msky130_fd_pr__nfet_01v8_lvt[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmtb.msky130_fd_pr__nfet_01v8_lvt[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 1.2298
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmtb_mv = $&share"
alter @m.xdut.xmtb.msky130_fd_pr__nfet_01v8_lvt[delvto] = $vt_base
let vt_base = @m.xdut.xmtla.msky130_fd_pr__pfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmtla.msky130_fd_pr__pfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 1.4750
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmtla_mv = $&share"
alter @m.xdut.xmtla.msky130_fd_pr__pfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmtlb.msky130_fd_pr__pfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmtlb.msky130_fd_pr__pfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 1.4750
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmtlb_mv = $&share"
alter @m.xdut.xmtlb.msky130_fd_pr__pfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmtf.msky130_fd_pr__nfet_01v8_lvt[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmtf.msky130_fd_pr__nfet_01v8_lvt[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 3.8891
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmtf_mv = $&share"
alter @m.xdut.xmtf.msky130_fd_pr__nfet_01v8_lvt[delvto] = $vt_base
let vt_base = @m.xdut.xmtfi.msky130_fd_pr__nfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmtfi.msky130_fd_pr__nfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 1.0752
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmtfi_mv = $&share"
alter @m.xdut.xmtfi.msky130_fd_pr__nfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmol.msky130_fd_pr__nfet_01v8_lvt[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmol.msky130_fd_pr__nfet_01v8_lvt[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 3.8891
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmol_mv = $&share"
alter @m.xdut.xmol.msky130_fd_pr__nfet_01v8_lvt[delvto] = $vt_base
let vt_base = @m.xdut.xmoli.msky130_fd_pr__nfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmoli.msky130_fd_pr__nfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 1.0752
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmoli_mv = $&share"
alter @m.xdut.xmoli.msky130_fd_pr__nfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmom.msky130_fd_pr__nfet_01v8_lvt[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmom.msky130_fd_pr__nfet_01v8_lvt[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 3.8891
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmom_mv = $&share"
alter @m.xdut.xmom.msky130_fd_pr__nfet_01v8_lvt[delvto] = $vt_base
let vt_base = @m.xdut.xmomi.msky130_fd_pr__nfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmomi.msky130_fd_pr__nfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 1.0752
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmomi_mv = $&share"
alter @m.xdut.xmomi.msky130_fd_pr__nfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmoab.msky130_fd_pr__pfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmoab.msky130_fd_pr__pfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 1.7032
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmoab_mv = $&share"
alter @m.xdut.xmoab.msky130_fd_pr__pfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmoa0.msky130_fd_pr__nfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmoa0.msky130_fd_pr__nfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 2.4042
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmoa0_mv = $&share"
alter @m.xdut.xmoa0.msky130_fd_pr__nfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmon.msky130_fd_pr__nfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmon.msky130_fd_pr__nfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 1.0752
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmon_mv = $&share"
alter @m.xdut.xmon.msky130_fd_pr__nfet_01v8[delvto] = $vt_base
let vt_base = @m.xdut.xmop.msky130_fd_pr__pfet_01v8[delvto]
set vt_base = "$&vt_base"
alter @m.xdut.xmop.msky130_fd_pr__pfet_01v8[delvto] = $vt_base + 1m
op
let share = 1e3 * abs(v(out) - $out0) * 1.7032
let sum_squares = $total + share * share
set total = "$&sum_squares"
echo "offset_xmop_mv = $&share"
alter @m.xdut.xmop.msky130_fd_pr__pfet_01v8[delvto] = $vt_base
let total_mv = sqrt($total)
echo "offset_sigma_mv = $&total_mv"
.endc
.end
