tap_vi dc transfer, both signs, output held at VT0 and VT0 +-0.15 V

* OPTIONS
.option gmin=1e-15 reltol=1e-5 abstol=1e-14

* PARAMETERS
.param vref=1.0 ib=4.5u ibias_unit=1u

* SOURCES
Vddtap vddt 0 {vdd}
Vddbias vddb 0 {vdd}
Vref vref 0 {vref}
Vin vin 0 {vref}
Vsgn sgn 0 0

* BIAS STAND-INS
* NB master cascoded like the bias block's, so its unit drain sits at the consumers' level
Inb vddb nb {ibias_unit}
XNBCM nb nbc nbm 0 sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB nbm nb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Inbc vddb nbc {ibias_unit}
Vnbcs nbcs 0 0.22
XNBC nbc nbc nbcs 0 sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ipb pb 0 {ibias_unit}
XPB pb pb vddb vddb sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ipbc pbc 0 {ibias_unit}
Epbcs pbcs 0 vddb 0 1
Vpbcd pbcs pbcx 0.3
XPBC pbc pbc pbcx vddb sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VT0 REPLICA AND OUTPUT HOLD
XREP vddb vref vt0r 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Irep vt0r 0 {ib}
Evt0 vt0 0 vt0r 0 1
Vhold vt0 hold 0
* i(vmeas) is the current out of IOUT: SGN low (a positive weight) sinks above VREF, so gm_us
* is negative and gm_us_neg positive.
Vmeas iout hold 0

* RDEG REPLICA
Vrdeg rtop vt0 0.1
XR1 rtop r1 0 sky130_fd_pr__res_high_po W=0.69 L=13.14
XR2 r1 r2 0 sky130_fd_pr__res_high_po W=0.69 L=13.14
XR3 r2 r3 0 sky130_fd_pr__res_high_po W=0.69 L=13.14
XR4 r3 r4 0 sky130_fd_pr__res_high_po W=0.69 L=13.14
XR5 r4 r5 0 sky130_fd_pr__res_high_po W=0.69 L=13.14
XR6 r5 r6 0 sky130_fd_pr__res_high_po W=0.69 L=13.14
XR7 r6 r7 0 sky130_fd_pr__res_high_po W=0.69 L=13.14
XR8 r7 r8 0 sky130_fd_pr__res_high_po W=0.69 L=13.14
XR9 r8 vt0 0 sky130_fd_pr__res_high_po W=0.69 L=13.14

* DUT
.include ../../cells/tap_vi.spice
XDUT vddt 0 vref vin sgn iout pb pbc nb nbc tap_vi

.control
set num_threads=1
op
let rdeg = 0.1/(-i(vrdeg))
let rdeg_kohm = rdeg/1e3
let vt0_v = v(vt0)
let vsup = v(vddt)
set rdegv = $&rdeg
set vsupv = $&vsup
echo "rdeg_kohm = $&rdeg_kohm"
echo "vt0_v = $&vt0_v"

foreach hold 0 -0.15 0.15
  alter vhold dc = $hold
  foreach sgnv 0 1
    if $sgnv = 1
      alter vsgn dc = $vsupv
    else
      alter vsgn dc = 0
    end
    set sign = ""
    set level = ""
    if $sgnv = 1
      set sign = "_neg"
    end
    if $hold < 0
      set level = "_lo"
    end
    if $hold > 0
      set level = "_hi"
    end
    dc vin 0.8 1.2 0.005
    let x = v(vin) - 1.0
    let y = i(vmeas)
    let mx = mean(x)
    let my = mean(y)
    let slope = mean((x - mx)*(y - my))/mean((x - mx)*(x - mx))
    let icept = my - slope*mx
    let dev = y - (slope*x + icept)
    let lin = 100*vecmax(abs(dev))/abs(0.2*slope)
    let g = deriv(y)
    let gm = g[40]*1e6
    let nb = 2/(abs(g[40])*$rdegv)
    let ofs = y[40]*1e9
    let idd = -i(vddtap)[40]*1e6
    echo "gm_us$sign$level = $&gm"
    echo "n_body$sign$level = $&nb"
    echo "lin_err_pct$sign$level = $&lin"
    echo "offset_na$sign$level = $&ofs"
    echo "idd_ua$sign$level = $&idd"
  end
end
.endc
.end
