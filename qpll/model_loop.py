# ---------------------------------------------------------------------------
# model_loop.py  behavioural loop in ngspice, logic by d_cosim
# ---------------------------------------------------------------------------
"""Behavioural loop of qpll in ngspice, with or without the logic.

    run_loop(params, folder, stop_s, *, logic=False, codes=(band, fine),
             vctrl=None, c1=None, phase_s=0.0, freq_offset_hz=0.0,
             case=None) -> LoopResult

Without the logic the codes are fixed, the detector is enabled from the
start, the filter starts at vctrl and c1 (default vmid), fb starts phase_s
late against the reference and the reference runs freq_offset_hz off.
With the logic the run is a cold start from reset, and ``case`` (a Case)
sets the deviations of a logic bench case.

The reference, oscillator and detector are Verilog-A blocks in model/,
compiled by OpenVAF into the run folder together with the logic, which
iverilog compiles from rtl/. The tuning table and law, pump, filter, hold
switch, lock sample (pd_err) and skew sensor come from ModelParams. Every
run has its own folder and one ngspice process on one thread.
"""

import dataclasses
import math
import os
import re
import resource
import shutil
import subprocess
from pathlib import Path
from typing import Optional

import numpy as np

from qpll import loopcalc, measure
from qpll.model_params import BANDS, FINE_CODES, ModelParams

ROOT = Path(__file__).resolve().parent.parent
MODEL_DIR = ROOT / "model"
RTL_DIR = ROOT / "rtl"
VERILOG_A = ("qpll_ref", "qpll_osc", "qpll_pfd")
LOGIC = "qpll_ctrl"

# ---------------------------------------------------------------------------
# Deck constants
# ---------------------------------------------------------------------------

SHARPNESS = 20            # edge shape of the reference and fb
REF_DELAY = 1e-9          # first rising reference edge, s
HOLD_OHM = 2e3            # hold switch, the two 0.5 um devices of qpll_lpf
RELEASE_S = 50e-9         # end of the reset pulse at the start of a cold start
DIGITAL_DELAY = 1e-12     # XSPICE gates and bridges, instead of their 1 ns
# d_cosim steps back a third of its delay after an output, which must stay
# above the 1 ps tick of the logic's timescale or the shim reports a time
# reversal.
COSIM_DELAY = 10e-12
SAMPLER_DELAY = 100e-12   # skew comparator and lock sample clock to output
# A cold start with the logic needs the phase to a few ps and runs 30 us; a
# run without it is compared with transistors to well under a ps.
RELTOL = {False: 1e-4, True: 1e-3}
TIMEOUT_S = 1800          # wall-clock guard against a hung ngspice

# Digital nodes on the ports of qpll_ctrl, in port order; buses MSB first
PHASES = ("i", "q", "ib", "qb")
ADDRESS_BITS = 5
REGISTER_PORT = ([f"reg_addr{bit}" for bit in range(ADDRESS_BITS - 1, -1, -1)]
                 + [f"reg_wdata{bit}" for bit in range(7, -1, -1)]
                 + ["reg_we"])
CTRL_INPUTS = ["clk", "rst_n", "fb_d", "skew_hi", "pd_err"] + REGISTER_PORT
BUSES = {"band": 3, "fine": 4, **{f"trim_{phase}": 5 for phase in PHASES},
         "skew_rot": 2, "skew_sel": 2, "reg_rdata": 8}
CTRL_OUTPUTS = ([f"band{bit}" for bit in range(2, -1, -1)]
                + [f"fine{bit}" for bit in range(3, -1, -1)]
                + ["hold", "pfd_en", "bias_en"]
                + [f"trim_{phase}{bit}" for phase in PHASES for bit in range(4, -1, -1)]
                + [f"skew_rot{bit}" for bit in range(1, -1, -1)]
                + [f"skew_sel{bit}" for bit in range(1, -1, -1)]
                + ["skew_rst", "locked", "lol", "cal_fail"]
                + [f"reg_rdata{bit}" for bit in range(7, -1, -1)])
# Plus and minus windows of conditions A, B and C
CONDITIONS = (((0, 1), (2, 3)), ((1, 2), (3, 0)), ((0, 2), (1, 3)))
SINGLES = ("hold", "pfd_en", "bias_en", "skew_rst", "locked", "lol", "cal_fail")
STATUS = 0x1
STATUS_TRIMMED = 3

# A register access spans whole reference cycles from the middle of one: a
# write holds exactly one rising clk edge, a read three, and a read is
# sampled after two.
WRITE_CYCLES = 4
READ_CYCLES = 12
READ_SAMPLE_CYCLES = 10
ACCESS_GAP_CYCLES = 4

FATAL = (
    re.compile(r"mismatched XSPICE/co-simulator input counts", re.I),
    re.compile(r"^\s*Error\b", re.I | re.M),
    re.compile(r"Timestep too small", re.I),
    re.compile(r"simulation\(s\) aborted", re.I),
    re.compile(r"Icarus shim failed", re.I),
)


class SimulationError(RuntimeError):
    """A tool failed, or ngspice reported an error or stopped early."""


# ---------------------------------------------------------------------------
# Case deviations
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Case:
    """Deviations of a logic bench case from the fitted loop.

    From ``after_s`` on, the oscillator is held between ``floor_hz`` and
    ``cap_hz`` and ``leak_a`` flows into the filter (positive raises vctrl),
    reached in a ramp of ``leak_ramp_s``. The reference stops at
    ``ref_stop_s`` and, with ``ref_return_s``, runs again from then on.
    ``writes`` are register writes (time s, address, data); each takes one
    clk cycle and the next follows it. ``reads`` are register reads (time s,
    address), placed like the writes; LoopResult.reads holds their values.
    """
    name: str = "nominal"
    table_shift_hz: float = 0.0
    divider_stop_hz: Optional[float] = None
    after_s: Optional[float] = None
    cap_hz: Optional[float] = None
    floor_hz: Optional[float] = None
    leak_a: float = 0.0
    leak_ramp_s: float = 1e-9
    pump_scale: float = 1.0
    ref_stop_s: Optional[float] = None
    ref_return_s: Optional[float] = None
    reset_s: Optional[float] = None
    writes: tuple = ()
    reads: tuple = ()

    def __post_init__(self):
        for name in ("table_shift_hz", "leak_a", "pump_scale"):
            if not math.isfinite(getattr(self, name)):
                raise ValueError(f"case {self.name}: {name} must be finite")
        if self.pump_scale < 0:
            raise ValueError(f"case {self.name}: pump_scale must not be negative")
        if not (math.isfinite(self.leak_ramp_s) and self.leak_ramp_s > 0):
            raise ValueError(f"case {self.name}: leak_ramp_s must be positive")
        limited = (self.cap_hz, self.floor_hz) != (None, None) or self.leak_a != 0.0
        if limited and self.after_s is None:
            raise ValueError(f"case {self.name}: cap, floor and leak need after_s")
        if self.ref_return_s is not None and not (
                self.ref_stop_s is not None and self.ref_return_s > self.ref_stop_s):
            raise ValueError(f"case {self.name}: ref_return_s needs an earlier ref_stop_s")
        for time_s, address, data in self.writes:
            if not (0 <= address < 1 << ADDRESS_BITS and 0 <= data < 256 and time_s > RELEASE_S):
                raise ValueError(f"case {self.name}: bad register write {(time_s, address, data)}")
        for time_s, address in self.reads:
            if not (0 <= address < 1 << ADDRESS_BITS and time_s > RELEASE_S):
                raise ValueError(f"case {self.name}: bad register read {(time_s, address)}")


# ---------------------------------------------------------------------------
# Result
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class LoopResult:
    """Edges, phase error, vctrl and the logic's outputs of one run.

    ``phase_error`` holds fb minus reference for each reference edge, NaN
    where no fb edge lies within half a reference period. ``events`` maps
    each logic output (locked, lol, cal_fail, hold, pfd_en, bias_en, band,
    fine, trim_i, trim_q, trim_ib, trim_qb, skew_rot, skew_sel, skew_rst,
    status) to its (time, value) changes, the first at time 0; an unknown
    value is None. ``trim_done`` is the time the last trim pass ended, None
    when it never did. ``reads`` holds (time, address, value) of each
    register read of the case.
    """
    ref_edges: np.ndarray
    fb_edges: np.ndarray
    phase_error: np.ndarray
    time: np.ndarray
    vctrl: np.ndarray
    events: dict
    trim_done: Optional[float]
    folder: Path
    cpu_s: float
    reads: list = dataclasses.field(default_factory=list)

    def changes(self, name):
        if name not in self.events:
            raise KeyError(f"no events recorded for {name!r}")
        return self.events[name]

    def value_at(self, name, time_s):
        """Value of a logic output just after time_s."""
        value = None
        for when, level in self.changes(name):
            if when > time_s:
                break
            value = level
        return value

    def times_of(self, name, value, after=0.0):
        """Times at which the output changed to value, from `after` on."""
        return [when for when, level in self.changes(name) if level == value and when >= after]

    def vctrl_at(self, time_s):
        return float(np.interp(time_s, self.time, self.vctrl))

    def lock_time(self, band_s=15e-12):
        """Later of trim-done and the last time the phase error left band_s."""
        if self.trim_done is None:
            raise ValueError("the trim never finished")
        error = np.where(np.isfinite(self.phase_error), np.abs(self.phase_error), np.inf)
        settled = loopcalc.settling_time_s(self.ref_edges, error, band_s)
        return max(self.trim_done, settled)


# ---------------------------------------------------------------------------
# Builds
# ---------------------------------------------------------------------------

def _run_tool(command, folder, what):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise SimulationError(f"{what}: {command[0]} is not installed") from None
    if done.returncode != 0:
        raise SimulationError(f"{what} failed ({done.returncode}): {done.stderr.strip()[-2000:]}")
    return done


def build(folder, logic):
    """Compile the Verilog-A blocks and, with logic, the RTL into folder."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for name in VERILOG_A:
        source = MODEL_DIR / f"{name}.va"
        _run_tool(["openvaf", str(source), "-o", str(folder / f"{name}.osdi")], folder,
                  f"openvaf {source.name}")
        if not (folder / f"{name}.osdi").is_file():
            raise SimulationError(f"openvaf wrote no {name}.osdi")
    if logic:
        sources = sorted(str(path) for path in RTL_DIR.glob("*.sv"))
        if not sources:
            raise SimulationError(f"no RTL under {RTL_DIR}")
        # d_cosim loads the file by exactly this name
        _run_tool(["iverilog", "-g2012", "-s", LOGIC, "-o", LOGIC, *sources], folder, "iverilog")


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def _pwl_pairs(xs, ys):
    return ", ".join(f"{x:.6g}, {y:.9e}" for x, y in zip(xs, ys))


def _frequency_source(params, case, code_node):
    """B-source line giving the oscillator frequency in GHz."""
    table = np.asarray(params.tuning_hz, dtype=float).reshape(-1) + case.table_shift_hz
    codes = np.arange(BANDS * FINE_CODES)
    law_v = np.asarray(params.law_v, dtype=float)
    law_hz = np.asarray(params.law_hz, dtype=float)

    # pwl extrapolates, so its inputs are clamped to the tables
    code = f"min(max(v({code_node}), 0), {codes[-1]})"
    control = f"min(max(v(vctrl), {law_v[0]:.6g}), {law_v[-1]:.6g})"
    hz = f"(pwl({code}, {_pwl_pairs(codes, table)}) + pwl({control}, {_pwl_pairs(law_v, law_hz)}))"
    if case.after_s is not None:
        limited = hz
        if case.cap_hz is not None:
            limited = f"min({limited}, {case.cap_hz:.9e})"
        if case.floor_hz is not None:
            limited = f"max({limited}, {case.floor_hz:.9e})"
        hz = f"(time >= {case.after_s:.9e} ? {limited} : {hz})"
    return f"bfreq freq 0 v = {hz} / 1e9"


def _pump_lines(params, case):
    headroom = params.cp_headroom
    scale = case.pump_scale
    lines = [
        "* pump, with its current falling off near either rail",
        f"bcp 0 vctrl i = {scale:.6g} * ({params.icp_up:.6e} * v(up) / {params.vdd:.6g}"
        f" * tanh(max({params.vdd:.6g} - v(vctrl), 0) / {headroom:.6g})"
        f" - {params.icp_dn:.6e} * v(dn) / {params.vdd:.6g}"
        f" * tanh(max(v(vctrl), 0) / {headroom:.6g}))",
    ]
    if case.leak_a:
        start = case.after_s
        end = start + case.leak_ramp_s
        lines.append(f"ileak 0 vctrl pwl(0 0 {start:.9e} 0 {end:.9e} {case.leak_a:.6e})")
    return lines


def register_accesses(params, case):
    """(start, cycles, address, data, write) of each register access in time
    order, with a gap between one access and the next."""
    period = 1.0 / params.f_ref
    requests = sorted([(time_s, address, data, True) for time_s, address, data in case.writes]
                      + [(time_s, address, 0, False) for time_s, address in case.reads],
                      key=lambda item: item[0])
    accesses = []
    free = -math.inf
    for time_s, address, data, write in requests:
        when = REF_DELAY + (math.ceil((time_s - REF_DELAY) * params.f_ref) + 0.5) * period
        when = max(when, free + ACCESS_GAP_CYCLES * period)
        cycles = WRITE_CYCLES if write else READ_CYCLES
        accesses.append((when, cycles, address, data, write))
        free = when + cycles * period
    return accesses


def port_busy(params, case):
    """Spans in which reg_rdata may show a register other than status."""
    return [(when, when + (cycles + 8) / params.f_ref)
            for when, cycles, *_ in register_accesses(params, case)]


def read_values(events, params, case):
    """(time, address, value) of each register read, sampled on reg_rdata."""
    values = []
    for when, cycles, address, _, write in register_accesses(params, case):
        if write:
            continue
        sample = when + READ_SAMPLE_CYCLES / params.f_ref
        value = None
        for time_s, level in events["status"]:
            if time_s > sample:
                break
            value = level
        values.append((sample, address, value))
    return values


def _sensor_lines(params):
    """Skew sensor: rising-edge windows, rotation, condition and comparator.

    Node voltages stand for picoseconds. Window g in rotation r times the
    spacing from phase g + r to phase g + r + 1 plus its own offset, and the
    comparator reads the condition's two minus spacings less its two plus
    spacings, so skew_hi = 1 when the plus windows are shorter.
    """
    lsb = params.trim_lsb_ps
    lines = [
        "* Edges of the four phases from their skews and bank codes. While rst",
        "* is high the sensor reads the opposite of its settled decision, and",
        "* after it falls it turns right at sensor_settle, whatever it read before.",
    ]
    skews = (0.0, params.skew_ps[1], params.skew_ps[0], params.skew_ps[2])
    for phase, skew in zip(PHASES, skews):
        bank = " + ".join(f"{1 << bit} * v(trim_{phase}{bit}_a)" for bit in range(4, -1, -1))
        lines.append(f"bedge_{phase} edge_{phase} 0 v = {skew:.6g} + {lsb:.6g} * ({bank})")
    for index, phase in enumerate(PHASES):
        following = PHASES[(index + 1) % 4]
        lines.append(f"bpair{index} pair{index} 0 v = v(edge_{following}) - v(edge_{phase})")
    lines += [
        "brot rot 0 v = (v(skew_rot1_a) > 0.5 ? 2 : 0) + (v(skew_rot0_a) > 0.5 ? 1 : 0)",
        "bsel sel 0 v = (v(skew_sel1_a) > 0.5 ? 2 : 0) + (v(skew_sel0_a) > 0.5 ? 1 : 0)",
    ]
    for window, offset in enumerate(params.window_offset_ps):
        pairs = [f"v(pair{(window + rotation) % 4})" for rotation in range(4)]
        lines.append(f"bwindow{window} window{window} 0 v = (v(rot) < 0.5 ? {pairs[0]}"
                     f" : v(rot) < 1.5 ? {pairs[1]} : v(rot) < 2.5 ? {pairs[2]} : {pairs[3]})"
                     f" + {offset:.6g}")
    conditions = [f"v(window{minus[0]}) + v(window{minus[1]}) - v(window{plus[0]})"
                  f" - v(window{plus[1]})" for plus, minus in CONDITIONS]
    tau = params.sensor_settle / math.log(2)
    lines += [
        f"bmargin margin 0 v = v(sel) < 0.5 ? ({conditions[0]}) : v(sel) < 1.5"
        f" ? ({conditions[1]}) : ({conditions[2]})",
        "* rst holds the filter at the opposite level, a hundred times faster",
        "bsense sense_in 0 v = (v(skew_rst_a) > 0.5 ? -1 : 1) * v(margin)",
        "bfilter 0 sense i = (v(sense_in) - v(sense)) * (v(skew_rst_a) > 0.5 ? 100 : 1)",
        f"csense sense 0 {tau:.6e}",
        f".model sign adc_bridge in_low=0 in_high=0 rise_delay={DIGITAL_DELAY}"
        f" fall_delay={DIGITAL_DELAY}",
        "asign [sense] [sense_d] sign",
        "acompare sense_d clk null null skew_hi null sampler",
    ]
    return lines


def _stimulus(params, case, stop_s):
    """d_source lines: reset and register port."""
    period = 1.0 / params.f_ref
    rows = []

    def row(when, reset_n, address=STATUS, data=0, write=0):
        bits = [reset_n] + [address >> b & 1 for b in range(ADDRESS_BITS - 1, -1, -1)]
        bits += [data >> b & 1 for b in range(7, -1, -1)] + [write]
        rows.append((when, " ".join(f"{bit}s" for bit in bits)))

    row(0.0, 1)
    row(1e-9, 0)
    row(RELEASE_S, 1)

    for when, cycles, address, data, write in register_accesses(params, case):
        row(when, 1, address, data, int(write))
        row(when + cycles * period, 1)

    if case.reset_s is not None:
        row(case.reset_s, 0)
        row(case.reset_s + RELEASE_S, 1)
    rows.sort(key=lambda item: item[0])
    return "\n".join(f"{when:.12e} {bits}" for when, bits in rows if when < stop_s) + "\n"


def write_deck(params, folder, stop_s, *, logic, codes=None, vctrl=None, c1=None,
               phase_s=0.0, freq_offset_hz=0.0, case=None):
    """Write deck.sp (and stimulus.txt with logic) into folder."""
    if not isinstance(params, ModelParams):
        raise TypeError("params must be a ModelParams")
    if not (math.isfinite(stop_s) and stop_s > 10 / params.f_ref):
        raise ValueError(f"stop_s must exceed ten reference periods, got {stop_s!r}")
    case = case or Case()
    folder = Path(folder)
    vdd = params.vdd
    period = 1.0 / params.f_ref
    f_ref = params.f_ref + freq_offset_hz
    if not 0.5 * params.f_ref < f_ref < 1.5 * params.f_ref:
        raise ValueError(f"freq_offset_hz {freq_offset_hz!r} is out of range")
    tau_fine = params.dac_settle / math.log(2 * (FINE_CODES - 1))
    pd_err_delay = params.pd_err_window + params.reset_overlap
    gap = case.ref_return_s is not None
    ref_stop = case.ref_stop_s if case.ref_stop_s is not None and not gap else 1.0

    lines = [
        "qpll behavioural loop" + (" with the logic" if logic else ""),
        "* generated by qpll.model_loop",
        f"* corner {params.corner}",
        "",
        "* " + "-" * 75,
        "* Supply and reference",
        "* " + "-" * 75,
        f"vsup vdd 0 {vdd:.6g}",
        f"vmid vmid 0 {params.vmid:.6g}",
        f".model refm qpll_ref f_ref={f_ref:.12e} delay={REF_DELAY:.6e}"
        f" stop={ref_stop:.12e} sharpness={SHARPNESS}",
        f"nref {'ref_free' if gap else 'ref'} {'pfd_en_a' if logic else 'vdd'} vdd 0 refm",
    ]
    if gap:
        # The gap opens and closes in a low half of the reference, where the
        # switch makes no step.
        lines += [
            f"bgap ref 0 v = (time < {case.ref_stop_s:.12e} || time >= {case.ref_return_s:.12e})"
            " ? v(ref_free) : 0",
        ]
    lines += [
        "",
        "* " + "-" * 75,
        "* Oscillator",
        "* " + "-" * 75,
    ]

    if logic:
        fb_phase = 0.0
        lines += [
            "* codes from the logic; the fine code settles like the DAC into vfine",
            "bband band 0 v = 4 * v(band2_a) + 2 * v(band1_a) + v(band0_a)",
            "bfine fine_set 0 v = 8 * v(fine3_a) + 4 * v(fine2_a) + 2 * v(fine1_a) + v(fine0_a)",
            "rfine fine_set fine 1",
            f"cfine fine 0 {tau_fine:.6e}",
            ".ic v(fine)=8",
            "bcode code 0 v = 16 * v(band) + v(fine)",
        ]
    else:
        band, fine = codes
        if not (0 <= band < BANDS and 0 <= fine < FINE_CODES):
            raise ValueError(f"codes {codes!r} out of range")
        # fb edges phase_s after the reference edges
        start_hz = params.frequency(band, fine, params.vmid if vctrl is None else vctrl)
        fb_phase = -(REF_DELAY + phase_s) * (start_hz + case.table_shift_hz) / params.n
        lines.append(f"vcode code 0 {FINE_CODES * band + fine}")

    lines += [
        _frequency_source(params, case, "code"),
        f".model osc qpll_osc f_nominal={params.n * params.f_ref:.9e} n={params.n}"
        f" phase={fb_phase:.12e} sharpness={SHARPNESS}",
    ]
    if case.divider_stop_hz is not None:
        # the divider stops dividing above its range
        lines += [
            "nosc freq fb_vco vdd 0 osc",
            f"bstop fb 0 v = v(fb_vco) * 0.5 * (1 + tanh((({case.divider_stop_hz:.9e}) / 1e9"
            " - v(freq)) / 0.002))",
        ]
    else:
        lines.append("nosc freq fb vdd 0 osc")

    lines += [
        "",
        "* " + "-" * 75,
        "* Detector, pump and filter",
        "* " + "-" * 75,
        f".model pfd qpll_pfd overlap={params.reset_overlap:.6e}",
        f"npfd ref fb {'pfd_en_a' if logic else 'en'} up dn vdd 0 pfd",
    ]
    if not logic:
        lines.append(f"ven en 0 {vdd:.6g}")
    lines += _pump_lines(params, case)
    start_v = params.vmid if vctrl is None else vctrl
    start_c1 = start_v if c1 is None else c1
    lines += [
        f"rz vctrl zero {params.r:.6e}",
        f"cz zero 0 {params.c1:.6e}",
        f"cp vctrl 0 {params.c2:.6e}",
        f".ic v(vctrl)={start_v:.9f} v(zero)={start_c1:.9f}",
    ]

    if logic:
        lines += [
            f"bhold vctrl vmid i = v(hold_a) * (v(vctrl) - v(vmid)) / {HOLD_OHM:.6g}",
            "",
            "* " + "-" * 75,
            "* Lock sample and skew sensor",
            "* " + "-" * 75,
            "* up is sampled pd_err_window plus the overlap after each reference",
            "* edge and dn as long after each fb edge, so that pd_err rises for a",
            "* phase error beyond the window either way.",
            f".model half adc_bridge in_low={vdd / 2:.6g} in_high={vdd / 2:.6g}"
            f" rise_delay={DIGITAL_DELAY} fall_delay={DIGITAL_DELAY}",
            "aedges [ref fb up dn] [ref_d fb_d up_d dn_d] half",
            f".model sample_delay d_buffer rise_delay={pd_err_delay:.6e} fall_delay={pd_err_delay:.6e}",
            "aref_late ref_d ref_late sample_delay",
            "afb_late fb_d fb_late sample_delay",
            f".model sampler d_dff clk_delay={SAMPLER_DELAY:.6e} set_delay={DIGITAL_DELAY}"
            f" reset_delay={DIGITAL_DELAY} ic=0",
            "aup_sample up_d ref_late null null up_err null sampler",
            "adn_sample dn_d fb_late null null dn_err null sampler",
            f".model either d_or rise_delay={DIGITAL_DELAY} fall_delay={DIGITAL_DELAY}",
            "aerr [up_err dn_err] pd_err either",
            f".model quarter d_fdiv div_factor=4 high_cycles=2 i_count=0"
            f" rise_delay={DIGITAL_DELAY} fall_delay={DIGITAL_DELAY}",
            "aclk ref_d clk quarter",
            "",
            *_sensor_lines(params),
            "",
            "* " + "-" * 75,
            "* Logic",
            "* " + "-" * 75,
            '.model stimulus d_source input_file="stimulus.txt"',
            "astimulus [rst_n " + " ".join(REGISTER_PORT) + "] stimulus",
            f'.model ctrl d_cosim simulation="ivlng" sim_args=["{LOGIC}"] delay={COSIM_DELAY}',
            "actrl [" + " ".join(CTRL_INPUTS) + "]",
            "+ [" + " ".join(CTRL_OUTPUTS) + "] ctrl",
            f".model level dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1e-15"
            f" t_rise=50e-12 t_fall=50e-12",
            "alevels [" + " ".join(name for name in CTRL_OUTPUTS
                                    if not name.startswith(("reg_", "locked", "lol", "cal", "bias")))
            + "]",
            "+ [" + " ".join(f"{name}_a" for name in CTRL_OUTPUTS
                             if not name.startswith(("reg_", "locked", "lol", "cal", "bias")))
            + "] level",
        ]

    recorded = CTRL_OUTPUTS if logic else ()
    lines += [
        "",
        f".options method=trap reltol={RELTOL[bool(logic)]}",
        "",
        ".control",
        "set num_threads=1",
        *[f"pre_osdi {name}.osdi" for name in VERILOG_A],
        "save v(ref) v(fb) v(vctrl)",
        f"tran {period / 8:.6e} {stop_s:.9e}",
        "set filetype=binary",
        "write loop.raw v(ref) v(fb) v(vctrl)",
    ]
    if recorded:
        lines.append("eprvcd " + " ".join(recorded) + " > events.vcd")
    lines += ["quit 0", ".endc", ".end", ""]

    (folder / "deck.sp").write_text("\n".join(lines))
    if logic:
        (folder / "stimulus.txt").write_text(_stimulus(params, case, stop_s))
    return folder / "deck.sp"


# ---------------------------------------------------------------------------
# Outputs
# ---------------------------------------------------------------------------

def read_raw(path):
    """Vectors of a binary ngspice rawfile of a real analysis."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: not a binary rawfile")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    for line in header:
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: rawfile header without sizes") from None
    if "complex" in fields.get("Flags", ""):
        raise ValueError(f"{path}: complex data")
    start = header.index("Variables:") + 1
    names = [line.split()[1] for line in header[start:start + count]]
    values = np.frombuffer(data[marker + 8:], dtype=np.float64)
    if values.size < count * points or points < 2:
        raise ValueError(f"{path}: {values.size} values for {count} vectors of {points} points")
    table = values[:count * points].reshape(points, count)
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def read_vcd(path):
    """Changes of each one-bit signal in a VCD file, as (time s, '0'/'1'/'x')."""
    scale = None
    codes = {}
    changes = {}
    now = 0.0
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if line.startswith("$timescale"):
            match = re.match(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", line)
            if not match:
                raise ValueError(f"{path}:{number}: unreadable timescale {line!r}")
            unit = {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
            scale = int(match.group(1)) * unit[match.group(2)]
        elif line.startswith("$var"):
            parts = line.split()
            codes[parts[3]] = parts[4]
            changes[parts[4]] = []
        elif line.startswith("#"):
            if scale is None:
                raise ValueError(f"{path}: time before the timescale")
            now = int(line[1:]) * scale
        elif line[0] in "01xXzZ" and line[1:] in codes:
            changes[codes[line[1:]]].append((now, line[0].lower().replace("z", "x")))
        elif line.startswith("$"):
            continue
        else:
            raise ValueError(f"{path}:{number}: unreadable line {line!r}")
    if scale is None or not changes:
        raise ValueError(f"{path}: no signals")
    return changes


def _bus_events(bits, signed=False):
    """Merge the changes of each bit (MSB first) into value changes."""
    times = sorted({when for changes in bits for when, _ in changes})
    state = ["x"] * len(bits)
    cursor = [0] * len(bits)
    events = []
    for when in times:
        for index, changes in enumerate(bits):
            while cursor[index] < len(changes) and changes[cursor[index]][0] <= when:
                state[index] = changes[cursor[index]][1]
                cursor[index] += 1
        if "x" in state:
            value = None
        else:
            value = int("".join(state), 2)
            if signed and state[0] == "1":
                value -= 1 << len(bits)
        if not events or events[-1][1] != value:
            events.append((when, value))
        elif events[-1][0] == when:
            events[-1] = (when, value)
    return events


def logic_events(changes):
    """Output events of the logic from its VCD bit changes."""
    missing = [name for name in CTRL_OUTPUTS if name not in changes]
    if missing:
        raise ValueError(f"no events for {missing}")
    events = {}
    for name, width in BUSES.items():
        bits = [changes[f"{name}{bit}"] for bit in range(width - 1, -1, -1)]
        events["status" if name == "reg_rdata" else name] = _bus_events(bits)
    for name in SINGLES:
        events[name] = _bus_events([changes[name]])
    return events


def trim_done_time(events, busy=()):
    """End of the last trim pass: the skew_rst rise behind the trimmed flag.

    reg_rdata shows the status register outside the busy spans of the
    register port, and again at the end of each of them.
    """
    def trimmed(value):
        return value is not None and value >> STATUS_TRIMMED & 1

    def value_at(time_s):
        value = None
        for when, level in events["status"]:
            if when > time_s:
                break
            value = level
        return value

    def showing(time_s):
        return not any(start <= time_s < end for start, end in busy)

    flagged = [when for when, value in events["status"] if trimmed(value) and showing(when)]
    flagged += [end for _, end in busy if showing(end) and trimmed(value_at(end))]
    if not flagged:
        return None
    rises = [when for when, value in events["skew_rst"] if value == 1 and when <= min(flagged)]
    return rises[-1] if rises else None


def nearest_errors(reference_edges, feedback_edges):
    """fb minus reference for each reference edge, NaN without an fb edge
    within half a reference period."""
    reference = np.asarray(reference_edges, dtype=float)
    feedback = np.asarray(feedback_edges, dtype=float)
    errors = np.full(reference.size, np.nan)
    if reference.size < 2 or feedback.size < 1:
        return errors
    half = 0.5 * float(np.median(np.diff(reference)))
    after = np.clip(np.searchsorted(feedback, reference), 0, feedback.size - 1)
    before = np.clip(after - 1, 0, feedback.size - 1)
    late = feedback[after] - reference
    early = feedback[before] - reference
    nearest = np.where(np.abs(early) <= np.abs(late), early, late)
    inside = np.abs(nearest) <= half
    errors[inside] = nearest[inside]
    return errors


def check_log(text):
    """Raise on any fatal message of ngspice, d_cosim or the Icarus shim, and
    return the number of data rows that the log reports (0 for none)."""
    for pattern in FATAL:
        match = pattern.search(text)
        if match:
            line = text[:match.end()].splitlines()[-1]
            raise SimulationError(f"ngspice: {line.strip()}")
    return sum(int(rows) for rows in re.findall(r"^\s*No\. of Data Rows\s*:\s*(\d+)", text, re.M))


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def _child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(folder):
    """Run deck.sp in folder, check its log and return the CPU time in s."""
    folder = Path(folder)
    start = _child_cpu()
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=TIMEOUT_S, env=environment)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran over {TIMEOUT_S} s in {folder}") from None
    cpu_s = _child_cpu() - start
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    rows = check_log(log)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode} in {folder}")
    if rows < 2:
        raise SimulationError(f"ngspice reports {rows} data rows in {folder}")
    return cpu_s


def run_loop(params, folder, stop_s, *, logic=False, codes=None, vctrl=None, c1=None,
             phase_s=0.0, freq_offset_hz=0.0, case=None):
    """Run the behavioural loop in folder and return its LoopResult."""
    if not logic and codes is None:
        raise ValueError("a run without the logic needs codes=(band, fine)")
    if logic and (codes is not None or vctrl is not None or c1 is not None or phase_s):
        raise ValueError("a cold start with the logic takes no preset codes, voltages or phase")
    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    build(folder, logic)
    write_deck(params, folder, stop_s, logic=logic, codes=codes, vctrl=vctrl, c1=c1,
               phase_s=phase_s, freq_offset_hz=freq_offset_hz, case=case)
    cpu_s = simulate(folder)

    raw = folder / "loop.raw"
    if not raw.is_file():
        raise SimulationError(f"ngspice wrote no {raw}")
    vectors = read_raw(raw)
    time_s = vectors["time"]
    if time_s[-1] < stop_s * (1 - 1e-6):
        raise SimulationError(f"transient stopped at {time_s[-1]:.6g} s of {stop_s:.6g} s")
    half = params.vdd / 2
    ref_edges = measure.crossings(time_s, vectors["v(ref)"], half, "rise")
    fb_edges = measure.crossings(time_s, vectors["v(fb)"], half, "rise")

    events = {}
    trim_done = None
    reads = []
    if logic:
        vcd = folder / "events.vcd"
        if not vcd.is_file():
            raise SimulationError(f"ngspice wrote no {vcd}")
        events = logic_events(read_vcd(vcd))
        trim_done = trim_done_time(events, port_busy(params, case or Case()))
        reads = read_values(events, params, case or Case())

    return LoopResult(ref_edges=ref_edges, fb_edges=fb_edges,
                      phase_error=nearest_errors(ref_edges, fb_edges),
                      time=time_s, vctrl=vectors["v(vctrl)"], events=events,
                      trim_done=trim_done, folder=folder, cpu_s=cpu_s, reads=reads)
