import importlib.util

from wardedrows.template import ROOT

spec = importlib.util.spec_from_file_location("router_effort", ROOT / "scripts" / "router_effort.py")
effort = importlib.util.module_from_spec(spec)
spec.loader.exec_module(effort)


def test_row_carries_the_build_report(tmp_path):
    row = effort.run(("cells", "nand2_1", ROOT / "cells" / "nand2_1.cdl", tmp_path, True))
    assert row["cell"] == "cells/nand2_1"
    assert (row["devices"], row["sites"], row["extra"], row["attempts"], row["z3 result"]) == (4, 9, 0, 1, "sat")
    assert row["rlimit count"] > 0 and row["variables"] > 0
    assert set(effort.COLUMNS) <= set(row)


def test_a_cell_that_fails_gives_an_error_row(tmp_path):
    row = effort.run(("cases", "nokit_cell", tmp_path / "nokit_cell.cdl", tmp_path, True))
    assert row["cell"] == "cases/nokit_cell"
    assert "nokit_cell.cdl" in row["error"]


def test_every_library_cell_and_case_is_listed():
    listed = effort.cells()
    assert ("cells", "maj3_1", ROOT / "cells" / "maj3_1.cdl") in listed
    assert sum(1 for folder, _, _ in listed if folder == "cases") == len(list((ROOT / "tests" / "cases").glob("*.cdl")))
