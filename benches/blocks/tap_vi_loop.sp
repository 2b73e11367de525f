tap_vi local loops, closed-loop response from VIN to each half's copy current

* OPTIONS
.option reltol=1e-5 abstol=1e-14

* PARAMETERS
.param vref=1.0 ib=4.5u ibias_unit=1u rload=50k cload=20f

* SOURCES
Vddtap vddt 0 {vdd}
Vddbias vddb 0 {vdd}
Vref vref 0 {vref}
Vin vin 0 dc {vref} ac 1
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
save v(xdut.zca) v(xdut.zcb)
* Each copy current is read across its source resistor. The peaking of each copy current over its low-frequency value is converted to the phase
* margin of the equivalent two-pole loop. No peaking reads as 65.5 degrees, its lower bound.
let worst_pm = 90
* The ladder spans about 25 to 60 kOhm over its swing, VT0 - 0.15 to VT0 + 0.35 V, so the
* larger stand-ins are run only where IOUT stays inside that range: with SGN low the tap sinks
* above VREF and sources below it, so 50 kOhm runs at VIN = 0.8 V, where IOUT rises.
foreach state 1 2 3 4 5 6
  set rl = 25k
  set vi = 0.8
  if $state = 2
    set vi = 1.0
  end
  if $state = 3
    set vi = 1.2
  end
  if $state = 4
    set rl = 50k
    set vi = 1.0
  end
  if $state = 5
    set rl = 50k
    set vi = 0.8
  end
  if $state = 6
    set rl = 80k
    set vi = 1.0
  end
  alter rload $rl
  alter vin dc = $vi
    foreach half 1 2
      ac dec 40 1e5 2e9
      if $half = 1
        let h = abs(v(xdut.zca))
      else
        let h = abs(v(xdut.zcb))
      end
      let hn = h/h[0]
      let mp = vecmax(hn)
      let f = frequency
      let k = 0
      let f3 = 0
      while k < length(hn)
        if hn[k] < 0.7071
          let f3 = f[k]
          break
        end
        let k = k + 1
      end
      let pm = 65.5
      if mp > 1.0001
        let zeta = sqrt((1 - sqrt(1 - 1/(mp*mp)))/2)
        let pm = 180/pi*atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta*zeta))
      end
      let pkdb = 20*log10(mp)
      let f3m = f3/1e6
      set side = a
      if $half = 2
        set side = b
      end
      set tag = "{$side}_{$rl}_{$vi}"
      echo "peak_db_$tag = $&pkdb"
      echo "f3db_mhz_$tag = $&f3m"
      echo "pm_deg_$tag = $&pm"
      if pm < worst_pm
        let worst_pm = pm
      end
  end
end
echo "pm_deg_worst = $&worst_pm"
.endc
.end
