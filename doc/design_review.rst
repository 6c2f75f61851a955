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
     - cp bench ``icp_r_v``; vco bench Kvco rows. Model rows bandwidth and
       peaking are *not built yet*.
   * - R3
     - A loop run of 0.6 µs from a 50 ps error settles only if vctrl and C1 are
       preset within a few millivolts.
     - major
     - The loop bench presets vctrl and C1 by a secant of short open-loop runs
       of the same top netlist.
     - loop bench (``lock_error_ps``, ``vctrl_preset_v``); the run with a
       10 mV preset error is *not built yet*.
   * - R4
     - Coarse search with a narrow fine span leaves 8.0 GHz up to 92 MHz from
       the kept code and vctrl outside the window.
     - major
     - Fine span at least twice the coarse step, best code kept, repeat in the
       neighbouring band, cal_fail on two fine steps.
     - vco bench ``fine_span_mhz`` and ``coarse_step_mhz``; the logic case is
       *not built yet*.
   * - R5
     - A lock count tolerance of one in 128 accepts most of the window, and a
       lost reference is not seen.
     - major
     - Logic clock from the reference, pd_err sample in the detector, exact
       windows.
     - pd_err is built in qpll_pfd; the logic bench cases are *not built yet*.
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
       untrimmed. The listed case with one chain's duty 1% long leaves
       5.88° after trim at tt and stays listed (``iq_duty_case``).
   * - R8
     - The iq trim at the logic's own timing and a 256-point VCO sweep blow the
       CI time budget.
     - major
     - One decision per code in the iq bench, one continued transient for the
       VCO sweep.
     - vco bench CPU time in the README; the iq bench is *not built yet*.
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
     - model row lock_time, *not built yet*.
   * - R11
     - The jitter budget left out the filter resistor.
     - minor
     - Added, about 325 fs in total.
     - model row jitter, *not built yet*.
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
     - *Still open*. The run that measures the vctrl needed by a code kept at
       one end at the other end is not built yet.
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
     - *Not built yet*. The vco and vco_plain benches still print the first
       cut's figures.
   * - T2
     - Kvco at the upper window edge is 107 MHz/V at slow, so bandwidth falls
       below 2 MHz after drift.
     - major
     - Tank varactor bias on the steep part of the C-V curve.
     - *Not built yet*. The spur bench's open runs at the window edges print
       Kvco of 32 to 39 MHz/V at 0.85 V at every corner, which confirms the
       finding.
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
     - *Not built yet*.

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
     - *Not built yet*.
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
