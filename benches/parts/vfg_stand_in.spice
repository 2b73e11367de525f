* VT0 AND VFG STAND-IN FOR THE SUMMING STAGE'S BLOCK BENCHES
* VT0 from a tap input device at IB, VFG from the summing stage's follower unit at VT0, so the
* unit here must stay the one drawn in cells/sum_stage.spice and cells/bias.spice.
VREF vref 0 {vref}
XTAP vdd vref vt0_tap 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
ITAP vt0_tap 0 4.5u
EVT0 vt0 0 vt0_tap 0 1
IFG vdd vfg_r 5u
XFG vfg_r vfg_r vt0 0 sky130_fd_pr__nfet_01v8_lvt W=6 L=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* VFG leaves the bias block through an RC filter
XRFG vfg_r vfg 0 sky130_fd_pr__res_high_po W=0.69 L=13.14
XCFG vfg 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22
