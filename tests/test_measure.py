# ---------------------------------------------------------------------------
# test_measure.py  tests of the waveform measurements
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from qpll import measure

CASES = Path(__file__).parent / "cases"
PS = 1e-12
REFERENCE_PERIOD = 4e-9
VCO_PERIOD = 125 * PS


# ---------------------------------------------------------------------------
# waveform file
# ---------------------------------------------------------------------------

def test_read_wrdata_columns():
    waves = measure.read_wrdata(CASES / "clock_250mhz.txt")
    assert list(waves) == ["time", "v(clk)", "v(ramp)"]
    assert waves["time"].size == waves["v(clk)"].size == 93
    assert waves["time"][-1] == pytest.approx(8e-9)


def test_read_wrdata_missing_file():
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(CASES / "no_such_file.txt")


@pytest.mark.parametrize("name", ["empty", "header_only", "garbled", "nan",
                                  "short_row", "backward_time", "no_names",
                                  "extra_name", "no_time"])
def test_read_wrdata_bad_file(name):
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / f"{name}.txt")


# ---------------------------------------------------------------------------
# edges and frequency
# ---------------------------------------------------------------------------

def test_crossings_of_ngspice_pulse():
    waves = measure.read_wrdata(CASES / "clock_250mhz.txt")
    time, clock = waves["time"], waves["v(clk)"]
    rise = measure.crossings(time, clock, 0.6, "rise")
    fall = measure.crossings(time, clock, 0.6, "fall")
    assert rise == pytest.approx([0.325e-9, 4.325e-9], abs=0.1 * PS)
    assert fall == pytest.approx([2.325e-9, 6.325e-9], abs=0.1 * PS)
    assert measure.crossings(time, clock, 0.6, "both") == pytest.approx(
        np.sort(np.concatenate((rise, fall))), abs=0.1 * PS)
    assert measure.frequency(rise) == pytest.approx(250e6, rel=1e-6)


def test_crossings_of_delayed_sine():
    delay = 123.4 * PS
    time = np.linspace(0, 5 * REFERENCE_PERIOD, 1001)
    value = 0.6 + 0.5 * np.sin(2 * np.pi * (time - delay) / REFERENCE_PERIOD)
    rise = measure.crossings(time, value, 0.6, "rise")
    fall = measure.crossings(time, value, 0.6, "fall")
    assert rise == pytest.approx(delay + REFERENCE_PERIOD * np.arange(5), abs=0.1 * PS)
    assert fall == pytest.approx(delay + REFERENCE_PERIOD * (np.arange(5) + 0.5), abs=0.1 * PS)


def test_crossings_sample_on_level():
    time = np.arange(4.0)
    assert list(measure.crossings(time[:3], [0, 0.5, 1], 0.5)) == [1.0]
    assert list(measure.crossings(time[:3], [1, 0.5, 0], 0.5, "fall")) == [1.0]
    assert list(measure.crossings(time[:3], [0, 0.5, 0], 0.5, "both")) == []
    assert list(measure.crossings(time, [0, 0.5, 0.5, 1], 0.5)) == [1.5]


def test_crossings_bad_input():
    with pytest.raises(ValueError):
        measure.crossings([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(ValueError):
        measure.crossings([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(ValueError):
        measure.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(ValueError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")


def test_frequency_and_periods():
    edges = 3e-9 + VCO_PERIOD * np.arange(64)
    assert measure.frequency(edges) == pytest.approx(8.0e9, rel=1e-9)
    assert measure.periods(edges) == pytest.approx(np.full(63, VCO_PERIOD), rel=1e-9)


def test_too_few_edges():
    for function in (measure.frequency, measure.periods):
        with pytest.raises(ValueError):
            function([1e-9])
        with pytest.raises(ValueError):
            function([])


def test_cycles_between():
    fast = 10 * PS + VCO_PERIOD * np.arange(32 * 5)
    slow = REFERENCE_PERIOD * np.arange(6)
    assert list(measure.cycles_between(fast, slow)) == [32] * 5
    assert list(measure.cycles_between(np.delete(fast, 100), slow)) == [32, 32, 32, 31, 32]
    assert list(measure.cycles_between([0, 1, 2, 3], [0, 2, 4])) == [2, 2]


# ---------------------------------------------------------------------------
# phase
# ---------------------------------------------------------------------------

def test_phase_error_sign():
    reference = 1e-9 + REFERENCE_PERIOD * np.arange(10)
    late = np.concatenate(([reference[0] - REFERENCE_PERIOD], reference + 7 * PS))
    assert measure.phase_error(reference, late) == pytest.approx(np.full(10, 7 * PS), abs=1e-3 * PS)
    assert measure.phase_error(reference, reference - 7 * PS) == pytest.approx(
        np.full(10, -7 * PS), abs=1e-3 * PS)


def test_phase_error_missing_feedback():
    reference = 1e-9 + REFERENCE_PERIOD * np.arange(10)
    with pytest.raises(ValueError):
        measure.phase_error(reference, reference[1:] + 7 * PS)
    with pytest.raises(ValueError):
        measure.phase_error(reference, [])


def test_lock_error_window():
    reference = 1e-9 + REFERENCE_PERIOD * np.arange(40)
    error = np.full(40, 2 * PS)
    error[5] = 500 * PS
    error[20] = -9 * PS
    assert measure.lock_error(reference, reference + error) == pytest.approx(9 * PS, abs=1e-3 * PS)
    assert measure.lock_error(reference, reference + error, last=35) == pytest.approx(500 * PS, abs=1e-3 * PS)
    with pytest.raises(ValueError):
        measure.lock_error(reference[:19], reference[:19])


# ---------------------------------------------------------------------------
# fits and selection
# ---------------------------------------------------------------------------

def test_linear_fit_kvco():
    vctrl = np.linspace(0.35, 0.85, 6)
    slope, intercept = measure.linear_fit(vctrl, 7.9e9 + 250e6 * vctrl)
    assert slope == pytest.approx(250e6, rel=1e-9)
    assert intercept == pytest.approx(7.9e9, rel=1e-12)
    with pytest.raises(ValueError):
        measure.linear_fit([0.5, 0.5], [7.9e9, 8.0e9])


def test_secant():
    assert measure.secant(0, -2, 4, 6, 0) == pytest.approx(1)
    assert measure.secant(4, 6, 0, -2, 0) == pytest.approx(1)
    assert measure.secant(0, -2, 4, 6, 10) == pytest.approx(6)
    with pytest.raises(ValueError):
        measure.secant(0, 3, 4, 3, 0)


def test_worst_both_orders():
    assert measure.worst([1, -5], "max", key=abs) == (1, -5)
    assert measure.worst([-5, 1], "max", key=abs) == (0, -5)
    assert measure.worst([3, -4, 7], "min") == (1, -4)
    assert measure.worst([7, -4, 3], "min") == (1, -4)
    assert measure.worst([-9, 7], "max") == (1, 7)
    assert measure.worst([-3, 0.5, 2], "min", key=abs) == (1, 0.5)
    assert measure.worst([2, 0.5, -3], "min", key=abs) == (1, 0.5)


def test_worst_bad_input():
    with pytest.raises(ValueError):
        measure.worst([])
    with pytest.raises(ValueError):
        measure.worst([1, np.nan, 3])
    with pytest.raises(ValueError):
        measure.worst([1, 2], "largest")


def test_settled_value():
    waves = measure.read_wrdata(CASES / "clock_250mhz.txt")
    assert measure.settled_value(waves["time"], waves["v(ramp)"], 4e-9) == pytest.approx(0.6, rel=1e-6)
    assert measure.settled_value([0, 1, 3], [2, 2, 2], 0.5) == pytest.approx(2)
    with pytest.raises(ValueError):
        measure.settled_value(waves["time"], waves["v(ramp)"], 9e-9)


def test_read_wrdata_repeated_time_fails_unless_dropped():
    path = Path(__file__).parent / "cases" / "repeated_time.txt"
    with pytest.raises(ValueError, match="increasing"):
        measure.read_wrdata(path)
    wave = measure.read_wrdata(path, drop_repeated_times=True)
    assert wave["time"].tolist() == [0.0, 1.0e-9, 2.0e-9]
    assert wave["v(a)"].tolist() == [0.0, 0.5, 1.0]


def test_read_wrdata_backward_time_fails_even_when_dropping():
    path = Path(__file__).parent / "cases" / "backward_time.txt"
    with pytest.raises(ValueError):
        measure.read_wrdata(path, drop_repeated_times=True)
