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
