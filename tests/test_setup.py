import os
import re
import shutil
import subprocess
import sys

import pytest

from wardedrows.template import ROOT

STAMP = ".venv/requirements.stamp"
LIBRARY_STEPS = ("-m wardedrows build", "signoff extract", "-m wardedrows characterise")
STUDY_STEPS = ("qcrit-study", "--sweep", "plain-ff", "sdff_plain")


def project(tmp_path, makefile=ROOT / "Makefile"):
    shutil.copy(makefile, tmp_path / "Makefile")
    shutil.copy(ROOT / "requirements.txt", tmp_path / "requirements.txt")
    for folder in ("cells", "rules"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    shutil.copytree(ROOT / "wardedrows", tmp_path / "wardedrows", ignore=shutil.ignore_patterns("__pycache__"))
    return tmp_path


def fake_python(tmp_path, body):
    script = tmp_path / "fake_python3"
    script.write_text("#!/bin/bash\n" + body)
    script.chmod(0o755)
    return script


def make(folder, *arguments):
    # An outer make test would otherwise pass its flags and jobserver down.
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    return subprocess.run(["make", "--no-print-directory", *arguments], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_python_without_venv_names_the_debian_package(tmp_path):
    folder = project(tmp_path)
    python = fake_python(tmp_path, "exit 1\n")
    result = make(folder, STAMP, f"PYTHON3={python}")
    assert result.returncode != 0
    assert "python3-venv" in result.stderr
    assert not (folder / ".venv").exists()


def test_failed_pip_install_removes_the_venv(tmp_path):
    folder = project(tmp_path)
    python = fake_python(tmp_path, """\
if [[ $1 == -m && $2 == venv ]]; then
  mkdir -p "$3/bin"
  printf '#!/bin/sh\\nexit 1\\n' > "$3/bin/python"
  chmod +x "$3/bin/python"
fi
""")
    result = make(folder, STAMP, f"PYTHON3={python}")
    assert result.returncode != 0
    assert ".venv was removed" in result.stderr
    assert not (folder / ".venv").exists()


def test_newer_requirements_rebuild_the_venv(tmp_path):
    folder = project(tmp_path)
    (folder / ".venv").mkdir()
    (folder / STAMP).touch()
    os.utime(folder / STAMP, (1_000_000, 1_000_000))
    os.utime(folder / "requirements.txt", (2_000_000, 2_000_000))
    result = make(folder, "-n", STAMP)
    assert result.returncode == 0
    assert "-m venv .venv" in result.stdout
    assert "pip install --no-cache-dir -r requirements.txt" in result.stdout


def test_current_stamp_keeps_the_venv(tmp_path):
    folder = project(tmp_path)
    (folder / ".venv").mkdir()
    (folder / STAMP).touch()
    os.utime(folder / "requirements.txt", (1_000_000, 1_000_000))
    os.utime(folder / STAMP, (2_000_000, 2_000_000))
    result = make(folder, "-n", STAMP)
    assert result.returncode == 0
    assert "-m venv" not in result.stdout and "pip install" not in result.stdout
    assert "is up to date" in result.stdout


def test_targets_run_the_venv_python(tmp_path):
    folder = project(tmp_path)
    (folder / ".venv").mkdir()
    (folder / STAMP).touch()
    os.utime(folder / "requirements.txt", (1_000_000, 1_000_000))
    result = make(folder, "-n", "cells", "rules")
    assert result.returncode == 0
    assert ".venv/bin/python -m wardedrows build" in result.stdout
    assert ".venv/bin/python scripts/import_rules.py" in result.stdout
    assert "python3" not in result.stdout


# DEFAULT GOAL

def default_goal_problems(folder):
    """What bare make does in a clean tree that it should not, or leaves out, one line each."""
    database = make(folder, "-pq")
    goals = re.findall(r"^\.DEFAULT_GOAL := (\S+)$", database.stdout, re.M)
    if len(goals) != 1:
        return [f"{folder / 'Makefile'}: make -pq printed {len(goals)} .DEFAULT_GOAL lines, not one"]
    problems = [] if goals[0] == "all" else [f"the default goal is {goals[0]}, not all"]
    (folder / ".venv").mkdir()
    (folder / STAMP).touch()
    os.utime(folder / "requirements.txt", (1_000_000, 1_000_000))
    dry = make(folder, "-n")
    if dry.returncode != 0:
        return problems + [f"make -n failed: {dry.stderr.strip()}"]
    problems += [f"make -n does not run {step}" for step in LIBRARY_STEPS if step not in dry.stdout]
    problems += [f"make -n runs {step}" for step in STUDY_STEPS if step in dry.stdout]
    return problems


def test_bare_make_builds_the_library(tmp_path):
    folder = project(tmp_path)
    assert not (folder / "build").exists()
    assert default_goal_problems(folder) == []


def test_bare_make_with_the_study_first_is_rejected(tmp_path):
    folder = project(tmp_path, ROOT / "tests" / "cases" / "make" / "Makefile.study_first")
    assert default_goal_problems(folder) == [
        "the default goal is qcrit-study, not all",
        *(f"make -n does not run {step}" for step in LIBRARY_STEPS),
        "make -n runs qcrit-study", "make -n runs --sweep",
    ]


# DRAWN CELLS

def prerequisites(database, target):
    found = re.findall(rf"^{re.escape(target)}:(?!=)(.*)$", database, re.M)
    assert found, f"make -pq prints no rule for {target}"
    return " ".join(found).split()


def test_rings_and_extract_need_the_gds_files_and_not_cells(tmp_path):
    database = make(project(tmp_path), "-pq", "rings").stdout
    for target in ("rings", "extract"):
        needed = prerequisites(database, target)
        assert "cells" not in needed
        assert {"build/gds/inv_1.gds", "build/gds/nand2_1.gds", "build/gds/maj3_1.gds"} <= set(needed)
    assert prerequisites(database, "cells") == ["build/gds/inv_1.gds", "build/gds/nand2_1.gds", "build/gds/maj3_1.gds",
                                                "build/gds/sdffv_1.gds"]


def test_gds_rule_lists_the_cell_rules_and_every_module_of_the_build(tmp_path):
    folder = project(tmp_path)
    database = make(folder, "-pq", "rings").stdout
    needed = prerequisites(database, "build/gds/%.gds")
    assert {"cells/%.cdl", "cells/%.yaml", "rules/sg13g2_hv.yaml", "rules/template.yaml"} <= set(needed)

    # The build imports the recheck inside build(), so it is named here.
    listing = subprocess.run(
        [sys.executable, "-c", "import sys, wardedrows.__main__, wardedrows.build, wardedrows.checks.recheck; "
         "print(*(module.__file__ for name, module in sys.modules.items() if name.startswith('wardedrows')))"],
        cwd=folder, capture_output=True, text=True, check=True)
    imported = {os.path.relpath(path, folder) for path in listing.stdout.split()}
    assert imported and imported <= set(needed)


def fake_cell_build(folder):
    """A venv whose python records each call and writes the GDS that a build would."""
    (folder / ".venv" / "bin").mkdir(parents=True)
    fake_python(folder / ".venv" / "bin", """\
echo "$*" >> calls.txt
if [[ $1 == -m && $2 == wardedrows && $3 == build ]]; then mkdir -p build/gds; touch build/gds/$4.gds; fi
""").rename(folder / ".venv" / "bin" / "python")
    sources = [path for path in folder.rglob("*") if path.is_file() and "build" not in path.parts]
    for path in sources:
        os.utime(path, (1_000_000, 1_000_000))
    os.utime(folder / "requirements.txt", (900_000, 900_000))
    (folder / STAMP).touch()
    os.utime(folder / STAMP, (1_000_000, 1_000_000))


def builds(folder):
    calls = folder / "calls.txt"
    lines = calls.read_text().splitlines() if calls.exists() else []
    calls.unlink(missing_ok=True)
    return sorted(line.split()[3] for line in lines if line.startswith("-m wardedrows build "))


def change(folder, path, when):
    """Gives the source the time when, runs make rings and then gives every GDS a later time."""
    if path:
        os.utime(folder / path, (when, when))
    assert make(folder, "rings").returncode == 0
    for gds in (folder / "build" / "gds").glob("*.gds"):
        os.utime(gds, (when + 1, when + 1))
    return builds(folder)


def test_rings_builds_only_the_cells_whose_sources_changed(tmp_path):
    folder = project(tmp_path)
    fake_cell_build(folder)
    assert change(folder, "cells/inv_1.cdl", 2_000_000) == ["inv_1", "maj3_1", "nand2_1", "sdffv_1"]
    assert change(folder, None, 2_000_000) == []
    assert change(folder, "cells/nand2_1.yaml", 3_000_000) == ["nand2_1"]
    assert change(folder, "wardedrows/layout.py", 4_000_000) == ["inv_1", "maj3_1", "nand2_1", "sdffv_1"]
    assert change(folder, "rules/template.yaml", 5_000_000) == ["inv_1", "maj3_1", "nand2_1", "sdffv_1"]
    assert change(folder, "wardedrows/tiles.py", 5_500_000) == ["inv_1", "maj3_1", "nand2_1", "sdffv_1"]
    assert change(folder, "wardedrows/characterise.py", 6_000_000) == []
    assert change(folder, "wardedrows/checks/rings.py", 7_000_000) == []


@pytest.mark.parametrize("patch", sorted((ROOT / "tests" / "faults").glob("*.patch")), ids=lambda path: path.name)
def test_every_fault_patch_applies_without_fuzz(patch):
    result = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")
