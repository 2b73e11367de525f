.subckt vibkernelmac VDD VSS IBIAS VREF VOCM
+ VIN1 VIN2 VIN3 VIN4 VIN5 VIN6 VIN7 VIN8 VIN9
+ SGN1 SGN2 SGN3 SGN4 SGN5 SGN6 SGN7 SGN8 SGN9
+ MAG1_0 MAG1_1 MAG1_2 MAG2_0 MAG2_1 MAG2_2 MAG3_0 MAG3_1 MAG3_2
+ MAG4_0 MAG4_1 MAG4_2 MAG5_0 MAG5_1 MAG5_2 MAG6_0 MAG6_1 MAG6_2
+ MAG7_0 MAG7_1 MAG7_2 MAG8_0 MAG8_1 MAG8_2 MAG9_0 MAG9_1 MAG9_2
+ OUT

* BIAS
Xbias VDD VSS IBIAS VREF PB PBC NB NBC VFG bias

* TAPS
Xtap1 VDD VSS VREF VIN1 SGN1 ITAP1 PB PBC NB NBC tap_vi
Xtap2 VDD VSS VREF VIN2 SGN2 ITAP2 PB PBC NB NBC tap_vi
Xtap3 VDD VSS VREF VIN3 SGN3 ITAP3 PB PBC NB NBC tap_vi
Xtap4 VDD VSS VREF VIN4 SGN4 ITAP4 PB PBC NB NBC tap_vi
Xtap5 VDD VSS VREF VIN5 SGN5 ITAP5 PB PBC NB NBC tap_vi
Xtap6 VDD VSS VREF VIN6 SGN6 ITAP6 PB PBC NB NBC tap_vi
Xtap7 VDD VSS VREF VIN7 SGN7 ITAP7 PB PBC NB NBC tap_vi
Xtap8 VDD VSS VREF VIN8 SGN8 ITAP8 PB PBC NB NBC tap_vi
Xtap9 VDD VSS VREF VIN9 SGN9 ITAP9 PB PBC NB NBC tap_vi

* LADDERS
Xladder1 VDD VSS MAG1_0 MAG1_1 MAG1_2 ITAP1 SUM DUMP tap_ladder
Xladder2 VDD VSS MAG2_0 MAG2_1 MAG2_2 ITAP2 SUM DUMP tap_ladder
Xladder3 VDD VSS MAG3_0 MAG3_1 MAG3_2 ITAP3 SUM DUMP tap_ladder
Xladder4 VDD VSS MAG4_0 MAG4_1 MAG4_2 ITAP4 SUM DUMP tap_ladder
Xladder5 VDD VSS MAG5_0 MAG5_1 MAG5_2 ITAP5 SUM DUMP tap_ladder
Xladder6 VDD VSS MAG6_0 MAG6_1 MAG6_2 ITAP6 SUM DUMP tap_ladder
Xladder7 VDD VSS MAG7_0 MAG7_1 MAG7_2 ITAP7 SUM DUMP tap_ladder
Xladder8 VDD VSS MAG8_0 MAG8_1 MAG8_2 ITAP8 SUM DUMP tap_ladder
Xladder9 VDD VSS MAG9_0 MAG9_1 MAG9_2 ITAP9 SUM DUMP tap_ladder

* SUMMING STAGE
Xsum VDD VSS VOCM SUM DUMP OUT PB PBC NB NBC VFG sum_stage

* WIRE LOADS
* SUM and DUMP run past all nine ladders, and the bias bus past every tap.
CwSUM SUM VSS 60f
CwDUMP DUMP VSS 60f
CwPB PB VSS 40f
CwPBC PBC VSS 40f
CwNB NB VSS 40f
CwNBC NBC VSS 40f
CwVFG VFG VSS 20f
CwVREF VREF VSS 40f
CwOUT OUT VSS 20f
.ends vibkernelmac
