sum_stage loop responses with ladder-like loads on SUM and DUMP

* The deck writes closed-loop responses only. Judge them with
*   SIGNOFF_DIR=build/blocks/sum_stage_loop/CORNER python3 -m measure.stability

* PARAMETERS
.param vref=1.0 vocm=0.9 isum=0 idump=0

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

* LADDER STAND-INS
* Nine ladders at code +7 give about 7.3 kOhm and 0.6 pF at SUM. DUMP carries 8/7 of the SUM
* full scale at the same sign in the pos and neg states.
ISUM 0 sum dc {isum}
IDUMP 0 dump dc {idump}
RSUM sum vt0 7.3k
CSUM sum 0 0.6p
RDUMP dump vt0 7.3k
CDUMP dump 0 0.6p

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
let dump_scale = full_scale * 8 / 7
set fd = $&dump_scale
echo "full_scale_ua = $&full_scale_ua"
set fs = $&full_scale
foreach state 0 1 2
  if $state = 0
    alterparam isum = 0
    alterparam idump = 0
    set level = zero
  end
  if $state = 1
    alterparam isum = -$fs
    alterparam idump = -$fd
    set level = pos
  end
  if $state = 2
    alterparam isum = $fs
    alterparam idump = $fd
    set level = neg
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
