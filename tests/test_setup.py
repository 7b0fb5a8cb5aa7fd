import os
import shutil
import subprocess

from wardedrows.template import ROOT

STAMP = ".venv/requirements.stamp"


def project(tmp_path):
    for name in ("Makefile", "requirements.txt"):
        shutil.copy(ROOT / name, tmp_path / name)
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
