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
XLSIA GA NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ 4 uA, the follower's gm sets the tail-gate pole
XLSB VDD DB GB VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLSIB GB NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4

* LOCAL LOOP COMPENSATION
* MOS capacitors on the input drains, always in inversion (DA, DB above 0.9 V). The series
* resistor adds a zero near the tail-gate pole, which the loop needs at the largest tail current.
XCDA VSS DAZ VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ dominant pole; W=3 holds 56 degrees at the fullest tail (ff_hot)
XRZA DA DAZ VSS sky130_fd_pr__res_high_po W=0.69 L=40 $ zero of the local loop
XCDB VSS DBZ VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRZB DB DBZ VSS sky130_fd_pr__res_high_po W=0.69 L=40

* TAILS AND COPIES
* Short wide devices: at this W/L a short channel carries the current with less gate charge,
* which raises the tail-gate pole, and with a lower Vdsat, which leaves room for 1.6 RDEG units of
* degeneration to hold the offset and noise of the W=16 L=2 devices they replace.
XTLA SA GA ZTA VSS sky130_fd_pr__nfet_01v8 W=36 L=0.75 nf=2 ad=5.22 as=10.44 pd=36.58 ps=73.16 $ saturated at 7.0 uA over 83 mV of degeneration (ss_cold, VIN = 0.8 V)
XCPA IOUT GA ZCA VSS sky130_fd_pr__nfet_01v8 W=36 L=0.75 nf=2 ad=5.22 as=10.44 pd=36.58 ps=73.16
XTLB SB GB ZTB VSS sky130_fd_pr__nfet_01v8 W=36 L=0.75 nf=2 ad=5.22 as=10.44 pd=36.58 ps=73.16
XCPB YB GB ZCB VSS sky130_fd_pr__nfet_01v8 W=36 L=0.75 nf=2 ad=5.22 as=10.44 pd=36.58 ps=73.16
XRTA ZTA VSS VSS sky130_fd_pr__res_high_po W=0.69 L=21 $ 1.6 RDEG units
XRCA ZCA VSS VSS sky130_fd_pr__res_high_po W=0.69 L=21
XRTB ZTB VSS VSS sky130_fd_pr__res_high_po W=0.69 L=21
XRCB ZCB VSS VSS sky130_fd_pr__res_high_po W=0.69 L=21
XCCB MD VREF YB VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ holds copy B near VT0

* PMOS MIRROR
* The mirror gate PG is driven by an lvt follower from the input drain MD, so PG may sit low at
* ss_cold and the copy-B cascode still works into MD near 1 V. The resistors set the matching, and
* the small pfets keep PG fast.
XMIN MD PG MSI VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ no cascode, MD swings 0.7 to 1.5 V over the corners
XRMI VDD MSI VSS sky130_fd_pr__res_high_po W=0.69 L=70 $ about 33 kOhm, 0.15 V at IB
XMOUT MXO PG MSO VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRMO VDD MSO VSS sky130_fd_pr__res_high_po W=0.69 L=70
XMOUTC IOUT VSS MXO VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gate on VSS, pfet Vt near 1 V
XCMD MD VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ dominant pole of the mirror's follower loop, 70 degrees against the PG pole at ff_cold
XMF VDD MD PG VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ buffers PG, whose pole otherwise delays the B half
XMFI PG NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ 2 uA; at 1 uA PG slews and a full-scale step overshoots 12% at ss_hot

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
