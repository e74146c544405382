"""Sizing study: the base point and margin of the restoring pfets, and the pin limits that go with them."""

import argparse
import hashlib
import json
import math
import shlex
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

from liberty.parser import parse_liberty

from alduo import build as cells, tech
from alduo.char import events as ev, grid
from alduo.char.check import CAPACITANCE_UNITS, Garbled, text as lib_text, unit
from alduo.char.spice import SimulationError, read_raw
from alduo.circuit import PREFIX
from alduo.spread import deck as decks, post, study

from . import reproduce
from .bench import BenchError, cell_of, simulate_all, variant
from .edit import NetlistError, Size, edit, locate, parse

CELLS = {"alduo__cplxor2_dd_1": "cplxor2_dd", "alduo__fa_dd_1": "fa_dd", "alduo__fa_sd_1": "fa_sd"}
FAMILY_ORDER = ("cplxor2_dd", "fa_dd", "fa_sd")
LOCKED = ("tt", "ss")               # the corners of the CELL-good rows
BASE_CORNER = "ss"

LEAST_UM = 0.42
BASE_GRID_UM = 0.01
COARSE_UM = 0.1                     # scan of the base search where the widest pull-up fails
STEP_UM = 0.105
WIDEST_UM = 2.1
BASE_TRANSITION_NS = 0.5
LOWERED_NS = (0.4, 0.3, 0.2, 0.15, 0.1)
LADDER_NS = (0.1, 0.2, 0.3, 0.4, 0.5, 0.75, 1.0, 1.5)
REFERENCE_NS = 0.5
HEAVY_FF = 20.0
LOADS_FF = (20.0, 15.0, 10.0, 7.5, 5.0)
SEEDS = (1, 2)
INSTANCES = 50
SAMPLES = 100
NEEDED = 99
MAX_JOBS = 6

KNOWN_MISSES = {
    "alduo__cplxor2_dd_1": "a listed strict xfail in tests/test_size_study.py (108.2 ps against 123 ps in "
                           "doc/sizing-choices.md)",
}


class SizeError(RuntimeError):
    pass


class Refused(SizeError):
    """A width step past the widest pull-up."""


# TABLE AND DESIGN CHOICES
@dataclass(frozen=True)
class Design:
    family: str
    model: str
    l: float
    stage: tuple                # output nfet and pfet width, um
    inputs: tuple = None        # fa_sd's input inverters, nfet and pfet width, um


def read_table(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise SizeError(f"sizing table {path} cannot be read: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"sizing table {path} is not TOML: {error}") from None


def _pair(entry, key, family, needed):
    value = entry.get(key)
    if value is None and not needed:
        return None
    if not isinstance(value, dict) or set(value) != {"wn", "wp"}:
        raise SizeError(f"sizing table: {family}.{key} must be {{ wn = ..., wp = ... }}, not {value!r}")
    for name, width in value.items():
        if isinstance(width, bool) or not isinstance(width, (int, float)) or width <= 0:
            raise SizeError(f"sizing table: {family}.{key}.{name} is {width!r}")
    return float(value["wn"]), float(value["wp"])


def design_of(table, family):
    entry = table.get(family)
    if not isinstance(entry, dict):
        raise SizeError(f"sizing table has no [{family}]")
    model, length = entry.get("model"), entry.get("l")
    if model not in tech.MODELS or tech.MODELS[model]["kind"] != "p":
        raise SizeError(f"sizing table: {family}.model {model!r} is not a pfet of the kit")
    if isinstance(length, bool) or not isinstance(length, (int, float)) or length <= 0:
        raise SizeError(f"sizing table: {family}.l is {length!r}")
    return Design(family, model, float(length), _pair(entry, "stage", family, True),
                  _pair(entry, "inputs", family, False))


# CORNERS
@dataclass(frozen=True)
class Point:
    corner: object              # spread.study.Corner
    temp: int

    @property
    def label(self):
        return f"{self.corner.name} {self.temp} C"


def points_of(limits_path, which):
    """The locked points (tt and ss at the limits file's temperatures) and, with 'all', the make-spread points.

    Returns (locked, others, params)."""
    if which not in ("tt,ss", "all"):
        raise SizeError(f"--corners {which!r} is neither tt,ss nor all")
    names = study.CORNERS if which == "all" else LOCKED
    try:
        found, params = study.corners_of(limits_path, names)
        listed = grid.corners(limits_path)
    except (study.StudyError, ValueError, FileNotFoundError, tomllib.TOMLDecodeError) as error:
        raise SizeError(str(error)) from None
    locked = []
    for name in LOCKED:
        if name not in listed or not found[name].listed:
            raise SizeError(f"{limits_path} lists no corner {name}, which the locked rows need")
        locked.append(Point(found[name], int(listed[name].corner.temp)))
    others = []
    if which == "all":
        others = [Point(found[name], temp) for name in study.CORNERS for temp in study.TEMPERATURES
                  if Point(found[name], temp) not in locked]
    return locked, others, params


# LIBERTY
def lightest_dual_input(path):
    """The least capacitance of any input rail of a dual-rail pair in a Liberty file, in fF, and where."""
    try:
        library = parse_liberty(Path(path).read_text())
        load = library.get("capacitive_load_unit")
        if not isinstance(load, list) or len(load) != 2:
            raise Garbled(f"capacitive_load_unit '{load}' is not (number, unit)")
        scale = float(load[0]) * unit(load[1], CAPACITANCE_UNITS) / 1e-15
    except OSError as error:
        raise SizeError(f"Liberty {path} cannot be read: {error}") from None
    except Exception as error:
        raise SizeError(f"Liberty {path} cannot be parsed: {error}") from None
    found = []
    for cell in library.get_groups("cell"):
        inputs = {}
        for pin in cell.get_groups("pin"):
            if lib_text(pin.get("direction", "")) == "input":
                value = pin.get("capacitance")
                if value is None:
                    raise SizeError(f"Liberty {path} {lib_text(cell.args[0])} pin {lib_text(pin.args[0])} "
                                    "has no capacitance")
                inputs[lib_text(pin.args[0])] = float(lib_text(value)) * scale
        for name, value in inputs.items():
            if name.endswith("_N") and name[:-2] in inputs or name + "_N" in inputs:
                found.append((value, lib_text(cell.args[0]), name))
    if not found:
        raise SizeError(f"Liberty {path} holds no dual-rail input")
    return min(found)


# JUDGEMENT
@dataclass
class Outcome:
    """What one deck left, as the judgements below need it."""
    key: str
    instances: int
    bad: list                   # instances with any miss
    bad_swing: list             # with a settle or restore miss
    bad_by_pin: dict            # true input rail -> instances with a miss in a slot that moves its pair
    bad_settle: dict            # output -> instances with a settle miss
    skew_max_ps: float          # infinite where a rail did not cross; None without dual-rail outputs
    restore_max_ns: float       # infinite where a node did not settle
    misses: int
    figures: dict
    cpu_s: float = 0.0
    reused: bool = False


def outcome_of(result, header, slots, key, cpu_s):
    misses = result.misses

    def who(test):
        return sorted({m.instance for m in misses if test(m)})

    swing = ("settle ", "restore ")
    never = any(m.figure.startswith(swing) and m.value.startswith("not reached") for m in misses)
    uncrossed = any(m.figure.startswith("skew ") and "does not cross" in m.value for m in misses)
    skew = max(result.worst_skews_ps) if result.worst_skews_ps else None
    return Outcome(
        key, result.instances, who(lambda m: True), who(lambda m: m.figure.startswith(swing)),
        {true: who(lambda m, t=true: slots[m.slot]["pin"] == t) for true, _ in header["groups"]},
        {o: who(lambda m, o=o: m.figure == f"settle {o}") for o in header["outputs"]},
        math.inf if uncrossed else skew,
        math.inf if never else (max(result.restore_ns) if result.restore_ns else None),
        len(misses), {k: float(v) for k, v in result.figures.items()}, cpu_s)


def tally(outcomes, pick=lambda o: o.bad):
    """Good instances and all instances over several decks; `pick` gives a deck's bad instances."""
    good = sum(o.instances - len(set(pick(o))) for o in outcomes)
    return good, sum(o.instances for o in outcomes)


def passes(outcomes, pick=lambda o: o.bad, needed=NEEDED, samples=SAMPLES):
    """(whether at least `needed` of `samples` instances are good, the good count)."""
    good, total = tally(outcomes, pick)
    if total != samples:
        raise SizeError(f"{total} mismatch samples were judged, not {samples}")
    return good >= needed, good


def verdicts(found, points, pick=lambda o: o.bad):
    """{point: (passes, good)} from {point: decks}; a point without its decks fails the judgement."""
    missing = [p.label for p in points if not found.get(p)]
    if missing:
        raise SizeError(f"no mismatch run at {', '.join(missing)}")
    return {p: passes(found[p], pick) for p in points}


# SEARCH STEPS
def least_passing(results):
    """The least passing width of {width: passes}, in any order; None when none passes.

    Restore may worsen again at the widest end, since a strong pull-up fights the pass network, so
    failing widths above every passing one are accepted; a failing width between passing ones is refused."""
    ordered = sorted(results.items())
    if not ordered:
        raise SizeError("no width was judged")
    passing = [w for w, good in ordered if good]
    if not passing:
        return None
    between = [w for w, good in ordered if not good and passing[0] < w < passing[-1]]
    if between:
        raise SizeError(f"{passing[0]:g} and {passing[-1]:g} um restore but {between[0]:g} um does not: the "
                        "restore test is not monotonic in width")
    return passing[0]


def bisect(judge, least=LEAST_UM, widest=WIDEST_UM, step=BASE_GRID_UM, scan=COARSE_UM):
    """The least width on the grid that `judge` passes, between least and widest; None when none passes.

    Where the widest fails too, a scan in `scan` steps from the least finds a passing width to bisect to.
    Returns the width with {width: passes} of every width judged."""
    low, high = round(least / step), round(widest / step)
    stride = round(scan / step)
    tried = {}

    def test(index):
        width = round(index * step, 6)
        tried[width] = bool(judge(width))
        return tried[width]

    if not test(low):
        if not test(high):
            for index in range(low + stride, high, stride):
                if test(index):
                    high = index
                    break
                low = index
            else:
                return None, tried
        while high - low > 1:
            middle = (low + high) // 2
            if test(middle):
                high = middle
            else:
                low = middle
    return least_passing(tried), tried


def step_width(base, count):
    """The width `count` margin steps above the base point, on the layout grid; past WIDEST_UM is refused."""
    nm = round((base * 1000 + count * STEP_UM * 1000) / tech.GRID) * tech.GRID
    if nm > round(WIDEST_UM * 1000):
        raise Refused(f"a step to {nm / 1000:g} um is past the widest pull-up of {WIDEST_UM:g} um")
    return nm / 1000


def transition_limits(results, start):
    """Each input's largest transition of {transition: {input: passes}}, going up from `start`
    and stopping at its first miss."""
    if start not in results:
        raise SizeError(f"the passing transition {start:g} ns was not judged")
    pins = set(results[start])
    for transition, found in results.items():
        if set(found) != pins:
            raise SizeError(f"the inputs judged at {transition:g} ns differ from those at {start:g} ns")
    limits = {}
    for pin in sorted(pins):
        if not results[start][pin]:
            raise SizeError(f"input {pin} misses at {start:g} ns, where the margin search passed")
        limit = start
        for transition in sorted(t for t in results if t > start):
            if not results[transition][pin]:
                break
            limit = transition
        limits[pin] = limit
    return limits


def load_limits(results):
    """Each output's heaviest passing load of {load: {output: passes}}; None for an output that none passes."""
    outputs = set().union(*results.values()) if results else set()
    return {o: max((load for load, found in results.items() if found.get(o)), default=None) for o in sorted(outputs)}


# RUNS
@dataclass(frozen=True)
class Trial:
    width: float
    transitions: tuple          # (input rail, ns) pairs
    light_ff: float
    heavy_ff: float
    point: Point
    seed: int = None            # None: one instance without mismatch

    def label(self):
        spread = sorted(set(t for _, t in self.transitions))
        edges = "/".join(f"{t:g}" for t in spread)
        what = "nominal" if self.seed is None else f"seed {self.seed}"
        return (f"W {self.width:g} um, {edges} ns, {self.light_ff:.4g}/{self.heavy_ff:g} fF, {self.point.label}, "
                f"{what}")


def nominal_lines(lines):
    """The deck's header with the kit's corner section in place of its mismatch section."""
    found = [k for k, line in enumerate(lines) if line.startswith(".lib ") and line.endswith("_mm")]
    if len(found) != 1:
        raise SizeError("the study header holds no single .lib line of a mismatch section")
    lines = list(lines)
    lines[found[0]] = lines[found[0]][:-len("_mm")]
    return lines


class Runner:
    def __init__(self, name, design, args, params, out):
        self.name, self.design, self.params, self.out = name, design, params, out
        self.work = Path(args.work)
        self.jobs = args.jobs
        self.family, self.circuit = decks.circuit_of(name)
        self.groups = ev.groups(self.circuit.inputs)
        self.dual = [o for o in self.circuit.outputs
                     if o + "_N" in self.circuit.outputs or (o.endswith("_N") and o[:-2] in self.circuit.outputs)]
        self.source = Path(args.extracted) / f"{name}.spice"
        if not self.source.is_file():
            raise SizeError(f"no extracted netlist {self.source}; run 'make lib' first")
        self.events_path = Path(args.events) / f"{name}.toml"
        try:
            self.events = decks.read_events(self.events_path, name)
            libraries = decks.built_libraries(args.lib)
            pins = decks.liberty_pins(libraries, name)
        except decks.DeckError as error:
            raise SizeError(str(error)) from None
        self.lib_names = [Path(p).name for p in libraries]
        self.pin_caps = {}
        for rail in self.circuit.inputs:
            if rail not in pins or pins[rail].capacitance_ff is None:
                raise SizeError(f"the Liberty in {args.lib} gives no capacitance for {name} pin {rail}")
            self.pin_caps[rail] = pins[rail].capacitance_ff
        self.init = study.spice_init(args.config)
        self.cpu_s = 0.0                # every deck's own CPU time, reused ones too
        self.cpu_reused_s = 0.0
        self.decks = 0
        self.reused = 0

    # NETLISTS
    def netlist(self, width):
        """An edited copy of the extracted cell at the width, named by its content."""
        source = self.source.read_text()
        design = self.design
        try:
            edited = edit(source, self.circuit, restore=Size(width, design.l, design.model),
                          nfet=Size(design.stage[0]), pfet=Size(design.stage[1]))
            check_inputs(source, self.circuit, design)
        except NetlistError as error:
            raise SizeError(f"{self.source}: {error}") from None
        digest = hashlib.sha256(edited.text.encode()).hexdigest()[:12]
        folder = self.work / "netlists"
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{self.name}__w{round(width * 1000)}_{digest}.spice"
        if not path.is_file():
            path.write_text(edited.text)
        return path.resolve()

    # DECKS
    def deck(self, trial):
        transitions = dict(trial.transitions)
        pins = {rail: decks.PinLimits("input", capacitance_ff=self.pin_caps[rail],
                                      max_transition_ns=transitions[rail]) for rail in self.circuit.inputs}
        for output in self.circuit.outputs:
            pins[output] = decks.PinLimits("output", min_capacitance_ff=trial.light_ff if output in self.dual else None,
                                           max_capacitance_ff=trial.heavy_ff)
        count = 1 if trial.seed is None else INSTANCES
        bench = decks.Bench(self.circuit, dict(self.family.FUNCTION), self.events, decks.shown(self.events_path),
                            pins, self.lib_names, count)
        slots = decks.schedule(self.groups, self.events, bench.loads)
        note = (f"; edited by alduo size to restoring pfets W {trial.width:g} L {self.design.l:g} {self.design.model}, "
                f"output stage {self.design.stage[0]:g}/{self.design.stage[1]:g} um")
        try:
            text = decks.deck_text(bench, slots, note)
        except decks.DeckError as error:
            raise SizeError(f"{trial.label()}: {error}") from None
        text = study.runnable(text, trial.point.corner, trial.point.temp, trial.seed or 1, self.params,
                              self.netlist(trial.width))
        if trial.seed is None:
            text = "\n".join(nominal_lines(text.splitlines())) + "\n"
        return text

    def run(self, trials):
        """Every trial, reusing the record of a deck already run; at most `jobs` ngspice runs at once."""
        texts = [self.deck(trial) for trial in trials]
        keys = [hashlib.sha256((text + "\n".join(self.init)).encode()).hexdigest()[:16] for text in texts]
        folders = [self.work / "runs" / decks.short_name(self.name) / key for key in keys]

        def one(index):
            return execute(trials[index], texts[index], keys[index], folders[index], self.init, self.params)

        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            found = list(pool.map(one, range(len(trials))))
        for item in found:
            self.decks += 1
            self.reused += item.reused
            self.cpu_s += item.cpu_s
            self.cpu_reused_s += item.cpu_s if item.reused else 0.0
        return found


def check_inputs(text, circuit, design):
    """fa_sd's input inverters must already have the table's sizes, since the editor does not change them."""
    inverters = [d for d in circuit.devices if d.g in circuit.inputs and d.d == d.g + "_N"]
    if design.inputs is None:
        return
    if not inverters:
        raise NetlistError(f"the table gives input inverters, and {circuit.name} has none")
    lines = locate(parse(text), circuit, inverters)
    for device in inverters:
        wanted = design.inputs[0] if tech.MODELS[device.model]["kind"] == "n" else design.inputs[1]
        width = sum(line.params["w"][0] for line in lines[device.name])
        if abs(width - wanted) > 0.0005:
            raise NetlistError(f"input inverter {device.name} is {width:g} um wide, not the table's {wanted:g} um; "
                               "the editor does not resize input inverters, so the cell must be redrawn first")


def execute(trial, text, key, folder, init, params):
    """One deck in its own folder, judged as the spread post script judges it; a record reused where kept."""
    kept = folder / "record.json"
    if kept.is_file():
        try:
            data = json.loads(kept.read_text())
            if data.get("key") == key:
                found = Outcome(**data)
                found.reused = True
                return found
        except (ValueError, TypeError):
            pass
    corner, temp = trial.point.corner, trial.point.temp
    environment = study.environment(folder.resolve(), corner, temp, trial.seed or 1, params)
    started = time.thread_time()
    try:
        cpu = study.simulate(folder, text, init)
        deck = folder / "deck.sp"
        if trial.seed is None:
            header, slots = post.read_manifest(deck)
            result = post.analyse(header, slots, read_raw(folder / decks.RAW), post.limits_from(environment))
            result.figures = post.figures(result)
        else:
            result, _ = post.run(deck, environment)
            header, slots = post.read_manifest(deck)
    except (study.StudyError, post.PostError, SimulationError, OSError, ValueError, KeyError) as error:
        raise SizeError(f"{trial.label()} in {folder}: {type(error).__name__}: {error}") from None
    finally:
        if (folder / decks.RAW).exists():
            (folder / decks.RAW).unlink()
    found = outcome_of(result, header, slots, key, cpu + time.thread_time() - started)
    data = asdict(found)
    data.pop("reused")
    kept.write_text(json.dumps(data, indent=1))
    return found


# STUDY
@dataclass
class Report:
    cell: str
    family: str
    corners: str
    reproduction: dict = field(default_factory=dict)
    base: float = None
    base_transition: float = None
    base_tried: dict = field(default_factory=dict)      # transition -> width -> restores
    nominal: dict = field(default_factory=dict)         # transition -> width -> figures at ss, no mismatch
    nominal_at: dict = field(default_factory=dict)      # corner -> transition -> width -> figures, other corners
    steps: list = field(default_factory=list)
    searches: list = field(default_factory=list)        # one line per input transition searched
    chosen: float = None
    transition: float = None
    ok_share: dict = field(default_factory=dict)
    max_transition: dict = field(default_factory=dict)  # corner -> rail -> ns
    transition_runs: dict = field(default_factory=dict)
    min_capacitance: dict = field(default_factory=dict) # corner -> fF
    max_capacitance: dict = field(default_factory=dict) # output -> fF
    load_runs: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)
    cpu_s: dict = field(default_factory=dict)


class Study:
    def __init__(self, name, design, args, out):
        self.name, self.design, self.args, self.out = name, design, args, out
        self.locked, self.others, self.params = points_of(args.limits, args.corners)
        self.runner = Runner(name, design, args, self.params, out)
        self.report = Report(name, CELLS[name], "tt and ss (the locked rows)" if args.corners == "tt,ss" else
                             "tt and ss, then the 15 corners and temperatures of make spread")
        self.ss = next(p for p in self.locked if p.corner.name == BASE_CORNER)
        self.light = {}
        listed = grid.corners(args.limits)
        for point in self.locked:
            path = Path(args.lib) / Path(listed[point.corner.name].lib).name
            value, cell, pin = lightest_dual_input(path)
            self.light[point.corner.name] = value
            self.say(f"min_capacitance at {point.corner.name}: {value:.4g} fF ({cell} {pin} in {path.name})")
        self.report.min_capacitance = dict(self.light)

    def say(self, line):
        print(f"{decks.short_name(self.name)}: {line}", file=self.out, flush=True)

    def light_at(self, point):
        """The lightest load at a point: its own Liberty's, else the least of those read."""
        return self.light.get(point.corner.name, min(self.light.values()))

    def trial(self, width, transitions, point, seed=None, heavy=None):
        heavy = self.args.heavy if heavy is None else heavy
        if not isinstance(transitions, dict):
            transitions = {rail: transitions for rail in self.runner.circuit.inputs}
        return Trial(width, tuple(sorted(transitions.items())), self.light_at(point), heavy, point, seed)

    def timed(self, label, trials):
        before_cpu, before_decks, before_reused = self.runner.cpu_s, self.runner.decks, self.runner.reused
        found = self.runner.run(trials)
        cpu = self.runner.cpu_s - before_cpu
        reused = self.runner.reused - before_reused
        self.report.cpu_s[label] = self.report.cpu_s.get(label, 0.0) + cpu
        shown = f"{self.runner.decks - before_decks} decks, {cpu:.0f} CPU s"
        return found, shown + (f" of which {reused} decks reused from earlier runs" if reused else "")

    # REPRODUCTION
    def reproduce(self):
        entry, params = reproduce_corner(self.args.limits)
        cell = cell_of(self.name, self.runner.source)
        least = variant(cell, "least pull-ups", f"{self.name}__least", Path(self.args.work) / "reproduce" / "netlists",
                        restore=reproduce.LEAST)
        found, cpu = simulate_all([(self.name, [least], [reproduce.CONDITION])], entry.corner,
                                  params["restore_level"], Path(self.args.work) / "reproduce" / "runs" /
                                  decks.short_name(self.name), min(self.args.jobs, 2))
        skew = found[self.name][0].worst_skew()[0] * 1e12
        target = reproduce.TARGETS_PS[self.name]
        good = reproduce.within(skew, target)
        known = KNOWN_MISSES.get(self.name)
        verdict = "reproduced" if good else f"MISS, {known}" if known else "MISS"
        self.report.reproduction = {"skew_ps": skew, "target_ps": target, "difference": (skew - target) / target,
                                    "verdict": verdict, "cpu_s": cpu}
        self.report.cpu_s["reproduction"] = cpu
        self.say(f"reproduction at ss, W {reproduce.LEAST.w:g} um, 100 ps ramps, 5 fF: worst skew {skew:.1f} ps "
                 f"against {target:g} ps ({(skew - target) / target * 100:+.1f}%): {verdict}; {cpu:.1f} CPU s")
        if not good and not known:
            raise SizeError(f"the reproduction misses by more than {reproduce.TOLERANCE * 100:g}%, so the search "
                            "is not trusted")
        if not good:
            self.report.notes.append(f"The reproduction missed ({skew:.1f} ps against {target:g} ps), {known}; "
                                     "the search went on.")

    # BASE POINT
    def nominal(self, width, transition, point=None):
        point = point or self.ss
        (found,), cost = self.timed("nominal", [self.trial(width, transition, point)])
        table = self.report.nominal if point is self.ss else self.report.nominal_at.setdefault(point.corner.name, {})
        table.setdefault(f"{transition:g}", {})[f"{width:g}"] = {
            "skew_ps": found.skew_max_ps, "restore_ns": found.restore_max_ns, "restores": not found.bad_swing,
            "good": not found.bad}
        return found, cost

    def base(self):
        """The base point at 0.5 ns inputs, or at the first lowered transition at which some width restores."""
        for transition in (BASE_TRANSITION_NS,) + LOWERED_NS:
            def judge(width):
                found, cost = self.nominal(width, transition)
                self.say(f"base search W {width:g} um, {transition:g} ns inputs: skew {_ps(found.skew_max_ps)} ps, "
                         f"restore {_ns(found.restore_max_ns)} ns, "
                         f"{'restores' if not found.bad_swing else 'does not restore'}; {cost}")
                return not found.bad_swing

            base, tried = bisect(judge)
            self.report.base_tried[f"{transition:g}"] = {f"{w:g}": ok for w, ok in sorted(tried.items())}
            if base is not None:
                break
            line = (f"no width from {LEAST_UM:g} to {WIDEST_UM:g} um restores full swing at ss without mismatch "
                    f"with {transition:g} ns inputs")
            self.say(line)
            self.report.notes.append(line + ".")
        if base is None:
            raise SizeError(f"no width restores full swing at ss without mismatch, even with {LOWERED_NS[-1]:g} ns "
                            "inputs")
        self.report.base, self.report.base_transition = base, transition
        figures = self.report.nominal[f"{transition:g}"][f"{base:g}"]
        self.say(f"base point {base:g} um: skew {_ps(figures['skew_ps'])} ps, restore {_ns(figures['restore_ns'])} ns "
                 f"at ss without mismatch, {transition:g} ns inputs, {self.light[BASE_CORNER]:.4g} and "
                 f"{self.args.heavy:g} fF")
        return base, transition

    # MARGIN
    def judge_points(self, width, transition, points):
        """Verdicts at each point in turn, stopping at the first that misses."""
        found = {}
        for point in points:
            outcomes, cost = self.timed("margin", [self.trial(width, transition, point, seed) for seed in SEEDS])
            (ok, good), = verdicts({point: outcomes}, [point]).values()
            found[point] = (ok, good)
            self.say(f"margin W {width:g} um, {transition:g} ns inputs, {point.label}: {good} of {SAMPLES} good, "
                     f"skew_max {_ps(max(_finite(o.skew_max_ps) for o in outcomes))} ps, "
                     f"{sum(o.misses for o in outcomes)} misses; {cost}")
            if not ok:
                break
        return found

    def margin(self, base, transition):
        count = 0
        while True:
            try:
                width = step_width(base, count)
            except Refused as error:
                self.say(f"no width passes with {transition:g} ns inputs: {error}")
                self.report.searches.append(f"{transition:g} ns: no width from {base:g} um to {WIDEST_UM:g} um passes")
                return None
            single, _ = self.nominal(width, transition)
            missed = self.ss if single.bad else None
            if self.args.screen and missed is None:
                for point in self.locked:
                    if point is not self.ss:
                        single, _ = self.nominal(width, transition, point)
                        if single.bad:
                            missed = point
                            break
            if self.args.screen and missed is not None:
                self.say(f"margin W {width:g} um, {transition:g} ns inputs: the instance without mismatch misses at "
                         f"{missed.label} (skew {_ps(single.skew_max_ps)} ps, restore {_ns(single.restore_max_ns)} ns), "
                         "so the step fails without mismatch decks (--screen)")
                self.report.steps.append({"width": width, "transition_ns": transition, "good": {},
                                          "passes": False, "screened": True})
                count += 1
                continue
            # ss first, since it misses more often, so that a missing step costs one corner
            points = sorted(self.locked, key=lambda p: p.corner.name != BASE_CORNER)
            found = self.judge_points(width, transition, points)
            step = {"width": width, "transition_ns": transition,
                    "good": {p.label: good for p, (_, good) in found.items()}}
            passed = len(found) == len(points) and all(ok for ok, _ in found.values())
            if passed and self.others:
                more = self.judge_points(width, transition, self.others)
                step["good"].update({p.label: good for p, (_, good) in more.items()})
                passed = len(more) == len(self.others) and all(ok for ok, _ in more.values())
            step["passes"] = passed
            self.report.steps.append(step)
            if passed:
                self.report.searches.append(f"{transition:g} ns: {width:g} um passes")
                self.report.ok_share = {p.label: found[p][1] / SAMPLES for p in self.locked}
                return width
            count += 1

    # LIMITS
    def max_transition(self, width, start):
        results = {p.corner.name: {} for p in self.locked}
        ladder = [t for t in LADDER_NS if start <= t <= self.args.ladder_top]
        done = set()
        for transition in ladder:
            for point in self.locked:
                if point.corner.name in done:
                    continue
                outcomes, cost = self.timed("max_transition", [self.trial(width, transition, point, seed)
                                                               for seed in SEEDS])
                judged = {}
                for group in self.runner.groups:
                    judged[group.true] = passes(outcomes, lambda o, t=group.true: o.bad_by_pin[t])
                results[point.corner.name][transition] = {pin: ok for pin, (ok, _) in judged.items()}
                self.report.transition_runs.setdefault(point.corner.name, {})[f"{transition:g}"] = {
                    pin: good for pin, (_, good) in judged.items()}
                self.say(f"max_transition W {width:g} um, {transition:g} ns, {point.label}: "
                         + ", ".join(f"{pin} {good}" for pin, (_, good) in judged.items()) + f" of {SAMPLES}; {cost}")
            # A corner where every input missed is not judged at slower edges
            done |= {name for name, found in results.items()
                     if transition in found and not any(found[transition].values())}
            if len(done) == len(results):
                break
        top = ladder[-1] if ladder else start
        if top < LADDER_NS[-1]:
            line = f"max_transition was not sought above {top:g} ns (--ladder-top)"
            self.say(line)
            self.report.notes.append(line + ".")
        limits = {}
        for corner, found in results.items():
            per_pin = transition_limits(found, start)
            limits[corner] = {rail: per_pin[g.true] for g in self.runner.groups for rail in g.rails}
            low = {pin: value for pin, value in per_pin.items() if value < REFERENCE_NS}
            for pin, value in sorted(low.items()):
                line = (f"max_transition of {pin} at {corner} is {value:g} ns, below the reference's "
                        f"{REFERENCE_NS * 1000:g} ps")
                self.say(line)
                self.report.notes.append(line)
        self.report.max_transition = limits
        return limits

    def max_capacitance(self, width, transitions):
        point = self.ss
        results = {}
        for load in [load for load in LOADS_FF if load <= self.args.heavy]:
            outcomes, cost = self.timed("max_capacitance", [self.trial(width, transitions, point, seed, heavy=load)
                                                            for seed in SEEDS])
            judged = {o: passes(outcomes, lambda x, o=o: x.bad_settle[o]) for o in self.runner.circuit.outputs}
            results[load] = {o: ok for o, (ok, _) in judged.items()}
            self.report.load_runs[f"{load:g}"] = {o: good for o, (_, good) in judged.items()}
            self.say(f"max_capacitance W {width:g} um, {load:g} fF at ss: "
                     + ", ".join(f"{o} {good}" for o, (_, good) in judged.items()) + f" of {SAMPLES} settle; {cost}")
            if all(ok for ok in results[load].values()):
                break
        limits = load_limits(results)
        for output, value in limits.items():
            if value is None:
                line = f"{output} does not settle in {NEEDED} of {SAMPLES} at any load down to {min(LOADS_FF):g} fF"
                self.say(line)
                self.report.notes.append(line)
        self.report.max_capacitance = limits
        return limits

    def run(self):
        if self.args.skip_reproduction:
            line = ("the reproduction of the least-size skews was not run on this drawing; it applies to the cells "
                    "drawn with the earlier output stages and pass widths (doc/sizing-choices.md)")
            self.say(line)
            self.report.notes.append(line + ".")
        else:
            self.reproduce()
        if self.args.heavy != HEAVY_FF:
            line = (f"the width search and the max_capacitance search use {self.args.heavy:g} fF as the heavy load "
                    f"(--heavy), not {HEAVY_FF:g} fF")
            self.say(line)
            self.report.notes.append(line + ".")
        self.nominal(LEAST_UM, BASE_TRANSITION_NS)
        base, start = self.base()
        chosen = None
        ladder = [t for t in (BASE_TRANSITION_NS,) + LOWERED_NS if t <= start]
        if self.args.transition is not None:
            skipped = [t for t in ladder if t > self.args.transition]
            ladder = [t for t in ladder if t <= self.args.transition]
            if skipped:
                line = (f"the width search starts at {self.args.transition:g} ns inputs (--transition); "
                        f"{', '.join(f'{t:g}' for t in skipped)} ns were not searched")
                self.say(line)
                self.report.notes.append(line + ".")
        for transition in ladder:
            chosen = self.margin(base, transition)
            if chosen is not None:
                break
            if transition != LOWERED_NS[-1]:
                self.say(f"lowering the inputs' transition below {transition:g} ns")
        if chosen is None:
            self.report.notes.append("No width up to 2.1 um passes even with 0.2 ns inputs.")
            return self.report
        self.report.chosen, self.report.transition = chosen, transition
        if transition != BASE_TRANSITION_NS:
            self.nominal(chosen, BASE_TRANSITION_NS)
        self.say(f"chosen W {chosen:g} um with {transition:g} ns inputs: margin {chosen - base:.3f} um over the base "
                 f"point; ok_share " + ", ".join(f"{k} {v:.2f}" for k, v in self.report.ok_share.items())
                 + f"; judged at {self.report.corners}")
        limits = self.max_transition(chosen, transition)
        self.max_capacitance(chosen, limits[BASE_CORNER])
        return self.report


def reproduce_corner(limits_path):
    from alduo.spread import events as search
    try:
        return search.corner_of(limits_path, BASE_CORNER)
    except search.SearchError as error:
        raise SizeError(str(error)) from None


def _finite(value):
    return -1.0 if value is None else value


def _ps(value):
    return "none" if value is None else "no crossing" if value == math.inf else f"{value:.1f}"


def _ns(value):
    return "none" if value is None else "never" if value == math.inf else f"{value:.3f}"


# TABLE
def drawable(width, widest=WIDEST_UM + 0.2, family="cplxor2_dd"):
    """The least width from `width` up that the family's recipe draws in the fewest equal fingers on the grid.

    The next width that splits on the grid may need one finger more and so a wider cell (1.88 um is four
    fingers of 0.47 um), where rounding up within the least count costs a few nm (1.89 um, three of 0.63 um).
    """
    from alduo.cells import FAMILIES, common
    from alduo.circuit import CircuitError
    most = getattr(FAMILIES[family], "PULL_UP_MOST", common.PULL_UP_MOST)["p"]
    nm = max(round(width * 1000), tech.MIN_W)
    count = -(-nm // most)
    step = count * tech.GRID
    nm = -(-nm // step) * step
    if nm > round(widest * 1000):
        raise SizeError(f"no drawable pull-up width from {width:g} um to {widest:g} um")
    try:
        common.fingers([("p", nm / 1000)], {"p": most})
    except CircuitError as error:
        raise SizeError(f"pull-up width {nm / 1000:g} um: {error}") from None
    return nm / 1000


def family_entry(report, design, events, command, commit):
    drawn = drawable(report.chosen, family=design.family)
    entry = {"model": design.model, "w": drawn, "l": design.l,
             "stage": {"wn": design.stage[0], "wp": design.stage[1]}}
    if design.inputs is not None:
        entry["inputs"] = {"wn": design.inputs[0], "wp": design.inputs[1]}
    entry.update({"base_w": report.base, "base_transition_ns": report.base_transition,
                  "margin_w": round(report.chosen - report.base, 6),
                  "transition_ns": report.transition, "corners": report.corners,
                  "source": f"{command} at commit {commit}"})
    measured = {v for v in report.max_capacitance.values() if v is not None}
    if len(measured) > 1:
        report.notes.append("max_capacitance was measured per output (" + ", ".join(
            f"{o} {v:g} fF" for o, v in report.max_capacitance.items()) + "); every output is given the least")
    if drawn != report.chosen:
        report.notes.append(f"the width search chose {report.chosen:g} um; the table gives {drawn:g} um, the least "
                            "width from it that the recipe draws in the fewest equal fingers on the grid")
    entry["notes"] = list(report.notes) + [
        f"max_capacitance was found at ss with the ss max_transition inputs and is given for every corner; "
        f"min_capacitance is each corner's least dual-rail input capacitance in the Liberty."]
    limits = {}
    for corner, rails in report.max_transition.items():
        table = {"max_transition_ns": dict(rails)}
        # The event search and the bench put one load on every output, so each takes the cell's least
        found = [v for v in report.max_capacitance.values() if v is not None]
        table["max_capacitance_ff"] = {o: min(found) for o, v in report.max_capacitance.items() if v is not None}
        table["min_capacitance_ff"] = {o: report.min_capacitance[corner] for o in report.max_capacitance
                                       if o + "_N" in report.max_capacitance
                                       or (o.endswith("_N") and o[:-2] in report.max_capacitance)}
        limits[corner] = table
    entry["limits"] = limits
    entry["event"] = [{"pin": e.pin, "direction": e.direction, "state": dict(e.state)} for e in events]
    return entry


def _value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(round(float(value), 6))
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(_value(v) for v in value) + "]"
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{k} = {_value(v)}" for k, v in value.items()) + " }" if value else "{}"
    raise SizeError(f"the table cannot hold {value!r}")


def table_text(table, header):
    """The sizing table as TOML: scalars and inline tables first, then limits and events of each family."""
    lines = [f"# {line}" for line in header]
    order = [f for f in FAMILY_ORDER if f in table] + sorted(f for f in table if f not in FAMILY_ORDER)
    for family in order:
        entry = table[family]
        lines += ["", f"[{family}]"]
        plain = {k: v for k, v in entry.items() if k not in ("limits", "event")}
        lines += [f"{k} = {_value(v)}" for k, v in plain.items()]
        for corner, values in entry.get("limits", {}).items():
            lines += ["", f"[{family}.limits.{corner}]"]
            lines += [f"{k} = {_value(v)}" for k, v in values.items()]
        for event in entry.get("event", []):
            lines += ["", f"[[{family}.event]]"] + [f"{k} = {_value(v)}" for k, v in event.items()]
    return "\n".join(lines) + "\n"


TABLE_HEADER = ("Restoring pfet sizes and pin limits, one table a cell family.",
                "Generated by alduo size (src/alduo/size/search.py); each family's source names the command and "
                "commit that wrote it; do not edit.")


# PLOT
def plot(report, path, bound_ps, window_ns):
    """Skew and restore against pull-up width at ss without mismatch, with the base point and the chosen width."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError as error:
        raise SizeError(f"matplotlib is needed for the plot: {error}") from None
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 6))
    for axis, key, limit, label in ((upper, "skew_ps", bound_ps, "largest skew (ps)"),
                                    (lower, "restore_ns", window_ns, "latest restore (ns)")):
        for transition, found in sorted(report.nominal.items(), key=lambda item: -float(item[0])):
            rows = sorted((float(w), v[key]) for w, v in found.items())
            values = [v if v is not None and v != math.inf else float("nan") for _, v in rows]
            axis.plot([w for w, _ in rows], values, "o-", markersize=3, label=f"{transition} ns inputs")
        axis.axhline(limit, color="grey", linestyle=":")
        axis.set_ylabel(label)
        for mark, style, name in ((report.base, "--", "base point"), (report.chosen, "-", "chosen")):
            if mark is not None:
                axis.axvline(mark, color="black", linestyle=style, label=f"{name} {mark:g} um")
    upper.legend()
    lower.set_xlabel("restoring pfet width (um)")
    upper.set_title(f"{report.cell} at ss without mismatch")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return path


# COMMAND
def commit_of(root):
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (no git)"
    return head + (" with uncommitted changes" if dirty else "")


def full_name(cell):
    name = cell if cell.startswith(PREFIX) else PREFIX + cell
    if name not in CELLS:
        raise SizeError(f"no sizing study for {cell}; it sizes {', '.join(decks.short_name(c) for c in CELLS)}")
    return name


def add_arguments(parser):
    parser.add_argument("cell", help="cplxor2_dd_1, fa_dd_1 or fa_sd_1")
    parser.add_argument("--corners", default="tt,ss", help="tt,ss (the locked rows) or all (make spread's 15 points)")
    parser.add_argument("--jobs", type=int, default=2, help=f"ngspice runs at once, 1 to {MAX_JOBS}")
    parser.add_argument("--write", action="store_true", help="write the family into the sizing table")
    parser.add_argument("--screen", action="store_true",
                        help="fail a margin step without mismatch decks where the instance without mismatch misses at ss")
    parser.add_argument("--transition", type=float, default=None,
                        help="start the width search at this input transition (ns), one of the lowered ones")
    parser.add_argument("--heavy", type=float, default=HEAVY_FF,
                        help="the heavy load of the width search (fF), one of the max_capacitance steps; "
                             "max_capacitance is not sought above it")
    parser.add_argument("--ladder-top", type=float, default=LADDER_NS[-1],
                        help="the slowest input transition (ns) at which max_transition is sought")
    parser.add_argument("--note", action="append", default=[],
                        help="a note for the table, e.g. where the drawn cell differs from the one studied")
    parser.add_argument("--from-json", default=None,
                        help="write the table from a finished study's JSON report instead of running it")
    parser.add_argument("--skip-reproduction", action="store_true",
                        help="leave out the least-size reproduction, which holds only for the earlier drawing")
    parser.add_argument("--table", default="sizing/restore.toml")
    parser.add_argument("--limits", default="signoff/alduo.limits.toml")
    parser.add_argument("--config", default="signoff/alduo.toml", help="signoff configuration, for [spice] init")
    parser.add_argument("--lib", default="build/lib", help="folder of the built Liberty files")
    parser.add_argument("--extracted", default="build/extracted", help="netlists from signoff extract")
    parser.add_argument("--events", default="benches/events", help="folder of CELL.toml event lists")
    parser.add_argument("--work", default="build/sizing", help="run folders, results and plots")


def cpu_total(spent):
    """CPU seconds of every stage; a replayed report already holds its run's total, which is not added twice."""
    return sum(v for k, v in spent.items() if k != "total")


def replayed(path):
    """A finished study's report, read back from its JSON, so that the table is written without a rerun."""
    try:
        data = json.loads(Path(path).read_text())
        known = {f.name for f in fields(Report)}
        report = Report(**{k: v for k, v in data.items() if k in known})
    except (OSError, ValueError, TypeError) as error:
        raise SizeError(f"--from-json {path}: {error}") from None
    if data.get("failure"):
        raise SizeError(f"--from-json {path}: that study failed ({data['failure']})")
    report.notes.append(f"written from the report of an earlier run ({data.get('command')} at commit "
                        f"{data.get('commit')})")
    return report


def run(args, argv, out=sys.stdout):
    started = time.monotonic()
    commit = commit_of(cells.ROOT)
    try:
        if not 1 <= args.jobs <= MAX_JOBS:
            raise SizeError(f"--jobs {args.jobs}: the machine allows 1 to {MAX_JOBS} ngspice runs at once")
        if args.ladder_top not in LADDER_NS:
            raise SizeError(f"--ladder-top {args.ladder_top:g} is not one of {', '.join(f'{t:g}' for t in LADDER_NS)} ns")
        if args.heavy not in LOADS_FF:
            raise SizeError(f"--heavy {args.heavy:g} is not one of {', '.join(f'{x:g}' for x in LOADS_FF)} fF")
        if args.transition is not None and args.transition not in (BASE_TRANSITION_NS,) + LOWERED_NS:
            raise SizeError(f"--transition {args.transition:g} is not one of "
                            f"{', '.join(f'{t:g}' for t in (BASE_TRANSITION_NS,) + LOWERED_NS)} ns")
        name = full_name(args.cell)
        table = read_table(args.table)
        design = design_of(table, CELLS[name])
        trial = Study(name, design, args, out)
    except (SizeError, BenchError, decks.DeckError, study.StudyError) as error:
        print(f"alduo size: {error}", file=sys.stderr)
        return 1
    failure = None
    try:
        report = replayed(args.from_json) if args.from_json else trial.run()
        report.notes += args.note
    except (SizeError, BenchError, decks.DeckError, study.StudyError) as error:
        report, failure = trial.report, str(error)

    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    command = " ".join(["alduo size"] + [shlex.quote(a) for a in argv])
    report.cpu_s["total"] = cpu_total(report.cpu_s)
    wall = time.monotonic() - started
    record = asdict(report)
    record.update({"command": command, "commit": commit, "wall_s": wall, "failure": failure,
                   "cpu_reused_s": trial.runner.cpu_reused_s})
    (work / f"{decks.short_name(name)}.json").write_text(json.dumps(record, indent=1))
    try:
        shown = plot(report, work / f"{decks.short_name(name)}.png", trial.params["skew_bound_ps"],
                     trial.params["restore_window_ns"])
    except SizeError as error:
        print(f"alduo size: {error}", file=sys.stderr)
        return 1
    print(f"{decks.short_name(name)}: {report.cpu_s['total'] / 60:.1f} CPU min ({trial.runner.cpu_reused_s / 60:.1f} "
          f"of them in reused runs), {wall / 60:.1f} min wall; "
          f"wrote {work / (decks.short_name(name) + '.json')} and {shown}", file=out)
    if failure:
        print(f"alduo size: {failure}", file=sys.stderr)
        return 1
    if report.chosen is None:
        print(f"alduo size: {name}: no width passes, so there is no table to write", file=sys.stderr)
        return 1

    table[CELLS[name]] = family_entry(report, design, trial.runner.events, command, commit)
    text = table_text(table, TABLE_HEADER)
    if args.write:
        Path(args.table).write_text(text)
        print(f"wrote {args.table}", file=out)
    else:
        print(f"\nthe table it would write ({args.table}, without --write):\n", file=out)
        print(text, file=out)
    missing = [o for o, v in report.max_capacitance.items() if v is None]
    return 1 if missing else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="alduo size", description=__doc__)
    add_arguments(parser)
    given = sys.argv[1:] if argv is None else argv
    return run(parser.parse_args(given), given)


if __name__ == "__main__":
    sys.exit(main())
