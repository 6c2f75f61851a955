# ---------------------------------------------------------------------------
# test_whole_compare.py  the model against a recorded whole loop
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from qpll import whole_compare
from qpll.loop_bench import BenchError
from qpll.model_params import ModelParams


def params(kvco):
    """Law through 8.05 GHz at vmid = 0.6 V with the given slope."""
    table = [[8.05e9] * 16 for _ in range(8)]
    return ModelParams(corner="tt", vdd=1.2, vmid=0.6, tuning_hz=table,
                       law_v=[0.0, 1.2], law_hz=[-0.6 * kvco, 0.6 * kvco],
                       icp_up=120e-6, icp_dn=120e-6, r=15e3, c1=50e-12, c2=1.7e-12,
                       reset_overlap=140e-12, divider_delay=600e-12)


def test_lock_point_is_below_vmid_by_the_error_over_kvco():
    # 50 MHz fast at vmid: 0.25 V lower at 200 MHz/V, 0.125 V at 400
    assert whole_compare.lock_point(params(200e6), 4, 4) == pytest.approx(0.35)
    assert whole_compare.lock_point(params(400e6), 4, 4) == pytest.approx(0.475)


def test_lock_point_needs_a_rising_law():
    with pytest.raises(BenchError):
        whole_compare.lock_point(params(-200e6), 4, 4)


def test_printed_figures_reads_name_value_lines(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("# run whole: note\nlock_error_ps = 4.1\npreset_error_mv = 10\n"
                   "some other line\n")
    assert whole_compare.printed_figures(log) == {"lock_error_ps": 4.1,
                                                  "preset_error_mv": 10.0}


def test_printed_figures_fails_on_a_garbled_number_or_missing_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("lock_error_ps = 4.1x\n")
    with pytest.raises(BenchError):
        whole_compare.printed_figures(log)
    with pytest.raises(BenchError):
        whole_compare.printed_figures(tmp_path / "absent.log")


def test_read_transient_keeps_the_columns_in_order(tmp_path):
    path = tmp_path / "lock_transient.txt"
    refo = 1e-9 + 4e-9 * np.arange(30)
    errors = 50e-12 * np.exp(-np.arange(30) / 5.0)
    np.savetxt(path, np.column_stack([refo, errors]), header="time_s phase_error_s")
    got_refo, got_errors = whole_compare.read_transient(path)
    assert got_refo == pytest.approx(refo)
    assert got_errors == pytest.approx(errors)


@pytest.mark.parametrize("text", ["", "1 2 3\n" * 30, "1 nan\n" * 30, "1 2\n" * 5, "a b\n" * 30])
def test_read_transient_fails_on_a_short_or_garbled_record(tmp_path, text):
    path = tmp_path / "lock_transient.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        whole_compare.read_transient(path)


def test_read_transient_fails_on_a_missing_record(tmp_path):
    with pytest.raises(BenchError):
        whole_compare.read_transient(tmp_path / "absent.txt")


def test_compare_refuses_runs_at_two_corners(tmp_path):
    (tmp_path / "w" / "tt").mkdir(parents=True)
    (tmp_path / "l" / "fast").mkdir(parents=True)
    with pytest.raises(BenchError):
        whole_compare.compare(tmp_path / "w" / "tt", tmp_path / "l" / "fast", tmp_path / "o")
