div2 testbench: quadrature block dividing range, phase spacing, duty, swing, edges and power

* -------------------------------------------------------------------------
* div2.sp  quadrature block over the VCO's range
* -------------------------------------------------------------------------

.param fin=8g amp=0.45 code_i=0

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
vquad   vdd_quad  0  {vdd}
vnext   vdd_next  0  {vdd}
ibias   vdd_quad  ibias  100u

* ---------------------------------------------------------------------------
* Tank as source
* ---------------------------------------------------------------------------
* amp is the peak of one side, so the differential swing is 4*amp
* peak-to-peak. 200 ohm a side is the tank's parallel resistance with the
* largest coil, 0.8 nH differential at Q = 10 and 8 GHz.
vtp     tankp  0  dc {vdd} sin({vdd} {amp} {fin})
vtn     tankn  0  dc {vdd} sin({vdd} {-amp} {fin})
rtp     tankp  ckp  200
rtn     tankn  ckn  200

* The symmetric operating point is metastable, so a short current pulse on
* the divider's i node picks a state before the clock starts.
ikick   xquad.i  0  pwl(0 0 10p 300u 60p 300u 70p 0)

* ---------------------------------------------------------------------------
* Quadrature block
* ---------------------------------------------------------------------------
* code_i sets every bit of the I chain's bank (0 or 1 for code 0 or 31); the
* other three banks stay at code 0.
vtrim   trim_i  0  {vdd*code_i}
xquad   ckp ckn out_i out_q out_ib out_qb fbclk
+       trim_i trim_i trim_i trim_i trim_i 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+       ibias vdd_quad 0 qpll_quad

* ---------------------------------------------------------------------------
* Next stages
* ---------------------------------------------------------------------------
* Each output drives its 150 fF spine and the skew sensor, held in reset
* with its clock low, and fbclk drives the divide-by-16. Both sit on their
* own supply, so power_mw is the quadrature block's alone.
cli     out_i   0  150f
clq     out_q   0  150f
clib    out_ib  0  150f
clqb    out_qb  0  150f
xskew   out_i out_q out_ib out_qb 0 0 0 0 vdd_next 0 skew_hi vdd_next 0 qpll_skew
xdiv16  fbclk fb vdd_next 0 qpll_div16

* With the sensor and the divide-by-16 in place the operating point at
* -40 C is nearly singular and every stepping method fails. A 10 Gohm shunt
* on every node (100 pA at 1 V, 20 us on 2 fF) lets it converge and is far
* too slow to matter at these clock rates.
.option rshunt=1e10
.option klu

.control
set num_threads=1
set noaskquit

* Results of the swing and edge cases, kept in the constant plot
let ncase  = 3
let lowc   = vector(ncase)*0
let highc  = vector(ncase)*0
let edgec  = vector(ncase)*0
let edgei  = vector(ncase)*0
let iqgap  = vector(ncase)*0
let edgeok = vector(ncase)*0 + 1
let jc = 0

* ---------------------------------------------------------------------------
* Sweep
* ---------------------------------------------------------------------------
* Each point settles for 4 ns and is then judged over two windows of 6
* output periods, the second half a period later. Every output and fbclk
* must show 6 rising edges in one window and at least 5 in the other (an
* edge can sit on one boundary, never on both). At each rising edge of one
* phase the phase 90 degrees behind must be low and the one 90 degrees
* ahead high, so I, Q, Ib and Qb follow in that order.
* The tank swings 1.77 to 1.90 Vppd over the corners, so the sweep runs at
* 1.6 and 2.0 Vppd.
compose freqs values 7.0 7.8 8.0 8.2 9.2 9.6
compose amps  values 0.40 0.50
let nf      = length(freqs)
let good    = freqs*0 + 1
let nperiod = 6
let k0      = 2

option reltol=2e-3
let ia = 0
while ia < length(amps)
  let ampnow = amps[ia]
  alterparam amp = $&ampnow
  let jf = 0
  while jf < nf
    let fnow    = freqs[jf]*1e9
    let tsettle = 4e-9
    let tstop   = tsettle + (nperiod + 0.5)*2/fnow
    let tmax    = 1/(50*fnow)
    alterparam fin = $&fnow
    reset
    tran $&tmax $&tstop $&tsettle $&tmax
    linearize v(out_i) v(out_q) v(out_ib) v(out_qb) v(fbclk) v(vdd_quad)
    let half = v(vdd_quad)/2
    let si   = v(out_i)  gt half
    let sq   = v(out_q)  gt half
    let sib  = v(out_ib) gt half
    let sqb  = v(out_qb) gt half
    let sfb  = v(fbclk)  gt half
    let n    = length(si)
    let ri   = si[1,n-1]  gt si[0,n-2]
    let rq   = sq[1,n-1]  gt sq[0,n-2]
    let rib  = sib[1,n-1] gt sib[0,n-2]
    let rqb  = sqb[1,n-1] gt sqb[0,n-2]
    let rfb  = sfb[1,n-1] gt sfb[0,n-2]
    let m    = floor(nperiod*2/fnow/tmax)
    let h    = floor(1/fnow/tmax)
    let ecount = vector(10)
    let ecount[0] = mean(ri[0,m-1])*m
    let ecount[1] = mean(ri[h,h+m-1])*m
    let ecount[2] = mean(rq[0,m-1])*m
    let ecount[3] = mean(rq[h,h+m-1])*m
    let ecount[4] = mean(rib[0,m-1])*m
    let ecount[5] = mean(rib[h,h+m-1])*m
    let ecount[6] = mean(rqb[0,m-1])*m
    let ecount[7] = mean(rqb[h,h+m-1])*m
    let ecount[8] = mean(rfb[0,m-1])*m
    let ecount[9] = mean(rfb[h,h+m-1])*m
    let ok = 1
    let k = 0
    while k < 10
      let hi = max(ecount[k], ecount[k+1])
      let lo = min(ecount[k], ecount[k+1])
      if (hi ne nperiod) or (lo lt nperiod-1)
        let ok = 0
      end
      let k = k + 2
    end
    let badi  = mean(ri*(sq[1,n-1] + 1 - sqb[1,n-1]))*length(ri)
    let badq  = mean(rq*(sib[1,n-1] + 1 - si[1,n-1]))*length(rq)
    let badib = mean(rib*(sqb[1,n-1] + 1 - sq[1,n-1]))*length(rib)
    let badqb = mean(rqb*(si[1,n-1] + 1 - sib[1,n-1]))*length(rqb)
    let bad = badi + badq + badib + badqb
    if bad ne 0
      let ok = 0
    end
    set okflag = $&ok
    let ei0 = ecount[0]
    let ei1 = ecount[1]
    let ef0 = ecount[8]
    let ef1 = ecount[9]
    let ilo = vecmin(v(out_i))
    let ihi = vecmax(v(out_i))
    let flo = vecmin(v(fbclk))
    let fhi = vecmax(v(fbclk))
    echo "point: amp $&ampnow V, fin $&fnow Hz, I edges $&ei0 $&ei1, fbclk edges $&ef0 $&ef1, order faults $&bad, out_i $&ilo to $&ihi V, fbclk $&flo to $&fhi V"
    destroy all
    setplot const
    if $okflag = 0
      let good[jf] = 0
    end
    let jf = jf + 1
  end
  let ia = ia + 1
end

* Contiguous range around 8.0 GHz
if good[k0] eq 1
  let k = k0
  while (k gt 0)
    if good[k-1] eq 0
      break
    end
    let k = k - 1
  end
  let flow = freqs[k]
  let k = k0
  while (k lt nf-1)
    if good[k+1] eq 0
      break
    end
    let k = k + 1
  end
  let fhigh = freqs[k]
  echo "f_low_ghz = $&flow"
  echo "f_high_ghz = $&fhigh"
else
  echo "div2: no division at 8.0 GHz, no range printed"
end

* ---------------------------------------------------------------------------
* Quadrature, duty and power at 8.0 GHz
* ---------------------------------------------------------------------------
* 200 steps an output cycle, 6 ns to settle the coupling nodes (about
* three time constants of the chains' self-bias), then 8 output periods,
* over which the power is averaged. For each phase the first rising edge,
* the falling edge after it and the first rising edge of the next phase are
* taken from the sampled waveform, then averaged over 5 periods. A missing
* edge leaves a count short, and then no figure is printed. out_low_v and
* out_high_v are the highest low and the lowest high of the four outputs.
option reltol=1e-3
alterparam amp = 0.45
alterparam fin = 8e9
reset
tran 1.25p 8n 6n 1.25p
linearize
let vth   = v(vdd_quad)[0]/2
let tt    = time
let n     = length(tt)
let per   = 2/8e9
let nk    = 6
let rise  = vector(4*nk)*0
let fall  = vector(4*nk)*0
let nrise = vector(4)*0
let nfall = vector(4)*0

let p = 0
foreach phase out_i out_q out_ib out_qb
  let x = v($phase)
  let k = 1
  while k < n
    if (x[k-1] < vth) and (x[k] ge vth) and (nrise[p] < nk)
      let idx = p*nk + nrise[p]
      let rise[idx] = tt[k-1] + (vth - x[k-1])/(x[k] - x[k-1])*(tt[k] - tt[k-1])
      let nrise[p] = nrise[p] + 1
    end
    if (x[k-1] ge vth) and (x[k] < vth) and (nrise[p] > nfall[p]) and (nfall[p] < nk)
      let idx = p*nk + nfall[p]
      let fall[idx] = tt[k-1] + (vth - x[k-1])/(x[k] - x[k-1])*(tt[k] - tt[k-1])
      let nfall[p] = nfall[p] + 1
    end
    let k = k + 1
  end
  let p = p + 1
end

* Each phase's j-th rising edge is paired with the next phase's first
* rising edge after it, which must come within one period.
let found = 1
let p = 0
while p < 4
  if (nrise[p] < nk) or (nfall[p] < nk)
    let found = 0
  end
  let p = p + 1
end

if found eq 1
  let spacing = vector(4)*0
  let duty    = vector(4)*0
  let p = 0
  while p < 4
    let pn = p + 1
    if pn eq 4
      let pn = 0
    end
    let j = 0
    let used = 0
    while j < nk - 1
      let jn = 0
      let gap = -1
      while jn < nk
        let inext = pn*nk + jn
        let icur = p*nk + j
        let d = rise[inext] - rise[icur]
        if (gap < 0) and (d > 0)
          let gap = d
        end
        let jn = jn + 1
      end
      if (gap > 0) and (gap < per)
        let spacing[p] = spacing[p] + gap/per*360
        let used = used + 1
      end
      let icur = p*nk + j
      let duty[p] = duty[p] + (fall[icur] - rise[icur])/(rise[icur+1] - rise[icur])*100
      let j = j + 1
    end
    if used ne nk - 1
      let found = 0
    end
    let spacing[p] = spacing[p]/(nk - 1)
    let duty[p]    = duty[p]/(nk - 1)
    let p = p + 1
  end
end

if found eq 1
  let iqerr = vecmax(abs(spacing - 90))
  let dworst = duty[0]
  let p = 1
  while p < 4
    if abs(duty[p] - 50) > abs(dworst - 50)
      let dworst = duty[p]
    end
    let p = p + 1
  end
  let pquad = -mean(i(vquad))*v(vdd_quad)[0]*1e3
  let olo = max(max(vecmin(v(out_i)), vecmin(v(out_q))), max(vecmin(v(out_ib)), vecmin(v(out_qb))))
  let ohi = min(min(vecmax(v(out_i)), vecmax(v(out_q))), min(vecmax(v(out_ib)), vecmax(v(out_qb))))
  let sp0 = spacing[0]
  let sp1 = spacing[1]
  let sp2 = spacing[2]
  let sp3 = spacing[3]
  let du0 = duty[0]
  let du1 = duty[1]
  let du2 = duty[2]
  let du3 = duty[3]
  echo "i_q_deg = $&sp0"
  echo "q_ib_deg = $&sp1"
  echo "ib_qb_deg = $&sp2"
  echo "qb_i_deg = $&sp3"
  echo "iq_error_deg = $&iqerr"
  echo "duty_i_pct = $&du0"
  echo "duty_q_pct = $&du1"
  echo "duty_ib_pct = $&du2"
  echo "duty_qb_pct = $&du3"
  echo "duty_pct = $&dworst"
  echo "power_mw = $&pquad"
  echo "out_low_v = $&olo"
  echo "out_high_v = $&ohi"
else
  echo "div2: edge search failed at 8.0 GHz, no quadrature, duty or power printed"
end
* ---------------------------------------------------------------------------
* Swing, edges and trim bank
* ---------------------------------------------------------------------------
* Case 0 is the 8.0 GHz run above, case 1 the same at 9.2 GHz and case 2 at
* 8.0 GHz with the I chain's bank at code 31. In each, every output's lowest
* and highest level and its mean 10 to 90% rising and falling edges are
* taken. An output that never crosses 10% or 90% of vdd has no edge, and
* then edge_ps is not printed. bank_ps is how much later I rises against Q
* at code 31 than at code 0.
while jc < ncase
  let fin_case = 8e9
  if jc eq 1
    let fin_case = 9.2e9
    alterparam fin = 9.2e9
    alterparam code_i = 0
    reset
    tran 1.25p 8n 6n 1.25p
    linearize
  end
  if jc eq 2
    alterparam fin = 8e9
    alterparam code_i = 1
    reset
    tran 1.25p 8n 6n 1.25p
    linearize
  end
  let vv    = v(vdd_quad)[0]
  let tt    = time
  let n     = length(tt)
  let idx   = vector(n-1)
  let t0    = tt[0,n-2]
  let dt    = tt[1,n-1] - tt[0,n-2]
  let omega = 2*pi*fin_case/2
  let lows  = vector(4)*0
  let highs = vector(4)*0
  let worst = 0
  let okv   = 1
  let ei    = 0
  let angle = vector(2)*0
  let p = 0
  foreach phase out_i out_q out_ib out_qb
    let x  = v($phase)
    let x0 = x[0,n-2]
    let dx = x[1,n-1] - x0
    let dx = dx + (dx eq 0)*1e-12
    let lows[p]  = vecmin(x)
    let highs[p] = vecmax(x)

    * Crossings of 10%, 50% and 90% of vdd, interpolated between samples;
    * the counts are sums of 0/1 samples taken through mean, so they are
    * rounded before they are compared
    let a10 = x gt 0.1*vv
    let a50 = x gt 0.5*vv
    let a90 = x gt 0.9*vv
    let u10 = a10[1,n-1] gt a10[0,n-2]
    let d10 = a10[0,n-2] gt a10[1,n-1]
    let u50 = a50[1,n-1] gt a50[0,n-2]
    let u90 = a90[1,n-1] gt a90[0,n-2]
    let d90 = a90[0,n-2] gt a90[1,n-1]
    let c10 = t0 + (0.1*vv - x0)/dx*dt
    let c50 = t0 + (0.5*vv - x0)/dx*dt
    let c90 = t0 + (0.9*vv - x0)/dx*dt

    * Rising edges from the first 10% crossing to the last 90% crossing,
    * falling edges from the first 90% to the last 10%; a count that differs
    * means a glitch or a missed level
    let first = vecmin(u10*idx + (1 - u10)*n)
    let last  = vecmax(u90*idx)
    let keep  = (idx ge first) * (idx le last)
    let nr10  = floor((n-1)*mean(keep*u10) + 0.5)
    let nr90  = floor((n-1)*mean(keep*u90) + 0.5)
    let first = vecmin(d90*idx + (1 - d90)*n)
    let last  = vecmax(d10*idx)
    let keep2 = (idx ge first) * (idx le last)
    let nf90  = floor((n-1)*mean(keep2*d90) + 0.5)
    let nf10  = floor((n-1)*mean(keep2*d10) + 0.5)
    if (nr10 < 2) or (nr10 ne nr90) or (nf90 < 2) or (nf90 ne nf10)
      let okv = 0
    else
      let rise = ((n-1)*mean(keep*u90*c90) - (n-1)*mean(keep*u10*c10))/nr10
      let fall = ((n-1)*mean(keep2*d10*c10) - (n-1)*mean(keep2*d90*c90))/nf90
      let e = max(rise, fall)
      if e > worst
        let worst = e
      end
      if p eq 0
        let ei = e
      end
    end

    * Circular mean of the rising 50% crossings over the output period
    if p < 2
      let nmid = floor((n-1)*mean(u50) + 0.5)
      if nmid < 3
        let okv = 0
      else
        let cs = (n-1)*mean(u50*cos(omega*c50))
        let sn = (n-1)*mean(u50*sin(omega*c50))
        let angle[p] = ph(cs + j(sn))
      end
    end
    let p = p + 1
  end
  let lowv  = max(max(lows[0], lows[1]), max(lows[2], lows[3]))/vv*100
  let highv = min(min(highs[0], highs[1]), min(highs[2], highs[3]))/vv*100
  let worst = worst*1e12

  * I-to-Q rising spacing, between 0 and one period
  let gap = (angle[1] - angle[0])/omega
  let period = 2*pi/omega
  if gap < 0
    let gap = gap + period
  end

  * Into the constant plot before the next case
  set lowv  = $&lowv
  set highv = $&highv
  set edgev = $&worst
  set eiv   = $&ei
  set gapv  = $&gap
  set okvv  = $&okv
  destroy all
  setplot const
  let lowc[jc]   = $lowv
  let highc[jc]  = $highv
  let edgec[jc]  = $edgev
  let edgei[jc]  = $eiv
  let iqgap[jc]  = $gapv
  let edgeok[jc] = $okvv
  let jc = jc + 1
end

let low8   = lowc[0]
let low92  = lowc[1]
let high8  = highc[0]
let high92 = highc[1]
let lowpct  = max(low8, low92)
let highpct = min(high8, high92)
echo "out_low_8g_pct = $&low8"
echo "out_low_9g2_pct = $&low92"
echo "out_high_8g_pct = $&high8"
echo "out_high_9g2_pct = $&high92"
echo "out_low_pct = $&lowpct"
echo "out_high_pct = $&highpct"
if edgeok[0] eq 1
  let e8 = edgec[0]
  echo "edge_8g_ps = $&e8"
end
if edgeok[1] eq 1
  let e92 = edgec[1]
  echo "edge_9g2_ps = $&e92"
end
if (edgeok[0] eq 1) and (edgeok[1] eq 1)
  let ew = max(edgec[0], edgec[1])
  echo "edge_ps = $&ew"
else
  echo "div2: an output misses 10% or 90% of vdd at 8.0 or 9.2 GHz, no edge_ps printed"
end
if (edgeok[0] eq 1) and (edgeok[2] eq 1)
  let e0   = edgei[0]*1e12
  let e31  = edgei[2]*1e12
  let bank = (iqgap[0] - iqgap[2])*1e12
  let lsb  = bank/31
  echo "edge_code0_ps = $&e0"
  echo "edge_code31_ps = $&e31"
  echo "bank_ps = $&bank"
  echo "lsb_ps = $&lsb"
else
  echo "div2: the I output misses 10% or 90% of vdd at code 0 or 31, no bank figures printed"
end
.endc

.end
