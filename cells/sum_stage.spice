.subckt sum_stage VDD VSS VOCM SUM DUMP OUT PB PBC NB NBC VFG

* SUM FOLLOWER
XMSF sum_fol VFG SUM VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=3 m=3 $ three VFG units at 15 uA put SUM at VT0; W=6 L=1.5, nine times the W=2 L=0.5 area, because the SUM-DUMP level difference set most of the offset
XMSC sum_ctl sum_cg sum_fol VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=3 m=3
XMSB1 sum_cg sum_cg sum_cm VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMSB2 sum_cm sum_cm SUM VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMSBP sum_cbs PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XMSBC sum_cg PBC sum_cbs VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XMSP sum_ctl PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=15 m=15 $ no cascode, sum_ctl reaches about 1.5 V at +FS and ss_cold
XCSC sum_ctl sum_cz sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRSZ sum_cz VSS VSS sky130_fd_pr__res_high_po W=0.69 L=3.5

* SUM LEVEL SHIFTS
XMSL VDD sum_ctl sum_gate VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XMSLI sum_gate sen_nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=10 m=10
XMSM VDD sum_ctl sum_s2 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2 $ matched to XMSL, so sum_s2 follows the N shunt gate
XMSMI sum_s2 sen_nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=10 m=10
XRSAB sum_pg sum_s2 VSS sky130_fd_pr__res_high_po W=0.69 L=184 $ P gate sits R (IAB - I0) above the N gate
XCSAB sum_pg sum_s2 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 $ bypass, 4 times the P gate load
XMSAB sum_pg AB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=6 m=6
XMSA0 sum_pg sen_nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2

* SUM SHUNTS
XMSS SUM sum_gate VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=8 m=8
XMSPS sum_pd sum_pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=6 m=6
XMSPK SUM VSS sum_pd VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=6 m=6 $ gate on VSS holds the drain at one Vsg, near 1.1 V

* SUM N COPY AND REGULATED CASCODE
XMCP copy sum_gate VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=8 m=8
XMCC X reg copy VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMRT reg_tail PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
XMRA reg_mir SUM reg_tail VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRB reg copy reg_tail VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRLA reg_mir reg_mir VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRLB reg reg_mir VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCRG reg VSS sky130_fd_pr__cap_mim_m3_1 W=14 L=14 $ the cascode loses gm near -FS, where the N copy carries 2 uA

* SUM P COPY
XMPC pcopy sum_pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=6 m=6
XMPK X VSS pcopy VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=6 m=6 $ same Vsg as XMSPK, so both P drains meet

* FOLLOWER BIAS CANCEL INTO X
XMXP x_ps PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=17 m=17 $ follower and cascode-gate diodes, 17 units reach SUM
XMXK X VSS x_ps VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=3 m=3 $ holds x_ps near the resting sum_ctl level

* DUMP FOLLOWER
XMDF dump_fol VFG DUMP VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=2 m=2 $ DUMP has no copy, so its sensor runs at two thirds of SUM's follower and half its shifts
XMDC dump_ctl dump_cg dump_fol VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XMDB1 dump_cg dump_cg dump_cm VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMDB2 dump_cm dump_cm DUMP VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMDBP dump_cbs PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XMDBC dump_cg PBC dump_cbs VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XMDP dump_ctl PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=10 m=10
XCDC dump_ctl dump_cz sky130_fd_pr__cap_mim_m3_1 W=25 L=25 $ 1.25 pF: DUMP rises while this node slews on 10 uA, and 2.6 pF let DUMP run 340 mV high
XRDZ dump_cz VSS VSS sky130_fd_pr__res_high_po W=0.69 L=8 $ zero near 32 MHz; L=5.2 left DUMP at 43 degrees at ff_hot, L=11 at 41 at ss_hot

* DUMP LEVEL SHIFTS
XMDL VDD dump_ctl dump_gate VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDLI dump_gate sen_nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=5 m=5
XMDM VDD dump_ctl dump_s2 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDMI dump_s2 sen_nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=5 m=5
XRDAB dump_pg dump_s2 VSS sky130_fd_pr__res_high_po W=0.69 L=368
XCDAB dump_pg dump_s2 sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XMDAB dump_pg AB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=3 m=3
XMDA0 dump_pg sen_nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DUMP SHUNTS
XMDS DUMP dump_gate VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=8 m=8
XMDPS dump_pd dump_pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=6 m=6
XMDPK DUMP VSS dump_pd VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=6 m=6

* IDLE REPLICA
* A one-unit copy of a sensor at half the level-shift current. AB sets IAB so that the replica
* P shunt carries 2 uA while the replica N shunt carries 3.5 uA.
XMQP q_ctl PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=3 m=3
XMQH1 q_h1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units in series make the half unit
XMQH2 q_ctl PB q_h1 VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQF q_ctl VFG q_sum VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMQS q_sum q_gate VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCQC q_ctl VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XMQL VDD q_ctl q_gate VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQLI q_gate sen_nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=5 m=5
XMQM VDD q_ctl q_s2 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQMI q_s2 sen_nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=5 m=5
XRQAB q_pg q_s2 VSS sky130_fd_pr__res_high_po W=0.69 L=368
XMQAB q_pg AB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=3 m=3
XMQA0 q_pg sen_nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQPS q_pd q_pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQPK q_det VSS q_pd VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* IDLE CONTROL
* The replica P current, mirrored, meets 2 uA of PB units on AB. Too much P current pulls AB
* down, which raises IAB and lifts every P gate.
XMQD q_det q_det VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQE AB q_det VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQR AB PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XCQE AB VDD sky130_fd_pr__cap_mim_m3_1 W=40 L=40 $ dominant pole, the replica gate node has no bypass

* BIAS FILTERS
* Every NB load of this cell sits behind one of two local filters. The level-shift sinks see
* their sources swing, and on the shared NB line they coupled the output to the taps.
XRFS NB sen_nb VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XCFS sen_nb VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ 1.8 pF, the filter resistor's own noise reached the shunt gates above 16 MHz
XRFN NB tia_nb VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XCFN tia_nb VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRFC NBC tia_nbc VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XCFC tia_nbc VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* TIA INPUT STAGE
* One tail at the middle of the degeneration, so its noise is common mode. One RT unit each
* side keeps about 250 mV of linear range at X.
XMTT tia_tc tia_nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=20 m=20
XMTC tia_sm tia_nbc tia_tc VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=20 m=20
XRTIA1 tia_sa tia_sm VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRTIA2 tia_sm tia_sb VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XMTA tia_a X tia_sa VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMTB tia_ctl VOCM tia_sb VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMTLA tia_a tia_mir VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTLB tia_ctl tia_mir VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* MIRROR LIFT
* The load diode is closed through a follower unit like the output level shift, so tia_a rests
* near tia_ctl and the load pair sees equal drain voltages.
XMTF VDD tia_a tia_mir VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XMTFI tia_mir tia_nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=5 m=5
XCTA tia_a VDD sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* OUTPUT LEVEL SHIFTS
* The output pair is a scaled sensor pair on the same AB line, so the replica sets its idle too.
XMOL VDD tia_ctl tia_ng VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4 $ half density lowers tia_ctl, which keeps the load pair saturated at ss_cold
XMOLI tia_ng tia_nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=10 m=10
XMOM VDD tia_ctl tia_s2 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
XMOMI tia_s2 tia_nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=10 m=10
XROAB tia_pg tia_s2 VSS sky130_fd_pr__res_high_po W=0.69 L=368
XCOAB tia_pg tia_s2 sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XMOAB tia_pg AB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=3 m=3
XMOA0 tia_pg tia_nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT STAGE
XMON OUT tia_ng VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=10 m=10 $ shunt W/L at a quarter of the area keeps the level-shift pole high
XMOP OUT tia_pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=12 m=12
XRZ tia_z tia_ctl VSS sky130_fd_pr__res_high_po W=0.69 L=22 $ 11 kOhm, its pole with the gain node lies inside the output stage's own Miller loop
XCC OUT tia_z sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 0.21 pF balances the Miller loop at -FS (ff_cold) against the TIA loop at +FS (ss with low R and C), which the larger CT raises

* TRANSIMPEDANCE
XRT1 X rt_mid VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRT2 rt_mid OUT VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XCT X OUT sky130_fd_pr__cap_mim_m3_1 W=21 L=21 $ 0.88 pF narrows the noise band to meet the noise row at ff_hot; 1.06 pF left the full-scale step unsettled in the kernels at ss_hot

.ends sum_stage
