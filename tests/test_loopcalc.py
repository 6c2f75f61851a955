# ---------------------------------------------------------------------------
# test_loopcalc.py  tests of the linear loop model
# ---------------------------------------------------------------------------

import dataclasses
import math

import numpy as np
import pytest

from qpll import loopcalc
from qpll.loopcalc import LoopParams


SECOND_ORDER = LoopParams(icp=100e-6, r=10e3, c1=100e-12, c2=0.0, kvco=300e6)


def textbook_bandwidth_hz(p):
    wn = math.sqrt(p.icp * p.kvco / (p.n * p.c1))
    zeta = p.r / 2 * math.sqrt(p.icp * p.kvco * p.c1 / p.n)
    a = 1 + 2 * zeta ** 2
    return wn * math.sqrt(a + math.sqrt(a ** 2 + 1)) / (2 * math.pi)


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_second_order_bandwidth_matches_closed_form():
    assert loopcalc.bandwidth_hz(SECOND_ORDER) == pytest.approx(
        textbook_bandwidth_hz(SECOND_ORDER), rel=0.01)


def test_second_order_damping_and_phase_margin():
    p = SECOND_ORDER
    zeta = loopcalc.damping(p)
    wn = 2 * math.pi * loopcalc.natural_frequency_hz(p)
    # Crossover and margin of K(1+s*tz)/s^2 in closed form
    tz = 2 * zeta / wn
    x = (wn * tz) ** 2
    wc = wn * math.sqrt((x + math.sqrt(x ** 2 + 4)) / 2)
    assert loopcalc.crossover_hz(p) == pytest.approx(wc / (2 * math.pi), rel=1e-4)
    assert loopcalc.phase_margin_deg(p) == pytest.approx(
        math.degrees(math.atan(wc * tz)), abs=0.01)


def test_closed_loop_gain_is_n_at_low_frequency():
    response = loopcalc.loop_response(loopcalc.PLAN, [1.0, 10.0])
    assert np.abs(response.closed_loop) == pytest.approx([32, 32], rel=1e-6)


def test_peaking_of_light_damping():
    # A second-order loop with zeta = 0.5 peaks by about 2.2 dB
    p = dataclasses.replace(SECOND_ORDER, r=SECOND_ORDER.r * 0.5 / loopcalc.damping(SECOND_ORDER))
    assert loopcalc.damping(p) == pytest.approx(0.5)
    zeta = 0.5
    # Peak of |(1+2z s)/(1+2z s+s^2)|, found where d|H|/dw = 0
    ratio = math.sqrt(math.sqrt(1 + 8 * zeta ** 2) - 1) / (2 * zeta)
    numerator = 1 + (2 * zeta * ratio) ** 2
    denominator = (1 - ratio ** 2) ** 2 + (2 * zeta * ratio) ** 2
    expected = 10 * math.log10(numerator / denominator)
    assert loopcalc.peaking_db(p) == pytest.approx(expected, abs=0.01)


def test_phase_step_starts_at_step_and_settles():
    times = np.linspace(0, 10e-6, 20001)
    error = loopcalc.phase_step_error(loopcalc.PLAN, 50e-12, times)
    assert error[0] == pytest.approx(-50e-12, rel=1e-6)
    assert abs(error[-1]) < 1e-15
    assert 0 < loopcalc.settling_time_s(times, error, 1e-12) < 5e-6


def test_frequency_step_starts_at_zero_and_returns():
    times = np.linspace(0, 10e-6, 20001)
    error = loopcalc.frequency_step_error(loopcalc.PLAN, 100e3, times)
    assert error[0] == pytest.approx(0.0, abs=1e-18)
    assert np.max(error) > 0
    assert abs(error[-1]) < 1e-15


def test_plan_figures():
    p = loopcalc.PLAN
    assert loopcalc.bandwidth_hz(p) == pytest.approx(3.1e6, rel=0.03)
    assert loopcalc.peaking_db(p) == pytest.approx(0.7, abs=0.05)
    low, high = loopcalc.kvco_range_hz(p)
    assert low == pytest.approx(175e6, rel=0.02)
    assert high == pytest.approx(375e6, rel=0.02)


# ---------------------------------------------------------------------------
# Sensitivity
# ---------------------------------------------------------------------------

def test_doubled_pump_current_moves_the_figures():
    p = loopcalc.PLAN
    doubled = dataclasses.replace(p, icp=2 * p.icp)
    assert loopcalc.bandwidth_hz(doubled) > 1.5 * loopcalc.bandwidth_hz(p)
    assert loopcalc.natural_frequency_hz(doubled) == pytest.approx(
        math.sqrt(2) * loopcalc.natural_frequency_hz(p))
    assert loopcalc.kvco_range_hz(doubled) != loopcalc.kvco_range_hz(p)


def test_settling_and_overshoot_read_the_right_sign():
    times = np.arange(6) * 1.0
    error = np.array([-5.0, -2.0, 1.5, 0.5, 0.2, 0.0])
    assert loopcalc.settling_time_s(times, error, 1.0) == 3.0
    assert loopcalc.overshoot_fraction(error, 5.0) == pytest.approx(0.3)
    assert loopcalc.overshoot_fraction(-error, 5.0) == pytest.approx(0.3)


def test_spread_keeps_icp_times_r():
    cases = loopcalc.spread_cases(loopcalc.PLAN)
    products = sorted({round(c.icp * c.r, 6) for c in cases})
    assert products == pytest.approx([1.71, 1.8, 1.89])
    assert len(cases) == 27


# ---------------------------------------------------------------------------
# Garbled input
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("field, value", [
    ("icp", 0.0), ("icp", -1e-6), ("r", -15e3), ("c1", 0.0), ("c2", -1e-12),
    ("kvco", 0.0), ("n", 0), ("f_ref", -1.0), ("r", float("nan")), ("c1", "50p"),
])
def test_bad_parameters_raise(field, value):
    with pytest.raises(ValueError):
        dataclasses.replace(loopcalc.PLAN, **{field: value})


@pytest.mark.parametrize("freqs", [[], [0.0], [-1e6], [float("inf")]])
def test_bad_frequencies_raise(freqs):
    with pytest.raises(ValueError):
        loopcalc.loop_response(loopcalc.PLAN, freqs)


def test_unsettled_error_raises():
    with pytest.raises(ValueError):
        loopcalc.settling_time_s([0.0, 1.0, 2.0], [5.0, 3.0, 2.0], 1.0)
