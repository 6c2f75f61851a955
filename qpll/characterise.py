# ---------------------------------------------------------------------------
# characterise.py  block runs that the loop model is fitted to
# ---------------------------------------------------------------------------
"""Short transistor runs of the loop's blocks at one corner.

Each function writes its decks into the corner's folder, runs them through
the corner's header and netlist, and returns a Figure whose run names the
deck that made it. The loop bench uses pump_currents, filter_values and
detector_timing for its own model runs; each costs a few CPU seconds.
"""

import dataclasses
import os
import re
import resource
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from qpll import measure
from qpll.loop_bench import TOP_WIRES, BenchError, spiceinit
from qpll.model_params import BANDS, FINE_CODES, ModelParams

TARGET_HZ = 8e9
REF_HZ = 250e6
WINDOW_V = (0.35, 0.85)


class Figure(NamedTuple):
    value: object
    run: str


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

RESULT = re.compile(r"^@ (\w+)((?: \S+)+)\s*$")


class Corner:
    """One corner's header, netlist and run folder, and the CPU spent there."""

    def __init__(self, folder, header, netlist, vdd, name):
        self.folder = Path(folder)
        self.header = str(header)
        self.netlist = str(netlist)
        self.vdd = float(vdd)
        self.name = name
        self.cpu = {}
        for path in (self.header, self.netlist):
            if not Path(path).is_file():
                raise BenchError(f"missing {path}")
        self.folder.mkdir(parents=True, exist_ok=True)
        spiceinit(self.folder)

    @classmethod
    def from_environment(cls):
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                 "SIGNOFF_VDD")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError("not run under signoff: missing " + ", ".join(missing))
        return cls(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                   os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_VDD"],
                   os.environ["SIGNOFF_CORNER"])

    def run_name(self, stem):
        return f"{stem}.sp at {self.name}"

    def simulate(self, stem, title, body, control, part):
        """Run one deck and return the '@ name values' lines it printed."""
        lines = [f"* {title}", f".include {self.header}", f".include {self.netlist}", "",
                 *body, "", ".control", "set num_threads=1", *control, "quit", ".endc",
                 ".end"]
        text = self.run("\n".join(lines) + "\n", stem, part)
        return read_results(text, f"{stem}.sp")

    def run(self, text, stem, part):
        """Run a deck's text as stem.sp in the folder and return its log."""
        deck = self.folder / f"{stem}.sp"
        log = self.folder / f"{stem}.log"
        deck.write_text(text)

        # ngspice's notes on stderr are unbuffered and would split the
        # buffered result lines, so the two streams go to separate files
        errors = self.folder / f"{stem}.err"
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as stream, open(errors, "w") as error_stream:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                    stdout=stream, stderr=error_stream)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        self.cpu[part] = self.cpu.get(part, 0.0) + seconds
        print(f"# {stem}: {seconds:.1f} s CPU", file=sys.stderr)

        text = log.read_text(errors="replace")
        if result.returncode != 0:
            raise BenchError(f"ngspice failed on {deck.name} (exit {result.returncode})")
        for line in (text + "\n" + errors.read_text(errors="replace")).splitlines():
            if line.startswith("Error") or "simulation(s) aborted" in line:
                raise BenchError(f"{deck.name}: {line.strip()}")
        return text

    def wave(self, name, minimum_stop):
        wave = measure.read_wrdata(self.folder / name, drop_repeated_times=True)
        if wave["time"][-1] < minimum_stop * (1 - 1e-6):
            raise BenchError(f"{name} stops at {wave['time'][-1]:.4g} s")
        return wave


def read_results(text, source):
    """Values printed as '@ name v1 v2 ...' by a deck, by name."""
    results = {}
    for line in text.splitlines():
        match = RESULT.match(line)
        if not match:
            continue
        name = match.group(1)
        try:
            values = np.array([float(field) for field in match.group(2).split()])
        except ValueError:
            raise BenchError(f"{source}: unreadable result line {line!r}") from None
        if not np.all(np.isfinite(values)):
            raise BenchError(f"{source}: non-finite result in {line!r}")
        if name in results:
            raise BenchError(f"{source}: result {name} printed twice")
        results[name] = values
    return results


def need(results, names, source):
    missing = [name for name in names if name not in results]
    if missing:
        raise BenchError(f"{source}: no result for {', '.join(missing)}")
    return [results[name] for name in names]


# ---------------------------------------------------------------------------
# Shared netlist pieces
# ---------------------------------------------------------------------------
# Logic levels come from sources through 1 kohm, as the logic's outputs
# would. The pump and the VCO take their currents from qpll_bias, and the
# branches that are not under test end in diodes like their own mirrors.

def logic_level(net, level, vdd):
    return [f"v_{net} s_{net} 0 dc {level * vdd:.4f}", f"r_{net} s_{net} {net} 1k"]


def bias_lines(divider_load=True, vco_load=True):
    """qpll_bias with diodes like the VCO's and the divider's mirrors; each
    is left out where the deck holds that block itself."""
    lines = ["xbias   en ibias_vco ibias_div ibias_cp vmid vdd 0 qpll_bias"]
    if vco_load:
        lines.append("xlvco   ibias_vco ibias_vco 0 0 sg13_lv_nmos w=12u l=1u ng=4")
    if divider_load:
        lines.append("xldiv   ibias_div ibias_div 0 0 sg13_lv_nmos w=6u  l=1u ng=2")
    return lines


def driver_lines(source, node, out):
    """Two inverters, the same as the divider's fb driver, from a 50 ohm source."""
    return [
        f"r_{node} {source} {node}_in 50",
        f"xp1_{node} {node}_n {node}_in vdrv vdrv sg13_lv_pmos w=1u l=0.13u",
        f"xn1_{node} {node}_n {node}_in 0 0 sg13_lv_nmos w=0.5u l=0.13u",
        f"xp2_{node} {out} {node}_n vdrv vdrv sg13_lv_pmos w=3u l=0.13u",
        f"xn2_{node} {out} {node}_n 0 0 sg13_lv_nmos w=1.5u l=0.13u",
    ]


# ---------------------------------------------------------------------------
# Pump
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class PumpCurrents:
    vctrl: np.ndarray     # V
    up: np.ndarray        # source current into vctrl, A
    dn: np.ndarray        # sink current out of vctrl, A
    vmid: float           # qpll_bias mid-supply output, V
    c_vctrl: float = 0.0  # load on vctrl with both switches off, F

    def at(self, vctrl):
        """(up, dn) at vctrl, interpolated, inside the swept range only."""
        if not self.vctrl[0] <= vctrl <= self.vctrl[-1]:
            raise ValueError(f"vctrl {vctrl} V is outside the sweep "
                             f"{self.vctrl[0]} to {self.vctrl[-1]} V")
        return (float(np.interp(vctrl, self.vctrl, self.up)),
                float(np.interp(vctrl, self.vctrl, self.dn)))

    def mismatch_pct(self):
        mean = 0.5 * (self.up + self.dn)
        return float(np.max(100 * np.abs(self.up - self.dn) / mean))


def check_pump(vctrl, up, dn):
    vctrl = measure._increasing("vctrl", vctrl, minimum=2)
    up = measure._samples("up", up, minimum=2)
    dn = measure._samples("dn", dn, minimum=2)
    if not vctrl.size == up.size == dn.size:
        raise BenchError("pump sweep lengths differ")
    if np.any(up <= 0) or np.any(dn <= 0):
        raise BenchError("a pump current has the wrong sign: up must flow into vctrl "
                         "and down out of it")
    return vctrl, up, dn


PUMP_LOAD_HZ = 3e6        # near the loop's bandwidth


def pump_currents(corner, low=WINDOW_V[0], high=WINDOW_V[1], step=0.025):
    """Static up and down currents of qpll_cp, fed by qpll_bias, over vctrl.

    Each sweep holds one switch pair on through the detector's own kind of
    driver, with vctrl held by a source, so the currents are those of a long
    pulse with the replica loop settled. The pump's own capacitance on vctrl,
    both switches off, comes from an AC run at vmid.
    """
    vdd = corner.vdd
    body = [
        "vdd     vdd  0 {vdd}",
        "vdrv    vdrv 0 {vdd}",
        *logic_level("en", 1, vdd),
        "",
        *bias_lines(),
        "xcp     up upb dn dnb vctrl ibias_cp vdd 0 qpll_cp",
        f"vc      vctrl 0 dc {0.5 * vdd:.4f} ac 1",
        "",
        "* switch drivers, static levels",
        "vpu     pu 0 dc 0",
        "vpd     pd 0 dc 0",
        "xpu1    upb pu  vdrv vdrv sg13_lv_pmos w=4u l=0.13u",
        "xnu1    upb pu  0    0    sg13_lv_nmos w=2u l=0.13u",
        "xpu2    up  upb vdrv vdrv sg13_lv_pmos w=4u l=0.13u",
        "xnu2    up  upb 0    0    sg13_lv_nmos w=2u l=0.13u",
        "xpd1    dnb pd  vdrv vdrv sg13_lv_pmos w=4u l=0.13u",
        "xnd1    dnb pd  0    0    sg13_lv_nmos w=2u l=0.13u",
        "xpd2    dn  dnb vdrv vdrv sg13_lv_pmos w=4u l=0.13u",
        "xnd2    dn  dnb 0    0    sg13_lv_nmos w=2u l=0.13u",
    ]
    sweep = f"dc vc {low:.4f} {high + step / 2:.4f} {step:.4f}"
    control = [
        "op",
        "let vm = v(vmid)",
        "echo @ vmid $&vm",
        f"ac lin 1 {PUMP_LOAD_HZ:.4e} {PUMP_LOAD_HZ:.4e}",
        f"let cin = imag(-i(vc)) / (2 * pi * {PUMP_LOAD_HZ:.4e})",
        "echo @ cin $&cin",
        f"alter vpu dc = {vdd:.4f}",
        sweep,
        "let vs = v(vctrl)",
        "let iu = i(vc)",
        "echo @ vctrl $&vs",
        "echo @ up $&iu",
        "alter vpu dc = 0",
        f"alter vpd dc = {vdd:.4f}",
        sweep,
        "let idn = -i(vc)",
        "echo @ dn $&idn",
    ]
    stem = "cp_dc"
    results = corner.simulate(stem, "qpll pump currents over vctrl", body, control, "pump")
    vmid, vctrl, up, dn, cin = need(results, ("vmid", "vctrl", "up", "dn", "cin"), stem)
    vctrl, up, dn = check_pump(vctrl, up, dn)
    if not cin[0] > 0:
        raise BenchError(f"{stem}: the pump's load on vctrl reads {cin[0]:.3g} F")
    return Figure(PumpCurrents(vctrl, up, dn, float(vmid[0]), float(cin[0])),
                  corner.run_name(stem))


# ---------------------------------------------------------------------------
# Filter
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class FilterValues:
    r: float              # ohm
    c1: float             # F
    c2: float             # F
    residual: float       # largest relative misfit of the admittance


def fit_filter(freqs, admittance):
    """R, C1 and C2 of C2 in parallel with R in series with C1.

    Y(1 + jwRC1) = jw(C1 + C2) - w^2 R C1 C2 is linear in a = RC1,
    b = C1 + C2 and c = RC1C2, so one weighted least-squares solve gives
    all three.
    """
    freqs = measure._increasing("freqs", freqs, minimum=3)
    admittance = np.asarray(admittance, dtype=complex)
    if admittance.shape != freqs.shape or not np.all(np.isfinite(admittance)):
        raise ValueError("admittance must be finite and match the frequencies")
    if np.any(freqs <= 0) or np.any(admittance == 0):
        raise ValueError("frequencies and admittances must be non-zero")
    w = 2 * np.pi * freqs
    weight = 1 / np.abs(admittance)
    columns = np.column_stack([-1j * w * admittance, 1j * w, -w ** 2 + 0j]) * weight[:, None]
    rhs = admittance * weight
    matrix = np.vstack([columns.real, columns.imag])
    vector = np.concatenate([rhs.real, rhs.imag])
    scale = np.max(np.abs(matrix), axis=0)
    if np.any(scale == 0):
        raise ValueError("admittance data cannot fix the filter")
    (a, b, c), *_ = np.linalg.lstsq(matrix / scale, vector, rcond=None)
    a, b, c = a / scale[0], b / scale[1], c / scale[2]
    if a <= 0 or b <= 0 or c <= 0:
        raise ValueError("admittance is not that of the series RC with a shunt C")
    c2 = c / a
    c1 = b - c2
    if c1 <= 0:
        raise ValueError("admittance is not that of the series RC with a shunt C")
    r = a / c1
    model = 1j * w * c2 + 1j * w * c1 / (1 + 1j * w * r * c1)
    residual = float(np.max(np.abs(model - admittance) / np.abs(admittance)))
    return FilterValues(r=r, c1=c1, c2=c2, residual=residual)


def filter_values(corner, vctrl=None, tolerance=0.02):
    """R, C1 and C2 of qpll_lpf at the corner, hold released, from its admittance."""
    vdd = corner.vdd
    level = 0.5 * vdd if vctrl is None else vctrl
    body = [
        "vdd     vdd  0 {vdd}",
        *logic_level("en", 1, vdd),
        *logic_level("hold", 0, vdd),
        *bias_lines(),
        "xlcp    ibias_cp ibias_cp 0 0 sg13_lv_nmos w=40u l=2u ng=4",
        "xlpf    vctrl hold vmid vdd 0 qpll_lpf",
        f"vt      vctrl 0 dc {level:.4f} ac 1",
    ]
    control = [
        "ac dec 5 1k 100meg",
        "let f = real(frequency)",
        "let yr = real(-i(vt))",
        "let yi = imag(-i(vt))",
        "echo @ freq $&f",
        "echo @ yre $&yr",
        "echo @ yim $&yi",
    ]
    stem = "lpf_ac"
    results = corner.simulate(stem, "qpll loop filter admittance", body, control, "filter")
    freqs, real, imag = need(results, ("freq", "yre", "yim"), stem)
    try:
        values = fit_filter(freqs, real + 1j * imag)
    except ValueError as error:
        raise BenchError(f"{stem}: {error}") from None
    if values.residual > tolerance:
        raise BenchError(f"{stem}: the filter fits its model only within "
                         f"{100 * values.residual:.1f}%")
    return Figure(values, corner.run_name(stem))


# ---------------------------------------------------------------------------
# Detector
# ---------------------------------------------------------------------------
# One transient feeds fb at a set offset from ref in each cycle: a few
# cycles at zero for the reset overlap, small offsets for the pump's charge
# against phase error as the locked loop sees it, then late and early
# offsets in 40 ps steps for the lock-sample window. pd_err is read late in
# each cycle, after both samples.

DETECTOR_ZERO_CYCLES = 4
DETECTOR_SMALL_PS = np.array([20, -20, 40, -40, 60, -60])
DETECTOR_OFFSETS_PS = np.arange(100, 461, 40)


@dataclasses.dataclass(frozen=True)
class DetectorTiming:
    overlap: float        # both pump switches on at zero phase error, s
    window_late: float    # fb late by more than this sets pd_err, s
    window_early: float   # fb early by more than this sets pd_err, s
    gain: float = 0.0     # pump charge a cycle against phase error near lock, A
    charge_zero: float = 0.0  # pump charge a cycle at zero phase error, C

    def currents(self):
        """Up and down currents of a pump with this gain and this charge at
        zero error, both switches on for the overlap."""
        if self.overlap <= 0 or self.gain <= 0:
            raise ValueError("the pump needs a positive overlap and gain")
        skew = self.charge_zero / (2 * self.overlap)
        return self.gain + skew, self.gain - skew

    @property
    def window(self):
        return min(self.window_late, self.window_early)


def pump_gain(offsets, charges):
    """Least-squares line through (offset, charge a cycle): (gain, charge at 0)."""
    offsets = measure._samples("offsets", offsets, minimum=3)
    charges = measure._samples("charges", charges, minimum=3)
    if offsets.size != charges.size:
        raise ValueError("one charge is needed for each offset")
    if np.ptp(offsets) <= 0:
        raise ValueError("the offsets must differ")
    gain, zero = np.polyfit(offsets, charges, 1)
    if gain <= 0:
        raise ValueError(f"the pump's charge falls as fb lags ({gain * 1e6:.1f} uA)")
    return float(gain), float(zero)


def both_on(time, up, dn, level, start, stop):
    """Time that up and dn are both above level between start and stop."""
    time, up = measure._pair(time, up)
    _, dn = measure._pair(time, dn)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError("no samples between start and stop")
    t = time[inside]
    on = (up[inside] > level) & (dn[inside] > level)
    edges = {}
    for name, value in (("up", up[inside]), ("dn", dn[inside])):
        rises = measure.crossings(t, value, level, "rise")
        falls = measure.crossings(t, value, level, "fall")
        if rises.size != 1 or falls.size != 1 or falls[0] <= rises[0]:
            raise ValueError(f"{name} is not one pulse between start and stop")
        edges[name] = (rises[0], falls[0])
    if not np.any(on):
        return 0.0
    begin = max(edges["up"][0], edges["dn"][0])
    end = min(edges["up"][1], edges["dn"][1])
    return max(end - begin, 0.0)


def error_threshold(offsets, flags):
    """Offset magnitude where pd_err turns on, midway between the last clean
    and the first flagged offset.

    offsets must increase in magnitude; every offset past the first flagged
    one must be flagged too.
    """
    magnitude = measure._increasing("offsets", np.abs(np.asarray(offsets, dtype=float)),
                                    minimum=2)
    flags = np.asarray(flags, dtype=bool)
    if flags.shape != magnitude.shape:
        raise ValueError("one flag is needed for each offset")
    if not np.any(flags):
        raise ValueError(f"pd_err never set up to {magnitude[-1]:.4g} s")
    first = int(np.argmax(flags))
    if first == 0:
        raise ValueError(f"pd_err already set at {magnitude[0]:.4g} s")
    if not np.all(flags[first:]):
        raise ValueError("pd_err clears again beyond its threshold")
    return 0.5 * (magnitude[first - 1] + magnitude[first])


def detector_timing(corner, vctrl=None):
    """Reset overlap and lock-sample window of qpll_pfd, driving qpll_cp."""
    vdd = corner.vdd
    period = 1 / REF_HZ
    edge = 60e-12
    offsets = np.concatenate([np.zeros(DETECTOR_ZERO_CYCLES), DETECTOR_SMALL_PS * 1e-12,
                              DETECTOR_OFFSETS_PS * 1e-12, -DETECTOR_OFFSETS_PS * 1e-12])
    start = 2e-9
    ref_times = start + period * np.arange(offsets.size)
    points = ["0 0"]
    for when in ref_times + offsets:
        points.append(f"{when:.6e} 0 {when + edge:.6e} {vdd:.4f}")
        points.append(f"{when + period / 2:.6e} {vdd:.4f} "
                      f"{when + period / 2 + edge:.6e} 0")
    fb_source = ["vfb s_fb 0 pwl(" + points[0]]
    fb_source += [f"+ {point}" for point in points[1:]]
    fb_source[-1] += ")"
    level = 0.5 * vdd if vctrl is None else vctrl
    stop = ref_times[-1] + period

    body = [
        "vdd     vdd  0 {vdd}",
        "vdrv    vdrv 0 {vdd}",
        *logic_level("en", 1, vdd),
        *logic_level("pfd_en", 1, vdd),
        "",
        *bias_lines(),
        f"vref    s_ref 0 pulse(0 {vdd:.4f} {start:.6e} {edge:.3e} {edge:.3e} "
        f"{period / 2 - edge:.6e} {period:.6e})",
        *fb_source,
        *driver_lines("s_ref", "ref", "refo"),
        *driver_lines("s_fb", "fb", "fbo"),
        "",
        "xpfd    refo fbo pfd_en up upb dn dnb pd_err vdd 0 qpll_pfd",
        "xcp     up upb dn dnb vctrl ibias_cp vdd 0 qpll_cp",
        f"vc      vctrl 0 dc {level:.4f}",
        "* pd_err into the logic's synchroniser input",
        "xperp   pd_err_b pd_err vdd vdd sg13_lv_pmos w=1u l=0.13u",
        "xpern   pd_err_b pd_err 0 0 sg13_lv_nmos w=0.5u l=0.13u",
    ]
    control = [
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(refo) v(fbo) v(up) v(dn) v(pd_err) i(vc)",
        f"tran 2p {stop:.6e} 0 10p",
        "wrdata pfd_tran.txt v(refo) v(fbo) v(up) v(dn) v(pd_err) i(vc)",
        "echo @ done 1",
    ]
    stem = "pfd_tran"
    results = corner.simulate(stem, "qpll detector overlap and lock sample", body, control,
                              "detector")
    need(results, ("done",), stem)
    wave = corner.wave("pfd_tran.txt", stop)
    time = wave["time"]
    try:
        refo = measure.crossings(time, wave["v(refo)"], vdd / 2, "rise")
        cycle = DETECTOR_ZERO_CYCLES - 1
        overlap = both_on(time, wave["v(up)"], wave["v(dn)"], vdd / 2,
                          refo[cycle] - period / 4, refo[cycle] + period / 2)
        flags = np.interp(ref_times + 0.8 * period, time, wave["v(pd_err)"]) > vdd / 2
        near = DETECTOR_ZERO_CYCLES + DETECTOR_SMALL_PS.size
        if np.any(flags[:near]):
            raise ValueError("pd_err set near zero phase error")
        late = slice(near, near + DETECTOR_OFFSETS_PS.size)
        early = slice(late.stop, None)
        window_late = error_threshold(offsets[late], flags[late])
        window_early = error_threshold(offsets[early], flags[early])

        # charge into the held vctrl in each cycle, from a quarter period before
        # its reference edge; the first cycle still carries the start-up
        current = wave["i(vc)"]
        charges = []
        for when in ref_times[1:near]:
            inside = (time >= when - period / 4) & (time <= when + 3 * period / 4)
            charges.append(np.trapezoid(current[inside], time[inside]))
        gain, charge_zero = pump_gain(offsets[1:near], charges)
    except ValueError as error:
        raise BenchError(f"{stem}: {error}") from None
    return Figure(DetectorTiming(overlap, window_late, window_early, gain, charge_zero),
                  corner.run_name(stem))


# ---------------------------------------------------------------------------
# Divider delay
# ---------------------------------------------------------------------------
# qpll_quad and the divide-by-16 are clocked at 8 GHz from a tank-like
# source through 150 ohm, as in the div2 bench, with the outputs in their
# 150 fF loads and the taps into inverters like the sensor's toggles. The
# delay is traced back from an fb edge, stage by stage, to the tank edge
# that set it.

DIVIDER_STAGES = ("tank", "i", "fbclk", "d2", "d4", "d8", "d16", "fb")


def trace_delay(edges, periods):
    """Delay from the first stage's edge to the last fb edge, and each stage's.

    edges holds the rising edges of each stage from input to output, and
    periods the input period of each stage after the first. Each stage's
    edge is matched with the latest edge of its input before it, so every
    stage must be faster than its own input period.
    """
    if len(edges) < 2 or len(periods) != len(edges) - 1:
        raise ValueError("need the edges of two or more stages and one period a stage")
    arrays = [measure._increasing(f"stage {k} edges", e) for k, e in enumerate(edges)]
    time = arrays[-1][-1]
    stages = []
    for index in range(len(arrays) - 1, 0, -1):
        earlier = arrays[index - 1][arrays[index - 1] < time]
        if earlier.size == 0:
            raise ValueError(f"no stage {index - 1} edge before the stage {index} edge")
        delay = time - earlier[-1]
        if delay >= 0.9 * periods[index - 1]:
            raise ValueError(f"stage {index} delay {delay:.4g} s is near its input period")
        stages.append(delay)
        time = earlier[-1]
    stages.reverse()
    return float(arrays[-1][-1] - time), stages


def divider_delay(corner, frequency=TARGET_HZ, amplitude=0.45, stop=14e-9, extra_nodes=()):
    """Tank edge to fb edge through qpll_quad and qpll_div16.

    extra_nodes are written to div_tran.txt with the traced ones.
    """
    vdd = corner.vdd
    body = [
        "vdd     vdd  0 {vdd}",
        *logic_level("en", 1, vdd),
        *bias_lines(divider_load=False),
        "xlcp    ibias_cp ibias_cp 0 0 sg13_lv_nmos w=40u l=2u ng=4",
        "",
        "* tank as source, one side each, through the tank's own impedance",
        f"vtp     s_tp 0 dc {vdd:.4f} sin({vdd:.4f} {amplitude:.3f} {frequency:.6e})",
        f"vtn     s_tn 0 dc {vdd:.4f} sin({vdd:.4f} {-amplitude:.3f} {frequency:.6e})",
        "rtp     s_tp tankp 150",
        "rtn     s_tn tankn 150",
        "ikick   xquad.i 0 pwl(0 0 10p 300u 60p 300u 70p 0)",
        "",
        "xquad   tankp tankn out_i out_q out_ib out_qb fbclk " + " ".join(["0"] * 20),
        "+       ibias_div vdd 0 qpll_quad",
        *[f"cload_{name} out_{name} 0 150f" for name in ("i", "q", "ib", "qb")],
        "xdiv16  fbclk fb vdd 0 qpll_div16",
        "* the detector's fb flip-flop and its sample delay",
        "xfbff   fb fbrst fbq vdd 0 qpll_pfd_edge",
        "xfbdel  fb fbd vdd 0 qpll_pfd_slow",
        "vfbrst  fbrst 0 dc 0",
    ]
    nodes = ("v(tankp)", "v(tankn)", "v(xquad.i)", "v(xquad.ib)", "v(fbclk)", "v(xdiv16.d2)",
             "v(xdiv16.d4)", "v(xdiv16.d8)", "v(xdiv16.d16)", "v(fb)")
    nodes += tuple(f"v({node})" for node in extra_nodes if f"v({node})" not in nodes)
    step = 1 / (60 * frequency)
    control = [
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(nodes),
        f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        "wrdata div_tran.txt " + " ".join(nodes),
        "echo @ done 1",
    ]
    stem = "div_tran"
    results = corner.simulate(stem, "qpll divider delay", body, control, "divider")
    need(results, ("done",), stem)
    wave = corner.wave("div_tran.txt", stop)
    time = wave["time"]
    try:
        edges = [
            measure.crossings(time, wave["v(tankp)"] - wave["v(tankn)"], 0.0, "rise"),
            measure.crossings(time, wave["v(xquad.i)"] - wave["v(xquad.ib)"], 0.0, "rise"),
            *[measure.crossings(time, wave[f"v({node})"], vdd / 2, "rise")
              for node in ("fbclk", "xdiv16.d2", "xdiv16.d4", "xdiv16.d8", "xdiv16.d16",
                           "fb")],
        ]
        fb = edges[-1]
        if fb.size < 2:
            raise ValueError("fewer than two fb edges")
        count = measure.cycles_between(edges[0], fb[-2:] - 0.5 / frequency)
        if count[0] != 32:
            raise ValueError(f"{count[0]} tank cycles between fb edges, not 32")
        periods = [1 / frequency * 2 ** k for k in (0, 1, 1, 2, 3, 4, 5)]
        total, _ = trace_delay(edges, periods)
    except ValueError as error:
        raise BenchError(f"{stem}: {error}") from None
    return Figure(total, corner.run_name(stem))


# ---------------------------------------------------------------------------
# Oscillator runs
# ---------------------------------------------------------------------------
# Each point is one code and control voltage from its own operating point,
# in one deck continued with alter. The frequency is taken over three
# periods from WINDOW_START_S. The tank varactor gates and the vfine network
# are still settling then, by a few MHz per ns, and so they are in the vco
# bench, which measures from 2.2 ns.

WINDOW_START_S = 1.4e-9
RUN_STOP_S = 2.0e-9
STEP_S = 2.5e-12


def code_bits(band, fine):
    if not (0 <= band < BANDS and 0 <= fine < FINE_CODES):
        raise ValueError(f"no code band {band} fine {fine}")
    return {"band2": band >> 2 & 1, "band1": band >> 1 & 1, "band0": band & 1,
            "code3": fine >> 3 & 1, "code2": fine >> 2 & 1, "code1": fine >> 1 & 1,
            "code0": fine & 1}


def window_frequency(time, differential, start=WINDOW_START_S, periods=3):
    edges = measure.crossings(time, differential, 0.0, "rise")
    edges = edges[edges >= start]
    if edges.size < periods + 1:
        raise ValueError(f"only {edges.size} tank edges after {start:.3g} s")
    return measure.frequency(edges[:periods + 1])


def oscillator_lines(vdd, vctrl_lines=None, cell="qpll_vco", vco_load=False):
    """An oscillator cell (qpll_vco by default) with its coil, DAC, bias and
    divider load, codes from sources.

    vctrl comes from a source through the filter's shunt capacitor, as in the
    vco bench, unless vctrl_lines drives it otherwise. With vco_load the
    stand-in diode stays on ibias_vco beside the oscillator's own mirror and
    takes a share of its current, so it is off unless asked for.
    """
    if vctrl_lines is None:
        vctrl_lines = [
            "* vctrl from a source through the filter's shunt capacitor, as in the vco bench",
            f"vvc     s_vc 0 dc {0.5 * vdd:.4f}",
            "rvc     s_vc vctrl 20",
            "xcvc    vctrl 0 cap_cmim w=33u l=33u",
        ]
    return [
        "vdd     vdd  0 {vdd}",
        *logic_level("en", 1, vdd),
        *bias_lines(divider_load=False, vco_load=vco_load),
        "xlcp    ibias_cp ibias_cp 0 0 sg13_lv_nmos w=40u l=2u ng=4",
        "",
        f"xvco    tankp tankn vctrl vfine band2 band1 band0 ibias_vco vdd 0 {cell}",
        "xcoil   tankp tankn vdd 0 qpll_coil",
        "xdiv    tankp tankn di dib dq dqb ibias_div vdd 0 qpll_div2",
        *[f"xcl{name} {name} 0 cap_cmim w=4u l=4u" for name in ("di", "dib", "dq", "dqb")],
        "xdac    code3 code2 code1 code0 vfine vdd 0 qpll_dac",
        *[line for net in ("band2", "band1", "band0", "code3", "code2", "code1", "code0")
          for line in logic_level(net, 0, vdd)],
        "",
        *vctrl_lines,
    ]


def vco_points(corner, stem, points):
    """Frequency at each (band, fine, vctrl), each from its own operating point."""
    vdd = corner.vdd
    body = oscillator_lines(vdd) + [
        "ikick   tankp tankn pulse(0 1m 20p 10p 10p 30p 1)",
        ".option klu",
    ]
    control = ["set wr_singlescale", "set wr_vecnames", "save v(tankp) v(tankn)"]
    for index, (band, fine, vctrl) in enumerate(points):
        for net, bit in code_bits(band, fine).items():
            control.append(f"alter v_{net} dc = {bit * vdd:.4f}")
        control += [
            f"alter vvc dc = {vctrl:.5f}",
            f"tran {STEP_S:.3e} {RUN_STOP_S:.3e} 0 {STEP_S:.3e}",
            "let vd = v(tankp) - v(tankn)",
            f"wrdata {stem}_{index:02d}.txt vd",
            f"echo @ point{index:02d} {band} {fine} {vctrl:.5f}",
            "destroy all",
        ]
    results = corner.simulate(stem, "qpll oscillator codes", body, control, "vco")
    frequencies = []
    for index, point in enumerate(points):
        (echo,) = need(results, (f"point{index:02d}",), stem)
        if not np.allclose(echo, point, atol=1e-5):
            raise BenchError(f"{stem}: point {index} ran as {echo}, not {point}")
        wave = corner.wave(f"{stem}_{index:02d}.txt", RUN_STOP_S)
        try:
            frequencies.append(window_frequency(wave["time"], wave["vd"]))
        except ValueError as error:
            raise BenchError(f"{stem} point {index}: {error}") from None
    return np.array(frequencies)


# ---------------------------------------------------------------------------
# Load on vctrl
# ---------------------------------------------------------------------------
# The tank varactors hang on vctrl and add to the filter's C2. Their
# capacitance is the average over the swing, so it is taken from the charge
# that a small vctrl step draws while the oscillator runs, not from an AC
# analysis at the operating point. The charge is integrated over whole tank
# periods, because the varactors also pass ripple at twice the tank
# frequency, and the mean current before the step is taken off.

LOAD_OHM = 100.0
LOAD_STEP_V = 0.05
LOAD_STEP_S = 4e-9
LOAD_AFTER_S = 2e-9
LOAD_STOP_S = LOAD_STEP_S + LOAD_AFTER_S + 0.3e-9


def step_capacitance(time, current, differential, step_s, step_v, after_s=LOAD_AFTER_S):
    """Capacitance from the charge a step of step_v at step_s drew.

    current flows from the stepped source into the load. The charge after
    the step is integrated from the last rising tank crossing before the step
    to the last one within after_s, less the mean current over the whole
    periods before the step.
    """
    time = measure._increasing("time", time, minimum=3)
    current = measure._samples("current", current, minimum=3)
    differential = measure._samples("differential", differential, minimum=3)
    if not (time.size == current.size == differential.size):
        raise ValueError("time, current and differential differ in length")
    if not np.isfinite(step_v) or step_v == 0:
        raise ValueError("the step must be finite and non-zero")
    edges = measure.crossings(time, differential, 0.0, "rise")
    before = edges[edges < step_s]
    after = edges[(edges > step_s) & (edges <= step_s + after_s)]
    if before.size < 4 or after.size < 4:
        raise ValueError("too few tank periods either side of the step")

    def charge(start, stop):
        keep = (time >= start) & (time <= stop)
        grid = np.concatenate(([start], time[keep], [stop]))
        values = np.interp(grid, time, current)
        return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))

    baseline = charge(before[0], before[-1]) / (before[-1] - before[0])
    moved = charge(before[-1], after[-1]) - baseline * (after[-1] - before[-1])
    return moved / step_v


def vctrl_load(corner, band, fine, vctrl, step_v=LOAD_STEP_V):
    """Capacitance that qpll_vco puts on vctrl at a code and vctrl, running."""
    vdd = corner.vdd
    level = f"pwl(0 {vctrl:.5f} {LOAD_STEP_S:.4e} {vctrl:.5f} " \
            f"{LOAD_STEP_S + 10e-12:.4e} {vctrl + step_v:.5f})"
    body = oscillator_lines(vdd, [
        "* vctrl from a stepped source alone, so its current is the varactors'",
        f"vvc     s_vc 0 {level}",
        f"rvc     s_vc vctrl {LOAD_OHM:g}",
    ]) + ["ikick   tankp tankn pulse(0 1m 20p 10p 10p 30p 1)", ".option klu"]
    control = ["set wr_singlescale", "set wr_vecnames", "save v(tankp) v(tankn) i(vvc)"]
    for net, bit in code_bits(band, fine).items():
        control.append(f"alter v_{net} dc = {bit * vdd:.4f}")
    stem = "vctrl_load"
    control += [
        f"tran {STEP_S:.3e} {LOAD_STOP_S:.3e} 0 {STEP_S:.3e}",
        "let vd = v(tankp) - v(tankn)",
        "let iload = -i(vvc)",
        f"wrdata {stem}.txt vd iload",
        f"echo @ load {band} {fine} {vctrl:.5f}",
    ]
    results = corner.simulate(stem, "qpll oscillator load on vctrl", body, control, "vctrl_load")
    need(results, ("load",), stem)
    wave = corner.wave(f"{stem}.txt", LOAD_STOP_S)
    try:
        load = step_capacitance(wave["time"], wave["iload"], wave["vd"], LOAD_STEP_S, step_v)
    except ValueError as error:
        raise BenchError(f"{stem}: {error}") from None
    if load <= 0:
        raise BenchError(f"{stem}: the step drew no charge ({load:.3g} F)")
    return Figure(load, corner.run_name(stem))


# ---------------------------------------------------------------------------
# Tuning table fit
# ---------------------------------------------------------------------------
# 1/f^2 is proportional to the tank capacitance. The bank adds one fixed
# capacitance for each bit, the fine varactors add one curve against the
# code in every band, and that curve's span grows a little with the
# capacitance already in the tank (it is measured at the band ends). So the
# table is fitted from the fine-0 points of bands 0, 1, 2, 4 and 7, fine 15
# of a few bands, and a partial fine sweep of one band.

FIT_BANDS = (0, 1, 2, 4, 7)
SPAN_BANDS = (0, 7)
SWEEP_CODES = (0, 3, 6, 9, 12, 15)


def pchip(x, y, points):
    """Monotone piecewise-cubic interpolation (Fritsch and Carlson)."""
    x = measure._increasing("x", x, minimum=3)
    y = measure._samples("y", y, minimum=3)
    if x.size != y.size:
        raise ValueError("x and y differ in length")
    points = np.asarray(points, dtype=float)
    h = np.diff(x)
    slope = np.diff(y) / h
    d = np.zeros_like(y)
    for k in range(1, x.size - 1):
        if slope[k - 1] * slope[k] > 0:
            w1 = 2 * h[k] + h[k - 1]
            w2 = h[k] + 2 * h[k - 1]
            d[k] = (w1 + w2) / (w1 / slope[k - 1] + w2 / slope[k])
    for end, near, far, hn, hf in ((0, 0, 1, h[0], h[1]), (-1, -1, -2, h[-1], h[-2])):
        value = ((2 * hn + hf) * slope[near] - hn * slope[far]) / (hn + hf)
        if np.sign(value) != np.sign(slope[near]):
            value = 0.0
        elif np.sign(slope[near]) != np.sign(slope[far]) and abs(value) > 3 * abs(slope[near]):
            value = 3 * slope[near]
        d[end] = value
    k = np.clip(np.searchsorted(x, points) - 1, 0, x.size - 2)
    t = (points - x[k]) / h[k]
    return ((2 * t ** 3 - 3 * t ** 2 + 1) * y[k] + (t ** 3 - 2 * t ** 2 + t) * h[k] * d[k]
            + (-2 * t ** 3 + 3 * t ** 2) * y[k + 1] + (t ** 3 - t ** 2) * h[k] * d[k + 1])


def band_capacitance(frequencies):
    """1/f^2 at fine 0 for every band from bands that fix the three bits.

    frequencies maps band to frequency at fine 0 and must hold bands 0, 1,
    2 and 4 at least. Returns 1/f^2 for bands 0 to 7, and the largest misfit
    at the given bands in Hz.
    """
    for band in (0, 1, 2, 4):
        if band not in frequencies:
            raise ValueError(f"band {band} at fine 0 is needed")
    bands = sorted(frequencies)
    rows = np.array([[1, band >> 2 & 1, band >> 1 & 1, band & 1] for band in bands], float)
    inverse = 1 / np.square(measure._samples("frequencies", [frequencies[b] for b in bands]))
    coefficients, *_ = np.linalg.lstsq(rows, inverse, rcond=None)
    every = np.array([[1, band >> 2 & 1, band >> 1 & 1, band & 1] for band in range(BANDS)],
                     float)
    fitted = every @ coefficients
    if np.any(fitted <= 0):
        raise ValueError("band fit gives a negative capacitance")
    misfit = np.max(np.abs(1 / np.sqrt(rows @ coefficients) - 1 / np.sqrt(inverse)))
    return fitted, float(misfit)


def fit_table(points):
    """The 8 by 16 table at one vctrl from a subset of codes.

    points maps (band, fine) to frequency. It needs fine 0 of bands 0, 1, 2
    and 4, fine 15 of two or more bands, and one band with three or more
    codes besides 0 and 15 (the sweep band). Returns (table, sweep band,
    largest misfit at the given points in Hz).
    """
    zero = {band: f for (band, fine), f in points.items() if fine == 0}
    inverse_zero, _ = band_capacitance(zero)

    top = {band: f for (band, fine), f in points.items() if fine == FINE_CODES - 1}
    if len(top) < 2:
        raise ValueError("fine 15 is needed in two or more bands")
    bands = np.array(sorted(top))
    spans = 1 / np.square([top[b] for b in bands]) - inverse_zero[bands]
    slope, intercept = measure.linear_fit(inverse_zero[bands], spans)
    span = slope * inverse_zero + intercept
    if np.any(span <= 0):
        raise ValueError("fine 15 is not below fine 0 in frequency")

    counts = {}
    for band, fine in points:
        counts[band] = counts.get(band, 0) + 1
    sweep = max(counts, key=lambda band: counts[band])
    codes = sorted(fine for band, fine in points if band == sweep)
    if codes[0] != 0 or codes[-1] != FINE_CODES - 1 or len(codes) < 5:
        raise ValueError("the sweep band needs fine 0, fine 15 and three codes between")
    measured = 1 / np.square([points[(sweep, fine)] for fine in codes])
    shape = (measured - measured[0]) / (measured[-1] - measured[0])
    curve = pchip(codes, shape, np.arange(FINE_CODES))

    table = 1 / np.sqrt(inverse_zero[:, None] + span[:, None] * curve[None, :])
    misfit = max(abs(table[band][fine] - f) for (band, fine), f in points.items())
    return table, sweep, float(misfit)


def nearest_code(table, target=TARGET_HZ):
    table = np.asarray(table)
    index = int(np.argmin(np.abs(table - target)))
    return divmod(index, table.shape[1])


def table_error(table, law_v, law_hz, recorded):
    """Model against recorded (band, fine, f at 0.35 V, f at 0.85 V) rows.

    Returns the largest and rms error in Hz over both window ends.
    """
    rows = np.asarray(recorded, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 4 or rows.shape[0] == 0:
        raise ValueError("recorded rows must be (band, fine, low, high)")
    errors = []
    for band, fine, low, high in rows:
        base = table[int(band)][int(fine)]
        for vctrl, value in zip(WINDOW_V, (low, high)):
            errors.append(base + np.interp(vctrl, law_v, law_hz) - value)
    errors = np.array(errors)
    return float(np.max(np.abs(errors))), float(np.sqrt(np.mean(errors ** 2)))


# ---------------------------------------------------------------------------
# Oscillator characterisation
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class VcoTuning:
    table: np.ndarray         # [band][fine] at vmid, Hz
    law_v: np.ndarray         # V
    law_hz: np.ndarray        # change from vmid, Hz
    law_code: tuple           # (band, fine) of the law
    misfit: float             # largest table misfit at the measured codes, Hz
    points: dict              # (band, fine, vctrl) -> measured Hz

    @property
    def tuning_hz(self):
        return self.table


def law_levels(vmid, vdd):
    levels = {0.0, WINDOW_V[0], 0.475, vmid, 0.725, WINDOW_V[1], vdd}
    return sorted(levels)


def vco_tuning(corner, vmid):
    """Tuning table at vmid and the tuning law at the code nearest 8 GHz."""
    vdd = corner.vdd
    first = [(band, 0, vmid) for band in FIT_BANDS]
    first += [(band, FINE_CODES - 1, vmid) for band in SPAN_BANDS]
    measured = dict(zip(first, vco_points(corner, "vco_bands", first)))

    # sweep band holding 8 GHz at fine 0 to 15
    zero = {band: f for (band, fine, v), f in measured.items() if fine == 0}
    inverse_zero, _ = band_capacitance(zero)
    top = {band: f for (band, fine, v), f in measured.items() if fine == FINE_CODES - 1}
    bands = np.array(sorted(top))
    slope, intercept = measure.linear_fit(
        inverse_zero[bands], 1 / np.square([top[b] for b in bands]) - inverse_zero[bands])
    centre = 1 / np.sqrt(inverse_zero + 0.5 * (slope * inverse_zero + intercept))
    sweep = int(np.argmin(np.abs(centre - TARGET_HZ)))

    second = [(sweep, fine, vmid) for fine in SWEEP_CODES
              if (sweep, fine, vmid) not in measured]
    measured.update(zip(second, vco_points(corner, "vco_fine", second)))
    table, _, misfit = fit_table({(b, f): value for (b, f, v), value in measured.items()})

    # law at the measured sweep code nearest 8 GHz
    fine = min(SWEEP_CODES, key=lambda code: abs(measured[(sweep, code, vmid)] - TARGET_HZ))
    levels = [v for v in law_levels(vmid, vdd) if v != vmid]
    third = [(sweep, fine, v) for v in levels]
    measured.update(zip(third, vco_points(corner, "vco_law", third)))
    law_v = np.array(law_levels(vmid, vdd))
    law_hz = np.array([measured[(sweep, fine, v)] - measured[(sweep, fine, vmid)]
                       for v in law_v])
    return Figure(VcoTuning(table, law_v, law_hz, (sweep, fine), misfit, measured),
                  ", ".join(corner.run_name(stem) for stem in ("vco_bands", "vco_fine",
                                                               "vco_law")))


# ---------------------------------------------------------------------------
# Model parameters
# ---------------------------------------------------------------------------

def characterise(corner):
    """Every block figure at the corner, by name."""
    pump = pump_currents(corner)
    vmid = pump.value.vmid
    return {
        "pump": pump,
        "filter": filter_values(corner, vmid),
        "detector": detector_timing(corner, vmid),
        "divider": divider_delay(corner),
        "vco": vco_tuning(corner, vmid),
    }


def model_params(corner, figures):
    """ModelParams from the figures of characterise, each naming its run.

    With a figure "vctrl_load", C2 also holds the oscillator's varactors, the
    pump's own load and the top level's wire on vctrl, as the loop sees them.
    """
    pump, lpf, detector, divider, vco = (figures[name] for name in
                                         ("pump", "filter", "detector", "divider", "vco"))
    vmid = pump.value.vmid
    up, dn = detector.value.currents()
    c2, c2_run = lpf.value.c2, lpf.run
    if "vctrl_load" in figures:
        c2 += (figures["vctrl_load"].value + pump.value.c_vctrl
               + float(TOP_WIRES["vctrl"][:-1]) * 1e-15)
        c2_run = f"{lpf.run}, {figures['vctrl_load'].run}, {pump.run}"
    runs = {
        "vmid": pump.run, "icp_up": detector.run, "icp_dn": detector.run,
        "r": lpf.run, "c1": lpf.run, "c2": c2_run,
        "reset_overlap": detector.run, "pd_err_window": detector.run,
        "divider_delay": divider.run,
        "tuning_hz": vco.run, "law_v": vco.run, "law_hz": vco.run,
    }
    return ModelParams(
        corner=corner.name, vdd=corner.vdd, vmid=vmid,
        tuning_hz=vco.value.table.tolist(),
        law_v=vco.value.law_v.tolist(), law_hz=vco.value.law_hz.tolist(),
        icp_up=up, icp_dn=dn,
        r=lpf.value.r, c1=lpf.value.c1, c2=c2,
        reset_overlap=detector.value.overlap,
        divider_delay=divider.value,
        pd_err_window=detector.value.window,
        runs=runs,
    )


# ---------------------------------------------------------------------------
# Preset codes
# ---------------------------------------------------------------------------
# The top-level benches start at a code chosen over the table measured at
# their own corner, either by the logic's search over the fitted model or
# by the nearest entry to 8.0 GHz at vmid, which is what the search counts
# for. The preset vctrl is where the law brings that code to 8.0 GHz. The
# top level loads the tank more than these runs do, so a bench that finds
# its lock point outside the control window moves to another code with the
# frequency and Kvco it measured there and the table's steps between codes.

PRESET_MARGIN_V = 0.05    # kept from the window, for the error in Kvco


class Preset(NamedTuple):
    band: int
    fine: int
    vctrl: float          # V, where the code is expected at 8.0 GHz
    kvco: float           # Hz/V, sizes the first preset step
    run: str


def check_tuning(tuning):
    """Table and law of a VcoTuning or ModelParams, checked."""
    table = np.asarray(tuning.tuning_hz, dtype=float)
    if table.shape != (BANDS, FINE_CODES):
        raise ValueError(f"the tuning table must be {BANDS} by {FINE_CODES}, got {table.shape}")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ValueError("the tuning table holds a value that is not a positive frequency")
    law_v = measure._increasing("law_v", tuning.law_v, minimum=2)
    law_hz = measure._samples("law_hz", tuning.law_hz, minimum=2)
    if law_hz.size != law_v.size:
        raise ValueError("the tuning law's voltages and frequencies differ in length")
    if np.any(np.diff(law_hz) <= 0):
        raise ValueError("the tuning law must rise with vctrl")
    return table, law_v, law_hz


def code_vctrl(tuning, band, fine, target=TARGET_HZ):
    """vctrl at which the law brings a code to target; None beyond the law."""
    table, law_v, law_hz = check_tuning(tuning)
    shift = target - table[band][fine]
    if not law_hz[0] <= shift <= law_hz[-1]:
        return None
    return float(np.interp(shift, law_hz, law_v))


def inner_window(window=WINDOW_V, margin=PRESET_MARGIN_V):
    low, high = window[0] + margin, window[1] - margin
    if low >= high:
        raise ValueError(f"the window {window} leaves nothing inside a margin of {margin} V")
    return low, high


def check_code(band, fine):
    if not (0 <= band < BANDS and 0 <= fine < FINE_CODES):
        raise ValueError(f"no code band {band} fine {fine}")


def preset(tuning, band, fine, run):
    """Preset at the code, or at the nearest fine code of its band whose
    vctrl by the law lies inside the window; run names what chose the code."""
    from qpll import model_bench

    check_code(band, fine)
    low, high = inner_window()
    for code in sorted(range(FINE_CODES), key=lambda code: (abs(code - fine), code)):
        vctrl = code_vctrl(tuning, band, code)
        if vctrl is not None and low <= vctrl <= high:
            break
    else:
        raise ValueError(f"no fine code of band {band} reaches 8.0 GHz between {low:.3f} and "
                         f"{high:.3f} V by the law")
    kvco = model_bench.kvco_slope(tuning, vctrl)
    if not kvco > 0:
        raise ValueError(f"the law's slope at {vctrl:.3f} V is {kvco:.4g} Hz/V")
    if code != fine:
        run += f", fine {fine} stepped to {code} for the control window"
    return Preset(band, code, vctrl, kvco, run)


def moved_preset(tuning, band, fine, vctrl, frequency, kvco, run, skip=(), target=TARGET_HZ):
    """Preset at another code, from a lock point outside the window.

    The oscillator ran at frequency at vctrl with code (band, fine), and
    kvco is its slope there. Each code is expected to shift that by the
    table's step between the codes. The nearest fine code of the band whose
    expected vctrl lies inside the window is taken, or, where the band has
    none, the code of the nearest band that has one expected nearest the
    window's middle, as the logic's search settles the band before the fine
    code. Codes in skip, as (band, fine), are passed over.
    """
    table, _, _ = check_tuning(tuning)
    check_code(band, fine)
    if not kvco > 0:
        raise ValueError(f"Kvco must be positive, got {kvco}")
    low, high = inner_window()

    def expected(code_band, code_fine):
        step = table[code_band][code_fine] - table[band][fine]
        return vctrl + (target - frequency - step) / kvco

    inside = [(b, f) for b in range(BANDS) for f in range(FINE_CODES)
              if (b, f) not in skip and low <= expected(b, f) <= high]
    same = [code for code in inside if code[0] == band]
    if same:
        chosen = min(same, key=lambda code: (abs(code[1] - fine), code[1]))
    elif inside:
        chosen = min(inside, key=lambda code: (abs(code[0] - band),
                                               abs(expected(*code) - 0.5 * (low + high)), code))
    else:
        raise ValueError(f"no code reaches 8.0 GHz between {low:.3f} and {high:.3f} V from "
                         f"{frequency / 1e6:.1f} MHz at {vctrl:.3f} V")
    return Preset(chosen[0], chosen[1], float(expected(*chosen)), kvco,
                  run + f", band {band} fine {fine} moved to band {chosen[0]} fine {chosen[1]} "
                        f"for the control window")


def table_preset(corner):
    """Preset at the code nearest 8.0 GHz at vmid in the table measured at the
    corner, and the tuning it came from."""
    pump = pump_currents(corner)
    vco = vco_tuning(corner, pump.value.vmid)
    table, _, _ = check_tuning(vco.value)
    band, fine = nearest_code(table)
    chosen = preset(vco.value, band, fine, f"code nearest 8.0 GHz at vmid in the table of "
                    f"{vco.run}")
    return chosen, vco.value


def logic_preset(corner, folder):
    """Preset at the code that the logic's search keeps over the model fitted
    to the corner's block runs, with the block figures and the fit."""
    from qpll import model_bench

    figures = characterise(corner)
    params = model_params(corner, figures)
    write_fit(params, corner.folder / "model_params.json")
    result, band, fine, released = model_bench.kept_code(params, folder)
    corner.cpu["search"] = result.cpu_s
    chosen = preset(params, int(band), int(fine),
                    f"the logic's search by d_cosim over the model fitted to "
                    f"{', '.join(figure.run for figure in figures.values())}, hold released "
                    f"at {released * 1e6:.2f} us")
    return chosen, params, figures


def write_fit(params, path):
    params.to_json(path)
    return Path(path)
