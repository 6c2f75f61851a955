# ---------------------------------------------------------------------------
# logic_bench.py  self-checking bench of qpll_ctrl around the model
# ---------------------------------------------------------------------------
"""Self-checking bench of the logic, closed around the behavioural loop.

    python3 -m qpll.logic_bench [--only CASE,...] [--out FOLDER] [--jobs N]

Runs the Icarus reset test, then each case below, two at a time: most with
the logic in Icarus through d_cosim (qpll.model_loop), and the band search
over shifted tables in Icarus alone (tests/logic/tb_search.sv). It prints
``failures``, ``cases`` and ``unknown_outputs``, then the figures of the
search and lock-time cases. Every case starts from the tuning table of a
recorded vco bench run in tests/cases and counts one failure for each check
it fails; a search that misses the best code is listed and counted in
``shift_misses``. The command works in $SIGNOFF_DIR when signoff runs it,
and exits non-zero when a tool or a simulation fails.
"""

import argparse
import concurrent.futures
import dataclasses
import math
import multiprocessing
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from qpll import model_loop, plots
from qpll.model_params import BANDS, FINE_CODES, ModelParams

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RESET_TEST = ROOT / "tests" / "logic" / "tb_reset.sv"
SEARCH_TEST = ROOT / "tests" / "logic" / "tb_search.sv"

# ---------------------------------------------------------------------------
# Loop and logic constants
# ---------------------------------------------------------------------------

TARGET_HZ = 8.0e9
WINDOW_V = (0.35, 0.85)
CLK_S = 16e-9
FB_S = 4e-9
LOCK_BUDGET_S = 30e-6
ACQUIRE_S = 8e-6                # lock after hold is released
WATCHDOG_S = 16 * FB_S + 4 * CLK_S
REACTION_S = 3e-6               # loss of lock after a fault

# Registers
CONTROL, STATUS, BAND_OVR, FINE_OVR = 0x00, 0x01, 0x02, 0x03
TRIM_A, TRIM_B, TRIM_C = 0x05, 0x06, 0x07
PASS_A0, PASS_A1, PASS_B0, PASS_B1, PASS_C0, PASS_C1 = range(0x0B, 0x11)
PASS_RAIL, BANK_RAIL = 0x11, 0x12
BANK_I, BANK_Q, BANK_IB, BANK_QB = range(0x13, 0x17)
SENSOR = 0x17
TRIM_REGISTERS = (TRIM_A, TRIM_B, TRIM_C, PASS_A0, PASS_A1, PASS_B0, PASS_B1, PASS_C0, PASS_C1,
                  PASS_RAIL, BANK_RAIL, BANK_I, BANK_Q, BANK_IB, BANK_QB, SENSOR)
READS_S = 1.1e-6                # the trim registers read back at the end of a case
RESTART, OVERRIDE, TRIM = 1 << 0, 1 << 2, 1 << 3
STATUS_PASS_RAIL, STATUS_BANK_RAIL = 1 << 4, 1 << 5

# Skews seen by the trim (Ib, Q and Qb against I), bank step and window
# offsets, each null away from a decision threshold
SKEW_PS = (-2.33, 1.71, 3.07)
LSB_PS = 0.5
OFFSET_PS = (0.37, -0.21, 0.13, -0.29)

DISTURB_S = 3.5e-6              # faults applied after an override start
GAP_S = 1e-6                    # reference stopped and returned

# Band search over shifted tables, and the worst path
SHIFTS_HZ = tuple(5e6 * step for step in range(-30, 31))
DAC_SETTLE_S = {"tt": 319e-9, "slow": 420e-9, "fast": 242e-9}   # cp bench, half a code
TWO_STEPS_HZ = 41.7e6           # two fine steps of 20.8 MHz, the search's cal_fail bound
WORST_PATH_S = 28e-6
JOBS = 2                        # cases run at once, one ngspice thread each


class BenchError(RuntimeError):
    """A tool, a simulation or an input that the bench could not use."""


# ---------------------------------------------------------------------------
# Tables and parameters
# ---------------------------------------------------------------------------

def read_table(corner):
    """Frequency at vmid of every code and the mean gain, from a vco run."""
    path = CASES / f"vco_tuning_{corner}.log"
    rows = plots.read_tuning(path)
    if rows.shape[0] != BANDS * FINE_CODES:
        raise BenchError(f"{path}: {rows.shape[0]} tuning lines, not {BANDS * FINE_CODES}")
    table = np.full((BANDS, FINE_CODES), np.nan)
    for band, fine, low, high in rows:
        table[int(band), int(fine)] = 0.5 * (low + high)
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: codes missing from the tuning lines")
    gain = float(np.median((rows[:, 3] - rows[:, 2]) / (WINDOW_V[1] - WINDOW_V[0])))
    if gain <= 0:
        raise BenchError(f"{path}: frequency does not rise with vctrl")
    return table, gain


def table_source(corner):
    """The recorded run that a tuning table was copied from, as its header names it."""
    path = CASES / f"vco_tuning_{corner}.log"
    header = " ".join(line.lstrip("* ").strip() for line in path.read_text().splitlines()
                      if line.startswith("*"))
    commit = re.search(r"of commit (\w+)", header)
    folder = re.search(r"run folder (\S+?)[;)]", header)
    if not (commit and folder):
        raise BenchError(f"{path}: the header names no commit and run folder")
    return f"{path.relative_to(ROOT)}, vco bench at {corner}, commit {commit.group(1)}, run {folder.group(1)}"


def loop_params(corner, **changes):
    table, gain = read_table(corner)
    half = 0.5 * (WINDOW_V[1] - WINDOW_V[0])
    values = dict(corner=corner, vdd=1.2, vmid=0.6, tuning_hz=table.tolist(),
                  law_v=[WINDOW_V[0], 0.6, WINDOW_V[1]], law_hz=[-gain * half, 0.0, gain * half],
                  icp_up=120e-6, icp_dn=120e-6, r=15e3, c1=50e-12, c2=1.7e-12,
                  reset_overlap=130e-12, divider_delay=0.0, pd_err_window=250e-12,
                  skew_ps=list(SKEW_PS), trim_lsb_ps=LSB_PS, window_offset_ps=list(OFFSET_PS))
    values.update(changes)
    return ModelParams(**values)


def nearest_code(params, shift_hz=0.0):
    table = np.asarray(params.tuning_hz) + shift_hz
    index = int(np.argmin(np.abs(table - TARGET_HZ)))
    return divmod(index, FINE_CODES)


def override_writes(band, fine, control):
    return ((0.1e-6, BAND_OVR, band), (0.1e-6, FINE_OVR, fine), (0.1e-6, CONTROL, control))


# ---------------------------------------------------------------------------
# Reference of the trim
# ---------------------------------------------------------------------------

# (condition, rotation) of the passes A0, A1, B0, B1, C0 and C1
PASS_ORDER = ((0, 0), (0, 2), (1, 0), (1, 2), (2, 0), (2, 1))
BITS = 5
TIE_PS = 1e-3


@dataclasses.dataclass
class TrimReference:
    passes: tuple        # A0, A1, B0, B1, C0, C1, signed
    pass_rails: tuple
    codes: tuple         # A, B, C applied
    banks: tuple         # I, Q, Ib, Qb
    bank_rails: tuple
    steps: list          # (condition, rotation, banks) of every decision


def bank_codes(a, b, c):
    """Bank codes of I, Q, Ib and Qb and their rail flags, from codes A, B, C."""
    shift = -min(0, a, c, b + c)
    positions = (shift, shift + c, shift + a, shift + b + c)
    banks = tuple(min(max(position, 0), 31) for position in positions)
    return banks, tuple(bank != position for bank, position in zip(banks, positions))


def edges_ps(banks, skew_ps, lsb_ps):
    """Rising edges of I, Q, Ib and Qb against their ideal places, ps."""
    skews = (0.0, skew_ps[1], skew_ps[0], skew_ps[2])
    return tuple(skew + lsb_ps * bank for skew, bank in zip(skews, banks))


def sensor_margin(banks, rotation, condition, skew_ps, lsb_ps, offset_ps):
    """Minus spacings less plus spacings of a condition, ps; skew_hi = 1 above 0."""
    edges = edges_ps(banks, skew_ps, lsb_ps)
    pairs = [edges[(phase + 1) % 4] - edges[phase] for phase in range(4)]
    windows = [pairs[(window + rotation) % 4] + offset_ps[window] for window in range(4)]
    plus, minus = model_loop.CONDITIONS[condition]
    return sum(windows[window] for window in minus) - sum(windows[window] for window in plus)


def trim_reference(skew_ps, lsb_ps, offset_ps):
    """Passes, codes and banks of the trim, decided as the logic decides them."""
    codes = [0, 0, 0]
    passes, pass_rails, steps = [], [], []
    for index in range(3):
        found = []
        for second in (False, True):
            condition, rotation = PASS_ORDER[2 * index + second]
            decided = 0
            for bit in range(BITS - 1, -1, -1):
                trial = decided | 1 << bit
                codes[index] = trial - 16
                banks, _ = bank_codes(*codes)
                margin = sensor_margin(banks, rotation, condition, skew_ps, lsb_ps, offset_ps)
                if abs(margin) < TIE_PS:
                    raise BenchError(f"a sensor decision ties at codes {codes}")
                steps.append((condition, rotation, banks))
                if (margin > 0) != second:
                    decided = trial
            found.append(decided - 16)
            pass_rails.append(decided in (0, 31))
            codes[index] = 0
        passes += found
        codes[index] = (found[0] + found[1] + 1) >> 1
    banks, bank_rails = bank_codes(*codes)
    return TrimReference(tuple(passes), tuple(pass_rails), tuple(codes), banks, bank_rails, steps)


def residuals_lsb(banks, skew_ps, lsb_ps):
    """Skew that conditions A, B and C still see at the banks, in their code's LSB."""
    i, q, ib, qb = edges_ps(banks, skew_ps, lsb_ps)
    return ((i - ib) / lsb_ps, (q - qb) / lsb_ps, (i + ib - q - qb) / (2 * lsb_ps))


def skews_for_nulls(null_a, null_b, null_c, lsb_ps, applied_a, applied_b):
    """Skews (Ib, Q, Qb against I, ps) whose nulls sit at the given codes,
    condition C's with A and B at their applied codes."""
    ib = -lsb_ps * null_a
    difference = -lsb_ps * null_b
    total = ib + lsb_ps * (applied_a - applied_b - 2 * null_c)
    return (ib, 0.5 * (total - difference), 0.5 * (total + difference))


def signed_byte(value):
    return value - 256 if value is not None and value >= 128 else value


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class Check:
    name: str
    passed: bool
    detail: str = ""


@dataclasses.dataclass
class Miss:
    """A listed miss of the band search: printed and counted, not a failed check."""
    detail: str


@dataclasses.dataclass
class Figure:
    name: str
    value: float


def first(times, after=0.0):
    later = [when for when in times if when >= after]
    return later[0] if later else None


def never(result, name, value, after=0.0, before=math.inf):
    return not [when for when in result.times_of(name, value, after) if when < before]


def code_at(result, time_s):
    return result.value_at("band", time_s), result.value_at("fine", time_s)


def visited(result, until):
    """(band, fine) codes that the outputs held after reset and before `until`."""
    times = sorted({when for name in ("band", "fine") for when, _ in result.changes(name)})
    return {code_at(result, when) for when in times if model_loop.RELEASE_S <= when < until}


def lock_checks(result, params, release, stop_s):
    """Lock after release, vctrl inside the window, phase settled."""
    checks = []
    locked = first(result.times_of("locked", 1), release)
    checks.append(Check("locks", locked is not None and locked - release <= ACQUIRE_S,
                        f"locked {_us(locked)} after release {_us(release)}"))
    checks.append(Check("no loss of lock", never(result, "lol", 1), ""))
    if locked is not None:
        vctrl = result.vctrl_at(locked)
        checks.append(Check("vctrl in window at lock", WINDOW_V[0] <= vctrl <= WINDOW_V[1],
                            f"{vctrl:.3f} V"))
    tail = result.phase_error[result.ref_edges > stop_s - 0.2e-6]
    worst = float(np.max(np.abs(tail))) if tail.size and np.all(np.isfinite(tail)) else math.inf
    checks.append(Check("phase settled", worst < 15e-12, f"{worst * 1e12:.2f} ps"))
    return checks


def trim_reads(stop_s):
    """Reads of every trim register, ending before stop_s."""
    return tuple((stop_s - READS_S, address) for address in TRIM_REGISTERS)


def decisions(result, until):
    """(condition, rotation, banks) at each release of the sensor before `until`."""
    falls = [when for when, value in result.changes("skew_rst")
             if value == 0 and model_loop.RELEASE_S < when <= until]
    steps = []
    for when in falls:
        after = when + 1e-12
        banks = tuple(result.value_at(f"trim_{phase}", after) for phase in model_loop.PHASES)
        steps.append((result.value_at("skew_sel", after), result.value_at("skew_rot", after), banks))
    return steps


def flags(values):
    return sum(int(bool(value)) << index for index, value in enumerate(values))


def trim_checks(result, params):
    """Every step, pass code, applied code, bank code and flag against the reference."""
    reference = trim_reference(params.skew_ps, params.trim_lsb_ps, params.window_offset_ps)
    done = result.trim_done
    checks = [Check("trim done", done is not None, f"at {_us(done)}")]
    if done is None:
        return checks

    steps = decisions(result, done)
    wrong = [index for index, (got, expected) in enumerate(zip(steps, reference.steps))
             if got != expected]
    checks.append(Check("every decision in its condition, rotation and banks",
                        len(steps) == len(reference.steps) and not wrong,
                        f"{len(steps)} decisions of {len(reference.steps)}"
                        + (f", first wrong {wrong[0]}: {steps[wrong[0]]} against"
                           f" {reference.steps[wrong[0]]}" if wrong else "")))

    after = done + CLK_S
    banks = tuple(result.value_at(f"trim_{phase}", after) for phase in model_loop.PHASES)
    checks.append(Check("bank codes applied", banks == reference.banks,
                        f"{banks}, expected {reference.banks} from codes {reference.codes}"))
    sensor = tuple(result.value_at(name, after) for name in ("skew_rst", "skew_sel", "skew_rot"))
    checks.append(Check("sensor held in reset at rotation 0", sensor == (1, 0, 0), f"{sensor}"))

    # status before the reads take the register port
    reads = {address: value for _, address, value in result.reads}
    first_read = min((when for when, _, _ in result.reads), default=math.inf)
    status = result.value_at("status", done + 4 * CLK_S)
    expected = ((STATUS_PASS_RAIL if any(reference.pass_rails) else 0)
                | (STATUS_BANK_RAIL if any(reference.bank_rails) else 0))
    checks.append(Check("status rail flags", done + 4 * CLK_S < first_read and status is not None
                        and status & (STATUS_PASS_RAIL | STATUS_BANK_RAIL) == expected,
                        f"status {status}, expected rail bits {expected}"))

    passes = tuple(signed_byte(reads.get(address)) for address in
                   (PASS_A0, PASS_A1, PASS_B0, PASS_B1, PASS_C0, PASS_C1))
    checks.append(Check("pass codes", passes == reference.passes,
                        f"{passes}, expected {reference.passes}"))
    codes = tuple(signed_byte(reads.get(address)) for address in (TRIM_A, TRIM_B, TRIM_C))
    checks.append(Check("mean of each code's passes applied", codes == reference.codes,
                        f"{codes}, expected {reference.codes}"))
    rails = (reads.get(PASS_RAIL), reads.get(BANK_RAIL))
    checks.append(Check("rail registers", rails == (flags(reference.pass_rails),
                                                    flags(reference.bank_rails)),
                        f"pass {rails[0]}, bank {rails[1]}, expected"
                        f" {flags(reference.pass_rails)} and {flags(reference.bank_rails)}"))
    read_banks = tuple(reads.get(address) for address in (BANK_I, BANK_Q, BANK_IB, BANK_QB))
    checks.append(Check("bank registers", read_banks == banks, f"{read_banks}"))
    checks.append(Check("sensor register", reads.get(SENSOR) == 1 << 4, f"{reads.get(SENSOR)}"))

    if not (any(reference.pass_rails) or any(reference.bank_rails)) and None not in banks:
        left = residuals_lsb(banks, params.skew_ps, params.trim_lsb_ps)
        checks.append(Check("each condition within one LSB after trim",
                            max(abs(value) for value in left) <= 1.0,
                            ", ".join(f"{value:+.2f}" for value in left) + " LSB"))
    return checks


def search_checks(result, params, shift_hz, release):
    """Kept code among the best, no extreme band visited to bracket."""
    table = np.asarray(params.tuning_hz) + shift_hz
    band, fine = code_at(result, release)
    checks = []
    if band is None or fine is None:
        return [Check("kept code known", False, "unknown code at release")]
    errors = np.abs(table - TARGET_HZ)
    error = errors[band, fine]
    best = float(np.min(errors))
    step = fine_step_hz(np.asarray(params.tuning_hz), int(np.argmin(errors)) // FINE_CODES)
    checks.append(Check("kept code within one fine step of the best", error <= best + step,
                        f"({band}, {fine}) {error / 1e6:.1f} MHz off, best {best / 1e6:.1f} MHz,"
                        f" step {step / 1e6:.1f} MHz"))
    extremes = {code[0] for code in visited(result, release)} & {0, BANDS - 1}
    checks.append(Check("no extreme band only to bracket", extremes <= {band},
                        f"visited bands {sorted({code[0] for code in visited(result, release)})}"))
    return checks


def _us(value):
    return "never" if value is None else f"{value * 1e6:.3f} us"


# ---------------------------------------------------------------------------
# Band search over shifted tables, in Icarus
# ---------------------------------------------------------------------------

SEARCH_LINE = re.compile(r"^search (-?\d+) (\d) (\d+) ([01]) (\d+\.\d) ([01]) ([01]) (\d+)$")


@dataclasses.dataclass
class SearchRun:
    shift_hz: float
    band: int
    fine: int
    cal_fail: bool
    end_s: float         # from the release of reset to the release of hold or cal_fail
    repeated: bool
    confirmed: bool


def fine_step_hz(table, band):
    """One fine step of a band: its span over the 15 steps of the fine code."""
    return float(table[band, 0] - table[band, FINE_CODES - 1]) / (FINE_CODES - 1)


def search_miss(table, run):
    """Text of the miss when the kept code is over one fine step worse than the best.

    One fine step is that of the best code's band, and the kept code misses
    when its frequency error exceeds the best code's by more than it.
    """
    errors = np.abs(np.asarray(table) + run.shift_hz - TARGET_HZ)
    best = np.unravel_index(int(np.argmin(errors)), errors.shape)
    step = fine_step_hz(table, best[0])
    kept = errors[run.band, run.fine]
    shift = f"shift {run.shift_hz / 1e6:+.0f} MHz"
    if run.cal_fail:
        return f"{shift}: cal_fail, best ({best[0]}, {best[1]}) {errors[best] / 1e6:.1f} MHz off"
    if kept - errors[best] > step:
        return (f"{shift}: kept ({run.band}, {run.fine}) {kept / 1e6:.1f} MHz off, best"
                f" ({best[0]}, {best[1]}) {errors[best] / 1e6:.1f} MHz, step {step / 1e6:.1f} MHz")
    return None


def write_search_table(table, path):
    lines = [f"{band} {fine} {table[band, fine]:.6e}"
             for band in range(BANDS) for fine in range(FINE_CODES)]
    Path(path).write_text("\n".join(lines) + "\n")


def parse_search(text, shifts):
    """Runs printed by tb_search; any error, unknown output or missing run raises."""
    for pattern in (r"^error .*$", r"^unknown run .*$", r"^timeout run .*$"):
        bad = re.search(pattern, text, re.M)
        if bad:
            raise BenchError(f"search test: {bad.group(0)}")
    runs = []
    for line in text.splitlines():
        if line.startswith("search "):
            match = SEARCH_LINE.match(line)
            if not match:
                raise BenchError(f"search test: unreadable line {line!r}")
            shift, band, fine, failed, end_ns, repeated, confirmed, _ = match.groups()
            runs.append(SearchRun(float(shift), int(band), int(fine), failed == "1",
                                  float(end_ns) * 1e-9, repeated == "1", confirmed == "1"))
    if not re.search(rf"^done {len(shifts)}$", text, re.M) or len(runs) != len(shifts):
        raise BenchError(f"search test: {len(runs)} runs of {len(shifts)}")
    for run, shift in zip(runs, shifts):
        if abs(run.shift_hz - shift) > 1.0:
            raise BenchError(f"search test: run at {run.shift_hz:.0f} Hz, expected {shift:.0f}")
    return runs


def search_test(folder, corner, shifts_hz=SHIFTS_HZ, cap_hz=None, rtl=ROOT / "rtl"):
    """Band searches of the RTL in Icarus, one for each shift of the corner's table."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table, _ = read_table(corner)
    sources = sorted(str(path) for path in Path(rtl).glob("*.sv"))
    if not sources or not SEARCH_TEST.is_file():
        raise BenchError("RTL or search test missing")
    table_path = folder / f"table_{corner}.txt"
    write_search_table(table, table_path)
    binary = folder / "tb_search"
    step = shifts_hz[1] - shifts_hz[0] if len(shifts_hz) > 1 else 0.0
    arguments = [f"+table={table_path}", f"+first_hz={shifts_hz[0]:.1f}", f"+step_hz={step:.1f}",
                 f"+shifts={len(shifts_hz)}", f"+settle_ns={DAC_SETTLE_S[corner] * 1e9:.1f}"]
    if cap_hz is not None:
        arguments.append(f"+cap_hz={cap_hz:.1f}")
    for command in (["iverilog", "-g2012", "-o", str(binary), str(SEARCH_TEST), *sources],
                    ["vvp", "-n", str(binary), *arguments]):
        try:
            done = subprocess.run(command, capture_output=True, text=True, timeout=600)
        except FileNotFoundError:
            raise BenchError(f"{command[0]} is not installed") from None
        if done.returncode != 0:
            raise BenchError(f"{' '.join(command[:2])} failed: {done.stderr.strip()[-1000:]}")
    (folder / f"search_{corner}.log").write_text(done.stdout)
    return table, parse_search(done.stdout, list(shifts_hz))


def search_shifts(folder):
    """Every corner's table shifted by -150 to +150 MHz: misses listed, not failed."""
    results = []
    total = 0
    for corner in ("tt", "slow", "fast"):
        table, runs = search_test(Path(folder) / corner, corner)
        misses = [text for text in (search_miss(table, run) for run in runs) if text]
        total += len(misses)
        results += [Miss(f"{corner} {text}") for text in misses]
        results.append(Figure(f"shift_misses_{corner}", len(misses)))
        results.append(Figure(f"shift_longest_search_us_{corner}",
                              max(run.end_s for run in runs) * 1e6))
    results.append(Figure("shift_runs", 3 * len(SHIFTS_HZ)))
    results.append(Figure("shift_misses", total))
    return results


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class BenchCase:
    name: str
    about: str
    corner: object       # tuning table the case starts from, or a tuple of them
    run: object          # function (folder) -> list of Check, Miss and Figure

    @property
    def corners(self):
        return (self.corner,) if isinstance(self.corner, str) else tuple(self.corner)


def run_case(params, folder, stop_s, case):
    return model_loop.run_loop(params, folder, stop_s, logic=True, case=case)


def release_time(result, after=0.0):
    return first(result.times_of("hold", 0), max(after, model_loop.RELEASE_S))


def nominal(corner):
    def run(folder):
        params = loop_params(corner)
        stop = 20.5e-6
        result = run_case(params, folder, stop, model_loop.Case(name=f"nominal_{corner}",
                                                                reads=trim_reads(stop)))
        release = release_time(result)
        checks = [Check("hold released", release is not None, _us(release)),
                  Check("no failed calibration", never(result, "cal_fail", 1))]
        if release is None:
            return checks
        bias = first(result.times_of("bias_en", 1))
        moved = first([when for when, _ in result.changes("band")], (bias or 0.0) + CLK_S)
        checks.append(Check("bias waits 64 clk", bias is not None and moved is not None
                            and moved - bias >= 64 * CLK_S,
                            f"bias_en {_us(bias)}, first code change {_us(moved)}"))
        checks += search_checks(result, params, 0.0, release)
        checks += lock_checks(result, params, release, stop)
        checks += trim_checks(result, params)
        locked = first(result.times_of("locked", 1), release)
        if result.trim_done is not None and locked is not None:
            checks += [Figure(f"nominal_search_us_{corner}", (release - model_loop.RELEASE_S) * 1e6),
                       Figure(f"nominal_lock_us_{corner}", (locked - release) * 1e6),
                       Figure(f"nominal_trim_us_{corner}", (result.trim_done - locked) * 1e6),
                       Figure(f"nominal_total_us_{corner}",
                              (result.trim_done - model_loop.RELEASE_S) * 1e6)]
        if result.trim_done is not None:
            try:
                lock_time = result.lock_time()
            except ValueError as error:
                checks.append(Check("lock time within 30 us", False, str(error)))
            else:
                checks.append(Check("lock time within 30 us", lock_time <= LOCK_BUDGET_S,
                                    _us(lock_time)))
        return checks
    return BenchCase(f"nominal_{corner}",
                     f"cold start at the {corner} table: bias wait, search, lock, trim",
                     corner, run)


def band_zero(folder):
    params = loop_params("slow")
    table = np.asarray(params.tuning_hz)
    shift = TARGET_HZ - table[0, 0]
    result = run_case(params, folder, 19.5e-6,
                      model_loop.Case(name="band_zero", table_shift_hz=shift))
    release = release_time(result)
    checks = [Check("hold released", release is not None, _us(release)),
              Check("no failed calibration", never(result, "cal_fail", 1))]
    if release is not None:
        code = code_at(result, release)
        checks.append(Check("band 0 fine 0 kept", code == (0, 0), f"{code}"))
        locked = first(result.times_of("locked", 1), release)
        checks.append(Check("locks", locked is not None and locked - release <= ACQUIRE_S,
                            _us(locked)))
    return checks


def range_miss(folder):
    params = loop_params("slow")
    shift = TARGET_HZ - 150e6 - float(np.max(params.tuning_hz))
    result = run_case(params, folder, 18.5e-6,
                      model_loop.Case(name="range_miss", table_shift_hz=shift))
    failed = first(result.times_of("cal_fail", 1))
    checks = [Check("cal_fail set", failed is not None, _us(failed)),
              Check("hold never released", never(result, "hold", 0, model_loop.RELEASE_S)),
              Check("detector never enabled", never(result, "pfd_en", 1)),
              Check("never locked", never(result, "locked", 1))]
    if failed is not None:
        moved = [when for name in ("band", "fine") for when, _ in result.changes(name)
                 if when > failed + CLK_S]
        checks.append(Check("sequencer stopped", not moved,
                            f"{len(moved)} code changes after cal_fail"))
    return checks


def _override_case(name, corner, control, **deviation):
    params = loop_params(corner, **deviation.pop("params", {}))
    band, fine = nearest_code(params)
    writes = override_writes(band, fine, control) + deviation.pop("writes", ())
    case = model_loop.Case(name=name, writes=writes, **deviation)
    return params, case


def locked_before(result, time_s):
    return Check("locked before the fault", result.value_at("locked", time_s) == 1,
                 f"locked {_us(first(result.times_of('locked', 1)))}")


def loss_checks(result, time_s, stay_low_until=None):
    lol = first(result.times_of("lol", 1), time_s)
    fall = first(result.times_of("locked", 0), time_s)
    checks = [Check("lol rises", lol is not None and lol - time_s <= REACTION_S, _us(lol)),
              Check("locked falls", fall is not None and fall - time_s <= REACTION_S, _us(fall))]
    if stay_low_until is not None and fall is not None:
        checks.append(Check("locked stays low", never(result, "locked", 1, fall, stay_low_until)))
    return checks


def mean_error(result, start, end):
    errors = result.phase_error[(result.ref_edges >= start) & (result.ref_edges < end)]
    if not errors.size or not np.all(np.isfinite(errors)):
        return math.nan
    return float(np.mean(errors))


def fb_early(folder):
    # A leak into the filter, ramped in over 2 us so that the loop follows it
    # without a transient, is paid back by 1 ns of pump current each cycle:
    # fb settles 1 ns early at the exact frequency, which only pd_err sees.
    leak = 120e-6 * 1e-9 / FB_S
    stop = DISTURB_S + 4e-6
    params, case = _override_case("fb_early", "tt", OVERRIDE, after_s=DISTURB_S,
                                  leak_a=leak, leak_ramp_s=2e-6)
    result = run_case(params, folder, stop, case)
    checks = [locked_before(result, DISTURB_S)]
    checks += loss_checks(result, DISTURB_S, stay_low_until=stop)
    lol = first(result.times_of("lol", 1), DISTURB_S)
    if lol is not None:
        before = mean_error(result, lol - 0.1e-6, lol)
        checks.append(Check("fb early by less than 1 ns at the loss",
                            -1.0e-9 <= before < -params.pd_err_window,
                            f"{before * 1e12:.0f} ps"))
    held = mean_error(result, stop - 0.5e-6, stop)
    checks.append(Check("fb held 1 ns early", abs(held + 1e-9) < 0.1e-9, f"{held * 1e12:.0f} ps"))
    return checks


def vco_fast(folder):
    params, case = _override_case("vco_fast", "tt", RESTART | OVERRIDE,
                                  after_s=DISTURB_S, floor_hz=TARGET_HZ * 1.0025)
    result = run_case(params, folder, DISTURB_S + 2.5e-6, case)
    checks = [locked_before(result, DISTURB_S)] + loss_checks(result, DISTURB_S)
    lol = first(result.times_of("lol", 1), DISTURB_S)
    if lol is not None:
        checks.append(Check("vctrl railed low", result.vctrl_at(lol) < WINDOW_V[0],
                            f"{result.vctrl_at(lol):.3f} V"))
    return checks


def ref_stop(folder):
    # the reference stops in the middle of a low half
    stop = model_loop.REF_DELAY + (round((DISTURB_S - model_loop.REF_DELAY) / FB_S) + 0.75) * FB_S
    params, case = _override_case("ref_stop", "tt", RESTART | OVERRIDE, ref_stop_s=stop)
    result = run_case(params, folder, stop + 1e-6, case)
    checks = [locked_before(result, stop)]
    lol = first(result.times_of("lol", 1), stop)
    fall = first(result.times_of("locked", 0), stop)
    checks.append(Check("watchdog sets lol", lol is not None and lol - stop <= WATCHDOG_S, _us(lol)))
    checks.append(Check("watchdog clears locked", fall is not None and fall - stop <= WATCHDOG_S,
                        _us(fall)))
    return checks


def dead_pump(folder):
    # an override code 8 to 30 MHz off, so that a dead pump leaves fb drifting
    params = loop_params("tt")
    table = np.asarray(params.tuning_hz)
    off = np.abs(table - TARGET_HZ)
    candidates = np.argwhere((off >= 8e6) & (off <= 30e6))
    if not candidates.size:
        raise BenchError("no code 8 to 30 MHz from the target in the tt table")
    band, fine = (int(value) for value in candidates[np.argmin(off[tuple(candidates.T)])])
    case = model_loop.Case(name="dead_pump", pump_scale=0.0,
                           writes=override_writes(band, fine, RESTART | OVERRIDE))
    result = run_case(params, folder, 10e-6, case)
    release = release_time(result)
    lol = first(result.times_of("lol", 1))
    return [Check("detector enabled", release is not None, _us(release)),
            Check("locked never rises", never(result, "locked", 1)),
            Check("lol on the lock timeout", lol is not None, _us(lol)),
            Check("restart after the timeout", lol is not None
                  and first(result.times_of("hold", 1), lol) is not None, "")]


def railed(offset_hz, restart):
    def run(folder):
        stop = DISTURB_S + (22.5e-6 if restart else 3.5e-6)
        control = OVERRIDE | (RESTART if restart else 0)
        writes = ((DISTURB_S, CONTROL, RESTART),) if restart else ()
        params, case = _override_case(f"railed_{offset_hz / 1e6:.0f}", "tt", control,
                                      after_s=DISTURB_S, cap_hz=TARGET_HZ - offset_hz,
                                      writes=writes)
        result = run_case(params, folder, stop, case)
        checks = [locked_before(result, DISTURB_S)]
        checks += loss_checks(result, DISTURB_S, stay_low_until=stop)
        lol = first(result.times_of("lol", 1), DISTURB_S)
        if restart:
            failed = first(result.times_of("cal_fail", 1), DISTURB_S)
            checks.append(Check("restarted with hold", lol is not None
                                and first(result.times_of("hold", 1), lol) is not None))
            checks.append(Check("recalibration fails", failed is not None, _us(failed)))
        else:
            checks.append(Check("no restart", never(result, "hold", 1, DISTURB_S)))
            checks.append(Check("vctrl railed high", result.vctrl_at(stop) > WINDOW_V[1],
                                f"{result.vctrl_at(stop):.3f} V"))
        return checks
    name = f"railed_{offset_hz / 1e6:.0f}mhz"
    about = (f"loop railed {offset_hz / 1e6:.0f} MHz slow after lock, "
             + ("restart allowed, recalibration fails" if restart else "restart disabled"))
    return BenchCase(name, about, "tt", run)


def divider_stop(folder):
    # The table is raised by three coarse steps, so that the first coarse
    # trial (band 4) lies above the stop and must count as fast.
    params = loop_params("slow")
    shift = 450e6
    stop_hz = TARGET_HZ + 150e6
    result = run_case(params, folder, 13.5e-6, model_loop.Case(name="divider_stop",
                                                               table_shift_hz=shift,
                                                               divider_stop_hz=stop_hz))
    release = release_time(result)
    checks = [Check("hold released", release is not None, _us(release)),
              Check("no failed calibration", never(result, "cal_fail", 1))]
    if release is None:
        return checks
    table = np.asarray(params.tuning_hz) + shift
    above = sorted(code for code in visited(result, release) | {(4, 8)} if table[code] > stop_hz)
    checks.append(Check("a visited code stopped fb", bool(above), f"{above}"))
    checks += search_checks(result, params, shift, release)
    return checks


def trim_case(name, skew_ps, offset_ps=OFFSET_PS, expect=None):
    """Override start with the trim at given skews; expect names a flag that must rise."""
    def run(folder):
        stop = 7e-6
        changes = dict(skew_ps=list(skew_ps), window_offset_ps=list(offset_ps))
        params, case = _override_case(name, "tt", RESTART | OVERRIDE | TRIM, params=changes,
                                      reads=trim_reads(stop))
        reference = trim_reference(params.skew_ps, params.trim_lsb_ps, params.window_offset_ps)
        raised = {"pass": any(reference.pass_rails), "bank": any(reference.bank_rails)}
        if {flag for flag, value in raised.items() if value} != ({expect} if expect else set()):
            raise BenchError(f"case {name}: the reference raises {raised}, not {expect}")
        result = run_case(params, folder, stop, case)
        return [locked_before(result, stop - READS_S)] + trim_checks(result, params)
    return run


def range_end(high):
    """Skews whose three nulls sit 0.3 LSB inside the end of each code's range."""
    null = 14.7 if high else -14.7
    applied = 14 if high else -15
    return skews_for_nulls(null, null, null, LSB_PS, applied, applied)


# A beyond its range, and B and C far enough apart that Ib's bank saturates
RAILED_SKEW_PS = (-8.6, 1.71, 3.07)
SATURATED_SKEW_PS = skews_for_nulls(14.3, -9.7, -8.3, LSB_PS, 14, -10)


def reset_in_search(folder):
    when = 6e-6
    params = loop_params("tt")
    result = run_case(params, folder, 19.5e-6,
                      model_loop.Case(name="reset_in_search", reset_s=when))
    settle = when + 2 * CLK_S
    checks = [Check("search running at reset", result.value_at("hold", when) == 1)]
    values = {name: result.value_at(name, settle) for name in
              ("band", "fine", "hold", "pfd_en", "bias_en", "locked", "lol", "cal_fail", "trim_i",
               "trim_q", "trim_ib", "trim_qb", "skew_rot", "skew_sel", "skew_rst")}
    expected = dict(band=4, fine=8, hold=1, pfd_en=0, bias_en=0, locked=0, lol=0, cal_fail=0,
                    trim_i=0, trim_q=0, trim_ib=0, trim_qb=0, skew_rot=0, skew_sel=0, skew_rst=1)
    checks.append(Check("outputs back to reset values", values == expected, f"{values}"))
    bias = first(result.times_of("bias_en", 1), when)
    moved = first([w for w, _ in result.changes("band")], when + model_loop.RELEASE_S)
    checks.append(Check("search restarts after the bias wait", bias is not None and moved is not None
                        and moved - bias >= 64 * CLK_S, f"bias {_us(bias)}, first code {_us(moved)}"))
    release = release_time(result, when)
    checks.append(Check("search completes", release is not None, _us(release)))
    if release is not None:
        checks += search_checks(result, params, 0.0, release)
    return checks


def worst_path(folder):
    """Longest search, then acquisition and trim from a code two fine steps off."""
    results = []
    totals = []
    for corner in ("tt", "slow", "fast"):
        # Held below the target less two steps once the coarse bits are
        # decided, the search reads every fine code slow: the end code, the
        # repeat in the neighbouring band, its end code and the confirming
        # count all follow.
        _, runs = search_test(Path(folder) / corner, corner, shifts_hz=(0.0,),
                              cap_hz=TARGET_HZ - TWO_STEPS_HZ)
        run = runs[0]
        results.append(Check(f"{corner} search repeated and confirmed",
                             run.repeated and run.confirmed and not run.cal_fail,
                             f"repeated {run.repeated}, confirmed {run.confirmed},"
                             f" cal_fail {run.cal_fail}, {_us(run.end_s)}"))

        params = loop_params(corner)
        errors = np.abs(np.asarray(params.tuning_hz) - TARGET_HZ)
        band, fine = divmod(int(np.argmin(np.abs(errors - TWO_STEPS_HZ))), FINE_CODES)
        case = model_loop.Case(name=f"worst_path_{corner}",
                               writes=override_writes(band, fine, RESTART | OVERRIDE | TRIM))
        result = run_case(params, Path(folder) / f"loop_{corner}", 9e-6, case)
        release = release_time(result)
        locked = first(result.times_of("locked", 1), release or 0.0)
        done = result.trim_done
        timed = None not in (release, locked, done)
        results.append(Check(f"{corner} locks and trims from ({band}, {fine}),"
                             f" {errors[band, fine] / 1e6:.1f} MHz off", timed,
                             f"release {_us(release)}, locked {_us(locked)}, trim done {_us(done)}"))
        if not timed:
            continue
        total = run.end_s + done - release
        totals.append(total)
        results += [Figure(f"worst_search_us_{corner}", run.end_s * 1e6),
                    Figure(f"worst_lock_us_{corner}", (locked - release) * 1e6),
                    Figure(f"worst_trim_us_{corner}", (done - locked) * 1e6),
                    Figure(f"worst_path_us_{corner}", total * 1e6)]
    if len(totals) == 3:
        results.append(Figure("worst_path_us", max(totals) * 1e6))
        results.append(Check("worst path within 28 us", max(totals) <= WORST_PATH_S,
                             _us(max(totals))))
    return results


def _gap(start_s):
    """Reference stop in a low half near start_s, and its return a gap later."""
    stop = model_loop.REF_DELAY + (round((start_s - model_loop.REF_DELAY) / FB_S) + 0.75) * FB_S
    return stop, stop + GAP_S


def status_bit(result, bit):
    return [(when, None if value is None else value >> bit & 1)
            for when, value in result.changes("status")]


def ref_lost_search(folder):
    params = loop_params("tt")
    stop, back = _gap(4e-6)
    result = run_case(params, folder, back + 12e-6,
                      model_loop.Case(name="ref_lost_search", ref_stop_s=stop, ref_return_s=back))
    busy = status_bit(result, 7)
    aborted = first([when for when, value in busy if value == 0], back)
    restarted = first([when for when, value in busy if value == 1], aborted or back)
    lol = first(result.times_of("lol", 1), stop)
    release = release_time(result, back)
    running = [value for when, value in busy if when <= stop][-1:] == [1]
    checks = [Check("search running at the stop", running and result.value_at("hold", stop) == 1),
              Check("watchdog sets lol", lol is not None and lol - stop <= WATCHDOG_S, _us(lol)),
              Check("search stopped on the return", aborted is not None
                    and aborted - back <= 8 * CLK_S, _us(aborted)),
              Check("search restarts after the bias wait", aborted is not None and restarted is not None
                    and restarted - aborted >= 63.5 * CLK_S, f"busy again {_us(restarted)}"),
              Check("hold kept until the new search ends", never(result, "hold", 0, stop, restarted or back)),
              Check("no failed calibration", never(result, "cal_fail", 1)),
              Check("search completes", release is not None, _us(release))]
    if release is not None:
        checks += search_checks(result, params, 0.0, release)
        locked = first(result.times_of("locked", 1), release)
        checks.append(Check("locks", locked is not None and locked - release <= ACQUIRE_S,
                            _us(locked)))
    return checks


def ref_lost_lock(folder):
    stop, back = _gap(DISTURB_S)
    params, case = _override_case("ref_lost_lock", "tt", RESTART | OVERRIDE, ref_stop_s=stop,
                                  ref_return_s=back)
    result = run_case(params, folder, back + 5e-6, case)
    checks = [locked_before(result, stop)]
    lol = first(result.times_of("lol", 1), stop)
    fall = first(result.times_of("locked", 0), stop)
    relock = first(result.times_of("locked", 1), stop)
    restart = first(result.times_of("hold", 1), back)
    checks += [Check("watchdog sets lol", lol is not None and lol - stop <= WATCHDOG_S, _us(lol)),
               Check("watchdog clears locked", fall is not None and fall - stop <= WATCHDOG_S,
                     _us(fall)),
               Check("restart from bias on the return", restart is not None
                     and restart - back <= 8 * CLK_S, _us(restart)),
               Check("locked stays low through the return and the bias wait",
                     relock is None or relock - back >= 64 * CLK_S, f"relock {_us(relock)}"),
               Check("lol stays high", lol is not None and never(result, "lol", 0, lol)),
               Check("locks again", relock is not None and relock - back <= ACQUIRE_S,
                     _us(relock))]
    return checks


# The longest runs come first, so that the two workers end together.
CASE_LIST = [
    railed(60e6, restart=True),
    BenchCase("worst_path", "longest search, then acquisition and trim from a code two fine"
              " steps off, at every table", ("tt", "slow", "fast"), worst_path),
    nominal("tt"),
    nominal("slow"),
    nominal("fast"),
    BenchCase("reset_in_search", "reset in the middle of the search", "tt", reset_in_search),
    BenchCase("band_zero", "target at band 0, fine 0, the corner of the code space", "slow",
              band_zero),
    BenchCase("dead_pump", "pump dead, code 8 to 30 MHz off: locked never rises", "tt",
              dead_pump),
    railed(20e6, restart=False),
    BenchCase("divider_stop", "fb stops above 8.15 GHz during the search", "slow",
              divider_stop),
    BenchCase("fb_early", "a filter leak holds fb 1 ns early after lock: pd_err, loss of lock",
              "tt", fb_early),
    BenchCase("range_miss", "VCO range ends 150 MHz below 8.0 GHz: cal_fail, stop with hold",
              "slow", range_miss),
    BenchCase("vco_fast", "VCO held 0.25% fast with vctrl railed: pd_err, loss of lock", "tt",
              vco_fast),
    BenchCase("trim_rail", "Ib 8.6 ps early, beyond the range of A: both passes of A rail,"
              " flagged", "tt", trim_case("trim_rail", RAILED_SKEW_PS, expect="pass")),
    BenchCase("trim_range_high", "every null 0.3 LSB inside the top of its code's range", "tt",
              trim_case("trim_range_high", range_end(True), offset_ps=(0.02, -0.01, 0.01, -0.03))),
    BenchCase("trim_range_low", "every null 0.3 LSB inside the bottom of its code's range", "tt",
              trim_case("trim_range_low", range_end(False), offset_ps=(0.02, -0.01, 0.01, -0.03))),
    BenchCase("trim_bank_rail", "A near its top and B + C near -18: Ib's bank saturates,"
              " flagged", "tt", trim_case("trim_bank_rail", SATURATED_SKEW_PS, expect="bank")),
    BenchCase("ref_stop", "reference stops while locked: watchdog on fb", "tt", ref_stop),
    BenchCase("ref_lost_search", "reference stopped for 1 us in the search: restart from bias",
              "tt", ref_lost_search),
    BenchCase("ref_lost_lock", "reference stopped for 1 us in lock: locked stays low, relock",
              "tt", ref_lost_lock),
    BenchCase("search_shifts", "band search over every table shifted by -150 to +150 MHz"
              " in 5 MHz steps, in Icarus", ("tt", "slow", "fast"), search_shifts),
]
CASES_BY_NAME = {case.name: case for case in CASE_LIST}


# ---------------------------------------------------------------------------
# Reset test
# ---------------------------------------------------------------------------

def reset_test(folder, rtl=ROOT / "rtl"):
    """Run the Icarus reset test and return its count of unknown outputs."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted(str(path) for path in Path(rtl).glob("*.sv"))
    if not sources or not RESET_TEST.is_file():
        raise BenchError("RTL or reset test missing")
    binary = folder / "tb_reset"
    for command in (["iverilog", "-g2012", "-o", str(binary), str(RESET_TEST), *sources],
                    ["vvp", "-n", str(binary)]):
        try:
            done = subprocess.run(command, capture_output=True, text=True, timeout=300)
        except FileNotFoundError:
            raise BenchError(f"{command[0]} is not installed") from None
        if done.returncode != 0:
            raise BenchError(f"{' '.join(command[:2])} failed: {done.stderr.strip()[-1000:]}")
    found = re.findall(r"^unknown_outputs = (\d+)$", done.stdout, re.M)
    if len(found) != 1:
        raise BenchError(f"reset test printed no count: {done.stdout[-500:]}")
    return int(found[0])


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def _cpu():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


@dataclasses.dataclass
class CaseOutcome:
    name: str
    checks: list
    cpu_s: float
    error: str = ""


def run_named(name, folder):
    """Run one case in this process; errors come back as text."""
    start = _cpu()
    try:
        checks = CASES_BY_NAME[name].run(Path(folder))
    except (BenchError, model_loop.SimulationError, ValueError, OSError) as error:
        return CaseOutcome(name, [], _cpu() - start, f"{type(error).__name__}: {error}")
    return CaseOutcome(name, checks, _cpu() - start)


def run_cases(cases, out, jobs=JOBS):
    """Outcomes of the cases in list order, jobs at a time."""
    context = multiprocessing.get_context("fork")
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs, mp_context=context) as pool:
        futures = [pool.submit(run_named, case.name, out / case.name) for case in cases]
        return [future.result() for future in futures]


def report(case, outcome):
    """Text of a case, its count of failed checks and its figures."""
    checks = [item for item in outcome.checks if isinstance(item, Check)]
    missed = [check for check in checks if not check.passed]
    lines = [f"case {case.name}: {case.about}"]
    lines += [f"  table {table_source(corner)}" for corner in case.corners]
    figures = []
    for item in outcome.checks:
        if isinstance(item, Check):
            lines.append(f"  {'pass' if item.passed else 'FAIL'}  {item.name}  {item.detail}".rstrip())
        elif isinstance(item, Miss):
            lines.append(f"  miss  {item.detail}")
        elif isinstance(item, Figure):
            figures.append(item)
        else:
            raise BenchError(f"case {case.name} returned {item!r}")
    verdict = "FAIL" if missed else "pass"
    lines.append(f"  {verdict}: {len(missed)} of {len(checks)} checks failed,"
                 f" {outcome.cpu_s:.0f} s of CPU")
    return "\n".join(lines), len(missed), figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Logic bench around the behavioural loop")
    parser.add_argument("--only", help="comma-separated case names")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/logic/bench"))
    parser.add_argument("--jobs", type=int, default=JOBS, choices=range(1, JOBS + 1))
    args = parser.parse_args(argv)

    cases = CASE_LIST
    if args.only:
        names = args.only.split(",")
        unknown = sorted(set(names) - set(CASES_BY_NAME))
        if unknown:
            parser.error(f"unknown cases {unknown}")
        cases = [case for case in CASE_LIST if case.name in names]
    out = Path(args.out).resolve()

    try:
        for corner in sorted({corner for case in cases for corner in case.corners}):
            table_source(corner)
        unknown_outputs = reset_test(out / "reset")
        outcomes = run_cases(cases, out, args.jobs)
    except (BenchError, model_loop.SimulationError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    failures = 0
    broken = []
    figures = []
    for case, outcome in zip(cases, outcomes):
        if outcome.error:
            broken.append(f"{case.name}: {outcome.error}")
            continue
        try:
            text, missed, found = report(case, outcome)
        except BenchError as error:
            broken.append(str(error))
            continue
        failures += missed
        figures += found
        print(text)
    print(f"CPU {_cpu():.0f} s for the reset test and {len(cases)} cases, {args.jobs} at a time")
    sys.stdout.flush()
    if broken:
        for line in broken:
            print(f"error: {line}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"cases = {len(cases)}")
    print(f"unknown_outputs = {unknown_outputs}")
    for figure in figures:
        value = f"{figure.value:.3f}" if isinstance(figure.value, float) else f"{figure.value}"
        print(f"{figure.name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
