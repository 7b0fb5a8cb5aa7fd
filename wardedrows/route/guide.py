import heapq
import math
from collections import defaultdict


def guide(problem, rounds):
    """Route every net as a maze route, ripping up and rerouting with rising cost on shared
    room, and return the elements each net took and the path to every sink."""
    maze = Maze(problem)
    done, overlaps = maze.negotiate(rounds)
    maze.fill_notches()
    used, paths, pins = maze.result()
    return {"used": used, "paths": paths, "pins": pins, "rounds": done, "overlaps": overlaps}


class Maze:
    """Every net routed in turn by shortest paths, with a price on elements that another net
    uses or crowds and a history price on elements that stayed shared."""

    def __init__(self, problem):
        self.problem = problem
        self.elements = problem.elements
        self.length = lengths(self.elements)
        self.neighbours = neighbours(self.elements)
        self.vias = {e for e, element in enumerate(self.elements) if element.kind == "via"}
        self.owners = defaultdict(set)
        self.history = defaultdict(float)
        self.trees = {}                     # net -> (used, parent, jump, pin)
        self.prices = {}
        self.pressure = 0.5

    # PRICES

    def foreign(self, e, net):
        """Other nets on the element or beside it, and the net's own vias too close to it."""
        owners, vias = self.owners, self.vias
        held = owners[e]
        count = len(held) - (net in held)
        near = self.problem.close.get(e, {}) if e in vias else {}
        for c in self.problem.clash.get(e, ()):
            held = owners[c]
            count += len(held) - (net in held)
            if net in held and c in vias and c in near:
                count += 1
        return count

    def cost(self, e, net):
        key = (e, net)
        if key not in self.prices:
            self.prices[key] = (self.length[e] + self.history[e]) * (1.0 + self.pressure * self.foreign(e, net))
        return self.prices[key]

    # ONE NET

    def search(self, net, sources, goal):
        """Cheapest path from the sources to a node that meets the goal: its wires, the source
        node that it starts from and the node that it ends on."""
        domain = self.problem.domain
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
            for e, other in self.neighbours[node]:
                if net not in domain[e]:
                    continue
                step = distance + self.cost(e, net) + self.cost(other, net)
                if step < best.get(other, math.inf):
                    best[other] = step
                    back[other] = (e, node)
                    heapq.heappush(queue, (step, other))
        return None

    def route_net(self, net):
        elements, domain = self.elements, self.problem.domain
        sets = self.problem.terminal_sets[net]
        tree = set(sets[0])
        used = set(tree)
        parent = {}
        jump = {}
        for target in sorted(sets[1:], key=min):
            found = self.search(net, tree, lambda node: node in target)
            if found is None:
                return None
            end = attach(elements, found, tree, used, parent)
            for node in target:
                if node != end:
                    jump[node] = end
            tree |= target
            used |= target
        pin = None
        if net in self.problem.ports:
            row = self.problem.join_rows.get(net)
            found = self.search(net, tree, lambda node: elements[node].kind == "m2"
                                and (row is None or elements[node].at[1] == row))
            if found is None:
                return None
            end = attach(elements, found, tree, used, parent)
            options = sorted((self.cost(e, net), e, other) for e, other in self.neighbours[end]
                             if elements[e].kind in ("m2v", "m2h") and net in domain[e] and other not in tree)
            if options:
                _, e, other = options[0]
                parent[other] = (e, end)
                used.update((e, other))
                end = other
            pin = end
        return used, parent, jump, pin

    # ALL NETS

    def negotiate(self, rounds):
        """Rip up and reroute until no element is shared or the rounds are spent; returns the
        rounds run and the shared elements of the last."""
        nets, trees, owners = self.problem.nets, self.trees, self.owners
        overlaps = None
        done = 0
        for done in range(1, rounds + 1):
            for net in nets:
                for e in trees.get(net, (set(),))[0]:
                    owners[e].discard(net)
                self.prices.clear()
                routed = self.route_net(net)
                if routed is None:
                    trees.pop(net, None)
                    continue
                trees[net] = routed
                for e in routed[0]:
                    owners[e].add(net)
            overlaps = 0
            for net, (used, _, _, _) in trees.items():
                for e in used:
                    shared = self.foreign(e, net)
                    if shared:
                        overlaps += 1
                        self.history[e] += 0.5
            if overlaps == 0 and len(trees) == len(nets):
                break
            self.pressure *= 1.6
        return done, overlaps

    def fill_notches(self):
        """Add the elements that fill the notches the model forbids between shapes of one net."""
        for net, (used, _, _, _) in sorted(self.trees.items()):
            changed = True
            while changed:
                changed = False
                for a, b, name, options in self.problem.bridging:
                    if name != net or a not in used or (b is not None and b not in used):
                        continue
                    for choices in options:
                        if choices and not set(choices) & used:
                            c = min(choices, key=lambda e: (self.cost(e, net), e))
                            used.add(c)
                            used.update(self.elements[c].ends)
                            changed = True

    def result(self):
        used_by = {}
        paths = {}
        pins = {}
        for net, (used, parent, jump, pin) in sorted(self.trees.items()):
            for e in used:
                used_by.setdefault(e, net)
            for target in self.problem.terminal_sets[net][1:]:
                node = next((n for n in sorted(target) if n in parent), None)
                paths[net, target] = branch(parent, jump, node) if node is not None else set()
            if pin is not None:
                pins[net] = pin
                paths[net, None] = branch(parent, jump, pin)
        return used_by, paths, pins


def lengths(elements):
    length = []
    for element in elements:
        if element.kind == "via":
            length.append(4.0)
        elif element.ends:
            (x0, y0), (x1, y1) = element.at
            length.append(1.0 + (abs(x1 - x0) + abs(y1 - y0)) / 420)
        else:
            length.append(0.0)
    return length


def neighbours(elements):
    """The wires and vias at each node, each with the node at its other end."""
    found = defaultdict(list)
    for e, element in enumerate(elements):
        if element.ends:
            a, b = element.ends
            found[a].append((e, b))
            found[b].append((e, a))
    return found


def attach(elements, found, tree, used, parent):
    """Add a found path to the tree, each new node with the wire that reached it; returns the
    node that the path ends on."""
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


def branch(parent, jump, node):
    """Wires from a node back to the net's first terminal."""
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
