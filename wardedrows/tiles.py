import hashlib
import json
import os
import pickle
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass, field, replace
from multiprocessing import get_context
from pathlib import Path

from ortools.sat.python import cp_model

from wardedrows.cell import SUPPLY, CellGeometry, Terminal
from wardedrows.layout import draw_outline, layout_cell
from wardedrows.netlist import Subckt
from wardedrows.placement import PlacementError, attempts, describe

SOURCES = {
    "placer": ("place.py", "placement.py", "netlist.py", "template.py"),
    "router": ("route/__init__.py", "route/errors.py", "route/grid.py", "route/guide.py", "route/model.py",
               "route/problem.py", "route/shapes.py", "route/solve.py", "route/trim.py", "tiles.py", "template.py",
               "cell.py"),
}
OUTLINE_ROLES = ("outline", "well", "rail")


class TileError(Exception):
    pass


@dataclass
class Tile:
    name: str
    groups: list                # group mappings of the cell record, in the record's order
    devices: list               # device names


@dataclass
class Order:
    tiles: list                 # tile names, left to right
    spans: dict                 # net -> (first, last) position of the tiles it joins
    loads: list                 # nets over each boundary between neighbouring tiles
    tracks: dict                # net -> Metal3 row (y in nm) that carries it from tile to tile
    stats: dict = field(default_factory=dict)


# TILES OF THE RECORD

def read_tiles(record, subckt: Subckt):
    """The record's tiles, each with its groups; every group is in exactly one tile."""
    groups = {group["name"]: group for group in record.groups}
    owner = {}
    tiles = []
    for entry in record.tiles:
        name = entry["name"]
        if any(tile.name == name for tile in tiles):
            raise TileError(f"{record.path}: tile {name} listed twice")
        members = []
        for group_name in entry["groups"]:
            if group_name not in groups:
                raise TileError(f"{record.path}: tile {name} names group {group_name}, which the record lacks")
            if group_name in owner:
                raise TileError(f"{record.path}: group {group_name} is in tiles {owner[group_name]} and {name}")
            owner[group_name] = name
            members.append(groups[group_name])
        devices = [device for group in members for device in group["devices"]]
        tiles.append(Tile(name, members, devices))
    missing = [name for name in groups if name not in owner]
    if missing:
        raise TileError(f"{record.path}: group {missing[0]} is in no tile")
    if record.floorplan:
        names = [tile.name for tile in tiles]
        if sorted(record.floorplan) != sorted(names):
            raise TileError(f"{record.path}: the floorplan {record.floorplan} must name every tile once ({names})")
    return tiles


def tile_nets(tiles, subckt: Subckt):
    """Every signal net with a terminal in two or more tiles, and the tiles that hold it."""
    owner = {device: tile.name for tile in tiles for device in tile.devices}
    holding = {}
    for device in subckt.devices:
        for net in (device.gate, device.drain, device.source):
            if net not in SUPPLY.values():
                holding.setdefault(net, set()).add(owner[device.name])
    return {net: sorted(names) for net, names in sorted(holding.items()) if len(names) > 1}


def join_rows(template):
    """Metal3 rows that may carry a join, the middle band first. A row needs a grid row above and
    below it, because the Metal2 pin under a Via2 runs on past it both ways for its endcap."""
    t = template
    rows = t.tracks()[2:-2]
    centre = (t.nmos_gate_y + t.pmos_gate_y) / 2
    return sorted(rows, key=lambda y: (abs(y - centre), y))


# ORDER OF THE TILES

def copy_pairs(tiles, subckt, copies):
    """Pairs of tiles that hold diffusions of different copies of one bit."""
    owner = {device: tile.name for tile in tiles for device in tile.devices}
    pairs = set()
    for nets in copies:
        holders = {}
        for device in subckt.devices:
            for net in (device.drain, device.source):
                if net in nets:
                    holders.setdefault(net, set()).add(owner[device.name])
        for first in nets:
            for second in nets:
                if first < second:
                    for a in holders.get(first, ()):
                        for b in holders.get(second, ()):
                            if a != b:
                                pairs.add(tuple(sorted((a, b))))
    return sorted(pairs)


def order_tiles(cell, tiles, nets, pairs, template, tracks, floorplan=None, seed=1, max_conflicts=100_000):
    """Tiles left to right with the fewest nets over any boundary, then the fewest in all, keeping
    tiles of different copies apart where neighbouring tiles alone could not. A fixed floorplan is
    taken as it is. More joins at one tile than Metal3 rows is a placement failure."""
    names = [tile.name for tile in tiles]
    apart = 2 * min(template.margin.values()) < template.copy_spacing
    if floorplan:
        order = list(floorplan)
        stats = {"status": "floorplan"}
    else:
        order, stats = _solve_order(cell, names, nets, pairs if apart else [], seed, max_conflicts)
    position = {name: index for index, name in enumerate(order)}
    spans = {net: (min(position[t] for t in held), max(position[t] for t in held)) for net, held in nets.items()}
    loads = [sum(1 for first, last in spans.values() if first <= b < last) for b in range(len(order) - 1)]
    for index, name in enumerate(order):
        over = sorted(net for net, (first, last) in spans.items() if first <= index <= last + 1)
        if len(over) > len(tracks):
            raise PlacementError(f"{cell}: {len(over)} joins pass over tile {name} or end beside it "
                                 f"({', '.join(over)}), but a tile has {len(tracks)} Metal3 rows")
    return Order(order, spans, loads, assign_tracks(spans, tracks), stats)


def _solve_order(cell, names, nets, pairs, seed, max_conflicts):
    count = len(names)
    model = cp_model.CpModel()
    position = {name: model.new_int_var(0, count - 1, f"at_{name}") for name in names}
    model.add_all_different(position.values())
    for a, b in pairs:
        gap = model.new_int_var(0, count, f"gap_{a}_{b}")
        model.add_abs_equality(gap, position[a] - position[b])
        model.add(gap >= 2)

    over = {b: [] for b in range(count - 1)}
    for net, held in nets.items():
        first = model.new_int_var(0, count - 1, f"first_{net}")
        last = model.new_int_var(0, count - 1, f"last_{net}")
        model.add_min_equality(first, [position[t] for t in held])
        model.add_max_equality(last, [position[t] for t in held])
        for b in range(count - 1):
            started = model.new_bool_var("")
            going = model.new_bool_var("")
            model.add(first <= b).only_enforce_if(started)
            model.add(first > b).only_enforce_if(~started)
            model.add(last >= b + 1).only_enforce_if(going)
            model.add(last < b + 1).only_enforce_if(~going)
            crossing = model.new_bool_var("")
            model.add_bool_and([started, going]).only_enforce_if(crossing)
            model.add_bool_or([~started, ~going]).only_enforce_if(~crossing)
            over[b].append(crossing)
    most = model.new_int_var(0, len(nets), "most")
    for b in over:
        model.add(most >= sum(over[b]))
    total = sum(sum(terms) for terms in over.values())
    model.minimize(most * (len(nets) * count + 1) + total)
    # The first listed tile goes left of the last one, so a mirrored order is never a second optimum.
    if count > 1:
        model.add(position[names[0]] < position[names[-1]])

    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = seed
    solver.parameters.max_number_of_conflicts = max_conflicts
    started = time.perf_counter()
    status = solver.solve(model)
    stats = {"status": solver.status_name(status), "conflicts": solver.num_conflicts,
             "branches": solver.num_branches, "wall_time": round(time.perf_counter() - started, 3)}
    if status == cp_model.INFEASIBLE:
        raise PlacementError(f"{cell}: no order of the tiles keeps the copies apart")
    if status != cp_model.OPTIMAL:
        raise PlacementError(f"{cell}: CP-SAT tile order ended {stats['status']} after {stats['conflicts']} "
                             f"conflicts, not OPTIMAL")
    stats["most"] = solver.value(most)
    return sorted(names, key=lambda name: solver.value(position[name])), stats


def assign_tracks(spans, tracks):
    """One Metal3 row a net from its first tile to its last. Two joins on one row keep a tile
    between them, because each may end on a pin next to its tile's edge. Nets are taken by their
    first tile, and each gets the first row in the given order that is free over its tiles and the
    next one, which needs no more rows than the most joins that meet one tile."""
    taken = {}
    chosen = {}
    for net, (first, last) in sorted(spans.items(), key=lambda item: (item[1], item[0])):
        for y in tracks:
            if all(taken.get((y, tile)) is None for tile in range(first, last + 2)):
                chosen[net] = y
                for tile in range(first, last + 2):
                    taken[y, tile] = net
                break
        else:
            raise PlacementError(f"no Metal3 row is free for net {net} over tiles {first} to {last}")
    return chosen


# ONE TILE

@dataclass
class TileJob:
    cell: str
    tile: Tile
    subckt: Subckt              # the tile's own devices; ports are the pins it must draw
    joins: dict                 # net -> Metal3 row (nm) that its pin in this tile must run through
    cache: str
    settings: dict


def tile_jobs(cell, tiles, subckt, order, cache, settings):
    by_name = {tile.name: tile for tile in tiles}
    owner = {device: tile.name for tile in tiles for device in tile.devices}
    jobs = []
    for name in order.tiles:
        tile = by_name[name]
        devices = [device for device in subckt.devices if owner[device.name] == name]
        held = {net for device in devices for net in (device.gate, device.drain, device.source)}
        joins = {net: order.tracks[net] for net in sorted(held) if net in order.spans}
        ports = [port for port in subckt.ports if port in held and port not in joins and port not in SUPPLY.values()]
        ports += sorted(joins)
        ports += [supply for supply in ("VDD", "VSS") if supply in subckt.ports]
        # Only the tile's own probed nets bear on its placement, so only they go into its key.
        placer = dict(settings["placer"])
        if "labelled" in placer:
            placer["labelled"] = sorted(set(placer["labelled"]) & held)
        jobs.append(TileJob(cell, tile, Subckt(f"{cell}.{name}", ports, devices), joins, str(cache),
                            dict(settings, placer=placer)))
    return jobs


def tile_geometry(template, job, placement, width_sites):
    """The tile drawn on its own; each join's pin must run through its Metal3 row."""
    cell = layout_cell(template, job.subckt.name, replace(placement, width_sites=width_sites), job.subckt.ports,
                       strap=True)
    cell.joins = dict(job.joins)
    return cell


def join_columns(template, cell, joins):
    """The Metal2 column of each join's pin that covers the Via2 on its Metal3 row with an endcap
    above and below."""
    import klayout.db as db
    half = template.spine_width // 2
    reach = template.r("V2.a") // 2 + template.r("V2.c1")
    found = {}
    for net, y in sorted(joins.items()):
        metal = db.Region()
        for shape in cell.shapes:
            if shape.net == net and shape.layer == "Metal2":
                metal.insert(db.Box(*shape.box))
        metal.merge()
        for x in template.columns(cell.width // template.site):
            need = db.Region(db.Box(x - half, y - reach, x + half, y + reach))
            if (need - metal).is_empty():
                found[net] = x
                break
        else:
            raise TileError(f"{cell.name}: the pin of {net} does not run through its Metal3 row at {y / 1000} um")
    return found


def route_key(template, cell, width_sites, settings):
    fixed = sorted((shape.layer, shape.box, shape.net or "") for shape in cell.shapes
                   if shape.layer in ("Metal1", "Via1", "Metal2"))
    terminals = sorted((t.net, t.kind, t.box, t.group, t.device) for t in cell.terminals)
    return digest({"fixed": fixed, "terminals": terminals, "ports": list(cell.ports), "joins": cell.joins,
                   "width": width_sites,
                   "size": (cell.width, cell.height), "settings": settings, "inputs": inputs_digest(template),
                   "sources": sources_digest("router")})


def placement_key(template, job, settings):
    return digest({"devices": [asdict(device) for device in job.subckt.devices], "groups": job.tile.groups,
                   "ports": job.subckt.ports,
                   "settings": settings, "inputs": inputs_digest(template), "sources": sources_digest("placer")})


def digest(value):
    return hashlib.sha256(json.dumps(value, sort_keys=True, default=str).encode()).hexdigest()[:32]


def inputs_digest(template):
    return digest({"template": Path(template.path).read_text(), "rules": Path(template.rules.path).read_text()})


def sources_digest(kind):
    root = Path(__file__).resolve().parent
    return digest({name: (root / name).read_text() for name in SOURCES[kind]})


class Cache:
    """Placements and routing attempts of tiles, one file a key. A file is written whole under a
    temporary name and renamed, so a stopped build never leaves half an entry."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)

    def get(self, kind, key):
        path = self.folder / f"{kind}-{key}.pickle"
        if not path.exists():
            return None
        with path.open("rb") as stream:
            return pickle.load(stream)

    def put(self, kind, key, value):
        path = self.folder / f"{kind}-{key}.pickle"
        partial = path.with_suffix(f".{os.getpid()}.part")
        with partial.open("wb") as stream:
            pickle.dump(value, stream)
        os.replace(partial, path)


def build_tile(job):
    """Place and route one tile in this process. Returns the routed tile geometry and its report."""
    from wardedrows.place import place_cpsat
    from wardedrows.route import RoutingError, RoutingLimit, Settings, route
    from wardedrows.template import Template

    started = time.perf_counter()
    template = Template.load()
    cache = Cache(job.cache)
    settings = job.settings
    name = job.subckt.name
    pitches, widths = template.pitches(), template.max_width_um()
    key = placement_key(template, job, settings)

    def place(bound=None, exclude=()):
        wanted = digest({"key": key, "bound": bound, "exclude": [asdict(p) for p in exclude]})
        found = cache.get("place", wanted)
        if found is None:
            found = {"placement": place_cpsat(job.subckt, job.tile.groups, pitches, widths, seed=settings["seed"],
                                              max_conflicts=settings["max_conflicts"], bound=bound, exclude=exclude,
                                              **settings["placer"])}
            cache.put("place", wanted, found)
        return found["placement"]

    first = place()
    report = {"tile": job.tile.name, "fingers": sum(len(g.devices) for g in first.groups),
              "least_sites": first.width_sites, "placement": first.stats, "routed": 0, "reused": 0}
    tried = []
    for attempt, candidate in attempts(place, first):
        cell = tile_geometry(template, job, candidate, attempt["width_sites"])
        route_settings = Settings(**settings["router"])
        rkey = route_key(template, cell, attempt["width_sites"], asdict(route_settings))
        outcome = cache.get("route", rkey)
        if outcome is None:
            before = len(cell.shapes)
            try:
                routing = route(template, cell, attempt["width_sites"], route_settings)
                outcome = {"result": "sat", "routing": routing,
                           "shapes": [asdict(shape) for shape in cell.shapes[before:]]}
            except RoutingLimit as error:
                outcome = {"result": "limit", "message": str(error), "stats": error.stats}
            except RoutingError as error:
                outcome = {"result": "unsat" if error.stats else "error", "message": str(error), "stats": error.stats}
            cache.put("route", rkey, outcome)
            report["routed"] += 1
        else:
            report["reused"] += 1
            if outcome["result"] == "sat":
                for shape in outcome["shapes"]:
                    cell.add(shape["layer"], tuple(shape["box"]), shape["net"], shape["role"], shape["purpose"])
        if outcome["result"] == "sat":
            tried.append(dict(attempt, **outcome["routing"]["stats"]))
            report["joins"] = join_columns(template, cell, job.joins)
            report.update(attempts=tried, width_sites=attempt["width_sites"], routing=outcome["routing"]["stats"],
                          pins=outcome["routing"]["pins"], wall_time=round(time.perf_counter() - started, 3))
            return cell, report
        tried.append(dict(attempt, **outcome["stats"]))
        if outcome["result"] in ("limit", "error"):
            raise TileError(f"{name}: {outcome['message']}; attempts: {describe(tried)}")
    raise TileError(f"{name}: no attempt routes: {describe(tried)}")


def run_jobs(jobs, workers):
    """Each tile in its own process; the results do not depend on the number of workers."""
    if workers <= 1 or len(jobs) == 1:
        return [build_tile(job) for job in jobs]
    with ProcessPoolExecutor(max_workers=min(workers, len(jobs)), mp_context=get_context("spawn")) as pool:
        return list(pool.map(build_tile, jobs))


def workers_available():
    return len(os.sched_getaffinity(0))


# THE WHOLE CELL

def assemble(template, name, ports, order, built, tracks_used):
    """Tiles side by side, one outline over all, and the Metal2 joins between neighbouring tiles."""
    width = sum(cell.width for cell, _ in built)
    whole = CellGeometry(name, width, template.height, ports=list(ports))
    whole.claims = {"cell": name, "width_sites": width // template.site, "site_um": template.site / 1000,
                    "height_um": template.height / 1000, "shared_diffusions": [], "breaks": [], "gates": {}}
    draw_outline(template, whole)
    offset = 0
    edges = []
    for cell, _ in built:
        for shape in cell.shapes:
            if shape.role in OUTLINE_ROLES:
                continue
            x0, y0, x1, y1 = shape.box
            whole.add(shape.layer, (x0 + offset, y0, x1 + offset, y1), shape.net, shape.role, shape.purpose)
        for terminal in cell.terminals:
            x0, y0, x1, y1 = terminal.box
            whole.terminals.append(replace(terminal, box=(x0 + offset, y0, x1 + offset, y1)))
        shift = offset / 1000
        for key in ("shared_diffusions", "breaks"):
            for claim in cell.claims[key]:
                whole.claims[key].append(dict(claim, gates=[moved(box, shift) for box in claim["gates"]]))
        for device, box in cell.claims.get("gates", {}).items():
            whole.claims["gates"][device] = moved(box, shift)
        edges.append((offset, offset + cell.width))
        offset += cell.width

    # METAL3 JOINS
    r = template.r
    width = max(r("M3.a"), r("V2.a") + 2 * r("M3.c"))
    via = r("V2.a") // 2
    reach = via + r("M3.c1")
    for net, y in sorted(tracks_used.items()):
        xs = [left + report["joins"][net] for (left, _), (_, report) in zip(edges, built) if net in report["joins"]]
        for x in xs:
            whole.add("Via2", (x - via, y - via, x + via, y + via), net, "join")
        whole.add("Metal3", (min(xs) - reach, y - width // 2, max(xs) + reach, y + width // 2), net, "join")
    return whole


def moved(box, shift):
    return [round(box[0] + shift, 3), box[1], round(box[2] + shift, 3), box[3]]
