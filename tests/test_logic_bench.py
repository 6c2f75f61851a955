# ---------------------------------------------------------------------------
# test_logic_bench.py  logic sequences in Icarus and the bench's checks
# ---------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from qpll import logic_bench, model_loop

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
TB_LOOP = ROOT / "tests" / "logic" / "tb_loop.sv"


# ---------------------------------------------------------------------------
# Reset test
# ---------------------------------------------------------------------------

def test_reset_leaves_no_unknown_output(tmp_path):
    assert logic_bench.reset_test(tmp_path) == 0


def test_reset_test_sees_a_flop_without_reset(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    trim = rtl / "qpll_trim.sv"
    text = trim.read_text()
    assert "            trim       <= '0;\n" in text
    trim.write_text(text.replace("            trim       <= '0;\n", "", 1))
    assert logic_bench.reset_test(tmp_path / "run", rtl) > 0


def test_reset_test_without_rtl_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.reset_test(tmp_path / "run", tmp_path / "empty")


# ---------------------------------------------------------------------------
# Sequences around a sampled loop in Icarus
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def tb_loop(tmp_path_factory):
    binary = tmp_path_factory.mktemp("tb") / "tb_loop"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(TB_LOOP), *RTL], check=True)

    def run(**plusargs):
        arguments = [f"+{name}={value}" for name, value in plusargs.items()]
        done = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True,
                              text=True, check=True)
        events = {}
        for when, name, value in re.findall(r"^event (\d+) (\w+) (-?\d+)$", done.stdout, re.M):
            events.setdefault(name, []).append((int(when) * 1e-12, int(value)))
        assert re.search(r"^end \d+$", done.stdout, re.M)
        return events
    return run


def last(events, name, before=float("inf")):
    values = [value for when, value in events[name] if when < before]
    return values[-1]


def times(events, name, value):
    return [when for when, level in events[name] if level == value]


def test_search_lock_and_trim(tb_loop):
    # 8.6 GHz - 150 MHz a band - 21 MHz a fine step: (2, 14) is 6 MHz off
    events = tb_loop(end_ns=16000)
    release = times(events, "hold", 0)[0]
    assert (last(events, "band", release + 1e-9), last(events, "fine", release + 1e-9)) == (2, 14)
    assert times(events, "locked", 1)[0] - release < 3e-6
    first, second, mean, _, _ = logic_bench.trim_reference(3.0, 0.5, 1.0)
    assert last(events, "trim") == mean == 6
    assert not times(events, "lol", 1)


def test_search_repeats_in_the_next_band(tb_loop):
    # fine steps of 10 MHz span one coarse step only; 8.0 GHz lies 40 MHz
    # above band 3 at mid-code, out of reach of band 2
    events = tb_loop(end_ns=22500, shift_hz=-0.11e9, fine_hz=10e6)
    release = times(events, "hold", 0)[0]
    moved = times(events, "band", 3)[-1]
    assert last(events, "band", moved) == 2 and last(events, "fine", moved) == 15
    # (3, 4) is on 8.0 GHz, and a count does not tell it from its neighbours
    kept = (last(events, "band", release + 1e-9), last(events, "fine", release + 1e-9))
    assert kept in {(3, 3), (3, 4), (3, 5)}


def test_range_miss_stops_with_hold(tb_loop):
    events = tb_loop(end_ns=19000, shift_hz=-0.75e9)
    failed = times(events, "cal_fail", 1)
    assert failed and failed[0] < 18e-6
    assert not times(events, "hold", 0)[1:] and last(events, "hold") == 1
    assert not times(events, "pfd_en", 1)
    moves = [when for name in ("band", "fine") for when, _ in events[name] if when > failed[0]]
    assert not moves


@pytest.mark.parametrize("cap_hz, fails", [(7.94e9, True), (7.96e9, False)])
def test_cal_fail_from_the_confirming_count(tb_loop, cap_hz, fails):
    # Every code above the cap counts the same, so the smallest of many one-off
    # counts would pass 60 MHz as two fine steps; the confirming count over
    # twice the window decides. 40 MHz is inside two fine steps.
    events = tb_loop(end_ns=26000, limit_ns=0, cap_hz=cap_hz)
    assert bool(times(events, "cal_fail", 1)) == fails
    assert bool(times(events, "hold", 0)) != fails


def test_watchdog_clears_locked_without_clk(tb_loop):
    events = tb_loop(end_ns=17000, ref_stop_ns=15500)
    assert times(events, "locked", 1)[0] < 15.5e-6
    fall = [when for when in times(events, "locked", 0) if when > 15.5e-6]
    rise = [when for when in times(events, "lol", 1) if when > 15.5e-6]
    assert fall and fall[0] - 15.5e-6 < 16 * 4e-9 + 3 * 16e-9
    assert rise and rise[0] == fall[0]


def test_lost_reference_leaves_a_failed_calibration(tb_loop):
    # the range ends below the target, so the search fails; a lost reference
    # then restarts it from bias and clears cal_fail
    events = tb_loop(end_ns=21500, shift_hz=-0.75e9, ref_stop_ns=18500, ref_back_ns=19500)
    failed = times(events, "cal_fail", 1)
    assert failed and failed[0] < 18.5e-6
    cleared = [when for when in times(events, "cal_fail", 0) if when > 19.5e-6]
    assert cleared and cleared[0] - 19.5e-6 < 4 * 16e-9
    moves = [when for name in ("band", "fine") for when, _ in events[name] if when > cleared[0]]
    assert moves and moves[0] - cleared[0] >= 64 * 16e-9


def test_locked_stays_low_when_the_reference_returns(tb_loop):
    events = tb_loop(end_ns=20500, ref_stop_ns=15500, ref_back_ns=16500)
    assert times(events, "locked", 1)[0] < 15.5e-6
    fall = [when for when in times(events, "locked", 0) if when > 15.5e-6]
    assert fall and fall[0] - 15.5e-6 < 16 * 4e-9 + 3 * 16e-9
    relock = [when for when in times(events, "locked", 1) if when > 15.5e-6]
    assert not relock or relock[0] > 16.5e-6 + 64 * 16e-9
    assert not [when for when in times(events, "lol", 0) if when > fall[0]]
    assert times(events, "hold", 1)[-1] > 16.5e-6


def test_dead_pump_never_locks(tb_loop):
    events = tb_loop(end_ns=23000, pump_scale=0.0)
    assert not times(events, "locked", 1)
    assert times(events, "lol", 1)


# ---------------------------------------------------------------------------
# Bench parts
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("skew, offset, expected", [
    (2.0, 1.3, (6, 1, 4, False, False)),
    (-2.0, 1.3, (-3, -8, -5, False, False)),
    (10.0, 3.0, (15, 14, 15, True, False)),
    (-12.0, 2.0, (-15, -15, -15, True, True)),
])
def test_trim_reference(skew, offset, expected):
    assert logic_bench.trim_reference(skew, 0.5, offset) == expected


def test_table_from_the_recorded_run():
    table, gain = logic_bench.read_table("slow")
    assert table.shape == (8, 16)
    assert table[0, 0] > table[7, 15]
    # fine codes lower the frequency inside a band
    assert np.all(np.diff(table, axis=1) < 5e6)
    assert 100e6 < gain < 400e6


def test_missing_table_fails():
    with pytest.raises(OSError):
        logic_bench.read_table("nokit")


def test_short_table_fails(tmp_path, monkeypatch):
    (tmp_path / "vco_tuning_tt.log").write_text("tuning band 0 fine 0 low 8e9 high 8.1e9\n")
    monkeypatch.setattr(logic_bench, "CASES", tmp_path)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_table("tt")


def result_with(events):
    edges = np.arange(10) * 4e-9
    return model_loop.LoopResult(ref_edges=edges, fb_edges=edges, phase_error=edges * 0,
                                 time=edges, vctrl=edges * 0, events=events, trim_done=None,
                                 folder=None, cpu_s=0.0)


@pytest.mark.parametrize("lol_at, locked_falls, failed", [
    (5.5e-6, 5.6e-6, []),
    (9.5e-6, 5.6e-6, ["lol rises"]),
    (5.5e-6, 9.9e-6, ["locked falls"]),
])
def test_loss_checks(lol_at, locked_falls, failed):
    result = result_with({"lol": [(0.0, 0), (lol_at, 1)],
                          "locked": [(0.0, 0), (3e-6, 1), (locked_falls, 0)]})
    checks = logic_bench.loss_checks(result, 5e-6)
    assert [check.name for check in checks if not check.passed] == failed


def test_never_counts_only_inside_its_span():
    result = result_with({"locked": [(0.0, 0), (2e-6, 1), (3e-6, 0)]})
    assert not logic_bench.never(result, "locked", 1)
    assert logic_bench.never(result, "locked", 1, after=2.5e-6)
    assert logic_bench.never(result, "locked", 1, before=1e-6)


def test_table_source_names_the_run():
    assert logic_bench.table_source("slow") == (
        "tests/cases/vco_tuning_slow.log, vco bench at slow, commit c42574f, run build/rec/vco_slow")


def test_table_without_its_run_fails(tmp_path, monkeypatch):
    (tmp_path / "vco_tuning_tt.log").write_text("* copied from somewhere\n")
    monkeypatch.setattr(logic_bench, "CASES", tmp_path)
    monkeypatch.setattr(logic_bench, "ROOT", tmp_path)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.table_source("tt")


@pytest.mark.parametrize("code, left", [(4, 0.0), (0, 2.0), (-1, 2.0), (-2, 2.5), (15, -5.5)])
def test_residual_after_trim(code, left):
    params = logic_bench.loop_params("tt", skew_deg=2.0)
    assert logic_bench.residual_deg(params, code) == pytest.approx(left)


def trim_result(applied, status=0):
    edges = np.arange(10) * 4e-9
    return model_loop.LoopResult(
        ref_edges=edges, fb_edges=edges, phase_error=edges * 0, time=edges, vctrl=edges * 0,
        events={"trim": [(0.0, 0), (1e-6, 6), (1.5e-6, 1), (2e-6, applied)],
                "chop": [(0.0, 0), (1.2e-6, 1), (2e-6, 0)], "status": [(0.0, status)]},
        trim_done=2e-6, folder=None, cpu_s=0.0)


@pytest.mark.parametrize("applied, failed", [
    (4, []),
    (5, ["mean of the passes applied"]),
    (-4, ["mean of the passes applied", "skew within one step after trim"]),
])
def test_trim_checks(applied, failed):
    params = logic_bench.loop_params("tt")
    checks = logic_bench.trim_checks(trim_result(applied), params)
    assert [check.name for check in checks if not check.passed] == failed


def test_trim_checks_see_a_rail_flag():
    params = logic_bench.loop_params("tt")
    checks = logic_bench.trim_checks(trim_result(4, status=logic_bench.RAIL1), params)
    assert [check.name for check in checks if not check.passed] == ["rail flags"]


def test_mean_error_needs_every_edge():
    result = result_with({})
    result.phase_error = np.array([0, 0, -1e-9, -1e-9, -2e-9, 0, 0, 0, 0, 0], dtype=float)
    assert logic_bench.mean_error(result, 8e-9, 20e-9) == pytest.approx(-4e-9 / 3)
    result.phase_error[3] = np.nan
    assert math.isnan(logic_bench.mean_error(result, 8e-9, 20e-9))
    assert math.isnan(logic_bench.mean_error(result, 1.0, 2.0))


# ---------------------------------------------------------------------------
# Bench command
# ---------------------------------------------------------------------------

def fake_cases(monkeypatch, *runs):
    cases = [logic_bench.BenchCase(f"fake{index}", "fake case", "tt", run)
             for index, run in enumerate(runs)]
    monkeypatch.setattr(logic_bench, "CASE_LIST", cases)
    monkeypatch.setattr(logic_bench, "CASES_BY_NAME", {case.name: case for case in cases})


def passing(folder):
    return [logic_bench.Check("fine", True)]


def failing(folder):
    return [logic_bench.Check("fine", True), logic_bench.Check("broken", False, "detail")]


def crashing(folder):
    raise model_loop.SimulationError("ngspice: Timestep too small")


def test_bench_counts_failed_checks(tmp_path, monkeypatch, capsys):
    fake_cases(monkeypatch, passing, failing, passing)
    assert logic_bench.main(["--out", str(tmp_path)]) == 0
    text = capsys.readouterr().out
    assert "FAIL  broken  detail" in text
    assert re.search(r"^failures = 1$", text, re.M)
    assert re.search(r"^cases = 3$", text, re.M)
    assert re.search(r"^unknown_outputs = 0$", text, re.M)


def test_bench_fails_on_a_simulation_error(tmp_path, monkeypatch, capsys):
    fake_cases(monkeypatch, passing, crashing)
    assert logic_bench.main(["--out", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "failures =" not in captured.out
    assert "Timestep too small" in captured.err


def test_bench_rejects_more_than_two_jobs(tmp_path):
    with pytest.raises(SystemExit):
        logic_bench.main(["--out", str(tmp_path), "--jobs", "3"])


# ---------------------------------------------------------------------------
# Band search over shifted tables
# ---------------------------------------------------------------------------

# 20 MHz fine steps and 150 MHz coarse steps: (1, 7) sits on 8.0 GHz
STEP_TABLE = np.array([[8.29e9 - 20e6 * fine - 150e6 * band for fine in range(16)]
                       for band in range(8)])


def search_run(band, fine, shift_hz=0.0, cal_fail=False):
    return logic_bench.SearchRun(shift_hz, band, fine, cal_fail, 10e-6, False, False)


def test_fine_step_is_the_band_span_over_fifteen():
    table = STEP_TABLE.copy()
    table[3] = 8.0e9 - 30e6 * np.arange(16)
    assert logic_bench.fine_step_hz(table, 1) == pytest.approx(20e6)
    assert logic_bench.fine_step_hz(table, 3) == pytest.approx(30e6)


@pytest.mark.parametrize("band, fine, missed", [
    (1, 7, False), (1, 8, False), (1, 6, False), (1, 9, True), (1, 5, True), (2, 3, True),
])
def test_search_miss_at_one_fine_step(band, fine, missed):
    # one step (20 MHz) from the best passes, two steps miss; a step taken
    # twice as large or half as large fails one of these
    assert bool(logic_bench.search_miss(STEP_TABLE, search_run(band, fine))) == missed


def test_search_miss_applies_the_shift_with_its_sign():
    # 40 MHz up moves 8.0 GHz to (1, 9); a shift taken the other way would
    # put it at (1, 5), 80 MHz from (1, 9)
    assert logic_bench.search_miss(STEP_TABLE, search_run(1, 9, 40e6)) is None
    assert logic_bench.search_miss(STEP_TABLE, search_run(1, 7, 40e6))


@pytest.mark.parametrize("best_band", [0, 7])
def test_search_miss_finds_the_best_in_either_order(best_band):
    table = STEP_TABLE + 2e9
    table[best_band, 3] = 8.0e9 + 1e6
    assert logic_bench.search_miss(table, search_run(best_band, 3)) is None
    assert "best (%d, 3) 1.0 MHz" % best_band in logic_bench.search_miss(table, search_run(4, 3))


def test_search_miss_lists_cal_fail():
    assert "cal_fail" in logic_bench.search_miss(STEP_TABLE, search_run(1, 7, cal_fail=True))


SEARCH_TEXT = """search -5000000 1 9 0 8461.0 0 0 5
search 0 2 8 0 12753.0 1 1 6
done 2
"""


def test_parse_search_known_runs():
    runs = logic_bench.parse_search(SEARCH_TEXT, [-5e6, 0.0])
    assert runs[0] == logic_bench.SearchRun(-5e6, 1, 9, False, 8.461e-6, False, False)
    assert runs[1].repeated and runs[1].confirmed and runs[1].end_s == pytest.approx(12.753e-6)


@pytest.mark.parametrize("text, shifts", [
    (SEARCH_TEXT.replace("done 2", "done 1"), [-5e6, 0.0]),
    (SEARCH_TEXT, [-5e6, 0.0, 5e6]),
    (SEARCH_TEXT, [-5e6, 5e6]),
    (SEARCH_TEXT.replace("1 9 0", "1 x 0"), [-5e6, 0.0]),
    ("error unreadable table line 3\n" + SEARCH_TEXT, [-5e6, 0.0]),
    ("unknown run 0\n" + SEARCH_TEXT, [-5e6, 0.0]),
    ("timeout run 1\n" + SEARCH_TEXT, [-5e6, 0.0]),
    ("", [0.0]),
])
def test_parse_search_garbled_fails(text, shifts):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_search(text, shifts)


def test_search_test_runs_the_rtl(tmp_path):
    table, runs = logic_bench.search_test(tmp_path, "tt", shifts_hz=(-100e6, 0.0, 100e6))
    assert [run.shift_hz for run in runs] == [-100e6, 0.0, 100e6]
    for run in runs:
        assert not run.cal_fail and 5e-6 < run.end_s < 20e-6
        assert logic_bench.search_miss(table, run) is None


def test_search_test_fails_on_a_garbled_table(tmp_path, monkeypatch):
    def garbled(table, path):
        Path(path).write_text("0 0 8.0e9\n0 1 fast\n")
    monkeypatch.setattr(logic_bench, "write_search_table", garbled)
    with pytest.raises(logic_bench.BenchError, match="unreadable table"):
        logic_bench.search_test(tmp_path, "tt", shifts_hz=(0.0,))


def test_search_test_fails_without_its_table(tmp_path, monkeypatch):
    (tmp_path / "vco_tuning_tt.log").write_text("tuning band 0 fine 0 low 8e9 high 8.1e9\n")
    monkeypatch.setattr(logic_bench, "CASES", tmp_path)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.search_test(tmp_path / "run", "tt", shifts_hz=(0.0,))


def listing(folder):
    return [logic_bench.Check("fine", True), logic_bench.Miss("tt shift +5 MHz: kept (1, 2)"),
            logic_bench.Figure("shift_misses", 1), logic_bench.Figure("worst_path_us", 24.5)]


def test_bench_lists_misses_without_failing(tmp_path, monkeypatch, capsys):
    fake_cases(monkeypatch, listing, passing)
    assert logic_bench.main(["--out", str(tmp_path)]) == 0
    text = capsys.readouterr().out
    assert "  miss  tt shift +5 MHz: kept (1, 2)" in text
    assert re.search(r"^failures = 0$", text, re.M)
    assert re.search(r"^shift_misses = 1$", text, re.M)
    assert re.search(r"^worst_path_us = 24\.500$", text, re.M)
