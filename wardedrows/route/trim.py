from collections import defaultdict

from wardedrows.route.errors import RoutingError
from wardedrows.route.grid import net_metal


class UnionFind:
    def __init__(self, items):
        self.parent = {i: i for i in items}

    def __contains__(self, item):
        return item in self.parent

    def find(self, a):
        parent = self.parent
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a

    def union(self, a, b):
        a, b = self.find(a), self.find(b)
        if a != b:
            self.parent[max(a, b)] = min(a, b)


def connect(elements, items, groups, net, joins=None):
    """The net's elements joined through its wires and vias, through the metal of its terminals
    and, with joins given, through shapes that touch."""
    pieces = UnionFind(items)
    for i in items:
        for end in elements[i].ends:
            pieces.union(i, end)
        if joins is not None:
            for other in joins[i]:
                if other in pieces:
                    pieces.union(i, other)
    for name, members, _ in groups:
        if name == net:
            for node in members[1:]:
                pieces.union(members[0], node)
    return pieces


def components(elements, chosen, net, groups, joins=None):
    """Nodes of the net's metal in connected pieces."""
    items = sorted(i for i, n in chosen.items() if n == net)
    pieces = connect(elements, items, groups, net, joins)
    result = defaultdict(set)
    for i in items:
        if not elements[i].ends:
            result[pieces.find(i)].add(i)
    return sorted((frozenset(members) for members in result.values()), key=min)


def prune(problem, chosen):
    """Drop pieces that neither hold nor touch a terminal's metal; the solver may leave closed
    loops of spare metal."""
    elements = problem.elements
    kept = {}
    for net in problem.nets:
        starts = {members[0] for name, members, _ in problem.groups if name == net}
        for part in components(elements, chosen, net, problem.groups, problem.joins):
            if part & starts:
                for i, n in chosen.items():
                    if n == net and all(node in part for node in (elements[i].ends or (i,))):
                        kept[i] = net
    return kept


def trim(problem, chosen):
    """Remove spare metal that the solver left on: each element in turn, with the nodes and wires
    that hang on it alone, wherever the net stays connected and every rule of the model still holds."""
    result = {}
    live = prune(problem, chosen)
    for net in problem.nets:
        used = {i for i, n in live.items() if n == net}
        if not valid(problem, net, used):
            raise RoutingError(f"the routed metal of net {net} breaks the model's rules once spare pieces are dropped")
        changed = True
        while changed:
            changed = False
            for i in sorted(used, reverse=True):
                if i not in used or i in problem.terminal_nodes:
                    continue
                rest = cascade(problem, used, {i})
                if valid(problem, net, rest):
                    used = rest
                    changed = True
        result.update({i: net for i in used})
    return prune(problem, result)


def cascade(problem, used, removed):
    """The net's elements without the removed ones, and without every wire, via and node that
    is then left hanging."""
    elements = problem.elements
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
            if i in problem.terminal_nodes:
                continue
            wires = [e for e in problem.grid.incident[i] if e in rest]
            if element.kind == "m1" and len(wires) < 2 or \
                    element.kind == "m2" and not any(elements[e].kind in ("m2h", "m2v") for e in wires):
                rest.discard(i)
                changed = True
    return rest


def valid(problem, net, rest):
    """Whether the net's elements connect its terminals and its pin, and keep every bridge and
    area rule of the model."""
    elements = problem.elements
    starts = [members for name, members, _ in problem.groups if name == net]
    pieces = connect(elements, rest, problem.groups, net)
    roots = {pieces.find(members[0]) for members in starts}
    if len(roots) > 1:
        return False
    if net in problem.ports:
        root = roots.pop()
        if not any(elements[i].kind == "m2v" and pieces.find(elements[i].ends[0]) == root for i in rest):
            return False
        row = problem.join_rows.get(net)
        if row is not None and not any(through_row(problem, rest, i, row) and pieces.find(i) == root for i in rest):
            return False
    for a, b, name, options in problem.bridging:
        if name == net and a in rest and (b is None or b in rest):
            if any(not set(choices) & rest for choices in options):
                return False
    return areas_hold(problem, net, rest)


def through_row(problem, rest, node, row):
    """Whether the net's Metal2 runs on above and below the node, which sits on the row."""
    elements = problem.elements
    element = elements[node]
    if element.kind != "m2" or element.at[1] != row:
        return False
    ys = [y for e in problem.grid.incident[node] if e in rest and elements[e].kind == "m2v"
          for _, y in elements[e].at if y != row]
    return any(y > row for y in ys) and any(y < row for y in ys)


def areas_hold(problem, net, rest):
    for layer, rule in (("Metal1", "M1.d"), ("Metal2", "M2.d")):
        region = net_metal(problem.elements, rest, problem.fixed, net, layer)
        if any(polygon.area() < problem.template.area(rule) for polygon in region.each()):
            return False
    return True
