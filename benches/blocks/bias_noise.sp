bias line noise at the outputs

* OPTIONS
.option reltol=1e-5

* PARAMETERS
.param vref=1.0 iref=10u

* SOURCES
vsup vdd 0 {vdd}
vrefs ref 0 {vref}
ibias vdd ib dc {iref} ac 1
* the bench's own source resistance is kept noiseless so that only the block is counted
rib vdd ib 10meg noisy=0

* DUT
.include ../../cells/bias.spice
xdut vdd 0 ib ref pb pbc nb nbc vfg bias

* BUS LOADS
cnb nb 0 3p
cnbc nbc 0 3p
cpb pb 0 3p
cpbc pbc 0 3p
cvfg vfg 0 0.5p

.control
set num_threads=1
* VFG reaches OUT through the capacitance at SUM, a transfer that rises with frequency. The
* f-weighted figure is the line's noise through a transfer proportional to f/50 MHz.
foreach line vfg nb nbc pb pbc
  noise v($line) ibias dec 20 1k 50meg
  setplot noise1
  let f = frequency
  let s2 = onoise_spectrum^2
  let n = length(f)
  let k = 0
  let d1m = 0
  let wsum = 0
  while k < n - 1
    let df = f[k+1] - f[k]
    let wsum = wsum + 0.5*(s2[k]*f[k]*f[k] + s2[k+1]*f[k+1]*f[k+1])*df/(50e6*50e6)
    if f[k] le 1e6
      let d1m = onoise_spectrum[k]
    end
    let k = k + 1
  end
  let d1m_nv = d1m*1e9
  let wrms_uv = sqrt(wsum)*1e6
  echo "noise_nv_rthz_1m_$line = $&d1m_nv"
  echo "noise_uv_rms_fweighted_$line = $&wrms_uv"
  setplot noise2
  let tot_uv = onoise_total*1e6
  echo "noise_uv_rms_$line = $&tot_uv"
  destroy all
end
.endc
.end
