import json
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from wardedrows import tiles
from wardedrows.build import BuildError, build
from wardedrows.netlist import read_cdl
from wardedrows.placement import PlacementError
from wardedrows.record import RecordError, load
from wardedrows.template import ROOT, Template

CASES = ROOT / "tests" / "cases" / "tiles"


@pytest.fixture(scope="module")
def template():
    return Template.load()


def record_with(tmp_path, text):
    path = tmp_path / "sdlat_1.yaml"
    path.write_text(text)
    return load(path, "sdlat_1")


# RECORD

def test_tiles_of_the_record(tmp_path):
    record = load(CASES / "sdlat_1.yaml", "sdlat_1")
    subckt = read_cdl(CASES / "sdlat_1.cdl", "sdlat_1")
    found = tiles.read_tiles(record, subckt)
    assert [tile.name for tile in found] == ["mux", "clock", "latch"]
    assert tiles.tile_nets(found, subckt) == {"CLK": ["clock", "latch"], "ckn": ["clock", "latch"],
                                              "mx": ["latch", "mux"]}


@pytest.mark.parametrize("change, message", [
    (("  - {name: clock, groups: [clock_n, clock_p]}", "  - {name: clock, groups: [clock_n, clock_p, mux_n]}"),
     "group mux_n is in tiles mux and clock"),
    (("  - {name: clock, groups: [clock_n, clock_p]}", "  - {name: clock, groups: [clock_n]}"),
     "group clock_p is in no tile"),
    (("  - {name: clock, groups: [clock_n, clock_p]}", "  - {name: clock, groups: [clock_n, clock_p, gone_n]}"),
     "names group gone_n"),
    (("  - {name: latch, groups: [latch_n, latch_p]}", "  - {name: mux, groups: [latch_n, latch_p]}"),
     "tile mux listed twice"),
])
def test_a_wrong_tile_list_fails_naming_it(tmp_path, change, message):
    text = (CASES / "sdlat_1.yaml").read_text().replace(*change)
    record = record_with(tmp_path, text)
    with pytest.raises(tiles.TileError, match=message):
        tiles.read_tiles(record, read_cdl(CASES / "sdlat_1.cdl", "sdlat_1"))


def test_a_floorplan_must_name_every_tile_once(tmp_path):
    text = (CASES / "sdlat_1.yaml").read_text() + "floorplan: [mux, latch]\n"
    record = record_with(tmp_path, text)
    with pytest.raises(tiles.TileError, match="must name every tile once"):
        tiles.read_tiles(record, read_cdl(CASES / "sdlat_1.cdl", "sdlat_1"))


@pytest.mark.parametrize("extra, message", [
    ("floorplan: mux\n", "the floorplan must list tile names"),
    ("tiles: []\n", "tiles must be a list"),
])
def test_a_garbled_tile_key_fails(tmp_path, extra, message):
    text = (CASES / "sdlat_1.yaml").read_text()
    if extra.startswith("tiles"):
        text = text.split("tiles:")[0] + extra
    else:
        text += extra
    with pytest.raises(RecordError, match=message):
        record_with(tmp_path, text)


def test_a_split_group_gives_its_whole_and_reason(tmp_path):
    text = (CASES / "sdlat_1.yaml").read_text().replace(
        "{name: clock_n, kind: nmos, devices: [MNC1]}", "{name: clock_n, kind: nmos, devices: [MNC1], part_of: x}")
    with pytest.raises(RecordError, match="gives both part_of and reason"):
        record_with(tmp_path, text)


# ORDER AND ROWS

def fake(names):
    return [tiles.Tile(name, [], []) for name in names]


@pytest.mark.parametrize("names", [["a", "b", "c", "d"], ["d", "c", "b", "a"]])
def test_the_order_keeps_joins_short_in_either_listing(template, names):
    # a-b and c-d are joined twice, b-c once: any other order puts three or more joins over a boundary
    nets = {"n1": ["a", "b"], "n2": ["a", "b"], "n3": ["c", "d"], "n4": ["c", "d"], "n5": ["b", "c"]}
    order = tiles.order_tiles("cell", fake(names), nets, [], template, tiles.join_rows(template))
    assert order.stats["status"] == "OPTIMAL"
    assert order.tiles in (["a", "b", "c", "d"], ["d", "c", "b", "a"])
    assert max(order.loads) == 2


@pytest.mark.parametrize("pair", [("a", "b"), ("b", "a")])
def test_tiles_of_two_copies_are_kept_apart(template, pair):
    nets = {"n1": ["a", "b"], "n2": ["b", "c"]}
    order = tiles.order_tiles("cell", fake(["a", "b", "c"]), nets, [tuple(sorted(pair))], template,
                              tiles.join_rows(template))
    assert abs(order.tiles.index("a") - order.tiles.index("b")) >= 2


def test_the_copy_pairs_come_from_the_storage_diffusions():
    record = load(ROOT / "cells" / "sdffv_1.yaml", "sdffv_1")
    subckt = read_cdl(ROOT / "cells" / "sdffv_1.cdl", "sdffv_1")
    found = tiles.read_tiles(record, subckt)
    assert tiles.copy_pairs(found, subckt, record.copies) == [("la", "lb"), ("la", "ph2"), ("lb", "ph2")]


def test_joins_on_one_row_keep_a_tile_between_them():
    rows = [100, 200]
    assert tiles.assign_tracks({"a": (0, 1), "b": (2, 3)}, rows) == {"a": 100, "b": 200}
    assert tiles.assign_tracks({"a": (0, 1), "b": (3, 4)}, rows) == {"a": 100, "b": 100}
    with pytest.raises(PlacementError, match="no Metal3 row is free for net c"):
        tiles.assign_tracks({"a": (0, 1), "b": (0, 2), "c": (1, 2)}, rows)


def test_join_rows_leave_a_grid_row_above_and_below(template):
    rows = tiles.join_rows(template)
    assert min(rows) == 2 * template.track and max(rows) == template.height - 2 * template.track
    assert len(rows) == template.height_tracks - 3


def test_more_joins_at_a_tile_than_rows_fail_before_any_routing(tmp_path, template):
    rows = len(tiles.join_rows(template))
    assert rows < 17
    with pytest.raises(BuildError) as error:
        build("busy_1", out=tmp_path, cdl=CASES / "busy_1.cdl", record=CASES / "busy_1.yaml")
    message = str(error.value)
    assert "17 joins pass over tile a" in message and f"{rows} Metal3 rows" in message
    assert all(f"n{k}" in message for k in range(17))
    assert not (tmp_path / "tiles").exists()
    assert not (tmp_path / "gds" / "busy_1.gds").exists()


def test_one_row_fewer_than_the_joins_fails_at_a_fixed_floorplan(template):
    nets = {f"n{k}": ["a", "b"] for k in range(3)}
    rows = tiles.join_rows(template)
    tiles.order_tiles("cell", fake(["a", "b"]), nets, [], template, rows[:3], floorplan=["a", "b"])
    with pytest.raises(PlacementError, match="3 joins pass over tile a"):
        tiles.order_tiles("cell", fake(["a", "b"]), nets, [], template, rows[:2], floorplan=["a", "b"])


# KEPT ROUTES

def build_copy(package, out, name="sdlat_1"):
    """Build the case in a fresh process from a copy of the package, one tile at a time."""
    code = ("import json, sys; from wardedrows.build import build; "
            f"r = build({name!r}, out={str(out)!r}, cdl={str(CASES / (name + '.cdl'))!r}, "
            f"record={str(CASES / (name + '.yaml'))!r}, workers=1); "
            "print(json.dumps([[t['tile'], t['routed'], t['reused']] for t in r['tiles']]))")
    result = subprocess.run([sys.executable, "-c", code], cwd=package, capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin", "PYTHONPATH": str(package)}, timeout=900)
    assert result.returncode == 0, result.stderr[-2000:]
    return json.loads(result.stdout.strip().splitlines()[-1])


@pytest.fixture
def first_build(shared):
    """sdlat_1 built once in a run from a copy of the package, with the tiles of its report."""
    def make(folder):
        package = folder / "src"
        shutil.copytree(ROOT / "wardedrows", package / "wardedrows", ignore=shutil.ignore_patterns("__pycache__"))
        shutil.copytree(ROOT / "rules", package / "rules")
        tiles = build_copy(package, folder / "build")
        (folder / "tiles.json").write_text(json.dumps(tiles))

    folder = shared("tiled-sdlat_1", make)
    return folder, json.loads((folder / "tiles.json").read_text())


def test_kept_routes_are_reused_until_a_router_source_changes(tmp_path, first_build):
    folder, first = first_build
    shutil.copytree(folder, tmp_path / "copy")
    package = tmp_path / "copy" / "src"
    out = tmp_path / "copy" / "build"

    assert all(routed >= 1 and reused == 0 for _, routed, reused in first)
    gds = (out / "gds" / "sdlat_1.gds").read_bytes()

    again = build_copy(package, out)
    assert [(name, routed) for name, routed, _ in again] == [(name, 0) for name, _, _ in first]
    assert all(reused >= 1 for _, _, reused in again)

    solve = package / "wardedrows" / "route" / "solve.py"
    solve.write_text(solve.read_text() + "\n# a changed router source\n")
    changed = build_copy(package, out)
    assert all(routed >= 1 and reused == 0 for _, routed, reused in changed)
    assert (out / "gds" / "sdlat_1.gds").stat().st_size == len(gds)


def test_a_cached_entry_is_written_whole(tmp_path):
    cache = tiles.Cache(tmp_path)
    cache.put("route", "k", {"result": "sat"})
    assert cache.get("route", "k") == {"result": "sat"}
    assert cache.get("route", "other") is None
    assert sorted(p.name for p in tmp_path.iterdir()) == ["route-k.pickle"]


# THE TILED CASE

def test_the_tiled_case_builds_and_passes_the_recheck_and_the_ring_check(first_build):
    from wardedrows.checks.rings import check as check_rings
    out = first_build[0] / "build"
    report = json.loads((out / "reports" / "sdlat_1.json").read_text())
    assert [t["tile"] for t in report["tiles"]] == report["order"]["tiles"]
    assert report["width_sites"] == sum(t["width_sites"] for t in report["tiles"])
    assert set(report["order"]["metal3_rows_um"]) == {"CLK", "ckn", "mx"}
    claims = json.loads((out / "claims" / "sdlat_1.json").read_text())
    assert set(claims["metal"]["Metal3"]) == {"CLK", "ckn", "mx"}
    assert report["floor"]["sites"] <= report["width_sites"]

    # The ring check names the devices through nets that only the Metal3 joins make whole.
    rings = check_rings(out / "gds" / "sdlat_1.gds", "sdlat_1", CASES / "sdlat_1.cdl", CASES / "sdlat_1.yaml")
    assert len(rings.rings) == 6 and not rings.failed
