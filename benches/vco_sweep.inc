* -------------------------------------------------------------------------
* vco_sweep.inc  shared testbench body of the vco and vco_plain benches
* -------------------------------------------------------------------------
* The deck that includes this file instantiates the oscillator on tankp tankn
* vctrl vfine band2 band1 band0 ibias vdd 0 and sets .csparam dsvar.

* -------------------------------------------------------------------------
* Supply, bias and coil
* -------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vquad   vdd_quad 0      {vdd}
ibias   vdd     ibias   dc 200u
ibdiv   vdd_quad ibdiv  dc 100u
xcoil   tankp   tankn   vdd     0       qpll_coil

* -------------------------------------------------------------------------
* Quadrature block and its loads, as at the top level
* -------------------------------------------------------------------------
* The drawn block loads the tank through its divider's input and wiring.
* It has its own supply, so i(vdd) is the oscillator's, with its DAC and
* bias reference. The 5 fF on fbclk stands in for the divide-by-16.
xquad   tankp tankn out_i out_q out_ib out_qb fbclk
+       0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+       ibdiv vdd_quad 0 qpll_quad
cli     out_i   0       150f
clq     out_q   0       150f
clib    out_ib  0       150f
clqb    out_qb  0       150f
cfb     fbclk   0       5f

* -------------------------------------------------------------------------
* Codes
* -------------------------------------------------------------------------
* Each code bit is a 0 or 1 source scaled to the supply, with 50 ohm of
* source resistance. Codes are static within a run.
vsb2    sb2     0       dc 0
vsb1    sb1     0       dc 0
vsb0    sb0     0       dc 0
vsc3    sc3     0       dc 0
vsc2    sc2     0       dc 0
vsc1    sc1     0       dc 0
vsc0    sc0     0       dc 0
eb2     eb2     0       sb2     0       {vdd}
eb1     eb1     0       sb1     0       {vdd}
eb0     eb0     0       sb0     0       {vdd}
ec3     ec3     0       sc3     0       {vdd}
ec2     ec2     0       sc2     0       {vdd}
ec1     ec1     0       sc1     0       {vdd}
ec0     ec0     0       sc0     0       {vdd}
rb2     eb2     band2   50
rb1     eb1     band1   50
rb0     eb0     band0   50
rc3     ec3     code3   50
rc2     ec2     code2   50
rc1     ec1     code1   50
rc0     ec0     code0   50
xdac    code3   code2   code1   code0   vfine   vdd     0       qpll_dac

* -------------------------------------------------------------------------
* Control voltage
* -------------------------------------------------------------------------
* The pump output is a current source, so 20 ohm and the filter's shunt
* capacitor stand in for it. The levels are set per run by alter.
vvc     vcs     0       pwl(0 0.85 1n 0.85)
rvc     vcs     vctrl   20
xcvc    vctrl   0       cap_cmim w=33u l=33u

* -------------------------------------------------------------------------
* Start-up kick and admittance probe
* -------------------------------------------------------------------------
ikick   tankp   tankn   pulse(0 1m 20p 10p 10p 30p 1)
iprobe  tankn   tankp   dc 0 ac 1

.control
set num_threads=1
save v(tankp) v(tankn) v(vdd)
let ok = 1

* -------------------------------------------------------------------------
* Code sweep at both window ends
* -------------------------------------------------------------------------
* Every code starts from its own operating point, because the varactor bias
* networks settle in nanoseconds and a single continued run would spend most
* of its time settling them. The first window is at 0.85 V, the second at
* 0.35 V, 0.5 ns after a 100 ps step, and each is three periods long.
* Without drain-source varactors only fine codes 0 and 15 are run.
*
* With fullsweep = 0 the first pass runs fine codes 0 and 15 of every band,
* and each later pass one code in each band whose ends straddle 8.0 GHz at
* vdd/2 (the mean of the window ends), until the two codes either side of
* 8.0 GHz are measured. The frequency falls with the fine code at every
* band and corner in the full sweeps (fullsweep = 1, bench vco_table), so
* the band ends hold the range, the overlap and the fine span, and the code
* nearest 8.0 GHz is among those measured. fine_min_step_mhz covers only
* the adjacent codes measured; the full sweep gives it for every band.
let flo   = vector(128)
let fhi   = vector(128)
let todo  = vector(128)
let k = 0
while k < 128
  let fine = k - 16*floor(k/16)
  let todo[k] = 0
  if fullsweep = 1 or fine = 0 or fine = 15
    if dsvar = 1 or fine = 0 or fine = 15
      let todo[k] = 1
    end
  end
  let k = k + 1
end
alter @vvc[pwl] = [ 0 0.85 2.85n 0.85 2.95n 0.35 ]
let pass = 1
let more = 1
while more = 1
  let k = 0
  while k < 128
    * no continue here: inside two loops ngspice's continue restarts the outer one
    if todo[k] = pass
      let band = floor(k/16)
      let fine = k - 16*band
      let bit2 = floor(band/4)
      let bit1 = floor(band/2) - 2*bit2
      let bit0 = band - 2*floor(band/2)
      alter vsb2 dc = $&bit2
      alter vsb1 dc = $&bit1
      alter vsb0 dc = $&bit0
      let bit3 = floor(fine/8)
      let bit2 = floor(fine/4) - 2*bit3
      let bit1 = floor(fine/2) - 2*floor(fine/4)
      let bit0 = fine - 2*floor(fine/2)
      alter vsc3 dc = $&bit3
      alter vsc2 dc = $&bit2
      alter vsc1 dc = $&bit1
      alter vsc0 dc = $&bit0
      tran 2.1p 4.05n 0 2.1p
      let vd = v(tankp) - v(tankn)
      let ta = -1
      let tb = -1
      let tc = -1
      let td = -1
      meas tran ta when vd=0 rise=1 td=2.2n
      meas tran tb when vd=0 rise=4 td=2.2n
      meas tran tc when vd=0 rise=1 td=3.45n
      meas tran td when vd=0 rise=4 td=3.45n
      if ta < 0 or tb < ta or tb > 2.85n or tc < 0 or td < tc
        let const.ok = 0
        echo "sweep point $&k failed"
      end
      set run = $curplot
      setplot const
      let fhi[k] = 3/({$run}.tb - {$run}.ta)
      let flo[k] = 3/({$run}.td - {$run}.tc)
      let vh = {$run}.v(vdd)[0]
      destroy $run
      let fl = flo[k]
      let fh = fhi[k]
      echo "tuning band $&band fine $&fine low $&fl high $&fh"
    end
    let k = k + 1
  end
  * In each band whose ends straddle 8.0 GHz, the next code lies between
  * the measured codes nearest 8.0 GHz on either side, placed by linear
  * interpolation, until those two are adjacent codes.
  let more = 0
  if dsvar = 1 and fullsweep = 0
    let band = 0
    while band < 8
      let k = 16*band
      let top = (flo[k] + fhi[k])/2
      let bottom = (flo[k+15] + fhi[k+15])/2
      if top >= 8e9 and bottom <= 8e9
        let fa = 0
        let fb = 15
        let fine = 1
        while fine < 15
          let kk = k + fine
          if todo[kk] > 0
            let mean = (flo[kk] + fhi[kk])/2
            if mean >= 8e9
              let fa = fine
            end
            if mean < 8e9 and fine < fb
              let fb = fine
            end
          end
          let fine = fine + 1
        end
        if fb - fa > 1
          let ka = k + fa
          let kb = k + fb
          let ma = (flo[ka] + fhi[ka])/2
          let mb = (flo[kb] + fhi[kb])/2
          let next = fa + floor((fb - fa)*(ma - 8e9)/(ma - mb) + 0.5)
          let next = max(fa + 1, min(fb - 1, next))
          let kk = k + next
          let todo[kk] = pass + 1
          let more = 1
        end
      end
      let band = band + 1
    end
  end
  let pass = pass + 1
end

* -------------------------------------------------------------------------
* Sweep figures
* -------------------------------------------------------------------------
let fmin = 1e12
let fmax = 0
let overlap = 1e12
let span = 1e12
let step = -1e12
let finestep = 1e12
let fstride = 1
if dsvar = 0
  let fstride = 15
end
let band = 0
while band < 8
  let lo = 1e12
  let hi = 0
  let fine = 0
  while fine < 16
    let k = 16*band + fine
    if todo[k] > 0
      let lo = min(lo, min(flo[k], fhi[k]))
      let hi = max(hi, max(flo[k], fhi[k]))
      if dsvar = 1 and fine < 15
        if todo[k+1] > 0
          let finestep = min(finestep, min(flo[k] - flo[k+1], fhi[k] - fhi[k+1]))
        end
      end
      if band < 7
        if todo[k+16] > 0
          let step = max(step, max(flo[k] - flo[k+16], fhi[k] - fhi[k+16]))
        end
      end
    end
    let fine = fine + fstride
  end
  let k = 16*band
  let span = min(span, min(flo[k] - flo[k+15], fhi[k] - fhi[k+15]))
  if band > 0
    let overlap = min(overlap, hi - lowprev)
  end
  let lowprev = lo
  let fmin = min(fmin, lo)
  let fmax = max(fmax, hi)
  let band = band + 1
end
let range = (fmax - fmin)/((fmax + fmin)/2)*100

* -------------------------------------------------------------------------
* Locked code
* -------------------------------------------------------------------------
* The code nearest 8.0 GHz at vdd/2 is picked from the mean of the window
* ends, then the three nearest codes are run at vdd/2 to confirm it.
let vmid = vh/2
let est = abs((flo + fhi)/2 - 8e9)
let k = 0
while k < 128
  if todo[k] = 0
    let est[k] = 1e12
  end
  let k = k + 1
end
let pick = vector(3)
let n = 0
while n < 3
  let best = 1e12
  let k = 0
  while k < 128
    if est[k] < best
      let best = est[k]
      let pick[n] = k
    end
    let k = k + 1
  end
  let kk = pick[n]
  let est[kk] = 1e12
  let n = n + 1
end
let lockk = -1
let best = 1e12
alter @vvc[pwl] = [ 0 $&vmid 1n $&vmid ]
let n = 0
while n < 3
  let k = pick[n]
  let band = floor(k/16)
  let fine = k - 16*band
  let bit2 = floor(band/4)
  let bit1 = floor(band/2) - 2*bit2
  let bit0 = band - 2*floor(band/2)
  alter vsb2 dc = $&bit2
  alter vsb1 dc = $&bit1
  alter vsb0 dc = $&bit0
  let bit3 = floor(fine/8)
  let bit2 = floor(fine/4) - 2*bit3
  let bit1 = floor(fine/2) - 2*floor(fine/4)
  let bit0 = fine - 2*floor(fine/2)
  alter vsc3 dc = $&bit3
  alter vsc2 dc = $&bit2
  alter vsc1 dc = $&bit1
  alter vsc0 dc = $&bit0
  tran 2.1p 2.9n 0 2.1p
  let vd = v(tankp) - v(tankn)
  let ta = -1
  let tb = -1
  meas tran ta when vd=0 rise=1 td=2.2n
  meas tran tb when vd=0 rise=4 td=2.2n
  if ta < 0 or tb < ta
    let const.ok = 0
    echo "locked-code candidate $&k failed"
  end
  set run = $curplot
  setplot const
  let fm = 3/({$run}.tb - {$run}.ta)
  destroy $run
  if abs(fm - 8e9) < best
    let best = abs(fm - 8e9)
    let lockk = k
  end
  let n = n + 1
end

* -------------------------------------------------------------------------
* Gain at the locked code
* -------------------------------------------------------------------------
* One run holds vctrl at 0.35 V for 5 ns while the oscillation and the bias
* nodes settle, then steps it by 50 mV every 2 ns up to 0.85 V, and last
* returns to vdd/2 for 2 ns, where swing, source ratio and supply current
* are taken. Each level is measured over four periods in the last 0.7 ns
* of its dwell. A step also moves the tank varactors' gates through their
* own capacitance, and that part decays with their bias resistors (about
* 11 ns). It is small: at tt a 2 ns dwell read 359 MHz/V from 0.55 to
* 0.60 V against 353 after 14 ns.
let band = floor(lockk/16)
let fine = lockk - 16*band
let bit2 = floor(band/4)
let bit1 = floor(band/2) - 2*bit2
let bit0 = band - 2*floor(band/2)
alter vsb2 dc = $&bit2
alter vsb1 dc = $&bit1
alter vsb0 dc = $&bit0
let bit3 = floor(fine/8)
let bit2 = floor(fine/4) - 2*bit3
let bit1 = floor(fine/2) - 2*floor(fine/4)
let bit0 = fine - 2*floor(fine/2)
alter vsc3 dc = $&bit3
alter vsc2 dc = $&bit2
alter vsc1 dc = $&bit1
alter vsc0 dc = $&bit0
let lockband = band
let lockfine = fine
let nlevel = 11
let level = 0.35 + 0.05*vector(11)
alter @vvc[pwl] = [ 0 0.35 5n 0.35 5.05n 0.40 7n 0.40 7.05n 0.45 9n 0.45 9.05n 0.50 11n 0.50 11.05n 0.55 13n 0.55 13.05n 0.60 15n 0.60 15.05n 0.65 17n 0.65 17.05n 0.70 19n 0.70 19.05n 0.75 21n 0.75 21.05n 0.80 23n 0.80 23.05n 0.85 25n 0.85 25.05n $&vmid ]
save v(xdut.sp) v(xdut.sn) i(vdd)
tran 2p 27n 0 2p
let vd = v(tankp) - v(tankn)
let vs = v(xdut.sp) - v(xdut.sn)
let freq = vector(12)
let n = 0
while n < 12
  let t0 = 4.3e-9 + 2e-9*n
  let ta = -1
  let tb = -1
  meas tran ta when vd=0 rise=1 td=$&t0
  meas tran tb when vd=0 rise=5 td=$&t0
  if ta < 0 or tb < ta or tb > t0 + 0.7e-9
    let const.ok = 0
    echo "gain level $&n failed"
  end
  let freq[n] = 4/(tb - ta)
  let n = n + 1
end

* least and greatest slope over the 50 mV segments
let kvlow = 1e15
let kvhigh = -1e15
let n = 0
while n < nlevel - 1
  let slope = (freq[n+1] - freq[n])/0.05
  let kvlow = min(kvlow, slope)
  let kvhigh = max(kvhigh, slope)
  let n = n + 1
end

* vctrl for 8.0 GHz by interpolation between bracketing levels, and the
* gain of the segment that holds it (of the segment at vdd/2 when no level
* of the window gives 8.0 GHz)
let v8 = -1
let kvco = -1e15
let n = 0
while n < nlevel - 1
  if freq[n] <= 8e9 and freq[n+1] > 8e9
    let v8 = level[n] + (8e9 - freq[n])*(level[n+1] - level[n])/(freq[n+1] - freq[n])
    let kvco = (freq[n+1] - freq[n])/0.05
  end
  let n = n + 1
end
if v8 < 0
  let n = 0
  while n < nlevel - 1
    if level[n] <= vmid and level[n+1] > vmid
      let kvco = (freq[n+1] - freq[n])/0.05
    end
    let n = n + 1
  end
end
let flock = freq[11]

let vmax = -1
let vmin = 1
let smax = -1
let smin = 1
let idd = 1
meas tran vmax max vd from=26.3n to=27n
meas tran vmin min vd from=26.3n to=27n
meas tran smax max vs from=26.3n to=27n
meas tran smin min vs from=26.3n to=27n
meas tran idd avg i(vdd) from=26.3n to=27n
if vmax < 0 or vmin > 0 or smax < 0 or smin > 0 or idd > 0 or kvco < -1e14
  let const.ok = 0
end
let swing = vmax - vmin
let ratio = (smax - smin)/swing
let iddma = -idd*1e3
set run = $curplot
setplot const
let freq = {$run}.freq
let kvlow = {$run}.kvlow
let kvhigh = {$run}.kvhigh
let kvco = {$run}.kvco
let v8 = {$run}.v8
let flock = {$run}.flock
let swing = {$run}.swing
let ratio = {$run}.ratio
let iddma = {$run}.iddma
destroy $run

* -------------------------------------------------------------------------
* Start-up ratio
* -------------------------------------------------------------------------
* The tank admittance with the tails on and off, at the four corner codes at
* their own frequency and last at the locked code at 8 GHz, which the stress
* cases below keep, with vctrl at vdd/2.
* The difference is the core's conductance, and the off value is the loss
* of the tank, its varactors, the bank and the quadrature block's input.
* startup_ratio is the least of the five.
alter @vvc[pwl] = [ 0 $&vmid 1n $&vmid ]
let sucode = vector(5)
let sucode[0] = 0
let sucode[1] = 15
let sucode[2] = 112
let sucode[3] = 127
let sucode[4] = lockk
let startup = 1e12
let n = 0
while n < 5
  let k = sucode[n]
  let fsu = 8e9
  if n < 4
    let fsu = (flo[k] + fhi[k])/2
  end
  let band = floor(k/16)
  let fine = k - 16*band
  let bit2 = floor(band/4)
  let bit1 = floor(band/2) - 2*bit2
  let bit0 = band - 2*floor(band/2)
  alter vsb2 dc = $&bit2
  alter vsb1 dc = $&bit1
  alter vsb0 dc = $&bit0
  let bit3 = floor(fine/8)
  let bit2 = floor(fine/4) - 2*bit3
  let bit1 = floor(fine/2) - 2*floor(fine/4)
  let bit0 = fine - 2*floor(fine/2)
  alter vsc3 dc = $&bit3
  alter vsc2 dc = $&bit2
  alter vsc1 dc = $&bit1
  alter vsc0 dc = $&bit0
  ac lin 1 $&fsu $&fsu
  let gon = real(1/(v(tankp) - v(tankn)))
  set run = $curplot
  setplot const
  let gon = {$run}.gon
  destroy $run
  alter ibias dc = 0
  ac lin 1 $&fsu $&fsu
  let goff = real(1/(v(tankp) - v(tankn)))
  set run = $curplot
  setplot const
  let goff = {$run}.goff
  destroy $run
  alter ibias dc = 200u
  if goff <= 0 or fsu < 1e9
    let const.ok = 0
  end
  let startup = min(startup, (goff - gon)/goff)
  let n = n + 1
end

* -------------------------------------------------------------------------
* Device stress
* -------------------------------------------------------------------------
* Peak voltage across any two terminals of a thin-oxide device at band 0
* fine 0, with vctrl at 0 and at vdd. That code has the largest swing and
* every bank switch open, so the locked code adds no case. stress_oxide_v
* counts only gate to source or drain, the oxide stress while a channel is
* formed. The core's drains and gates ride on vdd, so drain to bulk and gate
* to bulk exceed it by the peak swing.
save v(xdut.sp) v(xdut.sn) v(xdut.tp) v(xdut.tn) v(xdut.tlp) v(xdut.tln) v(vctrl) v(band2) v(band1) v(band0) v(xdut.k2p) v(xdut.k2n) v(xdut.k1p) v(xdut.k1n) v(xdut.k0p) v(xdut.k0n)
if dsvar = 1
  save v(xdut.gp) v(xdut.gn) v(xdut.dp) v(xdut.dn)
end
let stress = 0
let gstress = 0
let case = 2
while case < 4
  if case = 2
    alter vsb2 dc = 0
    alter vsb1 dc = 0
    alter vsb0 dc = 0
    alter vsc3 dc = 0
    alter vsc2 dc = 0
    alter vsc1 dc = 0
    alter vsc0 dc = 0
  end
  let vc = vh*(case - 2*floor(case/2))
  alter @vvc[pwl] = [ 0 $&vc 1n $&vc ]
  tran 2p 3.6n 0 2p
  let gate = 0
  let any = 0
  foreach e v(tankp)-v(tankn) v(tankn)-v(xdut.sp) v(tankp)-v(xdut.sn) v(xdut.tp)-v(vctrl) v(xdut.tn)-v(vctrl) v(xdut.tlp)-v(vctrl) v(xdut.tln)-v(vctrl) v(xdut.k2p)-v(band2) v(xdut.k2n)-v(band2) v(xdut.k1p)-v(band1) v(xdut.k1n)-v(band1) v(xdut.k0p)-v(band0) v(xdut.k0n)-v(band0)
    let dv = abs($e)
    let peak = -1
    meas tran peak max dv from=1.5n to=3.6n
    if peak < 0
      let const.ok = 0
    end
    let gate = max(gate, peak)
  end
  if dsvar = 1
    foreach e v(xdut.gp)-v(xdut.dp) v(xdut.gn)-v(xdut.dn)
      let dv = abs($e)
      let peak = -1
      meas tran peak max dv from=1.5n to=3.6n
      if peak < 0
        let const.ok = 0
      end
      let gate = max(gate, peak)
    end
  end
  let any = gate
  foreach e v(tankp) v(tankn) v(xdut.tp) v(xdut.tn) v(xdut.tlp) v(xdut.tln) v(tankp)-v(xdut.sp) v(tankn)-v(xdut.sn) v(xdut.sp) v(xdut.sn) v(xdut.k2p)-v(xdut.k2n) v(xdut.k1p)-v(xdut.k1n) v(xdut.k0p)-v(xdut.k0n) v(xdut.k2p) v(xdut.k2n) v(xdut.k1p) v(xdut.k1n) v(xdut.k0p) v(xdut.k0n) v(vctrl)
    let dv = abs($e)
    let peak = -1
    meas tran peak max dv from=1.5n to=3.6n
    if peak < 0
      let const.ok = 0
    end
    let any = max(any, peak)
  end
  if dsvar = 1
    foreach e v(xdut.gp) v(xdut.gn) v(xdut.dp) v(xdut.dn)
      let dv = abs($e)
      let peak = -1
      meas tran peak max dv from=1.5n to=3.6n
      if peak < 0
        let const.ok = 0
      end
      let any = max(any, peak)
    end
  end
  set run = $curplot
  setplot const
  let stress = max(stress, {$run}.any)
  let gstress = max(gstress, {$run}.gate)
  destroy $run
  let case = case + 1
end

* -------------------------------------------------------------------------
* Figures
* -------------------------------------------------------------------------
if ok = 1
  let out = fmin/1e9
  echo "f_low_ghz = $&out"
  let out = fmax/1e9
  echo "f_high_ghz = $&out"
  let out = overlap/1e6
  echo "overlap_mhz = $&out"
  echo "range_pct = $&range"
  echo "swing_vpp = $&swing"
  echo "source_ratio = $&ratio"
  echo "idd_ma = $&iddma"
  let out = span/1e6
  echo "fine_span_mhz = $&out"
  let out = step/1e6
  echo "coarse_step_mhz = $&out"
  if dsvar = 1
    let out = finestep/1e6
    echo "fine_min_step_mhz = $&out"
  end
  echo "locked_band = $&lockband"
  echo "locked_fine = $&lockfine"
  let out = flock/1e9
  echo "f_locked_ghz = $&out"
  let out = kvco/1e6
  echo "kvco_mhz_v = $&out"
  let out = kvlow/1e6
  echo "kvco_low_mhz_v = $&out"
  let out = kvhigh/1e6
  echo "kvco_high_mhz_v = $&out"
  if v8 > 0
    echo "vctrl_8ghz_v = $&v8"
  end
  echo "startup_ratio = $&startup"
  echo "stress_v = $&stress"
  echo "stress_oxide_v = $&gstress"
else
  echo "vco sweep failed, no figures"
end
.endc
