from dataclasses import replace
from pathlib import Path

import pytest

from wardedrows.area import AreaError, built_sites, cell_floor, main, width_floor
from wardedrows.netlist import NetlistError, read_cdl
from wardedrows.template import ROOT, Template

CASES = Path(__file__).parent / "cases"
AREA = CASES / "area"


@pytest.fixture(scope="module")
def template():
    return Template.load()


class Shifted:
    """The template with some pitches changed."""

    def __init__(self, template, **changes):
        self.template = template
        self.changes = changes
        self.path = template.path
        self.height = template.height

    def pitches(self):
        return replace(self.template.pitches(), **self.changes)

    def max_width_um(self):
        return self.template.max_width_um()


# HAND CALCULATIONS

def test_pitches_are_the_ones_summed_by_hand(template):
    pitches = template.pitches()
    assert (pitches.end, pitches.contacted, pitches.plain, pitches.broken) == (340, 380, 250, 890)
    assert pitches.margin == {"nmos": 780, "pmos": 1130}
    assert (pitches.site, template.height) == (480, 7560)


def test_folded_device_by_hand(template):
    # NMOS: MN1 in two fingers and MN2, three gates of 450 nm and two contacted shares
    # PMOS: MP1 alone
    floor = cell_floor("fold", AREA, template)
    assert floor.fingers == {"nmos": 3, "pmos": 1}
    assert floor.gate_um == {"nmos": pytest.approx(1.35), "pmos": pytest.approx(0.4)}
    assert floor.lengths_um["nmos"] == pytest.approx((780 + 340 + 450 + 380 + 450 + 380 + 450 + 340 + 780) / 1000)
    assert floor.lengths_um["pmos"] == pytest.approx((1130 + 340 + 400 + 340 + 1130) / 1000)
    assert floor.half == "nmos"
    assert floor.sites == 10            # 4350 / 480 = 9.06
    assert floor.area_um2 == pytest.approx(10 * 0.48 * 7.56)


def test_plain_share_by_hand(template):
    # nand2_1's NMOS stack shares n1 without contact, its PMOS share Y is contacted
    floor = cell_floor("nand2_1", template=template)
    assert floor.plain == {"nmos": 1, "pmos": 0}
    assert floor.lengths_um["nmos"] == pytest.approx((780 + 340 + 450 + 250 + 450 + 340 + 780) / 1000)
    assert floor.lengths_um["pmos"] == pytest.approx((1130 + 340 + 400 + 380 + 400 + 340 + 1130) / 1000)
    assert floor.sites == 9             # 4120 / 480 = 8.58


def test_a_ring_of_plain_nets_gives_one_share(template):
    # a and b both join MN1 to MN2, but the two fingers can sit side by side only once
    floor = cell_floor("plain_ring", AREA, template)
    assert floor.plain["nmos"] == 1
    assert floor.lengths_um["nmos"] == pytest.approx((780 + 340 + 3 * 450 + 250 + 380 + 340 + 780) / 1000)
    assert floor.fingers["pmos"] == 0 and floor.lengths_um["pmos"] == 0


@pytest.mark.parametrize("changes, nmos, pmos", [
    ({"broken": 300}, 780 + 340 + 450 + 250 + 450 + 340 + 780, 1130 + 340 + 400 + 300 + 400 + 340 + 1130),
    ({"plain": 400}, 780 + 340 + 450 + 380 + 450 + 340 + 780, 1130 + 340 + 400 + 380 + 400 + 340 + 1130),
])
def test_the_shorter_gap_is_taken(template, changes, nmos, pmos):
    floor = width_floor(read_cdl(ROOT / "cells" / "nand2_1.cdl"), Shifted(template, **changes))
    assert floor.lengths_um == {"nmos": pytest.approx(nmos / 1000), "pmos": pytest.approx(pmos / 1000)}


def test_a_ring_shorter_than_a_gap_fails(template):
    subckt = read_cdl(ROOT / "cells" / "inv_1.cdl")
    ring = 2 * 340 + 2 * 780
    width_floor(subckt, Shifted(template, contacted=ring, broken=ring))
    with pytest.raises(AreaError, match=r"template\.yaml: the nmos row ends and margins \(2240 nm\)"):
        width_floor(subckt, Shifted(template, contacted=ring + 1, broken=ring + 1))


# LONGER HALF

@pytest.mark.parametrize("name, half, sites", [
    ("nmos_longer", "nmos", 11),        # 780 + 340 + 3000 + 340 + 780 = 5240
    ("pmos_longer", "pmos", 13),        # 1130 + 340 + 3000 + 340 + 1130 = 5940
])
def test_the_longer_half_sets_the_floor(template, name, half, sites):
    floor = cell_floor(name, AREA, template)
    assert floor.half == half
    assert floor.sites == sites


# SDFFV_1

def test_sdffv_1_floor(template):
    # The NMOS row holds 2 * 340 + 77800 + 6 * 250 + 71 * 380 + 2 * 780 = 108520 nm. Only
    # six NMOS nets may go without contact.
    floor = cell_floor("sdffv_1", template=template)
    assert floor.fingers == {"nmos": 78, "pmos": 73}
    assert floor.gate_um == {"nmos": pytest.approx(77.8), "pmos": pytest.approx(36.35)}
    assert floor.plain == {"nmos": 6, "pmos": 6}
    assert floor.lengths_um == {"nmos": pytest.approx(108.52), "pmos": pytest.approx(65.87)}
    assert floor.half == "nmos"
    assert floor.sites == 227
    assert floor.area_um2 == pytest.approx(823.7376)


# BUILT CELLS

@pytest.mark.parametrize("name", ["inv_1", "nand2_1", "maj3_1"])
def test_built_width_is_at_or_above_the_floor(template, shared, name):
    built = built_sites(ROOT / "build" / "reports" / f"{name}.json", name)
    if built is None:
        built = shared.build(name)[0]["width_sites"]
    floor = cell_floor(name, template=template)
    assert floor.sites <= built, f"{name}: floor {floor.sites} sites over the built {built}"


# BAD INPUT

def test_missing_cdl_fails(template, tmp_path):
    with pytest.raises(NetlistError, match=f"{tmp_path / 'nocell.cdl'}: cannot read netlist"):
        cell_floor("nocell", tmp_path, template)


def test_garbled_cdl_fails(template):
    with pytest.raises(NetlistError, match=r"missing_ends\.cdl:2: \.SUBCKT inv_1: \.ENDS missing"):
        cell_floor("missing_ends", CASES / "garbled", template)


@pytest.mark.parametrize("name, message", [
    ("inv_1", r"reports_garbled/inv_1\.json: not valid JSON"),
    ("nand2_1", r"reports_garbled/nand2_1\.json: width_sites is '9'"),
])
def test_garbled_report_fails(name, message):
    with pytest.raises(AreaError, match=message):
        built_sites(AREA / "reports_garbled" / f"{name}.json", name)


def test_report_of_another_cell_fails():
    with pytest.raises(AreaError, match=r"reports_at/inv_1\.json: report of cell 'inv_1', expected nand2_1"):
        built_sites(AREA / "reports_at" / "inv_1.json", "nand2_1")


# COMMAND LINE

def test_command_line_without_a_report(tmp_path, capsys):
    assert main(["inv_1", "--reports", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "inv_1: floor 7 sites, 25.40 um2, set by pmos" in out
    assert f"inv_1: no build report at {tmp_path / 'inv_1.json'}" in out


def test_command_line_at_the_floor(capsys):
    assert main(["inv_1", "--reports", str(AREA / "reports_at")]) == 0
    assert "inv_1: built 7 sites against the floor of 7" in capsys.readouterr().out


def test_command_line_under_the_floor_fails(capsys):
    assert main(["inv_1", "--reports", str(AREA / "reports_under")]) == 1
    assert "reports_under/inv_1.json: inv_1 is built on 6 sites, under its floor of 7" in capsys.readouterr().err


def test_command_line_garbled_report_fails(capsys):
    assert main(["inv_1", "--reports", str(AREA / "reports_garbled")]) == 1
    assert "reports_garbled/inv_1.json: not valid JSON" in capsys.readouterr().err


def test_command_line_garbled_cdl_fails(capsys):
    assert main(["missing_ends", "--cells-dir", str(CASES / "garbled")]) == 1
    assert "missing_ends.cdl:2: .SUBCKT inv_1: .ENDS missing" in capsys.readouterr().err


def test_command_line_sdffv_1_target(tmp_path, capsys):
    # 440 / (0.48 * 7.56) = 121.25, so the target holds 121 sites
    assert main(["sdffv_1", "--reports", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert ("sdffv_1: area target 440 um2 (121 sites) against the floor of 823.74 um2 (227 sites), "
            "1.87 times the target") in out

    assert main(["inv_1", "--reports", str(tmp_path)]) == 0
    assert "target" not in capsys.readouterr().out

