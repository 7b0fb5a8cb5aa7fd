import hashlib
import math
import os
import subprocess
import sys

import pytest
import yaml

from wardedrows.layout import layout_cell
from wardedrows.netlist import read_cdl
from wardedrows.place import place_cpsat
from wardedrows.route import Grid, Settings, Spacing, between, gap, route
from wardedrows.rules import RuleTable
from wardedrows.template import ROOT, Template


@pytest.fixture(scope="module")
def template():
    return Template.load()


def laid(template, name):
    path = ROOT / "cells" / f"{name}.cdl"
    if not path.exists():
        path = ROOT / "tests" / "cases" / f"{name}.cdl"
    subckt = read_cdl(path, name)
    record = yaml.safe_load(path.with_suffix(".yaml").read_text())
    placement = place_cpsat(subckt, record["groups"], template.pitches(), template.max_width_um())
    return placement, layout_cell(template, name, placement, subckt.ports)


def digest(cell):
    text = repr(sorted((s.layer, s.box, s.net) for s in cell.shapes if s.role == "route"))
    return hashlib.sha256(text.encode()).hexdigest()


# GEOMETRY

@pytest.mark.parametrize("a, b, distance, joined", [
    ((0, 0, 10, 10), (5, 5, 20, 20), -5, True),          # overlap
    ((0, 0, 10, 10), (10, 0, 20, 10), 0, True),          # shared edge
    ((0, 0, 10, 10), (10, 10, 20, 20), 0, False),        # corners only
    ((0, 0, 10, 10), (13, 14, 20, 20), 5.0, False),      # diagonal, 3-4-5
    ((0, 0, 10, 10), (0, 17, 10, 20), 7, False),         # facing
])
def test_gap(a, b, distance, joined):
    assert gap(a, b) == (distance, joined)
    assert gap(b, a) == (distance, joined)


def test_between_spans_the_gap():
    assert between((0, 0, 100, 10), (40, 30, 200, 40)) == (40, 10, 100, 30)
    assert between((40, 30, 200, 40), (0, 0, 100, 10)) == (40, 10, 100, 30)
    assert between((0, 0, 10, 10), (20, 30, 40, 40)) == (10, 10, 20, 30)


def test_wide_metal_spacing_starts_just_past_its_width(template):
    spacing = Spacing(template)
    rules = template.rules
    width = round(rules.value("M1.e.width") * 1000)
    thin = (0, 0, 1000, 210)
    assert spacing("Metal1", thin, (0, 0, 2000, width)) == round(rules.value("M1.b") * 1000)
    assert spacing("Metal1", thin, (0, 0, 2000, width + 5)) == round(rules.value("M1.e") * 1000)
    assert spacing("Metal1", (0, 0, 2000, width + 5), thin) == round(rules.value("M1.e") * 1000)
    m2 = round(rules.value("M2.e.width") * 1000)
    assert spacing("Metal2", thin, (0, 0, 2000, m2)) == round(rules.value("M2.b") * 1000)
    assert spacing("Metal2", thin, (0, 0, 2000, m2 + 5)) == round(rules.value("M2.e") * 1000)
    assert spacing("Via1", thin, thin) == round(rules.value("V1.b") * 1000)


def test_spacing_comes_from_the_rule_table(tmp_path):
    text = (ROOT / "rules" / "sg13g2_hv.yaml").read_text()
    changed = text.replace("M1.b: {value: 0.18,", "M1.b: {value: 0.2,")
    assert changed != text
    path = tmp_path / "table.yaml"
    path.write_text(changed)
    template = Template.load(rules=RuleTable.load(path))
    assert Spacing(template)("Metal1", (0, 0, 10, 10), (0, 0, 10, 10)) == 200


def test_pin_end_meets_the_metal2_area_rule(template):
    placement, cell = laid(template, "inv_1")
    grid = Grid(template, cell, placement.width_sites)
    area = template.area("M2.d")
    pitch = template.track
    assert grid.m2_half * 2 * (pitch + 2 * grid.m2_end) >= area
    assert grid.m2_half * 2 * (pitch + 2 * (grid.m2_end - 5)) < area


# SOLVING

def test_same_routing_under_another_hash_seed(template):
    placement, cell = laid(template, "nand2_1")
    route(template, cell, placement.width_sites)
    here = digest(cell)

    script = ("import hashlib, sys; sys.path.insert(0, 'tests'); from test_route import laid, digest; "
              "from wardedrows.template import Template; from wardedrows.route import route; "
              "t = Template.load(); p, c = laid(t, 'nand2_1'); route(t, c, p.width_sites); print(digest(c))")
    for seed in ("1", "977"):
        result = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True,
                                env=dict(os.environ, PYTHONHASHSEED=seed), check=True)
        assert result.stdout.strip() == here


def test_z3_alone_routes_without_the_maze_route(template):
    placement, cell = laid(template, "nand2_1")
    result = route(template, cell, placement.width_sites, Settings(guided=False))
    assert result["stats"]["result"] == "sat"
    assert result["stats"]["guided"] is False
    assert set(result["pins"]) == {"A", "B", "Y"}


def test_guided_maj3_1_needs_no_free_search(template):
    placement, cell = laid(template, "maj3_1")
    stats = route(template, cell, placement.width_sites)["stats"]
    assert stats["result"] == "sat"
    assert stats["guided"] is True and stats["relaxed"] == 0
    assert stats["guide_overlaps"] == 0


# PLACEMENT SPREAD

@pytest.mark.parametrize("name", ["nand2_1", "maj3_1", "latch_1"])
def test_crossing_count_matches_the_drawn_gates(template, name):
    # Counted again from the gates and diffusion strips as layout_cell draws them: a net
    # crosses a site edge when its devices lie on both sides of it.
    placement, cell = laid(template, name)
    centres = {}
    for group in placement.groups:
        for placed in group.devices:
            box = next(t.box for t in cell.terminals if t.kind == "gate" and t.device == placed.name)
            centres[placed.name] = (box[0] + box[2]) / 2
    spans = {}
    for group in placement.groups:
        for placed in group.devices:
            device = placed.device
            for net in (device.gate, device.drain, device.source):
                if net not in ("VDD", "VSS"):
                    spans.setdefault(net, []).append(centres[placed.name])
    most = 0
    for line in range(1, placement.width_sites):
        edge = line * template.site
        most = max(most, sum(1 for places in spans.values() if min(places) < edge < max(places)))
    assert placement.stats["crossing_nets"] == most
    total = sum(max(places) - min(places) for places in spans.values()) / 1000
    assert placement.stats["span_um"] == pytest.approx(total, abs=0.01 * len(spans))
    assert math.isfinite(total)
