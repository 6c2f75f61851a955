# ---------------------------------------------------------------------------
# test_vco_bench.py  oscillator deck figures and phase-noise level
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from qpll import characterise, noise, vco_bench
from qpll.loop_bench import BenchError

CASES = Path(__file__).parent / "cases"
DECK_LOG = CASES / "vco_deck_tt.log"


def deck_log(**changes):
    """The recorded deck output with figure lines replaced or, for None, removed."""
    lines = []
    for line in DECK_LOG.read_text().splitlines():
        name = line.split(" = ")[0]
        if name in changes:
            if changes[name] is not None:
                lines.append(f"{name} = {changes[name]}")
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Deck figures
# ---------------------------------------------------------------------------

def test_deck_figures_of_a_recorded_run():
    figures = vco_bench.deck_figures(DECK_LOG.read_text())
    names = [name for name, _, _ in figures]
    assert len(figures) == 26
    assert names[:4] == ["ta", "tb", "tc", "td"]
    assert names.count("peak") == 2
    assert names[-1] == "stress_oxide_v"
    values = {name: value for name, value, _ in figures}
    assert values["vmin"] == pytest.approx(-0.9191197)
    assert values["f_low_ghz"] == 7.38409
    assert values["stress_v"] == 1.71134
    # printed again exactly as the deck printed it
    assert ("vctrl_8ghz_v", 0.645854, "0.645854") in figures
    assert ("ta", 2.260443e-09, "2.260443e-09") in figures


def test_lock_point_of_a_recorded_run():
    figures = vco_bench.deck_figures(DECK_LOG.read_text())
    assert vco_bench.lock_point(figures, 1.2) == (2, 10, 0.645854, 8e9)


def test_lock_point_without_the_8ghz_vctrl_runs_at_mid_supply():
    figures = vco_bench.deck_figures(deck_log(vctrl_8ghz_v=None))
    band, fine, vctrl, frequency = vco_bench.lock_point(figures, 1.14)
    assert (band, fine) == (2, 10)
    assert vctrl == pytest.approx(0.57)
    assert frequency == pytest.approx(7.98905e9)


@pytest.mark.parametrize("text", [
    "vco sweep failed, no figures\n",
    DECK_LOG.read_text() + "vco sweep failed, no figures\n",
    "",
    "Note: Simulation executed from .control section\n",
    deck_log(f_locked_ghz="nan"),
    deck_log(locked_fine="1O"),
    deck_log(stress_v=""),
])
def test_failed_empty_or_garbled_deck_output_fails(text):
    with pytest.raises(BenchError):
        vco_bench.deck_figures(text)


@pytest.mark.parametrize("changes", [
    {"locked_band": None},
    {"locked_fine": None},
    {"f_locked_ghz": None},
    {"locked_band": 8},
    {"locked_fine": 2.5},
    {"f_locked_ghz": 7.98905e9},
    {"vctrl_8ghz_v": 1.3},
])
def test_missing_or_impossible_lock_point_fails(changes):
    figures = vco_bench.deck_figures(deck_log(**changes))
    with pytest.raises(BenchError):
        vco_bench.lock_point(figures, 1.2)


def test_lock_figure_printed_twice_fails():
    text = DECK_LOG.read_text() + "locked_band = 3\n"
    with pytest.raises(BenchError, match="2 times"):
        vco_bench.lock_point(vco_bench.deck_figures(text), 1.2)


# ---------------------------------------------------------------------------
# Deck text
# ---------------------------------------------------------------------------

def test_deck_text_reads_includes_in_place(tmp_path):
    (tmp_path / "body.inc").write_text("vdd vdd 0 {vdd}\n.control\necho x = 1\n.endc\n")
    (tmp_path / "bench.sp").write_text("bench title\n.csparam dsvar = 1\n"
                                       ".include body.inc\n.end\n")
    text = vco_bench.deck_text(tmp_path / "bench.sp", "/h/header.spice", "/h/cells.spice")
    assert text.splitlines() == ["bench title", ".include /h/header.spice",
                                 ".include /h/cells.spice", ".csparam dsvar = 1",
                                 "vdd vdd 0 {vdd}", ".control", "echo x = 1", ".endc", ".end"]


def test_deck_with_a_missing_include_fails(tmp_path):
    (tmp_path / "bench.sp").write_text("bench title\n.include gone.inc\n.end\n")
    with pytest.raises(BenchError, match="missing"):
        vco_bench.deck_text(tmp_path / "bench.sp", "h", "n")
    with pytest.raises(BenchError, match="missing"):
        vco_bench.deck_text(tmp_path / "none.sp", "h", "n")


def test_both_bench_decks_include_their_cell():
    for path, cell in vco_bench.BENCHES.values():
        text = vco_bench.deck_text(vco_bench.ROOT / path, "h", "n")
        assert f" {cell}\n" in text
        assert "echo \"locked_band = $&lockband\"" in text


# ---------------------------------------------------------------------------
# Phase-noise level
# ---------------------------------------------------------------------------

def test_phase_noise_level_known_answer():
    # -100 dBc/Hz at 8 GHz is a phase PSD of 2e-10 rad^2/Hz
    s_tau = 2e-10 / (2 * math.pi * 8e9) ** 2
    assert vco_bench.phase_noise_dbc([s_tau], 8e9)[0] == pytest.approx(-100.0)
    # half the carrier is 6 dB lower, twice the timing PSD 3 dB higher
    assert vco_bench.phase_noise_dbc([s_tau], 4e9)[0] == pytest.approx(-106.0206, abs=1e-3)
    assert vco_bench.phase_noise_dbc([2 * s_tau], 8e9)[0] == pytest.approx(-96.9897, abs=1e-3)


def test_largest_gap_wraps_the_cycle():
    assert vco_bench.largest_gap([0.1, 0.3, 0.9]) == pytest.approx(0.6)
    assert vco_bench.largest_gap([0.95, 0.05, 0.5]) == pytest.approx(0.45)
    assert vco_bench.largest_gap(np.arange(20) / 20 + 0.01) == pytest.approx(0.05)
    with pytest.raises(ValueError):
        vco_bench.largest_gap([0.5])


@pytest.mark.parametrize("s_tau, carrier", [([0.0], 8e9), ([np.nan], 8e9), ([1e-30], 0.0)])
def test_phase_noise_level_of_a_bad_input_fails(s_tau, carrier):
    with pytest.raises(ValueError):
        vco_bench.phase_noise_dbc(s_tau, carrier)


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def signoff_environment(monkeypatch, tmp_path, output, code=0):
    """A run folder and an ngspice on PATH that prints output and exits with code."""
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    (tmp_path / "output.log").write_text(output)
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(f"#!/bin/sh\ncat {tmp_path / 'output.log'}\nexit {code}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{Path('/usr/bin')}:{Path('/bin')}")
    values = {"SIGNOFF_HEADER": tmp_path / "header.spice",
              "SIGNOFF_NETLIST": tmp_path / "cells.spice", "SIGNOFF_DIR": tmp_path / "run",
              "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"}
    for name, value in values.items():
        monkeypatch.setenv(name, str(value))


def fake_noise(monkeypatch, calls):
    def oscillator_noise(corner, report, cell, band, fine, vctrl, frequency, temperature):
        calls.append((cell, band, fine, vctrl, frequency, temperature))
        report.add("pn_1mhz_dbc", -110.0, "noise")
    monkeypatch.setattr(vco_bench, "oscillator_noise", oscillator_noise)


def printed(text):
    return [line.split(" = ") for line in text.splitlines() if " = " in line]


@pytest.mark.parametrize("bench, cell", [("vco", "qpll_vco"), ("vco_plain", "qpll_vco_plain")])
def test_bench_prints_the_deck_figures_then_its_own(monkeypatch, capsys, tmp_path, bench, cell):
    signoff_environment(monkeypatch, tmp_path, DECK_LOG.read_text())
    calls = []
    fake_noise(monkeypatch, calls)
    assert vco_bench.main([bench]) == 0
    lines = printed(capsys.readouterr().out)
    assert lines[:26] == [[name, text] for name, _, text in
                          vco_bench.deck_figures(DECK_LOG.read_text())]
    assert ["pn_1mhz_dbc", "-110"] in lines
    assert calls == [(cell, 2, 10, 0.645854, 8e9, 27.0)]
    deck = (tmp_path / "run" / "deck.sp").read_text().splitlines()
    assert deck[1:3] == [f".include {tmp_path / 'header.spice'}",
                         f".include {tmp_path / 'cells.spice'}"]


@pytest.mark.parametrize("output, code, message", [
    (DECK_LOG.read_text(), 1, "exit 1"),
    ("vco sweep failed, no figures\n", 0, "vco sweep failed"),
    ("Note: Simulation executed from .control section\n", 0, "no figures"),
    (deck_log(locked_band=None), 0, "no locked_band"),
    (DECK_LOG.read_text() + "Error: no such vector vd\n", 0, "no such vector"),
])
def test_bench_fails_on_a_failed_deck(monkeypatch, capsys, tmp_path, output, code, message):
    signoff_environment(monkeypatch, tmp_path, output, code)
    calls = []
    fake_noise(monkeypatch, calls)
    assert vco_bench.main(["vco"]) == 1
    assert message in capsys.readouterr().err
    assert calls == []


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert vco_bench.main(["vco"]) == 1
    assert "not run under signoff" in capsys.readouterr().err


def test_noise_failure_fails_the_bench_after_the_deck_figures(monkeypatch, capsys, tmp_path):
    signoff_environment(monkeypatch, tmp_path, DECK_LOG.read_text())

    def vco_period(*args, **options):
        raise characterise.BenchError("vco_period: only 3 tank edges after 2.5e-09 s")
    monkeypatch.setattr(noise, "vco_period", vco_period)
    assert vco_bench.main(["vco"]) == 1
    captured = capsys.readouterr()
    assert "f_low_ghz = 7.38409" in captured.out
    assert "pn_1mhz_dbc" not in captured.out
    assert "only 3 tank edges" in captured.err
