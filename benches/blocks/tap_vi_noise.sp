tap_vi output current noise at rest

* OPTIONS
.option reltol=1e-5 abstol=1e-14

* PARAMETERS
.param vref=1.0 ib=4.5u ibias_unit=1u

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

* VT0 REPLICA AND OUTPUT HOLD
XREP vddb vref vt0r 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Irep vt0r 0 {ib}
Evt0 vt0 0 vt0r 0 1
Vhold vt0 hold 0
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

* CURRENT SENSE
Hsense isense 0 vmeas 1

* DUT
.include ../../cells/tap_vi.spice
XDUT vddt 0 vref vin sgn iout pb pbc nb nbc tap_vi

.control
set num_threads=1
noise v(isense) vin dec 20 1k 50meg 1
setplot noise1
let k = 0
let f = frequency
let n1m = 0
let iref = 0
let kk = length(f) - 1
while k < length(f)
  if f[k] ge 1e6
    let n1m = onoise_spectrum[k]
    let iref = inoise_spectrum[k]
    break
  end
  let k = k + 1
end
let out_pa = n1m*1e12
let in_nv = iref*1e9
echo "out_noise_pa_rthz = $&out_pa"
echo "in_noise_nv_rthz = $&in_nv"
setplot noise2
let tot_pa = onoise_total*1e12
let tot_in_uv = inoise_total*1e6
echo "out_noise_pa_rms = $&tot_pa"
echo "in_noise_uv_rms = $&tot_in_uv"
print all
.endc
.end
