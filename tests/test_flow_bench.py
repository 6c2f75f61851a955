# ---------------------------------------------------------------------------
# test_flow_bench.py  flow report reading and the bench's figures
# ---------------------------------------------------------------------------

import json
import shutil
from pathlib import Path

import pytest

from qpll import flow_bench

CASES = Path(__file__).resolve().parent / "cases"


def slack(name):
    path = CASES / name
    return flow_bench.read_corner_slack(path.read_text(), path)


def fake_run(folder, slack_case="flow_slack_slow_worse.rpt", route_case="flow_route.json"):
    logs = folder / "logs" / flow_bench.RUN_PATH
    reports = folder / "reports" / flow_bench.RUN_PATH
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / route_case, logs / "5_2_route.json")
    shutil.copy(CASES / "flow_final.json", logs / "6_report.json")
    shutil.copy(CASES / slack_case, reports / "6_corner_slack.rpt")
    return folder


# ---------------------------------------------------------------------------
# Slack
# ---------------------------------------------------------------------------

def test_worst_setup_at_slow_and_hold_at_fast():
    sections = slack("flow_slack_slow_worse.rpt")
    assert sections[("slow", "setup")]["path delay"] == pytest.approx(1.417)
    setup, setup_at = flow_bench.worst_slack(sections, "setup")
    hold, hold_at = flow_bench.worst_slack(sections, "hold")
    assert setup == pytest.approx(0.613)
    assert setup_at == pytest.approx({"slow": 0.613, "fast": 1.571})
    assert hold == pytest.approx(0.108)
    assert hold_at == pytest.approx({"slow": 0.241, "fast": 0.108})


def test_worst_setup_at_fast_and_hold_at_slow():
    sections = slack("flow_slack_fast_worse.rpt")
    assert flow_bench.worst_slack(sections, "setup")[0] == pytest.approx(0.708)
    assert flow_bench.worst_slack(sections, "hold")[0] == pytest.approx(0.052)


def test_negative_slack_stays_negative():
    sections = slack("flow_slack_negative.rpt")
    assert flow_bench.worst_slack(sections, "setup")[0] == pytest.approx(-1.320)
    assert flow_bench.worst_slack(sections, "hold")[0] == pytest.approx(-0.047)


def test_garbled_slack_fails():
    with pytest.raises(flow_bench.BenchError, match="unread line"):
        slack("flow_slack_garbled.rpt")


def test_corner_without_paths_fails():
    with pytest.raises(flow_bench.BenchError):
        flow_bench.worst_slack(slack("flow_slack_no_paths.rpt"), "hold")


def test_missing_corner_fails():
    sections = slack("flow_slack_slow_worse.rpt")
    del sections[("fast", "setup")]
    with pytest.raises(flow_bench.BenchError, match="no setup paths at fast"):
        flow_bench.worst_slack(sections, "setup")


# ---------------------------------------------------------------------------
# Violations
# ---------------------------------------------------------------------------

def test_violations_add_drc_and_antenna():
    metrics = flow_bench.read_metrics(CASES / "flow_route.json")
    assert flow_bench.route_violations(metrics) == 5


@pytest.mark.parametrize("value", [None, "0", -1, 1.5, float("nan"), True])
def test_bad_violation_count_fails(value):
    metrics = flow_bench.read_metrics(CASES / "flow_route.json")
    if value is None:
        del metrics[flow_bench.ANTENNA_KEY]
    else:
        metrics[flow_bench.ANTENNA_KEY] = value
    with pytest.raises(flow_bench.BenchError):
        flow_bench.route_violations(metrics)


def test_garbled_metrics_fail(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(flow_bench.BenchError, match="not JSON"):
        flow_bench.read_metrics(path)


# ---------------------------------------------------------------------------
# Whole bench
# ---------------------------------------------------------------------------

def test_bench_prints_the_figures(tmp_path, capsys):
    fake_run(tmp_path, "flow_slack_fast_worse.rpt")
    assert flow_bench.main(["--out", str(tmp_path), "--reports-only"]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert figures == {"route_violations": "5", "setup_slack_ns": "0.708",
                       "hold_slack_ns": "0.052"}
    assert "routed 2274 cells: 3 DRC and 2 antenna violations" in lines


@pytest.mark.parametrize("missing", ["logs/{}/5_2_route.json", "logs/{}/6_report.json",
                                     "reports/{}/6_corner_slack.rpt"])
def test_bench_without_a_report_fails(tmp_path, capsys, missing):
    fake_run(tmp_path)
    (tmp_path / missing.format(flow_bench.RUN_PATH)).unlink()
    assert flow_bench.main(["--out", str(tmp_path), "--reports-only"]) == 1
    assert " = " not in capsys.readouterr().out


def test_bench_with_garbled_report_fails(tmp_path, capsys):
    fake_run(tmp_path, "flow_slack_garbled.rpt")
    assert flow_bench.main(["--out", str(tmp_path), "--reports-only"]) == 1
    assert " = " not in capsys.readouterr().out


def test_failed_flow_fails(tmp_path, monkeypatch, capsys):
    script = tmp_path / "run.sh"
    script.write_text("echo routing; exit 3\n")
    monkeypatch.setattr(flow_bench, "FLOW_SCRIPT", script)
    fake_run(tmp_path / "out")
    assert flow_bench.main(["--out", str(tmp_path / "out")]) == 1
    captured = capsys.readouterr()
    assert "exited with 3" in captured.err
    assert " = " not in captured.out


def test_flow_without_reports_fails(tmp_path, monkeypatch, capsys):
    script = tmp_path / "run.sh"
    script.write_text('rm -rf "$1"/logs "$1"/reports\n')
    monkeypatch.setattr(flow_bench, "FLOW_SCRIPT", script)
    fake_run(tmp_path / "out")
    assert flow_bench.main(["--out", str(tmp_path / "out")]) == 1
    assert " = " not in capsys.readouterr().out


def test_final_metrics_hold_the_cell_count():
    metrics = json.loads((CASES / "flow_final.json").read_text())
    assert flow_bench.count(metrics, flow_bench.CELLS_KEY, "final") == 2274
