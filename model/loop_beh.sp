qpll behavioural loop, phase and frequency steps
* ---------------------------------------------------------------------------
* loop_beh.sp  behavioural loop under phase and frequency steps
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------
* The supply is the nominal one for hand runs. A corner header included after
* this line overrides it, because ngspice keeps the last .param of a name.
.param vdd     = 1.2

.param icp     = 120u
.param rfilt   = 15k
.param c1      = 50p
.param c2      = 1.7p
.param kvco    = 250meg
.param f0      = 8g
.param v0      = 0.6
.param n       = 32
.param fref    = 250meg

.param tref    = {1/fref}
.param tdelay  = 1n
.param sharpness = 20
.param tstep   = 200n
.param phase_step = 50p
.param freq_step  = 100k
.param mode    = 1
.param step_delay = {mode == 1 ? phase_step : 0}
.param step_freq  = {mode == 1 ? 0 : freq_step}

* Step time and sample grid for the control section
.csparam tref   = {tref}
.csparam tcross = {tdelay}
.csparam tstep  = {tstep}

.options method=trap reltol=1e-5

* ---------------------------------------------------------------------------
* Reference
* ---------------------------------------------------------------------------
* The edges are shaped from a sine of the reference phase, the same shape as
* fb. Pulse sources were dropped because a stepped train and the nominal one
* drift into coincident breakpoints and stop the transient. The steps act at
* tstep, in the middle of a low half cycle, so the phase step is glitch-free.
vsup   vdd   0     {vdd}
bref   ref_src 0 v = {vdd}/2 * (1 + tanh({sharpness} * sin(2*pi*(
+          {fref}*(time - {tdelay} - {step_delay}*u(time - {tstep}))
+          + {step_freq}*(time - {tstep})*u(time - {tstep})))))
rref   ref_src ref 50
cw_ref ref   0     20f

* ---------------------------------------------------------------------------
* Loop
* ---------------------------------------------------------------------------
* The oscillator starts in lock, with its fb edge on the first reference edge.
.model osc qpll_osc f_nominal={f0} n={n} phase={-tdelay/tref} sharpness={sharpness}
.model pfd qpll_pfd

* tuning law, frequency in GHz
bfreq  freq  0     v = ({f0} + {kvco} * (v(vctrl) - {v0})) / 1e9
nosc   freq  fb vdd 0 osc
* detector enabled throughout
npfd   ref fb vdd up dn vdd 0 pfd
cw_fb  fb    0     5f

* Pump current, positive while up is asserted
bcp    0 vctrl i = {icp} * (v(up) - v(dn)) / {vdd}

rz     vctrl zero  {rfilt}
cz     zero  0     {c1}
cp     vctrl 0     {c2}
.ic v(vctrl)={v0} v(zero)={v0}

* ---------------------------------------------------------------------------
* Phase error probe
* ---------------------------------------------------------------------------
* The pulse width of up minus dn, integrated into 1 pF by 1 A, reads in ps.
* Between edges it is flat, so samples taken in mid-cycle difference to the
* phase error of each reference edge, as the detector sees it.
bq     0 error_ps i = (v(up) - v(dn)) / {vdd}
cq     error_ps 0  1p
rq     error_ps 0  1t
.ic v(error_ps)=0

.control
pre_osdi build/model/qpll_osc.osdi
pre_osdi build/model/qpll_pfd.osdi
set num_threads=1

let run = 1
while run <= 2

  * -------------------------------------------------------------------------
  * Transient
  * -------------------------------------------------------------------------
  if run = 1
    let tstop = tstep + 2.2u
  else
    alterparam mode = 2
    reset
    let tstop = tstep + 4.0u
  end
  * Trap slows the oscillator state by (w*h)^2/12 of its frequency. The 2 ps
  * cap keeps that below 1e-6, which the loop takes up as a 0.03 mV offset.
  let tgrid = tref/8
  tran $&tgrid $&tstop 0 2p
  let tend = time[length(time) - 1]
  if tend < tstop - tgrid
    echo "error: transient stopped at $&tend s"
    quit 1
  end

  * -------------------------------------------------------------------------
  * Crossing check
  * -------------------------------------------------------------------------
  * The fb crossing less the reference crossing of the last whole cycle, at
  * half supply, checks the detector view independently. meas rounds a time
  * to seven digits, so the difference is measured directly.
  let half = v(vdd)[0] / 2
  let last = floor((tstop - tcross) / tref) - 1
  let crossing = 1
  meas tran crossing trig v(ref) val=half rise=$&last targ v(fb) val=half rise=$&last
  if abs(crossing) > tref / 4
    echo "error: crossing measure failed"
    quit 1
  end
  let crossing_ps = crossing * 1e12
  set crossing_text = $&crossing_ps

  * -------------------------------------------------------------------------
  * Error of each reference edge
  * -------------------------------------------------------------------------
  * Samples sit half a period after each crossing, on the output grid.
  linearize error_ps
  let sample0 = floor((tcross + tref/2) / tgrid + 0.5)
  let cycles = floor((length(error_ps) - 1 - sample0) / 8)
  let edge = vector(cycles)
  let k = 1
  while k < cycles
    let edge[k] = error_ps[sample0 + 8*k] - error_ps[sample0 + 8*(k - 1)]
    let k = k + 1
  end

  * Edge k crosses at tcross + k*tref. The locked error is taken over the
  * 100 ns before the step.
  let first = ceil((tstep - tcross) / tref)
  let before = 0
  let k = first - 25
  while k < first
    if abs(edge[k]) > before
      let before = abs(edge[k])
    end
    let k = k + 1
  end

  let peak = 0
  let k = first
  while k < cycles
    if abs(edge[k]) > abs(peak)
      let peak = edge[k]
    end
    let k = k + 1
  end

  * Overshoot is the largest swing past zero against the sign of the peak
  if abs(peak) < 1
    echo "error: no step seen in the phase error"
    quit 1
  end
  let sign = peak / abs(peak)
  let over = 0
  let last_out = first - 1
  let k = first
  while k < cycles
    if -edge[k] * sign > over
      let over = -edge[k] * sign
    end
    if abs(edge[k]) > 1
      let last_out = k
    end
    let k = k + 1
  end
  if last_out >= cycles - 2
    echo "error: phase error above 1 ps at the end of the run"
    quit 1
  end
  let settle_us = (last_out + 1 - first) * tref * 1e6

  * -------------------------------------------------------------------------
  * Figures
  * -------------------------------------------------------------------------
  if run = 1
    let overshoot_pct = 100 * over / abs(peak)
    echo "phase_locked_error_ps = $&before"
    echo "phase_initial_ps = $&peak"
    echo "phase_overshoot_ps = $&over"
    echo "phase_overshoot_pct = $&overshoot_pct"
    echo "phase_settle_1ps_us = $&settle_us"
    echo "phase_final_crossing_ps = $crossing_text"
  else
    echo "freq_locked_error_ps = $&before"
    echo "freq_peak_ps = $&peak"
    echo "freq_undershoot_ps = $&over"
    echo "freq_settle_1ps_us = $&settle_us"
    echo "freq_final_crossing_ps = $crossing_text"
  end

  * Edge errors against time from the step, in ps, for comparison runs
  let since_step_us = (tcross + vector(cycles) * tref - tstep) * 1e6
  setscale since_step_us
  wrdata build/model/loop_beh_edges_$&run edge
  let run = run + 1
end
quit 0
.endc

.end
