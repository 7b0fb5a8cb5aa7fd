import klayout.db as db

from wardedrows.route.grid import net_metal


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

    def at_most_two(self, names):
        self.lines.append(f"(assert ((_ at-most 2) {' '.join(names)}))")

    def take(self):
        text = "\n".join(self.lines)
        self.lines = []
        return text


def write(problem):
    """The whole model of a problem, with its variables x[element, net] and its count of paths.
    z3's effort depends on the order in which variables and clauses are written, so every group
    walks its elements and nets in a fixed order."""
    model = Model()
    x, occupied = variables(model, problem)
    ownership(model, problem, x)
    conflicts(model, problem, x, occupied)
    bridges(model, problem, x)
    degree(model, problem, x)
    paths = connection(model, problem, x)
    return model, x, paths


# VARIABLES

def variables(model, problem):
    elements, domain = problem.elements, problem.domain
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
    return x, occupied


# ONE NET A NODE, WIRES ON THEIR ENDS' NET

def ownership(model, problem, x):
    domain = problem.domain
    for index, element in enumerate(problem.elements):
        if element.kind in ("m1", "m2"):
            model.at_most_one([x[index, net] for net in domain[index]])
        for net in domain[index]:
            for end in element.ends:
                model.clause([model.negate(x[index, net]), x[end, net]])
    for node, net in sorted(problem.fixed_node.items()):
        model.clause([x[node, net]])


# SPACING BETWEEN NETS

def conflicts(model, problem, x, occupied):
    elements, domain, clash, close = problem.elements, problem.domain, problem.clash, problem.close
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

def bridges(model, problem, x):
    for index, other, net, options in problem.bridging:
        for choices in options:
            literals = [model.negate(x[index, net])]
            if other is not None:
                literals.append(model.negate(x[other, net]))
            model.clause(literals + [x[c, net] for c in choices])


# DEGREE

def degree(model, problem, x):
    elements, domain, incident = problem.elements, problem.domain, problem.grid.incident
    for index, element in enumerate(elements):
        if element.kind not in ("m1", "m2"):
            continue
        for net in domain[index]:
            if element.kind == "m1":
                if index in problem.terminal_nodes:
                    continue
                wires = [x[e, net] for e in incident[index] if net in domain[e]]
                at_least(model, x[index, net], wires, 2)
            else:
                wires = [x[e, net] for e in incident[index]
                         if elements[e].kind in ("m2h", "m2v") and net in domain[e]]
                at_least(model, x[index, net], wires, 1)


def at_least(model, literal, wires, count):
    """literal implies that at least count of the wires are used."""
    if len(wires) < count:
        model.clause([model.negate(literal)])
        return
    model.clause([model.negate(literal)] + wires)
    if count == 2:
        for wire in wires:
            model.clause([model.negate(literal), model.negate(wire)] + [w for w in wires if w != wire])


# CONNECTION PATHS
# Every net is a tree because a path runs from its first terminal to each other terminal,
# and to one Metal2 node for a port's pin. A path is one unit of flow: it leaves its source
# and enters its sink once, and every other node or terminal it meets has two path wires
# or none. Closed loops are possible but hold no terminal, and are removed after solving.

def connection(model, problem, x):
    """Every net's paths; returns their count."""
    count = 0
    for net in problem.nets:
        sets = problem.terminal_sets[net]
        sinks = [(f"{net}:{number}", target) for number, target in enumerate(sets[1:], start=1)]
        if net in problem.ports:
            sinks.append((f"{net}:pin", None))
        for name, target in sinks:
            count += 1
            flow = path_wires(model, problem, x, net, name)
            ending = pin_segments(model, problem, x, net, name) if target is None else {}
            path_balance(model, problem, flow, ending, sets[0], target)
    return count


def path_wires(model, problem, x, net, name):
    """A flow variable on every wire and via that the net may use, except inside one terminal."""
    group_of = problem.group_of
    flow = {}
    for e, element in enumerate(problem.elements):
        if net in problem.domain[e] and element.ends:
            a, b = element.ends
            if group_of.get(a) is not None and group_of.get(a) is group_of.get(b):
                continue
            flow[e] = model.var(("flow", name, e))
            model.clause([model.negate(flow[e]), x[e, net]])
    return flow


def pin_segments(model, problem, x, net, name):
    """The pin path ends on exactly one Metal2 node, which carries a vertical Metal2 wire of the net.
    A tile's join pin ends on its Metal3 row instead, with Metal2 going on both up and down, so that
    the Via2 above it gets its endcap."""
    elements, domain = problem.elements, problem.domain
    row = problem.join_rows.get(net)
    ending = {}
    for v, element in enumerate(elements):
        if element.kind != "m2" or net not in domain[v] or row is not None and element.at[1] != row:
            continue
        ending[v] = model.var(("end", name, v))
        vertical = [e for e in problem.grid.incident[v] if elements[e].kind == "m2v" and net in domain[e]]
        if row is None:
            model.clause([model.negate(ending[v])] + [x[e, net] for e in vertical])
            continue
        for side in (above, below):
            model.clause([model.negate(ending[v])] + [x[e, net] for e in vertical if side(elements[e], element)])
    model.clause(list(ending.values()))
    model.at_most_one(list(ending.values()))
    return ending


def above(wire, node):
    return max(y for _, y in wire.at) > node.at[1]


def below(wire, node):
    return min(y for _, y in wire.at) < node.at[1]


def path_balance(model, problem, flow, ending, source, target):
    """One path wire at the source and at a terminal target, and two or none anywhere else."""
    places = {}
    for e in flow:
        for end in problem.elements[e].ends:
            places.setdefault(problem.group_of.get(end, end), []).append(flow[e])
    for place, wires in sorted(places.items(), key=place_order):
        if place is source or place is target:
            model.clause(wires)
            model.at_most_one(wires)
            continue
        if isinstance(place, int) and place in ending:
            wires = wires + [ending[place]]
        model.at_most_two(wires)
        for wire in wires:
            model.clause([model.negate(wire)] + [w for w in wires if w != wire])
    if source not in places or target is not None and target not in places:
        model.clause([])


def place_order(item):
    place = item[0]
    return min(place) if isinstance(place, frozenset) else place


# AREA CUTS

def area_cuts(model, problem, x, chosen):
    """Clauses against a piece of metal under its area rule, which the model itself does not rule
    out. Each clause holds for every valid routing. Returns their count."""
    count = 0
    for layer, rule in (("Metal1", "M1.d"), ("Metal2", "M2.d")):
        least = problem.template.area(rule)
        for net in problem.nets:
            items = [i for i, n in chosen.items() if n == net]
            region = net_metal(problem.elements, items, problem.fixed, net, layer)
            for polygon in region.each():
                if polygon.area() >= least:
                    continue
                model.clause(area_cut(model, problem, x, chosen, net, layer, db.Region(polygon)))
                count += 1
    return count


def area_cut(model, problem, x, chosen, net, layer, piece):
    """If every node of the piece is used, so is some element of the net that touches it."""
    elements = problem.elements
    members = [i for i, n in chosen.items() if n == net and not elements[i].ends
               and any(l == layer and not (db.Region(db.Box(*b)) & piece).is_empty()
                       for l, b in elements[i].shapes)]
    outside = []
    for e, element in enumerate(elements):
        if chosen.get(e) == net or net not in problem.domain[e]:
            continue
        for shape_layer, box in element.shapes:
            if shape_layer == layer and piece.interacting(db.Region(db.Box(*box))).count():
                outside.append(e)
                break
    return ([model.negate(x[i, net]) for i in sorted(members) if (i, net) in x]
            + [x[e, net] for e in sorted(outside)])
