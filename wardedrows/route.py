import heapq
import math
import time
from collections import defaultdict
from dataclasses import dataclass

import klayout.db as db
import z3

from wardedrows.cell import SUPPLY

LAYERS = ("Metal1", "Via1", "Metal2")
BUCKET = 1000                   # nm, spatial index cell


class RoutingError(Exception):
    def __init__(self, message, stats=None):
        super().__init__(message)
        self.stats = stats or {}


class RoutingLimit(RoutingError):
    """The solver stopped on its resource limit or on the round count, so the attempt is undecided."""


@dataclass
class Element:
    kind: str           # node: "m1", "m2"; wire: "m1h", "m1v", "m2h", "m2v"; "via"
    at: tuple           # node or via (x, y); wire ((x0, y0), (x1, y1))
    shapes: tuple       # ((layer, box), ...)
    ends: tuple = ()    # the two nodes that a wire or via joins


@dataclass
class Settings:
    rlimit: int = 20_000_000    # z3 resource count over all rounds of one attempt
    rounds: int = 400           # solver calls, each adding the cuts of the last solution
    margin_sites: int = 2       # a net stays inside its terminals' box grown by this many sites
    seed: int = 1
    guide_rounds: int = 100     # rip-up and reroute passes of the maze route that gives z3 its hints
    guided: bool = True         # start from the maze route's elements
    relax: int = 20             # unsat cores on the maze route's elements before z3 searches freely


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


# MODEL

class Model:
    """Propositional model written as SMT-LIB text, so that z3 parses it in one call."""

    def __init__(self):
        self.names = {}
        self.lines = []

    def var(self, key):
        name = self.names.get(key)
        if name is None:
            name = f"v{len(self.names)}"
            self.names[key] = name
            self.lines.append(f"(declare-const {name} Bool)")
        return name

    @staticmethod
    def negate(literal):
        return literal[5:-1] if literal.startswith("(not ") else f"(not {literal})"

    def clause(self, literals):
        literals = list(literals)
        if not literals:
            self.lines.append("(assert false)")
        elif len(literals) == 1:
            self.lines.append(f"(assert {literals[0]})")
        else:
            self.lines.append(f"(assert (or {' '.join(literals)}))")

    def at_most_one(self, names):
        if len(names) > 1:
            self.lines.append(f"(assert ((_ at-most 1) {' '.join(names)}))")

    def take(self):
        text = "\n".join(self.lines)
        self.lines = []
        return text


def route(template, cell, width_sites, settings=None):
    settings = settings or Settings()
    started = time.perf_counter()
    t = template
    grid = Grid(t, cell, width_sites)
    spacing = Spacing(t)
    elements = grid.elements
    supplies = set(SUPPLY.values())

    # NETS AND TERMINALS
    groups = []
    for terminal in cell.terminals:
        if terminal.net in supplies:
            continue
        groups.append((terminal.net, grid.terminal_nodes(terminal), terminal))
    nets = sorted({net for net, _, _ in groups})
    ports = [port for port in cell.ports if port not in supplies]
    for port in ports:
        if port not in nets:
            raise RoutingError(f"{cell.name}: port {port} reaches no device terminal")
    fixed_node = {}
    for net, nodes, terminal in groups:
        if not nodes:
            raise RoutingError(f"{cell.name}: no grid node lies on the {terminal.kind} of {terminal.device or terminal.group} "
                               f"(net {net})")
        for node in nodes:
            if fixed_node.setdefault(node, net) != net:
                raise RoutingError(f"{cell.name}: terminals of {fixed_node[node]} and {net} share a grid node")

    margin = settings.margin_sites * t.site
    bounds = {}
    for net in nets:
        boxes = [terminal.box for name, _, terminal in groups if name == net]
        bounds[net] = (min(b[0] for b in boxes) - margin, max(b[2] for b in boxes) + margin)

    # DOMAINS
    fixed = [shape for shape in cell.shapes if shape.layer in LAYERS]
    fixed_index = Index(spacing.reach())
    for number, shape in enumerate(fixed):
        fixed_index.add(number, shape.box)

    def xs_of(element):
        if element.kind in ("m1", "m2", "via"):
            return (element.at[0],)
        return (element.at[0][0], element.at[1][0])

    domain = []
    needs_fixed_bridge = defaultdict(list)     # (element, net) -> gaps to the net's own fixed metal
    for index, element in enumerate(elements):
        xs = xs_of(element)
        allowed = set(net for net in nets if bounds[net][0] <= min(xs) and max(xs) <= bounds[net][1])
        if index in fixed_node:
            allowed &= {fixed_node[index]}
        for layer, box in element.shapes:
            for number in fixed_index.near(box):
                shape = fixed[number]
                if shape.layer != layer:
                    continue
                distance, joined = gap(box, shape.box)
                space = spacing(layer, box, shape.box)
                if distance >= space and not joined:
                    continue
                if layer == "Via1" or shape.net not in nets:
                    allowed.clear()
                    continue
                allowed -= {net for net in nets if net != shape.net}
                if not joined:
                    needs_fixed_bridge[index, shape.net].append((layer, between(box, shape.box)))
        if index in fixed_node and fixed_node[index] not in allowed:
            raise RoutingError(f"{cell.name}: the terminal node of {fixed_node[index]} at {element.at} "
                               f"is too close to another net's fixed metal")
        domain.append(sorted(allowed))

    # Wires and vias only where both ends may carry the net
    changed = True
    while changed:
        changed = False
        for index, element in enumerate(elements):
            if element.ends:
                keep = [net for net in domain[index] if all(net in domain[end] for end in element.ends)]
                if keep != domain[index]:
                    domain[index] = keep
                    changed = True

    # PAIRS OF ELEMENTS
    index_of_shapes = Index(spacing.reach())
    for index, element in enumerate(elements):
        if domain[index]:
            for layer, box in element.shapes:
                index_of_shapes.add(index, box)
    clash = defaultdict(set)          # element -> elements that no other net may hold beside it
    close = defaultdict(dict)         # element -> near elements, with the gaps between their shapes
    joins = defaultdict(set)          # element -> elements whose shapes join its own
    for index, element in enumerate(elements):
        if not domain[index]:
            continue
        for layer, box in element.shapes:
            for other in index_of_shapes.near(box):
                if other == index:
                    continue
                for other_layer, other_box in elements[other].shapes:
                    if other_layer != layer:
                        continue
                    distance, joined = gap(box, other_box)
                    if joined:
                        joins[index].add(other)
                        clash[index].add(other)
                        if layer == "Via1":
                            close[index].setdefault(other, [])
                    elif distance < spacing(layer, box, other_box):
                        clash[index].add(other)
                        close[index].setdefault(other, []).append((layer, between(box, other_box)))

    # VARIABLES
    model = Model()
    x = {}
    for index in range(len(elements)):
        for net in domain[index]:
            x[index, net] = model.var((index, net))
    occupied = {}
    for index in range(len(elements)):
        if domain[index]:
            name = model.var(("occupied", index))
            occupied[index] = name
            uses = [x[index, net] for net in domain[index]]
            model.clause([model.negate(name)] + uses)
            for use in uses:
                model.clause([model.negate(use), name])

    # ONE NET A NODE, WIRES ON THEIR ENDS' NET
    for index, element in enumerate(elements):
        if element.kind in ("m1", "m2"):
            model.at_most_one([x[index, net] for net in domain[index]])
        for net in domain[index]:
            for end in element.ends:
                model.clause([model.negate(x[index, net]), x[end, net]])
    for node, net in sorted(fixed_node.items()):
        model.clause([x[node, net]])

    # SPACING BETWEEN NETS
    for index in range(len(elements)):
        for other in sorted(clash[index]):
            if elements[index].kind == "via" and elements[other].kind == "via" and other in close[index]:
                if index < other:
                    model.clause([model.negate(occupied[index]), model.negate(occupied[other])])
                continue
            for net in domain[index]:
                literals = [model.negate(x[index, net]), model.negate(occupied[other])]
                if net in domain[other]:
                    literals.append(x[other, net])
                model.clause(literals)

    # SAME NET, NEAR BUT NOT JOINED
    # Two shapes of one net closer than the spacing must have the gap between them filled by
    # one more shape of the net, or the merged metal keeps a notch.
    own_fixed = defaultdict(list)
    for shape in fixed:
        own_fixed[shape.net, shape.layer].append(shape.box)
    bridging = []
    for index in range(len(elements)):
        for other, gaps in sorted(close[index].items()):
            if other < index or elements[index].kind == "via" and elements[other].kind == "via":
                continue
            for net in domain[index]:
                if net in domain[other]:
                    bridging.append((index, other, net, fillers(elements, joins[index] & joins[other], gaps, net,
                                                                domain, own_fixed)))
    for (index, net), gaps in sorted(needs_fixed_bridge.items()):
        if net in domain[index]:
            bridging.append((index, None, net, fillers(elements, joins[index], gaps, net, domain, own_fixed)))
    for index, other, net, options in bridging:
        for choices in options:
            literals = [model.negate(x[index, net])]
            if other is not None:
                literals.append(model.negate(x[other, net]))
            model.clause(literals + [x[c, net] for c in choices])

    # DEGREE
    terminal_nodes = set(fixed_node)
    for index, element in enumerate(elements):
        if element.kind not in ("m1", "m2"):
            continue
        for net in domain[index]:
            if element.kind == "m1":
                if index in terminal_nodes:
                    continue
                wires = [x[e, net] for e in grid.incident[index] if net in domain[e]]
                at_least(model, x[index, net], wires, 2)
            else:
                wires = [x[e, net] for e in grid.incident[index]
                         if elements[e].kind in ("m2h", "m2v") and net in domain[e]]
                at_least(model, x[index, net], wires, 1)

    # CONNECTION PATHS
    # Every net is a tree because a path runs from its first terminal to each other terminal,
    # and to one Metal2 node for a port's pin. A path is one unit of flow: it leaves its source
    # and enters its sink once, and every other node or terminal it meets has two path wires
    # or none. Closed loops are possible but hold no terminal, and are removed after solving.
    terminal_sets = defaultdict(list)
    for net, nodes, _ in groups:
        terminal_sets[net].append(frozenset(nodes))
    group_of = {}
    for net in nets:
        merged = merge_sets(terminal_sets[net])
        terminal_sets[net] = merged
        for nodes in merged:
            for node in nodes:
                group_of[node] = nodes
    paths = 0
    commodities = []
    for net in nets:
        sets = terminal_sets[net]
        sinks = [(f"{net}:{number}", target) for number, target in enumerate(sets[1:], start=1)]
        if net in ports:
            sinks.append((f"{net}:pin", None))
        for name, target in sinks:
            paths += 1
            flow = {}
            for e, element in enumerate(elements):
                if net in domain[e] and element.ends:
                    a, b = element.ends
                    if group_of.get(a) is not None and group_of.get(a) is group_of.get(b):
                        continue
                    flow[e] = model.var(("flow", name, e))
                    model.clause([model.negate(flow[e]), x[e, net]])
            ending = {}
            if target is None:
                for v, element in enumerate(elements):
                    if element.kind == "m2" and net in domain[v]:
                        ending[v] = model.var(("end", name, v))
                        # the pin is a vertical Metal2 segment through the path's last node
                        model.clause([model.negate(ending[v])] + [x[e, net] for e in grid.incident[v]
                                                                   if elements[e].kind == "m2v" and net in domain[e]])
                model.clause(list(ending.values()))
                model.at_most_one(list(ending.values()))
            places = {}
            for e in flow:
                for end in elements[e].ends:
                    places.setdefault(group_of.get(end, end), []).append(flow[e])
            for place, wires in sorted(places.items(), key=lambda item: min(item[0]) if isinstance(item[0], frozenset) else item[0]):
                if place is sets[0] or place is target:
                    model.clause(wires)
                    model.at_most_one(wires)
                    continue
                if isinstance(place, int) and place in ending:
                    wires = wires + [ending[place]]
                model.lines.append(f"(assert ((_ at-most 2) {' '.join(wires)}))")
                for wire in wires:
                    model.clause([model.negate(wire)] + [w for w in wires if w != wire])
            if sets[0] not in places or target is not None and target not in places:
                model.clause([])
            commodities.append((net, target, flow, ending))

    # SOLVE, CUTTING DISCONNECTED NETS
    context = z3.Context()
    solver = z3.SolverFor("QF_FD", ctx=context)
    solver.set("random_seed", settings.seed)
    solver.set("rlimit", settings.rlimit)
    text = model.take()
    solver.from_string(text)
    size = {"variables": len(model.names), "assertions": text.count("(assert "), "paths": paths}

    # A maze route with negotiated congestion proposes the elements of every net. z3 first
    # looks for a solution that keeps them, then drops those in each unsat core, then searches
    # freely. Every constraint holds throughout, so a sat model is a real routing, and only
    # unsat without any assumption is a proof.
    hint = guide(grid, nets, terminal_sets, ports, domain, clash, close, bridging, settings.guide_rounds)
    size["guide_rounds"], size["guide_overlaps"] = hint["rounds"], hint["overlaps"]
    assumptions = [z3.Bool(x[index, net], context) for index, net in sorted(hint["used"].items())
                   if (index, net) in x] if settings.guided else []
    spent = 0
    relaxed = 0
    cuts = 0
    rounds = 0
    solution = None
    verdict = None
    reason = ""
    while rounds < settings.rounds:
        rounds += 1
        if spent >= settings.rlimit:
            verdict = z3.unknown
            reason = "resource count spent"
            break
        solver.set("rlimit", settings.rlimit - spent)
        before = rlimit_count(solver)
        verdict = solver.check(*assumptions)
        spent += rlimit_count(solver) - before
        reason = solver.reason_unknown() if verdict == z3.unknown else ""
        if verdict == z3.unsat and assumptions:
            core = {str(literal) for literal in solver.unsat_core()}
            relaxed += 1
            if not core or relaxed > settings.relax:
                assumptions = []
            else:
                assumptions = [literal for literal in assumptions if str(literal) not in core]
            continue
        if verdict != z3.sat:
            break
        result = solver.model()
        chosen = {}
        for (index, net), name in x.items():
            if z3.is_true(result.eval(z3.Bool(name, context), model_completion=True)):
                chosen[index] = net
        new = find_cuts(grid, chosen, groups, nets, ports, domain, x, model, t, fixed)
        if not new:
            solution = chosen
            break
        cuts += new
        solver.from_string(model.take())
    size["relaxed"] = relaxed
    size["guided"] = bool(assumptions)

    statistics = solver.statistics()
    values = {key: statistics.get_key_value(key) for key in statistics.keys()}
    stats = {"result": str(verdict) if solution is not None or verdict != z3.sat else "limit",
             "conflicts": values.get("sat conflicts", values.get("conflicts", 0)),
             "decisions": values.get("sat decisions", values.get("decisions", 0)),
             "rlimit_count": spent, "rlimit": settings.rlimit,
             "rounds": rounds, "round_limit": settings.rounds, "cuts": cuts,
             "margin_sites": settings.margin_sites, "nets": len(nets), **size,
             "wall_time": round(time.perf_counter() - started, 3)}
    if solution is None:
        if verdict == z3.unsat:
            raise RoutingError(f"{cell.name}: z3 returned unsat after {rounds} rounds and {cuts} cuts: "
                               f"no routing on {width_sites} sites", stats)
        if verdict == z3.unknown:
            raise RoutingLimit(f"{cell.name}: z3 returned unknown ({reason}) after {rounds} rounds, "
                               f"rlimit count {stats['rlimit_count']} of {settings.rlimit}", stats)
        raise RoutingLimit(f"{cell.name}: after {rounds} solver calls, the round limit, a piece of metal still breaks "
                           f"its area rule or a net is still in pieces", stats)

    # SHAPES
    kept = trim(grid, solution, groups, nets, ports, joins, close, bridging, fixed, fixed_node, t)
    for net in nets:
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
    used = defaultdict(lambda: defaultdict(int))
    for index, net in kept.items():
        used[net][elements[index].kind] += 1
    pins = {}
    for port in ports:
        columns = sorted({elements[i].at[0] for i, net in kept.items() if net == port and elements[i].kind == "m2"})
        pins[port] = [value / 1000 for value in columns]
    return {"stats": stats, "pins": pins,
            "elements": {net: dict(sorted(kinds.items())) for net, kinds in sorted(used.items())}}


def guide(grid, nets, terminal_sets, ports, domain, clash, close, bridging, rounds):
    """Route every net as a maze route, ripping up and rerouting with rising cost on shared
    room, and return the elements each net took and the path to every sink."""
    elements = grid.elements
    length = []
    for element in elements:
        if element.kind == "via":
            length.append(4.0)
        elif element.ends:
            (x0, y0), (x1, y1) = element.at
            length.append(1.0 + (abs(x1 - x0) + abs(y1 - y0)) / 420)
        else:
            length.append(0.0)
    neighbours = defaultdict(list)
    for e, element in enumerate(elements):
        if element.ends:
            a, b = element.ends
            neighbours[a].append((e, b))
            neighbours[b].append((e, a))
    vias = {e for e, element in enumerate(elements) if element.kind == "via"}
    owners = defaultdict(set)
    history = defaultdict(float)
    trees = {}
    paths = {}
    pins = {}
    pressure = 0.5

    def foreign(e, net):
        count = sum(1 for other in owners[e] if other != net)
        for c in clash.get(e, ()):
            count += sum(1 for other in owners[c] if other != net)
            if e in vias and c in vias and c in close.get(e, {}):
                count += sum(1 for other in owners[c] if other == net)
        return count

    prices = {}

    def cost(e, net):
        key = (e, net)
        if key not in prices:
            prices[key] = (length[e] + history[e]) * (1.0 + pressure * foreign(e, net))
        return prices[key]

    def search(net, sources, goal):
        best = {node: 0.0 for node in sources}
        back = {}
        queue = [(0.0, node) for node in sorted(sources)]
        heapq.heapify(queue)
        while queue:
            distance, node = heapq.heappop(queue)
            if distance > best.get(node, math.inf):
                continue
            if goal(node):
                path = []
                end = node
                while node in back:
                    e, node = back[node]
                    path.append(e)
                return list(reversed(path)), node, end
            for e, other in neighbours[node]:
                if net not in domain[e]:
                    continue
                step = distance + cost(e, net) + cost(other, net)
                if step < best.get(other, math.inf):
                    best[other] = step
                    back[other] = (e, node)
                    heapq.heappush(queue, (step, other))
        return None

    def route_net(net):
        sets = terminal_sets[net]
        tree = set(sets[0])
        used = set(tree)
        parent = {}
        jump = {}

        def attach(found):
            path, current, end = found
            for e in path:
                a, b = elements[e].ends
                other = b if a == current else a
                if other not in tree:
                    parent[other] = (e, current)
                used.update((e, other))
                tree.add(other)
                current = other
            return end

        for target in sorted(sets[1:], key=min):
            found = search(net, tree, lambda node: node in target)
            if found is None:
                return None
            end = attach(found)
            for node in target:
                if node != end:
                    jump[node] = end
            tree |= target
            used |= target
        pin = None
        if net in ports:
            found = search(net, tree, lambda node: elements[node].kind == "m2")
            if found is None:
                return None
            end = attach(found)
            options = sorted((cost(e, net), e, other) for e, other in neighbours[end]
                             if elements[e].kind in ("m2v", "m2h") and net in domain[e] and other not in tree)
            if options:
                _, e, other = options[0]
                parent[other] = (e, end)
                used.update((e, other))
                end = other
            pin = end
        return used, parent, jump, pin

    def branch(parent, jump, node):
        found = set()
        seen = set()
        while node not in seen:
            seen.add(node)
            if node in parent:
                e, node = parent[node]
                found.add(e)
            elif node in jump:
                node = jump[node]
            else:
                break
        return found

    overlaps = None
    done = 0
    for done in range(1, rounds + 1):
        for net in nets:
            for e in trees.get(net, (set(),))[0]:
                owners[e].discard(net)
            prices.clear()
            routed = route_net(net)
            if routed is None:
                trees.pop(net, None)
                continue
            trees[net] = routed
            for e in routed[0]:
                owners[e].add(net)
        overlaps = 0
        for net, (used, _, _, _) in trees.items():
            for e in used:
                shared = foreign(e, net)
                if shared:
                    overlaps += 1
                    history[e] += 0.5
        if overlaps == 0 and len(trees) == len(nets):
            break
        pressure *= 1.6

    # fill the notches that the model forbids between shapes of one net
    for net, (used, _, _, _) in sorted(trees.items()):
        changed = True
        while changed:
            changed = False
            for a, b, name, options in bridging:
                if name != net or a not in used or (b is not None and b not in used):
                    continue
                for choices in options:
                    if choices and not set(choices) & used:
                        c = min(choices, key=lambda e: (cost(e, net), e))
                        used.add(c)
                        used.update(elements[c].ends)
                        changed = True

    used_by = {}
    for net, (used, parent, jump, pin) in sorted(trees.items()):
        for e in used:
            used_by.setdefault(e, net)
        for target in terminal_sets[net][1:]:
            node = next((n for n in sorted(target) if n in parent), None)
            paths[net, target] = branch(parent, jump, node) if node is not None else set()
        if pin is not None:
            pins[net] = pin
            paths[net, None] = branch(parent, jump, pin)
    return {"used": used_by, "paths": paths, "pins": pins, "rounds": done, "overlaps": overlaps}


def rlimit_count(solver):
    statistics = solver.statistics()
    return statistics.get_key_value("rlimit count") if "rlimit count" in statistics.keys() else 0


def at_least(model, literal, wires, count):
    """literal implies that at least count of the wires are used."""
    if len(wires) < count:
        model.clause([model.negate(literal)])
        return
    model.clause([model.negate(literal)] + wires)
    if count == 2:
        for wire in wires:
            model.clause([model.negate(literal), model.negate(wire)] + [w for w in wires if w != wire])


def components(grid, chosen, net, groups, joins=None):
    """Nodes of the net's metal in connected pieces: through its wires and vias, through the
    metal of its terminals and, with joins given, through shapes that touch."""
    items = sorted(i for i, n in chosen.items() if n == net)
    parent = {i: i for i in items}

    def find(a):
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a

    def union(a, b):
        a, b = find(a), find(b)
        if a != b:
            parent[max(a, b)] = min(a, b)

    for i in items:
        for end in grid.elements[i].ends:
            union(i, end)
        if joins is not None:
            for other in joins[i]:
                if other in parent:
                    union(i, other)
    for name, members, _ in groups:
        if name == net:
            for node in members[1:]:
                union(members[0], node)
    result = defaultdict(set)
    for i in items:
        if not grid.elements[i].ends:
            result[find(i)].add(i)
    return sorted((frozenset(members) for members in result.values()), key=min)


def between(a, b):
    """The box that spans the gap between two boxes that do not join."""
    xs = sorted((a[0], a[2], b[0], b[2]))
    ys = sorted((a[1], a[3], b[1], b[3]))
    return (xs[1], ys[1], xs[2], ys[2])


def fillers(elements, candidates, gaps, net, domain, own_fixed):
    """For every gap not already filled by the net's fixed metal, the elements whose shape on
    that layer fills it whole."""
    options = []
    for layer, region in gaps:
        if any(contains(box, region) for box in own_fixed[net, layer]):
            continue
        options.append(sorted(c for c in candidates if net in domain[c]
                              and any(l == layer and contains(box, region) for l, box in elements[c].shapes)))
    return options


def contains(box, region):
    return box[0] <= region[0] and box[1] <= region[1] and box[2] >= region[2] and box[3] >= region[3]


def merge_sets(sets):
    """Node sets joined where they share a node, in the order of their first appearance."""
    merged = []
    for nodes in sets:
        overlapping = [other for other in merged if other & nodes]
        for other in overlapping:
            merged.remove(other)
            nodes = nodes | other
        merged.append(frozenset(nodes))
    return sorted(merged, key=min)


def find_cuts(grid, chosen, groups, nets, ports, domain, x, model, template, fixed):
    """Clauses against a piece of metal under its area rule, which the model itself does not rule
    out. Each clause holds for every valid routing."""
    elements = grid.elements
    count = 0
    for net in nets:
        # The paths make this impossible, so a net in pieces or a pin with no vertical Metal2 is a
        # fault in the model and stops the build.
        parts = components(grid, chosen, net, groups)
        holding = [part for part in parts if any(members[0] in part for name, members, _ in groups if name == net)]
        pinned = net not in ports or any(chosen.get(e) == net and elements[e].kind == "m2v"
                                         and elements[e].ends[0] in holding[0] for e in range(len(elements)))
        if len(holding) != 1 or not pinned:
            raise RoutingError(f"z3's model leaves net {net} in {len(holding)} pieces"
                               + ("" if pinned else " without a vertical Metal2 pin"))

    # AREA OF EVERY PIECE
    for layer, rule in (("Metal1", "M1.d"), ("Metal2", "M2.d")):
        least = template.area(rule)
        for net in nets:
            region = net_metal(elements, [i for i, n in chosen.items() if n == net], fixed, net, layer)
            for polygon in region.each():
                if polygon.area() >= least:
                    continue
                piece = db.Region(polygon)
                members = [i for i, n in chosen.items() if n == net and not elements[i].ends
                           and any(l == layer and not (db.Region(db.Box(*b)) & piece).is_empty()
                                   for l, b in elements[i].shapes)]
                outside = []
                for e, element in enumerate(elements):
                    if chosen.get(e) == net or net not in domain[e]:
                        continue
                    for shape_layer, box in element.shapes:
                        if shape_layer == layer and piece.interacting(db.Region(db.Box(*box))).count():
                            outside.append(e)
                            break
                model.clause([model.negate(x[i, net]) for i in sorted(members) if (i, net) in x]
                             + [x[e, net] for e in sorted(outside)])
                count += 1
    return count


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


def prune(grid, chosen, groups, nets, joins):
    """Drop pieces that neither hold nor touch a terminal's metal; the solver may leave closed
    loops of spare metal."""
    kept = {}
    for net in nets:
        starts = {members[0] for name, members, _ in groups if name == net}
        for part in components(grid, chosen, net, groups, joins):
            if part & starts:
                for i, n in chosen.items():
                    if n == net and all(node in part for node in (grid.elements[i].ends or (i,))):
                        kept[i] = net
    return kept


def trim(grid, chosen, groups, nets, ports, joins, close, bridging, fixed, terminal_nodes, template):
    """Remove spare metal that the solver left on: each element in turn, with the nodes and wires
    that hang on it alone, wherever the net stays connected and every rule of the model still holds."""
    elements = grid.elements
    result = {}
    live = prune(grid, chosen, groups, nets, joins)
    for net in nets:
        starts = [members for name, members, _ in groups if name == net]

        def cascade(removed):
            rest = used - removed
            changed = True
            while changed:
                changed = False
                for i in sorted(rest):
                    element = elements[i]
                    if element.ends:
                        if any(end not in rest for end in element.ends):
                            rest.discard(i)
                            changed = True
                        continue
                    if i in terminal_nodes:
                        continue
                    wires = [e for e in grid.incident[i] if e in rest]
                    if element.kind == "m1" and len(wires) < 2 or \
                            element.kind == "m2" and not any(elements[e].kind in ("m2h", "m2v") for e in wires):
                        rest.discard(i)
                        changed = True
            return rest

        def valid(rest):
            parent = {i: i for i in rest if not elements[i].ends}

            def find(a):
                while parent[a] != a:
                    a = parent[a]
                return a

            for i in rest:
                if elements[i].ends:
                    a, b = (find(end) for end in elements[i].ends)
                    if a != b:
                        parent[max(a, b)] = min(a, b)
            for members in starts:
                roots = {find(node) for node in members}
                base = min(roots)
                for root in roots:
                    parent[root] = base
            roots = {find(members[0]) for members in starts}
            if len(roots) > 1:
                return False
            if net in ports:
                root = roots.pop()
                if not any(elements[i].kind == "m2v" and find(elements[i].ends[0]) == root for i in rest):
                    return False
            for a, b, name, options in bridging:
                if name == net and a in rest and (b is None or b in rest):
                    if any(not set(choices) & rest for choices in options):
                        return False
            return areas_hold(rest)

        def areas_hold(rest):
            for layer, rule in (("Metal1", "M1.d"), ("Metal2", "M2.d")):
                region = net_metal(elements, rest, fixed, net, layer)
                if any(polygon.area() < template.area(rule) for polygon in region.each()):
                    return False
            return True

        used = {i for i, n in live.items() if n == net}
        if not valid(used):
            raise RoutingError(f"the routed metal of net {net} breaks the model's rules once spare pieces are dropped")
        changed = True
        while changed:
            changed = False
            for i in sorted(used, reverse=True):
                if i not in used or i in terminal_nodes:
                    continue
                rest = cascade({i})
                if valid(rest):
                    used = rest
                    changed = True
        result.update({i: net for i in used})
    return prune(grid, result, groups, nets, joins)

