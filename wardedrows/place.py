import itertools
import math
import time
from dataclasses import dataclass

from ortools.sat.python import cp_model

from wardedrows.netlist import Device, Subckt
from wardedrows.placement import (KINDS, GroupPlacement, PlacedDevice, Placement, PlacementError, Pitches,
                                  folded_blocks)


@dataclass(frozen=True)
class Block:
    """A device, or every finger of a folded one, placed in a row as one piece."""
    device: Device
    fingers: tuple
    ends: tuple             # (left, right) nets, unflipped then flipped
    span: int               # nm, first gate's left edge to last gate's right edge


def block_of(device, fingers, pitches):
    # Fingers alternate, so an even count has the same net at both ends and flipping swaps
    # it for the one inside.
    if len(fingers) % 2:
        ends = ((device.source, device.drain), (device.drain, device.source))
    else:
        ends = ((device.source, device.source), (device.drain, device.drain))
    span = len(fingers) * _nm(device.l_um) + (len(fingers) - 1) * pitches.contacted
    return Block(device, tuple(fingers), ends, span)


def placed_fingers(block, flipped):
    placed = []
    for index, finger in enumerate(block.fingers):
        turned = flipped != (index % 2 == 1)
        left, right = (finger.drain, finger.source) if turned else (finger.source, finger.drain)
        placed.append(PlacedDevice(finger.name, finger, turned, left, right))
    return placed


def place_cpsat(subckt: Subckt, groups, pitches: Pitches, max_width_um,
                seed=1, max_conflicts=100000, bound=None, exclude=(), blocks=False, labelled=()) -> Placement:
    """Least width, then fewest breaks, then the fewest nets over any site edge, then the least
    summed span of the nets. With bound, the placement of that width and those breaks that is
    best on the rest, and none of the excluded ones nor a mirror of one of their rows.

    With blocks, the fingers of each folded device stay together, alternating and contacted
    between them, and the terms are minimised one after the other, each in a solve of its own
    with its own conflict limit."""
    rows = []
    for group, devices in folded_blocks(subckt, groups, max_width_um):
        if blocks:
            units = [block_of(device, fingers, pitches) for device, fingers in devices]
        else:
            units = [block_of(finger, (finger,), pitches) for _, fingers in devices for finger in fingers]
        rows.append((group, units))
    # A labelled net (a probed node) needs metal for its label, so it never shares a plain diffusion.
    plain_nets = _plain_nets(subckt, [finger for _, units in rows for unit in units for finger in unit.fingers])
    plain_nets -= set(labelled)

    model = cp_model.CpModel()
    centres = {}
    half_lengths = {kind: [] for kind in KINDS}
    break_terms = []
    decoded = []

    for group, units in rows:
        count = len(units)
        at = [[model.new_bool_var(f"{group['name']}_{d}_at_{p}") for p in range(count)]
              for d in range(count)]
        flip = [model.new_bool_var(f"{group['name']}_{d}_flip") for d in range(count)]
        for d in range(count):
            model.add_exactly_one(at[d])
        for p in range(count):
            model.add_exactly_one(at[d][p] for d in range(count))

        # Block at position p, split by orientation
        straight = [[None] * count for _ in range(count)]
        turned = [[None] * count for _ in range(count)]
        for d in range(count):
            for p in range(count):
                straight[d][p] = model.new_bool_var("")
                turned[d][p] = model.new_bool_var("")
                model.add(straight[d][p] + turned[d][p] == at[d][p])
                model.add_implication(straight[d][p], ~flip[d])
                model.add_implication(turned[d][p], flip[d])

        def right_net(p, net):
            return (sum(straight[d][p] for d in range(count) if units[d].ends[0][1] == net)
                    + sum(turned[d][p] for d in range(count) if units[d].ends[1][1] == net))

        def left_net(p, net):
            return (sum(straight[d][p] for d in range(count) if units[d].ends[0][0] == net)
                    + sum(turned[d][p] for d in range(count) if units[d].ends[1][0] == net))

        nets = sorted({net for unit in units for ends in unit.ends for net in ends})
        length = 2 * pitches.end + sum(unit.span for unit in units)
        gap_length = []
        gap_kind = []
        for p in range(count - 1):
            shared = {}
            for net in nets:
                facing = model.new_bool_var("")
                right = right_net(p, net)
                left = left_net(p + 1, net)
                model.add(facing <= right)
                model.add(facing <= left)
                model.add(facing >= right + left - 1)
                shared[net] = facing
            plain = sum(shared[net] for net in nets if net in plain_nets)
            contacted = sum(shared[net] for net in nets if net not in plain_nets)
            broken = 1 - plain - contacted
            gap_length.append(pitches.plain * plain + pitches.contacted * contacted
                              + pitches.broken * broken)
            gap_kind.append((plain, contacted))
            break_terms.append(broken)

        half_lengths[group["kind"]].append(length + sum(gap_length)
                                           + 2 * pitches.margin[group["kind"]])
        decoded.append((group, units, at, flip, gap_kind))

        # Block centres from the group's left edge, doubled to stay in whole nanometres
        gate = [sum(at[d][p] * units[d].span for d in range(count)) for p in range(count)]
        edge = pitches.end + pitches.margin[group["kind"]]
        for p in range(count):
            for d in range(count):
                centres.setdefault(id(units[d]), (group, units[d], []))[2].append(
                    (at[d][p], 2 * edge + gate[p]))
            if p < count - 1:
                edge = edge + gate[p] + gap_length[p]

    most_breaks = sum(max(len(units) - 1, 0) for _, units in rows)
    limit = sum(2 * pitches.end + 2 * max(pitches.margin.values())
                + sum(_nm(finger.l_um) + pitches.broken for unit in units for finger in unit.fingers)
                for _, units in rows)
    sites = model.new_int_var(0, math.ceil(limit / pitches.site), "sites")
    for kind in KINDS:
        if half_lengths[kind]:
            model.add(pitches.site * sites >= sum(half_lengths[kind]))
    breaks = sum(break_terms)
    primary = (most_breaks + 1) * sites + breaks
    density, span, most_density, most_span = _spread(model, rows, centres, half_lengths, sites, pitches, limit)
    if bound is not None:
        model.add(primary == bound)
        for placement in exclude:
            _exclude(model, placement, decoded, subckt.name)

    if blocks:
        terms = [("sites and breaks", primary), ("crossing nets", density), ("span", span)]
        solver, stats = _solve_in_turn(model, terms[1:] if bound is not None else terms, seed, max_conflicts)
    else:
        model.minimize((primary * (most_density + 1) + density) * (most_span + 1) + span)
        solver, stats = _solve(model, seed, max_conflicts)
    stats = {"cell": subckt.name, **stats}
    if bound is not None and stats["status"] == "INFEASIBLE":
        return None
    if stats["status"] != "OPTIMAL":
        stage = f" on {stats['stages'][-1]['objective']}" if blocks else ""
        raise PlacementError(f"{subckt.name}: CP-SAT placement ended {stats['status']} "
                             f"after {stats['conflicts']} conflicts{stage}, not OPTIMAL")

    # READ BACK
    placed_groups = []
    for group, units, at, flip, gap_kind in decoded:
        count = len(units)
        order = [next(d for d in range(count) if solver.boolean_value(at[d][p]))
                 for p in range(count)]
        between = []
        for plain, contacted in gap_kind:
            if solver.value(plain):
                between.append("plain")
            elif solver.value(contacted):
                between.append("contacted")
            else:
                between.append("broken")
        placed = []
        gaps = []
        for position, d in enumerate(order):
            if position:
                gaps.append(between[position - 1])
            placed.extend(placed_fingers(units[d], solver.boolean_value(flip[d])))
            gaps.extend(["contacted"] * (len(units[d].fingers) - 1))
        placed_groups.append(GroupPlacement(group["name"], group["kind"], placed, gaps))

    stats["objective"] = solver.value(primary)
    stats["crossing_nets"] = solver.value(density)
    stats["span_um"] = solver.value(span) / 2000
    return Placement(placed_groups, solver.value(sites), solver.value(breaks), stats)


def _solve(model, seed, max_conflicts):
    # OR-Tools offers no branch limit. The conflict count is the only bound on the search.
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = seed
    solver.parameters.max_number_of_conflicts = max_conflicts
    solver.parameters.log_search_progress = False
    started = time.perf_counter()
    status = solver.solve(model)
    return solver, {
        "status": solver.status_name(status),
        "branches": solver.num_branches,
        "conflicts": solver.num_conflicts,
        "wall_time": time.perf_counter() - started,
    }


def _solve_in_turn(model, terms, seed, max_conflicts):
    """Minimise each term with the ones before it held at their optimum, each solve starting
    from the last one's placement."""
    stages = []
    for number, (name, term) in enumerate(terms):
        if number:
            model.add(previous == solver.value(previous))
            model.clear_hints()
            for index in range(len(model.proto.variables)):
                variable = model.get_int_var_from_proto_index(index)
                model.add_hint(variable, solver.value(variable))
        model.minimize(term)
        solver, stats = _solve(model, seed, max_conflicts)
        stages.append({"objective": name, **stats})
        if stats["status"] != "OPTIMAL":
            break
        previous = term
    return solver, {
        "status": stages[-1]["status"],
        "branches": sum(stage["branches"] for stage in stages),
        "conflicts": sum(stage["conflicts"] for stage in stages),
        "wall_time": sum(stage["wall_time"] for stage in stages),
        "stages": stages,
    }


def _spread(model, rows, centres, half_lengths, sites, pitches, limit):
    """The most nets that cross any site edge, and the summed span of all nets, from finger centres."""
    # absolute doubled centre: the half is centred in the cell, its groups side by side
    starts = {}
    for kind in KINDS:
        total = sum(half_lengths[kind]) if half_lengths[kind] else 0
        before = 0
        for (group, _), size in zip([row for row in rows if row[0]["kind"] == kind], half_lengths[kind]):
            starts[group["name"]] = pitches.site * sites - total + 2 * before
            before = before + size
    top = 2 * limit + 2 * pitches.site
    position = {}
    for key, (group, unit, options) in sorted(centres.items(), key=lambda item: (item[1][0]["name"], item[1][1].device.name)):
        centre = model.new_int_var(-top, 2 * top, f"centre_{group['name']}_{unit.device.name}")
        for literal, offset in options:
            model.add(centre == starts[group["name"]] + offset).only_enforce_if(literal)
        # The outer fingers of a block bound its nets, whichever way round it is placed.
        reach = unit.span - _nm(unit.device.l_um)
        position[key] = [centre] if len(unit.fingers) == 1 else [centre - reach, centre + reach]

    touching = {}
    for _, units in rows:
        for unit in units:
            for net in (unit.device.gate, unit.device.drain, unit.device.source):
                if net not in ("VDD", "VSS"):
                    touching.setdefault(net, []).extend(position[id(unit)])
    lines = range(1, math.ceil(limit / pitches.site) + 1)
    crossing = {line: [] for line in lines}
    spans = []
    for net, places in sorted(touching.items()):
        low = model.new_int_var(-top, 2 * top, f"low_{net}")
        high = model.new_int_var(-top, 2 * top, f"high_{net}")
        model.add_min_equality(low, places)
        model.add_max_equality(high, places)
        spans.append(high - low)
        for line in lines:
            mark = 2 * line * pitches.site
            left = model.new_bool_var("")
            right = model.new_bool_var("")
            model.add(low >= mark).only_enforce_if(~left)
            model.add(high <= mark).only_enforce_if(~right)
            over = model.new_bool_var("")
            model.add(over >= left + right - 1)
            crossing[line].append(over)
    density = model.new_int_var(0, len(touching), "crossing_nets")
    for line in lines:
        model.add(density >= sum(crossing[line]))
    return density, sum(spans), len(touching), len(touching) * 2 * top


def _exclude(model, placement, decoded, cell):
    """Forbid every combination of the placement's rows, each as placed or mirrored."""
    rows = []
    for group, units, at, flip, _ in decoded:
        placed = next(g for g in placement.groups if g.name == group["name"])
        row = [(p.name, p.flipped) for p in placed.devices]
        mirror = [(name, not flipped) for name, flipped in reversed(row)]
        choices = []
        for sequence in (_block_order(cell, row, units), _block_order(cell, mirror, units)):
            literals = []
            for position, (d, flipped) in enumerate(sequence):
                literals.append(at[d][position])
                literals.append(flip[d] if flipped else ~flip[d])
            choices.append(literals)
        rows.append(choices)
    for combination in itertools.product(*rows):
        model.add_bool_or([~literal for literals in combination for literal in literals])


def _block_order(cell, row, units):
    """Blocks left to right, each with the orientation of its leftmost finger, from a row of
    (finger, flipped) pairs."""
    index = {finger.name: d for d, unit in enumerate(units) for finger in unit.fingers}
    order = []
    position = 0
    while position < len(row):
        name, flipped = row[position]
        d = index.get(name)
        size = len(units[d].fingers) if d is not None else 1
        run = row[position:position + size]
        if d is None or [(index.get(other), turned) for other, turned in run] != \
                [(d, flipped != (k % 2 == 1)) for k in range(size)]:
            raise PlacementError(f"{cell}: the placement to exclude has {name} outside an alternating block")
        order.append((d, flipped))
        position += size
    return order


def _plain_nets(subckt, fingers):
    # A shared diffusion can go without a contact only on an internal net whose sole
    # terminals are a source or drain on each of two devices of equal width. Bulk terminals
    # count as well. Between unequal widths the diffusion needs the contacted pitch, which
    # leaves room for the step in the wider device's Activ.
    terminals = {}
    widths = {}
    for device in fingers:
        widths[device.name] = round(device.w_um * 1000)
        for role in ("drain", "gate", "source", "bulk"):
            terminals.setdefault(getattr(device, role), []).append((device.name, role))
    plain = set()
    for net, ends in terminals.items():
        if net in subckt.ports or len(ends) != 2:
            continue
        (first, first_role), (second, second_role) = ends
        if (first != second and {first_role, second_role} <= {"drain", "source"}
                and widths[first] == widths[second]):
            plain.add(net)
    return plain


def row_lengths(placement: Placement, pitches: Pitches):
    """Length in nm of each kind's rows as placed, counted again from the read-back order."""
    gap = {"contacted": pitches.contacted, "plain": pitches.plain, "broken": pitches.broken}
    lengths = {}
    for group in placement.groups:
        length = (2 * pitches.margin[group.kind] + 2 * pitches.end
                  + sum(_nm(placed.device.l_um) for placed in group.devices)
                  + sum(gap[kind] for kind in group.gaps))
        lengths[group.kind] = lengths.get(group.kind, 0) + length
    return lengths


def _nm(value_um):
    return round(value_um * 1000)
