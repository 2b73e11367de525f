vibkernelmac model: one tap alone, V-I transfer of both signs, output conductance and noise

* MODELS AND CELLS
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/parts/testbench.spice

* SUPPLIES
* The bias block and IBIAS have their own source, so the block's current reads alone.
Vdd vdd 0 {vdd}
Vddbias vddbias 0 {vdd}
Vref vref 0 @VREF@

* BIAS
Xibias ibias_source vddbias bias_source
Vibias ibias_source ibias 0
Xbias vddbias 0 ibias vref pb pbc nb nbc vfg bias

* DUT
* IOUT is held at the summing stage's idle SUM level; Hsense reads its current as a voltage.
* i(vmeas) is the current out of IOUT: SGN low (a positive weight) sinks above VREF.
Vin vin 0 dc @VREF@ ac 1
Vsgn sgn 0 0
Xdut vdd 0 vref vin sgn iout pb pbc nb nbc tap_vi
Vmeas iout hold 0
Vhold hold 0 @VHOLD@
Hsense sense 0 Vmeas 1

* RDEG REPLICA
* Nine units as in the tap, biased at the tap's source level, read for n_body.
Vrdeg rtop rbot 0.1
Vrbot rbot 0 0.6
XR1 rtop r1 0 sky130_fd_pr__res_high_po W=0.69 L=13.14
XR2 r1 r2 0 sky130_fd_pr__res_high_po W=0.69 L=13.14
XR3 r2 r3 0 sky130_fd_pr__res_high_po W=0.69 L=13.14
XR4 r3 r4 0 sky130_fd_pr__res_high_po W=0.69 L=13.14
XR5 r4 r5 0 sky130_fd_pr__res_high_po W=0.69 L=13.14
XR6 r5 r6 0 sky130_fd_pr__res_high_po W=0.69 L=13.14
XR7 r6 r7 0 sky130_fd_pr__res_high_po W=0.69 L=13.14
XR8 r7 r8 0 sky130_fd_pr__res_high_po W=0.69 L=13.14
XR9 r8 rbot 0 sky130_fd_pr__res_high_po W=0.69 L=13.14

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* RDEG AND SUPPLY CURRENT
op
let rdeg = 0.1/(-i(vrdeg))
let idd_tap = -i(vdd)
echo "rdeg = $&rdeg"
echo "idd_tap = $&idd_tap"

* TRANSFER, BOTH SIGNS, OUTPUT AT THE SUM LEVEL AND 50 MV EITHER SIDE
dc vin @VLOW@ @VHIGH@ 0.01
wrdata tap_pos.txt i(vmeas)
alter vhold dc = @VHOLDHI@
dc vin @VLOW@ @VHIGH@ 0.01
wrdata tap_pos_hi.txt i(vmeas)
alter vhold dc = @VHOLDLO@
dc vin @VLOW@ @VHIGH@ 0.01
wrdata tap_pos_lo.txt i(vmeas)
alter vhold dc = @VHOLD@
alter vsgn dc = @VDD@
dc vin @VLOW@ @VHIGH@ 0.01
wrdata tap_neg.txt i(vmeas)
alter vhold dc = @VHOLDHI@
dc vin @VLOW@ @VHIGH@ 0.01
wrdata tap_neg_hi.txt i(vmeas)
alter vhold dc = @VHOLDLO@
dc vin @VLOW@ @VHIGH@ 0.01
wrdata tap_neg_lo.txt i(vmeas)

* NOISE AT VREF, POSITIVE SIGN
alter vin dc = @VREF@
alter vhold dc = @VHOLD@
alter vsgn dc = 0
noise v(sense) vin dec 20 1k 100meg
setplot previous
wrdata tap_noise.txt onoise_spectrum inoise_spectrum
.endc
.end
