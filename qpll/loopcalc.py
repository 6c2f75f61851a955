# ---------------------------------------------------------------------------
# loopcalc.py  linear model of the charge-pump loop
# ---------------------------------------------------------------------------
"""Continuous-time model of the type-2, third-order charge-pump loop.

The pump gain is Icp/(2*pi) A/rad and the oscillator gain 2*pi*Kvco rad/s/V,
so the factors of 2*pi cancel and Kvco is carried in Hz/V throughout.
"""

import argparse
import dataclasses
import itertools
import math
import sys
from typing import NamedTuple

import numpy as np


def _finite(value):
    try:
        return math.isfinite(value)
    except TypeError:
        return False


@dataclasses.dataclass(frozen=True)
class LoopParams:
    icp: float                # pump current, A
    r: float                  # filter zero resistor, ohm
    c1: float                 # series capacitor, F
    c2: float                 # shunt capacitor, F (0 for a second-order loop)
    kvco: float               # oscillator gain at the output of N, Hz/V
    n: int = 32
    f_ref: float = 250e6

    def __post_init__(self):
        positive = {"icp": self.icp, "r": self.r, "c1": self.c1,
                    "kvco": self.kvco, "n": self.n, "f_ref": self.f_ref}
        for name, value in positive.items():
            if not _finite(value) or value <= 0:
                raise ValueError(f"{name} must be positive and finite, got {value!r}")
        if not _finite(self.c2) or self.c2 < 0:
            raise ValueError(f"c2 must be zero or positive, got {self.c2!r}")


PLAN = LoopParams(icp=120e-6, r=15e3, c1=50e-12, c2=1.7e-12, kvco=250e6)

BANDWIDTH_MIN_HZ = 2e6
BANDWIDTH_MAX_HZ = 5e6
PEAKING_MAX_DB = 1.5


class LoopResponse(NamedTuple):
    open_loop: np.ndarray     # G(j*2*pi*f)
    closed_loop: np.ndarray   # H = N*G/(1+G), phase gain from reference to VCO


def _check_freqs(freqs):
    freqs = np.asarray(freqs, dtype=float)
    if freqs.size == 0 or not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise ValueError("frequencies must be positive and finite")
    return freqs


# ---------------------------------------------------------------------------
# Transfer functions
# ---------------------------------------------------------------------------

def filter_impedance(p, s):
    """R in series with C1, the pair in parallel with C2."""
    z_series = p.r + 1.0 / (s * p.c1)
    if p.c2 == 0:
        return z_series
    return z_series / (1.0 + s * p.c2 * z_series)


def open_loop(p, s):
    return p.icp / (2 * np.pi) * filter_impedance(p, s) * 2 * np.pi * p.kvco / s / p.n


def loop_response(p, freqs):
    s = 2j * np.pi * _check_freqs(freqs)
    g = open_loop(p, s)
    return LoopResponse(open_loop=g, closed_loop=p.n * g / (1.0 + g))


def _normalised_gain(p, f):
    """|H/N|, which is 1 at DC for a type-2 loop."""
    return np.abs(loop_response(p, np.atleast_1d(f)).closed_loop) / p.n


def _grid(p):
    f_natural = math.sqrt(p.icp * p.kvco / (p.n * p.c1)) / (2 * np.pi)
    return np.logspace(math.log10(f_natural) - 3, math.log10(f_natural) + 3, 1201)


def _bisect(func, low, high, iterations=100):
    f_low = func(low)
    for _ in range(iterations):
        mid = math.sqrt(low * high)
        f_mid = func(mid)
        if (f_mid > 0) == (f_low > 0):
            low, f_low = mid, f_mid
        else:
            high = mid
    return math.sqrt(low * high)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def bandwidth_hz(p):
    """Highest frequency at which |H/N| falls through -3 dB."""
    freqs = _grid(p)
    gain_db = 20 * np.log10(_normalised_gain(p, freqs))
    above = np.nonzero(gain_db >= -3.0)[0]
    if above.size == 0 or above[-1] == freqs.size - 1:
        raise ValueError("no -3 dB point inside the search grid")
    index = above[-1]
    level = lambda f: 20 * math.log10(_normalised_gain(p, f)[0]) + 3.0
    return _bisect(level, freqs[index], freqs[index + 1])


def peaking_db(p):
    """Peak of |H/N| in dB, zero when the response never rises above DC."""
    freqs = _grid(p)
    gain = _normalised_gain(p, freqs)
    index = int(np.argmax(gain))
    low = freqs[max(index - 1, 0)]
    high = freqs[min(index + 1, freqs.size - 1)]
    fine = np.geomspace(low, high, 2001)
    peak = float(np.max(_normalised_gain(p, fine)))
    return max(20 * math.log10(peak), 0.0)


def crossover_hz(p):
    freqs = _grid(p)
    magnitude = np.abs(loop_response(p, freqs).open_loop)
    index = int(np.nonzero(magnitude >= 1.0)[0][-1])
    level = lambda f: math.log(abs(loop_response(p, [f]).open_loop[0]))
    return _bisect(level, freqs[index], freqs[index + 1])


def phase_margin_deg(p):
    g = loop_response(p, [crossover_hz(p)]).open_loop[0]
    return 180.0 + math.degrees(np.angle(g))


def natural_frequency_hz(p):
    """Second-order figures that ignore C2."""
    return math.sqrt(p.icp * p.kvco / (p.n * p.c1)) / (2 * np.pi)


def damping(p):
    return p.r / 2 * math.sqrt(p.icp * p.kvco * p.c1 / p.n)


# ---------------------------------------------------------------------------
# Step responses
# ---------------------------------------------------------------------------
# The phase error at the detector, e = t_fb - t_ref in seconds, after a step
# of the reference edge time. With K = Icp*Kvco/(N*(C1+C2)), tz = R*C1 and
# tp = R*C1*C2/(C1+C2), 1/(1+G) = s^2(1+s*tp) / D with D = tp*s^3 + s^2 +
# K*tz*s + K. The responses are sums of residues at the roots of D.

def _error_polynomials(p):
    k = p.icp * p.kvco / (p.n * (p.c1 + p.c2))
    tz = p.r * p.c1
    tp = p.r * p.c1 * p.c2 / (p.c1 + p.c2)
    denominator = np.array([tp, 1.0, k * tz, k]) if tp > 0 else np.array([1.0, k * tz, k])
    return tp, denominator


def _residue_sum(numerator, denominator, times):
    roots = np.roots(denominator)
    derivative = np.polyder(denominator)
    times = np.asarray(times, dtype=float)
    total = np.zeros(times.shape, dtype=complex)
    for root in roots:
        residue = np.polyval(numerator, root) / np.polyval(derivative, root)
        total += residue * np.exp(root * times)
    return total.real


def phase_step_error(p, step_s, times):
    """Error after the reference edges move later by step_s at t = 0.

    The divided clock then leads, so the error starts at -step_s.
    """
    tp, denominator = _error_polynomials(p)
    numerator = np.array([tp, 1.0, 0.0]) if tp > 0 else np.array([1.0, 0.0])
    return -step_s * _residue_sum(numerator, denominator, times)


def frequency_step_error(p, step_hz, times):
    """Error after the reference frequency rises by step_hz at t = 0.

    The reference edges then come earlier at a rate of step_hz/f_ref, so the
    error ramps up from zero and returns to zero.
    """
    tp, denominator = _error_polynomials(p)
    numerator = np.array([tp, 1.0]) if tp > 0 else np.array([1.0])
    return step_hz / p.f_ref * _residue_sum(numerator, denominator, times)


def settling_time_s(times, error, band_s):
    """Last time the error lies outside +-band_s, zero when it never does."""
    times = np.asarray(times, dtype=float)
    outside = np.nonzero(np.abs(np.asarray(error, dtype=float)) > band_s)[0]
    if times.size == 0:
        raise ValueError("empty time axis")
    if outside.size == 0:
        return 0.0
    if outside[-1] == times.size - 1:
        raise ValueError("error has not settled inside the time axis")
    return float(times[outside[-1] + 1])


def overshoot_fraction(error, step_s):
    """Largest swing past zero, as a fraction of the initial error."""
    error = np.asarray(error, dtype=float)
    if step_s <= 0:
        raise ValueError("step must be positive")
    initial_sign = np.sign(error[np.argmax(np.abs(error))])
    return max(float(np.max(-initial_sign * error)), 0.0) / step_s


# ---------------------------------------------------------------------------
# Spread sweep
# ---------------------------------------------------------------------------

def spread_cases(p, icp_r_spread=0.05, r_spread=0.10, c_spread=0.10):
    """Every combination of the Icp*R, R and C extremes and nominal.

    Icp follows 1/R at fixed Icp*R, because the pump current is a voltage
    across a resistor matched to R.
    """
    cases = []
    for a, b, c in itertools.product((-1, 0, 1), repeat=3):
        r = p.r * (1 + b * r_spread)
        icp = p.icp * p.r * (1 + a * icp_r_spread) / r
        scale = 1 + c * c_spread
        cases.append(dataclasses.replace(p, icp=icp, r=r, c1=p.c1 * scale, c2=p.c2 * scale))
    return cases


def rows_hold(p):
    bandwidth = bandwidth_hz(p)
    return (BANDWIDTH_MIN_HZ <= bandwidth <= BANDWIDTH_MAX_HZ
            and peaking_db(p) <= PEAKING_MAX_DB)


def kvco_range_hz(p, low=50e6, high=800e6, step=10e6, resolution=0.1e6, **spreads):
    """Kvco range around p.kvco where both rows hold in every spread case.

    Walks out from p.kvco in coarse steps and bisects each edge, so a pass
    band narrower than one step beyond the first failure is not seen.
    Returns (low, high) in Hz/V, or None when p.kvco itself fails.
    """
    def holds(kvco):
        return all(rows_hold(case) for case in
                   spread_cases(dataclasses.replace(p, kvco=kvco), **spreads))

    if not holds(p.kvco):
        return None
    edges = []
    for direction, limit in ((-1, low), (1, high)):
        inside = p.kvco
        outside = None
        while outside is None and inside != limit:
            trial = min(max(inside + direction * step, low), high)
            if holds(trial):
                inside = trial
            else:
                outside = trial
        while outside is not None and abs(outside - inside) > resolution:
            middle = (inside + outside) / 2
            if holds(middle):
                inside = middle
            else:
                outside = middle
        edges.append(inside)
    return edges[0], edges[1]


def worst_case(p, **spreads):
    cases = spread_cases(p, **spreads)
    bandwidths = [bandwidth_hz(case) for case in cases]
    peaks = [peaking_db(case) for case in cases]
    return min(bandwidths), max(bandwidths), max(peaks)


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def report(p, step_s=50e-12, step_hz=100e3, band_s=1e-12):
    times = np.linspace(0, 10e-6, 100001)
    phase_error = phase_step_error(p, step_s, times)
    frequency_error = frequency_step_error(p, step_hz, times)
    low, high = kvco_range_hz(p) or (float("nan"), float("nan"))
    bw_min, bw_max, peak_max = worst_case(p)
    figures = [
        ("bandwidth_mhz", bandwidth_hz(p) / 1e6),
        ("peaking_db", peaking_db(p)),
        ("phase_margin_deg", phase_margin_deg(p)),
        ("crossover_mhz", crossover_hz(p) / 1e6),
        ("natural_mhz", natural_frequency_hz(p) / 1e6),
        ("damping", damping(p)),
        ("phase_settle_1ps_us", settling_time_s(times, phase_error, band_s) * 1e6),
        ("phase_overshoot_pct", 100 * overshoot_fraction(phase_error, step_s)),
        ("phase_overshoot_ps", 1e12 * step_s * overshoot_fraction(phase_error, step_s)),
        ("freq_peak_ps", 1e12 * float(np.max(np.abs(frequency_error)))),
        ("freq_settle_1ps_us", settling_time_s(times, frequency_error, band_s) * 1e6),
        ("spread_bandwidth_min_mhz", bw_min / 1e6),
        ("spread_bandwidth_max_mhz", bw_max / 1e6),
        ("spread_peaking_max_db", peak_max),
        ("kvco_low_mhz_per_v", low / 1e6),
        ("kvco_high_mhz_per_v", high / 1e6),
    ]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Linear loop figures")
    parser.add_argument("--icp", type=float, default=PLAN.icp)
    parser.add_argument("--r", type=float, default=PLAN.r)
    parser.add_argument("--c1", type=float, default=PLAN.c1)
    parser.add_argument("--c2", type=float, default=PLAN.c2)
    parser.add_argument("--kvco", type=float, default=PLAN.kvco, help="Hz/V")
    parser.add_argument("--n", type=int, default=PLAN.n)
    parser.add_argument("--f-ref", type=float, default=PLAN.f_ref)
    args = parser.parse_args(argv)
    p = LoopParams(icp=args.icp, r=args.r, c1=args.c1, c2=args.c2,
                   kvco=args.kvco, n=args.n, f_ref=args.f_ref)
    for name, value in report(p):
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
