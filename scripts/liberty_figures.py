#!/usr/bin/env python3
"""Prints each cell's figures at the centre of its tables, for the notes."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wardedrows.grid import CENTRE, LOADS_PF, SLEWS_NS  # noqa: E402
from wardedrows.liberty import one, read  # noqa: E402


def figures(path):
    library = read(path)
    vdd = float(one(library, "operating_conditions", None, path)["voltage"])
    rows = []
    for cell in library.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        capacitance = {str(pin.args[0]): float(pin["capacitance"]) for pin in cell.get_groups("pin")
                       if str(pin["direction"]) == "input"}
        for pin in cell.get_groups("pin"):
            if str(pin["direction"]) != "output":
                continue
            powers = {str(group["related_pin"]).strip('"'): group for group in pin.get_groups("internal_power")}
            for timing in pin.get_groups("timing"):
                related = str(timing["related_pin"]).strip('"')
                entry = {kind: float(one(timing, kind, None, path).get_array("values")[CENTRE, CENTRE])
                         for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
                internal = sum(float(one(powers[related], kind, None, path).get_array("values")[CENTRE, CENTRE])
                               for kind in ("rise_power", "fall_power"))
                rows.append({"cell": name, "arc": f"{related} to {str(pin.args[0])}",
                             **entry, "capacitance": capacitance[related], "internal": internal,
                             "cycle": internal + LOADS_PF[CENTRE] * vdd * vdd})
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("libraries", nargs="+")
    args = parser.parse_args()
    print(f"input transition {SLEWS_NS[CENTRE]:g} ns, load {LOADS_PF[CENTRE] * 1000:g} fF")
    for path in args.libraries:
        print(f"\n{Path(path).name}")
        print("| cell | arc | rise delay ps | fall delay ps | rise transition ps | fall transition ps "
              "| input capacitance fF | internal energy fJ | energy a cycle fJ |")
        for row in figures(path):
            print(f"| {row['cell']} | {row['arc']} | {row['cell_rise'] * 1e3:.0f} | {row['cell_fall'] * 1e3:.0f} "
                  f"| {row['rise_transition'] * 1e3:.0f} | {row['fall_transition'] * 1e3:.0f} "
                  f"| {row['capacitance'] * 1e3:.2f} | {row['internal'] * 1e3:.1f} | {row['cycle'] * 1e3:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
