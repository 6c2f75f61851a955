# ---------------------------------------------------------------------------
# qpll_quad.py  layout of the drawn quadrature block
# ---------------------------------------------------------------------------
import os
import sys

import pya

KIT = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")
if pya.Library.library_by_name("SG13_dev") is None:
    # outside KLayout (run by $PYTHON_EXE) the kit's PCells are loaded here
    sys.path[:0] = [os.path.join(KIT, "python"),
                    os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
    import sg13g2_pycell_lib  # noqa: F401

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "layout", "qpll_quad.gds")
PLOT = os.path.join(ROOT, "doc", "plots", "quad_layout.png")

ly = pya.Layout()
ly.dbu = 0.001

# ---------------------------------------------------------------------------
# Layers
# ---------------------------------------------------------------------------
LAYER = {
    "Activ":   (1, 0),   "GatPoly": (5, 0),   "Cont":      (6, 0),
    "pSD":     (14, 0),  "NWell":   (31, 0),  "Metal1":    (8, 0),
    "Via1":    (19, 0),  "Metal2":  (10, 0),  "Via2":      (29, 0),
    "Metal3":  (30, 0),  "Via3":    (49, 0),  "Metal4":    (50, 0),
    "Via4":    (66, 0),  "Metal5":  (67, 0),  "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25),
        "Metal4": (50, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


def layer(name):
    return ly.layer(*LAYER[name])


def rect(cell, name, x0, y0, x1, y1):
    cell.shapes(layer(name)).insert(
        pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def wire(cell, name, x0, y0, x1, y1, width=0.3):
    half = width / 2
    rect(cell, name, min(x0, x1) - half, min(y0, y1) - half,
         max(x0, x1) + half, max(y0, y1) + half)


def label(cell, name, text, x, y):
    cell.shapes(ly.layer(*TEXT[name])).insert(pya.DText(text, x, y))


# ---------------------------------------------------------------------------
# Kit cells
# ---------------------------------------------------------------------------
_pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in _pcells:
        _pcells[key] = ly.create_cell(name, "SG13_dev", params)
    return _pcells[key]


def place(parent, child, trans):
    parent.insert(pya.DCellInstArray(child.cell_index(), trans))


def boxes(cell, name):
    found = set()
    it = cell.begin_shapes_rec(layer(name))
    while not it.at_end():
        b = it.shape().dbox.transformed(it.dtrans())
        found.add((round(b.left, 3), round(b.bottom, 3),
                   round(b.right, 3), round(b.top, 3)))
        it.next()
    return sorted(found)


def via(cell, x, y, bottom, top, columns=1, rows=1):
    if bottom == top:
        return
    place(cell, pcell("via_stack", b_layer=bottom, t_layer=top,
                      vn_columns=columns, vn_rows=rows),
          pya.DTrans(x, y))


def snap(point, grid=0.005):
    return pya.DPoint(round(round(point.x / grid) * grid, 3),
                      round(round(point.y / grid) * grid, 3))


class Pins:
    """Named points of a drawn part, moved into the parent's frame."""

    def __init__(self, points, trans=pya.DTrans()):
        self.points = {name: (snap(trans * pya.DPoint(x, y)), lay)
                       for name, (x, y, lay) in points.items()}

    def __getitem__(self, name):
        point, lay = self.points[name]
        return point.x, point.y, lay


# ---------------------------------------------------------------------------
# Transistor with gate, drain and source straps
# ---------------------------------------------------------------------------
# The kit's MOS cell has no gate contact. Each finger's poly is joined by a
# bar above the active area; drains are strapped on Metal2 across the
# middle and sources on Metal1 below, so Metal2 can leave past the gate bar.
_mos = {}


class Mos:
    def __init__(self, kind, w, l, ng):
        self.cell = ly.create_cell("%s_w%g_l%g_ng%d" % (kind, w, l, ng))
        device = pcell(kind, w="%gu" % w, l="%gu" % l, ng=ng)
        place(self.cell, device, pya.DTrans())
        finger = round(w / ng, 3)
        strips = sorted(set(b for b in boxes(device, "Metal1")
                            if b[3] - b[1] > finger - 0.01))
        polys = sorted(b for b in boxes(device, "GatPoly"))
        self.finger = finger
        self.width = strips[-1][2] + 0.07

        yg = finger + 0.33
        x0 = polys[0][0] - 0.11
        x1 = polys[-1][2] + 0.11
        rect(self.cell, "GatPoly", x0, finger + 0.12, x1, finger + 0.52)
        for p in polys:
            xc = (p[0] + p[2]) / 2
            rect(self.cell, "Cont", xc - 0.08, yg - 0.08, xc + 0.08, yg + 0.08)
        rect(self.cell, "Metal1", x0, yg - 0.13, x1, yg + 0.13)
        self.gate = (x0, x1, yg)

        yd = finger / 2
        drains = [(s[0] + s[2]) / 2 for s in strips[1::2]]
        for x in drains:
            via(self.cell, x, yd, "Metal1", "Metal2")
        left = min(drains[0] - 0.145, drains[-1] - 0.42)           # minimum area
        rect(self.cell, "Metal2", left, yd - 0.13, drains[-1] + 0.145, yd + 0.13)
        self.drain = (left, drains[-1] + 0.145, yd)
        self.drains = drains

        sources = strips[0::2]
        for s in sources:
            rect(self.cell, "Metal1", s[0], 0, s[2], -0.40)
        rect(self.cell, "Metal1", sources[0][0], -0.66, sources[-1][2], -0.40)
        self.source = (sources[0][0], sources[-1][2], -0.53)
        self.sources = [(s[0] + s[2]) / 2 for s in sources]


def mos(kind, w, l, ng):
    key = (kind, w, l, ng)
    if key not in _mos:
        _mos[key] = Mos(kind, w, l, ng)
    return _mos[key]


def rppd(w, l):
    return pcell("rppd", w="%gu" % w, l="%gu" % l)


def cmim(w, l):
    return pcell("cmim", w="%gu" % w, l="%gu" % l)


class Part:
    """A kit device or strapped transistor placed in a block."""

    def __init__(self, parent, child, trans, points):
        place(parent, child, trans)
        self.trans = trans
        self.pins = Pins(points, trans)

    def __getitem__(self, name):
        return self.pins[name]


def transistor(parent, kind, w, l, ng, x, y, flip=False):
    m = mos(kind, w, l, ng)
    trans = pya.DTrans(0, flip, x, y)
    points = {"g": ((m.gate[0] + m.gate[1]) / 2, m.gate[2], "Metal1"),
              "gl": (m.gate[0] + 0.15, m.gate[2], "Metal1"),
              "gr": (m.gate[1] - 0.15, m.gate[2], "Metal1"),
              "d": ((m.drain[0] + m.drain[1]) / 2, m.drain[2], "Metal2"),
              "dl": (m.drains[0], m.drain[2], "Metal2"),
              "dr": (m.drains[-1], m.drain[2], "Metal2"),
              "s": ((m.source[0] + m.source[1]) / 2, m.source[2], "Metal1"),
              "sl": (m.sources[0], m.source[2], "Metal1"),
              "sr": (m.sources[-1], m.source[2], "Metal1")}
    part = Part(parent, m.cell, trans, points)
    part.mos = m
    return part


def tab(cell, part, side, length=0.8):
    """Gate bar carried past the device's end, so a riser clears the drain."""
    x, y, _ = part["gl" if side < 0 else "gr"]
    end = x + side * (length + 0.15)
    wire(cell, "Metal1", x, y, end, y, 0.26)
    return (end, y, "Metal1")


def resistor(parent, w, l, x, y, rotation=0):
    points = {"a": (w / 2, -0.28, "Metal1"), "b": (w / 2, l + 0.28, "Metal1")}
    return Part(parent, rppd(w, l), pya.DTrans(rotation, False, x, y), points)


_caps = {}


def capacitor(parent, w, l, x, y, mirror=False):
    """MIM cap with a Metal5 tab on its bottom plate (left) and its top plate
    brought down by TopVia1 onto a Metal5 island (right)."""
    if (w, l) not in _caps:
        cell = ly.create_cell("cap_w%g_l%g" % (w, l))
        place(cell, cmim(w, l), pya.DTrans())
        yc = l / 2
        rect(cell, "Metal5", -1.9, yc - 0.5, -0.5, yc + 0.5)
        rect(cell, "TopMetal1", -0.1, min(yc - 0.83, -0.1), w + 2.9, max(yc + 0.83, l + 0.1))
        rect(cell, "Metal5", w + 1.3, yc - 0.82, w + 2.9, yc + 0.82)
        rect(cell, "TopVia1", w + 1.89, yc - 0.21, w + 2.31, yc + 0.21)
        _caps[(w, l)] = cell
    cell = _caps[(w, l)]
    points = {"bot": (-1.4, l / 2, "Metal5"), "top": (w + 2.1, l / 2, "Metal5")}
    trans = pya.DTrans(0, False, x, y) * (pya.DTrans.M90 if mirror else pya.DTrans())
    return Part(parent, cell, trans, points)


# ---------------------------------------------------------------------------
# Wiring
# ---------------------------------------------------------------------------
def up(cell, x, y, bottom, top):
    """Via stack from bottom to top metal at one point."""
    low, high = sorted((METALS.index(bottom), METALS.index(top)))
    if low == high:
        return
    via(cell, x, y, METALS[low], METALS[high])
    for name in METALS[low + 1:high]:
        rect(cell, name, x - 0.2, y - 0.2, x + 0.2, y + 0.2)      # minimum area


def spine(cell, x, pins, metal="Metal4", jog="Metal3"):
    """Vertical wire at x, each pin joined by a horizontal jog at its height."""
    ys = []
    for px, py, lay in pins:
        if abs(px - x) < 1e-6:
            up(cell, x, py, lay, metal)
        else:
            up(cell, px, py, lay, jog)
            wire(cell, jog, px, py, x, py)
            up(cell, x, py, jog, metal)
        ys.append(py)
    wire(cell, metal, x, min(ys), x, max(ys))


def track(cell, y, pins, metal="Metal3", riser="Metal2"):
    """Horizontal wire at y, each pin joined by a vertical riser at its x."""
    xs = []
    for px, py, lay in pins:
        if abs(py - y) < 1e-6:
            up(cell, px, y, lay, metal)
        else:
            up(cell, px, py, lay, riser)
            wire(cell, riser, px, py, px, y, 0.2 if riser == "Metal2" else 0.3)
            up(cell, px, y, riser, metal)
        xs.append(px)
    wire(cell, metal, min(xs), y, max(xs), y)


def jog(cell, a, b, metal="Metal3"):
    """Straight wire between two pins at one height."""
    up(cell, a[0], a[1], a[2], metal)
    up(cell, b[0], b[1], b[2], metal)
    wire(cell, metal, a[0], a[1], b[0], b[1])


def taps(cell, kind, x0, x1, y):
    """A row of substrate or well ties under a supply rail."""
    n = max(1, int((x1 - x0) / 3.0))
    step = (x1 - x0) / n
    for k in range(n):
        x = round(x0 + step * (k + 0.5), 2)
        if kind == "ptap1":
            place(cell, pcell("ptap1", w="0.78u", l="0.78u"), pya.DTrans(x - 0.39, y - 0.39))
        else:
            place(cell, pcell("ntap1", w="1u", l="0.78u"), pya.DTrans(x - 0.5, y - 0.39))


# ---------------------------------------------------------------------------
# CML stage (qpll_cml)
# ---------------------------------------------------------------------------
# Pair over the tail, loads over the pair, mirror-symmetric about the tail's
# centre, so outp and outn see the same wiring.
def draw_cml():
    cell = ly.create_cell("quad_cml")
    mt = transistor(cell, "nmos", 120, 0.13, 30, 0, 0)              # xmt
    centre = mt.mos.width / 2
    pair = mos("nmos", 16, 0.13, 8)
    mp = transistor(cell, "nmos", 16, 0.13, 8, centre - 1.5 - pair.width, 5.7)  # xmp
    mn = transistor(cell, "nmos", 16, 0.13, 8, centre + 1.5, 5.7)               # xmn
    rn = resistor(cell, 2, 3.9, mp["d"][0] - 1, 9.1)                 # xrn
    rp = resistor(cell, 2, 3.9, mn["d"][0] - 1, 9.1)                 # xrp

    # rails
    rect(cell, "Metal1", -0.5, -2.0, mt.mos.width + 0.5, -0.4)
    taps(cell, "ptap1", 0, mt.mos.width, -1.3)
    rect(cell, "Metal1", -0.5, 13.13, mt.mos.width + 0.5, 14.5)

    # tail
    for m in (mp, mn):
        for x in m.mos.sources[1:-1]:
            x += m.trans.disp.x
            wire(cell, "Metal2", x, mt["d"][1], x, m["s"][1], 0.2)
            via(cell, x, m["s"][1], "Metal1", "Metal2")

    # loads
    for m, r in ((mp, rn), (mn, rp)):
        x, y, _ = r["a"]
        wire(cell, "Metal2", x, m["d"][1], x, y, 0.26)
        via(cell, x, y, "Metal1", "Metal2")

    pins = {"inp": mp["gl"], "inn": mn["gr"], "outp": rp["a"], "outn": rn["a"],
            "nbias": mt["gl"], "vss": (centre, -1.2, "Metal1"),
            "vdd": (centre, 13.8, "Metal1")}
    return cell, pins


# ---------------------------------------------------------------------------
# Latch of the divide-by-2
# ---------------------------------------------------------------------------
# Outputs o1, o2 and inputs g1, g2 run on four Metal3 tracks above the
# pairs. The master has o1 = ib, o2 = i, g1 = qb, g2 = q, the slave o1 = qb,
# o2 = q, g1 = i, g2 = ib. The slave is the master mirrored, so each track
# has the same length in both latches. The outputs take the inner tracks,
# so each of i, ib, q and qb has two neighbours in one latch and one in the
# other.
TRACK = {"g1": 7.0, "o1": 7.8, "o2": 8.6, "g2": 9.4}
LATCH_WIDTH = 18.2


def draw_latch():
    cell = ly.create_cell("quad_latch")
    mck = transistor(cell, "nmos", 14, 0.13, 7, 2.745, 0)          # xm1ck, xm2ck
    mhd = transistor(cell, "nmos", 14, 0.13, 7, 12.585, 0)         # xm1hd, xm2hd
    mdp = transistor(cell, "nmos", 16, 0.13, 8, 0, 3.7)            # xm1dp, xm2dp
    mdn = transistor(cell, "nmos", 16, 0.13, 8, 4.98, 3.7)         # xm1dn, xm2dn
    mxp = transistor(cell, "nmos", 12, 0.13, 6, 10.86, 3.7)        # xm1xp, xm2xp
    mxn = transistor(cell, "nmos", 12, 0.13, 6, 14.82, 3.7)        # xm1xn, xm2xn
    r1 = resistor(cell, 2, 3.4, 0.5, 10.5)                         # xr1n, xr2n
    r2 = resistor(cell, 2, 3.4, 6.86, 10.5)                        # xr1p, xr2p

    # rails
    rect(cell, "Metal1", -0.5, -2.0, LATCH_WIDTH, -0.4)
    taps(cell, "ptap1", 0, LATCH_WIDTH - 0.5, -1.3)
    rect(cell, "Metal1", -0.5, 14.03, LATCH_WIDTH, 15.4)

    # tails
    for x in (4.23, 5.13):
        wire(cell, "Metal2", x, mck["d"][1], x, mdp["s"][1], 0.2)
        via(cell, x, mdp["s"][1], "Metal1", "Metal2")
    for x in (14.07, 14.97):
        wire(cell, "Metal2", x, mhd["d"][1], x, mxp["s"][1], 0.2)
        via(cell, x, mxp["s"][1], "Metal1", "Metal2")

    # clock gates, brought out past the tails' drains
    rect(cell, "Metal1", mck["gl"][0] - 1.2, mck["g"][1] - 0.13, mck["gl"][0], mck["g"][1] + 0.13)
    rect(cell, "Metal1", mhd["gr"][0], mhd["g"][1] - 0.13, mhd["gr"][0] + 1.2, mhd["g"][1] + 0.13)

    # pairs and loads onto the tracks
    left, right = 0.38, LATCH_WIDTH
    y = mdp["d"][1]
    track(cell, TRACK["o1"], [(2.70, y, "Metal2"), (13.56, y, "Metal2"),
                              mxn["gr"], r1["a"], (left, TRACK["o1"], "Metal3"),
                              (right, TRACK["o1"], "Metal3")])
    track(cell, TRACK["o2"], [(6.66, y, "Metal2"), (15.48, y, "Metal2"),
                              mxp["gl"], r2["a"], (left, TRACK["o2"], "Metal3"),
                              (right, TRACK["o2"], "Metal3")])
    track(cell, TRACK["g1"], [mdp["gl"], (right, TRACK["g1"], "Metal3")])
    track(cell, TRACK["g2"], [mdn["gr"], (left, TRACK["g2"], "Metal3"),
                              (right, TRACK["g2"], "Metal3")])

    pins = {"ck": (mck["gl"][0] - 0.9, mck["g"][1], "Metal1"),
            "hd": (mhd["gr"][0] + 0.9, mhd["g"][1], "Metal1")}
    for name, y in TRACK.items():
        pins[name] = (right, y, "Metal3")
        pins[name + "_left"] = (left, y, "Metal3")
    return cell, pins


# ---------------------------------------------------------------------------
# Core: divide-by-2, its clock inputs, the CML bias and both CML stages
# ---------------------------------------------------------------------------
# The master latch is on the left and the slave, mirrored, on the right.
# i, ib, q and qb cross over in the centre on Metal4, and their four
# crossings differ in length by less than 2 um.
MIRROR = pya.DTrans.M90
HALF = 20.8              # latch origin from the centre
CML_X = 37.9             # CML stage origin from the centre
CML_Y = -1.5
AXIS = 5.7               # height of the CML output jogs, the chains' axis


def draw_core():
    cell = ly.create_cell("quad_core")
    latch, lp = draw_latch()
    cml, cp = draw_cml()
    master = pya.DTrans(-HALF, 0)
    slave = pya.DTrans(HALF, 0) * MIRROR
    place(cell, latch, master)
    place(cell, latch, slave)
    m = Pins(lp, master)
    s = Pins(lp, slave)
    cml_i = pya.DTrans(-CML_X, CML_Y)
    cml_q = pya.DTrans(CML_X, CML_Y) * MIRROR
    place(cell, cml, cml_i)
    place(cell, cml, cml_q)
    ci = Pins(cp, cml_i)
    cq = Pins(cp, cml_q)
    pins = {}

    # crossings between the latches
    def extend(pin, x):
        wire(cell, "Metal3", pin[0], pin[1], x, pin[1])
        return (x, pin[1], "Metal3")

    spine(cell, -0.6, [extend(m["o1"], -0.6), extend(s["g2"], -0.6)])     # ib
    spine(cell, 0.6, [extend(s["o1"], 0.6), extend(m["g1"], 0.6)])        # qb

    # i passes under the tracks and q over them, so they never share a height
    for a, b, x_out, x_in, y in ((m["o2"], s["g1"], -2.1, 1.5, 6.3),       # i
                                 (s["o2"], m["g2"], 2.1, -1.5, 10.2)):     # q
        spine(cell, x_out, [extend(a, x_out), (x_out, y, "Metal3")])
        wire(cell, "Metal3", x_out, y, x_in, y)
        spine(cell, x_in, [(x_in, y, "Metal3"), extend(b, x_in)])

    # divider outputs to the CML inputs; ib and qb run as far as i and q
    for latch_pins, stage in ((m, ci), (s, cq)):
        far = stage["inp"][0]
        extend(latch_pins["o2_left"], far)
        extend(latch_pins["o1_left"], far)
        track(cell, TRACK["o2"], [stage["inp"], (far, TRACK["o2"], "Metal3")])
        track(cell, TRACK["o1"], [stage["inn"], (stage["inn"][0], TRACK["o1"], "Metal3")])
    pins.update(i=m["o2"], ib=m["o1"], q=s["o2"], qb=s["o1"])

    # CML outputs brought to the stage's centre line
    for stage, sign, names in ((ci, -1, ("ci", "cib")), (cq, 1, ("cq", "cqb"))):
        centre = sign * (CML_X - 7.8)
        for out, offset, name in (("outp", 0.6, names[0]), ("outn", -0.6, names[1])):
            x = stage[out][0]
            xs = centre - sign * offset
            up(cell, x, AXIS, "Metal2", "Metal3")
            wire(cell, "Metal3", x, AXIS, xs, AXIS)
            up(cell, xs, AXIS, "Metal3", "Metal4")
            pins[name] = (xs, AXIS, "Metal4")

    # rails between the blocks
    for sign in (-1, 1):
        rect(cell, "Metal1", sign * 22.5, -3.5, sign * 20.5, -0.4)
        rect(cell, "Metal1", sign * 22.5, CML_Y + 13.13, sign * 20.5, 15.4)
    rect(cell, "Metal1", -2.7, -2.0, 2.7, -0.4)
    rect(cell, "Metal1", -2.7, 14.03, 2.7, 15.4)

    # clock gates
    track(cell, -3.0, [m["ck"], s["hd"]])                                 # ckpg
    track(cell, -3.8, [m["hd"], s["ck"]])                                 # ckng
    ccp = capacitor(cell, 12, 12, -3.0, -18.0, mirror=True)               # xccp
    ccn = capacitor(cell, 12, 12, 3.0, -18.0)                             # xccn
    rbp = resistor(cell, 0.5, 20, -1.88, -20.5, rotation=1)               # xrbp
    rbn = resistor(cell, 0.5, 20, 1.88, -20.0, rotation=3)                # xrbn
    spine(cell, -1.6, [(-1.6, -3.0, "Metal3"), ccp["bot"], rbp["a"]])
    spine(cell, 1.6, [(1.6, -3.8, "Metal3"), ccn["bot"], rbn["a"]])
    pins["ckp"] = ccp["top"]
    pins["ckn"] = ccn["top"]

    # reference diode and CML bias
    y = -28.0
    mref = transistor(cell, "nmos", 2, 0.13, 1, -6.0, y)                  # xmref
    mb1 = transistor(cell, "nmos", 2, 0.13, 1, -2.2, y)                   # xmb1
    mb4 = transistor(cell, "nmos", 12, 0.13, 6, 1.5, y)                   # xmb4
    yp = -35.2
    mb2 = transistor(cell, "pmos", 8, 0.26, 2, -3.4, yp)                  # xmb2
    mb3 = transistor(cell, "pmos", 8, 0.26, 2, 0.4, yp)                   # xmb3
    rect(cell, "Metal1", -8.0, y - 2.0, 8.0, y - 0.4)
    taps(cell, "ptap1", -7.5, 7.5, y - 1.2)
    rect(cell, "Metal1", -8.0, yp - 2.0, 8.0, yp - 0.4)
    taps(cell, "ntap1", -7.5, 7.5, yp - 1.2)
    rect(cell, "NWell", -8.3, yp - 2.3, 8.3, yp + 4.31)

    xd = mref["dr"][0]
    wire(cell, "Metal1", mref["gl"][0], mref["g"][1], xd + 0.2, mref["g"][1], 0.26)
    via(cell, xd, mref["g"][1], "Metal1", "Metal2")
    track(cell, -22.0, [rbp["b"], rbn["b"], mref["d"], tab(cell, mb1, -1)])          # ibias
    track(cell, y - 1.2, [mb1["d"], mb2["dl"], tab(cell, mb2, -1), tab(cell, mb3, -1)])  # pb
    track(cell, y - 2.0, [mb3["dr"], mb4["d"], tab(cell, mb4, 1),
                                (-CML_X + 0.38, y - 2.0, "Metal3"),
                                (CML_X - 0.38, y - 2.0, "Metal3")])                  # nb
    for stage in (ci, cq):
        spine(cell, stage["nbias"][0], [(stage["nbias"][0], y - 2.0, "Metal3"), stage["nbias"]])
    for x in (-7.6, 7.6):
        wire(cell, "Metal2", x, y - 1.2, x, -1.2, 0.6)
        via(cell, x, y - 1.2, "Metal1", "Metal2", 2, 2)
        via(cell, x, -1.2, "Metal1", "Metal2", 2, 2)
    pins["ibias"] = (0.0, -22.0, "Metal3")
    pins["vss"] = (0.0, -1.2, "Metal1")
    pins["vdd"] = (0.0, 14.7, "Metal1")
    pins["vss_bias"] = (0.0, y - 1.2, "Metal1")
    pins["vdd_bias"] = (0.0, yp - 1.2, "Metal1")
    return cell, pins


# ---------------------------------------------------------------------------
# Output chain (qpll_obuf)
# ---------------------------------------------------------------------------
# Coupling caps along the bottom, each stage's pair side by side, the
# inverters above them and the resistors on top. Each net runs on a Metal4
# spine. Its Metal3 jogs to the transistors sit at one of the CHANNEL
# heights between the NMOS and PMOS rows, chosen so that no two nets' jogs
# overlap; a resistor's jog never crosses its own other end. The trim bank
# stands right of the s2 spine, between the second stage's caps and the
# predriver's, and its switches sit in the NMOS row above it. The port
# tracks run along the top to the chain's outer end.
Y_VSS = (26.0, 27.5)
Y_N = 28.06
Y_P = 35.58
Y_VDD = (36.0, 37.4)
Y_WELL = (33.2, 38.0)
CHANNEL = [30.0, 30.6, 31.2, 31.8, 32.4]
Y_RES = [39.1, 40.6, 42.1, 43.6, 45.1, 46.6]
Y_PORT = {"out": 48.6, "fb": 49.4, "trim4": 50.2, "trim3": 51.0,
          "trim2": 51.8, "trim1": 52.6, "trim0": 53.4}

# Trim bank, bit 0 first: MIM side and switch width, fingers
BANK = [(1.50, 0.5, 1),
        (2.13, 1.0, 1),
        (3.02, 2.0, 1),
        (4.27, 4.0, 2),
        (6.05, 8.0, 4)]

# One column of caps, the largest at the bottom, every top plate facing the
# s2 spine on its left. Bits 0 and 1 switch from over the column, the others
# from beside it, so that no bottom-plate spine passes a cap above it.
X_S2 = 63.7              # s2 spine, just right of the h2 spine
BANK_PLATE = 65.2        # top-plate pins, clear of c2p's TopMetal1
BANK_ORDER = [4, 3, 2, 1, 0]
BANK_NEAR = {0: 65.3, 1: 67.4}       # switch origins over the column
BANK_FAR = [2, 3, 4]                 # switches beside the column
BANK_GAP = 1.9           # clearance between stacked caps, TopMetal1 1.7 um apart
BANK_TOP = 25.8          # highest cap edge, at the NMOS row's ties


def inverter(cell, wn, ng, x, wp=None, ngp=None):
    """Inverter with one gate net, brought down to every channel height."""
    n = transistor(cell, "nmos", wn, 0.13, ng, x, Y_N)
    p = transistor(cell, "pmos", wp or 2 * wn, 0.13, ngp or ng, x, Y_P, flip=True)
    gn, gp = tab(cell, n, -1), tab(cell, p, -1)
    wire(cell, "Metal1", gn[0], gn[1], gp[0], gp[1], 0.26)
    xd = min(n["dr"][0], p["dr"][0])
    wire(cell, "Metal2", xd, n["d"][1], xd, p["d"][1], 0.26)
    return (lambda level: (gn[0], CHANNEL[level], "Metal1"),
            lambda level: (xd, CHANNEL[level], "Metal2"))


def split_inverter(cell, wn, ng, x):
    """Inverter with separate NMOS and PMOS gates. The PMOS gate bar runs
    further out, so its riser clears the NMOS one; the NMOS gate comes down
    to channel 0, the PMOS gate to channel 1."""
    n = transistor(cell, "nmos", wn, 0.13, ng, x, Y_N)
    p = transistor(cell, "pmos", 2 * wn, 0.13, ng, x, Y_P, flip=True)
    gn, gp = tab(cell, n, -1), tab(cell, p, -1, 1.6)
    wire(cell, "Metal1", gn[0], gn[1], gn[0], CHANNEL[0], 0.26)
    wire(cell, "Metal1", gp[0], gp[1], gp[0], CHANNEL[1], 0.26)
    xd = n["dr"][0]
    wire(cell, "Metal2", xd, n["d"][1], xd, p["d"][1], 0.26)
    return ((gn[0], CHANNEL[0], "Metal1"), (gp[0], CHANNEL[1], "Metal1"),
            lambda level: (xd, CHANNEL[level], "Metal2"))


def lying(cell, l, row, left, flip=False):
    """Horizontal rppd (w = 0.5 um) with its b end at left, or its a end
    there when flipped."""
    if flip:
        return resistor(cell, 0.5, l, left + 0.28, Y_RES[row] + 0.5, rotation=3)
    return resistor(cell, 0.5, l, left + l + 0.28, Y_RES[row], rotation=1)


def stack(bits):
    """Heights of caps stacked from the bottom, checked against the rows."""
    y, heights = 1.0, {}
    for bit in bits:
        heights[bit] = y
        y += max(BANK[bit][0], 1.64) + BANK_GAP
    if y - BANK_GAP > BANK_TOP:
        raise SystemExit("trim bank column %s is %.1f um high" % (bits, y - BANK_GAP))
    return heights


def draw_bank(cell):
    """Five binary MIM caps from s2 to their NMOS switches. Returns the top
    plates' pins, the leftmost trim riser and the bank's right edge."""
    caps = {}
    for bit, y in stack(BANK_ORDER).items():
        side = BANK[bit][0]
        caps[bit] = capacitor(cell, side, side, BANK_PLATE + 2.1 + side, y,
                              mirror=True)                                  # xct0..xct4

    # switches: near ones over the column, far ones past its widest tab
    switches = {}
    for bit, x in BANK_NEAR.items():
        switches[bit] = transistor(cell, "nmos", BANK[bit][1], 0.13, BANK[bit][2], x, Y_N)
    x = max(caps[bit]["bot"][0] for bit in caps) + 1.0
    for bit in BANK_FAR:
        switches[bit] = transistor(cell, "nmos", BANK[bit][1], 0.13, BANK[bit][2], x, Y_N)
        x += switches[bit].mos.width + 1.4
    gates = []
    for bit, switch in switches.items():                                    # xms0..xms4
        spine(cell, switch["dr"][0], [caps[bit]["bot"], switch["dr"]])       # t0..t4
        gate = tab(cell, switch, -1)
        name = "trim%d" % bit
        spine(cell, gate[0], [gate, (gate[0], Y_PORT[name], "Metal3")])
        gates.append(gate[0])
    right = max(switch["dr"][0] for switch in switches.values())
    return [caps[bit]["top"] for bit in caps], min(gates), right


def draw_obuf():
    cell = ly.create_cell("quad_obuf")

    # trim bank first: the predriver and everything after it move right of it
    tops, trim_left, bank_right = draw_bank(cell)
    dx = round(bank_right + 2.6 - 65.1, 1)

    # coupling caps: bottom plate (tab) on the driving node, top plate on the
    # gate, except xc3, xc3p and xc4, whose bottom plates would load s2 and s3
    c1 = capacitor(cell, 10, 10, 1.9, 1.0)                # xc1
    c1p = capacitor(cell, 10, 10, 17.2, 3.0)              # xc1p
    c2 = capacitor(cell, 11, 11, 32.5, 1.0)               # xc2
    c2p = capacitor(cell, 11, 11, 48.8, 3.0)              # xc2p
    c3 = capacitor(cell, 14, 14, 79.8 + dx, 1.0, mirror=True)     # xc3
    c3p = capacitor(cell, 14, 14, 99.1 + dx, 3.0, mirror=True)    # xc3p
    c4 = capacitor(cell, 24, 24, 128.4 + dx, 1.0, mirror=True)    # xc4
    cf = capacitor(cell, 4, 4, 133.0 + dx, 1.0)           # xcf

    # transistors: gates and drains at channel heights
    g1, h1, s1 = split_inverter(cell, 7, 7, 22.0)         # xm1n, xm1p
    g2, h2, s2 = split_inverter(cell, 12, 12, 51.0)       # xm2n, xm2p
    g3, h3, s3 = split_inverter(cell, 20, 20, 86.0 + dx)  # xm3n, xm3p
    g4, out = inverter(cell, 40, 40, 108.0 + dx, 70, 35)  # xm4n, xm4p
    gfa, fa = inverter(cell, 2, 2, 132.0 + dx)            # xmfan, xmfap
    gfb, fb = inverter(cell, 2, 2, 135.5 + dx)            # xmfbn, xmfbp
    ref = transistor(cell, "pmos", 2, 0.13, 2, 70.0 + dx, Y_P, flip=True)  # xmref
    ref_gate = tab(cell, ref, -1)
    wire(cell, "Metal1", ref_gate[0], ref_gate[1], ref_gate[0], CHANNEL[4], 0.26)
    wire(cell, "Metal2", ref["dr"][0], ref["d"][1], ref["dr"][0], CHANNEL[4], 0.26)

    # resistors, lying in rows; xr4 starts at the driver's drain riser
    x_out = out(2)[0]
    r1 = lying(cell, 15, 0, 14.0)                         # xr1
    r2 = lying(cell, 15, 0, 45.6)                         # xr2
    r3 = lying(cell, 15, 0, 81.2 + dx)                    # xr3
    r4 = lying(cell, 12, 0, x_out, flip=True)             # xr4
    r1p = lying(cell, 40, 1, 29.3)                        # xr1p
    r2p = lying(cell, 40, 2, 61.9)                        # xr2p
    r3p = lying(cell, 40, 3, 100.5 + dx - 40.56)          # xr3p
    rf = lying(cell, 40, 4, 139.1 + dx - 40.56)           # xrf
    rref = lying(cell, 20, 5, 75.86 + dx)                 # xrref

    # nets
    x_in, x_pb = 0.5, 75.86 + dx
    spine(cell, x_in, [c1["bot"], c1p["bot"]])                                # in
    spine(cell, 14.0, [c1["top"], g1, r1["b"]])                               # g1
    spine(cell, 29.3, [c1p["top"], h1, r1p["b"]])                             # h1
    spine(cell, 31.1, [c2["bot"], c2p["bot"], s1(2), r1["a"]])                # s1
    spine(cell, 45.6, [c2["top"], g2, r2["b"]])                               # g2
    spine(cell, 61.9, [c2p["top"], h2, r2p["b"]])                             # h2
    spine(cell, X_S2, [c3["top"], s2(2), r2["a"]] + tops)                     # s2
    spine(cell, c3["top"][0], [c3["top"], c3p["top"]])                        # s2
    spine(cell, 81.2 + dx, [c3["bot"], g3, r3["b"]])                          # g3
    spine(cell, 100.5 + dx, [c3p["bot"], h3, r3p["a"]])                       # h3
    spine(cell, 102.3 + dx, [cf["bot"], c4["top"], s3(2), r3["a"]])           # s3
    spine(cell, 129.8 + dx, [c4["bot"], g4(0), r4["b"]])                      # g4
    spine(cell, x_out, [out(2), r4["a"], (x_out, Y_PORT["out"], "Metal3")])   # out
    spine(cell, x_pb, [(ref_gate[0], CHANNEL[4], "Metal1"),
                       (ref["dr"][0], CHANNEL[4], "Metal2"),
                       r1p["a"], r2p["a"], r3p["b"], rref["b"]])              # pb
    spine(cell, fa(3)[0], [fa(3), gfb(3), rf["b"]])                           # fa
    spine(cell, 139.1 + dx, [cf["top"], gfa(0), rf["a"]])                     # fg
    spine(cell, fb(3)[0], [fb(3), (fb(3)[0], Y_PORT["fb"], "Metal3")])        # fb
    x_tie = rref["a"][0]
    spine(cell, x_tie, [(x_tie, sum(Y_VSS) / 2, "Metal1"), rref["a"]])        # vss

    # rails and ties
    end = round(cell.dbbox().right + 1.0, 2)
    rect(cell, "Metal1", -2.0, Y_VSS[0], end, Y_VSS[1])
    taps(cell, "ptap1", 0.0, end - 1, sum(Y_VSS) / 2)
    rect(cell, "Metal1", -2.8, Y_VDD[0], end, Y_VDD[1])
    taps(cell, "ntap1", 0.0, end - 1, sum(Y_VDD) / 2)
    rect(cell, "NWell", -0.5, Y_WELL[0], end - 0.5, Y_WELL[1])

    pins = {"in": c1["bot"], "vss": (-1.0, sum(Y_VSS) / 2, "Metal1"),
            "vdd": (-1.8, sum(Y_VDD) / 2, "Metal1"),
            "out": (x_out, Y_PORT["out"], "Metal3"),
            "fb": (fb(3)[0], Y_PORT["fb"], "Metal3")}
    for name in ("out", "fb"):
        x, y, _ = pins[name]
        wire(cell, "Metal3", x - 0.5, y, x + 0.5, y)
    for bit in range(5):
        name = "trim%d" % bit
        wire(cell, "Metal3", trim_left, Y_PORT[name], end, Y_PORT[name])
        pins[name] = (end, Y_PORT[name], "Metal3")
    return cell, pins


# ---------------------------------------------------------------------------
# Top: core in the centre, one chain in each quadrant
# ---------------------------------------------------------------------------
# The Q chain sits right of the core above the axis. The I chain is its
# mirror about x = 0, and the Ib and Qb chains are the mirrors about the axis,
# moved 1.2 um outward because cib and cqb leave their stage 1.2 um further out.
# Each CML output then reaches its chain over the same path.
CHAIN_X = 40.5
CHAIN_Y = 6.0
SHIFT = 1.2
SUPPLY_X = {"vss": 40.0, "vdd": 39.0}


def draw_quad():
    top = ly.create_cell("qpll_quad")
    core, cp = draw_core()
    place(top, core, pya.DTrans())
    obuf, op = draw_obuf()
    mirror_y = 2 * AXIS - CHAIN_Y
    chains = {
        "q":  pya.DTrans(CHAIN_X, CHAIN_Y),
        "qb": pya.DTrans(CHAIN_X + SHIFT, mirror_y) * pya.DTrans.M0,
        "i":  pya.DTrans(-CHAIN_X, CHAIN_Y) * MIRROR,
        "ib": pya.DTrans(-CHAIN_X - SHIFT, mirror_y) * pya.DTrans.R180,
    }
    pins = {}
    for name, trans in chains.items():
        place(top, obuf, trans)
        pins[name] = Pins(op, trans)

    # CML outputs to the chain inputs
    for name in chains:
        x0, y0, _ = cp["c" + name]
        x1, y1, _ = pins[name]["in"]
        wire(top, "Metal4", x0, y0, x0, y1)
        up(top, x0, y1, "Metal4", "Metal3")
        wire(top, "Metal3", x0, y1, x1, y1)
        up(top, x1, y1, "Metal3", "Metal5")

    # supplies: a strap on each side joins both chains' rails to the core's
    for sign in (-1, 1):
        upper, lower = pins["q" if sign > 0 else "i"], pins["qb" if sign > 0 else "ib"]
        for net, x in SUPPLY_X.items():
            x *= sign
            ys = [upper[net][1], lower[net][1]]
            wire(top, "Metal4", x, min(ys), x, max(ys), 0.6)
            for y in ys:
                up(top, x, y, "Metal1", "Metal4")
        rect(top, "Metal1", sign * 38.0, CML_Y - 2.0, sign * 40.3, CML_Y - 0.4)
        up(top, sign * SUPPLY_X["vss"], CML_Y - 1.2, "Metal1", "Metal4")
        rect(top, "Metal1", sign * 38.0, CML_Y + 13.13, sign * 39.3, CML_Y + 14.5)
        up(top, sign * SUPPLY_X["vdd"], CML_Y + 14.3, "Metal1", "Metal4")
        x = sign * 5.0
        wire(top, "Metal4", x, cp["vdd_bias"][1], x, cp["vdd"][1], 0.6)
        up(top, x, cp["vdd_bias"][1], "Metal1", "Metal4")
        up(top, x, cp["vdd"][1], "Metal1", "Metal4")

    # port labels, the trim bits at each chain's outer end
    for name in chains:
        x, y, lay = pins[name]["out"]
        label(top, lay, "out_" + name, x, y)
        for bit in range(5):
            x, y, lay = pins[name]["trim%d" % bit]
            label(top, lay, "trim_%s%d" % (name, bit), x, y)
    x, y, lay = pins["i"]["fb"]
    label(top, lay, "fbclk", x, y)
    for name in ("ckp", "ckn"):
        x, y, _ = cp[name]
        up(top, x, y, "Metal5", "Metal3")
        rect(top, "Metal3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        label(top, "Metal3", name, x, y)
    for name in ("ibias", "vdd", "vss", "i", "ib", "q", "qb"):
        x, y, lay = cp[name]
        label(top, lay, name, x, y)
    return top


def render():
    """Small picture of the block for the datasheet."""
    view = pya.LayoutView()
    view.load_layout(OUTPUT, False)
    view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    os.makedirs(os.path.dirname(PLOT), exist_ok=True)
    view.save_image(PLOT, 1400, 360)


def main():
    top = draw_quad()
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    ly.write(OUTPUT)
    if "--plot" in sys.argv:
        render()
    box = top.dbbox()
    print("qpll_quad: %.1f x %.1f um, written to %s" % (box.width(), box.height(), OUTPUT))


main()
