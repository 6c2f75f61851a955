# ---------------------------------------------------------------------------
# quadrature.py  rising-edge spacing, duty and fundamental phase
# ---------------------------------------------------------------------------
"""Quadrature figures of four clock phases over a window of whole cycles."""

import dataclasses

import numpy as np

from qpll import measure

PHASES = ("i", "q", "ib", "qb")
PERIOD_TOLERANCE = 0.02
GRID_POINTS = 400          # resampling points an output cycle


@dataclasses.dataclass(frozen=True)
class Quadrature:
    """Spacings run I to Q, Q to Ib, Ib to Qb and Qb to I, in degrees."""
    spacing_deg: tuple
    error_deg: float
    duty_pct: tuple
    duty_worst_pct: float
    fundamental_spacing_deg: tuple
    fundamental_error_deg: float
    period_s: float
    cycles: int


# ---------------------------------------------------------------------------
# Window
# ---------------------------------------------------------------------------

def window(edges, start, cycles):
    """The first rising edge at or after start and the one cycles later."""
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise ValueError(f"cycles must be a positive integer, got {cycles!r}")
    edges = measure._increasing("edges", edges)
    first = int(np.searchsorted(edges, measure._number("start", start), side="left"))
    if first + cycles >= edges.size:
        raise ValueError(f"{edges.size - first} rising edges after {start:.6g} s, "
                         f"a window of {cycles} cycles needs {cycles + 1}")
    return float(edges[first]), float(edges[first + cycles])


def _inside(edges, begin, end):
    return edges[(edges >= begin) & (edges < end)]


# ---------------------------------------------------------------------------
# Edge figures
# ---------------------------------------------------------------------------

def spacings(rises, begin, end, period):
    """Mean delay from each phase's rising edges in [begin, end) to the next
    phase's following rising edge, in degrees of period."""
    result = []
    for index, name in enumerate(PHASES):
        following = rises[PHASES[(index + 1) % len(PHASES)]]
        own = _inside(rises[name], begin, end)
        after = np.searchsorted(following, own, side="right")
        if own.size == 0 or np.any(after >= following.size):
            raise ValueError(f"{name}: no following {PHASES[(index + 1) % 4]} edge in the record")
        gaps = following[after] - own
        if np.any(gaps >= period):
            raise ValueError(f"{name} to {PHASES[(index + 1) % 4]}: an edge is missing "
                             f"(gap {np.max(gaps) / period:.2f} periods)")
        result.append(float(np.mean(gaps)) / period * 360.0)
    return tuple(result)


def duty_cycles(rises, falls, begin, end):
    """High time over period of each rising edge in [begin, end), in percent."""
    result = []
    for name in PHASES:
        rise = rises[name]
        own = np.flatnonzero((rise >= begin) & (rise < end))
        if own.size == 0 or own[-1] + 1 >= rise.size:
            raise ValueError(f"{name}: no whole cycle in the window")
        starts, stops = rise[own], rise[own + 1]
        fall_index = np.searchsorted(falls[name], starts, side="right")
        if np.any(fall_index >= falls[name].size):
            raise ValueError(f"{name}: a cycle without a falling edge")
        fall = falls[name][fall_index]
        if np.any(fall >= stops):
            raise ValueError(f"{name}: a cycle without a falling edge")
        result.append(float(np.mean((fall - starts) / (stops - starts))) * 100.0)
    return tuple(result)


def worst_error(spacing_deg):
    """Largest departure from 90 degrees."""
    index, _ = measure.worst(spacing_deg, "max", key=lambda value: abs(value - 90.0))
    return abs(spacing_deg[index] - 90.0)


def worst_duty(duty_pct):
    """The duty farthest from 50%, with its sign."""
    return measure.worst(duty_pct, "max", key=lambda value: abs(value - 50.0))[1]


# ---------------------------------------------------------------------------
# Fundamental
# ---------------------------------------------------------------------------

def fundamental_phases(time, waves, begin, end, cycles):
    """Delay of each phase's fundamental over [begin, end), in degrees."""
    time = measure._increasing("time", time, minimum=2)
    if begin < time[0] or end > time[-1]:
        raise ValueError(f"window {begin:.6g} to {end:.6g} s lies outside the record")
    period = (end - begin) / cycles
    grid = begin + np.arange(cycles * GRID_POINTS) * (period / GRID_POINTS)
    angle = 2 * np.pi * (grid - begin) / period
    phases = []
    for name in PHASES:
        samples = np.interp(grid, time, measure._samples(name, waves[name], minimum=2))
        phasor = np.mean(samples * np.exp(-1j * angle))
        if abs(phasor) == 0:
            raise ValueError(f"{name}: no fundamental in the window")
        phases.append(float(np.degrees(-np.angle(phasor))))
    return tuple(phases)


def fundamental_spacings(phases_deg):
    """Lag of each phase's fundamental behind the one before it, 0 to 360."""
    return tuple(float((phases_deg[(index + 1) % 4] - phases_deg[index]) % 360.0)
                 for index in range(4))


# ---------------------------------------------------------------------------
# All figures
# ---------------------------------------------------------------------------

def analyse(time, waves, level, start, cycles, period):
    """Quadrature figures of waves (by phase name) over `cycles` output cycles
    of I from the first rising edge of I after start.

    period is the expected output period; a measured one more than 2% off
    means the block is not dividing and fails.
    """
    missing = [name for name in PHASES if name not in waves]
    if missing:
        raise ValueError(f"no waveform for {', '.join(missing)}")
    time = measure._increasing("time", time, minimum=2)
    rises, falls = {}, {}
    for name in PHASES:
        rises[name] = measure.crossings(time, waves[name], level, "rise")
        falls[name] = measure.crossings(time, waves[name], level, "fall")
    begin, end = window(rises["i"], start, cycles)
    measured = (end - begin) / cycles
    if abs(measured / period - 1) > PERIOD_TOLERANCE:
        raise ValueError(f"output period {measured:.4g} s, expected {period:.4g} s")
    for name in PHASES:
        count = _inside(rises[name], begin, end).size
        if count != cycles:
            raise ValueError(f"{name}: {count} rising edges in a window of {cycles} cycles")
    spacing = spacings(rises, begin, end, measured)
    duty = duty_cycles(rises, falls, begin, end)
    fundamental = fundamental_spacings(fundamental_phases(time, waves, begin, end, cycles))
    return Quadrature(spacing_deg=spacing, error_deg=worst_error(spacing),
                      duty_pct=duty, duty_worst_pct=worst_duty(duty),
                      fundamental_spacing_deg=fundamental,
                      fundamental_error_deg=worst_error(fundamental),
                      period_s=measured, cycles=int(cycles))
