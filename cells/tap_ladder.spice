.subckt tap_ladder VDD VSS MAG0 MAG1 MAG2 IN SUM DUMP

* BIT COMPLEMENTS
xinv2p MAG2B MAG2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2n MAG2B MAG2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv1p MAG1B MAG1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1n MAG1B MAG1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv0p MAG0B MAG0 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv0n MAG0B MAG0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* MSB LEG, 2R EACH WAY
* Every ladder device is the same unit, W=0.7 L=2.5, about 21 kOhm in triode at VT0 with its gate at VDD.
* W=0.7 keeps the tap output 0.21 V above VSS at +FS with low resistors at ss, 1.71 V, 85 C, for the
* tap's output copy. Wider units carry the SUM-DUMP level difference and its mismatch to OUT more strongly.
xs2a IN MAG2 S2 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=2.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xs2b S2 MAG2 SUM VSS sky130_fd_pr__nfet_01v8 W=0.7 L=2.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xd2a IN MAG2B D2 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=2.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xd2b D2 MAG2B DUMP VSS sky130_fd_pr__nfet_01v8 W=0.7 L=2.5 ad=0.203 as=0.203 pd=1.98 ps=1.98

* SERIES R TO BIT 1
xr2 IN VDD N1 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=2.5 ad=0.203 as=0.203 pd=1.98 ps=1.98

* BIT 1 LEG
xs1a N1 MAG1 S1 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=2.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xs1b S1 MAG1 SUM VSS sky130_fd_pr__nfet_01v8 W=0.7 L=2.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xd1a N1 MAG1B D1 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=2.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xd1b D1 MAG1B DUMP VSS sky130_fd_pr__nfet_01v8 W=0.7 L=2.5 ad=0.203 as=0.203 pd=1.98 ps=1.98

* SERIES R TO BIT 0
xr1 N1 VDD N0 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=2.5 ad=0.203 as=0.203 pd=1.98 ps=1.98

* BIT 0 LEG
xs0a N0 MAG0 S0 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=2.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xs0b S0 MAG0 SUM VSS sky130_fd_pr__nfet_01v8 W=0.7 L=2.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xd0a N0 MAG0B D0 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=2.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xd0b D0 MAG0B DUMP VSS sky130_fd_pr__nfet_01v8 W=0.7 L=2.5 ad=0.203 as=0.203 pd=1.98 ps=1.98

* TERMINATION 2R TO DUMP
xt0a N0 VDD T0 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=2.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xt0b T0 VDD DUMP VSS sky130_fd_pr__nfet_01v8 W=0.7 L=2.5 ad=0.203 as=0.203 pd=1.98 ps=1.98

.ends tap_ladder
