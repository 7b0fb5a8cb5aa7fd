import itertools
import math
import time

from ortools.sat.python import cp_model

from wardedrows.netlist import Subckt
from wardedrows.placement import (KINDS, GroupPlacement, PlacedDevice, Placement, PlacementError, Pitches,
                                  folded_groups)


def place_cpsat(subckt: Subckt, groups, pitches: Pitches, max_width_um,
                seed=1, max_conflicts=100000, bound=None, exclude=()) -> Placement:
    """Least width, then fewest breaks, then the fewest nets over any site edge, then the least
    summed span of the nets. With bound, the placement of that width and those breaks that is
    best on the rest, and none of the excluded ones nor a mirror of one of their rows."""
    rows = folded_groups(subckt, groups, max_width_um)
    plain_nets = _plain_nets(subckt, rows)

    model = cp_model.CpModel()
    centres = {}
    half_lengths = {kind: [] for kind in KINDS}
    break_terms = []
    decoded = []

    for group, devices in rows:
        count = len(devices)
        at = [[model.new_bool_var(f"{group['name']}_{d}_at_{p}") for p in range(count)]
              for d in range(count)]
        flip = [model.new_bool_var(f"{group['name']}_{d}_flip") for d in range(count)]
        for d in range(count):
            model.add_exactly_one(at[d])
        for p in range(count):
            model.add_exactly_one(at[d][p] for d in range(count))

        # Device at position p, split by orientation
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
            return (sum(straight[d][p] for d in range(count) if devices[d].drain == net)
                    + sum(turned[d][p] for d in range(count) if devices[d].source == net))

        def left_net(p, net):
            return (sum(straight[d][p] for d in range(count) if devices[d].source == net)
                    + sum(turned[d][p] for d in range(count) if devices[d].drain == net))

        nets = sorted({device.drain for device in devices} | {device.source for device in devices})
        length = 2 * pitches.end + sum(_nm(device.l_um) for device in devices)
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
        decoded.append((group, devices, at, flip, gap_kind))

        # Device centres from the group's left edge, doubled to stay in whole nanometres
        gate = [sum(at[d][p] * _nm(devices[d].l_um) for d in range(count)) for p in range(count)]
        edge = pitches.end + pitches.margin[group["kind"]]
        for p in range(count):
            for d in range(count):
                centres.setdefault(id(devices[d]), (group, devices[d], []))[2].append(
                    (at[d][p], 2 * edge + gate[p]))
            if p < count - 1:
                edge = edge + gate[p] + gap_length[p]

    most_breaks = sum(max(len(devices) - 1, 0) for _, devices in rows)
    limit = sum(2 * pitches.end + 2 * max(pitches.margin.values())
                + sum(_nm(device.l_um) + pitches.broken for device in devices)
                for _, devices in rows)
    sites = model.new_int_var(0, math.ceil(limit / pitches.site), "sites")
    for kind in KINDS:
        if half_lengths[kind]:
            model.add(pitches.site * sites >= sum(half_lengths[kind]))
    breaks = sum(break_terms)
    primary = (most_breaks + 1) * sites + breaks
    density, span, most_density, most_span = _spread(model, rows, centres, half_lengths, sites, pitches, limit)
    objective = (primary * (most_density + 1) + density) * (most_span + 1) + span
    model.minimize(objective)
    if bound is not None:
        model.add(primary == bound)
        for placement in exclude:
            _exclude(model, placement, decoded)

    # OR-Tools offers no branch limit. The conflict count is the only bound on the search.
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = seed
    solver.parameters.max_number_of_conflicts = max_conflicts
    solver.parameters.log_search_progress = False
    started = time.perf_counter()
    status = solver.solve(model)
    stats = {
        "cell": subckt.name,
        "status": solver.status_name(status),
        "branches": solver.num_branches,
        "conflicts": solver.num_conflicts,
        "wall_time": time.perf_counter() - started,
    }
    if bound is not None and status == cp_model.INFEASIBLE:
        return None
    if status != cp_model.OPTIMAL:
        raise PlacementError(f"{subckt.name}: CP-SAT placement ended {stats['status']} "
                             f"after {stats['conflicts']} conflicts, not OPTIMAL")

    # READ BACK
    placed_groups = []
    for group, devices, at, flip, gap_kind in decoded:
        count = len(devices)
        order = [next(d for d in range(count) if solver.boolean_value(at[d][p]))
                 for p in range(count)]
        placed = []
        for d in order:
            device = devices[d]
            flipped = solver.boolean_value(flip[d])
            left, right = (device.drain, device.source) if flipped else (device.source, device.drain)
            placed.append(PlacedDevice(device.name, device, flipped, left, right))
        gaps = []
        for plain, contacted in gap_kind:
            if solver.value(plain):
                gaps.append("plain")
            elif solver.value(contacted):
                gaps.append("contacted")
            else:
                gaps.append("broken")
        placed_groups.append(GroupPlacement(group["name"], group["kind"], placed, gaps))

    stats["objective"] = solver.value(primary)
    stats["crossing_nets"] = solver.value(density)
    stats["span_um"] = solver.value(span) / 2000
    return Placement(placed_groups, solver.value(sites), solver.value(breaks), stats)


def _spread(model, rows, centres, half_lengths, sites, pitches, limit):
    """The most nets that cross any site edge, and the summed span of all nets, from device centres."""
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
    for key, (group, device, options) in sorted(centres.items(), key=lambda item: (item[1][0]["name"], item[1][1].name)):
        centre = model.new_int_var(-top, 2 * top, f"centre_{group['name']}_{device.name}")
        for literal, offset in options:
            model.add(centre == starts[group["name"]] + offset).only_enforce_if(literal)
        position[device.name] = centre

    touching = {}
    for _, devices in rows:
        for device in devices:
            for net in (device.gate, device.drain, device.source):
                if net not in ("VDD", "VSS"):
                    touching.setdefault(net, []).append(position[device.name])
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


def _exclude(model, placement, decoded):
    """Forbid every combination of the placement's rows, each as placed or mirrored."""
    rows = []
    for group, devices, at, flip, _ in decoded:
        placed = next(g for g in placement.groups if g.name == group["name"])
        index = {device.name: d for d, device in enumerate(devices)}
        order = [(index[p.name], p.flipped) for p in placed.devices]
        mirrored = [(d, not flipped) for d, flipped in reversed(order)]
        choices = []
        for sequence in (order, mirrored):
            literals = []
            for position, (d, flipped) in enumerate(sequence):
                literals.append(at[d][position])
                literals.append(flip[d] if flipped else ~flip[d])
            choices.append(literals)
        rows.append(choices)
    for combination in itertools.product(*rows):
        model.add_bool_or([~literal for literals in combination for literal in literals])


def _plain_nets(subckt, rows):
    # A shared diffusion can go without a contact only on an internal net whose sole
    # terminals are a source or drain on each of two devices of equal width. Bulk terminals
    # count as well. Between unequal widths the diffusion needs the contacted pitch, which
    # leaves room for the step in the wider device's Activ.
    terminals = {}
    widths = {}
    for _, devices in rows:
        for device in devices:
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
