tap_vi local loops, closed-loop responses from VIN to each copy current and Tian return ratios at the input drains

* OPTIONS
.option reltol=1e-5 abstol=1e-14

* PARAMETERS
.param vref=1.0 ib=4.5u ibias_unit=1u rload=50k cload=20f vin_dc=1.0 vin_ac=1 sgn_v=0
.param tian_v_da=0 tian_i_da=0 tian_v_db=0 tian_i_db=0

* SOURCES
Vddtap vddt 0 {vdd}
Vddbias vddb 0 {vdd}
Vref vref 0 {vref}
Vin vin 0 dc {vin_dc} ac {vin_ac}
Vsgn sgn 0 {sgn_v}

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
* blockrun reads the cell with a Tian probe at each input drain: XLSA's gate moves to DA_tian
* behind Vtian_da and Itian_da, and XLSB's to DB_tian. At zero the probes close the loops.
.tian ../../cells/tap_vi.spice DA=XLSA DB=XLSB
XDUT vddt 0 vref vin sgn iout pb pbc nb nbc tap_vi

.control
set num_threads=1
save v(xdut.zca) v(xdut.zcb)
* Each copy current is read across its source resistor. The peaking of each copy current over its low-frequency value is converted to the phase
* margin of the equivalent two-pole loop. No peaking reads as 65.5 degrees, its lower bound.
let worst_pm = 90
let worst_tian = 180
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
  alterparam rload = $rl
  alterparam vin_dc = $vi
  reset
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

* TIAN PROBES
* Each loop is driven at its break by a unit voltage and then a unit current with VIN quiet, and
* the return ratio is (Tv Ti - 1)/(Tv + Ti + 2). The stand-in is 25 kOhm, inside the ladder's
* swing in every state. The margin is 180 degrees plus the phase where the ratio falls through one.
op
let vsup = v(vddt)
set vsupv = $&vsup
alterparam vin_ac = 0
alterparam rload = 25k
foreach sgnv 0 1
  set level = low
  alterparam sgn_v = 0
  if $sgnv = 1
    set level = high
    alterparam sgn_v = $vsupv
  end
  foreach vi 0.8 1.0 1.2
    alterparam vin_dc = $vi
    foreach side a b
      alterparam tian_v_d$side = 1
      reset
      ac dec 40 1e5 5e9
      let tv = -v(xdut.d$side)/v(xdut.d{$side}_tian)
      set vplot = $curplot
      alterparam tian_v_d$side = 0
      alterparam tian_i_d$side = 1
      reset
      ac dec 40 1e5 5e9
      alterparam tian_i_d$side = 0
      let ib = v.xdut.vtian_d{$side}#branch
      let ti = -ib/(1 + ib)
      let tv = {$vplot}.tv
      let t = (tv*ti - 1)/(tv + ti + 2)
      let mag = abs(t)
      let ph = cph(t)*180/pi
      let ph = ph - 360*floor(ph[0]/360 + 0.5)
      let f = frequency
      let k = length(mag) - 2
      let found = 0
      while k ge 0
        if mag[k] ge 1
          if mag[k+1] lt 1
            let found = 1
            break
          end
        end
        let k = k - 1
      end
      let ugf = 0
      let pm = -180
      if found = 1
        let x = ln(mag[k])/(ln(mag[k]) - ln(mag[k+1]))
        let ugf = exp(ln(f[k]) + x*ln(f[k+1]/f[k]))/1e6
        let pc = ph[k] + x*(ph[k+1] - ph[k]) + 360
        let pm = pc - 360*floor(pc/360) - 180
      end
      set tag = "tian_{$side}_{$level}_{$vi}"
      echo "ugf_mhz_$tag = $&ugf"
      echo "pm_deg_$tag = $&pm"
      if pm < worst_tian
        let worst_tian = pm
      end
    end
  end
end
echo "pm_deg_tian_worst = $&worst_tian"
.endc
.end
