qpll skew sensor null testbench
* -------------------------------------------------------------------------
* skew_null.sp  Sensor nulls of each code's two passes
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
* The sources are those of the decision testbench, held at equal
* spacing, so that the outputs carry the same loads.
.param vlo  = {vdd-swing}
.param tsp  = 1
.param tsn  = 1
.param step = 6p
.param tss  = 0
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
* rst holds the sensor for the first 12 ns while the chains' coupling
* capacitors settle, with the codes of vector P already set. After that
* every pass has its own segment of 7.5 ns, timed as in the decision
* testbench: rst rises at its start, rotation and condition change 0.1 ns
* later, rst falls 2 ns after the start and ck rises 4 ns after that.
*
*   segment   start    codes            passes, one a segment
*   0-5       10       P: Q 2, Ib 0     A 0, B 0, C 0, A 2, B 2, C 1
*   6-11      55       N: Q 0, Ib 2     the same
vrot1   rot1      0 pwl(0 {0*vdd} 32.6n {0*vdd} 32.62n {1*vdd} 47.6n {1*vdd}
+ 47.62n {0*vdd} 77.6n {0*vdd} 77.62n {1*vdd} 92.6n {1*vdd}
+ 92.62n {0*vdd})
vrot0   rot0      0 pwl(0 {0*vdd} 47.6n {0*vdd} 47.62n {1*vdd} 55.1n {1*vdd}
+ 55.12n {0*vdd} 92.6n {0*vdd} 92.62n {1*vdd})
vsel1   sel1      0 pwl(0 {0*vdd} 25.1n {0*vdd} 25.12n {1*vdd} 32.6n {1*vdd}
+ 32.62n {0*vdd} 47.6n {0*vdd} 47.62n {1*vdd} 55.1n {1*vdd}
+ 55.12n {0*vdd} 70.1n {0*vdd} 70.12n {1*vdd} 77.6n {1*vdd}
+ 77.62n {0*vdd} 92.6n {0*vdd} 92.62n {1*vdd})
vsel0   sel0      0 pwl(0 {0*vdd} 17.6n {0*vdd} 17.62n {1*vdd} 25.1n {1*vdd}
+ 25.12n {0*vdd} 40.1n {0*vdd} 40.12n {1*vdd} 47.6n {1*vdd}
+ 47.62n {0*vdd} 62.6n {0*vdd} 62.62n {1*vdd} 70.1n {1*vdd}
+ 70.12n {0*vdd} 85.1n {0*vdd} 85.12n {1*vdd} 92.6n {1*vdd}
+ 92.62n {0*vdd})
vq0     trim_q0   0 pwl(0 {0*vdd})
vq1     trim_q1   0 pwl(0 {1*vdd} 55.1n {1*vdd} 55.12n {0*vdd})
vq2     trim_q2   0 pwl(0 {0*vdd})
vq3     trim_q3   0 pwl(0 {0*vdd})
vq4     trim_q4   0 pwl(0 {0*vdd})
vib0    trim_ib0  0 pwl(0 {0*vdd})
vib1    trim_ib1  0 pwl(0 {0*vdd} 55.1n {0*vdd} 55.12n {1*vdd})
vib2    trim_ib2  0 pwl(0 {0*vdd})
vib3    trim_ib3  0 pwl(0 {0*vdd})
vib4    trim_ib4  0 pwl(0 {0*vdd})
vrst    srst      0 pwl(0 {vdd} 12n {vdd} 12.02n 0 17.5n 0
+ 17.52n {vdd} 19.5n {vdd} 19.52n 0 25n 0
+ 25.02n {vdd} 27n {vdd} 27.02n 0 32.5n 0
+ 32.52n {vdd} 34.5n {vdd} 34.52n 0 40n 0
+ 40.02n {vdd} 42n {vdd} 42.02n 0 47.5n 0
+ 47.52n {vdd} 49.5n {vdd} 49.52n 0 55n 0
+ 55.02n {vdd} 57n {vdd} 57.02n 0 62.5n 0
+ 62.52n {vdd} 64.5n {vdd} 64.52n 0 70n 0
+ 70.02n {vdd} 72n {vdd} 72.02n 0 77.5n 0
+ 77.52n {vdd} 79.5n {vdd} 79.52n 0 85n 0
+ 85.02n {vdd} 87n {vdd} 87.02n 0 92.5n 0
+ 92.52n {vdd} 94.5n {vdd} 94.52n 0)
vck     sck       0 pwl(0 0 16n 0 16.03n {vdd} 16.9n {vdd}
+ 16.93n 0 23.5n 0 23.53n {vdd} 24.4n {vdd}
+ 24.43n 0 31n 0 31.03n {vdd} 31.9n {vdd}
+ 31.93n 0 38.5n 0 38.53n {vdd} 39.4n {vdd}
+ 39.43n 0 46n 0 46.03n {vdd} 46.9n {vdd}
+ 46.93n 0 53.5n 0 53.53n {vdd} 54.4n {vdd}
+ 54.43n 0 61n 0 61.03n {vdd} 61.9n {vdd}
+ 61.93n 0 68.5n 0 68.53n {vdd} 69.4n {vdd}
+ 69.43n 0 76n 0 76.03n {vdd} 76.9n {vdd}
+ 76.93n 0 83.5n 0 83.53n {vdd} 84.4n {vdd}
+ 84.43n 0 91n 0 91.03n {vdd} 91.9n {vdd}
+ 91.93n 0 98.5n 0 98.53n {vdd} 99.4n {vdd}
+ 99.43n 0)
rck     sck  ck   50
rrst    srst rst  50
.control
set num_threads=1
set ok = 1
save v(vdd) v(si_s) v(sq_s) v(sib_s) v(sqb_s) v(xdut.opp) v(xdut.opm)
tran 2p 100n

* -------------------------------------------------------------------------
* Decision levels and spacings
* -------------------------------------------------------------------------
* d is the preamplifier's output (opp - opm), averaged over the half
* nanosecond before ck. The spacings are taken at vdd/2 over four cycles
* before ck: s0 = I to Q, s1 = Q to Ib, s2 = Ib to Qb. Against their
* rising edges, x_a is Ib's delay behind I less half a period, x_b is
* Qb's behind Q, and x_c is the Q pair's behind the I pair less a quarter
* period.
let vh = 0
meas tran vh avg v(vdd) from=1n to=2n
let vh = vh/2
let tck = vector(12)
compose tck values 16n 23.5n 31n 38.5n 46n 53.5n 61n 68.5n 76n 83.5n 91n 98.5n
let d    = vector(12)
let xa   = vector(12)
let xb   = vector(12)
let xc   = vector(12)
let dd   = v(xdut.opp) - v(xdut.opm)
let k = 0
while k < 12
  let t_ck = tck[k]
  let t_a  = t_ck - 0.5n
  let t_s  = t_ck - 1.05n
  let dk = -99
  meas tran dk avg dd from=$&t_a to=$&t_ck
  if dk < -9
    echo "error: decision level measure failed at segment $&k"
    set ok = 0
  end
  let d[k] = dk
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
* Nulls against the vdd/2 spacing
* -------------------------------------------------------------------------
* For each pass the decision level is taken to zero between vectors P and
* N along the spacing that the condition measures. The mean of a code's
* two passes is what the trim leaves of it.
let npass = vector(6)
let j = 0
while j < 6
  let kp = j
  let kn = j + 6
  let cnd = j - 3*floor(j/3)
  if cnd = 0
    let xp = xa[kp]
    let xn = xa[kn]
  end
  if cnd = 1
    let xp = xb[kp]
    let xn = xb[kn]
  end
  if cnd = 2
    let xp = xc[kp]
    let xn = xc[kn]
  end
  let dp = d[kp]
  let dn = d[kn]
  if abs(dn - dp) < 1e-4
    echo "error: no decision slope in pass $&j"
    set ok = 0
    let dn = dp + 1
  end
  let npass[j] = xp - dp*(xn - xp)/(dn - dp)
  let j = j + 1
end
let null_a = (npass[0] + npass[3])/2
let null_b = (npass[1] + npass[4])/2
let null_c = (npass[2] + npass[5])/2

* LSBs of the chains, from both rotations
let lsb_a = (xa[6] - xa[0] + xa[9] - xa[3])/4
let lsb_b = (xb[7] - xb[1] + xb[10] - xb[4])/4
let lsb_c = (xc[2] - xc[8] + xc[5] - xc[11])/4

* -------------------------------------------------------------------------
* Figures
* -------------------------------------------------------------------------
let f_null_a = null_a*1e12
let f_null_b = null_b*1e12
let f_null_c = null_c*1e12
let fp0 = npass[0]*1e12
let fp1 = npass[1]*1e12
let fp2 = npass[2]*1e12
let fp3 = npass[3]*1e12
let fp4 = npass[4]*1e12
let fp5 = npass[5]*1e12
let f_lsb_a = lsb_a*1e12
let f_lsb_b = lsb_b*1e12
let f_lsb_c = lsb_c*1e12
if $ok = 1
  echo "null_a_ps = $&f_null_a"
  echo "null_b_ps = $&f_null_b"
  echo "null_c_ps = $&f_null_c"
  echo "pass_a_r0_ps = $&fp0"
  echo "pass_a_r2_ps = $&fp3"
  echo "pass_b_r0_ps = $&fp1"
  echo "pass_b_r2_ps = $&fp4"
  echo "pass_c_r0_ps = $&fp2"
  echo "pass_c_r1_ps = $&fp5"
  echo "lsb_a_ps = $&f_lsb_a"
  echo "lsb_b_ps = $&f_lsb_b"
  echo "lsb_c_ps = $&f_lsb_c"
else
  echo "error: a measure failed, no figure printed"
end
.endc

.end
