import itertools
import math
from dataclasses import dataclass, replace

from wardedrows.netlist import Device, Subckt

KINDS = ("nmos", "pmos")
MAX_PLACEMENTS = 3             # least-width placements from CP-SAT, each with its row mirrors
MAX_EXTRA_SITES = 2            # the placements again on up to this many more sites
MAX_ATTEMPTS = 40


class PlacementError(Exception):
    pass


@dataclass(frozen=True)
class Pitches:              # nanometres
    end: int                # gate edge to the end of a contacted diffusion at a row end
    contacted: int          # gate to gate across a shared, contacted diffusion
    plain: int              # gate to gate across a shared diffusion without contact
    broken: int             # gate to gate across a diffusion break
    margin: dict            # kind -> cell side edge to the outer diffusion end, each side
    site: int


@dataclass
class PlacedDevice:
    name: str
    device: Device
    flipped: bool           # False puts the source on the left
    left: str
    right: str


@dataclass
class GroupPlacement:
    name: str
    kind: str
    devices: list[PlacedDevice]
    gaps: list[str]         # 'contacted', 'plain' or 'broken' between neighbours


@dataclass
class Placement:
    groups: list[GroupPlacement]
    width_sites: int
    breaks: int
    stats: dict


# GROUPS AND FOLDING

def folded_groups(subckt: Subckt, groups, max_width_um):
    """Each group of the cell record with its devices folded to fingers, after checking that
    every device of the netlist is in exactly one group of its own kind."""
    return [(group, [finger for _, fingers in blocks for finger in fingers])
            for group, blocks in folded_blocks(subckt, groups, max_width_um)]


def folded_blocks(subckt: Subckt, groups, max_width_um):
    """As folded_groups, but each device of a group comes as a pair, the device and its fingers."""
    by_name = {device.name: device for device in subckt.devices}
    owner = {}
    names = set()
    rows = []
    for group in groups:
        name = group.get("name")
        kind = group.get("kind")
        if name in names:
            raise PlacementError(f"{subckt.name}: group {name} listed twice")
        names.add(name)
        if kind not in KINDS:
            raise PlacementError(f"{subckt.name}: group {name} has kind {kind}, "
                                 f"expected nmos or pmos")
        if not group.get("devices"):
            raise PlacementError(f"{subckt.name}: group {name} has no devices")
        devices = []
        for device_name in group["devices"]:
            device = by_name.get(device_name)
            if device is None:
                raise PlacementError(f"{subckt.name}: group {name} lists device {device_name}, "
                                     f"which is not in the netlist")
            if device_name in owner:
                raise PlacementError(f"{subckt.name}: device {device_name} is in groups "
                                     f"{owner[device_name]} and {name}")
            if device.kind != kind:
                raise PlacementError(f"{subckt.name}: device {device_name} is {device.kind} "
                                     f"but group {name} is {kind}")
            owner[device_name] = name
            devices.append((device, fold(device, max_width_um[kind])))
        rows.append((group, devices))

    for device in subckt.devices:
        if device.name not in owner:
            raise PlacementError(f"{subckt.name}: device {device.name} is in no group")
    return rows


def fold(device, max_width):
    fingers = math.ceil(round(device.w_um / max_width, 9))
    if fingers <= 1:
        return [device]
    width = round(device.w_um / fingers, 9)
    return [replace(device, name=f"{device.name}_f{index}", w_um=width)
            for index in range(fingers)]


# ATTEMPTS TO ROUTE

def mirror(group):
    devices = [replace(placed, flipped=not placed.flipped, left=placed.right, right=placed.left)
               for placed in reversed(group.devices)]
    return replace(group, devices=devices, gaps=list(reversed(group.gaps)))


def mirror_choices(placement):
    """Every combination of rows mirrored end to end; a mirrored row keeps its width and breaks."""
    groups = placement.groups
    for pattern in itertools.product((False, True), repeat=len(groups)):
        yield pattern, replace(placement, groups=[mirror(g) if flip else g for g, flip in zip(groups, pattern)])


def attempts(place, first):
    """Placements to route, in order: each least-width placement with every row mirror, the
    whole list again one site wider, up to the stated counts. Further placements are asked of
    the placer (place(bound, exclude)) only when the earlier ones have been tried."""
    placements = [first]

    def placement(number):
        while len(placements) <= number and len(placements) < MAX_PLACEMENTS and placements[-1] is not None:
            placements.append(place(bound=first.stats["objective"], exclude=[p for p in placements if p is not None]))
        return placements[number] if number < len(placements) else None

    count = 0
    for extra in range(MAX_EXTRA_SITES + 1):
        number = 0
        while (current := placement(number)) is not None:
            for pattern, mirrored in mirror_choices(current):
                if count == MAX_ATTEMPTS:
                    return
                count += 1
                width = current.width_sites + extra
                yield ({"placement": number, "mirrored": [g.name for g, flip in zip(current.groups, pattern) if flip],
                        "width_sites": width}, replace(mirrored, width_sites=width))
            number += 1


def describe(tried):
    return "; ".join(f"placement {a['placement']} mirrored {a['mirrored'] or 'none'} on {a['width_sites']} sites: "
                     f"{a.get('result')}" for a in tried)
