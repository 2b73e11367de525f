.subckt sum_stage VDD VSS VOCM SUM DUMP OUT PB PBC NB NBC VFG

* SUM FOLLOWER
XMSF sum_ctl VFG SUM VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=4 m=4 $ four VFG units at 5 uA each put SUM at VT0
XMSP1 sum_ctl fb_g fb_s1 VDD sky130_fd_pr__pfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ degenerated 5 uA units copied from the reference below
XRSP1 VDD fb_s1 VSS sky130_fd_pr__res_high_po W=1.41 L=204 $ about 0.2 V at 5 uA divides the unit's noise and mismatch by 1 + gm R
XMSP2 sum_ctl fb_g fb_s2 VDD sky130_fd_pr__pfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRSP2 VDD fb_s2 VSS sky130_fd_pr__res_high_po W=1.41 L=204
XMSP3 sum_ctl fb_g fb_s3 VDD sky130_fd_pr__pfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRSP3 VDD fb_s3 VSS sky130_fd_pr__res_high_po W=1.41 L=204
XMSP4 sum_ctl fb_g fb_s4 VDD sky130_fd_pr__pfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRSP4 VDD fb_s4 VSS sky130_fd_pr__res_high_po W=1.41 L=204

* FOLLOWER BIAS REFERENCE
XMBR fb_d fb_d fb_sr VDD sky130_fd_pr__pfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRBR VDD fb_sr VSS sky130_fd_pr__res_high_po W=1.41 L=204
XMBN fb_d sen_nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=5 m=5 $ five NB units; at ss_cold they run near 0.1 V and IF falls to about 16.5 uA, which keeps the follower, at 0.24 V of Vds there, near DUMP's level
XRBF fb_d fb_g VSS sky130_fd_pr__res_high_po W=0.69 L=400 $ the reference's noise reaches all five units, so its gate is filtered to about 400 kHz
XCBF fb_g VDD sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* LEAD AT THE CONTROL NODE
* The zero Rz C1 sits near the pole RT (C_L + CT). Above it the loop gain is gm(out) Rz CT / (C_L + CT),
* which 9.5 kOhm keeps near one at ff_cold. C1 at 0.8 pF settles faster but lets more noise through.
XRZ sum_ctl sum_cz VSS sky130_fd_pr__res_high_po W=0.69 L=19 $ balances the rising and falling steps at ss_hot with the ladders' load on SUM
XCZ sum_cz VSS sky130_fd_pr__cap_mim_m3_1 W=28 L=28

* OUTPUT STAGE
XMOP OUT sum_ctl VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=16 m=16 $ sources 100 uA at 0.21 V of Vsd (+FS, ss_cold)
XMON OUT out_ng VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=16 m=16 $ gate AC-coupled from sum_ctl, so a falling step pulls hard while the DC current stays fixed
XCAB sum_ctl out_ng sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XRAB out_nb out_ng VSS sky130_fd_pr__res_high_po W=0.35 L=400 $ long, so the coupling holds through a step
XMOD out_nb out_nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XMOB out_nb PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=3 m=3 $ 23 uA standing in the nfet keeps the pfet above 13 uA at -FS, for the input resistance

* TRANSIMPEDANCE
* Four strings of eight units give two units' value, as RDEG is nine, so RT tracks the taps.
XRT11 OUT rt1_1 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRT12 rt1_1 rt1_2 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRT13 rt1_2 rt1_3 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRT14 rt1_3 rt1_4 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRT15 rt1_4 rt1_5 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRT16 rt1_5 rt1_6 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRT17 rt1_6 rt1_7 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRT18 rt1_7 SUM VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRT21 OUT rt2_1 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRT22 rt2_1 rt2_2 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRT23 rt2_2 rt2_3 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRT24 rt2_3 rt2_4 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRT25 rt2_4 rt2_5 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRT26 rt2_5 rt2_6 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRT27 rt2_6 rt2_7 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRT28 rt2_7 SUM VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRT31 OUT rt3_1 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRT32 rt3_1 rt3_2 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRT33 rt3_2 rt3_3 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRT34 rt3_3 rt3_4 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRT35 rt3_4 rt3_5 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRT36 rt3_5 rt3_6 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRT37 rt3_6 rt3_7 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRT38 rt3_7 SUM VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRT41 OUT rt4_1 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRT42 rt4_1 rt4_2 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRT43 rt4_2 rt4_3 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRT44 rt4_3 rt4_4 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRT45 rt4_4 rt4_5 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRT46 rt4_5 rt4_6 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRT47 rt4_6 rt4_7 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRT48 rt4_7 SUM VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XCT OUT SUM sky130_fd_pr__cap_mim_m3_1 W=12 L=12 $ 0.29 pF sets the output pole and the noise band

* REST SINK
* Takes IF + (VOCM - VT0)/RT, about 58 uA at tt. Each unit matches the replica's for the offset.
XMK1 SUM sink_g sink_s1 VSS sky130_fd_pr__nfet_01v8 W=32 L=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
XRK1 sink_s1 VSS VSS sky130_fd_pr__res_high_po W=5.73 L=109.2 $ 5.73 um wide, about 90 mV at 14.5 uA
XMK2 SUM sink_g sink_s2 VSS sky130_fd_pr__nfet_01v8 W=32 L=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
XRK2 sink_s2 VSS VSS sky130_fd_pr__res_high_po W=5.73 L=109.2
XMK3 SUM sink_g sink_s3 VSS sky130_fd_pr__nfet_01v8 W=32 L=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
XRK3 sink_s3 VSS VSS sky130_fd_pr__res_high_po W=5.73 L=109.2
XMK4 SUM sink_g sink_s4 VSS sky130_fd_pr__nfet_01v8 W=32 L=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
XRK4 sink_s4 VSS VSS sky130_fd_pr__res_high_po W=5.73 L=109.2

* REST REPLICA
* The SUM branch at a quarter: one follower unit, a quarter of the output stage, four times RT and one
* sink unit. rep_ctl then sits at the level of sum_ctl, so both followers work at the same Vds.
XMRF rep_ctl VFG rep_sum VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMRP rep_ctl fb_g fb_s5 VDD sky130_fd_pr__pfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRRP VDD fb_s5 VSS sky130_fd_pr__res_high_po W=1.41 L=204
XCRC rep_ctl VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCRM rep_out rep_ctl sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ the replica has no C_L, CT or lead, and without this its own loop oscillated near 22 MHz
XMRO rep_out rep_ctl VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4
XMRN rep_out out_nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
* four times RT as two strings of sixteen units
XRR101 rep_out rr1_1 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRR102 rr1_1 rr1_2 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRR103 rr1_2 rr1_3 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRR104 rr1_3 rr1_4 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRR105 rr1_4 rr1_5 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRR106 rr1_5 rr1_6 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRR107 rr1_6 rr1_7 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRR108 rr1_7 rr1_8 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRR109 rr1_8 rr1_9 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRR110 rr1_9 rr1_10 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRR111 rr1_10 rr1_11 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRR112 rr1_11 rr1_12 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRR113 rr1_12 rr1_13 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRR114 rr1_13 rr1_14 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRR115 rr1_14 rr1_15 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRR116 rr1_15 rep_sum VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRR201 rep_out rr2_1 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRR202 rr2_1 rr2_2 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRR203 rr2_2 rr2_3 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRR204 rr2_3 rr2_4 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRR205 rr2_4 rr2_5 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRR206 rr2_5 rr2_6 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRR207 rr2_6 rr2_7 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRR208 rr2_7 rr2_8 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRR209 rr2_8 rr2_9 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRR210 rr2_9 rr2_10 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRR211 rr2_10 rr2_11 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRR212 rr2_11 rr2_12 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRR213 rr2_12 rr2_13 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRR214 rr2_13 rr2_14 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRR215 rr2_14 rr2_15 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRR216 rr2_15 rep_sum VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XMRK rep_sum sink_r rep_s VSS sky130_fd_pr__nfet_01v8 W=32 L=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
XRRK rep_s VSS VSS sky130_fd_pr__res_high_po W=5.73 L=109.2

* REST CONTROL
* Sets the sink so that the replica output sits at VOCM; its offset reaches OUT one to one.
XMVA vo_d VOCM vo_sa VSS sky130_fd_pr__nfet_01v8 W=8 L=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ L=16 for 0.3 mV of offset share each
XMVB sink_r rep_out vo_sb VSS sky130_fd_pr__nfet_01v8 W=8 L=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRVA vo_sa vo_t VSS sky130_fd_pr__res_high_po W=0.69 L=33 $ keeps the pair's gm near its 2 uA value at a 6 uA tail, which slews sink_r three times faster at start-up
XRVB vo_sb vo_t VSS sky130_fd_pr__res_high_po W=0.69 L=33
XMVLA vo_d vo_d VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ W=16 for a low Vsg, which keeps XMVA saturated at 1.71 V
XMVLB sink_r vo_d VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMVT vo_t sen_nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=6 m=6
XCKR sink_r VSS sky130_fd_pr__cap_mim_m3_1 W=32 L=32 $ dominant pole of the rest loop
XRKF sink_r sink_g VSS sky130_fd_pr__res_high_po W=0.69 L=30 $ with the sink gates and XCKF, about 0.1 us: the replica's noise stays off SUM above 2 MHz and start-up stays under 5 us
XCKF sink_g VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* DUMP FOLLOWER
XMDF dump_fol VFG DUMP VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=2 m=2 $ DUMP has no copy, so its sensor runs at half of SUM's follower current
XMDC dump_ctl dump_cg dump_fol VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XMDB1 dump_cg dump_cg dump_cm VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMDB2 dump_cm dump_cm DUMP VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMDBP dump_cbs PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XMDBC dump_cg PBC dump_cbs VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XMDP dump_ctl PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=10 m=10
XCDC dump_ctl dump_cz sky130_fd_pr__cap_mim_m3_1 W=32 L=32 $ 2 pF for the DUMP loop at ff_cold with the centre tap alone; 2.6 pF let DUMP slew in the second build
XRDZ dump_cz VSS VSS sky130_fd_pr__res_high_po W=0.69 L=6 $ L=8 left the DUMP loop at 42 degrees at ss_cold once the control node had 2 pF

* DUMP LEVEL SHIFTS
XMDL VDD dump_ctl dump_gate VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDLI dump_gate sen_nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=5 m=5
XMDM VDD dump_ctl dump_s2 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDMI dump_s2 sen_nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=5 m=5
XRDAB dump_pg dump_s2 VSS sky130_fd_pr__res_high_po W=0.69 L=368 $ P gate sits R (IAB - I0) above the N gate
XCDAB dump_pg dump_s2 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 $ bypass, 4 times the P gate load
XMDAB dump_pg AB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=3 m=3
XMDA0 dump_pg sen_nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DUMP SHUNTS
XMDS DUMP dump_gate VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=8 m=8
XMDPS dump_pd dump_pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=6 m=6
XMDPK DUMP VSS dump_pd VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=6 m=6 $ gate on VSS holds the drain at one Vsg, near 1.1 V

* IDLE REPLICA
* A one-unit copy of the DUMP sensor at half the level-shift current. AB sets IAB so that the replica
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
* down, which raises IAB and lifts the P gate.
XMQD q_det q_det VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQE AB q_det VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQR AB PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XCQE AB VDD sky130_fd_pr__cap_mim_m3_1 W=40 L=40 $ dominant pole, the replica gate node has no bypass

* BIAS FILTER
* Every NB load of this cell sits behind this filter, so the level-shift sinks do not couple
* the stage to the taps through NB.
XRFS NB sen_nb VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XCFS sen_nb VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends sum_stage
