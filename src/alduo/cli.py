"""Command line: alduo cell, alduo cells."""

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
    args = parser.parse_args(argv)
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


if __name__ == "__main__":
    sys.exit(main())
