import copy
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from wardedrows.checks.rings import RingError, check
from wardedrows.rules import RuleTable

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "rings"
RULES = RuleTable.load()


# CASE DRAWING

def same(first, second):
    return all(abs(a - b) < 1e-9 for a, b in zip(first, second))


def load_case(name):
    """A case file, with its base drawn first, the base copied to the right if asked, and then its
    removals and additions. A removal must name a box of the base exactly."""
    path = CASES / name
    case = yaml.safe_load(path.read_text())
    if "base" not in case:
        return case
    merged = copy.deepcopy(load_case(case["base"]))
    if "copy" in case:
        dx, labels = case["copy"]["dx"], case["copy"].get("labels", {})
        for boxes in merged["shapes"].values():
            boxes += [[x0 + dx, y0, x1 + dx, y1] for x0, y0, x1, y1 in list(boxes)]
        merged["labels"] += [[layer, labels.get(text, text), x + dx, y] for layer, text, x, y in merged["labels"]]
    for key in ("cell", "netlist", "function", "outputs", "groups"):
        merged[key] = case.get(key, merged[key])
    for layer, boxes in case.get("remove", {}).items():
        for box in boxes:
            index = next((i for i, drawn in enumerate(merged["shapes"][layer]) if same(drawn, box)), None)
            assert index is not None, f"{path}: no {layer} box {box} to remove"
            del merged["shapes"][layer][index]
    for layer, boxes in case.get("add", {}).items():
        merged["shapes"].setdefault(layer, []).extend(boxes)
    return merged


def draw(name, folder, reverse=False, groups=None):
    """GDS, CDL and cell record of a case in folder; reverse inserts every shape in the opposite order."""
    case = load_case(name)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(case["cell"])
    layers = list(case["shapes"].items())
    for layer, boxes in (reversed(layers) if reverse else layers):
        index = layout.layer(*RULES.layer(layer))
        for box in (reversed(boxes) if reverse else boxes):
            cell.shapes(index).insert(db.DBox(*box))
    for layer, text, x, y in case["labels"]:
        cell.shapes(layout.layer(*RULES.layer(layer, "text"))).insert(db.DText(text, x, y))
    gds = folder / f"{case['cell']}.gds"
    layout.write(str(gds))
    cdl = folder / f"{case['cell']}.cdl"
    cdl.write_text(case["netlist"])
    record = folder / f"{case['cell']}.yaml"
    record.write_text(yaml.safe_dump({"function": case["function"], "outputs": case["outputs"],
                                      "groups": groups or case["groups"]}))
    return gds, case["cell"], cdl, record


def report(name, folder, **options):
    return check(*draw(name, folder, **options))


def problems(result):
    return [line.split(": ", 1)[1] for line in result.lines() if line.startswith(f"{result.cell}: ")]


# CLOSED RINGS

def test_hand_counted_rings(tmp_path):
    result = report("pair.yaml", tmp_path)
    lines = result.lines()
    assert lines[1].split() == ["pair", "n1", "ptap1", "yes", "2.800", "x", "2.400", "7", "VSS", "MN1", "pass"]
    assert lines[2].split() == ["pair", "p1", "ntap1", "yes", "2.800", "x", "2.400", "7", "VDD", "MP1", "pass"]
    assert problems(result) == [] and result.failed == []


def test_four_rings_in_record_order(tmp_path):
    result = report("duo.yaml", tmp_path)
    assert [ring.name for ring in result.rings] == ["n1", "p1", "n2", "p2"]
    assert [sorted(finger.name for finger in ring.fingers) for ring in result.rings] == [["MN1"], ["MP1"], ["MN2"], ["MP2"]]
    assert result.failed == []


def test_abutted_boxes_close_a_ring(tmp_path):
    result = report("ring_abutted.yaml", tmp_path)
    assert result.failed == [] and result.rings[0].closed


def test_one_contact_ties_a_ring(tmp_path):
    result = report("one_contact.yaml", tmp_path)
    assert result.failed == []
    assert (result.rings[0].contacts, result.rings[0].net) == (1, "VSS")


@pytest.mark.parametrize("reverse", [False, True])
def test_device_goes_to_the_inner_of_two_rings(tmp_path, reverse):
    result = report("nested.yaml", tmp_path, reverse=reverse)
    assert [ring.name for ring in result.rings] == ["n1", "p1", "ptap1 at (-0.30, -0.30)"]
    assert [len(ring.fingers) for ring in result.rings] == [1, 1, 0]
    assert (result.rings[2].closed, result.rings[2].contacts, result.rings[2].net) == (True, 2, "VSS")
    assert result.failed == []


# FAULTS

def test_gap_of_one_grid_step(tmp_path):
    result = report("ring_gap.yaml", tmp_path)
    assert problems(result) == ["ring n1 is open"]
    assert result.failed == ["n1"]


def test_ring_holding_another_group(tmp_path):
    result = report("foreign_group.yaml", tmp_path)
    assert problems(result) == ["ring ptap1 at (0.30, 0.30) holds devices of groups n1 and n2"]
    assert result.failed == ["n1", "n2"]


def test_ring_tied_to_the_wrong_rail(tmp_path):
    result = report("wrong_rail.yaml", tmp_path)
    assert problems(result) == ["ring n1 is tied to VDD, not VSS"]
    assert result.failed == ["n1"]


def test_ring_without_contacts(tmp_path):
    result = report("no_contact.yaml", tmp_path)
    assert problems(result) == ["ring n1 has no contact, so it is not tied to VSS"]


def test_device_with_no_ring(tmp_path):
    result = report("no_ring.yaml", tmp_path)
    assert problems(result) == ["group n1 has MN1 at (2.00, 1.60) outside every ring"]
    assert [ring.name for ring in result.rings] == ["p1"]
    assert result.failed == ["n1"]


def test_device_of_the_other_type(tmp_path):
    result = report("nmos_in_ntap.yaml", tmp_path)
    assert problems(result) == ["ring n1 holds MN1 at (2.00, 1.60), a nmos device, in a ntap1 ring",
                                "ring n1 is tied to VSS, not VDD"]


def test_group_spread_over_two_rings(tmp_path):
    groups = [{"name": "n1", "kind": "nmos", "devices": ["MN1", "MN2"]},
              {"name": "p1", "kind": "pmos", "devices": ["MP1", "MP2"]}]
    result = report("duo.yaml", tmp_path, groups=groups)
    assert problems(result) == ["group n1 spans rings ptap1 at (0.30, 0.30) and ptap1 at (4.30, 0.30)",
                                "group p1 spans rings ntap1 at (0.30, 4.70) and ntap1 at (4.30, 4.70)"]


def test_device_that_matches_no_group(tmp_path):
    gds, cell, cdl, record = draw("pair.yaml", tmp_path)
    cdl.write_text(cdl.read_text().replace("MN1 Y A VSS", "MN1 Y A Y"))
    result = check(gds, cell, cdl, record)
    assert problems(result) == [f"ring ptap1 at (0.30, 0.30) holds a device at (2.00, 1.60) that matches no single "
                                f"group of {cdl}", "group n1 has no device in the layout"]
    assert result.failed == ["n1", "ring ptap1 at (0.30, 0.30)"]


# ORDER

@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("order", [["n1", "p1", "n2", "p2"], ["p2", "n2", "p1", "n1"]])
def test_two_open_rings_in_both_orders(tmp_path, reverse, order):
    groups = {group["name"]: group for group in load_case("duo.yaml")["groups"]}
    result = report("two_gaps.yaml", tmp_path, reverse=reverse, groups=[groups[name] for name in order])
    assert [ring.name for ring in result.rings] == order
    expected = [f"ring {name} is open" for name in order if name in ("n1", "p2")]
    assert problems(result) == expected
    assert result.failed == ["n1", "p2"]


# BAD INPUT

def test_missing_gds(tmp_path):
    gds, cell, cdl, record = draw("pair.yaml", tmp_path)
    with pytest.raises(RingError, match=r"absent.gds: no such GDS file, so the rings of pair cannot be checked"):
        check(tmp_path / "absent.gds", cell, cdl, record)


def test_garbled_gds(tmp_path):
    gds, cell, cdl, record = draw("pair.yaml", tmp_path)
    gds.write_bytes(b"\x00\x06\x00\x02garbled" * 8)
    with pytest.raises(RingError, match=r"pair.gds: cannot read GDS .*, so the rings of pair cannot be checked"):
        check(gds, cell, cdl, record)


def test_gds_without_the_cell(tmp_path):
    gds, cell, cdl, record = draw("pair.yaml", tmp_path)
    with pytest.raises(RingError, match=r"pair.gds: no cell 'other'"):
        check(gds, "other", cdl, record)


def test_thin_oxide_gate_is_refused(tmp_path):
    with pytest.raises(RingError, match=r"neither a thick-oxide NMOS nor a thick-oxide PMOS"):
        report("thin_oxide.yaml", tmp_path)


def test_bad_record(tmp_path):
    gds, cell, cdl, record = draw("pair.yaml", tmp_path)
    head = "function: Y = !A\noutputs: [Y]\n"
    record.write_text(head + "groups: [{name: n1, kind: nmos, devices: [MN9]}]\n")
    with pytest.raises(RingError, match=r"pair.yaml: group n1 names MN9, which the CDL lacks"):
        check(gds, cell, cdl, record)
    record.write_text(head + "groups: [{name: n1, kind: nmos, devices: [MN1]}\n")
    with pytest.raises(RingError, match=r"pair.yaml: not valid YAML"):
        check(gds, cell, cdl, record)
    record.write_text(head + "groups: [{name: n1, kind: nmos, devices: [MN1]}]\n")
    with pytest.raises(RingError, match=r"pair.yaml: devices MP1 are in no group"):
        check(gds, cell, cdl, record)
    record.write_text("groups: [{name: n1, kind: nmos, devices: [MN1]}, {name: p1, kind: pmos, devices: [MP1]}]\n")
    with pytest.raises(RingError, match=r"pair.yaml: missing function"):
        check(gds, cell, cdl, record)


def test_garbled_cdl(tmp_path):
    gds, cell, cdl, record = draw("pair.yaml", tmp_path)
    cdl.write_text(cdl.read_text().replace("W=0.8u", "W=wide"))
    with pytest.raises(RingError, match=r"pair.cdl"):
        check(gds, cell, cdl, record)


def test_rule_table_without_a_layer(tmp_path):
    gds, cell, cdl, record = draw("pair.yaml", tmp_path)
    table = copy.deepcopy(RULES)
    del table.layers["pSD"]
    with pytest.raises(RingError, match=r"no layer pSD"):
        check(gds, cell, cdl, record, rules=table)


# COMMAND LINE AND BENCH

def command(tmp_path, name, *arguments, env=None):
    gds, cell, cdl, record = draw(name, tmp_path)
    folder = tmp_path.as_posix()
    return subprocess.run([sys.executable, "-m", "wardedrows.checks.rings", cell, "--gds", f"{folder}/{{cell}}.gds",
                           "--cdl", f"{folder}/{{cell}}.cdl", "--record", f"{folder}/{{cell}}.yaml", *arguments],
                          cwd=ROOT, capture_output=True, text=True, env=env)


def test_command_fails_on_an_open_ring(tmp_path):
    result = command(tmp_path, "ring_gap.yaml")
    assert result.returncode == 1
    assert "ring_gap" not in result.stdout and "pair: ring n1 is open" in result.stdout
    assert result.stdout.rstrip().endswith("rings: 1 failing groups or rings in 1 cells")


def test_bench_prints_unclosed(tmp_path):
    netlist = tmp_path / "pair.spice"
    netlist.write_text(".subckt pair A Y VDD VSS\nM0 Y A VSS VSS sg13_hv_nmos w=0.8u l=0.45u\n"
                       "M1 Y A VDD VDD sg13_hv_pmos w=1.6u l=0.4u\n.ends\n")
    env = dict(os.environ, SIGNOFF_NETLIST=str(netlist))
    result = command(tmp_path, "ring_gap.yaml", "--bench", env=env)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "unclosed = 1"


def test_bench_needs_the_supplies_in_the_netlist(tmp_path):
    netlist = tmp_path / "pair.spice"
    netlist.write_text(".subckt pair A Y VDD GND\nM0 Y A GND GND sg13_hv_nmos w=0.8u l=0.45u\n.ends\n")
    env = dict(os.environ, SIGNOFF_NETLIST=str(netlist))
    result = command(tmp_path, "pair.yaml", "--bench", env=env)
    assert result.returncode == 2
    assert "ring nets VSS are not nets of pair" in result.stderr
    assert "unclosed" not in result.stdout


def test_bench_without_its_netlist(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    result = command(tmp_path, "pair.yaml", "--bench", env=env)
    assert result.returncode == 2 and "SIGNOFF_NETLIST is not set" in result.stderr
    env["SIGNOFF_NETLIST"] = str(tmp_path / "absent.spice")
    result = command(tmp_path, "pair.yaml", "--bench", env=env)
    assert result.returncode == 2 and "absent.spice: cannot read the netlist" in result.stderr


def test_labels_on_the_label_purpose_name_the_nets(tmp_path):
    gds, cell, cdl, record = draw("pair.yaml", tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    text, label = layout.layer(*RULES.layer("Metal1", "text")), layout.layer(*RULES.layer("Metal1", "label"))
    layout.move_layer(text, label)
    layout.write(str(gds))
    result = check(gds, cell, cdl, record)
    assert [ring.net for ring in result.rings] == ["VSS", "VDD"] and result.failed == []

