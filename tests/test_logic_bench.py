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
    assert "            trim_ib    <= '0;\n" in text
    trim.write_text(text.replace("            trim_ib    <= '0;\n", "", 1))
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
    # tb_loop's skews and offsets are the bench's nominal ones
    reference = logic_bench.trim_reference(logic_bench.SKEW_PS, 0.5, logic_bench.OFFSET_PS)
    banks = tuple(last(events, f"trim_{phase}") for phase in ("i", "q", "ib", "qb"))
    assert banks == reference.banks == (7, 3, 11, 0)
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

def test_bank_codes_known_answers():
    assert logic_bench.bank_codes(0, 0, 0) == ((0, 0, 0, 0), (False,) * 4)
    # m = 5 from A; I, Q, Ib, Qb at 5, 7, 0, 10
    assert logic_bench.bank_codes(-5, 3, 2) == ((5, 7, 0, 10), (False,) * 4)
    # m = 7 from B + C, so Qb is the earliest chain
    assert logic_bench.bank_codes(2, -9, 2) == ((7, 9, 9, 0), (False,) * 4)
    # m = 20: Ib would sit at 34
    assert logic_bench.bank_codes(14, -10, -10) == ((20, 10, 31, 0), (False, False, True, False))
    # m = 32: I would sit at 32 and Ib at 47
    assert logic_bench.bank_codes(15, -16, -16) == ((31, 16, 31, 0), (True, False, True, False))


@pytest.mark.parametrize("condition, rotation, margin", [
    (0, 0, 2.0), (0, 2, -2.0), (0, 1, 0.0),
    (1, 0, 0.0), (1, 2, 0.0),
    (2, 0, -2.0), (2, 1, 2.0),
])
def test_sensor_margin_of_an_early_ib(condition, rotation, margin):
    # Ib 1 ps early: A reads it at rotation 0 and reverses at 2; B never
    # reads it; C reads it as the Q pair late against the I pair
    assert logic_bench.sensor_margin((0, 0, 0, 0), rotation, condition, (-1.0, 0.0, 0.0), 0.5,
                                     (0.0,) * 4) == pytest.approx(margin)


def test_sensor_margin_of_a_late_qb_and_an_offset():
    skew = (0.0, 0.0, 1.0)
    assert logic_bench.sensor_margin((0,) * 4, 0, 1, skew, 0.5, (0.0,) * 4) == pytest.approx(-2.0)
    assert logic_bench.sensor_margin((0,) * 4, 2, 1, skew, 0.5, (0.0,) * 4) == pytest.approx(2.0)
    # a window's offset keeps its sign in both rotations
    offsets = (0.3, 0.0, 0.0, 0.0)
    assert logic_bench.sensor_margin((0,) * 4, 0, 1, skew, 0.5, offsets) == pytest.approx(-1.7)
    assert logic_bench.sensor_margin((0,) * 4, 2, 1, skew, 0.5, offsets) == pytest.approx(2.3)
    # two LSB on Qb's bank move it 1 ps later
    assert logic_bench.sensor_margin((0, 0, 0, 2), 0, 1, (0.0,) * 3, 0.5, (0.0,) * 4) == \
        pytest.approx(-2.0)


def test_trim_reference_nominal():
    reference = logic_bench.trim_reference(logic_bench.SKEW_PS, 0.5, logic_bench.OFFSET_PS)
    assert reference.passes == (4, 4, -3, -3, -5, -4)
    assert reference.codes == (4, -3, -4)
    assert reference.banks == (7, 3, 11, 0)
    assert not any(reference.pass_rails + reference.bank_rails)
    assert len(reference.steps) == 30


def test_trim_reference_offsets_cancel():
    # window offsets move the two passes of C apart and leave the mean
    clean = logic_bench.trim_reference((-2.21, 1.03, 2.62), 0.5, (0.0,) * 4)
    offset = logic_bench.trim_reference((-2.21, 1.03, 2.62), 0.5, (0.4, -0.4, 0.4, -0.4))
    assert clean.passes[4] == clean.passes[5]
    assert offset.passes[4] != offset.passes[5]
    assert offset.codes == clean.codes


def test_trim_reference_rails():
    railed = logic_bench.trim_reference(logic_bench.RAILED_SKEW_PS, 0.5, logic_bench.OFFSET_PS)
    assert railed.passes[:2] == (15, 15) and railed.pass_rails == (True, True) + (False,) * 4
    low = logic_bench.trim_reference((8.6, 0.0, 0.3), 0.5, (0.0,) * 4)
    assert low.passes[:2] == (-16, -16) and low.pass_rails[:2] == (True, True)
    saturated = logic_bench.trim_reference(logic_bench.SATURATED_SKEW_PS, 0.5,
                                           logic_bench.OFFSET_PS)
    assert saturated.bank_rails == (False, False, True, False)


def test_trim_reference_refuses_a_tie():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.trim_reference((0.0, 0.0, 0.0), 0.5, (0.0,) * 4)


@pytest.mark.parametrize("high", [True, False])
def test_range_end_skews_put_every_null_there(high):
    skew = logic_bench.range_end(high)
    reference = logic_bench.trim_reference(skew, 0.5, (0.0,) * 4)
    assert reference.codes == ((14,) * 3 if high else (-15,) * 3)
    expected = 0.7 if high else 0.3
    assert logic_bench.residuals_lsb(reference.banks, skew, 0.5) == pytest.approx((expected,) * 3)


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


def test_residuals_after_trim():
    # Ib 1 ps early is 2 LSB left on A; Q and Qb 0.5 ps late are 1 LSB on C
    assert logic_bench.residuals_lsb((0,) * 4, (-1.0, 0.0, 0.0), 0.5) == pytest.approx((2, 0, -1))
    assert logic_bench.residuals_lsb((0, 0, 2, 0), (-1.0, 0.0, 0.0), 0.5) == pytest.approx((0, 0, 0))
    assert logic_bench.residuals_lsb((0,) * 4, (0.0, 0.5, 0.5), 0.5) == pytest.approx((0, 0, -1))
    assert logic_bench.residuals_lsb((0,) * 4, (0.0, 0.0, 0.5), 0.5) == pytest.approx((0, -1, -0.5))


NOMINAL = logic_bench.trim_reference(logic_bench.SKEW_PS, 0.5, logic_bench.OFFSET_PS)
PHASES = ("i", "q", "ib", "qb")


def trim_result(banks=NOMINAL.banks, status=0x08, reads=None, steps=NOMINAL.steps):
    """A run whose events and reads are those of the reference, with changes."""
    period = 80e-9
    events = {name: [(0.0, 0)] for name in ("skew_sel", "skew_rot", *[f"trim_{p}" for p in PHASES])}
    events["skew_rst"] = [(0.0, 0), (1e-9, 1)]
    for index, (condition, rotation, step_banks) in enumerate(steps):
        when = 1e-6 + index * period
        for name, value in zip(("skew_sel", "skew_rot", *[f"trim_{p}" for p in PHASES]),
                               (condition, rotation, *step_banks)):
            events[name].append((when, value))
        events["skew_rst"] += [(when, 1), (when + 16e-9, 0)]
    done = 1e-6 + len(steps) * period
    events["skew_rst"].append((done, 1))
    for name, value in zip(("skew_sel", "skew_rot", *[f"trim_{p}" for p in PHASES]),
                           (0, 0, *banks)):
        events[name].append((done, value))
    events["status"] = [(0.0, 0), (done + 40e-9, status)]
    if reads is None:
        values = {logic_bench.TRIM_A: 4, logic_bench.TRIM_B: 253, logic_bench.TRIM_C: 252,
                  logic_bench.PASS_A0: 4, logic_bench.PASS_A1: 4, logic_bench.PASS_B0: 253,
                  logic_bench.PASS_B1: 253, logic_bench.PASS_C0: 251, logic_bench.PASS_C1: 252,
                  logic_bench.PASS_RAIL: 0, logic_bench.BANK_RAIL: 0, logic_bench.BANK_I: 7,
                  logic_bench.BANK_Q: 3, logic_bench.BANK_IB: 11, logic_bench.BANK_QB: 0,
                  logic_bench.SENSOR: 16}
        reads = [(4e-6 + 0.1e-6 * index, address, value)
                 for index, (address, value) in enumerate(values.items())]
    edges = np.arange(10) * 4e-9
    return model_loop.LoopResult(ref_edges=edges, fb_edges=edges, phase_error=edges * 0,
                                 time=edges, vctrl=edges * 0, events=events, trim_done=done,
                                 folder=None, cpu_s=0.0, reads=reads)


def failed_trim_checks(result):
    params = logic_bench.loop_params("tt")
    return [check.name for check in logic_bench.trim_checks(result, params) if not check.passed]


def test_trim_checks_pass_the_reference():
    assert failed_trim_checks(trim_result()) == []


def test_trim_checks_see_wrong_banks_and_steps():
    assert failed_trim_checks(trim_result(banks=(7, 3, 13, 0))) == [
        "bank codes applied", "bank registers", "each condition within one LSB after trim"]
    swapped = list(NOMINAL.steps)
    swapped[5], swapped[10] = swapped[10], swapped[5]
    assert failed_trim_checks(trim_result(steps=swapped)) == [
        "every decision in its condition, rotation and banks"]
    assert failed_trim_checks(trim_result(steps=NOMINAL.steps[:29])) == [
        "every decision in its condition, rotation and banks"]


def test_trim_checks_see_flags_and_registers():
    assert failed_trim_checks(trim_result(status=0x08 | logic_bench.STATUS_PASS_RAIL)) == [
        "status rail flags"]
    reads = [(when, address, 5 if address == logic_bench.PASS_B1 else value)
             for when, address, value in trim_result().reads]
    assert failed_trim_checks(trim_result(reads=reads)) == ["pass codes"]
    # a read missing from the run fails its check
    reads = [item for item in trim_result().reads if item[1] != logic_bench.TRIM_C]
    assert failed_trim_checks(trim_result(reads=reads)) == ["mean of each code's passes applied"]


def test_trim_checks_without_the_trim():
    result = trim_result()
    result.trim_done = None
    assert failed_trim_checks(result) == ["trim done"]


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


# ---------------------------------------------------------------------------
# Trim alone in Icarus
# ---------------------------------------------------------------------------

TB_TRIM = ROOT / "tests" / "logic" / "tb_trim.sv"
TRIM_RTL = [str(ROOT / "rtl" / "qpll_trim.sv"), str(ROOT / "rtl" / "qpll_sync.sv")]
STEP_LINE = re.compile(r"^step (\d+) (\d) (\d) (\d+) (\d+) (\d+) (\d+)$", re.M)


@pytest.fixture(scope="module")
def tb_trim(tmp_path_factory):
    folder = tmp_path_factory.mktemp("trim")
    binaries = {}

    def run(skew, offsets=(0.0,) * 4, timing=(1, 4, 1), **plusargs):
        if timing not in binaries:
            binary = folder / "tb_trim_{}_{}_{}".format(*timing)
            parameters = [f"-Ptb_trim.{name}={value}"
                          for name, value in zip(("RESET_CLK", "SETTLE_CLK", "VOTES"), timing)]
            subprocess.run(["iverilog", "-g2012", *parameters, "-o", str(binary), str(TB_TRIM),
                            *TRIM_RTL], check=True)
            binaries[timing] = binary
        arguments = [f"+skew_ib_ps={skew[0]}", f"+skew_q_ps={skew[1]}", f"+skew_qb_ps={skew[2]}"]
        arguments += [f"+offset{window}_ps={value}" for window, value in enumerate(offsets)]
        arguments += [f"+{name}={value}" for name, value in plusargs.items()]
        done = subprocess.run(["vvp", "-n", str(binaries[timing]), *arguments],
                              capture_output=True, text=True, check=True)
        steps = [(int(when) * 1e-12, int(sel), int(rot), tuple(int(code) for code in banks))
                 for when, sel, rot, *banks in STEP_LINE.findall(done.stdout)]
        finished = [int(when) * 1e-12 for when in re.findall(r"^done (\d+)$", done.stdout, re.M)]
        result = re.findall(r"^result ([-\d ]+)$", done.stdout, re.M)
        assert len(result) == 1, done.stdout[-500:]
        values = [int(value) for value in result[0].split()]
        return dict(steps=steps, done=finished, codes=tuple(values[0:3]),
                    passes=tuple(values[3:9]), pass_rail=values[9], bank_rail=values[10],
                    banks=tuple(values[11:15]), sensor=tuple(values[15:18]), busy=values[18])
    return run


def matches_reference(run, skew, offsets):
    reference = logic_bench.trim_reference(skew, 0.5, offsets)
    assert [(sel, rot, banks) for _, sel, rot, banks in run["steps"]] == reference.steps
    assert run["passes"] == reference.passes
    assert run["codes"] == reference.codes
    assert run["banks"] == reference.banks
    assert run["pass_rail"] == logic_bench.flags(reference.pass_rails)
    assert run["bank_rail"] == logic_bench.flags(reference.bank_rails)
    assert run["sensor"] == (1, 0, 0) and run["busy"] == 0


def test_trim_passes_in_order_and_rotation(tb_trim):
    run = tb_trim(logic_bench.SKEW_PS, logic_bench.OFFSET_PS)
    # A at rotations 0 and 2, B at 0 and 2, C at 0 and 1, five decisions each
    expected = [(0, 0)] * 5 + [(0, 2)] * 5 + [(1, 0)] * 5 + [(1, 2)] * 5 + [(2, 0)] * 5 \
        + [(2, 1)] * 5
    assert [(sel, rot) for _, sel, rot, _ in run["steps"]] == expected
    # every pass begins at code 0, the offset-binary 16
    assert [banks for _, _, _, banks in run["steps"][0:10:5]] == [(0, 0, 0, 0)] * 2
    matches_reference(run, logic_bench.SKEW_PS, logic_bench.OFFSET_PS)
    assert run["codes"] == (4, -3, -4) and run["banks"] == (7, 3, 11, 0)


def random_cases(count, seed=7):
    generator = np.random.default_rng(seed)
    cases = []
    while len(cases) < count:
        skew = tuple(float(value) for value in np.round(generator.uniform(-9, 9, 3), 3))
        offsets = tuple(float(value) for value in np.round(generator.uniform(-0.4, 0.4, 4), 3))
        try:
            logic_bench.trim_reference(skew, 0.5, offsets)
        except logic_bench.BenchError:
            continue
        cases.append((skew, offsets))
    return cases


@pytest.mark.parametrize("skew, offsets", [
    (logic_bench.RAILED_SKEW_PS, logic_bench.OFFSET_PS),
    (logic_bench.SATURATED_SKEW_PS, logic_bench.OFFSET_PS),
    (logic_bench.range_end(True), (0.0,) * 4),
    (logic_bench.range_end(False), (0.0,) * 4),
    *random_cases(12),
])
def test_trim_follows_the_reference(tb_trim, skew, offsets):
    matches_reference(tb_trim(skew, offsets), skew, offsets)


def test_random_cases_reach_the_rails_and_the_saturation():
    flags = [logic_bench.trim_reference(skew, 0.5, offsets) for skew, offsets in random_cases(12)]
    assert any(any(reference.pass_rails) for reference in flags)
    assert any(not any(reference.pass_rails) for reference in flags)


def test_saturated_bank_is_flagged(tb_trim):
    run = tb_trim(logic_bench.SATURATED_SKEW_PS, logic_bench.OFFSET_PS)
    assert run["codes"] == (14, -10, -10)
    assert run["banks"] == (20, 10, 31, 0) and run["bank_rail"] == 0b0100


@pytest.mark.parametrize("timing, clocks", [((1, 4, 1), 5), ((2, 4, 3), 8), ((1, 5, 1), 6)])
def test_step_length(tb_trim, timing, clocks):
    run = tb_trim(logic_bench.SKEW_PS, logic_bench.OFFSET_PS, timing)
    times = [when for when, *_ in run["steps"]]
    assert np.allclose(np.diff(times), clocks * 16e-9)
    # done is seen on the clk edge after the last decision
    assert run["done"] and run["done"][0] - times[-1] == pytest.approx((clocks - timing[0] + 1) * 16e-9)
    matches_reference(run, logic_bench.SKEW_PS, logic_bench.OFFSET_PS)


@pytest.mark.parametrize("timing, settle_ns, right", [
    ((1, 4, 1), 10.0, True),
    ((1, 3, 1), 10.0, False),     # takes the comparator's edge before rst falls
    ((1, 4, 1), 20.0, False),     # one clk after rst is too soon for 20 ns
    ((1, 5, 1), 20.0, True),
])
def test_settle_counts_the_synchroniser(tb_trim, timing, settle_ns, right):
    run = tb_trim(logic_bench.SKEW_PS, logic_bench.OFFSET_PS, timing, settle_ns=settle_ns)
    reference = logic_bench.trim_reference(logic_bench.SKEW_PS, 0.5, logic_bench.OFFSET_PS)
    assert (run["passes"] == reference.passes) == right


def test_abort_leaves_the_chains_untrimmed(tb_trim):
    run = tb_trim(logic_bench.SKEW_PS, logic_bench.OFFSET_PS, abort_ns=1500.0, end_ns=3000.0)
    assert not run["done"]
    assert run["codes"] == (0, 0, 0) and run["banks"] == (0, 0, 0, 0)
    assert run["sensor"] == (1, 0, 0) and run["busy"] == 0
    assert max(when for when, *_ in run["steps"]) < 1.6e-6
