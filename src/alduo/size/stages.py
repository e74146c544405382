"""Output stage, pass nfets and input inverters of the CPL cells under the spread bench's drive, without mismatch."""

import argparse
import hashlib
import itertools
import json
import math
import os
import shlex
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from alduo import build as cells
from alduo.char import grid
from alduo.circuit import PREFIX
from alduo.spread import deck as decks, study

from . import search
from .bench import BenchError
from .edit import NetlistError, Size, edit
from .search import Design, Runner, SizeError, Trial

CELLS = ("alduo__cplxor2_dd_1", "alduo__fa_dd_1", "alduo__fa_sd_1")
STAGES = ((1.0, 1.26), (1.0, 1.68), (1.5, 2.1), (2.0, 2.1))     # output nfet and pfet, um
WIDTHS = (0.84, 1.26, 1.68, 2.1)                                 # restoring pfets, um
PASSES = (0.42, 0.65)                                            # adder core pass nfets, um
INPUTS = ((0.65, 0.84), (1.0, 1.26), (1.5, 2.1))                 # fa_sd input inverters, um
TRANSITIONS = {"ss": (0.5, 0.3), "tt": (0.5, 0.3, 0.2)}
SHOWN_W = 1.68                                                   # pull-up width of the single-width rows
MAX_JOBS = 3

CHOSEN = {"stage": (1.5, 2.1), "passes": 0.65, "inputs": (1.5, 2.1)}
# The values before this study: the design-choice sweep's stages, the drawn pass nfets and input inverters
BEFORE = {"alduo__cplxor2_dd_1": {"stage": (1.0, 1.26)},
          "alduo__fa_dd_1": {"stage": (1.0, 1.68), "passes": 0.42},
          "alduo__fa_sd_1": {"stage": (1.0, 1.68), "passes": 0.42, "inputs": (0.65, 0.84)}}
CHOICE_NAMES = {"stage": "output stage", "passes": "pass nfets", "inputs": "input inverters"}


# VARIANTS
@dataclass(frozen=True)
class Variant:
    cell: str
    stage: tuple
    width: float
    passes: float = None        # None keeps the drawn pass nfets
    inputs: tuple = None        # None: the cell has no input inverters

    def label(self):
        parts = [f"stage {self.stage[0]:g}/{self.stage[1]:g}", f"W {self.width:g}"]
        if self.passes is not None:
            parts.append(f"pass {self.passes:g}")
        if self.inputs is not None:
            parts.append(f"inputs {self.inputs[0]:g}/{self.inputs[1]:g}")
        return f"{decks.short_name(self.cell)} " + ", ".join(parts)


def chosen(cell, width=SHOWN_W, **change):
    """The chosen design of a cell at a pull-up width, with any choice given in `change` instead."""
    values = {"stage": CHOSEN["stage"], "passes": None, "inputs": None}
    if cell != "alduo__cplxor2_dd_1":
        values["passes"] = CHOSEN["passes"]
    if cell == "alduo__fa_sd_1":
        values["inputs"] = CHOSEN["inputs"]
    values.update(change)
    return Variant(cell, values["stage"], width, values["passes"], values["inputs"])


def grid_of(cell):
    """(variant, corner, transition) of every run of a cell, in order and without repeats.

    Every stage meets every width at both corners. The old pass width and input inverters are run with the
    chosen stage, at every width at ss and at SHOWN_W at tt; fa_dd_1 also runs the old pass width with
    every stage at ss, to show that no stage makes up for it."""
    adder = cell != "alduo__cplxor2_dd_1"
    ss = [chosen(cell, w, stage=s) for s in STAGES for w in WIDTHS]
    tt = list(ss)
    if adder:
        ss += [chosen(cell, w, passes=PASSES[0]) for w in WIDTHS]
        tt += [chosen(cell, passes=PASSES[0])]
    if cell == "alduo__fa_dd_1":
        ss += [chosen(cell, stage=s, passes=PASSES[0]) for s in STAGES]
    if cell == "alduo__fa_sd_1":
        ss += [chosen(cell, w, inputs=i) for i in INPUTS for w in WIDTHS]
        tt += [chosen(cell, inputs=i) for i in INPUTS]
    runs = []
    for corner, variants in (("ss", ss), ("tt", tt)):
        for variant in dict.fromkeys(variants):
            runs += [(variant, corner, t) for t in TRANSITIONS[corner]]
    return runs


# RUNS
class VariantRunner(Runner):
    """The sizing study's runner on a netlist whose pass nfets and input inverters are also edited.

    Every variant is an edit of the extraction from 'make lib', so it keeps the wiring capacitance of that drawing."""

    def __init__(self, variant, model, length, args, params, out):
        family = search.CELLS[variant.cell]
        super().__init__(variant.cell, Design(family, model, length, variant.stage, variant.inputs), args, params,
                         out)
        self.variant = variant

    def netlist(self, width):
        if width != self.variant.width:
            raise SizeError(f"{self.variant.label()}: asked for W {width:g} um")
        variant, design = self.variant, self.design
        sizes = {}
        if variant.passes is not None:
            sizes["pass_nfet"] = Size(variant.passes)
        if variant.inputs is not None:
            sizes["input_nfet"], sizes["input_pfet"] = Size(variant.inputs[0]), Size(variant.inputs[1])
        try:
            edited = edit(self.source.read_text(), self.circuit, restore=Size(width, design.l, design.model),
                          nfet=Size(variant.stage[0]), pfet=Size(variant.stage[1]), **sizes)
        except NetlistError as error:
            raise SizeError(f"{self.source}: {error}") from None
        text = f"* {variant.label()}, edited by alduo.size.stages from {decks.shown(self.source)}\n" + edited.text
        digest = hashlib.sha256(text.encode()).hexdigest()[:12]
        folder = self.work / "netlists"
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{self.name}__{digest}.spice"
        if not path.is_file():
            # Written aside and renamed, so that a run on another thread never reads half a netlist
            spare = path.with_suffix(f".{os.getpid()}.part")
            spare.write_text(text)
            spare.replace(path)
        return path.resolve()


def light_loads(args, points):
    """Each corner's min_capacitance: its Liberty's least dual-rail input capacitance, in fF."""
    listed = grid.corners(args.limits)
    found = {}
    for point in points:
        path = Path(args.lib) / Path(listed[point.corner.name].lib).name
        found[point.corner.name] = search.lightest_dual_input(path)[0]
    return found


def run_grid(runs, args, out):
    """Every run of `runs`, at most args.jobs at once; returns the records in the same order."""
    locked, _, params = search.points_of(args.limits, "tt,ss")
    points = {p.corner.name: p for p in locked}
    light = light_loads(args, locked)
    table = search.read_table(args.table)
    runners = {}
    for variant, _, _ in runs:
        if variant not in runners:
            design = search.design_of(table, search.CELLS[variant.cell])
            runner = VariantRunner(variant, design.model, design.l, args, params, out)
            runner.jobs = 1
            runner.netlist(variant.width)
            runners[variant] = runner
    trials = []
    for variant, corner, transition in runs:
        rails = runners[variant].circuit.inputs
        trials.append(Trial(variant.width, tuple(sorted((rail, transition) for rail in rails)), light[corner],
                            search.HEAVY_FF, points[corner]))
    done = itertools.count(1)

    def one(index):
        variant, corner, transition = runs[index]
        (found,) = runners[variant].run([trials[index]])
        print(f"stages: {next(done)}/{len(runs)} {variant.label()}, {corner} {transition:g} ns: skew "
              f"{_ps(found.skew_max_ps)} ps, restore {_ns(found.restore_max_ns)} ns, "
              f"{found.misses} misses; {found.cpu_s:.1f} CPU s{' reused' if found.reused else ''}", file=out,
              flush=True)
        return record_of(variant, corner, transition, trials[index], found)

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        records = list(pool.map(one, range(len(runs))))
    return records, params, light


# RECORDS
FIELDS = {"cell": str, "stage": list, "width": float, "passes": (float, type(None)), "inputs": (list, type(None)),
          "corner": str, "transition_ns": float, "light_ff": float, "heavy_ff": float, "skew_ps": (float, str),
          "restore_ns": (float, str), "good": bool, "misses": int, "cpu_s": float, "reused": bool}
NEVER = "never"                 # a rail that did not cross or a node that did not settle; JSON has no infinity


def _stored(value):
    return NEVER if value == math.inf else value


def record_of(variant, corner, transition, trial, found):
    if found.skew_max_ps is None or found.restore_max_ns is None:
        raise SizeError(f"{variant.label()} at {corner} {transition:g} ns left no skew or no restore figure")
    return {"cell": variant.cell, "stage": list(variant.stage), "width": variant.width, "passes": variant.passes,
            "inputs": None if variant.inputs is None else list(variant.inputs), "corner": corner,
            "transition_ns": transition, "light_ff": trial.light_ff, "heavy_ff": trial.heavy_ff,
            "skew_ps": _stored(found.skew_max_ps), "restore_ns": _stored(found.restore_max_ns),
            "good": not found.bad, "misses": found.misses, "cpu_s": found.cpu_s, "reused": found.reused}


@dataclass(frozen=True)
class Row:
    variant: Variant
    corner: str
    transition: float
    skew_ps: float              # math.inf where a rail did not cross
    restore_ns: float           # math.inf where a node did not settle
    good: bool
    cpu_s: float
    reused: bool


def _figure(value, where, key):
    if value == NEVER:
        return math.inf
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value or value < 0:
        raise SizeError(f"{where}: {key} is {value!r}")
    return float(value)


def row_of(record, where="record"):
    """A stored record checked field by field; anything missing, extra or of the wrong type is refused."""
    if not isinstance(record, dict):
        raise SizeError(f"{where} is not a table")
    missing = sorted(set(FIELDS) - set(record))
    extra = sorted(set(record) - set(FIELDS))
    if missing or extra:
        raise SizeError(f"{where}: missing {missing or 'nothing'}, unknown {extra or 'nothing'}")
    for key, kind in FIELDS.items():
        value = record[key]
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            continue
        if not isinstance(value, kind) or (kind is int and isinstance(value, bool)):
            raise SizeError(f"{where}: {key} is {value!r}")
    if record["cell"] not in CELLS or record["corner"] not in TRANSITIONS:
        raise SizeError(f"{where}: no cell {record['cell']!r} or corner {record['corner']!r} in the study")
    pairs = [record["stage"]] + ([record["inputs"]] if record["inputs"] is not None else [])
    if any(len(p) != 2 or not all(isinstance(v, (int, float)) and not isinstance(v, bool) and v > 0 for v in p)
           for p in pairs):
        raise SizeError(f"{where}: a stage or inputs pair is not two widths")
    variant = Variant(record["cell"], tuple(float(v) for v in record["stage"]), float(record["width"]),
                      None if record["passes"] is None else float(record["passes"]),
                      None if record["inputs"] is None else tuple(float(v) for v in record["inputs"]))
    return Row(variant, record["corner"], float(record["transition_ns"]),
               _figure(record["skew_ps"], where, "skew_ps"), _figure(record["restore_ns"], where, "restore_ns"),
               record["good"], float(record["cpu_s"]), record["reused"])


def read_rows(records):
    rows = {}
    for index, record in enumerate(records):
        row = row_of(record, f"record {index + 1}")
        key = (row.variant, row.corner, row.transition)
        if key in rows:
            raise SizeError(f"record {index + 1}: {row.variant.label()} at {row.corner} {row.transition:g} ns "
                            "is recorded twice")
        rows[key] = row
    return rows


def find(rows, variant, corner, transition):
    row = rows.get((variant, corner, transition))
    if row is None:
        raise SizeError(f"no run of {variant.label()} at {corner} with {transition:g} ns inputs")
    return row


def complete(rows, runs):
    """Every run of the grid must have its record."""
    for variant, corner, transition in runs:
        find(rows, variant, corner, transition)


# JUDGEMENT
def margins(row, bound_ps, window_ns):
    """(bound less skew, window less restore), both in ps."""
    return bound_ps - row.skew_ps, (window_ns - row.restore_ns) * 1000


def passes(row, bound_ps, window_ns):
    """A run passes when the bench found no miss and both figures are inside their limits."""
    return row.good and row.skew_ps <= bound_ps and row.restore_ns <= window_ns


def worst(rows):
    """The largest skew and the latest restore over `rows`, each from the row that gives it."""
    rows = list(rows)
    if not rows:
        raise SizeError("no run to take the worst of")
    return max(row.skew_ps for row in rows), max(row.restore_ns for row in rows)


def least_passing(rows, bound_ps, window_ns):
    """The least pull-up width of `rows` (one a width) that passes; None where none passes."""
    rows = list(rows)
    widths = [row.variant.width for row in rows]
    if not rows or len(set(widths)) != len(widths):
        raise SizeError("least_passing needs exactly one run a width")
    return min((row.variant.width for row in rows if passes(row, bound_ps, window_ns)), default=None)


# TABLES
def _ps(value):
    return "no crossing" if value == math.inf else f"{value:.1f}"


def _ns(value):
    return "never" if value == math.inf else f"{value:.3f}"


def _pair(pair):
    return f"{pair[0]:g}/{pair[1]:g}"


def cell_text(row, bound_ps, window_ns):
    return f"{_ps(row.skew_ps)} / {_ns(row.restore_ns)}" + (" *" if passes(row, bound_ps, window_ns) else "")


def margin_text(row, bound_ps, window_ns):
    skew, window = margins(row, bound_ps, window_ns)
    shown = [f"{value:+.0f}" if value != -math.inf else "-inf" for value in (skew, window)]
    return f"{_ps(row.skew_ps)} ({shown[0]}) / {_ns(row.restore_ns)} ({shown[1]})"


def width_table(rows, variants, corner, bound_ps, window_ns, what):
    """One line per variant family (`what` names it) and transition, one column per width."""
    head = [f"| {what} | inputs ns | " + " | ".join(f"W {w:g}" for w in WIDTHS) + " | least passing W |",
            "|---|---|" + "---|" * len(WIDTHS) + "---|"]
    lines = []
    for name, make in variants:
        for transition in TRANSITIONS[corner]:
            found = [find(rows, make(w), corner, transition) for w in WIDTHS]
            least = least_passing(found, bound_ps, window_ns)
            lines.append(f"| {name} | {transition:g} | " + " | ".join(cell_text(r, bound_ps, window_ns) for r in found)
                         + f" | {'none' if least is None else f'{least:g}'} |")
    return head + lines


def point_table(rows, variants, corner, bound_ps, window_ns, what):
    """One line per variant, at SHOWN_W, one column per transition."""
    head = [f"| {what} | " + " | ".join(f"{t:g} ns" for t in TRANSITIONS[corner]) + " |",
            "|---|" + "---|" * len(TRANSITIONS[corner])]
    return head + [f"| {name} | " + " | ".join(cell_text(find(rows, variant, corner, t), bound_ps, window_ns)
                                              for t in TRANSITIONS[corner]) + " |" for name, variant in variants]


CONDITIONS = (("ss", 0.5), ("ss", 0.3), ("tt", 0.5), ("tt", 0.3))


def choice_rows(rows, bound_ps, window_ns):
    """Before and after of each choice at SHOWN_W, every other choice as chosen; with the least margins at ss."""
    head = ["| cell | choice | value | " + " | ".join(f"{c} {t:g} ns" for c, t in CONDITIONS)
            + " | least margins at ss, ps |",
            "|---|---|---|" + "---|" * len(CONDITIONS) + "---|"]
    lines = []
    for cell in CELLS:
        for choice, old in BEFORE[cell].items():
            for state, variant in (("before", chosen(cell, **{choice: old})), ("after", chosen(cell))):
                value = old if state == "before" else CHOSEN[choice]
                found = [find(rows, variant, c, t) for c, t in CONDITIONS]
                skew, restore = worst(find(rows, variant, "ss", t) for t in TRANSITIONS["ss"])
                least = f"{bound_ps - skew:+.0f}, {(window_ns - restore) * 1000:+.0f}"
                shown = _pair(value) if isinstance(value, tuple) else f"{value:g}"
                lines.append(f"| {decks.short_name(cell)} | {CHOICE_NAMES[choice]} | {state} {shown} | "
                             + " | ".join(margin_text(r, bound_ps, window_ns) for r in found) + f" | {least} |")
    return head + lines


def report_text(rows, meta):
    bound, window = meta["skew_bound_ps"], meta["restore_window_ns"]
    lines = ["# Output stage, pass nfets and input inverters under the spread bench", "",
             f"Generated by `{meta['command']}` (src/alduo/size/stages.py) at commit {meta['commit']}.", "",
             "Every figure is the worst of one deck without mismatch over every event and both loads, as skew ps / "
             f"restore ns; * marks a run without a miss and inside {bound:g} ps and {window:g} ns. "
             "Widths are in um. Every variant is an edit of the extraction from make lib, whose wiring it keeps. "
             f"min_capacitance is {meta['light_ff']['ss']:.4g} fF at ss and {meta['light_ff']['tt']:.4g} fF at tt, "
             f"max_capacitance {search.HEAVY_FF:g} fF.", "",
             f"{meta['decks']} decks, {meta['cpu_s']:.0f} CPU s of ngspice ({meta['cpu_reused_s']:.0f} of them in runs "
             "kept from earlier), " f"{meta['wall_s'] / 60:.1f} min wall with {meta['jobs']} runs at once.", "",
             "## Before and after each choice", "",
             f"At W {SHOWN_W:g}, every other choice as chosen; skew ps (margin to {bound:g} ps) / restore ns "
             f"(margin to {window:g} ns, in ps).", ""]
    lines += choice_rows(rows, bound, window)
    for cell in CELLS:
        short = decks.short_name(cell)
        lines += ["", f"## {short}"]
        for corner in ("ss", "tt"):
            lines += ["", f"### {corner}", ""]
            tail = []
            if cell != "alduo__cplxor2_dd_1":
                tail.append(f"pass {CHOSEN['passes']:g}")
            if cell == "alduo__fa_sd_1":
                tail.append(f"inputs {_pair(CHOSEN['inputs'])}")
            named = f"stage ({', '.join(tail)})" if tail else "stage"
            lines += width_table(rows, [(_pair(s), lambda w, s=s: chosen(cell, w, stage=s)) for s in STAGES],
                                 corner, bound, window, named)
            if corner == "ss":
                if cell != "alduo__cplxor2_dd_1":
                    lines += [""] + width_table(
                        rows, [(f"{PASSES[0]:g}", lambda w: chosen(cell, w, passes=PASSES[0]))], corner, bound,
                        window, f"pass (stage {_pair(CHOSEN['stage'])})")
                if cell == "alduo__fa_dd_1":
                    lines += [""] + point_table(rows, [(_pair(s), chosen(cell, stage=s, passes=PASSES[0]))
                                                       for s in STAGES], corner, bound, window,
                                                f"stage (pass {PASSES[0]:g}, W {SHOWN_W:g})")
                if cell == "alduo__fa_sd_1":
                    lines += [""] + width_table(rows, [(_pair(i), lambda w, i=i: chosen(cell, w, inputs=i))
                                                       for i in INPUTS], corner, bound, window,
                                                f"inputs (stage {_pair(CHOSEN['stage'])}, pass {CHOSEN['passes']:g})")
            elif cell != "alduo__cplxor2_dd_1":
                others = [("as chosen", chosen(cell)), (f"pass {PASSES[0]:g}", chosen(cell, passes=PASSES[0]))]
                if cell == "alduo__fa_sd_1":
                    others += [(f"inputs {_pair(i)}", chosen(cell, inputs=i)) for i in INPUTS if i != CHOSEN["inputs"]]
                lines += [""] + point_table(rows, others, corner, bound, window,
                                            f"at W {SHOWN_W:g}, stage {_pair(CHOSEN['stage'])}")
    return "\n".join(lines) + "\n"


# PLOT
def plot(rows, path, bound_ps, window_ns):
    """Skew and restore against pull-up width: one row of panels a cell and corner, a line a stage and transition."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError as error:
        raise SizeError(f"matplotlib is needed for the plot: {error}") from None
    panels = [(cell, corner) for cell in CELLS for corner in ("ss", "tt")]
    figure, axes = plt.subplots(len(panels), 2, figsize=(11, 3 * len(panels)), squeeze=False)
    styles = {0.5: "-", 0.3: "--", 0.2: ":"}
    colours = dict(zip(STAGES, ("tab:blue", "tab:orange", "tab:green", "tab:red")))
    for (cell, corner), (left, right) in zip(panels, axes):
        for stage in STAGES:
            for transition in TRANSITIONS[corner]:
                found = sorted((row for (variant, c, t), row in rows.items()
                                if variant == chosen(cell, variant.width, stage=stage) and c == corner
                                and t == transition), key=lambda row: row.variant.width)
                if not found:
                    continue
                widths = [row.variant.width for row in found]
                for axis, values in ((left, [row.skew_ps for row in found]),
                                     (right, [row.restore_ns for row in found])):
                    values = [v if v != math.inf else float("nan") for v in values]
                    axis.plot(widths, values, "o" + styles[transition], color=colours[stage], markersize=3,
                              label=f"{_pair(stage)}, {transition:g} ns")
        left.axhline(bound_ps, color="grey", linestyle=":")
        right.axhline(window_ns, color="grey", linestyle=":")
        left.set_ylabel(f"{decks.short_name(cell)} {corner}\nworst skew (ps)")
        right.set_ylabel("latest restore (ns)")
        left.legend(fontsize=6, ncol=2)
    for axis in axes[-1]:
        axis.set_xlabel("restoring pfet width (um)")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)
    plt.close(figure)
    return path


# COMMAND
def write(rows, meta, out_dir):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / "stages.md").write_text(report_text(rows, meta))
    plot(rows, out_dir / "stages.png", meta["skew_bound_ps"], meta["restore_window_ns"])


def read_json(path):
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise SizeError(f"{path} cannot be read: {error}") from None
    except ValueError as error:
        raise SizeError(f"{path} is not JSON: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("meta"), dict) or not isinstance(data.get("records"), list):
        raise SizeError(f"{path} holds no meta and records")
    meta = data["meta"]
    needed = ("command", "commit", "skew_bound_ps", "restore_window_ns", "light_ff", "decks", "cpu_s", "cpu_reused_s",
              "wall_s", "jobs", "cells")
    missing = [key for key in needed if key not in meta]
    if missing:
        raise SizeError(f"{path}: meta has no {', '.join(missing)}")
    return read_rows(data["records"]), meta


def add_arguments(parser):
    parser.add_argument("--cells", default=",".join(decks.short_name(c) for c in CELLS),
                        help="comma-separated cells, of cplxor2_dd_1, fa_dd_1 and fa_sd_1")
    parser.add_argument("--jobs", type=int, default=2, help=f"ngspice runs at once, 1 to {MAX_JOBS}")
    parser.add_argument("--from-json", help="write the tables and plot again from a stages.json, running nothing")
    parser.add_argument("--table", default="sizing/restore.toml", help="sizing table, for the pull-up model and L")
    parser.add_argument("--limits", default="signoff/alduo.limits.toml")
    parser.add_argument("--config", default="signoff/alduo.toml", help="signoff configuration, for [spice] init")
    parser.add_argument("--lib", default="build/lib", help="folder of the built Liberty files")
    parser.add_argument("--extracted", default="build/extracted", help="netlists from signoff extract")
    parser.add_argument("--events", default="benches/events", help="folder of CELL.toml event lists")
    parser.add_argument("--work", default="build/sizing/stages", help="netlists and run folders")
    parser.add_argument("--out", default="build/sizing", help="folder of stages.json, stages.md and stages.png")


def cells_of(text):
    names = [PREFIX + n.strip().removeprefix(PREFIX) for n in text.split(",") if n.strip()]
    unknown = [n for n in names if n not in CELLS]
    if unknown or not names or len(set(names)) != len(names):
        raise SizeError(f"--cells {text!r}: give each of {', '.join(decks.short_name(c) for c in CELLS)} at most once")
    return [c for c in CELLS if c in names]


def run(args, argv, out=sys.stdout):
    started = time.monotonic()
    try:
        if args.from_json:
            rows, meta = read_json(args.from_json)
            for cell in meta["cells"]:
                complete(rows, grid_of(cell))
            if sorted(meta["cells"]) != sorted(CELLS):
                raise SizeError(f"{args.from_json} holds {', '.join(meta['cells'])}; the tables need every cell")
            write(rows, meta, args.out)
            print(f"stages: wrote {Path(args.out) / 'stages.md'} and stages.png from {args.from_json}", file=out)
            return 0
        if not 1 <= args.jobs <= MAX_JOBS:
            raise SizeError(f"--jobs {args.jobs}: the machine allows 1 to {MAX_JOBS} ngspice runs at once")
        names = cells_of(args.cells)
        runs = [run for cell in names for run in grid_of(cell)]
        records, params, light = run_grid(runs, args, out)
        rows = read_rows(records)
        complete(rows, runs)
        meta = {"command": " ".join(["python -m alduo.size.stages"] + [shlex.quote(a) for a in argv]),
                "commit": search.commit_of(cells.ROOT), "skew_bound_ps": params["skew_bound_ps"],
                "restore_window_ns": params["restore_window_ns"], "light_ff": light, "decks": len(records),
                "cpu_s": sum(r["cpu_s"] for r in records),
                "cpu_reused_s": sum(r["cpu_s"] for r in records if r["reused"]),
                "wall_s": time.monotonic() - started, "jobs": args.jobs, "cells": names}
        out_dir = Path(args.out)
        out_dir.mkdir(parents=True, exist_ok=True)
        (out_dir / "stages.json").write_text(json.dumps({"meta": meta, "records": records}, indent=1))
        print(f"stages: {len(records)} decks, {meta['cpu_s'] / 60:.1f} CPU min ({meta['cpu_reused_s'] / 60:.1f} of "
              f"them reused), {meta['wall_s'] / 60:.1f} min wall; wrote {out_dir / 'stages.json'}", file=out)
        if names != list(CELLS):
            print("stages: the tables need every cell, so only stages.json was written", file=out)
            return 0
        write(rows, meta, out_dir)
        print(f"stages: wrote {out_dir / 'stages.md'} and {out_dir / 'stages.png'}", file=out)
        return 0
    except (SizeError, BenchError, decks.DeckError, study.StudyError) as error:
        print(f"alduo.size.stages: {error}", file=sys.stderr)
        return 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m alduo.size.stages", description=__doc__)
    add_arguments(parser)
    given = sys.argv[1:] if argv is None else argv
    return run(parser.parse_args(given), given)


if __name__ == "__main__":
    sys.exit(main())
