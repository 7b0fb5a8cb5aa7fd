import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import yaml

from wardedrows import qcrit
from wardedrows.bench import ROOT, BenchError
from wardedrows.qcrit import QcritError
from wardedrows.spice import SpiceError, read_corners

KEYS = ("cell", "corner", "classes", "step_ns")
NETLISTS = ROOT / "build" / "extracted"         # where make extract writes the RC netlists


@dataclass
class ScanCase:
    name: str
    cell: str
    corner: str
    classes: list
    step_ns: float


def read_case(path):
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except FileNotFoundError:
        raise QcritError(f"{path}: scan case not found") from None
    except OSError as error:
        raise QcritError(f"{path}: cannot read the scan case ({error.strerror})") from None
    except yaml.YAMLError as error:
        raise QcritError(f"{path}: not valid YAML ({error})") from None
    if not isinstance(data, dict):
        raise QcritError(f"{path}: a scan case is a mapping of {', '.join(KEYS)}")
    for key in data:
        if key not in KEYS:
            raise QcritError(f"{path}: unknown key {key} (known: {', '.join(KEYS)})")
    for key in KEYS:
        if key not in data:
            raise QcritError(f"{path}: missing {key}")

    cell = data["cell"]
    if not isinstance(cell, str) or not cell:
        raise QcritError(f"{path}: cell must be a cell name")
    corner = data["corner"]
    try:
        corners = [item.name for item in read_corners()]
    except SpiceError as error:
        raise QcritError(str(error)) from None
    if corner not in corners:
        raise QcritError(f"{path}: corner {corner} is not in the limits file (known: {', '.join(corners)})")
    classes = data["classes"]
    if not isinstance(classes, list) or not classes:
        raise QcritError(f"{path}: classes must be a list of node classes")
    for node_class in classes:
        if node_class not in qcrit.WINDOWS:
            raise QcritError(f"{path}: classes holds '{node_class}', which is not a node class "
                             f"(known: {', '.join(qcrit.WINDOWS)})")
    if len(set(classes)) != len(classes):
        raise QcritError(f"{path}: classes names a class twice")
    step = data["step_ns"]
    if isinstance(step, bool) or not isinstance(step, (int, float)) or not math.isfinite(step) or step <= 0:
        raise QcritError(f"{path}: step_ns must be a number of ns above 0, not {step!r}")
    return ScanCase(path.stem, cell, corner, list(classes), float(step))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wardedrows.qcrit_scan")
    parser.add_argument("case", help="a scan case, such as tests/cases/qcrit/line_slow.yaml")
    parser.add_argument("--netlists", default=str(NETLISTS), help="folder of the extracted CELL.spice")
    parser.add_argument("--out", default="build/qcrit-scan")
    parser.add_argument("--workers", type=int)
    parser.add_argument("--resolution", type=float, default=qcrit.RESOLUTION)
    options = parser.parse_args(argv)
    try:
        case = read_case(options.case)
        netlist = Path(options.netlists) / f"{case.cell}.spice"
        if not netlist.is_file():
            raise QcritError(f"{netlist}: no extracted netlist of {case.cell}; make extract writes it")
        if not 0 < options.resolution <= 1:
            raise QcritError(f"--resolution {options.resolution:g} is not a share between 0 and 1")
        bench = qcrit.scan_bench(case.cell, ROOT / "cells" / f"{case.cell}.yaml", netlist, case.corner,
                                 Path(options.out) / case.name, options.workers, options.resolution, case.classes)
        scans = qcrit.scan(bench, case.step_ns)
    except (QcritError, BenchError, SpiceError) as error:
        print(f"qcrit_scan: {error}", file=sys.stderr)
        return 1
    print(f"case {case.name}: {case.cell} at {case.corner} on {netlist}")
    print("\n".join(qcrit.scan_report(scans, bench, case.step_ns)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
