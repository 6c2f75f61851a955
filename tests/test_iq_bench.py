# ---------------------------------------------------------------------------
# test_iq_bench.py  tests of the iq and quad benches' own code
# ---------------------------------------------------------------------------
import os
import re
import stat
import sys

import numpy as np
import pytest

from qpll import iq_bench



@pytest.fixture
def setting(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return iq_bench.Setting(tmp_path / "run", str(header), str(netlist), 1.2, "tt")


# ---------------------------------------------------------------------------
# Schedule and decks
# ---------------------------------------------------------------------------

def test_start_follows_the_untrimmed_window():
    for timing in (iq_bench.FAST, iq_bench.LOGIC_TIMING):
        start = iq_bench.start_edge(timing)
        assert start >= iq_bench.untrimmed_window()[1]
        assert start - iq_bench.untrimmed_window()[1] < 1 / timing.clk_hz + 1e-15
        clocks = (iq_bench.stop_time(timing) - start) * timing.clk_hz
        assert clocks > timing.clocks


def test_trim_clocks():
    # two passes: reset, then five codes of settle, votes and decide
    assert iq_bench.FAST.clocks == 2 * 2 + 10 * (iq_bench.SETTLE_CLK + 1 + 1)
    assert iq_bench.LOGIC_TIMING.clocks == 2 * 2 + 10 * (4 + 3 + 1)


def test_iq_deck(setting):
    text, stop = iq_bench.iq_deck(setting, iq_bench.FAST, duty_case=False)
    assert f".include {setting.header}" in text
    assert f".include {setting.netlist}" in text
    assert ".lib" not in text and "seed" not in text and ".temp" not in text
    assert "set num_threads=1" in text
    assert 'sim_args=["qpll_trim"]' in text
    assert "qpll_quad_duty" not in text
    assert re.search(r"^xskew ti tq tib tqb skew_rst chop ck skew_hi ", text, re.M)
    assert f"{stop:.6e}" in text
    # every driven control reaches its analog net through a resistance
    for net in iq_bench.DRIVEN:
        assert re.search(rf"^rdrv_{net} {net}_b {net} \d+$", text, re.M)
    assert re.search(r"^rdrv_ck ck_a ck \d+$", text, re.M)


def test_duty_case_renames_the_i_chain_only(setting):
    text, _ = iq_bench.iq_deck(setting, iq_bench.FAST, duty_case=True)
    assert ".subckt qpll_obuf_duty " in text and ".subckt qpll_quad_duty " in text
    assert re.search(r"^xbuf_i\s.*qpll_obuf_duty$", text, re.M)
    for chain in ("ib", "q", "qb"):
        assert re.search(rf"^xbuf_{chain}\s.*qpll_obuf$", text, re.M)
    assert re.search(r"^xmduty\s+g4\s+vdd\s+vss\s+vss\s+sg13_lv_nmos", text, re.M)
    assert "trim0 ibias vdd_quad 0 qpll_quad_duty" in text


def test_quad_deck(setting):
    text, stop = iq_bench.quad_deck(setting)
    assert "qpll_skew" not in text and "d_cosim" not in text
    assert "+ 0 0 0 0 0 ibias vdd_quad 0 qpll_quad" in text
    taps = re.findall(r"^xln_(\w+) ", text, re.M)
    assert taps == ["ti", "tq", "tib", "tqb"]
    assert "xquad.i" not in text
    assert stop > iq_bench.BLOCK_SETTLE_S + iq_bench.UNTRIMMED_CYCLES * iq_bench.OUTPUT_S


# ---------------------------------------------------------------------------
# Runs that must fail
# ---------------------------------------------------------------------------

def fake_ngspice(tmp_path, monkeypatch, output, code=0):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(f"#!/bin/sh\necho '{output}'\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")


@pytest.mark.parametrize("output, code", [
    ("Warning: mismatched XSPICE/co-simulator input counts: 5/4", 0),
    ("simulation(s) aborted", 0),
    ("Error: unknown subckt: qpll_skew", 0),
    ("fine", 1),
])
def test_bad_runs_fail(tmp_path, monkeypatch, output, code):
    fake_ngspice(tmp_path, monkeypatch, output, code)
    with pytest.raises(iq_bench.BenchError):
        iq_bench.simulate(tmp_path, "deck", "* deck\n")


def test_clean_run_gives_its_cpu_time(tmp_path, monkeypatch):
    # The stand-in spins for 0.4 s of its own CPU time, plus a few ms to start
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(f"#!{sys.executable} -S\n"
                      "import time\n"
                      "while time.process_time() < 0.4:\n"
                      "    pass\n"
                      "print('Note: all good')\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")

    cpu = iq_bench.simulate(tmp_path, "deck", "* deck\n")
    assert 0.4 <= cpu < 0.6
    assert (tmp_path / "deck.sp").read_text() == "* deck\n"
    assert "Note: all good" in (tmp_path / "deck.log").read_text()


def write_raw(path, time, vectors):
    names = ["time", *vectors]
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {time.size}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    table = np.column_stack([time, *vectors.values()]).astype(np.float64)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.tobytes())


def test_short_transient_fails(tmp_path):
    path = tmp_path / "iq.raw"
    time = np.linspace(0, 1e-9, 11)
    write_raw(path, time, {"v(out_i)": time * 0})
    assert iq_bench.read_waves(path, 1e-9)["v(out_i)"].size == 11
    with pytest.raises(iq_bench.BenchError, match="stopped"):
        iq_bench.read_waves(path, 2e-9)


def test_missing_or_garbled_raw_fails(tmp_path):
    with pytest.raises(iq_bench.BenchError):
        iq_bench.read_waves(tmp_path / "none.raw", 1e-9)
    (tmp_path / "bad.raw").write_text("Title: x\nBinary:\n")
    with pytest.raises(iq_bench.BenchError):
        iq_bench.read_waves(tmp_path / "bad.raw", 1e-9)


def test_missing_vector_fails():
    with pytest.raises(iq_bench.BenchError, match="i\\(vsense\\)"):
        iq_bench.wave({"time": np.zeros(2)}, "i(vsense)", "iq.raw")
    assert iq_bench.wave({"vsense#branch": np.ones(2)}, "i(vsense)", "iq.raw")[0] == 1


def test_supply_power():
    time = np.linspace(0, 10e-9, 101)
    current = np.where(time < 5e-9, -1e-3, -3e-3)
    assert iq_bench.supply_power(time, current, 1.2, 0, 4e-9) == pytest.approx(1.2e-3)
    assert iq_bench.supply_power(time, current, 1.2, 6e-9, 10e-9) == pytest.approx(3.6e-3)
    with pytest.raises(iq_bench.BenchError):
        iq_bench.supply_power(time, current, 1.2, 11e-9, 12e-9)


# ---------------------------------------------------------------------------
# Trim events
# ---------------------------------------------------------------------------

# A value-change dump of the trim module in the form Icarus writes, typed in
TRIM_EVENTS = """\
$date trim events written for the iq bench tests $end
$timescale 1 ps $end
$scope module top $end
$var wire 1 " trim4_d $end
$var wire 1 # trim3_d $end
$var wire 1 $ trim2_d $end
$var wire 1 % trim1_d $end
$var wire 1 & trim0_d $end
$var wire 1 ( chop_d $end
$var wire 1 ) skew_rst_d $end
$var wire 1 * busy_d $end
$var wire 1 ! done_d $end
$var wire 1 + rail1_d $end
$var wire 1 , rail0_d $end
$var wire 1 - code0_4_d $end
$var wire 1 . code0_3_d $end
$var wire 1 / code0_2_d $end
$var wire 1 0 code0_1_d $end
$var wire 1 1 code0_0_d $end
$var wire 1 2 code1_4_d $end
$var wire 1 3 code1_3_d $end
$var wire 1 4 code1_2_d $end
$var wire 1 5 code1_1_d $end
$var wire 1 6 code1_0_d $end
$upscope $end
$enddefinitions $end
#0
0"
0#
0$
0%
0&
0(
1)
0*
0!
0+
0,
0-
0.
0/
00
01
02
03
04
05
06
#20000
0)
#50000
0&
0%
0$
1#
0"
#180000
1&
1%
1$
1#
1"
11
10
0/
0.
0-
16
15
04
13
12
1!
1+
0,
1)
#184000
0!
"""


def test_trim_events(tmp_path):
    path = tmp_path / "events.vcd"
    path.write_text(TRIM_EVENTS)
    events = iq_bench.trim_events(path)
    done = iq_bench.first_time(events["done"], 1)
    assert done == pytest.approx(180e-9)
    assert iq_bench.value_at(events["code0"], done) == 3
    assert iq_bench.value_at(events["code1"], done) == -5
    assert iq_bench.value_at(events["trim"], done) == -1
    assert iq_bench.value_at(events["trim"], 50e-9) == 8
    assert iq_bench.value_at(events["rail0"], done) == 0
    assert iq_bench.value_at(events["rail1"], done) == 1
    assert iq_bench.first_time(events["skew_rst"], 0) == pytest.approx(20e-9)
    assert iq_bench.first_time(events["done"], 1, after=181e-9) is None


@pytest.mark.parametrize("change", [
    lambda text: text.replace("$var wire 1 ! done_d $end\n", ""),
    lambda text: text.replace("#180000", "#18x000"),
    lambda text: "",
])
def test_bad_trim_events_fail(tmp_path, change):
    path = tmp_path / "events.vcd"
    path.write_text(change(TRIM_EVENTS))
    with pytest.raises(iq_bench.BenchError):
        iq_bench.trim_events(path)


def test_trim_events_missing_file_fails(tmp_path):
    with pytest.raises(iq_bench.BenchError):
        iq_bench.trim_events(tmp_path / "events.vcd")


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert iq_bench.main(["iq"]) == 1
    assert "not run under signoff" in capsys.readouterr().err
