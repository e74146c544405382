"""Design-choice sweep: pull-up width and flavour against output stage, at both ends of the load range."""

import argparse
import importlib.util
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from alduo.spread import events as search

from .bench import BenchError, Condition, simulate_all, variant, leakage, simulate
from .edit import Size, output_stage

CELLS = ("alduo__cplxor2_dd_1", "alduo__fa_dd_1", "alduo__fa_sd_1")
WIDTHS = (0.42, 0.55, 0.63, 0.84, 1.05, 1.26)
FLAVOURS = {"svt": "pfet_01v8", "hvt": "pfet_01v8_hvt"}
PULL_UP_L = 0.15
TRANSITIONS_NS = (0.1, 0.5)
STAGES = {                       # output nfet and pfet width, um; None keeps the drawn stage
    "drawn": None,
    "low": (1.0, 0.55),          # lower switching threshold
    "strong": (1.0, 1.26),       # the drawn ratio, half as wide again
    "strong-n": (1.3, 0.84),     # lower threshold with the drawn pfet
    "strong-p": (1.0, 1.68),     # twice the drawn pfet, for the rising output at heavy load
    "strongest": (1.3, 1.68),
}
COST = Condition(0.1, 5.0)       # tt condition of the energy figure
INFINITE = math.inf


@dataclass(frozen=True)
class Choice:
    stage: str
    flavour: str
    width: float

    def name(self, cell):
        return f"{cell}__{self.stage.replace('-', '_')}_{self.flavour}_{round(self.width * 1000)}"

    def label(self):
        return f"{self.stage} stage, {self.flavour} {self.width:g}"


BASELINE = Choice("drawn", "svt", 0.42)


# FIGURES AND CHOICE
@dataclass
class Figure:
    """Worst skew and restore of one choice under one condition."""
    skew: float                 # s; infinite for a rail that never crosses
    skew_at: str
    restore: float              # s; infinite for a node that never settles
    restore_at: str


@dataclass
class Summary:
    choice: Choice
    skew: float                 # worst over every condition
    restore: float
    passes: bool
    margin: float               # s; the lesser of bound less skew and window less restore


def summarize(choice, figures, bound, window):
    """The worst skew and restore of a choice over its conditions, from {condition: Figure}."""
    if not figures:
        raise BenchError(f"{choice.label()}: no figures")
    skew = max(f.skew for f in figures.values())
    restore = max(f.restore for f in figures.values())
    passes = skew <= bound and restore <= window
    margin = min(bound - skew, window - restore)
    return Summary(choice, skew, restore, passes, margin)


def pick(summaries):
    """The passing choice with the most margin, the narrower pull-up on a tie; None when none passes."""
    passing = [s for s in summaries if s.passes]
    if not passing:
        return None
    return max(passing, key=lambda s: (s.margin, -s.choice.width))


# RUNS
def stage_sizes(cell, stage):
    """(nfet, pfet) widths of the output stage; the drawn one read from the circuit."""
    if STAGES[stage] is not None:
        return STAGES[stage]
    devices = output_stage(cell.circuit)
    widths = {kind: {d.w for d in devices if d.model.startswith(kind)} for kind in ("nfet", "pfet")}
    if any(len(found) != 1 for found in widths.values()):
        raise BenchError(f"{cell.name}: the drawn output devices differ in width ({widths})")
    return widths["nfet"].pop(), widths["pfet"].pop()


def make_variant(cell, choice, folder):
    restore = Size(choice.width, PULL_UP_L, FLAVOURS[choice.flavour])
    sizes = STAGES[choice.stage]
    nfet, pfet = (None, None) if sizes is None else (Size(sizes[0]), Size(sizes[1]))
    return variant(cell, choice.label(), choice.name(cell.name), folder, restore, nfet, pfet)


def sweep(cells, corner, level, work, workers):
    """Every choice of every cell at both loads and both ramps; returns {cell: {choice: {condition: Figure}}}."""
    jobs, made = [], {}
    for cell in cells:
        conditions = [Condition(t, cell.loads_ff[end]) for end in ("min", "max") for t in TRANSITIONS_NS]
        for stage in STAGES:
            for flavour in FLAVOURS:
                group = [Choice(stage, flavour, width) for width in WIDTHS]
                variants = [make_variant(cell, choice, work / "netlists") for choice in group]
                made.update({(cell.name, v.name): choice for v, choice in zip(variants, group)})
                jobs.append((f"{cell.name}__{stage.replace('-', '_')}_{flavour}", variants, conditions))
    found, cpu = simulate_all(jobs, corner, level, work / "runs", workers)
    out = {}
    for outcomes in found.values():
        for outcome in outcomes:
            cell = outcome.variant.cell.name
            choice = made[(cell, outcome.variant.name)]
            skew, skew_event, skew_output = outcome.worst_skew()
            restore, event, output, node = outcome.worst_restore()
            out.setdefault(cell, {}).setdefault(choice, {})[outcome.condition] = Figure(
                skew, f"{search.describe(skew_event)}, {skew_output}",
                restore, f"{search.describe(event)}, {output} ({node})")
    return out, cpu


def cost(cells, listed, corner, level, work):
    """Leakage and mean supply energy of an event at tt for the baseline and each cell's listed choices."""
    variants, owners = [], []
    for cell in cells:
        for choice in [BASELINE] + [c for c in listed.get(cell.name, []) if c != BASELINE]:
            variants.append(make_variant(cell, choice, work / "netlists"))
            owners.append((cell.name, choice))
    outcomes, cpu = simulate(variants, [COST], corner, level, work / "cost-events")
    power, leak_cpu = leakage(variants, corner, work / "cost-leakage")
    out = {}
    for (name, choice), item, outcome in zip(owners, variants, outcomes):
        out.setdefault(name, {})[choice] = (outcome.mean_energy(), power[item.name])
    return out, cpu + leak_cpu


# STORE
def dump(results, loads, params, corner_name, path):
    rows = []
    for cell, per_choice in results.items():
        for choice, per_condition in per_choice.items():
            for condition, figure in per_condition.items():
                rows.append({"cell": cell, "stage": choice.stage, "flavour": choice.flavour, "width": choice.width,
                             "transition_ns": condition.transition_ns, "load_ff": condition.load_ff,
                             "skew": figure.skew, "skew_at": figure.skew_at,
                             "restore": figure.restore, "restore_at": figure.restore_at})
    path.write_text(json.dumps({"corner": corner_name, "params": params, "loads": loads, "rows": rows}, indent=1))


def load(path):
    try:
        data = json.loads(Path(path).read_text())
        results = {}
        for row in data["rows"]:
            choice = Choice(row["stage"], row["flavour"], float(row["width"]))
            condition = Condition(float(row["transition_ns"]), float(row["load_ff"]))
            results.setdefault(row["cell"], {}).setdefault(choice, {})[condition] = Figure(
                float(row["skew"]), row["skew_at"], float(row["restore"]), row["restore_at"])
        return results, data["loads"], data["params"], data["corner"]
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{path} is not a sweep's figures: {error!r}") from error


# OUTPUT
def _ps(value):
    return "miss" if value == INFINITE else f"{value * 1e12:.0f}"


def _ns(value):
    return "miss" if value == INFINITE else f"{value * 1e9:.2f}"


def _table(head, body):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    return lines + ["| " + " | ".join(row) + " |" for row in body]


def selected(results, params):
    """Per cell, the rows that the notes compare: the least size, the pick (or the closest miss) and the
    best of the other pull-up flavour, each as (role, Summary)."""
    bound, window = params["skew_bound_ps"] * 1e-12, params["restore_window_ns"] * 1e-9
    out = {}
    for cell, per_choice in results.items():
        summaries = [summarize(c, f, bound, window) for c, f in per_choice.items()]
        best = pick(summaries)
        least = [s for s in summaries if s.choice == BASELINE]
        if not least:
            raise BenchError(f"{cell}: no figures of the least size ({BASELINE.label()})")
        rows = [("least size", least[0])]
        if best is None:
            best = max(summaries, key=lambda s: s.margin)
            rows.append(("closest, fails", best))
        else:
            rows.append(("most margin", best))
        others = [s for s in summaries if s.choice.flavour != best.choice.flavour]
        other = pick(others) or max(others, key=lambda s: s.margin)
        rows.append((f"best {other.choice.flavour}" + ("" if other.passes else ", fails"), other))
        out[cell] = rows
    return out


def report(results, loads, params, sizes, costs=None):
    """Markdown: per cell a matrix of worst skew and restore, the compared rows at each condition, their cost."""
    bound, window = params["skew_bound_ps"] * 1e-12, params["restore_window_ns"] * 1e-9
    lines = []
    for cell, rows in selected(results, params).items():
        per_choice = results[cell]
        summaries = {c: summarize(c, f, bound, window) for c, f in per_choice.items()}
        lines += [f"## {cell}", "",
                  f"Worst skew (ps) / worst restore (ns) over {loads[cell]['min']:g} and {loads[cell]['max']:g} fF "
                  f"and {' and '.join(f'{t * 1000:g}' for t in TRANSITIONS_NS)} ps ramps; * passes both limits.", ""]
        body = []
        for stage in STAGES:
            for flavour in FLAVOURS:
                row = [f"{stage} {sizes[cell][stage][0]:g}/{sizes[cell][stage][1]:g}", flavour]
                for width in WIDTHS:
                    s = summaries.get(Choice(stage, flavour, width))
                    row.append("-" if s is None else f"{_ps(s.skew)} / {_ns(s.restore)}" + (" *" if s.passes else ""))
                body.append(row)
        lines += _table(["output stage n/p um", "pull-up"] + [f"{w:g}" for w in WIDTHS], body) + [""]

        conditions = sorted(next(iter(per_choice.values())), key=lambda c: (c.load_ff, c.transition_ns))
        body = []
        for role, summary in rows:
            figures = per_choice[summary.choice]
            body.append([role, summary.choice.label()]
                        + [f"{_ps(figures[c].skew)} / {_ns(figures[c].restore)}" for c in conditions]
                        + [f"{_ps(bound - summary.skew)}", f"{_ps(window - summary.restore)}"])
        lines += [f"Skew (ps) / restore (ns) at each condition, and the margins left by the worst of them:", ""]
        lines += _table(["row", "choice"] + [c.label() for c in conditions] + ["skew margin ps", "window margin ps"],
                        body) + [""]

        if costs and cell in costs:
            base_energy, base_leak = costs[cell][BASELINE]
            body = []
            for role, summary in rows:
                energy, leak = costs[cell][summary.choice]
                body.append([role, summary.choice.label(), f"{energy * 1e15:.1f}",
                             f"{(energy / base_energy - 1) * 100:+.0f}%", f"{leak * 1e12:.0f}",
                             f"{leak / base_leak:.2f}"])
            lines += [f"Cost at tt: supply energy of an event, mean over every event with "
                      f"{COST.transition_ns * 1000:g} ps ramps and {COST.load_ff:g} fF, and leakage, mean over every "
                      "input state:", ""]
            lines += _table(["row", "choice", "energy fJ", "vs least", "leakage pW", "x least"], body) + [""]
    return "\n".join(lines)


def detail(results):
    head = ["cell", "stage", "pull-up", "width", "ramp_ps", "load_ff", "skew_ps", "skew_at", "restore_ns",
            "restore_at"]
    lines = ["\t".join(head)]
    for cell, per_choice in results.items():
        for choice, per_condition in per_choice.items():
            for condition, f in per_condition.items():
                lines.append("\t".join([cell, choice.stage, choice.flavour, f"{choice.width:g}",
                                        f"{condition.transition_ns * 1000:g}", f"{condition.load_ff:g}",
                                        _ps(f.skew), f.skew_at, _ns(f.restore), f.restore_at]))
    return "\n".join(lines) + "\n"


def plot(results, loads, params, path):
    """Skew at each load and the worst restore against pull-up width, one panel column a cell."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    cells = list(results)
    figure, axes = pyplot.subplots(3, len(cells), figsize=(4.6 * len(cells), 10), squeeze=False, sharex=True)
    colours = dict(zip(STAGES, ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple", "tab:brown")))
    styles = {"svt": "-", "hvt": "--"}
    bound, window = params["skew_bound_ps"], params["restore_window_ns"]
    top = {0: 3 * bound, 1: 3 * bound, 2: 2 * window}
    for column, cell in enumerate(cells):
        for stage in STAGES:
            for flavour in FLAVOURS:
                series = {0: [], 1: [], 2: []}
                for width in WIDTHS:
                    figures = results[cell].get(Choice(stage, flavour, width), {})
                    light = [f.skew for c, f in figures.items() if c.load_ff == loads[cell]["min"]]
                    heavy = [f.skew for c, f in figures.items() if c.load_ff == loads[cell]["max"]]
                    restore = [f.restore for f in figures.values()]
                    series[0].append(max(light) * 1e12 if light else math.nan)
                    series[1].append(max(heavy) * 1e12 if heavy else math.nan)
                    series[2].append(max(restore) * 1e9 if restore else math.nan)
                for row, values in series.items():
                    clipped = [min(v, top[row]) for v in values]       # a miss is drawn at the top edge
                    axes[row][column].plot(WIDTHS, clipped, styles[flavour], color=colours[stage], marker="o",
                                           markersize=3, label=f"{stage}, {flavour}")
        for row, (limit, what) in enumerate(((bound, f"skew at {loads[cell]['min']:g} fF, ps"),
                                             (bound, f"skew at {loads[cell]['max']:g} fF, ps"),
                                             (window, "restore, ns"))):
            axis = axes[row][column]
            axis.axhline(limit, color="black", linewidth=0.8)
            axis.set_ylim(0, top[row])
            axis.set_ylabel(what)
            axis.grid(alpha=0.3)
        axes[0][column].set_title(cell.replace("alduo__", ""))
        axes[2][column].set_xlabel("pull-up width, um")
    axes[0][0].legend(fontsize=7, ncol=2)
    figure.suptitle("ss, no mismatch, worse of the two ramps (a miss is drawn at the top edge)", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    pyplot.close(figure)


def main(argv=None, out=sys.stdout):
    parser = argparse.ArgumentParser(
        prog="python -m alduo.size.sweep",
        description="Simulate every pull-up width and flavour with every output stage at ss, both loads and both "
                    "ramps, write the table and plot, and name the choice with the most margin per cell.")
    parser.add_argument("--cells", nargs="+", default=list(CELLS), help="full cell names")
    parser.add_argument("--limits", default="signoff/alduo.limits.toml", help="corners and restore parameters")
    parser.add_argument("--liberty", default=None, help="ss Liberty that gives the loads (default: the limits file's)")
    parser.add_argument("--extracted", default="build/extracted", help="netlists from signoff extract")
    parser.add_argument("--work", default="build/sizing/sweep", help="edited netlists and run folders")
    parser.add_argument("-o", "--out", default="build/sizing", help="folder of the table and plot")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (at most 3)")
    parser.add_argument("--from-json", default=None, help="redo the table and plot from an earlier sweep.json")
    parser.add_argument("--no-cost", action="store_true", help="skip the energy and leakage runs at tt")
    args = parser.parse_args(argv)

    folder, work = Path(args.out), Path(args.work)
    if importlib.util.find_spec("matplotlib") is None:
        print("sweep: the plot needs matplotlib (pip install -e '.[study]')", file=sys.stderr)
        return 1
    try:
        entry, params = search.corner_of(args.limits, "ss")
        tt, tt_params = search.corner_of(args.limits, "tt")
        liberty_path = Path(args.liberty or entry.lib)
        cells = [search.read_cell(name, liberty_path, args.extracted) for name in args.cells]
        sizes = {cell.name: {stage: stage_sizes(cell, stage) for stage in STAGES} for cell in cells}
        cpu = 0.0
        if args.from_json:
            results, loads, params, _ = load(args.from_json)
        else:
            results, cpu = sweep(cells, entry.corner, params["restore_level"], work, args.jobs)
            loads = {cell.name: cell.loads_ff for cell in cells}
        folder.mkdir(parents=True, exist_ok=True)
        dump(results, loads, params, entry.corner.name, folder / "sweep.json")
        rows = selected(results, params)
        costs = {}
        if not args.no_cost:
            listed = {name: [summary.choice for _, summary in found] for name, found in rows.items()}
            costs, cost_cpu = cost(cells, listed, tt.corner, tt_params["restore_level"], work)
            cpu += cost_cpu
        text = report(results, loads, params, sizes, costs)
    except (BenchError, search.SearchError, OSError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1

    (folder / "sweep.md").write_text(text + "\n")
    (folder / "sweep.tsv").write_text(detail(results))
    plot(results, loads, params, folder / "sweep.png")
    print(text, file=out)
    print(f"wrote {folder / 'sweep.md'}, {folder / 'sweep.tsv'}, {folder / 'sweep.png'}; "
          f"{cpu:.0f} CPU s of ngspice", file=out)
    misses = [name for name, found in rows.items() if not found[1][1].passes]
    if misses:
        print(f"no choice passes for {', '.join(misses)}", file=out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
