.. -------------------------------------------------------------------------
.. runs.rst  recorded runs outside CI
.. -------------------------------------------------------------------------

=============
Recorded runs
=============

1. Runs
=======

Runs that CI does not repeat are recorded here with their revision, corner,
CPU time and result, failures too. Every figure below is from the schematic
unless it says model. A revision marked *working tree* is the named commit
with the changes that the next commit holds.

1.1 Oscillator tuning tables
   ``signoff sim signoff/qpll.toml vco --corner C`` at tt, slow and fast,
   commit c42574f, schematic. Each log has 128 lines of frequency against
   band and fine code at both window ends, kept in
   ``tests/cases/vco_tuning_{tt,slow,fast}.log`` for the logic bench. The tt
   and fast runs passed the bench's 30-minute limit on a loaded machine and
   were repeated with a 90-minute limit. At tt the range is 7.375 to
   8.668 GHz, the least overlap 308 MHz and Kvco 246 MHz/V.

1.2 Open-loop drift of the top level
   qpll_top at tt, preset 0.74 V, band 4, fine 4, 70 ns open with the pump
   off, commit 32a698a (working tree), schematic, 714 s CPU. The frequency
   fell from 8001.6 MHz over the first period after 8 ns to 8000.0 MHz at
   27 ns and then by about 0.02 MHz/ns to 7999.1 MHz at 67 ns. This set the
   ten and loop benches' first used period at 20 ns (failure note 7.9).

1.3 Ten cycles at tt
   ``signoff sim`` of bench ten at tt on the first loop's quadrature path,
   commit 7e24536 (working tree, before the preset tolerance of 3 mV),
   schematic, 1907 s CPU. Count error 0, correction sign 1. From 40 ps late
   the loop removed 12.5 ps in ten cycles, from 40 ps early 8.5 ps. The
   closed loop carried 0.34 and 0.60 MHz of frequency error from its
   presets (VCO fast), which moves fb 1.7 and 3.0 ps earlier over ten cycles.
   Without that drift both directions remove about 11 ps, so the asymmetry
   is the preset's frequency error, not the detector or pump. The earlier
   9.2 and 12.7 ps of the first loop fit an error of the other sign.

1.4 Planted faults
   The logic fault (trim chop not inverted), applied to a copy, gave
   ``failures = 11`` against 0 without it (working tree of 32a698a). The
   model fault (ripple capacitor four times its area) gave 4.05 dB of
   peaking at tt against 0.59 dB without it (model bench, working tree of
   7e24536).

1.5 Whole transistor loop on the quadrature block (not finished)
   ``make loop`` and ``make loop-preset-error`` at tt, commit 63d4c3e
   (working tree), schematic, were started together with the stand-in
   runs. Both found the preset (0.74218 V, from 7999.92 MHz at 0.74 V) and
   reached the enable at 31 ns after 34 CPU minutes, on a machine running
   ten simulations on eight cores. They were stopped there, because the
   600 ns closed run needs about two more CPU hours at the measured 10 to
   13 CPU seconds a nanosecond and would have slowed the CI run. Neither
   gives a lock figure, and the recorded whole loop is still the first
   loop's (4.1 ps after 0.6 µs at tt, before the quadrature block).

1.6 Stand-in runs before CI
   ``signoff sim`` of loop, ten and model at the three corners, commit
   63d4c3e (working tree), schematic, about ten simulations on eight cores.
   loop took 1553, 1598 and 1511 s CPU at tt, slow and fast, ten 1437 and
   1456 s at slow and fast, and model about 480 s at each corner. The lock
   errors were 7.2, 11.7 and 0.7 ps and the agreement 13.6, 16.0 and 37.7%.
   The CI run differs slightly because the vctrl presets were moved to these
   runs' lock points before it.

1.7 CI run
   ``bash .ci/run`` on a clean clone of commit e491843 with the kit and
   tools of this machine: 280 tests passed, ``signoff run`` gave SIGNOFF OPEN
   with every failing row on the pending list, and all three planted faults
   were caught (ten's correction sign -1 at tt and slow with the pump
   inputs swapped, peaking 5.76 dB at tt with C2 four times its area, 11
   logic bench failures with the trim chop not inverted). It took 89
   minutes of wall time, 49 for the rows and 39 for the faults. The README
   takes its results and time table from this run.

1.8 Cost of the top-level transient
   qpll_top at tt from the preset of the ten bench, commit 876632b,
   schematic, four runs of ``qpll.loop_bench``'s top deck side by side with
   two whole-loop runs on eight cores (scratch script, not kept). To 24.5 ns
   open, the default tolerances took 10.2 CPU s a simulated nanosecond with
   595 accepted time points a nanosecond, ``reltol=2e-3`` 9.2 s (490 points),
   ``reltol=2e-3 trtol=10`` 9.3 s, and ``reltol=3e-3 vntol=3e-6`` 8.0 s.
   The 2.5 ps step bound alone sets 400 points a nanosecond, and each point
   cost about 16 ms. A closed 8 ns window cost no more than an open one.
   The tank's frequency, read from its zero crossings in 1 ns windows, fell
   from 8002.4 MHz at 1 ns to 8001.0 MHz at 8 ns, 8000.8 MHz at 12 ns and
   8000.4 MHz at 22 ns. ``reltol=2e-3`` moved it by -1.7 MHz and was not
   taken (failure note 7.11).

1.9 The vco bench in its CI form
   ``signoff sim signoff/qpll.toml vco --corner tt``, working tree of
   876632b with the two-pass sweep, schematic: 27 of the 128 codes (the
   band ends and the codes either side of 8.0 GHz in bands 2, 3 and 4),
   5 minutes 51 s of wall time on a machine running five other
   simulations. Every printed figure equals the full sweep of 1.1 and the CI
   run of 1.7 (range 7.3749 to 8.6681 GHz, overlap 308.24 MHz, locked code
   band 4 fine 4, Kvco 245.98 MHz/V, stress 1.7111 V) except the least fine
   step, 12.61 MHz over the adjacent codes measured, which the full sweep
   (``make vco-table``) gives for every band (3.31 MHz at tt in 1.1). The
   first form of the sweep ran code 0 again and again (failure note 11.1).

1.10 ten after the shorter start
   ``signoff sim signoff/qpll.toml ten`` at tt, schematic, five to seven
   simulations on eight cores. The first form (working tree of 876632b),
   which reopened the early window at the fit carried 50 ns on, took
   1213 s CPU and stepped 13 mV at the reopen; it gave 13.2 and 10.0 ps
   moved late and early. The committed form (db12c0a), which reopens at
   the late window's lock point, took 1416 s CPU: count 0, sign 1, 13.2
   and 8.8 ps moved, 0.79 and 0.73 MHz carried by the late and early
   windows, pump gain early over late 0.92. With the pump inputs swapped
   (tests/faults/swapped_pump_inputs.patch applied to a copy) the late
   window moved 10.1 ps the wrong way, the bench printed a sign of -1
   without an early window or a count, and took 759 s CPU. At slow and
   fast the committed form gave count 0 and sign 1, 10.2 and 7.1 ps moved
   at slow and 21.2 and 16.2 ps at fast, in 1225 and 1213 s CPU; its pump
   gain early over late read -20 and 2.1, because the last C1 sample fell
   in the reopened preset (failure note 11.2, mended in a9c03c2).

1.11 loop after the model's fit at the lock point
   ``signoff sim signoff/qpll.toml loop`` at fast and tt, loop bench code of
   db12c0a, schematic, five to seven simulations on eight cores. fast:
   lock error 0.75 ps, agreement 26.5% (settling run) and 9.3% (twelve
   cycles), 1369 s CPU. tt: lock error 7.52 ps, agreement 13.5% and 7.2%,
   Kvco 149 MHz/V over the twelve cycles, 1488 s CPU. The settling plot
   ``doc/plots/lock_settling_tt.png`` is the tt run's.

1.12 Whole transistor loop at tt
   ``make loop`` (bench whole) at tt, commit 876632b, schematic, with one
   other whole run and, later, up to six more simulations on eight cores:
   6809 s CPU. The preset search found 0.74684 V (two steps, from
   8000.251 MHz at 0.742 V), and the loop closed 50.1 ps late at 39 ns.
   The phase error crossed zero near cycle 29, undershot to -6.2 ps at
   cycle 40 and was within 1.7 ps from cycle 80; the lock error over the
   last 20 of 150 cycles is 1.66 ps. vctrl peaked near 0.773 V and settled
   at 0.7523 V, 5.5 mV above the preset, as the open-loop drift asks. The
   analog power in lock is 25.7 mW. Plot ``doc/plots/lock_whole_tt.png``.

1.13 Whole loop with the preset 10 mV off
   ``make loop-preset-error`` at tt, commit 876632b, schematic, run beside
   1.12: 6654 s CPU. From a 49.5 ps step with the preset at 0.75684 V the
   lock error over the last 20 cycles is 7.53 ps, and vctrl settled at
   0.7520 V.

1.14 The model against the whole loop
   ``python3 -m qpll.whole_compare`` (``make loop-compare``) on runs 1.12
   and 1.13 with the model that the loop bench at tt fitted (run 1.11):
   the model starts at the fitted lock point (0.7389 V, plus 10 mV for
   1.13) with the runs' first phase errors. The agreement over the whole
   settling is 125.5% for 1.12 and 93.6% for 1.13, against the 20% that the
   specification asks of the loop bench's two comparisons. At cycle 20
   the model is at 23.3 ps against 12.1 ps, and from cycle 60 it stays near
   -10 ps while the whole loop is back within 1.7 ps. The model's Kvco,
   149 MHz/V from the twelve closed cycles of the loop bench, is below the
   206 MHz/V that the whole run's own preset step shows (0.646 MHz for
   4.64 mV, plus the 0.31 MHz that the drift took over the 8 ns between the
   two periods). With 206 MHz/V the model is at 15.1 ps at cycle 20 and the
   agreement is 92.8% (scratch run); the rest is the tail, where the whole
   run also tracks the open-loop drift. Listed as ``whole_loop_agreement``.

1.15 CI run
   ``bash .ci/run`` on a clean clone of commit 7c650da, with ``../shared``
   beside it and an empty HOME, on this machine: 294 tests passed,
   ``signoff run`` gave SIGNOFF OPEN with every failing row on the pending
   list, and the three planted faults were caught (ten's correction sign -1
   at all three corners with the pump inputs swapped, peaking 5.77, 4.31
   and 5.76 dB with C2 four times its area, 11 logic bench failures with the
   trim chop not inverted). It took 53 minutes of wall time: 30 for the
   rows and 21 for the faults, which signoff reran two corners at a time.
   The README takes its results and time table from this run. The landing
   CI run of the commit before this work (876632b) took 96 minutes.

1.16 CI run of the final commit
   ``bash .ci/run`` on a clean clone of commit becf734, as 1.15: 294 tests
   passed, SIGNOFF OPEN, the same row figures, and the three faults caught
   with the same figures. It took 55 minutes of wall time, 33 for the rows
   and 20 for the faults; loop took 25.0, 24.1 and 23.0 and ten 23.1, 20.1
   and 19.4 CPU minutes at tt, slow and fast. The README's time table is
   this run's. The next commit changed only this record, the README's time
   table and an import in ``qpll/whole_compare.py``.

1.17 Drawn quadrature block
   ``make layout`` then ``signoff run signoff/qpll_quad.toml -j 2``, commit
   cf25321 (working tree): SIGNOFF PASS in 97 s of wall time. DRC found no
   violation, LVS matched 163 devices and 19 ports, and the extraction holds
   804 fF of wiring on a 247.9 by 82.5 µm block. ``quad_layout_skew`` read
   0.33, 0.42 and 0.34° at tt, slow and fast (extracted), and the planted
   fault ``quad_long_q_wire`` failed it. Magic's netlist has 536 transistors,
   one a finger. A 10 ns run of the block at tt took 110 s with them, 23 s
   with the fingers merged and 18 s for the schematic, which is why the
   benches simulate the merged netlist (``qpll.merge_fingers``).

1.18 Top level with the drawn block
   ``signoff sim signoff/qpll.toml ten --corner tt``, same revision, with
   the extracted block: count 0, sign 1, late and early windows moved by
   12.2 and 8.5 ps, 26.1 minutes of wall time under a load of seven runs.
   With the 357-transistor sensor of failure note 6.8 in place of the first
   cut the same bench took 36.0 minutes. The div2 bench on the extracted
   block divided from 7.0 to 9.6 GHz at tt, slow and fast once each point
   settled for 4 ns (failure note 12.8). The model bench at tt first read
   1.44 ps of jitter, 1.42 ps of it in the dividers and buffers, because the
   free chains amplified their noise into fbclk through the extracted
   coupling; with every chain node held it read 0.200 ps (0.055 ps in the
   dividers and buffers), bandwidth 5.69 MHz and Kvco 362 MHz/V, in 7.3 CPU
   minutes.

1.19 Quadrature trim on the extracted block
   ``signoff sim signoff/qpll.toml iq --corner C --samples 0``, same
   revision, with the sensor of this revision (110 transistors): trimmed
   error 0.32, 0.34 and 0.36°, untrimmed 0.37° at tt, duty 50.28, 50.91 and
   50.33% at tt, slow and fast, 7.5 to 7.8 CPU minutes each under a load of
   eight runs. At tt both passes railed (-15 and +15) and their mean landed
   at 0, so the trim did not work there (failure note 6.10); at slow and fast
   the passes kept -5 and -1, and -2 and 1. Over eight mismatch samples at
   tt (``--samples 8``, 81 CPU minutes in all) the trimmed error was 2.36 to
   9.75°, the untrimmed 1.86 to 6.08° and the duty 50.25 to 50.69%. With the first-cut sensor on the taps the tt run read 4.06°,
   its first pass railed at +15. The skew bench decided right at every
   corner, with one decision over the whole release sweep, in 1.3 to 1.5
   CPU minutes.

1.20 Duty case of review item R7
   ``make iq-duty-case``, same revision, tt: one chain's duty 1% long
   (51.26%, untrimmed error 0.83°) left 5.88° after trim. The first pass
   kept code 6 and the second railed at +15. Listed as ``iq_duty_case``.

1.21 Trim at the logic's own timing
   ``make iq-logic`` at tt. On the schematic block with the first-cut
   sensor on the taps (commit cf25321, working tree) it ran 2362 CPU
   seconds: its first pass railed at +15, the second kept -5, and the
   trimmed error was 2.66°. On commit 1e755ec's drawn block and sensor it
   was stopped by the bench's 60-minute limit after 45 CPU minutes, while
   the CI run of 1.22 loaded the machine, and gave no figure.

1.22 CI run
   ``bash .ci/run`` on a clean clone of commit 1e755ec, with ``../shared``
   beside it and an empty HOME, on this machine: 341 tests passed,
   ``signoff run`` gave SIGNOFF PASS on the qpll_quad configuration (DRC,
   LVS, ``quad_layout_skew`` 0.33, 0.42 and 0.34° extracted, the layout
   fault caught) and SIGNOFF OPEN on qpll with every failing row on the pending list and its three planted faults caught. It took 84 minutes of
   wall time: 56 for the rows and 26 for the faults. The README takes
   its results and time table from this run.

1.23 Sensor nodes in the iq deck at tt
   The deck of run 1.19's iq bench at tt, rerun by hand with the sensor's
   filters, enable, chop, reset and the taps saved (commit 1e755ec, about
   8 CPU minutes). The enable stayed at 0 to 0.01 V through both passes,
   the filters sat at 1.041 to 1.044 V, and the taps swung 0.17 to 0.97 V
   (failure note 6.10).

1.24 Logic bench on the new search
   ``signoff sim signoff/qpll.toml logic --corner tt``, commit c44a4ee,
   model with the logic in Icarus: 18 cases and the reset test, no failure,
   508 s CPU at two cases at a time. The shifted-table sweep kept no code
   more than one fine step from the best in 183 searches. Earlier forms of
   the search on the same sweep with three other fb start phases gave 0, 1
   and 0 misses; the one miss was at slow shifted by −130 MHz, 28.1 MHz
   kept against 27.8 MHz allowed. The worst path took 21.57, 24.51 and
   23.50 µs at the tt, slow and fast tables. With the planted trim fault
   applied to a copy the bench gave 11 failures (466 s CPU).

1.25 Logic flow
   ``signoff sim signoff/qpll.toml flow``, commit c44a4ee: 2410 cells
   routed with no DRC or antenna violation, setup slack 0.963 ns at slow
   (1.603 ns at fast), hold slack 0.103 ns at fast (0.246 ns at slow), 348 s
   CPU and 212 s of wall time on 2 cores. An earlier form of the logic in
   the working tree routed 2355 cells with 0.997 and 0.099 ns. Two attempts
   at the flow's ``make lvs`` compared nothing (failure note 15.4).

1.26 Circuit faults on short rows
   ``signoff sim`` of cp and model_linear at tt on copies of the working
   tree of 0bf00b0 with an earlier form of the search, schematic with the
   extracted block and model. cp: up_sign and dn_sign 1 (up 122.98 µA,
   down 123.06 µA, 22 s CPU); with ``pump_steering_swapped.patch`` both -1
   (20 s CPU). model_linear: peaking 1.118 dB against the full model
   bench's 1.118 dB on the same tree (144 and 283 s CPU); with
   ``ripple_cap_four_times.patch`` 5.88 dB (145 s CPU). The full model
   bench on commit c44a4ee at tt kept band 2, fine 9 in its cold start and
   read 0.69 dB of peaking, 5.69 MHz, jitter 0.200 ps (estimate) and a lock
   time of 12.27 µs in 270 s CPU.

1.27 CI run
   ``bash .ci/run`` on a clean clone of commit e5ebbf7, with ``../shared``
   beside it and an empty HOME, on an otherwise idle machine with 8 cores:
   408 tests passed, SIGNOFF PASS on qpll_quad, SIGNOFF OPEN on qpll with
   every failing row on the pending list, and the three planted faults of
   qpll caught (up sign -1, linear peaking 4.98 dB, 11 logic failures). It
   took 31 minutes of wall time (1870 s); the spec rows took 1565 s and the
   faults 254 s of signoff's own time. loop took 964, 930 and 861 s CPU and
   the model bench 260, 251 and 255 s at tt, slow and fast. The model's
   agreement read 14.0, 21.6 and 26.6%.

1.28 Divide-by-2 at the crossings
   ``signoff sim signoff/qpll.toml div2 --schematic`` at slow with
   ``--at temp=-40`` and at fast with vdd 1.14 V and 125 °C, on the chains
   of commit d2ca4b0 (working tree before it), schematic, about 280 s CPU a
   run. At ss, −40 °C and 1.14 V the block divides from 7.0 to 9.6 GHz, the
   outputs reach −1.29 and 103.64% of vdd, the edges are 51.2 and 53.2 ps at
   8.0 and 9.2 GHz (57.2 ps at bank code 31), the mean bank step 0.481 ps
   and the power 17.69 mW. At ff, 125 °C and 1.14 V it divides from 7.0 to
   9.6 GHz, with −0.81 and 101.79%, 38.1 and 38.2 ps, 0.401 ps and
   21.48 mW. The first cut of the split-biased chains read 2.3 and 100.3%
   and 57.1 and 63.4 ps at the cold crossing. The landed chains before them
   swung 0.38 to 0.78 V there (failure note 16.1). ``make crossings`` runs
   the same two cases on the extracted block and was not run.

1.29 The trim's step bound
   ``signoff sim signoff/qpll.toml iq --corner tt --samples 0 --schematic``
   on the working tree before commit d2ca4b0, once with the trim transient
   at a 10 ps step bound and once at 2.5 ps on the same netlist. The six
   pass codes were equal (A −1 and 0, B 0 and 0, C −1 and 0), and the trim
   took 418 s CPU at 10 ps against 668 s at 2.5 ps. The bench keeps 10 ps.

1.30 Trim at the logic's own timing
   ``make iq-logic`` form (bench iq_logic) at tt on the schematic block of
   the working tree before commit d2ca4b0: 62.5 MHz, the module's own step
   of 5 clk, ck equal to clk. Untrimmed and trimmed 0.043°, duty 50.41%,
   passes A −1 and 0, B −1 and 0, C −1 and 0, codes 0, no rail, 3095 s CPU
   (3028 s for the 2.42 µs of trim). The fast trim on a netlist of a few
   minutes earlier gave the same codes with pass B0 at 0.

1.31 Duty case
   ``make iq-duty-case`` form at tt, schematic, working tree before commit
   d2ca4b0: out_i's duty 51.49% against 50.40%, 1.44° untrimmed and 2.51°
   after trim, passes A −6 and −5, B 0 and 1, C −6 and −5, codes A −5, B 1,
   C −5, 578 s CPU. The trim makes the error worse (failure note 17.11).

1.32 Logic bench and flow with the three-code trim
   The logic bench by hand on one worker on the working tree before
   commit d2ca4b0, model: 21 cases, no failure, no unknown output after
   reset, 774 s CPU. The worst path took 22.62, 25.57 and 24.56 µs at the
   tt, slow and fast tables, and the trim 2.416 µs. With
   ``trim_second_pass_not_inverted.patch`` applied to a copy the bench gave
   46 failures. ``python3 -m qpll.flow_bench`` on the same logic: 3039 cells
   routed with no DRC or antenna violation, setup slack 0.985 ns at slow
   (1.615 ns at fast), hold slack 0.104 ns at fast (0.249 ns at slow), 510 s
   CPU and 299 s wall on 2 cores. A first flow attempt was stopped by a
   signal sent from another shell on the machine and was repeated
   unchanged.

1.33 Sensor benches
   ``signoff sim signoff/qpll.toml skew --samples 0`` at tt and slow,
   schematic, the sensor of commit d2ca4b0: wrong decisions 0 and 0 at tt
   and 1 and 2 at slow (bank codes, delayed sources), settling 11.96 and
   11.89 ns, power 328 and 249 µW, input load 21.7 and 17.1 fF an output,
   about 15 CPU minutes a run. The chains' step seen by the sensor was 0.54
   to 0.56 ps at tt and 0.62 to 0.64 ps at slow. The skew_null deck at tt
   without mismatch put the nulls of A, B and C at −0.21, +0.11 and
   −0.00 ps, 6.2 CPU minutes. The fast corner was started and stopped.
   The first sensor (summing resistors, the slower comparator) gave 1 and
   1 wrong decisions at tt and no figures at slow.

1.34 Drawn block
   ``signoff run signoff/qpll_quad.toml -j 2`` on the block of commit
   d2ca4b0: SIGNOFF PASS, DRC and LVS clean, quad_layout_skew 0.416, 0.527
   and 0.381° at tt, slow and fast (extracted), and the fault
   ``quad_long_q_wire`` caught with 3.74, 3.56 and 3.77°. The block is
   454.2 by 107.7 µm with 1279 fF of extracted wiring, 19.2 fF on each
   output. ``signoff sim`` of div2 at slow on that extracted block read
   58.9 and 69.2 ps edges at 8.0 and 9.2 GHz, against 53.4 and 56.0 ps on
   the schematic.

1.35 CI run
   ``bash .ci/run`` on a clean clone of commit d2ca4b0, with ``../shared``
   beside it and an empty HOME, on an otherwise idle machine with 8 cores:
   SIGNOFF PASS on qpll_quad and SIGNOFF FAIL on qpll. The one failing row
   not on the pending list was iq_rail_passes (5 of 8 samples rail a pass),
   which the next commit lists. It took 62 minutes of wall time (3732 s),
   with the spec rows 3170 s and the faults 517 s of signoff's own time.
   The iq bench took 504 to 837 s CPU a run and the three planted faults
   of qpll were caught (up sign −1, linear peaking 4.98 dB, 46 logic
   failures). The figures are in the README, section 2.1, and the
   datasheet, section 4.

1.36 CI run of commit cd73867
   The project's CI on commit cd73867 ended with SIGNOFF FAIL on qpll after
   4028 s, with the spec check failed and no row named in the part of its
   output that was kept. The same benches had passed every unlisted row in
   the idle run of 1.35, where the iq run at fast took 837 s of CPU against
   the bench's 15-minute limit, so a time-out of an iq run under the CI's
   load is the likeliest cause. This was not confirmed. The iq bench's
   limit is now 25 minutes and the skew bench's 30.

1.37 Timing of the fast trim
   ``signoff sim signoff/qpll.toml iq --samples 0`` on copies of commit
   cd73867 with the fast trim's timing changed, extracted block, six to
   nine runs sharing the machine. The pass codes (A, B, C, two passes each)
   and the CPU of the trim transient were as follows.

   ========  =====  ======  =========================  ========
   Corner    Reset  Settle  Passes A, B, C             Trim CPU
   ========  =====  ======  =========================  ========
   tt        2 ns   6.5 ns  1 1, 0 0, 0 0 (1.35)       517 s
   tt        2 ns   4 ns    1 1, 1 1, 0 0              498 s
   tt        1 ns   4 ns    1 1, 1 1, 0 0              421 s
   tt        1 ns   3 ns    1 1, 1 1, 0 −1             336 s
   slow      2 ns   6.5 ns  0 0, −1 −1, 0 0 (1.35)     432 s
   slow      2 ns   4 ns    2 2, −3 −3, 4 4            391 s
   slow      1 ns   4 ns    2 1, −3 −3, 2 2            362 s
   slow      1 ns   3 ns    1 1, −2 −2, 2 2            281 s
   fast      2 ns   6.5 ns  0 0, 0 0, −1 −1 (1.35)     759 s
   fast      1 ns   3 ns    −1 0, 0 0, −1 −1           494 s
   ========  =====  ======  =========================  ========

   The runs with a 1 ns reset also clocked the comparator 1.25 ns ahead of
   the logic's sample, against 1.5 ns. Both passes of a code move together,
   so a shorter timing shifts the null itself, not the comparator's offset.
   At slow the trimmed error grew from 0.73° to 2.75° with 4 ns of
   settling. Two causes can act here and have not been separated: the
   sensor's filter has a pole of about 2.7 ns at tt, and a code change moves
   the chain's recentring bias (6.2 kΩ and 860 fF at the driver, 3.7 ns),
   which the delayed sources of the skew bench do not show. The bench keeps
   2 ns and 6.5 ns. A 20 ps step bound in place of 10 ps (1 ns, 3 ns, tt)
   changed four passes by one code at the same CPU, and reltol 5e-3 saved
   27% of the trim's CPU at tt with the same passes but changed one pass at
   fast. Neither was taken.

   ``signoff sim signoff/qpll.toml iq_logic --corner tt --samples 0`` (the
   form of ``make iq-logic``) on the same commit, beside the runs above:
   the logic's own timing gave passes A 0 0, B 0 0 and C −1 −1, so A and C
   one code below the fast trim, and left 0.84° against 0.33° after the
   fast trim and 0.42° untrimmed, in 4042 s of trim CPU. At slow the logic's
   timing gave A 0 0, B 0 0 and C −1 −1 and 0.71°, against B −1 and C 0 and
   0.73° from the fast trim and 0.53° untrimmed, in 3217 s. The fast trim
   therefore does not stand in for the logic's timing code for code, and
   the difference is listed in ``signoff/pending`` (iq_trim_timing).

1.38 Logic bench, trim cases
   ``python3 -m qpll.logic_bench --only nominal_tt,trim_rail,trim_range_high,trim_range_low,trim_bank_rail --jobs 1``
   on commit cd73867: 0 failures in the 5 cases, 216 s CPU. On a copy with
   ``trim_second_pass_not_inverted.patch`` applied it gave 32 failures in
   212 s. The logic fault is now aimed at this bench's row
   (logic_trim_failures), and the full bench keeps its locked rows.

1.39 Generated sensor stimulus
   ``python3 -m qpll.skew_stimulus`` now writes the source, control and
   decision-time tables of the two sensor testbenches from their segment
   plans. Its control tables equal, point for point, those that the decks
   held before. Each delayed source now runs only around the segments that
   use it, and the null testbench keeps one source a phase, so that idle
   sources add no time points. ``signoff sim signoff/qpll.toml skew_null
   --corner tt --samples 0`` on commit cd73867, schematic, two runs side by
   side: 452 s CPU before and 276 s after, with the nulls of A, B and C at
   −0.212, +0.109 and −0.000 ps before and −0.208, +0.112 and +0.003 ps
   after.

1.40 Chains and drawn block, third cut
   ``signoff run signoff/qpll_quad.toml -j 2`` on the block of the working
   tree after commit cd73867 (banks beside s2, wider predriver and
   driver): SIGNOFF PASS, DRC and LVS clean, quad_layout_skew 0.429, 0.549
   and 0.396° at tt, slow and fast (extracted), the fault
   ``quad_long_q_wire`` caught with 3.50 to 3.75°. The block is 405.3 by
   107.7 µm with 1361 fF of extracted wiring: 31.4 fF on each s2, 28.0 fF
   on each s3 and 20.4 fF on each output. ``signoff sim`` of div2 on that
   block, one corner a run, gave the following.

   ======  ========  =========  ==============  =========  ==========  ===
   Corner  Low, %    High, %    Edge 8.0/9.2    Mean step  Quad power  CPU
   ======  ========  =========  ==============  =========  ==========  ===
   tt      −0.96     101.83     33.5/34.0 ps    0.488 ps   23.75 mW    331 s
   slow    1.63      98.53      51.7/58.6 ps    0.451 ps   18.98 mW    317 s
   fast    −1.18     102.05     24.7/24.7 ps    0.435 ps   28.34 mW    348 s
   ======  ========  =========  ==============  =========  ==========  ===

   The block divides from 7.0 to 9.6 GHz at every corner, with an I/Q
   error of 0.38 to 0.44° and duty of 49.2 to 49.5% at code 0. At slow,
   code 31 slows the edge to 64.1 ps at 8 GHz input, which no row judges.

1.41 Divide-by-2 at the crossings, drawn block
   ``make crossings`` form (``signoff sim`` of div2 at slow with
   ``--at temp=-40`` and at fast with vdd 1.14 V and 125 °C) on the
   extracted block of 1.40. At ss, −40 °C and 1.14 V the block divides from
   7.0 to 9.6 GHz, the outputs reach −0.08 and 101.32% of vdd, the edges
   are 49.4 and 53.8 ps at 8.0 and 9.2 GHz (59.0 ps at bank code 31), the
   mean bank step 0.488 ps, the I/Q error 0.36° and the power 18.81 mW. At
   ff, 125 °C and 1.14 V it divides from 7.0 to 9.6 GHz, with −0.16 and
   100.80%, 34.0 and 34.4 ps, 0.433 ps, 0.37° and 23.16 mW.

1.42 CI run of commit 9d45c55
   ``bash .ci/run`` on a clean clone of commit 9d45c55, with ``../shared``
   beside it and an empty HOME, on an otherwise idle machine with 8 cores:
   rc 0, SIGNOFF PASS on qpll_quad and SIGNOFF OPEN on qpll, every failing
   row on the pending list. It took 3353 s of wall time, with the spec rows
   3110 s and the faults 190 s of signoff's own time. The iq runs took 489
   to 931 s of CPU, the skew runs about 800 s and skew_null about 320 s of
   wall time. The three planted faults of qpll were caught (up sign −1,
   linear peaking 4.98 dB, 32 failures of the trim cases), and the drawn
   block's with 3.50 to 3.75°. The figures are in the README, section 2.1,
   and the datasheet, section 4.

1.43 CI run of commit 8a1a261
   ``bash .ci/run`` on a clean clone of commit 8a1a261 (the pending list
   and documents of 1.42 on top of 9d45c55), on an otherwise idle machine
   with 8 cores: rc 0, SIGNOFF PASS on qpll_quad and SIGNOFF OPEN on qpll,
   43 of 54 rows passed and every failing row on the pending list, the
   faults caught, in 3187 s of wall time.

1.44 Sensor windows at slow
   ``signoff sim signoff/qpll.toml skew`` on copies of commit 465d5b0 with
   the sensor changed, schematic, six to eight runs sharing the machine.
   Probe runs of the same bench with 16 ns segments and the filter nodes
   saved read each filter's settled level. With vector P (Q one LSB late,
   Ib one early) the window whose second input is Q moved by 1.39 mV at
   slow and 1.76 mV at tt, and the window whose first input is Ib by 0.38
   and 1.48 mV. Condition A settled at 0.66 mV at slow against 2.61 mV for
   B, and its reading 4 ns after the release still held a transient of
   about 1 mV. A window input crossed vdd/2 38 ps after its output at slow
   and 27 ps after it at tt. The window variants gave the following.

   =====================================  ===========  ========  =============
   Window                                 Wrong, slow  Settle,   Power,
                                          bank/source  slow      tt/fast
   =====================================  ===========  ========  =============
   as built (CI run of 9d45c55)           0/1          9.38 ns   350/444 µW
   inverter 1.6/0.4 µm                    3/3          10.33 ns  356/454 µW
   inverter 1.6/0.2 µm                    4/5          11.70 ns  327/431 µW
   inputs squared, stages 0.6/0.3 µm      0/0          9.05 ns   644/773 µW
   inputs squared, stages 0.3/0.15 µm     0/0          9.68 ns   534/654 µW
   squared, second input faster           0/2          9.23 ns   slow only
   squared, all stages 0.3/0.15 µm        0/0          9.45 ns   513/630 µW
   the same, smaller nand                 0/0          10.30 ns  436/527 µW
   the same, nand 0.4/0.6 µm              0/0          10.15 ns  464/562 µW
   smaller nand, 13 kΩ first resistor     0/0          10.03 ns  435/528 µW
   =====================================  ===========  ========  =============

   The squared windows put two inverters on the first input and three on
   the second ahead of the nand. Every run at tt and fast decided right.
   The last row misses the settling row by 0.03 ns at slow. No squared
   window was run in the iq or skew_null benches.
   In scratch runs of faster filters, 8 kΩ filter resistors shrank A's
   settled level at slow to 0.25 mV, and preamplifier inputs of 2/0.5 µm
   alone moved A's reading at 4 ns by 0.1 mV. None was taken (failure
   note 17.8).

1.45 Duty case on the third-cut block
   ``make iq-duty-case`` form (``signoff sim signoff/qpll.toml
   iq_duty_case --corner tt --samples 0``) on a copy of commit 465d5b0,
   extracted block, beside seven other runs: out_i's duty 50.32% against
   49.37 to 49.41% for the other three, 1.27° untrimmed and 1.79° after
   trim, passes A −3 and −3, B 0 and 0, C −3 and −3, bank codes I 3 and the
   rest 0, no rail. The fundamental's error went from 0.49° to 3.43°. The
   run took 837 s of wall time. The trim still makes the error worse, now
   by 0.52° against 1.07° on the first drawn block (failure notes 17.8 and
   17.11).

1.46 Trim at the logic's own timing, third-cut block
   ``signoff sim signoff/qpll.toml iq_logic --corner C --samples 0`` (the
   form of ``make iq-logic``) at tt and slow on a copy of commit 465d5b0,
   extracted block, beside six to eight other runs and, for the last 8
   minutes at tt, the CI run of 1.47. Both corners gave passes A 0 and 0, B
   0 and 0, C −1 and −1, bank codes I 1, Ib 1 and the rest 0. At tt the
   error went from 0.43° to 1.26° in about 95 minutes of wall time, and at
   slow from 0.55° to 1.09° in about 67 minutes. The fast trim of the CI
   run of 9d45c55 kept every code at 0 at tt (0.43°) and gave A 1, B −1 and
   C 1 at slow (0.96°). The logic's own timing takes C one code low at both
   corners, as it did on the block of commit cd73867 (1.37), and the trim
   then doubles the error, though within 1.5°.

1.47 CI run of commit 4574835
   ``bash .ci/run`` on a clean clone of commit 4574835, with ``../shared``
   beside it and an empty HOME, 8 cores, its first 8 minutes beside the tt
   run of 1.46: rc 0, SIGNOFF PASS on qpll_quad and SIGNOFF OPEN on qpll,
   43 of 54 rows passed and every failing row on the pending list, the
   three faults of qpll and the drawn block's fault caught. The failing
   rows' figures equal those of 1.42. It took 3719 s of wall time, with the
   spec rows 3460 s and the faults 189 s of signoff's own time, against
   3187 and 3353 s for the same circuits on an idle machine (1.42, 1.43).
   The iq trims took 567 to 853 s of CPU and the skew runs 721 to 746 s of
   wall time.

1.48 Oscillator second cut at every corner
   ``signoff sim signoff/qpll.toml vco --corner C`` at tt, slow and fast on
   commit 3832a38, and vco_plain on commit 2dfcf95 (the later commit changes
   only the DAC), both deck benches before the phase-noise runs were added,
   schematic with the extracted quadrature block and 150 fF a phase as the
   tank's load, beside other simulations. CPU is user time a run.

   ===================== ======= ======= ======= ======= ======= =======
   Figure                vco tt  slow    fast    plain   slow    fast
   ===================== ======= ======= ======= ======= ======= =======
   f_low_ghz             7.258   7.253   7.247   7.451   7.419   7.466
   f_high_ghz            8.527   8.644   8.381   8.259   8.302   8.198
   overlap_mhz           342.7   339.9   332.7   2.3     −9.4    13.2
   range_pct             16.09   17.49   14.51   10.28   11.23   9.35
   swing_vpp             1.685   1.611   1.720   2.172   2.025   2.319
   source_ratio          0.140   0.130   0.151   0.120   0.111   0.129
   idd_ma                5.37    5.13    5.58    5.23    5.07    5.41
   fine_span_mhz         306.3   317.1   283.4
   coarse_step_mhz       139.1   157.9   119.2   116.4   126.3   105.2
   fine_min_step_mhz     16.9    9.21    23.3
   kvco_mhz_v            335.5   329.4   356.0   211.3   240.2   238.8
   kvco_low_mhz_v        217.1   182.0   220.3   186.6   161.8   196.1
   kvco_high_mhz_v       349.9   349.4   360.7   253.1   264.9   247.9
   vctrl_8ghz_v          0.644   0.582   0.651   0.718   0.609   0.473
   startup_ratio         2.464   2.060   2.757   3.152   2.574   3.563
   stress_v              1.647   1.571   1.711   1.817   1.702   1.922
   stress_oxide_v        1.596   1.527   1.655   1.718   1.624   1.803
   CPU, min              10.7    9.1     10.9    7.0     6.4     6.4
   ===================== ======= ======= ======= ======= ======= =======

   The oscillator without drain-source varactors has no fine span, so its
   overlap comes from vctrl alone. The fine span at slow is twice the coarse
   step with no margin (317.1 against 315.7 MHz). The cp bench on commit
   3832a38 settled the DAC into the vfine network (about 8.8 pF behind
   2.6 kΩ a side) in 350, 471 and 259 ns at tt, slow and fast, with taps from
   0.148 to 0.814 V at tt. The first string of this cut (1.5 kΩ units)
   settled in 639 ns at tt.

1.49 Stress attempts on the second cut
   Scratch decks at fast, band 0, fine 0, vctrl at 0 V, the tank loaded by
   the extracted quadrature block (failure note 19.3). Upper tank varactor
   group at 0.95 vdd behind 0.35 pF: oxide 1.47 V, drain 1.70 V, Kvco at
   slow 173 to 433 MHz/V. Coil centre tap at vdd − 0.2 V from a source: drain
   1.48 V, oxide 1.64 V, swing 1.76 to 1.83 Vppd. The same tap with the
   upper group biased from the tank's DC level: oxide 1.43 V, drain 1.48 V,
   Kvco at slow 75 and 51 MHz/V over 0.75 to 0.85 V. None was taken.

1.50 Phase-noise estimate of both oscillators
   ``signoff sim signoff/qpll.toml vco --corner C`` and vco_plain on the
   command form of the benches, commit 6cdcf44 (slow of vco on babc1da),
   schematic, with the second cut's oscillator and the divider's load in the
   noise fixture. Estimates at the oscillator's own frequency from twenty
   kicks and .noise at eight points of the cycle. vco: −111.30, −109.83 and
   −110.82 dBc/Hz at 1 MHz at tt, slow and fast (kick spread 0.95 to
   2.03 fs). vco_plain: −109.23, −109.38 and −109.57 dBc/Hz (2.8 to
   7.2 fs). The noise part took 160 to 232 s of CPU a run. The waveforms of
   the 6cdcf44 runs, read again with babc1da, moved by 0.02 dB or less.

1.51 Pump and detector charge curve
   ``signoff sim signoff/qpll.toml cp --corner C`` at tt, slow and fast,
   commit 4b460b3, schematic, 87 to 96 s of CPU a run. Gain spread 5.77,
   4.67 and 7.84%, mean incremental gain 128.2, 106.9 and 155.2 µA, late
   charge 0.85, 0.72 and 1.09%, overlap 158.2, 218.3 and 112.1 ps, pump
   mismatch 0.225, 0.981 and 0.677%. The same bench on the circuits of
   1731efb (scratch copy, tt) read 16.19% of spread, step gains from 171.2
   to 124.1 µA and 4.95% of late charge. Kit Monte Carlo of the trains
   (MOS mismatch only, seeds 1 to 8, tt, scratch deck, run after the design
   was chosen): spread 4.73 to 6.64%, late charge at most 1.24%, the
   follower's offset 0.8 to 6.2 mV and the charge at zero error −0.10 to
   1.69 fC. The trains alone at fs, 125 °C; ss, −40 °C; and ff, 125 °C, all
   at 1.14 V (scratch): spread 4.75, 4.04 and 7.95%, overlap 181, 218 and
   136 ps.

1.52 Varactor and pump load on vctrl in the model
   ``signoff sim signoff/qpll.toml model_linear --corner tt`` on commit
   ab1ce0c (first-cut oscillator and pump), schematic, 227 s of CPU. The
   running oscillator put 205 fF on vctrl and the pump 209 fF, so C2 in the
   model rose from 1.73 to 2.16 pF, peaking from 0.91 to 1.14 dB and
   bandwidth fell from 5.57 to 5.45 MHz at Kvco 362 MHz/V.

1.53 Open-loop drift of the top level, by node
   qpll_top at tt on a scratch deck of the loop bench's form, first-cut
   oscillator (commit ab1ce0c), band 4, fine 4, vctrl held at 0.742 V by the
   preset fixture, pump off, 80 ns, 746 s of CPU. The frequency over
   32-period windows fell from 7998.34 MHz at 4 ns to 7997.56 at 20 ns and
   7996.32 at 72 ns. vfine rose from 0.33319 to 0.33516 V between 10 and
   72 ns towards its tap of 0.3375 V, and the tank varactors' gate bias
   from 1.01596 to 1.01782 V. The tank varactor gates settled by 30 ns, and
   ibias_vco, ibias_div, vmid and the supply current were flat after 10 ns
   (failure note 19.9).

1.54 Codes and presets from the corner's own runs
   Runs of the preset selection on the first-cut oscillator and pump
   (branch commits 177bc9a and earlier), schematic. spur at tt, slow and
   fast: codes 5/1, 2/8 and 2/11 from the table's search, −94.84, −89.52 and
   −103.49 dBc, 104 to 119 s of CPU. spur at slow process and −40 °C
   (``--at temp=-40``): code 1/9, −86.25 dBc, 7.85 ps of static offset,
   with the shunt. ten at the same corner: no operating point (129 s). ten
   at slow process and 27 °C: code 1/12, count 0, sign 1, late 8.56 ps and
   early 13.60 ps corrected, Kvco 299 MHz/V, 1695 s with the default solver.
   ten at tt: the table's code 5/1 put the lock point outside the window,
   and the restart at 4/4 gave count 0, sign 1, 16.32 and 9.41 ps
   corrected, 1652 s of CPU (348 s of it the abandoned run). An earlier
   form of the restart (commit 73c3a5f) went to 1/15 and read sign −1,
   because the start-up drift of 0.0395 MHz/ns aimed the window 1 MHz
   slow. loop at tt with the logic's kept code 2/9: lock error 4.97 ps,
   agreement 33.45% (settling 17.21%), Kvco 195 MHz/V, 1391 s of CPU. The
   same tree with the typed code 4/4 read 17.42% and 7.23 ps.

1.55 Tuning tables of the second cut and the logic bench on them
   ``signoff sim signoff/qpll.toml vco_table --corner C`` at tt, slow and
   fast on commit 86ef53c, schematic with the extracted quadrature block as
   the tank's load, about 41 CPU minutes a run beside other simulations.
   The full sweeps give the least fine step of every band as 8.06, 7.20
   and 4.55 MHz at tt, slow and fast, and the frequency falls with every
   fine code. ``make tuning-case`` wrote the three logs, and the logic bench
   (``signoff sim signoff/qpll.toml logic``, commit fd20002) read 3 failed
   checks of 21 cases on them: band_zero kept (0, 1), divider_stop visited
   band 7 with the kept code in band 6, and worst_path at fast did not
   repeat its fine search. search_shifts missed one shift at tt. The worst
   path took 23.37 µs. The bench was put back on the first cut's tables
   (failure note 19.12).

1.56 Loop filter for the second cut
   ``signoff sim signoff/qpll.toml model --corner C`` and cp at tt, slow
   and fast, schematic. With Icp at 120 µA, R 15 kΩ and C1 50 pF (commit
   1fbd227) the model read 4.32, 3.76 and 5.29 MHz of bandwidth and 0.78,
   0.81 and 0.82 dB of peaking. With Icp cut to 90 µA (commit e511762) the
   cp bench read 10.64% of gain spread at fast and 2.77% of mismatch at slow,
   so that change was reverted (failure note 19.13). With R of nine 1.25 kΩ
   units (11.49 kΩ at tt), C1 of 66.9 pF and Icp set by four of the same
   units (commit b4f9239) the model read 3.30, 2.91 and 4.09 MHz and 0.68,
   0.64 and 0.68 dB at Kvco 321, 301 and 368 MHz/V, with C2 on vctrl 2.21,
   2.37 and 2.05 pF (397 to 410 fF of it the varactors, 64 to 67 fF the
   pump). The jitter estimate was 0.152, 0.200 and 0.119 ps, and the cp
   bench kept 5.81, 4.69 and 7.91% of gain spread and 0.22 to 1.05% of
   mismatch, with Icp 120.6, 101.9 and 143.8 µA.

1.57 Ten cycles and the settling run at tt on the second cut
   ``signoff sim signoff/qpll.toml ten --corner tt`` and loop on commit
   1fbd227 (second-cut oscillator, first loop filter), schematic, beside
   seven other runs. ten: code 3/4 from the table without a restart, count
   0, sign 1, 20.28 ps corrected from 40 ps late and 8.97 ps from 40 ps
   early, 31.7 mW, 1495 s of CPU. The table put the lock point at 0.589 V
   and the top level at 0.750 V, about 47 MHz apart. loop: the logic's code
   restarted once to 2/8, lock error 8.45 ps, agreement 3.30% (twelve
   cycles) and 1.72% (settling), Kvco 191 MHz/V from the twelve cycles,
   1763 s of CPU.

1.58 Ten cycles and the settling run with the second cut's loop
   ``signoff sim signoff/qpll.toml ten --corner C`` at tt, slow and fast,
   loop at fast, and spur at tt, commit 2c16049, schematic, seven runs
   sharing the machine. ten: codes 3/4, 3/6 and 1/8 from the table without
   a restart, count 0 and sign 1 at every corner, 18.27, 7.89 and 23.96 ps
   corrected from 40 ps late and 7.89, 4.67 and 12.39 ps from 40 ps early,
   analog power 31.7, 27.2 and 36.8 mW, 1634, 1600 and 1562 s of CPU. The
   top level locked at 0.750, 0.800 and 0.795 V where the table put 0.589,
   0.564 and 0.620 V, so it runs 45 to 65 MHz below the block runs' fixture.
   loop at fast: code 1/8 without a restart, lock error 2.41 ps, agreement
   27.90% (twelve cycles) and 5.83% (settling), 1629 s of CPU. spur at tt:
   −92.67 dBc. The loop runs at tt and slow restarted once each, because
   the logic's code put the lock point at 0.860 and 0.909 V, and were
   stopped unfinished to free the machine for CI.

1.59 CI run of commit b180d0a
   ``bash .ci/run`` on a clean clone of commit b180d0a with ``../shared``
   beside it and an empty HOME, 8 cores, started at an idle machine. The
   unit tests passed. Figures of the benches that had finished after about
   60 minutes, schematic with the extracted block: vco f_low 7.258, 7.253
   and 7.247 GHz, f_high 8.527, 8.644 and 8.381 GHz, Kvco over the window
   217 to 350, 182 to 349 and 220 to 361 MHz/V, start-up 2.46, 2.06 and
   2.76, phase noise −108.96, −108.21 and −109.67 dBc/Hz at 1 MHz
   (estimate), 742 to 797 s of CPU; vco_plain swing 2.17, 2.03 and 2.32 V,
   phase noise −107.16, −106.92 and −108.35 dBc/Hz, 527 to 562 s; model
   bandwidth 3.30, 2.91 and 4.09 MHz, peaking 0.68, 0.64 and 0.68 dB,
   jitter 0.152, 0.200 and 0.119 ps, lock time 13.87, 12.26 and 13.43 µs;
   spur −92.67, −89.16 and −92.58 dBc; ten count 0 and sign 1 at every
   corner without a restart, 1423 to 1480 s; logic 0 failures of 21
   cases. The loop bench read lock errors of 15.06, 32.90 and 2.41 ps at
   tt, slow and fast and agreement of 2.66, 0.93 and 27.90%, after a
   window restart at tt and slow, 1791 s of CPU at slow. The run ended
   with rc 2 after 76.8 minutes of wall time (spec rows 4271 s): SIGNOFF
   PASS on qpll_quad and SIGNOFF FAIL on qpll, 47 of 59 items passed, the
   three faults of qpll and the drawn block's fault caught. The only misses
   outside the pending list were the two lock rows at tt and slow (failure
   note 19.14); every other miss was on it.

1.60 The oscillator's current from the bias block
   ``signoff sim signoff/qpll.toml vco_bias --corner fast --at temp=125
   --at vdd=1.26 --at coil_q=10`` on commit a1f4e7d (the self-biased
   reference alone feeding ibias_vco), schematic with the extracted
   block: band 0's top 8.183 GHz with 350.5 µA into ibias_vco and a swing
   of 2.17 Vppd; the row vco_bias_high missed. A scratch run of the same
   deck at coil Q 12 gave 8.120 GHz.

   A DC run of qpll_bias alone into a diode like the oscillator's
   reference (scratch deck, not committed) at tt, ss and ff with their
   passives, −40, 27 and 125 °C and 1.14, 1.2 and 1.26 V gave 129 to
   350 µA before the change, 230.6 µA at slow, 204.4 µA at tt and
   196.2 µA at fast. A vmid/R share alone gave 166 to 227 µA, and a
   self-biased reference on rsil 156 to 276 µA. The vco bench's start-up
   deck (AC at band 7, fine 15, and band 0, fine 0, scratch copy) at slow
   gave 1.88, 2.06 and 2.22 at 171, 200 and 230 µA for band 7.

   With ibias_vco in two shares (self-biased 20 µm, vmid/R 56 µm), the
   same DC run gave 152.9 to 293.3 µA over the 27 crossings, 202.6 µA at
   slow, 204.0 µA at tt and 217.2 µA at fast; the pump's current was
   unchanged (117.5 µA at tt). Runs of ``signoff sim`` on the changed
   circuit, one bench and corner a run, up to eleven sharing 8 cores,
   schematic with the extracted block:

   - vco_bias at fast, 125 °C, 1.26 V: 8.259 GHz at coil Q 10 with
     293.3 µA and 1.97 Vppd (row met), 8.200 GHz at Q 12. With the row's
     temperature and supply at tt and ss process: 8.412 and 8.549 GHz.
   - vco (ideal 200 µA, unchanged rows): f_low 7.258, 7.253 and
     7.247 GHz, f_high 8.527, 8.644 and 8.381 GHz, Kvco at the lock point
     335, 329 and 356 MHz/V, start-up 2.46, 2.06 and 2.76, stress 1.65,
     1.57 and 1.71 V, oxide 1.60, 1.53 and 1.66 V at tt, slow and fast;
     phase noise −108.97, −108.33 and −109.52 dBc/Hz (estimate, bias block
     in the noise runs); 825 to 930 s wall.
   - vco_plain phase noise −107.13, −106.65 and −108.87 dBc/Hz, swing
     2.17, 2.03 and 2.32 V.
   - model: bandwidth 3.32, 3.21 and 3.71 MHz, peaking 0.67, 0.60 and
     0.73 dB, jitter 0.146, 0.197 and 0.122 ps, lock time 13.87, 12.26
     and 18.29 µs, Kvco at the kept code 323, 333 and 337 MHz/V, both
     rows holding from 0.63 to 1.51, 0.65 to 1.6 and 0.6 to 1.33 times
     it; model_linear peaking at tt 0.67 dB. The first model and loop
     runs stopped at their plots because matplotlib was not yet installed
     on this machine, and were run again.
   - spur −92.64, −88.65 and −92.48 dBc.
   - cp: mismatch 0.22, 1.05 and 0.67%, gain spread 5.81, 4.69 and
     7.91%, late charge 0.83, 0.71 and 1.08%, both signs 1.
   - ten: count 0 and sign 1 at every corner, analog power in lock 31.72,
     26.34 and 37.62 mW, one window restart at slow, 1514, 1752 and
     1332 s of CPU.
   - loop, settling run of 600 cycles: lock error 1.96, 1.81 and 4.38 ps,
     agreement 2.38, 5.59 and 23.07% at tt, slow and fast, a window
     restart at tt and slow, 1732, 1743 and 1486 s of CPU.

1.61 CI run of commit 36e9b30
   ``bash .ci/run`` on a clean clone of commit 36e9b30 with ``../shared``
   beside it and an empty HOME, 8 cores, started on an idle machine: rc 0
   after 78.5 minutes of wall time (4710 s; spec rows 4410 s), SIGNOFF
   PASS on qpll_quad and SIGNOFF OPEN on qpll, 50 of 60 rows passed and
   every failing row on the pending list, the three faults of qpll and
   the drawn block's fault caught. Every figure that recorded run 1.60
   gives came out the same, among them vco_bias_high 8.259 GHz, lock
   1.96, 1.81 and 4.38 ps and agreement 2.38, 5.59 and 23.07% at tt, slow
   and fast. CPU time of the longest runs: loop 2057, 2130 and 1844 s,
   ten 1581, 1810 and 1363 s, vco 852, 737 and 777 s, vco_plain 563, 501
   and 512 s at tt, slow and fast.

1.62 CI run of commit 0c401a5
   ``bash .ci/run`` on a clean clone of commit 0c401a5 (1.61's commit plus
   its record), as in 1.61: rc 0 after 70.8 minutes of wall time (4249 s;
   spec rows 3970 s), SIGNOFF PASS on qpll_quad and SIGNOFF OPEN on qpll,
   50 of 60 rows passed and every failing row on the pending list, 3 of 3
   faults of qpll caught. The figures were those of 1.60 and 1.61. CPU
   time of the command benches: loop 1821, 1856 and 1643 s, ten 1391,
   1562 and 1237 s, vco 841, 742 and 776 s, vco_plain 560, 546 and 556 s,
   iq 789, 575 and 1031 s and 687 to 820 s a sample, at tt, slow and fast.
   The README's time table comes from this run.

1.63 CI run of commit 59b818f
   ``bash .ci/run`` on a clean clone of commit 59b818f (documents only
   after 1.62) with ``../shared`` beside it and an empty HOME, 8 cores,
   started on an idle machine: rc 2 after 82.7 minutes of wall time (4963
   s; spec rows 4684 s), SIGNOFF PASS on qpll_quad and SIGNOFF FAIL on
   qpll. 48 of 60 rows passed; ten_cycles_count and ten_cycles_sign had no
   value at slow, because the ten bench there had not finished when its 40
   minutes ran out. At slow the table's code, band 3 fine 7, puts the top
   level's lock point at 0.872 V, outside the window, so the bench runs a
   second transient at band 3 fine 6; the second had reached its third
   preset at 83.6 ns when it was stopped. Every other failing row was on
   the pending list, the three faults of qpll and the drawn block's fault
   were caught, and the figures read were those of 1.60 (vco_bias_high
   8.259 GHz, lock 1.96 ps at tt, agreement 2.38, 5.59 and 23.07%). The
   top runs were slower than in 1.62 with the same netlists: ten 2085 and
   1894 s of CPU at tt and fast (1391 and 1237 s in 1.62), loop's twelve
   cycles 1426, 1202 and 1291 s and its settling 714, 661 and 633 s, 42
   to 46 minutes of wall time; the vco benches took 697, 619 and 706 s
   (841, 742 and 776 s in 1.62). Six top-level runs started together, and
   load stood at 8 to 10 on the 8 cores. ten now has 90 minutes.

1.64 CI run of commit 093ad0b
   ``bash .ci/run`` on a clean clone of commit 093ad0b (1.63's commit with
   ten's 90 minutes), as in 1.63: rc 0 after 82.9 minutes of wall time
   (4972 s; spec rows 4667 s), SIGNOFF PASS on qpll_quad and SIGNOFF OPEN
   on qpll, 50 of 60 rows passed and every failing row on the pending
   list, 3 of 3 faults of qpll caught. ten_cycles_count 0 and
   ten_cycles_sign 1 at tt, slow and fast; the other figures were those of
   1.60. ten at slow again ran two transients (band 3 fine 7, then 3/6)
   and took 29 minutes of wall time, so the 40 minutes of 1.63 ran out
   because that run was slow, not because the netlists changed. CPU time
   as the command benches print it: ten 1519, 1744 and 1387 s, loop 2067,
   2091 and 1783 s, vco 972, 853 and 953 s, vco_plain 681, 628 and 613 s,
   iq 805, 633 and 1112 s and 842 to 920 s a sample, at tt, slow and fast.
   The README's time table comes from this run.
