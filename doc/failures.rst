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

6.6 Gate pulse stretch of about 5° (open at the fast corner)
   The split XOR stretches its pulses by about 3.6 ps. The reference was
   raised to 63.1%, which holds at tt only.

6.7 Toggles too slow at the slow corner (open)
   The toggle's rising output lags its clock by 74 ps at tt against a 125 ps
   half period, and at slow the filter sits 45 mV low whatever the skew.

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

