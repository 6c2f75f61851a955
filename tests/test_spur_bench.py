# ---------------------------------------------------------------------------
# test_spur_bench.py  ripple, charge, gain and lock point of the spur bench
# ---------------------------------------------------------------------------

import re

import numpy as np
import pytest

from qpll import spur_bench
from qpll.loop_bench import BenchError

PS = 1e-12
NS = 1e-9
PERIOD = 4 * NS
START = 10 * NS


def ripple_wave(amplitudes, drift=0.0, cycles=8, level=0.6):
    """vctrl with given harmonic amplitudes on an uneven time grid."""
    rng = np.random.default_rng(7)
    time = np.sort(rng.uniform(0, cycles * PERIOD, 20000))
    time = np.concatenate(([0.0], time, [cycles * PERIOD]))
    value = level + drift * time
    for harmonic, amplitude in enumerate(amplitudes, start=1):
        value += amplitude * np.sin(2 * np.pi * harmonic * time / PERIOD + 0.3 * harmonic)
    return time, value


# ---------------------------------------------------------------------------
# Ripple
# ---------------------------------------------------------------------------

def test_sinusoidal_ripple_amplitude():
    time, value = ripple_wave([40e-6, 10e-6])
    phasors = spur_bench.ripple_phasors(time, value, START, cycles=4)
    assert np.abs(phasors) == pytest.approx([40e-6, 10e-6, 0.0], abs=0.2e-6)


def test_drift_does_not_leak_into_ripple():
    # 1 mV a cycle of drift would read as about 300 uV without its removal
    time, value = ripple_wave([20e-6], drift=1e-3 / PERIOD)
    for cycles in (2, 4):
        phasors = spur_bench.ripple_phasors(time, value, START, cycles=cycles)
        assert abs(phasors[0]) == pytest.approx(20e-6, abs=0.5e-6)


def test_ripple_window_outside_record():
    time, value = ripple_wave([20e-6], cycles=4)
    with pytest.raises(ValueError):
        spur_bench.ripple_phasors(time, value, START, cycles=4)


def test_ripple_garbled_input():
    time, value = ripple_wave([20e-6])
    value[500] = np.nan
    with pytest.raises(ValueError):
        spur_bench.ripple_phasors(time, value, START)
    with pytest.raises(ValueError):
        spur_bench.ripple_phasors(time, value[:-3], START)
    with pytest.raises(ValueError):
        spur_bench.ripple_phasors(time[::-1], value, START)
    with pytest.raises(ValueError):
        spur_bench.ripple_phasors(time, value, START, cycles=1)


# ---------------------------------------------------------------------------
# Spur level
# ---------------------------------------------------------------------------

def test_spur_of_known_ripple():
    # 300 MHz/V and 1 mV: beta/2 = 6e-4 at 8 GHz, -64.44 dBc, then -6.02 dB
    time, value = ripple_wave([1e-3])
    amplitude = np.abs(spur_bench.ripple_phasors(time, value, START, harmonics=1))
    level = spur_bench.spur_dbc(300e6, amplitude)
    assert level[0] == pytest.approx(-70.46, abs=0.05)


def test_spur_factor_of_two_shows():
    base = spur_bench.spur_dbc(300e6, [100e-6])[0]
    assert spur_bench.spur_dbc(600e6, [100e-6])[0] - base == pytest.approx(6.02, abs=0.01)
    assert spur_bench.spur_dbc(300e6, [50e-6])[0] - base == pytest.approx(-6.02, abs=0.01)
    assert spur_bench.spur_dbc(300e6, [100e-6], divide=1)[0] - base == pytest.approx(
        6.02, abs=0.01)


def test_harmonic_spur_is_lower_by_its_order():
    levels = spur_bench.spur_dbc(300e6, [100e-6, 100e-6])
    assert levels[0] - levels[1] == pytest.approx(6.02, abs=0.01)


def test_edge_spur_takes_the_highest_harmonic():
    # 100 uV at 500 MHz gives a spur 1.94 dB above 40 uV at 250 MHz
    levels, worst = spur_bench.edge_spur(300e6, [40e-6, 100e-6j])
    assert worst == levels[1]
    assert levels[1] - levels[0] == pytest.approx(1.94, abs=0.01)
    levels, worst = spur_bench.edge_spur(300e6, [100e-6j, 40e-6])
    assert worst == levels[0]
    assert levels[0] - levels[1] == pytest.approx(20 * np.log10(5), abs=0.01)


@pytest.mark.parametrize("kvco, amplitudes", [(0.0, [1e-6]), (-3e8, [1e-6]),
                                              (3e8, [0.0]), (3e8, [np.nan]),
                                              ("fast", [1e-6]), (3e8, [])])
def test_spur_bad_input(kvco, amplitudes):
    with pytest.raises(ValueError):
        spur_bench.spur_dbc(kvco, amplitudes)


# ---------------------------------------------------------------------------
# Oscillator gain
# ---------------------------------------------------------------------------

def test_kvco_of_known_points():
    gain = spur_bench.kvco_from([(0.30, 7.9e9), (0.40, 7.925e9)])
    assert gain == pytest.approx(250e6, rel=1e-9)


def test_kvco_bad_points():
    with pytest.raises(ValueError):
        spur_bench.kvco_from([(0.40, 7.925e9), (0.30, 7.9e9)])
    with pytest.raises(ValueError):
        spur_bench.kvco_from([(0.30, 7.925e9), (0.40, 7.9e9)])
    with pytest.raises(ValueError):
        spur_bench.kvco_from([(0.30, np.nan), (0.40, 7.9e9)])


# ---------------------------------------------------------------------------
# Charge and lock point
# ---------------------------------------------------------------------------

def pump_current(up_ps, down_ps, icp=120e-6, cycles=8):
    """Up pulse from each edge, down pulse from the same edge, 0.1 ps grid."""
    time = np.arange(0, cycles * PERIOD, 0.1 * PS)
    phase = time % PERIOD
    current = icp * ((phase < up_ps * PS).astype(float) - (phase < down_ps * PS))
    return time, current


def test_net_charge_sign_and_size():
    time, current = pump_current(140, 130)
    assert spur_bench.net_charge(time, current, START) == pytest.approx(1.2e-15, rel=1e-3)
    time, current = pump_current(130, 140)
    assert spur_bench.net_charge(time, current, START) == pytest.approx(-1.2e-15, rel=1e-3)


def test_net_charge_is_per_cycle():
    time, current = pump_current(140, 130)
    for cycles in (2, 4):
        charge = spur_bench.net_charge(time, current, START, cycles=cycles)
        assert charge == pytest.approx(1.2e-15, rel=1e-3)


def test_net_charge_garbled_input():
    time, current = pump_current(140, 130)
    current[1000] = np.inf
    with pytest.raises(ValueError):
        spur_bench.net_charge(time, current, START)
    with pytest.raises(ValueError):
        spur_bench.net_charge(time[:200], current[:200], START)


def test_zero_charge_interpolates_offset_and_ripple():
    points = [(0.6e-15, 5 * PS, np.array([30e-6 + 0j])),
              (-0.3e-15, 2 * PS, np.array([0 + 30e-6j]))]
    offset, ripple = spur_bench.zero_charge(points)
    assert offset == pytest.approx(3 * PS)
    assert ripple[0] == pytest.approx(10e-6 + 20e-6j)


def test_zero_charge_needs_two_different_runs():
    with pytest.raises(ValueError):
        spur_bench.zero_charge([(1e-15, 0.0, [1e-6])])
    with pytest.raises(ValueError):
        spur_bench.zero_charge([(1e-15, 0.0, [1e-6]), (1e-15, 1 * PS, [1e-6])])


def fake_lock(icp, buffer_ps, mismatch_fc, ripple_per_fc=40e-6):
    """Lock runs of a pump whose charge is linear in the offset at its input."""
    calls = []

    def run(corner, codes, vctrl, delay_s, stem, part):
        offset = buffer_ps * PS - delay_s
        charge = icp * offset + mismatch_fc * 1e-15
        ripple = np.array([50e-6 + ripple_per_fc * charge / 1e-15 * 1j])
        calls.append(delay_s)
        return charge, offset, ripple, vctrl

    return run, calls


def test_find_lock_reaches_zero_charge(monkeypatch):
    # Icp 100 uA against the 120 uA guess needs a third run; the lock sits
    # where 100 uA times the offset cancels 0.3 fC, at -3 ps
    run, calls = fake_lock(100e-6, buffer_ps=20.0, mismatch_fc=0.3)
    monkeypatch.setattr(spur_bench, "lock_run", run)
    offset, ripple, held, stems = spur_bench.find_lock(None, {}, "low", 0.35)
    assert offset == pytest.approx(-3 * PS, abs=1e-3 * PS)
    assert ripple[0] == pytest.approx(50e-6, abs=1e-9)
    assert held == 0.35
    assert len(calls) == 3 and stems[-1] == "spur_lock_low_2"
    assert calls[1] > calls[0]


def test_find_lock_without_convergence(monkeypatch):
    # a pump that ignores the delay, as with its switches never driven
    def stuck(corner, codes, vctrl, delay_s, stem, part):
        return 1e-15, 0.0, np.array([1e-6]), vctrl

    monkeypatch.setattr(spur_bench, "lock_run", stuck)
    with pytest.raises((BenchError, ValueError)):
        spur_bench.find_lock(None, {}, "high", 0.85)


def test_worst_edge_in_both_orders():
    (index, spur), (where, offset) = spur_bench.worst_edges([-47.0, -44.0], [2.0, -3.5])
    assert (index, spur, where, offset) == (1, -44.0, 1, -3.5)
    (index, spur), (where, offset) = spur_bench.worst_edges([-44.0, -47.0], [-3.5, 2.0])
    assert (index, spur, where, offset) == (0, -44.0, 0, -3.5)


def test_reference_delay_sign_in_deck():
    lines = spur_bench.lock_body({"band": 4, "fine": 4}, 1.2, 0.35, 5 * PS)
    text = "\n".join(lines)
    reference = float(re.search(r"^vref s_ref 0 pulse\(0 \S+ (\S+)", text, re.M).group(1))
    feedback = float(re.search(r"^vfb s_fb 0 pulse\(0 \S+ (\S+)", text, re.M).group(1))
    assert reference - feedback == pytest.approx(5 * PS, abs=1e-6 * PS)
    assert "v_band2 s_band2 0 dc 1.2000" in text
    assert "v_fine2 s_fine2 0 dc 1.2000" in text
    assert "v_fine3 s_fine3 0 dc 0.0000" in text


# ---------------------------------------------------------------------------
# Lock run analysis
# ---------------------------------------------------------------------------

def clock(time, delay, vdd, edge=50 * PS):
    phase = (time - delay) % PERIOD
    return vdd * (np.clip(phase / edge, 0, 1) - np.clip((phase - PERIOD / 2) / edge, 0, 1))


def lock_wave(offset_ps, vdd=1.2, cycles=10):
    time = np.arange(0, cycles * PERIOD, 5 * PS)
    return {
        "time": time,
        "v(fb)": clock(time, 1 * NS, vdd),
        "v(refo)": clock(time, 1 * NS - offset_ps * PS, vdd),
        "v(vctrl)": 0.35 + 30e-6 * np.cos(2 * np.pi * time / PERIOD),
        "i(vpump)": np.zeros_like(time),
    }


def test_lock_run_offset_sign():
    charge, offset, ripple, level = spur_bench.analyse_lock_run(lock_wave(12.0), 1.2, 6 * NS)
    assert offset == pytest.approx(12 * PS, abs=0.1 * PS)
    assert abs(ripple[0]) == pytest.approx(30e-6, rel=1e-2)
    assert level == pytest.approx(0.35, abs=1e-6)
    assert charge == 0.0
    _, early, _, _ = spur_bench.analyse_lock_run(lock_wave(-12.0), 1.2, 6 * NS)
    assert early == pytest.approx(-12 * PS, abs=0.1 * PS)


def test_lock_run_too_short():
    with pytest.raises(BenchError):
        spur_bench.analyse_lock_run(lock_wave(0.0, cycles=4), 1.2, 6 * NS)


def test_lock_run_missing_or_garbled_vector():
    wave = lock_wave(0.0)
    del wave["i(vpump)"]
    with pytest.raises(BenchError):
        spur_bench.analyse_lock_run(wave, 1.2, 6 * NS)
    wave = lock_wave(0.0)
    wave["v(vctrl)"][700] = np.nan
    with pytest.raises(ValueError):
        spur_bench.analyse_lock_run(wave, 1.2, 6 * NS)


def test_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                 "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert spur_bench.main([]) == 1
