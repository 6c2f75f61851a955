# ---------------------------------------------------------------------------
# test_plots.py  reading the vco bench's tuning lines
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from qpll import plots

CASES = Path(__file__).parent / "cases"


def test_read_tuning_rows_and_order():
    rows = plots.read_tuning(CASES / "vco_tuning.log")
    assert rows.shape == (4, 4)
    assert rows[0].tolist() == [0, 0, 8.52e9, 8.68e9]
    assert rows[3, 0] == 7 and rows[3, 1] == 15
    # low window end is the lower frequency, not swapped with the high one
    assert (rows[:, 2] < rows[:, 3]).all()


def test_read_tuning_garbled_line():
    with pytest.raises(ValueError, match="unreadable"):
        plots.read_tuning(CASES / "vco_tuning_garbled.log")


def test_read_tuning_no_lines():
    with pytest.raises(ValueError, match="no tuning lines"):
        plots.read_tuning(CASES / "empty.txt")


def test_read_tuning_missing_file():
    with pytest.raises(FileNotFoundError):
        plots.read_tuning(CASES / "absent.log")


def test_plot_tuning_writes_png(tmp_path):
    rows = plots.read_tuning(CASES / "vco_tuning.log")
    target = tmp_path / "tuning.png"
    plots.plot_tuning(rows, target, "test")
    assert target.read_bytes()[:4] == b"\x89PNG"
