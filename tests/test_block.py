import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from wardedrows.blockgrid import check, write_tcl
from wardedrows.template import Template

ROOT = Path(__file__).resolve().parents[1]
BLOCK = ROOT / "build" / "block"
CASES = ROOT / "tests" / "cases" / "block"
SDC = ROOT / "block" / "tmr_counter.sdc"
CELLS = ("inv_1", "nand2_1", "maj3_1")
MARGIN_NS = 0.01

# These tests read the routed block, so they run after the block stage.
pytestmark = pytest.mark.built


def liberty(corner):
    name = {"typ": "TYP_LIB", "slow": "SLOW_LIB"}[corner]
    default = {"typ": "build/lib/wardedrows_typ_3p30V_25C.lib", "slow": "build/lib/wardedrows_slow_3p00V_125C.lib"}[corner]
    return str(ROOT / os.environ.get(name, default))


def timing(tmp_path, **paths):
    files = {"TYP_LIB": liberty("typ"), "SLOW_LIB": liberty("slow"), "NETLIST": str(BLOCK / "final.v"),
             "SPEF": str(BLOCK / "final.spef"), "SDC": str(SDC), "REPORT": str(tmp_path / "timing.txt")}
    files.update({name: str(path) for name, path in paths.items()})
    run = subprocess.run(["sta", "-no_splash", "-exit", str(ROOT / "block" / "timing.tcl")], cwd=ROOT,
                         env=os.environ | files, capture_output=True, text=True)
    report = Path(files["REPORT"])
    figures = dict(line.split(" = ") for line in report.read_text().splitlines()) if report.exists() else {}
    # sta prints Tcl's stderr on its stdout, so both are read as one.
    run.output = run.stdout + run.stderr
    return run, {name: float(value) for name, value in figures.items()}


def constraints(tmp_path, period=None, extra=""):
    text = SDC.read_text()
    if period is not None:
        text, count = re.subn(r"^set period .*$", f"set period {period:.4f}", text, flags=re.M)
        assert count == 1, f"{SDC}: no single 'set period' line"
    path = tmp_path / "block.sdc"
    path.write_text(text + extra)
    return path


@pytest.fixture(scope="module")
def baseline(tmp_path_factory):
    run, figures = timing(tmp_path_factory.mktemp("baseline"))
    assert run.returncode == 0, run.output
    return figures


def period_from_sdc():
    return float(re.search(r"^set period (\S+)", SDC.read_text(), re.M)[1])


# FLOW FIGURES

def test_figures_of_the_routed_block():
    figures = dict(line.split(" = ") for line in (BLOCK / "figures.txt").read_text().splitlines())
    assert figures["route_violations"] == "0"
    counts = {cell: int(figures[f"instances_{cell}"]) for cell in CELLS}
    assert min(counts.values()) >= 1
    assert sum(counts.values()) == int(figures["instances"])
    assert 0.2 < float(figures["utilisation"]) < 0.8
    assert float(figures["wire_length_um"]) > 0


# ROWS AND TRACKS

def test_routed_rows_and_tracks_follow_the_template(tmp_path):
    template = Template.load()
    plan = check(BLOCK / "final.def")
    figures = dict(line.split(" = ") for line in (BLOCK / "figures.txt").read_text().splitlines())
    assert len(plan.rows) * template.height == round(float(figures["core_height_um"]) * 1000)
    write_tcl(template, tmp_path / "template.tcl")
    assert (BLOCK / "template.tcl").read_text() == (tmp_path / "template.tcl").read_text()


# TIMING

def test_routed_block_meets_timing(baseline):
    assert set(baseline) == {f"{check}_slack_{corner}_ns" for check in ("setup", "hold") for corner in ("typ", "slow")}
    assert min(baseline.values()) >= 0


@pytest.mark.parametrize("check", ["setup", "hold"])
@pytest.mark.parametrize("past", [False, True])
def test_slack_limit_at_the_worse_corner(tmp_path, baseline, check, past):
    slacks = {corner: baseline[f"{check}_slack_{corner}_ns"] for corner in ("typ", "slow")}
    worse, better = sorted(slacks, key=slacks.get)
    assert slacks[better] - slacks[worse] > 2 * MARGIN_NS, f"corners too close to tell apart: {slacks}"
    target = -MARGIN_NS if past else MARGIN_NS
    if check == "setup":
        sdc = constraints(tmp_path, period=period_from_sdc() - slacks[worse] + target)
    else:
        delay = target - slacks[worse]
        sdc = constraints(tmp_path, extra=f"set_output_delay -min {delay:.4f} -clock clock [all_outputs]\n")
    run, figures = timing(tmp_path, SDC=sdc)
    assert figures[f"{check}_slack_{worse}_ns"] == pytest.approx(target, abs=0.002)
    assert figures[f"{check}_slack_{better}_ns"] > 0
    if past:
        assert run.returncode != 0
        assert f"{check}_slack_{worse}_ns" in run.output
        assert f"{check}_slack_{better}_ns" not in run.output
    else:
        assert run.returncode == 0, run.output


def test_setup_fails_at_both_corners_when_the_period_is_cut(tmp_path, baseline):
    best = max(baseline["setup_slack_typ_ns"], baseline["setup_slack_slow_ns"])
    run, figures = timing(tmp_path, SDC=constraints(tmp_path, period=(period_from_sdc() - best) / 2))
    assert run.returncode != 0
    assert "setup_slack_typ_ns" in run.output and "setup_slack_slow_ns" in run.output


def test_missing_spef_fails(tmp_path):
    missing = tmp_path / "final.spef"
    run, figures = timing(tmp_path, SPEF=missing)
    assert run.returncode != 0
    assert f"{missing} (SPEF) is missing" in run.output
    assert not figures


def test_spef_of_another_netlist_fails(tmp_path):
    netlist = tmp_path / "renamed.v"
    netlist.write_text((BLOCK / "final.v").read_text().replace("_000_", "_renamed_"))
    run, _ = timing(tmp_path, NETLIST=netlist)
    assert run.returncode != 0
    assert "final.spef" in run.output and "net _000_ not found" in run.output


def test_garbled_sdc_fails(tmp_path):
    run, figures = timing(tmp_path, SDC=CASES / "garbled.sdc")
    assert run.returncode != 0
    assert "garbled.sdc line 2" in run.output and "'clk'" in run.output
    assert not figures


def test_garbled_netlist_fails(tmp_path):
    run, figures = timing(tmp_path, NETLIST=CASES / "garbled.v")
    assert run.returncode != 0
    assert "garbled.v line 4" in run.output
    assert not figures


def test_unconstrained_outputs_fail(tmp_path):
    sdc = tmp_path / "block.sdc"
    sdc.write_text("\n".join(line for line in SDC.read_text().splitlines() if "set_output_delay" not in line) + "\n")
    run, _ = timing(tmp_path, SDC=sdc)
    assert run.returncode != 0
    assert "unconstrained endpoints" in run.output and "next_a[0]" in run.output


def test_no_paths_fail(tmp_path):
    run, _ = timing(tmp_path, SDC=constraints(tmp_path, extra="set_false_path -from [all_inputs]\n"))
    assert run.returncode != 0


# STREAM-OUT

def stream(tmp_path, **options):
    arguments = [sys.executable, str(ROOT / "block" / "stream.py"), "--out", str(tmp_path / "block.gds")]
    for name, value in options.items():
        arguments += [f"--{name.replace('_', '-')}", str(value)]
    return subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("kind", ["gds", "lef"])
def test_stream_names_a_missing_cell_view(tmp_path, kind):
    folder = tmp_path / kind
    shutil.copytree(ROOT / "build" / kind, folder)
    (folder / f"maj3_1.{kind}").unlink()
    run = stream(tmp_path, **{f"{kind}_dir": folder})
    assert run.returncode != 0
    assert f"{folder / f'maj3_1.{kind}'}" in run.stderr
    assert not (tmp_path / "block.gds").exists()


def test_stream_bands_follow_the_row_flips():
    layout = db.Layout()
    layout.read(str(BLOCK / "final.gds"))
    top = layout.top_cell()
    oxide = db.Region(top.shapes(layout.layer(44, 0))).merged()
    well = db.Region(top.shapes(layout.layer(31, 0))).merged()
    rows = re.findall(r"^\s*ROW \S+ WardedSite (\d+) (\d+) (\w+) DO (\d+) BY 1 STEP (\d+)",
                      (BLOCK / "final.def").read_text(), re.M)
    assert {orient for *_, orient, _, _ in rows} == {"N", "FS"}
    for x, y, orient, count, step in rows:
        x, y, right = int(x), int(y), int(x) + int(count) * int(step)
        row = db.Region(db.Box(x, y, right, y + 7560))
        pmos = db.Box(x, y + 3160, right, y + 7560) if orient == "N" else db.Box(x, y, right, y + 4400)
        assert (row - oxide).is_empty()
        assert (db.Region(pmos) - well).is_empty()
        assert ((row - db.Region(pmos)) & well).is_empty()


def test_stream_names_a_garbled_def(tmp_path):
    cut = tmp_path / "cut.def"
    text = (BLOCK / "final.def").read_text()
    cut.write_text(text[:text.index("END COMPONENTS")])
    run = stream(tmp_path, **{"def": cut})
    assert run.returncode != 0
    assert f"{cut}: no DESIGN, UNITS or END DESIGN line" in run.stderr


def test_stream_labels_every_pin_on_the_pin_purpose():
    layout = db.Layout()
    layout.read(str(BLOCK / "final.gds"))
    top = layout.top_cell()
    labels = {}
    for metal in (8, 10, 30, 50, 67, 126, 134):
        index = layout.find_layer(metal, 25)
        pins = db.Region(top.shapes(layout.find_layer(metal, 2))) if layout.find_layer(metal, 2) is not None else db.Region()
        for shape in top.shapes(index).each() if index is not None else []:
            assert pins.interacting(db.Region(db.Box(shape.text_pos, shape.text_pos).enlarged(1))).count() == 1
            labels.setdefault(shape.text_string, set()).add(metal)
    ports = re.findall(r"^\s*-\s+(\S+)\s+\+\s+NET", (BLOCK / "final.def").read_text(), re.M)
    assert set(labels) == {port.replace("\\", "") for port in ports}
    assert labels["VDD"] == labels["VSS"] == {126}
