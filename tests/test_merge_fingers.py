# ---------------------------------------------------------------------------
# test_merge_fingers.py  regrouping of the extracted netlist
# ---------------------------------------------------------------------------
from collections import defaultdict
from pathlib import Path

import pytest

from qpll import merge_fingers

CASES = Path(__file__).parent / "cases"
EXTRACTED = CASES / "extracted_fingers.spice"
SCHEMATIC = CASES / "buf_fingers.sp"
SCALE = {"p": 1e-12, "u": 1e-6}


def run(tmp_path, extracted, schematic=SCHEMATIC):
    source = tmp_path / "in.spice"
    source.write_text(extracted)
    target = tmp_path / "out.spice"
    status = merge_fingers.main([str(source), str(target), str(schematic)])
    return status, target


def devices(target):
    found = []
    for line in target.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("XF"):
            params = dict(item.split("=") for item in fields[6:])
            found.append((tuple(fields[1:6]), {k: float(v) for k, v in params.items()}))
    return found


def test_fingers_go_to_the_schematic_devices(tmp_path):
    status, target = run(tmp_path, EXTRACTED.read_text())
    assert status == 0
    first = [p for nodes, p in devices(target)
             if nodes == ("mid", "in", "vss", "vss", "sg13_lv_nmos")]
    assert [(p["w"], p["ng"]) for p in first] == [(pytest.approx(2e-6), 2), (pytest.approx(1e-6), 1)]
    assert [first[0]["ad"], first[0]["as"], first[1]["as"]] == pytest.approx(
        [0.38e-12, 0.68e-12, 0.34e-12], rel=1e-6, abs=0)


# ---------------------------------------------------------------------------
# Junctions of every net
# ---------------------------------------------------------------------------

def number(text):
    return float(text[:-1]) * SCALE[text[-1]] if text[-1] in SCALE else float(text)


def net_junctions(text):
    """Net -> [area, perimeter] of the transistor junctions on it."""
    nets = defaultdict(lambda: [0.0, 0.0])
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[5].startswith("sg13_lv_"):
            continue
        params = dict(item.split("=") for item in fields[6:])
        for net, area, perimeter in ((fields[1], "ad", "pd"), (fields[3], "as", "ps")):
            nets[net][0] += number(params[area])
            nets[net][1] += number(params[perimeter])
    assert nets, "no transistor in the netlist"
    return dict(nets)


def same_junctions(first, second):
    return first.keys() == second.keys() and all(
        first[net] == pytest.approx(second[net], rel=1e-6, abs=0) for net in first)


def tampered(text, device, change):
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.startswith(device + " "):
            fields = line.split()
            params = dict(item.split("=") for item in fields[6:])
            change(params)
            lines[index] = " ".join(fields[:6] + [f"{k}={v}" for k, v in params.items()])
            return "\n".join(lines)
    raise AssertionError(f"no device {device}")


def doubled_drain(params):
    params["ad"] = str(2 * float(params["ad"]))


def swapped_sides(params):
    params["ad"], params["as"] = params["as"], params["ad"]
    params["pd"], params["ps"] = params["ps"], params["pd"]


def test_every_net_keeps_its_junctions(tmp_path):
    extracted = EXTRACTED.read_text()
    status, target = run(tmp_path, extracted)
    assert status == 0
    before, after = net_junctions(extracted), net_junctions(target.read_text())
    assert before["mid"] == pytest.approx([0.95e-12, 6.52e-6], rel=1e-6, abs=0)
    assert before["vss"] == pytest.approx([1.59e-12, 12.18e-6], rel=1e-6, abs=0)
    assert same_junctions(before, after)


@pytest.mark.parametrize("change", [doubled_drain, swapped_sides])
def test_a_wrong_junction_sum_is_caught(tmp_path, change):
    status, target = run(tmp_path, EXTRACTED.read_text())
    assert status == 0
    merged = target.read_text()
    before = net_junctions(EXTRACTED.read_text())
    assert same_junctions(before, net_junctions(merged))
    assert not same_junctions(before, net_junctions(tampered(merged, "XF1", change)))


def test_other_devices_and_lines_stay(tmp_path):
    status, target = run(tmp_path, EXTRACTED.read_text())
    found = devices(target)
    assert len(found) == 7
    assert any(nodes[0] == "xu_keep" for nodes, _ in found)
    longer = [p for nodes, p in found if nodes[1] == "mid" and nodes[4] == "sg13_lv_nmos"]
    assert len(longer) == 1 and longer[0]["l"] == pytest.approx(0.26e-6)
    text = target.read_text()
    assert "X7 out tail cap_cmim w=4u l=4u" in text
    assert "Cw1 mid net_n3_1 2.5e-17" in text


def test_a_finger_too_many_fails(tmp_path):
    extra = "X9 mid in vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u\n"
    text = EXTRACTED.read_text().replace(".ends", extra + ".ends")
    assert run(tmp_path, text)[0] != 0


def test_a_device_missing_from_the_schematic_fails(tmp_path):
    text = EXTRACTED.read_text().replace("X6 out vss", "X6 out vdd")
    assert run(tmp_path, text)[0] != 0


@pytest.mark.parametrize("text", [
    "",
    "X0 out in vss vss sg13_lv_nmos w=1u l=0.13u ad=1p as=1p pd=1u ps=1u\n",
    ".subckt buf_fingers in out vdd vss\nX0 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u ad=1p\n.ends\n",
    ".subckt buf_fingers in out vdd vss\nX0 out mid vdd vdd sg13_lv_pmos w=2q l=0.13u ad=1p as=1p pd=1u ps=1u\n.ends\n",
    ".subckt buf_fingers in out vdd vss\nX0 out mid vdd vdd sg13_lv_pmos w=2u\n+ l=0.13u ad=1p as=1p pd=1u ps=1u\n.ends\n",
    ".subckt buf_fingers in out vdd vss\nCw0 out vss 1f\n.ends\n",
])
def test_garbled_netlist_fails(tmp_path, text):
    assert run(tmp_path, text)[0] != 0


def test_missing_files_fail(tmp_path):
    assert run(tmp_path, EXTRACTED.read_text(), tmp_path / "none.sp")[0] != 0
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice"),
                               str(SCHEMATIC)]) != 0
