# ---------------------------------------------------------------------------
# test_loop_bench.py  timing, count and sign decisions of the loop bench
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from qpll import loop_bench
from qpll.loop_bench import BenchError

PS = 1e-12
NS = 1e-9
PERIOD = 4 * NS
DIVIDE_PERIOD = 32 / 8e9


def test_reference_delay_puts_refo_ahead_of_fb():
    # refo lags its pulse start by 0.144 ns, so the new pulse starts 50 ps
    # plus that lag ahead of the fb edge
    delay = loop_bench.reference_delay(10.3 * NS, 8.144 * NS, 0.0, 50 * PS, PERIOD)
    assert delay == pytest.approx(2.106 * NS, abs=0.01 * PS)
    refo_edge = delay + 2 * PERIOD + 0.144 * NS
    assert 10.3 * NS - refo_edge == pytest.approx(50 * PS, abs=0.01 * PS)


def test_reference_delay_keeps_the_present_delay_out():
    moved = loop_bench.reference_delay(10.3 * NS, 9.144 * NS, 1.0 * NS, 50 * PS, PERIOD)
    assert moved == pytest.approx(2.106 * NS, abs=0.01 * PS)


def test_reference_delay_late_offset_has_other_sign():
    early = loop_bench.reference_delay(10.3 * NS, 8.144 * NS, 0.0, 50 * PS, PERIOD)
    late = loop_bench.reference_delay(10.3 * NS, 8.144 * NS, 0.0, -50 * PS, PERIOD)
    assert late - early == pytest.approx(100 * PS, abs=0.01 * PS)


def test_lock_point_with_drift():
    fit = loop_bench.TuningFit(a=8.002e9, kvco=200e6, drift=-0.02e15, v0=0.74, t0=30 * NS,
                               residual=0.0)
    # 2 MHz fast at 30 ns, 1.6 MHz fast at 50 ns: 8 mV below the preset
    assert fit.lock_point(50 * NS) == pytest.approx(0.74 - 0.008, abs=1e-6)
    assert fit.frequency(0.732, 50 * NS) == pytest.approx(8e9, rel=1e-12)


def test_cycle_tuning_known_line():
    time_s = np.linspace(0, 40 * NS, 4001)
    vctrl = 0.74 + 0.004 * np.sin(2 * np.pi * time_s / (13 * NS))
    # fb periods follow the mean vctrl over each, at 250 MHz/V and 1 MHz slow
    fb = [0.0]
    while fb[-1] < 36 * NS:
        period = DIVIDE_PERIOD
        for _ in range(3):
            inside = (time_s >= fb[-1]) & (time_s <= fb[-1] + period)
            frequency = 8e9 - 1e6 + 250e6 * (np.mean(vctrl[inside]) - 0.74)
            period = 32 / frequency
        fb.append(fb[-1] + period)
    kvco, error = loop_bench.cycle_tuning(time_s, vctrl, np.array(fb), 0.74)
    assert kvco == pytest.approx(250e6, rel=0.05)
    assert error == pytest.approx(-1e6, abs=0.1e6)


def clocks(divide, cycles=12):
    vco = np.arange(divide * cycles + 40) / 8e9 + 0.3 * NS
    fb = vco[::divide][:cycles] + 30 * PS
    refo = fb - 20 * PS
    return vco, fb, refo


def test_count_errors_exact_divide():
    assert loop_bench.count_errors(*clocks(32)) == 0


def test_count_errors_sees_one_extra_cycle():
    assert loop_bench.count_errors(*clocks(33)) == 1
    assert loop_bench.count_errors(*clocks(31)) == -1


def test_count_errors_needs_ten_cycles():
    vco, fb, refo = clocks(32, cycles=6)
    with pytest.raises(BenchError):
        loop_bench.count_errors(vco, fb, refo)


def test_correction_sign_both_ways():
    late = np.array([20.0, 16.0, 12.0]) * PS
    early = np.array([-20.0, -16.0, -12.0]) * PS
    sign, moved_late, moved_early = loop_bench.correction_sign(late, early, 20 * PS)
    assert sign == 1
    assert moved_late == pytest.approx(8 * PS)
    assert moved_early == pytest.approx(8 * PS)


def test_correction_sign_wrong_way():
    late = np.array([20.0, 24.0, 28.0]) * PS
    early = np.array([-20.0, -24.0, -28.0]) * PS
    assert loop_bench.correction_sign(late, early, 20 * PS)[0] == -1


def test_correction_sign_one_way_only_in_both_orders():
    good_late = np.array([20.0, 12.0]) * PS
    bad_late = np.array([20.0, 21.0]) * PS
    good_early = np.array([-20.0, -12.0]) * PS
    bad_early = np.array([-20.0, -21.0]) * PS
    assert loop_bench.correction_sign(good_late, bad_early, 20 * PS)[0] == -1
    assert loop_bench.correction_sign(bad_late, good_early, 20 * PS)[0] == -1


def test_correction_sign_needs_offsets_each_way():
    late = np.array([20.0, 12.0]) * PS
    with pytest.raises(BenchError):
        loop_bench.correction_sign(late, late, 20 * PS)


def test_environment_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                 "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert loop_bench.main(["ten"]) == 1


def signoff_environment(monkeypatch, folder, corner, vdd):
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_VDD", vdd)


def test_loop_without_netlist_fails(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path, "slow", "1.14")
    assert loop_bench.main(["loop"]) == 1


def test_unknown_corner(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path, "nocorner", "1.2")
    assert loop_bench.main(["loop"]) == 1


def test_late_corrected_needs_five_percent_the_right_way():
    offset = 40 * PS
    assert loop_bench.late_corrected(np.array([40, 37, 35]) * PS, offset) == (True, pytest.approx(5 * PS))
    # 1 ps is under 5% of 40 ps, and a growing error is the wrong way
    assert loop_bench.late_corrected(np.array([40, 39.5, 39]) * PS, offset)[0] is False
    assert loop_bench.late_corrected(np.array([40, 43, 47]) * PS, offset) == (False, pytest.approx(-7 * PS))


def test_late_corrected_needs_a_late_start():
    with pytest.raises(loop_bench.BenchError):
        loop_bench.late_corrected(np.array([-40, -37]) * PS, 40 * PS)
