# ---------------------------------------------------------------------------
# iq_bench.py  quadrature error, duty and skew trim of qpll_quad
# ---------------------------------------------------------------------------
"""Quadrature benches of qpll_quad under signoff.

    python3 -m qpll.iq_bench iq [--logic-timing | --duty-case] [--trim-step-ps PS]
    python3 -m qpll.iq_bench quad
"""

import argparse
import dataclasses
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from qpll import model_loop, quadrature
from qpll.loop_bench import spiceinit

ROOT = Path(__file__).resolve().parent.parent
LOGIC_SOURCES = [ROOT / "rtl" / "qpll_trim.sv", ROOT / "rtl" / "qpll_sync.sv"]
LOGIC = "qpll_trim"
PHASES = quadrature.PHASES
CODES = ("a", "b", "c")
PASSES = [f"{code}{index}" for code in CODES for index in (0, 1)]

# ---------------------------------------------------------------------------
# Bench constants
# ---------------------------------------------------------------------------

INPUT_HZ = 8.0e9
OUTPUT_S = 2 / INPUT_HZ
# 50 steps an input cycle. Against 1.25 ps it moved no spacing by more than
# 0.002 degrees (tt, 24 cycles) at half the CPU time.
STEP_S = 2.5e-12
# The trim's six passes at 10 ps equalled those of a run at 2.5 ps (tt,
# schematic, same netlist) at 63% of its CPU time.
TRIM_STEP_S = 10e-12
AMPLITUDE_V = 0.45         # one side's peak, 1.8 Vppd
SOURCE_OHM = 200           # tank's parallel resistance a side, as in the div2 bench
SPINE_F = 150e-15
FB_LOAD_F = 10e-15         # detector's fb input and its wire
IBIAS_A = 100e-6
RELTOL = 2e-3              # against 1e-3, no spacing moved by 0.001 degrees (quad, tt)

BLOCK_SETTLE_S = 8e-9      # divider start and the chains' self-bias
MEASURE_CYCLES = 24
STOP_MARGIN_S = 0.5e-9

RESET_AT_S = 0.5e-9        # an edge on rst_n, so the flops see the reset
RESET_LENGTH_S = 1e-9
EDGE_S = 50e-12
DRIVER_OHM = 1000          # a small standard cell's output
COSIM_DELAY_S = 10e-12
DIGITAL_DELAY_S = 1e-12
TIMEOUT_S = 9000           # wall-clock guard; the logic-timing trim runs about an hour

# The duty case pulls the I driver's self-biased gate towards vss through a
# narrow long NMOS, which lengthened out_i's high time by 1.1% of the period
# at tt (51.49 against 50.40%, schematic). An rppd pull of the same current,
# about 600 um long, slowed the earlier chain's driver by 7 ps.
DUTY_PULL = "sg13_lv_nmos w=0.15u l=3u"
DUTY_NODE = "g4"


@dataclasses.dataclass(frozen=True)
class Timing:
    name: str
    clk_hz: float
    overrides: tuple       # (parameter, value) pairs of qpll_trim over its defaults
    ck_every_clk: bool     # else one comparator clock a step, on the edge the logic uses


# The logic takes the comparator's decision through its two-flop
# synchroniser: a step lasts RESET_CLK + SETTLE_CLK + VOTES - 1 clocks, and
# the vote is the skew_hi that the first flop samples SETTLE_CLK - 2 clocks
# after the release of rst. At the top level that is the comparator's
# decision one clk earlier. The fast run clocks the logic at 2 GHz and gives
# the comparator one clock a step, RESOLVE_S ahead of that sample, so that
# its clock does not kick the filters while they settle and a slow decision
# still makes the sample.
FAST_CLK_HZ = 2e9
SENSOR_SETTLE_S = 6.5e-9   # half an LSB of a 16 LSB step (sensor alone, tt)
SENSOR_RESET_S = 2e-9      # the filters' equalizing switches
RESOLVE_S = 1.5e-9         # comparator clock to a settled skew_hi at the flop
SETUP_S = 50e-12
FAST = Timing("one decision a step, clk at 2 GHz, one comparator clock a step", FAST_CLK_HZ,
              (("RESET_CLK", round(SENSOR_RESET_S * FAST_CLK_HZ)),
               ("SETTLE_CLK", 2 + int(np.ceil((SENSOR_SETTLE_S + RESOLVE_S) * FAST_CLK_HZ
                                              - 1e-6))),
               ("VOTES", 1)), False)
LOGIC_TIMING = Timing("the logic's own timing, clk at 62.5 MHz", 62.5e6, (), True)
CK_HIGH_S = 1e-9
STEPS = 30                 # three codes, two passes each, five bits a pass
SPARE_CLOCKS = 8


class BenchError(RuntimeError):
    """A simulation, a tool or a measurement that the bench could not use."""


# ---------------------------------------------------------------------------
# Environment
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class Setting:
    folder: Path
    header: str
    netlist: str
    vdd: float
    corner: str

    @classmethod
    def from_environment(cls):
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                 "SIGNOFF_CORNER")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError("not run under signoff: missing " + ", ".join(missing))
        setting = cls(Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                      os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]),
                      os.environ["SIGNOFF_CORNER"])
        for path in (setting.header, setting.netlist):
            if not Path(path).is_file():
                raise BenchError(f"missing {path}")
        setting.folder.mkdir(parents=True, exist_ok=True)
        return setting


# ---------------------------------------------------------------------------
# Bank codes
# ---------------------------------------------------------------------------

def bank_nets(phase):
    return [f"trim_{phase}{bit}" for bit in range(4, -1, -1)]


BANK_NETS = [net for phase in PHASES for net in bank_nets(phase)]
SENSOR_NETS = ["rot1", "rot0", "sel1", "sel0", "skew_rst"]


def bank_levels(banks):
    """Bit levels (0 or 1) of each bank net for codes by phase name."""
    levels = {}
    for phase in PHASES:
        if phase not in banks:
            raise BenchError(f"no bank code for {phase}")
        code = banks[phase]
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) \
                or not 0 <= code <= 31:
            raise BenchError(f"bank code of {phase} out of range: {code!r}")
        for bit, net in zip(range(4, -1, -1), bank_nets(phase)):
            levels[net] = code >> bit & 1
    return levels


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def pulse(name, node, delay, period, high=None):
    high = (period / 2 if high is None else high) - EDGE_S
    return (f"{name} {node} 0 pulse(0 {{vdd}} {delay:.6e} {EDGE_S:.3e} {EDGE_S:.3e}"
            f" {high:.6e} {period:.6e})")


def source_lines():
    """Tank as source through its own impedance, and the start kick."""
    return [
        f"vtp tankp 0 dc {{vdd}} sin({{vdd}} {AMPLITUDE_V} {INPUT_HZ:.6e})",
        f"vtn tankn 0 dc {{vdd}} sin({{vdd}} {-AMPLITUDE_V} {INPUT_HZ:.6e})",
        f"rtp tankp ckp {SOURCE_OHM}",
        f"rtn tankn ckn {SOURCE_OHM}",
        "* The balanced divider is metastable. A pulse on out_i reaches i through the",
        "* I chain's back coupling and picks a state without naming an inner net.",
        "ikick out_i 0 pwl(0 0 10p 2m 60p 2m 70p 0)",
    ]


def block_lines(quad_cell="qpll_quad"):
    """The block, its spine loads, the sensor on the outputs and the divider on fbclk."""
    lines = [
        "vquad vdd_quad 0 {vdd}",
        "vsense vdd_sense 0 {vdd}",
        "vdiv vdd_div 0 {vdd}",
        f"ibias vdd_quad ibias {IBIAS_A:.4g}",
        *source_lines(),
        "",
        "xquad ckp ckn out_i out_q out_ib out_qb fbclk",
    ]
    for phase in PHASES:
        lines.append("+ " + " ".join(bank_nets(phase)))
    lines.append(f"+ ibias vdd_quad 0 {quad_cell}")
    lines += [f"cl_{phase} out_{phase} 0 {SPINE_F:.4e}" for phase in PHASES]
    lines += [
        "xskew out_i out_q out_ib out_qb " + " ".join(SENSOR_NETS) + " ck skew_hi vdd_sense 0"
        " qpll_skew",
        "cl_skew_hi skew_hi 0 2f",
        "xdiv16 fbclk fb vdd_div 0 qpll_div16",
        f"cl_fb fb 0 {FB_LOAD_F:.4e}",
    ]
    return lines


def static_lines(banks):
    """Bank codes tied to the rails, the sensor held in reset with its clock low."""
    levels = bank_levels(banks)
    lines = ["vhigh code_high 0 {vdd}"]
    for net in BANK_NETS:
        lines.append(f"r_{net} {net} {'code_high' if levels[net] else '0'} {DRIVER_OHM}")
    for net in SENSOR_NETS:
        lines.append(f"r_{net} {net} {'code_high' if net == 'skew_rst' else '0'} {DRIVER_OHM}")
    lines.append(f"r_ck ck 0 {DRIVER_OHM}")
    return lines


def duty_cells():
    """qpll_quad with its I chain's driver gate pulled low, renamed."""
    obuf = (ROOT / "spice" / "qpll_obuf.sp").read_text()
    quad = (ROOT / "spice" / "qpll_quad.sp").read_text()
    if ".subckt qpll_obuf " not in obuf or ".subckt qpll_quad " not in quad:
        raise BenchError("qpll_obuf or qpll_quad not found in spice/")
    if not re.search(rf"^x\S+\s+(\S+\s+)*{DUTY_NODE}\s", obuf, re.M):
        raise BenchError(f"qpll_obuf has no node {DUTY_NODE}")
    pull = f"xmduty  {DUTY_NODE}     vdd    vss    vss  {DUTY_PULL}\n"
    obuf = obuf.replace(".subckt qpll_obuf ", ".subckt qpll_obuf_duty ")
    obuf = obuf.replace(".ends qpll_obuf", pull + ".ends qpll_obuf_duty")
    quad = quad.replace(".subckt qpll_quad ", ".subckt qpll_quad_duty ")
    quad = quad.replace(".ends qpll_quad", ".ends qpll_quad_duty")
    quad, count = re.subn(r"^(xbuf_i\s(?:.*\n\+.*)*?.*)qpll_obuf\s*$", r"\1qpll_obuf_duty", quad,
                          flags=re.M)
    if count != 1:
        raise BenchError("no xbuf_i line in qpll_quad")
    return ["* duty case: renamed cells", *obuf.splitlines(), *quad.splitlines()]


def deck_head(title, setting, duty_case):
    return [title, f".include {setting.header}", f".include {setting.netlist}",
            *(duty_cells() if duty_case else []), ""]


def deck_tail(saves, step, stop, raw, extra=()):
    return [
        "",
        f".options reltol={RELTOL} klu",
        ".control",
        "set num_threads=1",
        "save " + " ".join(saves),
        *extra,
        f"tran {STEP_S:.4e} {stop:.6e} 0 {step:.4e}",
        "set filetype=binary",
        f"write {raw} " + " ".join(saves),
        "quit 0",
        ".endc",
        ".end",
    ]


def measure_stop():
    return BLOCK_SETTLE_S + (MEASURE_CYCLES + 2) * OUTPUT_S + STOP_MARGIN_S


def static_deck(setting, banks, stem, duty_case=False):
    """A fresh transient of the block at fixed bank codes, sensor in reset."""
    quad_cell = "qpll_quad_duty" if duty_case else "qpll_quad"
    saves = [f"v(out_{phase})" for phase in PHASES] + ["i(vquad)"]
    stop = measure_stop()
    lines = [*deck_head(f"qpll iq bench, {stem}", setting, duty_case),
             *block_lines(quad_cell), "", *static_lines(banks),
             *deck_tail(saves, STEP_S, stop, f"{stem}.raw")]
    return "\n".join(lines) + "\n", stop


def quad_deck(setting, sensor_text, divider_text):
    """The drawn block at code 0 with the sensor and the divide-by-16 as loads."""
    saves = [f"v(out_{phase})" for phase in PHASES] + ["i(vquad)"]
    stop = measure_stop()
    lines = [*deck_head("qpll quad bench", setting, False),
             "* next stages, schematics", *sensor_text.splitlines(), *divider_text.splitlines(),
             "", *block_lines(), "", *static_lines({phase: 0 for phase in PHASES}),
             *deck_tail(saves, STEP_S, stop, "quad.raw")]
    return "\n".join(lines) + "\n", stop


def next_stages():
    """Schematic text of the sensor and the divide-by-16 for the quad deck."""
    texts = []
    for name in ("qpll_skew", "qpll_div16"):
        path = ROOT / "spice" / f"{name}.sp"
        if not path.is_file():
            raise BenchError(f"missing {path}")
        text = path.read_text()
        if f".subckt {name} " not in text:
            raise BenchError(f"{path}: no subcircuit {name}")
        texts.append(text)
    return texts


# ---------------------------------------------------------------------------
# Trim deck
# ---------------------------------------------------------------------------

# qpll_trim's ports in order. d_cosim matches its nets to them by position,
# every bus split into bits MSB first, and checks only their number, so the
# bench reads the module's header and stops on any difference.
LOGIC_PORTS = (
    [("input", name, 1) for name in ("clk", "rst_n", "start", "abort", "skew_hi")]
    + [("output", f"trim_{phase}", 5) for phase in PHASES]
    + [("output", "skew_rot", 2), ("output", "skew_sel", 2), ("output", "skew_rst", 1),
       ("output", "busy", 1), ("output", "done", 1)]
    + [("output", f"code_{code}", 5) for code in CODES]
    + [("output", f"pass_{name}", 5) for name in PASSES]
    + [("output", "pass_rail", 6), ("output", "bank_rail", 4)]
)


def port_bits(direction):
    bits = []
    for port_direction, name, width in LOGIC_PORTS:
        if port_direction == direction:
            bits += [name] if width == 1 else [f"{name}_{bit}" for bit in range(width - 1, -1, -1)]
    return bits


LOGIC_INPUTS = port_bits("input")
LOGIC_OUTPUTS = port_bits("output")

# Logic bits that drive the analog nets, and the nets
DRIVEN = {f"trim_{phase}_{bit}": f"trim_{phase}{bit}" for phase in PHASES
          for bit in range(4, -1, -1)}
DRIVEN.update({"skew_rot_1": "rot1", "skew_rot_0": "rot0", "skew_sel_1": "sel1",
               "skew_sel_0": "sel0", "skew_rst": "skew_rst"})
RAIL_ORDER = list(reversed(PASSES))          # pass_rail[5:0] is {c1, c0, b1, b0, a1, a0}
BANK_RAIL_ORDER = list(reversed(PHASES))     # bank_rail[3:0] is {qb, ib, q, i}


def module_ports(text):
    """(direction, name, width) of each port of the first module in text."""
    header = re.search(r"\bmodule\s+\w+\s*(?:#\s*\((?:[^()]|\([^()]*\))*\))?\s*\((.*?)\)\s*;",
                       text, re.S)
    if not header:
        raise BenchError(f"no module header in {LOGIC}")
    body = re.sub(r"//[^\n]*|/\*.*?\*/", "", header.group(1), flags=re.S)
    ports = []
    direction, width = None, 1
    for item in body.split(","):
        if not item.strip():
            continue
        match = re.fullmatch(r"\s*(?:(input|output)\s+)?(?:(?:logic|wire)\s*)?"
                             r"(?:\[(\d+)\s*:\s*(\d+)\]\s*)?(\w+)\s*", item)
        if not match:
            raise BenchError(f"unreadable port of {LOGIC}: {item.strip()!r}")
        if match.group(1):
            direction = match.group(1)
            width = 1
        if match.group(2) is not None:
            width = int(match.group(2)) - int(match.group(3)) + 1
        elif match.group(1):
            width = 1
        if direction is None:
            raise BenchError(f"port {match.group(4)} of {LOGIC} has no direction")
        ports.append((direction, match.group(4), width))
    return ports


def check_ports(text):
    ports = module_ports(text)
    for index, (got, want) in enumerate(zip(ports, LOGIC_PORTS)):
        if got != want:
            raise BenchError(f"{LOGIC} port {index + 1} is {got}, the bench expects {want}")
    if len(ports) != len(LOGIC_PORTS):
        raise BenchError(f"{LOGIC} has {len(ports)} ports, the bench expects {len(LOGIC_PORTS)}")


def logic_parameters(timing, source=None):
    """qpll_trim's parameters: its own defaults with the timing's overrides."""
    path = Path(source or LOGIC_SOURCES[0])
    if not path.is_file():
        raise BenchError(f"missing {path}")
    text = path.read_text()
    parameters = {name: int(value) for name, value in
                  re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", text)}
    for name in ("RESET_CLK", "SETTLE_CLK", "VOTES"):
        if name not in parameters:
            raise BenchError(f"{LOGIC} has no parameter {name}")
    for name, value in timing.overrides:
        if name not in parameters:
            raise BenchError(f"{LOGIC} has no parameter {name}")
        parameters[name] = value
    return parameters


def step_clocks(parameters):
    return parameters["RESET_CLK"] + parameters["SETTLE_CLK"] + parameters["VOTES"] - 1


def start_edge(timing):
    """First clk edge after the block has settled, where start is sampled."""
    period = 1 / timing.clk_hz
    return float(np.ceil(BLOCK_SETTLE_S / period) * period)


def trim_stop(timing, parameters):
    clocks = STEPS * step_clocks(parameters) + SPARE_CLOCKS
    return start_edge(timing) + clocks / timing.clk_hz


def sample_times(timing, parameters):
    """Times of the clk edges at which the synchroniser's first flop takes
    the decisions that the logic uses, one a step."""
    period = 1 / timing.clk_hz
    first = start_edge(timing) + (parameters["RESET_CLK"] + parameters["SETTLE_CLK"] - 2) * period
    return first + np.arange(STEPS) * step_clocks(parameters) * period


def comparator_edges(timing, parameters):
    """Rising edges of ck whose decisions the logic uses."""
    lead = 1 / timing.clk_hz if timing.ck_every_clk else RESOLVE_S
    return sample_times(timing, parameters) - lead


def comparator_clock(timing, parameters):
    if timing.ck_every_clk:
        return ["* the comparator runs on clk, as at the top level",
                f"r_ck clk_a ck {DRIVER_OHM}"]
    period = 1 / timing.clk_hz
    edges = comparator_edges(timing, parameters)
    release = start_edge(timing) + parameters["RESET_CLK"] * period
    if edges[0] - release < SENSOR_SETTLE_S - 1e-15 or not CK_HIGH_S < RESOLVE_S:
        raise BenchError("the comparator clock leaves the sensor less than its settle time")
    step = step_clocks(parameters) * period
    return ["* one comparator clock a step, ahead of the flop that takes its decision",
            pulse("vck", "ck_a", edges[0], step, high=CK_HIGH_S),
            f"r_ck ck_a ck {DRIVER_OHM}"]


def check_resolved(time, skew_hi, vdd, timing, parameters):
    """Every change of skew_hi after a used comparator edge must settle
    before the flop samples it."""
    level = skew_hi - vdd / 2
    crossings = time[1:][np.sign(level[1:]) != np.sign(level[:-1])]
    samples = sample_times(timing, parameters)
    # with ck on every clk edge the comparator decides again at the sample
    after = 0.0 if timing.ck_every_clk else RESOLVE_S
    for edge, sample in zip(comparator_edges(timing, parameters), samples):
        late = crossings[(crossings > edge) & (crossings < sample + after)]
        if late.size and late[-1] > sample - SETUP_S:
            raise BenchError(f"skew_hi settled at {late[-1]:.6g} s, after the sample at "
                             f"{sample:.6g} s")


def trim_deck(setting, timing, parameters, step, duty_case):
    vdd = setting.vdd
    stop = trim_stop(timing, parameters)
    start = start_edge(timing)
    period = 1 / timing.clk_hz
    quad_cell = "qpll_quad_duty" if duty_case else "qpll_quad"
    saves = ["i(vquad)", "i(vsense)", "v(done_a)", "v(skew_hi)"]
    lines = [
        *deck_head("qpll iq bench, trim", setting, duty_case),
        *block_lines(quad_cell),
        "",
        pulse("vclk", "clk_a", 0.0, period),
        *comparator_clock(timing, parameters),
        f"vrst rst_n_a 0 pwl(0 {{vdd}} {RESET_AT_S:.4e} {{vdd}} {RESET_AT_S + EDGE_S:.4e} 0"
        f" {RESET_AT_S + RESET_LENGTH_S:.4e} 0 {RESET_AT_S + RESET_LENGTH_S + EDGE_S:.4e}"
        " {vdd})",
        f"vstart start_a 0 pwl(0 0 {start - period / 2:.6e} 0"
        f" {start - period / 2 + EDGE_S:.6e} {{vdd}} {start + period / 2:.6e}"
        f" {{vdd}} {start + period / 2 + EDGE_S:.6e} 0)",
        f".model half adc_bridge in_low={vdd / 2:.6g} in_high={vdd / 2:.6g}"
        f" rise_delay={DIGITAL_DELAY_S} fall_delay={DIGITAL_DELAY_S}",
        "vabort abort_a 0 0",
        "ain [clk_a rst_n_a start_a abort_a skew_hi] ["
        + " ".join(f"{net}_d" for net in LOGIC_INPUTS) + "] half",
        f'.model trim d_cosim simulation="ivlng" sim_args=["{LOGIC}"] delay={COSIM_DELAY_S}',
        "atrim [" + " ".join(f"{net}_d" for net in LOGIC_INPUTS) + "]",
        "+ [" + " ".join(f"{net}_d" for net in LOGIC_OUTPUTS) + "] trim",
        f".model level dac_bridge out_low=0 out_high={vdd:.4f} out_undef={vdd / 2:.4f}"
        f" input_load=1e-15 t_rise={EDGE_S:.3e} t_fall={EDGE_S:.3e}",
        "aout [" + " ".join(f"{bit}_d" for bit in [*DRIVEN, "done"]) + "]",
        "+ [" + " ".join(f"{net}_b" for net in DRIVEN.values()) + " done_a] level",
    ]
    lines += [f"r_{net} {net}_b {net} {DRIVER_OHM}" for net in DRIVEN.values()]
    lines += deck_tail(saves, step, stop, "trim.raw", extra=[
        f"stop when v(done_a) > {vdd / 2:.4f}",
    ])
    events = "eprvcd " + " ".join(f"{net}_d" for net in LOGIC_OUTPUTS) + " > events.vcd"
    lines.insert(lines.index("set filetype=binary"), events)
    return "\n".join(lines) + "\n", stop


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def _child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def compile_logic(folder, parameters):
    folder = Path(folder)
    for path in LOGIC_SOURCES:
        if not path.is_file():
            raise BenchError(f"missing {path}")
    command = ["iverilog", "-g2012", "-s", LOGIC]
    for name, value in parameters.items():
        command += ["-P", f"{LOGIC}.{name}={value}"]
    command += ["-o", LOGIC, *[str(path) for path in LOGIC_SOURCES]]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        raise BenchError("iverilog is not installed") from None
    if done.returncode != 0 or not (folder / LOGIC).is_file():
        raise BenchError(f"iverilog failed: {done.stderr.strip()[-2000:]}")


def simulate(folder, stem, text):
    """Run one deck, check its log and return the CPU seconds it took."""
    folder = Path(folder)
    (folder / f"{stem}.sp").write_text(text)
    before = _child_cpu()
    try:
        done = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=TIMEOUT_S,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{stem}: ngspice ran over {TIMEOUT_S} s") from None
    cpu = _child_cpu() - before
    log = done.stdout + "\n" + done.stderr
    (folder / f"{stem}.log").write_text(log)
    try:
        model_loop.check_log(log)
    except model_loop.SimulationError as error:
        raise BenchError(f"{stem}: {error}") from None
    if done.returncode != 0:
        raise BenchError(f"{stem}: ngspice exited with {done.returncode}")
    return cpu


def read_waves(path, stop):
    if not Path(path).is_file():
        raise BenchError(f"ngspice wrote no {path}")
    try:
        vectors = model_loop.read_raw(path)
    except ValueError as error:
        raise BenchError(str(error)) from None
    vectors = {name.lower(): value for name, value in vectors.items()}
    if "time" not in vectors:
        raise BenchError(f"{path}: no time vector")
    if stop is not None and vectors["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"{path}: transient stopped at {vectors['time'][-1]:.6g} s of {stop:.6g} s")
    return vectors


def wave(vectors, name, path):
    for key in (name, name.replace("i(", "").replace(")", "#branch")):
        if key in vectors:
            return vectors[key]
    raise BenchError(f"{path}: no vector {name}")


def phase_waves(vectors, path):
    return {phase: wave(vectors, f"v(out_{phase})", path) for phase in PHASES}


def supply_power(time, current, vdd, begin, end):
    """Mean power drawn from a supply over [begin, end), W."""
    inside = (time >= begin) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"no samples between {begin:.6g} and {end:.6g} s")
    t, i = time[inside], current[inside]
    return -vdd * float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def analyse(time, waves, vdd, start, cycles, what):
    try:
        return quadrature.analyse(time, waves, vdd / 2, start, cycles, OUTPUT_S)
    except ValueError as error:
        raise BenchError(f"{what}: {error}") from None


# ---------------------------------------------------------------------------
# Trim events
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class TrimResult:
    done_s: float
    released_s: float
    banks: dict            # unsigned bank code by phase
    codes: dict            # applied signed code by condition
    passes: dict           # signed pass code by name, a0 .. c1
    rails: dict            # pass rail flag by name, a0 .. c1
    bank_rails: dict       # bank saturation flag by phase


def trim_events(path):
    """Value changes of every logic output, buses merged (signed codes)."""
    if not Path(path).is_file():
        raise BenchError(f"ngspice wrote no {path}")
    try:
        changes = model_loop.read_vcd(path)
    except ValueError as error:
        raise BenchError(str(error)) from None
    missing = [f"{name}_d" for name in LOGIC_OUTPUTS if f"{name}_d" not in changes]
    if missing:
        raise BenchError(f"{path}: no events for {', '.join(missing)}")

    def bus(nets, signed=False):
        return model_loop._bus_events([changes[f"{net}_d"] for net in nets], signed=signed)

    def bits(port):
        return [f"{port}_{bit}" for bit in range(4, -1, -1)]

    events = {f"bank_{phase}": bus(bits(f"trim_{phase}")) for phase in PHASES}
    for code in CODES:
        events[f"code_{code}"] = bus(bits(f"code_{code}"), signed=True)
    for name in PASSES:
        events[f"pass_{name}"] = bus(bits(f"pass_{name}"), signed=True)
    for bit, name in zip(range(5, -1, -1), RAIL_ORDER):
        events[f"rail_{name}"] = bus([f"pass_rail_{bit}"])
    for bit, phase in zip(range(3, -1, -1), BANK_RAIL_ORDER):
        events[f"bank_rail_{phase}"] = bus([f"bank_rail_{bit}"])
    for net in ("done", "skew_rst", "busy"):
        events[net] = bus([net])
    return events


def value_at(events, when):
    value = None
    for time, level in events:
        if time > when:
            break
        value = level
    return value


def first_time(events, level, after=0.0):
    for time, value in events:
        if time >= after and value == level:
            return time
    return None


def trim_result(events, start, settle_s):
    """Codes, passes and flags when done rises after start; flags are read
    settle_s later, so that a flag set on the same edge is seen."""
    done = first_time(events["done"], 1, start)
    if done is None:
        raise BenchError("the trim did not finish")
    early = [when for name in (f"bank_{phase}" for phase in PHASES)
             for when, value in events[name] if when < start and value != 0]
    if early:
        raise BenchError(f"a bank code left 0 at {min(early):.6g} s, before the start")
    released = first_time(events["skew_rst"], 0, start)
    if released is None or released > done:
        raise BenchError("the sensor was never released")
    read = done + settle_s
    banks = {phase: value_at(events[f"bank_{phase}"], read) for phase in PHASES}
    codes = {code: value_at(events[f"code_{code}"], read) for code in CODES}
    names = PASSES
    passes = {name: value_at(events[f"pass_{name}"], read) for name in names}
    rails = {name: value_at(events[f"rail_{name}"], read) for name in names}
    bank_rails = {phase: value_at(events[f"bank_rail_{phase}"], read) for phase in PHASES}
    unknown = [name for name, value in [*banks.items(), *codes.items(), *passes.items(),
                                        *rails.items(), *bank_rails.items()]
               if value is None]
    if unknown:
        raise BenchError(f"trim outputs unknown when done rises: {', '.join(unknown)}")
    return TrimResult(done, released, banks, codes, passes, rails, bank_rails)


def check_schedule(events, timing, parameters, done):
    """The sensor must be released where the bench's comparator clock expects
    it: RESET_CLK after each step's first edge, one step apart."""
    period = 1 / timing.clk_hz
    start = start_edge(timing)
    releases = [when for when, value in events["skew_rst"] if value == 0 and start < when <= done]
    expected = (start + (parameters["RESET_CLK"] + np.arange(STEPS) * step_clocks(parameters))
                * period)
    if len(releases) != STEPS:
        raise BenchError(f"the sensor was released {len(releases)} times, not {STEPS}")
    late = np.asarray(releases) - expected
    if np.any(late < 0) or np.any(late > 0.25 * period):
        worst = int(np.argmax(np.abs(late)))
        raise BenchError(f"release {worst + 1} of the sensor at {releases[worst]:.6g} s, "
                         f"expected just after {expected[worst]:.6g} s")


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

def report(figures, stream=sys.stdout):
    for name, value in figures.items():
        print(f"{name} = {value + 0.0:.6g}", file=stream)


def quadrature_figures(label, result):
    figures = {}
    for index, phase in enumerate(PHASES):
        following = PHASES[(index + 1) % 4]
        figures[f"{label}{phase}_{following}_deg"] = result.spacing_deg[index]
    for index, phase in enumerate(PHASES):
        figures[f"{label}duty_{phase}_pct"] = result.duty_pct[index]
    return figures


def run_static(setting, stem, banks, duty_case=False):
    """Fresh transient at fixed bank codes: figures of the window and CPU s."""
    text, stop = static_deck(setting, banks, stem, duty_case)
    cpu = simulate(setting.folder, stem, text)
    vectors = read_waves(setting.folder / f"{stem}.raw", stop)
    time = vectors["time"]
    result = analyse(time, phase_waves(vectors, f"{stem}.raw"), setting.vdd, BLOCK_SETTLE_S,
                     MEASURE_CYCLES, f"{stem} window")
    end = BLOCK_SETTLE_S + MEASURE_CYCLES * result.period_s
    power = supply_power(time, wave(vectors, "i(vquad)", f"{stem}.raw"), setting.vdd,
                         BLOCK_SETTLE_S, end)
    return result, power, cpu


def run_trim(setting, timing, step, duty_case):
    folder = setting.folder
    parameters = logic_parameters(timing)
    check_ports(LOGIC_SOURCES[0].read_text())
    compile_logic(folder, parameters)
    text, stop = trim_deck(setting, timing, parameters, step, duty_case)
    cpu = simulate(folder, "trim", text)
    vectors = read_waves(folder / "trim.raw", None)
    events = trim_events(folder / "events.vcd")
    trim = trim_result(events, start_edge(timing), 0.5 / timing.clk_hz)
    check_schedule(events, timing, parameters, trim.done_s)
    time = vectors["time"]
    check_resolved(time, wave(vectors, "v(skew_hi)", "trim.raw"), setting.vdd, timing, parameters)
    power = supply_power(time, wave(vectors, "i(vsense)", "trim.raw"), setting.vdd,
                         trim.released_s, trim.done_s)
    return trim, power, cpu


def trim_figures(trim):
    figures = {f"code_{code}": trim.codes[code] for code in CODES}
    figures.update({f"pass_{name}": value for name, value in trim.passes.items()})
    figures.update({f"rail_{name}": value for name, value in trim.rails.items()})
    figures["rail_passes"] = sum(1 for value in trim.rails.values() if value)
    figures.update({f"bank_{phase}": trim.banks[phase] for phase in PHASES})
    figures.update({f"bank_rail_{phase}": trim.bank_rails[phase] for phase in PHASES})
    figures["bank_rails"] = sum(1 for value in trim.bank_rails.values() if value)
    figures["trim_done_ns"] = trim.done_s * 1e9
    return figures


def run_iq(setting, timing, duty_case, trim_step):
    spiceinit(setting.folder)
    zero = {phase: 0 for phase in PHASES}
    before, power, cpu_untrimmed = run_static(setting, "untrimmed", zero, duty_case)
    trim, sensor_power, cpu_trim = run_trim(setting, timing, trim_step, duty_case)
    after, _, cpu_trimmed = run_static(setting, "trimmed", trim.banks, duty_case)
    figures = {
        "untrimmed_deg": before.error_deg,
        "duty_pct": before.duty_worst_pct,
        "trimmed_deg": after.error_deg,
        "fundamental_untrimmed_deg": before.fundamental_error_deg,
        "fundamental_trimmed_deg": after.fundamental_error_deg,
        "trimmed_duty_pct": after.duty_worst_pct,
        **trim_figures(trim),
        "power_quad_mw": power * 1e3,
        "power_sensor_mw": sensor_power * 1e3,
        **quadrature_figures("untrimmed_", before),
        **quadrature_figures("trimmed_", after),
        "trim_step_ps": trim_step * 1e12,
        "cpu_untrimmed_s": cpu_untrimmed,
        "cpu_trim_s": cpu_trim,
        "cpu_trimmed_s": cpu_trimmed,
        "cpu_s": cpu_untrimmed + cpu_trim + cpu_trimmed,
    }
    return figures


def run_quad(setting):
    folder = setting.folder
    spiceinit(folder)
    text, stop = quad_deck(setting, *next_stages())
    cpu = simulate(folder, "quad", text)
    vectors = read_waves(folder / "quad.raw", stop)
    time = vectors["time"]
    result = analyse(time, phase_waves(vectors, "quad.raw"), setting.vdd, BLOCK_SETTLE_S,
                     MEASURE_CYCLES, "quad window")
    end = BLOCK_SETTLE_S + MEASURE_CYCLES * result.period_s
    figures = {
        "iq_error_deg": result.error_deg,
        "duty_pct": result.duty_worst_pct,
        "fundamental_error_deg": result.fundamental_error_deg,
        "power_mw": supply_power(time, wave(vectors, "i(vquad)", "quad.raw"), setting.vdd,
                                 BLOCK_SETTLE_S, end) * 1e3,
        **quadrature_figures("", result),
        "cpu_s": cpu,
    }
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m qpll.iq_bench")
    parser.add_argument("mode", choices=("iq", "quad"))
    options = parser.add_mutually_exclusive_group()
    options.add_argument("--logic-timing", action="store_true",
                         help="trim at the logic's own 62.5 MHz timing")
    options.add_argument("--duty-case", action="store_true",
                         help="I chain's duty lengthened by about 1%%")
    parser.add_argument("--trim-step-ps", type=float, default=TRIM_STEP_S * 1e12,
                        help="step bound of the trim transient")
    arguments = parser.parse_args(argv)
    if arguments.mode == "quad" and (arguments.logic_timing or arguments.duty_case):
        parser.error("--logic-timing and --duty-case belong to the iq bench")
    if not 0 < arguments.trim_step_ps <= 20:
        parser.error("--trim-step-ps must be above 0 and at most 20")
    try:
        setting = Setting.from_environment()
        if arguments.mode == "quad":
            figures = run_quad(setting)
        else:
            timing = LOGIC_TIMING if arguments.logic_timing else FAST
            figures = run_iq(setting, timing, arguments.duty_case,
                             arguments.trim_step_ps * 1e-12)
    except (BenchError, OSError) as error:
        print(f"iq_bench: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
