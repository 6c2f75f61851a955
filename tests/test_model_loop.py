# ---------------------------------------------------------------------------
# test_model_loop.py  behavioural loop deck, runs and their outputs
# ---------------------------------------------------------------------------

import dataclasses
import math

import numpy as np
import pytest

from qpll import loopcalc, model_loop
from qpll.model_params import ModelParams

# (1, 7) sits exactly on 8.0 GHz at vmid, and the law gives 250 MHz/V
TABLE = [[8.29e9 - 20e6 * fine - 150e6 * band for fine in range(16)] for band in range(8)]


def params(**changes):
    values = dict(corner="tt", vdd=1.2, vmid=0.6, tuning_hz=TABLE,
                  law_v=[0.0, 0.6, 1.2], law_hz=[-150e6, 0.0, 150e6],
                  icp_up=120e-6, icp_dn=120e-6, r=15e3, c1=50e-12, c2=1.7e-12,
                  reset_overlap=130e-12, divider_delay=0.0)
    values.update(changes)
    return ModelParams(**values)


# ---------------------------------------------------------------------------
# Known answers from ngspice
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def phase_step(tmp_path_factory):
    folder = tmp_path_factory.mktemp("step")
    return model_loop.run_loop(params(), folder, 1.6e-6, codes=(1, 7), phase_s=50e-12)


def test_phase_step_follows_the_linear_loop(phase_step):
    times = phase_step.ref_edges - phase_step.ref_edges[0]
    error = phase_step.phase_error
    assert np.all(np.isfinite(error))
    assert error[0] == pytest.approx(50e-12, abs=0.5e-12)

    # fb starts late, which the linear model gives as a reference step the
    # other way; the plan's loop values were set from it
    linear = -loopcalc.phase_step_error(loopcalc.PLAN, 50e-12, times)
    assert np.max(np.abs(error - linear)) < 1e-12
    assert loopcalc.overshoot_fraction(-error, 50e-12) == pytest.approx(
        loopcalc.overshoot_fraction(-linear, 50e-12), abs=0.01)


@pytest.mark.parametrize("changes", [{"icp": 2}, {"kvco": 2}, {"c1": 0.5}])
def test_phase_step_would_catch_a_factor_of_two(phase_step, changes):
    times = phase_step.ref_edges - phase_step.ref_edges[0]
    scaled = {name: getattr(loopcalc.PLAN, name) * factor for name, factor in changes.items()}
    wrong = -loopcalc.phase_step_error(dataclasses.replace(loopcalc.PLAN, **scaled), 50e-12, times)
    assert np.max(np.abs(phase_step.phase_error - wrong)) > 3e-12


def test_pump_mismatch_gives_the_overlap_offset(tmp_path):
    # up 10% strong: in lock the extra up charge of every overlap is paid
    # back by fb running early, by overlap * (up - dn) / up
    mismatched = params(icp_up=132e-6, icp_dn=120e-6)
    result = model_loop.run_loop(mismatched, tmp_path, 2.0e-6, codes=(1, 7))
    expected = -130e-12 * 12e-6 / 132e-6
    assert np.mean(result.phase_error[-10:]) == pytest.approx(expected, abs=1.5e-12)


# ---------------------------------------------------------------------------
# Failing inputs
# ---------------------------------------------------------------------------

def test_run_without_logic_needs_codes(tmp_path):
    with pytest.raises(ValueError, match="codes"):
        model_loop.run_loop(params(), tmp_path / "run", 1e-6)


def test_cold_start_takes_no_preset(tmp_path):
    with pytest.raises(ValueError, match="preset"):
        model_loop.run_loop(params(), tmp_path / "run", 1e-6, logic=True, codes=(1, 7))


@pytest.mark.parametrize("keywords", [
    dict(stop_s=1e-9, codes=(1, 7)),
    dict(stop_s=1e-6, codes=(8, 0)),
    dict(stop_s=1e-6, codes=(1, 16)),
    dict(stop_s=float("nan"), codes=(1, 7)),
    dict(stop_s=1e-6, codes=(1, 7), freq_offset_hz=300e6),
])
def test_bad_deck_inputs_fail(tmp_path, keywords):
    stop = keywords.pop("stop_s")
    with pytest.raises(ValueError):
        model_loop.write_deck(params(), tmp_path, stop, logic=False, **keywords)


@pytest.mark.parametrize("changes", [
    {"cap_hz": 7.9e9},
    {"leak_a": 1e-6},
    {"pump_scale": -1.0},
    {"table_shift_hz": float("inf")},
    {"writes": ((1e-6, 32, 0),)},
    {"reads": ((1e-6, 32),)},
    {"reads": ((1e-9, 1),)},
    {"writes": ((1e-9, 0, 0),)},
    {"leak_a": 1e-6, "after_s": 1e-6, "leak_ramp_s": 0.0},
    {"ref_return_s": 2e-6},
    {"ref_stop_s": 2e-6, "ref_return_s": 1e-6},
])
def test_bad_cases_fail(changes):
    with pytest.raises(ValueError):
        model_loop.Case(**changes)


def test_reference_gap_is_switched_in_the_deck(tmp_path):
    case = model_loop.Case(ref_stop_s=2.0e-6, ref_return_s=3.0e-6)
    deck = model_loop.write_deck(params(), tmp_path, 4e-6, logic=True, case=case).read_text()
    assert "nref ref_free pfd_en_a vdd 0 refm" in deck
    assert ("bgap ref 0 v = (time < 2.000000000000e-06 || time >= 3.000000000000e-06)"
            " ? v(ref_free) : 0") in deck
    assert "stop=1.000000000000e+00" in deck


def test_reference_stop_without_return_holds_the_phase(tmp_path):
    case = model_loop.Case(ref_stop_s=2.0e-6)
    deck = model_loop.write_deck(params(), tmp_path, 4e-6, logic=True, case=case).read_text()
    assert "nref ref pfd_en_a vdd 0 refm" in deck and "bgap" not in deck
    assert "stop=2.000000000000e-06" in deck


def test_leak_ramps_in_from_after_s(tmp_path):
    case = model_loop.Case(after_s=2e-6, leak_a=30e-6, leak_ramp_s=1e-6)
    deck = model_loop.write_deck(params(), tmp_path, 4e-6, logic=True, case=case).read_text()
    assert "ileak 0 vctrl pwl(0 0 2.000000000e-06 0 3.000000000e-06 3.000000e-05)" in deck


def test_mismatched_logic_ports_fail(tmp_path):
    model_loop.build(tmp_path, logic=True)
    deck = model_loop.write_deck(params(), tmp_path, 0.1e-6, logic=True)
    text = deck.read_text().replace("actrl [clk rst_n fb_d", "actrl [clk rst_n")
    deck.write_text(text)
    with pytest.raises(model_loop.SimulationError, match="mismatched"):
        model_loop.simulate(tmp_path)


@pytest.mark.parametrize("log", [
    "Warning: mismatched XSPICE/co-simulator input counts: 17/18.\n",
    "Error: unknown subckt: x1\n",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n",
    "Error: time reversal (1.5e-05->1.4e-05) in Icarus Shim VPI!\n",
])
def test_log_errors_fail(log):
    with pytest.raises(model_loop.SimulationError):
        model_loop.check_log("Circuit: deck\n" + log + "ngspice-45 done\n")


def test_clean_log_gives_its_data_rows():
    assert model_loop.check_log("Circuit: deck\nReducing trtol to 1 for xspice 'A' devices\n"
                                "No. of Data Rows : 10\n") == 10
    assert model_loop.check_log("Circuit: deck\nNo. of Data Rows : 7\n"
                                "No. of Data Rows : 12\n") == 19
    assert model_loop.check_log("Circuit: deck\nngspice-45 done\n") == 0


# ---------------------------------------------------------------------------
# Output readers
# ---------------------------------------------------------------------------

VCD = """$date today $end
$timescale 1 ps $end
$var wire 1 ! trim4 $end
$var wire 1 " trim0 $end
$enddefinitions $end
#0
x!
0"
#1000
1!
1"
#2000
0!
"""


def test_vcd_bits_and_signed_bus(tmp_path):
    path = tmp_path / "events.vcd"
    path.write_text(VCD)
    changes = model_loop.read_vcd(path)
    assert changes["trim4"] == [(0.0, "x"), (1e-9, "1"), (2e-9, "0")]
    events = model_loop._bus_events([changes["trim4"], changes["trim0"]], signed=True)
    assert events == [(0.0, None), (1e-9, -1), (2e-9, 1)]


@pytest.mark.parametrize("text", ["", "$timescale 1 ps $end\n#10\n1?\n",
                                  "$var wire 1 ! a $end\n#10\n1!\n"])
def test_garbled_vcd_fails(tmp_path, text):
    path = tmp_path / "events.vcd"
    path.write_text(text)
    with pytest.raises(ValueError):
        model_loop.read_vcd(path)


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "loop.raw"
    path.write_text("Title: x\nNo. Variables: 2\n")
    with pytest.raises(ValueError):
        model_loop.read_raw(path)


def test_nearest_errors_sign_and_gaps():
    reference = np.arange(6) * 4e-9
    feedback = np.array([10e-12, 4e-9 - 30e-12, 12e-9 + 5e-12, 16e-9 + 2.5e-9])
    errors = model_loop.nearest_errors(reference, feedback)
    assert errors[0] == pytest.approx(10e-12)
    assert errors[1] == pytest.approx(-30e-12)
    assert math.isnan(errors[2])
    assert errors[3] == pytest.approx(5e-12)
    assert math.isnan(errors[4])
    assert errors[5] == pytest.approx(-1.5e-9)


def test_trim_done_skips_register_traffic():
    # a read shows 0x08 at 0.1 us; the trimmed flag comes with the last rst rise
    events = {"status": [(0.0, 0), (0.1e-6, 0x08), (0.2e-6, 0x01), (4.8e-6, 0x09)],
              "skew_rst": [(0.0, 1), (4.0e-6, 0), (4.1e-6, 1), (4.6e-6, 0), (4.7e-6, 1)]}
    assert model_loop.trim_done_time(events, [(0.05e-6, 0.3e-6)]) == pytest.approx(4.7e-6)
    assert model_loop.trim_done_time(events, ()) == pytest.approx(0.0)
    # the flag rises under a read and is seen at its end
    assert model_loop.trim_done_time(events, [(0.05e-6, 0.3e-6), (4.75e-6, 6e-6)]) == \
        pytest.approx(4.7e-6)
    events["status"][-1] = (4.8e-6, 0x01)
    assert model_loop.trim_done_time(events, [(0.05e-6, 0.3e-6)]) is None


def test_lock_time_is_the_later_of_trim_and_phase():
    edges = np.arange(100) * 4e-9
    error = np.where(edges < 200e-9, 40e-12, 1e-12)
    result = model_loop.LoopResult(ref_edges=edges, fb_edges=edges, phase_error=error,
                                   time=edges, vctrl=edges * 0, events={}, trim_done=100e-9,
                                   folder=None, cpu_s=0.0)
    assert result.lock_time() == pytest.approx(200e-9)
    result.trim_done = 300e-9
    assert result.lock_time() == pytest.approx(300e-9)
    result.trim_done = None
    with pytest.raises(ValueError):
        result.lock_time()


def test_register_accesses_follow_one_another():
    case = model_loop.Case(writes=((0.1e-6, 2, 4), (0.1e-6, 3, 8)), reads=((0.1e-6, 0x05),))
    accesses = model_loop.register_accesses(params(), case)
    assert [(cycles, address, write) for _, cycles, address, _, write in accesses] == [
        (4, 2, True), (4, 3, True), (12, 5, False)]
    starts = [when for when, *_ in accesses]
    # a cycle's middle, then the length of each access and a gap of four cycles
    assert starts[0] == pytest.approx(1e-9 + 25.5 * 4e-9)
    assert np.diff(starts) == pytest.approx([8 * 4e-9, 8 * 4e-9])
    assert model_loop.port_busy(params(), case)[-1] == pytest.approx(
        (starts[2], starts[2] + 20 * 4e-9))


def test_reads_are_sampled_inside_their_access():
    case = model_loop.Case(reads=((1e-6, 0x05), (1e-6, 0x06)))
    first, second = (when for when, *_ in model_loop.register_accesses(params(), case))
    events = {"status": [(0.0, 0), (first + 20e-9, 251), (first + 48e-9, 0),
                         (second + 20e-9, 3), (second + 48e-9, 0)]}
    values = model_loop.read_values(events, params(), case)
    assert [(address, value) for _, address, value in values] == [(5, 251), (6, 3)]
    late = {"status": [(0.0, 0), (first + 44e-9, 251)]}
    assert model_loop.read_values(late, params(), case)[0][2] == 0
