import re

import pytest

from wardedrows.build import BRUTE_FORCE_DEVICES, BuildError, build
from wardedrows.template import ROOT

CASES = ROOT / "tests" / "cases"
NAMES = sorted(path.stem for path in CASES.glob("*.cdl"))

# Cases that do not build yet. Each has a miss:NAME row in signoff/pending with the same reason,
# and a case leaves this list only when it builds.
MISSES = {}


def pending_misses():
    rows = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        match = re.match(r"miss:(\S+)\s+(.*)", line)
        if match and match.group(1) != "*":
            rows[match.group(1)] = match.group(2)
    return rows


@pytest.mark.parametrize("name", NAMES)
def test_case_builds(tmp_path, shared, name):
    cdl = CASES / f"{name}.cdl"
    if name in MISSES:
        with pytest.raises(BuildError):
            build(name, out=tmp_path, cdl=cdl)
        pytest.xfail(MISSES[name])
    report, out = shared.build(name, cdl)
    assert report["routing"]["result"] == "sat"
    assert report["attempts"][-1]["result"] == "sat"
    assert all(attempt["result"] == "unsat" for attempt in report["attempts"][:-1])
    assert report["extra_sites"] == report["width_sites"] - report["least_sites"] >= 0
    if report["fingers"] <= BRUTE_FORCE_DEVICES:
        assert report["brute_force"]["width_sites"] == report["least_sites"]
    assert (out / "gds" / f"{name}.gds").exists()


def test_every_case_has_a_record():
    assert NAMES
    for name in NAMES:
        assert (CASES / f"{name}.yaml").exists(), name


def test_misses_are_listed_in_pending():
    # miss:sampling_* and miss:qcrit_* rows belong to the stages of those benches
    rows = {name: reason for name, reason in pending_misses().items()
            if not name.startswith(("sampling_", "qcrit_"))}
    assert set(MISSES) == set(rows)
    for name, reason in MISSES.items():
        assert rows[name] == reason
