import argparse
import os
import sys
import time
from pathlib import Path

from .build import BUILD, build, build_site
from .cells import CELLS, describe, library_cells
from .char import liberty
from .char.characterise import characterise_all
from .char.simulate import corners
from .netlist import read_cdl
from .npc import NpcError
from .views.lef import macro_size
from .views.verilog import write_model


def cell_area(out, name):
    width, height = macro_size((Path(out) / "lef" / f"{name}.lef").read_text(), name)
    return width * height


def make_libraries(corner_names, names, out, workers):
    every = corners()
    netlists = {name: read_cdl(CELLS / name / f"{name}.cdl") for name in names}
    started = time.monotonic()
    results = characterise_all([name for name in names if netlists[name].devices], corner_names, out, workers)
    for corner_name in corner_names:
        entries = []
        for name in names:
            netlist, description = netlists[name], describe(name)
            entries.append((name, cell_area(out, name), netlist.ports, netlist.inputs, netlist.outputs,
                            description.functions, results.get((corner_name, name)), description.kind))
        path = liberty.write(every[corner_name], entries, Path(out) / "lib" / f"op12_{corner_name}.lib")
        found = [result for key, result in results.items() if key[0] == corner_name]
        print(f"{path}: {sum(result.transients for result in found)} transients, "
              f"{sum(result.seconds for result in found):.0f} s of ngspice sessions")
    print(f"characterised {', '.join(corner_names)} in {time.monotonic() - started:.0f} s on {workers} workers")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="optal")
    commands = parser.add_subparsers(dest="command", required=True)
    making = commands.add_parser("build", help="generate cell layouts and LEF into build/")
    making.add_argument("cells", nargs="*", help="default: every cell under cells/")
    making.add_argument("--out", default=str(BUILD))
    library = commands.add_parser("lib", help="characterise the cells at corners into build/lib/")
    library.add_argument("corners", nargs="+")
    library.add_argument("--out", default=str(BUILD))
    library.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    models = commands.add_parser("verilog", help="write Verilog models with delays from the typical Liberty")
    models.add_argument("--liberty", default=str(BUILD / "lib" / "op12_tt_027C_1v80.lib"))
    models.add_argument("--out", default=str(BUILD))
    args = parser.parse_args(argv)
    if args.command == "build":
        build_site(args.out)
        for name in args.cells or library_cells():
            try:
                cell = build(name, args.out)
            except NpcError as error:
                print(f"optal build: {error}", file=sys.stderr)
                return 1
            print(f"{name}: {cell.width / 1000:.2f} x {cell.height / 1000:.2f} um, "
                  f"{cell.met1_jumpers} met1 jumpers, {cell.route_passes} rip-up passes")
    elif args.command == "lib":
        make_libraries(args.corners, library_cells(), args.out, args.workers)
    elif args.command == "verilog":
        for name in library_cells():
            print(write_model(name, args.liberty, args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
