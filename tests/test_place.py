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
from wardedrows.netlist import Device, Subckt, read_cdl
from wardedrows.place import block_of, place_cpsat, placed_fingers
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


# BLOCKS

def load_from(folder, name):
    subckt = read_cdl(folder / f"{name}.cdl", name)
    record = yaml.safe_load((folder / f"{name}.yaml").read_text())
    return subckt, record["groups"]


def device_runs(group):
    """The row cut into runs of consecutive placed devices with the same parent device."""
    runs = []
    for index, placed in enumerate(group.devices):
        match = re.fullmatch(r"(.+)_f(\d+)", placed.name)
        parent, finger = (match.group(1), int(match.group(2))) if match else (placed.name, 0)
        if not runs or runs[-1][0] != parent:
            runs.append((parent, []))
        runs[-1][1].append((index, finger, placed))
    return runs


def check_blocks(group):
    runs = device_runs(group)
    assert len({parent for parent, _ in runs}) == len(runs), "a device is split"
    for parent, fingers in runs:
        assert [finger for _, finger, _ in fingers] == list(range(len(fingers)))
        first = fingers[0][2].flipped
        for index, finger, placed in fingers:
            assert placed.flipped == (first != (finger % 2 == 1))
            ends = (placed.device.drain, placed.device.source)
            assert (placed.left, placed.right) == (ends if placed.flipped else ends[::-1])
        assert all(group.gaps[index] == "contacted" for index, _, _ in fingers[:-1])
    return {parent: len(fingers) for parent, fingers in runs}


@pytest.mark.parametrize("fingers, flipped, ends", [
    (2, False, ("s", "s")),
    (2, True, ("d", "d")),
    (3, False, ("s", "d")),
    (3, True, ("d", "s")),
])
def test_block_ends(fingers, flipped, ends):
    device = Device("MN1", "nmos", "d", "g", "s", "VSS", 0.8 * fingers, 0.45, "sg13_hv_nmos")
    parts = [replace(device, name=f"MN1_f{index}", w_um=0.8) for index in range(fingers)]
    block = block_of(device, parts, PITCHES)
    assert block.ends[flipped] == ends
    assert block.span == fingers * 450 + (fingers - 1) * 380

    placed = placed_fingers(block, flipped)
    assert [p.name for p in placed] == [f"MN1_f{index}" for index in range(fingers)]
    assert [p.flipped for p in placed] == [flipped != (index % 2 == 1) for index in range(fingers)]
    assert (placed[0].left, placed[-1].right) == ends
    assert all(one.right == two.left for one, two in zip(placed, placed[1:]))


def test_fingers_of_a_device_stay_together():
    subckt, groups = load_from(CASES / "place", "footinv_1")
    placement = place_cpsat(subckt, groups, PITCHES, MAX_WIDTH, blocks=True)
    assert placement.stats["status"] == "OPTIMAL"
    assert [stage["objective"] for stage in placement.stats["stages"]] == ["sites and breaks", "crossing nets", "span"]
    assert placement.stats["conflicts"] == sum(stage["conflicts"] for stage in placement.stats["stages"])
    assert [check_blocks(group) for group in placement.groups] == [{"MN1": 3, "MN2": 1}, {"MP1": 2}]
    assert row_width(placement) == (placement.width_sites, placement.breaks) == (11, 0)

    # Free fingers do no better on this cell
    brute = place_bruteforce(subckt, groups, PITCHES, MAX_WIDTH)
    compare(placement, brute)


def test_further_placements_in_blocks():
    # The odd NMOS block turns over with its row, so the only other placement flips the even PMOS one.
    subckt, groups = load_from(CASES / "place", "footinv_1")
    first = place_cpsat(subckt, groups, PITCHES, MAX_WIDTH, blocks=True)
    second = place_cpsat(subckt, groups, PITCHES, MAX_WIDTH, blocks=True,
                         bound=first.stats["objective"], exclude=[first])
    assert second.stats["status"] == "OPTIMAL"
    assert [stage["objective"] for stage in second.stats["stages"]] == ["crossing nets", "span"]
    for group in second.groups:
        check_blocks(group)
    assert (second.width_sites, second.breaks) == (first.width_sites, first.breaks)
    ends = [(placement.groups[1].devices[0].left, placement.groups[1].devices[-1].right)
            for placement in (first, second)]
    assert sorted(ends) == [("VDD", "VDD"), ("Y", "Y")]
    assert place_cpsat(subckt, groups, PITCHES, MAX_WIDTH, blocks=True,
                       bound=first.stats["objective"], exclude=[first, second]) is None


def split_block(placement):
    group = placement.groups[0]
    devices = list(group.devices)
    at = next(index for index, p in enumerate(devices) if p.name == "MN1_f1")
    other = next(index for index, p in enumerate(devices) if p.name == "MN2")
    devices[at], devices[other] = devices[other], devices[at]
    return devices


def drop_finger(placement):
    return [p for p in placement.groups[0].devices if p.name != "MN1_f2"]


def same_flips(placement):
    return [replace(p, flipped=not p.flipped) if p.name == "MN1_f1" else p for p in placement.groups[0].devices]


def unknown_device(placement):
    return [replace(p, name="MN9") if p.name == "MN2" else p for p in placement.groups[0].devices]


@pytest.mark.parametrize("garble", [split_block, drop_finger, same_flips, unknown_device])
def test_exclude_needs_whole_blocks(garble):
    subckt, groups = load_from(CASES / "place", "footinv_1")
    first = place_cpsat(subckt, groups, PITCHES, MAX_WIDTH, blocks=True)
    garbled = replace(first, groups=[replace(first.groups[0], devices=garble(first)), first.groups[1]])
    with pytest.raises(PlacementError, match=r"^footinv_1: the placement to exclude has \S+ outside an alternating block$"):
        place_cpsat(subckt, groups, PITCHES, MAX_WIDTH, blocks=True, bound=first.stats["objective"], exclude=[garbled])


def test_block_conflict_limit():
    # nand3_1 needs conflicts in its first two solves, so the limit stops each of them in turn.
    subckt, groups = load("nand3_1")
    stages = place_cpsat(subckt, groups, PITCHES, MAX_WIDTH, blocks=True).stats["stages"]
    needed = max(stage["conflicts"] for stage in stages)
    assert stages[0]["conflicts"] >= 1 and stages[1]["conflicts"] > stages[0]["conflicts"]

    reached = []
    for limit in range(needed + 1):
        try:
            place_cpsat(subckt, groups, PITCHES, MAX_WIDTH, blocks=True, max_conflicts=limit)
        except PlacementError as error:
            match = re.fullmatch(r"nand3_1: CP-SAT placement ended (UNKNOWN|FEASIBLE) after \d+ conflicts "
                                 r"on (sites and breaks|crossing nets|span), not OPTIMAL", str(error))
            assert match
            reached.append(["sites and breaks", "crossing nets", "span"].index(match.group(2)))
        else:
            reached.append(3)
    assert reached == sorted(reached)
    assert reached[0] == 0 and 1 in reached and reached[-1] == 3


@pytest.mark.parametrize("name", ALL_CASES)
def test_blocks_lose_nothing_on_the_cases(name):
    subckt, groups = load(name)
    free = place_cpsat(subckt, groups, PITCHES, MAX_WIDTH)
    blocked = place_cpsat(subckt, groups, PITCHES, MAX_WIDTH, blocks=True)
    for placement in (free, blocked):
        assert placement.stats["status"] == "OPTIMAL"
    for group in blocked.groups:
        check_blocks(group)
    terms = ["crossing_nets", "span_um"]
    assert [blocked.width_sites, blocked.breaks] + [blocked.stats[term] for term in terms] == \
        [free.width_sites, free.breaks] + [free.stats[term] for term in terms]


def group_alone(cell, record, name):
    """One group of a cell as a subcircuit of its own, every net that leaves the group a port."""
    group = next(group for group in record["groups"] if group["name"] == name)
    inside = [device for device in cell.devices if device.name in group["devices"]]
    outside = {net for device in cell.devices if device.name not in group["devices"]
               for net in (device.drain, device.gate, device.source, device.bulk)}
    nets = {net for device in inside for net in (device.drain, device.gate, device.source, device.bulk)}
    return Subckt(name, sorted(net for net in nets if net in outside or net in cell.ports), inside), [group]


def test_ph1_nmos_places_as_seven_blocks():
    # PH1's NMOS devices and their clock drivers in one row, as before the row was split over tiles
    cell = read_cdl(ROOT / "cells" / "sdffv_1.cdl", "sdffv_1")
    record = {"groups": [{"name": "ph1_n", "kind": "nmos",
                          "devices": ["MNC1", "MNC2", "MNQ1", "MNQ2", "MNQ3", "MNQ4", "MNO1"]}]}
    subckt, groups = group_alone(cell, record, "ph1_n")
    placement = place_cpsat(subckt, groups, PITCHES, MAX_WIDTH, max_conflicts=100_000, blocks=True)
    assert placement.stats["status"] == "OPTIMAL"
    assert all(stage["status"] == "OPTIMAL" for stage in placement.stats["stages"])
    runs = check_blocks(placement.groups[0])
    assert runs == {"MNC1": 2, "MNC2": 2, "MNQ1": 5, "MNQ2": 5, "MNQ3": 5, "MNQ4": 5, "MNO1": 1}
    assert row_width(placement) == (placement.width_sites, placement.breaks)


# WITHOUT BLOCKS, AS BEFORE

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
