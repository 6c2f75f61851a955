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


# ---------------------------------------------------------------------------
# Preset search
# ---------------------------------------------------------------------------

def test_secant_kvco_takes_the_drift_out():
    # 150 MHz/V over a 50 mV step while the tank drifts -0.05 MHz/ns for 10 ns
    before = (20 * NS, 0.60, 7.99e9)
    after = (30 * NS, 0.65, 7.99e9 + 150e6 * 0.05 - 0.05e15 * 10 * NS)
    assert loop_bench.secant_kvco(before, after, -0.05e15, 250e6, 250e6) == \
        pytest.approx(150e6, rel=1e-9)
    # the same points in the other order give the same slope
    assert loop_bench.secant_kvco(after, before, -0.05e15, 250e6, 250e6) == \
        pytest.approx(150e6, rel=1e-9)


def test_secant_kvco_keeps_the_previous_slope_on_a_small_step_or_noise():
    before = (20 * NS, 0.60, 7.99e9)
    assert loop_bench.secant_kvco(before, (30 * NS, 0.602, 8.0e9), 0.0, 250e6, 180e6) == 180e6
    assert loop_bench.secant_kvco(before, (30 * NS, 0.65, 7.98e9), 0.0, 250e6, 180e6) == 180e6
    assert loop_bench.secant_kvco(before, (30 * NS, 0.65, 8.05e9), 0.0, 250e6, 180e6) == 180e6


class FakeRun:
    """A top run whose lock point lies 0.9 V off the window at fine 5 alone."""

    started = []

    def __init__(self, fine, stem):
        self.fine = fine
        self.stem = stem
        self.transient = type("T", (), {"cpu_s": 60.0})()

    def start(self):
        FakeRun.started.append((self.stem, self.fine))

    def note(self, text):
        pass

    def find_lock(self, aim_s, kvco, window=None):
        assert window == (0.35, 0.85)
        if self.fine == 5:
            # the top level is 50 MHz below the table at 0.6 V
            raise loop_bench.OutsideWindow(0.9, 0.6, 7.95e9, 200e6)
        return ("fit", self.fine, kvco)


def test_started_run_steps_the_fine_code_with_the_offset(monkeypatch, tmp_path):
    from tests.test_characterise import known_tuning
    from qpll import characterise

    tuning = known_tuning()
    context = loop_bench.Context(tmp_path, "h", "n", "slow", 1.14,
                                 preset=characterise.preset(tuning, 2, 5, "table"),
                                 tuning=tuning)
    monkeypatch.setattr(loop_bench.Context, "top_run",
                        lambda self, stem: FakeRun(self.preset.fine, stem))
    FakeRun.started = []
    report = loop_bench.Report()
    loop_bench.register_runs(context, "ten", report)
    run, fit = loop_bench.started_run(context, "ten", "ten", 12 * PERIOD, report)
    assert FakeRun.started == [("ten", 5), ("ten_code2_4", 4)]
    assert fit == ("fit", 4, pytest.approx(200e6))
    assert context.preset.vctrl == pytest.approx(0.75)
    assert context.restarts == 1
    assert "band 2 fine 4" in report.runs["ten"]
    assert "band 2 fine 5" in report.runs["restarts"]
    assert report.cpu["restarts"] == 60.0


def test_started_run_fails_when_every_code_stays_outside(monkeypatch, tmp_path):
    from tests.test_characterise import known_tuning
    from qpll import characterise

    class Outside(FakeRun):
        def find_lock(self, aim_s, kvco, window=None):
            raise loop_bench.OutsideWindow(0.9, 0.6, 7.9e9, 200e6)

    tuning = known_tuning()
    context = loop_bench.Context(tmp_path, "h", "n", "slow", 1.14,
                                 preset=characterise.preset(tuning, 2, 5, "table"),
                                 tuning=tuning)
    monkeypatch.setattr(loop_bench.Context, "top_run",
                        lambda self, stem: Outside(self.preset.fine, stem))
    report = loop_bench.Report()
    loop_bench.register_runs(context, "ten", report)
    with pytest.raises(BenchError, match="stays outside"):
        loop_bench.started_run(context, "ten", "ten", 12 * PERIOD, report)
    assert context.restarts == loop_bench.WINDOW_RESTARTS + 1


def test_top_deck_sets_the_preset_code():
    plain = loop_bench.top_deck("h.spice", "n.spice", {"band": 2, "fine": 5}, 1.2, 0.6)
    # band 2 is 010 and fine 5 is 0101 on the logic's nets
    assert "v_band1 s_band1 0 dc 1.2000" in plain and "v_band2 s_band2 0 dc 0.0000" in plain
    assert "v_fine2 s_fine2 0 dc 1.2000" in plain and "v_fine1 s_fine1 0 dc 0.0000" in plain
    assert "vpre s_pre 0 dc 0.600000" in plain
