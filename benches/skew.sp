qpll skew sensor testbench
* -------------------------------------------------------------------------
* skew.sp  Skew sensor decisions, reset phase and settling
* -------------------------------------------------------------------------

.param skew_deg  = 2
.param chop_lvl  = 0
.param t_rel     = 4.16n
.param t_ck      = 38n
.param t_seg     = 20n
.param t_sweep   = 0
.param period    = 250p
.param t_edge    = 20p
.param t_first   = 100p

* -------------------------------------------------------------------------
* Output phases
* -------------------------------------------------------------------------
* 50 ohm sources with 20 ps edges into the 150 fF spine loads. Q carries
* the applied skew, positive when Q is late.
vi    si  0 pulse(0 {vdd} {t_first}                                 {t_edge} {t_edge} {period/2-t_edge} {period})
vq    sq  0 pulse(0 {vdd} {t_first+period/4+skew_deg*period/360}    {t_edge} {t_edge} {period/2-t_edge} {period})
vib   sib 0 pulse(0 {vdd} {t_first+period/2}                        {t_edge} {t_edge} {period/2-t_edge} {period})
rsi   si  i  50
rsq   sq  q  50
rsib  sib ib 50
cli   i   0  150f
clq   q   0  150f
clib  ib  0  150f

* -------------------------------------------------------------------------
* Controls
* -------------------------------------------------------------------------
* rst falls at t_rel, with no relation to the phases. In the sweep, rst is
* raised again at the start of each segment and released one eighth of a
* period later than in the segment before. The first segment runs two
* segment lengths, so the filter has settled before its first decision.
* ck runs at 250 MHz from t_ck, so the filter is free of comparator
* kickback before that. The decision read is the one at the second ck
* edge, as the logic discards the first after a change of chop.
vrst  srst  rs2 pwl(0 {vdd} {t_rel} {vdd} {t_rel+50p} 0)
vrsw  rs2   0   pwl(0 0
+ {2*t_seg} 0 {2*t_seg+50p} {t_sweep*vdd} {2*t_seg+t_rel+1*period/8} {t_sweep*vdd} {2*t_seg+t_rel+1*period/8+50p} 0
+ {3*t_seg} 0 {3*t_seg+50p} {t_sweep*vdd} {3*t_seg+t_rel+2*period/8} {t_sweep*vdd} {3*t_seg+t_rel+2*period/8+50p} 0
+ {4*t_seg} 0 {4*t_seg+50p} {t_sweep*vdd} {4*t_seg+t_rel+3*period/8} {t_sweep*vdd} {4*t_seg+t_rel+3*period/8+50p} 0
+ {5*t_seg} 0 {5*t_seg+50p} {t_sweep*vdd} {5*t_seg+t_rel+4*period/8} {t_sweep*vdd} {5*t_seg+t_rel+4*period/8+50p} 0
+ {6*t_seg} 0 {6*t_seg+50p} {t_sweep*vdd} {6*t_seg+t_rel+5*period/8} {t_sweep*vdd} {6*t_seg+t_rel+5*period/8+50p} 0
+ {7*t_seg} 0 {7*t_seg+50p} {t_sweep*vdd} {7*t_seg+t_rel+6*period/8} {t_sweep*vdd} {7*t_seg+t_rel+6*period/8+50p} 0
+ {8*t_seg} 0 {8*t_seg+50p} {t_sweep*vdd} {8*t_seg+t_rel+7*period/8} {t_sweep*vdd} {8*t_seg+t_rel+7*period/8+50p} 0)
vchop schop 0 {chop_lvl*vdd}
vck   sck   0 pulse(0 {vdd} {t_ck} 50p 50p 1.95n 4n)
rrst  srst  rst  50
rchop schop chop 50
rck   sck   ck   50

vdd   vdd 0 {vdd}
xdut  i q ib rst chop ck skew_hi vdd 0 qpll_skew
cload skew_hi 0 5f

.control
set num_threads=1
set ok = 1

* -------------------------------------------------------------------------
* Decisions at -2 and +2 degrees, both chop settings
* -------------------------------------------------------------------------
* The +2 degree run without chop gives the settling time, taken from its
* step response before ck starts, to 0.25 degree of the measured slope.
foreach ch 0 1
  foreach sk -2 2
    alterparam skew_deg = $sk
    alterparam chop_lvl = $ch
    alterparam t_rel    = 1.1n
    alterparam t_ck     = 36n
    alterparam t_sweep  = 0
    reset
    tran 1.25p 44n
    let dd  = v(xdut.filt) - v(xdut.ref)
    let sup = -99
    let dm  = -99
    let hn  = -99
    let hm  = -99
    meas tran sup avg v(vdd) from=31n to=36n
    meas tran dm  avg dd from=31n to=36n
    meas tran hn  min v(skew_hi) from=42n to=44n
    meas tran hm  max v(skew_hi) from=42n to=44n
    if sup < 0 or dm < -9 or hn < -9 or hm < -9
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
    if $ch = 0 and $sk > 0
      let slope = (dm - $dneg0)/4
      let band  = 0.25*abs(slope)
      let err   = abs(dd - dm)
      let t_set = -99
      meas tran t_set when err=$&band cross=last from=1.2n to=35.9n
      if t_set < 0
        set ok = 0
      end
      let settle = (t_set - 1.1n)*1e9
      set settle = "$&settle"
    end
  end
end

* -------------------------------------------------------------------------
* Reset release sweep
* -------------------------------------------------------------------------
* Eight segments at -2 degrees, each released one eighth of a period later.
* Toggles started in the wrong order leave the filter far above the
* reference, so a segment that decides unlike the -2 degree run shows it.
alterparam skew_deg = -2
alterparam chop_lvl = 0
alterparam t_rel    = 1.1n
alterparam t_ck     = 2n
alterparam t_sweep  = 1
reset
tran 1.25p 180n
let dd    = v(xdut.filt) - v(xdut.ref)
let n_one = 0
let d_max = -1
let d_min = 1
foreach seg 0 1 2 3 4 5 6 7
  let t_a = $seg*20n + 39.5n
  let t_b = $seg*20n + 40n
  let t_c = $seg*20n + 36.2n
  let t_d = $seg*20n + 37.8n
  let hn = -99
  let hm = -99
  let dm = -99
  meas tran hn min v(skew_hi) from=$&t_a to=$&t_b
  meas tran hm max v(skew_hi) from=$&t_a to=$&t_b
  meas tran dm avg dd from=$&t_c to=$&t_d
  if hn < -9 or hm < -9 or dm < -9
    set ok = 0
  end
  if hm - hn > 0.2*$sup
    set ok = 0
  end
  let n_one = n_one + (hn gt 0.5*$sup)
  if dm > d_max
    let d_max = dm
  end
  if dm < d_min
    let d_min = dm
  end
end

* -------------------------------------------------------------------------
* Figures
* -------------------------------------------------------------------------
* Offsets are the skew at which the comparator input crosses zero, from the
* two runs of each chop setting, and the residual is what the mean of the
* two trim passes leaves.
let n_all = n_one + $bneg0
let spread = (n_all gt 0) + (n_all lt 9)
let spread_mv = (d_max - d_min)*1e3
let slope_mv = ($dpos0 - $dneg0)/4*1e3
let offset = -2*($dpos0 + $dneg0)/($dpos0 - $dneg0)
let offset_chop = 2*($dpos1 + $dneg1)/($dneg1 - $dpos1)
let residual = (offset_chop + offset)/2
if $ok = 1
  echo "decision_pos = $bpos0"
  echo "decision_neg = $bneg0"
  echo "decision_pos_chop = $bpos1"
  echo "decision_neg_chop = $bneg1"
  echo "reset_phase_spread = $&spread"
  echo "reset_phase_spread_mv = $&spread_mv"
  echo "settle_ns = $settle"
  echo "slope_mv_per_deg = $&slope_mv"
  echo "offset_deg = $&offset"
  echo "offset_chop_deg = $&offset_chop"
  echo "chop_residual_deg = $&residual"
else
  echo "error: a measure failed, no figure printed"
end
.endc

.end
