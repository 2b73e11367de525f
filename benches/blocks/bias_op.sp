bias operating point, bus levels and probe units

* OPTIONS
.option reltol=1e-5

* PARAMETERS
.param vref=1.0 iref=10u

* RIG
* One bias block with its IBIAS source, bus loads (VFG 0.5 pF, the rest 3 pF) and probe units, at its own supply
.subckt rig supply=1.8
vsup vdd 0 {supply}
vprobe vddp 0 {supply}
vrefs ref 0 {vref}
ibias vdd ibx {iref}
rib vdd ibx 10meg
vib ibx ib 0

xdut vdd 0 ib ref pb pbc nb nbc vfg bias

cnb nb 0 3p
cnbc nbc 0 3p
cpb pb 0 3p
cpbc pbc 0 3p
cvfg vfg 0 0.5p

* NB and PB units at realistic drains
vnbd nbd 0 0.4
xpnb nbd nb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vpbd pbd 0 {supply - 0.6}
xppb pbd pb vddp vddp sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascoded units, drains held by NBC and PBC
vncd ncd 0 0.8
xpnc ncd nbc ncm 0 sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpncu ncm nb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vpcd pcd 0 0.9
xppc pcd pbc pcm vddp sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppcu pcm pb vddp vddp sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* follower unit at 5 uA on VFG, drain at an FVF shunt gate level, against a tap input device at IB
vfd fd 0 0.65
xpf fd vfg fs 0 sky130_fd_pr__nfet_01v8_lvt W=6 L=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
ipf fs 0 5u
xpin vddp ref is 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
ipin is 0 4.5u
.ends rig

* DUT
.include ../../cells/bias.spice
xrun rig supply={vdd}
xlo rig supply=1.71
xhi rig supply=1.89

.control
set num_threads=1
op

* AT THE CORNER SUPPLY
let ipin = i(v.xrun.vib)
let nb = v(xrun.nb)
let nbc = v(xrun.nbc)
let pb = v(xrun.pb)
let pbc = v(xrun.pbc)
let vfg = v(xrun.vfg)
let vt0 = v(xrun.xdut.vt0)
let inb = -i(v.xrun.vnbd)*1e6
let ipb = i(v.xrun.vpbd)*1e6
let inb_err = 100*(inb*1e-6/(ipin/10) - 1)
let ipb_err = 100*(ipb*1e-6/(ipin/10) - 1)
let nbc_drain = v(xrun.ncm)
let inbc = -i(v.xrun.vncd)*1e6
let ipbc = i(v.xrun.vpcd)*1e6
let inbc_err = 100*(inbc*1e-6/(ipin/10) - 1)
let ipbc_err = 100*(ipbc*1e-6/(ipin/10) - 1)
let pbc_drain = v(xrun.vdd) - v(xrun.pcm)
let vfg_err = 1000*(v(xrun.fs) - v(xrun.is))
let idd = -i(v.xrun.vsup)*1e6
echo "nb_v = $&nb"
echo "nbc_v = $&nbc"
echo "pb_v = $&pb"
echo "pbc_v = $&pbc"
echo "vfg_v = $&vfg"
echo "vt0_v = $&vt0"
echo "nb_unit_ua = $&inb"
echo "pb_unit_ua = $&ipb"
echo "nb_unit_err_pct = $&inb_err"
echo "pb_unit_err_pct = $&ipb_err"
echo "nbc_drain_v = $&nbc_drain"
echo "nb_casc_unit_ua = $&inbc"
echo "pb_casc_unit_ua = $&ipbc"
echo "nb_casc_unit_err_pct = $&inbc_err"
echo "pb_casc_unit_err_pct = $&ipbc_err"
echo "pbc_drain_below_vdd_v = $&pbc_drain"
echo "vfg_err_mv = $&vfg_err"
echo "idd_ua = $&idd"

* AT 1.71 V
let ipin = i(v.xlo.vib)
let nb = v(xlo.nb)
let nbc = v(xlo.nbc)
let pb = v(xlo.pb)
let pbc = v(xlo.pbc)
let vfg = v(xlo.vfg)
let vt0 = v(xlo.xdut.vt0)
let inb = -i(v.xlo.vnbd)*1e6
let ipb = i(v.xlo.vpbd)*1e6
let inb_err = 100*(inb*1e-6/(ipin/10) - 1)
let ipb_err = 100*(ipb*1e-6/(ipin/10) - 1)
let nbc_drain = v(xlo.ncm)
let inbc = -i(v.xlo.vncd)*1e6
let ipbc = i(v.xlo.vpcd)*1e6
let inbc_err = 100*(inbc*1e-6/(ipin/10) - 1)
let ipbc_err = 100*(ipbc*1e-6/(ipin/10) - 1)
let pbc_drain = v(xlo.vdd) - v(xlo.pcm)
let vfg_err = 1000*(v(xlo.fs) - v(xlo.is))
let idd = -i(v.xlo.vsup)*1e6
echo "nb_v_vlo = $&nb"
echo "nbc_v_vlo = $&nbc"
echo "pb_v_vlo = $&pb"
echo "pbc_v_vlo = $&pbc"
echo "vfg_v_vlo = $&vfg"
echo "vt0_v_vlo = $&vt0"
echo "nb_unit_ua_vlo = $&inb"
echo "pb_unit_ua_vlo = $&ipb"
echo "nb_unit_err_pct_vlo = $&inb_err"
echo "pb_unit_err_pct_vlo = $&ipb_err"
echo "nbc_drain_v_vlo = $&nbc_drain"
echo "nb_casc_unit_ua_vlo = $&inbc"
echo "pb_casc_unit_ua_vlo = $&ipbc"
echo "nb_casc_unit_err_pct_vlo = $&inbc_err"
echo "pb_casc_unit_err_pct_vlo = $&ipbc_err"
echo "pbc_drain_below_vdd_v_vlo = $&pbc_drain"
echo "vfg_err_mv_vlo = $&vfg_err"
echo "idd_ua_vlo = $&idd"

* AT 1.89 V
let ipin = i(v.xhi.vib)
let nb = v(xhi.nb)
let nbc = v(xhi.nbc)
let pb = v(xhi.pb)
let pbc = v(xhi.pbc)
let vfg = v(xhi.vfg)
let vt0 = v(xhi.xdut.vt0)
let inb = -i(v.xhi.vnbd)*1e6
let ipb = i(v.xhi.vpbd)*1e6
let inb_err = 100*(inb*1e-6/(ipin/10) - 1)
let ipb_err = 100*(ipb*1e-6/(ipin/10) - 1)
let nbc_drain = v(xhi.ncm)
let inbc = -i(v.xhi.vncd)*1e6
let ipbc = i(v.xhi.vpcd)*1e6
let inbc_err = 100*(inbc*1e-6/(ipin/10) - 1)
let ipbc_err = 100*(ipbc*1e-6/(ipin/10) - 1)
let pbc_drain = v(xhi.vdd) - v(xhi.pcm)
let vfg_err = 1000*(v(xhi.fs) - v(xhi.is))
let idd = -i(v.xhi.vsup)*1e6
echo "nb_v_vhi = $&nb"
echo "nbc_v_vhi = $&nbc"
echo "pb_v_vhi = $&pb"
echo "pbc_v_vhi = $&pbc"
echo "vfg_v_vhi = $&vfg"
echo "vt0_v_vhi = $&vt0"
echo "nb_unit_ua_vhi = $&inb"
echo "pb_unit_ua_vhi = $&ipb"
echo "nb_unit_err_pct_vhi = $&inb_err"
echo "pb_unit_err_pct_vhi = $&ipb_err"
echo "nbc_drain_v_vhi = $&nbc_drain"
echo "nb_casc_unit_ua_vhi = $&inbc"
echo "pb_casc_unit_ua_vhi = $&ipbc"
echo "nb_casc_unit_err_pct_vhi = $&inbc_err"
echo "pb_casc_unit_err_pct_vhi = $&ipbc_err"
echo "pbc_drain_below_vdd_v_vhi = $&pbc_drain"
echo "vfg_err_mv_vhi = $&vfg_err"
echo "idd_ua_vhi = $&idd"
.endc
.end
