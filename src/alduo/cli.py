"""Command line: alduo cell, alduo cells, alduo lib, alduo size."""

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
    lib.add_argument("--jobs", type=int, default=None, help="worker count (default: one a usable core)")
    lib.add_argument("--check", action="store_true", help="check the built Liberty and Verilog, simulating nothing")
    lib.add_argument("--pending", default="signoff/pending", help="rows lib-check:PLACE list known misses")
    from .size import search
    size = sub.add_parser("size", help="size the restoring pfets of a CPL cell under mismatch")
    search.add_arguments(size)
    given = sys.argv[1:] if argv is None else list(argv)
    args = parser.parse_args(given)
    if args.command == "lib":
        return _lib(args)
    if args.command == "size":
        return search.run(args, given[given.index("size") + 1:])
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
    if args.check:
        return _check(args)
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


def _check(args):
    from .char import check
    problems = check.run(args.corners.split(","), args.out, args.verilog, args.limits)
    try:
        rows = check.pending_rows(args.pending)
    except OSError as error:
        print(f"alduo: pending list cannot be read: {error}", file=sys.stderr)
        return 2
    failing, listed, stale = check.sort_listed(problems, rows)
    for line in listed:
        print(f"listed in {args.pending}: {line}")
    for row in stale:
        failing.append(f"nothing fails under the pending row {row}: remove the row")
    for line in failing:
        print(f"alduo: {line}", file=sys.stderr)
    if failing:
        return 2
    print(f"alduo lib --check: {args.out} and {args.verilog} pass, {len(listed)} problems listed as pending")
    return 0


if __name__ == "__main__":
    sys.exit(main())
