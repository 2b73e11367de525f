.subckt tap_vi VDD VSS VREF VIN SGN IOUT PB PBC NB NBC

* SIGN INVERTER
XINVN SGNB SGN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINVP SGNB SGN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* POLARITY SWAP
XSWAN VA SGNB VIN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWAP VA SGN VIN VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSWBN VB SGNB VREF VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWBP VB SGN VREF VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSWCN VB SGN VIN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWCP VB SGNB VIN VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSWDN VA SGN VREF VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWDP VA SGNB VREF VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TOP SOURCES
* Pfet current does not scale with W here, so IB is built from whole PB units:
* three in parallel and a series pair for the last half unit.
XTOPA1 TA PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTOPA2 TA PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTOPA3 TA PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTOPA4 TAH PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTOPA5 TA PB TAH VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTOPCA1 DA PBC TA VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTOPCA2 DA PBC TA VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTOPCA3 DA PBC TA VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTOPCA4 DA PBC TA VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

XTOPB1 TB PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTOPB2 TB PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTOPB3 TB PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTOPB4 TBH PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTOPB5 TB PB TBH VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTOPCB1 DB PBC TB VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTOPCB2 DB PBC TB VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTOPCB3 DB PBC TB VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTOPCB4 DB PBC TB VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT PAIR
XINA DA VA SA VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same device as the VT0 replica
XINB DB VB SB VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* RDEG
XRD1 SA RD1 VSS sky130_fd_pr__res_high_po W=0.69 L=16.9
XRD2 RD1 RD2 VSS sky130_fd_pr__res_high_po W=0.69 L=16.9
XRD3 RD2 RD3 VSS sky130_fd_pr__res_high_po W=0.69 L=16.9
XRD4 RD3 RD4 VSS sky130_fd_pr__res_high_po W=0.69 L=16.9
XRD5 RD4 RD5 VSS sky130_fd_pr__res_high_po W=0.69 L=16.9
XRD6 RD5 RD6 VSS sky130_fd_pr__res_high_po W=0.69 L=16.9
XRD7 RD6 RD7 VSS sky130_fd_pr__res_high_po W=0.69 L=16.9
XRD8 RD7 RD8 VSS sky130_fd_pr__res_high_po W=0.69 L=16.9
XRD9 RD8 SB VSS sky130_fd_pr__res_high_po W=0.69 L=16.9

* LEVEL SHIFTS
XLSA VDD DA GA VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short L keeps the tail-gate pole high
XLSIA GA NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 4.6 uA
XLSB VDD DB GB VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLSIB GB NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LOCAL LOOP COMPENSATION
* MOS capacitors on the input drains, always in inversion (DA, DB above 0.9 V).
XCDA VSS DA VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ dominant pole of the local loop, 67 deg with the ladder on IOUT
XCDB VSS DB VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* TAILS AND COPIES
* Copy B is cascoded to the resting tail level. Copy A sits on IOUT, which the ladder
* holds near the same level, so both copies see the same drain error and even order cancels.
XTLA SA GA VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ moderate inversion, saturated at 0.18 V
XCPA IOUT GA VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTLB SB GB VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCPB YB GB VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCCB PG VREF YB VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ holds copy B near VT0

* PMOS MIRROR
XMIN MXI PG VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ wide for PG headroom at ss_cold
XMINC PG VSS MXI VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gate on VSS, pfet Vt near 1 V
XMOUT MXO PG VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMOUTC IOUT VSS MXO VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* WIRE LOADS
CwVA VA VSS 2f
CwVB VB VSS 2f
CwDA DA VSS 2f
CwDB DB VSS 2f
CwGA GA VSS 3f
CwGB GB VSS 3f
CwSA SA VSS 2f
CwSB SB VSS 2f
CwPG PG VSS 2f
CwIOUT IOUT VSS 3f

.ends tap_vi
