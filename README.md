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
ref 250M ─► refbuf ─┬─► pfd ─► cp ─► lpf ─vctrl─► vco ══► div2 ══► obuf ×4 ─► out_i out_q out_ib out_qb
                    │    ▲  └pd_err              ▲ ▲      ║          ▲ trim
                    │    │              band[2:0]│ │fine  ║          │
                    │    └── div16 ◄── fbbuf ◄───┼─┼──────╝   skew ◄─┘
                    │       fb 250M              │ dac           │ skew_hi
                    └─/4─► clk 62.5M ─► logic ◄──┴───────────────┘
bias ─► every block            coil: external pi model on the VCO tank
```

Every block is one hand-written SPICE subcircuit in `spice/`. The blocks and
their ports are listed below.

| Block | Ports | Function |
|---|---|---|
| qpll_vco | outp outn vctrl vfine band2 band1 band0 ibias vdd vss | NMOS cross-coupled LC VCO, drain-source varactors on vfine, tank varactors on vctrl, 3-bit cap_cmim bank |
| qpll_vco_plain | as qpll_vco | The same oscillator without drain-source varactors, for comparison |
| qpll_coil | outp outn ct vss | External coil, pi model whose series R follows `coil_q` |
| qpll_dac | code3 code2 code1 code0 vfine vdd vss | 4-bit rppd string with a switch tree |
| qpll_div2 | ckp ckn i ib q qb ibias vdd vss | CML divide-by-2, quadrature outputs |
| qpll_obuf | inp inn out trim3 trim2 trim1 trim0 vdd vss | CML-to-CMOS buffer with switched skew load |
| qpll_skew | i q ib rst chop ck skew_hi vdd vss | Rising-edge skew sensor with chopping and a StrongARM comparator |
| qpll_div16 | in fb vdd vss | TSPC divide-by-16 |
| qpll_refbuf | ref refo clk vdd vss | Reference squarer and divide-by-4 logic clock |
| qpll_pfd | ref fb en up upb dn dnb pd_err vdd vss | TSPC phase-frequency detector with lock sample |
| qpll_cp | up upb dn dnb vctrl ibias vdd vss | Current-steering charge pump |
| qpll_lpf | vctrl hold vmid vdd vss | Second-order rppd and cap_cmim filter with hold switch |
| qpll_bias | en ibias_vco ibias_div ibias_cp vmid vdd vss | vmid, pump current tracking the filter R, block currents |
| qpll_top | ref out_i out_q out_ib out_qb, logic nets, vdd vss | Analog top level |

## 2. Results

The figures below are schematic simulations with junction areas and
estimated wire loads. Each names its bench and corner. The runs are
`signoff sim signoff/qpll.toml BENCH --corner C` of this revision, except
where a note says otherwise. The lock rows at tt come from the CI run of
`signoff run`.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| VCO lowest frequency | ≤ 7.8 GHz | 7.375 | 7.274 | 7.462 | vco |
| VCO highest frequency | ≥ 8.2 GHz | 8.668 | 8.657 | 8.653 | vco |
| Least band overlap | ≥ 0 MHz | 308 | 302 | 304 | vco |
| Start-up ratio (own row) | ≥ 2 | 2.88 | 2.34 | 3.07 | vco |
| Kvco at the locked code (own row) | 175 to 375 MHz/V | 246 | 243 | 278 | vco |
| Fine span, coarse step | span ≥ 2 steps | 311, 148 MHz | 319, 163 MHz | 289, 132 MHz | vco |
| Device stress, any two terminals (own row) | ≤ 1.5 V | **1.71** | **1.63** | **1.79** | vco |
| Gate-oxide stress (own row) | ≤ 1.5 V | 1.46 | 1.39 | **1.51** | vco |
| VCO swing, drain-source varactors in | stretch | 1.88 Vpp | 1.77 Vpp | 1.90 Vpp | vco |
| VCO tuning range, varactors in | stretch | 16.1% | 17.4% | 14.8% | vco |
| VCO swing and range, no varactors | stretch | 2.27 Vpp, 11.0% | not run | not run | vco_plain |
| Divide-by-2 range | ≤ 7.8 and ≥ 8.2 GHz | 6.0 to 10.0 | **none** | 6.0 to 10.0 | div2 |
| Divide-by-2 margin (own row) | ≥ 9.2 GHz | 10.0 | **none** | 10.0 | div2 |
| Divide-by-16 range | ≤ 3.9 and ≥ 4.1 GHz | 2.0 to 7.0 | 2.0 to 6.0 | 2.0 to 7.0 | div16 |
| Pump up/down mismatch (own row) | ≤ 3% | 0.26 | 1.01 | 0.71 | cp |
| Lock on transistors, 50 ps step, 0.6 µs | ≤ 15 ps | 4.1 ps | stand-in not built | stand-in not built | loop |
| Start error, settled vctrl, analog power | | 50.1 ps, 0.752 V, 23.3 mW | | | loop |
| Count in lock, ten cycles | 0 | 0 | 0 | 0 | ten |
| Correction sign, ten cycles | 1 | 1 | 1 | 1 | ten |
| Phase error removed in ten cycles from 40 ps late, early | | 9.2, 12.7 ps | 7.7, 102.7 ps | 17.6, 16.5 ps | ten |
| Kvco in the top level at the lock point | | 201 MHz/V | 214 MHz/V | 257 MHz/V | ten |

Bold figures miss their row and are listed in `signoff/pending` with the
rest of what is not built: the model rows (bandwidth, peaking, jitter, lock
time, agreement), the spur, iq and power benches, the logic and its flow,
and three of the four planted faults. The slow-corner VCO figures come from a
run whose log had no per-code tuning lines yet, and vco_plain was run at tt
only. Phase noise is not estimated yet, so its stretch rows are unmeasured. The
slow corner's early ten-cycle run started 540 ps off instead of 40 ps,
because the divide-by-2 left its balanced start differently from the open
run. Its sign and count still hold, and the mend is listed. The analog power
of 23.3 mW is the whole top level in lock at tt without the logic, from the
loop run; the locked power row waits for the power bench.

![Lock at tt](doc/plots/lock_tt.png)

The linear loop with the plan's values gives 3.15 MHz of bandwidth and
0.71 dB of peaking at 250 MHz/V, and both rows hold for Kvco from 174 to
376 MHz/V (`python3 -m qpll.loopcalc`, model). The behavioural loop deck
`model/loop_beh.sp` agrees within 2%.

CPU time of one bench run at tt, on one core of this machine while seven
other simulations ran, is shown below.

| Bench | CPU time at tt |
|---|---|
| vco | 14.2 min |
| vco_plain | 1.9 min |
| div2 | 2.1 min |
| div16 | 1.9 min |
| cp | 4 s |
| skew | 5.3 min |
| ten | 22.5 min |
| loop | about 90 min (13 min of secant runs, 76 min closed) |

The plots in `doc/plots` are generated: `vco_tuning_tt.png` by
`make plots` from the vco bench's log, and `lock_tt.png` by the loop bench's
plot code (`make loop`), here from the tt waveform of the whole run above.

![VCO tuning at tt](doc/plots/vco_tuning_tt.png)

## 3. Use

The main job closes the transistor loop at the typical corner, prints its lock
figures and writes the lock-transient plot to `doc/plots/lock_tt.png`:

    make loop

The tests run the measurement library's unit tests, then `signoff run` on
every configuration in `signoff/`, then print `signoff/pending`:

    make test

One bench runs at one corner with `make BENCH CORNER=tt` (vco, vco_plain,
div2, div16, cp, skew, ten). CI runs `bash .ci/run`, which installs the Python
packages that the project imports and calls `make test`.

## 4. Tools

The project needs the EDA tools of its machine on PATH: ngspice 45 with the
IHP SG13G2 kit under `$PDK_ROOT`, OpenVAF, and the sign-off command
`signoff`. `signoff` is the project's sign-off. Its last line gives the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`, which CI prints.
Python 3.11 with numpy, matplotlib and pytest runs the measurement code.

## 5. Documents

- `doc/design_review.rst` holds the review findings and the run that covers each.
- `doc/failures.rst` holds the design failures met, with cause and fix.
- `signoff/qpll.limits.toml` is the locked copy of the specification's limits.
