import itertools
import math
from collections import defaultdict

from wardedrows.netlist import Subckt
from wardedrows.placement import GroupPlacement, PlacedDevice, Placement, PlacementError, Pitches, folded_groups


def place_bruteforce(subckt: Subckt, groups, pitches: Pitches, max_width_um,
                     max_devices=6) -> Placement:
    rows = folded_groups(subckt, groups, max_width_um)
    total = sum(len(devices) for _, devices in rows)
    if total > max_devices:
        raise PlacementError(f"{subckt.name}: {total} devices after folding, the brute-force "
                             f"placement stops at {max_devices}")

    terminals = defaultdict(list)
    for _, devices in rows:
        for device in devices:
            terminals[device.drain].append((device.name, "d"))
            terminals[device.gate].append((device.name, "g"))
            terminals[device.source].append((device.name, "s"))
            terminals[device.bulk].append((device.name, "b"))
    ports = set(subckt.ports)

    # ALL ARRANGEMENTS PER ROW
    choices = []
    for group, devices in rows:
        arrangements = []
        for order in itertools.permutations(devices):
            for flips in itertools.product((False, True), repeat=len(order)):
                gaps = []
                for (one, one_flipped), (two, two_flipped) in zip(zip(order, flips),
                                                                  zip(order[1:], flips[1:])):
                    gaps.append(_gap(one, one_flipped, two, two_flipped, terminals, ports))
                length = (2 * pitches.end
                          + sum(round(device.l_um * 1000) for device in order)
                          + sum(getattr(pitches, gap) for gap in gaps)
                          + 2 * pitches.margin[group["kind"]])
                arrangements.append((length, gaps.count("broken"), order, flips, gaps))
        choices.append(arrangements)

    # ALL COMBINATIONS ACROSS ROWS
    best = None
    tried = 0
    for combination in itertools.product(*choices):
        tried += 1
        halves = {"nmos": 0, "pmos": 0}
        for (group, _), arrangement in zip(rows, combination):
            halves[group["kind"]] += arrangement[0]
        sites = math.ceil(max(halves.values()) / pitches.site)
        breaks = sum(arrangement[1] for arrangement in combination)
        if best is None or (sites, breaks) < best[:2]:
            best = (sites, breaks, combination)

    sites, breaks, combination = best
    placed_groups = []
    for (group, _), (_, _, order, flips, gaps) in zip(rows, combination):
        placed = []
        for device, flipped in zip(order, flips):
            left, right = _ends(device, flipped)
            placed.append(PlacedDevice(device.name, device, flipped, left, right))
        placed_groups.append(GroupPlacement(group["name"], group["kind"], placed, list(gaps)))
    stats = {"cell": subckt.name, "status": "EXHAUSTIVE", "candidates": tried}
    return Placement(placed_groups, sites, breaks, stats)


def compare(cpsat: Placement, brute: Placement):
    cell = cpsat.stats.get("cell") or brute.stats.get("cell")
    if cpsat.width_sites != brute.width_sites:
        raise PlacementError(f"{cell}: CP-SAT gives {cpsat.width_sites} sites, "
                             f"brute force {brute.width_sites}")
    if cpsat.breaks != brute.breaks:
        raise PlacementError(f"{cell}: CP-SAT gives {cpsat.breaks} diffusion breaks, "
                             f"brute force {brute.breaks}")


# GAP RULE

def _ends(device, flipped):
    return (device.drain, device.source) if flipped else (device.source, device.drain)


def _gap(one, one_flipped, two, two_flipped, terminals, ports):
    net = _ends(one, one_flipped)[1]
    if net != _ends(two, two_flipped)[0]:
        return "broken"
    facing = sorted([(one.name, "s" if one_flipped else "d"),
                     (two.name, "d" if two_flipped else "s")])
    equal = round(one.w_um * 1000) == round(two.w_um * 1000)
    if net not in ports and sorted(terminals[net]) == facing and equal:
        return "plain"
    return "contacted"
