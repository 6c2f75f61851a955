# ---------------------------------------------------------------------------
# loop_bench.py  lock runs of the top level and the settling run
# ---------------------------------------------------------------------------
"""Closed-loop runs of qpll_top and of its settling stand-in under signoff.

    python3 -m qpll.loop_bench ten
    python3 -m qpll.loop_bench loop [--plot]
    python3 -m qpll.loop_bench whole [--settle-ns 600] [--preset-error-mv 10]

Each top-level run is one transient in the ngspice shared library, stopped,
altered and resumed from here, so the oscillator starts once and the divider
keeps its phase from the open-loop preset into the closed loop.
"""

import argparse
import ctypes
import ctypes.util
import dataclasses
import math
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from qpll import agreement, loopcalc, measure

# ---------------------------------------------------------------------------
# Loop constants
# ---------------------------------------------------------------------------

REF_HZ = 250e6
DIVIDE = 32
VCO_HZ = REF_HZ * DIVIDE
PERIOD = 1.0 / REF_HZ
PHASES = ("i", "q", "ib", "qb")

STEP_PS = 2.5             # 50 points a VCO cycle
KICK_V = 0.05             # tank start offset, small because the operating
                          # point shorts the coil and turns it into current
LAST_CYCLES = 20
MODEL_OSC = Path(__file__).resolve().parent.parent / "model" / "qpll_osc.va"

# ---------------------------------------------------------------------------
# Open-loop preset
# ---------------------------------------------------------------------------
# A bench source holds vctrl and the top of C1 through small resistors while
# the pump is off; it is stepped by alter to each preset and released by
# raising both resistors to 1e15 ohm, where a 10 mV difference leaks 10 fA.

PRESET_OHM = {"vctrl": 100.0, "c1": 20.0}
RELEASED_OHM = 1e15
FIRST_WINDOW_S = 16e-9    # start-up transient before the first fb period used
PRESET_ITERATIONS = 8
DRIFT_LIMIT = 0.1e15      # Hz/s; a faster drift means the start-up is not over
PRESET_TRUST_V = 10e-3    # a step this small is taken at the enable unchecked:
                          # a 20% error in Kvco leaves under 2 mV, 0.3 MHz
SECANT_MIN_V = 5e-3       # smaller preset steps keep the Kvco they were sized by
SECANT_RANGE_X = 3.0      # a secant beyond this factor of the law's Kvco is noise
WINDOW_RESTARTS = 2

# The oscillator reaches its amplitude within 3 ns of the kick, and the fb
# divider's first edge comes at about 5 ns. The tank varactor bias networks
# and vfine settle for hundreds of nanoseconds after that: at tt the open-loop
# frequency falls 0.1 MHz/ns at 8 ns, 0.05 at 12 ns and 0.035 at 20 ns
# (profile of commit 876632b). A drift taken before about 16 ns falls so fast
# that aiming with it overshoots by over 10 mV (failure note 7.11). The drift
# is taken from two fb periods at one preset, and the preset is aimed at
# 8 GHz at the middle of the closed window that follows, not at the present.

# A closed window stops this long after its last fb edge is due, which keeps
# that edge and the reference edge 50 ps either side of it.
CLOSE_MARGIN_S = 0.5e-9

# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

TEN_OFFSET_PS = 40.0
TEN_CYCLES = 10
LOOP_OFFSET_PS = 50.0
TWELVE_CYCLES = 12
LOOP_LEVER_V = -0.03      # preset step after the twelve cycles, for the load on vctrl

# The settling run starts with the oscillator 6 MHz slow as well as 50 ps
# late. The frequency error has to be removed by the integral path, so the
# tail of the settling holds C1; a phase step alone hardly does (C1 halved
# moves it by under 5% of the step).
SETTLE_FREQ_ERROR_HZ = -6e6
# The second cut's loop, with its lower bandwidth and the zero kept at
# 750 ns, leaves a tail of about 170 cycles at slow that 300 cycles did
# not outlast.
SETTLE_CYCLES = 600

WHOLE_SETTLE_NS = 600.0


class BenchError(RuntimeError):
    """A simulation or a measurement that could not complete."""


class SimulationError(BenchError):
    """ngspice reported an error or stopped short."""


class OutsideWindow(BenchError):
    """The lock point at the preset code lies outside the control window."""

    def __init__(self, target, vctrl, frequency, kvco):
        super().__init__(f"lock point {target:.4f} V is outside the control window")
        self.target = target
        self.vctrl = vctrl
        self.frequency = frequency
        self.kvco = kvco


# ---------------------------------------------------------------------------
# ngspice shared library
# ---------------------------------------------------------------------------

# A singular matrix that gmin stepping gets past is only a warning, and the
# first stop prints "too many iterations" whatever happened, so neither is
# taken as a failure: run_to checks that the transient reached its stop.
_FATAL = ("error", "timestep too small", "simulation(s) aborted",
          "simulation interrupted due to error")


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int),
                ("flags", ctypes.c_short), ("real", ctypes.POINTER(ctypes.c_double)),
                ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


class Simulator:
    """The process's one ngspice session, driven by commands."""

    _instance = None

    @classmethod
    def get(cls):
        if cls._instance is None:
            cls._instance = cls()
        return cls._instance

    def __init__(self):
        name = ctypes.util.find_library("ngspice") or "libngspice.so.0"
        try:
            self.library = ctypes.CDLL(name)
        except OSError as error:
            raise BenchError(f"cannot load the ngspice shared library ({error})") from None
        self.log = None
        self.errors = []
        self.messages = []

        text_callback = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int,
                                         ctypes.c_void_p)
        exit_callback = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool,
                                         ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
        thread_callback = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int,
                                           ctypes.c_void_p)
        # the callbacks must outlive every call into the library
        self.callbacks = (text_callback(self._text), text_callback(lambda *_: 0),
                          exit_callback(self._exit), thread_callback(lambda *_: 0))
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.library.ngSpice_Init(self.callbacks[0], self.callbacks[1], self.callbacks[2],
                                  None, None, self.callbacks[3], None)
        for line in ("set num_threads=1", "set ng_nomodcheck", "set norefvalue"):
            self.command(line)
        for model in kit_models():
            self.command(f"osdi {model}")

    def _text(self, raw, _id, _user):
        line = raw.decode(errors="replace")
        if self.log:
            self.log.write(line + "\n")
        text = line.split(" ", 1)[-1].strip()
        self.messages.append(text)
        if any(text.lower().startswith(word) or word in text.lower()
               for word in _FATAL if word != "error") or text.lower().startswith("error"):
            self.errors.append(text)
        return 0

    def _exit(self, status, _unload, _quit, _id, _user):
        self.errors.append(f"ngspice wanted to exit with status {status}")
        return 0

    def open_log(self, path):
        if self.log:
            self.log.close()
        self.log = open(path, "w")

    def command(self, line):
        if self.log:
            self.log.write(f"> {line}\n")
            self.log.flush()
        self.messages = []
        status = self.library.ngSpice_Command(line.encode())
        if self.log:
            self.log.flush()
        if status != 0 or self.errors:
            found = "; ".join(self.errors) or f"status {status}"
            self.errors = []
            raise SimulationError(f"ngspice: {line}: {found}")

    def vector(self, name):
        pointer = self.library.ngGet_Vec_Info(name.encode())
        if not pointer or not pointer.contents.real:
            raise SimulationError(f"ngspice has no vector {name}")
        info = pointer.contents
        return np.ctypeslib.as_array(info.real, shape=(info.length,)).copy()


def kit_models():
    osdi = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    models = []
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        model = osdi / name
        if not model.is_file():
            raise BenchError(f"missing device model {model}")
        models.append(model)
    return models


def spiceinit(folder):
    """ngspice start-up file with the kit's compiled device models."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {model}" for model in kit_models()]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


class Transient:
    """One deck run as a transient that stops at set times.

    A stop condition that stays true fires again on resume, so each is
    deleted before the next. `delete all` would also drop the save list, but
    only before the analysis starts, so the first stop is set without it.
    """

    def __init__(self, folder, stem, deck_text, saves):
        self.folder = Path(folder)
        self.stem = stem
        self.sim = Simulator.get()
        (self.folder / f"{stem}.sp").write_text(deck_text)
        self.sim.open_log(self.folder / f"{stem}.log")
        self.sim.command("destroy all")
        self.sim.command("delete all")
        self.sim.command(f"source {self.folder / stem}.sp")
        self.sim.command("save " + " ".join(saves))
        self.started = False
        self.now = 0.0
        self.cpu_start = time.process_time()

    def alter(self, line):
        self.sim.command(f"alter {line}")

    def run_to(self, stop_s, step_s=STEP_PS * 1e-12, end_s=2e-6):
        if stop_s <= self.now:
            raise BenchError(f"{self.stem}: stop at {stop_s:.4g} s is not after {self.now:.4g} s")
        if self.started:
            self.sim.command("delete all")
        self.sim.command(f"stop when time > {stop_s:.9e}")
        if self.started:
            self.sim.command("resume")
        else:
            self.started = True
            self.sim.command(f"tran {step_s:.4e} {end_s:.6e} 0 {step_s:.4e}")
        reached = self.sim.vector("time")[-1]
        if reached < stop_s:
            raise SimulationError(f"{self.stem}: the transient ended at {reached:.6g} s, "
                                  f"before {stop_s:.6g} s")
        self.now = reached

    def vectors(self, names):
        return {name: self.sim.vector(name) for name in ["time", *names]}

    @property
    def cpu_s(self):
        return time.process_time() - self.cpu_start


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def logic_sources(codes, vdd):
    """Sources for the logic's nets, each through 1 kohm; pfd_en starts low."""
    levels = {
        "band2": codes["band"] >> 2 & 1, "band1": codes["band"] >> 1 & 1,
        "band0": codes["band"] & 1,
        "fine3": codes["fine"] >> 3 & 1, "fine2": codes["fine"] >> 2 & 1,
        "fine1": codes["fine"] >> 1 & 1, "fine0": codes["fine"] & 1,
        "hold": 0, "bias_en": 1, "pfd_en": 0,
        **{f"trim_{phase}{bit}": 0 for phase in PHASES for bit in range(4, -1, -1)},
        "rot1": 0, "rot0": 0, "sel1": 0, "sel0": 0, "skew_rst": 1,
    }
    lines = []
    for net, level in levels.items():
        lines.append(f"v_{net} s_{net} 0 dc {level * vdd:.4f}")
        lines.append(f"r_{net} s_{net} {net} 1k")
    return lines


def reference_source(vdd):
    return [f"vref s_ref 0 pulse(0 {vdd:.4f} 0 100p 100p {PERIOD / 2 - 100e-12:.6e} "
            f"{PERIOD:.6e})",
            "rref s_ref ref 50"]


def reference_alter(vdd, delay_s):
    return (f"@vref[pulse] = [ 0 {vdd:.4f} {delay_s:.6e} 100p 100p "
            f"{PERIOD / 2 - 100e-12:.6e} {PERIOD:.6e} ]")


def preset_fixture(vctrl_node, c1_node, vctrl):
    return [f"vpre s_pre 0 dc {vctrl:.6f}",
            f"rpre_v s_pre {vctrl_node} {PRESET_OHM['vctrl']:g}",
            f"rpre_c s_pre {c1_node} {PRESET_OHM['c1']:g}"]


def top_deck(header, netlist, codes, vdd, vctrl, klu=True):
    """qpll_top with the logic's nets, spine loads and the preset fixture."""
    lines = [
        "* qpll top level, open-loop preset then closed loop",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supply and reference",
        "vdd vdd 0 {vdd}",
        *reference_source(vdd),
        "",
        "* logic nets",
        *logic_sources(codes, vdd),
        "",
        "* spine loads",
        *[f"cload_{name} out_{name} 0 150f" for name in ("i", "q", "ib", "qb")],
        "",
        "xtop ref out_i out_q out_ib out_qb band2 band1 band0 fine3 fine2 fine1 fine0",
        "+ hold pfd_en bias_en",
        *[f"+ {' '.join(f'trim_{phase}{bit}' for bit in range(4, -1, -1))}" for phase in PHASES],
        "+ rot1 rot0 sel1 sel0 skew_rst clk fb pd_err skew_hi vdd 0 qpll_top",
        "",
        "* preset fixture, released before the loop closes",
        *preset_fixture("xtop.vctrl", "xtop.xlpf.c1top", vctrl),
        "",
        "* differential kick to the tank",
        f".ic v(xtop.tankp)={vdd + KICK_V:.4f} v(xtop.tankn)={vdd - KICK_V:.4f}",
        "",
        "* KLU is about a quarter faster here and no .noise runs in this deck",
        ".option klu" if klu else "* default sparse solver",
        "",
        ".control",
        "set num_threads=1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


TOP_SAVES = ["v(xtop.tankp)", "v(xtop.tankn)", "v(xtop.refo)", "v(fb)", "v(xtop.vctrl)",
             "v(xtop.xlpf.c1top)", "v(xtop.up)", "v(xtop.dn)", "i(vdd)"]


# ---------------------------------------------------------------------------
# Waveform measurements
# ---------------------------------------------------------------------------

def rising_edges(time_s, value, level, start=-np.inf, stop=np.inf):
    edges = measure.crossings(time_s, value, level, "rise")
    return edges[(edges >= start) & (edges <= stop)]


def period_points(fb, time_s, vctrl, start_s):
    """(mid time, mean vctrl, VCO frequency) of each fb period after start_s."""
    fb = fb[fb >= start_s]
    if fb.size < 2:
        return np.empty((0, 3))
    rows = []
    for first, last in zip(fb[:-1], fb[1:]):
        inside = (time_s >= first) & (time_s <= last)
        if np.count_nonzero(inside) < 2:
            raise BenchError(f"no samples in the fb period at {first:.4g} s")
        mean = measure.settled_value(time_s[inside], vctrl[inside], first)
        rows.append((0.5 * (first + last), mean, DIVIDE / (last - first)))
    return np.array(rows)


@dataclasses.dataclass
class TuningFit:
    """f = a + kvco*(v - v0) + drift*(t - t0), fitted to fb periods."""
    a: float
    kvco: float
    drift: float
    v0: float
    t0: float
    residual: float

    def lock_point(self, at_s, target=VCO_HZ):
        return self.v0 + (target - self.a - self.drift * (at_s - self.t0)) / self.kvco

    def frequency(self, vctrl, at_s):
        return self.a + self.kvco * (vctrl - self.v0) + self.drift * (at_s - self.t0)


def secant_kvco(before, after, drift, kvco, previous):
    """Kvco through two open-loop fb periods at different presets.

    Each point is (time, vctrl, frequency); the drift between them is taken
    out. A step under SECANT_MIN_V, or a slope beyond SECANT_RANGE_X of
    kvco either way, keeps the previous slope.
    """
    (t_before, v_before, f_before), (t_after, v_after, f_after) = before, after
    if abs(v_after - v_before) < SECANT_MIN_V:
        return previous
    slope = (f_after - f_before - drift * (t_after - t_before)) / (v_after - v_before)
    if not kvco / SECANT_RANGE_X <= slope <= kvco * SECANT_RANGE_X:
        return previous
    return slope


def reference_delay(fb_edge, refo_edge, delay_now, offset_s, period=PERIOD):
    """Pulse delay that puts a refo edge offset_s ahead of fb_edge.

    refo_edge is a buffered reference edge of the present pulse train, whose
    delay is delay_now, so it lags its pulse start by the source's edge and
    the buffer's delay. A positive offset leaves fb late.
    """
    lag = (refo_edge - delay_now) % period
    return (fb_edge - offset_s - lag) % period


def count_errors(vco, fb, refo, cycles=TEN_CYCLES):
    """VCO cycles per divided and per reference cycle, less N."""
    if len(fb) < cycles + 1 or len(refo) < cycles + 1:
        raise BenchError(f"fewer than {cycles} clock cycles in the run")
    per_fb = measure.cycles_between(vco, fb[:cycles + 1])
    per_ref = measure.cycles_between(vco, refo[:cycles + 1] + 0.5 / VCO_HZ)
    counts = list(per_fb - DIVIDE)
    counts.append(int(round(np.mean(per_ref))) - DIVIDE)
    _, worst = measure.worst(np.array(counts, dtype=float), "max", key=abs)
    return worst


def late_corrected(late, offset_s):
    """(True when the late run's error shrank by 5% of the offset, the move).

    late holds the phase errors (fb minus ref) of the run that starts with
    fb late. A late run that fails this decides the correction sign alone.
    """
    if late[0] <= 0:
        raise BenchError("the late run did not start with fb late")
    moved = late[0] - late[-1]
    return bool(moved > 0.05 * offset_s), moved


def correction_sign(late, early, offset_s):
    """+1 when the phase error shrank in both runs by 5% of the offset, else -1.

    late and early are the phase errors (fb minus ref) of the runs that start
    with fb late and fb early.
    """
    if late[0] <= 0 or early[0] >= 0:
        raise BenchError("the runs did not start with fb late and early")
    late_ok, moved_late = late_corrected(late, offset_s)
    moved_early = early[-1] - early[0]
    sign = 1 if late_ok and moved_early > 0.05 * offset_s else -1
    return sign, moved_late, moved_early


def cycle_tuning(time_s, vctrl, fb, v_lock):
    """Kvco and frequency error at v_lock seen by the closed loop itself.

    Each fb period gives the mean VCO frequency (N over the period) against
    the mean vctrl over it. The pump's proportional kicks spread vctrl by
    tens of millivolts, so the line is well fixed, and its value at v_lock is
    the open-loop frequency error the run carried from its preset.
    """
    points = period_points(fb, time_s, vctrl, fb[0])
    if points.shape[0] < 3:
        raise BenchError("fewer than three fb periods in the closed run")
    kvco, intercept = measure.linear_fit(points[:, 1] - v_lock, points[:, 2])
    return kvco, intercept - VCO_HZ


# ---------------------------------------------------------------------------
# Top-level run
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class ClosedWindow:
    refo: np.ndarray
    fb: np.ndarray
    errors: np.ndarray
    enable_s: float
    stop_s: float
    v_preset: float
    v_lock: float
    fit: TuningFit


class TopRun:
    """qpll_top in one transient: preset, open-loop fit, closed windows."""

    def __init__(self, folder, header, netlist, codes, vdd, vctrl, stem="top"):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.codes = codes
        self.vdd = vdd
        self.stem = stem
        self.points = []
        self.delay = 0.0
        self.preset = vctrl
        self.engaged = True
        self.transient = None
        self.open_spans = [(0.0, np.inf)]
        self.saves = list(TOP_SAVES)
        self.step_s = 0.0

    def start(self):
        """First stop past the start-up, with KLU, or the default solver if
        KLU finds the operating point singular (seen at the fast corner)."""
        for klu in (True, False):
            deck = top_deck(self.header, self.netlist, self.codes, self.vdd, self.preset, klu)
            self.transient = Transient(self.folder, self.stem if klu else self.stem + "_sparse",
                                       deck, self.saves)
            try:
                self.transient.run_to(FIRST_WINDOW_S + PERIOD + 0.5e-9)
                return
            except SimulationError as error:
                if not klu:
                    raise
                self.note(f"{error}; again with the default solver")

    def note(self, text):
        print(f"# {self.stem}: {text}", file=sys.stderr)

    @property
    def now(self):
        return self.transient.now

    def wave(self):
        names = [save[2:-1] if save.startswith("v(") else "vdd#branch" for save in self.saves]
        return self.transient.vectors(names)

    def edges(self, wave, name, start=-np.inf):
        return rising_edges(wave["time"], wave[name], self.vdd / 2, start)

    def set_preset(self, vctrl):
        self.transient.alter(f"vpre dc = {vctrl:.6f}")
        if not self.engaged:
            self.transient.alter(f"rpre_v = {PRESET_OHM['vctrl']:g}")
            self.transient.alter(f"rpre_c = {PRESET_OHM['c1']:g}")
            self.engaged = True
        self.preset = vctrl
        self.step_s = self.now

    def release(self):
        self.transient.alter(f"rpre_v = {RELEASED_OHM:g}")
        self.transient.alter(f"rpre_c = {RELEASED_OHM:g}")
        self.engaged = False

    def enable(self, on):
        self.transient.alter(f"v_pfd_en dc = {self.vdd if on else 0.0:.4f}")

    def next_fb_stop(self, wave):
        """Just past the fb edge that ends the present fb period."""
        fb = self.edges(wave, "fb")
        if fb.size == 0:
            raise BenchError("the divided clock has not started")
        target = fb[-1] + PERIOD
        while target < self.now + 0.3e-9:
            target += PERIOD
        return target + 0.3e-9

    def open_periods(self, wave):
        """Add the fb periods that lay wholly inside an open-loop preset."""
        fb = self.edges(wave, "fb", FIRST_WINDOW_S)
        known = {round(row[0] * 1e12) for row in self.points}
        for row in period_points(fb, wave["time"], wave["xtop.vctrl"], FIRST_WINDOW_S):
            first, last = row[0] - PERIOD / 2, row[0] + PERIOD / 2
            inside = any(begin <= first and last <= end for begin, end in self.open_spans)
            if inside and round(row[0] * 1e12) not in known:
                self.points.append(tuple(row))
        self.points.sort()

    def advance_one_period(self):
        wave = self.wave()
        self.transient.run_to(self.next_fb_stop(wave))
        wave = self.wave()
        self.open_periods(wave)

    def clean_points(self):
        """Open-loop fb periods that began after the last preset step."""
        return [row for row in self.points if row[0] - PERIOD / 2 > self.step_s]

    def find_lock(self, aim_s, kvco, anchor=None, window=None):
        """The tuning fit at the preset, for a lock point aim_s from now.

        A step on vctrl moves the tank varactors' AC-coupled gates, which
        relax for tens of nanoseconds, so only the fb periods that began
        after the last step are used. The drift comes from two such periods,
        or, given an anchor (an open-loop period before the last closed
        window), from one period and the anchor corrected by Kvco for the
        step between them; after a step of the search it is kept. A lock
        point within PRESET_TRUST_V of the preset is returned for the enable
        to step to; a larger step is taken and measured again. kvco sizes
        the first step, and each later one takes the secant through the last
        periods of the two presets before it. Given a window, a lock point
        outside it raises OutsideWindow.
        """
        need = 2 if anchor is None else 1
        for _ in range(need + 2):
            if len(self.clean_points()) >= need:
                break
            self.advance_one_period()
        else:
            raise BenchError("no whole fb period at the preset")
        drift = None
        before = None
        slope = kvco
        for _ in range(PRESET_ITERATIONS):
            clean = self.clean_points()
            time_s, vctrl, frequency = clean[-1]
            if len(clean) >= 2:
                (t_first, _, f_first) = clean[-2]
                drift = (frequency - f_first) / (time_s - t_first)
            elif drift is None:
                t_first, v_first, f_first = anchor
                drift = (frequency - kvco * (vctrl - v_first) - f_first) / (time_s - t_first)
            if before is not None:
                slope = secant_kvco(before, clean[-1], drift, kvco, slope)
            fit = TuningFit(a=frequency, kvco=slope, drift=drift, v0=self.preset, t0=time_s,
                            residual=0.0)
            target = fit.lock_point(self.now + aim_s)
            self.note(f"preset {self.preset:.5f} V gives {frequency / 1e6:.3f} MHz at "
                      f"{time_s * 1e9:.1f} ns, lock point {target:.5f} V, "
                      f"drift {drift / 1e15:.4f} MHz/ns, Kvco {slope / 1e6:.1f} MHz/V")
            if abs(drift) > DRIFT_LIMIT:
                self.advance_one_period()
                continue
            if window is not None and not window[0] <= target <= window[1]:
                raise OutsideWindow(target, vctrl, frequency, slope)
            if abs(target - self.preset) < PRESET_TRUST_V:
                return fit
            before = clean[-1]
            self.set_preset(target)
            self.advance_one_period()
            self.advance_one_period()
        raise BenchError(f"the preset did not settle in {PRESET_ITERATIONS} steps")

    def close(self, fit, offset_s, cycles, preset_error_v=0.0, aim_cycles=None):
        """Release the preset and run the loop for `cycles` reference cycles.

        The reference is moved while the detector is off so that the first
        refo edge after the enable leads its fb edge by offset_s. The preset
        is aimed at 8 GHz aim_cycles/2 after the enable (by default the
        middle of the window), plus preset_error_v.
        """
        aim_cycles = cycles if aim_cycles is None else aim_cycles
        wave = self.wave()
        fb = self.edges(wave, "fb")
        refo = self.edges(wave, "xtop.refo", self.now - 2 * PERIOD)
        if fb.size < 2 or refo.size < 1:
            raise BenchError("no divided or reference clock before the release")
        period = fb[-1] - fb[-2]
        target = fb[-1] + period
        while target - period / 2 < self.now + 0.5e-9:
            target += period
        self.delay = reference_delay(target, refo[-1], self.delay, offset_s)
        self.transient.alter(reference_alter(self.vdd, self.delay))

        enable = target - period / 2 - offset_s / 2
        v_lock = fit.lock_point(enable + aim_cycles * PERIOD / 2)
        if abs(v_lock - self.preset) > 0.1e-3 or preset_error_v:
            self.set_preset(v_lock + preset_error_v)
        self.transient.run_to(enable)
        self.release()
        self.enable(True)
        self.open_spans[-1] = (self.open_spans[-1][0], self.now)

        stop = target + cycles * PERIOD + CLOSE_MARGIN_S
        self.transient.run_to(stop)
        wave = self.wave()
        refo = self.edges(wave, "xtop.refo", target - offset_s - PERIOD / 4)
        refo = refo[refo < stop - CLOSE_MARGIN_S / 5]
        fb = self.edges(wave, "fb", enable)
        if refo.size < cycles + 1:
            raise BenchError(f"{refo.size} reference edges after the enable, not {cycles + 1}")
        errors = measure.phase_error(refo[:cycles + 1], fb)
        return ClosedWindow(refo=refo[:cycles + 1], fb=fb, errors=errors, enable_s=enable,
                            stop_s=stop, v_preset=self.preset, v_lock=v_lock, fit=fit)

    def reopen(self, vctrl):
        """Detector off and the preset back on, for another closed window;
        returns the last open-loop fb period before it as the next search's anchor."""
        if not self.points:
            raise BenchError("no open-loop fb period before the closed window")
        anchor = self.points[-1]
        self.enable(False)
        self.set_preset(vctrl)
        self.open_spans.append((self.now, np.inf))
        self.advance_one_period()
        self.advance_one_period()
        return anchor


# ---------------------------------------------------------------------------
# Settling run
# ---------------------------------------------------------------------------
# The top level's detector, pump, filter, bias and reference buffer as
# transistors, with the oscillator and dividers as the Verilog-A block
# model/qpll_osc.va. Its tuning law is the line fitted to the fb periods of
# the top level's twelve closed cycles. The divider delay after the tank is a fixed phase
# offset for this block, which the start timing absorbs, so only the fb
# driver that the divider has in the top level is kept, with its wire load.

SETTLE_SAVES = ["v(refo)", "v(fb)", "v(vctrl)", "v(xlpf.c1top)", "v(d16)"]

# wire loads of qpll_top on the nets of these blocks
TOP_WIRES = {"refo": "6f", "fb": "6f", "up": "3f", "upb": "3f", "dn": "3f", "dnb": "3f",
             "vctrl": "15f", "vmid": "10f", "clk": "10f"}


@dataclasses.dataclass(frozen=True)
class Law:
    """Oscillator frequency against vctrl near the lock point."""
    v_lock: float
    kvco: float

    def frequency(self, vctrl):
        return VCO_HZ + self.kvco * (vctrl - self.v_lock)


def settling_deck(header, netlist, vdd, law, vctrl, vctrl_load_f, osdi):
    from qpll.characterise import driver_lines

    lines = [
        "* qpll settling run, transistor detector and pump, oscillator model",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supply and reference",
        "vdd vdd 0 {vdd}",
        "vdrv vdrv 0 {vdd}",
        *reference_source(vdd),
        "",
        "* logic nets",
        *[line for net, level in (("bias_en", 1), ("hold", 0), ("pfd_en", 0))
          for line in (f"v_{net} s_{net} 0 dc {level * vdd:.4f}", f"r_{net} s_{net} {net} 1k")],
        "",
        "* blocks as in qpll_top",
        "xbias bias_en ibias_vco ibias_div ibias_cp vmid vdd 0 qpll_bias",
        "xref ref refo clk vdd 0 qpll_refbuf",
        "xpfd refo fb pfd_en up upb dn dnb pd_err vdd 0 qpll_pfd",
        "xcp up upb dn dnb vctrl ibias_cp vdd 0 qpll_cp",
        "xlpf vctrl hold vmid vdd 0 qpll_lpf",
        *[f"cw_{net} {net} 0 {value}" for net, value in TOP_WIRES.items()],
        "",
        "* the oscillator's and divider's bias mirrors, and the varactors on vctrl",
        "xlvco ibias_vco ibias_vco 0 0 sg13_lv_nmos w=12u l=1u ng=4",
        "xldiv ibias_div ibias_div 0 0 sg13_lv_nmos w=6u l=1u ng=2",
        f"cvaractor vctrl 0 {vctrl_load_f:.4e}",
        "",
        "* oscillator and dividers, frequency in GHz",
        f"bfreq freq 0 v = ({VCO_HZ:.9e} + {law.kvco:.9e} * (v(vctrl) - {law.v_lock:.9f}))"
        " / 1e9",
        f".model osc qpll_osc f_nominal={VCO_HZ:.6e} n={DIVIDE} sharpness=20",
        "nosc freq d16 vdd 0 osc",
        "cw_d16 d16 0 1f",
        *driver_lines("d16", "fbdrv", "fb"),
        "cw_fbdrv fb 0 3f",
        "",
        "* preset fixture, released before the loop closes",
        *preset_fixture("vctrl", "xlpf.c1top", vctrl),
        "",
        ".control",
        "set num_threads=1",
        f"pre_osdi {osdi}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def compile_oscillator(folder):
    osdi = Path(folder) / "qpll_osc.osdi"
    try:
        done = subprocess.run(["openvaf", str(MODEL_OSC), "-o", str(osdi)], cwd=folder,
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("openvaf is not installed") from None
    if done.returncode != 0 or not osdi.is_file():
        raise BenchError(f"openvaf failed on {MODEL_OSC.name}: {done.stderr.strip()[-500:]}")
    return osdi


@dataclasses.dataclass
class SettlingRun:
    refo: np.ndarray
    errors: np.ndarray
    time: np.ndarray
    vctrl: np.ndarray
    v_start: float
    cpu_s: float


def settling_run(folder, header, netlist, vdd, law, v_start, offset_s, cycles, vctrl_load_f):
    """Preset, then release with fb offset_s late, for `cycles` cycles."""
    osdi = compile_oscillator(folder)
    Simulator.get().command(f"osdi {osdi}")
    deck = settling_deck(header, netlist, vdd, law, v_start, vctrl_load_f, osdi)
    run = Transient(folder, "settling", deck, SETTLE_SAVES)

    # two cycles for the pump's replica loop and the bias, then the timing
    run.run_to(3 * PERIOD, step_s=10e-12, end_s=(cycles + 8) * PERIOD)
    wave = run.vectors(["fb", "refo"])
    fb = rising_edges(wave["time"], wave["fb"], vdd / 2)
    refo = rising_edges(wave["time"], wave["refo"], vdd / 2)
    if fb.size < 2 or refo.size < 1:
        raise BenchError("no fb or reference edge in the settling run's preset")
    target = fb[-1] + PERIOD
    while target - PERIOD / 2 < run.now + 0.5e-9:
        target += PERIOD
    run.alter(reference_alter(vdd, reference_delay(target, refo[-1], 0.0, offset_s)))
    enable = target - PERIOD / 2 - offset_s / 2
    run.run_to(enable)
    run.alter(f"rpre_v = {RELEASED_OHM:g}")
    run.alter(f"rpre_c = {RELEASED_OHM:g}")
    run.alter(f"v_pfd_en dc = {vdd:.4f}")

    stop = target + cycles * PERIOD + PERIOD / 2
    run.run_to(stop)
    wave = run.vectors(["fb", "refo", "vctrl"])
    refo = rising_edges(wave["time"], wave["refo"], vdd / 2, target - offset_s - PERIOD / 4,
                        stop - PERIOD / 4)
    fb = rising_edges(wave["time"], wave["fb"], vdd / 2, enable)
    if refo.size < cycles + 1:
        raise BenchError(f"{refo.size} reference edges in the settling run, not {cycles + 1}")
    refo = refo[:cycles + 1]
    return SettlingRun(refo=refo, errors=measure.phase_error(refo, fb), time=wave["time"],
                       vctrl=wave["vctrl"], v_start=v_start, cpu_s=run.cpu_s)


def vctrl_load(wave, v_before, v_after, step_s):
    """Capacitance the preset source charged on vctrl in one preset step,
    less the filter's C2 and wire loads, which the settling run has."""
    time_s = wave["time"]
    keep = (time_s >= step_s) & (time_s <= step_s + 2e-9)
    if np.count_nonzero(keep) < 3:
        raise BenchError("no samples after the preset step")
    current = (v_after - wave["xtop.vctrl"][keep]) / PRESET_OHM["vctrl"]
    charge = float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(time_s[keep])))
    return charge / (v_after - v_before)


# ---------------------------------------------------------------------------
# Model runs
# ---------------------------------------------------------------------------

def model_parameters(corner, folder, header, netlist, vdd, codes, law, runs, figures=None):
    """ModelParams of the loop at the corner, for the runs without the logic.

    Pump, filter, detector and divider delay come from their block runs at
    the corner, the tuning law from the top level's closed cycles. The
    detector and pump run with vctrl held at the law's lock point, where the
    runs settle: at fast their charge at zero error there is 0.96 fC a cycle
    against 0.73 fC at vmid (failure note 9.6).
    Only the preset code's entry of the tuning table is measured here, and
    the runs without the logic use no other, so every entry holds it.
    Given the figures of the code search's block runs, their pump, filter
    and divider are taken from there.
    """
    from qpll import characterise
    from qpll.model_params import BANDS, FINE_CODES, ModelParams

    blocks = characterise.Corner(folder, header, netlist, vdd, corner)
    if figures is None:
        pump = characterise.pump_currents(blocks)
        lpf = characterise.filter_values(blocks, pump.value.vmid)
        divider = characterise.divider_delay(blocks)
    else:
        pump, lpf, divider = (figures[name] for name in ("pump", "filter", "divider"))
    vmid = pump.value.vmid
    detector = characterise.detector_timing(blocks, law.v_lock)
    up, dn = detector.value.currents()
    at_vmid = law.frequency(vmid)
    params = ModelParams(
        corner=corner, vdd=vdd, vmid=vmid,
        tuning_hz=[[at_vmid] * FINE_CODES for _ in range(BANDS)],
        law_v=[0.0, vdd], law_hz=[law.frequency(0.0) - at_vmid, law.frequency(vdd) - at_vmid],
        icp_up=up, icp_dn=dn, r=lpf.value.r, c1=lpf.value.c1, c2=lpf.value.c2,
        reset_overlap=detector.value.overlap, pd_err_window=detector.value.window,
        divider_delay=divider.value,
        runs={"vmid": pump.run, "icp_up": detector.run, "icp_dn": detector.run, "r": lpf.run,
              "c1": lpf.run, "c2": lpf.run, "reset_overlap": detector.run,
              "pd_err_window": detector.run, "divider_delay": divider.run,
              "tuning_hz": f"{runs['open']}, code {codes['band']}/{codes['fine']} only",
              "law_v": runs["open"], "law_hz": runs["open"]})
    params.to_json(Path(folder) / "model_params.json")
    return params, sum(blocks.cpu.values())


def model_errors(params, folder, cycles, codes, vctrl, phase_s):
    """The model without the logic from a preset, phase errors per edge."""
    from qpll import model_loop

    stop = model_loop.REF_DELAY + (cycles + 1.5) * PERIOD
    try:
        result = model_loop.run_loop(params, folder, stop, logic=False,
                                     codes=(codes["band"], codes["fine"]),
                                     vctrl=vctrl, c1=vctrl, phase_s=phase_s)
    except (model_loop.SimulationError, ValueError) as error:
        raise BenchError(f"model run in {folder}: {error}") from None
    errors = result.phase_error[:cycles + 1]
    if errors.size < cycles + 1 or not np.all(np.isfinite(errors)):
        raise BenchError(f"the model run in {folder} lost an fb edge")
    return errors, result.cpu_s


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

class Report:
    """Figures with the run that made each, and the CPU time of each run."""

    def __init__(self):
        self.figures = {}
        self.runs = {}
        self.cpu = {}

    def run(self, key, text):
        self.runs[key] = text

    def add(self, name, value, run):
        if run not in self.runs:
            raise KeyError(f"unknown run {run}")
        self.figures[name] = (float(value), run)

    def write(self, stream=sys.stdout):
        for name, (value, _) in self.figures.items():
            print(f"{name} = {value:.6g}", file=stream)
        total = time.process_time() + sum(resource.getrusage(resource.RUSAGE_CHILDREN)[:2])
        print(f"cpu_s = {total:.0f}", file=stream)
        for key, text in self.runs.items():
            cpu = f", {self.cpu[key]:.0f} s CPU" if key in self.cpu else ""
            print(f"# run {key}: {text}{cpu}", file=stream)
        for name, (_, run) in self.figures.items():
            print(f"# {name} from run {run}", file=stream)


def top_description(corner, codes):
    return (f"qpll_top on transistors at {corner}, band {codes['band']} fine {codes['fine']}, "
            "one transient (schematic)")


def ten_bench(context, args, report):
    offset = args.offset_ps * 1e-12
    aim = TEN_CYCLES * PERIOD / 2 + 2 * PERIOD
    run, fit = started_run(context, "ten", "ten", aim, report)
    late = run.close(fit, offset, TEN_CYCLES)
    preset_rows(context, report, late.v_preset, fit.kvco, "ten")
    late_ok, moved_late = late_corrected(late.errors, offset)
    if not late_ok:
        # the sign is decided; the count row gets no figure and so fails
        run.note(f"the late window moved {moved_late * 1e12:.2f} ps the wrong way or too "
                 "little, so the early window is not run and count_error is not printed")
        report.cpu["ten"] = run.transient.cpu_s
        report.add("correction_sign", -1, "ten")
        report.add("late_moved_ps", moved_late * 1e12, "ten")
        report.add("late_start_ps", late.errors[0] * 1e12, "ten")
        return
    # the late window's lock point, not the fit carried 50 ns on: the drift
    # slows, and the search measures the rest from the anchor
    anchor = run.reopen(late.v_lock)
    early = run.close(run.find_lock(aim, fit.kvco, anchor=anchor), -offset, TEN_CYCLES)
    wave = run.wave()
    report.cpu["ten"] = run.transient.cpu_s

    tank = rising_edges(wave["time"], wave["xtop.tankp"] - wave["xtop.tankn"], 0.0)
    counts = [count_errors(tank, window.fb, window.refo) for window in (late, early)]
    _, count_error = measure.worst(np.array(counts, dtype=float), "max", key=abs)
    sign, moved_late, moved_early = correction_sign(late.errors, early.errors, offset)

    report.add("count_error", count_error, "ten")
    report.add("correction_sign", sign, "ten")
    report.add("late_moved_ps", moved_late * 1e12, "ten")
    report.add("early_moved_ps", moved_early * 1e12, "ten")
    report.add("late_start_ps", late.errors[0] * 1e12, "ten")
    report.add("early_start_ps", early.errors[0] * 1e12, "ten")
    inside = (wave["time"] >= late.enable_s) & (wave["time"] <= late.stop_s)
    current = measure.settled_value(wave["time"][inside], -wave["vdd#branch"][inside],
                                    late.enable_s)
    report.add("analog_power_mw", current * context.vdd * 1e3, "ten")
    report.add("open_drift_mhz_per_ns", fit.drift / 1e15, "ten")

    # what each window carried from its preset, seen by the loop itself
    for tag, window in (("late", late), ("early", early)):
        inside = (wave["time"] >= window.enable_s) & (wave["time"] <= window.stop_s)
        fb = window.fb[window.fb <= window.refo[-1] + PERIOD / 4]
        kvco, error = cycle_tuning(wave["time"][inside], wave["xtop.vctrl"][inside], fb,
                                   window.v_lock)
        report.add(f"{tag}_freq_error_mhz", error / 1e6, "ten")
        report.add(f"{tag}_closed_kvco_mhz_v", kvco / 1e6, "ten")
    # C1 a quarter period before each reference edge, so that a step holds
    # the pump's charge of one cycle and every sample lies inside the window
    def c1_steps(window):
        return np.diff(np.interp(window.refo - PERIOD / 4, wave["time"],
                                 wave["xtop.xlpf.c1top"]))

    errors = np.concatenate([late.errors[:-1], early.errors[:-1]])
    steps = np.concatenate([c1_steps(window) for window in (late, early)])
    slope, zero = measure.linear_fit(errors, steps)
    report.add("pump_zero_ps", -zero / slope * 1e12, "ten")
    gains = [np.mean(c1_steps(window)) / np.mean(window.errors[:-1]) for window in (late, early)]
    report.add("pump_gain_early_over_late", gains[1] / gains[0], "ten")
    rows = []
    for tag, window in ((1, late), (-1, early)):
        at = window.refo - PERIOD / 4
        rows.append(np.column_stack([np.full(window.refo.size, tag), window.refo, window.errors,
                                     np.interp(at, wave["time"], wave["xtop.xlpf.c1top"]),
                                     np.interp(at, wave["time"], wave["xtop.vctrl"])]))
    np.savetxt(context.folder / "ten_windows.txt", np.vstack(rows),
               header="window(1 late, -1 early) refo_s error_s c1top_v vctrl_v, "
                      "c1top and vctrl a quarter period before each refo edge")


def loop_bench(context, args, report):
    """Settling run, twelve transistor cycles and the model from both starts."""
    offset = args.offset_ps * 1e-12
    run, fit = started_run(context, "loop", "loop", TWELVE_CYCLES * PERIOD / 2 + 2 * PERIOD,
                           report)
    codes = context.codes
    twelve = run.close(fit, offset, TWELVE_CYCLES)
    preset_rows(context, report, twelve.v_preset, fit.kvco, "open")

    # Kvco and lock point as the closed loop sees them, one fb period at a time
    wave = run.wave()
    inside = (wave["time"] >= twelve.enable_s) & (wave["time"] <= twelve.stop_s)
    fb = twelve.fb[twelve.fb <= twelve.refo[-1] + PERIOD / 4]
    kvco, error = cycle_tuning(wave["time"][inside], wave["xtop.vctrl"][inside], fb,
                               twelve.v_lock)
    law = Law(v_lock=twelve.v_lock - error / kvco, kvco=kvco)

    # preset stepped off lock with the pump off, for the load on vctrl
    run.enable(False)
    v_before = float(np.interp(run.now, wave["time"], wave["xtop.vctrl"]))
    step_s = run.now
    run.set_preset(law.v_lock + LOOP_LEVER_V)
    run.transient.run_to(step_s + 2.5e-9)
    total_load = vctrl_load(run.wave(), v_before, law.v_lock + LOOP_LEVER_V, step_s)
    report.cpu["open"] = report.cpu["twelve"] = run.transient.cpu_s

    report.add("kvco_mhz_v", law.kvco / 1e6, "twelve")
    report.add("vctrl_lock_v", law.v_lock, "twelve")
    report.add("twelve_start_ps", twelve.errors[0] * 1e12, "twelve")
    report.add("twelve_moved_ps", (twelve.errors[0] - twelve.errors[-1]) * 1e12, "twelve")

    # pump, filter and detector at the corner
    blocks = context.folder / "blocks"
    params, block_cpu = model_parameters(context.corner, blocks, context.header,
                                         context.netlist, context.vdd, codes, law,
                                         {"open": "twelve"}, context.figures)
    report.cpu["blocks"] = block_cpu
    report.add("model_icp_ua", params.icp * 1e6, "blocks")
    report.add("divider_delay_ps", params.divider_delay * 1e12, "blocks")
    varactors = max(total_load - params.c2 - 35e-15, 0.0)
    report.add("vctrl_varactor_ff", varactors * 1e15, "open")
    # the model's vctrl carries what the settling run's does: C2, the top
    # level's wire and the varactors
    params = dataclasses.replace(params, c2=params.c2 + float(TOP_WIRES["vctrl"][:-1]) * 1e-15
                                 + varactors)
    params.to_json(blocks / "model_params.json")

    # settling run from a 50 ps step and a set frequency error
    v_start = law.v_lock + SETTLE_FREQ_ERROR_HZ / law.kvco
    settle = settling_run(context.folder, context.header, context.netlist, context.vdd, law,
                          v_start, offset, SETTLE_CYCLES, varactors)
    report.cpu["settling"] = settle.cpu_s
    lock_error = measure.lock_error(settle.refo, settle.refo + settle.errors, LAST_CYCLES)
    last = settle.refo[-LAST_CYCLES]
    report.add("lock_error_ps", lock_error * 1e12, "settling")
    report.add("start_error_ps", settle.errors[0] * 1e12, "settling")
    report.add("start_freq_error_mhz", SETTLE_FREQ_ERROR_HZ / 1e6, "settling")
    report.add("vctrl_start_v", v_start, "settling")
    report.add("vctrl_settled_v",
               measure.settled_value(settle.time, settle.vctrl, last), "settling")
    if args.plot:
        plot_lock(settle.refo, settle.errors, settle.time, settle.vctrl,
                  f"Settling run at {context.corner}: transistor detector, pump and filter, "
                  "fitted oscillator model", context.folder / "lock.png")

    # the model from both starts
    twelve_model, cpu_a = model_errors(params, context.folder / "model_twelve", TWELVE_CYCLES,
                                       codes, twelve.v_preset, twelve.errors[0])
    settle_model, cpu_b = model_errors(params, context.folder / "model_settling",
                                       SETTLE_CYCLES, codes, v_start, settle.errors[0])
    report.cpu["model_twelve"], report.cpu["model_settling"] = cpu_a, cpu_b
    comparisons = {
        "twelve": (twelve.errors, twelve_model, twelve.errors[0]),
        "settling": (settle.errors, settle_model, 0.0),
    }
    report.add("agreement_twelve_pct", agreement.difference_pct(*comparisons["twelve"]),
               "model_twelve")
    report.add("agreement_settling_pct", agreement.difference_pct(*comparisons["settling"]),
               "model_settling")
    worst, value = agreement.agreement_pct(comparisons)
    report.add("agreement_pct", value, f"model_{worst}")
    np.savetxt(context.folder / "settling_errors.txt",
               np.column_stack([settle.refo, settle.errors, settle_model]),
               header="refo_s transistor_error_s model_error_s")
    np.savetxt(context.folder / "twelve_errors.txt",
               np.column_stack([twelve.refo, twelve.errors, twelve_model]),
               header="refo_s transistor_error_s model_error_s")


def whole_bench(context, args, report):
    """The whole top level from a 50 ps step until settled."""
    offset = args.offset_ps * 1e-12
    cycles = int(round(args.settle_ns * 1e-9 / PERIOD))
    run, fit = started_run(context, "whole", "whole", TEN_CYCLES * PERIOD / 2 + 2 * PERIOD,
                           report)
    window = run.close(fit, offset, cycles, preset_error_v=args.preset_error_mv * 1e-3,
                       aim_cycles=TEN_CYCLES)
    preset_rows(context, report, window.v_preset, fit.kvco, "whole")
    wave = run.wave()
    report.cpu["whole"] = run.transient.cpu_s

    last = window.refo[-LAST_CYCLES]
    report.add("lock_error_ps", measure.lock_error(window.refo, window.fb, LAST_CYCLES) * 1e12,
               "whole")
    report.add("start_error_ps", window.errors[0] * 1e12, "whole")
    report.add("preset_error_mv", args.preset_error_mv, "whole")
    report.add("vctrl_lock_v", window.v_lock, "whole")
    report.add("vctrl_settled_v",
               measure.settled_value(wave["time"], wave["xtop.vctrl"], last), "whole")
    current = measure.settled_value(wave["time"], -wave["vdd#branch"], last)
    report.add("loop_power_mw", current * context.vdd * 1e3, "whole")
    np.savetxt(context.folder / "lock_transient.txt",
               np.column_stack([window.refo, window.errors]), header="time_s phase_error_s")
    if args.plot:
        inside = wave["time"] >= window.enable_s - 5e-9
        plot_lock(window.refo, window.errors, wave["time"][inside], wave["xtop.vctrl"][inside],
                  f"Whole loop on transistors at {context.corner}, 50 ps step"
                  + (f", preset {args.preset_error_mv:g} mV off" if args.preset_error_mv else ""),
                  context.folder / "lock_whole.png")


def plot_lock(refo, errors, time_s, vctrl, title, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    top.plot(refo * 1e9, errors * 1e12, ".-", markersize=2)
    top.axhspan(-15, 15, color="0.9", zorder=0)
    top.set_ylabel("phase error (ps)")
    top.grid(True)
    stride = max(1, time_s.size // 20000)
    bottom.plot(time_s[::stride] * 1e9, vctrl[::stride])
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(True)
    top.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


# ---------------------------------------------------------------------------
# Entry
# ---------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
             "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run under signoff: missing " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


@dataclasses.dataclass
class Context:
    folder: Path
    header: str
    netlist: str
    corner: str
    vdd: float
    preset: object = None     # characterise.Preset
    tuning: object = None     # the table and law the preset came from
    figures: dict = None      # block figures of the logic's search
    restarts: int = 0

    @property
    def codes(self):
        return {"band": self.preset.band, "fine": self.preset.fine}

    def top_run(self, stem, extra_saves=()):
        run = TopRun(self.folder, self.header, self.netlist, self.codes, self.vdd,
                     self.preset.vctrl, stem)
        run.saves = TOP_SAVES + list(extra_saves)
        return run


def choose_preset(context, bench, report):
    """Codes, vctrl and Kvco of the first preset, from runs at the corner.

    The loop and whole benches take the logic's search over the fitted
    model. The ten bench takes the table's code nearest 8.0 GHz, which the
    search counts for, because the search's block runs and cold start would
    add about 3.6 CPU minutes to its 18.
    """
    from qpll import characterise

    corner = characterise.Corner(context.folder / "search", context.header, context.netlist,
                                 context.vdd, context.corner)
    if bench == "ten":
        context.preset, context.tuning = characterise.table_preset(corner)
    else:
        context.preset, context.tuning, context.figures = characterise.logic_preset(
            corner, corner.folder / "cold")
    report.cpu["search"] = sum(corner.cpu.values())


def started_run(context, bench, stem, aim_s, report):
    """Top run at the preset code and its first tuning fit.

    The top level loads the tank more than the block runs do, so its lock
    point can fall outside the control window at the chosen code. The run
    then starts again at the code that the frequency and Kvco seen there,
    with the table's steps between codes, put inside the window.
    """
    from qpll import characterise

    tried = []
    for attempt in range(WINDOW_RESTARTS + 1):
        run = context.top_run(stem if attempt == 0 else
                              f"{stem}_code{context.preset.band}_{context.preset.fine}")
        run.start()
        try:
            fit = run.find_lock(aim_s, context.preset.kvco, window=characterise.WINDOW_V)
            return run, fit
        except OutsideWindow as outside:
            band, fine = context.preset.band, context.preset.fine
            tried.append((band, fine))
            run.note(f"{outside} at band {band} fine {fine}, {outside.frequency / 1e6:.3f} MHz "
                     f"at {outside.vctrl:.4f} V, Kvco {outside.kvco / 1e6:.1f} MHz/V")
            context.restarts += 1
            report.cpu["restarts"] = report.cpu.get("restarts", 0.0) + run.transient.cpu_s
            report.run("restarts", f"qpll_top on transistors at {context.corner}, stopped with "
                       "the lock point outside the control window at "
                       + ", ".join(f"band {b} fine {f}" for b, f in tried) + " (schematic)")
            if attempt == WINDOW_RESTARTS:
                break
            try:
                context.preset = characterise.moved_preset(
                    context.tuning, band, fine, outside.vctrl, outside.frequency, outside.kvco,
                    context.preset.run, skip=tried)
            except ValueError as error:
                raise BenchError(f"{outside} at band {band} fine {fine}: {error}") from None
            register_runs(context, bench, report)
    raise BenchError(f"the lock point stays outside the control window at codes {tried}")


def preset_rows(context, report, v_preset, kvco, run):
    report.add("locked_band", context.preset.band, "search")
    report.add("locked_fine", context.preset.fine, "search")
    report.add("window_restarts", context.restarts, "search")
    report.add("vctrl_table_v", context.preset.vctrl, "search")
    report.add("vctrl_preset_v", v_preset, run)
    report.add("preset_kvco_mhz_v", kvco / 1e6, run)


BENCHES = {"ten": ten_bench, "loop": loop_bench, "whole": whole_bench}
RUNS = {
    "ten": {"ten": "{top}: late then early window of ten cycles"},
    "loop": {
        "open": "{top}: open-loop presets with the pump off",
        "twelve": "{top}: twelve closed cycles from a 50 ps step, same transient",
        "blocks": "detector block run at the lock point of run twelve, with the pump, "
                  "filter and divider of run search (qpll.characterise, schematic)",
        "settling": "settling run, transistor detector, pump, filter, bias and reference "
                    "buffer with the oscillator model fitted to run twelve (schematic and model)",
        "model_twelve": "behavioural loop (qpll.model_loop, model) from the start of twelve",
        "model_settling": "behavioural loop (qpll.model_loop, model) from the start of "
                          "settling",
    },
    "whole": {"whole": "{top}: closed from a 50 ps step"},
}


def register_runs(context, bench, report):
    report.run("search", f"codes and first preset at {context.corner}: {context.preset.run}")
    for key, text in RUNS[bench].items():
        report.run(key, text.format(top=top_description(context.corner, context.codes)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=tuple(BENCHES))
    parser.add_argument("--offset-ps", type=float, default=None)
    parser.add_argument("--settle-ns", type=float, default=WHOLE_SETTLE_NS)
    parser.add_argument("--preset-error-mv", type=float, default=0.0)
    parser.add_argument("--plot", action="store_true")
    args = parser.parse_args(argv)
    if args.offset_ps is None:
        args.offset_ps = TEN_OFFSET_PS if args.bench == "ten" else LOOP_OFFSET_PS

    report = Report()
    try:
        env = environment()
        context = Context(Path(env["SIGNOFF_DIR"]).resolve(), env["SIGNOFF_HEADER"],
                          env["SIGNOFF_NETLIST"], env["SIGNOFF_CORNER"],
                          float(env["SIGNOFF_VDD"]))
        choose_preset(context, args.bench, report)
        register_runs(context, args.bench, report)
        BENCHES[args.bench](context, args, report)
    except (BenchError, ValueError, OSError) as error:
        report.write()
        print(f"error: {error}", file=sys.stderr)
        return 1
    report.write()
    return 0


if __name__ == "__main__":
    sys.exit(main())
