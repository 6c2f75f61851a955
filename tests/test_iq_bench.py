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

GIGAHERTZ = iq_bench.Timing("test", 1e9, (("RESET_CLK", 2), ("SETTLE_CLK", 11), ("VOTES", 1)),
                            False)


@pytest.fixture
def setting(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return iq_bench.Setting(tmp_path / "run", str(header), str(netlist), 1.2, "tt")


def tied(text):
    """Rail each static net is tied to, by net."""
    return dict(re.findall(r"^r_(\w+) \1 (code_high|0) \d+$", text, re.M))


# ---------------------------------------------------------------------------
# Static decks
# ---------------------------------------------------------------------------

def test_static_deck(setting):
    banks = {"i": 0, "q": 5, "ib": 16, "qb": 31}
    text, stop = iq_bench.static_deck(setting, banks, "trimmed")
    assert f".include {setting.header}" in text
    assert f".include {setting.netlist}" in text
    assert ".lib" not in text and "seed" not in text and ".temp" not in text
    assert "set num_threads=1" in text
    assert "d_cosim" not in text and "qpll_quad_duty" not in text
    assert stop > iq_bench.BLOCK_SETTLE_S + iq_bench.MEASURE_CYCLES * iq_bench.OUTPUT_S
    assert re.search(rf"^tran \S+ {stop:.6e} 0 2\.5000e-12$", text, re.M)
    # the block's ports, in order, and the bank nets MSB first
    instance = re.search(r"^xquad (.*?)\n(?!\+)", text, re.M | re.S).group(0)
    nets = instance.replace("\n+", " ").split()[1:]
    assert nets[:7] == ["ckp", "ckn", "out_i", "out_q", "out_ib", "out_qb", "fbclk"]
    assert nets[7:12] == ["trim_i4", "trim_i3", "trim_i2", "trim_i1", "trim_i0"]
    assert nets[22:27] == ["trim_qb4", "trim_qb3", "trim_qb2", "trim_qb1", "trim_qb0"]
    assert nets[27:] == ["ibias", "vdd_quad", "0", "qpll_quad"]
    levels = tied(text)
    assert [levels[f"trim_q{bit}"] for bit in range(4, -1, -1)] == \
        ["0", "0", "code_high", "0", "code_high"]
    assert [levels[f"trim_ib{bit}"] for bit in range(4, -1, -1)] == \
        ["code_high", "0", "0", "0", "0"]
    assert all(levels[f"trim_i{bit}"] == "0" for bit in range(5))
    assert all(levels[f"trim_qb{bit}"] == "code_high" for bit in range(5))
    # the sensor on the outputs, held in reset
    assert re.search(r"^xskew out_i out_q out_ib out_qb rot1 rot0 sel1 sel0 skew_rst ck skew_hi"
                     r" vdd_sense 0 qpll_skew$", text, re.M)
    assert levels["skew_rst"] == "code_high"
    assert levels["rot1"] == levels["rot0"] == levels["sel1"] == levels["sel0"] == "0"
    assert re.search(r"^xdiv16 fbclk fb vdd_div 0 qpll_div16$", text, re.M)
    for phase in iq_bench.PHASES:
        assert re.search(rf"^cl_{phase} out_{phase} 0 1\.5000e-13$", text, re.M)


@pytest.mark.parametrize("banks", [
    {"i": 0, "q": 0, "ib": 0, "qb": 32},
    {"i": -1, "q": 0, "ib": 0, "qb": 0},
    {"i": 0, "q": 0, "ib": 0},
    {"i": 0, "q": 0, "ib": 0, "qb": 1.0},
])
def test_bank_codes_out_of_range_fail(setting, banks):
    with pytest.raises(iq_bench.BenchError):
        iq_bench.static_deck(setting, banks, "trimmed")


def test_quad_deck_holds_the_next_stages(setting):
    text, _ = iq_bench.quad_deck(setting, ".subckt qpll_skew a\n.ends qpll_skew\n",
                                 ".subckt qpll_div16 in fb vdd vss\n.ends qpll_div16\n")
    assert text.index(".subckt qpll_skew ") < text.index("xskew ")
    assert ".subckt qpll_div16 " in text
    assert "d_cosim" not in text
    levels = tied(text)
    assert all(levels[net] == "0" for net in iq_bench.BANK_NETS)
    assert len(iq_bench.BANK_NETS) == 20


def test_next_stages_come_from_the_schematics():
    sensor, divider = iq_bench.next_stages()
    assert ".subckt qpll_skew " in sensor and ".subckt qpll_div16 " in divider


def test_duty_case_renames_the_i_chain_only(setting):
    text, _ = iq_bench.static_deck(setting, {phase: 0 for phase in iq_bench.PHASES}, "untrimmed",
                                   duty_case=True)
    assert ".subckt qpll_obuf_duty " in text and ".subckt qpll_quad_duty " in text
    assert re.search(r"^xbuf_i\s(.*\n\+)*.*qpll_obuf_duty\s*$", text, re.M)
    for chain in ("ib", "q", "qb"):
        assert re.search(rf"^xbuf_{chain}\s(.*\n\+)*.*qpll_obuf\s*$", text, re.M)
    assert re.search(rf"^xmduty\s+{iq_bench.DUTY_NODE}\s+vdd\s+vss\s+vss\s+sg13_lv_nmos", text,
                     re.M)
    assert "+ ibias vdd_quad 0 qpll_quad_duty" in text


# ---------------------------------------------------------------------------
# Trim deck and logic
# ---------------------------------------------------------------------------

def test_trim_deck(setting):
    parameters = iq_bench.logic_parameters(iq_bench.FAST)
    text, stop = iq_bench.trim_deck(setting, iq_bench.FAST, parameters, 5e-12, False)
    assert 'sim_args=["qpll_trim"]' in text
    assert re.search(rf"^tran \S+ {stop:.6e} 0 5\.0000e-12$", text, re.M)
    assert "stop when v(done_a) > 0.6000" in text
    # every port bit of the logic, in order
    inputs = re.search(r"^atrim \[(.*)\]$", text, re.M).group(1).split()
    outputs = re.search(r"^\+ \[(.*)\] trim$", text, re.M).group(1).split()
    assert inputs == ["clk_d", "rst_n_d", "start_d", "abort_d", "skew_hi_d"]
    assert len(outputs) == 4 * 5 + 2 + 2 + 3 + 3 * 5 + 6 * 5 + 6 + 4
    assert outputs[:2] == ["trim_i_4_d", "trim_i_3_d"] and outputs[-1] == "bank_rail_0_d"
    # bank bits and sensor controls reach their nets through a driver
    for net in iq_bench.BANK_NETS + ["rot1", "rot0", "sel1", "sel0", "skew_rst"]:
        assert re.search(rf"^r_{net} {net}_b {net} \d+$", text, re.M)
    bridge = re.search(r"^aout \[(.*)\]\n\+ \[(.*)\] level$", text, re.M)
    pairs = dict(zip(bridge.group(1).split(), bridge.group(2).split()))
    assert pairs["trim_qb_0_d"] == "trim_qb0_b" and pairs["skew_sel_1_d"] == "sel1_b"
    assert pairs["done_d"] == "done_a"
    # one comparator clock a step, its decision settled ahead of the sample
    edges = iq_bench.comparator_edges(iq_bench.FAST, parameters)
    ck = re.search(r"^vck ck_a 0 pulse\(0 \{vdd\} (\S+) \S+ \S+ (\S+) (\S+)\)$", text, re.M)
    assert float(ck.group(1)) == pytest.approx(edges[0], abs=1e-15)
    assert float(ck.group(3)) == pytest.approx(edges[1] - edges[0], abs=1e-15)
    assert re.search(r"^r_ck ck_a ck \d+$", text, re.M)
    assert "eprvcd " in text


def test_logic_timing_clocks_the_comparator_on_clk(setting):
    parameters = iq_bench.logic_parameters(iq_bench.LOGIC_TIMING)
    text, _ = iq_bench.trim_deck(setting, iq_bench.LOGIC_TIMING, parameters, 5e-12, False)
    assert re.search(r"^r_ck clk_a ck \d+$", text, re.M)
    assert "vck " not in text


def test_sample_and_comparator_times():
    # start at 8 ns, release 2 clocks later; the flop samples 11 - 2 = 9
    # clocks after the release, then every 13 clocks
    parameters = {"RESET_CLK": 2, "SETTLE_CLK": 11, "VOTES": 1}
    samples = iq_bench.sample_times(GIGAHERTZ, parameters)
    assert len(samples) == 30
    assert samples[0] == pytest.approx(19e-9)
    assert samples[-1] - samples[0] == pytest.approx(29 * 13e-9)
    edges = iq_bench.comparator_edges(GIGAHERTZ, parameters)
    assert samples - edges == pytest.approx(np.full(30, iq_bench.RESOLVE_S))
    # at the logic's timing the comparator's edge is the clk edge before
    logic = iq_bench.Timing("test", 62.5e6, (), True)
    assert iq_bench.sample_times(logic, parameters) - iq_bench.comparator_edges(
        logic, parameters) == pytest.approx(np.full(30, 16e-9))


def test_fast_timing_leaves_the_sensor_its_settle_time():
    parameters = iq_bench.logic_parameters(iq_bench.FAST)
    release = iq_bench.start_edge(iq_bench.FAST) + parameters["RESET_CLK"] / iq_bench.FAST.clk_hz
    first = iq_bench.comparator_edges(iq_bench.FAST, parameters)[0]
    assert iq_bench.SENSOR_SETTLE_S <= first - release < iq_bench.SENSOR_SETTLE_S + 0.5e-9
    assert "vck" in "\n".join(iq_bench.comparator_clock(iq_bench.FAST, parameters))
    short = dict(parameters, SETTLE_CLK=parameters["SETTLE_CLK"] - 1)
    with pytest.raises(iq_bench.BenchError, match="settle"):
        iq_bench.comparator_clock(iq_bench.FAST, short)


def skew_hi(changes, stop=400e-9):
    """skew_hi stepping between 0 and 1.2 V at the given times."""
    time = np.sort(np.concatenate([np.linspace(0, stop, 40001), np.asarray(changes) - 1e-12,
                                   np.asarray(changes) + 1e-12]))
    level = np.zeros_like(time)
    for index, when in enumerate(changes):
        level = np.where(time >= when, 1.2 * ((index + 1) % 2), level)
    return time, level


def test_late_comparator_fails():
    parameters = {"RESET_CLK": 2, "SETTLE_CLK": 11, "VOTES": 1}
    samples = iq_bench.sample_times(GIGAHERTZ, parameters)
    edges = iq_bench.comparator_edges(GIGAHERTZ, parameters)
    on_time = edges[[3, 4, 9]] + 0.5e-9
    iq_bench.check_resolved(*skew_hi(on_time), 1.2, GIGAHERTZ, parameters)
    late = np.append(on_time, samples[12] - 20e-12)
    with pytest.raises(iq_bench.BenchError, match="after the sample"):
        iq_bench.check_resolved(*skew_hi(late), 1.2, GIGAHERTZ, parameters)


def schedule(releases):
    return {"skew_rst": [(0.0, 1)] + [(when, value) for release in releases
                                      for when, value in ((release - 3e-9, 1), (release, 0))]}


def test_schedule():
    parameters = {"RESET_CLK": 2, "SETTLE_CLK": 11, "VOTES": 1}
    releases = 8e-9 + (2 + 13 * np.arange(30)) * 1e-9 + 20e-12
    iq_bench.check_schedule(schedule(releases), GIGAHERTZ, parameters, 400e-9)
    for changed in (releases[:-1], releases + 1e-9, releases - 40e-12):
        with pytest.raises(iq_bench.BenchError, match="release"):
            iq_bench.check_schedule(schedule(changed), GIGAHERTZ, parameters, 400e-9)


def test_trim_stop_covers_every_step():
    for timing in (iq_bench.FAST, iq_bench.LOGIC_TIMING):
        parameters = iq_bench.logic_parameters(timing)
        start = iq_bench.start_edge(timing)
        assert start >= iq_bench.BLOCK_SETTLE_S
        assert start - iq_bench.BLOCK_SETTLE_S < 1 / timing.clk_hz
        clocks = (iq_bench.trim_stop(timing, parameters) - start) * timing.clk_hz
        assert clocks > 30 * iq_bench.step_clocks(parameters) + 1


def test_logic_parameters(tmp_path):
    source = tmp_path / "trim.sv"
    source.write_text("module qpll_trim #(\n    parameter int RESET_CLK  = 2,\n"
                      "    parameter int SETTLE_CLK = 7,\n    parameter int VOTES      = 3\n) ();\n")
    assert iq_bench.logic_parameters(iq_bench.LOGIC_TIMING, source) == \
        {"RESET_CLK": 2, "SETTLE_CLK": 7, "VOTES": 3}
    fast = iq_bench.logic_parameters(GIGAHERTZ, source)
    assert fast == {"RESET_CLK": 2, "SETTLE_CLK": 11, "VOTES": 1}
    assert iq_bench.step_clocks(fast) == 13
    source.write_text("module qpll_trim #(parameter int RESET_CLK = 2) ();\n")
    with pytest.raises(iq_bench.BenchError, match="SETTLE_CLK"):
        iq_bench.logic_parameters(iq_bench.LOGIC_TIMING, source)
    with pytest.raises(iq_bench.BenchError, match="missing"):
        iq_bench.logic_parameters(iq_bench.LOGIC_TIMING, tmp_path / "none.sv")


def test_the_logic_matches_the_bench():
    iq_bench.check_ports(iq_bench.LOGIC_SOURCES[0].read_text())


@pytest.mark.parametrize("change", [
    lambda text: text.replace("output logic [4:0] trim_q,", "output logic [3:0] trim_q,"),
    lambda text: re.sub(r"(output logic \[4:0\] )trim_i,(\s+)(output logic \[4:0\] )trim_q,",
                        r"\1trim_q,\2\3trim_i,", text),
    lambda text: text.replace("input  logic       abort,\n", ""),
    lambda text: text.replace("output logic [3:0] bank_rail", "output logic [3:0] bank_rail,\n"
                              "    output logic       spare"),
    lambda text: text.replace("module qpll_trim", "modul qpll_trim"),
])
def test_a_changed_logic_port_fails(change):
    text = iq_bench.LOGIC_SOURCES[0].read_text()
    changed = change(text)
    assert changed != text
    with pytest.raises(iq_bench.BenchError):
        iq_bench.check_ports(changed)


def test_module_ports_reads_shared_declarations():
    text = ("module m #(parameter int A = 1) (input logic clk, rst_n, // clock\n"
            "  output logic [4:0] x, y, output z);\nendmodule\n")
    assert iq_bench.module_ports(text) == [("input", "clk", 1), ("input", "rst_n", 1),
                                           ("output", "x", 5), ("output", "y", 5),
                                           ("output", "z", 1)]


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
    assert iq_bench.read_waves(path, None)["time"][-1] == pytest.approx(1e-9)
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
# TRIM_EVENTS holds the logic's output bits in the form ngspice's eprvcd
# writes, made up for these tests: skew_rst falls at 20 ns, a trial
# code at 50 ns, and done at 180 ns with A = 3, B = -5, C = 0, passes
# a0 = 2, a1 = 4, b0 = -6, b1 = -4, c0 = -16 (railed), c1 = 15 (railed),
# banks I 0, Q 0, Ib 3, Qb 0 (saturated, flagged).

TRIM_EVENTS = r"""
$date trim events written for the iq bench tests $end
$version ngspice 45 $end
$timescale 1 ps $end
$var wire 1 ! trim_i_4_d $end
$var wire 1 " trim_i_3_d $end
$var wire 1 # trim_i_2_d $end
$var wire 1 $ trim_i_1_d $end
$var wire 1 % trim_i_0_d $end
$var wire 1 & trim_q_4_d $end
$var wire 1 ' trim_q_3_d $end
$var wire 1 ( trim_q_2_d $end
$var wire 1 ) trim_q_1_d $end
$var wire 1 * trim_q_0_d $end
$var wire 1 + trim_ib_4_d $end
$var wire 1 , trim_ib_3_d $end
$var wire 1 - trim_ib_2_d $end
$var wire 1 . trim_ib_1_d $end
$var wire 1 / trim_ib_0_d $end
$var wire 1 0 trim_qb_4_d $end
$var wire 1 1 trim_qb_3_d $end
$var wire 1 2 trim_qb_2_d $end
$var wire 1 3 trim_qb_1_d $end
$var wire 1 4 trim_qb_0_d $end
$var wire 1 5 skew_rot_1_d $end
$var wire 1 6 skew_rot_0_d $end
$var wire 1 7 skew_sel_1_d $end
$var wire 1 8 skew_sel_0_d $end
$var wire 1 9 skew_rst_d $end
$var wire 1 : busy_d $end
$var wire 1 ; done_d $end
$var wire 1 < code_a_4_d $end
$var wire 1 = code_a_3_d $end
$var wire 1 > code_a_2_d $end
$var wire 1 ? code_a_1_d $end
$var wire 1 @ code_a_0_d $end
$var wire 1 A code_b_4_d $end
$var wire 1 B code_b_3_d $end
$var wire 1 C code_b_2_d $end
$var wire 1 D code_b_1_d $end
$var wire 1 E code_b_0_d $end
$var wire 1 F code_c_4_d $end
$var wire 1 G code_c_3_d $end
$var wire 1 H code_c_2_d $end
$var wire 1 I code_c_1_d $end
$var wire 1 J code_c_0_d $end
$var wire 1 K pass_a0_4_d $end
$var wire 1 L pass_a0_3_d $end
$var wire 1 M pass_a0_2_d $end
$var wire 1 N pass_a0_1_d $end
$var wire 1 O pass_a0_0_d $end
$var wire 1 P pass_a1_4_d $end
$var wire 1 Q pass_a1_3_d $end
$var wire 1 R pass_a1_2_d $end
$var wire 1 S pass_a1_1_d $end
$var wire 1 T pass_a1_0_d $end
$var wire 1 U pass_b0_4_d $end
$var wire 1 V pass_b0_3_d $end
$var wire 1 W pass_b0_2_d $end
$var wire 1 X pass_b0_1_d $end
$var wire 1 Y pass_b0_0_d $end
$var wire 1 Z pass_b1_4_d $end
$var wire 1 [ pass_b1_3_d $end
$var wire 1 \ pass_b1_2_d $end
$var wire 1 ] pass_b1_1_d $end
$var wire 1 ^ pass_b1_0_d $end
$var wire 1 _ pass_c0_4_d $end
$var wire 1 ` pass_c0_3_d $end
$var wire 1 a pass_c0_2_d $end
$var wire 1 b pass_c0_1_d $end
$var wire 1 c pass_c0_0_d $end
$var wire 1 d pass_c1_4_d $end
$var wire 1 e pass_c1_3_d $end
$var wire 1 f pass_c1_2_d $end
$var wire 1 g pass_c1_1_d $end
$var wire 1 h pass_c1_0_d $end
$var wire 1 i pass_rail_5_d $end
$var wire 1 j pass_rail_4_d $end
$var wire 1 k pass_rail_3_d $end
$var wire 1 l pass_rail_2_d $end
$var wire 1 m pass_rail_1_d $end
$var wire 1 n pass_rail_0_d $end
$var wire 1 o bank_rail_3_d $end
$var wire 1 p bank_rail_2_d $end
$var wire 1 q bank_rail_1_d $end
$var wire 1 r bank_rail_0_d $end
$enddefinitions $end
$dumpvars
0!
0"
0#
0$
0%
0&
0'
0(
0)
0*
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
07
08
19
0:
0;
0<
0=
0>
0?
0@
0A
0B
0C
0D
0E
0F
0G
0H
0I
0J
0K
0L
0M
0N
0O
0P
0Q
0R
0S
0T
0U
0V
0W
0X
0Y
0Z
0[
0\
0]
0^
0_
0`
0a
0b
0c
0d
0e
0f
0g
0h
0i
0j
0k
0l
0m
0n
0o
0p
0q
0r
$end
#20000
09
#50000
1&
0'
0(
0)
1*
#180000
0&
0'
0(
0)
0*
0+
0,
0-
1.
1/
0<
0=
0>
1?
1@
1A
1B
0C
1D
1E
0K
0L
0M
1N
0O
0P
0Q
1R
0S
0T
1U
1V
0W
1X
0Y
1Z
1[
1\
0]
0^
1_
0`
0a
0b
0c
0d
1e
1f
1g
1h
1i
1j
0k
0l
0m
0n
1o
0p
0q
0r
1;
19
#184000
0;
"""


@pytest.fixture
def events_file(tmp_path):
    path = tmp_path / "trim_events.vcd"
    path.write_text(TRIM_EVENTS.lstrip("\n"))
    return path


def test_trim_events(events_file):
    events = iq_bench.trim_events(events_file)
    result = iq_bench.trim_result(events, 10e-9, 2e-9)
    assert result.done_s == pytest.approx(180e-9)
    assert result.released_s == pytest.approx(20e-9)
    assert result.codes == {"a": 3, "b": -5, "c": 0}
    assert result.passes == {"a0": 2, "a1": 4, "b0": -6, "b1": -4, "c0": -16, "c1": 15}
    assert result.rails == {"a0": 0, "a1": 0, "b0": 0, "b1": 0, "c0": 1, "c1": 1}
    assert result.banks == {"i": 0, "q": 0, "ib": 3, "qb": 0}
    assert result.bank_rails == {"i": 0, "q": 0, "ib": 0, "qb": 1}
    assert iq_bench.value_at(events["bank_q"], 60e-9) == 17
    figures = iq_bench.trim_figures(result)
    assert figures["rail_passes"] == 2 and figures["bank_rails"] == 1
    assert figures["pass_b0"] == -6 and figures["code_b"] == -5


def test_trim_that_does_not_finish_fails(events_file):
    events = iq_bench.trim_events(events_file)
    with pytest.raises(iq_bench.BenchError, match="did not finish"):
        iq_bench.trim_result(events, 181e-9, 2e-9)


def test_a_code_before_the_start_fails(events_file):
    events = iq_bench.trim_events(events_file)
    with pytest.raises(iq_bench.BenchError, match="before the start"):
        iq_bench.trim_result(events, 55e-9, 2e-9)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("$var wire 1 ; done_d $end\n", ""),
    lambda text: text.replace("#180000", "#18x000"),
    lambda text: "",
])
def test_bad_trim_events_fail(tmp_path, change):
    path = tmp_path / "events.vcd"
    path.write_text(change(TRIM_EVENTS.lstrip("\n")))
    with pytest.raises(iq_bench.BenchError):
        iq_bench.trim_events(path)


def test_unknown_code_at_done_fails(tmp_path):
    path = tmp_path / "events.vcd"
    text = TRIM_EVENTS.lstrip("\n")
    path.write_text(text.replace("#184000\n", "#181000\nx@\n#184000\n"))
    events = iq_bench.trim_events(path)
    with pytest.raises(iq_bench.BenchError, match="unknown"):
        iq_bench.trim_result(events, 10e-9, 2e-9)


def test_trim_events_missing_file_fails(tmp_path):
    with pytest.raises(iq_bench.BenchError):
        iq_bench.trim_events(tmp_path / "events.vcd")


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert iq_bench.main(["iq"]) == 1
    assert "not run under signoff" in capsys.readouterr().err
