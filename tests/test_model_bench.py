# ---------------------------------------------------------------------------
# test_model_bench.py  loop rows of the model bench and the noise plot
# ---------------------------------------------------------------------------

import dataclasses

import numpy as np
import pytest

from qpll import characterise, loopcalc, model_bench, model_loop, noise, plots
from qpll.loop_bench import BenchError, Report
from qpll.model_params import ModelParams

PLAN = loopcalc.PLAN
TABLE = [[8.29e9 - 20e6 * fine - 150e6 * band for fine in range(16)] for band in range(8)]


def params(**changes):
    values = dict(corner="tt", vdd=1.2, vmid=0.6, tuning_hz=TABLE,
                  law_v=[0.0, 0.35, 0.6, 0.85, 1.2], law_hz=[-150e6, -50e6, 0.0, 100e6, 150e6],
                  icp_up=120e-6, icp_dn=120e-6, r=15e3, c1=50e-12, c2=1.7e-12,
                  reset_overlap=130e-12, divider_delay=0.0)
    values.update(changes)
    return ModelParams(**values)


# ---------------------------------------------------------------------------
# Linear loop
# ---------------------------------------------------------------------------

def test_kvco_slope_follows_the_law():
    linear = params(law_v=[0.0, 0.6, 1.2], law_hz=[-150e6, 0.0, 150e6])
    assert model_bench.kvco_slope(linear, 0.45) == pytest.approx(250e6)
    # 200 MHz/V below vmid and 400 MHz/V above it
    bent = params(law_v=[0.0, 0.3, 0.6, 0.9, 1.2], law_hz=[-120e6, -60e6, 0.0, 120e6, 240e6])
    assert model_bench.kvco_slope(bent, 0.3) == pytest.approx(200e6)
    assert model_bench.kvco_slope(bent, 0.9) == pytest.approx(400e6)
    assert model_bench.kvco_slope(bent, 0.45) == pytest.approx(250e6)


def test_loop_at_uses_the_pump_at_the_locked_point():
    pump = characterise.PumpCurrents(np.array([0.35, 0.85]), np.array([100e-6, 140e-6]),
                                     np.array([120e-6, 120e-6]), 0.6)
    # the model's 120 uA pulsed gain, scaled as the DC current moves from vmid
    low = model_bench.loop_at(params(), pump, 0.35)
    high = model_bench.loop_at(params(), pump, 0.85)
    assert low.icp == pytest.approx(110e-6)
    assert high.icp == pytest.approx(130e-6)
    doubled = model_bench.loop_at(params(icp_up=240e-6, icp_dn=240e-6), pump, 0.85)
    assert doubled.icp == pytest.approx(260e-6)
    assert low.kvco < high.kvco


def test_kvco_hold_range_of_the_plan():
    low, high = model_bench.kvco_hold_range(PLAN)
    assert 0.6 <= low < 1.0 < high <= 1.7
    # the edges are where a row fails just beyond them
    for scale, inside in ((low, True), (high, True), (low - 0.01, False), (high + 0.01, False)):
        if 0.6 <= scale <= 1.7:
            p = dataclasses.replace(PLAN, kvco=PLAN.kvco * scale)
            assert loopcalc.rows_hold(p) is inside


def test_kvco_hold_range_moves_with_kvco_each_way():
    slow = model_bench.kvco_hold_range(dataclasses.replace(PLAN, kvco=0.8 * PLAN.kvco))
    fast = model_bench.kvco_hold_range(dataclasses.replace(PLAN, kvco=1.2 * PLAN.kvco))
    assert slow[1] > fast[1]
    assert slow[0] > fast[0]


def test_kvco_hold_range_none_when_a_row_fails():
    assert model_bench.kvco_hold_range(dataclasses.replace(PLAN, c2=4 * PLAN.c2)) is None
    with pytest.raises(ValueError):
        model_bench.kvco_hold_range(PLAN, span=(1.1, 1.7))


def test_ripple_fault_moves_peaking_over_its_row():
    faulty = dataclasses.replace(PLAN, c2=4 * PLAN.c2)
    assert loopcalc.peaking_db(PLAN) <= loopcalc.PEAKING_MAX_DB < loopcalc.peaking_db(faulty)


# ---------------------------------------------------------------------------
# Linear mode
# ---------------------------------------------------------------------------

def shifted(shift_hz):
    """The test table moved by shift_hz, with (1, 7) then shift_hz from 8.0 GHz."""
    return params(tuning_hz=(np.asarray(TABLE) + shift_hz).tolist())


def test_law_vctrl_follows_the_law_each_way():
    # 200 MHz/V below vmid and 400 MHz/V above it
    assert model_bench.law_vctrl(shifted(0.0), 1, 7) == pytest.approx(0.6)
    assert model_bench.law_vctrl(shifted(3e6), 1, 7) == pytest.approx(0.585)
    assert model_bench.law_vctrl(shifted(-3e6), 1, 7) == pytest.approx(0.6075)


def test_law_vctrl_falling_law_or_code_beyond_it_fails():
    with pytest.raises(ValueError):
        model_bench.law_vctrl(params(law_hz=[150e6, 100e6, 0.0, -50e6, -150e6]), 1, 7)
    with pytest.raises(ValueError):
        model_bench.law_vctrl(params(), 7, 15)
    with pytest.raises(ValueError):
        model_bench.law_vctrl(params(), 0, 0)


def loop_result(hold, band=((0.0, 0), (1e-9, 4), (3.6e-6, 1)),
                fine=((0.0, 0), (1e-9, 8), (8.5e-6, 7)), cal_fail=((0.0, 0),)):
    events = {"hold": list(hold), "band": list(band), "fine": list(fine),
              "cal_fail": list(cal_fail)}
    empty = np.array([])
    return model_loop.LoopResult(empty, empty, empty, np.array([0.0, 24e-6]),
                                 np.array([0.6, 0.6]), events, None, None, 12.5)


RELEASED = ((0.0, 0), (1e-9, 1), (10.1e-6, 0))


def fake_loop(monkeypatch, result, calls=None):
    def run_loop(params, folder, stop_s, **options):
        if calls is not None:
            calls.append((stop_s, options))
        if isinstance(result, Exception):
            raise result
        return result
    monkeypatch.setattr(model_loop, "run_loop", run_loop)


def test_kept_code_after_the_release(monkeypatch, tmp_path):
    calls = []
    fake_loop(monkeypatch, loop_result(RELEASED), calls)
    _, band, fine, released = model_bench.kept_code(params(), tmp_path)
    assert (band, fine, released) == (1, 7, 10.1e-6)
    assert calls == [(model_bench.SEARCH_STOP_S, {"logic": True})]
    # a second search: its codes and its release count
    again = RELEASED + ((12e-6, 1), (15e-6, 0))
    fake_loop(monkeypatch, loop_result(again, band=((0.0, 0), (1e-9, 4), (13e-6, 3)),
                                       fine=((0.0, 0), (1e-9, 8), (14e-6, 2))))
    _, band, fine, released = model_bench.kept_code(params(), tmp_path)
    assert (band, fine, released) == (3, 2, 15e-6)


@pytest.mark.parametrize("result", [
    loop_result(((0.0, 0), (1e-9, 1))),
    loop_result(((0.0, 0),)),
    loop_result(RELEASED, cal_fail=((0.0, 0), (9e-6, 1))),
    loop_result(RELEASED, band=((0.0, None),)),
    model_loop.SimulationError("ngspice exited with 1"),
])
def test_kept_code_unfinished_or_failed_search_fails(monkeypatch, tmp_path, result):
    fake_loop(monkeypatch, result)
    with pytest.raises(BenchError):
        model_bench.kept_code(params(), tmp_path)


PUMP = characterise.PumpCurrents(np.array([0.35, 0.6, 0.85]), np.array([118e-6, 120e-6, 122e-6]),
                                 np.array([121e-6, 120e-6, 119e-6]), 0.6)


class FakeCorner:
    name = "tt"

    def __init__(self, folder):
        self.folder = folder
        self.cpu = {}


def linear_figures(monkeypatch, tmp_path, fitted):
    def fitted_model(corner, report, keys):
        for key in keys:
            report.run(key, model_bench.RUNS[key])
        return PUMP, fitted, None

    monkeypatch.setattr(model_bench, "fitted_model", fitted_model)
    fake_loop(monkeypatch, loop_result(RELEASED))
    report = Report()
    model_bench.run_linear(FakeCorner(tmp_path), report)
    return {name: value for name, (value, _) in report.figures.items()}, report


def test_linear_bench_takes_the_loop_at_the_law_lock_point(monkeypatch, tmp_path):
    fitted = shifted(3e6)
    values, report = linear_figures(monkeypatch, tmp_path, fitted)
    assert (values["locked_band"], values["locked_fine"]) == (1, 7)
    assert values["search_done_us"] == pytest.approx(10.1)
    assert values["vctrl_locked_v"] == pytest.approx(0.585)
    expected = model_bench.loop_at(fitted, PUMP, 0.585)
    assert values["kvco_mhz_v"] == pytest.approx(expected.kvco / 1e6)
    assert values["bandwidth_mhz"] == pytest.approx(loopcalc.bandwidth_hz(expected) / 1e6)
    assert values["peaking_db"] == pytest.approx(loopcalc.peaking_db(expected))
    assert values["phase_margin_deg"] == pytest.approx(loopcalc.phase_margin_deg(expected))
    assert report.cpu["search"] == 12.5


def test_linear_bench_peaking_catches_four_times_c2(monkeypatch, tmp_path):
    clean, _ = linear_figures(monkeypatch, tmp_path, shifted(3e6))
    faulty, _ = linear_figures(monkeypatch, tmp_path, dataclasses.replace(shifted(3e6),
                                                                          c2=6.8e-12))
    assert clean["peaking_db"] <= loopcalc.PEAKING_MAX_DB < faulty["peaking_db"]


def test_linear_and_plot_exclude_each_other():
    with pytest.raises(SystemExit):
        model_bench.main(["--linear", "--plot"])


# ---------------------------------------------------------------------------
# Entry
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("argv", [[], ["--linear"]])
def test_bench_outside_signoff_fails(monkeypatch, capsys, argv):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main(argv) == 1
    assert "not run under signoff" in capsys.readouterr().err


def test_every_run_key_is_described():
    assert set(model_bench.RUNS) >= {"pump", "filter", "detector", "divider", "vco",
                                     "cold_start", "linear", "budget"}
    assert set(model_bench.LINEAR_RUNS) <= set(model_bench.RUNS)
    assert not {"search", "lock_point"} & set(model_bench.FULL_RUNS)
    assert not {"cold_start", "budget"} & set(model_bench.LINEAR_RUNS)


# ---------------------------------------------------------------------------
# Phase-noise plot
# ---------------------------------------------------------------------------

def test_phase_noise_file_round_trip(tmp_path):
    pump = noise.PumpNoise(np.logspace(3, 10, 36), np.full(36, 1e-22))
    budget = noise.budget(PLAN, 1e-30 / noise.GRID_HZ ** 2, pump, 130e-12, 27.0,
                          (100e-15, 0.0, 0.0))
    path = tmp_path / "phase_noise.txt"
    noise.write_spectra(budget, path)
    columns = plots.read_phase_noise(path)
    assert list(columns) == ["freq_hz"] + [f"{name}_dbc" for name in noise.SOURCES] + \
        ["reference_dbc"]
    # white edge jitter of 100 fs at 4 GHz edges: L = (2 pi 4e9)^2 * 2 sigma^2 / 4e9 / 2
    expected = 10 * np.log10((2 * np.pi * 4e9) ** 2 * 2 * 1e-26 / 4e9 / 2)
    assert columns["divider_dbc"][0] == pytest.approx(expected, abs=0.01)
    target = tmp_path / "phase_noise.png"
    plots.plot_phase_noise(columns, target, "test")
    assert target.stat().st_size > 1000


@pytest.mark.parametrize("text", ["", "# freq vco\n1 2\n", "# freq_hz vco_dbc\n1 2\n2 abc\n",
                                  "# freq_hz vco_dbc\n2 -100\n1 -100\n"])
def test_garbled_phase_noise_file_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        plots.read_phase_noise(path)
