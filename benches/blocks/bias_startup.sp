bias start-up from supply and IBIAS ramps

* OPTIONS
.option reltol=1e-4

* PARAMETERS
.param vref=1.0 iref=10u

* RIG
* One bias block with its own supply ramp, IBIAS source and bus loads (3 pF, VFG 0.5 pF because
* only the summing stage's follower gates load it)
.subckt rig tsup=0.1u tbias0=0 tbias1=0.1u
vsup vdd 0 pwl(0 0 {tsup} {vdd})
vrefs ref 0 pwl(0 0 {tsup} {vref})
ibias vdd ib pwl(0 0 {tbias0} 0 {tbias1} {iref})
rib vdd ib 10meg

xdut vdd 0 ib ref pb pbc nb nbc vfg bias

cnb nb 0 3p
cnbc nbc 0 3p
cpb pb 0 3p
cpbc pbc 0 3p
cvfg vfg 0 0.5p
.ends rig

* DUT
.include ../../cells/bias.spice
* fast supply and IBIAS ramp together in 0.1 us
xfast rig tsup=0.1u tbias0=0 tbias1=0.1u
* slow supply and IBIAS ramp together in 10 us
xslow rig tsup=10u tbias0=0 tbias1=10u
* IBIAS arrives 1 us after a 0.1 us supply ramp
xlate rig tsup=0.1u tbias0=1u tbias1=1.1u

.control
set num_threads=1
tran 2n 20u

* FAST SUPPLY AND IBIAS RAMP TOGETHER IN 0.1 US, TIME AFTER THE LAST RAMP ENDS
let worst = 0
let wave = v(xfast.nb)
let final = wave[length(wave) - 1]
let excess = abs(wave - final) - 0.01*abs(final)
meas tran tlast when excess=0 cross=last
let settle = (tlast - 0.1e-6)*1e6
echo "settle_us_fast_nb = $&settle"
echo "final_v_fast_nb = $&final"
if settle > worst
  let worst = settle
end
let wave = v(xfast.nbc)
let final = wave[length(wave) - 1]
let excess = abs(wave - final) - 0.01*abs(final)
meas tran tlast when excess=0 cross=last
let settle = (tlast - 0.1e-6)*1e6
echo "settle_us_fast_nbc = $&settle"
echo "final_v_fast_nbc = $&final"
if settle > worst
  let worst = settle
end
let wave = v(xfast.pb)
let final = wave[length(wave) - 1]
let excess = abs(wave - final) - 0.01*abs(final)
meas tran tlast when excess=0 cross=last
let settle = (tlast - 0.1e-6)*1e6
echo "settle_us_fast_pb = $&settle"
echo "final_v_fast_pb = $&final"
if settle > worst
  let worst = settle
end
let wave = v(xfast.pbc)
let final = wave[length(wave) - 1]
let excess = abs(wave - final) - 0.01*abs(final)
meas tran tlast when excess=0 cross=last
let settle = (tlast - 0.1e-6)*1e6
echo "settle_us_fast_pbc = $&settle"
echo "final_v_fast_pbc = $&final"
if settle > worst
  let worst = settle
end
let wave = v(xfast.vfg)
let final = wave[length(wave) - 1]
let excess = abs(wave - final) - 0.01*abs(final)
meas tran tlast when excess=0 cross=last
let settle = (tlast - 0.1e-6)*1e6
echo "settle_us_fast_vfg = $&settle"
echo "final_v_fast_vfg = $&final"
if settle > worst
  let worst = settle
end
echo "settle_us_fast = $&worst"

* SLOW SUPPLY AND IBIAS RAMP TOGETHER IN 10 US, TIME AFTER THE LAST RAMP ENDS
let worst = 0
let wave = v(xslow.nb)
let final = wave[length(wave) - 1]
let excess = abs(wave - final) - 0.01*abs(final)
meas tran tlast when excess=0 cross=last
let settle = (tlast - 10e-6)*1e6
echo "settle_us_slow_nb = $&settle"
echo "final_v_slow_nb = $&final"
if settle > worst
  let worst = settle
end
let wave = v(xslow.nbc)
let final = wave[length(wave) - 1]
let excess = abs(wave - final) - 0.01*abs(final)
meas tran tlast when excess=0 cross=last
let settle = (tlast - 10e-6)*1e6
echo "settle_us_slow_nbc = $&settle"
echo "final_v_slow_nbc = $&final"
if settle > worst
  let worst = settle
end
let wave = v(xslow.pb)
let final = wave[length(wave) - 1]
let excess = abs(wave - final) - 0.01*abs(final)
meas tran tlast when excess=0 cross=last
let settle = (tlast - 10e-6)*1e6
echo "settle_us_slow_pb = $&settle"
echo "final_v_slow_pb = $&final"
if settle > worst
  let worst = settle
end
let wave = v(xslow.pbc)
let final = wave[length(wave) - 1]
let excess = abs(wave - final) - 0.01*abs(final)
meas tran tlast when excess=0 cross=last
let settle = (tlast - 10e-6)*1e6
echo "settle_us_slow_pbc = $&settle"
echo "final_v_slow_pbc = $&final"
if settle > worst
  let worst = settle
end
let wave = v(xslow.vfg)
let final = wave[length(wave) - 1]
let excess = abs(wave - final) - 0.01*abs(final)
meas tran tlast when excess=0 cross=last
let settle = (tlast - 10e-6)*1e6
echo "settle_us_slow_vfg = $&settle"
echo "final_v_slow_vfg = $&final"
if settle > worst
  let worst = settle
end
echo "settle_us_slow = $&worst"

* IBIAS ARRIVES 1 US AFTER A 0.1 US SUPPLY RAMP, TIME AFTER THE LAST RAMP ENDS
let worst = 0
let wave = v(xlate.nb)
let final = wave[length(wave) - 1]
let excess = abs(wave - final) - 0.01*abs(final)
meas tran tlast when excess=0 cross=last
let settle = (tlast - 1.1e-6)*1e6
echo "settle_us_late_nb = $&settle"
echo "final_v_late_nb = $&final"
if settle > worst
  let worst = settle
end
let wave = v(xlate.nbc)
let final = wave[length(wave) - 1]
let excess = abs(wave - final) - 0.01*abs(final)
meas tran tlast when excess=0 cross=last
let settle = (tlast - 1.1e-6)*1e6
echo "settle_us_late_nbc = $&settle"
echo "final_v_late_nbc = $&final"
if settle > worst
  let worst = settle
end
let wave = v(xlate.pb)
let final = wave[length(wave) - 1]
let excess = abs(wave - final) - 0.01*abs(final)
meas tran tlast when excess=0 cross=last
let settle = (tlast - 1.1e-6)*1e6
echo "settle_us_late_pb = $&settle"
echo "final_v_late_pb = $&final"
if settle > worst
  let worst = settle
end
let wave = v(xlate.pbc)
let final = wave[length(wave) - 1]
let excess = abs(wave - final) - 0.01*abs(final)
meas tran tlast when excess=0 cross=last
let settle = (tlast - 1.1e-6)*1e6
echo "settle_us_late_pbc = $&settle"
echo "final_v_late_pbc = $&final"
if settle > worst
  let worst = settle
end
let wave = v(xlate.vfg)
let final = wave[length(wave) - 1]
let excess = abs(wave - final) - 0.01*abs(final)
meas tran tlast when excess=0 cross=last
let settle = (tlast - 1.1e-6)*1e6
echo "settle_us_late_vfg = $&settle"
echo "final_v_late_vfg = $&final"
if settle > worst
  let worst = settle
end
echo "settle_us_late = $&worst"

.endc
.end
