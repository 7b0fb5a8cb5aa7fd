import argparse
import sys


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wardedrows")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("build", help="place, route, draw and check cells")
    build.add_argument("cells", nargs="+")
    characterise = commands.add_parser("characterise", help="simulate the extracted cells and write Liberty")
    characterise.add_argument("cells", nargs="+")
    characterise.add_argument("--workers", type=int, help="ngspice runs at once (default: one a core)")
    verilog = commands.add_parser("verilog", help="write Verilog models from the typical Liberty")
    verilog.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)

    if args.command == "build":
        from wardedrows.build import build as build_cell
        for name in args.cells:
            try:
                report = build_cell(name)
            except Exception as error:
                print(f"build {name}: FAILED: {error}", file=sys.stderr)
                return 1
            if "tiles" in report:
                print(f"build {name}: {report['width_sites']} sites, {report['area_um2']} um2, "
                      f"{len(report['tiles'])} tiles ({report['routed_tiles']} routed, "
                      f"{report['reused_tiles']} kept), floor {report['floor']['sites']} sites")
                continue
            placement, routing = report["placement"], report["routing"]
            print(f"build {name}: {report['width_sites']} sites, {report['area_um2']} um2, "
                  f"CP-SAT {placement['status']} ({placement['branches']} branches, {placement['conflicts']} conflicts), "
                  f"z3 {routing['result']} ({routing['conflicts']} conflicts, {routing['decisions']} decisions)")

    elif args.command == "characterise":
        from wardedrows.characterise import characterise as run
        try:
            written = run(args.cells, workers=args.workers)
        except Exception as error:
            print(f"characterise: FAILED: {error}", file=sys.stderr)
            return 1
        for path in written:
            print(f"characterise: wrote {path}")

    elif args.command == "verilog":
        from wardedrows.verilog import write_models
        try:
            written = write_models(args.cells)
        except Exception as error:
            print(f"verilog: FAILED: {error}", file=sys.stderr)
            return 1
        for path in written:
            print(f"verilog: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
