# ---------------------------------------------------------------------------
# whole_compare.py  the model against a recorded whole transistor loop
# ---------------------------------------------------------------------------
"""The model's phase-step response against the whole transistor loop.

    python3 -m qpll.whole_compare WHOLE_RUN LOOP_RUN OUT

WHOLE_RUN is the run folder of the bench whole (make loop), LOOP_RUN that of
the loop bench at the same corner and commit, whose block runs and twelve
closed cycles fitted the model (blocks/model_params.json). The model starts
where the whole run's closed window starts: its first phase error, and the
fitted law's lock point plus the run's preset error, since the whole run aims
its preset at 8 GHz. It runs for as many reference cycles, and the figure is
agreement.difference_pct over the whole settling, about zero.
"""

import re
import sys
from pathlib import Path

import numpy as np

from qpll import agreement
from qpll.loop_bench import VCO_HZ, BenchError, model_errors
from qpll.model_params import ModelParams

FIGURE = re.compile(r"^([a-z_]+) = (\S+)$")


def printed_figures(log):
    """name = number lines of a command bench's log."""
    path = Path(log)
    if not path.is_file():
        raise BenchError(f"no bench log {path}")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise BenchError(f"{path}: {line.strip()!r} is not a number") from None
    return figures


def lock_point(params, band, fine):
    """vctrl at which the fitted law gives 8 GHz at the code."""
    kvco = params.kvco()
    if kvco <= 0:
        raise BenchError(f"the fitted law's Kvco is {kvco:.4g} Hz/V, not positive")
    return params.vmid + (VCO_HZ - params.tuning_hz[band][fine]) / kvco


def read_transient(path):
    """(reference edge times, phase errors) of lock_transient.txt."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no phase-error record {path}")
    if not any(line.strip() and not line.startswith("#")
               for line in path.read_text().splitlines()):
        raise BenchError(f"{path}: no records")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if data.shape[1] != 2 or data.shape[0] < 21 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: needs two finite columns over at least 21 edges")
    return data[:, 0], data[:, 1]


def compare(whole_run, loop_run, out):
    whole_run, loop_run = Path(whole_run), Path(loop_run)
    corner = whole_run.name
    if loop_run.name != corner:
        raise BenchError(f"runs at {corner} and {loop_run.name}: compare one corner")
    figures = printed_figures(whole_run / "command.log")
    missing = [name for name in ("preset_error_mv", "locked_band", "locked_fine")
               if name not in figures]
    if missing:
        raise BenchError(f"{whole_run / 'command.log'} has no {', '.join(missing)}")
    codes = {"band": int(figures["locked_band"]), "fine": int(figures["locked_fine"])}
    params = ModelParams.from_json(loop_run / "blocks" / "model_params.json")
    refo, errors = read_transient(whole_run / "lock_transient.txt")
    v_start = lock_point(params, codes["band"], codes["fine"]) + figures["preset_error_mv"] * 1e-3
    model, _ = model_errors(params, Path(out) / "model", errors.size - 1, codes, v_start,
                            errors[0])
    np.savetxt(Path(out) / "whole_model_errors.txt", np.column_stack([refo, errors, model]),
               header="refo_s transistor_error_s model_error_s")
    return {"agreement_whole_pct": agreement.difference_pct(errors, model, 0.0),
            "model_start_v": v_start,
            "model_lock_error_ps": float(np.max(np.abs(model[-20:]))) * 1e12,
            "whole_lock_error_ps": float(np.max(np.abs(errors[-20:]))) * 1e12}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    Path(argv[2]).mkdir(parents=True, exist_ok=True)
    try:
        figures = compare(*argv)
    except (BenchError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
