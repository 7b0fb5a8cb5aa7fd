import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from wardedrows.netlist import NetlistError, read_cdl
from wardedrows.place import _plain_nets
from wardedrows.placement import KINDS, fold
from wardedrows.template import ROOT, Template, TemplateError

# Project area target for sdffv_1. Its floor is well above the target, so meeting it needs a
# change of circuit, not of layout.
SDFFV_1_AREA_TARGET_UM2 = 440


class AreaError(Exception):
    pass


@dataclass
class Floor:
    cell: str
    lengths_um: dict        # kind -> one unbroken row in one ring, margins included
    fingers: dict           # kind -> fingers after folding
    gate_um: dict           # kind -> summed gate length of the fingers
    plain: dict             # kind -> shared diffusions taken without contact
    half: str               # the longer kind
    sites: int
    area_um2: float


def width_floor(subckt, template=None) -> Floor:
    template = template or Template.load()
    pitches = template.pitches()
    widths = template.max_width_um()
    fingers = {kind: [finger for device in subckt.devices if device.kind == kind
                      for finger in fold(device, widths[kind])]
               for kind in KINDS}

    # GAP PITCHES
    # A shared diffusion counts as contacted unless the generator may leave it plain (Gat.b1,
    # shorter than a contacted one), which it does only on a net in _plain_nets. Each such net
    # joins two fingers once, so at most one share per edge of a spanning forest of those nets
    # can be plain. Every other gap takes the shorter of contacted and broken.
    shared = min(pitches.contacted, pitches.broken)
    plain_pitch = min(pitches.plain, shared)
    plain_nets = _plain_nets(subckt, [finger for kind in KINDS for finger in fingers[kind]])

    lengths, gates, plain = {}, {}, {}
    for kind in KINDS:
        # One ring must not cost less than the gap it replaces, or splitting the row into
        # groups would beat the floor.
        ring = 2 * pitches.end + 2 * pitches.margin[kind]
        if ring < shared:
            raise AreaError(f"{template.path}: the {kind} row ends and margins ({ring} nm) are "
                            f"under the {shared} nm gap between fingers, so one ring is no floor")

        count = len(fingers[kind])
        gates[kind] = sum(_nm(finger.l_um) for finger in fingers[kind])
        plain[kind] = _forest_edges(fingers[kind], plain_nets)
        if count == 0:
            lengths[kind] = 0
            continue
        lengths[kind] = (ring + gates[kind] + plain[kind] * plain_pitch
                         + (count - 1 - plain[kind]) * shared)

    half = max(KINDS, key=lambda kind: lengths[kind])
    sites = math.ceil(lengths[half] / pitches.site)
    return Floor(cell=subckt.name,
                 lengths_um={kind: lengths[kind] / 1000 for kind in KINDS},
                 fingers={kind: len(fingers[kind]) for kind in KINDS},
                 gate_um={kind: gates[kind] / 1000 for kind in KINDS},
                 plain=plain, half=half, sites=sites,
                 area_um2=sites * pitches.site * template.height / 1e6)


def _forest_edges(fingers, plain_nets):
    ends = {}
    for finger in fingers:
        for net in (finger.drain, finger.source):
            if net in plain_nets:
                ends.setdefault(net, []).append(finger.name)

    parent = {finger.name: finger.name for finger in fingers}

    def root(name):
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    joined = 0
    for net, names in sorted(ends.items()):
        if len(names) != 2:
            continue
        first, second = root(names[0]), root(names[1])
        if first != second:
            parent[first] = second
            joined += 1
    return joined


def _nm(value_um):
    return round(value_um * 1000)


# CELLS AND REPORTS

def cell_floor(name, cells=None, template=None):
    path = Path(cells or ROOT / "cells") / f"{name}.cdl"
    return width_floor(read_cdl(path, name), template)


def built_sites(path, name):
    """Width in sites from a build report, or None when the cell has no report."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        return None
    except OSError as error:
        raise AreaError(f"{path}: cannot read the build report ({error.strerror})") from None
    except UnicodeDecodeError as error:
        raise AreaError(f"{path}: not a text report ({error.reason})") from None
    except json.JSONDecodeError as error:
        raise AreaError(f"{path}: not valid JSON ({error.msg} at line {error.lineno})") from None
    if not isinstance(report, dict):
        raise AreaError(f"{path}: not a JSON object")
    if report.get("cell") != name:
        raise AreaError(f"{path}: report of cell {report.get('cell')!r}, expected {name}")
    sites = report.get("width_sites")
    if isinstance(sites, bool) or not isinstance(sites, int) or sites <= 0:
        raise AreaError(f"{path}: width_sites is {sites!r}, not a positive whole number")
    return sites


def describe(floor):
    rows = ", ".join(f"{kind} {floor.lengths_um[kind]:.2f} um in {floor.fingers[kind]} fingers "
                     f"({floor.gate_um[kind]:.2f} um of gate, {floor.plain[kind]} plain)"
                     for kind in KINDS)
    return f"{floor.cell}: floor {floor.sites} sites, {floor.area_um2:.2f} um2, set by {floor.half}; {rows}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wardedrows.area",
                                     description="width floor of each cell, from its CDL and the rule table")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--cells-dir", type=Path, default=ROOT / "cells")
    parser.add_argument("--reports", type=Path, default=ROOT / "build" / "reports")
    options = parser.parse_args(argv)

    try:
        template = Template.load()
        for name in options.cells:
            floor = cell_floor(name, options.cells_dir, template)
            print(describe(floor))

            report = options.reports / f"{name}.json"
            sites = built_sites(report, name)
            if sites is None:
                print(f"{name}: no build report at {report}")
            elif sites < floor.sites:
                raise AreaError(f"{report}: {name} is built on {sites} sites, under its floor of "
                                f"{floor.sites}")
            else:
                print(f"{name}: built {sites} sites against the floor of {floor.sites}")

            if name == "sdffv_1":
                target_sites = math.floor(SDFFV_1_AREA_TARGET_UM2 * 1e6 / (template.site * template.height))
                print(f"{name}: area target {SDFFV_1_AREA_TARGET_UM2} um2 ({target_sites} sites) against "
                      f"the floor of {floor.area_um2:.2f} um2 ({floor.sites} sites), "
                      f"{floor.area_um2 / SDFFV_1_AREA_TARGET_UM2:.2f} times the target")
    except (AreaError, NetlistError, TemplateError) as error:
        print(f"area: FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
