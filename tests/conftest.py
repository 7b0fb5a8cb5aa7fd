import fcntl
import hashlib
import os
import pickle
import shutil
from pathlib import Path

import pytest

from wardedrows.build import build
from wardedrows.template import ROOT

# RUN ORDER
# Tests of several seconds start first, the longest first, so that the workers finish together.
LONG = [
    "test_sampling.py::test_sync_delays_against_ngspice_meas",
    "test_tiles.py::test_kept_routes_are_reused_until_a_router_source_changes",
    "test_tiles.py::test_the_tiled_case_builds_and_passes_the_recheck_and_the_ring_check",
    "test_qcrit.py::test_shared_stage_probe",
    "test_cases.py::test_case_builds[latch_1]",
    "test_cases.py::test_case_builds[inv_4]",
    "test_area.py::test_built_width_is_at_or_above_the_floor",
    "test_route.py::test_guided_maj3_1_needs_no_free_search",
    "test_route.py::test_same_routing_under_another_hash_seed",
    "test_qcrit.py::test_stack_node_levels_come_from_the_unstruck_run",
    "test_cases.py::test_case_builds",
    "test_build.py::test_wider_activ_steps_back_from_a_narrower_gate",
    "test_place.py::test_placements_without_blocks_unchanged",
    "test_place.py::test_conflict_limit",
    "test_place.py::test_blocks_lose_nothing_on_the_cases",
    "test_place.py::test_ph1_nmos_places_as_seven_blocks",
]


def pytest_collection_modifyitems(items):
    def rank(item):
        name = item.nodeid.removeprefix("tests/")
        return next((index for index, prefix in enumerate(LONG) if name.startswith(prefix)), len(LONG))
    items.sort(key=rank)


# SHARED RESULTS

class Shared:
    """Folders made once in a test run for every worker. A test only reads what it is given."""

    def __init__(self, folder):
        self.folder = folder
        self.folder.mkdir(parents=True, exist_ok=True)

    def __call__(self, name, make):
        out = self.folder / name
        done = self.folder / f"{name}.done"

        # A worker that asks for a folder another one is making waits for it. A failed make leaves
        # no mark, so the next test that asks makes it again and fails in its own right.
        with open(self.folder / f"{name}.lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            if not done.exists():
                shutil.rmtree(out, ignore_errors=True)
                out.mkdir()
                make(out)
                done.touch()
        return out

    def build(self, name, cdl=None, record=None):
        """A cell built once for its name, netlist and record, with its report."""
        cdl = Path(cdl) if cdl else ROOT / "cells" / f"{name}.cdl"
        record = Path(record) if record else cdl.with_suffix(".yaml")
        key = hashlib.sha256("\0".join([name, cdl.read_text(), record.read_text()]).encode()).hexdigest()[:16]

        def make(out):
            report = build(name, out=out, cdl=cdl, record=record)
            (out / "report.pickle").write_bytes(pickle.dumps(report))

        out = self(f"build-{name}-{key}", make)
        return pickle.loads((out / "report.pickle").read_bytes()), out


@pytest.fixture(scope="session")
def shared(tmp_path_factory):
    base = tmp_path_factory.getbasetemp()
    if os.environ.get("PYTEST_XDIST_WORKER"):
        base = base.parent
    return Shared(base / "shared")
