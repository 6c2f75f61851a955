# qpll: 4.0 GHz quadrature clock generator

qpll is transistor-level clocking IP on IHP SG13G2 for the PHY of a wide
stacked-memory interface. An integer-N charge-pump PLL locks an 8 GHz NMOS LC
VCO to a 250 MHz reference (N = 32). The VCO carries inversion-mode MOS
varactors between drain and source of each cross-coupled device, which add a
second tuning path and Colpitts-like feedback. A CML divide-by-2 makes I, Q,
Ib and Qb at 4.0 GHz, and CML-to-CMOS buffers drive each into a 150 fF clock
spine. The supply is 1.2 V ± 5% and the temperature range is −40 to 125 °C.

## 1. Block diagram

```
ref 250M ─► refbuf ─┬─► pfd ─► cp ─► lpf ─vctrl─► vco ══► quad: div2 ═► cml ×2 ═► chains ×4 ─┬─► out_i out_q out_ib out_qb
                    │    ▲  └pd_err              ▲ ▲           ║            trim ×4 ▲       ▼
                    │    │              band[2:0]│ │fine       ║ fbclk              │     skew ─ skew_hi
                    │    └── div16 ◄─────────────┼─┼───────────╝                    │       ▲ rot sel rst
                    │       fb 250M              │ dac                              │       │
                    └─/4─► clk 62.5M ─► logic ◄──┴──────────────────────────────────┴───────┘
bias ─► every block            coil: external pi model on the VCO tank
```

Every analog block is one hand-written SPICE subcircuit in `spice/`, and
the logic is SystemVerilog in `rtl/`. The blocks and their ports are listed
below.

| Block | Ports | Function |
|---|---|---|
| qpll_vco | outp outn vctrl vfine band2 band1 band0 ibias vdd vss | NMOS cross-coupled LC VCO, drain-source varactors on vfine, tank varactors on vctrl, 3-bit cap_cmim bank |
| qpll_vco_plain | as qpll_vco | The same oscillator without drain-source varactors, for comparison |
| qpll_coil | outp outn ct vss | External coil, pi model whose series R follows `coil_q` |
| qpll_dac | code3 code2 code1 code0 vfine vdd vss | 4-bit rppd string with a switch tree |
| qpll_quad | ckp ckn out_i out_q out_ib out_qb fbclk trim_i4..trim_i0 trim_q4..trim_q0 trim_ib4..trim_ib0 trim_qb4..trim_qb0 ibias vdd vss | Quadrature block, drawn by `layout/qpll_quad.py`: divide-by-2, two CML stages, four chains with their trim banks |
| qpll_div2 | ckp ckn i ib q qb ibias vdd vss | CML divide-by-2, quadrature outputs |
| qpll_cml | inp inn outp outn nbias vdd vss | CML gain stage, one for each pair, with its own tail |
| qpll_obuf | in out fb trim4 trim3 trim2 trim1 trim0 vdd vss | AC-coupled split-biased inverter chain with a 5-bit trim bank ahead of its driver, and a feedback buffer |
| qpll_skew | out_i out_q out_ib out_qb rot1 rot0 sel1 sel0 rst ck skew_hi vdd vss | Rising-edge skew sensor on the outputs: rotating crossbar, four windows and filters, condition select and a StrongARM comparator |
| qpll_div16 | in fb vdd vss | TSPC divide-by-16 |
| qpll_refbuf | ref refo clk vdd vss | Reference squarer and divide-by-4 logic clock |
| qpll_pfd | ref fb en up upb dn dnb pd_err vdd vss | TSPC phase-frequency detector with lock sample |
| qpll_cp | up upb dn dnb vctrl ibias vdd vss | Current-steering charge pump |
| qpll_lpf | vctrl hold vmid vdd vss | Second-order rppd and cap_cmim filter with hold switch |
| qpll_bias | en ibias_vco ibias_div ibias_cp vmid vdd vss | vmid, pump current tracking the filter R, block currents |
| qpll_top | ref out_i out_q out_ib out_qb, logic nets, vdd vss | Analog top level |
| qpll_ctrl | clk rst_n fb skew_hi pd_err, register port; band fine hold pfd_en bias_en trim_i trim_q trim_ib trim_qb skew_rot skew_sel skew_rst locked lol cal_fail | Sequencer, band search, lock detect, watchdog, three-code trim, registers |

## 2. Results

The whole transistor loop takes over 30 minutes a corner, so two runs stand
in for it at every corner. The `loop` bench runs the settling run, with the
transistor detector, pump, filter, bias and reference buffer and the
oscillator and dividers as the model's Verilog-A block, fitted from twelve
closed cycles of the whole top level in the same bench. The `ten` bench runs
the whole top level for ten reference cycles each way, started in lock.

The table below gives every row at every corner. Unless a cell says model,
the figure is a schematic simulation with junction areas and estimated wire
loads, with the quadrature block extracted from its drawn layout. Every
figure comes from the CI run of `signoff run` on commit 1e755ec (bench
named in the last column), except the quadrature block's, the sensor's and
the trim's rows, which come from the CI run of 9d45c55 (section 2.1), and
where a note says otherwise. Bold figures miss their row and stand in `signoff/pending`.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| VCO lowest frequency | ≤ 7.8 GHz | 7.375 | 7.274 | 7.462 | vco |
| VCO highest frequency | ≥ 8.2 GHz | 8.668 | 8.657 | 8.653 | vco |
| Least band overlap | ≥ 0 MHz | 308 | 302 | 304 | vco |
| Start-up ratio (own row) | ≥ 2 | 2.88 | 2.34 | 3.07 | vco |
| Kvco at the locked code (own row) | 175 to 375 MHz/V | 246 | 243 | 278 | vco |
| Device stress (own row) | ≤ 1.5 V | **1.71** | **1.63** | **1.79** | vco |
| Gate-oxide stress (own row) | ≤ 1.5 V | 1.46 | 1.39 | **1.51** | vco |
| Divide-by-2 range, quadrature block, extracted | ≤ 7.8 and ≥ 8.2 GHz | 7.0 to 9.6 | 7.0 to 9.6 | 7.0 to 9.6 | div2 |
| Divide-by-2 margin (own row), extracted | ≥ 9.2 GHz | 9.6 | 9.6 | 9.6 | div2 |
| Output low and high level, to 9.2 GHz (own rows), extracted | ≤ 10%, ≥ 90% of vdd | −0.96, 101.83 | 1.63, 98.53 | −1.18, 102.05 | div2 |
| Output edge, 10 to 90%, to 9.2 GHz (own row), extracted | ≤ 60 ps | 34.0 | 58.6 | 24.7 | div2 |
| Trim bank step at tt (own row), extracted | ≤ 0.5 ps | 0.488 | | | div2 |
| Drawn block I/Q error, untrimmed, extracted | ≤ 1.5° | 0.43 | 0.55 | 0.40 | quad |
| I/Q error after the bench's 2 GHz trim, no mismatch, extracted block | ≤ 1.5° | 0.43 | 0.96 | 1.00 | iq |
| I/Q error after the trim at the logic's own timing, no mismatch, extracted block | ≤ 1.5° | 1.26 | 1.09 | not run | iq_logic (`doc/runs.rst` 1.46) |
| I/Q error after trim, 8 mismatch samples | ≤ 1.5° | **0.58 to 3.56** | | | iq |
| Trim passes at a rail (own rows) | 0 | 0, samples **0 to 1** | 0 | 0 | iq |
| Bank codes saturated (own rows) | 0 | 0, samples 0 | 0 | 0 | iq |
| Duty, worst output, untrimmed | 47.5 to 52.5% | 49.12 | 49.12 | 49.44 | iq |
| Duty, 8 mismatch samples | 47.5 to 52.5% | 48.95 to 49.11 | | | iq |
| Sensor wrong decisions at one step, bank codes and sources (own rows) | 0 | 0, 0 | 0, **1** | 0, 0 | skew |
| Sensor settling after rst, one-period mean (own row) | ≤ 10 ns | 8.13 | 9.38 | 7.50 | skew |
| Sensor power (own row) | ≤ 600 µW | 350 | 271 | 444 | skew |
| Residue of each code's two passes, 8 samples (own rows) | ±0.065 ps | **−2.16 to 2.07** | | | skew_null |
| Divide-by-16 range | ≤ 3.9 and ≥ 4.1 GHz | 2.0 to 7.0 | 2.0 to 6.0 | 2.0 to 7.0 | div16 |
| Pump up/down mismatch (own row) | ≤ 3% | 0.26 | 0.99 | 0.71 | cp |
| DAC settling into vfine, half a code | | 319 ns | 420 ns | 242 ns | cp |
| Reference spur at the outputs | ≤ −42 dBc | −94.5 | −89.4 | −103.5 | spur |
| Lock on the settling run, 50 ps and 6 MHz step | ≤ 15 ps | 7.5 | 9.4 | 0.7 | loop |
| Model agreement, worse of two | ≤ 20% | 14.7 | 17.0 | **26.4** | loop |
| Count in lock, ten cycles | 0 | 0 | 0 | 0 | ten |
| Correction sign, ten cycles | 1 | 1 | 1 | 1 | ten |
| Bandwidth | 2 to 5 MHz | **5.69** | **5.04** | **8.40** | model |
| Peaking | ≤ 1.5 dB | 0.69 | 0.84 | 1.05 | model |
| Integrated jitter, 10 kHz to 100 MHz, estimate | ≤ 1.5 ps | 0.200 | 0.230 | 0.174 | model |
| Lock time from reset, with the logic | ≤ 30 µs | 15.9 | 15.9 | 15.3 | model |
| Logic bench failures, cases | 0, ≥ 5 | 0, 14 | | | logic |
| Unknown outputs after reset | 0 | 0 | | | logic |

The model's bandwidth misses at every corner because Kvco at the code that
the search keeps is 362, 346 and 519 MHz/V, at or over the 375 MHz/V of the
loop design, and the pump's gain near lock is above its DC current. With
the drawn block in place the search keeps other codes than before, and the
slow corner moved from 3.90 to 5.04 MHz. The tank varactors' slope is the
cause, and the second cut of the VCO is later work. The agreement at fast misses after three
recorded attempts (26.4%, from 38.7% before the pump was characterised at
the lock point; `doc/failures.rst` 9.6): the transistor loop settles faster
than the fitted model between cycles 20 and 40. The power and flow rows have no bench yet and are
listed. The trimmed I/Q error meets its row at every corner without
mismatch, but under mismatch the sensor's own error is several
picoseconds, the two passes of a code differ by up to 24 steps, five of
eight samples rail a pass, and the trim leaves 0.95 to 4.79° (sections 16
and 17 of `doc/failures.rst`). The vco
figures come from the vco bench in its CI form, the band ends and the codes
around 8.0 GHz, which gave the full sweep's figures at tt (`doc/runs.rst`
1.9).

The jitter estimate by source at tt is VCO 0.133 ps, pump and detector
0.120 ps, filter resistor 0.070 ps and dividers and buffers 0.055 ps, with
the reference at a −150 dBc/Hz floor adding 0.074 ps beside the total
(model bench, estimate from the sensitivities and noise of the schematic
with the extracted quadrature block). The plot below is from the earlier
schematic run.

![Phase noise by source at tt](doc/plots/phase_noise_tt.png)

The ten-cycle runs correct both ways at every corner. From 40 ps late and
40 ps early the loop removes 11.4 and 8.5 ps at tt, 12.6 and 4.9 ps at slow
and 17.1 and 14.7 ps at fast. In the run of 7c650da, on the schematic
block, the two directions differed mainly by the
frequency error that each window carries from its open preset (at tt 0.79
and 0.73 MHz fast, printed by the bench), which moves fb earlier by 3.9 and
3.7 ps over ten cycles. Without it the loop removes about 9.2 and 12.5 ps
at tt, against 8.8 ps for a linear loop with the first loop's 123 µA and
201 MHz/V. The twelve closed cycles of the loop bench see a Kvco of 149, 171
and 236 MHz/V at tt, slow and fast. Where the late window moves the wrong
way, as with the pump's inputs swapped in qpll_top (recorded run 1.10),
the bench prints a sign of -1 and stops: the count row then has no figure
and fails too.

![Settling run at tt](doc/plots/lock_settling_tt.png)

The whole transistor loop at tt (`make loop`, commit 876632b, schematic,
6809 s CPU) settled from a 50 ps step to 1.66 ps over the last 20 of 150
reference cycles, and to 7.53 ps with the preset 10 mV off
(`make loop-preset-error`, 6654 s CPU). Its phase error crossed zero after
about 29 cycles, undershot to -6 ps and was back within 1.7 ps by cycle 80.
The model from the same start (`make loop-compare`) falls more slowly and
stays near -10 ps, 125% apart over the whole settling: its Kvco of
149 MHz/V from the loop bench's twelve closed cycles is below the 206 MHz/V
of the whole run's own open-loop preset step, and the whole run also tracks
the open-loop drift (vctrl settled 5.5 mV above its preset). This stands in
`signoff/pending` as `whole_loop_agreement`, and `doc/runs.rst` holds the
runs.

![Whole loop at tt](doc/plots/lock_whole_tt.png)

The whole IP drew 26.5 mW of analog power in lock at tt (ten bench, CI run
of 1e755ec, extracted quadrature block), within the 36 mW row but over the
24 mW stretch row. The power by block at tt is shown below against the
plan's table, from the run of 7c650da on the schematic block (25.7 mW). The
quadrature block's figures are from the div2 bench at tt, and the rest is
the difference from the ten bench's total. In the later run the
quadrature block drew 17.9 mW (div2 bench) and the skew sensor 0.51 mW
(iq bench).

| Block | Budget | Measured at tt |
|---|---|---|
| Divide-by-2 | 4.1 mW | 4.0 mW |
| CML gain stages and their bias | 2.4 mW | 2.4 mW |
| Inverter chains and taps | 6.0 mW | 10.2 mW |
| Feedback buffer and dummies | part of 1.5 mW | 0.7 mW |
| VCO, divide-by-16, reference buffer, skew sensor, PFD, pump, bias, DAC | 9.5 mW | 8.4 mW |
| Logic | 1.0 mW | not measured |
| Total | 23.0 mW | 25.7 mW without the logic |

The chains take 4.2 mW over their budget because the four 150 fF loads
alone take 3.5 mW at 4 GHz.

The CI run of commit 093ad0b (`bash .ci/run` on a clean clone with
`../shared` beside it, an empty HOME and an otherwise idle machine with 8
cores) took 82.9 minutes of wall time, over the 60 that CI may take
(listed in `signoff/pending` as ci_wall_time; `doc/runs.rst` 1.64): unit
tests and the layout first, then the rows, then the faults, each aimed at
a short row at tt. Each run's time is shown below: CPU time as the command
benches print it, and wall time for the decks, the logic benches and the
flow (from each run's files), with up to eight runs sharing the machine.

| Bench | tt | slow | fast | Kind |
|---|---|---|---|---|
| vco | 16.2 min | 14.2 min | 15.9 min | CPU |
| vco_plain | 11.3 min | 10.5 min | 10.2 min | CPU |
| vco_bias | | | 4.8 min, at 125 °C and 1.26 V | wall |
| div2 | 7.5 min | 6.5 min | 7.0 min | wall |
| div16 | 2.0 min | 2.1 min | 2.5 min | wall |
| cp | 2.7 min | 2.9 min | 2.5 min | wall |
| skew | 14.3 min | 14.1 min | 14.4 min | wall |
| skew_null | 5.1 to 6.7 min a sample | | | wall |
| spur | 2.4 min | 2.2 min | 2.8 min | CPU |
| iq | 13.4 min, samples 14.0 to 15.3 | 10.5 min | 18.5 min | CPU |
| ten | 25.3 min | 29.1 min, two transients | 23.1 min | CPU |
| loop | 34.5 min | 34.9 min | 29.7 min | CPU |
| model | 6.8 min | 6.9 min | 6.8 min | CPU |
| model_linear | 3.7 min | | | CPU |
| logic | 9.3 min wall, once | | | wall |
| logic_trim | 1.7 min wall, once | | | wall |
| flow | 8.8 min wall, once | | | wall |

The iq runs are the longest rows after ten and loop: the trim's 30 steps
take 8.5 ns each (`doc/runs.rst` 1.37), and the sensor triples the block's
CPU time, so a run takes 10 to 19 CPU minutes against the 6 of the plan
(CI run of 093ad0b) (listed in `signoff/pending` as iq_run_time).

The plots in `doc/plots` are generated: `vco_tuning_tt.png` by `make plots`
from the vco_table bench's log, `lock_settling_tt.png` by the loop bench
(`make settling-plot`), `phase_noise_tt.png` by the model bench
(`make noise-plot`), `lock_whole_tt.png` by the whole loop (`make loop`)
and `quad_layout.png` by the layout script (`make layout-plot`).

### 2.1 The CI run of 9d45c55

The CI run of commit 9d45c55 (`bash .ci/run` on a clean clone, on an
otherwise idle machine with 8 cores) gave SIGNOFF PASS on qpll_quad and
SIGNOFF OPEN on qpll, with every failing row on the pending list. It took
56 minutes of wall time (3353 s), within the 60 that CI may take. The
quadrature rows above come from it. Its other figures that moved or are new
are given below (schematic with the extracted block unless marked model or
flow).

| Row | Limit | Figure over tt, slow and fast | Bench |
|---|---|---|---|
| Model agreement | ≤ 20% | 17.4, **29.0**, **27.1** | loop |
| Bandwidth, model | 2 to 5 MHz | **5.69, 5.04, 7.73** | model |
| Peaking, model | ≤ 1.5 dB | 0.69 to 0.85 | model |
| Lock time from reset, model | ≤ 30 µs | 12.26 to 13.36 | model |
| Lock on the settling run | ≤ 15 ps | 7.23, 9.11, 0.85 | loop |
| Count and sign, ten cycles | 0, 1 | 0, 1 at every corner | ten |
| Analog power in lock, ten cycles | | 31.9, 27.2, 37.1 mW | ten |
| Logic bench failures, cases | 0, ≥ 5 | 0, 21 | logic |
| Trim cases of the logic bench, failures (own row) | 0 | 0 | logic_trim |
| Worst-path lock time, logic bench | ≤ 28 µs (plan) | 22.62, 25.57, 24.56 | logic |
| Route violations, flow | 0 | 0 | flow |
| Setup slack at slow, hold slack at fast, flow | ≥ 0 ns | 0.985, 0.104 | flow |
| Reference spur | ≤ −42 dBc | −94.5, −89.4, −103.5 | spur |

The three planted faults of qpll were caught: the pump's steering slip read
an up sign of −1, the ripple capacitor four times its area 4.98 dB of
linear peaking, and the trim's second pass without its inversion 32
failures of the logic bench's trim cases. The drawn block's fault read 3.50
to 3.75° against 1.5°. The model's agreement at slow moved from 19.7% to
29.0% with the chains' third cut, and the cause has not been traced. The
analog power in lock rose to 31.9 mW at tt with the wider drivers (the
quadrature block alone 23.7 mW, div2 bench), and the power bench with the
logic is not built yet.

### 2.2 The loop's second cut

The oscillator, the pump and detector, the loop filter and the benches'
presets changed after the runs above, and the rows below supersede the
table's. They come from the CI run of b180d0a (schematic with the extracted
block, `doc/runs.rst` 1.59) unless marked. That run took 76.8 minutes,
and its settling runs of 300 cycles missed the lock rows at tt and slow.
The settling run now lasts 600 cycles, and the rows marked 1.60 come from
runs after the bias block's change of the oscillator's current
(`doc/runs.rst` 1.60), which the CI run of 36e9b30 repeated figure for
figure (`doc/runs.rst` 1.61, 78.5 minutes, rc 0).

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| VCO lowest and highest frequency | ≤ 7.8, ≥ 8.2 GHz | 7.258, 8.527 | 7.253, 8.644 | 7.247, 8.381 | vco |
| Band 0's top with qpll_bias, fast process, 125 °C, 1.26 V, coil Q 10 (own row) | ≥ 8.2 GHz | | | 8.259 | vco_bias (`doc/runs.rst` 1.60) |
| Kvco at the lock point (own row) | 175 to 375 MHz/V | 335 | 329 | 356 | vco |
| Kvco over the window (own rows) | 175 to 375 MHz/V | 217 to 350 | 182 to 349 | 220 to 361 | vco |
| Start-up ratio, least of five codes (own row) | ≥ 2 | 2.46 | 2.06 | 2.76 | vco |
| Device stress (own row) | ≤ 1.5 V | **1.65** | **1.57** | **1.71** | vco |
| Gate-oxide stress (own row) | ≤ 1.5 V | **1.60** | **1.53** | **1.66** | vco |
| Swing with and without the drain-source varactors | | 1.68, 2.17 V | 1.61, 2.03 V | 1.72, 2.32 V | vco, vco_plain |
| Phase noise at 1 MHz, estimate, with and without | | −109.0, −107.2 | −108.2, −106.9 | −109.7, −108.4 dBc/Hz | vco, vco_plain |
| Pump gain spread, 5 to 100 ps (own row) | ≤ 10% | 5.81 | 4.69 | 7.91 | cp (`doc/runs.rst` 1.56) |
| Bandwidth | 2 to 5 MHz | 3.32 | 3.21 | 3.71 | model (1.60) |
| Peaking | ≤ 1.5 dB | 0.67 | 0.60 | 0.73 | model (1.60) |
| Integrated jitter, estimate | ≤ 1.5 ps | 0.146 | 0.197 | 0.122 | model (1.60) |
| Lock time from reset | ≤ 30 µs | 13.87 | 12.26 | 18.29 | model (1.60) |
| Reference spur | ≤ −42 dBc | −92.6 | −88.6 | −92.5 | spur (1.60) |
| Count and sign, ten cycles | 0, 1 | 0, 1 | 0, 1 | 0, 1 | ten (1.60) |
| Lock on the settling run of 600 cycles | ≤ 15 ps | 1.96 | 1.81 | 4.38 | loop (1.60) |
| Model agreement | ≤ 20% | 2.38 | 5.59 | **23.07** | loop (1.60) |

The bandwidth now meets its row at every corner, because the oscillator's
Kvco is measured at the kept code on the drawn block's load and the loop
was set from it: Icp stays at 120 µA, R is 11.5 kΩ and C1 66.9 pF, with C2
on vctrl holding the varactors' and the pump's load (datasheet, section
1). The drain-source varactors still lower the swing (`doc/failures.rst`
19.1). The analog power in lock was 31.7, 26.3 and 37.6 mW (ten bench,
`doc/runs.rst` 1.60).

## 3. Use

The main job closes the whole transistor loop at one corner (tt unless
`CORNER` is given) for 0.6 µs, prints its lock figures and writes the
lock-transient plot to `doc/plots/lock_whole_tt.png`. It takes about two
hours of CPU and is recorded in `doc/runs.rst`. `make loop-preset-error`
runs it with the preset 10 mV off:

    make loop

`make loop-compare` then runs the model, as the loop bench at the same
corner fitted it (`make settling-plot`), from the whole run's start and
prints its agreement over the whole settling. `make vco-table` sweeps all
128 codes of the oscillator at `CORNER` and writes the logic bench's tuning
table for that corner (`tests/cases/vco_tuning_CORNER.log`, through
`make tuning-case`), and its log gives the least fine step of every band.
The vco bench in CI runs the band ends and the codes either side of 8.0 GHz
only, which hold every vco row because the fine tuning falls monotonically
in each recorded full sweep. Both oscillator benches then estimate the
phase noise at the kept code from charge kicks and `.noise`. The loop, ten,
whole and spur benches choose their codes at the corner they run at, from
the logic's search (loop, whole) or the nearest code of a tuning table they
measure (ten, spur), so they also run at a crossing (`--at temp=-40`).

The tests run the measurement library's unit tests, then `signoff run` on
every configuration in `signoff/`, then print `signoff/pending`:

    make test

One bench runs at one corner with `make BENCH CORNER=tt` (vco, vco_plain,
vco_bias, div2, div16, cp, skew, skew_null, iq, spur, ten, model, model_linear, logic,
logic_trim, and quad
for the drawn block). `make flow` takes the logic through the stock
OpenROAD flow into `build/flow` and prints its violations and slack. `make layout` draws the quadrature block, extracts it and gathers
its fingers back into the schematic's devices, and every bench that holds
the block simulates that netlist. `make iq-logic` runs the trim at the
logic's own 62.5 MHz timing and `make iq-duty-case` the duty case of review
item R7, both at tt, `make crossings` runs the div2 bench at slow process and
−40 °C and at fast process and 125 °C (both 1.14 V), and `make layout-plot` redraws
`doc/plots/quad_layout.png`. The source and control tables of the two sensor
testbenches are generated from their segment plans by
`python3 -m qpll.skew_stimulus`, and a unit test fails when a deck differs
from its plan. CI runs `bash .ci/run`, which installs the Python
packages that the project imports and calls `make test`.

## 4. Tools

The project needs the EDA tools of its machine on PATH: ngspice 45 with the
IHP SG13G2 kit under `$PDK_ROOT`, OpenVAF, KLayout with its Python module,
Magic and netgen, and the sign-off command `signoff`. `signoff` is the project's sign-off. Its last line gives the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`, which CI prints.
Python 3.11 with numpy, matplotlib and pytest runs the measurement code.
The logic bench needs Icarus Verilog (iverilog, vvp) and ngspice's d_cosim.
The logic's flow needs the stock OpenROAD flow under `$FLOW_HOME` with its
Yosys, whose built-in slang front end reads the SystemVerilog. LVS of the
logic is not run, because the flow's `make lvs` fails as installed: on
ihp-sg13g2 it printed "LVS not supported on this platform" and exited 0
without a comparison (`doc/failures.rst` 15.4).

## 5. Documents

- `doc/design_review.rst` holds the review findings and the run that covers each.
- `doc/failures.rst` holds the design failures met, with cause and fix.
- `doc/runs.rst` records the runs outside CI, failures too.
- `doc/datasheet.rst` is the datasheet.
- `signoff/qpll.limits.toml` is the locked copy of the specification's limits.
