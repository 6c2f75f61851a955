qpll skew sensor testbench
* -------------------------------------------------------------------------
* skew.sp  Skew sensor decisions, release sweep, settling and power
* -------------------------------------------------------------------------

.param skew_deg  = -2
.param chop_lvl  = 0
.param sweep     = 0
.param period    = 250p
.param t_edge    = 30p
.param t_first   = 100p
.param t_rel     = 0.5n
.param t_sw0     = 27n
.param t_seg     = 4n

* -------------------------------------------------------------------------
* Tap outputs
* -------------------------------------------------------------------------
* Each tap is a 30 ps CMOS edge behind 300 ohm, like the quadrature block's
* tap inverters, with its wire to the sensor. Q and Qb carry the applied
* skew, positive when Q is late.
vi    si   0 pulse(0 {vdd} {t_first}                                {t_edge} {t_edge} {period/2-t_edge} {period})
vq    sq   0 pulse(0 {vdd} {t_first+period/4+skew_deg*period/360}   {t_edge} {t_edge} {period/2-t_edge} {period})
vib   sib  0 pulse(0 {vdd} {t_first+period/2}                       {t_edge} {t_edge} {period/2-t_edge} {period})
vqb   sqb  0 pulse(0 {vdd} {t_first+3*period/4+skew_deg*period/360} {t_edge} {t_edge} {period/2-t_edge} {period})
rsi   si   ti   300
rsq   sq   tq   300
rsib  sib  tib  300
rsqb  sqb  tqb  300
cwti  ti   0    4f
cwtq  tq   0    4f
cwtib tib  0    4f
cwtqb tqb  0    4f

* -------------------------------------------------------------------------
* Controls
* -------------------------------------------------------------------------
* rst falls at t_rel, and the filters start from vdd, where the reset
* leaves them. ck rises at 21 ns and every 4 ns after; the decision read
* is the one at 25 ns, as the logic discards the first after a change of
* chop.
*
* With sweep = 1 the run goes on for eight 4 ns segments from t_sw0. Each
* segment raises rst for a quarter nanosecond and releases it k eighths
* of a period later in segment k, so the releases cover one period. ck's
* edge 2 ns into the segment gives its decision.
vrst  srst 0 pwl(0 {vdd} {t_rel} {vdd} {t_rel+50p} 0
+ {t_sw0+0*t_seg+100p} 0 {t_sw0+0*t_seg+150p} {sweep*vdd} {t_sw0+0*t_seg+400p+0*period/8} {sweep*vdd} {t_sw0+0*t_seg+450p+0*period/8} 0
+ {t_sw0+1*t_seg+100p} 0 {t_sw0+1*t_seg+150p} {sweep*vdd} {t_sw0+1*t_seg+400p+1*period/8} {sweep*vdd} {t_sw0+1*t_seg+450p+1*period/8} 0
+ {t_sw0+2*t_seg+100p} 0 {t_sw0+2*t_seg+150p} {sweep*vdd} {t_sw0+2*t_seg+400p+2*period/8} {sweep*vdd} {t_sw0+2*t_seg+450p+2*period/8} 0
+ {t_sw0+3*t_seg+100p} 0 {t_sw0+3*t_seg+150p} {sweep*vdd} {t_sw0+3*t_seg+400p+3*period/8} {sweep*vdd} {t_sw0+3*t_seg+450p+3*period/8} 0
+ {t_sw0+4*t_seg+100p} 0 {t_sw0+4*t_seg+150p} {sweep*vdd} {t_sw0+4*t_seg+400p+4*period/8} {sweep*vdd} {t_sw0+4*t_seg+450p+4*period/8} 0
+ {t_sw0+5*t_seg+100p} 0 {t_sw0+5*t_seg+150p} {sweep*vdd} {t_sw0+5*t_seg+400p+5*period/8} {sweep*vdd} {t_sw0+5*t_seg+450p+5*period/8} 0
+ {t_sw0+6*t_seg+100p} 0 {t_sw0+6*t_seg+150p} {sweep*vdd} {t_sw0+6*t_seg+400p+6*period/8} {sweep*vdd} {t_sw0+6*t_seg+450p+6*period/8} 0
+ {t_sw0+7*t_seg+100p} 0 {t_sw0+7*t_seg+150p} {sweep*vdd} {t_sw0+7*t_seg+400p+7*period/8} {sweep*vdd} {t_sw0+7*t_seg+450p+7*period/8} 0)
vchop schop 0 {chop_lvl*vdd}
vck   sck   0 pulse(0 {vdd} 20.975n 50p 50p 1.95n 4n)
rrst  srst  rst  50
rchop schop chop 50
rck   sck   ck   50

vdd   vdd 0 {vdd}
xdut  ti tq tib tqb rst chop ck skew_hi vdd 0 qpll_skew
cload skew_hi 0 5f
.ic v(xdut.xf1)={vdd} v(xdut.xf2)={vdd} v(xdut.filt1)={vdd} v(xdut.filt2)={vdd}

.control
set num_threads=1
set ok = 1

* -------------------------------------------------------------------------
* Decisions at -2 and +2 degrees, both chop settings
* -------------------------------------------------------------------------
* The filter difference (filt2 less filt1, which rises as Q lags) is
* averaged over the 2 ns before ck starts. The +2 degree run without chop
* gives the settling time, from release to within 0.25 degree of that
* average, and the sensor's supply power.
*
* The step bound is 10 ps, not the 1.25 ps a phase measure would want: the
* figure is a filtered average, and at tt the +2 degree difference moved by
* 0.25 mV (0.05 degree) against a 1.25 ps bound, at a quarter of the CPU
* time.
foreach ch 0 1
  foreach sk -2 2
    alterparam skew_deg = $sk
    alterparam chop_lvl = $ch
    set t_end = 27n
    alterparam sweep = 0
    if $ch = 0
      if $sk < 0
        alterparam sweep = 1
        set t_end = 59n
      end
    end
    reset
    tran 10p $t_end
    let dd  = v(xdut.filt2) - v(xdut.filt1)
    let sup = -99
    let dm  = -99
    let hn  = -99
    let hm  = -99
    let ip  = 99
    meas tran sup avg v(vdd) from=19n to=21n
    meas tran dm  avg dd from=19n to=21n
    meas tran hn  min v(skew_hi) from=26.5n to=27n
    meas tran hm  max v(skew_hi) from=26.5n to=27n
    meas tran ip  avg i(vdd) from=19n to=21n
    if sup < 0 or dm < -9 or hn < -9 or hm < -9 or ip > 9
      echo "error: a decision measure failed"
      set ok = 0
    end
    if hm - hn > 0.2*sup
      echo "error: skew_hi is not a steady level"
      set ok = 0
    end
    let bit = hn gt 0.5*sup
    set sup = "$&sup"
    if $sk < 0
      set dneg$ch = "$&dm"
      set bneg$ch = "$&bit"
    else
      set dpos$ch = "$&dm"
      set bpos$ch = "$&bit"
    end

* settling and power
    if $ch = 0
      if $sk > 0
        let slope = (dm - $dneg0)/4
        let band  = 0.25*abs(slope)
        let err   = abs(dd - dm)
        let t_set = -99
        meas tran t_set when err=$&band cross=last from=0.6n to=20.9n
        if t_set < 0
          echo "error: no settling time"
          set ok = 0
        end
        let settle = (t_set - 0.5n)*1e9
        set settle = "$&settle"
        let pw = -ip*$sup*1e6
        set power = "$&pw"
      end
    end

* -------------------------------------------------------------------------
* Release sweep
* -------------------------------------------------------------------------
* Eight segments at -2 degrees without chop, each releasing rst one
* eighth of a period later. A restart that cut or added a pulse in one
* path moves the difference by several millivolts 2 ns later, so a
* segment that decides unlike the run before it shows it, and the margin
* is the worst segment's distance from the threshold.
    if $ch = 0
      if $sk < 0
        let n_one = 0
        let d_max = -1
        let d_min = 1
        foreach seg 0 1 2 3 4 5 6 7
          let t_a = 27n + $seg*4n + 3.5n
          let t_b = 27n + $seg*4n + 4n
          let t_c = 27n + $seg*4n + 1.5n
          let t_d = 27n + $seg*4n + 2n
          let sn = -99
          let sm = -99
          let sd = -99
          meas tran sn min v(skew_hi) from=$&t_a to=$&t_b
          meas tran sm max v(skew_hi) from=$&t_a to=$&t_b
          meas tran sd avg dd from=$&t_c to=$&t_d
          if sn < -9 or sm < -9 or sd < -9
            echo "error: a sweep measure failed"
            set ok = 0
          end
          if sm - sn > 0.2*$sup
            echo "error: skew_hi is not a steady level in the sweep"
            set ok = 0
          end
          let n_one = n_one + (sn gt 0.5*$sup)
          if sd > d_max
            let d_max = sd
          end
          if sd < d_min
            let d_min = sd
          end
        end
        set n_one = "$&n_one"
        set d_max = "$&d_max"
        set d_min = "$&d_min"
      end
    end
  end
end

* -------------------------------------------------------------------------
* Figures
* -------------------------------------------------------------------------
* Offsets are the skew at which the filter difference crosses zero, from
* the two runs of each chop setting; the residual is what the mean of the
* two trim passes leaves. The sweep margin is the worst segment's distance
* from the decision threshold, in degrees.
*
* offset_sigma_deg is the comparator input pair's offset (1 sigma) from the
* kit's mismatch figures: 3.9 mV um threshold and 0.5 percent um current
* factor over the root of the area, and 2 nm of length and 4 nm of width a
* device, with half the pair's overdrive at 0.1 V. Keep the pair size here
* equal to the schematic's.
let w_in = 5
let l_in = 0.8
let s_vt = 3.9e-3/sqrt(w_in*l_in)
let s_beta = sqrt((0.005/sqrt(w_in*l_in))^2 + (2e-3/l_in)^2 + (4e-3/w_in)^2)
let s_in = sqrt(2)*sqrt(s_vt^2 + (0.1*s_beta)^2)

let n_all = $n_one + $bneg0
let spread = (n_all gt 0) + (n_all lt 9)
let spread_mv = ($d_max - $d_min)*1e3
let slope_mv = ($dpos0 - $dneg0)/4*1e3
let margin = -$d_max*1e3/slope_mv
let offset = -2*($dpos0 + $dneg0)/($dpos0 - $dneg0)
let offset_chop = 2*($dpos1 + $dneg1)/($dneg1 - $dpos1)
let residual = (offset_chop + offset)/2
let sigma = s_in*1e3/slope_mv
if $ok = 1
  echo "decision_pos = $bpos0"
  echo "decision_neg = $bneg0"
  echo "decision_pos_chop = $bpos1"
  echo "decision_neg_chop = $bneg1"
  echo "reset_phase_spread = $&spread"
  echo "reset_phase_spread_mv = $&spread_mv"
  echo "reset_sweep_margin_deg = $&margin"
  echo "settle_ns = $settle"
  echo "slope_mv_per_deg = $&slope_mv"
  echo "offset_deg = $&offset"
  echo "offset_chop_deg = $&offset_chop"
  echo "chop_residual_deg = $&residual"
  echo "offset_sigma_deg = $&sigma"
  echo "power_uw = $power"
else
  echo "error: a measure failed, no figure printed"
end
.endc

.end
