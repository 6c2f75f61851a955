# ---------------------------------------------------------------------------
# test_model_params.py  fitted loop parameters and their file
# ---------------------------------------------------------------------------

import dataclasses

import numpy as np
import pytest

from qpll.model_params import ModelParams


def params(**changes):
    table = [[8.6e9 - 20e6 * fine - 150e6 * band for fine in range(16)] for band in range(8)]
    values = dict(corner="tt", vdd=1.2, vmid=0.6, tuning_hz=table,
                  law_v=[0.0, 0.6, 1.2], law_hz=[-120e6, 0.0, 180e6],
                  icp_up=121e-6, icp_dn=119e-6, r=15e3, c1=50e-12, c2=1.7e-12,
                  reset_overlap=140e-12, divider_delay=300e-12)
    values.update(changes)
    return ModelParams(**values)


def test_frequency_adds_the_law_to_the_code():
    p = params()
    assert p.frequency(2, 3, 0.6) == pytest.approx(8.6e9 - 60e6 - 300e6)
    assert p.frequency(2, 3, 0.9) == pytest.approx(8.6e9 - 60e6 - 300e6 + 90e6)
    assert p.frequency(2, 3, 0.3) == pytest.approx(8.6e9 - 60e6 - 300e6 - 60e6)


def test_kvco_is_the_local_slope():
    p = params()
    assert p.kvco(0.0) == pytest.approx(200e6)
    assert p.kvco(1.2) == pytest.approx(300e6)
    assert p.icp == pytest.approx(120e-6)


def test_round_trip(tmp_path):
    p = params(runs={"icp_up": "cp bench, tt"}, skew_ps=[-2.5, 1.0, 0.25],
               window_offset_ps=[0.1, -0.2, 0.3, -0.4])
    p.to_json(tmp_path / "fit.json")
    assert ModelParams.from_json(tmp_path / "fit.json") == p


@pytest.mark.parametrize("changes", [
    {"c1": 0.0}, {"icp_up": -1e-6}, {"r": float("nan")},
    {"tuning_hz": [[8e9] * 16] * 7},
    {"law_v": [0.6, 0.0, 1.2]}, {"law_v": [0.7, 0.9, 1.2]},
    {"law_hz": [0.0, 1.0]}, {"divider_delay": -1e-12},
    {"skew_ps": [1.0, 2.0]}, {"skew_ps": [0.0, float("nan"), 0.0]},
    {"window_offset_ps": [0.0, 0.0, 0.0]}, {"window_offset_ps": [0.0, 0.0, 0.0, float("inf")]},
    {"trim_lsb_ps": 0.0}, {"sensor_settle": -1e-9},
])
def test_bad_values_fail(changes):
    with pytest.raises(ValueError):
        params(**changes)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "fit.json").write_text("{\"corner\": \"tt\",")
    with pytest.raises(ValueError):
        ModelParams.from_json(tmp_path / "fit.json")
    data = dataclasses.asdict(params())
    data["extra"] = 1
    (tmp_path / "fit.json").write_text(str(data).replace("'", '"'))
    with pytest.raises(ValueError):
        ModelParams.from_json(tmp_path / "fit.json")
