from collections import defaultdict

from wardedrows.cell import SUPPLY
from wardedrows.route.errors import RoutingError
from wardedrows.route.grid import LAYERS, Grid, Index, Spacing, between, contains, gap


class Problem:
    """A placed cell's signal nets on its grid: the terminals, the nets that each element may carry
    and the pairs of elements that constrain each other."""

    def __init__(self, template, cell, width_sites, margin_sites):
        self.template = template
        self.cell = cell
        self.width_sites = width_sites
        self.grid = Grid(template, cell, width_sites)
        self.spacing = Spacing(template)
        self.elements = self.grid.elements
        self.terminals()
        self.bounds = self.extents(margin_sites * template.site)
        self.fixed = [shape for shape in cell.shapes if shape.layer in LAYERS]
        self.domains()
        self.pairs()
        self.bridges()
        self.merge_terminals()

    # NETS AND TERMINALS

    def terminals(self):
        cell = self.cell
        supplies = set(SUPPLY.values())
        self.groups = []
        for terminal in cell.terminals:
            if terminal.net in supplies:
                continue
            self.groups.append((terminal.net, self.grid.terminal_nodes(terminal), terminal))
        self.nets = sorted({net for net, _, _ in self.groups})
        self.ports = [port for port in cell.ports if port not in supplies]
        self.join_rows = dict(cell.joins)   # a tile's pin that must run through its Metal3 row
        for port in self.ports:
            if port not in self.nets:
                raise RoutingError(f"{cell.name}: port {port} reaches no device terminal")
        self.fixed_node = {}
        for net, nodes, terminal in self.groups:
            if not nodes:
                raise RoutingError(f"{cell.name}: no grid node lies on the {terminal.kind} of "
                                   f"{terminal.device or terminal.group} (net {net})")
            for node in nodes:
                if self.fixed_node.setdefault(node, net) != net:
                    raise RoutingError(f"{cell.name}: terminals of {self.fixed_node[node]} and {net} share a grid node")
        self.terminal_nodes = set(self.fixed_node)

    def extents(self, margin):
        bounds = {}
        for net in self.nets:
            boxes = [terminal.box for name, _, terminal in self.groups if name == net]
            bounds[net] = (min(b[0] for b in boxes) - margin, max(b[2] for b in boxes) + margin)
        return bounds

    # DOMAINS

    def domains(self):
        fixed_index = Index(self.spacing.reach())
        for number, shape in enumerate(self.fixed):
            fixed_index.add(number, shape.box)
        self.domain = []
        self.needs_fixed_bridge = defaultdict(list)     # (element, net) -> gaps to the net's own fixed metal
        for index, element in enumerate(self.elements):
            self.domain.append(self.allowed(index, element, fixed_index))

        # Wires and vias only where both ends may carry the net
        domain = self.domain
        changed = True
        while changed:
            changed = False
            for index, element in enumerate(self.elements):
                if element.ends:
                    keep = [net for net in domain[index] if all(net in domain[end] for end in element.ends)]
                    if keep != domain[index]:
                        domain[index] = keep
                        changed = True

    def allowed(self, index, element, fixed_index):
        """Nets that may use the element: inside their bounds and clear of other nets' fixed metal."""
        nets, fixed_node = self.nets, self.fixed_node
        xs = xs_of(element)
        allowed = set(net for net in nets if self.bounds[net][0] <= min(xs) and max(xs) <= self.bounds[net][1])
        if index in fixed_node:
            allowed &= {fixed_node[index]}
        for layer, box in element.shapes:
            for number in fixed_index.near(box):
                shape = self.fixed[number]
                if shape.layer != layer:
                    continue
                distance, joined = gap(box, shape.box)
                space = self.spacing(layer, box, shape.box)
                if distance >= space and not joined:
                    continue
                if layer == "Via1" or shape.net not in nets:
                    allowed.clear()
                    continue
                allowed -= {net for net in nets if net != shape.net}
                if not joined:
                    self.needs_fixed_bridge[index, shape.net].append((layer, between(box, shape.box)))
        if index in fixed_node and fixed_node[index] not in allowed:
            raise RoutingError(f"{self.cell.name}: the terminal node of {fixed_node[index]} at {element.at} "
                               f"is too close to another net's fixed metal")
        return sorted(allowed)

    # PAIRS OF ELEMENTS

    def pairs(self):
        elements, domain, spacing = self.elements, self.domain, self.spacing
        reach = spacing.reach()
        index_of_shapes = Index(reach)
        for index, element in enumerate(elements):
            if domain[index]:
                for layer, box in element.shapes:
                    index_of_shapes.add(index, box)
        self.clash = defaultdict(set)     # element -> elements that no other net may hold beside it
        self.close = defaultdict(dict)    # element -> near elements, with the gaps between their shapes
        self.joins = defaultdict(set)     # element -> elements whose shapes join its own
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
                        # Shapes further apart than the widest spacing neither join nor clash.
                        if (other_box[0] - box[2] > reach or box[0] - other_box[2] > reach
                                or other_box[1] - box[3] > reach or box[1] - other_box[3] > reach):
                            continue
                        distance, joined = gap(box, other_box)
                        if joined:
                            self.joins[index].add(other)
                            self.clash[index].add(other)
                            if layer == "Via1":
                                self.close[index].setdefault(other, [])
                        elif distance < spacing(layer, box, other_box):
                            self.clash[index].add(other)
                            self.close[index].setdefault(other, []).append((layer, between(box, other_box)))

    # SAME NET, NEAR BUT NOT JOINED

    def bridges(self):
        """Two shapes of one net closer than the spacing must have the gap between them filled by
        one more shape of the net, or the merged metal keeps a notch. Each entry holds the two
        elements (or one and the net's fixed metal), the net and the elements that fill each gap."""
        elements, domain, joins = self.elements, self.domain, self.joins
        own_fixed = defaultdict(list)
        for shape in self.fixed:
            own_fixed[shape.net, shape.layer].append(shape.box)
        self.bridging = []
        for index in range(len(elements)):
            for other, gaps in sorted(self.close[index].items()):
                if other < index or elements[index].kind == "via" and elements[other].kind == "via":
                    continue
                for net in domain[index]:
                    if net in domain[other]:
                        self.bridging.append((index, other, net, fillers(elements, joins[index] & joins[other], gaps,
                                                                         net, domain, own_fixed)))
        for (index, net), gaps in sorted(self.needs_fixed_bridge.items()):
            if net in domain[index]:
                self.bridging.append((index, None, net, fillers(elements, joins[index], gaps, net, domain, own_fixed)))

    # TERMINAL SETS

    def merge_terminals(self):
        """Each net's terminal node sets, merged where they share a node, and the merged set that
        holds each terminal node."""
        self.terminal_sets = defaultdict(list)
        for net, nodes, _ in self.groups:
            self.terminal_sets[net].append(frozenset(nodes))
        self.group_of = {}
        for net in self.nets:
            merged = merge_sets(self.terminal_sets[net])
            self.terminal_sets[net] = merged
            for nodes in merged:
                for node in nodes:
                    self.group_of[node] = nodes


def xs_of(element):
    if element.kind in ("m1", "m2", "via"):
        return (element.at[0],)
    return (element.at[0][0], element.at[1][0])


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
