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
     - Rising-edge toggles ahead of the XOR, chopped offsets.
     - skew bench; the iq bench is *not built yet*.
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
     - Hand runs of the detector with fb 1 ns early and 1 ns late gave pd_err
       high at tt, slow and fast; no committed bench repeats them yet. The
       logic bench cases, fb early and the VCO 0.25% fast, are *not built
       yet*.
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
     - Logic and its stopped-reference case *not built yet*.
   * - S5
     - The fine search never tries code 0, so a target in band 0 ends at code
       1 and the repeat in the neighbouring band never starts.
     - major
     - The repeat starts when every fine decision went the same way and the
       smallest error exceeds one fine step, whichever code was kept.
     - Logic and its band-0 case *not built yet*.
