# ---------------------------------------------------------------------------
# plots.py  datasheet plots from bench logs
# ---------------------------------------------------------------------------
"""Datasheet plots made from the logs that the benches write.

    python3 -m qpll.plots tuning RUN_LOG PNG
    python3 -m qpll.plots phase_noise SPECTRA PNG [TITLE]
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


def read_phase_noise(path):
    """Columns of a phase-noise file of the model bench, by name.

    The header names freq_hz first and then one *_dbc column a source.
    """
    path = Path(path)
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# freq_hz "):
        raise ValueError(f"{path}: no '# freq_hz' header")
    names = lines[0][2:].split()
    if len(names) < 2 or not all(name.endswith("_dbc") for name in names[1:]):
        raise ValueError(f"{path}: unreadable header {lines[0]!r}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: garbled data ({error})") from None
    if table.shape[0] < 2 or table.shape[1] != len(names):
        raise ValueError(f"{path}: {table.shape} values for {len(names)} names")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: frequencies must increase and values be finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def plot_phase_noise(columns, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freqs = columns["freq_hz"]
    total = 10 * np.log10(sum(10 ** (columns[name] / 10) for name in columns
                              if name not in ("freq_hz", "reference_dbc")))
    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    for name, values in columns.items():
        if name == "freq_hz":
            continue
        style = ":" if name == "reference_dbc" else "-"
        axis.semilogx(freqs, values, style, label=name[:-4])
    axis.semilogx(freqs, total, "k-", linewidth=2, label="total")
    axis.axvspan(10e3, 100e6, color="0.93", zorder=0)
    axis.set_ylim(max(np.min(total) - 30, -190), np.max(total) + 10)
    axis.set_xlabel("offset from 4 GHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(title, fontsize=9)
    axis.grid(True, which="both", alpha=0.4)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) == 3 and argv[0] == "tuning":
        rows = read_tuning(argv[1])
        plot_tuning(rows, argv[2], "VCO tuning, transistors, typical corner")
        return 0
    if len(argv) in (3, 4) and argv[0] == "phase_noise":
        title = argv[3] if len(argv) == 4 else "Phase noise at the outputs by source (estimate)"
        plot_phase_noise(read_phase_noise(argv[1]), argv[2], title)
        return 0
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
