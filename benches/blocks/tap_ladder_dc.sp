tap_ladder division, swing, output resistance and settling

* OPTIONS
.option reltol=1e-6

* PARAMETERS
.param vref=1.0 ib=3.5u

* SOURCES
vdd vdd 0 {vdd}
vrefs ref 0 {vref}

* VT0 replica: a tap input device at IB sets the SUM and DUMP level at this corner
xrep vdd ref vt0 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
irep vt0 0 {ib}
esum sumx 0 vt0 0 1
edump dumpx 0 vt0 0 1

* DUT
* One ladder for each code and input current, so that a single operating point serves them all
.include ../../cells/tap_ladder.spice

* input 6u
ip6_m0 0 in_p6_m0 6u
vs_p6_m0 sum_p6_m0 sumx 0
vd_p6_m0 dump_p6_m0 dumpx 0
xp6_m0 vdd 0 0 0 0 in_p6_m0 sum_p6_m0 dump_p6_m0 tap_ladder
ip6_m1 0 in_p6_m1 6u
vs_p6_m1 sum_p6_m1 sumx 0
vd_p6_m1 dump_p6_m1 dumpx 0
xp6_m1 vdd 0 vdd 0 0 in_p6_m1 sum_p6_m1 dump_p6_m1 tap_ladder
ip6_m2 0 in_p6_m2 6u
vs_p6_m2 sum_p6_m2 sumx 0
vd_p6_m2 dump_p6_m2 dumpx 0
xp6_m2 vdd 0 0 vdd 0 in_p6_m2 sum_p6_m2 dump_p6_m2 tap_ladder
ip6_m3 0 in_p6_m3 6u
vs_p6_m3 sum_p6_m3 sumx 0
vd_p6_m3 dump_p6_m3 dumpx 0
xp6_m3 vdd 0 vdd vdd 0 in_p6_m3 sum_p6_m3 dump_p6_m3 tap_ladder
ip6_m4 0 in_p6_m4 6u
vs_p6_m4 sum_p6_m4 sumx 0
vd_p6_m4 dump_p6_m4 dumpx 0
xp6_m4 vdd 0 0 0 vdd in_p6_m4 sum_p6_m4 dump_p6_m4 tap_ladder
ip6_m5 0 in_p6_m5 6u
vs_p6_m5 sum_p6_m5 sumx 0
vd_p6_m5 dump_p6_m5 dumpx 0
xp6_m5 vdd 0 vdd 0 vdd in_p6_m5 sum_p6_m5 dump_p6_m5 tap_ladder
ip6_m6 0 in_p6_m6 6u
vs_p6_m6 sum_p6_m6 sumx 0
vd_p6_m6 dump_p6_m6 dumpx 0
xp6_m6 vdd 0 0 vdd vdd in_p6_m6 sum_p6_m6 dump_p6_m6 tap_ladder
ip6_m7 0 in_p6_m7 6u
vs_p6_m7 sum_p6_m7 sumx 0
vd_p6_m7 dump_p6_m7 dumpx 0
xp6_m7 vdd 0 vdd vdd vdd in_p6_m7 sum_p6_m7 dump_p6_m7 tap_ladder

* input 10n
iz_m0 0 in_z_m0 10n
vs_z_m0 sum_z_m0 sumx 0
vd_z_m0 dump_z_m0 dumpx 0
xz_m0 vdd 0 0 0 0 in_z_m0 sum_z_m0 dump_z_m0 tap_ladder
iz_m1 0 in_z_m1 10n
vs_z_m1 sum_z_m1 sumx 0
vd_z_m1 dump_z_m1 dumpx 0
xz_m1 vdd 0 vdd 0 0 in_z_m1 sum_z_m1 dump_z_m1 tap_ladder
iz_m2 0 in_z_m2 10n
vs_z_m2 sum_z_m2 sumx 0
vd_z_m2 dump_z_m2 dumpx 0
xz_m2 vdd 0 0 vdd 0 in_z_m2 sum_z_m2 dump_z_m2 tap_ladder
iz_m3 0 in_z_m3 10n
vs_z_m3 sum_z_m3 sumx 0
vd_z_m3 dump_z_m3 dumpx 0
xz_m3 vdd 0 vdd vdd 0 in_z_m3 sum_z_m3 dump_z_m3 tap_ladder
iz_m4 0 in_z_m4 10n
vs_z_m4 sum_z_m4 sumx 0
vd_z_m4 dump_z_m4 dumpx 0
xz_m4 vdd 0 0 0 vdd in_z_m4 sum_z_m4 dump_z_m4 tap_ladder
iz_m5 0 in_z_m5 10n
vs_z_m5 sum_z_m5 sumx 0
vd_z_m5 dump_z_m5 dumpx 0
xz_m5 vdd 0 vdd 0 vdd in_z_m5 sum_z_m5 dump_z_m5 tap_ladder
iz_m6 0 in_z_m6 10n
vs_z_m6 sum_z_m6 sumx 0
vd_z_m6 dump_z_m6 dumpx 0
xz_m6 vdd 0 0 vdd vdd in_z_m6 sum_z_m6 dump_z_m6 tap_ladder
iz_m7 0 in_z_m7 10n
vs_z_m7 sum_z_m7 sumx 0
vd_z_m7 dump_z_m7 dumpx 0
xz_m7 vdd 0 vdd vdd vdd in_z_m7 sum_z_m7 dump_z_m7 tap_ladder

* input -6u
in6_m0 0 in_n6_m0 -6u
vs_n6_m0 sum_n6_m0 sumx 0
vd_n6_m0 dump_n6_m0 dumpx 0
xn6_m0 vdd 0 0 0 0 in_n6_m0 sum_n6_m0 dump_n6_m0 tap_ladder
in6_m1 0 in_n6_m1 -6u
vs_n6_m1 sum_n6_m1 sumx 0
vd_n6_m1 dump_n6_m1 dumpx 0
xn6_m1 vdd 0 vdd 0 0 in_n6_m1 sum_n6_m1 dump_n6_m1 tap_ladder
in6_m2 0 in_n6_m2 -6u
vs_n6_m2 sum_n6_m2 sumx 0
vd_n6_m2 dump_n6_m2 dumpx 0
xn6_m2 vdd 0 0 vdd 0 in_n6_m2 sum_n6_m2 dump_n6_m2 tap_ladder
in6_m3 0 in_n6_m3 -6u
vs_n6_m3 sum_n6_m3 sumx 0
vd_n6_m3 dump_n6_m3 dumpx 0
xn6_m3 vdd 0 vdd vdd 0 in_n6_m3 sum_n6_m3 dump_n6_m3 tap_ladder
in6_m4 0 in_n6_m4 -6u
vs_n6_m4 sum_n6_m4 sumx 0
vd_n6_m4 dump_n6_m4 dumpx 0
xn6_m4 vdd 0 0 0 vdd in_n6_m4 sum_n6_m4 dump_n6_m4 tap_ladder
in6_m5 0 in_n6_m5 -6u
vs_n6_m5 sum_n6_m5 sumx 0
vd_n6_m5 dump_n6_m5 dumpx 0
xn6_m5 vdd 0 vdd 0 vdd in_n6_m5 sum_n6_m5 dump_n6_m5 tap_ladder
in6_m6 0 in_n6_m6 -6u
vs_n6_m6 sum_n6_m6 sumx 0
vd_n6_m6 dump_n6_m6 dumpx 0
xn6_m6 vdd 0 0 vdd vdd in_n6_m6 sum_n6_m6 dump_n6_m6 tap_ladder
in6_m7 0 in_n6_m7 -6u
vs_n6_m7 sum_n6_m7 sumx 0
vd_n6_m7 dump_n6_m7 dumpx 0
xn6_m7 vdd 0 vdd vdd vdd in_n6_m7 sum_n6_m7 dump_n6_m7 tap_ladder

* output resistance from SUM with IN open, codes 7 and 0
vs_r7 sum_r7 sumx 0 ac 1
vd_r7 dump_r7 dumpx 0
xr7 vdd 0 vdd vdd vdd in_r7 sum_r7 dump_r7 tap_ladder
vs_r0 sum_r0 sumx 0 ac 1
vd_r0 dump_r0 dumpx 0
xr0 vdd 0 0 0 0 in_r0 sum_r0 dump_r0 tap_ladder

* 8 uA step at code 7 through the tap mirror's drain capacitance
istep 0 in_step pwl(0 -4u 5n -4u 6n 4u)
ctap in_step 0 20f
vs_step sum_step sumx 0
vd_step dump_step dumpx 0
xstep vdd 0 vdd vdd vdd in_step sum_step dump_step tap_ladder

.control
set num_threads=1

* RATIO PER CODE
op
let vt0v = v(vt0)
echo "vt0_v = $&vt0v"
let worst_p6 = 0
let worst_z = 0
let worst_n6 = 0
let ratio = i(vs_p6_m0)/6u
echo "ratio_p6_m0 = $&ratio"
let err = 100*(ratio - 0/8)/(7/8)
if abs(err) > abs(worst_p6)
  let worst_p6 = err
end
let ratio = i(vs_p6_m1)/6u
echo "ratio_p6_m1 = $&ratio"
let err = 100*(ratio - 1/8)/(7/8)
if abs(err) > abs(worst_p6)
  let worst_p6 = err
end
let ratio = i(vs_p6_m2)/6u
echo "ratio_p6_m2 = $&ratio"
let err = 100*(ratio - 2/8)/(7/8)
if abs(err) > abs(worst_p6)
  let worst_p6 = err
end
let ratio = i(vs_p6_m3)/6u
echo "ratio_p6_m3 = $&ratio"
let err = 100*(ratio - 3/8)/(7/8)
if abs(err) > abs(worst_p6)
  let worst_p6 = err
end
let ratio = i(vs_p6_m4)/6u
echo "ratio_p6_m4 = $&ratio"
let err = 100*(ratio - 4/8)/(7/8)
if abs(err) > abs(worst_p6)
  let worst_p6 = err
end
let ratio = i(vs_p6_m5)/6u
echo "ratio_p6_m5 = $&ratio"
let err = 100*(ratio - 5/8)/(7/8)
if abs(err) > abs(worst_p6)
  let worst_p6 = err
end
let ratio = i(vs_p6_m6)/6u
echo "ratio_p6_m6 = $&ratio"
let err = 100*(ratio - 6/8)/(7/8)
if abs(err) > abs(worst_p6)
  let worst_p6 = err
end
let ratio = i(vs_p6_m7)/6u
echo "ratio_p6_m7 = $&ratio"
let err = 100*(ratio - 7/8)/(7/8)
if abs(err) > abs(worst_p6)
  let worst_p6 = err
end
let ratio = i(vs_z_m0)/10n
echo "ratio_z_m0 = $&ratio"
let err = 100*(ratio - 0/8)/(7/8)
if abs(err) > abs(worst_z)
  let worst_z = err
end
let ratio = i(vs_z_m1)/10n
echo "ratio_z_m1 = $&ratio"
let err = 100*(ratio - 1/8)/(7/8)
if abs(err) > abs(worst_z)
  let worst_z = err
end
let ratio = i(vs_z_m2)/10n
echo "ratio_z_m2 = $&ratio"
let err = 100*(ratio - 2/8)/(7/8)
if abs(err) > abs(worst_z)
  let worst_z = err
end
let ratio = i(vs_z_m3)/10n
echo "ratio_z_m3 = $&ratio"
let err = 100*(ratio - 3/8)/(7/8)
if abs(err) > abs(worst_z)
  let worst_z = err
end
let ratio = i(vs_z_m4)/10n
echo "ratio_z_m4 = $&ratio"
let err = 100*(ratio - 4/8)/(7/8)
if abs(err) > abs(worst_z)
  let worst_z = err
end
let ratio = i(vs_z_m5)/10n
echo "ratio_z_m5 = $&ratio"
let err = 100*(ratio - 5/8)/(7/8)
if abs(err) > abs(worst_z)
  let worst_z = err
end
let ratio = i(vs_z_m6)/10n
echo "ratio_z_m6 = $&ratio"
let err = 100*(ratio - 6/8)/(7/8)
if abs(err) > abs(worst_z)
  let worst_z = err
end
let ratio = i(vs_z_m7)/10n
echo "ratio_z_m7 = $&ratio"
let err = 100*(ratio - 7/8)/(7/8)
if abs(err) > abs(worst_z)
  let worst_z = err
end
let ratio = i(vs_n6_m0)/-6u
echo "ratio_n6_m0 = $&ratio"
let err = 100*(ratio - 0/8)/(7/8)
if abs(err) > abs(worst_n6)
  let worst_n6 = err
end
let ratio = i(vs_n6_m1)/-6u
echo "ratio_n6_m1 = $&ratio"
let err = 100*(ratio - 1/8)/(7/8)
if abs(err) > abs(worst_n6)
  let worst_n6 = err
end
let ratio = i(vs_n6_m2)/-6u
echo "ratio_n6_m2 = $&ratio"
let err = 100*(ratio - 2/8)/(7/8)
if abs(err) > abs(worst_n6)
  let worst_n6 = err
end
let ratio = i(vs_n6_m3)/-6u
echo "ratio_n6_m3 = $&ratio"
let err = 100*(ratio - 3/8)/(7/8)
if abs(err) > abs(worst_n6)
  let worst_n6 = err
end
let ratio = i(vs_n6_m4)/-6u
echo "ratio_n6_m4 = $&ratio"
let err = 100*(ratio - 4/8)/(7/8)
if abs(err) > abs(worst_n6)
  let worst_n6 = err
end
let ratio = i(vs_n6_m5)/-6u
echo "ratio_n6_m5 = $&ratio"
let err = 100*(ratio - 5/8)/(7/8)
if abs(err) > abs(worst_n6)
  let worst_n6 = err
end
let ratio = i(vs_n6_m6)/-6u
echo "ratio_n6_m6 = $&ratio"
let err = 100*(ratio - 6/8)/(7/8)
if abs(err) > abs(worst_n6)
  let worst_n6 = err
end
let ratio = i(vs_n6_m7)/-6u
echo "ratio_n6_m7 = $&ratio"
let err = 100*(ratio - 7/8)/(7/8)
if abs(err) > abs(worst_n6)
  let worst_n6 = err
end
echo "ratio_err_p6_pct = $&worst_p6"
echo "ratio_err_z_pct = $&worst_z"
echo "ratio_err_n6_pct = $&worst_n6"

* INPUT SWING AT CODE 7
let swing_p6 = 1000*(v(in_p6_m7) - v(vt0))
let swing_n6 = 1000*(v(in_n6_m7) - v(vt0))
echo "vin_swing_p6_mv = $&swing_p6"
echo "vin_swing_n6_mv = $&swing_n6"

* OUTPUT RESISTANCE FROM SUM
ac lin 1 1 1
let rout7 = 1/mag(i(vs_r7))
let rout0 = 1/mag(i(vs_r0))
echo "rout_m7_ohm = $&rout7"
echo "rout_m0_ohm = $&rout0"

* SETTLING TO 0.1%
tran 10p 60n
let isum = i(vs_step)
let ifinal = isum[length(isum) - 1]
let band = 1e-3*(7/8)*8e-6
let excess = abs(isum - ifinal) - band
meas tran tlast when excess=0 cross=last
let tsettle = (tlast - 5e-9)*1e9
echo "settle_ns = $&tsettle"
let step_ua = (ifinal - isum[0])*1e6
echo "isum_step_ua = $&step_ua"
.endc
.end
