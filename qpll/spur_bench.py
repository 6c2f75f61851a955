# ---------------------------------------------------------------------------
# spur_bench.py  reference spur and static phase offset in lock
# ---------------------------------------------------------------------------
"""Reference spur of the detector, pump and filter in lock, under signoff.

    python3 -m qpll.spur_bench
"""

import argparse
import sys

import numpy as np

from qpll import measure
from qpll.characterise import Corner, driver_lines, logic_level, table_preset, vco_points
from qpll.loop_bench import REF_HZ, TOP_WIRES, BenchError, Report

# ---------------------------------------------------------------------------
# Bench constants
# ---------------------------------------------------------------------------

PERIOD = 1.0 / REF_HZ
WINDOW = {"low": 0.35, "high": 0.85}
OUTPUT_DIVIDE = 2
HARMONICS = 3

EDGE_NS = 1.0            # first reference and fb edges at zero delay
ENABLE_NS = 4.0          # a quarter cycle before the second edges
SKIP_CYCLES = 1          # after the enable, before the window
CYCLES = 2               # reference cycles in the window
STEP_PS = 20.0
ICP_GUESS = 120e-6       # aims the second run only
CHARGE_TOLERANCE_PS = 2.0
LOCK_RUNS = 4

KVCO_DELTA_V = 0.05

# The lock deck has no operating point at ss and -40 C (gmin and source
# stepping fail, every node NaN). A failed run is repeated with 1 Tohm on
# every node, 0.6 pA on vctrl, which converges.
SHUNT_OHM = 1e12
SHUNTED = set()           # run folders whose lock runs needed the shunt


# ---------------------------------------------------------------------------
# Ripple and spur
# ---------------------------------------------------------------------------

def _window(time, value, start, cycles, period, points_per_cycle=2000):
    """Value on a uniform grid over whole cycles from start, end point left out."""
    time, value = measure._pair(time, value)
    start = measure._number("start", start)
    stop = start + cycles * period
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:.6g} to {stop:.6g} s lies outside the record "
                         f"{time[0]:.6g} to {time[-1]:.6g} s")
    grid = start + np.arange(cycles * points_per_cycle) * (period / points_per_cycle)
    return grid, np.interp(grid, time, value)


def _check_cycles(cycles):
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 2:
        raise ValueError(f"cycles must be an integer of at least 2, got {cycles!r}")


def ripple_phasors(time, value, start, cycles=CYCLES, period=PERIOD, harmonics=HARMONICS):
    """Complex peak amplitude of each harmonic of 1/period over whole cycles.

    The slow drift of vctrl is removed first, because it would otherwise
    leak into every harmonic as a sawtooth. Its slope is taken from the
    means of the first and last cycles, since a least-squares line would
    also take part of the ripple.
    """
    _check_cycles(cycles)
    grid, samples = _window(time, value, start, cycles, period)
    per_cycle = samples.reshape(cycles, -1).mean(axis=1)
    slope = (per_cycle[-1] - per_cycle[0]) / ((cycles - 1) * period)
    elapsed = grid - grid[0]
    residue = samples - slope * elapsed
    phase = 2j * np.pi * elapsed / period
    return np.array([2 * np.mean(residue * np.exp(-h * phase))
                     for h in range(1, harmonics + 1)])


def net_charge(time, current, start, cycles=CYCLES, period=PERIOD):
    """Mean charge per cycle into the filter, integrated on the solver's points."""
    _check_cycles(cycles)
    time, current = measure._pair(time, current)
    start = measure._number("start", start)
    stop = start + cycles * period
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:.6g} to {stop:.6g} s lies outside the record "
                         f"{time[0]:.6g} to {time[-1]:.6g} s")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside],
                        [np.interp(stop, time, current)]))
    return float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)) / cycles)


def spur_dbc(kvco, amplitudes, ref_hz=REF_HZ, divide=OUTPUT_DIVIDE):
    """Sideband level at the outputs for ripple amplitudes at each harmonic.

    Narrow-band FM gives Kvco*A/(2*f) at the VCO, and the divider divides
    the phase deviation.
    """
    kvco = measure._number("kvco", kvco)
    if kvco <= 0:
        raise ValueError(f"kvco must be positive, got {kvco}")
    amplitudes = measure._samples("amplitudes", amplitudes)
    if np.any(amplitudes <= 0):
        raise ValueError("ripple amplitudes must be positive")
    offsets = ref_hz * np.arange(1, amplitudes.size + 1)
    return 20 * np.log10(kvco * amplitudes / (2 * offsets) / divide)


def edge_spur(kvco, phasors):
    """Level of each harmonic's spur, and the highest of them."""
    levels = spur_dbc(kvco, np.abs(phasors))
    return levels, float(np.max(levels))


def zero_charge(points):
    """Offset and ripple phasors at zero net charge, between the last two runs.

    Each point is (charge, offset, phasors). Both vary linearly with the
    reference delay over the few picoseconds between the runs.
    """
    if len(points) < 2:
        raise ValueError("need two runs to interpolate to zero charge")
    (q0, offset0, ripple0), (q1, offset1, ripple1) = points[-2], points[-1]
    if q0 == q1:
        raise ValueError(f"the last two runs have the same charge ({q0})")
    weight = (0.0 - q0) / (q1 - q0)
    offset = offset0 + weight * (offset1 - offset0)
    ripple = np.asarray(ripple0) + weight * (np.asarray(ripple1) - np.asarray(ripple0))
    return offset, ripple


def kvco_from(points):
    """Gain at the window edge from the frequencies at edge minus and plus delta."""
    (v_low, f_low), (v_high, f_high) = points
    if v_high <= v_low:
        raise ValueError(f"vctrl points out of order ({v_low}, {v_high})")
    gain = (f_high - f_low) / (v_high - v_low)
    if not np.isfinite(gain) or gain <= 0:
        raise ValueError(f"no positive gain between {v_low} and {v_high} V ({gain:.4g} Hz/V)")
    return gain


# ---------------------------------------------------------------------------
# Lock deck
# ---------------------------------------------------------------------------

def code_lines(codes, vdd):
    levels = {"band2": codes["band"] >> 2 & 1, "band1": codes["band"] >> 1 & 1,
              "band0": codes["band"] & 1,
              "fine3": codes["fine"] >> 3 & 1, "fine2": codes["fine"] >> 2 & 1,
              "fine1": codes["fine"] >> 1 & 1, "fine0": codes["fine"] & 1,
              "bias_en": 1, "hold": 0}
    return [line for net, level in levels.items() for line in logic_level(net, level, vdd)]


def lock_body(codes, vdd, vctrl, delay_s, shunt=False):
    """Detector, pump and filter at vctrl, the reference delayed by delay_s;
    shunt puts 1 Tohm from every node to ground."""
    edge = EDGE_NS * 1e-9
    high = PERIOD / 2 - 100e-12
    return [
        "vdd  vdd  0 {vdd}",
        "vdrv vdrv 0 {vdd}",
        *code_lines(codes, vdd),
        f"v_pfd_en s_pfd_en 0 pwl(0 0 {ENABLE_NS:.4f}n 0 {ENABLE_NS + 0.1:.4f}n {vdd:.4f})",
        "r_pfd_en s_pfd_en pfd_en 1k",
        "",
        "* reference into its buffer, fb through the divider's fb driver",
        f"vref s_ref 0 pulse(0 {vdd:.4f} {edge + delay_s:.6e} 100p 100p {high:.6e} "
        f"{PERIOD:.6e})",
        "rref s_ref ref 50",
        f"vfb s_fb 0 pulse(0 {vdd:.4f} {edge:.6e} 100p 100p {high:.6e} {PERIOD:.6e})",
        *driver_lines("s_fb", "fbdrv", "fb"),
        "",
        "* blocks as in qpll_top, with an ammeter from pump to filter",
        "xbias bias_en ibias_vco ibias_div ibias_cp vmid vdd 0 qpll_bias",
        "xldiv ibias_div ibias_div 0 0 sg13_lv_nmos w=6u l=1u ng=2",
        "xdac  fine3 fine2 fine1 fine0 vfine vdd 0 qpll_dac",
        "xref  ref refo clk vdd 0 qpll_refbuf",
        "xpfd  refo fb pfd_en up upb dn dnb pd_err vdd 0 qpll_pfd",
        "xcp   up upb dn dnb pump ibias_cp vdd 0 qpll_cp",
        "vpump pump vctrl 0",
        "xlpf  vctrl hold vmid vdd 0 qpll_lpf",
        *[f"cw_{net} {net} 0 {value}" for net, value in TOP_WIRES.items()],
        "cw_vfine vfine 0 10f",
        "",
        "* The oscillator loads vctrl with its tank joined into one still node,",
        "* because a running tank would set a 2.5 ps step for the whole run.",
        "xcoil tank tank vdd 0 qpll_coil",
        "xvco  tank tank vctrl vfine band2 band1 band0 ibias_vco vdd 0 qpll_vco",
        "cw_tank tank 0 16f",
        "",
        f".ic v(vctrl)={vctrl:.6f} v(xlpf.c1top)={vctrl:.6f}",
        "",
        "* edge times to a tenth of a picosecond at the 20 ps step bound",
        ".option reltol=1e-4" + (f" rshunt={SHUNT_OHM:g}" if shunt else ""),
    ]


# ---------------------------------------------------------------------------
# Lock runs
# ---------------------------------------------------------------------------

LOCK_VECTORS = ("time", "v(refo)", "v(fb)", "v(vctrl)", "i(vpump)")


def stop_time():
    return ENABLE_NS * 1e-9 + (SKIP_CYCLES + CYCLES + 1.5) * PERIOD


def analyse_lock_run(wave, vdd, enable_s):
    """Net charge, mean offset, ripple phasors and held vctrl over the window."""
    missing = [name for name in LOCK_VECTORS if name not in wave]
    if missing:
        raise BenchError("lock run without " + ", ".join(missing))
    time = wave["time"]
    fb = measure.crossings(time, wave["v(fb)"], vdd / 2, "rise")
    refo = measure.crossings(time, wave["v(refo)"], vdd / 2, "rise")
    after = fb[fb > enable_s + SKIP_CYCLES * PERIOD]
    if after.size < CYCLES:
        raise BenchError(f"{after.size} fb edges in the window, not {CYCLES}")
    start = after[0] - PERIOD / 2
    stop = start + CYCLES * PERIOD
    inside = refo[(refo > start) & (refo < stop)]
    if inside.size != CYCLES:
        raise BenchError(f"{inside.size} reference edges in a window of {CYCLES} cycles")
    offset = float(np.mean(measure.phase_error(inside, fb)))
    charge = net_charge(time, wave["i(vpump)"], start)
    ripple = ripple_phasors(time, wave["v(vctrl)"], start)
    keep = time <= stop
    held = measure.settled_value(time[keep], wave["v(vctrl)"][keep], start)
    return charge, offset, ripple, held


def lock_run(corner, codes, vctrl, delay_s, stem, part):
    stop = stop_time()
    vectors = " ".join(LOCK_VECTORS[1:])
    control = ["set wr_singlescale", "set wr_vecnames", f"save {vectors}",
               f"tran {STEP_PS}p {stop:.6e} 0 {STEP_PS}p",
               f"wrdata {stem}.txt {vectors}"]
    shunt = corner.folder in SHUNTED
    try:
        corner.simulate(stem, "qpll spur lock run",
                        lock_body(codes, corner.vdd, vctrl, delay_s, shunt), control, part)
    except BenchError as error:
        if shunt:
            raise
        print(f"# {stem}: {error}; again with rshunt, and so every later run", file=sys.stderr)
        SHUNTED.add(corner.folder)
        corner.simulate(stem, "qpll spur lock run",
                        lock_body(codes, corner.vdd, vctrl, delay_s, shunt=True), control, part)
    return analyse_lock_run(corner.wave(f"{stem}.txt", stop), corner.vdd, ENABLE_NS * 1e-9)


def find_lock(corner, codes, name, vctrl):
    """Secant on the reference delay for zero net charge per cycle.

    The first run has both clocks at the same source time, the second moves
    the reference by the charge over a nominal Icp, and the rest follow the
    secant until the charge is within 2 ps of Icp. Offset and ripple are
    then interpolated to zero charge, because the solver leaves about
    0.1 fC of scatter on the charge, which a tighter secant only chases.
    """
    delays, points, stems = [], [], []
    for step in range(LOCK_RUNS):
        if step == 0:
            delay = 0.0
        elif step == 1:
            delay = delays[0] + points[0][0] / ICP_GUESS
        else:
            delay = measure.secant(delays[-2], points[-2][0], delays[-1], points[-1][0], 0.0)
        stem = f"spur_lock_{name}_{step}"
        charge, offset, ripple, held = lock_run(corner, codes, vctrl, delay, stem,
                                                f"lock_{name}")
        delays.append(delay)
        points.append((charge, offset, ripple))
        stems.append(stem)
        if step > 0 and abs(charge) < ICP_GUESS * CHARGE_TOLERANCE_PS * 1e-12:
            break
    else:
        raise BenchError(f"no zero-charge delay within {LOCK_RUNS} runs at {vctrl} V")
    offset, ripple = zero_charge(points)
    return offset, ripple, held, stems


# ---------------------------------------------------------------------------
# Entry
# ---------------------------------------------------------------------------

def window_edge(corner, codes, name, report):
    vctrl = WINDOW[name]
    levels = (vctrl - KVCO_DELTA_V, vctrl + KVCO_DELTA_V)
    points = [(codes["band"], codes["fine"], level) for level in levels]
    frequencies = vco_points(corner, f"spur_vco_{name}", points)
    corner.cpu[f"vco_{name}"] = corner.cpu.pop("vco", 0.0)
    kvco = kvco_from(list(zip(levels, frequencies)))
    offset, ripple, held, stems = find_lock(corner, codes, name, vctrl)

    levels_dbc, spur = edge_spur(kvco, ripple)
    vco_run = f"vco_{name}"
    lock = f"lock_{name}"
    report.run(vco_run, f"qpll_vco with coil, DAC and divider load, band {codes['band']} "
               f"fine {codes['fine']}, open at {levels[0]:.3f} and {levels[1]:.3f} V "
               f"(spur_vco_{name}.sp at {corner.name}, schematic)")
    report.run(lock, f"PFD, pump, filter, bias and reference buffer, qpll_vco as the load "
               f"with its tank still, at vctrl {vctrl} V, {len(stems)} runs on the reference "
               f"delay ({stems[0]} to {stems[-1]} at {corner.name}, schematic"
               f"{', 1 Tohm on every node' if corner.folder in SHUNTED else ''})")
    report.add(f"kvco_{name}_mhz_v", kvco / 1e6, vco_run)
    report.add(f"ripple_{name}_uv", abs(ripple[0]) * 1e6, lock)
    report.add(f"vctrl_{name}_v", held, lock)
    report.add(f"static_offset_{name}_ps", offset * 1e12, lock)
    for harmonic, level in enumerate(levels_dbc, start=1):
        report.add(f"ref_spur_{name}_h{harmonic}_dbc", level, lock)
    report.add(f"ref_spur_{name}_dbc", spur, lock)
    return spur, offset * 1e12


def worst_edges(spurs, offsets):
    """Index and value of the higher spur and of the larger offset by size."""
    spur_index, spur = measure.worst(spurs, "max")
    offset_index, offset = measure.worst(offsets, "max", key=abs)
    return (spur_index, spur), (offset_index, offset)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)

    report = Report()
    try:
        corner = Corner.from_environment()
        preset, _ = table_preset(corner)
        corner.cpu["search"] = corner.cpu.pop("pump", 0.0) + corner.cpu.pop("vco", 0.0)
        report.run("search", f"codes at {corner.name}: {preset.run}")
        report.add("locked_band", preset.band, "search")
        report.add("locked_fine", preset.fine, "search")
        report.add("vctrl_preset_v", preset.vctrl, "search")
        codes = {"band": preset.band, "fine": preset.fine}
        spurs, offsets = [], []
        for name in WINDOW:
            spur, offset = window_edge(corner, codes, name, report)
            spurs.append(spur)
            offsets.append(offset)
        names = list(WINDOW)
        (spur_index, spur), (offset_index, offset) = worst_edges(spurs, offsets)
        report.add("ref_spur_dbc", spur, f"lock_{names[spur_index]}")
        report.add("static_offset_ps", offset, f"lock_{names[offset_index]}")
        for key, seconds in corner.cpu.items():
            report.cpu[key] = seconds
    except (BenchError, ValueError) as error:
        report.write()
        print(f"error: {error}", file=sys.stderr)
        return 1
    report.write()
    return 0


if __name__ == "__main__":
    sys.exit(main())
