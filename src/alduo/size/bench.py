"""Restore time and rail skew of every single-pair event of edited cells, with ideal ramps and no mismatch."""

import dataclasses
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from alduo.char import engine, events as ev
from alduo.char.measure import integral
from alduo.char.spice import SimulationError, deck, run
from alduo.spread import events as search

from .edit import NetlistError, edit, parse

INFINITE = math.inf
MAX_JOBS = 3                    # ngspice processes at once on the shared machine


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Condition:
    transition_ns: float        # 20-80% time of a straight ramp; both rails of a pair move together
    load_ff: float              # on every output

    def label(self):
        return f"{self.transition_ns * 1000:g} ps, {self.load_ff:g} fF"


@dataclass
class Variant:
    label: str
    cell: object                # spread.events.Cell of the family: spec and circuit
    netlist: Path               # edited copy holding the subcircuit `name`
    name: str


@dataclass
class Result:
    event: object
    figures: object             # spread.events.Figures
    energy: float               # J drawn from VPWR and VPB over the event's window


@dataclass
class Outcome:
    variant: Variant
    condition: Condition
    results: list = field(default_factory=list)

    def worst_skew(self):
        """(skew, event, output) of the largest skew of any dual-rail output; a miss is infinite."""
        found = [(r.figures.skew[o], r.event, o) for r in self.results for o in sorted(r.figures.skew)]
        if not found:
            raise BenchError(f"{self.variant.label}: no event switched a dual-rail output")
        return max(found, key=lambda f: f[0])

    def worst_restore(self):
        """(restore, event, output, node that set it) of the slowest restore."""
        found = [(r.figures.restore[o], r.event, o, r.figures.limit[o]) for r in self.results
                 for o in sorted(r.figures.restore)]
        if not found:
            raise BenchError(f"{self.variant.label}: no event was measured")
        return max(found, key=lambda f: f[0])

    def mean_energy(self):
        return sum(r.energy for r in self.results) / len(self.results)


# CELLS AND EDITED COPIES
def cell_of(name, netlist):
    """The family's spec and circuit, on the given netlist."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"no extracted netlist {netlist}; run 'signoff extract signoff/alduo.toml' first")
    try:
        family, circuit = search.circuit_of(name)
    except search.SearchError as error:
        raise BenchError(str(error)) from error
    spec = engine.CellSpec(circuit.name, "", list(circuit.inputs), list(circuit.outputs), dict(family.FUNCTION),
                           list(circuit.ports), str(netlist), ())
    return search.Cell(spec, circuit, {}, {}, "")


def variant(cell, label, name, folder, restore=None, nfet=None, pfet=None):
    """Write an edited copy of the cell's netlist as folder/name.spice."""
    source = Path(cell.spec.netlist)
    try:
        edited = edit(source.read_text(), cell.circuit, restore, nfet, pfet, name)
        ports = parse(edited.text).ports
    except (NetlistError, OSError) as error:
        raise BenchError(f"{source}: {error}") from error
    if sorted(ports) != sorted(cell.spec.ports):
        raise BenchError(f"{source}: ports {' '.join(ports)} differ from the circuit's")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.spice"
    path.write_text(edited.text)
    return Variant(label, cell, path, name)


# SIMULATION
def _items(spec, condition):
    return [(condition.load_ff, condition.transition_ns, group, state)
            for group in spec.groups for state in engine.side_states(spec, group)]


def simulate(variants, conditions, corner, level, folder):
    """Every variant under every condition, as instances of one deck; returns outcomes and CPU seconds."""
    instances, runs = [], []
    for item in variants:
        spec = dataclasses.replace(item.cell.spec, name=item.name, netlist=str(item.netlist),
                                   ports=parse(Path(item.netlist).read_text()).ports)
        for condition in conditions:
            instance = engine.instance_for(spec, corner.vdd, _items(spec, condition), (item, condition))
            instances.append(instance)
            runs.append(Outcome(item, condition))
    netlists = sorted({str(item.netlist) for item in variants})
    text = deck(f"alduo size bench at {corner.name}", netlists, corner, instances,
                max(instance.stop for instance in instances))
    probes = [f"v(x{k}.{node.lower()})" for k, instance in enumerate(instances)
              for node in instance.tag[0].cell.circuit.restored]
    lines = text.splitlines()
    saves = [k for k, line in enumerate(lines) if line.startswith("save ")]
    if len(saves) != 1:
        raise BenchError("the deck writer's save line has changed")
    lines[saves[0]] += " " + " ".join(probes)
    try:
        vectors, cpu = run(folder, "\n".join(lines) + "\n")
    except SimulationError as error:
        raise BenchError(str(error)) from error

    time = vectors["time"]
    for index, (instance, outcome) in enumerate(zip(instances, runs)):
        cell = outcome.variant.cell
        waves = {}
        for node in cell.circuit.restored:
            name = f"v(x{index}.{node.lower()})"
            if name not in vectors:
                raise BenchError(f"{outcome.variant.label}: the run wrote no {name}")
            waves[node] = vectors[name]
        for output in cell.spec.outputs:
            waves[output] = vectors[f"v({instance.nodes[output]})"]
        supply = -(vectors[f"i(vpwr{index})"] + vectors[f"i(vpb{index})"]) * corner.vdd
        lookup = {(e.group, e.state, e.direction): e for e in ev.events(cell.spec.inputs, cell.spec.function)}
        levels = {g.true: 0 for g in cell.spec.groups}
        for step in instance.steps:
            state = tuple((g, b) for g, b in levels.items() if g != step.group.true)
            levels[step.group.true] = 1 if step.direction == "rise" else 0
            if not step.measured:
                continue
            event = lookup[(step.group, state, step.direction)]
            stop = step.start + engine.window_s(step.transition_ns)
            inputs = {rail: vectors[f"v({instance.nodes[rail]})"] for rail in step.group.rails}
            try:
                figures = search.event_figures(cell, corner.vdd, level, time, waves, inputs, event, step.start, stop)
            except search.SearchError as error:
                raise BenchError(f"{outcome.variant.label}: {error}") from error
            outcome.results.append(Result(event, figures, integral(time, supply, step.start, stop)))
        if len(outcome.results) != len(lookup):
            raise BenchError(f"{outcome.variant.label}: {len(outcome.results)} of {len(lookup)} events measured "
                             f"at {outcome.condition.label()}")
    return runs, cpu


def simulate_all(jobs, corner, level, folder, workers=2):
    """Several decks, each (tag, variants, conditions), at most `workers` at a time.

    Returns {tag: outcomes} and the CPU seconds of every run.
    """
    if not 1 <= workers <= MAX_JOBS:
        raise BenchError(f"{workers} parallel runs asked; the machine allows 1 to {MAX_JOBS}")
    folder = Path(folder)

    def one(job):
        tag, variants, conditions = job
        return tag, simulate(variants, conditions, corner, level, folder / str(tag))

    found, total = {}, 0.0
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for tag, (outcomes, cpu) in pool.map(one, jobs):
            found[tag] = outcomes
            total += cpu
    return found, total


def leakage(variants, corner, folder):
    """Mean leakage power over every legal input state, by subcircuit name, and the CPU seconds."""
    specs = [dataclasses.replace(item.cell.spec, name=item.name, netlist=str(item.netlist)) for item in variants]
    try:
        found, cpu, _ = engine.leakage(corner, folder, specs)
    except SimulationError as error:
        raise BenchError(str(error)) from error
    out = {}
    for item in variants:
        powers = list(found[item.name].values())
        out[item.name] = sum(powers) / len(powers)
    return out, cpu
