"""Layout drawing primitives."""
import math
from collections import defaultdict

import gdstk

GRID = 0.005
LAYER = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
         "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "v1": (68, 44), "m2": (69, 20), "v2": (69, 44),
         "m3": (70, 20), "v3": (70, 44), "m4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20),
         "hvntm": (125, 20)}
LABEL = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
SPACE = {"m1": 0.14, "m2": 0.14, "m3": 0.3, "m4": 0.3}
WIDTH = {"m1": 0.23, "m2": 0.3, "m3": 0.4, "m4": 0.4}  # the wires drawn here
UP = {"v1": ("m1", "m2"), "v2": ("m2", "m3"), "v3": ("m3", "m4")}


def snap(v):
    return round(round(v / GRID) * GRID, 3)


class Dev:
    """A generated device cell. Terminals are its first-metal shapes: MOS strips L/R (source/drain) and gate
    bars T/B; a resistor array's heads; a capacitor's met4."""

    def __init__(self, cell, kind):
        self.cell, self.kind = cell, kind
        (x0, y0), (x1, y1) = cell.bounding_box()
        self.bbox = (x0, y0, x1, y1)
        m1 = [self._box(p) for p in cell.polygons if (p.layer, p.datatype) == LAYER["m1"]]
        if kind == "mos":
            strips = sorted((b for b in m1 if b[3] - b[1] > b[2] - b[0]), key=lambda b: b[0])
            bars = sorted((b for b in m1 if b[3] - b[1] <= b[2] - b[0]), key=lambda b: b[1])
            self.term = {"L": strips[0], "R": strips[-1]}
            diff = [self._box(p) for p in cell.polygons if (p.layer, p.datatype) == LAYER["diff"]][0]
            self.diff = diff
            for bar in bars:
                self.term["T" if bar[1] > diff[3] else "B"] = bar
        elif kind == "res":
            self.heads = sorted(m1, key=lambda b: (b[0], b[1]))
        else:
            self.m4 = [self._box(p) for p in cell.polygons if (p.layer, p.datatype) == LAYER["m4"]]
        self.hvntm = [self._box(p) for p in cell.polygons if (p.layer, p.datatype) == (125, 20)]

    @staticmethod
    def _box(p):
        (x0, y0), (x1, y1) = p.bounding_box()
        return (round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3))


class Inst:
    """A placed MOS: nets maps L, R, G (gate) and B (body) to net names. flip mirrors it top to bottom."""

    def __init__(self, lay, dev, x, y, nets, flip=False, name=""):
        self.dev, self.x, self.y, self.flip, self.nets, self.name = dev, snap(x), snap(y), flip, nets, name
        lay.cell.add(gdstk.Reference(dev.cell, (self.x, self.y), x_reflection=flip))
        self.t = {}
        bars = []
        for key, box in dev.term.items():
            if flip:
                key = {"T": "B", "B": "T"}.get(key, key)
            self.t[key] = self.map(box)
            lay.shape("m1", *self.t[key], nets["G"] if key in "TB" else nets[key])
            if key in "TB":
                bars.append(len(lay.shapes) - 1)
        if len(bars) == 2:
            lay.links.append(tuple(bars))  # the gate's two bars are one poly
        self.bbox = self.map(dev.bbox)
        self.diff = self.map(dev.diff)
        self.hvntm = self.map(dev.hvntm[0]) if dev.hvntm else None

    def map(self, box):
        x0, y0, x1, y1 = box
        if self.flip:
            y0, y1 = -y1, -y0
        return (snap(x0 + self.x), snap(y0 + self.y), snap(x1 + self.x), snap(y1 + self.y))

    def cx(self, key):
        b = self.t[key]
        return snap((b[0] + b[2]) / 2)

    def cy(self, key):
        b = self.t[key]
        return snap((b[1] + b[3]) / 2)


class Layout:
    def __init__(self, name):
        self.lib = gdstk.Library(name="ilmfastrail", unit=1e-6, precision=5e-9)
        self.cell = self.lib.new_cell(name)
        self.shapes = []  # (layer, x0, y0, x1, y1, net)
        self.links = []  # pairs of shapes joined below met1 (a gate's two bars)
        self.devs = {}

    # ---- devices ------------------------------------------------------------------------------------
    def load(self, name, path, kind):
        cell = gdstk.read_gds(path).cells
        cell = [c for c in cell if c.name == name][0]
        cell.name = "ea_" + name
        self.lib.add(cell)
        self.devs[name] = Dev(cell, kind)
        return self.devs[name]

    def mos(self, dev, x, y, nets, flip=False, name=""):
        return Inst(self, self.devs[dev], x, y, nets, flip, name)

    def ref(self, dev, x, y):
        self.cell.add(gdstk.Reference(self.devs[dev].cell, (snap(x), snap(y))))

    # ---- shapes -------------------------------------------------------------------------------------
    def shape(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if layer in SPACE or layer in UP:
            self.shapes.append((layer, x0, y0, x1, y1, net))

    def rect(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        assert x1 > x0 and y1 > y0, (layer, x0, y0, x1, y1, net)
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER[layer]))
        self.shape(layer, x0, y0, x1, y1, net)

    def hw(self, layer, y, x0, x1, net, w=None):
        """A horizontal wire centred on y; it overhangs its ends by half its width."""
        h = (w or WIDTH[layer]) / 2
        x0, x1 = sorted((x0, x1))
        self.rect(layer, x0 - h, y - h, x1 + h, y + h, net)

    def vw(self, layer, x, y0, y1, net, w=None):
        h = (w or WIDTH[layer]) / 2
        y0, y1 = sorted((y0, y1))
        self.rect(layer, x - h, y0 - h, x + h, y1 + h, net)

    def via(self, kind, x, y, net, lo=None, hi=None):
        """A via cut with its pads: lo and hi are (width, height) of the lower and upper pads."""
        cut = 0.15 if kind == "v1" else 0.2
        lo = lo or {"v1": (0.32, 0.32), "v2": (0.37, 0.37), "v3": (0.4, 0.4)}[kind]
        hi = hi or {"v1": (0.32, 0.32), "v2": (0.4, 0.4), "v3": (0.4, 0.4)}[kind]
        a, b = UP[kind]
        self.rect(kind, x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2, net)
        self.rect(a, x - lo[0] / 2, y - lo[1] / 2, x + lo[0] / 2, y + lo[1] / 2, net)
        self.rect(b, x - hi[0] / 2, y - hi[1] / 2, x + hi[0] / 2, y + hi[1] / 2, net)

    def stack(self, x, y, net, lo="m1", hi="m3", first=None):
        """Vias from metal lo up to metal hi at one point; first sizes the bottom pad of the first via."""
        order = ["m1", "m2", "m3", "m4"]
        for i in range(order.index(lo), order.index(hi)):
            self.via(f"v{i + 1}", x, y, net, lo=first if i == order.index(lo) else None)

    def pin(self, inst, key, at, hi="m2"):
        """Vias from a MOS terminal (L, R strips; T, B gate bars) up to metal hi. at is y on a strip, x on a bar."""
        net = inst.nets["G"] if key in "TB" else inst.nets[key]
        if key in "LR":
            x, y, pad = inst.cx(key), at, (0.26, 0.32)
        else:
            x, y, pad = at, inst.cy(key), (0.32, 0.26)
        self.stack(x, y, net, "m1", hi, first=pad)
        return x, y

    def label(self, net, layer, x, y):
        self.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))

    # ---- taps and wells -----------------------------------------------------------------------------
    def tap(self, x0, y0, x1, y1, kind, net, metal=True, ends=(0.0, 0.0)):
        """A tap strip (kind 'p' on the substrate or 'n' in a well) with one row of contacts along it up
        to li, and to met1 if metal. ends keeps contacts that far from each end (for ring corners)."""
        self.rect("tap", x0, y0, x1, y1)
        g = 0.125
        self.rect("psdm" if kind == "p" else "nsdm", x0 - g, y0 - g, x1 + g, y1 + g)
        along_x = (x1 - x0) >= (y1 - y0)
        lo, hi = (x0, x1) if along_x else (y0, y1)
        c = (y0 + y1) / 2 if along_x else (x0 + x1) / 2
        lo, hi = lo + 0.12 + ends[0], hi - 0.12 - ends[1]
        span = {}
        for layer, pitch in (("licon", 0.34), ("mcon", 0.36)) if metal else (("licon", 0.34),):
            n = int((hi - lo - 0.17) / pitch + 1e-9) + 1
            start = snap((lo + hi) / 2 - (n - 1) * pitch / 2)
            for i in range(n):
                p = snap(start + i * pitch)
                if along_x:
                    self.rect(layer, p - 0.085, c - 0.085, p + 0.085, c + 0.085)
                else:
                    self.rect(layer, c - 0.085, p - 0.085, c + 0.085, p + 0.085)
            span[layer] = (snap(start - 0.085), snap(start + (n - 1) * pitch + 0.085))
        a = min(v[0] for v in span.values()) - 0.08
        b = max(v[1] for v in span.values()) + 0.08
        wires = [("li", 0.17, a, b, None)]
        if metal:
            wires.append(("m1", 0.23, span["mcon"][0] - 0.06, span["mcon"][1] + 0.06, net))
        for layer, w, a, b, n in wires:
            if along_x:
                self.rect(layer, a, c - w / 2, b, c + w / 2, n)
            else:
                self.rect(layer, c - w / 2, a, c + w / 2, b, n)

    def ring(self, x0, y0, x1, y1, kind, net, w=0.29):
        """A tap ring whose outer edge is the box; the horizontal sides run its whole width."""
        self.tap(x0, y0, x1, y0 + w, kind, net)
        self.tap(x0, y1 - w, x1, y1, kind, net)
        self.tap(x0, y0, x0 + w, y1, kind, net, ends=(w + 0.2, w + 0.2))
        self.tap(x1 - w, y0, x1, y1, kind, net, ends=(w + 0.2, w + 0.2))
        h = w / 2  # li and met1 run all round, so the ring is one piece on each
        for layer, half in (("li", 0.085), ("m1", 0.115)):
            n = net if layer == "m1" else None
            self.rect(layer, x0 + h - half, y0 + h - half, x1 - h + half, y0 + h + half, n)
            self.rect(layer, x0 + h - half, y1 - h - half, x1 - h + half, y1 - h + half, n)
            self.rect(layer, x0 + h - half, y0 + h - half, x0 + h + half, y1 - h + half, n)
            self.rect(layer, x1 - h - half, y0 + h - half, x1 - h + half, y1 - h + half, n)

    # ---- checks -------------------------------------------------------------------------------------
    def check(self, quiet=False):
        """Shorts and spacing between differently named shapes on one metal, and nets in pieces."""
        problems = []
        bucket = defaultdict(list)
        B = 4.0
        for i, (layer, x0, y0, x1, y1, net) in enumerate(self.shapes):
            for bx in range(math.floor(x0 / B), math.floor(x1 / B) + 1):
                for by in range(math.floor(y0 / B), math.floor(y1 / B) + 1):
                    bucket[(layer, bx, by)].append(i)
        parent = list(range(len(self.shapes)))

        def find(i):
            while parent[i] != i:
                parent[i] = parent[parent[i]]
                i = parent[i]
            return i

        def gap(a, b):
            dx = max(a[1] - b[3], b[1] - a[3], 0)
            dy = max(a[2] - b[4], b[2] - a[4], 0)
            return math.hypot(dx, dy), (a[1] < b[3] and b[1] < a[3] and a[2] < b[4] and b[2] < a[4])

        seen = set()
        for (layer, bx, by), members in bucket.items():
            for n, i in enumerate(members):
                a = self.shapes[i]
                for j in members[n + 1:]:
                    if (i, j) in seen:
                        continue
                    seen.add((i, j))
                    b = self.shapes[j]
                    d, inside = gap(a, b)
                    if layer in SPACE:
                        touching = d == 0
                        if a[5] and b[5] and a[5] != b[5] and d < SPACE[layer] - 1e-6:
                            problems.append(f"{'short' if touching else 'space'} {layer} {a[5]} / {b[5]} at "
                                            f"({max(a[1], b[1]):.3f}, {max(a[2], b[2]):.3f})")
                        if touching:
                            parent[find(i)] = find(j)
        # vias join the metals above and below
        for i, s in enumerate(self.shapes):
            if s[0] in UP:
                for layer in UP[s[0]]:
                    for bx in range(math.floor(s[1] / B), math.floor(s[3] / B) + 1):
                        for by in range(math.floor(s[2] / B), math.floor(s[4] / B) + 1):
                            for j in bucket[(layer, bx, by)]:
                                if gap(s, self.shapes[j])[1]:
                                    parent[find(i)] = find(j)
        for i, j in self.links:
            parent[find(i)] = find(j)
        pieces = defaultdict(set)
        nets_of = defaultdict(set)
        for i, s in enumerate(self.shapes):
            if s[5]:
                pieces[s[5]].add(find(i))
                nets_of[find(i)].add(s[5])
        for root, nets in nets_of.items():
            if len(nets) > 1:
                problems.append(f"joined nets {sorted(nets)}")
        for net, roots in sorted(pieces.items()):
            if len(roots) > 1:
                where = []
                for r in roots:
                    s = next(s for k, s in enumerate(self.shapes) if find(k) == r and s[5] == net)
                    where.append(f"{s[0]}({s[1]:.2f},{s[2]:.2f})")
                problems.append(f"open {net}: {len(roots)} pieces " + " ".join(where[:6]))
        if not quiet:
            for p in problems[:80]:
                print("check:", p)
            print(f"check: {len(problems)} problems, {len(self.shapes)} shapes")
        return problems
