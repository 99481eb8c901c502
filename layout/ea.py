"""Error amplifier layout (gdstk)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devgen import generate  # noqa: E402
from draw import LAYER, Layout, snap  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DEV = os.path.join(ROOT, "build/gds/dev")

P = lambda w, l, **k: ("pfet", {"w": w, "l": l, "guard": 0, **k})  # noqa: E731
N = lambda w, l, **k: ("nfet", {"w": w, "l": l, "guard": 0, **k})  # noqa: E731
DEVICES = {
    "p10x2": P(10, 2),                # input quad units XM1A..D, XM2A..D
    "p10x4": P(10, 4),                # replica XMR1/2, XMRC1/2: two w=10 halves each (w=20 in parallel)
    "p4x4": P(4, 4),                  # tail XMT1..4, XMTR, bias XMPB, XMPN
    "p8x4": P(8, 4),                  # mirror XMP3/4: two w=8 halves each (w=16)
    "p4x1": P(4, 1),                  # mirror cascodes XMP5/6: two w=4 halves each (w=8)
    "p1x4": P(1, 4),                  # XMPC
    "p2x05": P(2, 0.5),               # XS3P
    "n4x2": N(4, 2),                  # bias units and folding sinks
    "n4x1": N(4, 1),                  # cascodes XMN3..5
    "n1x8": N(1, 8),                  # XMNC
    "n4x16": N(4, 16),                # XND1/2
    "n2x8": N(2, 8, topc=1, botc=0),  # trim unit sink XMU and the unit diodes XNDU
    "n1x05": N(1, 0.5, topc=1, botc=0),  # trim steering XMA/XMB, XMPD
    "n2x05": N(2, 0.5),               # switches XS1, XS2, XS3N
    "res": ("res", {"w": 0.69, "l": 80, "guard": 0, "nx": 75}),  # XRDA XRA XRB1..72 XRDB
    "cap": ("mim", {"w": 21, "l": 21, "nx": 2, "ny": 2}),         # XCG: 4 x 441 um2 = 42 x 42 um
}

lay = None  # the Layout, set in main()


# rows, tracks and ties
def dummy(net):
    return {"L": net, "R": net, "G": net, "B": net}


def mosfet(d, g, s, b, flip_sd=False):
    return {"L": s, "R": d, "G": g, "B": b} if not flip_sd else {"L": d, "R": s, "G": g, "B": b}


def block(x0, y0, rows, kind, body, rowgap=0.6, gap=0.4, width=None):
    """Rows of devices inside one tap ring on body, whose outer lower-left corner is (x0, y0). A row
    (bottom row first) is (pitch, [(device, nets) or None, ...]); its devices share one centre line.
    pitch is a number (devices side by side from the left) or a list of each device's origin.
    Returns the rows of instances and the ring's box."""
    insts, y = [], y0 + 0.29 + gap
    right = 0
    for pitch, cols in rows:
        lo = min(lay.devs[c[0]].bbox[1] for c in cols if c)
        hi = max(lay.devs[c[0]].bbox[3] for c in cols if c)
        yc = y - lo
        row = []
        x = x0 + 0.29 + gap
        for i, col in enumerate(cols):
            if col is not None:
                d = lay.devs[col[0]]
                at = x + pitch[i] if isinstance(pitch, list) else x + i * pitch - d.bbox[0]
                row.append(lay.mos(col[0], at, yc, col[1], flip=len(col) > 2))
                right = max(right, row[-1].bbox[2])
        insts.append(row)
        for a, b in zip(row, row[1:]):  # nfets' HVNTM: closer than 0.7 um, so merged
            if a.hvntm and b.hvntm and b.hvntm[0] - a.hvntm[2] < 0.7:
                lay.rect("hvntm", a.hvntm[2], max(a.hvntm[1], b.hvntm[1]), b.hvntm[0], min(a.hvntm[3], b.hvntm[3]))
        y = yc + hi + rowgap
    box = (x0, y0, snap(width and x0 + width or right + gap + 0.29), snap(y - rowgap + gap + 0.29))
    lay.ring(*box, "n" if kind == "p" else "p", body)
    lay.rect("hvi", box[0] - 0.33, box[1] - 0.33, box[2] + 0.33, box[3] + 0.33)
    if kind == "p":
        lay.rect("nwell", box[0] - 0.33, box[1] - 0.33, box[2] + 0.33, box[3] + 0.33)
    return insts, box


def track(net, y, insts, keys="LR", x_from=None, x_to=None, layer="m2"):
    """A met2 track at y over a row, with a via onto every strip of net it crosses."""
    xs = [] if x_from is None else [x_from]
    for i in insts:
        for k in keys:
            if i.nets.get(k) == net:
                lay.pin(i, k, y)
                xs.append(i.cx(k))
    if x_to is not None:
        xs.append(x_to)
    lay.hw(layer, y, min(xs), max(xs), net)
    return min(xs), max(xs)


def gates(net, insts, key, x_from=None, x_to=None):
    """A met2 track along the gate bars (key T or B) of a row, with a via on every gate of net."""
    xs = [] if x_from is None else [x_from]
    y = None
    for i in insts:
        if key in i.t:
            y = i.cy(key)
            if i.nets["G"] == net:
                lay.pin(i, key, i.cx(key))
                xs.append(i.cx(key))
    if x_to is not None:
        xs.append(x_to)
    lay.hw("m2", y, min(xs), max(xs), net)
    return y


def bridge(inst, bar, strip):
    """Join a gate bar to a strip of the same device on met1 (diodes and dummies)."""
    s, b = inst.t[strip], inst.t[bar]
    net = inst.nets[strip]
    if strip == "L":
        xa, xb = s[0], b[0] + 0.2
    else:
        xa, xb = b[2] - 0.2, s[2]
    reach = 0.3 if s[3] - s[1] > 2 else (s[3] - s[1]) / 2   # a short strip: down to its middle
    if bar == "T":
        lay.rect("m1", xa, s[3] - reach, xb, b[3], net)
    else:
        lay.rect("m1", xa, b[1], xb, s[1] + reach, net)


def tie(inst, y):
    """A dummy: both gate bars onto its left strip, and its strips joined by met2 at y."""
    for bar in "TB":
        if bar in inst.t:
            bridge(inst, bar, "L")
    lay.pin(inst, "L", y)
    lay.pin(inst, "R", y)
    lay.hw("m2", y, inst.cx("L"), inst.cx("R"), inst.nets["L"])


def ring_pin(box, side, y, net):
    """A via from a tap ring's met1 (left or right side) up to met2 at y."""
    x = box[0] + 0.145 if side == "left" else box[2] - 0.145
    lay.via("v1", x, y, net, lo=(0.26, 0.32))
    return x


def up(net, x, y0, y1):
    """A met3 line at x from a met2 track at y0 to y1 (a via2 at y0)."""
    lay.via("v2", x, y0, net)
    lay.vw("m3", x, y0, y1, net)


# input quad, common centroid
def quad(x0, y0):
    """Two rows, D A B B A D over D B A A B D, in one n-well on CS. Each row: tracks CS (centre),
    FLA (+2) and FLB (-2) over the strips; VREF along the top gate bars, INN along the bottom ones."""
    A = lambda flip: mosfet("FLA", "VREF", "CS", "CS", flip)  # noqa: E731
    B = lambda flip: mosfet("FLB", "INN", "CS", "CS", flip)  # noqa: E731
    q = lambda *nets: [("p10x2", n) for n in nets]  # noqa: E731
    rows, box = block(x0, y0, [(3.6, q(dummy("CS"), A(0), B(0), B(1), A(1), dummy("CS"))),
                               (3.6, q(dummy("CS"), B(0), A(0), A(1), B(1), dummy("CS")))], "p", "CS")
    xc = snap((box[0] + box[2]) / 2)
    out = {"xc": xc, "box": box, "FLA": [], "FLB": [], "VREF": [], "INN": [], "CS": []}
    for row in rows:
        yc = row[0].y
        track("CS", yc, row, x_from=ring_pin(box, "left", yc, "CS"), x_to=ring_pin(box, "right", yc, "CS"))
        track("FLA", yc + 2, row, x_from=xc - 1.2, x_to=xc + 1.2)
        track("FLB", yc - 2, row, x_from=xc - 1.2, x_to=xc + 1.2)
        lay.via("v2", xc - 0.8, yc + 2, "FLA")
        lay.via("v2", xc + 0.8, yc - 2, "FLB")
        out["CS"].append(yc)
        out["FLA"].append(yc + 2)
        out["FLB"].append(yc - 2)
        out["VREF"].append(gates("VREF", row, "T", x_to=box[2] - 0.7))
        out["INN"].append(gates("INN", row, "B", x_from=box[0] + 0.7))
        for d in (row[0], row[-1]):
            bridge(d, "T", "L")
            bridge(d, "B", "L")
    lay.vw("m3", box[2] - 0.7, out["VREF"][0], out["VREF"][1], "VREF")
    lay.vw("m3", box[0] + 0.7, out["INN"][0], out["INN"][1], "INN")
    for y in out["VREF"]:
        lay.via("v2", box[2] - 0.7, y, "VREF")
    for y in out["INN"]:
        lay.via("v2", box[0] + 0.7, y, "INN")
    return out


# replica pair over its cascodes
def replica(x0, y0, ext):
    """Bottom row: the cascodes D C1 C2 C2 C1 D (gates VSS); top row: the pair D R1 R2 R2 R1 D (gates
    VREF on the top bars, VREFM on the bottom ones). Tracks: RS, RX1, RX2 over the pair; RX1, RX2, RD1,
    NU over the cascodes."""
    R1 = lambda f: mosfet("RX1", "VREF", "RS", "RS", f)  # noqa: E731
    R2 = lambda f: mosfet("RX2", "VREFM", "RS", "RS", f)  # noqa: E731
    C1 = lambda f: mosfet("RD1", "VSS", "RX1", "RS", f)  # noqa: E731
    C2 = lambda f: mosfet("NU", "VSS", "RX2", "RS", f)  # noqa: E731
    q = lambda *nets: [("p10x4", n) for n in nets]  # noqa: E731
    (cas, pair), box = block(x0, y0, [(5.6, q(dummy("RS"), C1(1), C2(0), C2(1), C1(0), dummy("RS"))),
                                      (5.6, q(dummy("RS"), R1(0), R2(1), R2(0), R1(1), dummy("RS")))],
                             "p", "RS")
    out = {"box": box}
    yp, yc = pair[0].y, cas[0].y
    track("RS", yp, pair, x_from=ring_pin(box, "left", yp, "RS"), x_to=ring_pin(box, "right", yp, "RS"))
    out["RX1"] = [yp + 2.5, yc + 3]
    out["RX2"] = [yp - 2.5, yc + 1]
    track("RX1", yp + 2.5, pair, x_from=box[0] + 1.0)
    track("RX2", yp - 2.5, pair, x_to=box[2] - 1.0)
    track("RX1", yc + 3, cas, x_from=box[0] + 1.0)
    track("RX2", yc + 1, cas, x_to=box[2] - 1.0)
    out["RD1"] = yc - 1
    out["NU"] = yc - 3
    # ext: how far the tracks that leave the block run (x from, x to)
    track("RD1", yc - 1, cas, x_from=ext["RD1"][0], x_to=ext["RD1"][1])
    track("NU", yc - 3, cas, x_from=ext["NU"][0], x_to=ext["NU"][1])
    out["VREF"] = gates("VREF", pair, "T", x_from=ext["VREF"][0], x_to=ext["VREF"][1])
    out["VREFM"] = gates("VREFM", pair, "B", x_from=ext["VREFM"][0], x_to=ext["VREFM"][1])
    out["VSS"] = gates("VSS", cas, "T", x_to=ext["VSS"])
    for net, xs in (("RX1", box[0] + 1.0), ("RX2", box[2] - 1.0)):
        ys = out[net]
        up(net, xs, ys[0], ys[1])
        lay.via("v2", xs, ys[1], net)
    for row in (cas, pair):
        for d in (row[0], row[-1]):
            bridge(d, "T", "L")
            bridge(d, "B", "L")
    # the cascode row's dummies: their strips on RS stubs from the ring
    yc = cas[0].y
    lay.pin(cas[0], "L", yc)
    lay.pin(cas[0], "R", yc)
    lay.hw("m2", yc, ring_pin(box, "left", yc, "RS"), cas[0].cx("R"), "RS")
    lay.pin(cas[-1], "L", yc)
    lay.pin(cas[-1], "R", yc)
    lay.hw("m2", yc, cas[-1].cx("L"), ring_pin(box, "right", yc, "RS"), "RS")
    out["yp"] = yp
    return out


# tail and bias PMOS
def tail(x0, y0):
    T = lambda d, f: ("p4x4", mosfet(d, "PB", "VIN", "VIN", f))  # noqa: E731
    cols = [("p4x4", dummy("VIN")), T("RS", 1), T("CS", 0), T("CS", 1), T("PB", 0), T("CS", 0), T("CS", 1),
            T("NC", 0), ("p4x4", dummy("VIN"))]
    (row,), box = block(x0, y0, [(5.6, cols)], "p", "VIN")
    yc = row[0].y
    track("VIN", yc + 1.2, row, x_from=ring_pin(box, "left", yc + 1.2, "VIN"),
          x_to=ring_pin(box, "right", yc + 1.2, "VIN"))
    out = {"box": box, "row": row, "CS": (yc + 0.2, track("CS", yc + 0.2, row))}
    out["PB"] = (gates("PB", row, "T"), (row[1].cx("T"), row[-1].cx("T")))
    bridge(row[4], "T", "R")  # XMPB: a diode
    for d in (row[0], row[-1]):
        bridge(d, "T", "L")
        bridge(d, "B", "L")
    out["RS"] = lay.pin(row[1], "L", yc - 1.2, "m3")
    out["NC"] = lay.pin(row[7], "R", yc - 1.2, "m3")
    return out


# PMOS mirror, XS3P and XMPC
# Keep AOUT in one short column at AOUT_X, with every other net between this block and cascodes()
# to its right, because AOUT's capacitance sets the comparator's settling in cal.
AOUT_X, LM_X = 3.73, 11.82
MIRROR_B = [0.975, AOUT_X - 0.645, AOUT_X + 0.645, 13.81, 23.375, 28.975]   # dummy, XMP6, XMP6, XMP5, XMP5, dummy
MIRROR_C = [AOUT_X + 0.395, 8.31]                                         # XS3P, XMPC
X_PA = 16.81


def mirror(x0, y0):
    A3 = lambda f: ("p8x4", mosfet("PA", "LM", "VIN", "VIN", f))  # noqa: E731
    A4 = lambda f: ("p8x4", mosfet("PO", "LM", "VIN", "VIN", f))  # noqa: E731
    B5 = lambda f: ("p4x1", mosfet("LM", "PC", "PA", "VIN", f))  # noqa: E731
    B6 = lambda f: ("p4x1", mosfet("AOUT", "PC", "PO", "VIN", f))  # noqa: E731
    rows, box = block(x0, y0, [
        (MIRROR_C, [("p2x05", mosfet("VSET", "CAL_HV", "AOUT", "VIN")), ("p1x4", mosfet("PC", "PC", "VIN", "VIN", True))]),
        (MIRROR_B, [("p4x1", dummy("VIN")), B6(0), B6(1), B5(1), B5(0), ("p4x1", dummy("VIN"))]),
        (5.6, [("p8x4", dummy("VIN")), A3(0), A4(0), A4(1), A3(1), ("p8x4", dummy("VIN"))])], "p", "VIN")
    c, b, a = rows
    out = {"box": box}
    ya, yb, ycc = a[0].y, b[0].y, c[0].y
    for y, row in ((ya + 2.5, a), (yb + 1.6, b)):
        track("VIN", y, row, x_from=ring_pin(box, "left", y, "VIN"), x_to=ring_pin(box, "right", y, "VIN"))
    x_pa, xr = x0 + 0.69 + X_PA, box[2] - 1.0
    track("PA", ya + 0.8, a, x_from=x_pa)
    track("PO", ya - 0.8, a, x_to=xr)
    track("PA", yb + 0.8, b, x_from=x_pa)
    track("PO", yb, b, x_to=xr)
    up("PA", x_pa, ya + 0.8, yb + 0.8)
    lay.via("v2", x_pa, yb + 0.8, "PA")
    up("PO", xr, ya - 0.8, yb)
    lay.via("v2", xr, yb, "PO")

    # LM: the gate bars of XMP3/4 down to XMP5's drains, and on to where XMN5's drain comes up
    x_lm = b[3].cx("L")
    y_lm = gates("LM", a, "B", x_from=x_lm)
    track("LM", yb - 0.8, b, x_from=x0 + 0.69 + LM_X)
    up("LM", x_lm, y_lm, yb - 0.8)
    lay.via("v2", x_lm, yb - 0.8, "LM")
    out["LM"] = yb - 0.8

    # join the left dummy's psdm to XMP6's, which is closer than the implant spacing allows
    imp = next(p.bounding_box() for p in lay.devs["p4x1"].cell.polygons if (p.layer, p.datatype) == LAYER["psdm"])
    lay.rect("psdm", b[0].x + imp[1][0], yb + imp[0][1], b[1].x + imp[0][0], yb + imp[1][1])

    s3p, mpc = c
    out["PC"] = gates("PC", b, "B", x_from=mpc.cx("L"))
    out["AOUT"] = lay.pin(b[1], "R", yb - 1.6, "m3")
    for row in (a, b):
        for d in (row[0], row[-1]):
            bridge(d, "T", "L")
            bridge(d, "B", "L")

    # tie XMPC's gate to its drain and take its source right to the ring, away from AOUT
    bridge(mpc, "T", "L")
    lay.pin(mpc, "R", ycc)
    lay.hw("m2", ycc, mpc.cx("R"), ring_pin(box, "right", ycc, "VIN"), "VIN")
    out["mpc"], out["s3p"], out["b"] = mpc, s3p, b
    return out


# NMOS cascodes over the switches
# device origins from the ring's inner edge + 0.4 um
# The met3 lines through the switches' row must keep 0.3 um apart, which sets these origins.
NC_TOP = [0.975 + 3.4 * k for k in range(5)]
NC_LOW = [AOUT_X + 0.395, 5.91, 8.61, 10.51, 16.31]   # XS3N, XMPD, XS1, XS2, XMNC
X_CAL = 9.06
X_VSET = 19.61


def cascodes(x0, y0):
    n = lambda dev, *a, f=0: (dev, mosfet(*a, f))  # noqa: E731
    rows, box = block(x0, y0, [
        (NC_LOW, [n("n2x05", "AOUT", "CALB_HV", "VSET", "VSS", f=1), ("n1x05", mosfet("VSS", "CAL_HV", "VSET", "VSS"), "flip"),
                  n("n2x05", "INN", "CALB_HV", "FB", "VSS"), n("n2x05", "INN", "CAL_HV", "VREF", "VSS"),
                  n("n1x8", "NC", "NC", "VSS", "VSS")]),
        (NC_TOP, [("n4x1", dummy("VSS")), n("n4x1", "AOUT", "NC", "FLB", "VSS", f=1), n("n4x1", "LMC", "NC", "FLA", "VSS"),
                  n("n4x1", "LM", "PC", "LMC", "VSS"), ("n4x1", dummy("VSS"))])], "n", "VSS")
    (s3n, mpd, s1, s2, mnc), top = rows
    out = {"box": box, "top": top}
    yt, y1 = top[0].y, s1.y
    track("VSS", yt + 1.6, top, x_from=ring_pin(box, "left", yt + 1.6, "VSS"),
          x_to=ring_pin(box, "right", yt + 1.6, "VSS"))
    track("LMC", yt, top)
    for d in (top[0], top[-1]):
        bridge(d, "T", "L")
        bridge(d, "B", "L")
    out["AOUT"] = lay.pin(top[1], "L", yt + 0.8, "m3")
    out["FLB"] = lay.pin(top[1], "R", yt - 0.8, "m3")
    out["FLA"] = lay.pin(top[2], "L", yt - 0.8, "m3")
    out["LM"] = lay.pin(top[3], "R", yt + 0.8, "m3")
    x_nc = mnc.cx("R")
    out["NC"] = (x_nc, gates("NC", top, "T", x_to=x_nc))
    out["PCy"] = gates("PC", top, "B")

    # the switches' row
    out["INN"] = (y1 + 0.75, track("INN", y1 + 0.75, [s1, s2], x_to=box[2] + 0.5))
    out["VSET"] = (y1 + 0.2, track("VSET", y1 + 0.2, [s3n, mpd], x_to=x0 + 0.69 + X_VSET))
    out["CALB_HV"] = (s1.cy("T"), gates("CALB_HV", [s3n, s1], "T"))
    x_cal = snap(x0 + 0.69 + X_CAL)
    yb = s1.cy("B")
    gates("CAL_HV", [s1, s2], "B", x_from=mpd.cx("B"), x_to=x_cal)
    lay.pin(mpd, "B", mpd.cx("B"))
    lay.vw("m2", mpd.cx("B"), yb, mpd.cy("B"), "CAL_HV")
    out["CAL_HV"] = (x_cal, yb)
    out["FB"] = lay.pin(s1, "L", y1 - 0.5, "m3")
    out["VREF"] = lay.pin(s2, "L", y1 - 0.5, "m3")
    bridge(mnc, "T", "R")
    x, y = lay.pin(mnc, "R", y1 - 0.3, "m3")
    lay.vw("m3", x, y, out["NC"][1], "NC")
    lay.via("v2", x, out["NC"][1], "NC")

    # sources straight down to the ring on met1, clear of the gate bar
    for d, key, dx in ((mnc, "L", -0.1), (mpd, "R", 0.1)):
        st = d.t[key]
        lay.rect("m1", st[0] + dx, box[1] + 0.03, st[2] + dx, st[1] + 0.3, "VSS")

    # join XS3N's drain to XMN4's on met1, stepping left past both gate bars
    sa, sb = s3n.t["L"], top[1].t["L"]
    xo = sa[0] - 0.35
    lay.rect("m1", xo, sa[3] - 0.23, sa[2], sa[3], "AOUT")
    lay.rect("m1", xo, sa[3] - 0.23, xo + 0.23, sb[1] + 0.23, "AOUT")
    lay.rect("m1", xo, sb[1], sb[2], sb[1] + 0.23, "AOUT")
    return out


# folding sinks and bias stacks
def sinks(x0, y0):
    """Columns D P1 P3 A1 B1 B2 A2 A3 B3 B4 A4 NB D; top row the upper units, bottom row the lower ones,
    every gate on IBIAS. Each column's middle node (SP1, SP2, SAk, SBk) is a met2 link between the rows."""
    cols = [("D",), ("PB", "SP1"), ("PC", "SP2")] + [(f"FL{s}", f"S{s}{k}") for s, k in
                                                      (("A", 1), ("B", 1), ("B", 2), ("A", 2), ("A", 3), ("B", 3), ("B", 4), ("A", 4))] + [("NB",), ("D",)]
    top = [("n4x2", dummy("IBIAS") if len(c) == 1 else mosfet(c[0], "IBIAS", c[1], "VSS")) for c in cols]
    bot = [("n4x2", dummy("IBIAS") if c[0] == "D" else mosfet("IBIAS", "IBIAS", "VSS", "VSS", 1) if c[0] == "NB"
            else mosfet(c[1], "IBIAS", "VSS", "VSS", 1)) for c in cols]
    (b, t), box = block(x0, y0, [(3.6, bot), (3.6, top)], "n", "VSS")
    yt, yb = t[0].y, b[0].y
    out = {"box": box, "t": t, "b": b}
    out["FLA"] = (yt + 0.6, track("FLA", yt + 0.6, t))
    out["FLB"] = (yt - 0.6, track("FLB", yt - 0.6, t))
    track("VSS", yb, b, x_from=ring_pin(box, "left", yb, "VSS"), x_to=ring_pin(box, "right", yb, "VSS"))
    out["IBIAS"] = (gates("IBIAS", t, "T", x_from=box[0] + 0.9), gates("IBIAS", b, "B", x_from=box[0] + 0.9))
    for ut, ub in zip(t, b):  # the middle nodes
        lay.pin(ut, "L", yt - 1.84)
        lay.pin(ub, "L", yb + 1.84)
        lay.vw("m2", ut.cx("L"), yb + 1.84, yt - 1.84, ut.nets["L"])
    for d in (t[0], t[-2], t[-1]):
        tie(d, yt - 1.84)
    for d in (b[0], b[-1]):
        tie(d, yb + 1.84)
    bridge(b[-2], "B", "L")  # XMNB: a diode
    out["PB"] = lay.pin(t[1], "R", yt + 1.4, "m3")
    out["PC"] = lay.pin(t[2], "R", yt + 1.4, "m3")
    # IBIAS: the two gate tracks joined at the left end
    x = box[0] + 0.9
    up("IBIAS", x, out["IBIAS"][0], out["IBIAS"][1])
    lay.via("v2", x, out["IBIAS"][1], "IBIAS")
    return out


# replica mirror and unit diodes
def diodes(x0, y0):
    u = ("n2x8", mosfet("VSS", "NU", "NU", "VSS"))  # L = NU (drain and gate), R = VSS
    rows, box = block(x0, y0, [(9.5, [u] * 4)] * 4 + [
        (0, [("n4x16", mosfet("NU", "RD1", "VSS", "VSS"))]),
        (0, [("n4x16", mosfet("RD1", "RD1", "VSS", "VSS"))])], "n", "VSS")
    *units, (nd2,), (nd1,) = rows
    out = {"box": box}
    xl = box[0] + 0.6
    out["NU"] = []
    for row in units:
        for d in row:
            bridge(d, "T", "L")
        y = row[0].y
        out["NU"].append(gates("NU", row, "T", x_from=xl))
        track("VSS", y - 0.4, row, x_from=ring_pin(box, "left", y - 0.4, "VSS"), x_to=ring_pin(box, "right", y - 0.4, "VSS"))
    bridge(nd1, "T", "R")
    for d in (nd1, nd2):
        track("VSS", d.y, [d], x_from=ring_pin(box, "left", d.y, "VSS"))
    out["nd1"], out["nd2"] = nd1, nd2
    return out


# trim DAC, 9 x 7 units in a ring of dummies
# each bit point-symmetric about the centre unit
TRIM_GRID = ["555555555",
             "444414444",
             "552555255",
             "333303333",
             "552555255",
             "444414444",
             "555555555"]
UX, UY = 9.2, 7.2           # unit pitch
XA, XB, YS = -4.54, -3.04, -2.38   # the steering pair's origins in a unit (MU at 0, 0)
Y_NU, Y_VSS, Y_FLA, Y_FLB, Y_G = 1.12, -0.15, -1.95, -2.5, -3.0
Y_T = [-3.75, -4.35, -4.95, -5.55]  # the row's gate lines: T_a, TB_a, T_b, TB_b (a the higher bit)
Y_TAP = (-4.8, -4.51)


def trim(x0, y0):
    """Returns the left spines (FLA, FLB, NU at x) and the right ones (TRIMk, TRIMBk)."""
    rows, cols = len(TRIM_GRID) + 2, len(TRIM_GRID[0]) + 2
    ux0 = x0 + 0.29 + 0.4 + 5.265            # the first column's unit origin
    uy0 = y0 - Y_TAP[0]                      # the bottom dummy row's tap strip is the ring's bottom side
    box = (x0, y0, snap(ux0 + (cols - 1) * UX + 4.475 + 0.4 + 0.29), snap(uy0 + (rows - 1) * UY + 1.305 + 0.4 + 0.29))
    lay.ring(*box, "p", "VSS")
    lay.rect("hvi", box[0] - 0.33, box[1] - 0.33, box[2] + 0.33, box[3] + 0.33)
    left = {"FLA": box[0] - 1.0, "FLB": box[0] - 1.8}
    right = {"NU": box[2] + 1.0}
    for k in range(6):
        right[f"TRIM{k}"] = box[2] + 1.8 + 1.6 * k
        right[f"TRIMB{k}"] = box[2] + 2.6 + 1.6 * k
    count = {}
    for r in range(rows):
        uy = snap(uy0 + r * UY)
        inner = 0 < r < rows - 1
        bits = sorted(set(TRIM_GRID[r - 1]), reverse=True) if inner else []
        lines = {}
        for n, b in enumerate(bits):
            lines[f"TRIM{b}"], lines[f"TRIMB{b}"] = Y_T[2 * n], Y_T[2 * n + 1]
        mus, xs_nu, xs_fla, xs_flb = [], [], [], []
        stubs = {net: [] for net in lines}
        for c in range(cols):
            ux = snap(ux0 + c * UX)
            bit = TRIM_GRID[r - 1][c - 1] if inner and 0 < c < cols - 1 else None
            if bit is None:
                du, fla, flb, nu, t, tb = "VSS", "VSS", "VSS", "VSS", "VSS", "VSS"
            else:
                count[bit] = count.get(bit, -1) + 1
                du, fla, flb, nu, t, tb = f"XT{bit}_{count[bit]}/D", "FLA", "FLB", "NU", f"TRIM{bit}", f"TRIMB{bit}"
            mu = lay.mos("n2x8", ux, uy, {"L": du, "R": "VSS", "G": nu, "B": "VSS"})
            ma = lay.mos("n1x05", ux + XA, uy + YS, {"L": fla, "R": du, "G": t, "B": "VSS"}, flip=True)
            mb = lay.mos("n1x05", ux + XB, uy + YS, {"L": du, "R": flb, "G": tb, "B": "VSS"}, flip=True)
            mus.append(mu)
            # the unit's drain node: MU's left strip down to the steering pair's inner strips
            lay.rect("m1", ux - 4.26, uy - 1.925, ux - 4.03, uy - 1.155, du)
            lay.rect("m1", ux - (5.05 if bit is None else 4.26), uy - 1.925, ux - (2.53 if bit is None else 3.32),
                     uy - 1.725, du)
            lay.pin(mu, "R", uy + Y_VSS)
            if bit is None:  # a dummy: everything on VSS
                bridge(mu, "T", "R")
                bridge(ma, "B", "L")
                bridge(mb, "B", "R")
                lay.pin(mu, "L", uy + Y_VSS)
                continue
            lay.pin(mu, "T", ux)
            xs_nu.append(ux)
            xs_fla.append(lay.pin(ma, "L", uy + Y_FLA)[0])
            xs_flb.append(lay.pin(mb, "R", uy + Y_FLB)[0])
            for dev, net in ((ma, t), (mb, tb)):
                x, y = lay.pin(dev, "B", dev.x, "m3")
                lay.vw("m3", x, y, uy + lines[net], net)
                lay.via("v2", x, uy + lines[net], net)
                stubs[net].append(x)
        # the row's tracks
        lay.hw("m2", uy + Y_VSS, ring_pin(box, "left", uy + Y_VSS, "VSS"), ring_pin(box, "right", uy + Y_VSS, "VSS"), "VSS")
        if r > 0:  # the tap strip under this row's channel, its met1 joined to the ring's sides
            lay.tap(box[0] + 0.1, uy + Y_TAP[0], box[2] - 0.1, uy + Y_TAP[1], "p", "VSS", ends=(0.5, 0.5))
            yt = uy + sum(Y_TAP) / 2
            lay.rect("m1", box[0] + 0.1, yt - 0.115, box[2] - 0.1, yt + 0.115, "VSS")
        lay.rect("hvntm", mus[0].x + XA - 0.725, uy + YS - 0.53, mus[-1].hvntm[2], mus[-1].hvntm[3])
        lay.rect("nsdm", mus[0].x + XA - 0.665, uy + YS - 0.47, mus[-1].x + 4.415, uy + 0.97)
        if not inner:
            continue
        lay.hw("m2", uy + Y_NU, min(xs_nu), right["NU"], "NU")
        lay.via("v2", right["NU"], uy + Y_NU, "NU")
        lay.hw("m2", uy + Y_FLA, left["FLA"], max(xs_fla), "FLA")
        lay.hw("m2", uy + Y_FLB, left["FLB"], max(xs_flb), "FLB")
        for net in ("FLA", "FLB"):
            lay.via("v2", left[net], uy + {"FLA": Y_FLA, "FLB": Y_FLB}[net], net)
        for net, y in lines.items():
            lay.hw("m2", uy + y, min(stubs[net]), right[net], net)
            lay.via("v2", right[net], uy + y, net)
    y_lo, y_hi = uy0 + UY + Y_FLB, uy0 + (rows - 2) * UY + Y_NU
    for net, x in left.items():
        lay.vw("m3", x, y_lo, y_hi, net)
    lay.vw("m3", right["NU"], uy0 + UY + Y_NU, uy0 + (rows - 2) * UY + Y_NU, "NU")
    for net, x in right.items():
        if net != "NU":
            lay.vw("m3", x, uy0 + UY + Y_T[-1], y_hi, net)
    assert count == {str(b): 2 ** b - 1 for b in range(6)}, count
    return {"box": box, "left": left, "right": right, "y_lo": y_lo, "y_hi": y_hi}


# VREF divider, 75 units chained on met1
# left to right: XRDA, XRA, XRB1 to XRB72, XRDB
def divider(xc, yc):
    lay.ref("res", xc, yc)
    heads = [lay.devs["res"].heads[2 * i:2 * i + 2] for i in range(75)]   # (bottom, top) of each
    box = lambda h: tuple(snap(v + o) for v, o in zip(h, (xc, yc, xc, yc)))  # noqa: E731
    heads = [(box(b), box(t)) for b, t in heads]
    nets = [("VSS", "VSS"), ("VREF", "VREFM")]           # (bottom, top) of XRDA, XRA
    for k in range(1, 73):                              # XRBk at index k + 1: RB(k-1) -> RBk
        a, b = ("VREFM" if k == 1 else f"RB{k - 1}"), ("VSS" if k == 72 else f"RB{k}")
        nets.append((b, a) if k % 2 else (a, b))
    nets.append(("VSS", "VSS"))
    for i, (hb, ht) in enumerate(heads):
        lay.shape("m1", *hb, nets[i][0])
        lay.shape("m1", *ht, nets[i][1])
    for i in range(1, 74):                               # the chain's joints, top and bottom in turn
        for end in (0, 1):
            if nets[i][end] == nets[i + 1][end] and nets[i][end] != "VSS" or (i == 73 and end == 1):
                h0, h1 = heads[i][end], heads[i + 1][end]
                lay.rect("m1", h0[0], h0[1] + 0.2, h1[2], h0[3] - 0.2, nets[i][end])
    for i in (0, 74):                                    # each dummy's two ends joined on met2
        x = snap((heads[i][0][0] + heads[i][0][2]) / 2)
        lay.via("v1", x, heads[i][0][3] - 0.4, "VSS")
        lay.via("v1", x, heads[i][1][1] + 0.4, "VSS")
        lay.vw("m2", x, heads[i][0][3] - 0.4, heads[i][1][1] + 0.4, "VSS")
    return {"heads": heads, "nets": nets}


# Cg, 2 x 2 MIM units joined on met4
def cap(xc, yc):
    """Top plates (VSET) joined by a met4 bar above the array, bottom plates (VSS) by one below."""
    lay.ref("cap", xc, yc)
    d = lay.devs["cap"]
    for b in d.m4:
        x0, y0, x1, y1 = (snap(v + o) for v, o in zip(b, (xc, yc, xc, yc)))
        strip = (x1 - x0) < 1 and (y1 - y0) > 40
        lay.shape("m4", x0, y0, x1, y1, "VSS" if strip else "VSET")
    lay.shape("m3", xc - 23.46, yc - 22.0, xc + 23.46, yc + 22.0, "VSS")   # the bottom plates
    plate = len(lay.shapes) - 1
    lay.links.append((plate, next(i for i, sh in enumerate(lay.shapes) if sh[0] == "m4" and sh[5] == "VSS"
                                  and sh[1] > xc - 2 and sh[3] < xc)))  # joined by the cell's own via3
    top = [b for b in d.m4 if (b[2] - b[0]) < 1 and b[3] > 22 and (b[3] - b[1]) < 40]
    strips = [b for b in d.m4 if (b[2] - b[0]) < 1 and (b[3] - b[1]) > 40]
    for b in top:
        lay.rect("m4", xc + b[0], yc + b[3], xc + b[2], yc + 23.6, "VSET")
    lay.rect("m4", xc + min(b[0] for b in top), yc + 23.0, xc + max(b[2] for b in top), yc + 23.6, "VSET")
    for b in strips:
        lay.rect("m4", xc + b[0], yc - 23.6, xc + b[2], yc + b[1], "VSS")
    lay.rect("m4", xc + min(b[0] for b in strips), yc - 23.6, xc + max(b[2] for b in strips), yc - 23.0, "VSS")
    return {"vset": (yc + 23.3), "vss": (yc - 23.3), "x0": xc + min(b[0] for b in strips), "x1": xc + max(b[2] for b in strips),
            "t0": xc + min(b[0] for b in top), "t1": xc + max(b[2] for b in top)}


# wires between blocks
def path(net, pts, start="m2", end="m2"):
    """Corner points of a wire: vertical legs on met3, horizontal legs on met4, a via3 at each turn, and vias
    down to start and end (the metals under the first and last points)."""
    order = ["m1", "m2", "m3", "m4"]
    pts = [(snap(x), snap(y)) for x, y in pts]
    legs = []
    for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
        if xa == xb:
            lay.vw("m3", xa, ya, yb, net)
            legs.append("m3")
        else:
            assert ya == yb, (net, pts)
            lay.hw("m4", ya, xa, xb, net)
            legs.append("m4")
    for (x, y), a, b in zip(pts[1:-1], legs, legs[1:]):
        if a != b:
            lay.via("v3", x, y, net)
    for (x, y), lo, hi in ((pts[0], start, legs[0]), (pts[-1], end, legs[-1])):
        if order.index(lo) < order.index(hi):
            lay.stack(x, y, net, lo, hi, first=(0.32, 0.26) if lo == "m1" else None)
        elif order.index(lo) > order.index(hi):
            lay.stack(x, y, net, hi, lo)


# floorplan
def main(out):
    global lay
    generate(DEVICES, DEV)
    lay = Layout("ea")
    for name, (kind, _) in DEVICES.items():
        lay.load(name, os.path.join(DEV, name + ".gds"), {"pfet": "mos", "nfet": "mos"}.get(kind, kind))
    floorplan()
    problems = lay.check()
    os.makedirs(os.path.dirname(out), exist_ok=True)
    lay.lib.write_gds(out)
    return problems


def floorplan():
    # place the blocks by their rings' lower-left corners, x0 = 3 for the aligned left column
    XO = 3 + 0.69
    tr = trim(3, 0)
    s = sinks(3, 70)
    nd = diodes(60, 70)
    c = cascodes(3, 100)
    m = mirror(3, c["box"][3] + 2.5)
    q = quad(40, 100)
    X_VREF, X_VREFM, X_RD1, X_NU = 101.5, 100.5, 97.9, 60.6
    r = replica(65.5, 100, {"RD1": (None, X_RD1), "NU": (X_NU, None), "VREF": (q["box"][2] - 0.7, X_VREF),
                            "VREFM": (None, X_VREFM), "VSS": 93.9})
    t = tail(42, 127)
    dv = divider(164.3, 42.5)
    cg = cap(147, 111.8)
    yT = s["t"][0].y
    mc = m["mpc"].y

    # route FLA and FLB down to the sinks and on to the trim spines
    for net, xq, dy in (("FLA", q["xc"] - 0.8, 0.6), ("FLB", q["xc"] + 0.8, -0.6)):
        lay.hw("m2", yT + dy, tr["left"][net], q["xc"] + 1.0, net)
        lay.vw("m3", xq, q["FLA" if net == "FLA" else "FLB"][1], yT + dy, net)
        lay.via("v2", xq, yT + dy, net)
        path(net, [c[net], (c[net][0], yT + dy)], "m3", "m2")
        lay.vw("m3", tr["left"][net], tr["y_hi"], yT + dy, net)
        lay.via("v2", tr["left"][net], yT + dy, net)

    # route AOUT up its column and out to the left edge
    path("AOUT", [c["AOUT"], m["AOUT"]], "m3", "m3")
    lay.pin(m["s3p"], "L", mc, "m3")
    y_port = snap(c["box"][3] + 1.7)
    lay.via("v2", c["AOUT"][0], y_port, "AOUT")
    lay.hw("m2", y_port, 1.15, c["AOUT"][0], "AOUT")
    lay.label("AOUT", "m2", 1.3, y_port)
    # route LM up to the mirror
    path("LM", [c["LM"], (c["LM"][0], m["LM"])], "m3", "m2")
    # route PC to the cascode gates and down to XMNP3
    x_pc = m["mpc"].cx("L")
    lay.pin(m["mpc"], "L", mc, "m3")
    lay.vw("m3", x_pc, m["PC"], c["PCy"], "PC")
    lay.via("v2", x_pc, m["PC"], "PC")
    lay.hw("m2", c["PCy"], x_pc, 22.5, "PC")
    lay.via("v2", x_pc, c["PCy"], "PC")
    path("PC", [(22.5, c["PCy"]), (22.5, 88), (s["PC"][0], 88), s["PC"]], "m2", "m3")
    # route PB round the mirror to XMNP1
    lay.hw("m2", t["PB"][0], 38.5, t["PB"][1][0], "PB")
    path("PB", [(38.5, t["PB"][0]), (38.5, 90), (s["PB"][0], 90), s["PB"]], "m2", "m3")
    # route NC down to the cascodes and XMNC
    path("NC", [t["NC"], (t["NC"][0], 126.3), (39.2, 126.3), (39.2, 110.5), (c["NC"][0], 110.5),
                (c["NC"][0], c["NC"][1])], "m3", "m3")
    # route RS and CS from the tail
    path("RS", [t["RS"], (t["RS"][0], 125.3), (71.5, 125.3), (71.5, r["yp"])], "m3", "m2")
    path("CS", [(60.0, t["CS"][0]), (60.0, q["CS"][1])], "m2", "m2")
    # route VSET up to Cg's top plates
    s3p = m["s3p"]
    lay.pin(s3p, "R", mc + 0.5)
    x_vset = c["VSET"][1][1]
    lay.hw("m2", mc + 0.5, s3p.cx("R"), x_vset, "VSET")
    lay.via("v2", x_vset, mc + 0.5, "VSET")
    path("VSET", [(x_vset, c["VSET"][0]), (x_vset, cg["vset"]), (cg["t0"] + 0.3, cg["vset"])], "m2", "m4")
    lay.label("VSET", "m4", cg["t0"] + 1.0, cg["vset"])
    # route CAL_HV up to XS3P's gate
    yj = mc - 1.275
    lay.vw("m3", c["CAL_HV"][0], c["CAL_HV"][1], yj, "CAL_HV")
    lay.via("v2", c["CAL_HV"][0], c["CAL_HV"][1], "CAL_HV")
    lay.via("v2", c["CAL_HV"][0], yj, "CAL_HV")
    lay.pin(s3p, "B", s3p.cx("B"))
    lay.hw("m2", yj, c["CAL_HV"][0], s3p.cx("B"), "CAL_HV")
    lay.label("CAL_HV", "m2", c["CAL_HV"][0] - 1.0, yj)
    lay.label("CALB_HV", "m2", XO + 6.0, c["CALB_HV"][0])
    # route INN to the quad
    lay.hw("m2", c["INN"][0], c["INN"][1][1], q["box"][0] + 0.7, "INN")
    lay.via("v2", q["box"][0] + 0.7, c["INN"][0], "INN")
    lay.vw("m3", q["box"][0] + 0.7, c["INN"][0], q["INN"][0], "INN")
    # route VREF to the replica pair, from XS2 and from the divider
    path("VREF", [c["VREF"], (c["VREF"][0], 134.0), (63.5, 134.0), (63.5, r["VREF"])], "m3", "m2")
    hb = dv["heads"][1][0]
    lay.via("v1", (hb[0] + hb[2]) / 2, hb[1] + 0.6, "VREF")
    lay.hw("m2", hb[1] + 0.6, 119.5, (hb[0] + hb[2]) / 2, "VREF")
    path("VREF", [(119.5, hb[1] + 0.6), (119.5, 88.0), (X_VREF, 88.0), (X_VREF, r["VREF"])], "m2", "m2")
    lay.label("VREF", "m2", 64.5, r["VREF"])
    ht = dv["heads"][1][1]
    path("VREFM", [((ht[0] + ht[2]) / 2, ht[3] - 0.6), ((ht[0] + ht[2]) / 2, 96.0), (X_VREFM, 96.0),
                   (X_VREFM, r["VREFM"])], "m1", "m2")
    lay.label("FB", "m3", c["FB"][0], 99.5)
    lay.vw("m3", c["FB"][0], c["FB"][1], 99.3, "FB")
    # route RD1 and NU between the replica, the diodes and the trim array
    nd1, nd2 = nd["nd1"], nd["nd2"]
    for d in (nd1, nd2):
        gates("RD1", [d], "T", x_to=X_RD1)
        lay.via("v2", X_RD1, d.cy("T"), "RD1")
    lay.vw("m3", X_RD1, nd2.cy("T"), r["RD1"], "RD1")
    lay.via("v2", X_RD1, r["RD1"], "RD1")
    lay.pin(nd2, "R", nd2.y - 1.0)
    lay.hw("m2", nd2.y - 1.0, X_NU, nd2.cx("R"), "NU")
    for y in nd["NU"] + [nd2.y - 1.0]:
        lay.via("v2", X_NU, y, "NU")
    path("NU", [(X_NU, r["NU"]), (X_NU, 67.0), (tr["right"]["NU"], 67.0), (tr["right"]["NU"], tr["y_hi"])], "m2", "m3")
    # join VSS across the rings, the divider and Cg
    for x, ya, yb in ((20.5, c["box"][1] + 0.145, s["box"][3] - 0.145), (48.0, s["box"][1] + 0.145, tr["box"][3] - 0.145),
                      (95.0, nd["box"][1] + 0.145, tr["box"][3] - 0.145), (93.9, r["VSS"], nd["box"][3] - 0.145)):
        lay.vw("m3", x, ya, yb, "VSS")
        for y in (ya, yb):
            if y == r["VSS"]:
                lay.via("v2", x, y, "VSS")
            else:
                lay.stack(x, y, "VSS", "m1", "m3", first=(0.32, 0.26))
    h0 = dv["heads"][0][0]
    h74 = dv["heads"][74][0]
    lay.hw("m2", h0[3] - 0.4, ring_pin(tr["box"], "right", h0[3] - 0.4, "VSS"), (h74[0] + h74[2]) / 2, "VSS")
    h74 = dv["heads"][74][1]
    path("VSS", [((h74[0] + h74[2]) / 2, h74[1] + 0.4), ((h74[0] + h74[2]) / 2, cg["vss"]), (cg["x1"], cg["vss"])], "m1", "m4")
    lay.label("VSS", "m1", tr["box"][0] + 0.145, 30.0)
    # join VIN from the mirror's ring to the tail's
    lay.hw("m2", 130.0, ring_pin(m["box"], "right", 130.0, "VIN"), ring_pin(t["box"], "left", 130.0, "VIN"), "VIN")
    lay.label("VIN", "m1", t["box"][0] + 0.145, 131.0)
    lay.label("IBIAS", "m2", 6.0, s["IBIAS"][0])
    for k, (net, x) in enumerate(n for n in tr["right"].items() if n[0] != "NU"):
        lay.label(net, "m3", x, tr["box"][1] + 8.0 + 4.0 * k)   # staggered, to read in the plot


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/gds/ea.gds"))
