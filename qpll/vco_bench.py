# ---------------------------------------------------------------------------
# vco_bench.py  oscillator deck and its phase-noise estimate
# ---------------------------------------------------------------------------
"""Oscillator bench with its free-running phase noise at 1 MHz.

    python3 -m qpll.vco_bench {vco,vco_plain}

The bench deck runs first, as signoff would run it, and every figure that
it prints is printed again. At the code and vctrl that the deck locked,
charge kicks read against the same start-up without them give the impulse
sensitivity, and .noise at the cycle's bias points gives the noise sources.
ngspice has no periodic noise analysis and its devices are silent in a
transient, so pn_1mhz_dbc is an estimate from the schematic. It is given at
the oscillator's own frequency in the kick run.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from qpll import characterise, noise
from qpll.loop_bench import BenchError, Report

ROOT = Path(__file__).resolve().parent.parent
BENCHES = {
    "vco":       ("benches/vco.sp", "qpll_vco"),
    "vco_plain": ("benches/vco_plain.sp", "qpll_vco_plain"),
}
OFFSET_HZ = 1e6
KICK_SPACING = 8          # cycles a kick; the amplitude needs about five to recover
PHASE_GAP_MAX = 0.15      # of a cycle, three kicks' steps
DECK_FAILED = "vco sweep failed"
INCLUDE_DEPTH = 4

# The same reading of 'name = number' as signoff's: a measure's trailing
# 'at= ...' is not part of the figure.
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
VALUE = re.compile(rf"^{NUMBER}$")


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def inline_includes(path, depth=0):
    """Lines of a deck or include file, relative includes read in place."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing {path}")
    if depth > INCLUDE_DEPTH:
        raise BenchError(f"{path}: includes nested deeper than {INCLUDE_DEPTH}")
    lines = []
    for line in path.read_text().splitlines():
        words = line.split(None, 1)
        if words and words[0].lower() == ".include":
            if len(words) < 2:
                raise BenchError(f"{path}: .include without a file")
            name = words[1].strip().strip("'\"")
            lines += inline_includes(path.parent / name, depth + 1)
        else:
            lines.append(line)
    return lines


def deck_text(path, header, netlist):
    """The deck with the corner's header and cells after its title line."""
    lines = inline_includes(path)
    if not lines or not lines[0].strip():
        raise BenchError(f"{path}: no title line")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]]) + "\n"


def run_deck(corner, path, stem="deck"):
    """Run the bench deck in the corner's folder and return what it printed."""
    return corner.run(deck_text(path, corner.header, corner.netlist), stem, stem)


def deck_figures(text, source="deck"):
    """Every 'name = number' that the deck printed, in order, as (name, value,
    value as printed)."""
    if DECK_FAILED in text:
        raise BenchError(f"{source}: the deck printed '{DECK_FAILED}'")
    figures = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if not VALUE.match(value) or not math.isfinite(float(value)):
            raise BenchError(f"{source}: garbled figure line {line.strip()!r}")
        figures.append((name, float(value), value))
    if not figures:
        raise BenchError(f"{source}: no figures printed")
    return figures


def single(figures, name, source="deck"):
    """The one value printed under name, or None."""
    values = [value for key, value, _ in figures if key == name]
    if len(values) > 1:
        raise BenchError(f"{source}: {name} printed {len(values)} times")
    return values[0] if values else None


# ---------------------------------------------------------------------------
# Lock point
# ---------------------------------------------------------------------------

def lock_point(figures, vdd, source="deck"):
    """Band, fine code, vctrl and expected frequency of the locked code.

    The deck gives vctrl_8ghz_v only where its gain run brackets 8.0 GHz at
    the locked code. Otherwise the code runs at vdd/2, where the deck
    measured f_locked_ghz.
    """
    band = single(figures, "locked_band", source)
    fine = single(figures, "locked_fine", source)
    locked = single(figures, "f_locked_ghz", source)
    missing = [name for name, value in (("locked_band", band), ("locked_fine", fine),
                                        ("f_locked_ghz", locked)) if value is None]
    if missing:
        raise BenchError(f"{source}: no {', '.join(missing)}")
    for name, value, count in (("locked_band", band, 8), ("locked_fine", fine, 16)):
        if value != int(value) or not 0 <= value < count:
            raise BenchError(f"{source}: {name} = {value:g} is no code")
    if not 1.0 < locked < 20.0:
        raise BenchError(f"{source}: f_locked_ghz = {locked:g} is not a frequency in GHz")

    vctrl = single(figures, "vctrl_8ghz_v", source)
    if vctrl is None:
        return int(band), int(fine), vdd / 2, locked * 1e9
    if not 0 < vctrl < vdd:
        raise BenchError(f"{source}: vctrl_8ghz_v = {vctrl:g} is outside the supply")
    return int(band), int(fine), vctrl, characterise.TARGET_HZ


# ---------------------------------------------------------------------------
# Phase noise
# ---------------------------------------------------------------------------

def largest_gap(phases):
    """Widest share of the cycle, wrapping from 1 to 0, that holds no kick."""
    phases = np.sort(np.asarray(phases, dtype=float) % 1.0)
    if phases.size < 2:
        raise ValueError("fewer than two kick phases")
    return float(np.max(np.diff(np.append(phases, phases[0] + 1.0))))


def phase_noise_dbc(s_tau, carrier_hz):
    """L(f) in dBc/Hz of a timing PSD (s^2/Hz) at a carrier."""
    if not carrier_hz > 0:
        raise ValueError(f"carrier {carrier_hz!r} Hz is not positive")
    s_tau = np.asarray(s_tau, dtype=float)
    if np.any(s_tau <= 0) or not np.all(np.isfinite(s_tau)):
        raise ValueError("a timing PSD must be positive and finite")
    return noise.dbc_from_phase_psd(s_tau * (2 * math.pi * carrier_hz) ** 2)


def oscillator_noise(corner, report, cell, band, fine, vctrl, frequency, temperature):
    # qpll_bias feeds the oscillator alone, as in qpll_top, so no stand-in
    # diode shares its reference current
    period = noise.vco_period(corner, band, fine, vctrl, frequency, cell=cell, vco_load=False)
    carrier = 1 / period.value
    kicks = noise.vco_kicks(corner, band, fine, vctrl, carrier, cell=cell, vco_load=False,
                            spacing=KICK_SPACING, free_run=True)
    tank = noise.vco_noise(corner, band, fine, vctrl, kicks.value, carrier, cell=cell,
                           vco_load=False)
    report.cpu["kicks"] = corner.cpu.get("vco_period", 0.0) + corner.cpu.get("vco_kicks", 0.0)
    report.cpu["noise"] = corner.cpu.get("vco_noise", 0.0)
    gap = largest_gap(kicks.value.phases)
    if gap > PHASE_GAP_MAX:
        raise BenchError(f"kicks: {gap:.2f} of the cycle holds no kick")
    try:
        free = noise.vco_timing_psd(np.array([OFFSET_HZ]), kicks.value, tank.value, temperature,
                                    carrier)
        level = float(phase_noise_dbc(free, carrier)[0])
    except ValueError as error:
        raise BenchError(f"phase noise: {error}") from None
    report.add("pn_vctrl_v", vctrl, "lock_point")
    report.add("pn_f_ghz", carrier / 1e9, "kicks")
    report.add("kick_phase_gap", gap, "kicks")
    report.add("kick_residual_fs", kicks.value.residual * 1e15, "kicks")
    report.add("pn_1mhz_dbc", level, "noise")


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def run(bench, corner, report):
    path, cell = BENCHES[bench]
    if not os.environ.get("SIGNOFF_TEMP"):
        raise BenchError("not run under signoff: missing SIGNOFF_TEMP")
    temperature = float(os.environ["SIGNOFF_TEMP"])

    text = run_deck(corner, ROOT / path)
    figures = deck_figures(text, path)
    for name, _, printed in figures:
        print(f"{name} = {printed}")
    band, fine, vctrl, frequency = lock_point(figures, corner.vdd, path)

    report.run("deck", f"{path} at {corner.name} (schematic)")
    report.cpu["deck"] = corner.cpu["deck"]
    report.run("lock_point", f"code and vctrl that {path} locked at {corner.name}")
    report.run("kicks", f"{cell} free period, then charge kicks at the locked code against "
                        f"a run without them (vco_period, vco_kicks, schematic)")
    report.run("noise", f".noise of {cell} at the bias points of its cycle, with the kicks "
                        f"(vco_noise, estimate from the schematic)")
    oscillator_noise(corner, report, cell, band, fine, vctrl, frequency, temperature)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    report = Report()
    try:
        corner = characterise.Corner.from_environment()
        run(args.bench, corner, report)
    except (BenchError, ValueError) as error:
        report.write(sys.stdout)
        print(f"error: {error}", file=sys.stderr)
        return 1
    report.write(sys.stdout)
    return 0


if __name__ == "__main__":
    sys.exit(main())
