import itertools
import json
import time
from dataclasses import replace
from pathlib import Path

from wardedrows.layout import layout_cell
from wardedrows.draw import write_gds
from wardedrows.enumerate import compare, place_bruteforce
from wardedrows.lef import cell_lef, site_lef, write
from wardedrows.netlist import read_cdl
from wardedrows.record import RecordError
from wardedrows.record import load as load_record
from wardedrows.place import place_cpsat, row_lengths
from wardedrows.route import LAYERS, RoutingError, RoutingLimit, Settings, route
from wardedrows.template import ROOT, Template

SEED = 1
MAX_CONFLICTS = 100_000
Z3_RLIMIT = 100_000_000         # z3 resource count for one routing attempt, over all its solver calls
Z3_ROUNDS = 400                # solver calls of one attempt, each adding cuts
MAX_PLACEMENTS = 3             # least-width placements from CP-SAT, each with its row mirrors
MAX_EXTRA_SITES = 2            # the placements again on up to this many more sites
MAX_ATTEMPTS = 40
BRUTE_FORCE_DEVICES = 6


class BuildError(Exception):
    pass


def mirror(group):
    devices = [replace(placed, flipped=not placed.flipped, left=placed.right, right=placed.left)
               for placed in reversed(group.devices)]
    return replace(group, devices=devices, gaps=list(reversed(group.gaps)))


def mirror_choices(placement):
    """Every combination of rows mirrored end to end; a mirrored row keeps its width and breaks."""
    groups = placement.groups
    for pattern in itertools.product((False, True), repeat=len(groups)):
        yield pattern, replace(placement, groups=[mirror(g) if flip else g for g, flip in zip(groups, pattern)])


def attempts(subckt, groups, template, first):
    """Placements to route, in order: each least-width placement with every row mirror, the
    whole list again one site wider, up to the stated counts. Further placements are asked of
    CP-SAT only when the earlier ones have been tried."""
    pitches, widths = template.pitches(), template.max_width_um()
    placements = [first]

    def placement(number):
        while len(placements) <= number and len(placements) < MAX_PLACEMENTS and placements[-1] is not None:
            placements.append(place_cpsat(subckt, groups, pitches, widths, seed=SEED,
                                          max_conflicts=MAX_CONFLICTS, bound=first.stats["objective"],
                                          exclude=[p for p in placements if p is not None]))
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


def read_cell(name, root, cdl=None, record=None):
    cdl = Path(cdl) if cdl else root / "cells" / f"{name}.cdl"
    record = Path(record) if record else cdl.with_suffix(".yaml")
    try:
        return read_cdl(cdl, name), load_record(record, name), cdl
    except RecordError as error:
        raise BuildError(str(error)) from None


def metal_claims(cell):
    claims = {layer: {} for layer in (*LAYERS, "Via2", "Metal3")}
    for shape in cell.shapes:
        if shape.layer in claims and shape.purpose == "drawing":
            if shape.net is None:
                raise BuildError(f"{cell.name}: {shape.layer} shape {shape.box} ({shape.role}) has no net")
            claims[shape.layer].setdefault(shape.net, []).append([v / 1000 for v in shape.box])
    return {layer: dict(sorted(nets.items())) for layer, nets in claims.items()}


def build(name, root=ROOT, out=None, cdl=None, record=None, guided=True):
    started = time.perf_counter()
    root = Path(root)
    out = Path(out) if out else root / "build"
    template = Template.load()
    subckt, record, cdl = read_cell(name, root, cdl, record)
    for device in subckt.devices:
        if round(device.l_um * 1000) < template.min_length[device.kind]:
            raise BuildError(f"{cdl}: {device.name} is shorter than its gate length rule")
        if device.model != template.model[device.kind]:
            raise BuildError(f"{cdl}: {device.name} uses {device.model}")

    # PLACE
    pitches, widths = template.pitches(), template.max_width_um()
    placement = place_cpsat(subckt, record.groups, pitches, widths, seed=SEED, max_conflicts=MAX_CONFLICTS)
    rows = row_lengths(placement, pitches)
    report = {"cell": name, "devices": len(subckt.devices), "placement": placement.stats,
              "width_sites": placement.width_sites, "breaks": placement.breaks,
              "rows_um": {kind: value / 1000 for kind, value in sorted(rows.items())},
              "least_sites": -(-max(rows.values()) // pitches.site)}
    if report["least_sites"] != placement.width_sites:
        raise BuildError(f"{name}: CP-SAT gives {placement.width_sites} sites but its rows need "
                         f"{report['least_sites']} ({report['rows_um']} um)")
    fingers = sum(len(group.devices) for group in placement.groups)
    report["fingers"] = fingers
    if fingers <= BRUTE_FORCE_DEVICES:
        brute = place_bruteforce(subckt, record.groups, pitches, widths, max_devices=BRUTE_FORCE_DEVICES)
        compare(placement, brute)
        report["brute_force"] = {"width_sites": brute.width_sites, "breaks": brute.breaks,
                                 "candidates": brute.stats.get("candidates")}

    # ROUTE
    cell, routing, tried = None, None, []
    for attempt, candidate_placement in attempts(subckt, record.groups, template, placement):
        candidate = layout_cell(template, name, candidate_placement, subckt.ports)
        try:
            routing = route(template, candidate, attempt["width_sites"],
                            Settings(rlimit=Z3_RLIMIT, rounds=Z3_ROUNDS, guided=guided))
        except RoutingLimit as error:
            tried.append(dict(attempt, **error.stats))
            report["attempts"] = tried
            raise BuildError(f"{name}: {error}; attempts: {describe(tried)}")
        except RoutingError as error:
            if not error.stats:
                raise BuildError(f"{name}: {error}")
            tried.append(dict(attempt, **error.stats))
            continue
        tried.append(dict(attempt, **routing["stats"]))
        cell = candidate
        break
    report["attempts"] = tried
    if cell is None:
        raise BuildError(f"{name}: no attempt routes: {describe(tried)}")
    cell.probes = list(record.probes)
    report["width_sites"] = cell.width // template.site
    report["extra_sites"] = report["width_sites"] - report["least_sites"]
    report["routing"] = routing["stats"]
    report["pins"] = routing["pins"]
    report["route_elements"] = routing["elements"]
    report["z3_totals"] = {key: sum(a.get(key, 0) for a in tried) for key in ("conflicts", "decisions", "rlimit_count")}

    gds = out / "gds" / f"{name}.gds"
    claims_path = out / "claims" / f"{name}.json"
    cell.claims["assumed_rules"] = template.assumed_rules()
    cell.claims["width_sites"] = report["width_sites"]
    cell.claims["metal"] = metal_claims(cell)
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
    write(out / "lef" / f"{name}.lef", cell_lef(template, cell, subckt.ports, record.outputs))
    write(out / "lef" / "wardedrows_site.lef", site_lef(template))

    report["width_um"] = cell.width / 1000
    report["height_um"] = cell.height / 1000
    report["area_um2"] = round(cell.width * cell.height / 1e6, 4)
    report["height_tracks"] = template.height_tracks
    report["stack_um"] = template.stack / 1000
    report["wall_time"] = round(time.perf_counter() - started, 3)
    reports = out / "reports"
    reports.mkdir(parents=True, exist_ok=True)
    (reports / f"{name}.json").write_text(json.dumps(report, indent=1) + "\n")
    return report


def describe(tried):
    return "; ".join(f"placement {a['placement']} mirrored {a['mirrored'] or 'none'} on {a['width_sites']} sites: "
                     f"{a.get('result')}" for a in tried)
