.subckt bias VDD VSS IBIAS VREF PB PBC NB NBC VFG

* NMOS MASTER, IBIAS INTO THE CASCODE GATE
* IBIAS through RN lifts the cascode gate above NBI, so the cascode holds the master drain near 0.25 V with no start-up path.
* Every mirror is built from separate unit devices because a single wide device copies the unit 10 to 80% wrong in this PDK.
xrn IBIAS NBI VSS sky130_fd_pr__res_high_po W=0.69 L=50
xmn1_0 XN NBI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1_1 XN NBI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1_2 XN NBI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1_3 XN NBI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1_4 XN NBI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1_5 XN NBI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1_6 XN NBI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1_7 XN NBI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1_8 XN NBI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1_9 XN NBI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_0 NBI IBIAS XN VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_1 NBI IBIAS XN VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_2 NBI IBIAS XN VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_3 NBI IBIAS XN VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_4 NBI IBIAS XN VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_5 NBI IBIAS XN VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_6 NBI IBIAS XN VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_7 NBI IBIAS XN VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_8 NBI IBIAS XN VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_9 NBI IBIAS XN VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pin isolation, IBIAS carries gate load only
xrnbc IBIAS IBIAS VSS sky130_fd_pr__res_high_po W=0.69 L=16.9

* PMOS MASTER, 2 UA FROM CASCODED NMOS UNITS
xmn3_0 YN NBI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn3_1 YN NBI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn4_0 PBI IBIAS YN VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn4_1 PBI IBIAS YN VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1_0 XP PBI VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1_1 XP PBI VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2_0 PBI PBCI XP VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2_1 PBI PBCI XP VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PBCI, A PMOS DIODE LOWERED BY RP
* PBCI sits about 0.2 V above VSS at ss_cold, so its sink units are not cascoded. Their current only sets a cascode level.
xmp3_0 PD PD VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3_1 PD PD VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3_2 PD PD VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 3 uA through RP. This current slews the 3 pF of PBC cascode gates after power-up (3.2 us at ss_hot)
xrp PD PBCI VSS sky130_fd_pr__res_high_po W=0.69 L=200
xmn5_0 PBCI NBI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn5_1 PBCI NBI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn5_2 PBCI NBI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FVF GATE REPLICA
* The follower unit gets 5 uA and the node below it 9.5 uA, so the input replica carries the 4.5 uA of a tap input device.
xmp5_0 ZP PBI VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp5_1 ZP PBI VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp5_2 ZP PBI VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp5_3 ZP PBI VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp5_4 ZP PBI VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp6_0 VFGI PBCI ZP VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp6_1 VFGI PBCI ZP VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp6_2 VFGI PBCI ZP VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp6_3 VFGI PBCI ZP VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp6_4 VFGI PBCI ZP VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmf VFGI VFGI VT0 VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ the summing stage's follower unit, so SUM and DUMP sit at VT0
xmin VDD VREF VT0 VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* sink cascoded like every NBI consumer
xmn7_0 WN NBI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn7_1 WN NBI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn7_2 WN NBI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn7_3 WN NBI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn7_4 WN NBI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn7_5 WN NBI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn7_6 WN NBI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn7_7 WN NBI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn7_8 WN NBI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* half unit as two units in series
xmn8_0 WN NBI HN VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn8_1 HN NBI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn9_0 VT0 IBIAS WN VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn9_1 VT0 IBIAS WN VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn9_2 VT0 IBIAS WN VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn9_3 VT0 IBIAS WN VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn9_4 VT0 IBIAS WN VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn9_5 VT0 IBIAS WN VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn9_6 VT0 IBIAS WN VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn9_7 VT0 IBIAS WN VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn9_8 VT0 IBIAS WN VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn9_9 VT0 IBIAS WN VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT FILTERS
* Every line leaves through res_high_po and cap_mim_m3_1, so the consumers see the bias
* block's noise only below the filter corner. Consumers load these lines with gates only.
xrfnb NBI NB VSS sky130_fd_pr__res_high_po W=0.69 L=80 $ about 40 kOhm, about 0.16 us with 1 pF here and 3 pF of bus gates
xcfnb NB VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22
xrfnbc IBIAS NBC VSS sky130_fd_pr__res_high_po W=0.69 L=80
xcfnbc NBC VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16
xrfpb PBI PB VSS sky130_fd_pr__res_high_po W=0.69 L=80
xcfpb PB VDD sky130_fd_pr__cap_mim_m3_1 W=22 L=22
xrfpbc PBCI PBC VSS sky130_fd_pr__res_high_po W=0.69 L=20 $ short, PBC is the slowest line at start-up and its noise only moves cascodes
xcfpbc PBC VDD sky130_fd_pr__cap_mim_m3_1 W=10 L=10
xrfvfg VFGI VFG VSS sky130_fd_pr__res_high_po W=0.69 L=60 $ about 30 kOhm with 4 pF, VFG reaches OUT through the capacitance at SUM
xcfvfg VFG VSS sky130_fd_pr__cap_mim_m3_1 W=45 L=45

* VREF DECOUPLING
xcdref VREF VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ about 1 pF; 4 pF cut the kick 4.8 times but left 1.5 mV on VREF 45 ns after a step

* WIRE LOADS
CwNB NBI VSS 5f
CwNBC IBIAS VSS 5f
CwPB PBI VSS 5f
CwPBC PBCI VSS 5f
CwVFG VFGI VSS 5f
.ends bias
