import pytest
import yaml

from wardedrows.record import RecordError, load
from wardedrows.template import ROOT

INVERTER = 'function: "Y = !A"\noutputs: [Y]\ngroups: [{name: n1, kind: nmos, devices: [MN1]}]\n'
RECORDS = sorted((ROOT / "cells").glob("*.yaml")) + sorted((ROOT / "tests" / "cases").glob("*.yaml")) \
    + [ROOT / "tests" / "cases" / "sampling" / "sdff_plain.yaml"]


@pytest.mark.parametrize("path", RECORDS, ids=lambda path: path.stem)
def test_every_record_of_ours_loads(path):
    record = load(path, path.stem)
    data = yaml.safe_load(path.read_text())
    assert [group["name"] for group in record.groups] == [group["name"] for group in data["groups"]]
    assert record.outputs == data["outputs"]
    assert list(record.probes) == list(data.get("probes") or [])


def test_sections_of_sdffv_1():
    record = load(ROOT / "cells" / "sdffv_1.yaml", "sdffv_1")
    assert record.copies == [["p2m", "lam", "lbm"]]
    assert record.probes["p1m"] == "storage single"
    assert record.sampling["latches"] == {"PH2": "p2m", "LA": "lam", "LB": "lbm"}
    assert "shares" in record.qcrit


def test_a_cell_without_bench_sections(tmp_path):
    path = tmp_path / "inv.yaml"
    path.write_text(INVERTER + "copies: []\nprobes: []\n")
    record = load(path, "inv")
    assert (record.functions, record.copies, record.probes, record.sampling, record.qcrit) == (["Y = !A"], [], {}, {}, {})


def test_probes_as_a_list_carry_no_class(tmp_path):
    path = tmp_path / "latch.yaml"
    path.write_text(INVERTER + "probes: [m, n]\n")
    assert load(path, "latch").probes == {"m": "", "n": ""}


def test_missing_and_garbled_files_name_the_file(tmp_path):
    with pytest.raises(RecordError, match="absent.yaml: cell record of inv not found"):
        load(tmp_path / "absent.yaml", "inv")
    path = tmp_path / "inv.yaml"
    path.write_text(INVERTER + "probes: {m: storage\n")
    with pytest.raises(RecordError, match="inv.yaml: not valid YAML"):
        load(path, "inv")
    path.write_text("- just a list\n")
    with pytest.raises(RecordError, match="inv.yaml: the cell record of inv is not a mapping"):
        load(path, "inv")


@pytest.mark.parametrize("key", ["function", "outputs", "groups"])
def test_each_required_key(tmp_path, key):
    data = yaml.safe_load(INVERTER)
    del data[key]
    path = tmp_path / "inv.yaml"
    path.write_text(yaml.safe_dump(data))
    with pytest.raises(RecordError, match=f"inv.yaml: missing {key}"):
        load(path, "inv")


@pytest.mark.parametrize("extra, message", [
    ("tile: []\n", "unknown key tile"),
    ("copies: [[p2m]]\n", "copies must be a list of sets of two or more nets"),
    ("copies: p2m\n", "copies must be a list of sets of two or more nets"),
    ("probes: p2m\n", "probes must list nets or map each net to its node class"),
    ("sampling: [mx]\n", "the sampling section must be a mapping"),
    ("qcrit: 0.5\n", "the qcrit section must be a mapping"),
])
def test_bad_sections(tmp_path, extra, message):
    path = tmp_path / "inv.yaml"
    path.write_text(INVERTER + extra)
    with pytest.raises(RecordError, match=f"inv.yaml: {message}"):
        load(path, "inv")


@pytest.mark.parametrize("text, message", [
    ('function: ""\noutputs: [Y]\ngroups: [{name: n1, kind: nmos, devices: [MN1]}]\n', "function must be a text"),
    ('function: "Y = !A"\noutputs: []\ngroups: [{name: n1, kind: nmos, devices: [MN1]}]\n', "outputs must be a list"),
    ('function: "Y = !A"\noutputs: [Y]\ngroups: []\n', "no groups"),
    ('function: "Y = !A"\noutputs: [Y]\ngroups: [{name: n1, kind: nmos}]\n', "needs name, kind and devices"),
    ('function: "Y = !A"\noutputs: [Y]\ngroups: [{name: n1, kind: nmos, devices: MN1}]\n', "group n1 must list its devices"),
])
def test_bad_required_values(tmp_path, text, message):
    path = tmp_path / "inv.yaml"
    path.write_text(text)
    with pytest.raises(RecordError, match=message):
        load(path, "inv")
