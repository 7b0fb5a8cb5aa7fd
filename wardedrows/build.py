import itertools
import json
from dataclasses import replace
from pathlib import Path

import yaml

from wardedrows.cell import layout_cell
from wardedrows.draw import write_gds
from wardedrows.enumerate import compare, place_bruteforce
from wardedrows.lef import cell_lef, site_lef, write
from wardedrows.netlist import read_cdl
from wardedrows.place import place_cpsat, row_lengths
from wardedrows.route import RoutingError, route
from wardedrows.template import ROOT, Template

SEED = 1
MAX_CONFLICTS = 100_000
Z3_RLIMIT = 20_000_000
BRUTE_FORCE_DEVICES = 6


class BuildError(Exception):
    pass


def read_record(path):
    try:
        record = yaml.safe_load(Path(path).read_text())
    except FileNotFoundError:
        raise BuildError(f"{path}: cell record not found")
    except yaml.YAMLError as error:
        raise BuildError(f"{path}: not valid YAML ({error})")
    for key in ("function", "outputs", "groups"):
        if not isinstance(record, dict) or key not in record:
            raise BuildError(f"{path}: missing {key}")
    for group in record["groups"]:
        if not isinstance(group, dict) or not {"name", "kind", "devices"} <= set(group):
            raise BuildError(f"{path}: group {group} needs name, kind and devices")
    return record


def mirror(group):
    devices = [replace(placed, flipped=not placed.flipped, left=placed.right, right=placed.left)
               for placed in reversed(group.devices)]
    return replace(group, devices=devices, gaps=list(reversed(group.gaps)))


def mirror_choices(placement):
    """Every combination of rows mirrored end to end; a mirrored row keeps its width and breaks."""
    groups = placement.groups
    for pattern in itertools.product((False, True), repeat=len(groups)):
        yield replace(placement, groups=[mirror(g) if flip else g for g, flip in zip(groups, pattern)])


def build(name, root=ROOT, out=None):
    root = Path(root)
    out = Path(out) if out else root / "build"
    template = Template.load()
    subckt = read_cdl(root / "cells" / f"{name}.cdl", name)
    record = read_record(root / "cells" / f"{name}.yaml")
    for device in subckt.devices:
        if round(device.l_um * 1000) < template.min_length[device.kind]:
            raise BuildError(f"cells/{name}.cdl: {device.name} is shorter than its gate length rule")
        if device.model != template.model[device.kind]:
            raise BuildError(f"cells/{name}.cdl: {device.name} uses {device.model}")

    # PLACE
    pitches, widths = template.pitches(), template.max_width_um()
    placement = place_cpsat(subckt, record["groups"], pitches, widths, seed=SEED, max_conflicts=MAX_CONFLICTS)
    rows = row_lengths(placement, pitches)
    report = {"cell": name, "placement": placement.stats, "width_sites": placement.width_sites,
              "breaks": placement.breaks, "rows_um": {kind: value / 1000 for kind, value in sorted(rows.items())},
              "least_sites": -(-max(rows.values()) // pitches.site)}
    if report["least_sites"] != placement.width_sites:
        raise BuildError(f"{name}: CP-SAT gives {placement.width_sites} sites but its rows need "
                         f"{report['least_sites']} ({report['rows_um']} um)")
    fingers = sum(len(group.devices) for group in placement.groups)
    if fingers <= BRUTE_FORCE_DEVICES:
        brute = place_bruteforce(subckt, record["groups"], pitches, widths, max_devices=BRUTE_FORCE_DEVICES)
        compare(placement, brute)
        report["brute_force"] = {"width_sites": brute.width_sites, "breaks": brute.breaks,
                                 "candidates": brute.stats.get("candidates")}

    # ROUTE AND DRAW
    cell, routing, tries = None, None, []
    for mirrored in mirror_choices(placement):
        candidate = layout_cell(template, name, mirrored, subckt.ports)
        try:
            routing = route(template, candidate, placement.width_sites, rlimit=Z3_RLIMIT)
        except RoutingError as error:
            if "returned unsat" not in str(error):
                raise
            tries.append(str(error))
            continue
        cell = candidate
        break
    if cell is None:
        raise BuildError(f"{name}: no mirror of the placed rows routes: {'; '.join(tries)}")
    cell.probes = list(record.get("probes") or [])
    report["mirrors_tried"] = len(tries) + 1
    report["routing"] = routing["stats"]
    report["columns"] = {net: x / 1000 for net, x in routing["columns"].items()}

    gds = out / "gds" / f"{name}.gds"
    claims_path = out / "claims" / f"{name}.json"
    cell.claims["assumed_rules"] = template.assumed_rules()
    claims_path.parent.mkdir(parents=True, exist_ok=True)
    outputs = [gds, claims_path]
    try:
        write_gds(template, cell, subckt.ports, gds)
        claims_path.write_text(json.dumps(cell.claims, indent=1) + "\n")

        # RE-CHECK ON THE POLYGONS
        from wardedrows.checks.recheck import recheck
        findings = recheck(gds, claims_path, template.rules)
        if findings:
            listing = "; ".join(f"{f.rule} {f.measured_um} < {f.limit_um} at {f.where}" for f in findings[:10])
            raise BuildError(f"{name}: the drawn polygons break the solvers' assumptions: {listing}")
    except BaseException:
        for path in outputs:
            path.unlink(missing_ok=True)
        raise

    # VIEWS
    write(out / "lef" / f"{name}.lef", cell_lef(template, cell, subckt.ports, record["outputs"]))
    write(out / "lef" / "wardedrows_site.lef", site_lef(template))

    report["width_um"] = cell.width / 1000
    report["height_um"] = cell.height / 1000
    report["area_um2"] = round(cell.width * cell.height / 1e6, 4)
    report["height_tracks"] = template.height_tracks
    report["stack_um"] = template.stack / 1000
    reports = out / "reports"
    reports.mkdir(parents=True, exist_ok=True)
    (reports / f"{name}.json").write_text(json.dumps(report, indent=1) + "\n")
    return report
