import json
import time
from pathlib import Path

from wardedrows.area import SDFFV_1_AREA_TARGET_UM2, width_floor
from wardedrows.layout import layout_cell
from wardedrows.draw import write_gds
from wardedrows.enumerate import compare, place_bruteforce
from wardedrows.lef import cell_lef, site_lef, write
from wardedrows.netlist import read_cdl
from wardedrows.record import RecordError
from wardedrows.record import load as load_record
from wardedrows.place import place_cpsat, row_lengths
from wardedrows.placement import PlacementError, attempts, describe
from wardedrows import tiles as tiling
from wardedrows.route import LAYERS, RoutingError, RoutingLimit, Settings, route
from wardedrows.template import ROOT, Template

SEED = 1
MAX_CONFLICTS = 100_000
Z3_RLIMIT = 100_000_000         # z3 resource count for one routing attempt, over all its solver calls
TILE_RLIMIT = 200_000_000       # the same for one tile, which routes in a process of its own
Z3_ROUNDS = 400                # solver calls of one attempt, each adding cuts
BRUTE_FORCE_DEVICES = 6


class BuildError(Exception):
    pass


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


def build(name, root=ROOT, out=None, cdl=None, record=None, guided=True, workers=None):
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

    if record.tiles:
        cell, report = build_tiled(name, template, subckt, record, out, workers)
    else:
        cell, report = build_single(name, template, subckt, record, guided)
    cell.probes = list(record.probes)
    report["width_sites"] = cell.width // template.site
    report["extra_sites"] = report["width_sites"] - report["least_sites"]
    floor = width_floor(subckt, template)
    report["floor"] = {"sites": floor.sites, "area_um2": floor.area_um2, "set_by": floor.half,
                       "sites_over_floor": report["width_sites"] - floor.sites}
    if name == "sdffv_1":
        report["floor"]["target_um2"] = SDFFV_1_AREA_TARGET_UM2
    draw_and_check(name, template, cell, subckt, record, out)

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


def build_single(name, template, subckt, record, guided):
    """One group pair (or several side by side per half), placed and routed as a whole."""
    # PLACE
    pitches, widths = template.pitches(), template.max_width_um()

    def place(bound=None, exclude=()):
        return place_cpsat(subckt, record.groups, pitches, widths, seed=SEED, max_conflicts=MAX_CONFLICTS,
                           bound=bound, exclude=exclude)

    placement = place()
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
    for attempt, candidate_placement in attempts(place, placement):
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
    report["routing"] = routing["stats"]
    report["pins"] = routing["pins"]
    report["route_elements"] = routing["elements"]
    report["z3_totals"] = {key: sum(a.get(key, 0) for a in tried) for key in ("conflicts", "decisions", "rlimit_count")}
    return cell, report


def build_tiled(name, template, subckt, record, out, workers):
    """A row of tiles: the order and the band track of every join first, then each tile placed and
    routed in its own process, then the tiles side by side with their joins."""
    try:
        tiles = tiling.read_tiles(record, subckt)
        nets = tiling.tile_nets(tiles, subckt)
        tracks = tiling.join_rows(template)
        order = tiling.order_tiles(name, tiles, nets, tiling.copy_pairs(tiles, subckt, record.copies), template,
                                   tracks, record.floorplan, seed=SEED, max_conflicts=MAX_CONFLICTS)
    except (tiling.TileError, PlacementError) as error:
        raise BuildError(str(error)) from None
    settings = {"seed": SEED, "max_conflicts": MAX_CONFLICTS, "placer": {"blocks": True, "labelled": sorted(record.probes)},
                "router": {"rlimit": TILE_RLIMIT, "rounds": Z3_ROUNDS}}
    jobs = tiling.tile_jobs(name, tiles, subckt, order, out / "tiles" / name, settings)
    try:
        built = tiling.run_jobs(jobs, workers or tiling.workers_available())
    except tiling.TileError as error:
        raise BuildError(str(error)) from None
    cell = tiling.assemble(template, name, subckt.ports, order, built, order.tracks)
    reports = [report for _, report in built]
    report = {"cell": name, "devices": len(subckt.devices), "tiles": reports,
              "order": {"tiles": order.tiles, "loads": order.loads, "stats": order.stats,
                        "metal3_rows_um": {net: y / 1000 for net, y in sorted(order.tracks.items())}},
              "least_sites": sum(r["least_sites"] for r in reports),
              "fingers": sum(r["fingers"] for r in reports),
              "routed_tiles": sum(1 for r in reports if r["routed"]),
              "reused_tiles": sum(1 for r in reports if not r["routed"])}
    return cell, report


def draw_and_check(name, template, cell, subckt, record, out):
    gds = out / "gds" / f"{name}.gds"
    claims_path = out / "claims" / f"{name}.json"
    cell.claims["assumed_rules"] = template.assumed_rules()
    cell.claims["width_sites"] = cell.width // template.site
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
