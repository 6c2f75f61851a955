qpll skew sensor testbench
* -------------------------------------------------------------------------
* skew.sp  Sensor decisions, settling, power and input load
* -------------------------------------------------------------------------

.param per    = 250p
.param lsb    = 0.4p
.param swing  = 0.4
.param t_edge = 35p

* -------------------------------------------------------------------------
* Supplies and bias
* -------------------------------------------------------------------------
* The sensor has its own supply, for its power.
vdd     vdd   0  {vdd}
vsen    vdds  0  {vdd}
ibias   vdd   nb 100u
xmnb    nb    nb  0  0  sg13_lv_nmos w=12u l=0.13u ng=6

* -------------------------------------------------------------------------
* Divider outputs
* -------------------------------------------------------------------------
* One CML stage and one chain for each phase, so that a delayed source can
* move one phase alone. Each CML stage sees the divider's swing (0.4 V a
* side below vdd, 35 ps edges) behind 100 ohm.
*
* Ib is step (15 LSB) late until 32.1 ns, for the settling step. In the
* source part Q is one source LSB late and Ib one early from 122.1 ns
* (vector P), and the reverse from 167.1 ns (vector N). The sources switch
* while rst is high.
.param vlo  = {vdd-swing}
.param tsp  = 122.1n
.param tsn  = 167.1n
.param step = 6p
.param tss  = 32.1n
vsi     si    0  pulse({vlo} {vdd} {100p}                {t_edge} {t_edge} {per/2-t_edge} {per})
vsq0    sq0   0  pulse({vlo} {vdd} {100p+per/4}          {t_edge} {t_edge} {per/2-t_edge} {per})
vsqp    sqp   0  pulse({vlo} {vdd} {100p+per/4+lsb}      {t_edge} {t_edge} {per/2-t_edge} {per})
vsqn    sqn   0  pulse({vlo} {vdd} {100p+per/4-lsb}      {t_edge} {t_edge} {per/2-t_edge} {per})
vsibs   sibs  0  pulse({vlo} {vdd} {100p+per/2+step}     {t_edge} {t_edge} {per/2-t_edge} {per})
vsib0   sib0  0  pulse({vlo} {vdd} {100p+per/2}          {t_edge} {t_edge} {per/2-t_edge} {per})
vsibp   sibp  0  pulse({vlo} {vdd} {100p+per/2-lsb}      {t_edge} {t_edge} {per/2-t_edge} {per})
vsibn   sibn  0  pulse({vlo} {vdd} {100p+per/2+lsb}      {t_edge} {t_edge} {per/2-t_edge} {per})
vsqb    sqb   0  pulse({vlo} {vdd} {100p+3*per/4}        {t_edge} {t_edge} {per/2-t_edge} {per})
bsq     sq    0  v = time < tsp ? v(sq0)  : (time < tsn ? v(sqp)  : v(sqn))
bsib    sib   0  v = time < tss ? v(sibs) : (time < tsp ? v(sib0) : (time < tsn ? v(sibp) : v(sibn)))

* complements
bsin    sin   0  v = {2*vdd-swing} - v(si)
bsqn    sqc   0  v = {2*vdd-swing} - v(sq)
bsibn   sibc  0  v = {2*vdd-swing} - v(sib)
bsqbn   sqbc  0  v = {2*vdd-swing} - v(sqb)

ri      si    ci_p   100
rin     sin   ci_n   100
rq      sq    cq_p   100
rqn     sqc   cq_n   100
rib     sib   cib_p  100
ribn    sibc  cib_n  100
rqb     sqb   cqb_p  100
rqbn    sqbc  cqb_n  100

xcml_i  ci_p  ci_n   ki  ki_d   nb vdd 0 qpll_cml
xcml_q  cq_p  cq_n   kq  kq_d   nb vdd 0 qpll_cml
xcml_ib cib_p cib_n  kib kib_d  nb vdd 0 qpll_cml
xcml_qb cqb_p cqb_n  kqb kqb_d  nb vdd 0 qpll_cml

* The unused CML output carries a stand-in for the second chain's input.
ckid    ki_d   0  40f
ckqd    kq_d   0  40f
ckibd   kib_d  0  40f
ckqbd   kqb_d  0  40f

* -------------------------------------------------------------------------
* Output chains and loads
* -------------------------------------------------------------------------
* I and Qb stay at code 1. Q and Ib take one LSB either side of 1 for
* vectors P and N, and 1 elsewhere.
xbuf_i  ki   out_i   fb_i   0 0 0 0 vdd  vdd 0 qpll_obuf
xbuf_q  kq   out_q   fb_q   trim_q4 trim_q3 trim_q2 trim_q1 trim_q0  vdd 0 qpll_obuf
xbuf_ib kib  out_ib  fb_ib  trim_ib4 trim_ib3 trim_ib2 trim_ib1 trim_ib0  vdd 0 qpll_obuf
xbuf_qb kqb  out_qb  fb_qb  0 0 0 0 vdd  vdd 0 qpll_obuf

* Spine loads and the divide-by-16's clock input on every fb
cli     out_i   0  150f
clq     out_q   0  150f
clib    out_ib  0  150f
clqb    out_qb  0  150f
cfi     fb_i    0  8f
cfq     fb_q    0  8f
cfib    fb_ib   0  8f
cfqb    fb_qb   0  8f

* -------------------------------------------------------------------------
* Sensor
* -------------------------------------------------------------------------
* The zero-volt sources carry the sensor's input current for its load.
vmi     out_i   si_s   0
vmq     out_q   sq_s   0
vmib    out_ib  sib_s  0
vmqb    out_qb  sqb_s  0
xdut    si_s sq_s sib_s sqb_s rot1 rot0 sel1 sel0 rst ck skew_hi vdds 0 qpll_skew
cl_hi   skew_hi 0  5f

* -------------------------------------------------------------------------
* Segments
* -------------------------------------------------------------------------
* rst holds the sensor for the first 10 ns while the chains' coupling
* capacitors settle. After that every decision has its own segment of
* 7.5 ns: rst rises at its start, codes, rotation and condition change
* 0.1 ns later, rst falls 2 ns after the start and ck rises 4 ns after
* that, as the logic runs a step. Segment 1 is watched for 12 ns after a
* full-scale step, Ib's source 15 LSB late with condition A turned from
* rotation 2 to 0. The step comes from a source, not a code, so that it
* holds no settling of the chain's own bias.
*
*   segment   start    codes and sources     passes, one a segment
*   0         0        1, Ib late            A 2
*   1         16.5     1, Ib late            A 0
*   2-7       32       P: Q 2, Ib 0          A 0, B 0, C 0, A 2, B 2, C 1
*   8-13      77       N: Q 0, Ib 2          the same
*   14-19     122      1, sources P          the same
*   20-25     167      1, sources N          the same
vrot1   rot1      0 pwl(0 {1*vdd}
+ 16.6n {1*vdd} 16.62n {0*vdd}
+ 54.6n {0*vdd} 54.62n {1*vdd}
+ 69.6n {1*vdd} 69.62n {0*vdd}
+ 99.6n {0*vdd} 99.62n {1*vdd}
+ 114.6n {1*vdd} 114.62n {0*vdd}
+ 144.6n {0*vdd} 144.62n {1*vdd}
+ 159.6n {1*vdd} 159.62n {0*vdd}
+ 189.6n {0*vdd} 189.62n {1*vdd}
+ 204.6n {1*vdd} 204.62n {0*vdd})
vrot0   rot0      0 pwl(0 {0*vdd}
+ 69.6n {0*vdd} 69.62n {1*vdd}
+ 77.1n {1*vdd} 77.12n {0*vdd}
+ 114.6n {0*vdd} 114.62n {1*vdd}
+ 122.1n {1*vdd} 122.12n {0*vdd}
+ 159.6n {0*vdd} 159.62n {1*vdd}
+ 167.1n {1*vdd} 167.12n {0*vdd}
+ 204.6n {0*vdd} 204.62n {1*vdd})
vsel1   sel1      0 pwl(0 {0*vdd}
+ 47.1n {0*vdd} 47.12n {1*vdd}
+ 54.6n {1*vdd} 54.62n {0*vdd}
+ 69.6n {0*vdd} 69.62n {1*vdd}
+ 77.1n {1*vdd} 77.12n {0*vdd}
+ 92.1n {0*vdd} 92.12n {1*vdd}
+ 99.6n {1*vdd} 99.62n {0*vdd}
+ 114.6n {0*vdd} 114.62n {1*vdd}
+ 122.1n {1*vdd} 122.12n {0*vdd}
+ 137.1n {0*vdd} 137.12n {1*vdd}
+ 144.6n {1*vdd} 144.62n {0*vdd}
+ 159.6n {0*vdd} 159.62n {1*vdd}
+ 167.1n {1*vdd} 167.12n {0*vdd}
+ 182.1n {0*vdd} 182.12n {1*vdd}
+ 189.6n {1*vdd} 189.62n {0*vdd}
+ 204.6n {0*vdd} 204.62n {1*vdd})
vsel0   sel0      0 pwl(0 {0*vdd}
+ 39.6n {0*vdd} 39.62n {1*vdd}
+ 47.1n {1*vdd} 47.12n {0*vdd}
+ 62.1n {0*vdd} 62.12n {1*vdd}
+ 69.6n {1*vdd} 69.62n {0*vdd}
+ 84.6n {0*vdd} 84.62n {1*vdd}
+ 92.1n {1*vdd} 92.12n {0*vdd}
+ 107.1n {0*vdd} 107.12n {1*vdd}
+ 114.6n {1*vdd} 114.62n {0*vdd}
+ 129.6n {0*vdd} 129.62n {1*vdd}
+ 137.1n {1*vdd} 137.12n {0*vdd}
+ 152.1n {0*vdd} 152.12n {1*vdd}
+ 159.6n {1*vdd} 159.62n {0*vdd}
+ 174.6n {0*vdd} 174.62n {1*vdd}
+ 182.1n {1*vdd} 182.12n {0*vdd}
+ 197.1n {0*vdd} 197.12n {1*vdd}
+ 204.6n {1*vdd} 204.62n {0*vdd})
vq0     trim_q0   0 pwl(0 {1*vdd}
+ 32.1n {1*vdd} 32.12n {0*vdd}
+ 122.1n {0*vdd} 122.12n {1*vdd})
vq1     trim_q1   0 pwl(0 {0*vdd}
+ 32.1n {0*vdd} 32.12n {1*vdd}
+ 77.1n {1*vdd} 77.12n {0*vdd})
vq2     trim_q2   0 pwl(0 {0*vdd})
vq3     trim_q3   0 pwl(0 {0*vdd})
vq4     trim_q4   0 pwl(0 {0*vdd})
vib0    trim_ib0  0 pwl(0 {1*vdd}
+ 32.1n {1*vdd} 32.12n {0*vdd}
+ 122.1n {0*vdd} 122.12n {1*vdd})
vib1    trim_ib1  0 pwl(0 {0*vdd}
+ 77.1n {0*vdd} 77.12n {1*vdd}
+ 122.1n {1*vdd} 122.12n {0*vdd})
vib2    trim_ib2  0 pwl(0 {0*vdd})
vib3    trim_ib3  0 pwl(0 {0*vdd})
vib4    trim_ib4  0 pwl(0 {0*vdd})
vrst    srst      0 pwl(0 {vdd} 10n {vdd} 10.02n 0
+ 16.5n 0 16.52n {vdd} 18.5n {vdd} 18.52n 0
+ 32n 0 32.02n {vdd} 34n {vdd} 34.02n 0
+ 39.5n 0 39.52n {vdd} 41.5n {vdd} 41.52n 0
+ 47n 0 47.02n {vdd} 49n {vdd} 49.02n 0
+ 54.5n 0 54.52n {vdd} 56.5n {vdd} 56.52n 0
+ 62n 0 62.02n {vdd} 64n {vdd} 64.02n 0
+ 69.5n 0 69.52n {vdd} 71.5n {vdd} 71.52n 0
+ 77n 0 77.02n {vdd} 79n {vdd} 79.02n 0
+ 84.5n 0 84.52n {vdd} 86.5n {vdd} 86.52n 0
+ 92n 0 92.02n {vdd} 94n {vdd} 94.02n 0
+ 99.5n 0 99.52n {vdd} 101.5n {vdd} 101.52n 0
+ 107n 0 107.02n {vdd} 109n {vdd} 109.02n 0
+ 114.5n 0 114.52n {vdd} 116.5n {vdd} 116.52n 0
+ 122n 0 122.02n {vdd} 124n {vdd} 124.02n 0
+ 129.5n 0 129.52n {vdd} 131.5n {vdd} 131.52n 0
+ 137n 0 137.02n {vdd} 139n {vdd} 139.02n 0
+ 144.5n 0 144.52n {vdd} 146.5n {vdd} 146.52n 0
+ 152n 0 152.02n {vdd} 154n {vdd} 154.02n 0
+ 159.5n 0 159.52n {vdd} 161.5n {vdd} 161.52n 0
+ 167n 0 167.02n {vdd} 169n {vdd} 169.02n 0
+ 174.5n 0 174.52n {vdd} 176.5n {vdd} 176.52n 0
+ 182n 0 182.02n {vdd} 184n {vdd} 184.02n 0
+ 189.5n 0 189.52n {vdd} 191.5n {vdd} 191.52n 0
+ 197n 0 197.02n {vdd} 199n {vdd} 199.02n 0
+ 204.5n 0 204.52n {vdd} 206.5n {vdd} 206.52n 0)
vck     sck       0 pwl(0 0
+ 15n 0 15.03n {vdd} 15.9n {vdd} 15.93n 0
+ 30.5n 0 30.53n {vdd} 31.4n {vdd} 31.43n 0
+ 38n 0 38.03n {vdd} 38.9n {vdd} 38.93n 0
+ 45.5n 0 45.53n {vdd} 46.4n {vdd} 46.43n 0
+ 53n 0 53.03n {vdd} 53.9n {vdd} 53.93n 0
+ 60.5n 0 60.53n {vdd} 61.4n {vdd} 61.43n 0
+ 68n 0 68.03n {vdd} 68.9n {vdd} 68.93n 0
+ 75.5n 0 75.53n {vdd} 76.4n {vdd} 76.43n 0
+ 83n 0 83.03n {vdd} 83.9n {vdd} 83.93n 0
+ 90.5n 0 90.53n {vdd} 91.4n {vdd} 91.43n 0
+ 98n 0 98.03n {vdd} 98.9n {vdd} 98.93n 0
+ 105.5n 0 105.53n {vdd} 106.4n {vdd} 106.43n 0
+ 113n 0 113.03n {vdd} 113.9n {vdd} 113.93n 0
+ 120.5n 0 120.53n {vdd} 121.4n {vdd} 121.43n 0
+ 128n 0 128.03n {vdd} 128.9n {vdd} 128.93n 0
+ 135.5n 0 135.53n {vdd} 136.4n {vdd} 136.43n 0
+ 143n 0 143.03n {vdd} 143.9n {vdd} 143.93n 0
+ 150.5n 0 150.53n {vdd} 151.4n {vdd} 151.43n 0
+ 158n 0 158.03n {vdd} 158.9n {vdd} 158.93n 0
+ 165.5n 0 165.53n {vdd} 166.4n {vdd} 166.43n 0
+ 173n 0 173.03n {vdd} 173.9n {vdd} 173.93n 0
+ 180.5n 0 180.53n {vdd} 181.4n {vdd} 181.43n 0
+ 188n 0 188.03n {vdd} 188.9n {vdd} 188.93n 0
+ 195.5n 0 195.53n {vdd} 196.4n {vdd} 196.43n 0
+ 203n 0 203.03n {vdd} 203.9n {vdd} 203.93n 0
+ 210.5n 0 210.53n {vdd} 211.4n {vdd} 211.43n 0)
rck     sck  ck   50
rrst    srst rst  50
.control
set num_threads=1
set ok = 1
save v(vdd) v(si_s) v(sq_s) v(sib_s) v(sqb_s) v(skew_hi) v(xdut.opp) v(xdut.opm) v(xdut.filt0) v(xdut.filt1) v(xdut.filt2) v(xdut.filt3) i(vsen) i(vmi) i(vmq) i(vmib) i(vmqb) v(rst) v(ck)
tran 2p 212n

* -------------------------------------------------------------------------
* Decisions and spacings
* -------------------------------------------------------------------------
* d is the preamplifier's output (opp - opm), averaged over the half
* nanosecond before ck; skew_hi is read 0.95 to 1.35 ns after ck, after
* the comparator has reset. The spacings are taken at vdd/2 over four
* cycles before ck: s0 = I to Q, s1 = Q to Ib, s2 = Ib to Qb. Against
* their rising edges, x_a is Ib's delay behind I less half a period, x_b
* is Qb's behind Q, and x_c is the Q pair's behind the I pair less a
* quarter period.
let vh = 0
meas tran vh avg v(vdd) from=1n to=2n
let vh = vh/2
let expect = vector(26)
compose expect values 1 0  1 1 0 0 0 1  0 0 1 1 1 0  1 1 0 0 0 1  0 0 1 1 1 0
let tck = vector(26)
compose tck values 15n 30.5n 38n 45.5n 53n 60.5n 68n 75.5n 83n 90.5n 98n 105.5n 113n 120.5n 128n 135.5n 143n 150.5n 158n 165.5n 173n 180.5n 188n 195.5n 203n 210.5n
let d    = vector(26)
let bit  = vector(26)
let xa   = vector(26)
let xb   = vector(26)
let xc   = vector(26)
let dd   = v(xdut.opp) - v(xdut.opm)
let k = 0
while k < 26
  let t_ck = tck[k]
  let t_a  = t_ck - 0.5n
  let t_s  = t_ck - 1.05n
  let t_h0 = t_ck + 0.95n
  let t_h1 = t_ck + 1.35n
  let dk = -99
  let hn = -99
  let hm = -99
  meas tran dk avg dd from=$&t_a to=$&t_ck
  meas tran hn min v(skew_hi) from=$&t_h0 to=$&t_h1
  meas tran hm max v(skew_hi) from=$&t_h0 to=$&t_h1
  if dk < -9 or hn < -9 or hm < -9
    echo "error: decision measure failed at decision $&k"
    set ok = 0
  end
  if hm - hn > 0.2*vh
    echo "error: skew_hi is not a steady level at decision $&k"
    set ok = 0
  end
  let d[k] = dk
  let bit[k] = hn gt vh
  let s0 = 0
  let s1 = 0
  let s2 = 0
  let c = 1
  while c < 5
    let ti  = -1
    let tq  = -1
    let tib = -1
    let tqb = -1
    meas tran ti  when v(si_s)=$&vh rise=$&c td=$&t_s
    meas tran tq  when v(sq_s)=$&vh rise=1 td=$&ti
    meas tran tib when v(sib_s)=$&vh rise=1 td=$&tq
    meas tran tqb when v(sqb_s)=$&vh rise=1 td=$&tib
    if ti < 0 or tq < ti or tib < tq or tqb < tib or tqb - ti > 250p
      echo "error: spacing measure failed in segment $&k cycle $&c"
      set ok = 0
    end
    let s0 = s0 + (tq - ti)/4
    let s1 = s1 + (tib - tq)/4
    let s2 = s2 + (tqb - tib)/4
    let c = c + 1
  end
  let xa[k] = s0 + s1 - 125p
  let xb[k] = s1 + s2 - 125p
  let xc[k] = (s0 + s2)/2 - 62.5p
  let k = k + 1
end

* -------------------------------------------------------------------------
* Wrong decisions
* -------------------------------------------------------------------------
let miss = abs(bit - expect)
let wrong_bank   = mean(miss[0,13])*14
let wrong_source = mean(miss[14,25])*12
echo "decisions: $&bit"

* -------------------------------------------------------------------------
* Settling
* -------------------------------------------------------------------------
* After the full-scale step of segment 1, the time from rst falling until
* condition A's filter difference stays within half an LSB of its level
* 12 ns on. The half LSB comes from vectors P and N at decisions 2 and 8.
let ea = v(xdut.filt0) + v(xdut.filt1) - v(xdut.filt2) - v(xdut.filt3)
let t_rel = 18.52n
let t_end = 30.5n
let t_a = t_end - 0.5n
let ep = -99
let en = -99
let e2 = -99
meas tran ep avg ea from=37.5n to=38n
meas tran en avg ea from=82.5n to=83n
meas tran e2 avg ea from=$&t_a to=$&t_end
let half = abs(ep - en)/4
let err = abs(ea - e2) - half
let t_set = -1
meas tran t_set when err=0 cross=last from=$&t_rel to=$&t_end
if ep < -9 or en < -9 or e2 < -9 or t_set < 0
  echo "error: no settling time"
  set ok = 0
end
let settle = (t_set - t_rel)*1e9

* -------------------------------------------------------------------------
* Power and input load
* -------------------------------------------------------------------------
* The input load is the charge that each output puts into the sensor over
* its last measured rising edge, over vdd.
let isen = 99
meas tran isen avg i(vsen) from=32n to=212n
let qi = 99
let qq = 99
let qib = 99
let qqb = 99
let a0 = ti - 80p
let a1 = ti + 80p
meas tran qi integ i(vmi) from=$&a0 to=$&a1
let a0 = tq - 80p
let a1 = tq + 80p
meas tran qq integ i(vmq) from=$&a0 to=$&a1
let a0 = tib - 80p
let a1 = tib + 80p
meas tran qib integ i(vmib) from=$&a0 to=$&a1
let a0 = tqb - 80p
let a1 = tqb + 80p
meas tran qqb integ i(vmqb) from=$&a0 to=$&a1
if isen > 9 or qi > 9 or qq > 9 or qib > 9 or qqb > 9
  echo "error: power or load measure failed"
  set ok = 0
end
let vs = 2*vh
let cin = vector(4)
let cin[0] = qi/vs
let cin[1] = qq/vs
let cin[2] = qib/vs
let cin[3] = qqb/vs
let power = -isen*vs*1e6

* -------------------------------------------------------------------------
* Figures
* -------------------------------------------------------------------------
let f_cin = vecmax(cin)*1e15
let f_cin_min = vecmin(cin)*1e15
let f_half = half*1e3
if $ok = 1
  echo "wrong_bank = $&wrong_bank"
  echo "wrong_source = $&wrong_source"
  echo "settle_ns = $&settle"
  echo "half_lsb_mv = $&f_half"
  echo "power_uw = $&power"
  echo "cin_ff = $&f_cin"
  echo "cin_min_ff = $&f_cin_min"
else
  echo "error: a measure failed, no figure printed"
end
.endc

.end
