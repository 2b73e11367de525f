.subckt tap_ladder VDD VSS MAG0 MAG1 MAG2 IN SUM DUMP

* BIT COMPLEMENTS
xinv2p MAG2B MAG2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2n MAG2B MAG2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv1p MAG1B MAG1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1n MAG1B MAG1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv0p MAG0B MAG0 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv0n MAG0B MAG0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* MSB LEG, 2R EACH WAY
* Every ladder device is the same unit, W=0.6 L=2.5, about 25 kOhm in triode at VT0 with its gate at VDD.
xs2a IN MAG2 S2 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=2.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
xs2b S2 MAG2 SUM VSS sky130_fd_pr__nfet_01v8 W=0.6 L=2.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
xd2a IN MAG2B D2 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=2.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
xd2b D2 MAG2B DUMP VSS sky130_fd_pr__nfet_01v8 W=0.6 L=2.5 ad=0.174 as=0.174 pd=1.78 ps=1.78

* SERIES R TO BIT 1
xr2 IN VDD N1 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=2.5 ad=0.174 as=0.174 pd=1.78 ps=1.78

* BIT 1 LEG
xs1a N1 MAG1 S1 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=2.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
xs1b S1 MAG1 SUM VSS sky130_fd_pr__nfet_01v8 W=0.6 L=2.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
xd1a N1 MAG1B D1 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=2.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
xd1b D1 MAG1B DUMP VSS sky130_fd_pr__nfet_01v8 W=0.6 L=2.5 ad=0.174 as=0.174 pd=1.78 ps=1.78

* SERIES R TO BIT 0
xr1 N1 VDD N0 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=2.5 ad=0.174 as=0.174 pd=1.78 ps=1.78

* BIT 0 LEG
xs0a N0 MAG0 S0 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=2.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
xs0b S0 MAG0 SUM VSS sky130_fd_pr__nfet_01v8 W=0.6 L=2.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
xd0a N0 MAG0B D0 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=2.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
xd0b D0 MAG0B DUMP VSS sky130_fd_pr__nfet_01v8 W=0.6 L=2.5 ad=0.174 as=0.174 pd=1.78 ps=1.78

* TERMINATION 2R TO DUMP
xt0a N0 VDD T0 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=2.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
xt0b T0 VDD DUMP VSS sky130_fd_pr__nfet_01v8 W=0.6 L=2.5 ad=0.174 as=0.174 pd=1.78 ps=1.78

.ends tap_ladder
