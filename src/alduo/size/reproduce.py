"""Reproduction run of the sizing study: the least pull-ups' worst rail skew at ss against issue 11's figures."""

import argparse
import sys
from pathlib import Path

from alduo.spread import events as search

from .bench import BenchError, Condition, cell_of, simulate_all, variant
from .edit import Size

# Worst skew of the extracted cells with the least pull-ups, ideal 100 ps ramps and 5 fF a rail, at ss
TARGETS_PS = {"alduo__cplxor2_dd_1": 123.0, "alduo__fa_dd_1": 139.0, "alduo__fa_sd_1": 132.0}
TOLERANCE = 0.10
CONDITION = Condition(0.1, 5.0)
LEAST = Size(0.42, 0.15, "pfet_01v8")


def within(found_ps, target_ps, tolerance=TOLERANCE):
    return abs(found_ps - target_ps) <= tolerance * target_ps


def main(argv=None, out=sys.stdout):
    parser = argparse.ArgumentParser(
        prog="python -m alduo.size.reproduce",
        description="Measure the worst rail skew of each cell with the least restoring pfets, ideal ramps, "
                    "one load on every output and no mismatch, and compare it with the figure it must reproduce.")
    parser.add_argument("--cells", nargs="+", default=list(TARGETS_PS), help="full cell names")
    parser.add_argument("--limits", default="signoff/alduo.limits.toml", help="corner and restore parameters")
    parser.add_argument("--corner", default="ss", help="corner of the limits file")
    parser.add_argument("--extracted", default="build/extracted", help="netlists from signoff extract")
    parser.add_argument("--work", default="build/sizing/reproduce", help="edited netlists and run folders")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (at most 3)")
    args = parser.parse_args(argv)

    unknown = [name for name in args.cells if name not in TARGETS_PS]
    if unknown:
        print(f"reproduce: no figure to reproduce for {', '.join(unknown)}", file=sys.stderr)
        return 1
    try:
        entry, params = search.corner_of(args.limits, args.corner)
        work = Path(args.work)
        jobs = []
        for name in args.cells:
            cell = cell_of(name, Path(args.extracted) / f"{name}.spice")
            least = variant(cell, "least pull-ups", f"{name}__least", work / "netlists", restore=LEAST)
            jobs.append((name, [least], [CONDITION]))
        found, cpu = simulate_all(jobs, entry.corner, params["restore_level"], work / "runs", args.jobs)
    except (BenchError, search.SearchError, OSError) as error:
        print(f"reproduce: {error}", file=sys.stderr)
        return 1

    corner = entry.corner
    print(f"{corner.name}, {corner.vdd:g} V, {corner.temp:g} C, no mismatch; restoring pfets W {LEAST.w:g} "
          f"L {LEAST.l:g} {LEAST.model}; straight ramps of {CONDITION.transition_ns * 1000:g} ps (20-80%), both "
          f"rails of a pair together; {CONDITION.load_ff:g} fF on every output", file=out)
    rows = [("cell", "worst skew ps", "figure ps", "difference", "verdict", "worst event")]
    misses = 0
    for name in args.cells:
        outcome = found[name][0]
        skew, event, output = outcome.worst_skew()
        skew_ps = skew * 1e12
        target = TARGETS_PS[name]
        good = within(skew_ps, target)
        misses += not good
        rows.append((name, f"{skew_ps:.1f}", f"{target:g}", f"{(skew_ps - target) / target * 100:+.1f}%",
                     "reproduced" if good else f"MISS (outside {TOLERANCE * 100:g}%)",
                     f"{search.describe(event)}, {output}"))
    widths = [max(len(row[k]) for row in rows) for k in range(len(rows[0]))]
    for row in rows:
        print("  ".join(value.ljust(width) for value, width in zip(row, widths)).rstrip(), file=out)
    print(f"{len(args.cells) - misses} of {len(args.cells)} reproduced; {cpu:.1f} CPU s of ngspice", file=out)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
