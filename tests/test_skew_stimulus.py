# ---------------------------------------------------------------------------
# test_skew_stimulus.py  tests of the sensor testbenches' tables
# ---------------------------------------------------------------------------

import re

import pytest

from qpll import skew_stimulus as stimulus


def segment(start, condition="A", rotation=0, q_code=1, ib_code=1, sources="base"):
    return stimulus.Segment(start, start + 2000, start + 6000, condition, rotation, q_code,
                            ib_code, sources)


def points(lines):
    """Times (ps) and levels of a pwl source's changes, from its lines."""
    text = " ".join(line.lstrip("+ ") for line in lines)
    body = re.search(r"pwl\((.*)\)", text).group(1).split()
    values = []
    for token in body:
        if token.endswith("n"):
            values.append(round(float(token[:-1]) * 1000))
        elif token.startswith("{"):
            values.append(1 if token in ("{vdd}", "{1*vdd}") else 0)
        else:
            values.append(float(token))
    return list(zip(values[0::2], values[1::2]))


def level_at(lines, time_ps):
    current = None
    for when, value in points(lines):
        if when <= time_ps:
            current = value
    return current


@pytest.fixture
def plan():
    return stimulus.Plan("deck.sp", 30000, (
        segment(0, "A", 0, 1, 1),
        segment(8000, "C", 2, 2, 17),
        segment(16000, "B", 1, 2, 17),
    ), False)


# ---------------------------------------------------------------------------
# Formatting
# ---------------------------------------------------------------------------

def test_nanoseconds():
    assert stimulus.ns(0) == "0"
    assert stimulus.ns(15000) == "15n"
    assert stimulus.ns(32120) == "32.12n"
    assert stimulus.ns(122162) == "122.162n"


# ---------------------------------------------------------------------------
# Controls
# ---------------------------------------------------------------------------

def test_rotation_and_condition_bits(plan):
    rot1 = stimulus.bit_source("vrot1", "rot1", plan, lambda s: s.rotation >> 1)
    rot0 = stimulus.bit_source("vrot0", "rot0", plan, lambda s: s.rotation & 1)
    # rotation 2 in the second segment, rotation 1 in the third
    assert (level_at(rot1, 9000), level_at(rot0, 9000)) == (1, 0)
    assert (level_at(rot1, 17000), level_at(rot0, 17000)) == (0, 1)
    block = "\n".join(stimulus.control_block(plan))
    sel1 = [line for line in block.splitlines() if line.startswith("vsel1")]
    assert sel1 and "8.1n {0*vdd} 8.12n {1*vdd}" in block


def test_code_bits_change_after_the_start(plan):
    lines = stimulus.control_block(plan)
    text = "\n".join(lines)
    groups = {}
    name = None
    for line in lines:
        if not line.startswith("+"):
            name = line.split()[0]
            groups[name] = []
        groups[name].append(line)
    # Q 1 then 2: bit 0 falls and bit 1 rises 100 ps after 8 ns
    assert level_at(groups["vq0"], 8050) == 1 and level_at(groups["vq0"], 8200) == 0
    assert level_at(groups["vq1"], 8050) == 0 and level_at(groups["vq1"], 8200) == 1
    # Ib 17 = 10001b
    assert [level_at(groups[f"vib{bit}"], 9000) for bit in range(5)] == [1, 0, 0, 0, 1]
    assert "vq4     trim_q4   0 pwl(0 {0*vdd})" in text


def test_rst_and_ck(plan):
    rst = stimulus.rst_source(plan)
    assert level_at(rst, 1000) == 1 and level_at(rst, 2100) == 0
    assert level_at(rst, 8100) == 1 and level_at(rst, 10100) == 0
    ck = stimulus.ck_source(plan)
    assert level_at(ck, 5900) == 0 and level_at(ck, 6100) == 1 and level_at(ck, 7000) == 0
    assert stimulus.decision_block(plan) == ["let tck = vector(3)",
                                             "compose tck values 6n 14n 22n"]


# ---------------------------------------------------------------------------
# Sources
# ---------------------------------------------------------------------------

def pulse_window(line):
    """First and last rising edge (ps, without lsb and step) of a pulse line."""
    match = re.search(r"pulse\(\{vlo\} \{vdd\} \{([^}]*)\}.*\{per\}(?: (\d+))?\)", line)
    expression, count = match.group(1), match.group(2)
    node = line.split()[1]
    delay = stimulus.DELAYS[node][1]
    first = int(re.search(r"\+(\d+)\*per$", expression).group(1)) if "*per" in \
        expression.replace("3*per/4", "") else 0
    start = delay + first * stimulus.PERIOD_PS
    end = None if count is None else start + (int(count) - 1) * stimulus.PERIOD_PS
    return start, end


def test_delayed_sources_cover_their_windows():
    plan = stimulus.skew_plan()
    lines = {line.split()[0]: line for line in stimulus.source_block(plan)
             if line.startswith("v")}
    times = stimulus.switch_times(plan)
    windows = {"vsq0": (0, times["P"]), "vsqp": (times["P"], times["N"]),
               "vsibs": (0, times["base"]), "vsib0": (times["base"], times["P"]),
               "vsibp": (times["P"], times["N"])}
    for name, (begin, end) in windows.items():
        start, last = pulse_window(lines[name])
        node = lines[name].split()[1]
        assert start <= max(begin - stimulus.PERIOD_PS, stimulus.DELAYS[node][1]), name
        assert last is not None and last >= end, name
    for name in ("vsqn", "vsibn", "vsi", "vsqb"):
        assert pulse_window(lines[name])[1] is None, name
    assert times == {"step": 0, "base": 32100, "P": 122100, "N": 167100}


def test_null_deck_has_one_source_a_phase():
    lines = stimulus.source_block(stimulus.null_plan())
    assert [line.split()[0] for line in lines[1:]] == ["vsi", "vsq", "vsib", "vsqb"]


# ---------------------------------------------------------------------------
# Decks and bad input
# ---------------------------------------------------------------------------

def deck(stop="30n"):
    blocks = "\n".join(f"{stimulus.begin_marker(name)}\nold\n{stimulus.end_marker(name)}"
                       for name in stimulus.BLOCKS)
    return f"title\n.param per    = 250p\n{blocks}\ntran 2p {stop}\n"


def test_render_replaces_every_block(plan):
    text = stimulus.render(deck(), plan)
    assert "old" not in text
    assert "compose tck values 6n 14n 22n" in text
    assert stimulus.render(text, plan) == text


def test_render_fails_on_a_garbled_deck(plan):
    with pytest.raises(ValueError, match="tran stop"):
        stimulus.render(deck("31n"), plan)
    with pytest.raises(ValueError, match="controls blocks"):
        stimulus.render(deck().replace(stimulus.end_marker("controls"), ""), plan)
    with pytest.raises(ValueError, match="period"):
        stimulus.render(deck().replace("250p", "200p"), plan)


def test_bad_plans_fail():
    with pytest.raises(ValueError, match="condition"):
        segment(0, "D")
    with pytest.raises(ValueError, match="rotation"):
        segment(0, rotation=4)
    with pytest.raises(ValueError, match="bank code"):
        segment(0, q_code=32)
    with pytest.raises(ValueError, match="before the last decision"):
        stimulus.Plan("deck.sp", 30000, (segment(0), segment(5000)), False)
    with pytest.raises(ValueError, match="past the stop"):
        stimulus.Plan("deck.sp", 6500, (segment(0),), False)
    with pytest.raises(ValueError, match="delayed sources"):
        stimulus.Plan("deck.sp", 30000, (segment(0, sources="P"),), False)


def test_committed_decks_follow_their_plans():
    assert stimulus.main(["--check"]) == 0
