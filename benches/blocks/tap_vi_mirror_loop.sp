tap_vi mirror loop, Tian probe at the mirror gate PG

* OPTIONS
.option reltol=1e-5 abstol=1e-13

* PARAMETERS
.param vref=1.0 ib=4.5u ibias_unit=1u rload=50k cload=20f
.param vin_dc=1.0 tian_v_pg=0 tian_i_pg=0

* SOURCES
Vddtap vddt 0 {vdd}
Vddbias vddb 0 {vdd}
Vref vref 0 {vref}
Vin vin 0 {vin_dc}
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
Rload iout vt0 {rload}
Cload iout 0 {cload}

* DUT
* tools/blockrun.py includes a copy of the cell with the mirror pfets and their cascodes gated from
* PG_tian and the probe (Vtian_pg from PG to PG_tian, Itian_pg into PG_tian) across the break.
.tian ../../cells/tap_vi.spice PG=XMIN,XMINC,XMOUT,XMOUTC
XDUT vddt 0 vref vin sgn iout pb pbc nb nbc tap_vi

.control
set num_threads=1
let pm_worst = 180
foreach vin 0.8 1.0 1.2
  alterparam vin_dc = $vin

  * voltage run
  alterparam tian_v_pg = 1
  alterparam tian_i_pg = 0
  reset
  ac dec 40 10k 5g
  let tv = -v(xdut.pg)/v(xdut.pg_tian)
  set vplot = $curplot

  * current run
  alterparam tian_v_pg = 0
  alterparam tian_i_pg = 1
  reset
  ac dec 40 10k 5g
  let ti = -i(v.xdut.vtian_pg)/(1 + i(v.xdut.vtian_pg))
  let tv = {$vplot}.tv

  * return ratio, unity crossing and margin
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tmag = mag(t)
  let tph = 180/pi*cph(t)
  meas ac fu when tmag=1 fall=last
  meas ac phu find tph at=fu
  let pm = 180 + phu
  if pm > 180
    let pm = pm - 360
  end
  if pm <= -180
    let pm = pm + 360
  end
  let ugf = fu/1e6
  let dc_gain_db = db(tmag[0])
  echo "pm_deg_$vin = $&pm"
  echo "ugf_mhz_$vin = $&ugf"
  echo "loop_gain_db_$vin = $&dc_gain_db"
  if pm < pm_worst
    let pm_worst = pm
  end
  setplot const
end
echo "pm_deg_worst = $&pm_worst"
.endc
.end
