import itertools
import math
from collections import defaultdict

from wardedrows.netlist import Device, Subckt
from wardedrows.place import GroupPlacement, PlacedDevice, Placement, PlacementError, Pitches


def place_bruteforce(subckt: Subckt, groups, pitches: Pitches, max_width_um,
                     max_devices=6) -> Placement:
    rows = _split_rows(subckt, groups, max_width_um)
    total = sum(len(devices) for _, _, devices in rows)
    if total > max_devices:
        raise PlacementError(f"{subckt.name}: {total} devices after folding, the brute-force "
                             f"placement stops at {max_devices}")

    terminals = defaultdict(list)
    for _, _, devices in rows:
        for device in devices:
            terminals[device.drain].append((device.name, "d"))
            terminals[device.gate].append((device.name, "g"))
            terminals[device.source].append((device.name, "s"))
            terminals[device.bulk].append((device.name, "b"))
    ports = set(subckt.ports)

    # ALL ARRANGEMENTS PER ROW
    choices = []
    for name, kind, devices in rows:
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
                          + 2 * pitches.margin[kind])
                arrangements.append((length, gaps.count("broken"), order, flips, gaps))
        choices.append(arrangements)

    # ALL COMBINATIONS ACROSS ROWS
    best = None
    tried = 0
    for combination in itertools.product(*choices):
        tried += 1
        halves = {"nmos": 0, "pmos": 0}
        for (_, kind, _), arrangement in zip(rows, combination):
            halves[kind] += arrangement[0]
        sites = math.ceil(max(halves.values()) / pitches.site)
        breaks = sum(arrangement[1] for arrangement in combination)
        if best is None or (sites, breaks) < best[:2]:
            best = (sites, breaks, combination)

    sites, breaks, combination = best
    placed_groups = []
    for (name, kind, _), (_, _, order, flips, gaps) in zip(rows, combination):
        placed = []
        for device, flipped in zip(order, flips):
            left, right = _ends(device, flipped)
            placed.append(PlacedDevice(device.name, device, flipped, left, right))
        placed_groups.append(GroupPlacement(name, kind, placed, list(gaps)))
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
    if net not in ports and sorted(terminals[net]) == facing:
        return "plain"
    return "contacted"


# ROWS AND FINGERS

def _split_rows(subckt, groups, max_width_um):
    devices = {device.name: device for device in subckt.devices}
    seen = {}
    rows = []
    for group in groups:
        name, kind = group.get("name"), group.get("kind")
        if kind not in ("nmos", "pmos"):
            raise PlacementError(f"{subckt.name}: group {name} has kind {kind}")
        if not group.get("devices"):
            raise PlacementError(f"{subckt.name}: group {name} has no devices")
        if any(row[0] == name for row in rows):
            raise PlacementError(f"{subckt.name}: group {name} listed twice")
        row = []
        for device_name in group["devices"]:
            if device_name not in devices:
                raise PlacementError(f"{subckt.name}: device {device_name} of group {name} "
                                     f"is not in the netlist")
            if device_name in seen:
                raise PlacementError(f"{subckt.name}: device {device_name} is in groups "
                                     f"{seen[device_name]} and {name}")
            device = devices[device_name]
            if device.kind != kind:
                raise PlacementError(f"{subckt.name}: device {device_name} ({device.kind}) "
                                     f"sits in {kind} group {name}")
            seen[device_name] = name
            row.extend(_fingers(device, max_width_um[kind]))
        rows.append((name, kind, row))

    missing = [device.name for device in subckt.devices if device.name not in seen]
    if missing:
        raise PlacementError(f"{subckt.name}: device {missing[0]} is in no group")
    return rows


def _fingers(device: Device, max_width):
    count = 1
    while device.w_um > count * max_width + 1e-9:
        count += 1
    if count == 1:
        return [device]
    return [Device(f"{device.name}_f{index}", device.kind, device.drain, device.gate,
                   device.source, device.bulk, round(device.w_um / count, 9), device.l_um,
                   device.model)
            for index in range(count)]
