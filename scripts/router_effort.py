#!/usr/bin/env python3
"""Build every library cell and every router case, and print each one's placement and routing effort."""
import argparse
import json
import multiprocessing
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wardedrows.build import build  # noqa: E402

COLUMNS = ("cell", "devices", "fingers", "sites", "extra", "CP-SAT branches", "CP-SAT conflicts", "attempts",
           "z3 result", "z3 conflicts", "z3 decisions", "rlimit count", "variables", "wall time (s)")


def cells():
    library = [line for line in (ROOT / "signoff" / "wardedrows.toml").read_text().splitlines()
               if line.startswith("cells = ")]
    names = json.loads(library[0].split("=", 1)[1]) if library else []
    found = [("cells", name, ROOT / "cells" / f"{name}.cdl") for name in names]
    found += [("cases", path.stem, path) for path in sorted((ROOT / "tests" / "cases").glob("*.cdl"))]
    return found


def run(job):
    folder, name, cdl, out, guided = job
    label = f"{folder}/{name}"
    started = time.perf_counter()
    try:
        report = build(name, out=out / folder / name, cdl=cdl, guided=guided)
    except Exception as error:
        return {"cell": label, "error": str(error).splitlines()[0][:300], "wall": time.perf_counter() - started}
    last = report["attempts"][-1]
    return {"cell": label, "devices": report["devices"], "fingers": report["fingers"],
            "sites": report["width_sites"], "extra": report["extra_sites"],
            "CP-SAT branches": report["placement"]["branches"], "CP-SAT conflicts": report["placement"]["conflicts"],
            "attempts": len(report["attempts"]), "z3 result": last["result"],
            "z3 conflicts": report["z3_totals"]["conflicts"], "z3 decisions": report["z3_totals"]["decisions"],
            "rlimit count": report["z3_totals"]["rlimit_count"], "variables": last["variables"],
            "wall time (s)": round(report["wall_time"], 1)}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build" / "effort"))
    parser.add_argument("--unguided", action="store_true", help="route with z3 alone, without the maze route")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)
    jobs = [(folder, name, cdl, Path(args.out), not args.unguided) for folder, name, cdl in cells()]
    with multiprocessing.Pool(args.jobs) as pool:
        rows = pool.map(run, jobs, chunksize=1)
    print(" | ".join(COLUMNS))
    failed = 0
    for row in rows:
        if "error" in row:
            failed += 1
            print(f"{row['cell']} | FAILED after {row['wall']:.1f} s: {row['error']}")
        else:
            print(" | ".join(str(row[column]) for column in COLUMNS))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
