div2 testbench: divide range, quadrature order, duty and power

* -------------------------------------------------------------------------
* div2.sp  divide-by-2 frequency sweep with its buffers
* -------------------------------------------------------------------------

.param fin=8g amp=0.2 tstep=2p

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
vdiv    vdd_div  0  {vdd}
vbuf    vdd_buf  0  {vdd}
vone    vdd_one  0  {vdd}
ibias   vdd_div  ibias  100u

* ---------------------------------------------------------------------------
* Tank as source
* ---------------------------------------------------------------------------
* amp is the peak of one side, so the differential swing is 4*amp peak-to-peak.
vtp     tankp  0  dc {vdd} sin({vdd} {amp} {fin})
vtn     tankn  0  dc {vdd} sin({vdd} {-amp} {fin})
rtp     tankp  ckp  150
rtn     tankn  ckn  150

* The symmetric operating point is metastable, so a short current pulse picks
* a state before the clock starts.
ikick   i  0  pwl(0 0 10p 300u 60p 300u 70p 0)

* ---------------------------------------------------------------------------
* Divider and buffers
* ---------------------------------------------------------------------------
xdiv    ckp ckn i ib q qb ibias vdd_div 0  qpll_div2

xbi     i  ib  out_i   0 0 0 0  vdd_one 0  qpll_obuf
xbq     q  qb  out_q   0 0 0 0  vdd_buf 0  qpll_obuf
xbib    ib i   out_ib  0 0 0 0  vdd_buf 0  qpll_obuf
xbqb    qb q   out_qb  0 0 0 0  vdd_buf 0  qpll_obuf
xbfb    i  ib  out_fb  0 0 0 0  vdd_buf 0  qpll_obuf

cli     out_i   0  150f
clq     out_q   0  150f
clib    out_ib  0  150f
clqb    out_qb  0  150f
clfb    out_fb  0  5f

.control
set num_threads=1
set noaskquit

* ---------------------------------------------------------------------------
* Sweep
* ---------------------------------------------------------------------------
* Each point settles for 5 ns and is then judged over two windows of 8 output
* periods, the second half a period later. out_i and out_q must show 8 rising
* edges in one window and at least 7 in the other (an edge can sit on one
* boundary, never on both). Q must be low and Qb high at every I edge, and
* I high and Ib low at every Q edge, so that I leads Q.
* The tank swings about 1.7 Vppd at slow and 1.9 Vppd at fast, so the sweep
* runs at 1.2 Vppd for margin and at 2.0 Vppd.
compose freqs values 6.0 6.5 7.0 7.5 7.8 8.0 8.2 8.6 9.2 9.6 10.0
compose amps  values 0.3 0.5
let nf     = length(freqs)
let good   = freqs*0 + 1
let nperiod = 8

let ia = 0
while ia < length(amps)
  let ampnow = amps[ia]
  alterparam amp = $&ampnow
  let jf = 0
  while jf < nf
    let fnow = freqs[jf]*1e9
    let tsettle = 5e-9
    let tstop  = tsettle + (nperiod + 0.5)*2/fnow
    let tmax   = 1/(60*fnow)
    alterparam fin = $&fnow
    reset
    tran $&tmax $&tstop $&tsettle $&tmax
    linearize v(out_i) v(out_q) v(out_ib) v(out_qb) v(vdd_one)
    let half = v(vdd_one)/2
    let si  = v(out_i)  gt half
    let sq  = v(out_q)  gt half
    let sib = v(out_ib) gt half
    let sqb = v(out_qb) gt half
    let n   = length(si)
    let ri  = si[1,n-1] gt si[0,n-2]
    let rq  = sq[1,n-1] gt sq[0,n-2]
    let m   = floor(nperiod*2/fnow/tmax)
    let h   = floor(1/fnow/tmax)
    let ci1 = mean(ri[0,m-1])*m
    let ci2 = mean(ri[h,h+m-1])*m
    let cq1 = mean(rq[0,m-1])*m
    let cq2 = mean(rq[h,h+m-1])*m
    let nri = max(ci1, ci2)
    let nrq = max(cq1, cq2)
    let mri = min(ci1, ci2)
    let mrq = min(cq1, cq2)
    let badi = mean(ri*(sq[1,n-1] + 1 - sqb[1,n-1]))*length(ri)
    let badq = mean(rq*(1 - si[1,n-1] + sib[1,n-1]))*length(rq)
    let ok = (nri eq nperiod) and (nrq eq nperiod) and (mri ge nperiod-1) and (mrq ge nperiod-1) and (badi eq 0) and (badq eq 0)
    set okflag = $&ok
    echo "point: amp $&ampnow V, fin $&fnow Hz, I edges $&nri, Q edges $&nrq, order faults $&badi $&badq"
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
let k0 = 5
let flow = 0
let fhigh = 0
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
* Edge times come from the sampled waveforms rather than from meas, so that
* only the figures are printed. An edge that is not found leaves its time at
* -1 and no figure is printed.
alterparam amp = 0.45
alterparam fin = 8e9
reset
tran 0.5p 8n 5n 0.5p
linearize
let vth = v(vdd_one)[0]/2
let vi  = v(out_i)
let vq  = v(out_q)
let tt  = time
let n   = length(tt)
let t_i  = -1
let t_q  = -1
let t_i2 = -1
let t_f  = -1
let k = 1
while k < n
  if (vi[k-1] < vth) and (vi[k] ge vth)
    let tx = tt[k-1] + (vth - vi[k-1])/(vi[k] - vi[k-1])*(tt[k] - tt[k-1])
    if t_i < 0
      let t_i = tx
    else
      if t_i2 < 0
        let t_i2 = tx
      end
    end
  end
  if (t_i > 0) and (t_f < 0) and (vi[k-1] ge vth) and (vi[k] < vth)
    let t_f = tt[k-1] + (vth - vi[k-1])/(vi[k] - vi[k-1])*(tt[k] - tt[k-1])
  end
  if (t_i > 0) and (t_q < 0) and (vq[k-1] < vth) and (vq[k] ge vth)
    let t_q = tt[k-1] + (vth - vq[k-1])/(vq[k] - vq[k-1])*(tt[k] - tt[k-1])
  end
  if t_i2 > 0
    break
  end
  let k = k + 1
end

if (t_i > 0) and (t_q > t_i) and (t_i2 > t_q) and (t_f > t_i) and (t_f < t_i2)
  let per   = t_i2 - t_i
  let iqdeg = (t_q - t_i)/per*360
  let duty  = (t_f - t_i)/per*100
  let pdiv  = -mean(i(vdiv))*v(vdd_div)[0]*1e3
  let pone  = -mean(i(vone))*v(vdd_one)[0]*1e3
  echo "i_q_deg = $&iqdeg"
  echo "duty_pct = $&duty"
  echo "power_mw = $&pdiv"
  echo "obuf_power_mw = $&pone"
else
  echo "div2: edge search failed at 8.0 GHz, no quadrature or power printed"
end
.endc

.end
