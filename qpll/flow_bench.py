# ---------------------------------------------------------------------------
# flow_bench.py  routed logic's violations and slack from the stock flow
# ---------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_SCRIPT = ROOT / "flow" / "run.sh"
RUN_PATH = Path("ihp-sg13g2") / "qpll_ctrl" / "base"
CORNERS = ("slow", "fast")
CORES = 2

DRC_KEY = "detailedroute__route__drc_errors"
ANTENNA_KEY = "detailedroute__antenna__violating__nets"
CELLS_KEY = "finish__design__instance__count__stdcell"


class BenchError(RuntimeError):
    """A flow run, report or metric that the bench could not use."""


# ---------------------------------------------------------------------------
# Metrics
# ---------------------------------------------------------------------------

def read_metrics(path):
    path = Path(path)
    try:
        metrics = json.loads(path.read_text())
    except FileNotFoundError:
        raise BenchError(f"{path}: missing") from None
    except json.JSONDecodeError as error:
        raise BenchError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise BenchError(f"{path}: not a table of metrics")
    return metrics


def count(metrics, key, source):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or value < 0 or value != int(value):
        raise BenchError(f"{source}: {key} is {value!r}, not a count")
    return int(value)


def route_violations(metrics, source="route metrics"):
    """Detailed-route DRC violations plus nets that break the antenna rule."""
    return count(metrics, DRC_KEY, source) + count(metrics, ANTENNA_KEY, source)


# ---------------------------------------------------------------------------
# Slack at each corner
# ---------------------------------------------------------------------------

SECTION = re.compile(r"^corner (\S+) (setup|hold)$")
ROW = re.compile(r"^(\S.*?)\s+(-?\d+(?:\.\d+)?)$")
RULE = re.compile(r"^-+$")


def read_corner_slack(text, source="slack report"):
    """{(corner, check): {group: slack}} from the flow's per-corner report."""
    sections = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or RULE.match(line) or line.split() == ["Group", "Slack"]:
            continue
        header = SECTION.match(line)
        if header:
            current = (header.group(1), header.group(2))
            if current in sections:
                raise BenchError(f"{source}:{number}: {current[0]} {current[1]} twice")
            sections[current] = {}
            continue
        row = ROW.match(line)
        if current is None or not row:
            raise BenchError(f"{source}:{number}: unread line {line!r}")
        sections[current][row.group(1)] = float(row.group(2))
    return sections


def worst_slack(sections, check, corners=CORNERS, source="slack report"):
    """Worst slack of a check over every path group at every corner."""
    worst = {}
    for corner in corners:
        groups = sections.get((corner, check))
        if not groups:
            raise BenchError(f"{source}: no {check} paths at {corner}")
        worst[corner] = min(groups.values())
    return min(worst.values()), worst


# ---------------------------------------------------------------------------
# Flow run
# ---------------------------------------------------------------------------

def _child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_flow(out, cores):
    """Run the flow script into out and return its CPU and wall seconds."""
    log = out / "flow.log"
    environment = dict(os.environ, FLOW_CORES=str(cores), TMPDIR="/tmp")
    cpu, wall = _child_cpu(), time.monotonic()
    with log.open("w") as handle:
        done = subprocess.run(["bash", str(FLOW_SCRIPT), str(out)], stdout=handle,
                              stderr=subprocess.STDOUT, env=environment, cwd=ROOT)
    cpu, wall = _child_cpu() - cpu, time.monotonic() - wall
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise BenchError(f"flow exited with {done.returncode} (see {log}):\n" + "\n".join(tail))
    return cpu, wall


def read_results(out):
    logs = out / "logs" / RUN_PATH
    reports = out / "reports" / RUN_PATH
    route = read_metrics(logs / "5_2_route.json")
    final = read_metrics(logs / "6_report.json")
    slack_path = reports / "6_corner_slack.rpt"
    try:
        text = slack_path.read_text()
    except FileNotFoundError:
        raise BenchError(f"{slack_path}: missing") from None
    sections = read_corner_slack(text, slack_path)
    return dict(violations=route_violations(route, logs / "5_2_route.json"),
                drc=count(route, DRC_KEY, logs / "5_2_route.json"),
                antenna=count(route, ANTENNA_KEY, logs / "5_2_route.json"),
                cells=count(final, CELLS_KEY, logs / "6_report.json"),
                setup=worst_slack(sections, "setup", source=slack_path),
                hold=worst_slack(sections, "hold", source=slack_path))


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="The logic through the stock OpenROAD flow")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/flow"))
    parser.add_argument("--cores", type=int, default=CORES)
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of an earlier run in --out")
    args = parser.parse_args(argv)
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    try:
        cpu = wall = None
        if not args.reports_only:
            cpu, wall = run_flow(out, args.cores)
        results = read_results(out)
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    setup, setup_at = results["setup"]
    hold, hold_at = results["hold"]
    print(f"routed {results['cells']} cells: {results['drc']} DRC and "
          f"{results['antenna']} antenna violations")
    print("setup slack " + ", ".join(f"{c} {s:.3f} ns" for c, s in setup_at.items()))
    print("hold slack " + ", ".join(f"{c} {s:.3f} ns" for c, s in hold_at.items()))
    if cpu is not None:
        print(f"flow CPU {cpu:.0f} s, wall {wall:.0f} s on {args.cores} cores")
    print(f"route_violations = {results['violations']}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
