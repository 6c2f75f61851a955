# ---------------------------------------------------------------------------
# skew_stimulus.py  source and control tables of the sensor testbenches
# ---------------------------------------------------------------------------
"""Source and control tables of the sensor testbenches, from their segment plans."""

import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

PERIOD_PS = 250            # output period, the decks' per
CHANGE_PS = 100            # rotation, condition, codes and sources after rst rises
EDGE_PS = 20
CK_EDGE_PS = 30
CK_HIGH_PS = 900

CONDITIONS = {"A": 0, "B": 1, "C": 2}
SOURCES = ("step", "base", "P", "N")

# six passes, one a segment: A, B and C in their first rotation, then in
# the rotation that reverses each
PASSES = (("A", 0), ("B", 0), ("C", 0), ("A", 2), ("B", 2), ("C", 1))


@dataclasses.dataclass(frozen=True)
class Segment:
    start_ps: int          # rst rises, except in the first segment
    release_ps: int        # rst falls
    ck_ps: int             # the decision
    condition: str
    rotation: int
    q_code: int
    ib_code: int
    sources: str           # which delayed sources drive Q and Ib

    def __post_init__(self):
        if self.condition not in CONDITIONS:
            raise ValueError(f"unknown condition {self.condition!r}")
        if self.rotation not in range(4):
            raise ValueError(f"rotation out of range: {self.rotation}")
        for code in (self.q_code, self.ib_code):
            if code not in range(32):
                raise ValueError(f"bank code out of range: {code}")
        if self.sources not in SOURCES:
            raise ValueError(f"unknown sources {self.sources!r}")
        if not self.start_ps + CHANGE_PS < self.release_ps < self.ck_ps:
            raise ValueError(f"segment at {self.start_ps} ps: changes, release and ck "
                             "out of order")


@dataclasses.dataclass(frozen=True)
class Plan:
    deck: str
    stop_ps: int
    segments: tuple
    delayed: bool          # Q and Ib switch among delayed sources

    def __post_init__(self):
        if not self.segments:
            raise ValueError(f"{self.deck}: no segments")
        for before, after in zip(self.segments, self.segments[1:]):
            if after.start_ps <= before.ck_ps + CK_HIGH_PS + CK_EDGE_PS:
                raise ValueError(f"{self.deck}: segment at {after.start_ps} ps starts before "
                                 "the last decision ends")
        if self.segments[-1].ck_ps + CK_HIGH_PS + CK_EDGE_PS >= self.stop_ps:
            raise ValueError(f"{self.deck}: the last decision runs past the stop")
        if not self.delayed and any(segment.sources != "base" for segment in self.segments):
            raise ValueError(f"{self.deck}: delayed sources in a deck without them")


def _passes(first_ps, length_ps, q_code, ib_code, sources, settle_ps=6000, reset_ps=2000):
    return [Segment(first_ps + index * length_ps, first_ps + index * length_ps + reset_ps,
                    first_ps + index * length_ps + settle_ps, condition, rotation, q_code,
                    ib_code, sources)
            for index, (condition, rotation) in enumerate(PASSES)]


def skew_plan():
    """Decision testbench: the settling step, then the passes at one LSB
    by bank codes (vectors P and N) and by delayed sources."""
    segments = [
        Segment(0, 10000, 15000, "A", 2, 1, 1, "step"),
        Segment(16500, 18500, 30500, "A", 0, 1, 1, "step"),
        *_passes(32000, 7500, 2, 0, "base"),
        *_passes(77000, 7500, 0, 2, "base"),
        *_passes(122000, 7500, 1, 1, "P"),
        *_passes(167000, 7500, 1, 1, "N"),
    ]
    return Plan("benches/skew.sp", 212000, tuple(segments), True)


def null_plan():
    """Null testbench: the six passes at bank vectors P and N."""
    segments = [*_passes(10000, 7500, 2, 0, "base"), *_passes(55000, 7500, 0, 2, "base")]
    return Plan("benches/skew_null.sp", 100000, tuple(segments), False)


PLANS = (skew_plan, null_plan)


# ---------------------------------------------------------------------------
# Formatting
# ---------------------------------------------------------------------------

def ns(ps):
    """A time in picoseconds as ngspice nanoseconds (0 stays 0)."""
    if ps == 0:
        return "0"
    whole, part = divmod(ps, 1000)
    text = f"{whole}.{part:03d}".rstrip("0").rstrip(".")
    return f"{text}n"


def level(bit):
    return f"{{{bit}*vdd}}"


def source_line(name, node, points):
    """A pwl source, one change a line; points are (time_ps, text) pairs."""
    head = f"{name:<8}{node:<10}0 pwl(0 {points[0][1]}"
    if len(points) == 1:
        return [head + ")"]
    lines = [head]
    for (time_ps, old), (_, new) in zip(points[1::2], points[2::2]):
        lines.append(f"+ {ns(time_ps)} {old} {ns(time_ps + EDGE_PS)} {new}")
    lines[-1] += ")"
    return lines


def bit_source(name, node, plan, value):
    """A logic level that follows value(segment), changing CHANGE_PS after
    each segment's start."""
    segments = plan.segments
    points = [(0, level(value(segments[0])))]
    for before, after in zip(segments, segments[1:]):
        if value(after) != value(before):
            when = after.start_ps + CHANGE_PS
            points += [(when, level(value(before))), (when, level(value(after)))]
    return source_line(name, node, points)


def rst_source(plan):
    segments = plan.segments
    lines = [f"{'vrst':<8}{'srst':<10}0 pwl(0 {{vdd}} {ns(segments[0].release_ps)} {{vdd}}"
             f" {ns(segments[0].release_ps + EDGE_PS)} 0"]
    for segment in segments[1:]:
        lines.append(f"+ {ns(segment.start_ps)} 0 {ns(segment.start_ps + EDGE_PS)} {{vdd}}"
                     f" {ns(segment.release_ps)} {{vdd}} {ns(segment.release_ps + EDGE_PS)} 0")
    lines[-1] += ")"
    return lines


def ck_source(plan):
    lines = [f"{'vck':<8}{'sck':<10}0 pwl(0 0"]
    for segment in plan.segments:
        rise = segment.ck_ps
        lines.append(f"+ {ns(rise)} 0 {ns(rise + CK_EDGE_PS)} {{vdd}} {ns(rise + CK_HIGH_PS)}"
                     f" {{vdd}} {ns(rise + CK_HIGH_PS + CK_EDGE_PS)} 0")
    lines[-1] += ")"
    return lines


def control_block(plan):
    lines = []
    lines += bit_source("vrot1", "rot1", plan, lambda segment: segment.rotation >> 1)
    lines += bit_source("vrot0", "rot0", plan, lambda segment: segment.rotation & 1)
    lines += bit_source("vsel1", "sel1", plan,
                        lambda segment: CONDITIONS[segment.condition] >> 1)
    lines += bit_source("vsel0", "sel0", plan,
                        lambda segment: CONDITIONS[segment.condition] & 1)
    for bit in range(5):
        lines += bit_source(f"vq{bit}", f"trim_q{bit}", plan,
                            lambda segment, bit=bit: segment.q_code >> bit & 1)
    for bit in range(5):
        lines += bit_source(f"vib{bit}", f"trim_ib{bit}", plan,
                            lambda segment, bit=bit: segment.ib_code >> bit & 1)
    return lines + rst_source(plan) + ck_source(plan)


# ---------------------------------------------------------------------------
# Phase sources
# ---------------------------------------------------------------------------

# delay of each source's first rising edge, as the decks' expressions and in ps
# without the lsb and step terms (both well under a period)
DELAYS = {
    "si": ("100p", 100), "sq0": ("100p+per/4", 162.5), "sqp": ("100p+per/4+lsb", 162.5),
    "sqn": ("100p+per/4-lsb", 162.5), "sibs": ("100p+per/2+step", 225),
    "sib0": ("100p+per/2", 225), "sibp": ("100p+per/2-lsb", 225),
    "sibn": ("100p+per/2+lsb", 225), "sqb": ("100p+3*per/4", 287.5),
}


def pulse(name, node, delay, count=None):
    tail = "" if count is None else f" {count}"
    return (f"{name:<8}{node:<6}0  pulse({{vlo}} {{vdd}} {{{delay}}}"
            f" {{t_edge}} {{t_edge}} {{per/2-t_edge}} {{per}}{tail})")


def windowed(name, node, plan, begin_ps, end_ps):
    """A source that runs only from about begin_ps to end_ps, with a period's
    margin either side, so that its edges add no time points elsewhere. Before
    its first and after its last pulse it rests at its low level, as every
    source does at the switching times, which lie in rst."""
    expression, delay_ps = DELAYS[node]
    if end_ps <= begin_ps:
        raise ValueError(f"{node}: empty window")
    first = max(0, math.floor((begin_ps - delay_ps) / PERIOD_PS) - 1)
    if end_ps >= plan.stop_ps:
        count = None
    else:
        count = math.ceil((end_ps - delay_ps) / PERIOD_PS) + 1 - first
    if first:
        expression += f"+{first}*per"
    return pulse(name, node, expression, count)


def switch_times(plan):
    """First segment start, plus CHANGE_PS, at which each source set is used."""
    times = {}
    for segment in plan.segments:
        when = 0 if segment is plan.segments[0] else segment.start_ps + CHANGE_PS
        times.setdefault(segment.sources, when)
    order = [name for name in SOURCES if name in times]
    if [times[name] for name in order] != sorted(times[name] for name in order):
        raise ValueError(f"{plan.deck}: source sets out of order")
    for segment, after in zip(plan.segments, plan.segments[1:]):
        if SOURCES.index(after.sources) < SOURCES.index(segment.sources):
            raise ValueError(f"{plan.deck}: a source set comes back")
    return times


def source_block(plan):
    lines = [".param vlo  = {vdd-swing}"]
    if not plan.delayed:
        return lines + [pulse("vsi", "si", DELAYS["si"][0]),
                        pulse("vsq", "sq", DELAYS["sq0"][0]),
                        pulse("vsib", "sib", DELAYS["sib0"][0]),
                        pulse("vsqb", "sqb", DELAYS["sqb"][0])]

    times = switch_times(plan)
    if set(times) != set(SOURCES):
        raise ValueError(f"{plan.deck}: the delayed deck needs every source set")
    tss, tsp, tsn = times["base"], times["P"], times["N"]
    stop = plan.stop_ps
    lines += [
        f".param tsp  = {ns(tsp)}",
        f".param tsn  = {ns(tsn)}",
        ".param step = 6p",
        f".param tss  = {ns(tss)}",
        pulse("vsi", "si", DELAYS["si"][0]),
        windowed("vsq0", "sq0", plan, 0, tsp),
        windowed("vsqp", "sqp", plan, tsp, tsn),
        windowed("vsqn", "sqn", plan, tsn, stop),
        windowed("vsibs", "sibs", plan, 0, tss),
        windowed("vsib0", "sib0", plan, tss, tsp),
        windowed("vsibp", "sibp", plan, tsp, tsn),
        windowed("vsibn", "sibn", plan, tsn, stop),
        pulse("vsqb", "sqb", DELAYS["sqb"][0]),
        "bsq     sq    0  v = time < tsp ? v(sq0)  : (time < tsn ? v(sqp)  : v(sqn))",
        "bsib    sib   0  v = time < tss ? v(sibs) : (time < tsp ? v(sib0) :"
        " (time < tsn ? v(sibp) : v(sibn)))",
    ]
    return lines


def decision_block(plan):
    count = len(plan.segments)
    times = " ".join(ns(segment.ck_ps) for segment in plan.segments)
    return [f"let tck = vector({count})", f"compose tck values {times}"]


BLOCKS = {"sources": source_block, "controls": control_block, "decisions": decision_block}


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def begin_marker(block):
    return f"* begin {block}, generated by python3 -m qpll.skew_stimulus"


def end_marker(block):
    return f"* end {block}"


def render(text, plan):
    """The deck text with every generated block rewritten from the plan."""
    for block, build in BLOCKS.items():
        pattern = re.compile(rf"^{re.escape(begin_marker(block))}\n(.*?)^{re.escape(end_marker(block))}$",
                             re.M | re.S)
        found = pattern.findall(text)
        if len(found) != 1:
            raise ValueError(f"{plan.deck}: {len(found)} {block} blocks, expected one")
        body = "\n".join(build(plan)) + "\n"
        text = pattern.sub(lambda match: f"{begin_marker(block)}\n{body}{end_marker(block)}",
                           text)
    check_deck(text, plan)
    return text


def check_deck(text, plan):
    """The deck's own period and stop time must match the plan's."""
    period = re.findall(r"^\.param per\s*=\s*(\S+)", text, re.M)
    if period != [f"{PERIOD_PS}p"]:
        raise ValueError(f"{plan.deck}: period {period}, expected {PERIOD_PS}p")
    stops = re.findall(r"^tran\s+\S+\s+(\S+)", text, re.M)
    if stops != [ns(plan.stop_ps)]:
        raise ValueError(f"{plan.deck}: tran stop {stops}, expected {ns(plan.stop_ps)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--check", action="store_true",
                        help="fail when a deck differs from its plan")
    args = parser.parse_args(argv)
    differ = []
    for make in PLANS:
        plan = make()
        path = ROOT / plan.deck
        text = path.read_text()
        new = render(text, plan)
        if new != text:
            differ.append(plan.deck)
            if not args.check:
                path.write_text(new)
    if args.check and differ:
        print("differs from its plan: " + ", ".join(differ), file=sys.stderr)
        return 1
    for deck in differ:
        print(f"rewrote {deck}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
