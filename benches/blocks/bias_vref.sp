bias VREF kick from nine taps stepping together

* OPTIONS
.option reltol=1e-4 method=gear

* PARAMETERS
.param vref=1.0 iref=10u rfollow=3.5k rload=25k

* SOURCES
vsup vdd 0 {vdd}
* VREF is driven from outside by a source follower of about 3.5 kOhm
vrefsrc refs 0 {vref}
rref refs ref {rfollow}
ibias vdd ib {iref}
rib vdd ib 10meg
vin vin 0 pwl(0 0.8 200n 0.8 201n 1.2 400n 1.2 401n 0.8 600n 0.8)
vsgn sgn 0 0

* DUT
.include ../../cells/bias.spice
.include ../../cells/tap_vi.spice
xbias vdd 0 ib ref pb pbc nb nbc vfg bias
cvfg vfg 0 0.5p

* NINE TAPS INTO LADDER STAND-INS AT VT0
xrep vdd ref vt0r 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
irep vt0r 0 4.5u
evt0 vt0 0 vt0r 0 1
xtap1 vdd 0 ref vin sgn iout1 pb pbc nb nbc tap_vi
xtap2 vdd 0 ref vin sgn iout2 pb pbc nb nbc tap_vi
xtap3 vdd 0 ref vin sgn iout3 pb pbc nb nbc tap_vi
xtap4 vdd 0 ref vin sgn iout4 pb pbc nb nbc tap_vi
xtap5 vdd 0 ref vin sgn iout5 pb pbc nb nbc tap_vi
xtap6 vdd 0 ref vin sgn iout6 pb pbc nb nbc tap_vi
xtap7 vdd 0 ref vin sgn iout7 pb pbc nb nbc tap_vi
xtap8 vdd 0 ref vin sgn iout8 pb pbc nb nbc tap_vi
xtap9 vdd 0 ref vin sgn iout9 pb pbc nb nbc tap_vi
rl1 iout1 vt0 {rload}
rl2 iout2 vt0 {rload}
rl3 iout3 vt0 {rload}
rl4 iout4 vt0 {rload}
rl5 iout5 vt0 {rload}
rl6 iout6 vt0 {rload}
rl7 iout7 vt0 {rload}
rl8 iout8 vt0 {rload}
rl9 iout9 vt0 {rload}
cwref ref 0 40f

.control
set num_threads=1
save v(ref)
tran 0.1n 600n
linearize
let y = v(ref)
let idx = vector(length(y))
foreach edge 201 401
  let t0 = $edge*1n
  let k0 = floor((t0 - 5n)/0.1n)
  let k1 = floor((t0 + 190n)/0.1n)
  let yf = y[k1]
  let win = (idx gt k0)*(idx lt k1)
  let kick = 1000*vecmax(win*abs(y - yf))
  let late = (abs(y - yf) gt 0.0001)*(idx lt k1)*(idx gt k0)*idx
  let ts = (vecmax(late)*0.1n - t0 + 1n)*1e9
  let k45 = floor((t0 + 45n)/0.1n)
  let err45 = 1000*(y[k45] - yf)
  echo "vref_kick_mv_$edge = $&kick"
  echo "vref_err_mv_at_45ns_$edge = $&err45"
  echo "vref_settle_ns_0p1mv_$edge = $&ts"
end
.endc
.end
