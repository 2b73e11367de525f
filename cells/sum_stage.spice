.subckt sum_stage VDD VSS VOCM SUM DUMP OUT PB PBC NB NBC VFG

* SUM FOLLOWER
XMSF sum_ctl VFG SUM VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=4 m=4
XMSP1 sum_ctl fb_g fb_s1 VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRSP1 VDD fb_s1 VSS sky130_fd_pr__res_high_po W=0.69 L=100
XMSP2 sum_ctl fb_g fb_s2 VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRSP2 VDD fb_s2 VSS sky130_fd_pr__res_high_po W=0.69 L=100
XMSP3 sum_ctl fb_g fb_s3 VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRSP3 VDD fb_s3 VSS sky130_fd_pr__res_high_po W=0.69 L=100
XMSP4 sum_ctl fb_g fb_s4 VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRSP4 VDD fb_s4 VSS sky130_fd_pr__res_high_po W=0.69 L=100

* FOLLOWER BIAS REFERENCE
XMBR fb_d fb_d fb_sr VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRBR VDD fb_sr VSS sky130_fd_pr__res_high_po W=0.69 L=100
XMBN fb_d sen_nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=5 m=5
XRBF fb_d fb_g VSS sky130_fd_pr__res_high_po W=0.69 L=400
XCBF fb_g VDD sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* LEAD AT THE CONTROL NODE
XRZ sum_ctl sum_cz VSS sky130_fd_pr__res_high_po W=0.69 L=20
XCZ sum_cz VSS sky130_fd_pr__cap_mim_m3_1 W=28 L=28

* OUTPUT STAGE
XMOP OUT sum_ctl VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=16 m=16
XMON OUT out_ng VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=16 m=16
XCAB sum_ctl out_ng sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XRAB out_nb out_ng VSS sky130_fd_pr__res_high_po W=0.35 L=400
XMOD out_nb out_nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XMOB out_nb PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=3 m=3

* TRANSIMPEDANCE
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
XCT OUT SUM sky130_fd_pr__cap_mim_m3_1 W=12 L=12

* REST SINK
XMK1 SUM sink_g sink_s1 VSS sky130_fd_pr__nfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRK1 sink_s1 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=54.3
XMK2 SUM sink_g sink_s2 VSS sky130_fd_pr__nfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRK2 sink_s2 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=54.3
XMK3 SUM sink_g sink_s3 VSS sky130_fd_pr__nfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRK3 sink_s3 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=54.3
XMK4 SUM sink_g sink_s4 VSS sky130_fd_pr__nfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRK4 sink_s4 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=54.3

* REST REPLICA
XMRF rep_ctl VFG rep_sum VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMRP rep_ctl fb_g fb_s5 VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRRP VDD fb_s5 VSS sky130_fd_pr__res_high_po W=0.69 L=100
XCRC rep_ctl VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XMRO rep_out rep_ctl VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4
XMRN rep_out out_nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
XRR1 rep_out rr1 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRR2 rr1 rr2 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRR3 rr2 rr3 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRR4 rr3 rr4 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRR5 rr4 rr5 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRR6 rr5 rr6 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRR7 rr6 rr7 VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XRR8 rr7 rep_sum VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XMRK rep_sum sink_r rep_s VSS sky130_fd_pr__nfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRRK rep_s VSS VSS sky130_fd_pr__res_high_po W=2.85 L=54.3

* REST CONTROL
* Sets the sink so that the replica output sits at VOCM; its offset reaches OUT one to one.
XMVA vo_d VOCM vo_t VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMVB sink_r rep_out vo_t VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMVLA vo_d vo_d VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMVLB sink_r vo_d VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMVT vo_t sen_nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
XCKR sink_r VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XRKF sink_r sink_g VSS sky130_fd_pr__res_high_po W=0.69 L=100
XCKF sink_g VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* DUMP FOLLOWER (second build)
XMDF dump_fol VFG DUMP VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=2 m=2
XMDC dump_ctl dump_cg dump_fol VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XMDB1 dump_cg dump_cg dump_cm VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMDB2 dump_cm dump_cm DUMP VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMDBP dump_cbs PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XMDBC dump_cg PBC dump_cbs VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XMDP dump_ctl PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=10 m=10
XCDC dump_ctl dump_cz sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XRDZ dump_cz VSS VSS sky130_fd_pr__res_high_po W=0.69 L=8
XMDL VDD dump_ctl dump_gate VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDLI dump_gate sen_nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=5 m=5
XMDM VDD dump_ctl dump_s2 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDMI dump_s2 sen_nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=5 m=5
XRDAB dump_pg dump_s2 VSS sky130_fd_pr__res_high_po W=0.69 L=368
XCDAB dump_pg dump_s2 sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XMDAB dump_pg AB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=3 m=3
XMDA0 dump_pg sen_nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDS DUMP dump_gate VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=8 m=8
XMDPS dump_pd dump_pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=6 m=6
XMDPK DUMP VSS dump_pd VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=6 m=6

* IDLE REPLICA (second build)
XMQP q_ctl PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=3 m=3
XMQH1 q_h1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
XMQD q_det q_det VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQE AB q_det VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQR AB PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XCQE AB VDD sky130_fd_pr__cap_mim_m3_1 W=40 L=40

* BIAS FILTER
XRFS NB sen_nb VSS sky130_fd_pr__res_high_po W=0.69 L=13.14
XCFS sen_nb VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends sum_stage
