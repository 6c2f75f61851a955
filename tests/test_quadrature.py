# ---------------------------------------------------------------------------
# test_quadrature.py  tests of the quadrature measurements
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from qpll import quadrature

PERIOD = 250e-12
STEP = 0.25e-12
VDD = 1.2
CYCLES = 16


# ---------------------------------------------------------------------------
# Signals
# ---------------------------------------------------------------------------

def clock(time, delay, duty=0.5, edge=10e-12):
    """Trapezoidal clock whose rising edge crosses vdd/2 at delay."""
    phase = np.mod(time - delay + edge / 2, PERIOD)
    high = duty * PERIOD
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high) / edge, 0, 1)
    return VDD * (rise - fall)


def phases(skew_deg=None, duty=None):
    """Four phases 90 degrees apart, with extra delay or duty by phase name."""
    skew_deg = skew_deg or {}
    duty = duty or {}
    time = np.arange(0, (CYCLES + 6) * PERIOD, STEP)
    waves = {}
    for index, name in enumerate(quadrature.PHASES):
        delay = (20e-12 + PERIOD * index / 4 + PERIOD * skew_deg.get(name, 0.0) / 360)
        waves[name] = clock(time, delay, duty.get(name, 0.5))
    return time, waves


def analyse(time, waves):
    return quadrature.analyse(time, waves, VDD / 2, 2 * PERIOD, CYCLES, PERIOD)


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_ideal_quadrature():
    result = analyse(*phases())
    assert result.spacing_deg == pytest.approx((90, 90, 90, 90), abs=1e-3)
    assert result.error_deg == pytest.approx(0, abs=1e-3)
    assert result.duty_pct == pytest.approx((50, 50, 50, 50), abs=1e-3)
    assert result.fundamental_error_deg == pytest.approx(0, abs=1e-2)
    assert result.period_s == pytest.approx(PERIOD, rel=1e-6)
    assert result.cycles == CYCLES


def test_late_q():
    result = analyse(*phases(skew_deg={"q": 2.0}))
    assert result.spacing_deg == pytest.approx((92, 88, 90, 90), abs=1e-3)
    assert result.error_deg == pytest.approx(2.0, abs=1e-3)
    assert result.fundamental_spacing_deg == pytest.approx((92, 88, 90, 90), abs=1e-2)


def test_early_q_gives_the_same_error_with_the_other_sign():
    result = analyse(*phases(skew_deg={"q": -2.0}))
    assert result.spacing_deg == pytest.approx((88, 92, 90, 90), abs=1e-3)
    assert result.error_deg == pytest.approx(2.0, abs=1e-3)


def test_worst_spacing_in_both_orders():
    early = analyse(*phases(skew_deg={"q": 1.0, "qb": 3.0}))
    late = analyse(*phases(skew_deg={"q": 3.0, "qb": 1.0}))
    assert early.error_deg == pytest.approx(3.0, abs=1e-3)
    assert late.error_deg == pytest.approx(3.0, abs=1e-3)
    assert early.spacing_deg == pytest.approx((91, 89, 93, 87), abs=1e-3)
    assert late.spacing_deg == pytest.approx((93, 87, 91, 89), abs=1e-3)


def test_duty_of_one_phase():
    result = analyse(*phases(duty={"ib": 0.51}))
    assert result.duty_pct == pytest.approx((50, 50, 51, 50), abs=1e-3)
    assert result.duty_worst_pct == pytest.approx(51, abs=1e-3)
    # rising edges stay, the fundamental of ib follows the pulse's centre
    assert result.error_deg == pytest.approx(0, abs=1e-3)
    assert result.fundamental_spacing_deg == pytest.approx((90, 91.8, 88.2, 90), abs=0.02)


def test_worst_duty_in_both_orders_keeps_its_sign():
    low_first = analyse(*phases(duty={"i": 0.48, "q": 0.51}))
    high_first = analyse(*phases(duty={"i": 0.51, "q": 0.48}))
    assert low_first.duty_worst_pct == pytest.approx(48, abs=1e-3)
    assert high_first.duty_worst_pct == pytest.approx(48, abs=1e-3)
    assert quadrature.worst_duty((52.5, 47.0)) == pytest.approx(47.0)
    assert quadrature.worst_duty((47.0, 53.5)) == pytest.approx(53.5)


def test_swapped_phases_read_as_a_large_error():
    time, waves = phases()
    waves["q"], waves["qb"] = waves["qb"], waves["q"]
    result = analyse(time, waves)
    assert result.error_deg == pytest.approx(180, abs=1e-3)


def test_inverted_phase_reads_as_half_a_cycle_off():
    time, waves = phases()
    waves["q"] = VDD - waves["q"]
    result = analyse(time, waves)
    assert result.spacing_deg[0] == pytest.approx(270, abs=1e-3)
    assert result.error_deg == pytest.approx(180, abs=1e-3)


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

def test_missing_phase_fails():
    time, waves = phases()
    del waves["qb"]
    with pytest.raises(ValueError, match="qb"):
        analyse(time, waves)


def test_stuck_phase_fails():
    time, waves = phases()
    waves["ib"] = np.full_like(time, VDD)
    with pytest.raises(ValueError, match="ib"):
        analyse(time, waves)


def test_missing_edge_fails():
    time, waves = phases()
    gap = (time > 8 * PERIOD) & (time < 9.5 * PERIOD)
    waves["q"] = np.where(gap, 0.0, waves["q"])
    with pytest.raises(ValueError, match="q"):
        analyse(time, waves)


def test_wrong_period_fails():
    time, waves = phases()
    slow = np.arange(0, 1.05 * time[-1], STEP)
    stretched = {name: np.interp(slow / 1.05, time, wave) for name, wave in waves.items()}
    with pytest.raises(ValueError, match="period"):
        analyse(slow, stretched)


def test_garbled_samples_fail():
    time, waves = phases()
    waves["i"] = waves["i"].copy()
    waves["i"][100] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        analyse(time, waves)


def test_short_record_fails():
    time, waves = phases()
    keep = time < 10 * PERIOD
    with pytest.raises(ValueError, match="rising edges"):
        analyse(time[keep], {name: wave[keep] for name, wave in waves.items()})


def test_window_needs_whole_cycles():
    with pytest.raises(ValueError):
        quadrature.window([1.0, 2.0, 3.0], 0.0, 0)
    with pytest.raises(ValueError):
        quadrature.window([1.0, 2.0, 3.0], 0.0, 3)
    assert quadrature.window([1.0, 2.0, 3.0], 1.5, 1) == (2.0, 3.0)
