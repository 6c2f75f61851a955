# ---------------------------------------------------------------------------
# loop_bench.py  closed-loop transistor runs of the whole top level
# ---------------------------------------------------------------------------
"""Lock runs of qpll_top under signoff.

Run as ``python3 -m qpll.loop_bench loop`` or ``... ten`` from a signoff
command bench, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and
SIGNOFF_CORNER.
"""

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from qpll import loopcalc, measure

# ---------------------------------------------------------------------------
# Loop constants
# ---------------------------------------------------------------------------

REF_HZ = 250e6
DIVIDE = 32
VCO_HZ = REF_HZ * DIVIDE

# Preset codes and the vctrl where the secant starts. tt and fast take the vco
# bench's code nearest 8.0 GHz at vdd/2. The top level's wire loads pull the
# tank about 30 MHz below the bench, which moves the lock up by about 0.12 V,
# so slow takes a code some 30 MHz higher to keep the lock inside the window.
PRESETS = {
    "tt":   {"band": 4, "fine": 4, "vctrl": 0.74},
    "slow": {"band": 3, "fine": 4, "vctrl": 0.65},
    "fast": {"band": 2, "fine": 11, "vctrl": 0.76},
}

# The pump is enabled near START_NS and the open-loop frequency is measured
# after OPEN_FROM_NS. The loop run waits out the fast part of the oscillator's
# bias settling, because its preset must be within 2 mV; the ten-cycle run
# needs only the sign and the count.
START_NS = {"loop": 30.0, "ten": 16.0}
OPEN_FROM_NS = {"loop": 14.0, "ten": 6.0}
STEP_PS = 2.5            # 50 points a VCO cycle
SECANT_FIRST_STEP_V = 0.02
SECANT_STEPS = 8
KICK_V = 0.05            # tank start offset, small because the operating
                         # point shorts the coil and turns it into current
LAST_CYCLES = 20


# The whole transistor loop takes about an hour a corner here. Away from tt a
# settling run with behavioural oscillator and dividers, fitted at the corner,
# and the ten-cycle run stand in for it, and the settling run comes with the
# model.
SUBSTITUTE = ("the whole transistor loop takes over 30 minutes a corner; away from tt its "
              "stand-in is a settling run with behavioural oscillator and dividers, "
              "which is not built yet")


class BenchError(RuntimeError):
    """A simulation or a measurement that could not complete."""


class AbortedRun(BenchError):
    """ngspice stopped a transient before its end."""


# ---------------------------------------------------------------------------
# Deck writing
# ---------------------------------------------------------------------------

def logic_sources(codes, vdd, pfd_enable_ns=None):
    """Voltage sources for the logic's nets, each through 1 kohm."""
    levels = {
        "band2": codes["band"] >> 2 & 1, "band1": codes["band"] >> 1 & 1,
        "band0": codes["band"] & 1,
        "fine3": codes["fine"] >> 3 & 1, "fine2": codes["fine"] >> 2 & 1,
        "fine1": codes["fine"] >> 1 & 1, "fine0": codes["fine"] & 1,
        "hold": 0, "bias_en": 1, "chop": 0, "skew_rst": 1,
        "trim4": 0, "trim3": 0, "trim2": 0, "trim1": 0, "trim0": 0,
    }
    lines = []
    for net, level in levels.items():
        lines.append(f"v_{net} s_{net} 0 {level * vdd:.4f}")
        lines.append(f"r_{net} s_{net} {net} 1k")
    if pfd_enable_ns is None:
        lines.append("v_pfd_en s_pfd_en 0 0")
    else:
        rise = pfd_enable_ns * 1e-9
        lines.append(f"v_pfd_en s_pfd_en 0 pwl(0 0 {rise:.6e} 0 {rise + 100e-12:.6e} {vdd:.4f})")
    lines.append("r_pfd_en s_pfd_en pfd_en 1k")
    return lines


def top_deck(header, netlist, codes, vdd, vctrl, stop_ns, ref_delay_ns,
             pfd_enable_ns, output, klu=True):
    """One transient of qpll_top from a preset control voltage."""
    period = 1.0 / REF_HZ
    lines = [
        "* qpll top-level transient",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supply and reference",
        "vdd vdd 0 {vdd}",
        f"vref s_ref 0 pulse(0 {vdd:.4f} {ref_delay_ns * 1e-9:.6e} 100p 100p "
        f"{period / 2 - 100e-12:.6e} {period:.6e})",
        "rref s_ref ref 50",
        "",
        "* logic nets",
        *logic_sources(codes, vdd, pfd_enable_ns),
        "",
        "* spine loads",
        *[f"cload_{name} out_{name} 0 150f" for name in ("i", "q", "ib", "qb")],
        "",
        "xtop ref out_i out_q out_ib out_qb band2 band1 band0 fine3 fine2 fine1 fine0",
        "+ hold pfd_en bias_en trim4 trim3 trim2 trim1 trim0 chop skew_rst",
        "+ clk fb pd_err skew_hi vdd 0 qpll_top",
        "",
        "* preset control voltage and a differential kick to the tank",
        f".ic v(xtop.vctrl)={vctrl:.6f} v(xtop.xlpf.c1top)={vctrl:.6f}",
        f".ic v(xtop.tankp)={vdd + KICK_V:.4f} v(xtop.tankn)={vdd - KICK_V:.4f}",
        "",
        "* KLU is about a quarter faster here and no .noise runs in this deck",
        ".option klu" if klu else "* default sparse solver",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(xtop.tankp) v(xtop.tankn) v(xtop.refo) v(fb) v(xtop.vctrl) v(ref) i(vdd)",
        f"tran {STEP_PS}p {stop_ns}n 0 {STEP_PS}p",
        f"wrdata {output} v(xtop.tankp) v(xtop.tankn) v(xtop.refo) v(fb) v(xtop.vctrl) v(ref) i(vdd)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    """ngspice start-up file with the kit's compiled device models."""
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        model = osdi / name
        if not model.is_file():
            raise BenchError(f"missing device model {model}")
        lines.append(f"osdi {model}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------
# Running
# ---------------------------------------------------------------------------

class Runner:
    """Writes and runs the decks of one corner in the run folder."""

    def __init__(self, folder, header, netlist, codes, vdd, corner, bench):
        self.folder = folder
        self.corner = corner
        self.start_ns = START_NS[bench]
        self.open_from_ns = OPEN_FROM_NS[bench]
        self.header = header
        self.netlist = netlist
        self.codes = codes
        self.vdd = vdd
        self.count = 0
        self.cpu_seconds = 0.0

    def run(self, tag, vctrl, stop_ns, ref_delay_ns, pfd_enable_ns):
        self.count += 1
        stem = f"{self.count:02d}_{tag}"
        try:
            return self.simulate(stem, True, vctrl, stop_ns, ref_delay_ns, pfd_enable_ns)
        except AbortedRun as error:
            # KLU finds a singular matrix in the operating point at the fast
            # corner, where the default solver converges
            print(f"# {stem}: {error}, again with the default solver", file=sys.stderr)
            return self.simulate(stem + "_sparse", False, vctrl, stop_ns, ref_delay_ns,
                                 pfd_enable_ns)

    def simulate(self, stem, klu, vctrl, stop_ns, ref_delay_ns, pfd_enable_ns):
        output = self.folder / f"{stem}.txt"
        deck = self.folder / f"{stem}.sp"
        log = self.folder / f"{stem}.log"
        deck.write_text(top_deck(self.header, self.netlist, self.codes, self.vdd,
                                 vctrl, stop_ns, ref_delay_ns, pfd_enable_ns,
                                 output.name, klu))
        wall = time.time()
        with open(log, "w") as stream:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                    stdout=stream, stderr=subprocess.STDOUT)
        usage = os.times()
        self.cpu_seconds = usage.children_user + usage.children_system
        if result.returncode != 0:
            raise BenchError(f"ngspice failed on {deck.name} (exit {result.returncode})")
        if "simulation(s) aborted" in log.read_text():
            raise AbortedRun(f"the transient of {deck.name} was aborted")
        if not output.is_file():
            raise BenchError(f"ngspice wrote no waveform for {deck.name}")
        wave = measure.read_wrdata(output, drop_repeated_times=True)
        if wave["time"][-1] < stop_ns * 1e-9 * (1 - 1e-6):
            raise BenchError(f"{deck.name} stopped at {wave['time'][-1]:.4g} s")
        print(f"# {stem}: vctrl {vctrl:.5f} V, {time.time() - wall:.0f} s",
              file=sys.stderr)
        return wave


def vco_frequency(wave, start_ns):
    """Oscillator frequency from the differential tank after start_ns."""
    keep = wave["time"] >= start_ns * 1e-9
    differential = wave["v(xtop.tankp)"][keep] - wave["v(xtop.tankn)"][keep]
    edges = measure.crossings(wave["time"][keep], differential, 0.0, "rise")
    return measure.frequency(edges)


def clock_edges(wave, name, vdd, start_ns=0.0):
    edges = measure.crossings(wave["time"], wave[name], vdd / 2, "rise")
    return edges[edges >= start_ns * 1e-9]


def open_run(runner, vctrl):
    """Pump off from a preset vctrl, up to just past the enable time.

    The tank's start-up pushes charge onto C2, so vctrl sits a few millivolts
    off its preset while the frequency is measured. Each point is therefore
    the measured mean vctrl against the frequency, not the preset.
    """
    wave = runner.run("open", vctrl, runner.start_ns + 2.0, 0.0, None)
    mean = measure.settled_value(wave["time"], wave["v(xtop.vctrl)"],
                                 runner.open_from_ns * 1e-9)
    return wave, mean, vco_frequency(wave, runner.open_from_ns)


def find_lock_point(runner, tolerance):
    """Secant on vctrl for exactly N times the reference."""
    points = []
    start = runner.codes["vctrl"]
    for preset in (start, start + SECANT_FIRST_STEP_V):
        wave, vctrl, frequency = open_run(runner, preset)
        points.append((vctrl, frequency))

    target = None
    for _ in range(SECANT_STEPS):
        (v0, f0), (v1, f1) = points[-2], points[-1]
        previous = target
        target = measure.secant(v0, f0, v1, f1, VCO_HZ)
        target = min(max(target, 0.1), runner.vdd - 0.1)
        wave, vctrl, frequency = open_run(runner, target)
        points.append((vctrl, frequency))
        if previous is not None and abs(target - previous) < tolerance:
            break
    else:
        raise BenchError("the secant on vctrl did not converge")

    voltages = np.array([p[0] for p in points])
    frequencies = np.array([p[1] for p in points])
    nearest = np.argsort(np.abs(voltages - target))[:3]
    kvco, intercept = measure.linear_fit(voltages[nearest], frequencies[nearest])
    lock = (VCO_HZ - intercept) / kvco
    if abs(lock - target) > 2e-3:
        raise BenchError("the preset misses the lock point by more than 2 mV")
    return target, kvco, wave


def reference_timing(fb, refo, offset_s, period):
    """Reference delay and enable time that start refo offset_s ahead of fb.

    fb and refo are the divided clock's and the reference buffer's output
    edges in an open run whose reference pulse starts at time zero, so refo
    lags each pulse start by the source's edge plus the buffer's delay.
    """
    if len(fb) < 2 or len(refo) < 1:
        raise BenchError("no divided or reference clock in the open run")
    lag = refo[0] % period
    delay = (fb[0] - offset_s - lag) % period
    enable = fb[-1] - period / 2
    return delay, enable


def phase_timing(wave, vdd, offset_ps, start_ns):
    """Reference delay and pump enable time (ns) for a starting phase error.

    The open run at the lock point has the same divider phase as the closed
    run, because the reference reaches the oscillator and dividers only
    through the detector, which stays disabled until the enable.
    """
    fb = clock_edges(wave, "v(fb)", vdd, start_ns - 8.0)
    refo = clock_edges(wave, "v(xtop.refo)", vdd, 5.0)
    delay, enable = reference_timing(fb, refo, offset_ps * 1e-12, 1.0 / REF_HZ)
    return delay * 1e9, enable * 1e9


def closed_run(runner, vctrl, open_wave, offset_ps, stop_ns, tag):
    delay, enable = phase_timing(open_wave, runner.vdd, offset_ps, runner.start_ns)
    wave = runner.run(tag, vctrl, stop_ns, delay, enable)
    refo = clock_edges(wave, "v(xtop.refo)", runner.vdd, enable)
    refo = refo[refo < (stop_ns - 1.0) * 1e-9]
    fb = clock_edges(wave, "v(fb)", runner.vdd, enable - 2.0)
    return wave, refo, fb


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

def loop_bench(runner, args):
    vctrl, kvco, open_wave = find_lock_point(runner, 0.5e-3)
    stop = runner.start_ns + args.settle_ns
    wave, refo, fb = closed_run(runner, vctrl, open_wave, args.offset_ps, stop, "loop")
    errors = measure.phase_error(refo, fb)
    lock_error = measure.lock_error(refo, fb, LAST_CYCLES)

    last = refo[-LAST_CYCLES]
    settled = measure.settled_value(wave["time"], wave["v(xtop.vctrl)"], last)
    current = measure.settled_value(wave["time"], -wave["i(vdd)"], last)

    np.savetxt(runner.folder / "lock_transient.txt",
               np.column_stack([refo, errors]), header="time_s phase_error_s")
    figures = {
        "lock_error_ps": lock_error * 1e12,
        "start_error_ps": errors[0] * 1e12,
        "vctrl_preset_v": vctrl,
        "vctrl_settled_v": settled,
        "kvco_mhz_v": kvco / 1e6,
        "loop_power_mw": current * runner.vdd * 1e3,
    }
    design = loopcalc.LoopParams(icp=loopcalc.PLAN.icp, r=loopcalc.PLAN.r,
                                 c1=loopcalc.PLAN.c1, c2=loopcalc.PLAN.c2,
                                 kvco=abs(kvco))
    figures["linear_bandwidth_mhz"] = loopcalc.bandwidth_hz(design) / 1e6
    figures["linear_peaking_db"] = loopcalc.peaking_db(design)
    if args.plot:
        plot_lock(wave, refo, errors, runner.corner, runner.folder / "lock.png")
    return figures


def count_errors(vco, fb, refo, cycles=10):
    """VCO cycles per divided and per reference cycle, less N."""
    if len(fb) < cycles + 1 or len(refo) < cycles + 1:
        raise BenchError(f"fewer than {cycles} clock cycles in the run")
    per_fb = measure.cycles_between(vco, fb[:cycles + 1])
    per_ref = measure.cycles_between(vco, refo[:cycles + 1] + 0.5 / VCO_HZ)
    counts = list(per_fb - DIVIDE)
    counts.append(int(round(np.mean(per_ref))) - DIVIDE)
    _, worst = measure.worst(np.array(counts, dtype=float), "max", key=abs)
    return worst


def correction_sign(late, early, offset_s):
    """+1 when the phase error shrank in both runs by 5% of the offset, else -1.

    late and early are the phase errors (fb minus ref) of the runs that start
    with fb late and fb early.
    """
    moved_late = late[0] - late[-1]
    moved_early = early[-1] - early[0]
    if late[0] <= 0 or early[0] >= 0:
        raise BenchError("the runs did not start with fb late and early")
    threshold = 0.05 * offset_s
    sign = 1 if moved_late > threshold and moved_early > threshold else -1
    return sign, moved_late, moved_early


def ten_bench(runner, args):
    vctrl, kvco, open_wave = find_lock_point(runner, 2e-3)
    stop = runner.start_ns + 11 / REF_HZ * 1e9 + 1.0
    errors = {}
    counts = []
    for sign, tag in ((+1, "late"), (-1, "early")):
        wave, refo, fb = closed_run(runner, vctrl, open_wave, sign * args.offset_ps,
                                    stop, tag)
        errors[tag] = measure.phase_error(refo[:11], fb)
        tank = wave["v(xtop.tankp)"] - wave["v(xtop.tankn)"]
        vco = measure.crossings(wave["time"], tank, 0.0, "rise")
        counts.append(count_errors(vco, fb, refo))

    _, count_error = measure.worst(np.array(counts, dtype=float), "max", key=abs)
    sign, moved_late, moved_early = correction_sign(errors["late"], errors["early"],
                                                    args.offset_ps * 1e-12)
    return {
        "count_error": count_error,
        "correction_sign": sign,
        "late_moved_ps": moved_late * 1e12,
        "early_moved_ps": moved_early * 1e12,
        "vctrl_preset_v": vctrl,
        "kvco_mhz_v": kvco / 1e6,
    }


def plot_lock(wave, refo, errors, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    top.plot(refo * 1e9, errors * 1e12, ".-", markersize=2)
    top.set_ylabel("phase error (ps)")
    top.grid(True)
    bottom.plot(wave["time"][::20] * 1e9, wave["v(xtop.vctrl)"][::20])
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(True)
    top.set_title(f"Lock from a 50 ps phase error, transistors, corner {corner}")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("loop", "ten"))
    parser.add_argument("--offset-ps", type=float, default=None)
    parser.add_argument("--settle-ns", type=float, default=600.0)
    parser.add_argument("--plot", action="store_true")
    args = parser.parse_args(argv)
    if args.offset_ps is None:
        args.offset_ps = 50.0 if args.bench == "loop" else 40.0

    try:
        env = environment()
        corner = env["SIGNOFF_CORNER"]
        if corner not in PRESETS:
            raise BenchError(f"no preset codes for corner {corner}")
        if args.bench == "loop" and corner != "tt":
            raise BenchError(SUBSTITUTE)
        folder = Path(env["SIGNOFF_DIR"])
        spiceinit(folder)
        runner = Runner(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                        PRESETS[corner], float(env["SIGNOFF_VDD"]), corner,
                        args.bench)
        bench = loop_bench if args.bench == "loop" else ten_bench
        figures = bench(runner, args)
    except (BenchError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {runner.cpu_seconds:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
