"""Cross-check of a spread deck without mismatch, against one instance and against one event alone."""

import argparse
import os
import subprocess
import sys
import tomllib
from pathlib import Path

from ..char import events as ev
from ..char.spice import MODELS, SimulationError, read_raw
from . import deck as decks
from .post import Limits, PostError, analyse, read_manifest

AGREE_PS = 2.0
FINE_STEP = "2p"                    # a step this short leaves the solver's own error under 1 ps
FINE_OPTIONS = ".option klu reltol=1e-4"
SPICEINIT = ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"]


class CrossError(RuntimeError):
    pass


def corner_of(limits_path, name):
    with open(limits_path, "rb") as handle:
        corners = {c["name"]: c for c in tomllib.load(handle).get("corner", [])}
    if name not in corners:
        raise CrossError(f"no corner {name} in {limits_path}; it has {', '.join(corners)}")
    return corners[name]


def runnable(text, netlist, corner):
    """A deck with the kit's models (no mismatch), the extracted cell and the corner's parameters."""
    lines = text.splitlines()
    params = " ".join(f"{k}={v}" for k, v in sorted(corner.get("params", {}).items()))
    head = [lines[0], f".lib {MODELS} {corner['process']}", f".include {Path(netlist).resolve()}",
            f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    if params:
        head.append(f".param {params}")
    return "\n".join(head + lines[1:]) + "\n"


def simulate(folder, text):
    """One ngspice run in its own folder; returns the waveforms and the CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / "deck.sp").write_text(text)
    raw = folder / decks.RAW
    if raw.exists():
        raw.unlink()
    with open(folder / "ngspice.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    if os.waitstatus_to_exitcode(status) != 0 or not raw.is_file():
        raise CrossError(f"ngspice failed in {folder}; see its ngspice.log")
    try:
        return read_raw(raw), usage.ru_utime + usage.ru_stime
    except SimulationError as error:
        raise CrossError(str(error)) from None


def walk_deck(cell, events_dir, lib_dir, **text_options):
    """The array's walk through every slot with one instance."""
    bench = decks.load_bench(cell, events_dir, lib_dir, instances=1)
    slots = decks.schedule(ev.groups(bench.circuit.inputs), bench.events, bench.loads)
    return decks.deck_text(bench, slots, "; one instance of the cross-check", **text_options)


def single_deck(cell, events_dir, lib_dir, slot, **text_options):
    """One instance that starts in the slot's state and makes the slot's edge, its load fixed."""
    bench = decks.load_bench(cell, events_dir, lib_dir, instances=1)
    groups = ev.groups(bench.circuit.inputs)
    event = decks.ListedEvent(slot["pin"], slot["direction"], {k: v for k, v in slot["before"].items()
                                                               if k != slot["pin"]})
    group = next(g for g in groups if g.true == slot["pin"])
    phase = 0 if slot["lead"] in (None, group.true) else 1
    slots = decks.schedule(groups, [event], (slot["load"],), phase)
    if len(slots) != 1 or slots[0].lead != slot["lead"]:
        raise CrossError(f"the one-instance deck does not repeat slot {slot['slot']}")
    return bench, decks.deck_text(bench, slots, "; one event of the cross-check", **text_options)


def worst_slot(result, slots):
    """The slot of instance 0 with the largest rail skew, or the first one for a cell without pairs."""
    def largest(number):
        values = [v for f, v in result.measured[(0, number)].items() if f.startswith("skew") and v is not None]
        return max(values, default=-1.0)
    return max(range(len(slots)), key=lambda number: (largest(number), -number))


def compare(array, single, slot_number, instance=0, single_slot=0):
    """Each figure of one instance in the slot against the other run's, with the difference in ps."""
    rows = []
    other_figures = single.measured[(0, single_slot)]
    for figure, value in sorted(array.measured[(instance, slot_number)].items()):
        other = other_figures.get(figure)
        if value is None or other is None:
            rows.append((figure, value, other, None))
        else:
            rows.append((figure, value, other, abs(value - other) * 1e12))
    return rows


def judge(rows):
    """Whether every figure agrees within AGREE_PS, with a line for each."""
    if not rows:
        return False, ["the slot holds no figure"]
    agree, lines = True, []
    for figure, value, other, difference in rows:
        unit, scale = ("ps", 1e12) if figure.startswith("skew") else ("ns", 1e9)
        shown = [f"{v * scale:.4g} {unit}" if v is not None else "none" for v in (value, other)]
        if difference is None:
            both = value is None and other is None
            agree &= both
            verdict = "missing in both" if both else "MISSING IN ONE"
        else:
            agree &= difference <= AGREE_PS
            verdict = f"{difference:.2f} ps" + ("" if difference <= AGREE_PS else f", over {AGREE_PS} ps")
        lines.append(f"  {figure:16s} {shown[0]:>12s} {shown[1]:>12s}  {verdict}")
    lines.append("agree" if agree else f"DISAGREE: over {AGREE_PS} ps or missing in one run")
    return agree, lines


def largest_by_kind(rows):
    found = {}
    for figure, _, _, difference in rows:
        if difference is not None:
            kind = figure.split()[0]
            found[kind] = max(found.get(kind, 0.0), difference)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m alduo.spread.cross", description=__doc__)
    parser.add_argument("cell", help="short name, as in the bench: fa_dd_1")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--slot", type=int, help="the slot to run alone; the one with the largest skew by default")
    parser.add_argument("--limits", default="signoff/alduo.limits.toml")
    parser.add_argument("--benches", default="benches")
    parser.add_argument("--events", default="benches/events")
    parser.add_argument("--lib", default="build/lib")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--work", default="build/spread-cross")
    args = parser.parse_args(argv)
    cell = decks.PREFIX + args.cell
    work = Path(args.work) / f"{args.cell}_{args.corner}"
    try:
        corner = corner_of(args.limits, args.corner)
        params = corner.get("params", {})
        limits = Limits(params["skew_bound_ps"], params["restore_window_ns"], params["restore_level"], corner["vdd"])
        netlist = Path(args.extracted) / f"{cell}.spice"
        if not netlist.is_file():
            raise CrossError(f"no extracted netlist {netlist}")

        def run(name, text):
            (work / name).mkdir(parents=True, exist_ok=True)
            (work / name / "manifest.sp").write_text(text)
            header, slots = read_manifest(work / name / "manifest.sp")
            vectors, cpu = simulate(work / name, runnable(text, netlist, corner))
            return analyse(header, slots, vectors, limits), slots, cpu

        deck_path = Path(args.benches) / f"spread_{args.cell}.sp"
        array, slots, array_cpu = run("array", deck_path.read_text())
        walk, _, walk_cpu = run("walk", walk_deck(cell, args.events, args.lib))
        fine_walk, _, fine_cpu = run("walk-fine", walk_deck(cell, args.events, args.lib, max_step=FINE_STEP,
                                                            options=FINE_OPTIONS))
        number = args.slot if args.slot is not None else worst_slot(array, slots)
        if not 0 <= number < len(slots):
            raise CrossError(f"slot {number} is not one of the deck's {len(slots)}")
        _, text = single_deck(cell, args.events, args.lib, slots[number], max_step=FINE_STEP, options=FINE_OPTIONS)
        single, _, single_cpu = run("single-fine", text)
        _, text = single_deck(cell, args.events, args.lib, slots[number])
        single_ci, _, _ = run("single", text)
    except (CrossError, decks.DeckError, PostError, KeyError, OSError) as error:
        print(f"spread cross-check: {error}", file=sys.stderr)
        return 1

    slot = slots[number]
    print(f"{cell} at {args.corner} without mismatch; CPU {array_cpu:.0f} s for the array, "
          f"{walk_cpu + fine_cpu + single_cpu:.0f} s for the rest")

    # Without mismatch every instance of the array must repeat instance 0
    rows = [row for instance in range(1, array.instances) for n in range(len(slots))
            for row in compare(array, array, n, instance, n)]
    alike, _ = judge(rows) if rows else (True, [])
    worst = max((row[3] for row in rows if row[3] is not None), default=0.0)
    print(f"the array's {array.instances} instances against instance 0, every slot and figure: largest "
          f"difference {worst:.4f} ps ({'agree' if alike else 'DISAGREE'})")

    # The walk stands in for the array at a 2 ps step: instances share only ideal sources, so one
    # instance sees what each instance of the array sees, and the array at that step would take an hour
    print(f"slot {number} ({slot['pin']} {slot['direction']} at {slot['load']} load, "
          f"{slot['lead'] or slot['pin']} leading) alone against the one-instance walk, both at a {FINE_STEP} step:")
    alone, lines = judge(compare(fine_walk, single, number))
    print("\n".join(lines))

    # What the deck's own step and tolerance give away, for the record
    def summary(rows):
        return ", ".join(f"{kind} {value:.1f} ps" for kind, value in sorted(largest_by_kind(rows).items()))
    print("at the deck's step, the array against the one-instance walk, every slot: " + summary(
        [row for n in range(len(slots)) for row in compare(array, walk, n, 0, n)]))
    print(f"the walk at the deck's step against a {FINE_STEP} step, every slot: " + summary(
        [row for n in range(len(slots)) for row in compare(walk, fine_walk, n, 0, n)]))
    print(f"slot {number} alone at the deck's step against the array: " + summary(compare(array, single_ci, number)))
    return 0 if alike and alone else 1


if __name__ == "__main__":
    sys.exit(main())
