* STATIC PIXEL LEVELS
* Offsets from the reference gate in volts, on top of the deck's pixel_step source.
.param dv_all=0
.param dv1={dv_all} dv2={dv_all} dv3={dv_all} dv4={dv_all} dv5={dv_all}
+ dv6={dv_all} dv7={dv_all} dv8={dv_all} dv9={dv_all}
Vgate1 gate1 pixel_step {vref_gate+dv1}
Vgate2 gate2 pixel_step {vref_gate+dv2}
Vgate3 gate3 pixel_step {vref_gate+dv3}
Vgate4 gate4 pixel_step {vref_gate+dv4}
Vgate5 gate5 pixel_step {vref_gate+dv5}
Vgate6 gate6 pixel_step {vref_gate+dv6}
Vgate7 gate7 pixel_step {vref_gate+dv7}
Vgate8 gate8 pixel_step {vref_gate+dv8}
Vgate9 gate9 pixel_step {vref_gate+dv9}

* STATIC CODES
* Signed codes -7 to +7; bits follow from each.
.param w_all=7
.param w1={w_all} w2={w_all} w3={w_all} w4={w_all} w5={w_all}
+ w6={w_all} w7={w_all} w8={w_all} w9={w_all}
Vsgn1 sgn1 0 {(w1<0) ? vdd : 0}
Vmag1_0 mag1_0 0 {vdd*(abs(w1)-2*floor(abs(w1)/2))}
Vmag1_1 mag1_1 0 {vdd*(floor(abs(w1)/2)-2*floor(abs(w1)/4))}
Vmag1_2 mag1_2 0 {vdd*floor(abs(w1)/4)}
Vsgn2 sgn2 0 {(w2<0) ? vdd : 0}
Vmag2_0 mag2_0 0 {vdd*(abs(w2)-2*floor(abs(w2)/2))}
Vmag2_1 mag2_1 0 {vdd*(floor(abs(w2)/2)-2*floor(abs(w2)/4))}
Vmag2_2 mag2_2 0 {vdd*floor(abs(w2)/4)}
Vsgn3 sgn3 0 {(w3<0) ? vdd : 0}
Vmag3_0 mag3_0 0 {vdd*(abs(w3)-2*floor(abs(w3)/2))}
Vmag3_1 mag3_1 0 {vdd*(floor(abs(w3)/2)-2*floor(abs(w3)/4))}
Vmag3_2 mag3_2 0 {vdd*floor(abs(w3)/4)}
Vsgn4 sgn4 0 {(w4<0) ? vdd : 0}
Vmag4_0 mag4_0 0 {vdd*(abs(w4)-2*floor(abs(w4)/2))}
Vmag4_1 mag4_1 0 {vdd*(floor(abs(w4)/2)-2*floor(abs(w4)/4))}
Vmag4_2 mag4_2 0 {vdd*floor(abs(w4)/4)}
Vsgn5 sgn5 0 {(w5<0) ? vdd : 0}
Vmag5_0 mag5_0 0 {vdd*(abs(w5)-2*floor(abs(w5)/2))}
Vmag5_1 mag5_1 0 {vdd*(floor(abs(w5)/2)-2*floor(abs(w5)/4))}
Vmag5_2 mag5_2 0 {vdd*floor(abs(w5)/4)}
Vsgn6 sgn6 0 {(w6<0) ? vdd : 0}
Vmag6_0 mag6_0 0 {vdd*(abs(w6)-2*floor(abs(w6)/2))}
Vmag6_1 mag6_1 0 {vdd*(floor(abs(w6)/2)-2*floor(abs(w6)/4))}
Vmag6_2 mag6_2 0 {vdd*floor(abs(w6)/4)}
Vsgn7 sgn7 0 {(w7<0) ? vdd : 0}
Vmag7_0 mag7_0 0 {vdd*(abs(w7)-2*floor(abs(w7)/2))}
Vmag7_1 mag7_1 0 {vdd*(floor(abs(w7)/2)-2*floor(abs(w7)/4))}
Vmag7_2 mag7_2 0 {vdd*floor(abs(w7)/4)}
Vsgn8 sgn8 0 {(w8<0) ? vdd : 0}
Vmag8_0 mag8_0 0 {vdd*(abs(w8)-2*floor(abs(w8)/2))}
Vmag8_1 mag8_1 0 {vdd*(floor(abs(w8)/2)-2*floor(abs(w8)/4))}
Vmag8_2 mag8_2 0 {vdd*floor(abs(w8)/4)}
Vsgn9 sgn9 0 {(w9<0) ? vdd : 0}
Vmag9_0 mag9_0 0 {vdd*(abs(w9)-2*floor(abs(w9)/2))}
Vmag9_1 mag9_1 0 {vdd*(floor(abs(w9)/2)-2*floor(abs(w9)/4))}
Vmag9_2 mag9_2 0 {vdd*floor(abs(w9)/4)}

* ADC TRACKING
Vtrack track 0 {vdd}
Vtrackb trackb 0 0
