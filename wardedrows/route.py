from dataclasses import dataclass

import z3

from wardedrows.cell import SUPPLY


class RoutingError(Exception):
    pass


@dataclass
class Candidate:
    terminal: int
    net: str
    y: int
    column: int
    metal: tuple        # Metal1 box of the stub, contact pad included
    via: tuple


def gap(a, b):
    """Edge-to-edge distance of two boxes; negative when they overlap, zero when they touch."""
    dx = max(a[0] - b[2], b[0] - a[2])
    dy = max(a[1] - b[3], b[1] - a[3])
    if dx < 0 and dy < 0:
        return max(dx, dy)
    return max(dx, dy) if min(dx, dy) < 0 else (dx * dx + dy * dy) ** 0.5


def candidates(template, cell, columns):
    t = template
    r = t.r
    half = t.wire // 2
    result = []
    for index, terminal in enumerate(cell.terminals):
        x0, y0, x1, y1 = terminal.box
        if terminal.kind == "gate":
            ys = [(y0 + y1) // 2]
            reach = (x0 - r("M1.c1"), x1 + r("M1.c1"))
        else:
            ys = [y for y in t.tracks() if y0 + half <= y <= y1 - half]
            reach = (x0, x1)
        for y in ys:
            for column in columns:
                left = min(reach[0], column - t.via_cap)
                right = max(reach[1], column + t.via_cap)
                shortfall = t.area("M1.d") - (right - left) * t.wire
                if shortfall > 0:
                    grow = -(-shortfall // t.wire)
                    grow = -(-grow // 10) * 5
                    left, right = left - grow, right + grow
                metal = (left, y - half, right, y + half)
                via = (column - t.via_half, y - t.via_half, column + t.via_half, y + t.via_half)
                result.append(Candidate(index, terminal.net, y, column, metal, via))
    return result


def route(template, cell, width_sites, rlimit=20_000_000):
    t = template
    r = t.r
    space = r("M1.b")
    columns = t.columns(width_sites)
    fixed = [shape for shape in cell.shapes if shape.layer == "Metal1"]

    # STUBS CLEAR OF FIXED METAL
    usable = []
    for candidate in candidates(t, cell, columns):
        ok = True
        for shape in fixed:
            distance = gap(candidate.metal, shape.box)
            if shape.net != candidate.net and distance < space:
                ok = False
            elif shape.net == candidate.net and 0 < distance < space:
                ok = False
        if candidate.metal[0] < r("M1.b") // 2 or candidate.metal[2] > cell.width - r("M1.b") // 2:
            ok = False
        if ok:
            usable.append(candidate)
    for index, terminal in enumerate(cell.terminals):
        if not any(c.terminal == index for c in usable):
            raise RoutingError(f"{cell.name}: no clear Metal1 track reaches net {terminal.net} "
                               f"({terminal.kind} of {terminal.device or terminal.group})")

    # MODEL
    # A fresh context for every cell, so that the model found does not depend on what the
    # process solved before (the global context keeps its terms between calls).
    context = z3.Context()
    solver = z3.Solver(ctx=context)
    solver.set("random_seed", 1)
    solver.set("rlimit", rlimit)
    nets = sorted({terminal.net for terminal in cell.terminals})
    column = {net: z3.Int(f"column_{net}", context) for net in nets}
    low = {net: z3.Int(f"low_{net}", context) for net in nets}
    high = {net: z3.Int(f"high_{net}", context) for net in nets}
    chosen = [z3.Bool(f"stub_{i}", context) for i in range(len(usable))]
    minimum = -(-t.area("M2.d") // t.spine_width) - 2 * t.spine_cap
    edge = t.spine_cap + r("M2.b")
    for net in nets:
        solver.add(z3.Or([column[net] == x for x in columns]))
        solver.add(high[net] - low[net] >= minimum, low[net] >= edge, high[net] <= t.height - edge)
    for index in range(len(cell.terminals)):
        mine = [chosen[i] for i, c in enumerate(usable) if c.terminal == index]
        solver.add(z3.PbEq([(b, 1) for b in mine], 1))
    for i, c in enumerate(usable):
        solver.add(z3.Implies(chosen[i], z3.And(column[c.net] == c.column, low[c.net] <= c.y, high[c.net] >= c.y)))

    # STUB AGAINST STUB
    via_pitch = r("V1.a") + r("V1.b")
    for i, a in enumerate(usable):
        for j in range(i + 1, len(usable)):
            b = usable[j]
            if a.terminal == b.terminal:
                continue
            distance = gap(a.metal, b.metal)
            clash = distance < space if a.net != b.net else 0 < distance < space
            if a.net == b.net and a.column == b.column and a.y != b.y and abs(a.y - b.y) < via_pitch:
                clash = True
            if clash:
                solver.add(z3.Not(z3.And(chosen[i], chosen[j])))

    # SPINES SHARING A COLUMN
    spacing = 2 * t.spine_cap + r("M2.b")
    for i, net in enumerate(nets):
        for other in nets[i + 1:]:
            apart = z3.Or(high[net] + spacing <= low[other], high[other] + spacing <= low[net])
            solver.add(z3.Implies(column[net] == column[other], apart))

    verdict = solver.check()
    statistics = solver.statistics()
    stats = {key: statistics.get_key_value(key) for key in statistics.keys()}
    stats = {"result": str(verdict), "conflicts": stats.get("conflicts", 0), "decisions": stats.get("decisions", 0),
             "rlimit_count": stats.get("rlimit count", 0)}
    if verdict != z3.sat:
        reason = solver.reason_unknown() if verdict == z3.unknown else "no assignment of tracks and columns"
        raise RoutingError(f"{cell.name}: z3 returned {verdict} ({reason})")
    model = solver.model()

    # SHAPES
    picked = [c for i, c in enumerate(usable) if z3.is_true(model.eval(chosen[i], model_completion=True))]
    spines = {}
    for net in nets:
        x = model.eval(column[net]).as_long()
        bound = (model.eval(low[net]).as_long(), model.eval(high[net]).as_long())
        ys = [c.y for c in picked if c.net == net]
        lo, hi = min(ys), max(ys)
        if hi - lo < minimum:
            hi = min(lo + minimum, bound[1])
            lo = hi - minimum
        spines[net] = (x - t.spine_width // 2, lo - t.spine_cap, x + t.spine_width // 2, hi + t.spine_cap)
    vias = {}
    for c in picked:
        cell.add("Metal1", c.metal, c.net, "stub")
        vias[c.via] = c.net
    for box, net in vias.items():
        cell.add("Via1", box, net, "via")
    for net, box in spines.items():
        cell.add("Metal2", box, net, "spine")
    return {"stats": stats, "columns": {net: model.eval(column[net]).as_long() for net in nets},
            "spines": spines, "tracks": {f"{c.net}:{cell.terminals[c.terminal].device or 'diffusion'}": c.y
                                         for c in picked}}


def supply_nets():
    return set(SUPPLY.values())
