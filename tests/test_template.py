import copy
import re

import pytest
import yaml

from wardedrows.rules import RuleTable
from wardedrows.template import ROOT, Template, TemplateError

TRACK = 0.42


def stack_from_rules(rules, nmos=0.8, pmos=1.6):
    """The row stack, bottom edge to top edge, written out again from the rule names."""
    v = rules.value
    ring = v("Cnt.a") + 2 * v("Cnt.c")
    gate_contact = v("Cnt.e") + v("Cnt.a") + v("Cnt.d") + v("Gat.d")
    parts = [
        v("TGO.a"),                                   # edge to ptap, oxide stops at the outline
        ring,
        v("pSD.c1") + v("pSD.j1"),                    # ptap implant clear of the NMOS gate
        nmos,
        max(gate_contact, v("pSD.j1") + v("pSD.c1")),
        ring,
        v("NW.f1"),                                   # ptap to NWell
        v("NW.e1"),                                   # NWell to ntap
        ring,
        max(gate_contact, v("pSD.d1") + v("pSD.i1")),
        pmos,
        v("pSD.i1") + v("pSD.d1"),
        ring,
        v("NW.e1"),                                   # NWell stops at the top edge
    ]
    return sum(parts)


def test_stack_fits_the_chosen_height():
    rules = RuleTable.load()
    template = Template.load(rules=rules)
    stack = stack_from_rules(rules)
    assert stack == pytest.approx(7.47, abs=1e-9)
    assert template.height_tracks * TRACK >= stack
    assert (template.height_tracks - 1) * TRACK < stack
    assert template.stack / 1000 == pytest.approx(stack, abs=1e-9)


def test_one_track_less_fails(tmp_path):
    record = yaml.safe_load((ROOT / "rules" / "template.yaml").read_text())
    record["row"]["height_tracks"] -= 1
    path = tmp_path / "template.yaml"
    path.write_text(yaml.safe_dump(record))
    with pytest.raises(TemplateError, match="under the stack"):
        Template.load(path)


def test_side_insets():
    template = Template.load()
    assert template.side == {"nmos": 270, "pmos": 620}
    assert template.margin == {"nmos": 780, "pmos": 1130}


def test_missing_and_garbled_template(tmp_path):
    with pytest.raises(TemplateError, match="not found"):
        Template.load(tmp_path / "absent.yaml")
    garbled = tmp_path / "garbled.yaml"
    garbled.write_text("site: [unclosed\n")
    with pytest.raises(TemplateError, match="garbled.yaml"):
        Template.load(garbled)
    record = yaml.safe_load((ROOT / "rules" / "template.yaml").read_text())
    del record["tracks"]["metal1_pitch_um"]
    partial = tmp_path / "partial.yaml"
    partial.write_text(yaml.safe_dump(copy.deepcopy(record)))
    with pytest.raises(TemplateError, match="tracks.metal1_pitch_um"):
        Template.load(partial)


def test_area_rules_are_claimed_and_length_rules_are_not_areas():
    template = Template.load()
    assert template.area("M1.d") == 90_000
    assert "M1.d" in template.assumed_rules()
    with pytest.raises(TemplateError, match="M1.a is not an area"):
        template.area("M1.a")


# PIN COLUMNS

def edited(tmp_path, section, key, value):
    record = yaml.safe_load((ROOT / "rules" / "template.yaml").read_text())
    record[section][key] = value
    path = tmp_path / "template.yaml"
    path.write_text(yaml.safe_dump(record))
    return path


@pytest.mark.parametrize("pitch", [0.475, 0.485])
def test_metal2_pitch_off_the_site_fails(tmp_path, pitch):
    with pytest.raises(TemplateError, match="metal2_pitch_um is .* not the site width of 0.48 um"):
        Template.load(edited(tmp_path, "tracks", "metal2_pitch_um", pitch))


@pytest.mark.parametrize("offset", [0.235, 0.245])
def test_metal2_offset_off_half_a_site_fails(tmp_path, offset):
    with pytest.raises(TemplateError, match="metal2_offset_um is .* not half the site width"):
        Template.load(edited(tmp_path, "tracks", "metal2_offset_um", offset))


def test_columns_follow_the_site():
    template = Template.load()
    assert template.column_pitch == template.site == 480
    assert template.column_offset == 240


@pytest.mark.parametrize("section, key, value, message", [
    ("site", "width_um", "wide", "site.width_um is 'wide', not a number"),
    ("tracks", "metal1_pitch_um", True, "tracks.metal1_pitch_um is True, not a number"),
    ("row", "height_tracks", 18.5, "row.height_tracks is 18.5, not a whole number"),
])
def test_value_that_is_no_number_fails(tmp_path, section, key, value, message):
    with pytest.raises(TemplateError, match=f"template.yaml: {re.escape(message)}"):
        Template.load(edited(tmp_path, section, key, value))


# STEP BESIDE A NARROWER GATE

def with_rule(name, value):
    rules = RuleTable.load()
    rules.rules = copy.deepcopy(rules.rules)
    rules.rules[name]["value"] = value
    return rules


def test_contacted_diffusion_holds_the_step():
    template = Template.load()
    assert template.contacted - template.r("Gat.d") == 310
    assert template.plain - template.r("Gat.d") < template.r("Act.c")


@pytest.mark.parametrize("rule", ["Act.a", "Act.c"])
@pytest.mark.parametrize("value, fails", [(0.31, False), (0.315, True)])
def test_diffusion_past_the_step(rule, value, fails):
    rules = with_rule(rule, value)
    if fails:
        with pytest.raises(TemplateError, match="under Act.a or Act.c beside a narrower gate"):
            Template.load(rules=rules)
    else:
        Template.load(rules=rules)


@pytest.mark.parametrize("space, fails", [(0.54, False), (0.545, True)])
def test_notch_over_the_shortest_gate(space, fails):
    rules = with_rule("Act.b", space)
    if fails:
        with pytest.raises(TemplateError, match="notch over the shortest gate is under Act.b"):
            Template.load(rules=rules)
    else:
        Template.load(rules=rules)
