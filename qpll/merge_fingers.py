# ---------------------------------------------------------------------------
# merge_fingers.py  extracted netlist with the schematic's devices
# ---------------------------------------------------------------------------
"""Regroup the per-finger transistors of an extracted netlist.

Magic writes each finger of a multi-finger device as its own transistor, so
the drawn quadrature block simulates with over 500 kit devices in place of
the schematic's hundred and takes five times as long. The kit also draws its
length and width mismatch once for each device, so the finger count changes
the matching as well as the run time. The fingers are therefore gathered
back into the schematic's own devices: fingers that share model, length,
gate, bulk and the pair of diffusion nets are handed out in turn to the
schematic devices with the same nets, ng fingers each. Widths are summed,
and every junction area and perimeter is added on the side of its own net.
Capacitors and every other line are copied unchanged.

    python3 -m qpll.merge_fingers EXTRACTED MERGED SCHEMATIC...
"""

import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]?)")


class NetlistError(ValueError):
    pass


def value(text):
    match = NUMBER.fullmatch(text)
    if not match or match.group(2).lower() not in SCALE:
        raise NetlistError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parameters(name, items):
    params = {}
    for item in items:
        if "=" not in item:
            raise NetlistError(f"unreadable parameter {item!r} on {name}")
        key, text = item.split("=", 1)
        params[key.lower()] = text
    return params


def group_key(model, drain, gate, source, bulk, length):
    return (model, gate, bulk, tuple(sorted((drain, source))), round(length * 1e9, 3))


# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------

def read_subcircuits(paths):
    """Subcircuit name -> (ports, body lines), continuation lines joined."""
    cells = {}
    current = None
    for path in paths:
        lines = []
        for raw in Path(path).read_text().splitlines():
            text = raw.split("$", 1)[0].rstrip()
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:]
            elif text.strip() and not text.lstrip().startswith("*"):
                lines.append(text.strip())
        for line in lines:
            fields = line.split()
            head = fields[0].lower()
            if head == ".subckt":
                current = fields[1]
                cells[current] = ([f for f in fields[2:] if "=" not in f], [])
            elif head == ".ends":
                current = None
            elif current is not None:
                cells[current][1].append(fields)
    return cells


def flatten(cells, top):
    """Schematic transistors of top: key -> list of (width, fingers)."""
    if top not in cells:
        raise NetlistError(f"schematic has no subcircuit {top}")
    devices = {}

    def walk(cell, nets, prefix, depth):
        if depth > 8:
            raise NetlistError("schematic nested too deep")
        ports, body = cells[cell]

        def net(name):
            return nets.get(name, prefix + name)

        for fields in body:
            if fields[0][0] not in "xX":
                continue
            nodes = [f for f in fields[1:] if "=" not in f]
            target = nodes[-1]
            if target in MOS_MODELS:
                params = parameters(fields[0], [f for f in fields[1:] if "=" in f])
                drain, gate, source, bulk = (net(n) for n in nodes[:4])
                key = group_key(target, drain, gate, source, bulk, value(params["l"]))
                fingers = int(value(params.get("ng", "1")))
                devices.setdefault(key, []).append((value(params["w"]), fingers))
            elif target in cells:
                child_ports = cells[target][0]
                if len(child_ports) != len(nodes) - 1:
                    raise NetlistError(f"{fields[0]} has {len(nodes) - 1} nodes, "
                                       f"{target} has {len(child_ports)} ports")
                inner = {port: net(node) for port, node in zip(child_ports, nodes[:-1])}
                walk(target, inner, f"{prefix}{fields[0]}_", depth + 1)

    top_ports = cells[top][0]
    walk(top, {port: port for port in top_ports}, "", 0)
    return devices


# ---------------------------------------------------------------------------
# Extracted netlist
# ---------------------------------------------------------------------------

def transistor(fields):
    """Nodes, model and parameters of a kit transistor line, else None."""
    if len(fields) < 6 or fields[0][0] not in "xX" or fields[5] not in MOS_MODELS:
        return None
    params = parameters(fields[0], fields[6:])
    missing = [key for key in (*SUMMED, "l") if key not in params]
    if missing:
        raise NetlistError(f"{fields[0]} lacks {', '.join(missing)}")
    if int(value(params.get("ng", "1"))) != 1:
        raise NetlistError(f"{fields[0]} already has several fingers")
    return fields[1:5], fields[5], params


def junctions(share, drain):
    """Summed width and junctions of fingers, ad and pd being those on drain.

    Neighbouring fingers share a diffusion, so every other finger is written
    with drain and source the other way round. Each area and perimeter is
    added on the side of its own net, so every net keeps its extracted total.
    """
    total = dict.fromkeys(SUMMED, 0.0)
    for finger_drain, _, params in share:
        same = finger_drain == drain
        total["w"] += value(params["w"])
        total["ad"] += value(params["ad" if same else "as"])
        total["as"] += value(params["as" if same else "ad"])
        total["pd"] += value(params["pd" if same else "ps"])
        total["ps"] += value(params["ps" if same else "pd"])
    return total


def merge(lines, schematic):
    """Merged netlist lines and the counts of transistors before and after."""
    order = []
    groups = {}
    for line in lines:
        if line.startswith("+"):
            raise NetlistError("continuation lines are not expected")
        device = transistor(line.split())
        if device is None:
            order.append(line)
            continue
        (drain, gate, source, bulk), model, params = device
        key = group_key(model, drain, gate, source, bulk, value(params["l"]))
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((drain, source, params))
    if not groups:
        raise NetlistError("no kit transistor found")

    merged = []
    count = 0
    for item in order:
        if isinstance(item, str):
            merged.append(item.rstrip("\n"))
            continue
        model, gate, bulk, _, length = item
        fingers = groups[item]
        wanted = schematic.get(item)
        if wanted is None:
            raise NetlistError(f"no schematic device for {model} gate {gate} on {item[3]}")
        if sum(n for _, n in wanted) != len(fingers):
            raise NetlistError(f"{model} gate {gate} on {item[3]}: {len(fingers)} fingers "
                               f"drawn, {sum(n for _, n in wanted)} in the schematic")
        drain, source, first = fingers[0]
        start = 0
        for width, number in wanted:
            share = fingers[start:start + number]
            start += number
            total = junctions(share, drain)
            if abs(total["w"] - width) > 0.01 * width:
                raise NetlistError(f"{model} gate {gate}: fingers give {total['w']:.3g} m "
                                   f"for a {width:.3g} m device")
            count += 1
            merged.append(
                f"XF{count} {drain} {gate} {source} {bulk} {model}"
                f" w={total['w']:.6g} l={length * 1e-9:.6g} ng={number}"
                f" ad={total['ad']:.6g} as={total['as']:.6g}"
                f" pd={total['pd']:.6g} ps={total['ps']:.6g}"
                f" pre_layout={first.get('pre_layout', '0')}")
    before = sum(len(fingers) for fingers in groups.values())
    return merged, before, count


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 3:
        print("usage: python3 -m qpll.merge_fingers EXTRACTED MERGED SCHEMATIC...",
              file=sys.stderr)
        return 2
    source, target = Path(argv[0]), Path(argv[1])
    try:
        lines = source.read_text().splitlines()
        tops = [line.split()[1] for line in lines if line.lower().startswith(".subckt")]
        if len(tops) != 1:
            raise NetlistError("expected exactly one .subckt line")
        schematic = flatten(read_subcircuits(argv[2:]), tops[0])
        merged, before, after = merge(lines, schematic)
    except (OSError, IndexError, KeyError, NetlistError) as error:
        print(f"error: {source}: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("* fingers merged by qpll.merge_fingers\n" + "\n".join(merged) + "\n")
    print(f"{source}: {before} transistors merged into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
