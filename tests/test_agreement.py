# ---------------------------------------------------------------------------
# test_agreement.py  model against transistor phase-error comparison
# ---------------------------------------------------------------------------

import dataclasses

import numpy as np
import pytest

from qpll import agreement, loopcalc
from qpll.loop_bench import SETTLE_CYCLES, SETTLE_FREQ_ERROR_HZ, TWELVE_CYCLES

PS = 1e-12
PERIOD = 4e-9
MEASURED = loopcalc.LoopParams(icp=123e-6, r=15e3, c1=50e-12, c2=1.7e-12, kvco=201e6)


def response(p, cycles, vco_offset_hz=0.0, step=50 * PS):
    """Error at each reference edge, fb step late and the VCO vco_offset_hz off."""
    times = np.arange(cycles + 1) * PERIOD
    return (-loopcalc.phase_step_error(p, step, times)
            + loopcalc.frequency_step_error(p, -vco_offset_hz / p.n, times))


def comparisons(truth, model):
    """Both windows of the loop bench, the model started from the same vctrl,
    so its frequency error follows its own Kvco."""
    twelve = response(truth, TWELVE_CYCLES)
    settling = response(truth, SETTLE_CYCLES, SETTLE_FREQ_ERROR_HZ)
    scale = model.kvco / truth.kvco
    return {
        "twelve": (twelve, response(model, TWELVE_CYCLES), twelve[0]),
        "settling": (settling, response(model, SETTLE_CYCLES, SETTLE_FREQ_ERROR_HZ * scale), 0.0),
    }


def test_identical_records_agree():
    record = response(MEASURED, TWELVE_CYCLES)
    assert agreement.difference_pct(record, record, record[0]) == 0.0


@pytest.mark.parametrize("kvco", [175e6, 201e6, 375e6])
@pytest.mark.parametrize("name", ["icp", "kvco", "c1"])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_fails(kvco, name, factor):
    truth = dataclasses.replace(MEASURED, kvco=kvco)
    model = dataclasses.replace(truth, **{name: getattr(truth, name) * factor})
    _, value = agreement.agreement_pct(comparisons(truth, model))
    assert value > 25


@pytest.mark.parametrize("name", ["icp", "kvco", "c1"])
def test_ten_percent_passes(name):
    model = dataclasses.replace(MEASURED, **{name: getattr(MEASURED, name) * 1.1})
    _, value = agreement.agreement_pct(comparisons(MEASURED, model))
    assert value < 12


def test_halved_c1_needs_the_settling_run():
    model = dataclasses.replace(MEASURED, c1=MEASURED.c1 / 2)
    both = comparisons(MEASURED, model)
    assert agreement.difference_pct(*both["twelve"]) < 5
    assert agreement.agreement_pct(both)[0] == "settling"


def test_known_difference():
    transistor = np.array([50.0, 40.0, 30.0, 20.0]) * PS
    model = transistor + np.array([0.0, 2.0, -2.0, 2.0]) * PS
    # response 0, 10, 20, 30 ps has a mean of 15 ps; mean difference 1.5 ps
    assert agreement.difference_pct(transistor, model, transistor[0]) == pytest.approx(10.0)
    # phase error mean 35 ps
    assert agreement.difference_pct(transistor, model) == pytest.approx(100 * 1.5 / 35)


def test_worse_of_two_in_both_orders():
    good = np.array([50.0, 45.0, 40.0, 36.0]) * PS
    bad = good + 3 * PS
    small = (good, good + 0.1 * PS, good[0])
    large = (good, bad, good[0])
    assert agreement.agreement_pct({"a": small, "b": large})[0] == "b"
    assert agreement.agreement_pct({"a": large, "b": small})[0] == "a"


def test_extra_model_edges_are_not_compared():
    transistor = np.array([50.0, 40.0, 30.0]) * PS
    model = np.concatenate([transistor, [900 * PS]])
    assert agreement.difference_pct(transistor, model, transistor[0]) == 0.0


def test_short_or_garbled_model_fails():
    transistor = np.array([50.0, 40.0, 30.0]) * PS
    with pytest.raises(ValueError):
        agreement.difference_pct(transistor, transistor[:2])
    with pytest.raises(ValueError):
        agreement.difference_pct(transistor, np.array([50.0, np.nan, 30.0]) * PS)
    with pytest.raises(ValueError):
        agreement.difference_pct(transistor, "garbled")


def test_record_that_never_moves_fails():
    flat = np.full(5, 50 * PS)
    with pytest.raises(ValueError):
        agreement.difference_pct(flat, flat, flat[0])
    with pytest.raises(ValueError):
        agreement.agreement_pct({})
