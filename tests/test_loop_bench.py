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


def test_reference_timing_puts_refo_ahead_of_fb():
    fb = np.array([10.3, 14.3]) * NS
    refo = np.array([8.144, 12.144]) * NS
    delay, enable = loop_bench.reference_timing(fb, refo, 50 * PS, PERIOD)
    assert delay == pytest.approx(2.106 * NS, abs=0.01 * PS)
    assert enable == pytest.approx(12.3 * NS, abs=0.01 * PS)

    # the new refo edge falls 50 ps before fb, not after
    refo_edge = delay + 2 * PERIOD + 0.144 * NS
    assert fb[0] - refo_edge == pytest.approx(50 * PS, abs=0.01 * PS)


def test_reference_timing_late_offset_has_other_sign():
    fb = np.array([10.3, 14.3]) * NS
    refo = np.array([8.144]) * NS
    early, _ = loop_bench.reference_timing(fb, refo, 50 * PS, PERIOD)
    late, _ = loop_bench.reference_timing(fb, refo, -50 * PS, PERIOD)
    assert late - early == pytest.approx(100 * PS, abs=0.01 * PS)


def test_reference_timing_needs_clocks():
    with pytest.raises(BenchError):
        loop_bench.reference_timing(np.array([1.0]) * NS, np.array([0.6]) * NS,
                                    0.0, PERIOD)
    with pytest.raises(BenchError):
        loop_bench.reference_timing(np.array([1.0, 5.0]) * NS, np.array([]), 0.0, PERIOD)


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


def test_loop_away_from_tt_fails(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path, "slow", "1.14")
    assert loop_bench.main(["loop"]) == 1
    assert "not built yet" in capsys.readouterr().err


def test_unknown_corner(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path, "nocorner", "1.2")
    assert loop_bench.main(["loop"]) == 1
