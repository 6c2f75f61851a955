# ---------------------------------------------------------------------------
# iq_bench.py  quadrature error, duty and skew trim of qpll_quad
# ---------------------------------------------------------------------------
"""Quadrature benches of qpll_quad under signoff.

    python3 -m qpll.iq_bench iq [--logic-timing | --duty-case]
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
TRIM_SOURCE = ROOT / "rtl" / "qpll_trim.sv"
LOGIC = "qpll_trim"

# ---------------------------------------------------------------------------
# Bench constants
# ---------------------------------------------------------------------------

INPUT_HZ = 8.0e9
OUTPUT_S = 2 / INPUT_HZ
# 50 steps an input cycle. Against 1.25 ps it moved no spacing by more than
# 0.002 degrees (tt, 24 cycles) at half the CPU time.
STEP_S = 2.5e-12
AMPLITUDE_V = 0.45         # one side's peak, 1.8 Vppd
SOURCE_OHM = 200           # tank's parallel resistance a side, as in the div2 bench
SPINE_F = 150e-15
FB_LOAD_F = 8e-15          # divide-by-16's first clock input
IBIAS_A = 100e-6
RELTOL = 2e-3              # against 1e-3, no spacing moved by 0.001 degrees (quad, tt)

BLOCK_SETTLE_S = 8e-9      # divider start and the chains' self-bias
UNTRIMMED_CYCLES = 24
TRIMMED_SETTLE_S = 2e-9    # driver recentring after the last trim change
TRIMMED_CYCLES = 16
STOP_MARGIN_S = 0.5e-9

# The comparator decides 0.5 ns ahead of each clk edge, which leaves the
# sensor's filter most of the clk cycle to settle and the StrongARM and its
# latch time to resolve before the logic samples skew_hi.
CK_HZ = 250e6
CK_LEAD_S = 0.5e-9
CLK_DELAY_S = 0.0
RESET_AT_S = 0.5e-9        # an edge on rst_n, so the flops see the reset
RESET_LENGTH_S = 1e-9
EDGE_S = 50e-12
DRIVER_OHM = 1000          # a small standard cell's output
COSIM_DELAY_S = 10e-12
DIGITAL_DELAY_S = 1e-12
TIMEOUT_S = 3600

# Settle clocks of the fast trim. The comparator decides 11.5 ns after a
# code change. In the sensor's filter a 4 degree step (code 0 to 8, chop 1,
# tt) was within 6% of its final value by then and within 3% after 14 ns.
SETTLE_CLK = 2

# The duty case pulls the I driver's self-biased gate towards vss through a
# narrow long NMOS, which lengthened out_i's high time by 1.0% of the period
# at tt (quad deck, 51.33 against 50.32%). An rppd pull of the same current
# is 600 um long, and its capacitance slowed the driver by 7 ps.
DUTY_PULL = "sg13_lv_nmos w=0.15u l=4u"


@dataclasses.dataclass(frozen=True)
class Timing:
    name: str
    clk_hz: float
    settle_clk: int
    votes: int
    reset_clk: int = 2

    @property
    def clocks(self):
        """clk cycles from the start edge to the applied mean."""
        return 2 * self.reset_clk + 10 * (self.settle_clk + self.votes + 1)


FAST = Timing("one decision a code, clk at 250 MHz", 250e6, SETTLE_CLK, 1)
LOGIC_TIMING = Timing("the logic's own timing, clk at 62.5 MHz", 62.5e6, 4, 3)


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
# Schedule
# ---------------------------------------------------------------------------

def untrimmed_window():
    return BLOCK_SETTLE_S, BLOCK_SETTLE_S + UNTRIMMED_CYCLES * OUTPUT_S


def start_edge(timing):
    """First clk edge after the untrimmed window, where start is sampled."""
    period = 1 / timing.clk_hz
    end = untrimmed_window()[1] + EDGE_S
    return CLK_DELAY_S + np.ceil((end - CLK_DELAY_S) / period) * period


def stop_time(timing):
    """The applied mean comes timing.clocks after the start edge."""
    period = 1 / timing.clk_hz
    return (start_edge(timing) + timing.clocks * period + STOP_MARGIN_S + TRIMMED_SETTLE_S
            + (TRIMMED_CYCLES + 2) * OUTPUT_S)


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def pulse(name, node, delay, period):
    high = period / 2 - EDGE_S
    return (f"{name} {node} 0 pulse(0 {{vdd}} {delay:.6e} {EDGE_S:.3e} {EDGE_S:.3e}"
            f" {high:.6e} {period:.6e})")


def driver(source, net):
    """A standard cell's output resistance behind a bridge with real edges."""
    return [f"rdrv_{net} {source} {net} {DRIVER_OHM}"]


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


def load_lines():
    lines = [f"cl_{name} out_{name} 0 {SPINE_F:.4e}" for name in quadrature.PHASES]
    lines.append(f"cl_fb fbclk 0 {FB_LOAD_F:.4e}")
    return lines


def tap_loads():
    """One sensor input on each tap, alike on all four."""
    lines = []
    for tap in ("ti", "tq", "tib", "tqb"):
        lines += [f"xlp_{tap} {tap}_x {tap} vdd_load vdd_load sg13_lv_pmos w=3u l=0.13u",
                  f"xln_{tap} {tap}_x {tap} 0 0 sg13_lv_nmos w=2u l=0.13u"]
    return lines


def duty_cells():
    """qpll_quad with its I chain's driver gate pulled low, renamed."""
    obuf = (ROOT / "spice" / "qpll_obuf.sp").read_text()
    quad = (ROOT / "spice" / "qpll_quad.sp").read_text()
    if ".subckt qpll_obuf " not in obuf or ".subckt qpll_quad " not in quad:
        raise BenchError("qpll_obuf or qpll_quad not found in spice/")
    pull = f"xmduty  g4     vdd    vss    vss  {DUTY_PULL}\n"
    obuf = obuf.replace(".subckt qpll_obuf ", ".subckt qpll_obuf_duty ")
    obuf = obuf.replace(".ends qpll_obuf", pull + ".ends qpll_obuf_duty")
    quad = quad.replace(".subckt qpll_quad ", ".subckt qpll_quad_duty ")
    quad = quad.replace(".ends qpll_quad", ".ends qpll_quad_duty")
    quad, count = re.subn(r"^(xbuf_i\s.*)qpll_obuf\s*$", r"\1qpll_obuf_duty", quad, flags=re.M)
    if count != 1:
        raise BenchError("no xbuf_i line in qpll_quad")
    return ["* duty case: renamed cells", *obuf.splitlines(), *quad.splitlines()]


TRIM_INPUTS = ["clk_d", "rst_n_d", "start_d", "abort_d", "skew_hi_d"]
TRIM_OUTPUTS = ([f"trim{bit}_d" for bit in range(4, -1, -1)]
                + ["chop_d", "skew_rst_d", "busy_d", "done_d", "rail1_d", "rail0_d"]
                + [f"code0_{bit}_d" for bit in range(4, -1, -1)]
                + [f"code1_{bit}_d" for bit in range(4, -1, -1)])
DRIVEN = [f"trim{bit}" for bit in range(4, -1, -1)] + ["chop", "skew_rst"]


def iq_deck(setting, timing, duty_case):
    vdd = setting.vdd
    stop = stop_time(timing)
    start = start_edge(timing)
    clk_period = 1 / timing.clk_hz
    quad_cell = "qpll_quad_duty" if duty_case else "qpll_quad"
    saves = ["v(out_i)", "v(out_q)", "v(out_ib)", "v(out_qb)", "i(vquad)", "i(vsense)"]
    lines = [
        "qpll iq bench",
        f".include {setting.header}",
        f".include {setting.netlist}",
        *(duty_cells() if duty_case else []),
        "",
        "vquad vdd_quad 0 {vdd}",
        "vsense vdd_sense 0 {vdd}",
        f"ibias vdd_quad ibias {IBIAS_A:.4g}",
        *source_lines(),
        "",
        "xquad ckp ckn out_i out_q out_ib out_qb fbclk ti tq tib tqb",
        f"+ trim4 trim3 trim2 trim1 trim0 ibias vdd_quad 0 {quad_cell}",
        *load_lines(),
        "xskew ti tq tib tqb skew_rst chop ck skew_hi vdd_sense 0 qpll_skew",
        "cl_skew_hi skew_hi 0 2f",
        "",
        "* clocks and controls of the trim",
        pulse("vclk", "clk_a", CLK_DELAY_S, clk_period),
        pulse("vck", "ck_a", CLK_DELAY_S + 1 / CK_HZ - CK_LEAD_S, 1 / CK_HZ),
        *driver("ck_a", "ck"),
        f"vrst rst_n_a 0 pwl(0 {{vdd}} {RESET_AT_S:.4e} {{vdd}} {RESET_AT_S + EDGE_S:.4e} 0"
        f" {RESET_AT_S + RESET_LENGTH_S:.4e} 0 {RESET_AT_S + RESET_LENGTH_S + EDGE_S:.4e}"
        " {vdd})",
        f"vstart start_a 0 pwl(0 0 {start - clk_period / 2:.6e} 0"
        f" {start - clk_period / 2 + EDGE_S:.6e} {{vdd}} {start + clk_period / 2:.6e}"
        f" {{vdd}} {start + clk_period / 2 + EDGE_S:.6e} 0)",
        "vabort abort_a 0 0",
        f".model half adc_bridge in_low={vdd / 2:.6g} in_high={vdd / 2:.6g}"
        f" rise_delay={DIGITAL_DELAY_S} fall_delay={DIGITAL_DELAY_S}",
        "ain [clk_a rst_n_a start_a abort_a skew_hi] [" + " ".join(TRIM_INPUTS) + "] half",
        f'.model trim d_cosim simulation="ivlng" sim_args=["{LOGIC}"] delay={COSIM_DELAY_S}',
        "atrim [" + " ".join(TRIM_INPUTS) + "]",
        "+ [" + " ".join(TRIM_OUTPUTS) + "] trim",
        f".model level dac_bridge out_low=0 out_high={vdd:.4f} out_undef={vdd / 2:.4f}"
        f" input_load=1e-15 t_rise={EDGE_S:.3e} t_fall={EDGE_S:.3e}",
        "aout [" + " ".join(f"{net}_d" for net in DRIVEN) + "] ["
        + " ".join(f"{net}_b" for net in DRIVEN) + "] level",
    ]
    for net in DRIVEN:
        lines += driver(f"{net}_b", net)
    lines += [
        "",
        f".options reltol={RELTOL} klu",
        ".control",
        "set num_threads=1",
        "save " + " ".join(saves),
        f"tran {STEP_S:.4e} {stop:.6e} 0 {STEP_S:.4e}",
        "set filetype=binary",
        "write iq.raw " + " ".join(saves),
        "eprvcd " + " ".join(TRIM_OUTPUTS) + " > events.vcd",
        "quit 0",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop


def quad_deck(setting):
    vdd = setting.vdd
    stop = BLOCK_SETTLE_S + (UNTRIMMED_CYCLES + 2) * OUTPUT_S
    saves = ["v(out_i)", "v(out_q)", "v(out_ib)", "v(out_qb)", "i(vquad)"]
    lines = [
        "qpll quad bench",
        f".include {setting.header}",
        f".include {setting.netlist}",
        "",
        "vquad vdd_quad 0 {vdd}",
        "vload vdd_load 0 {vdd}",
        f"ibias vdd_quad ibias {IBIAS_A:.4g}",
        *source_lines(),
        "",
        "xquad ckp ckn out_i out_q out_ib out_qb fbclk ti tq tib tqb",
        "+ 0 0 0 0 0 ibias vdd_quad 0 qpll_quad",
        *load_lines(),
        *tap_loads(),
        "",
        f".options reltol={RELTOL} klu",
        ".control",
        "set num_threads=1",
        "save " + " ".join(saves),
        f"tran {STEP_S:.4e} {stop:.6e} 0 {STEP_S:.4e}",
        "set filetype=binary",
        "write quad.raw " + " ".join(saves),
        "quit 0",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def _child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def compile_trim(folder, timing):
    command = ["iverilog", "-g2012", "-s", LOGIC,
               "-P", f"{LOGIC}.SETTLE_CLK={timing.settle_clk}",
               "-P", f"{LOGIC}.VOTES={timing.votes}",
               "-P", f"{LOGIC}.RESET_CLK={timing.reset_clk}",
               "-o", LOGIC, str(TRIM_SOURCE)]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        raise BenchError("iverilog is not installed") from None
    if done.returncode != 0 or not (Path(folder) / LOGIC).is_file():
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
    if vectors["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"{path}: transient stopped at {vectors['time'][-1]:.6g} s of {stop:.6g} s")
    return vectors


def wave(vectors, name, path):
    for key in (name, name.replace("i(", "").replace(")", "#branch")):
        if key in vectors:
            return vectors[key]
    raise BenchError(f"{path}: no vector {name}")


def phase_waves(vectors, path):
    return {phase: wave(vectors, f"v(out_{phase})", path) for phase in quadrature.PHASES}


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

def trim_events(path):
    if not Path(path).is_file():
        raise BenchError(f"ngspice wrote no {path}")
    try:
        changes = model_loop.read_vcd(path)
    except ValueError as error:
        raise BenchError(str(error)) from None
    missing = [name for name in TRIM_OUTPUTS if name not in changes]
    if missing:
        raise BenchError(f"{path}: no events for {', '.join(missing)}")

    def bus(stem, signed):
        bits = [changes[f"{stem}{bit}_d"] for bit in range(4, -1, -1)]
        return model_loop._bus_events(bits, signed=signed)

    return {
        "trim": bus("trim", True),
        "code0": bus("code0_", True),
        "code1": bus("code1_", True),
        "done": model_loop._bus_events([changes["done_d"]]),
        "skew_rst": model_loop._bus_events([changes["skew_rst_d"]]),
        "rail0": model_loop._bus_events([changes["rail0_d"]]),
        "rail1": model_loop._bus_events([changes["rail1_d"]]),
    }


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


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

def report(figures, stream=sys.stdout):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", file=stream)


def run_iq(setting, timing, duty_case):
    folder = setting.folder
    spiceinit(folder)
    compile_trim(folder, timing)
    text, stop = iq_deck(setting, timing, duty_case)
    cpu = simulate(folder, "iq", text)
    vectors = read_waves(folder / "iq.raw", stop)
    time = vectors["time"]
    waves = phase_waves(vectors, "iq.raw")
    events = trim_events(folder / "events.vcd")

    begin, _ = untrimmed_window()
    before = analyse(time, waves, setting.vdd, begin, UNTRIMMED_CYCLES, "untrimmed window")
    trim_start = start_edge(timing)
    if before.period_s * UNTRIMMED_CYCLES + begin > trim_start:
        raise BenchError("the untrimmed window runs into the trim")
    changed = [when for when, value in events["trim"] if when < trim_start and value != 0]
    if changed:
        raise BenchError(f"trim left code 0 at {changed[0]:.6g} s, before the start")

    done = first_time(events["done"], 1, trim_start)
    if done is None:
        raise BenchError(f"the trim did not finish by {stop:.6g} s")
    final = value_at(events["trim"], done)
    code0 = value_at(events["code0"], done)
    code1 = value_at(events["code1"], done)
    rails = [value_at(events[name], done + 1 / timing.clk_hz) for name in ("rail0", "rail1")]
    if None in (final, code0, code1) or None in rails:
        raise BenchError("a trim output is unknown when done rises")
    last_change = max(when for when, _ in events["trim"] if when <= done)
    after = analyse(time, waves, setting.vdd, last_change + TRIMMED_SETTLE_S, TRIMMED_CYCLES,
                    "trimmed window")

    released = first_time(events["skew_rst"], 0, trim_start)
    if released is None:
        raise BenchError("the sensor was never released")
    quad_current = wave(vectors, "i(vquad)", "iq.raw")
    sense_current = wave(vectors, "i(vsense)", "iq.raw")
    end = begin + UNTRIMMED_CYCLES * before.period_s
    figures = {
        "untrimmed_deg": before.error_deg,
        "duty_pct": before.duty_worst_pct,
        "trimmed_deg": after.error_deg,
        "fundamental_untrimmed_deg": before.fundamental_error_deg,
        "fundamental_trimmed_deg": after.fundamental_error_deg,
        "trimmed_duty_pct": after.duty_worst_pct,
        "code0": code0,
        "code1": code1,
        "code_final": final,
        "rail0": rails[0],
        "rail1": rails[1],
        "power_quad_mw": supply_power(time, quad_current, setting.vdd, begin, end) * 1e3,
        "power_sensor_mw": supply_power(time, sense_current, setting.vdd, released, done) * 1e3,
        "trim_done_ns": done * 1e9,
        "settle_clk": timing.settle_clk,
    }
    for label, result in (("untrimmed", before), ("trimmed", after)):
        for index, phase in enumerate(quadrature.PHASES):
            following = quadrature.PHASES[(index + 1) % 4]
            figures[f"{label}_{phase}_{following}_deg"] = result.spacing_deg[index]
        for index, phase in enumerate(quadrature.PHASES):
            figures[f"{label}_duty_{phase}_pct"] = result.duty_pct[index]
    figures["cpu_s"] = cpu
    return figures


def run_quad(setting):
    folder = setting.folder
    spiceinit(folder)
    text, stop = quad_deck(setting)
    cpu = simulate(folder, "quad", text)
    vectors = read_waves(folder / "quad.raw", stop)
    time = vectors["time"]
    result = analyse(time, phase_waves(vectors, "quad.raw"), setting.vdd, BLOCK_SETTLE_S,
                     UNTRIMMED_CYCLES, "quad window")
    end = BLOCK_SETTLE_S + UNTRIMMED_CYCLES * result.period_s
    figures = {
        "iq_error_deg": result.error_deg,
        "duty_pct": result.duty_worst_pct,
        "fundamental_error_deg": result.fundamental_error_deg,
        "power_mw": supply_power(time, wave(vectors, "i(vquad)", "quad.raw"), setting.vdd,
                                 BLOCK_SETTLE_S, end) * 1e3,
    }
    for index, phase in enumerate(quadrature.PHASES):
        following = quadrature.PHASES[(index + 1) % 4]
        figures[f"{phase}_{following}_deg"] = result.spacing_deg[index]
    for index, phase in enumerate(quadrature.PHASES):
        figures[f"duty_{phase}_pct"] = result.duty_pct[index]
    figures["cpu_s"] = cpu
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m qpll.iq_bench")
    parser.add_argument("mode", choices=("iq", "quad"))
    options = parser.add_mutually_exclusive_group()
    options.add_argument("--logic-timing", action="store_true",
                         help="trim at the logic's own 62.5 MHz timing")
    options.add_argument("--duty-case", action="store_true",
                         help="I chain's duty skewed by about 1%%")
    arguments = parser.parse_args(argv)
    if arguments.mode == "quad" and (arguments.logic_timing or arguments.duty_case):
        parser.error("--logic-timing and --duty-case belong to the iq bench")
    try:
        setting = Setting.from_environment()
        if arguments.mode == "quad":
            figures = run_quad(setting)
        else:
            timing = LOGIC_TIMING if arguments.logic_timing else FAST
            figures = run_iq(setting, timing, arguments.duty_case)
    except (BenchError, OSError) as error:
        print(f"iq_bench: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
