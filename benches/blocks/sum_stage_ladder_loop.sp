sum_stage loop responses with nine tap ladders on SUM and DUMP

* The deck writes closed-loop responses only. Judge them with
*   SIGNOFF_DIR=build/blocks/sum_stage_ladder_loop/CORNER python3 -m measure.stability

* PARAMETERS
.param vref=1.0 vocm=0.9

* SUPPLIES
VDD vdd 0 {vdd}
VOCM vocm 0 {vocm}

* BIAS BUS STAND-INS
IPB pb 0 1u
XPB pb pb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
VPBCS pbc_s 0 {vdd-0.3}
IPBC pbc 0 1u
XPBC pbc pbc pbc_s vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
INB vdd nb 1u
XNB nb nb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
VNBCS nbc_s 0 0.25
INBC vdd nbc 1u
XNBC nbc nbc nbc_s 0 sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VT0 and VFG
.include ../parts/vfg_stand_in.spice

* LADDERS
* Nine tap ladders fed by ideal tap currents, each tap output with 50 fF. Codes are all +7 in
* the zero and full-scale states, and the centre tap alone in the single state.
.param itap=0 mag=1 mag5=1
ITAP1 0 in1 dc {itap}
CTAP1 in1 0 50f
VMAG1 mag1 0 {vdd*mag}
XLAD1 vdd 0 mag1 mag1 mag1 in1 sum dump tap_ladder
ITAP2 0 in2 dc {itap}
CTAP2 in2 0 50f
VMAG2 mag2 0 {vdd*mag}
XLAD2 vdd 0 mag2 mag2 mag2 in2 sum dump tap_ladder
ITAP3 0 in3 dc {itap}
CTAP3 in3 0 50f
VMAG3 mag3 0 {vdd*mag}
XLAD3 vdd 0 mag3 mag3 mag3 in3 sum dump tap_ladder
ITAP4 0 in4 dc {itap}
CTAP4 in4 0 50f
VMAG4 mag4 0 {vdd*mag}
XLAD4 vdd 0 mag4 mag4 mag4 in4 sum dump tap_ladder
ITAP5 0 in5 dc {itap}
CTAP5 in5 0 50f
VMAG5 mag5 0 {vdd*mag5}
XLAD5 vdd 0 mag5 mag5 mag5 in5 sum dump tap_ladder
ITAP6 0 in6 dc {itap}
CTAP6 in6 0 50f
VMAG6 mag6 0 {vdd*mag}
XLAD6 vdd 0 mag6 mag6 mag6 in6 sum dump tap_ladder
ITAP7 0 in7 dc {itap}
CTAP7 in7 0 50f
VMAG7 mag7 0 {vdd*mag}
XLAD7 vdd 0 mag7 mag7 mag7 in7 sum dump tap_ladder
ITAP8 0 in8 dc {itap}
CTAP8 in8 0 50f
VMAG8 mag8 0 {vdd*mag}
XLAD8 vdd 0 mag8 mag8 mag8 in8 sum dump tap_ladder
ITAP9 0 in9 dc {itap}
CTAP9 in9 0 50f
VMAG9 mag9 0 {vdd*mag}
XLAD9 vdd 0 mag9 mag9 mag9 in9 sum dump tap_ladder
.include ../../cells/tap_ladder.spice

* PROBES
IPS 0 sum dc 0 ac 0
IPD 0 dump dc 0 ac 0
IPO 0 out dc 0 ac 0
IPC 0 xdut.sum_ctl dc 0 ac 0

* DUT
XDUT vdd 0 vocm sum dump out pb pbc nb nbc vfg sum_stage
.include ../../cells/sum_stage.spice
* ADC sampler of the element testbench, tracking
.include ../parts/testbench.spice
XADC out adc vdd 0 adc_sampler

* RT CALIBRATION
* Full scale is 0.6 V over two bare units at the corner.
IRU 0 ru_top 10u
XRU1 ru_top ru_mid 0 sky130_fd_pr__res_high_po W=0.69 L=13.14
XRU2 ru_mid ru_bot 0 sky130_fd_pr__res_high_po W=0.69 L=13.14
VRU ru_bot 0 0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let full_scale = 0.6 * 10u / (v(ru_top) - v(ru_bot))
let full_scale_ua = 1e6 * full_scale
echo "full_scale_ua = $&full_scale_ua"
set fs = $&full_scale
let tap_scale = full_scale * 8 / 63
set ft = $&tap_scale
foreach state 0 1 2 3
  if $state = 0
    alterparam itap = 0
    set level = zero
  end
  if $state = 1
    alterparam itap = -$ft
    set level = pos
  end
  if $state = 2
    alterparam itap = $ft
    set level = neg
  end
  if $state = 3
    alterparam itap = $ft
    alterparam mag = 0
    set level = single
  end
  reset
  alter @ips[acmag] = 1
  ac dec 20 10k 5g
  wrdata loop_{$level}_sum.txt v(sum)
  alter @ips[acmag] = 0
  alter @ipd[acmag] = 1
  ac dec 20 10k 5g
  wrdata loop_{$level}_dump.txt v(dump)
  alter @ipd[acmag] = 0
  alter @ipo[acmag] = 1
  ac dec 20 10k 5g
  wrdata loop_{$level}_out.txt v(out)
  alter @ipo[acmag] = 0
  alter @ipc[acmag] = 1
  ac dec 20 10k 5g
  wrdata loop_{$level}_sum_ctl.txt v(xdut.sum_ctl)
  alter @ipc[acmag] = 0
end
.endc
.end
