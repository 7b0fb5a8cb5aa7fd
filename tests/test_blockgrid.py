import os
import re
import subprocess
import sys

import pytest
import yaml

from wardedrows.blockgrid import GridError, check, compare, flow_values, main, read_def, write_tcl
from wardedrows.template import ROOT, Template, TemplateError

CASES = ROOT / "tests" / "cases" / "block"
FLOW = ROOT / "block" / "flow.tcl"
GOOD = CASES / "grid.def"


def edited_def(tmp_path, old, new, count=1):
    text = GOOD.read_text()
    assert text.count(old) == count, f"{GOOD}: {old!r} is not there {count} times"
    path = tmp_path / "edited.def"
    path.write_text(text.replace(old, new))
    return path


def edited_template(tmp_path, keys, value=None):
    record = yaml.safe_load((ROOT / "rules" / "template.yaml").read_text())
    node = record
    for key in keys[:-1]:
        node = node[key]
    if value is None:
        del node[keys[-1]]
    else:
        node[keys[-1]] = value
    path = tmp_path / "template.yaml"
    path.write_text(yaml.safe_dump(record))
    return path


def problems(path, template=None):
    return compare(read_def(path), Template.load(template))


# DEF READER

def test_reader_takes_the_routed_header():
    plan = read_def(GOOD)
    assert plan.units == 1000
    assert plan.die == (0, 0, 86880, 98280)
    assert len(plan.rows) == 11
    assert (plan.rows[0].site, plan.rows[0].x, plan.rows[0].y, plan.rows[0].count) == ("WardedSite", 7680, 7560, 149)
    metal2 = {pattern.axis: pattern for pattern in plan.tracks if pattern.layer == "Metal2"}
    assert (metal2["X"].start, metal2["X"].count, metal2["X"].step) == (240, 181, 480)
    assert (metal2["Y"].start, metal2["Y"].count, metal2["Y"].step) == (420, 233, 420)
    assert len(plan.tracks) == 12


def test_reader_splits_a_line_of_several_layers(tmp_path):
    path = edited_def(tmp_path, "LAYER Metal5 ;", "LAYER Metal5 Metal6 ;", count=2)
    layers = [pattern.layer for pattern in read_def(path).tracks if pattern.axis == "X"]
    assert layers == ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "Metal6", "TopMetal1"]


def test_missing_def_fails(tmp_path):
    with pytest.raises(GridError, match=f"{tmp_path / 'absent.def'}: the DEF is missing"):
        read_def(tmp_path / "absent.def")


def test_garbled_tracks_line_fails():
    with pytest.raises(GridError, match=r"grid_garbled.def line 24: TRACKS line not understood: TRACKS X 240 DO 181 STEP LAYER Metal4"):
        read_def(CASES / "grid_garbled.def")


def test_garbled_row_line_fails(tmp_path):
    path = edited_def(tmp_path, "ROW_4 WardedSite 7680 37800 N DO", "ROW_4 WardedSite 7680 37800 DO")
    with pytest.raises(GridError, match="edited.def line 11: ROW line not understood: ROW ROW_4"):
        read_def(path)


@pytest.mark.parametrize("line, message", [
    ("UNITS DISTANCE MICRONS 1000 ;", "no UNITS DISTANCE MICRONS line"),
    ("DIEAREA ( 0 0 ) ( 86880 98280 ) ;", "no rectangular DIEAREA line"),
    ("END DESIGN", "no END DESIGN line"),
])
def test_def_without_a_header_line_fails(tmp_path, line, message):
    path = edited_def(tmp_path, line, "")
    with pytest.raises(GridError, match=f"edited.def: {message}"):
        read_def(path)


# TRACKS

def test_routed_header_is_on_the_template_grid():
    assert problems(GOOD) == []
    assert len(check(GOOD).rows) == 11


@pytest.mark.parametrize("case, start", [("grid_metal2_y_track.def", 840), ("grid_metal2_y_5nm.def", 425)])
def test_shifted_metal2_y_tracks_fail(case, start):
    assert problems(CASES / case) == [f"{CASES / case} line 21: Metal2 Y tracks start at {start} with step 420, "
                                      f"not at 420 with step 420"]


@pytest.mark.parametrize("axis, start, step", [("X", 720, 480), ("X", 245, 480), ("X", 240, 485), ("Y", 420, 415)])
def test_shifted_or_stretched_tracks_fail(tmp_path, axis, start, step):
    old = {"X": "TRACKS X 240 DO 181 STEP 480 LAYER Metal3", "Y": "TRACKS Y 420 DO 233 STEP 420 LAYER Metal3"}[axis]
    path = edited_def(tmp_path, old, f"TRACKS {axis} {start} DO {old.split()[4]} STEP {step} LAYER Metal3")
    expected = {"X": "240 with step 480", "Y": "420 with step 420"}[axis]
    line = {"X": 22, "Y": 23}[axis]
    assert problems(path) == [f"{path} line {line}: Metal3 {axis} tracks start at {start} with step {step}, not at {expected}"]


def test_missing_tracks_line_fails():
    assert problems(CASES / "grid_no_metal3_y.def") == [f"{CASES / 'grid_no_metal3_y.def'}: no TRACKS Y line for Metal3, not one"]


def test_second_tracks_line_fails(tmp_path):
    path = edited_def(tmp_path, "TRACKS Y 420 DO 233 STEP 420 LAYER Metal4 ;",
                      "TRACKS Y 420 DO 233 STEP 420 LAYER Metal4 ;\nTRACKS Y 630 DO 233 STEP 420 LAYER Metal4 ;")
    assert problems(path) == [f"{path}: 2 TRACKS Y lines for Metal4, not one"]


# The core's last grid lines are x = 78960 (the last column inside 79200) and y = 90720 (the top rail).
@pytest.mark.parametrize("axis, old, count, short", [("X", "DO 181 STEP 480 LAYER Metal5", 165, False),
                                                     ("X", "DO 181 STEP 480 LAYER Metal5", 164, True),
                                                     ("Y", "DO 233 STEP 420 LAYER Metal5", 216, False),
                                                     ("Y", "DO 233 STEP 420 LAYER Metal5", 215, True)])
def test_tracks_reach_the_core_edge(tmp_path, axis, old, count, short):
    found = problems(edited_def(tmp_path, old, old.replace(old.split()[1], str(count))))
    if short:
        assert len(found) == 1 and f"Metal5 {axis} tracks stop at" in found[0] and "short of the core's last" in found[0]
    else:
        assert found == []


def test_template_decides_the_grid(tmp_path):
    # Half the pitch and half the site move every vertical track, so the routed header no longer fits.
    record = yaml.safe_load((ROOT / "rules" / "template.yaml").read_text())
    record["site"]["width_um"] = 0.96
    record["tracks"]["metal2_pitch_um"] = 0.96
    record["tracks"]["metal2_offset_um"] = 0.48
    path = tmp_path / "template.yaml"
    path.write_text(yaml.safe_dump(record))
    found = problems(GOOD, path)
    assert sum("steps 480, not the site width 960" in line for line in found) == 11
    assert sum("X tracks start at 240 with step 480, not at 480 with step 960" in line for line in found) == 5


# ROWS

def test_row_order_in_the_file_does_not_matter(tmp_path):
    lines = GOOD.read_text().splitlines()
    rows = [line for line in lines if line.startswith("ROW ")]
    others = [line for line in lines if not line.startswith("ROW ")]
    path = tmp_path / "reversed.def"
    path.write_text("\n".join(others[:6] + rows[::-1] + others[6:]) + "\n")
    assert problems(path) == []


def test_row_of_another_site_fails(tmp_path):
    path = edited_def(tmp_path, "ROW_3 WardedSite", "ROW_3 CoreSite")
    assert problems(path) == [f"{path} line 10: row ROW_3 is of site CoreSite, not WardedSite"]


@pytest.mark.parametrize("y", [30235, 30245])
def test_row_off_the_row_height_fails(tmp_path, y):
    found = problems(edited_def(tmp_path, "ROW_3 WardedSite 7680 30240", f"ROW_3 WardedSite 7680 {y}"))
    assert found == [f"{tmp_path / 'edited.def'} line 10: row ROW_3 is at y {y}, not 30240, "
                     f"row 3 of the core at 7560 for a row height of 7560"]


@pytest.mark.parametrize("name", ["ROW_0", "ROW_10"])
def test_row_out_of_line_fails_at_either_end(tmp_path, name):
    old = {"ROW_0": "ROW_0 WardedSite 7680 7560", "ROW_10": "ROW_10 WardedSite 7680 83160"}[name]
    found = problems(edited_def(tmp_path, old, old.replace(" 7680 ", " 7200 ")))
    assert any(f"row {name} spans x 7200 to 78720, not the core's 7200 to 79200" in line for line in found)


def test_rows_stepping_by_another_width_fail(tmp_path):
    found = problems(edited_def(tmp_path, "N DO 149 BY 1 STEP 480 0", "N DO 149 BY 1 STEP 475 0", count=6))
    assert sum("steps 475, not the site width 480" in line for line in found) == 6


def test_def_without_rows_fails(tmp_path):
    path = tmp_path / "no_rows.def"
    path.write_text("\n".join(line for line in GOOD.read_text().splitlines() if not line.startswith("ROW ")) + "\n")
    with pytest.raises(GridError, match="no_rows.def: no ROW line"):
        problems(path)


def test_check_lists_every_problem(tmp_path):
    with pytest.raises(GridError) as error:
        check(CASES / "grid_no_metal3_y.def")
    assert "no TRACKS Y line for Metal3" in str(error.value)


# TEMPLATE VALUES FOR THE FLOW

def test_tcl_names_its_generator_and_holds_the_template_figures(tmp_path):
    out = tmp_path / "template.tcl"
    write_tcl(Template.load(), out)
    lines = out.read_text().splitlines()
    assert lines[0] == "# Generated by python -m wardedrows.blockgrid tcl from rules/template.yaml; do not edit."
    assert lines[1:] == ["set site_name WardedSite", "set site_width 0.48", "set row_height 7.56",
                         "set metal1_pitch 0.42", "set metal2_pitch 0.48", "set metal2_offset 0.24",
                         "set rail_width 0.48"]


@pytest.mark.parametrize("keys", [("site", "name"), ("site", "width_um"), ("tracks", "metal1_pitch_um"),
                                  ("tracks", "metal2_pitch_um"), ("tracks", "metal2_offset_um"),
                                  ("row", "height_tracks"), ("rails", "width_um")])
def test_tcl_without_a_template_key_fails(tmp_path, keys):
    path = edited_template(tmp_path, keys)
    assert main(["--template", str(path), "tcl", str(tmp_path / "template.tcl")]) == 1
    assert not (tmp_path / "template.tcl").exists()


def run_generator(*arguments):
    return subprocess.run([sys.executable, "-m", "wardedrows.blockgrid", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def test_generator_names_the_file_and_the_key(tmp_path):
    path = edited_template(tmp_path, ("tracks", "metal2_offset_um"))
    run = run_generator("--template", str(path), "tcl", str(tmp_path / "template.tcl"))
    assert run.returncode == 1
    assert run.stderr.strip() == f"{path}: missing tracks.metal2_offset_um"


@pytest.mark.parametrize("text, message", [(None, "template record not found"), ("site: [unclosed\n", "not valid YAML")])
def test_generator_names_a_missing_or_garbled_template(tmp_path, text, message):
    path = tmp_path / "template.yaml"
    if text is not None:
        path.write_text(text)
    run = run_generator("--template", str(path), "tcl", str(tmp_path / "template.tcl"))
    assert run.returncode == 1
    assert run.stderr.startswith(f"{path}: {message}")


@pytest.mark.parametrize("name", ["Warded Site", 48, "0Site"])
def test_unusable_site_name_fails(tmp_path, name):
    with pytest.raises(TemplateError, match=f"template.yaml: site.name .* is not a site name"):
        flow_values(Template.load(edited_template(tmp_path, ("site", "name"), name)))


def test_flow_types_in_no_template_figure():
    text = "\n".join(line for line in FLOW.read_text().splitlines() if not line.lstrip().startswith("#"))
    assert not re.findall(r"(?<![\d.])(?:0\.48|0\.42|0\.24|7\.56)(?![\d])|WardedSite", text)


def test_flow_without_the_template_values_fails(tmp_path):
    absent = tmp_path / "template.tcl"
    settings = {"CELL_LEF_DIR": str(ROOT / "build" / "lef"), "BLOCK_DIR": str(tmp_path), "TEMPLATE_TCL": str(absent)}
    run = subprocess.run(["openroad", "-no_splash", "-exit", str(FLOW)], cwd=tmp_path, env=os.environ | settings,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert f"{absent} is missing" in run.stdout + run.stderr


def test_command_line_check(tmp_path):
    assert run_generator("check", str(GOOD)).returncode == 0
    run = run_generator("check", str(CASES / "grid_metal2_y_5nm.def"))
    assert run.returncode == 1
    assert "Metal2 Y tracks start at 425" in run.stderr
