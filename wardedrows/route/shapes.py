from collections import defaultdict

import klayout.db as db

from wardedrows.route.errors import RoutingError
from wardedrows.route.grid import LAYERS


def draw(problem, kept):
    """Add the kept elements to the cell as merged boxes per net and layer, and the vias one by one."""
    cell, elements = problem.cell, problem.elements
    for net in problem.nets:
        for layer in LAYERS:
            boxes = [box for index in sorted(kept) if kept[index] == net
                     for shape_layer, box in elements[index].shapes if shape_layer == layer]
            if layer == "Via1":
                for box in sorted(set(boxes)):
                    cell.add(layer, box, net, "route")
                continue
            region = db.Region()
            for box in boxes:
                region.insert(db.Box(*box))
            pieces = []
            for polygon in region.merged().each():
                for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                    if not part.is_box():
                        raise RoutingError(f"{cell.name}: routed {layer} of {net} is not Manhattan")
                    box = part.bbox()
                    pieces.append((box.left, box.bottom, box.right, box.top))
            for box in sorted(pieces):
                cell.add(layer, box, net, "route")


def element_counts(problem, kept):
    used = defaultdict(lambda: defaultdict(int))
    for index, net in kept.items():
        used[net][problem.elements[index].kind] += 1
    return {net: dict(sorted(kinds.items())) for net, kinds in sorted(used.items())}


def pin_columns(problem, kept):
    """Every port's Metal2 columns in um."""
    elements = problem.elements
    pins = {}
    for port in problem.ports:
        columns = sorted({elements[i].at[0] for i, net in kept.items() if net == port and elements[i].kind == "m2"})
        pins[port] = [value / 1000 for value in columns]
    return pins
