# ---------------------------------------------------------------------------
# plots.py  datasheet plots from bench logs
# ---------------------------------------------------------------------------
"""Datasheet plots made from the logs that the benches write.

    python3 -m qpll.plots tuning RUN_LOG PNG
"""

import re
import sys
from pathlib import Path

import numpy as np

TUNING = re.compile(r"^tuning band (\S+) fine (\S+) low (\S+) high (\S+)\s*$")


def read_tuning(path):
    """Frequencies of every code at both window ends from a vco bench log.

    Returns an array of rows (band, fine, f at 0.35 V, f at 0.85 V) in Hz.
    """
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.startswith("tuning"):
            continue
        match = TUNING.match(line)
        if not match:
            raise ValueError(f"{path}:{number}: unreadable tuning line {line!r}")
        try:
            values = [float(field) for field in match.groups()]
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric field in {line!r}") from None
        if not all(np.isfinite(values)) or min(values[2:]) <= 0:
            raise ValueError(f"{path}:{number}: bad frequency in {line!r}")
        rows.append(values)
    if not rows:
        raise ValueError(f"{path}: no tuning lines")
    return np.array(rows)


def plot_tuning(rows, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    for band in sorted(set(rows[:, 0])):
        part = rows[rows[:, 0] == band]
        part = part[np.argsort(part[:, 1])]
        line, = axis.plot(part[:, 1], part[:, 3] / 1e9, "-", label=f"band {int(band)}")
        axis.plot(part[:, 1], part[:, 2] / 1e9, "--", color=line.get_color())
    axis.axhspan(7.8, 8.2, color="0.9", zorder=0)
    axis.set_xlabel("fine code (solid: vctrl 0.85 V, dashed: 0.35 V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(title)
    axis.grid(True)
    axis.legend(fontsize=7, ncol=4)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3 or argv[0] != "tuning":
        print(__doc__, file=sys.stderr)
        return 2
    rows = read_tuning(argv[1])
    plot_tuning(rows, argv[2], "VCO tuning, transistors, typical corner")
    return 0


if __name__ == "__main__":
    sys.exit(main())
