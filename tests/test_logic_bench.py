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
    assert (last(events, "band", release + 1e-9), last(events, "fine", release + 1e-9)) == (3, 4)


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
