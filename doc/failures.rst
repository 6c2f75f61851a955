.. -------------------------------------------------------------------------
.. failures.rst  design failures met, with cause and fix
.. -------------------------------------------------------------------------

===============
Design failures
===============

Each note gives a failure seen in simulation, its cause and the fix that was
taken. Notes marked *open* have no fix yet, and their rows stay in
``signoff/pending``.

1. Charge pump, bias and DAC
============================

1.1 Pump delivered 20 nA
   The internal diode node had a different name from the ``ibias`` port, so
   the port was left floating. The diode node is now the port itself.

1.2 DAC code 7 read 0.76 V instead of 0.56 V
   An NMOS-only path near mid-supply was almost off because of body effect,
   and the load had not discharged after 225 ns. The paths that carry taps 6
   to 9 are transmission gates, made three times wider after the slow, cold
   case was still slow.

1.3 Dummy node collapsed during long one-sided pulses
   With one branch on, the idle branch's whole 120 µA flows through the
   follower, which a 36 µA tail cannot supply. The follower's tail is now
   216 µA and the dummy node carries 1 pF.

1.4 Replica loop of the pump source oscillated near 10 MHz
   The Miller capacitor went to the PMOS drain instead of the high-impedance
   replica node. It now goes to the replica node through 10 kΩ, and the
   amplifier's tail was cut to 6 µA to put its unity-gain frequency below the
   second pole.

1.5 Up/down mismatch read 10% in the first bench
   The pulses came 20 ns after each vctrl step, while the replica loop was
   still settling. The bench now waits 150 ns in each segment.

2. Divide-by-2 and output buffer
================================

2.1 Divider output stuck at balance
   Pairs of 6 and 4 µm with 400 Ω loads gave 50 mV of swing, because the
   latch's loop gain was below one at 0.5 mA a side. Pairs of 16 and 12 µm
   with 600 Ω loads fixed it.

2.2 Lopsided latch waveforms
   A tail-less latch with a weak cross pair settled in an asymmetric mode
   that would become I-to-Ib skew. Raising the latch gain restored symmetry.

2.3 No division at the slow corner with a separate tail
   Tail, clock pair and data pair stacked at 1.14 V left the clock pair in
   triode. The clock devices are now the tails, biased from the mirror through
   rppd.

2.4 Divider idles at its metastable point in a bench
   A perfectly symmetric bench never leaves the balanced operating point. The
   div2 bench injects a 60 ps kick on ``i`` at start-up, and the loop decks
   start the tank with an unequal initial condition.

2.5 Buffer stages biased off their trip point
   Mixed finger widths put one stage's output 50 mV below the next trip
   point, and the chain never reached the rails. Every inverter now uses the
   same finger geometry.

2.6 Self-biased inverters too weak at 4.6 GHz
   A fan-out-one self-biased stage gains about 1.9 at tt, and a six-stage
   chain gave 19 to 67% duty. The buffer now has a differential input pair and
   a second AC-coupled self-biased stage ahead of the driver.

2.7 False readings from slow settling
   A 40 kΩ feedback resistor took over 6 ns to settle, so a 3 ns bench settle
   read 70% duty. The resistor is 15 kΩ and the bench settles for 5 ns.

2.8 Buffer chain at the slow corner, attempt four
   The first quadrature block, with a differential stage ahead of each
   self-biased chain, divided to 9.6 GHz at tt and fast but only to 8.2 GHz
   at slow, at 18.2 mW. At 9.2 GHz and slow the output swung 0.14 to 0.70 V
   with its mean below the driver's trip point, the duty was 31% and fbclk
   stuck. At ss, 1.14 V and 125 °C an inverter's FO4 delay is 93 ps against
   a 109 ps half period, so an inverter held at its trip point gains about 1
   at 4.6 GHz and no stage restores a partial swing, while every DC-coupled
   stage turns the offset between its input's mean and its own trip point
   into duty error.

2.9 Lean chains, attempt five
   Chains tapering at fan-out 2 from 1/2 µm to 12/24 µm failed even at tt
   (duty 15%), because the small stages gained about 1 and the mixed finger
   widths moved the trip point from stage to stage.

2.10 More swing ahead of the chain, attempt six
   A heavier CML stage, and a resistor-loaded stage without a tail, raised
   the swing at slow and 9.2 GHz from 0.45 to 0.55 to 0.65 V, but the chain
   still drifted (duty 64%).

2.11 Re-centred driver, attempt seven (taken)
   The driver is AC-coupled and re-centred from its own output, the feedback
   buffer is re-centred too, and every stage has the same finger widths. The
   block divides from 7.0 to 9.6 GHz, the ends of the sweep, at tt, slow and
   fast, with the worst spacing 0.15° off 90° and the duty within 50.3 to
   50.8% (div2 bench, schematic). At slow and 8 GHz the outputs reach only
   0.22 to 0.94 V. The block draws 17.3 mW at tt, of which the four chains
   take 8.9 mW, over the 6.0 mW of the power table, because the 150 fF loads
   alone take 3.5 mW at 4 GHz.

2.12 Chain matching (open)
   Under the kit's mismatch models each chain's rising-edge delay spreads
   about 1.2 ps (1σ) and each tap 1.1 ps, against 0.2 ps planned, and over
   8 seeds at tt the worst untrimmed spacing was 2.2 to 6.9° off (scratch
   runs with the div2 deck, not a committed bench). With the kit's fixed
   2 nm length spread per device switched off the chain gives 0.29 ps, so
   the spread is set by the device count, not the area. Splitting devices
   into separate instances, longer channels or fewer stages are the options.
   This will be judged by the iq bench, which is later work, and stands in
   ``signoff/pending`` as ``quad_matching``.

3. Behavioural loop
===================

3.1 Behavioural detector reset stuck half-way
   A plain RC reset with a smooth threshold settled where it balanced the
   latches. The reset state now has hysteresis.

3.2 Master-slave leak-through in the behavioural detector
   Master and slave switched at the same threshold. They now open at 0.3 and
   0.7 of vdd.

3.3 Pulse reference aborted the behavioural run
   Two pulse trains drifted into near-coincident breakpoints and ngspice
   stopped with a time step too small. The reference is now derived from a
   sine of the reference phase.

3.4 OpenVAF ignored the oscillator's initial state
   ``idt`` with an initial condition gave zero. The state is pinned by a
   conductance that acts only at time zero.

3.5 Measured phase rounded to zero
   ``meas`` keeps seven digits, so the difference of two absolute edge times
   near 2.4 µs read 0 ps. The difference is measured directly with trig and
   targ.

4. Oscillator
=============

4.1 First sizing oscillated at 17.6 GHz
   About 0.3 pF a side had been budgeted, but 8 GHz with 0.6 to 0.8 nH needs
   1.0 to 1.3 pF. The coil is now 0.8 nH, with larger varactors and a fixed
   cap_cmim.

4.2 Tank preset by .ic stopped the transient
   The operating point treats the coil as a short, so a preset of a few
   hundred millivolts across the tank drives a large coil current at time
   zero. The vco bench kicks the tank with a 1 mA, 30 ps current, and the loop
   decks preset only 50 mV across it.

4.3 Drain-source varactors stopped the transient at the default tolerance
   Many small rfmode=1 instances on high-impedance nodes gave a time step too
   small. Fewer, larger instances with lower bias resistance run at the
   default tolerance.

4.4 Varactor bias drifted for over 25 ns
   10 kΩ bias resistors with 2 pF coupling left the frequency up to 50 MHz off
   after start-up. The channel side now has 570 Ω, the gate side 2.6 kΩ, and
   vfine a 3 pF bypass.

4.5 Start-up ratio 1.36 at the slow corner
   The rfmode=1 gate resistance adds about 0.85 mS of loss, and 0.5 pF of Cs
   cost a third of the negative conductance. The tails are now 2.5 mA a side,
   the pair wider, and Cs 2 pF.

4.6 Bank switches collapsed the swing
   32 µm switches on 273 fF gave a Q of about 6. The switches are wider and
   the bank capacitors smaller.

4.7 Kvco fell to 140 MHz/V once the swing grew
   A larger swing smears the varactor C-V curve. More tank varactors and a
   higher band centre restored about 250 MHz/V.

4.8 Bank switch and tank varactor overstressed (open at the fast corner)
   Open bank switches saw 1.63 V from gate to drain, and a tank varactor
   1.58 V with vctrl at 0 V. The open bottom plates now rest at 0.42 of vdd
   and the varactor gate bias is 0.85 of vdd, which gives 1.46 V at tt but
   still 1.51 V at the fast corner.

5. Detector and TSPC dividers
=============================

5.1 Detector reset path too slow
   Two NAND gates and two inverters held both outputs high for 340 ps at tt,
   so pd_err was high at every offset. One gate on the active-low flip-flop
   outputs now combines the AND with en, and the overlap is 147 ps at tt.

5.2 False up pulse at fs, 125 °C, 1.14 V
   The flip-flop output floats high while its clock is low, and the reset
   gate's falling edge coupled into it. A weak half-latch keeper holds that
   node.

5.3 Divide-by-16 without margin at the slow corner
   The first stage stopped between 4.6 and 5 GHz at slow. Its input stack was
   widened, and it now divides to 6 GHz there.

6. Skew sensor
==============

6.1 Single XOR offset of about 19°
   Its 62.5 ps pulses were rounded off by gates with a 75 ps FO4. The XOR is
   split into a NAND half and an OR half, each with 187.5 ps pulses, summed by
   the filter.

6.2 Toggle outputs pulled each other
   The NAND and NOR stacks coupled the two dynamic outputs. Each toggle
   output is now buffered.

6.3 Decisions stuck or flipping every cycle
   Set devices hung on the comparator nodes made the load depend on the held
   state. The latch is isolated from the comparator by inverters.

6.4 A chop offset from the reset line
   The retiming flop's output floats while ib is low and was pulled to 0.7 V,
   half-enabling the toggle resets differently in each chop state. A 54 fF
   cap_cmim holds it above 1.12 V.

6.5 Comparator offset from kickback recovery
   A plain divider reference recovered from each clock kick at another rate
   than the filter. The reference is now a replica of the filter's impedance.

6.6 Gate pulse stretch of about 5°
   The split XOR stretches its pulses by about 3.6 ps. The reference was
   raised to 63.1%, which held at tt only. The sensor now compares two
   equal paths in place of a divider reference (6.9), so the stretch
   cancels at every corner.

6.7 Toggles too slow at the slow corner
   The toggle's rising output lags its clock by 74 ps at tt against a 125 ps
   half period, and at slow the filter sits 45 mV low whatever the skew.
   The toggles are gone (6.9).

6.8 Two-path rework too large for the top level (open, first attempt)
   A rework that compares the I-to-Q path with the Q-to-Ib path in the
   comparator, with no divider reference, cancels gate stretch at every
   corner and decided right at tt and fast (slope 3.1 mV/°, offset 0.03°,
   757 µW). At slow its transmission-gate-driven clock nodes swing only
   0.1 to 1.0 V with 100 ps edges, the first toggle after release is
   partial and one chop state starts in the wrong order. Under the kit's
   mismatch (four seeds at tt) its offset before chop was about 4.6° rms,
   mostly between the two paths' toggles. Its 357 transistors made the
   ten bench take 36 CPU minutes at tt against 26, and the iq bench
   1084 s against 345 s, so it was not taken.

6.9 Toggles replaced by NAND windows
   Each path is now a NAND of its first input and its inverted second
   input, low from one rising edge to the next, so it holds no state and
   cannot start in the wrong order. Its first cut gave runt pulses at slow
   (0.6 V low) and a -12.5° offset, because the NANDs were small against the
   switched nodes; the timing gates are now larger, matched and repeated.
   The enable sat at 0.37 to 0.5 V at slow, a three-PMOS stack fighting its
   keeper on a heavy node, and was pushed 0.19 V above vdd by the NANDs: it
   is now a light hold node with a long keeper, buffered to the gates. The
   inverted second input reached only 0.86 V within a quarter period at
   slow until its pull-up went to 8 µm. Unequal tap loads left a chop
   residual of 0.5° at tt and up to -1.6° at slow, until each tap drove one
   first and one second input, real or dummy, in both chop states. The
   block has 110 transistors and decides right at every corner in the
   skew bench.

6.10 Both trim passes rail on the real taps at tt (open)
   In the iq bench at tt without mismatch the first pass ran to -15 and the
   second to +15, so skew_hi did not change with chop and the mean landed
   at 0 by cancellation (trimmed error 0.32°). At slow and fast the passes
   kept -5 and -1, and -2 and 1. A rerun of that deck with the sensor's
   nodes saved shows the windows' enable held at 0 V through both passes,
   so both filters sat near 1.04 V and skew_hi stayed low. Loaded by the
   sensor, the block's taps swing only 0.17 to 0.97 V with edges of about
   100 ps, where the skew bench drives rail to rail with 30 ps edges, and
   Q and Ib are both above mid-rail for only 23% of the period. The
   enable's three-PMOS stack then never charges hold against its keeper.
   The fix is a tap stage sized for the sensor's load, or an enable that
   needs no full swing, with a skew bench driven like the taps.

7. Closed-loop runs
===================

7.1 Secant preset biased by the tank start-up
   The tank's start-up pushes a few millivolts onto C2, so vctrl sat 3 to
   4 mV above its preset while the open-loop frequency was measured. Each
   secant point now pairs the frequency with the measured mean vctrl.

7.2 Oscillator frequency still moving at 16 ns
   The varactor bias networks settle for tens of nanoseconds after start-up,
   and the open-loop frequency fell by about 0.5 MHz between 6 and 16 ns. The
   pump is now enabled near 30 ns, and the frequency is measured from 14 ns.

7.3 An aborted transient passed as a run
   ngspice exits with status 0 after "simulation(s) aborted". The loop bench
   now fails a run whose log says so or whose waveform ends early.

7.7 Divider phase changed between the open and the closed run (open)
   At the slow corner the early ten-cycle run started 540 ps off instead of
   40 ps, because the divide-by-2 leaves its balanced start point on whatever
   the time steps give it, and a new reference delay changes the time steps.
   Starting both latches in one state by .ic, with a check of the starting
   phase, gave every ten-cycle run its intended start at three corners, but
   it was taken out again until a whole loop run covers it.

7.8 Loop bench stopped on repeated time stamps
   wrdata prints nine significant digits, so two time points less than a
   femtosecond apart near 153 ns printed alike and the strict reader refused
   the waveform after the 76 minute closed run. The loop bench now drops such
   repeated rows, and every other reader still fails on them.

7.9 One transient a bench, and presets that did not settle
   The loop and ten benches now run the top level as one transient in the
   ngspice shared library, stopped and altered between the open preset and
   the closed windows, so the divide-by-2 keeps its phase from the preset
   into the loop (7.7). The first version stepped the preset once a fb
   period and fitted Kvco and a drift to every period. Its lock point
   wandered by up to 20 mV and never settled in six steps, because a step on
   vctrl also moves the tank varactors' AC-coupled gates, which relax through
   their bias resistors for tens of nanoseconds, and the drift term fitted
   that relaxation. The preset is now stepped at the top level's known Kvco
   in small steps, only the fb periods that begin after a step are used, and
   the drift comes from two periods at one preset. An open run at a fixed
   preset (tt, 70 ns) showed the frequency falling by 0.8 MHz over the first
   period after 8 ns and then by about 0.02 MHz/ns to 70 ns, so the first
   period used now begins after 20 ns.

7.10 A gmin-stepping warning taken as a failure
   The shared-library runs took any "singular matrix" message as fatal, so
   every KLU start fell back to the slower default solver, although gmin
   stepping had completed. The warning is now ignored, and a run fails only
   when its transient stops short of the requested time or ngspice reports
   an error.

7.11 First window at 8 ns aimed 20 mV off
   To cut the stand-in runs' start, the first fb period used was moved from
   20 ns to 8 ns. At tt the drift then read -0.084 MHz/ns between the
   periods at 11 and 15 ns, where the tank's bias networks still settle
   fast, and the preset aimed at the middle of the closed window stepped
   25 mV, then 30 mV back. The first period now begins after 16 ns, where
   the drift is about -0.04 MHz/ns and changes slowly; it saves one fb
   period against 20 ns. A run with ``reltol=2e-3`` was 10% cheaper a
   nanosecond but moved the open-loop frequency by -1.7 MHz, so the
   default tolerance stays.

8. Spur bench and DAC settling
==============================

8.1 Lock runs too slow for the spur bench
   With qpll_vco loading vctrl, each 34 ns lock run took about 20 s, and a
   tight secant on the reference delay needed four to five runs (197 s at
   tt). The bench now analyses two cycles after one skipped cycle, stops
   within 2 ps of zero net charge and interpolates the offset and ripple to
   zero charge, for 72 to 89 s a corner.

8.2 Secant chasing solver scatter
   At a 20 ps time step the net charge a cycle scattered by about 0.1 fC and
   the edge times by about 0.2 ps, which a 0.2 ps secant chased without end.
   ``reltol=1e-4`` in the lock deck removed the scatter at the same cost.

8.3 DAC settling judged on the wrong step
   The first DAC settling figure timed the step from code 0 to code 8 to a
   tenth of a code into 1 pF. The cp bench now loads the DAC with the VCO's
   own vfine network and judges four steps to half a code at the varactor
   gate. Steps into mid-code are about 1.6 times slower than full-scale
   steps, because the string's output resistance peaks there.



9. Model bench
==============

9.1 Kicks too large for the impulse sensitivity
   20 fC kicks were about 10% of the tank's charge at its 0.36 V swing and
   moved the edges by 2.8 ps, outside the linear range. They are 7.5 fC, and
   the edge fit's residual is 43 fs.

9.2 Stage noise with free inputs
   Holding the switching nodes at mid-swing one at a time forced source
   stepping at every operating point (about 15 s each), and a stage whose
   input was left free carried the amplified noise of the stage before it
   (2.3 ps on the feedback buffer). Every counted node and its input are now
   held at once.

9.3 Divider run too short for the quadrature block
   qpll_quad takes about 2.2 ns to start dividing, and an 11 ns divider run
   counted the wrong number of tank cycles between fb edges. The run is
   14 ns.

9.4 Model slower than the transistor pump
   The first settling comparison at tt gave 84% against the 20% row: the
   transistor detector and pump settled twice as fast as the model with the
   pump's DC current (123 µA). A run of the detector into the pump with vctrl
   held showed 140 µA of charge a cycle against phase error within ±100 ps,
   and 0.69 fC a cycle at zero error, against 122 µA for offsets of 100 to
   460 ps. The model now takes the pump's gain and its charge at zero error
   from small offsets of ±20 to ±60 ps in the detector run.

9.5 Quadrature block starved in the characterisation decks
   The divider-delay and stage-noise decks held qpll_quad together with the
   diode that stands in for the divider's mirror where no divider is
   present, so the two shared the bias block's current. At slow the CML
   stages then swung 0.23 V, fbclk 0.24 to 0.83 V, and the divide-by-16
   miscounted. Without the stand-in diode fbclk swings 0.01 to 1.13 V at
   slow and fb divides.

9.6 Model agreement at the fast corner (open), three attempts
   The settling comparison at fast read 37.7% against the 20% row (stand-in
   run of commit 63d4c3e): the transistor run's phase error fell from 46 to
   21 ps between cycles 20 and 40, the model's from 45 to 30 ps, and both
   then decayed with the same 130-cycle tail. Each attempt below reran the
   model from that run's start with the run's own block folder (scratch
   runs, working tree of 876632b), then the loop bench confirmed it.

   1. Detector and pump run with vctrl held at the lock point (0.733 V)
      instead of vmid (0.60 V). The pump's charge at zero error rose from
      0.73 to 0.96 fC a cycle, and the agreement went to 27.3% at fast
      (tt 14.0%, slow 10.0%). Taken.
   2. The varactors' 444 fF and the top level's 15 fF wire on the model's
      vctrl, as the settling run has them: 26.3% at fast, 14.1% at tt.
      Taken, because the two runs then hold the same circuit.
   3. The filter's R, C1 and C2 measured at the lock point: no change, as
      the filter is linear there.

   The loop bench with attempts 1 and 2 gave 26.5% at fast (settling run;
   9.3% for the twelve cycles), run 1.11 of the recorded runs. What remains
   is faster transistor settling between cycles 20 and 40, which neither
   the pump's gain nor its charge at zero error explains. The whole loop at
   tt (recorded run 1.14) points at the model's Kvco: the twelve closed
   cycles give 149 MHz/V, the whole run's open-loop preset step 206 MHz/V,
   so the next attempt fits the oscillator's fast and slow response to a
   vctrl step (its varactor gates relax for tens of nanoseconds) in place
   of one Kvco.

9.7 Short model row at a different code from the search
   The short model bench that the ripple-capacitor fault reruns first took
   its lock point from the code nearest 8.0 GHz in the fitted table (band 5,
   fine 1), while the logic's search keeps a code in band 2, and its
   peaking read 0.99 dB against the full bench's 0.69 dB at tt. A Python copy
   of the search's steps went stale as soon as the search's tie rule
   changed. The short bench now runs the logic's own search on the fitted
   model, stops once hold is released, and takes vctrl from the fitted law
   at 8.0 GHz. Its peaking equals the full bench's within 0.0001 dB at tt.

9.8 One fine code moves the loop by a third at tt
   On an intermediate form of the new search, the cold start at tt kept
   band 2, fine 8 in place of fine 9, and the model's loop moved from 0.69
   to 1.12 dB of peaking, 5.69 to 6.95 MHz and 362 to 467 MHz/V (model
   bench at tt, both codes on one tree). The lock point sits on the knee of
   the tank varactors' C-V curve, where one fine step changes Kvco this
   much. The committed search keeps fine 9 again (0.69 dB). This stays open
   until the control window is moved onto the straight part of the curve
   (``kvco_at_lock``).

9.9 Agreement at slow over its row (open)
   In the CI run of e5ebbf7 the loop bench's agreement at slow read 21.6%
   against 17.0% in the CI run of 1e755ec, with tt at 14.0% and fast at
   26.6%. The only change to the loop bench's netlist between the two is
   the finger merge's junction areas kept per net (12.10). The cause has
   not been traced, and the row stays in ``signoff/pending``.

10. Logic
=========

10.1 A VCO 60 MHz short of 8 GHz passed calibration
   The fb counts are ±1 off and the search keeps the smallest error it saw,
   so a VCO whose top lay 60 MHz (2.9 fine steps) below 8.0 GHz read as two
   steps off, and cal_fail stayed low (logic bench case ``railed_60mhz``).
   When the best error is ambiguous (one coarse count or two fine counts),
   qpll_search now counts the kept code once more over 192 clk periods
   before it decides cal_fail. This costs 3.8 µs, and only when that count
   runs.

10.2 A coarse count kept a code 33 MHz off
   The search compared a coarse count against fine counts and took the
   fine MSB from a coarse count, so with the slow table it kept (2, 9)
   33.2 MHz off while (4, 2) was 0.5 MHz off, and 16 of 183 shifted tables
   failed. Codes are now compared only on fine counts, the bracketing end
   code gets a fine count of its own, and a tie goes to the later trial.

10.3 The repeat in the band above kept a code 50 MHz off
   With a 64-clk fine window counting falling edges alone (31 MHz a count),
   a coarse count read code 8 as fast when it was slow. The repeat then
   went to the band above, and a tie with its later trial kept (2, 12)
   50 MHz off (fast table shifted by +60 MHz). The count now takes both
   edges of fb, which halves its step, and a search whose MSB came from a
   coarse count and that read all slow searches the lower half of the same
   band instead.

10.4 Worst path over its budget
   With a 64-clk fine window and a 128-clk confirming count the worst path
   took 26.6 µs, because acquiring from a code two steps off takes 4.8 µs at
   slow. The coarse window is now 28 clk, the confirming count 96 clk, the
   wait after a fine code 35 clk and after a band alone 6 clk, and the
   lower-half search saves the repeat's trials: 24.51 µs at slow.

10.5 Worst-path code beyond the loop's reach
   A worst-path code taken two 25 MHz steps off (49.4 MHz at slow) lies at
   the behavioural loop's 50 MHz reach (Kvco times 0.25 V), and the run
   never locked. One fine step is taken as 20.8 MHz for cal_fail, so the
   worst path now starts 41.7 MHz off. A code between 41.7 and 52 MHz off
   can still pass calibration, because a count is one off either way.

10.6 A lost reference ended the search in cal_fail
   A reference stopped for 1 µs during the search gave a false cal_fail,
   and the sequencer never left its failed state even with restart
   enabled. A lost reference now restarts the sequence from bias in every
   state and clears cal_fail and the trim.

10.7 locked pulsed when the reference returned
   The watchdog let go of locked as soon as clk ran again, before the
   sequencer had cleared its own locked, so locked rose for 8 ns
   (16.529 to 16.536 µs in the bench). The watchdog's acknowledge now comes
   from the sequencer's flop that is set on the edge that clears locked.

10.8 Status read the watchdog without a synchroniser
   The status register took locked and lol straight from the watchdog's
   fb-domain output, an unsynchronised crossing into the register read.
   It now takes them through the clk synchroniser, and the ports keep the
   watchdog's direct path.

11. CI time
===========

11.1 The vco bench swept one code forever
   The two-pass sweep skipped codes with ``continue`` inside an ``if``. In
   ngspice's control language, ``continue`` inside the inner of two
   ``while`` loops restarted the outer one, so the first code ran again and
   again. The inner loop now runs a code only inside ``if todo[k] = pass``.

11.2 The pump diagnostics of ten read a preset step
   With the closed windows stopped 0.5 ns after their last fb edge, the C1
   sample half a period after the last reference edge fell in the reopened
   preset, so the early-over-late pump gain read -20 at slow (commit
   db12c0a, recorded run 1.10). C1 is now sampled a quarter period
   before each reference edge, inside the window.

12. Drawn quadrature block
==========================

12.1 Small MIM capacitors failed TM1.a
   For small values the kit's cmim cell draws TopMetal1 only over its via
   array (1.26 µm on a 1.9 µm capacitor), so a 1.64 µm tab left a notch.
   The tab now covers the whole plate.

12.2 Shorts found by LVS
   The Metal4 pad of one trim capacitor's via stack touched the next
   capacitor's spine, and a supply via stack on the CML stage's vdd rail
   overlapped the Metal3 jog carrying ci and cq. Both were moved clear.

12.3 Via stacks and straps below minimum area
   Isolated via stacks failed the minimum area of the metals between
   (M2.d, M3.d, M4.d), and one-finger drain straps failed M2's. Each stacked
   metal gets a 0.4 µm pad, and the straps extend away from the gate tabs.

12.4 Off-grid shapes
   Tap pitches and some pin centres fell off the 5 nm grid. Both are now
   snapped.

12.5 Divider tracks loaded unequally
   With the divider's outputs on the outer tracks, i carried 20.6 fF and ib
   18.6 fF, and the block's I/Q error at slow was 0.56°. The outputs now run
   on the inner tracks (order g1, o1, o2, g2), giving 19.1 to 19.5 fF and
   0.38°.

12.6 Extracted block five times slower than its schematic
   Magic writes each finger as its own transistor, 536 of them in place of
   the schematic's 103. A 10 ns run of the block took 110 s against 18 s,
   and each finger drew its own mismatch. ``qpll.merge_fingers`` hands the
   fingers back to the schematic's devices (same nets, ng fingers each),
   keeping every extracted capacitor, and the configurations simulate that
   netlist (``make layout``); the run then took 23 s.

12.7 Noise budget probes lost in the extracted block
   The noise budget held and read the chains' inner nodes by their
   hierarchical names (xquad.xbuf_q.s1), which the flat extracted block
   does not have. It now names them as the extraction does (xbuf_q_s1).

12.8 Divide-by-2 bench settled too briefly for the extracted block
   At 9.2 GHz input the extracted block showed one extra edge on Qb in the
   first window after 2 ns, while its self-biased chains were still
   settling, and div2_margin read 8.2 GHz at tt. Each point now settles for
   4 ns; the block then divides to 9.6 GHz at tt and slow.

12.9 First layout fault too weak
   100 µm more wire on q added 6.8 fF and moved the block's error by only
   1.57° at tt. The planted fault draws 200 µm more.

12.10 Junction areas moved between nets by the finger merge
   The merge added every finger's drain area and perimeter to the merged
   drain, whatever the finger's orientation. Magic writes every other
   finger with drain and source reversed, so 50 of the 67 nets with
   junctions changed: i, ib, q and qb went from 5.32 to 5.92 pm², and vdd
   lost 9.6 pm². Each finger's junction now goes to the side of the merged
   device that is on the finger's own net, and a test requires every net's
   extracted totals to be kept. The block's untrimmed error at tt moved from
   0.330 to 0.336° (quad bench, extracted).

13. Quadrature matching
=======================

13.1 Chains matched a factor of five short (open, first attempt)
   Under the kit's mismatch at tt (schematic, 8.0 GHz input, trim code 0,
   seeds 1 to 16) the I-to-Ib and Q-to-Qb rising-edge skews spread 2.21 and
   1.58 ps rms, which the trim cannot move, against about 0.25 ps needed
   for 1.5° in every one of eight samples. Switching the mismatch on one
   group at a time showed the four chain stages adding about equally, and
   the kit's length draw (2 nm once an instance, whatever its finger count)
   giving 70 to 80% of the skew variance; the divider and CML stage alone
   leave about 0.5 ps rms. Building every inverter from repeated 2-finger
   units (NMOS 2/0.16 µm, PMOS 4/0.13 µm) brought the skews to 1.18 and
   1.42 ps rms and the tap delay spread from 0.91 to 0.55 ps, with 6 of 16
   samples within 1.5° after an ideal trim, for 1.2 mW more and 50
   transistors a chain in place of 20. That is not enough to meet the row
   and was not taken. Longer channels everywhere (0.2 µm) gave 0.58 and
   0.77 ps but slowed the chain from 153 to 220 ps and left out swinging
   0.29 to 0.90 V at tt. Cross-coupled inverters between the spines and an
   AC-coupled predriver did not help. The next attempts change the
   structure: a first stage that switches at the crossing of the CML pair's
   outputs, and a better-matched divider and CML stage.

14. Quadrature bench
====================

14.1 The iq run over its CPU time
   With a 1.25 ps step bound the first run at tt took 751 s, because the
   bound set the point count. A 2.5 ps bound (50 steps an input cycle),
   1 kΩ logic drivers, KLU and reltol 2e-3 bring it to 320 to 410 s, and
   against 1.25 ps no spacing moved by more than 0.002°. The trim's 44 clk
   cycles (176 ns) set the rest.

14.2 Decisions taken on an unsettled filter
   With the comparator deciding half a clk cycle ahead of each edge,
   10 ns after a code change, the sensor's filter was 12% short of a 4°
   step. The comparator now decides 0.5 ns ahead of the edge, 11.5 ns after
   the change, which leaves about 6%.

14.3 Duty case pull slowed the driver
   A 600 µm rppd pull on the I driver's self-biased gate gave +0.7% duty
   but delayed out_i by 7 ps (10°). A 0.15/4 µm NMOS pull gives +1.01% duty
   and moves the rising edge by 0.97°.

14.4 An iq run near its time-out
   In the idle CI run of commit d2ca4b0 the iq run at fast took 837 s of
   CPU against the bench's 15-minute limit, and the CI of the next commit
   failed under load (recorded run 1.36). The limit is 25 minutes. A
   shorter fast trim moved the codes by up to four steps at slow (recorded
   run 1.37), so the run time was not cut that way.

14.5 The iq run's CPU time (open, three attempts)
   The plan gives an iq run 6 CPU minutes. The trim transient sets the
   time: 30 steps of 2 ns reset and 6.5 ns settling with the sensor on the
   block, and the sensor alone makes the block three times as costly to
   simulate (17.5). Three attempts are recorded. A 10 ps step bound for the
   trim kept the codes of a run at 2.5 ps and took 418 s against 668 s
   (recorded run 1.29). Shorter steps (1 ns reset, 3 to 4 ns settling)
   saved 20 to 35% of the trim's CPU and reltol 5e-3 saved 27%, but both
   moved passes by one to four codes, and a 20 ps bound moved four passes
   at the same CPU (recorded run 1.37). In the CI run of commit 9d45c55 the
   runs took 489 to 931 s of CPU, eight sharing the machine. A step cannot
   be shortened while the sensor's filter has a slow mode of about 3 ns
   (17.8) and a code change moves the chains' recentring bias with a 3.7 ns
   time constant, so the item stays pending.

15. Logic flow
==============

15.1 Clock groups dropped the Gray bus limit
   With clk and fb in asynchronous clock groups, OpenSTA dropped the
   maximum delay on the Gray bus as well, even when it was given pin to
   pin ("No paths found"). The constraints now bound every path between the
   two clocks by one fb period with no hold check, and the Gray bus by half
   an fb period, and use no clock group.

15.2 locked and lol without a budget
   The watchdog drives locked and lol from the fb domain, and the 4 ns
   crossing bound less the 4 ns output delay left -0.50 and -0.46 ns before
   placement. These ports are asynchronous status, so their paths from fb
   are bounded by one clk period (16 ns).

15.3 A mistyped pin pattern dropped a limit
   OpenSTA only warns (STA-0363, STA-0473) when a pin pattern matches
   nothing, and the constraint is then dropped. The constraints stop with
   an error when no Gray synchroniser input is found.

15.4 The flow's LVS compares nothing
   ``make lvs`` of the stock flow on ihp-sg13g2 printed "LVS not supported
   on this platform" and exited 0 without a comparison, and in a second
   attempt after an RTL change it stopped on an out-of-date constraints
   file (STA-0130). It is not used, and LVS of the logic is not run.

16. Output chains with their own banks
======================================

16.1 No division at slow process and −40 °C
   At ss, −40 °C and 1.14 V the former chain swung out_i only 0.38 to
   0.78 V at 8 GHz input and 0.48 to 0.66 V at 9.2 GHz, while the divider
   and CML outputs swung 0.66 to 1.13 V. An inverter biased at its own trip
   point has almost no overdrive there: three stages drew 65 µA against
   400 µA at tt, and the stage gain at 4 GHz fell from 3.2 to 1.2. A larger
   CML swing or larger stages did not help. The first three stages are now
   split-biased, with the NMOS gate recentred from the stage's output and
   the PMOS gate on a local mirror bias, and the crossing divides from 7.0
   to 9.6 GHz with the outputs at 2.3 and 100.3% of vdd (div2 bench,
   schematic).

16.2 Operating point at −40 °C with the sensor and divide-by-16 (div2 bench)
   With both next stages on the block, the operating point at −40 °C failed
   in every stepping method, while either load alone converged. The bench
   sets ``rshunt=1e10``, a 10 GΩ resistor on every node, whose time constant
   on 2 fF is about 20 µs.

16.3 Output edge at slow (closed at the third attempt)
   The first chains (predriver 16u/32u, driver 28u/56u, an 18 kΩ bias
   reference) gave a slowest 10 to 90% edge at slow of 60.2 ps at 8.0 GHz
   input and 70.5 ps at 9.2 GHz against 60 ps (row out_edge), and bank code
   31 slowed the edge to 73.4 ps against 60.1 ps at code 0. At 9.2 GHz each
   stage's edge takes much of the 109 ps half period, so no stage reached
   the rails (the driver's gate swung 0.18 to 0.94 V of 1.14 V), and the
   bank's delay on s2 came through to the output's edge. A larger predriver
   alone gained 4 ps, a wider driver and coupling capacitor about 6 ps, and
   the bias current the most. The second cut runs the reference at 1.5
   times its current (10 kΩ), with larger coupling capacitors and a 32u
   driver NMOS: 53.4 and 56.0 ps at slow, and code 31 moves the edge 6.4 ps
   there (div2 bench, schematic). It costs 1.4 mW at tt. On the extracted
   block, with 19 fF of wire on each output and 39 fF on each s2, the slow
   edge reads 58.9 ps at 8.0 GHz and 69.2 ps at 9.2 GHz, and the row misses
   again (``signoff sim`` of div2 at slow, working tree of 1068c6c). That is
   the second recorded attempt.

   The third attempt went after the wire. Scaling the extracted wire showed
   that the s2 wire and the bank's 100 µm feed cost most, the output wire
   less. Each bank now stands in a column beside its s2 spine with its
   switches in the NMOS row above, out leaves at the driver's drain, the
   coupling capacitors of the predriver and driver have their top plates on
   the driving node, and the predriver (20u/40u) and driver (40u/70u) are
   25% wider. The wire on s2 fell from 38.9 to 31.4 fF. The slowest edge at
   slow is 58.6 ps at 9.2 GHz and 51.7 ps at 8.0 GHz on the extracted block
   (div2 bench, working tree after commit cd73867), for about 1.1 mW more
   at every corner. The margin is 1.4 ps.

16.4 Trim steps above 0.5 ps at low codes
   The bank's mean step at tt is 0.465 ps (14.3 ps over 31 steps), but the
   carries 0 to 1, 7 to 8 and 15 to 16 step 0.56, 0.60 and 0.57 ps. The
   least MIM of the kit (1.30 µm²) sets the LSB capacitor, so a finer step
   needs a stronger stage ahead of the bank or a smaller range.

16.5 The bank's least capacitor below the MIM's least area
   A 1.14 by 1.14 µm capacitor is 1.2996 µm² against the kit's 1.30 µm² and
   failed MIM.f. The LSB capacitor is 1.2 µm square.

16.6 Coupling between the I and Ib banks
   The first bank feed ran along the chain's lower edge, 0.9 µm from the
   mirrored chain's feed, and coupled 5.0 fF between s2 of the I and Ib
   chains, two nodes in antiphase. The feed runs under the ground ties now,
   and the coupling is 1.2 fF.

16.7 Trim range diluted by the wire on s2
   On the drawn block of commit d2ca4b0 the bank stepped 0.375 ps at tt
   (11.6 ps over 31 steps), so a signed code reached about ±6 ps against
   the ±7.5 ps of the quadrature budget, because the wire on s2 and on the
   bank's own nodes took part of each step. With the shorter s2 of note
   16.3 and capacitors sized on the drawn block (1.5 to 6.05 µm squares)
   the mean step is 0.488 ps at tt, 15.1 ps over 31 steps (div2 bench,
   extracted). Single steps at the carries are larger: 0.70 ps from code 0
   to 1, 0.85 ps from 7 to 8 and 0.59 ps from 15 to 16 at tt, in a scratch
   run of a few codes.

17. Skew sensor on the outputs
==============================

17.1 Kickback through the summed levels
   With the StrongARM on summing resistors after the mux, each decision
   moved its inputs by about 200 mV, and the filters took longer than a
   step to recover, while the summing resistors formed a slow mode between
   paired filters. Each filter now drives its own input device of a
   preamplifier, whose current the mux steers to the plus or the minus
   load, so every filter sees the same load in every condition and no
   kickback.

17.2 Equalizing switches left a residue
   Equalizing switches of 2/4 µm turned off at slightly different times and
   left a few millivolts that took nanoseconds to decay. They are 0.6 µm.

17.3 A condition change without a reset
   A change of sel while the sensor runs moved the preamplifier's output by
   about 17 mV for over a nanosecond. The trim changes sel, rot and the codes
   only while skew_rst is high, and the skew bench resets before every
   decision.

17.4 Votes one step late in the fast trim (iq bench)
   At a 2 GHz bench clock the comparator's decision, valid about 0.5 ns
   after ck, reached the synchroniser after its first flop had sampled, so
   every vote was the previous step's decision (passes 0 and 8 on every
   code, 6.1° after trim). ck now rises 1.5 ns ahead of the sample, and the
   bench fails when skew_hi moves within 50 ps of it.

17.5 The sensor's cost in simulation
   Even held in reset the sensor triples the quadrature block's CPU time
   (42 s against 17 s for 15 ns at tt). With 30 trim steps of 2 ns reset
   and 6.5 ns settling, the iq bench takes 6.8 to 8 CPU minutes against the
   6 minutes of the plan.

17.6 A comparator too slow at slow
   With a 3/0.4 µm input pair and a 3 µm tail the StrongARM took about
   0.9 ns to bring a 1 mV input to skew_hi at slow, so ck fell first and the
   latch kept its former value, which read as a lean towards 0. The input
   pair is 4/0.2 µm, the tail 6 µm, the latch NMOS 3 µm, and the clock gate
   and output latch are larger. Alone with ideal inputs the comparator
   decides ±1 mV right at tt, slow and fast, skew_hi crossing mid-rail 0.52
   to 0.62 ns after ck at slow.

17.7 Ripple at the preamplifier's output
   The 4 GHz ripple across the preamplifier's outputs was 5 mV peak to
   peak, as large as the input of one LSB, and at a fixed phase of ck it
   acted as an offset (the wrong decisions at tt, condition A, rotation 0).
   A 40 fF capacitor on each output brings it to about 1 mV, with a pole at
   0.4 ns.

17.8 Condition A in rotation 2 at slow (open, three attempts)
   At slow three decisions of condition A at one LSB were wrong, and the
   preamplifier's mean output already had the wrong sign (+2.1, −1.0 and
   +2.2 mV). Decided 12 ns after the release instead of 4 ns, all eight
   decisions of A in rotations 0 and 2 were right, so the cause was the
   release, not the windows or the crossbar. The 0.6 µm equalizing switches
   could not hold the filters against the running windows and left about
   6 mV of A's difference at release. Shorting the first filter capacitors
   up to the release also started each of them 15 to 19 mV off its own
   4 GHz waveform, 55 mV in A's combination, with a sign that turns with
   rotation 2, so the two passes did not cancel it. The switches are 3 µm
   now, and the first capacitors are shorted only for the first 0.5 ns of
   rst, which still takes up the kick of a rotation change. At slow one
   decision (A, rotation 2, delayed sources P) is still wrong at 4 ns and
   right at 6 ns after the release (scratch run, schematic sensor).

   The third attempt went after the windows (recorded run 1.44). Probe runs
   of the skew bench with 16 ns segments read each filter's level. With
   vector P (Q one LSB late, Ib one early) the window whose second input is
   Q moved by 1.39 mV at slow and the window whose first input is Ib by
   0.38 mV, where the design gives them equal shares (1.76 and 1.48 mV at
   tt). At slow a window input lags its output by 38 ps through the
   crossbar and rises over about 80 ps, while the second input falls only
   62.5 ps ahead of the first input's rise, so the other input's falling
   edge takes part at both ends of the window. Condition A then also moves
   with Q, at about 60% of its weight on Ib, and with vector P the two
   nearly cancel. A settles at 0.7 mV against B's 2.6 mV, while a release
   transient of about 1 mV decays with the filter's slow mode of about 3
   ns, so the decision 4 ns after the release takes the transient's sign.

   A window inverter with a higher threshold (1.6/0.4 and 1.6/0.2 µm) made
   it worse, with 6 and 9 wrong decisions at slow. Windows whose inputs are
   first squared by inverters, two on the first input and three on the
   second, decided right at every corner in six of seven sizings. The
   sizings that settle within 10 ns at slow drew 630 to 773 µW at fast
   against the 600 µW row, and the three that drew 527 to 562 µW settled in
   10.03 to 10.30 ns. The squared windows still answered their two inputs
   unequally at slow (0.46 against 1.28 mV), because the crossbar's slow
   edges, not the window's gates, set the overlap. The sensor is unchanged
   and the row stays pending after three attempts. The same overlap lets Q
   into the reading of A and Ib into that of B at slow.

17.9 Settling after rst (closed)
   The bench compared the filters' instantaneous difference with half an
   LSB. Its 4 GHz ripple, 9 mV peak to peak at tt and 5.8 mV at slow, is far
   larger than half an LSB (0.65 to 1.5 mV), so the figure could not fall
   below the 12 ns that the bench watches and read 11.9 ns at every corner.
   The comparator sees the filtered mean behind the preamplifier's own
   pole, so the bench now averages the difference over one output period,
   sliding in 25 ps steps, and prints the ripple at the preamplifier's
   output as well. The limit and the half-LSB band are unchanged. With the
   reset of 17.8 the sensor settles in 8.78, 10.03 and 8.05 ns at tt, slow
   and fast (skew bench, schematic, the chains of commit cd73867). The slow
   mode of the two equal filter sections, about 2.6 times one section's
   0.8 ns, was not changed. With the chains' third cut the sensor settles
   in 8.13, 9.38 and 7.50 ns (CI run of commit 9d45c55), within the row.

17.10 Residue of the two passes (open, out of reach with this crossbar)
   Without mismatch at tt the nulls of A and B sit at −0.15 and −0.27 ps
   and at +0.11 and +0.11 ps in their two rotations, so their means keep
   −0.21 and +0.11 ps against 0.065 ps a code. Under mismatch the two
   passes leave up to about 2 ps (skew_null, 8 samples). The passes cancel
   every error that belongs to a window, a filter, the mux or the
   comparator, but not one that belongs to a pair of output and window
   input, which is a crossbar switch. Its delay is Ron times the window
   input's capacitance, mostly the four switches' junctions, about 24 ps,
   and near vdd/2 the transmission gate's overdrive is small, so Vt
   mismatch gives 0.35 to 0.55 ps of sigma a pair. Four sizings were tried
   on a scratch deck of the crossbar and windows with ideal sources, the
   residues predicted from the pair delays under mismatch (tt, seeds 1 to
   3): 1/0.6 µm switches with low-threshold inputs (the window stopped
   working at slow), 2/1 µm (A within −0.44 to −0.02 ps, B up to 0.85 ps,
   41 fF of input load, A's offsets at slow worse), 2/0.5 µm with a
   buffered window (A −0.90 ps, 34 fF, 498 µW) and 4/2 µm sensing at 0.35
   vdd (A −0.33 ps on one seed, a large load). None came near 0.065 ps,
   because a wider switch lowers Ron but adds the same share of junction,
   and the output edge row cannot afford the load. The crossbar is
   unchanged. A crossbar whose resistance drops out of the timing has not
   been designed.

   The third attempt is an analysis. The plan asks for an on-resistance
   times window input of about 1 ps. In the skew bench's probe runs
   (schematic, rotation 0) a window input crosses vdd/2 27 ps after its
   output at tt and 38 ps after it at slow, so the pair delay is about 27
   ps at tt: about 3 kΩ into about 9 fF, of which the four switches' own
   junctions are about 6 fF. Scaling every switch by k divides Ron by k and
   multiplies their junctions by k, so the delay tends to about 18 ps
   however wide the switches are. Near vdd/2 the gate overdrive is about
   0.25 V, so 5 to 10 mV of threshold mismatch moves Ron by 2 to 4%, and
   the kit's per-instance length draw adds to that without falling with
   area: 0.4 to 0.7 ps of sigma a pair at 18 to 27 ps, the size of the 0.35
   to 0.55 ps found above. A residue of 0.065 ps needs a pair delay near 1
   ps, about 18 times below the floor of a transmission-gate crossbar in
   this kit. With the sensor built as the plan gives it (switches ahead of
   the windows, so that the windows' errors cancel) the row is out of
   reach; it stays pending with its best figure after the built crossbar
   and the four sizings above.

17.11 The trim worsened the error (open, third attempt at the samples)
   On the extracted block without mismatch the trim took the error from
   0.50 to 0.98° at slow and from 0.33 to 0.67° at fast, and with one
   chain's duty 1.1% long from 1.44 to 2.51° at tt (iq bench). On the
   chains' third cut and the sensor with its new reset it takes 0.55 to
   0.96° at slow and 0.40 to 1.00° at fast, and leaves tt at 0.43° with
   every code 0 (CI run of 9d45c55). Under mismatch the samples read 0.58 to
   3.56° after trim against 0.92 to 5.16° before it, and one sample went
   from 0.92 to 3.56°. The sensor's own error under mismatch (17.10) sets
   this, and the fast trim's timing differs from the logic's (recorded run
   1.37). This is the third recorded attempt at the mismatch row, after the
   one-code trim on the taps (2.35 to 9.83°) and the first three-code trim
   (0.95 to 4.79°). On the third-cut block the duty case goes from 1.27 to
   1.79° (recorded run 1.45). The windows answer the other input's falling
   edge as well, strongly at slow and a little at tt (17.8), so a chain's
   duty moves the null that the trim finds. Passes at a rail went the same
   way over the three attempts: most samples railed both passes on the
   taps, 5 of 8 railed a pass with the first three-code trim (recorded run
   1.35), and 1 of 8 (sample 3, B0 at +15) railed after the banks' range
   grew, so ``iq_rail_passes`` stays pending with it.

18. Trim logic
==============

18.1 The model sensor kept its history
   The logic bench's sensor model held its filter at the opposite level
   through a plain RC while skew_rst was high, so a filter still near the
   previous step's level crossed zero late, and the last decisions of two
   searches were wrong. skew_rst now drives the model's filter 100 times
   faster, so every step starts from the same state.

18.2 Trim done read from a register write
   The logic bench read the status bit trimmed from the register port
   while early writes were still shown on it. Status is read only outside
   register accesses.

18.3 Worst-path case stopped before the trim ended
   At the slow table the case stopped at 7.5 µs, before the three-code trim
   ended. It stops at 9 µs.

19. Loop second cut
===================

19.1 The drain-source varactors still lower the swing (open)
   With Cs at 1.2 pF, a drain-source varactor of ten 32 µm devices a side
   and 3 pF couplings, the swing at tt is 1.69 Vppd against 2.17 Vppd for
   the oscillator without them, at equal tail current and a centre
   frequency 0.5% apart (recorded run 1.48). The source swings 0.13 to 0.15
   of the drain, under the quarter to a third that the feedback needs,
   because the start-up ratio sets Cs: 1.0, 0.9 and 0.6 pF gave 2.00, 1.97
   and about 1.8 at slow. Each device's switching current enters its
   source, and the share that returns through the varactor path flows back
   into its own drain, so the tank receives only the rest of the
   fundamental current. Both oscillators are current-limited, so the swing
   falls with that share. At tt, band 4 and Cs of 0.6 pF, the source ratio
   rose from 0.21 to 0.27 over the fine codes while the swing fell from
   1.59 to 1.41 Vppd (scratch runs). The oscillator without the varactors
   already swings its source by 0.12 to 0.16 of the drain through the
   pair's gate-source capacitance. With this coil and inversion-mode
   devices at 8 GHz the feedback does not raise the swing, and the
   datasheet says so.

19.2 Lock point on the knee of the tank varactors (closed)
   A single group of tank varactors with its gate at 0.85 vdd gave
   271 MHz/V below 0.725 V and 48 MHz/V above at tt, with the lock point on
   the knee. With gate bias a fixed fraction of vdd the C-V centre also
   moves with vdd, from about 0.52 V at slow to 0.65 V at fast. Two groups
   now sit on the tank, one with its gate at vdd and one at 0.76 vdd,
   about 0.3 V apart, and their sum gives 182 to 361 MHz/V over the whole
   window at every corner (recorded run 1.48).

19.3 Oxide and drain stress (open, three attempts)
   The upper tank varactor group's gate rests at vdd and peaks at vdd plus
   the swing with vctrl railed at 0 V (1.53 to 1.66 V), and the core's
   drain to bulk reaches vdd plus the swing (1.57 to 1.71 V). Three
   attempts were made at fast on scratch decks (recorded run 1.49). A gate
   at 0.95 vdd behind 0.35 pF gave 1.47 V but Kvco at slow of 173 to
   433 MHz/V. A coil centre tap 0.2 V below vdd gave 1.48 V of drain peak
   but left the oxide at 1.64 V. The same tap with the upper group's bias
   taken from the tank's DC level met both rows at fast but dropped Kvco
   at slow to 51 MHz/V near 0.85 V. SG13G2 Process Specification,
   section 2.1, gives the thin-oxide NMOS parameters at V_GS up to 1.65 V
   and a drain-source breakdown of at least 2.0 V. Both rows stay pending.
   A gate bias that does not follow vdd, with a lowered centre tap, is the
   next step.

19.4 Late charge from the pump's follower (closed)
   The dummy-node follower's input device (160 µm by 0.5 µm) has its gate
   on vctrl. During a pulse the idle branch pulls the dummy node down a few
   millivolts, the follower's tail follows, and as the tail recovers over
   0.7 to 3 ns its gate-source capacitance drags charge into vctrl (about
   1 fC of 14 fC at 100 ps, tt). The dummy capacitor is now 2 pF, and a
   follower of a tenth of the width on a third of the current restores the
   node within the cycle. The late charge fell from 3.9% to 0.65% of a
   100 ps pulse's charge (recorded run 1.51).

19.5 Detector width transfer (closed)
   The difference of the up and down widths grew 1.24 ps for each ps of
   phase error near zero against 1.0 at 100 ps, so the pump's incremental
   gain read 171 µA at 5 to 10 ps against 124 µA at 70 to 100 ps at tt. The
   reset gate's 3 µm PMOS stack kicked the later flip-flop output as rst
   rose, and the pulse ends moved with the pulse's own width. Stiffer
   flip-flop outputs, a wider clear, a smaller arming stack and a 1.75 µm
   reset stack bring the spread to 4.7 to 7.8% over the corners. The
   overlap rose from 140 to 158 ps at tt. A 2 µm stack gave 150 ps of
   overlap but 10.07% at fast.

19.6 Fine DAC too slow into the larger vfine network (closed)
   With the taps moved onto the steep region the first string of 1.5 kΩ
   units settled in 639 ns at tt, over the logic's 560 ns fine wait. The
   string now has 1 kΩ units and the upper-tap gates are wider: 350 ns at
   tt and 471 ns at slow (cp bench, recorded run 1.48).

19.7 The block runs starved the oscillator (closed)
   The fixture of the model's oscillator runs kept the stand-in diode on
   ibias_vco beside the oscillator's own mirror, so only 67.5 µA of the
   200 µA reached it at tt. The swing fell to 0.70 Vppd, the tuning law
   read 437 MHz/V where the top level's secant reads 205 MHz/V, and the
   table's code nearest 8.0 GHz was about 77 MHz off in the top level. The
   diode is now left out wherever the oscillator is present.

19.8 Kicks placed by an assumed period (closed for the VCO benches)
   Kicks spaced 4 + 1/20 of an assumed period step through the cycle only
   if the period is right. At vco_plain slow the fixture ran 0.45% off and
   a third of the cycle had no kick, and the edge fit after each kick could
   not follow the amplitude's recovery, which moved the estimate by up to
   5 dB. The VCO benches measure the free period first, and read each
   kick's delay from a second transient without kicks, which leaves 1 to
   7 fs of spread. The model bench still places its kicks by the fitted
   law's frequency.

19.9 The top level's tank drifts through vfine and the varactor bias (open)
   An open run of the top level at tt (recorded run 1.53) fell 0.025 MHz/ns
   from 8 to 72 ns with vctrl held. vfine rose 2 mV over that time towards
   its tap, and the tank varactors' gate bias 1.9 mV. Both are pulled off
   at start-up by charge that the swing pumps through the AC couplings, and
   recover through the DAC's output resistance into about 8 pF (about
   70 ns) and through the bias divider into 3 pF. Every other bias node and
   the supply current were flat after 10 ns. The twelve-cycle run still
   starts at 16 ns, so the model's fit carries the drift.

19.10 No operating point at slow process and −40 °C (open)
   The top level finds no operating point at ss and −40 °C with KLU, the
   default solver or 1 TΩ on every node, and neither does the spur bench's
   lock deck without the shunt (recorded run 1.54). The same happens on the
   circuits before this cut. Removing any one of the reference buffer, the
   detector with the pump, the filter or the oscillator from the spur deck
   does not cure it, so the cause is not found. The spur bench repeats a
   failed lock run with the shunt and says so. The ten, loop and whole
   benches cannot run there.

19.11 Agreement at the logic's own code (open)
   With the code that the logic's search keeps at tt (band 2, fine 9) the
   loop bench read 33.45% of agreement against 17.42% for the typed code
   band 4, fine 4 on the same tree, before the second cut (recorded run
   1.54). The transistor loop corrected 19.1 ps in the twelve cycles and
   the model fitted to them 13.0 ps. The cause is not traced. The model's
   parameters are still fitted to those cycles.

19.12 Logic bench cases on the second cut's tables (open)
   On the second cut's tuning tables three checks of the logic bench fail
   (recorded run 1.55). In band_zero the target sits at band 0, fine 0 of
   the slow table, and the search keeps fine 1, which is 7 to 8 MHz away
   while a fine count resolves 15.6 MHz. In divider_stop the target falls
   in band 6 at tt, so the coarse search tries band 7 for its last bit,
   which the check counts as an extreme band visited only to bracket. In
   worst_path the fast table no longer drives the fine search into its
   repeat. The bench still reads the first cut's tables, and these cases
   are to be reworked with the search's resolution against the smaller
   fine steps.

19.13 A lower pump current widened the pump's spread (closed)
   Icp of 90 µA, to bring the bandwidth at fast from 5.29 MHz under 4 MHz,
   raised the gain spread at fast to 10.64% and the mismatch at slow to
   2.77%, because the switches' charge injection does not scale with the
   current (recorded run 1.56). Icp stays at 120 µA, and R and C1 were
   scaled instead, with the zero kept at 750 ns.

19.14 Settling run too short for the second cut's loop (closed)
   With the bandwidth brought to 2.9 to 4.1 MHz and the zero kept at
   750 ns, the loop's tail after a 50 ps and 6 MHz start lasts about 170
   reference cycles at slow. In the CI run of b180d0a the settling run's
   last 20 of 300 cycles held 32.9 ps at slow and 15.06 ps at tt, over the
   15 ps of both lock rows (recorded run 1.59). The settling run now lasts
   600 cycles. The fitted model, which followed the transistor settling
   within 0.9 to 2.7% in that run, gives 3.49, 2.36 and 4.16 ps over the
   last 20 of 600 cycles at slow, tt and fast from the same starts. The
   transistor settling runs of 600 cycles read 1.81, 1.96 and 4.38 ps at
   slow, tt and fast (recorded run 1.60, with the bias block's later VCO
   current).

20. Bias block
==============

20.1 Band 0's top under 8.2 GHz at fast process and 125 °C (closed)
   At ff with bcs passives, 125 °C, 1.26 V and coil Q 10, band 0 at fine 0
   and vctrl 0.85 V reached only 8.18 GHz with the oscillator fed by
   qpll_bias (vco_bias bench on commit a1f4e7d's circuit, recorded run
   1.60). The self-biased reference alone set ibias_vco. Its current rises
   with temperature and falls with the passives' resistance, 350 µA there
   against 204 µA at tt, and the larger swing raised the tank varactors'
   mean capacitance. The vco bench feeds an ideal 200 µA and runs fast
   only at −40 °C, so it did not see it.

   A vmid/R share alone, centred at tt, gave 166 µA at slow, where the
   start-up ratio falls to about 1.88 (AC run of the vco bench's start-up
   at band 7, fine 15, scratch deck); scaled to 200 µA at slow it took the
   fast corner to 275 µA. A self-biased reference on rsil, whose positive
   temperature coefficient cancels the mobility's, was flat in temperature
   but spread 156 to 276 µA with process. The fix sums about half from
   each: the self-biased share holds the pair's gain at slow and the
   vmid/R share is flat in temperature. ibias_vco is 203 µA at slow,
   217 µA at fast and at most 293 µA over the crossings, and band 0's top
   at the failing case is 8.259 GHz (8.200 GHz with coil Q 12).

20.2 The divide-by-16 does not divide at slow process and −40 °C (open)
   At ss with wcs passives, −40 °C and 1.14 V, with the extracted
   quadrature block driven at 8.0 GHz and qpll_div16 on fbclk as in
   qpll_top, fbclk swings only a small part of the supply about
   mid-supply, the divide-by-16's first stage never toggles and fb stays
   at vdd, while the outputs still divide. The loop cannot lock there.
   The feedback buffer in qpll_obuf is two small inverters biased at
   their own trip point and AC-coupled from the chain, and with the drawn
   block's wiring on its nodes its gain at 4 GHz falls to about one. The
   div2 bench counts fbclk's crossings of vdd/2, which a small swing
   about mid-supply passes, and does not check fb; the div16 bench drives
   the divider rail to rail. This case was found outside the project's
   benches, and no bench of the project runs it yet.
