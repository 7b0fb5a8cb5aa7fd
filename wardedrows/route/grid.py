import math
from collections import defaultdict
from dataclasses import dataclass

import klayout.db as db

LAYERS = ("Metal1", "Via1", "Metal2")
BUCKET = 1000                   # nm, spatial index cell


@dataclass
class Element:
    kind: str           # node: "m1", "m2"; wire: "m1h", "m1v", "m2h", "m2v"; "via"
    at: tuple           # node or via (x, y); wire ((x0, y0), (x1, y1))
    shapes: tuple       # ((layer, box), ...)
    ends: tuple = ()    # the two nodes that a wire or via joins


# GEOMETRY

def gap(a, b):
    """Distance between two boxes, and whether they join (overlap or share an edge)."""
    dx = max(a[0] - b[2], b[0] - a[2])
    dy = max(a[1] - b[3], b[1] - a[3])
    joined = (dx < 0 and dy <= 0) or (dy < 0 and dx <= 0)
    if dx < 0 and dy < 0:
        return max(dx, dy), joined
    if dx <= 0 and dy <= 0:
        return 0, joined
    if dx <= 0:
        return dy, joined
    if dy <= 0:
        return dx, joined
    return math.hypot(dx, dy), joined


def between(a, b):
    """The box that spans the gap between two boxes that do not join."""
    xs = sorted((a[0], a[2], b[0], b[2]))
    ys = sorted((a[1], a[3], b[1], b[3]))
    return (xs[1], ys[1], xs[2], ys[2])


def contains(box, region):
    return box[0] <= region[0] and box[1] <= region[1] and box[2] >= region[2] and box[3] >= region[3]


def net_metal(elements, items, fixed, net, layer):
    """Merged shapes of one net on one layer: its chosen elements and its fixed metal."""
    region = db.Region()
    for i in items:
        for shape_layer, box in elements[i].shapes:
            if shape_layer == layer:
                region.insert(db.Box(*box))
    for shape in fixed:
        if shape.layer == layer and shape.net == net:
            region.insert(db.Box(*shape.box))
    return region.merged()


# SPACING

class Spacing:
    """Least distance between two shapes of one layer, from the rule table."""

    def __init__(self, template):
        t = template
        r = t.r
        rules = t.rules
        self.space = {"Metal1": r("M1.b"), "Metal2": r("M2.b"), "Via1": r("V1.b")}
        self.wide = {}
        for layer, rule in (("Metal1", "M1.e"), ("Metal2", "M2.e")):
            # The condition values are read straight from the table, so that they do not appear
            # among the rules that the re-check must measure.
            self.wide[layer] = (r(rule), round(rules.value(f"{rule}.width") * 1000))

    def __call__(self, layer, a, b):
        space = self.space[layer]
        if layer in self.wide:
            value, width = self.wide[layer]
            if min(a[2] - a[0], a[3] - a[1]) > width or min(b[2] - b[0], b[3] - b[1]) > width:
                # The rule also needs a parallel run over its run length; applying it to every
                # pair near a wide shape is the safe side.
                space = max(space, value)
        return space

    def reach(self):
        return max(max(self.space.values()), max(value for value, _ in self.wide.values()))


class Index:
    def __init__(self, reach):
        self.reach = reach
        self.buckets = defaultdict(list)

    def keys(self, box):
        x0, y0, x1, y1 = box
        grow = self.reach
        for i in range((x0 - grow) // BUCKET, (x1 + grow) // BUCKET + 1):
            for j in range((y0 - grow) // BUCKET, (y1 + grow) // BUCKET + 1):
                yield i, j

    def add(self, item, box):
        for key in self.keys(box):
            self.buckets[key].append(item)

    def near(self, box):
        found = set()
        for key in self.keys(box):
            found.update(self.buckets.get(key, ()))
        return sorted(found)


# GRID

class Grid:
    def __init__(self, template, cell, width_sites):
        t = template
        r = t.r
        self.t = t
        self.cell = cell
        self.half = t.wire // 2
        self.columns = t.columns(width_sites)
        self.rows = sorted({y for y in t.tracks() if 0 < y < t.height} | {t.nmos_gate_y, t.pmos_gate_y})
        self.band = [y for y in self.rows if t.nmos_gate_y < y < t.pmos_gate_y]
        self.via_half = r("V1.a") // 2
        self.via_pad = (self.via_half + r("V1.c1"), self.via_half + r("V1.c"))
        self.m2_half = t.spine_width // 2
        pitch = min(b - a for a, b in zip(self.rows, self.rows[1:]) if b - a >= t.track)
        reach = -(-t.area("M2.d") // t.spine_width) - pitch
        self.m2_end = max(self.via_half + r("M2.c1"), -(-reach // 2 // 5) * 5)

        xs = set(self.columns)
        for terminal in cell.terminals:
            xs.add((terminal.box[0] + terminal.box[2]) // 2)
        self.xs = sorted(xs)

        self.elements = []
        self.m1 = {}
        self.m2 = {}
        self.vias = {}
        h, m = self.half, self.m2_half
        for y in self.rows:
            for x in self.xs:
                self.m1[x, y] = self.add("m1", (x, y), (("Metal1", (x - h, y - h, x + h, y + h)),))
            for x in self.columns:
                self.m2[x, y] = self.add("m2", (x, y), (("Metal2", (x - m, y - m, x + m, y + m)),))
        for y in self.rows:
            for a, b in zip(self.xs, self.xs[1:]):
                self.add("m1h", ((a, y), (b, y)), (("Metal1", (a, y - h, b, y + h)),), (self.m1[a, y], self.m1[b, y]))
            if y in self.band:
                for a, b in zip(self.columns, self.columns[1:]):
                    self.add("m2h", ((a, y), (b, y)), (("Metal2", (a, y - m, b, y + m)),), (self.m2[a, y], self.m2[b, y]))
        for a, b in zip(self.rows, self.rows[1:]):
            for x in self.xs:
                self.add("m1v", ((x, a), (x, b)), (("Metal1", (x - h, a, x + h, b)),), (self.m1[x, a], self.m1[x, b]))
            for x in self.columns:
                self.add("m2v", ((x, a), (x, b)), (("Metal2", (x - m, a, x + m, b)),), (self.m2[x, a], self.m2[x, b]))
        v, (px, py), e = self.via_half, self.via_pad, self.m2_end
        for y in self.rows:
            for x in self.columns:
                shapes = (("Via1", (x - v, y - v, x + v, y + v)), ("Metal1", (x - px, y - py, x + px, y + py)),
                          ("Metal2", (x - m, y - e, x + m, y + e)))
                self.vias[x, y] = self.add("via", (x, y), shapes, (self.m1[x, y], self.m2[x, y]))

        self.incident = defaultdict(list)
        for index, element in enumerate(self.elements):
            for end in element.ends:
                self.incident[end].append(index)

    def add(self, kind, at, shapes, ends=()):
        self.elements.append(Element(kind, at, shapes, ends))
        return len(self.elements) - 1

    def terminal_nodes(self, terminal):
        """M1 nodes that lie on a terminal's own metal and so always carry its net."""
        x0, y0, x1, y1 = terminal.box
        x = (x0 + x1) // 2
        if terminal.kind == "gate":
            return [self.m1[x, (y0 + y1) // 2]]
        h = self.half
        return [self.m1[x, y] for y in self.rows if y - h < y1 and y + h > y0]
