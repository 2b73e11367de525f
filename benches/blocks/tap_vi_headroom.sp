tap_vi saturation margins and IB at both ends of the input range, output held at VT0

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
Vmeas iout hold 0

* DUT
.include ../../cells/tap_vi.spice
XDUT vddt 0 vref vin sgn iout pb pbc nb nbc tap_vi

.control
set num_threads=1
foreach vin 0.8 1.0 1.2
  alter vin dc = $vin
  op
  set tag = "_$vin"
  let ib = @m.xdut.xina.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
  echo "ib_ua$tag = $&ib"
  let margin = (abs(@m.xdut.xtopa1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xtopa1.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
  echo "margin_mv_top_a$tag = $&margin"
  let margin = (abs(@m.xdut.xtopb1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xtopb1.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
  echo "margin_mv_top_b$tag = $&margin"
  let margin = (abs(@m.xdut.xtla.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xtla.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
  echo "margin_mv_tail_a$tag = $&margin"
  let margin = (abs(@m.xdut.xtlb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xtlb.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
  echo "margin_mv_tail_b$tag = $&margin"
  let margin = (abs(@m.xdut.xcpa.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcpa.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
  echo "margin_mv_copy_a$tag = $&margin"
  let margin = (abs(@m.xdut.xcpb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcpb.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
  echo "margin_mv_copy_b$tag = $&margin"
  let margin = (abs(@m.xdut.xina.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xina.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
  echo "margin_mv_in_a$tag = $&margin"
  let margin = (abs(@m.xdut.xinb.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xinb.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
  echo "margin_mv_in_b$tag = $&margin"
  let margin = (abs(@m.xdut.xmin.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmin.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
  echo "margin_mv_mirror_in$tag = $&margin"
  let margin = (abs(@m.xdut.xmout.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmout.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
  echo "margin_mv_mirror_out$tag = $&margin"
  let margin = (abs(@m.xdut.xmfi.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmfi.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
  echo "margin_mv_follower_sink$tag = $&margin"
  let margin = (abs(@m.xdut.xccb.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xccb.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
  echo "margin_mv_copy_b_cascode$tag = $&margin"
  let margin = (abs(@m.xdut.xminc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xminc.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
  echo "margin_mv_mirror_in_cascode$tag = $&margin"
  let margin = (abs(@m.xdut.xmoutc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmoutc.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
  echo "margin_mv_mirror_out_cascode$tag = $&margin"
  let margin = (abs(@m.xdut.xrfn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xrfn1.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
  echo "margin_mv_ref_sink$tag = $&margin"
  let margin = (abs(@m.xdut.xrfc1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xrfc1.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
  echo "margin_mv_ref_cascode$tag = $&margin"
  let pg = v(xdut.pg)
  let md = v(xdut.md)
  echo "pg_v$tag = $&pg"
  echo "md_v$tag = $&md"
end
.endc
.end
