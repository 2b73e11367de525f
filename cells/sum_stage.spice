.subckt sum_stage VDD VSS VOCM SUM DUMP OUT PB PBC NB NBC VFG

* SUM FLIPPED FOLLOWER
XMSF sum_fol VFG SUM VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=11 m=11 $ 11 VFG units at 55 uA put SUM at VT0
XMSC sum_ctl sum_cg sum_fol VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=11 m=11 $ cascode, Rin = 1/(gm2 gm1 ro1 gmc roc) until the PMOS source limits
XMSB1 sum_cg sum_cg sum_cm VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two lvt diodes above SUM hold the follower near 0.45 V of Vds
XMSB2 sum_cm sum_cm SUM VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMSBP sum_cbs PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XMSBC sum_cg PBC sum_cbs VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XMSP sum_ps PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=55 m=55 $ 55 PB units, m keeps the unit's bin
XMSPC sum_ctl PBC sum_ps VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=55 m=55 $ cascode keeps the bias fixed as sum_ctl swings

* SUM LEVEL SHIFT AND SHUNT
XMSL VDD sum_ctl sum_gate VSS sky130_fd_pr__nfet_01v8_lvt W=100 L=0.5 ad=29 as=29 pd=200.6 ps=200.6 $ wide for a small shift, so the PB cascode keeps its Vds at ss_cold
XMSLI sum_gate NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4 $ 4 uA; at 1 uA the bypass left a 70 ns tail on the copy
XCSL sum_ctl sum_gate sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ bypass, moves the shunt gate pole out of the loop
XCSC sum_ctl VSS sky130_fd_pr__cap_mim_m3_1 W=34 L=34 $ 2.3 pF dominant pole against the nine ladders' 0.5 pF at SUM
XMSS SUM sum_gate VSS VSS sky130_fd_pr__nfet_01v8 W=36 L=1.8 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 65 um2 for copy match

* SUM COPY AND REGULATED CASCODE
XMCP copy sum_gate VSS VSS sky130_fd_pr__nfet_01v8 W=36 L=1.8 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ matched to the SUM shunt
XMCC X reg copy VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt leaves the amplifier output room below its pair
XMRT reg_tail PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
XMRA reg_mir SUM reg_tail VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRB reg copy reg_tail VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRLA reg_mir reg_mir VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRLB reg reg_mir VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* QUIESCENT CANCEL INTO X
XMXP x_ps PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=57 m=57 $ 57 units, the follower and its cascode bias
XMXPC X PBC x_ps VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=57 m=57

* DUMP FLIPPED FOLLOWER
XMDF dump_fol VFG DUMP VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=12 m=12 $ 12 VFG units at 60 uA
XMDC dump_ctl dump_cg dump_fol VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=12 m=12
XMDB1 dump_cg dump_cg dump_cm VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMDB2 dump_cm dump_cm DUMP VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMDBP dump_cbs PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XMDBC dump_cg PBC dump_cbs VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XMDP dump_ps PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=60 m=60
XMDPC dump_ctl PBC dump_ps VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=60 m=60
XMDL VDD dump_ctl dump_gate VSS sky130_fd_pr__nfet_01v8_lvt W=100 L=0.5 ad=29 as=29 pd=200.6 ps=200.6
XMDLI dump_gate NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4
XCDL dump_ctl dump_gate sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCDC dump_ctl VSS sky130_fd_pr__cap_mim_m3_1 W=34 L=34
XMDS DUMP dump_gate VSS VSS sky130_fd_pr__nfet_01v8 W=36 L=1.8 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ same as the SUM shunt so both nodes sit alike

* TIA BIAS FILTER
* The tails' bias is filtered here: the shared NB and NBC lines otherwise couple the TIA's
* tails to the taps and the FVFs, and X rang at 60 MHz with 35 degrees.
XRFN NB tia_nb VSS sky130_fd_pr__res_high_po W=0.69 L=16.9
XCFN tia_nb VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16 $ 0.5 pF with one RT unit
XRFC NBC tia_nbc VSS sky130_fd_pr__res_high_po W=0.69 L=16.9
XCFC tia_nbc VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16

* TIA INPUT STAGE
* Split tails with two RT units between the sources: Gm = gm/(1 + gm R), so the Miller
* capacitor can be small and the 20 uA of tail still slews it fast.
XMTTA tia_tca tia_nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=10 m=10
XMTCA tia_sa tia_nbc tia_tca VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=10 m=10
XMTTB tia_tcb tia_nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=10 m=10
XMTCB tia_sb tia_nbc tia_tcb VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=10 m=10
XRTIA1 tia_sa tia_sm VSS sky130_fd_pr__res_high_po W=0.69 L=16.9
XRTIA2 tia_sm tia_sb VSS sky130_fd_pr__res_high_po W=0.69 L=16.9
XMTA tia_mir X tia_sa VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMTB gp VOCM tia_sb VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMTLA tia_mir tia_mir VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTLB gp tia_mir VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* OUTPUT STAGE
* The pfet is driven from the gain node. The sink copies the input side's load current
* eight times, so it rests at 80 uA, above the largest RT current (45 uA at ff_cold), and
* doubles when X rises. Two stacked pfet and nfet diodes for a floating class-AB control need
* more than 1.71 V, so this feedforward sink stands in for it.
XMFF tia_n tia_mir VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMND tia_n tia_n VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
XMON OUT tia_n VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16
XMOP OUT gp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=30 m=30
XRZ gp_z gp VSS sky130_fd_pr__res_high_po W=0.69 L=16.9 $ nulling resistor, one RT unit
XCC OUT gp_z sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 0.2 pF Miller

* TRANSIMPEDANCE
XRT1 X rt_mid VSS sky130_fd_pr__res_high_po W=0.69 L=16.9
XRT2 rt_mid OUT VSS sky130_fd_pr__res_high_po W=0.69 L=16.9
XCT X OUT sky130_fd_pr__cap_mim_m3_1 W=12 L=12 $ 0.3 pF, output pole near 25 MHz at ss_hot

* ESTIMATED WIRE LOADS
CwSUM SUM VSS 10f
CwDUMP DUMP VSS 10f
CwX X VSS 5f
CwOUT OUT VSS 5f
CwSG sum_gate VSS 5f
CwDG dump_gate VSS 5f
CwCOPY copy VSS 3f
.ends sum_stage
