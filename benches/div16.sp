div16 testbench
* -------------------------------------------------------------------------
* div16.sp  divide-by-16 input range and power
* -------------------------------------------------------------------------

* -------------------------------------------------------------------------
* Circuit
* -------------------------------------------------------------------------

.param fin=4g edge=25p

vdut vdut 0 {vdd}
vpfd vpfd 0 {vdd}

* feedback buffer stand-in: rail-to-rail edges through 100 ohm
vsrc src 0 pulse(0 {vdd} 0 {edge} {edge} {0.5/fin-edge} {1/fin})
rsrc src in 100

xdut in fb vdut 0 qpll_div16

* detector as the load on fb, pump held off
xpfd 0 fb 0 up upb dn dnb pd_err vpfd 0 qpll_pfd
cup  up  0 5f
cupb upb 0 5f
cdn  dn  0 5f
cdnb dnb 0 5f

* -------------------------------------------------------------------------
* Sweep
* -------------------------------------------------------------------------
* Every fb rising edge is counted from the waveform before any meas is
* issued, so each meas asks only for edges that exist and none can fail.
* Each transient starts from zero (uic). The dividers have no defined
* operating point, and ngspice reaches one only after gmin stepping fails.

.control
set num_threads=1
compose freqs values 2.0e9 3.0e9 3.5e9 3.9e9 4.0e9 4.1e9 4.6e9 5.0e9 5.5e9 6.0e9 7.0e9
let npoints = length(freqs)
let pass    = vector(npoints) * 0
let power   = -1
let index   = 0

while index < npoints
  let f = freqs[index]
  alterparam fin = $&f
  reset
  let tstep = 1/(52*f)
  let tstop = 5.6*16/f
  tran $&tstep $&tstop 0 $&tstep uic

  * rising edges of fb at half supply
  let vhalf   = 0.5*v(vdut)[0]
  let last    = length(time) - 1
  let high    = v(fb) gt vhalf
  let rising  = (high[1,last] - high[0,last-1]) gt 0.5
  let nrise   = floor(mean(rising)*length(rising) + 0.5)

  * periods from the second edge on, each against 16 input periods
  let ratio_min = 0
  let ratio_max = 0
  if nrise ge 5
    let ratio_min = 1e9
    let ratio_max = 0
    let edge_index = 2
    while edge_index < nrise
      let next_index = edge_index + 1
      meas tran tstart when v(fb)=$&vhalf rise=$&edge_index
      meas tran tend   when v(fb)=$&vhalf rise=$&next_index
      let ratio = (tend - tstart)*f
      if ratio < ratio_min
        let ratio_min = ratio
      end
      if ratio > ratio_max
        let ratio_max = ratio
      end
      let edge_index = edge_index + 1
    end
  end
  if ratio_min > 15.75 and ratio_max < 16.25
    let pass[index] = 1
  end

  * supply power over whole fb periods at 4 GHz
  if abs(f - 4e9) < 1e6 and pass[index] > 0.5
    meas tran tfirst when v(fb)=$&vhalf rise=2
    meas tran tlast  when v(fb)=$&vhalf rise=$&nrise
    meas tran idut avg i(vdut) from=$&tfirst to=$&tlast
    let power = -idut*v(vdut)[0]*1e6
  end

  let fghz = f/1e9
  echo "point $&fghz GHz: $&nrise edges, period ratio $&ratio_min to $&ratio_max"
  let index = index + 1
end

* -------------------------------------------------------------------------
* Figures
* -------------------------------------------------------------------------
* The range is the run of dividing points that contains 4.0 GHz.

let center = 4
if pass[center] > 0.5
  let low = center
  while low > 0
    if pass[low-1] < 0.5
      break
    end
    let low = low - 1
  end
  let high_index = center
  while high_index < npoints - 1
    if pass[high_index+1] < 0.5
      break
    end
    let high_index = high_index + 1
  end
  let f_low_ghz  = freqs[low]/1e9
  let f_high_ghz = freqs[high_index]/1e9
  echo "f_low_ghz = $&f_low_ghz"
  echo "f_high_ghz = $&f_high_ghz"
else
  echo "no division at 4.0 GHz"
end
if power > 0
  echo "power_uw = $&power"
end
.endc

.end
