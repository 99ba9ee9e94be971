import argparse
import sys

from .build import BUILD, build, build_site, library_cells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="optal")
    commands = parser.add_subparsers(dest="command", required=True)
    making = commands.add_parser("build", help="generate cells into build/")
    making.add_argument("cells", nargs="*", help="default: every cell under cells/")
    making.add_argument("--out", default=str(BUILD))
    args = parser.parse_args(argv)
    if args.command == "build":
        build_site(args.out)
        for name in args.cells or library_cells():
            cell = build(name, args.out)
            print(f"{name}: {cell.width / 1000:.2f} x {cell.height / 1000:.2f} um, "
                  f"{cell.met1_jumpers} met1 jumpers, {cell.route_passes} rip-up passes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
