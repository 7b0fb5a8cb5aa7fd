"""The rule table: values against the kit's deck, a fresh import, bad decks and a bad table."""
import importlib.util
import json
import os
import re
from pathlib import Path

import pytest
import yaml

from wardedrows.rules import RuleError, RuleTable

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
TECH = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
DECKS = TECH / "drc" / "rule_decks"
TABLE_PATH = ROOT / "rules" / "sg13g2_hv.yaml"

spec = importlib.util.spec_from_file_location("import_rules", ROOT / "scripts" / "import_rules.py")
import_rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(import_rules)

# Rules of the main decks whose JSON key is not the rule name (with M2..M5 as Mn): the value
# is read from the end of the deck's own message for them. Listed so that a new one shows.
MESSAGE_ONLY = {"Cnt.c.SRAM", "MIM.c", "MIM.d", "MIM.gR"} | {f"Pad.fR_{m}" for m in
    ("M1", "M2", "M3", "M4", "M5", "TM1", "TM2")} | {f"Seal.b_{layer}" for layer in
    ("activ", "metal1", "metal2", "metal3", "metal4", "metal5", "psd", "topmetal1", "topmetal2")}


def committed():
    return yaml.safe_load(TABLE_PATH.read_text())


# VALUES AGAINST THE DECK, READ A SECOND WAY

def test_every_value_equals_the_deck():
    rules = committed()["rules"]
    maximal = {}
    for match in re.finditer(r'\.output\("([^"]+)", "([^"]*)"\)', (DECKS / "sg13g2_maximal.drc").read_text()):
        maximal.setdefault(match.group(1), match.group(2))
    values = json.loads((DECKS / "sg13g2_tech_default.json").read_text())["drc_rules"]
    message_only = set()
    for name, entry in rules.items():
        if name.endswith((".width", ".run")):
            continue
        if name in maximal and "=" in maximal[name]:
            assert entry["value"] == float(maximal[name].rsplit("=", 1)[1]), name
            continue
        key = re.sub(r"^M\dFil", "MFil", re.sub(r"^(M|V)[2-5](?=_)", r"\1n", name.replace(".", "_")))
        if key in values:
            assert entry["value"] == float(values[key]), name
            continue
        message_only.add(name)
        number = re.findall(r"\d+(?:\.\d+)?", entry["description"])[-1]
        assert entry["value"] == float(number), name
    assert message_only == MESSAGE_ONLY


def wide_spacing_keys():
    """Rule name to (width key, run key), from the keys the BEOL decks read halved."""
    found = {}
    for path in sorted((DECKS / "beol").glob("*.drc")):
        text = path.read_text()
        for base in re.findall(r"drc_rules\['(\w+)_w'\]\.to_f / 2", text):
            assert f"drc_rules['{base}_cr'].to_f" in text, base
            layer, rule = base.split("_", 1)
            layers = [f"M{number}" for number in range(2, 6)] if layer == "Mn" else [layer]
            for name in layers:
                found[f"{name}.{rule}"] = (f"{base}_w", f"{base}_cr")
    return found


def test_wide_spacing_conditions_equal_the_deck():
    rules = committed()["rules"]
    values = json.loads((DECKS / "sg13g2_tech_default.json").read_text())["drc_rules"]
    expected = wide_spacing_keys()
    assert set(expected) == {"M1.e", "M1.f", "TM2.bR"} | {f"M{n}.{r}" for n in range(2, 6) for r in "ef"}
    conditions = {name for name in rules if name.endswith((".width", ".run"))}
    assert conditions == {name + suffix for name in expected for suffix in (".width", ".run")}
    for name, (width_key, run_key) in expected.items():
        assert rules[name + ".width"]["value"] == float(values[width_key]), name
        assert rules[name + ".run"]["value"] == float(values[run_key]), name
        assert rules[name + ".width"]["unit"] == rules[name + ".run"]["unit"] == "um"
        assert rules[name + ".width"]["source"] == rules[name]["source"]

        # the rule's own message prints half the width
        half = repr(float(values[width_key]) / 2)
        assert f"wider than {half} µm" in rules[name]["description"], name
        assert f"half of it ({half} µm)" in rules[name + ".width"]["description"], name


@pytest.mark.parametrize("name, value", [
    ("M1.e.width", 0.3), ("M1.e.run", 1.0), ("M1.f.width", 10.0), ("M1.f.run", 10.0), ("M2.e.width", 0.39),
    ("M2.e.run", 1.0), ("M5.e.width", 0.39), ("M5.f.run", 10.0), ("TM2.bR.width", 5.0), ("TM2.bR.run", 50.0)])
def test_wide_spacing_conditions_have_the_values_of_the_deck_comments(name, value):
    assert RuleTable.load().value(name) == pytest.approx(value, abs=1e-9)
    assert RuleTable.load().unit(name) == "um"


@pytest.mark.parametrize("name, value", [
    ("Gat.a3", 0.45), ("Gat.a4", 0.40), ("M1.a", 0.16), ("M1.b", 0.18), ("M2.a", 0.20), ("M2.b", 0.21),
    ("TGO.a", 0.27), ("NW.e1", 0.62), ("pSD.i1", 0.40), ("pSD.c", 0.18), ("Cnt.a", 0.16), ("V1.a", 0.19),
    ("M1.d", 0.09), ("M2.d", 0.144)])
def test_rules_the_template_uses_have_the_values_of_the_kit_layout_rules(name, value):
    assert RuleTable.load().value(name) == pytest.approx(value, abs=1e-9)


def test_layers_come_from_the_layer_properties():
    table = RuleTable.load()
    assert table.layer("Metal1") == (8, 0)
    assert table.layer("Metal2", "pin") == (10, 2)
    assert table.layer("Metal2", "text") == (10, 25)
    assert table.layer("prBoundary", "boundary") == (189, 4)
    assert table.layer("ThickGateOx") == (44, 0)
    stream_map = (TECH / "sg13g2.map").read_text()
    assert re.search(r"^Metal1\s+PIN,LEFPIN\s+8\s+2\s*$", stream_map, re.MULTILINE)
    assert table.layer("Metal1", "pin") == (8, 2)
    assert table.layer("NWell") == (31, 0)


def test_committed_table_equals_a_fresh_import(tmp_path):
    out = tmp_path / "table.yaml"
    assert import_rules.main(["--pdk-root", str(PDK_ROOT), "--out", str(out)]) == 0
    assert out.read_text() == TABLE_PATH.read_text()
    assert TABLE_PATH.read_text().splitlines()[0].startswith("# Generated by scripts/import_rules.py")


# BAD DECKS

def kit_copy(tmp_path, replace=None, remove=None):
    """A kit tree of links to the real deck files, with one file replaced or removed."""
    root = tmp_path / "pdk"
    tech = root / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
    for source in sorted(TECH.glob("sg13g2.*")) + sorted((TECH / "drc").rglob("*")):
        if source.is_dir():
            continue
        relative = source.relative_to(TECH)
        target = tech / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        if relative.as_posix() == remove:
            continue
        if replace and relative.as_posix() in replace:
            target.write_text(replace[relative.as_posix()])
        else:
            target.symlink_to(source)
    return root


def import_error(root, capsys, tmp_path, kit=None):
    out = tmp_path / "table.yaml"
    arguments = ["--pdk-root", str(root), "--out", str(out)] + (["--kit", kit] if kit else [])
    assert import_rules.main(arguments) == 1
    assert not out.exists()
    assert not list(tmp_path.glob("table.yaml.*"))
    return capsys.readouterr().err


def test_the_link_tree_imports_like_the_kit(tmp_path):
    out = tmp_path / "table.yaml"
    assert import_rules.main(["--pdk-root", str(kit_copy(tmp_path)), "--out", str(out)]) == 0
    assert out.read_text() == TABLE_PATH.read_text()


@pytest.mark.parametrize("missing", [
    "drc/rule_decks/sg13g2_tech_default.json", "drc/rule_decks/sg13g2_maximal.drc", "sg13g2.lyp", "sg13g2.map"])
def test_missing_deck_file_fails_naming_it(tmp_path, capsys, missing):
    error = import_error(kit_copy(tmp_path, remove=missing), capsys, tmp_path)
    assert missing in error and "missing" in error


def test_missing_deck_folder_fails(tmp_path, capsys):
    root = kit_copy(tmp_path)
    tech = root / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
    for path in (tech / "drc" / "rule_decks" / "beol").glob("*.drc"):
        path.unlink()
    assert "rule_decks/beol" in import_error(root, capsys, tmp_path)


def test_garbled_json_fails(tmp_path, capsys):
    root = kit_copy(tmp_path, replace={"drc/rule_decks/sg13g2_tech_default.json": '{"drc_rules": {"M1_a": 0.16,'})
    error = import_error(root, capsys, tmp_path)
    assert "sg13g2_tech_default.json" in error and "garbled JSON" in error


def test_json_value_that_is_not_a_number_fails(tmp_path, capsys):
    values = json.loads((DECKS / "sg13g2_tech_default.json").read_text())
    values["drc_rules"]["M1_a"] = "wide"
    root = kit_copy(tmp_path, replace={"drc/rule_decks/sg13g2_tech_default.json": json.dumps(values)})
    assert "M1_a" in import_error(root, capsys, tmp_path)


def test_json_value_that_disagrees_with_the_maximal_deck_fails(tmp_path, capsys):
    values = json.loads((DECKS / "sg13g2_tech_default.json").read_text())
    values["drc_rules"]["M1_d"] = 0.1
    root = kit_copy(tmp_path, replace={"drc/rule_decks/sg13g2_tech_default.json": json.dumps(values)})
    error = import_error(root, capsys, tmp_path)
    assert "M1.d" in error and "0.1" in error and "0.09" in error


MISSING = object()


@pytest.mark.parametrize("key, value", [
    ("M1_e_w", MISSING), ("M1_e_w", "wide"), ("Mn_e_w", None), ("Mn_f_w", True), ("TM2_bR_w", MISSING),
    ("Mn_e_cr", MISSING), ("M1_f_cr", "long")])
def test_wide_spacing_key_missing_or_not_a_number_fails(tmp_path, capsys, key, value):
    values = json.loads((DECKS / "sg13g2_tech_default.json").read_text())
    if value is MISSING:
        del values["drc_rules"][key]
    else:
        values["drc_rules"][key] = value
    root = kit_copy(tmp_path, replace={"drc/rule_decks/sg13g2_tech_default.json": json.dumps(values)})
    error = import_error(root, capsys, tmp_path)
    assert "sg13g2_tech_default.json" in error and key in error
    assert ("absent" if value is MISSING else "not a number") in error


@pytest.mark.parametrize("old, new, message", [
    ("metal1_drw.sized(-1 * m1_e_width.um).sized(m1_e_width.um)", "metal1_drw.sized(-m1_e_width.um)",
     "no shrink and regrow understood"),
    ("projection_limits(m1_e_length.um + 0.001.um, nil)", "euclidian", "no parallel-run limit understood"),
    ("drc_rules['M1_e_w'].to_f / 2", "drc_rules['M1_e_w'].to_f", "not a JSON key divided by 2"),
    ("m1_e_length = drc_rules['M1_e_cr'].to_f", "m1_e_length = 1.0", "not a JSON key")])
def test_garbled_wide_spacing_rule_fails(tmp_path, capsys, old, new, message):
    text = (DECKS / "beol" / "5_16_metal1.drc").read_text()
    assert text.count(old) == 1
    root = kit_copy(tmp_path, replace={"drc/rule_decks/beol/5_16_metal1.drc": text.replace(old, new)})
    error = import_error(root, capsys, tmp_path)
    assert "beol/5_16_metal1.drc" in error and "M1.e" in error and message in error


def test_garbled_maximal_deck_line_fails(tmp_path, capsys):
    text = (DECKS / "sg13g2_maximal.drc").read_text()
    text = text.replace('"Min. Metal1 area (µm²) = 0.09"', '"Min. Metal1 area (µm²) = about 0.09"', 1)
    assert "about" in text
    root = kit_copy(tmp_path, replace={"drc/rule_decks/sg13g2_maximal.drc": text})
    assert "M1.d" in import_error(root, capsys, tmp_path)


def test_garbled_layer_properties_fail(tmp_path, capsys):
    text = (TECH / "sg13g2.lyp").read_text()
    root = kit_copy(tmp_path, replace={"sg13g2.lyp": text[: len(text) // 2]})
    error = import_error(root, capsys, tmp_path)
    assert "sg13g2.lyp" in error and "garbled XML" in error


def test_kit_nokit_fails(tmp_path, capsys):
    error = import_error(PDK_ROOT, capsys, tmp_path, kit="nokit")
    assert "nokit" in error


def test_missing_pdk_root_fails(tmp_path, capsys):
    error = import_error(tmp_path / "nothing", capsys, tmp_path)
    assert "kit tech folder missing" in error


# THE LOADER

def write_table(tmp_path, text):
    path = tmp_path / "rules.yaml"
    path.write_text(text)
    return path


GOOD = ("# Generated by scripts/import_rules.py for a test.\nkit: ihp-sg13g2\n"
        "rules:\n  M1.a: {value: 0.16, unit: um, description: \"Min. Metal1 width\", source: x}\n"
        "layers:\n  Metal1: {drawing: [8, 0]}\n")


def test_loader_reads_a_small_table(tmp_path):
    table = RuleTable.load(write_table(tmp_path, GOOD))
    assert table.value("M1.a") == 0.16
    assert table.description("M1.a") == "Min. Metal1 width"
    assert table.layer("Metal1") == (8, 0)


def test_unknown_rule_and_layer_name_the_file(tmp_path):
    path = write_table(tmp_path, GOOD)
    table = RuleTable.load(path)
    with pytest.raises(RuleError, match=f"{re.escape(str(path))}: no rule M1.zz"):
        table.value("M1.zz")
    with pytest.raises(RuleError, match="no layer Metal9"):
        table.layer("Metal9")
    with pytest.raises(RuleError, match="Metal1 has no purpose pin"):
        table.layer("Metal1", "pin")


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("# Generated by scripts/import_rules.py", "# Written"), "first line"),
    (GOOD.replace("value: 0.16", "value: wide"), "M1.a has no numeric value"),
    (GOOD.replace("value: 0.16", "value: .nan"), "M1.a has no numeric value"),
    (GOOD.replace("unit: um", "unit: mm"), "M1.a has unit"),
    (GOOD.replace("[8, 0]", "[8]"), "Metal1.drawing is not"),
    (GOOD.replace("layers:\n  Metal1: {drawing: [8, 0]}\n", ""), "no 'layers'"),
    (GOOD + "  Metal2: {drawing: [10, 0}\n", "garbled YAML"),
])
def test_garbled_table_fails(tmp_path, text, message):
    with pytest.raises(RuleError, match=re.escape(message)):
        RuleTable.load(write_table(tmp_path, text))


def test_missing_table_fails(tmp_path):
    with pytest.raises(RuleError, match="rule table missing"):
        RuleTable.load(tmp_path / "none.yaml")
