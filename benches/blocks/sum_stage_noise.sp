sum_stage output noise from 1 kHz to 50 MHz

* OPTIONS
.option gmin=1e-15

* PARAMETERS
.param vref=1.0 vocm=0.9 rlad=3k

* SOURCES
VDD vdd 0 {vdd}
VOCM vocm 0 {vocm}

* bias bus stand-ins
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

* ladder stand-ins
ISUM 0 sum dc 0 ac 0
RSUM sum vt0 {rlad}
IDUMP 0 dump dc 0 ac 0
RDUMP dump vt0 {rlad}

* DUT
XDUT vdd 0 vocm sum dump out pb pbc nb nbc vfg sum_stage
.include ../../cells/sum_stage.spice
* ADC sampler of the element testbench, tracking
.include ../parts/testbench.spice
XADC out adc vdd 0 adc_sampler

.control
set num_threads=1
set sqrnoise
op
noise v(out) ISUM dec 20 1k 50meg 1
setplot noise1
let density = sqrt(onoise_spectrum)
let k1m = 0
let f = frequency
while f[k1m] < 1e6
  let k1m = k1m + 1
end
let density_1mhz = density[k1m]
let density_nv = 1e9 * density_1mhz
echo "out_noise_density_nv_1mhz = $&density_nv"
setplot noise2
let total_uv = 1e6 * sqrt(onoise_total)
echo "out_noise_uv = $&total_uv"
print all
.endc
.end
