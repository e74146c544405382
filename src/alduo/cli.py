"""Command line: alduo cell, alduo cells, alduo lib."""

import argparse
import sys

from . import backend as backends
from .build import BuildError, write_all, write_cell
from .circuit import CircuitError
from .layout import LayoutError
from .prims import PrimitiveError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="alduo", description="SKY130 dual-rail CPL cell library")
    sub = parser.add_subparsers(dest="command", required=True)
    one = sub.add_parser("cell", help="write the GDS, schematic, LEF and functional Verilog of one cell")
    one.add_argument("name", help="short name, for example cplxor2_dd")
    one.add_argument("--drive", type=int, default=None)
    one.add_argument("-o", "--out", required=True, help="output folder, made if missing")
    every = sub.add_parser("cells", help="write every cell into a build folder")
    every.add_argument("-o", "--out", default="build", help="output folder, made if missing")
    lib = sub.add_parser("lib", help="characterise the extracted cells and write Liberty for each corner")
    lib.add_argument("--corners", default="tt,ss", help="corner names of the limits file, comma separated")
    lib.add_argument("--cells", default=None, help="only these cells, comma separated")
    lib.add_argument("-o", "--out", default="build/lib", help="Liberty folder, made if missing")
    lib.add_argument("--extracted", default="build/extracted", help="netlists from signoff extract")
    lib.add_argument("--lef", default="build/lef", help="LEF folder, for the cell areas")
    lib.add_argument("--limits", default="signoff/alduo.limits.toml", help="the corners' source")
    lib.add_argument("--work", default="build/char", help="one run folder a deck")
    lib.add_argument("--verilog", default="build/cells", help="folder of the timed Verilog models from the tt Liberty")
    lib.add_argument("--jobs", type=int, default=None, help="worker count (default: the cores less one)")
    args = parser.parse_args(argv)
    if args.command == "lib":
        return _lib(args)
    try:
        if args.command == "cell":
            for path in write_cell(args.name, args.drive, args.out):
                print(path)
        else:
            for path in write_all(args.out):
                print(path)
    except (BuildError, CircuitError, LayoutError, PrimitiveError, backends.BackendError) as error:
        print(f"alduo: {error}", file=sys.stderr)
        return 2
    return 0


def _lib(args):
    from .char import build as characterise
    from .char.measure import MeasureError
    from .char.spice import SimulationError
    try:
        names = args.cells.split(",") if args.cells else None
        for path in characterise.run_lib(args.corners.split(","), args.out, args.extracted, args.lef,
                                         args.limits, args.work, names, args.jobs, args.verilog):
            print(path)
    except (characterise.LibError, SimulationError, MeasureError, FileNotFoundError, ValueError) as error:
        print(f"alduo: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
