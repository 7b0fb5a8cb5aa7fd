import json
import math
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest
import yaml

from wardedrows.enumerate import compare, place_bruteforce
from wardedrows.netlist import read_cdl
from wardedrows.place import place_cpsat
from wardedrows.placement import Pitches, Placement, PlacementError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
PITCHES = Pitches(end=340, contacted=380, plain=250, broken=890,
                  margin={"nmos": 780, "pmos": 1130}, site=480)
MAX_WIDTH = {"nmos": 0.8, "pmos": 1.6}
SOLVERS = [place_cpsat, place_bruteforce]


def load(name):
    subckt = read_cdl(CASES / f"{name}.cdl", name)
    record = yaml.safe_load((CASES / f"{name}.yaml").read_text())
    return subckt, record["groups"]


def row_width(placement, pitches=PITCHES):
    halves = {"nmos": 0, "pmos": 0}
    breaks = 0
    for group in placement.groups:
        assert len(group.gaps) == len(group.devices) - 1
        for one, two, gap in zip(group.devices, group.devices[1:], group.gaps):
            assert (gap == "broken") == (one.right != two.left)
        breaks += group.gaps.count("broken")
        halves[group.kind] += (2 * pitches.end
                               + sum(round(placed.device.l_um * 1000) for placed in group.devices)
                               + sum(getattr(pitches, gap) for gap in group.gaps)
                               + 2 * pitches.margin[group.kind])
    return math.ceil(max(halves.values()) / pitches.site), breaks


def order(placement, group_name):
    group = next(group for group in placement.groups if group.name == group_name)
    return [placed.name for placed in group.devices]


# BOTH SOLVERS AGREE

def fingers(name):
    subckt, groups = load(name)
    widths = {"nmos": MAX_WIDTH["nmos"], "pmos": MAX_WIDTH["pmos"]}
    by_name = {device.name: device for device in subckt.devices}
    return sum(math.ceil(round(by_name[device].w_um / widths[group["kind"]], 9))
               for group in groups for device in group["devices"])


ALL_CASES = sorted(path.stem for path in CASES.glob("*.yaml"))
SMALL_CASES = [name for name in ALL_CASES if fingers(name) <= 6]


def test_large_cases_are_beyond_the_brute_force():
    large = [name for name in ALL_CASES if name not in SMALL_CASES]
    assert large == ["inv_4", "latch_1"]
    for name in large:
        with pytest.raises(PlacementError, match="brute-force placement stops at 6"):
            place_bruteforce(*load(name), PITCHES, MAX_WIDTH)


@pytest.mark.parametrize("name", SMALL_CASES)
def test_solvers_agree(name):
    subckt, groups = load(name)
    cpsat = place_cpsat(subckt, groups, PITCHES, MAX_WIDTH)
    brute = place_bruteforce(subckt, groups, PITCHES, MAX_WIDTH)
    compare(cpsat, brute)
    assert cpsat.stats["status"] == "OPTIMAL"
    for placement in (cpsat, brute):
        assert row_width(placement) == (placement.width_sites, placement.breaks)


@pytest.mark.parametrize("solver", SOLVERS)
def test_inv_1_by_hand(solver):
    nmos = 2 * 340 + 450 + 2 * 780             # 2690
    pmos = 2 * 340 + 400 + 2 * 1130            # 3340
    assert math.ceil(max(nmos, pmos) / 480) == 7

    placement = solver(*load("inv_1"), PITCHES, MAX_WIDTH)
    assert (placement.width_sites, placement.breaks) == (7, 0)


@pytest.mark.parametrize("solver", SOLVERS)
def test_nand2_1_by_hand(solver):
    nmos = 2 * 340 + 2 * 450 + 250 + 2 * 780   # n1 joins only MN1 and MN2, plain
    pmos = 2 * 340 + 2 * 400 + 380 + 2 * 1130  # Y or VDD shared, contacted
    assert (nmos, pmos) == (3390, 4120)
    assert math.ceil(max(nmos, pmos) / 480) == 9

    placement = solver(*load("nand2_1"), PITCHES, MAX_WIDTH)
    assert (placement.width_sites, placement.breaks) == (9, 0)
    assert [group.gaps for group in placement.groups] == [["plain"], ["contacted"]]


@pytest.mark.parametrize("solver", SOLVERS)
@pytest.mark.parametrize("width, gap", [(0.8, "plain"), (0.795, "contacted"), (0.3, "contacted")])
def test_plain_share_only_between_equal_widths(solver, width, gap):
    subckt, groups = load("nand2_1")
    subckt.devices = [replace(device, w_um=width) if device.name == "MN2" else device
                      for device in subckt.devices]
    placement = solver(subckt, groups, PITCHES, MAX_WIDTH)
    assert [group.gaps for group in placement.groups] == [[gap], ["contacted"]]
    assert (placement.width_sites, placement.breaks) == (9, 0)


@pytest.mark.parametrize("solver", SOLVERS)
@pytest.mark.parametrize("margin, sites", [(1140, 7), (1141, 8)])
def test_site_rounding(solver, margin, sites):
    # The PMOS row of inv_1 is 3360 nm wide with a 1140 nm margin, exactly 7 sites.
    pitches = replace(PITCHES, margin={"nmos": 780, "pmos": margin})
    placement = solver(*load("inv_1"), pitches, MAX_WIDTH)
    assert placement.width_sites == sites


# PICKS THE LEAST

@pytest.mark.parametrize("solver", SOLVERS)
@pytest.mark.parametrize("name", ["nor3_1", "nor3_1_scrambled"])
@pytest.mark.parametrize("reverse", [False, True])
def test_picks_fewer_sites(solver, name, reverse):
    chain = 2 * 340 + 3 * 400 + 2 * 250 + 2 * 1130
    with_break = 2 * 340 + 3 * 400 + 250 + 890 + 2 * 1130
    assert (math.ceil(chain / 480), math.ceil(with_break / 480)) == (10, 11)

    subckt, groups = load(name)
    if reverse:
        subckt = replace(subckt, devices=subckt.devices[::-1])
        groups = [dict(group, devices=group["devices"][::-1]) for group in groups[::-1]]
    placement = solver(subckt, groups, PITCHES, MAX_WIDTH)
    assert (placement.width_sites, placement.breaks) == (10, 0)
    assert order(placement, "p1") in (["MP1", "MP2", "MP3"], ["MP3", "MP2", "MP1"])


@pytest.mark.parametrize("solver", SOLVERS)
@pytest.mark.parametrize("name", ["nand2_1", "nand2_1_scrambled"])
def test_picks_fewer_breaks(solver, name):
    # A break in the NMOS stack leaves the cell at 9 sites, so only the break count decides.
    with_break = 2 * 340 + 2 * 450 + 890 + 2 * 780
    assert math.ceil(with_break / 480) <= 9

    placement = solver(*load(name), PITCHES, MAX_WIDTH)
    assert (placement.width_sites, placement.breaks) == (9, 0)
    assert placement.groups[0].gaps == ["plain"]


# COMPARE

def fake(sites, breaks):
    return Placement(groups=[], width_sites=sites, breaks=breaks, stats={"cell": "nand2_1"})


def test_compare_equal():
    compare(fake(9, 0), fake(9, 0))


@pytest.mark.parametrize("first, second", [
    (fake(9, 0), fake(10, 0)),
    (fake(10, 0), fake(9, 0)),
    (fake(9, 0), fake(9, 1)),
    (fake(9, 1), fake(9, 0)),
])
def test_compare_differs(first, second):
    with pytest.raises(PlacementError, match=r"^nand2_1: "):
        compare(first, second)


# FOLDING

@pytest.mark.parametrize("solver", SOLVERS)
@pytest.mark.parametrize("width, fingers", [(1.6, 1), (1.61, 2), (3.2, 2), (3.21, 3)])
def test_folding(solver, width, fingers):
    subckt, groups = load("inv_1")
    devices = [replace(device, w_um=width) if device.name == "MP1" else device
               for device in subckt.devices]
    placement = solver(replace(subckt, devices=devices), groups, PITCHES, MAX_WIDTH)

    placed = placement.groups[1].devices
    expected = ["MP1"] if fingers == 1 else [f"MP1_f{index}" for index in range(fingers)]
    assert sorted(device.name for device in placed) == expected
    for device in placed:
        assert device.device.w_um == pytest.approx(width / fingers)
        assert (device.device.drain, device.device.gate, device.device.source) == ("Y", "A", "VDD")


# LIMITS

def test_conflict_limit():
    # CP-SAT checks its conflict limit between search phases, so the least limit that lets it
    # finish is found by trying each one; every limit below it must stop the search
    subckt, groups = load("nand3_1")
    needed = place_cpsat(subckt, groups, PITCHES, MAX_WIDTH).stats["conflicts"]
    assert needed >= 1

    finished = []
    for limit in range(needed + 1):
        try:
            placement = place_cpsat(subckt, groups, PITCHES, MAX_WIDTH, max_conflicts=limit)
        except PlacementError as error:
            assert re.search(r"nand3_1: CP-SAT placement ended (UNKNOWN|FEASIBLE) .*not OPTIMAL", str(error))
            finished.append(False)
        else:
            assert placement.stats["status"] == "OPTIMAL"
            finished.append(True)
    first = finished.index(True)
    assert first >= 1 and all(finished[first:])


def test_same_seed_same_search():
    subckt, groups = load("aoi21_1")
    runs = [place_cpsat(subckt, groups, PITCHES, MAX_WIDTH, seed=7) for _ in range(2)]
    assert [order(run, "p1") for run in runs] == [order(runs[0], "p1")] * 2
    assert [(run.stats["branches"], run.stats["conflicts"]) for run in runs] == \
        [(runs[0].stats["branches"], runs[0].stats["conflicts"])] * 2


def test_brute_force_device_limit():
    subckt, groups = load("nand3_1")
    place_bruteforce(subckt, groups, PITCHES, MAX_WIDTH, max_devices=6)
    with pytest.raises(PlacementError, match=r"nand3_1: 6 devices"):
        place_bruteforce(subckt, groups, PITCHES, MAX_WIDTH, max_devices=5)


def test_brute_force_counts_fingers():
    subckt, groups = load("inv_2")
    place_bruteforce(subckt, groups, PITCHES, MAX_WIDTH, max_devices=4)
    with pytest.raises(PlacementError, match=r"inv_2: 4 devices after folding"):
        place_bruteforce(subckt, groups, PITCHES, MAX_WIDTH, max_devices=3)


# GROUP RECORD ERRORS

@pytest.mark.parametrize("solver", SOLVERS)
@pytest.mark.parametrize("groups, device", [
    ([{"name": "n1", "kind": "nmos", "devices": ["MN1"]},
      {"name": "p1", "kind": "pmos", "devices": ["MP1"]}], "MN2"),
    ([{"name": "n1", "kind": "nmos", "devices": ["MN1", "MN2"]},
      {"name": "n2", "kind": "nmos", "devices": ["MN2"]},
      {"name": "p1", "kind": "pmos", "devices": ["MP1", "MP2"]}], "MN2"),
    ([{"name": "n1", "kind": "nmos", "devices": ["MN1", "MN2", "MP2"]},
      {"name": "p1", "kind": "pmos", "devices": ["MP1"]}], "MP2"),
    ([{"name": "n1", "kind": "nmos", "devices": ["MN1", "MN2"]},
      {"name": "p1", "kind": "pmos", "devices": ["MP1", "MP2", "MP9"]}], "MP9"),
])
def test_group_errors(solver, groups, device):
    subckt, _ = load("nand2_1")
    with pytest.raises(PlacementError, match=rf"nand2_1: .*device {device}"):
        solver(subckt, groups, PITCHES, MAX_WIDTH)


@pytest.mark.parametrize("solver", SOLVERS)
@pytest.mark.parametrize("groups, message", [
    ([{"name": "n1", "kind": "nwell", "devices": ["MN1", "MN2"]},
      {"name": "p1", "kind": "pmos", "devices": ["MP1", "MP2"]}], "group n1 has kind nwell, expected nmos or pmos"),
    ([{"name": "n1", "kind": "nmos", "devices": ["MN1", "MN2"]},
      {"name": "p1", "kind": "pmos", "devices": []},
      {"name": "p2", "kind": "pmos", "devices": ["MP1", "MP2"]}], "group p1 has no devices"),
    ([{"name": "n1", "kind": "nmos", "devices": ["MN1"]},
      {"name": "n1", "kind": "nmos", "devices": ["MN2"]},
      {"name": "p1", "kind": "pmos", "devices": ["MP1", "MP2"]}], "group n1 listed twice"),
])
def test_group_record_errors(solver, groups, message):
    subckt, _ = load("nand2_1")
    with pytest.raises(PlacementError, match=rf"^nand2_1: {message}$"):
        solver(subckt, groups, PITCHES, MAX_WIDTH)


def test_brute_force_leaves_cp_sat_out():
    # The brute force is the independent check of CP-SAT, so it must load none of its code.
    code = ("import sys, wardedrows.enumerate; "
            "print(*sorted(name for name in sys.modules if name.startswith(('ortools', 'wardedrows.place'))))")
    loaded = subprocess.run([sys.executable, "-c", code], cwd=Path(__file__).parent.parent,
                            capture_output=True, text=True, check=True)
    assert loaded.stdout.split() == ["wardedrows.placement"]


# WITHOUT BLOCKS, AS BEFORE

def load_from(folder, name):
    subckt = read_cdl(folder / f"{name}.cdl", name)
    record = yaml.safe_load((folder / f"{name}.yaml").read_text())
    return subckt, record["groups"]


UNCHANGED = json.loads((CASES / "place" / "without_blocks.json").read_text())


@pytest.mark.parametrize("key", sorted(UNCHANGED))
def test_placements_without_blocks_unchanged(key):
    # The first three placements of each case, asked for as the build's attempts ask for them,
    # must stay as recorded.
    folder, name = key.split("/")
    subckt, groups = load_from(CASES if folder == "cases" else ROOT / "cells", name)
    runs = [place_cpsat(subckt, groups, PITCHES, MAX_WIDTH)]
    while len(runs) < len(UNCHANGED[key]) and runs[-1] is not None:
        runs.append(place_cpsat(subckt, groups, PITCHES, MAX_WIDTH, bound=runs[0].stats["objective"],
                                exclude=[run for run in runs if run is not None]))
    summaries = [None if run is None else {
        "width_sites": run.width_sites, "breaks": run.breaks,
        "crossing_nets": run.stats["crossing_nets"], "span_um": run.stats["span_um"],
        "groups": {group.name: {"devices": [[p.name, p.flipped] for p in group.devices], "gaps": group.gaps}
                   for group in run.groups}} for run in runs]
    assert summaries == UNCHANGED[key]
