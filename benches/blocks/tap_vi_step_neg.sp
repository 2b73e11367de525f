tap_vi step response into a ladder stand-in, SGN high

* OPTIONS
.option reltol=1e-5 abstol=1e-13 method=gear

* PARAMETERS
.param vref=1.0 ib=4.5u ibias_unit=1u rload=50k cload=20f

* SOURCES
Vddtap vddt 0 {vdd}
Vddbias vddb 0 {vdd}
Vref vref 0 {vref}
Vin vin 0 pwl(0 1.0 100n 1.0 101n 0.8 300n 0.8 301n 1.2 500n 1.2 501n 0.8 700n 0.8
+ 701n 1.0 900n 1.0 901n 1.01 1100n 1.01 1101n 1.19 1300n 1.19 1301n 1.2 1500n 1.2
+ 1700n 0.81 1900n 0.81 1901n 0.8 2100n 0.8)
Vsgn sgn 0 {vdd}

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

* LADDER STAND-IN AT VT0
XREP vddb vref vt0r 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Irep vt0r 0 {ib}
Evt0 vt0 0 vt0r 0 1
Vmeas iout load 0
Rload load vt0 {rload}
Cload load 0 {cload}

* DUT
.include ../../cells/tap_vi.spice
XDUT vddt 0 vref vin sgn iout pb pbc nb nbc tap_vi

.control
set num_threads=1
save i(vmeas) @m.xdut.xcpa.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmoutc.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcpb.msky130_fd_pr__nfet_01v8[id]
tran 0.1n 2100n
linearize
let y = i(vmeas)
let ihalf_a = @m.xdut.xcpa.msky130_fd_pr__nfet_01v8[id]
let ihalf_b = -@m.xdut.xmoutc.msky130_fd_pr__pfet_01v8[id]
let icopy_b = @m.xdut.xcpb.msky130_fd_pr__nfet_01v8[id]
let idx = vector(length(y))

* large steps, 0.8 to 1.2 V and back
foreach edge 301 501
  if $edge = 301
    set tag = "rise"
  else
    set tag = "fall"
  end
  let t0 = $edge*1n
  let k0 = floor((t0 - 5n)/0.1n)
  let k1 = floor((t0 + 195n)/0.1n)
  let yi = y[k0]
  let yf = y[k1]
  let tol = 0.005*abs(yf - yi)
  let late = (abs(y - yf) gt tol)*(idx lt k1)*idx
  let kl = vecmax(late)
  let ts = (kl*0.1n - t0 + 1n)*1e9
  let win = (idx gt k0 + 50)*(idx lt k1)
  let over = 100*vecmax(win*(y - yf)*(yf - yi)/abs(yf - yi))/abs(yf - yi)
  echo "settle_ns_$tag = $&ts"
  echo "overshoot_pct_$tag = $&over"

  * skew, B half through copy B and the mirror against A half through copy A, at half swing
  let amid = (ihalf_a[k0] + ihalf_a[k1])/2
  let bmid = (ihalf_b[k0] + ihalf_b[k1])/2
  let ta = 0
  let tb = 0
  meas tran ta when ihalf_a=amid cross=1 from=$&t0
  meas tran tb when ihalf_b=bmid cross=1 from=$&t0
  let skew = (tb - ta)*1e9
  echo "skew_ns_$tag = $&skew"

  * mirror path, output current against copy B, at half swing and to 0.5% of each one's own step
  let cmid = (icopy_b[k0] + icopy_b[k1])/2
  let tc = 0
  meas tran tc when icopy_b=cmid cross=1 from=$&t0
  let mirror_delay = (tb - tc)*1e9
  echo "mirror_delay_ns_$tag = $&mirror_delay"
  let late = (abs(icopy_b - icopy_b[k1]) gt 0.005*abs(icopy_b[k1] - icopy_b[k0]))*(idx lt k1)*idx
  let copy_settle = vecmax(late)*0.1n
  let late = (abs(ihalf_b - ihalf_b[k1]) gt 0.005*abs(ihalf_b[k1] - ihalf_b[k0]))*(idx lt k1)*idx
  let mirror_settle = (vecmax(late)*0.1n - copy_settle)*1e9
  echo "mirror_settle_ns_$tag = $&mirror_settle"
end

* small steps at rest and at both ends of the range
foreach edge 901 1301 1901
  set tag = "mid"
  if $edge = 1301
    set tag = "top"
  end
  if $edge = 1901
    set tag = "bottom"
  end
  let t0 = $edge*1n
  let k0 = floor((t0 - 5n)/0.1n)
  let k1 = floor((t0 + 195n)/0.1n)
  let yi = y[k0]
  let yf = y[k1]
  let win = (idx gt k0 + 50)*(idx lt k1)
  let over = 100*vecmax(win*(y - yf)*(yf - yi)/abs(yf - yi))/abs(yf - yi)
  let tol = 0.005*abs(yf - yi)
  let late = (abs(y - yf) gt tol)*(idx lt k1)*idx
  let ts = (vecmax(late)*0.1n - t0 + 1n)*1e9
  echo "small_overshoot_pct_$tag = $&over"
  echo "small_settle_ns_$tag = $&ts"
end
.endc
.end
