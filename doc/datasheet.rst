.. -------------------------------------------------------------------------
.. datasheet.rst  qpll quadrature clock generator datasheet
.. -------------------------------------------------------------------------

==========================================
qpll 4.0 GHz quadrature clock generator
==========================================

1. Design
=========

qpll locks an 8 GHz NMOS LC oscillator to a 250 MHz reference with an
integer-N charge-pump loop (N = 32) and divides it by two in a CML latch pair
to give I, Q, Ib and Qb at 4.0 GHz. Each phase is buffered to CMOS levels and
drives a 150 fF clock spine. A TSPC divide-by-16 on a fifth buffer closes the
loop through a TSPC phase-frequency detector, a current-steering pump and a
passive second-order filter. The process is IHP SG13G2 with its thin-oxide
sg13_lv devices, rppd resistors and cap_cmim capacitors.

The loop values are those of the table below. The pump current is vmid
across four rppd units of the kind that make the filter's R, so Icp·R is
2.25 vmid and follows the supply, not the resistor corner. The values were
chosen from the oscillator's Kvco at the kept code, 320 to 370 MHz/V over
the corners, for a bandwidth of 2.5 to 4 MHz. C2 on vctrl holds the
filter's 1.73 pF, the tank varactors (about 400 fF), the pump's own load
(about 65 fF) and wiring.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value at tt
   * - Pump current Icp
     - 120 µA (102 and 144 µA at slow and fast)
   * - Filter R, C1
     - 11.5 kΩ (nine 1.25 kΩ units), 66.9 pF
   * - C2 on vctrl, with varactors, pump and wiring
     - 2.21 pF
   * - Kvco at the kept code
     - 323 MHz/V
   * - Bandwidth, peaking, phase margin
     - 3.32 MHz, 0.67 dB, 66°
   * - Control window
     - 0.35 to 0.85 V

The loop figures are the model bench's at tt (``doc/runs.rst`` 1.60). Over
the corners the bandwidth is 3.21 to 3.71 MHz and the peaking 0.60 to
0.73 dB, and at tt both rows hold for Kvco from 0.63 to 1.51 times the
measured value. At slow a lock point in the window's upper part, where
Kvco is lowest, gives a bandwidth under 2 MHz: Kvco falls to 182 MHz/V
there, and at slow both rows hold only down to 0.65 times the kept
code's 333 MHz/V (model bench, ``doc/runs.rst`` 1.60).

The pump is driven by the detector with a reset overlap of 158 ps at tt.
Trains of pulses of one sign through the detector give an incremental gain
within 5.8% of its mean from 5 to 100 ps of phase error at tt (4.7 and 7.9%
at slow and fast), and under 1.1% of each pulse's charge arrives more than
0.7 ns after it (cp bench, ``doc/runs.rst`` 1.51 and 1.56).

2. Oscillator
=============

2.1 Topology
------------

The core is an NMOS cross-coupled pair (152 µm a side) with a 2.5 mA tail
source on each side and a 1.2 pF cap_cmim Cs from each source to vss.
Inversion-mode sg13_lv_nmos varactors (rfmode=1, ten 32 µm devices a side)
sit between drain and source of each core device, coupled through 3 pF on
both sides, so that vfine alone sets their bias. They set the fine bands
inside the coarse bands of a 3-bit binary cap_cmim bank. Two groups of
AC-coupled tank varactors take vctrl, one with its gates held at vdd and one
at 0.76 vdd, so that their C-V curves add into a straight slope over the
0.35 to 0.85 V window. The fine DAC is a string of 1 kΩ rppd units whose taps
run from 0.125 to 0.667 vdd, over the drain-source varactors' steep region.
The coil is an external pi model (``qpll_coil``) of 0.8 nH differential, whose
series R follows its Q. The oscillator draws 5.1 to 5.6 mA with its
reference and DAC, 6.4 mW at tt (vco bench, ``doc/runs.rst`` 1.48).

The vco and vco_plain benches feed the oscillator's reference 200 µA. In
qpll_top it comes from qpll_bias in two shares: one from the self-biased
reference, which rises with temperature and keeps the pair's gain at slow,
and one of vmid across rppd, which is flat in temperature. They give
204 µA at tt, 203 µA at slow and 217 µA at fast, and 153 to 293 µA over
the 27 crossings of process, supply and temperature (DC runs of the
schematic, ``doc/runs.rst`` 1.60). Where the current is largest, at fast
process, 125 °C and 1.26 V, the top of band 0 is 8.259 GHz with coil Q 10
and 8.200 GHz with Q 12 (vco_bias bench, schematic with the extracted
block, ``doc/runs.rst`` 1.60).

2.2 Changes from the published K-band design
--------------------------------------------

The oscillator follows "A low-phase-noise wide-tuning-range K-band VCO"
(0.18 µm CMOS, MOS varactors between drain and source of the cross-coupled
pair), section "Proposed VCO". The changes are listed below.

.. list-table::
   :header-rows: 1

   * - Item
     - Published design
     - qpll
     - Reason
   * - Supply
     - 0.6 V
     - 1.2 V ± 5%
     - The PHY's supply. The tank swings about vdd, so a tail source fits
       under each side and the bias can set the current.
   * - Frequency
     - 20.53 to 24.68 GHz
     - 7.25 to 8.64 GHz over the bands and corners
     - An 8 GHz tank divided by two gives 4 GHz quadrature.
   * - Varactors
     - accumulation MOS (ratio 3.3)
     - inversion-mode sg13_lv_nmos with rfmode=1
     - The kit's MOS varactor stops a transient above 50 °C, so the thin-oxide
       transistor serves as the varactor.
   * - Drain-source varactor drive
     - control voltage on the varactor directly
     - vfine from a 4-bit rppd DAC, AC-coupled on both sides
     - vfine sets the fine band while the pump moves only vctrl.
   * - Source node
     - source inductor
     - 1.2 pF Cs to vss with a tail source per side
     - Without Cs the source is a small parasitic and the pair does not start
       at coil Q of 10. Cs is the smallest that keeps the start-up ratio at 2
       at slow.
   * - Coil
     - on-chip, Q 18.6 at 24 GHz
     - external pi model, Q 10 to 12 at 8 GHz
     - The kit has no inductor model, and the coil sits outside the drawn
       block.

2.3 Tuning
----------

The table below gives the oscillator on the drawn quadrature block's load at
each corner with 200 µA into its reference (vco bench, schematic,
``doc/runs.rst`` 1.48; the same figures in 1.60). Kvco is taken at
the code nearest 8.0 GHz with vctrl at vmid, which is the code that the band
search keeps, over 50 mV segments of the control window.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Range, GHz
     - 7.258 to 8.527
     - 7.253 to 8.644
     - 7.247 to 8.381
   * - Least band overlap, MHz
     - 343
     - 340
     - 333
   * - Least fine span, largest coarse step, MHz
     - 306, 139
     - 317, 158
     - 283, 119
   * - Least fine step, MHz
     - 16.9
     - 9.2
     - 23.3
   * - Kvco at the lock point, MHz/V
     - 336
     - 329
     - 356
   * - Kvco over the window, MHz/V
     - 217 to 350
     - 182 to 349
     - 220 to 361
   * - Start-up ratio, least of five codes
     - 2.47
     - 2.06
     - 2.76

2.4 Swing, noise and the drain-source varactors
-----------------------------------------------

In the published design the drain-source varactors enlarge the swing. Here
they reduce it, at equal tail current and a centre frequency 0.5% apart
(vco and vco_plain benches, schematic, ``doc/runs.rst`` 1.48 and 1.50).

.. list-table::
   :header-rows: 1

   * - Figure at tt (slow, fast)
     - With the varactors
     - Without
   * - Swing, Vppd
     - 1.69 (1.61, 1.72)
     - 2.17 (2.03, 2.32)
   * - Source swing over drain swing
     - 0.140 (0.130, 0.151)
     - 0.120 (0.111, 0.129)
   * - Tuning range
     - 16.1% (17.5, 14.5)
     - 10.3% (11.2, 9.4)
   * - Phase noise at 1 MHz, estimate, dBc/Hz
     - −111.3 (−109.8, −110.8)
     - −109.2 (−109.4, −109.6)

The source swings only 0.13 to 0.15 of the drain, under the quarter to a
third that the Colpitts-like feedback needs, because a smaller Cs drops the
start-up ratio below 2 at slow. Each device's switching current enters its
source, and the share that returns through the varactor path flows back into
its own drain, so the tank receives less of the fundamental current and the
current-limited swing falls. With this coil and inversion-mode devices at
8 GHz the feedback does not raise the swing (``doc/failures.rst`` 19.1). The
varactors add the fine tuning path, which widens the range by 6 points, and
the phase noise estimate is 0.2 to 2 dB lower with them.

The phase noise is estimated from twenty charge kicks in one transient, read
against a second transient without kicks, and ``.noise`` at eight points of
the cycle. ngspice has no periodic noise analysis and its devices are silent
in a transient, so the figures are estimates.

3. Jitter estimate
==================

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the integrated jitter is an estimate, and the model bench
prints it as one. It is made at each corner from the schematic as follows.

- The VCO's impulse sensitivity comes from 20 charge kicks of 7.5 fC spread
  over one cycle of a running qpll_vco at the locked code, each in its own
  stretch of one transient. Its noise sources come from ``.noise`` at eight
  bias points of the cycle, plus the coil's loss.
- The pump's noise comes from ``.noise`` of qpll_cp with both switches on,
  counted only for the reset overlap of each reference cycle.
- The filter resistor's thermal noise uses the fitted R.
- The dividers, buffers and detector edges contribute the noise of each
  switching node, found by ``.noise`` with the node and its input held at
  mid-swing, divided by the edge's slope.

Each source is taken through its own transfer function of the linear loop
fitted at the corner and integrated from 10 kHz to 100 MHz at the outputs.
The reference is taken as noiseless, and its contribution at an assumed
floor of −150 dBc/Hz is printed beside the total. The figures by source are
in the README's results.

4. Quadrature
=============

4.1 Block and chains
--------------------

The drawn block qpll_quad holds the divide-by-2, one CML stage for each
pair, and four equal output chains with their feedback buffers. Every chain
carries the same feedback buffer, and only the I chain's drives the
divide-by-16. A chain is four AC-coupled inverting stages. The first three
are split-biased: the NMOS gate is recentred from the stage's own output
and the PMOS gate sits on a local mirror bias, so each stage keeps its
overdrive at slow process and −40 °C, where a stage biased at its own trip
point lost its gain. The driver (40/70 µm) is recentred from the output.

Each chain has its own 5-bit binary cap_cmim bank, switched by NMOS, on the
node ahead of the predriver (s2), so the output's edge rate moves little
with the code. Code 0 is the fastest, and a larger code delays its phase.
Each bank is placed beside its predriver, which keeps the wire on s2 short,
and its capacitors (1.5 to 6.05 µm squares) are sized for the step on the
drawn block.

The figures below come from the CI run of 9d45c55 on the extracted block
(div2 and quad benches), with 8.0 GHz from the tank's source impedance, and
each output loaded with 150 fF and the sensor.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - I/Q error, untrimmed, drawn block alone (quad)
     - 0.43°
     - 0.55°
     - 0.40°
   * - Lowest output high level, to 9.2 GHz input (div2)
     - 101.8%
     - 98.5%
     - 102.1%
   * - Highest output low level, to 9.2 GHz input (div2)
     - −1.0%
     - 1.6%
     - −1.2%
   * - Slowest 10 to 90% edge, to 9.2 GHz input (div2)
     - 34.0 ps
     - 58.6 ps
     - 24.7 ps
   * - Bank step, mean of 31 (div2)
     - 0.488 ps
     - 0.451 ps
     - 0.435 ps
   * - Bank span, code 0 to 31 (div2)
     - 15.1 ps
     - 14.0 ps
     - 13.5 ps
   * - Quadrature block power (div2)
     - 23.8 mW
     - 19.0 mW
     - 28.3 mW

The edge meets its 60 ps at slow with 1.4 ps to spare, and bank code 31
slows it to 64.1 ps at 8.0 GHz input, which no row judges. A signed code
reaches about ±7.5 ps. Single steps at the binary carries reach 0.70 to
0.85 ps at tt (``doc/failures.rst`` 16.7). The block measures 405.3 by
107.7 µm and carries 1361 fF of extracted wiring, 31.4 fF on each s2 and
20.4 fF on each output. At the two crossings of the plan (slow process at
−40 °C and fast process at 125 °C, 1.14 V) the block divides from 7.0 to
9.6 GHz with edges of 53.8 and 34.4 ps (``doc/runs.rst`` 1.41). At slow
process and −40 °C fbclk does not drive the divide-by-16: its swing is too
small there, the divide-by-16 does not divide and the loop cannot lock
(``doc/failures.rst`` 20.2).

.. image:: plots/quad_layout.png

4.2 Skew sensor
---------------

The sensor qpll_skew sits on the four outputs. A crossbar of transmission
gates hands the outputs to four rising-edge windows in one of four
rotations. In rotation r, window g takes phase g+r as its first input and
phase g+r+1 as its second, in the order I, Q, Ib, Qb, so every output
drives the same switches in every rotation. A window is low from the
rising edge of its first input to the rising edge of its second, and its
two-pole rppd and cap_cmim filter gives level V0 to V3. Each filter drives
its own input device of a preamplifier, whose current the condition select
steers to the plus or the minus load, and a StrongARM comparator clocked by
ck decides between them. The conditions are given below.

.. list-table::
   :header-rows: 1

   * - sel
     - Condition
     - Plus
     - Minus
     - skew_hi at rotation 0
   * - 0
     - A
     - V0 + V1
     - V2 + V3
     - Ib early against I
   * - 1
     - B
     - V1 + V2
     - V3 + V0
     - Qb early against Q
   * - 2
     - C
     - V0 + V2
     - V1 + V3
     - the Q pair early against the I pair

Rotation 2 reverses A and B, and rotation 1 reverses C, while an error of
a window, filter, the preamplifier or the comparator keeps its sign. rst
stops the comparator and shorts the filters' second capacitors together
for its whole length, and their first capacitors only for its first
0.5 ns, so that each first capacitor leaves reset on its own window's
waveform. sel, rot and the codes change only while rst is high (at least
2 ns).

4.3 Trim
--------

The logic sets three signed codes in turn: A (Ib against I), B (Qb against
Q) and C (the Q pair against the I pair). Each code is one 5-bit successive
approximation in each of the two rotations that reverse its condition, and
the mean of the two passes is applied. A pass that ends at −16 or +15 is a
rail failure, flagged in the status register. The four bank codes hold
each chain's position against the earliest one, with m = −min(0, A, C,
B + C): I at m, Ib at m + A, Q at m + C and Qb at m + B + C, saturating at
0 and 31 with their own flag. A step of the search raises rst for one clk,
takes the comparator's decision at the first clk edge after its release
through the two-flop synchroniser, and lasts 5 clk, so the trim takes
151 clk (2.42 µs).

The results are given below (iq bench, CI run of 9d45c55, extracted block
with the schematic sensor and the logic's own trim module in Icarus). The
bench runs the trim at a 2 GHz clock with one decision a step and 6.5 ns
of settling, where the top level allows 16 ns. On the block and sensor of
commit cd73867 the logic's own timing gave other codes at tt and slow
(``doc/runs.rst`` 1.37), so the fast trim is an estimate of the trim at
the logic's timing, not a copy of it. The row at the logic's own timing
comes from the block and sensor of commit 465d5b0 (``doc/runs.rst`` 1.46),
where that timing took C one code low at both corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - 8 samples at tt
   * - I/Q error, untrimmed
     - 0.43°
     - 0.55°
     - 0.40°
     - 0.92 to 5.16°
   * - I/Q error after the bench's 2 GHz trim
     - 0.43°
     - 0.96°
     - 1.00°
     - **0.58 to 3.56°**
   * - I/Q error after the trim at the logic's own timing
     - 1.26°
     - 1.09°
     - not run
     - not run
   * - Duty, worst output, untrimmed
     - 49.12%
     - 49.12%
     - 49.44%
     - 48.95 to 49.11%
   * - Passes at a rail
     - 0
     - 0
     - 0
     - **0 to 1 (1 sample)**
   * - Bank codes saturated
     - 0
     - 0
     - 0
     - 0

Under mismatch the trimmed error misses the specification's 1.5° in five of
eight samples, two of them by less than 0.06°. The two passes of a code
differ by up to 21 steps, so the sensor's own error under mismatch is
several picoseconds. The skew_null bench puts what the two passes leave at
−2.16 to 2.07 ps on the three conditions, where the plan allows a few
hundredths, because the crossbar switches' own mismatch does not cancel. A
transmission-gate crossbar cannot bring its pair delay below about 18 ps in
this PDK, against the 1 ps that the plan's figure needs
(``doc/failures.rst`` 17.10). The sensor decides right at one step either
side at tt and fast and misses one decision of condition A in rotation 2 at
slow (skew bench, 17.8). At slow the window inputs rise over about 80 ps
behind the crossbar, so each window also reads its other input's falling
edge, condition A reads part of Q's skew, and a chain's duty moves the
null. Its filters settle within half a step in 8.1, 9.4 and 7.5 ns at tt,
slow and fast on a one-period mean, it draws 271 to 444 µW, and it loads
each output with 18 to 25 fF.

5. Control logic
================

5.1 Start-up and calibration
----------------------------

The logic qpll_ctrl runs on clk, the reference divided by four (62.5 MHz).
After reset it holds vctrl at vmid, waits 64 clk for the bias, and searches
the band and fine codes by counting both edges of fb. The coarse bits are
decided on 28-clk windows with the fine code at mid-code, and the codes are
compared only on 64-clk fine counts, so a coarse count never keeps a code.
The code with the smallest fine error is kept, and a tie goes to the later
trial. When every fine decision went one way, the fine search is repeated
once in the neighbouring band, or in the lower half of the same band when
the coarse count decided the band's upper half. A fine reading of one count
passes, two or three counts are confirmed by a 96-clk count, and the code
fails calibration (cal_fail, with hold kept asserted) at four fine or five
confirming counts. The logic then releases hold, enables the detector, and
declares lock after 64 clean pd_err samples and two exact 32-clk windows.
The skew trim runs last.

The count step at 8.0 GHz for each window is given below.

.. list-table::
   :header-rows: 1

   * - Window
     - Length
     - Step a count at 8.0 GHz
   * - Coarse
     - 28 clk
     - 35.7 MHz
   * - Fine
     - 64 clk
     - 15.6 MHz
   * - Confirming
     - 96 clk
     - 10.4 MHz
   * - Lock detect
     - 32 clk
     - exact count of 128 fb cycles

The wait after a fine code change is 35 clk (31 clk after the count's
synchroniser, 496 ns), against 420 ns of DAC settling into vfine at slow
(cp bench). A change of band alone waits 6 clk.

A watchdog clocked by fb clears locked and sets lol when clk has not
toggled for 16 fb cycles. A lost reference restarts the sequence from the
bias wait in every state when restart is enabled, and clears cal_fail and
the trim. locked stays low when the reference returns, until the loop has
locked again.

5.2 Lock time
-------------

Lock time from the end of reset is given below, from the logic bench around
the behavioural loop at each corner's recorded tuning table (cases
``nominal_*`` and ``worst_path``, ``signoff sim`` of the logic bench at tt, CI run of d2ca4b0, model). The worst path holds the
oscillator 41.7 MHz below the target once the coarse bits are decided, which
forces the fine count of the bracketing code, the lower-half search, code 0
and the confirming count, and then acquires from a code 41.7 MHz off. The
trim sets three codes of two 5-bit passes each, 30 steps of 5 clk and one
clk to apply the result (151 clk). The specification's limit is 30 µs, and
the plan keeps the worst path within 28 µs.

.. list-table::
   :header-rows: 1

   * - Step
     - tt
     - slow
     - fast
     - tt worst
     - slow worst
     - fast worst
   * - Bias and search, to the release of hold
     - 8.14 µs
     - 9.76 µs
     - 8.14 µs
     - 18.38 µs
     - 18.38 µs
     - 18.38 µs
   * - Acquisition and lock detect
     - 1.23 µs
     - 1.34 µs
     - 1.17 µs
     - 1.82 µs
     - 4.77 µs
     - 3.76 µs
   * - Trim
     - 2.42 µs
     - 2.42 µs
     - 2.42 µs
     - 2.42 µs
     - 2.42 µs
     - 2.42 µs
   * - Total
     - 11.79 µs
     - 13.52 µs
     - 11.73 µs
     - 22.62 µs
     - 25.57 µs
     - 24.56 µs

Over the recorded tuning tables shifted by −150 to +150 MHz in 5 MHz steps
(183 searches) no search kept a code more than one fine step from the best
(case ``search_shifts``). One fine step is the kept band's span over 15
codes, 19 to 29 MHz in these tables. Because a count is one off either way,
a code up to about 52 MHz from the target can pass calibration, which is at
the loop's reach at slow (Kvco times 0.25 V, about 50 MHz).

5.3 Registers
-------------

The register block has a 5-bit address and 8-bit data, written and read on
clk. Signed codes read in two's complement, extended to 8 bits. Addresses
0x18 to 0x1F read 0. The map is given below.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Fields
   * - 0x00
     - CONTROL
     - bit 0 restart_en (reset 1), bit 1 recal (pulse, reads 0), bit 2
       override_en, bit 3 trim_en (reset 1)
   * - 0x01
     - STATUS
     - bit 0 locked, bit 1 lol (write 1 to clear), bit 2 cal_fail, bit 3
       trimmed, bit 4 a trim pass ended at a rail, bit 5 a bank code
       saturated, bit 6 ref_lost_seen (write 1 to clear), bit 7 search busy
   * - 0x02
     - BAND_OVR
     - bits 2:0 band used when override_en is set (reset 4)
   * - 0x03
     - FINE_OVR
     - bits 3:0 fine code used when override_en is set (reset 8)
   * - 0x04
     - CODES
     - bits 3:0 fine, bits 6:4 band in use
   * - 0x05 to 0x07
     - TRIM_A, TRIM_B, TRIM_C
     - applied signed trim codes (Ib against I, Qb against Q, Q pair
       against I pair)
   * - 0x08, 0x09
     - COUNT_LO, COUNT_HI
     - last count in fb cycles (fine window 256 at 8.0 GHz, lock window 128)
   * - 0x0A
     - SEQUENCER
     - bits 2:0 state: bias 0, search 1, acquire 2, trim 3, track 4, fail 5
   * - 0x0B to 0x10
     - PASS_A0, PASS_A1, PASS_B0, PASS_B1, PASS_C0, PASS_C1
     - signed result of each trim pass
   * - 0x11
     - PASS_RAIL
     - bits 5:0 rail flags of the passes C1, C0, B1, B0, A1, A0
   * - 0x12
     - BANK_RAIL
     - bits 3:0 saturation of the bank codes Qb, Ib, Q, I as applied
   * - 0x13 to 0x16
     - BANK_I, BANK_Q, BANK_IB, BANK_QB
     - bits 4:0 bank code of each chain
   * - 0x17
     - SENSOR
     - bits 1:0 skew_rot, bits 3:2 skew_sel, bit 4 skew_rst

The status register reads locked and lol through the clk synchroniser,
while the locked and lol ports follow the watchdog directly.

5.4 Implementation
------------------

The logic is synthesised from its SystemVerilog by Yosys's slang front end
and placed and routed by the stock OpenROAD flow (``flow/``, ``make flow``)
at the kit's slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) standard-cell
corners with a 5% derate on cells and nets. clk is constrained at 16 ns
and fb at 4 ns. Every path between the two clocks is bounded by one fb
period with no hold check, and the Gray-coded count that crosses into clk
by half an fb period. The results are given below (``signoff sim`` of the flow bench, commit c44a4ee, routed layout with
the flow's own extraction).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Standard cells
     - 2410
   * - Route and antenna violations
     - 0
   * - Worst setup slack, slow
     - 0.963 ns
   * - Worst hold slack, fast
     - 0.103 ns

LVS of the logic is not run, because the flow's ``make lvs`` compares
nothing on this kit as installed.
