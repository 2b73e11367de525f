sum_stage transimpedance against two bare RT units

* OPTIONS
.option gmin=1e-15

* PARAMETERS
.param vref=1.0 vocm=0.9 ib=4.5u rlad=3k

* SUPPLIES
Vdd vdd 0 {vdd}
Vocm vocm 0 {vocm}
Vref vref 0 {vref}

* BIAS BUS
* One unit of each bus line, each fed from an ideal 1 uA
Ipb pb 0 1u
Xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vpbc_source pbc_source 0 {vdd-0.3}
Ipbc pbc 0 1u
Xpbc pbc pbc pbc_source vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Inb vdd nb 1u
Xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vnbc_source nbc_source 0 0.25
Inbc vdd nbc 1u
Xnbc nbc nbc nbc_source 0 sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VT0 AND VFG
* VT0 is a tap input device at IB, buffered so that the ladder stand-ins do not load it
Xtap vdd vref vt0_tap 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Itap vt0_tap 0 {ib}
Evt0 vt0 0 vt0_tap 0 1
Ifg vdd vfg_raw 5u
Xfg vfg_raw vfg_raw vt0 0 sky130_fd_pr__nfet_01v8_lvt W=6 L=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xrfg vfg_raw vfg 0 sky130_fd_pr__res_high_po W=0.69 L=13.14
Xcfg vfg 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* FORCE
* The nine ladders on SUM and DUMP stand in as a resistor to VT0
Isum 0 sum dc 0
Rsum sum vt0 {rlad}
Rdump dump vt0 {rlad}

* DUT
Xdut vdd 0 vocm sum dump out pb pbc nb nbc vfg sum_stage
.include ../cells/sum_stage.spice
Rload out adc 1k
Cload adc 0 1p

* RT UNITS
* Two bare units at the stage's own level give RT at the corner
Iunits 0 unit_top 10u
Xunit1 unit_top unit_mid 0 sky130_fd_pr__res_high_po W=0.69 L=13.14
Xunit2 unit_mid unit_bottom 0 sky130_fd_pr__res_high_po W=0.69 L=13.14
Vunits unit_bottom 0 {vocm}

.control
set num_threads=1
op
let rt_units = (v(unit_top) - v(unit_bottom)) / 10u
set rt_units = $&rt_units

* SLOPE
* Least-squares slope of OUT over nine currents into SUM from -40 to +40 uA
dc Isum -40u 40u 10u
let current = "i-sweep"
let mean_current = mean(current)
let mean_out = mean(v(out))
let slope = mean((current - mean_current) * (v(out) - mean_out)) / mean((current - mean_current) * (current - mean_current))
* The stage inverts, OUT - VOCM = -RT I(SUM), so -slope is compared with the two units
let signed_pct = 100 * (-slope / $rt_units - 1)
let error_pct = abs(signed_pct)
let rt_units_kohm = $rt_units / 1e3
let slope_kohm = slope / 1e3
echo "rt_units_kohm = $&rt_units_kohm"
echo "slope_kohm = $&slope_kohm"
echo "signed_error_pct = $&signed_pct"
echo "error_pct = $&error_pct"
.endc

.end
