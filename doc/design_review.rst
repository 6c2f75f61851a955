.. -------------------------------------------------------------------------
.. design_review.rst  findings of the plan reviews and their cover
.. -------------------------------------------------------------------------

=============
Design review
=============

1. Findings
===========

The plan was reviewed before any circuit was designed, by reading and hand
calculation. Each finding below gives the failing case, its severity, the fix
taken and the run that covers it. A cover marked *not built yet* names a bench
or part that does not exist in this revision. Such items are listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - With a tail source per side, the source node is only a parasitic, so
       capacitive degeneration leaves the pair short of negative conductance at
       coil Q of 10. The oscillator does not start.
     - blocker
     - A cap_cmim Cs from each source to vss, sized with the drain-source
       varactor.
     - vco bench ``startup_ratio`` at every corner, own row at least 2.
   * - R2
     - A self-biased pump current makes Icp·R move with temperature, so no
       single Kvco keeps bandwidth and peaking inside their rows at both ends.
     - blocker
     - Icp is vmid across an rppd resistor matched to the filter's R. Icp 120 µA,
       R 15 kΩ, C1 50 pF, C2 1.7 pF, Kvco 250 MHz/V nominal.
     - cp bench ``icp_r_v``; vco bench Kvco rows; model rows bandwidth and
       peaking at every corner. Bandwidth misses at every corner, because
       Kvco is not measured where the loop locks (V1 and V2 below).
   * - R3
     - A loop run of 0.6 µs from a 50 ps error settles only if vctrl and C1 are
       preset within a few millivolts.
     - major
     - The loop bench presets vctrl and C1 by a secant of short open-loop runs
       of the same top netlist.
     - loop bench (``lock_error_ps``, ``vctrl_preset_v``) at every corner.
       ``make loop-preset-error`` at tt left 7.53 ps after 150 cycles
       (``doc/runs.rst`` 1.13, schematic).
   * - R4
     - Coarse search with a narrow fine span leaves 8.0 GHz up to 92 MHz from
       the kept code and vctrl outside the window.
     - major
     - Fine span at least twice the coarse step, best code kept, repeat in the
       neighbouring band, cal_fail on two fine steps.
     - vco bench ``fine_span_mhz`` and ``coarse_step_mhz``; logic bench cases
       ``band_zero`` and ``table_shift`` (V13 below).
   * - R5
     - A lock count tolerance of one in 128 accepts most of the window, and a
       lost reference is not seen.
     - major
     - Logic clock from the reference, pd_err sample in the detector, exact
       windows.
     - pd_err is built in qpll_pfd. Logic bench cases ``dead_pump``,
       ``ref_stop``, ``railed_20mhz`` and ``railed_60mhz``.
   * - R6
     - The search visits codes up to 9.1 GHz at fast while the dividers were
       built only to 8.2 GHz.
     - major
     - Dividers divide to 9.2 and 4.6 GHz.
     - div2 and div16 benches, own rows ``div2_margin`` and ``div16_margin``.
   * - R7
     - An XOR on the raw phases nulls rising- and falling-edge skew together,
       leaving 1.8° of rising-edge error for each 1% of duty difference.
     - major
     - Rising-edge toggles ahead of the XOR, chopped offsets. The sensor
       now measures each spacing with a NAND window from one rising edge to
       the next, which ignores falling edges while the duty stays within
       25% of half.
     - iq bench prints the rising-edge and fundamental error, trimmed and
       untrimmed. On the third-cut block the listed case, with out_i's
       duty 0.94% long, goes from 1.27 to 1.79° with the trim at tt
       (``doc/runs.rst`` 1.45), because at the crossbar's edge rates each
       window also reads its other input's falling edge
       (``doc/failures.rst`` 17.8). It stays listed (``iq_duty_case``).
   * - R8
     - The iq trim at the logic's own timing and a 256-point VCO sweep blow the
       CI time budget.
     - major
     - One decision per code in the iq bench, one continued transient for the
       VCO sweep.
     - The CPU table in the README, from the last CI run. The iq bench takes
       one decision per code, and the trim at the logic's own timing is
       ``make iq-logic``.
   * - R9
     - With vctrl railed at 0 V, a tank varactor gate sees 1.6 to 1.8 V at the
       fast corner.
     - minor
     - Tank varactors AC-coupled and biased so that no gate sees over 1.5 V.
     - vco bench ``stress_v``, own row at most 1.5 V.
   * - R10
     - The lock-time table omitted the bracket check.
     - minor
     - Table recomputed (17.9 µs nominal, 26.1 µs worst).
     - model row lock_time at every corner, and the logic bench's
       ``worst_path`` case at every corner's table (V16 below).
   * - R11
     - The jitter budget left out the filter resistor.
     - minor
     - Added, about 325 fs in total.
     - model row jitter at every corner, with the filter resistor as a source
       of its own (0.070 ps at tt, model bench of the CI run of 1e755ec,
       estimate).
   * - R12
     - The power table was above the 24 mW stretch row.
     - minor
     - Budget revised to 22.6 mW.
     - power bench, *not built yet*; the loop bench prints the analog power.

2. Second review of the plan
============================

A second reading of the plan and the specification found the cases below. The
table gives the state of each in this revision.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - S1
     - The skew sensor's toggles start in an order set by when their reset is
       released. Released just before I rises, the XOR is high 25% of the
       time, and released 30 ps later it is high 75%. The trim pass then ends
       at a rail.
     - major
     - The reset release is retimed inside qpll_skew by a flop clocked by ib,
       so the toggles always leave reset between the rising edges of Ib and I.
     - skew bench ``reset_phase_spread_mv`` over a release sweep of one 250 ps
       period (about 1 mV of filter level at tt, slow and fast, against some
       150 mV for toggles started in the wrong order).
   * - S2
     - A pd_err that samples up or dn at the delayed reference edge does not
       see an early fb, so a VCO running 0.25% fast with vctrl railed keeps
       ``locked`` asserted.
     - major
     - qpll_pfd samples up at the reference edge delayed by about 300 ps and
       dn at the fb edge delayed likewise, and ORs the two.
     - Logic bench cases ``fb_early`` and ``vco_fast``, which pass with the
       detector's Verilog-A model. The transistor detector is not rerun with
       fb 1 ns early by a committed bench.
   * - S3
     - After calibration at one temperature end, drift to the other end can
       use most of the 0.25 V on each side of vmid, because the fine varactors
       follow the threshold voltage.
     - major
     - Drift after calibration belongs in the range budget, and vfine may need
       temperature compensation.
     - *Still open*. At slow the bandwidth falls under 2 MHz in the
       window's upper part, where Kvco is lowest, so a lock point that drift
       moves there misses the bandwidth row. How far a kept code's lock
       point moves over a temperature swing has not been measured.
   * - S4
     - With the reference lost, the logic clock stops, so ``locked`` stays
       asserted and ``lol`` low while the outputs drift far from 4.0 GHz.
     - major
     - A watchdog clocked by fb clears ``locked`` and sets ``lol``
       asynchronously when clk has not toggled for 16 fb cycles.
     - Logic bench case ``ref_stop``, which passes.
   * - S5
     - The fine search never tries code 0, so a target in band 0 ends at code
       1 and the repeat in the neighbouring band never starts.
     - major
     - The repeat starts when every fine decision went the same way and the
       smallest error exceeds one fine step, whichever code was kept.
     - Logic bench case ``band_zero``, which keeps band 0, fine 0.

3. Review of the first loop
===========================

The first loop on transistors was reviewed after it landed, from its netlists,
benches, waveforms and a repeat of the whole CI run. The table gives the
state of each finding in this revision. *Not built yet* marks a cover that
belongs to later work and is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - T1
     - Cs of 2 pF leaves the source swinging about 14% of the drain, so the
       drain-source varactors lower the swing (1.88 against 2.27 Vppd at tt).
     - major
     - Cs sized for a source swing of a quarter to a third of the drain's,
       with a larger drain-source varactor.
     - Built, and the finding stands: Cs of 1.2 pF, the least that keeps
       start-up at 2 at slow, gives a source ratio of 0.13 to 0.15 and
       1.69 against 2.17 Vppd at tt (vco and vco_plain, ``doc/runs.rst``
       1.48). The feedback cannot raise the swing with this coil and these
       devices (``doc/failures.rst`` 19.1). Phase noise of both from the
       kicks and ``.noise`` (1.50).
   * - T2
     - Kvco at the upper window edge is 107 MHz/V at slow, so bandwidth falls
       below 2 MHz after drift.
     - major
     - Tank varactor bias on the steep part of the C-V curve.
     - Built: two tank varactor groups with gates at vdd and 0.76 vdd. Kvco
       182 to 361 MHz/V over the window at every corner (rows
       ``vco_kvco_low`` and ``vco_kvco_high``, ``doc/runs.rst`` 1.48). The
       model's Kvco sweep is later work.
   * - T3
     - The divide-by-2 with its buffers does not divide at 8.0 GHz at slow.
     - blocker
     - qpll_quad with one CML gain stage and tail for each pair ahead of
       shorter inverter chains.
     - div2 bench rows div2_low, div2_high and div2_margin at every corner
       (section 2 of the README gives the figures).
   * - T4
     - The feedback buffer loads only I and Ib, so I to Q is 87.1° at tt
       without mismatch.
     - major
     - The Q pair's CML stage drives a dummy chain equal to the I pair's
       feedback chain.
     - div2 and iq benches print the untrimmed error without mismatch
       (0.37° at tt on the extracted block). ``quad_layout_skew`` on the
       drawn block: 0.33° at tt.
   * - T5
     - The skew sensor loads the outputs unequally and by chop state.
     - major
     - Each chain gives an equal tap output, and the sensor hangs on the taps.
     - The sensor takes ti, tq and tib, and tqb drives gate capacitance of
       equal area. Each tap drives one first and one second window input in
       both chop states. iq bench at every corner.
   * - T6
     - The comparator's offset (about 6.5° of skew, 1σ) can rail a trim pass.
     - major
     - Input offset of at most 2° (1σ), and a flag for a pass that rails.
     - The comparator's pair is 5 by 0.8 µm (4 µm² a device), 0.56° of
       skew (1σ) at tt by the kit's figures. Under mismatch the whole
       sensor's offset before chop was 1.23° rms over eight hand-run seeds.
       The flag is in qpll_trim and the logic bench's ``trim_rail`` case.
   * - T7
     - The toggle reset is released inside the window where one chop state
       starts the toggles in the wrong order.
     - major
     - Release retimed on the second selected input's rising edge, with a
       keeper.
     - The toggles are gone: each path is a NAND window with no state, and
       its enable follows rst only while Q and Ib are both high, behind a
       keeper. skew bench sweeps the release over one period at every
       corner, with one decision throughout (own row
       ``skew_release_sweep``).
   * - T8
     - The DAC's settling was measured into 1 pF, not into the VCO's vfine
       network.
     - minor
     - The cp bench loads the DAC with the VCO itself and the search wait
       follows from its figure.
     - cp bench ``dac_settle_ns`` (schematic, CI run of e491843): 319, 420
       and 242 ns at tt, slow and fast, half a code, worst of four steps. The search waits 40 clk periods
       (640 ns).
   * - T9
     - The whole transistor loop took 90 of CI's 107 minutes, and a rerun
       passed the 120-minute limit.
     - blocker
     - The settling run with the fitted oscillator model and the ten-cycle
       runs stand in at every corner, and the whole loop is a make target.
     - loop and ten benches at every corner, the whole loop at tt recorded
       (``doc/runs.rst`` 1.12). The CI run of 7c650da took 53 minutes on 8
       cores: ten 19 to 22 and loop 22 to 23 CPU minutes a corner, the vco
       bench 6 to 8 minutes with its band ends and the codes around 8 GHz.
   * - T10
     - Fine codes 10 to 15 hardly move the frequency.
     - minor
     - DAC end voltages across the varactors' steep region.
     - Built: taps from 0.125 to 0.667 vdd on 1 kΩ units. Least fine step
       9.2 to 23.3 MHz over the corners (row ``vco_fine_step``), DAC
       settling 350 ns at tt and 471 ns at slow (``doc/runs.rst`` 1.48).

4. Review of the amended plan
=============================

The amended plan was read once more against the findings above and the
locked limits, by hand calculation. The table gives the state of each case.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - U1
     - A transistor comparison short enough for CI hardly moves when C1 is
       halved, so the agreement figure passes a model 2× wrong.
     - major
     - agreement_pct is the worse of the model against twelve transistor
       cycles and against the whole settling run, which starts 6 MHz off so
       that its tail holds C1.
     - ``tests/test_agreement.py`` fails models with Icp, Kvco or C1 off by a
       factor of 2; loop bench at every corner.
   * - U2
     - Cs sized for the feedback weakens the fine varactor, so the fine span
       falls below twice the coarse step and start-up at slow falls to 2.
     - major
     - Cs as small as start-up allows, with a larger drain-source varactor.
     - Built: Cs 1.2 pF, ten 32 µm varactors a side with 3 pF couplings.
       Least fine span 306, 317 and 283 MHz against coarse steps of 139, 158
       and 119 MHz, start-up 2.06 at slow (``doc/runs.rst`` 1.48). The stress
       rows stay pending (``doc/failures.rst`` 19.3).
   * - U3
     - Tap inverters outside the chop leave 0.88° (1σ) after trim.
     - major
     - Taps sized to the buffers' matching and driven from inside each chain.
     - Taps in qpll_quad. The iq bench with 8 mismatch samples misses
       1.5° because the chains' I-to-Ib and Q-to-Qb skew, which no trim
       moves, spreads 2.21 and 1.58 ps rms (``quad_matching``, failure note
       13.1).
   * - U4
     - Four CML stages at 1 mA and a dummy chain push power over 36 mW.
     - major
     - One CML stage for each pair drives both chains of the pair.
     - div2 bench ``power_mw``. The power bench is *not built yet*.
   * - U5
     - With only the cells drawn, the phase wiring is never extracted.
     - major
     - One drawn cell, qpll_quad, with its wiring.
     - ``layout/qpll_quad.py`` draws the block, and ``signoff/qpll_quad.toml``
       holds DRC, LVS and ``quad_layout_skew`` at every corner. Every bench
       and loop run simulates its extraction. The fault
       ``quad_long_q_wire`` draws q 200 µm longer and fails the row.

5. Review of the drawn block and the loop at every corner
=========================================================

The landed drawn block and stand-in loop runs were reviewed from their
netlists, benches, logic and waveforms, with a clean repeat of the whole CI
run and the short benches once at three crossings of the specification's
ranges. A second reading of the amended plan added W1 to W5. The table
gives the state of each finding in this revision. *Not built yet* marks a
cover that belongs to later work and is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - V1
     - Kvco is never measured where the top level locks. At tt the lock
       point sits on the knee of the tank varactors' C-V curve (271 MHz/V
       below 0.725 V, 48 MHz/V above), and bandwidth misses at every corner.
     - blocker
     - Kvco measured on the tank as the top level loads it, at the kept code
       and the vctrl of lock, with the window on the straight part of the
       curve.
     - Built: the vco bench loads the tank with the extracted quadrature
       block and 150 fF a phase, and reads Kvco at the kept code at the vctrl
       of 8.0 GHz, 336, 329 and 356 MHz/V (``doc/runs.rst`` 1.48). The
       bandwidth row is still pending on the model's loop.
   * - V2
     - The model bench's C2 leaves out the 0.48 pF of tank varactors and
       wire on vctrl. With it, peaking at fast is 1.78 dB.
     - major
     - C2 includes the varactor and wire load in every calculation.
     - Built: the model bench's C2 holds the running oscillator's varactors,
       the pump's own load and the top level's wire, each from a block run
       (205, 209 and 15 fF at tt on the first cut, ``doc/runs.rst`` 1.52).
   * - V3
     - The model's Kvco is fitted from twelve closed cycles while the tank
       drifts, so it reads 149 against 206 MHz/V and the model stands
       125% from the whole loop.
     - major
     - Every model parameter from block runs at the corner; the comparison
       run starts where no node drifts.
     - *Not built yet* (``whole_loop_agreement``).
   * - V4
     - The settling run's oscillator uses the model's own fitted law, so a
       model with Kvco 30% wrong reads 7.2% at tt.
     - major
     - Parameters from block runs; the unit test compares against the
       circuit's own response.
     - *Not built yet* (``model_from_block_runs``).
   * - V5
     - The pump's incremental gain is 166 µA below 20 ps against 122 µA
       above 100 ps, with 7 to 8% of each pulse's charge 0.7 to 3 ns late.
     - major
     - Remove the tail's source; characterise with pulse trains of one sign.
     - Built: a small follower with a 2 pF dummy capacitor, and a detector
       whose pulse ends no longer move with the width. Gain spread 4.7 to
       7.8% and late charge 0.7 to 1.1% over the corners (rows
       ``cp_gain_spread`` and ``cp_late_charge``, ``doc/runs.rst`` 1.51). The
       model's pump does not follow the curve yet
       (``model_from_block_runs``).
   * - V6
     - The trim moves only the I pair against the Q pair, while the chains'
       I-to-Ib and Q-to-Qb skews spread 2.21 and 1.58 ps rms: 2.36 to 9.75°
       after trim over eight samples.
     - blocker
     - Three trim codes, each chain with its own 5-bit bank.
     - Built: three codes, four 5-bit banks (iq bench, rows
       ``iq_trimmed`` and ``iq_trimmed_corners``). Under mismatch it reads 0.95 to
       4.79° over 8 samples and misses (CI run of d2ca4b0, ``iq_trimmed``).
   * - V7
     - The sensor reads buffered taps outside the chop, 2.2° between two
       taps, which no trim removes.
     - blocker
     - The sensor sits on the outputs through a rotating crossbar.
     - Built: ``qpll_skew`` on the outputs, with a crossbar of four
       rotations (skew bench). Its open misses are listed as the rows
       ``skew_wrong_source`` (one decision at slow) and ``skew_residue_*``
       (``doc/failures.rst`` 17.8 and 17.10); ``skew_wrong_bank`` and
       ``skew_settle`` are met in the CI run of 9d45c55. At slow the
       crossbar's slow edges let each window read its other input's
       falling edge, and the residue is out of reach with a
       transmission-gate crossbar (three attempts each).
   * - V8
     - The loaded taps swing 0.17 to 0.97 V and the sensor's enable never
       rises at tt; the skew bench drove the sensor from an ideal source.
     - major
     - The taps go; the skew bench drives the sensor through real chains.
     - Built: the taps are gone, and the skew and skew_null benches
       drive the sensor through real chains from CML stages at every corner.
   * - V9
     - At tt both trim passes rail and their mean lands on 0, so
       ``iq_trimmed_corners`` passes while the trim does not work.
     - major
     - A railed pass is a failure, with rows of the project's own on the
       rail flags.
     - Built: rows ``iq_rail_passes``, ``iq_rail_passes_corners``,
       ``iq_bank_rails`` and ``iq_bank_rails_corners`` (iq bench), and the
       status bits and registers of every pass. One of eight samples rails
       a pass (``iq_rail_passes``, CI run of 9d45c55), none at the corners.
   * - V10
     - At slow the outputs swing only 0.23 to 0.93 V into 150 fF.
     - major
     - Outputs below 10% and above 90% of vdd, edges of at most 60 ps at
       slow.
     - Built: rows ``out_low``, ``out_high`` and ``out_edge`` (div2
       bench). The swing holds at every corner. The slow edge reads 58.6 ps
       at 9.2 GHz on the extracted block at the third attempt (CI run of
       9d45c55, ``doc/failures.rst`` 16.3).
   * - V11
     - merge_fingers adds every finger's junction areas to the merged
       device whatever net they are on, so 77 of 101 nets change.
     - minor
     - Junction areas and perimeters summed per net.
     - ``tests/test_merge_fingers.py`` compares per-net totals of the merged
       and extracted netlists. On the drawn block every net keeps its
       extracted total (i, ib, q and qb 5.32 pm² each, 5.92 before), and
       ``quad_layout_skew`` at tt moved from 0.330 to 0.336° (failure note
       12.10).
   * - V12
     - The iq bench clocks the comparator on its own 250 MHz clock, while
       the top level clocks it with clk through a synchroniser.
     - minor
     - Clock the sensor as the top level does, or cover the difference
       with the logic-timing run.
     - The iq bench clocks the sensor at 2 GHz with one ck pulse a
       step through the logic's own synchroniser, and states it. The bench
       iq_logic runs the top level's timing. On the schematic block it gave
       the same applied codes (``doc/runs.rst`` 1.30), and on the drawn
       block of commit cd73867 other codes at tt and slow (1.37). On the
       third-cut block the logic's timing takes C one code low at tt and
       slow and leaves 1.26 and 1.09° (1.46), which ``signoff/pending``
       lists as iq_trim_timing.
   * - V13
     - The search compares counts of windows of different length, so with
       the slow table it keeps a code 33.2 MHz off while another is 0.5 MHz
       off. 16 of 183 shifted tables fail.
     - major
     - Counts compared only within one window length, a fine count for the
       bracketing code, ties to the later trial.
     - Logic bench case ``search_shifts``: no search of 183 kept a code
       more than one fine step from the best (logic bench at tt, commit c44a4ee, model).
   * - V14
     - A reference lost during the search ends in a false cal_fail, and the
       sequencer never leaves its failed state.
     - major
     - A lost reference restarts the sequence from bias in every state and
       clears cal_fail.
     - Logic bench case ``ref_lost_search``: the search restarts from bias
       after the gap and keeps (2, 9), 0.7 MHz off, with no cal_fail.
   * - V15
     - When the reference returns, locked pulses high for 8 ns while the
       loop is unlocked.
     - major
     - The watchdog's acknowledge comes from the sequencer's flop that
       clears locked.
     - Logic bench case ``ref_lost_lock``: locked stays low from the loss
       at 3.57 µs to the relock at 7.02 µs. An Icarus test in
       ``tests/logic/tb_loop.sv`` fails on the former logic.
   * - V16
     - The worst search path ends at 27.9 µs against 30, and no case times
       it.
     - minor
     - Worst path timed by a logic bench case at every corner's table;
       windows and waits shortened.
     - Logic bench case ``worst_path``: 21.57, 24.51 and 23.50 µs at the tt,
       slow and fast tables (logic bench at tt, commit c44a4ee, model).
   * - V17
     - The stock flow's default front end stops at ``i--`` in the counter.
     - minor
     - The flow script uses the slang front end, with clk and fb as
       asynchronous groups.
     - Bench ``flow``, rows flow_violations, flow_setup and flow_hold: 0
       violations, 0.963 ns setup at slow and 0.103 ns hold at fast (flow
       bench, commit c44a4ee). Every path between clk and fb is bounded in
       place of a clock group, which in OpenSTA also drops the Gray bus
       limit (``doc/failures.rst`` 15.1).
   * - V18
     - The pump and ripple-capacitor faults rerun ten and model at every
       corner, about 25 minutes of CI.
     - major
     - Faults aimed at short rows of the project's own at tt alone.
     - The pump fault is a steering slip inside ``qpll_cp`` caught by the cp
       bench at tt, and the ripple-capacitor fault moves the linear model's
       peaking at tt (``model_linear``, about 2.4 CPU minutes). up_sign
       read −1 against 1 with the pump fault and peaking 4.98 against
       0.69 dB with the ripple fault (CI run of e5ebbf7, cp and
       model_linear benches at tt).
   * - V19
     - Pending rows that do not match their runs, and unbuilt covers
       missing from the pending list.
     - minor
     - Every pending row names its run and figure, and every unbuilt cover
       is listed.
     - ``signoff/pending`` against ``doc/runs.rst``.
   * - V20
     - The div2 bench loads the taps with 30 fF and fbclk with 8 fF.
     - minor
     - The next stages as loads.
     - Built: the div2 bench loads each output with 150 fF and a
       ``qpll_skew`` and fbclk with ``qpll_div16``.
   * - V21
     - ``make loop`` has no layout prerequisite, PYTHON_EXE is undefined, and
       two tests assert nothing useful.
     - minor
     - Prerequisites and variables fixed; the tests assert a figure.
     - ``make -n loop`` in a fresh clone builds the layout first.
       ``test_model_loop`` and ``test_iq_bench`` assert figures.
   * - V22
     - At slow process and −40 °C the div2 bench on the drawn block divides
       at no input frequency.
     - blocker
     - Chains and CML stages designed and checked at the crossings too.
     - Built: split-biased chains. The div2 bench at ss, −40 °C and
       1.14 V divides from 7.0 to 9.6 GHz with full swing (schematic,
       ``doc/runs.rst`` 1.28). ``make crossings`` runs the two crossings on
       the extracted block and has not been run (``crossings``).
   * - V23
     - The loop, spur and whole benches take their presets from a table
       typed per corner, so they cannot run at any other corner.
     - minor
     - Presets from the logic's search over the vco bench's table and the
       bench's own secant.
     - Built: loop and whole take the logic's kept code by d_cosim over the
       model fitted at the corner, ten and spur the table's nearest code,
       and all take vctrl from the law and their own secant. spur ran at
       slow process and −40 °C, where the top level has no operating point
       (``doc/runs.rst`` 1.54, ``doc/failures.rst`` 19.10).
   * - W1
     - A trim bank on the output slows its edge with the code, so the
       sensor's null moves by about 17% of every correction.
     - major
     - The bank loads a node ahead of the driver.
     - Built: the bank is on s2, ahead of the predriver. Code 31 moves
       the output's edge 0.4 ps at tt and 6.4 ps at slow on the schematic
       of the second cut, and 2.4 ps at tt and 12.6 ps at slow at 8 GHz
       input on the drawn block of the third cut, whose bank is larger
       (div2 bench, CI run of 9d45c55). The skew bench prints the nulls at vdd/2, −0.24, +0.13
       and −0.00 ps for A, B and C at tt (``doc/runs.rst`` 1.33).
   * - W2
     - A sensor window of 0.15 ps by device size alone loads each output
       with 120 to 140 fF.
     - major
     - A rotating crossbar over four small windows, the second pass in the
       reversing rotation.
     - Built: the rotating crossbar, with the second pass of each code
       in its reversing rotation. The two passes of A and B keep one sign
       without mismatch (``skew_residue_*``, ``doc/failures.rst`` 17.10).
       The plan's pair delay of about 1 ps is below the 18 ps floor that
       the switches' own junctions set in this kit, so the switches'
       mismatch stays 0.4 to 0.7 ps a pair.
   * - W3
     - With I at mid-code every chain carries 16 LSB of standing load, and
       a ±5 ps range fails some sample.
     - major
     - Banks hold each chain relative to the earliest one, ±7.5 ps on
       every code.
     - Built: the banks hold each chain relative to the earliest one,
       with saturation flags. The bank spans 15.1, 14.0 and 13.5 ps at tt,
       slow and fast on the extracted block (CI run of 9d45c55), about
       ±7.5 ps a code at tt. Logic bench cases at each code's range ends.
   * - W4
     - The bench targets come to 376 CPU minutes with faults, and the pump
       fault reran ten after every row.
     - major
     - The pump fault at a cp row at tt, the locked rows with loop, ten and
       iq first, the trim at a looser step bound.
     - The pump fault and row order are built, and the trim runs at a
       10 ps step bound, which gave the codes of a 2.5 ps run
       (``doc/runs.rst`` 1.29). An iq run takes 8 to 16 CPU minutes against
       the 6 of the plan (CI run of 9d45c55, ``doc/failures.rst`` 17.5),
       listed as iq_run_time.
   * - W5
     - Two more trim codes take the worst path to 30.5 µs.
     - minor
     - The search's windows or waits shortened to a worst path of at most
       28 µs with three codes.
     - Logic bench case ``worst_path`` with the three-code trim: 22.62,
       25.57 and 24.56 µs at the tt, slow and fast tables, within 28 µs
       (``doc/runs.rst`` 1.32).

6. Faults found after the reviews
=================================

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - Y1
     - At fast process, 125 °C and 1.26 V qpll_bias fed 350 µA, and band 0's
       top fell to 8.18 GHz.
     - minor
     - VCO current in two shares, self-biased and vmid/R.
     - vco_bias bench, row vco_bias_high.
