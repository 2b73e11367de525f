.subckt tap_vi VDD VSS VREF VIN SGN IOUT PB PBC NB NBC

* SIGN INVERTER
XINVN SGNB SGN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINVP SGNB SGN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* POLARITY SWAP
XSWAN VA SGN VIN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWAP VA SGNB VIN VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSWBN VB SGN VREF VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWBP VB SGNB VREF VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSWCN VB SGNB VIN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWCP VB SGN VIN VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSWDN VA SGNB VREF VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWDP VA SGN VREF VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TOP REFERENCE
* One NB unit and a half unit (two in series, 0.46 uA) into one pfet unit, so the reference runs
* near the 1.5 uA of a top unit and IB stays at 4.42 to 4.49 uA over the corners. Both top
* sources copy this one branch, so its noise and mismatch cancel at IOUT.
XRFN1 RFC NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRFH1 RFC NB RFH VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRFH2 RFH NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRFC1 RG NBC RFC VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRFP1 RG RG RS1 VDD sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W=4 L=4 for area; weak inversion keeps Vsd(sat) near 0.1 V
XRFR1 VDD RS1 VSS sky130_fd_pr__res_high_po W=0.69 L=126 $ sized for IB = 4.46 uA at ss_cold, where the tail headroom sets the linearity

* TOP SOURCES
* Three units a half, each with its own resistor. No cascode fits above DA at ss_cold, so the
* resistor sets the output resistance and cuts the pfet mismatch by 1 + gm R.
XTOPA1 DA RG TA1 VDD sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTRA1 VDD TA1 VSS sky130_fd_pr__res_high_po W=0.69 L=120
XTOPA2 DA RG TA2 VDD sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTRA2 VDD TA2 VSS sky130_fd_pr__res_high_po W=0.69 L=120
XTOPA3 DA RG TA3 VDD sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTRA3 VDD TA3 VSS sky130_fd_pr__res_high_po W=0.69 L=120
XTOPB1 DB RG TB1 VDD sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTRB1 VDD TB1 VSS sky130_fd_pr__res_high_po W=0.69 L=120
XTOPB2 DB RG TB2 VDD sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTRB2 VDD TB2 VSS sky130_fd_pr__res_high_po W=0.69 L=120
XTOPB3 DB RG TB3 VDD sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTRB3 VDD TB3 VSS sky130_fd_pr__res_high_po W=0.69 L=120

* INPUT PAIR
XINA DA VA SA VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same device as the VT0 replica
XINB DB VB SB VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* RDEG
XRD1 SA RD1 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRD2 RD1 RD2 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRD3 RD2 RD3 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRD4 RD3 RD4 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRD5 RD4 RD5 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRD6 RD5 RD6 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRD7 RD6 RD7 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRD8 RD7 RD8 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRD9 RD8 SB VSS sky130_fd_pr__res_high_po W=0.69 L=13.14

* LEVEL SHIFTS
XLSA VDD DA GA VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide lvt for a low Vgs, DA needs the room for the top sources at ss_cold
XLSIA GA NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 mult=3 $ 3 uA
XLSB VDD DB GB VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLSIB GB NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 mult=3

* LOCAL LOOP COMPENSATION
* MOS capacitors on the input drains, always in inversion (DA, DB above 0.9 V). The loop crosses
* over near gm(tail, degenerated)/C(drain), and the series resistor adds a zero near the tail-gate
* pole, which the loop needs at the largest tail current.
XCDA VSS DAZ VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dominant pole; W=3 overshoots 5% at ss_hot, W=5 settles 13 ns later there
XRZA DA DAZ VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ zero of the local loop
XCDB VSS DBZ VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRZB DB DBZ VSS sky130_fd_pr__res_high_po W=0.69 L=20

* TAILS AND COPIES
XTLA SA GA ZTA VSS sky130_fd_pr__nfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ L=1 halves the tail-gate capacitance of L=2 at the same Vdsat; W=16 for the match
XCPA IOUT GA ZCA VSS sky130_fd_pr__nfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XTLB SB GB ZTB VSS sky130_fd_pr__nfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCPB YB GB ZCB VSS sky130_fd_pr__nfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRTA ZTA VSS VSS sky130_fd_pr__res_high_po W=0.69 L=16.4 $ 1.25 RDEG units, about 38 mV at IB; 1.5 units cost the linearity at ss_cold, one unit 24 uV of element noise
XRCA ZCA VSS VSS sky130_fd_pr__res_high_po W=0.69 L=16.4
XRTB ZTB VSS VSS sky130_fd_pr__res_high_po W=0.69 L=16.4
XRCB ZCB VSS VSS sky130_fd_pr__res_high_po W=0.69 L=16.4
XCCB MD VREF YB VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds copy B near VT0; W=2 centres the systematic offset over the corners

* PMOS MIRROR
* The mirror gate PG is driven by an lvt follower from the input drain MD, so PG may sit low at
* ss_cold while the copy-B cascode works into MD near 1 V. Both cascodes are gated by PG, so both
* pfets work at Vsg(XMIN) - Vsg(cascode) whatever the levels of MD and IOUT. MD carries no
* capacitor, because the degeneration keeps the loop's crossover below the PG pole.
XMIN MXI PG MSI VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ W/L=32 for a low Vsg, which leaves room for the longer resistor
XRMI VDD MSI VSS sky130_fd_pr__res_high_po W=0.69 L=90 $ about 42 kOhm, 0.19 V at IB; longer takes the follower sink out of saturation at ss_cold
XMINC MD PG MXI VDD sky130_fd_pr__pfet_01v8 W=16 L=0.18 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ short and wide for a low Vsg, which sets the mirror pfets' Vsd
XMOUT MXO PG MSO VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRMO VDD MSO VSS sky130_fd_pr__res_high_po W=0.69 L=90
XMOUTC IOUT PG MXO VDD sky130_fd_pr__pfet_01v8 W=16 L=0.18 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMF VDD MD PG VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ short for a low Vgs, so MD stays below the input cascode's source at ff_hot
XMFI PG NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 mult=3 $ 3 uA; at 2 uA PG slews and a rising mirror current lags 1 ns more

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
CwMD MD VSS 2f
CwIOUT IOUT VSS 3f

.ends tap_vi
