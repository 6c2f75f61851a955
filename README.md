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
ref 250M ─► refbuf ─┬─► pfd ─► cp ─► lpf ─vctrl─► vco ══► quad: div2 ═► cml ×2 ═► chains ×4 ─► out_i out_q out_ib out_qb
                    │    ▲  └pd_err              ▲ ▲           ║                  │ taps     ▲ trim
                    │    │              band[2:0]│ │fine       ║ fbclk            ▼          │
                    │    └── div16 ◄─────────────┼─┼───────────╝               skew ──skew_hi┘
                    │       fb 250M              │ dac                            │
                    └─/4─► clk 62.5M ─► logic ◄──┴────────────────────────────────┘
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
| qpll_quad | ckp ckn out_i out_q out_ib out_qb fbclk ti tq tib tqb trim4..trim0 ibias vdd vss | Quadrature block, drawn by `layout/qpll_quad.py`: divide-by-2, two CML stages, four chains, taps |
| qpll_div2 | ckp ckn i ib q qb ibias vdd vss | CML divide-by-2, quadrature outputs |
| qpll_cml | inp inn outp outn nbias vdd vss | CML gain stage, one for each pair, with its own tail |
| qpll_obuf | in out tap fb trim3 trim2 trim1 trim0 vdd vss | AC-coupled inverter chain with switched skew load, tap and feedback buffer |
| qpll_skew | ti tq tib tqb rst chop ck skew_hi vdd vss | Rising-edge skew sensor on the taps: two NAND windows, chopping and a StrongARM comparator |
| qpll_div16 | in fb vdd vss | TSPC divide-by-16 |
| qpll_refbuf | ref refo clk vdd vss | Reference squarer and divide-by-4 logic clock |
| qpll_pfd | ref fb en up upb dn dnb pd_err vdd vss | TSPC phase-frequency detector with lock sample |
| qpll_cp | up upb dn dnb vctrl ibias vdd vss | Current-steering charge pump |
| qpll_lpf | vctrl hold vmid vdd vss | Second-order rppd and cap_cmim filter with hold switch |
| qpll_bias | en ibias_vco ibias_div ibias_cp vmid vdd vss | vmid, pump current tracking the filter R, block currents |
| qpll_top | ref out_i out_q out_ib out_qb, logic nets, vdd vss | Analog top level |
| qpll_ctrl | clk rst_n fb skew_hi pd_err, register port; band fine hold pfd_en bias_en trim chop skew_rst locked lol cal_fail | Sequencer, band search, lock detect, watchdog, two-pass trim, registers |

## 2. Results

The whole transistor loop takes over 30 minutes a corner, so two runs stand
in for it at every corner. The `loop` bench runs the settling run, with the
transistor detector, pump, filter, bias and reference buffer and the
oscillator and dividers as the model's Verilog-A block, fitted from twelve
closed cycles of the whole top level in the same bench. The `ten` bench runs
the whole top level for ten reference cycles each way, started in lock.

The table below gives every row at every corner. Unless a cell says model,
the figure is a schematic simulation with junction areas and estimated wire
loads. Every figure comes from the CI run of `signoff run` on commit
7c650da (bench named in the last column), except where a note says
otherwise. Bold figures miss their row and stand in `signoff/pending`.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| VCO lowest frequency | ≤ 7.8 GHz | 7.375 | 7.274 | 7.462 | vco |
| VCO highest frequency | ≥ 8.2 GHz | 8.668 | 8.657 | 8.653 | vco |
| Least band overlap | ≥ 0 MHz | 308 | 302 | 304 | vco |
| Start-up ratio (own row) | ≥ 2 | 2.88 | 2.34 | 3.07 | vco |
| Kvco at the locked code (own row) | 175 to 375 MHz/V | 246 | 243 | 278 | vco |
| Device stress (own row) | ≤ 1.5 V | **1.71** | **1.63** | **1.79** | vco |
| Gate-oxide stress (own row) | ≤ 1.5 V | 1.46 | 1.39 | **1.51** | vco |
| Divide-by-2 range, quadrature block | ≤ 7.8 and ≥ 8.2 GHz | 7.0 to 9.6 | 7.0 to 9.6 | 7.0 to 9.6 | div2 |
| Divide-by-2 margin (own row) | ≥ 9.2 GHz | 9.6 | 9.6 | 9.6 | div2 |
| Untrimmed duty, no mismatch | | 50.3% | 50.8% | 50.5% | div2 |
| Divide-by-16 range | ≤ 3.9 and ≥ 4.1 GHz | 2.0 to 7.0 | 2.0 to 6.0 | 2.0 to 7.0 | div16 |
| Pump up/down mismatch (own row) | ≤ 3% | 0.26 | 0.99 | 0.71 | cp |
| DAC settling into vfine, half a code | | 319 ns | 420 ns | 242 ns | cp |
| Reference spur at the outputs | ≤ −42 dBc | −94.5 | −89.4 | −103.5 | spur |
| Lock on the settling run, 50 ps and 6 MHz step | ≤ 15 ps | 7.5 | 11.4 | 0.8 | loop |
| Model agreement, worse of two | ≤ 20% | 13.5 | 10.2 | **26.5** | loop |
| Count in lock, ten cycles | 0 | 0 | 0 | 0 | ten |
| Correction sign, ten cycles | 1 | 1 | 1 | 1 | ten |
| Bandwidth | 2 to 5 MHz | **6.79** | 3.90 | **8.44** | model |
| Peaking | ≤ 1.5 dB | 1.05 | 0.58 | 1.06 | model |
| Integrated jitter, 10 kHz to 100 MHz, estimate | ≤ 1.5 ps | 0.204 | 0.205 | 0.174 | model |
| Lock time from reset, with the logic | ≤ 30 µs | 15.9 | 15.3 | 15.3 | model |
| Logic bench failures, cases | 0, ≥ 5 | 0, 14 | | | logic |
| Unknown outputs after reset | 0 | 0 | | | logic |

The model's bandwidth misses at tt and fast because Kvco at the code that
the search keeps is 452 and 521 MHz/V, over the 375 MHz/V of the loop design,
and the pump's gain near lock (153 and 184 µA, from the detector run) is
above its DC current. The tank varactors' slope is the cause, and the second
cut of the VCO is later work. The agreement at fast misses after three
recorded attempts (26.5%, from 38.7% before the pump was characterised at
the lock point; `doc/failures.rst` 9.6): the transistor loop settles faster
than the fitted model between cycles 20 and 40. The iq, power and flow rows
have no bench yet and are listed, as are the drawn quadrature block and its
layout fault. The vco
figures come from the vco bench in its CI form, the band ends and the codes
around 8.0 GHz, which gave the full sweep's figures at tt (`doc/runs.rst`
1.9).

The jitter estimate by source at tt is VCO 0.120 ps, pump and detector
0.132 ps, filter resistor 0.078 ps and dividers and buffers 0.061 ps, with
the reference at a −150 dBc/Hz floor adding 0.083 ps beside the total
(model bench, estimate from the schematic's sensitivities and noise).

![Phase noise by source at tt](doc/plots/phase_noise_tt.png)

The ten-cycle runs correct both ways at every corner. From 40 ps late and
40 ps early the loop removes 13.2 and 8.8 ps at tt, 10.2 and 7.1 ps at slow
and 21.2 and 16.2 ps at fast. The two directions differ mainly by the
frequency error that each window carries from its open preset (at tt 0.79
and 0.73 MHz fast, printed by the bench), which moves fb earlier by 3.9 and
3.7 ps over ten cycles. Without it the loop removes about 9.2 and 12.5 ps
at tt, against 8.8 ps for a linear loop with the first loop's 123 µA and
201 MHz/V. The twelve closed cycles of the loop bench see a Kvco of 149, 171
and 236 MHz/V at tt, slow and fast. Where the late window moves the wrong
way, as with the planted swap of the pump's inputs, the bench prints a sign
of -1 and stops: the count row then has no figure and fails too.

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

The whole IP drew 25.7 mW of analog power in lock at tt (ten bench), within
the 36 mW row but over the 24 mW stretch row. The power by block at tt is
shown below against the plan's table. The quadrature block's figures are
from the div2 bench at tt, and the rest is the difference from the ten
bench's total.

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

The last CI run, on commit becf734, took 55 minutes of wall time on 8
cores (1 minute of unit tests, 33 for the rows, then 20 for the three
planted faults, each of which signoff reruns two corners at a time); the
run of 7c650da that the results table names took 53. Each run's time in
the becf734 run is shown below: CPU time as the command benches print it,
and wall time for the decks and the logic bench, with up to eight
simulations sharing the machine.

| Bench | tt | slow | fast | Kind |
|---|---|---|---|---|
| vco | 7.8 min | 6.2 min | 8.2 min | wall |
| vco_plain | 4.2 min | 3.8 min | 4.0 min | wall |
| div2 | 1.8 min | 1.6 min | 1.7 min | wall |
| div16 | 4.0 min | 3.8 min | 4.1 min | wall |
| cp | 1.0 min | 1.0 min | 0.9 min | wall |
| spur | 1.5 min | 1.2 min | 1.8 min | CPU |
| ten | 23.1 min | 20.1 min | 19.4 min | CPU |
| loop | 25.0 min | 24.1 min | 23.0 min | CPU |
| model | 7.1 min | 6.8 min | 7.3 min | CPU |
| logic | 4.3 min wall, once | | | wall |
| Fault reruns: ten, model, logic | 11.3, 6.4, 3.4 min | 10.4, 6.2 min | 9.9, 6.0 min | CPU, wall for logic |

ten at tt and slow is over its plan target of 20 CPU minutes, within the 35
allowed under load; loop at tt is at its 25. The top level costs about 10 CPU seconds
a simulated nanosecond, with a 2.5 ps step bound, so ten's two windows of
ten cycles and their presets, about 120 ns, set its time (`doc/runs.rst`
1.8 and 1.10).

The plots in `doc/plots` are generated: `vco_tuning_tt.png` by `make plots`
from the vco_table bench's log, `lock_settling_tt.png` by the loop bench
(`make settling-plot`), `phase_noise_tt.png` by the model bench
(`make noise-plot`) and `lock_whole_tt.png` by the whole loop (`make loop`).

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
128 codes of the oscillator; its log gives the logic bench's tuning tables
and the least fine step of every band. The vco bench in CI runs the band
ends and the codes either side of 8.0 GHz only, which hold every vco row
because the fine tuning falls monotonically in each recorded full sweep.

The tests run the measurement library's unit tests, then `signoff run` on
every configuration in `signoff/`, then print `signoff/pending`:

    make test

One bench runs at one corner with `make BENCH CORNER=tt` (vco, vco_plain,
div2, div16, cp, skew, iq, spur, ten, model, logic, and quad for the drawn
block). `make layout` draws the quadrature block, extracts it and gathers
its fingers back into the schematic's devices, and every bench that holds
the block simulates that netlist. `make iq-logic` runs the trim at the
logic's own 62.5 MHz timing and `make iq-duty-case` the duty case of review
item R7, both at tt, and `make layout-plot` redraws
`doc/plots/quad_layout.png`. CI runs `bash .ci/run`, which installs the Python
packages that the project imports and calls `make test`.

## 4. Tools

The project needs the EDA tools of its machine on PATH: ngspice 45 with the
IHP SG13G2 kit under `$PDK_ROOT`, OpenVAF, KLayout with its Python module,
Magic and netgen, and the sign-off command `signoff`. `signoff` is the project's sign-off. Its last line gives the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`, which CI prints.
Python 3.11 with numpy, matplotlib and pytest runs the measurement code.
The logic bench needs Icarus Verilog (iverilog, vvp) and ngspice's d_cosim.

## 5. Documents

- `doc/design_review.rst` holds the review findings and the run that covers each.
- `doc/failures.rst` holds the design failures met, with cause and fix.
- `doc/runs.rst` records the runs outside CI, failures too.
- `doc/datasheet.rst` is the datasheet.
- `signoff/qpll.limits.toml` is the locked copy of the specification's limits.
