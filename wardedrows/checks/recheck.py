import argparse
import itertools
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from wardedrows.rules import RuleTable

PROJECTION = db.Metrics.Projection
TOUCHING = db.Region.IncludeZeroDistanceWhenTouching
TOLERANCE_UM = 0.001            # cell width and height against the claims
METAL_LAYERS = ("Metal1", "Via1", "Metal2", "Via2", "Metal3")
VIAS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3")}    # metal below and above


class RecheckError(Exception):
    pass


@dataclass
class Finding:
    rule: str
    measured_um: float
    limit_um: float
    where: tuple                # x0, y0, x1, y1 in um
    note: str = ""              # nets involved, for the claims checks


@dataclass
class Result:
    rule: str
    least_um: float             # None when the layout has nothing to measure
    limit_um: float
    findings: list


# INPUTS

CLAIM_FIELDS = {
    "cell": str,
    "width_sites": int,
    "site_um": (int, float),
    "height_um": (int, float),
    "assumed_rules": list,
    "shared_diffusions": list,
    "breaks": list,
    "metal": dict,
}


def is_box(value):
    return (isinstance(value, list) and len(value) == 4
            and all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)
                    for v in value)
            and value[0] < value[2] and value[1] < value[3])


def check_metal_claims(path, metal):
    for layer in metal:
        if layer not in METAL_LAYERS:
            raise RecheckError(f"{path}: 'metal' has unknown layer {layer!r} (only {', '.join(METAL_LAYERS)})")
    for layer in METAL_LAYERS:
        if layer not in metal:
            raise RecheckError(f"{path}: 'metal' has no layer {layer}")
        nets = metal[layer]
        if not isinstance(nets, dict):
            raise RecheckError(f"{path}: 'metal' {layer} is not a mapping of nets to boxes")
        for net, boxes in nets.items():
            label = f"'metal' {layer} net {net!r}"
            if not net:
                raise RecheckError(f"{path}: 'metal' {layer} has a net without a name")
            if not isinstance(boxes, list):
                raise RecheckError(f"{path}: {label} is not a list of boxes")
            for index, box in enumerate(boxes):
                if not is_box(box):
                    raise RecheckError(f"{path}: {label} box {index} {box!r} is not x0, y0, x1, y1 "
                                       f"with x0 < x1 and y0 < y1")


def read_claims(path):
    path = Path(path)
    try:
        claims = json.loads(path.read_text())
    except OSError as error:
        raise RecheckError(f"{path}: cannot read claims ({error.strerror})") from None
    except ValueError as error:
        raise RecheckError(f"{path}: claims are not valid JSON ({error})") from None
    if not isinstance(claims, dict):
        raise RecheckError(f"{path}: claims must be a JSON object")

    for key, kind in CLAIM_FIELDS.items():
        if key not in claims:
            raise RecheckError(f"{path}: claims have no '{key}'")
        if not isinstance(claims[key], kind) or isinstance(claims[key], bool):
            raise RecheckError(f"{path}: '{key}' has the wrong type")
    for name in claims["assumed_rules"]:
        if not isinstance(name, str):
            raise RecheckError(f"{path}: assumed rule {name!r} is not a name")

    for key in ("shared_diffusions", "breaks"):
        for index, entry in enumerate(claims[key]):
            label = f"{key}[{index}]"
            if not isinstance(entry, dict) or "gates" not in entry:
                raise RecheckError(f"{path}: {label} has no 'gates'")
            label = f"{key}[{index}] ({entry.get('group', 'no group')})"
            gates = entry["gates"]
            if not isinstance(gates, list) or len(gates) != 2:
                raise RecheckError(f"{path}: {label} must give exactly two gates")
            for gate in gates:
                if not is_box(gate):
                    raise RecheckError(f"{path}: {label} gate {gate!r} is not a box x0, y0, x1, y1")

    check_metal_claims(path, claims["metal"])
    return claims


def read_layout(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise RecheckError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RecheckError(f"{path}: cannot read GDS ({error})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise RecheckError(f"{path}: no cell '{cell_name}'")
    return layout, cell


def load_rules(rules):
    if rules is None or isinstance(rules, (str, Path)):
        try:
            return RuleTable.load(rules)
        except Exception as error:
            # The table has its own error types, so every failure to load is reported as bad input.
            raise RecheckError(f"rule table {rules or 'default'}: {error}") from None
    return rules


# GEOMETRY

class Geometry:
    def __init__(self, layout, cell, table, gds_path, metal):
        self.dbu = layout.dbu
        self.table = table

        def drawn(name, purpose="drawing"):
            try:
                number, datatype = table.layer(name, purpose)
            except Exception as error:
                raise RecheckError(f"rule table: no layer {name}.{purpose} ({error})") from None
            index = layout.find_layer(number, datatype)
            region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
            region.merge()
            return region

        self.activ = drawn("Activ")
        self.gatpoly = drawn("GatPoly")
        self.cont = drawn("Cont")
        self.metal1 = drawn("Metal1")
        self.via1 = drawn("Via1")
        self.metal2 = drawn("Metal2")
        self.via2 = drawn("Via2")
        self.metal3 = drawn("Metal3")
        self.psd = drawn("pSD")
        self.nwell = drawn("NWell")
        self.thick_oxide = drawn("ThickGateOx")
        boundary = drawn("prBoundary", "boundary")
        if boundary.is_empty():
            raise RecheckError(f"{gds_path}: cell '{cell.name}' has no prBoundary shape")
        self.outline = boundary.bbox()

        # derived layers
        self.gate = self.gatpoly & self.activ
        self.pplus = self.activ & self.psd
        self.nplus = self.activ - self.psd
        self.nmos_gate = self.gate.outside(self.nwell)
        self.pmos_gate = self.gate.not_outside(self.nwell)
        self.ntap = self.nplus & self.nwell
        self.ptap = self.pplus - self.nwell

        # claimed metal, boxes per net and merged per net
        self.boxes = {layer: {net: [dbu_box(box, self.dbu) for box in boxes]
                              for net, boxes in metal[layer].items()}
                      for layer in METAL_LAYERS}
        self.nets = {layer: {} for layer in METAL_LAYERS}
        for layer, nets in self.boxes.items():
            for net, boxes in nets.items():
                region = db.Region()
                for box in boxes:
                    region.insert(box)
                region.merge()
                self.nets[layer][net] = region

        # Every check runs with a threshold larger than the cell and the claims, so the least
        # value is found as well as the violations. Over a wide cell (a row of tiles) that would
        # pair every edge with every other, so the threshold stops at the row height, far above
        # any rule of the table.
        extent = cell.bbox() + self.outline
        for nets in self.nets.values():
            for region in nets.values():
                extent += region.bbox()
        self.window = min(extent.width() + extent.height(), self.outline.height()) + 1

        self.gate_edges = self.gate.edges()
        self.activ_edges = self.activ.edges()
        self.poly_edges = self.gatpoly.edges()

    def rule_value(self, entry, user):
        try:
            return float(self.table.value(entry))
        except Exception:
            raise RecheckError(f"rule table {self.table.path}: no entry {entry}, which {user} needs") from None

    # primitive measurements, each a list of (value in dbu, box), some with a note

    @staticmethod
    def pairs(edge_pairs):
        return [(pair.distance(), pair.bbox()) for pair in edge_pairs.each()]

    @staticmethod
    def depth(region):
        """Overlap or protrusion, as a negative distance."""
        return [(-min(p.bbox().width(), p.bbox().height()), p.bbox()) for p in region.each()]

    def width(self, region):
        return self.pairs(region.width_check(self.window))

    def near_pairs(self, check, rule):
        # Over the whole window many small shapes (the contacts of a cell) pair every shape with
        # every other, which is slow. A check over twice the limit that finds a pair and none under
        # the limit gives the same least value and no finding, so the whole window runs only otherwise.
        limit = round(self.rule_value(rule, rule) / self.dbu)
        near = 2 * limit + 1
        if near < self.window:
            samples = self.pairs(check(near))
            if samples and min(value for value, _ in samples) >= limit:
                return samples
        return self.pairs(check(self.window))

    def space(self, region, rule):
        return self.near_pairs(region.space_check, rule)

    def separation(self, region, other, overlap_allowed=False):
        samples = self.pairs(region.separation_check(other, self.window))
        if not overlap_allowed:
            samples += self.depth(region & other)
        return samples

    def enclosure(self, outer, inner, rule):
        return self.near_pairs(lambda window: outer.enclosing_check(inner, window), rule) + self.depth(inner - outer)

    @staticmethod
    def areas(region):
        return [(polygon.area(), polygon.bbox()) for polygon in region.each_merged()]

    @staticmethod
    def sizes(region):
        samples = []
        for polygon in region.each_merged():
            box = polygon.bbox()
            samples += [(box.width(), box), (box.height(), box)]
            if not polygon.is_box():
                # A square of this area is smaller than the bounding box, so the shape never
                # passes as the exact size.
                samples.append((math.isqrt(polygon.area()), box))
        return samples

    def reach(self, metal, cuts):
        """How far the metal runs past the left, bottom, right and top side of every cut."""
        result = []
        for cut in cuts.each_merged():
            box = cut.bbox()
            bare = db.Region(box) - metal
            if not bare.is_empty():
                depth = min(value for value, _ in self.depth(bare))
                result.append(((depth,) * 4, box))
                continue
            strips = [
                (db.Box(box.left - self.window, box.bottom, box.left, box.top), lambda b: box.left - b.right),
                (db.Box(box.left, box.bottom - self.window, box.right, box.bottom), lambda b: box.bottom - b.top),
                (db.Box(box.right, box.bottom, box.right + self.window, box.top), lambda b: b.left - box.right),
                (db.Box(box.left, box.top, box.right, box.top + self.window), lambda b: b.bottom - box.top),
            ]
            sides = []
            for strip, distance in strips:
                uncovered = db.Region(strip) - metal
                sides.append(min((distance(p.bbox()) for p in uncovered.each()), default=self.window))
            result.append((tuple(sides), box))
        return result

    def cover_all(self, metal, cuts):
        return [(min(sides), box) for sides, box in self.reach(metal, cuts)]

    def cover_opposite(self, metal, cuts):
        return [(max(min(left, right), min(bottom, top)), box)
                for (left, bottom, right, top), box in self.reach(metal, cuts)]

    # gates

    def flush_edges(self):
        """Gate edges where GatPoly and Activ end on the same line, split into poly ends and
        Activ ends by which of the two edges stops there."""
        flush = self.gate_edges & self.activ_edges & self.poly_edges
        poly_whole = {frozenset((e.p1, e.p2)) for e in self.poly_edges.each()}
        activ_whole = {frozenset((e.p1, e.p2)) for e in self.activ_edges.each()}
        poly_ends, activ_ends = [], []
        for edge in flush.each():
            key = frozenset((edge.p1, edge.p2))
            whole_poly, whole_activ = key in poly_whole, key in activ_whole
            if whole_poly or not whole_activ:
                poly_ends.append((0, edge.bbox()))
            if whole_activ or not whole_poly:
                activ_ends.append((0, edge.bbox()))
        return poly_ends, activ_ends

    def gate_length(self, gates):
        sides = gates.edges() & self.poly_edges
        return self.pairs(sides.width_check(self.window, metrics=PROJECTION))

    def end_cap(self):
        ends = (self.gate_edges & self.activ_edges) - self.poly_edges
        samples = self.pairs(ends.enclosed_check(self.poly_edges, self.window, metrics=PROJECTION))
        samples += self.flush_edges()[0]
        # A GatPoly corner inside Activ is a gate that stops or bends on the diffusion.
        corners = db.Region()
        for polygon in self.gatpoly.each():
            for point in polygon.each_point_hull():
                corners.insert(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        samples += [(0, box.bbox()) for box in corners.inside(self.activ).each()]
        return samples

    def diffusion_extension(self):
        sides = (self.gate_edges & self.poly_edges) - self.activ_edges
        samples = self.pairs(sides.enclosed_check(self.activ_edges, self.window, metrics=PROJECTION))
        return samples + self.flush_edges()[1]

    # metal

    def wide_space(self, metal, rule):
        """Space to the parts of the metal wider than the rule's width, between edges that run
        side by side for more than the rule's run, measured as the kit's deck does."""
        half = round(self.rule_value(f"{rule}.width", rule) / 2 / self.dbu)
        run = round(self.rule_value(f"{rule}.run", rule) / self.dbu)
        wide = metal.sized(-half).sized(half)
        # The deck's projection limit is the run plus one grid step, so a run of exactly the
        # rule's run does not count.
        return self.pairs(metal.separation_check(wide, self.window, min_projection=run + 1))

    def net_space(self, layer):
        """Separation between the merged metal of every two nets. Touching nets measure zero and
        overlapping nets the negative depth of the overlap."""
        nets = self.nets[layer]
        samples = []
        for first, second in itertools.combinations(sorted(nets), 2):
            one, other = nets[first], nets[second]
            pairs = one.separation_check(other, self.window, zero_distance_mode=TOUCHING)
            note = f"{first}, {second}"
            samples += [(value, box, note) for value, box in self.pairs(pairs) + self.depth(one & other)]
        return samples

    def via_nets(self, via):
        """Cover of every claimed box of the via by the metal below and above it on its own net."""
        samples = []
        for net, boxes in sorted(self.boxes[via].items()):
            for layer in VIAS[via]:
                own = self.nets[layer].get(net, db.Region())
                for box in boxes:
                    (value, _), = self.cover_all(own, db.Region(box))
                    bare = db.Region(box) - own
                    others = [other for other, region in sorted(self.nets[layer].items())
                              if other != net and not (region & bare).is_empty()]
                    if others:
                        note = f"via of {net} on {layer} of {', '.join(others)}"
                    elif not bare.is_empty():
                        note = f"via of {net} outside its {layer}"
                    else:
                        note = f"via of {net} in {layer}"
                    samples.append((value, box, note))
        return samples


# RULES

def width_of(layer):
    return lambda g: g.width(getattr(g, layer))


def space_of(layer, rule):
    return lambda g: g.space(getattr(g, layer), rule)


def area_of(layer):
    return lambda g: g.areas(getattr(g, layer))


def size_of(layer):
    return lambda g: g.sizes(getattr(g, layer))


# name: (kind, power of the unit, measurement)
RULES = {
    "Act.a": ("min", 1, width_of("activ")),
    "Act.b": ("min", 1, space_of("activ", "Act.b")),
    "Act.c": ("min", 1, lambda g: g.diffusion_extension()),
    "Act.d": ("min", 2, area_of("activ")),
    "Gat.a3": ("min", 1, lambda g: g.gate_length(g.nmos_gate)),
    "Gat.a4": ("min", 1, lambda g: g.gate_length(g.pmos_gate)),
    "Gat.b1": ("min", 1, space_of("gate", "Gat.b1")),
    "Gat.c": ("min", 1, lambda g: g.end_cap()),
    "Gat.d": ("min", 1, lambda g: g.separation(g.gatpoly, g.activ, overlap_allowed=True)),
    "Gat.e": ("min", 2, area_of("gatpoly")),
    "Cnt.a": ("exact", 1, size_of("cont")),
    "Cnt.b": ("min", 1, space_of("cont", "Cnt.b")),
    "Cnt.c": ("min", 1, lambda g: g.enclosure(g.activ, g.cont.overlapping(g.activ), "Cnt.c")),
    "Cnt.d": ("min", 1, lambda g: g.enclosure(g.gatpoly, g.cont.overlapping(g.gatpoly), "Cnt.d")),
    "Cnt.e": ("min", 1, lambda g: g.separation(g.cont.overlapping(g.gatpoly), g.activ)),
    "Cnt.f": ("min", 1, lambda g: g.separation(g.cont.overlapping(g.activ), g.gatpoly)),
    "M1.a": ("min", 1, width_of("metal1")),
    "M1.b": ("min", 1, space_of("metal1", "M1.b")),
    "M1.c": ("min", 1, lambda g: g.cover_all(g.metal1, g.cont)),
    "M1.c1": ("min", 1, lambda g: g.cover_opposite(g.metal1, g.cont)),
    "M1.d": ("min", 2, area_of("metal1")),
    "M1.e": ("min", 1, lambda g: g.wide_space(g.metal1, "M1.e")),
    "V1.a": ("exact", 1, size_of("via1")),
    "V1.b": ("min", 1, space_of("via1", "V1.b")),
    "V1.c": ("min", 1, lambda g: g.cover_all(g.metal1, g.via1)),
    "V1.c1": ("min", 1, lambda g: g.cover_opposite(g.metal1, g.via1)),
    "M2.a": ("min", 1, width_of("metal2")),
    "M2.b": ("min", 1, space_of("metal2", "M2.b")),
    "M2.c": ("min", 1, lambda g: g.cover_all(g.metal2, g.via1)),
    "M2.c1": ("min", 1, lambda g: g.cover_opposite(g.metal2, g.via1)),
    "M2.d": ("min", 2, area_of("metal2")),
    "M2.e": ("min", 1, lambda g: g.wide_space(g.metal2, "M2.e")),
    "V2.a": ("exact", 1, size_of("via2")),
    "V2.b": ("min", 1, space_of("via2", "V2.b")),
    "V2.c": ("min", 1, lambda g: g.cover_all(g.metal2, g.via2)),
    "V2.c1": ("min", 1, lambda g: g.cover_opposite(g.metal2, g.via2)),
    "M3.a": ("min", 1, width_of("metal3")),
    "M3.b": ("min", 1, space_of("metal3", "M3.b")),
    "M3.c": ("min", 1, lambda g: g.cover_all(g.metal3, g.via2)),
    "M3.c1": ("min", 1, lambda g: g.cover_opposite(g.metal3, g.via2)),
    "M3.d": ("min", 2, area_of("metal3")),
    "M3.e": ("min", 1, lambda g: g.wide_space(g.metal3, "M3.e")),
    # P+Activ in NWell: every Activ that pSD touches, so Activ that pSD only partly covers
    # shows as negative enclosure.
    "pSD.c": ("min", 1, lambda g: g.enclosure(g.psd, g.activ.overlapping(g.psd) & g.nwell, "pSD.c")),
    "pSD.c1": ("min", 1, lambda g: g.enclosure(g.psd, g.ptap, "pSD.c1")),
    "pSD.d": ("min", 1, lambda g: g.separation(g.psd, g.nplus - g.nwell)),
    "pSD.d1": ("min", 1, lambda g: g.separation(g.psd, g.ntap)),
    "pSD.i1": ("min", 1, lambda g: g.enclosure(g.psd, g.pmos_gate, "pSD.i1")),
    "pSD.j1": ("min", 1, lambda g: g.separation(g.psd, g.nmos_gate)),
    "NW.c1": ("min", 1, lambda g: g.enclosure(g.nwell, g.pplus.overlapping(g.nwell), "NW.c1")),
    # The NWell is clipped to the outline, so a tap must keep the rule from the cell edge where
    # the well runs on into the next cell.
    "NW.e1": ("min", 1, lambda g: g.enclosure(g.nwell & db.Region(g.outline), g.ntap, "NW.e1")),
    "NW.f1": ("min", 1, lambda g: g.separation(g.nwell, g.ptap)),
    "TGO.a": ("min", 1, lambda g: g.enclosure(g.thick_oxide, g.activ, "TGO.a")),
    "TGO.c": ("min", 1, lambda g: g.enclosure(g.thick_oxide, g.gate, "TGO.c")),
}


def um_box(box, dbu):
    return tuple(round(v * dbu, 6) for v in (box.left, box.bottom, box.right, box.top))


def judge(name, kind, power, limit, samples, dbu):
    scale = dbu ** power
    limit_dbu = round(limit / scale)
    findings = []
    values = []
    for value, box, *note in samples:
        values.append(value)
        failed = value < limit_dbu if kind == "min" else value != limit_dbu
        if failed:
            findings.append(Finding(name, round(value * scale, 6), limit, um_box(box, dbu), *note))
    least = round(min(values) * scale, 6) if values else None
    findings.sort(key=lambda f: (f.measured_um, f.where, f.note))
    return Result(name, least, limit, findings)


def check_rule(geometry, table, name):
    kind, power, measure = RULES[name]
    try:
        limit = float(table.value(name))
    except Exception as error:
        raise RecheckError(f"rule table: no value for {name} ({error})") from None
    return judge(name, kind, power, limit, measure(geometry), geometry.dbu)


# CLAIMS

def dbu_box(values, dbu):
    return db.Box(*(round(v / dbu) for v in values))


def between(geometry, boxes):
    """The channel-facing strip between two gates, and how much of it is not plain Activ."""
    left, right = sorted(boxes, key=lambda b: b.left)
    bottom = max(left.bottom, right.bottom)
    top = min(left.top, right.top)
    if bottom >= top:
        bottom, top = min(left.bottom, right.bottom), max(left.top, right.top)
    if left.right >= right.left:
        return 0
    strip = db.Region(db.Box(left.right, bottom, right.left, top))
    blocked = (strip - geometry.activ) + (strip & geometry.gate)
    spans = sorted((p.bbox().left, p.bbox().right) for p in blocked.each_merged())
    length, reached = 0, None
    for start, end in spans:
        if reached is not None and start < reached:
            start = reached
        if end > start:
            length += end - start
        reached = end if reached is None else max(reached, end)
    return length


def activ_polygons(geometry, box):
    """Indices of the merged Activ polygons under a gate box."""
    return {index for index, polygon in enumerate(geometry.activ.each_merged())
            if not (db.Region(polygon) & db.Region(box)).is_empty()}


def check_claims(geometry, claims):
    dbu = geometry.dbu
    results = []

    claimed_width = claims["width_sites"] * claims["site_um"]
    for name, measured, claimed in (
            ("width", geometry.outline.width() * dbu, claimed_width),
            ("height", geometry.outline.height() * dbu, claims["height_um"])):
        findings = []
        if abs(measured - claimed) > TOLERANCE_UM + 1e-9:
            findings.append(Finding(name, round(measured, 6), claimed, um_box(geometry.outline, dbu)))
        results.append(Result(name, round(measured, 6), claimed, findings))

    for kind, shared in (("shared_diffusion", True), ("break", False)):
        for entry in claims["shared_diffusions" if shared else "breaks"]:
            name = f"{kind} {entry.get('group', '')}".strip()
            boxes = [dbu_box(gate, dbu) for gate in entry["gates"]]
            where = um_box(boxes[0] + boxes[1], dbu)
            first, second = (activ_polygons(geometry, box) for box in boxes)
            gap = round(between(geometry, boxes) * dbu, 6)
            joined = bool(first & second)
            if shared:
                failed = not joined or gap > 0
            else:
                failed = joined or not (first and second)
            findings = [Finding(name, gap, 0.0, where)] if failed else []
            results.append(Result(name, gap, 0.0, findings))
    return results


def check_metal(geometry):
    dbu = geometry.dbu
    results = []

    # claims against the drawing, as mismatched area in um2
    for layer in METAL_LAYERS:
        drawn = getattr(geometry, layer.lower())
        claimed = db.Region()
        for region in geometry.nets[layer].values():
            claimed += region
        claimed.merge()
        findings = []
        for difference, note in ((drawn - claimed, "drawn, claimed by no net"),
                                 (claimed - drawn, "claimed, not drawn")):
            for polygon in difference.each_merged():
                area = round(polygon.area() * dbu * dbu, 6)
                findings.append(Finding(f"claims {layer}", area, 0.0, um_box(polygon.bbox(), dbu), note))
        findings.sort(key=lambda f: (f.where, f.note))
        mismatch = round(sum(finding.measured_um for finding in findings), 6)
        results.append(Result(f"claims {layer}", mismatch, 0.0, findings))

    # different nets, and vias on their own net
    for layer, rule in (("Metal1", "M1.b"), ("Metal2", "M2.b"), ("Metal3", "M3.b")):
        limit = geometry.rule_value(rule, f"nets {layer}")
        results.append(judge(f"nets {layer}", "min", 1, limit, geometry.net_space(layer), dbu))
    for via in VIAS:
        results.append(judge(f"nets {via}", "min", 1, 0.0, geometry.via_nets(via), dbu))
    return results


# ENTRY POINTS

def measure(gds_path, claims_path, rules=None):
    claims = read_claims(claims_path)
    table = load_rules(rules)
    unknown = [name for name in claims["assumed_rules"] if name not in RULES]
    if unknown:
        raise RecheckError(f"{claims_path}: no measurement for assumed rule {', '.join(unknown)}")
    layout, cell = read_layout(gds_path, claims["cell"])
    geometry = Geometry(layout, cell, table, gds_path, claims["metal"])
    results = [check_rule(geometry, table, name) for name in dict.fromkeys(claims["assumed_rules"])]
    return results + check_claims(geometry, claims) + check_metal(geometry)


def recheck(gds_path, claims_path, rules=None):
    return [finding for result in measure(gds_path, claims_path, rules) for finding in result.findings]


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m wardedrows.checks.recheck")
    parser.add_argument("gds")
    parser.add_argument("claims")
    parser.add_argument("--rules", help="rule table YAML (default rules/sg13g2_hv.yaml)")
    args = parser.parse_args(argv)
    try:
        results = measure(args.gds, args.claims, args.rules)
    except RecheckError as error:
        print(f"recheck: {error}", file=sys.stderr)
        return 2

    width = max(len(result.rule) for result in results) if results else 0
    for result in results:
        least = "none" if result.least_um is None else f"{result.least_um:.3f}"
        status = "FAIL" if result.findings else "OK"
        print(f"{result.rule:<{width}}  {least:>8}  {result.limit_um:>8.3f}  {status}")
        for finding in result.findings:
            x0, y0, x1, y1 = finding.where
            note = f"  {finding.note}" if finding.note else ""
            print(f"    {finding.measured_um:.3f} at ({x0:.3f}, {y0:.3f}, {x1:.3f}, {y1:.3f}){note}")
    return 1 if any(result.findings for result in results) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
