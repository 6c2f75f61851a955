# ---------------------------------------------------------------------------
# test_characterise.py  block characterisation fits and measurements
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from qpll import characterise
from qpll.loop_bench import BenchError
from qpll.model_params import BANDS, FINE_CODES

# ---------------------------------------------------------------------------
# Result lines
# ---------------------------------------------------------------------------


def test_read_results_by_name():
    text = "noise\n@ vmid 0.6\n@ up 1e-4 1.2e-4\nother\n"
    results = characterise.read_results(text, "deck")
    assert results["vmid"].tolist() == [0.6]
    assert results["up"].tolist() == [1e-4, 1.2e-4]


@pytest.mark.parametrize("text", ["@ up 1e-4 abc\n", "@ up 1e-4\n@ up 2e-4\n", "@ up nan\n"])
def test_read_results_garbled_fails(text):
    with pytest.raises(BenchError):
        characterise.read_results(text, "deck")


def test_missing_result_fails():
    with pytest.raises(BenchError, match="no result for dn"):
        characterise.need({"up": np.array([1.0])}, ("up", "dn"), "deck")


# ---------------------------------------------------------------------------
# Pump
# ---------------------------------------------------------------------------

def test_pump_interpolates_and_keeps_up_and_down_apart():
    pump = characterise.PumpCurrents(np.array([0.35, 0.85]), np.array([100e-6, 140e-6]),
                                     np.array([120e-6, 120e-6]), 0.6)
    up, dn = pump.at(0.6)
    assert up == pytest.approx(120e-6)
    assert dn == pytest.approx(120e-6)
    assert pump.at(0.35) == (100e-6, 120e-6)
    assert pump.mismatch_pct() == pytest.approx(100 * 20 / 110)


def test_pump_outside_sweep_fails():
    pump = characterise.PumpCurrents(np.array([0.35, 0.85]), np.ones(2), np.ones(2), 0.6)
    with pytest.raises(ValueError, match="outside"):
        pump.at(0.9)


def test_pump_wrong_sign_fails():
    with pytest.raises(BenchError, match="wrong sign"):
        characterise.check_pump([0.35, 0.6], [1e-4, 1e-4], [1e-4, -1e-4])


# ---------------------------------------------------------------------------
# Load on vctrl
# ---------------------------------------------------------------------------

def step_wave(load, ripple=200e-6, step_v=0.05, step_s=4e-9, tau=50e-12):
    """A running tank, and the current of a step into load through tau,
    with ripple at twice the tank frequency."""
    time = np.arange(0.0, 6.3e-9, 0.5e-12)
    tank = np.sin(2 * np.pi * 8e9 * time)
    after = np.clip(time - step_s, 0.0, None)
    charging = np.where(time >= step_s, load * step_v / tau * np.exp(-after / tau), 0.0)
    current = charging + ripple * np.sin(2 * np.pi * 16e9 * time + 0.4) + 3e-6
    return time, current, tank


@pytest.mark.parametrize("load", [0.25e-12, 0.5e-12])
def test_step_capacitance_known_load(load):
    time, current, tank = step_wave(load)
    found = characterise.step_capacitance(time, current, tank, 4e-9, 0.05)
    assert found == pytest.approx(load, rel=0.03)


def test_step_capacitance_sign_follows_the_step():
    time, current, tank = step_wave(0.5e-12, step_v=-0.05)
    assert characterise.step_capacitance(time, current, tank, 4e-9, -0.05) == \
        pytest.approx(0.5e-12, rel=0.03)
    assert characterise.step_capacitance(time, current, tank, 4e-9, 0.05) < 0


@pytest.mark.parametrize("step_s", [0.2e-9, 6.2e-9])
def test_step_capacitance_needs_periods_either_side(step_s):
    time, current, tank = step_wave(0.5e-12)
    with pytest.raises(ValueError, match="periods"):
        characterise.step_capacitance(time, current, tank, step_s, 0.05)


def test_step_capacitance_garbled_fails():
    time, current, tank = step_wave(0.5e-12)
    with pytest.raises(ValueError):
        characterise.step_capacitance(time, current[:-5], tank, 4e-9, 0.05)
    current[100] = np.nan
    with pytest.raises(ValueError):
        characterise.step_capacitance(time, current, tank, 4e-9, 0.05)
    with pytest.raises(ValueError):
        characterise.step_capacitance(time, current, tank, 4e-9, 0.0)


# ---------------------------------------------------------------------------
# Filter
# ---------------------------------------------------------------------------

def admittance(freqs, r, c1, c2):
    w = 2j * np.pi * freqs
    return w * c2 + w * c1 / (1 + w * r * c1)


def test_fit_filter_known_values():
    freqs = np.logspace(3, 8, 26)
    values = characterise.fit_filter(freqs, admittance(freqs, 15e3, 50e-12, 1.7e-12))
    assert values.r == pytest.approx(15e3, rel=1e-6)
    assert values.c1 == pytest.approx(50e-12, rel=1e-6)
    assert values.c2 == pytest.approx(1.7e-12, rel=1e-6)
    assert values.residual < 1e-6


def test_fit_filter_tells_c1_from_c2():
    freqs = np.logspace(3, 8, 26)
    values = characterise.fit_filter(freqs, admittance(freqs, 15e3, 25e-12, 3.4e-12))
    assert values.c1 == pytest.approx(25e-12, rel=1e-6)
    assert values.c2 == pytest.approx(3.4e-12, rel=1e-6)


def test_fit_filter_garbled_fails():
    freqs = np.logspace(3, 8, 6)
    with pytest.raises(ValueError):
        characterise.fit_filter(freqs, -admittance(freqs, 15e3, 50e-12, 1.7e-12))
    with pytest.raises(ValueError):
        characterise.fit_filter(freqs[:3], admittance(freqs, 15e3, 50e-12, 1.7e-12))


# ---------------------------------------------------------------------------
# Detector
# ---------------------------------------------------------------------------

def pulse(time, start, stop):
    return np.where((time >= start) & (time < stop), 1.2, 0.0)


def test_both_on_is_the_overlap():
    time = np.linspace(0, 4e-9, 40001)
    up = pulse(time, 1.0e-9, 1.3e-9)
    dn = pulse(time, 1.1e-9, 1.25e-9)
    overlap = characterise.both_on(time, up, dn, 0.6, 0.5e-9, 3e-9)
    assert overlap == pytest.approx(0.15e-9, abs=0.2e-12)
    # the same in the other order
    assert characterise.both_on(time, dn, up, 0.6, 0.5e-9, 3e-9) == pytest.approx(overlap)


def test_both_on_two_pulses_fails():
    time = np.linspace(0, 4e-9, 4001)
    up = pulse(time, 1e-9, 1.2e-9) + pulse(time, 2e-9, 2.2e-9)
    with pytest.raises(ValueError, match="not one pulse"):
        characterise.both_on(time, up, pulse(time, 1e-9, 1.2e-9), 0.6, 0.5e-9, 3e-9)


def test_error_threshold_midway_either_sign():
    offsets = np.arange(100, 461, 20) * 1e-12
    flags = offsets > 250e-12
    assert characterise.error_threshold(offsets, flags) == pytest.approx(250e-12)
    assert characterise.error_threshold(-offsets, flags) == pytest.approx(250e-12)


@pytest.mark.parametrize("flags", [[0, 0, 0, 0], [1, 1, 1, 1], [0, 1, 0, 1]])
def test_error_threshold_bad_flags_fail(flags):
    with pytest.raises(ValueError):
        characterise.error_threshold([1e-10, 2e-10, 3e-10, 4e-10], flags)


# ---------------------------------------------------------------------------
# Divider delay
# ---------------------------------------------------------------------------

def test_trace_delay_follows_each_stage_back():
    period = 125e-12
    tank = np.arange(0, 80) * period
    half = tank[::2] + 30e-12
    out = half[::4] + 40e-12
    total, stages = characterise.trace_delay([tank, half, out], [period, 2 * period])
    assert stages == pytest.approx([30e-12, 40e-12])
    assert total == pytest.approx(70e-12)


def test_trace_delay_near_period_fails():
    period = 125e-12
    tank = np.arange(0, 20) * period
    late = tank[::2] + 120e-12
    with pytest.raises(ValueError, match="near its input period"):
        characterise.trace_delay([tank, late], [period])


# ---------------------------------------------------------------------------
# Tuning table
# ---------------------------------------------------------------------------

def synthetic_table():
    """1/f^2 linear in the bank bits and the fine code."""
    inverse = np.array([[1 / 8.7e9 ** 2 + band * 2.2e-22 + fine * 0.4e-22
                         for fine in range(FINE_CODES)] for band in range(BANDS)])
    return 1 / np.sqrt(inverse)


def test_fit_table_recovers_every_code():
    table = synthetic_table()
    points = {(band, 0): table[band][0] for band in characterise.FIT_BANDS}
    points.update({(band, 15): table[band][15] for band in characterise.SPAN_BANDS})
    points.update({(3, fine): table[3][fine] for fine in characterise.SWEEP_CODES})
    points[(3, 0)] = table[3][0]
    fitted, sweep, misfit = characterise.fit_table(points)
    assert sweep == 3
    assert misfit < 1e3
    assert np.max(np.abs(fitted - table)) < 1e5


def test_fit_table_without_band_four_fails():
    table = synthetic_table()
    points = {(band, 0): table[band][0] for band in (0, 1, 2)}
    with pytest.raises(ValueError, match="band 4"):
        characterise.fit_table(points)


def test_nearest_code_and_code_bits():
    table = synthetic_table()
    band, fine = characterise.nearest_code(table, table[5][9])
    assert (band, fine) == (5, 9)
    bits = characterise.code_bits(5, 9)
    assert (bits["band2"], bits["band1"], bits["band0"]) == (1, 0, 1)
    assert (bits["code3"], bits["code2"], bits["code1"], bits["code0"]) == (1, 0, 0, 1)
    with pytest.raises(ValueError):
        characterise.code_bits(8, 0)


def test_window_frequency_of_a_sine():
    time = np.linspace(0, 2e-9, 20001)
    frequency = characterise.window_frequency(time, np.sin(2 * np.pi * 8.1e9 * time))
    assert frequency == pytest.approx(8.1e9, rel=1e-4)
    with pytest.raises(ValueError, match="tank edges"):
        characterise.window_frequency(time[:1000], np.sin(2 * np.pi * 8.1e9 * time[:1000]))


# ---------------------------------------------------------------------------
# Corner set-up
# ---------------------------------------------------------------------------

def test_corner_without_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(BenchError, match="not run under signoff"):
        characterise.Corner.from_environment()


def test_corner_missing_header_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        characterise.Corner(tmp_path, tmp_path / "absent.spice", tmp_path / "absent.spice",
                            1.2, "tt")


def test_pump_gain_known_line():
    offsets = np.array([0, 0, 20, -20, 40, -40, 60, -60]) * 1e-12
    charges = 0.7e-15 + 140e-6 * offsets
    gain, zero = characterise.pump_gain(offsets, charges)
    assert gain == pytest.approx(140e-6, rel=1e-9)
    assert zero == pytest.approx(0.7e-15, rel=1e-9)


def test_pump_gain_refuses_a_swapped_pump_and_garbled_input():
    offsets = np.array([0, 20, -20, 40]) * 1e-12
    with pytest.raises(ValueError):
        characterise.pump_gain(offsets, -140e-6 * offsets)
    with pytest.raises(ValueError):
        characterise.pump_gain(offsets, [1e-15, np.nan, 0.0, 2e-15])
    with pytest.raises(ValueError):
        characterise.pump_gain(offsets, [1e-15, 0.0])


def test_detector_currents_carry_the_charge_at_zero():
    timing = characterise.DetectorTiming(overlap=140e-12, window_late=280e-12,
                                         window_early=280e-12, gain=140e-6,
                                         charge_zero=0.7e-15)
    up, dn = timing.currents()
    assert 0.5 * (up + dn) == pytest.approx(140e-6)
    assert (up - dn) * 140e-12 == pytest.approx(0.7e-15)
    assert timing.window == pytest.approx(280e-12)
    with pytest.raises(ValueError):
        characterise.DetectorTiming(0.0, 280e-12, 280e-12, 140e-6, 0.0).currents()


# ---------------------------------------------------------------------------
# Model parameters
# ---------------------------------------------------------------------------

class Tuned:
    table = np.full((BANDS, FINE_CODES), 8e9)
    law_v = np.array([0.0, 0.6, 1.2])
    law_hz = np.array([-150e6, 0.0, 150e6])


def block_figures():
    Figure = characterise.Figure
    return {
        "pump": Figure(characterise.PumpCurrents(np.array([0.35, 0.85]), np.full(2, 120e-6),
                                                 np.full(2, 120e-6), 0.6, 0.11e-12), "cp_dc"),
        "filter": Figure(characterise.FilterValues(15e3, 50e-12, 1.7e-12, 0.0), "lpf_ac"),
        "detector": Figure(characterise.DetectorTiming(100e-12, 250e-12, 250e-12, 120e-6),
                           "pfd_tran"),
        "divider": Figure(200e-12, "div_tran"),
        "vco": Figure(Tuned(), "vco_law"),
    }


class Named:
    name = "tt"
    vdd = 1.2


def test_model_c2_holds_the_varactor_load_and_wire():
    figures = block_figures()
    alone = characterise.model_params(Named(), figures)
    assert alone.c2 == pytest.approx(1.7e-12)
    figures["vctrl_load"] = characterise.Figure(0.48e-12, "vctrl_load")
    loaded = characterise.model_params(Named(), figures)
    wire = float(characterise.TOP_WIRES["vctrl"][:-1]) * 1e-15
    assert loaded.c2 == pytest.approx(1.7e-12 + 0.48e-12 + 0.11e-12 + wire)
    for run in ("vctrl_load", "lpf_ac", "cp_dc"):
        assert run in loaded.runs["c2"]


# ---------------------------------------------------------------------------
# Preset codes
# ---------------------------------------------------------------------------
# Bands 150 MHz apart and fine codes 20 MHz apart, falling from 8.4 GHz, so
# band 2 fine 5 is exactly 8.0 GHz at vmid; the law is 200 MHz/V about 0.6 V.

def known_tuning(law_hz=None):
    table = np.array([[8.4e9 - 150e6 * band - 20e6 * fine for fine in range(FINE_CODES)]
                      for band in range(BANDS)])
    law_v = np.array([0.0, 0.35, 0.6, 0.85, 1.2])
    law_hz = 200e6 * (law_v - 0.6) if law_hz is None else np.asarray(law_hz)
    return characterise.VcoTuning(table, law_v, law_hz, (2, 6), 0.0, {})


def test_preset_known_code():
    tuning = known_tuning()
    assert characterise.nearest_code(tuning.table) == (2, 5)
    chosen = characterise.preset(tuning, 2, 5, "table")
    assert (chosen.band, chosen.fine) == (2, 5)
    assert chosen.vctrl == pytest.approx(0.6)
    assert chosen.kvco == pytest.approx(200e6)
    assert chosen.run == "table"


def test_preset_steps_fine_where_the_law_leaves_the_window():
    # at 160 MHz/V fine 9 needs 1.1 V and fine 7 0.85 V; fine 6 needs 0.725 V
    law_v = np.array([0.0, 0.35, 0.6, 0.85, 1.2])
    chosen = characterise.preset(known_tuning(160e6 * (law_v - 0.6)), 2, 9, "table")
    assert (chosen.band, chosen.fine) == (2, 6)
    assert chosen.vctrl == pytest.approx(0.725)
    assert "fine 9 stepped to 6" in chosen.run


def test_moved_preset_steps_fine_both_ways():
    tuning = known_tuning()
    # 50 MHz slow at 0.6 V and 200 MHz/V: 0.85 V at fine 5, so one code faster
    slow = characterise.moved_preset(tuning, 2, 5, 0.6, 7.95e9, 200e6, "table")
    assert (slow.band, slow.fine) == (2, 4)
    assert slow.vctrl == pytest.approx(0.75)
    assert slow.kvco == 200e6
    assert "band 2 fine 5 moved to band 2 fine 4" in slow.run
    # 70 MHz fast: 0.25 V at fine 5, and 0.35 V at fine 6 is inside the margin
    fast = characterise.moved_preset(tuning, 2, 5, 0.6, 8.07e9, 200e6, "table")
    assert (fast.band, fast.fine) == (2, 7)
    assert fast.vctrl == pytest.approx(0.45)


def test_moved_preset_skips_codes_already_tried():
    chosen = characterise.moved_preset(known_tuning(), 2, 5, 0.6, 7.95e9, 200e6, "table",
                                       skip=((2, 4),))
    assert (chosen.band, chosen.fine) == (2, 3)
    assert chosen.vctrl == pytest.approx(0.65)


def test_moved_preset_crosses_to_the_nearest_band_at_its_middle():
    # 90 MHz slow at fine 0: no fine code of band 2 is fast enough; band 1
    # fine 3 expects 0.6 V and band 0 fine 10 and 11 0.55 and 0.65 V, and
    # the nearer band wins
    chosen = characterise.moved_preset(known_tuning(), 2, 0, 0.6, 7.91e9, 200e6, "table")
    assert (chosen.band, chosen.fine) == (1, 3)
    assert chosen.vctrl == pytest.approx(0.6)
    # 110 MHz fast at band 5 fine 15: band 6 fine 13 expects 0.6 V
    fast = characterise.moved_preset(known_tuning(), 5, 15, 0.6, 8.11e9, 200e6, "table")
    assert (fast.band, fast.fine) == (6, 13)
    assert fast.vctrl == pytest.approx(0.6)


def test_moved_preset_fails_when_no_code_reaches_the_window():
    with pytest.raises(ValueError, match="no code reaches"):
        characterise.moved_preset(known_tuning(), 2, 5, 0.6, 5e9, 200e6, "table")
    with pytest.raises(ValueError):
        characterise.moved_preset(known_tuning(), 2, 5, 0.6, 7.95e9, -200e6, "table")


@pytest.mark.parametrize("table", [[], np.full((BANDS, FINE_CODES - 1), 8e9),
                                   np.where(np.eye(BANDS, FINE_CODES) > 0, np.nan, 8e9),
                                   np.where(np.eye(BANDS, FINE_CODES) > 0, -1.0, 8e9),
                                   [[8e9] * FINE_CODES] * (BANDS - 1) + [[8e9] * 3]])
def test_preset_refuses_a_garbled_table(table):
    tuning = known_tuning()
    garbled = characterise.VcoTuning(table, tuning.law_v, tuning.law_hz, (2, 6), 0.0, {})
    with pytest.raises(ValueError):
        characterise.preset(garbled, 2, 5, "table")
    with pytest.raises(ValueError):
        characterise.moved_preset(garbled, 2, 5, 0.6, 7.95e9, 200e6, "table")


def test_preset_refuses_a_falling_or_short_law():
    with pytest.raises(ValueError):
        characterise.preset(known_tuning(-200e6 * (np.array([0.0, 0.35, 0.6, 0.85, 1.2]) - 0.6)),
                            2, 5, "table")
    short = characterise.VcoTuning(known_tuning().table, np.array([0.6]), np.array([0.0]),
                                   (2, 6), 0.0, {})
    with pytest.raises(ValueError):
        characterise.preset(short, 2, 5, "table")


def test_table_preset_from_the_measured_table(monkeypatch, tmp_path):
    tuning = known_tuning()
    # the block runs, standing in with known figures
    monkeypatch.setattr(characterise, "pump_currents", lambda corner: characterise.Figure(
        characterise.PumpCurrents(np.array([0.35, 0.85]), np.array([1e-4, 1e-4]),
                                  np.array([1e-4, 1e-4]), 0.6), "cp_dc.sp at tt"))
    monkeypatch.setattr(characterise, "vco_tuning", lambda corner, vmid: characterise.Figure(
        tuning, "vco_bands.sp at tt"))
    chosen, measured = characterise.table_preset(object())
    assert (chosen.band, chosen.fine, chosen.vctrl) == (2, 5, pytest.approx(0.6))
    assert "vco_bands.sp at tt" in chosen.run
    assert measured is tuning


def test_logic_preset_takes_the_kept_code(monkeypatch):
    from qpll import model_bench

    tuning = known_tuning()
    figures = {"vco": characterise.Figure(tuning, "vco_bands.sp at tt")}
    corner = type("C", (), {"folder": Path("search"), "cpu": {}})()
    monkeypatch.setattr(characterise, "characterise", lambda corner: figures)
    monkeypatch.setattr(characterise, "model_params", lambda corner, figures: tuning)
    monkeypatch.setattr(characterise, "write_fit", lambda params, path: path)
    # the search keeps band 2 fine 6, a step slow of the table's nearest
    result = type("R", (), {"cpu_s": 90.0})()
    monkeypatch.setattr(model_bench, "kept_code",
                        lambda params, folder: (result, 2, 6, 9.8e-6))
    chosen, params, returned = characterise.logic_preset(corner, "search")
    assert (chosen.band, chosen.fine) == (2, 6)
    assert chosen.vctrl == pytest.approx(0.7)
    assert params is tuning and returned is figures
    assert corner.cpu["search"] == 90.0
    assert "logic's search" in chosen.run and "9.80 us" in chosen.run
