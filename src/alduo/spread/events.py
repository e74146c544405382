"""The spread bench's event list: the slowest-restoring and widest-skewed event of every output edge."""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# Absolute imports, so that a test can load a patched copy of this file on its own
from alduo import tech
from alduo.build import FAMILIES, sizing_table
from alduo.char import engine, events as ev, grid, liberty
from alduo.char.check import load as load_liberty, text
from alduo.char.measure import crossing
from alduo.char.spice import Instance, SimulationError, deck, run

CELLS = ("alduo__cplxor2_dd_1", "alduo__fa_sd_1", "alduo__fa_dd_1", "alduo__buf_8")
CORNER = "ss"
PARAMETERS = ("skew_bound_ps", "restore_window_ns", "restore_level")
OUTPUT_BAND = 0.1               # an output is restored within this share of VDD of its rail
LEADS = ("true", "complement")
SUPPLY_LEVELS = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}
INFINITE = math.inf             # the figure of a node that never settles or a rail that never crosses


class SearchError(RuntimeError):
    pass


# CELL, LIBERTY AND CORNER
@dataclass
class Cell:
    spec: object                # engine.CellSpec
    circuit: object
    max_transition_ns: dict     # input rail -> ns
    loads_ff: dict              # "min" and "max" -> fF on every output
    light_load_from: str        # where the light load was read

    @property
    def name(self):
        return self.spec.name

    @property
    def dual_inputs(self):
        return any(group.complement for group in self.spec.groups)

    def pairs(self):
        """(true, complement) of every dual-rail output."""
        outputs = self.spec.outputs
        return [(o, o + "_N") for o in outputs if o + "_N" in outputs]


def corner_of(limits_path, name=CORNER):
    """The corner, its Liberty path and its three restore parameters from the limits file."""
    path = Path(limits_path)
    if not path.is_file():
        raise SearchError(f"no limits file at {path}")
    try:
        entry = grid.corners(path)[name]
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except KeyError:
        raise SearchError(f"{path} has no corner {name}") from None
    except tomllib.TOMLDecodeError as error:
        raise SearchError(f"{path} cannot be read: {error}") from error
    except ValueError as error:
        raise SearchError(str(error)) from error
    params = next(c for c in data["corner"] if c.get("name") == name).get("params", {})
    found = {}
    for key in PARAMETERS:
        value = params.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise SearchError(f"{path}: corner {name} has no usable {key} (found {value!r})")
        found[key] = float(value)
    return entry, found


def circuit_of(name):
    sizing = sizing_table()
    for family in FAMILIES.values():
        for drive in family.DRIVES:
            circuit = family.circuit(drive, sizing)
            if circuit.name == name:
                return family, circuit
    raise SearchError(f"no cell {name} in the library")


def _pin(cell_group, name):
    for pin in cell_group.get_groups("pin"):
        if pin.args and text(pin.args[0]) == name:
            return pin
    return None


def _number(pin, attribute, where):
    value = pin.get(attribute)
    if value is None:
        return None
    try:
        number = float(text(value))
    except ValueError:
        raise SearchError(f"{where}: {attribute} '{text(value)}' is not a number") from None
    if not math.isfinite(number) or number <= 0:
        raise SearchError(f"{where}: {attribute} is {number}")
    return number


def read_cell(name, liberty_path, extracted):
    """The cell's extracted netlist and circuit, and its pin limits from the Liberty."""
    netlist = Path(extracted) / f"{name}.spice"
    if not netlist.is_file():
        raise SearchError(f"no extracted netlist {netlist}; run 'signoff extract signoff/alduo.toml' first")
    path = Path(liberty_path)
    if not path.is_file():
        raise SearchError(f"no Liberty {path}; run 'make lib' first")
    try:
        group = liberty.read(path)
    except liberty.LibertyError as error:
        raise SearchError(f"{path} cannot be parsed: {error}") from error
    library = load_liberty(group, path.stem)
    if library.problems:
        raise SearchError(f"{path}: {library.problems[0]}")
    cell_group = next((c for c in group.get_groups("cell") if c.args and text(c.args[0]) == name), None)
    if cell_group is None:
        raise SearchError(f"{path} holds no cell {name}")

    family, circuit = circuit_of(name)
    spec = engine.CellSpec(circuit.name, "", list(circuit.inputs), list(circuit.outputs), dict(family.FUNCTION),
                           list(circuit.ports), str(netlist), ())
    transitions = {}
    for rail in spec.inputs:
        pin = _pin(cell_group, rail)
        where = f"{path} cell {name} pin {rail}"
        value = None if pin is None else _number(pin, "max_transition", where)
        if value is None:
            raise SearchError(f"{where}: no max_transition")
        transitions[rail] = library.ns(value)

    # Light and heavy load
    least, greatest, origins = set(), set(), set()
    for output in spec.outputs:
        pin = _pin(cell_group, output)
        where = f"{path} cell {name} pin {output}"
        if pin is None:
            raise SearchError(f"{where}: no such pin")
        heavy = _number(pin, "max_capacitance", where)
        if heavy is None:
            raise SearchError(f"{where}: no max_capacitance")
        light = _number(pin, "min_capacitance", where)
        if light is not None:
            origins.add("min_capacitance")
        else:
            # A single-rail output has no min_capacitance, so the lightest load that its tables give stands in
            points = [t.loads[0] for t in library.tables if t.cell == name and t.pin == output]
            if not points:
                raise SearchError(f"{where}: no min_capacitance and no table to give its lightest load")
            light = min(points)
            origins.add("least load index")
        least.add(round(library.ff(light), 6))
        greatest.add(round(library.ff(heavy), 6))
    if len(least) != 1 or len(greatest) != 1:
        raise SearchError(f"{name}: the outputs' load limits differ ({sorted(least)}, {sorted(greatest)} fF), "
                          "and the search puts one load on every output")
    loads = {"min": least.pop(), "max": greatest.pop()}
    if loads["min"] > loads["max"]:
        raise SearchError(f"{name}: the light load {loads['min']} fF is above max_capacitance {loads['max']} fF")
    return Cell(spec, circuit, transitions, loads, " and ".join(sorted(origins)))


# LOGIC LEVELS OF INNER NODES
def node_levels(circuit, rails):
    """Settled 0/1 level of every net at the given input rail levels, by switch-level evaluation.

    Nets joined by a conducting device share a level, taken from the supplies and inputs that they
    reach. Joining stops at supplies and inputs, so that one conflict stays local. A net that is
    reached by both levels, or by none, is left out.
    """
    sources = dict(SUPPLY_LEVELS, **rails)
    known = dict(sources)
    nets = {net for dev in circuit.devices for net in (dev.d, dev.g, dev.s)} - set(sources)
    for _ in range(len(nets) + 2):
        parent = {net: net for net in nets}

        def root(net):
            while parent[net] != net:
                parent[net] = parent[parent[net]]
                net = parent[net]
            return net

        reached = {}
        for dev in circuit.devices:
            gate = known.get(dev.g)
            if gate is None or gate != (1 if tech.MODELS[dev.model]["kind"] == "n" else 0):
                continue
            ends = [dev.d, dev.s]
            inner = [net for net in ends if net not in sources]
            if len(inner) == 2:
                parent[root(inner[0])] = root(inner[1])
            elif len(inner) == 1:
                outer = ends[1] if ends[0] == inner[0] else ends[0]
                reached.setdefault(inner[0], set()).add(sources[outer])
        levels = {}
        for net, values in reached.items():
            levels.setdefault(root(net), set()).update(values)
        updated = dict(sources)
        for net in nets:
            values = levels.get(root(net), set())
            if len(values) == 1:
                updated[net] = next(iter(values))
        if updated == known:
            return known
        known = updated
    raise SearchError(f"{circuit.name}: the node levels do not settle at {rails}")


def expected_levels(cell, values):
    """Level of every restored node and output after an event that leaves the true rails at `values`."""
    rails = ev.rail_values(cell.spec.groups, values)
    levels = node_levels(cell.circuit, rails)
    out = {}
    for node in list(cell.circuit.restored) + cell.spec.outputs:
        if node not in levels:
            raise SearchError(f"{cell.name}: node {node} has no settled level at {values}")
        out[node] = levels[node]
    for output in cell.spec.outputs:
        if out[output] != ev.evaluate(cell.spec.function[output], values):
            raise SearchError(f"{cell.name}: the devices give {output} = {out[output]} at {values}, "
                              f"its function {cell.spec.function[output]}")
    return out


# MEASUREMENT
def settled(time, values, low, high, start, stop):
    """The time from which values stay within [low, high] until stop; None when they end outside."""
    lo = int(np.searchsorted(time, start, side="right"))
    hi = int(np.searchsorted(time, stop, side="left"))
    t = np.concatenate(([start], time[lo:hi], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[lo:hi], [np.interp(stop, time, values)]))
    outside = (v < low) | (v > high)
    if outside[-1]:
        return None
    if not outside.any():
        return start
    k = int(np.nonzero(outside)[0][-1])
    bound = low if v[k] < low else high
    return float(t[k] + (t[k + 1] - t[k]) * (bound - v[k]) / (v[k + 1] - v[k]))


@dataclass
class Figures:
    """One event at one load with one rail leading."""
    restore: dict = field(default_factory=dict)     # output -> s from the later input crossing
    limit: dict = field(default_factory=dict)       # output -> the node that sets its restore time
    skew: dict = field(default_factory=dict)        # output -> s between its pair's 50% crossings


def event_figures(cell, vdd, level, time, node_wave, input_waves, event, start, stop):
    """Restore time of every output and skew of every dual-rail output for one event.

    node_wave maps a restored node or output to its samples, input_waves the moving rails to theirs.
    """
    crossings = []
    for rail, wave in input_waves.items():
        rising = (event.direction == "rise") == (rail == event.group.true)
        found = crossing(time, wave, 0.5 * vdd, start, rising, stop)
        if found is None:
            raise SearchError(f"{cell.name}: input {rail} does not cross 50% after {start * 1e9:.3f} ns")
        crossings.append(found)
    t_in = max(crossings)

    expected = expected_levels(cell, event.after())
    nodes = []
    for node in cell.circuit.restored:
        if expected[node]:
            when = settled(time, node_wave[node], level * vdd, INFINITE, start, stop)
            nodes.append((INFINITE if when is None else when - t_in, node))
    figures = Figures()
    for output in cell.spec.outputs:
        rail = expected[output] * vdd
        when = settled(time, node_wave[output], rail - OUTPUT_BAND * vdd, rail + OUTPUT_BAND * vdd, start, stop)
        figures.restore[output], figures.limit[output] = max(nodes + [(INFINITE if when is None else when - t_in,
                                                                        output)])

    switching = dict(event.outputs)
    for true, complement in cell.pairs():
        if true not in switching:
            continue
        edges = [crossing(time, node_wave[o], 0.5 * vdd, start, switching[o] == "rise", stop)
                 for o in (true, complement)]
        skew = INFINITE if None in edges else abs(edges[0] - edges[1])
        figures.skew[true] = figures.skew[complement] = skew
    return figures


# SIMULATION
def waves(cell, steps, vdd, offset_s, lead):
    """PWL points of every input rail; the lagging rail of a pair starts offset_s after the leading one."""
    out = {}
    for group in cell.spec.groups:
        leading = group.true if lead == "true" or group.complement is None else group.complement
        for rail in group.rails:
            delay = 0.0 if rail == leading else offset_s
            ramp = grid.ramp_s(cell.max_transition_ns[rail])
            points = [(0, 0.0 if rail == group.true else vdd)]
            for step in steps:
                if step.group != group:
                    continue
                rising = (step.direction == "rise") == (rail == group.true)
                low, high = (0.0, vdd) if rising else (vdd, 0.0)
                points += [(step.start + delay, low), (step.start + delay + ramp, high)]
            out[rail] = points
    return out


def plans(cell):
    """One walk a (load, lead): every group in every side state, raised and lowered."""
    leads = LEADS if cell.dual_inputs else LEADS[:1]
    transition = max(cell.max_transition_ns.values())
    items = [(transition, group, state) for group in cell.spec.groups
             for state in engine.side_states(cell.spec, group)]
    return [(load, lead, items) for load in ("min", "max") for lead in leads]


def simulate(cell, corner, params, folder):
    """Every single-pair event of the cell at both loads and each lead; returns figures and CPU seconds."""
    vdd = corner.vdd
    offset = params["skew_bound_ps"] * 1e-12       # a pair's rails arrive as far apart as the bound allows
    instances, walks = [], []
    for load, lead, items in plans(cell):
        farads = cell.loads_ff[load]
        steps, _, stop = engine.walk(cell.spec, [(farads, t, g, s) for t, g, s in items])
        # The rail waves are built here, since the engine moves both rails of a pair together
        instance = Instance(cell.name, cell.spec.ports, waves(cell, steps, vdd, offset, lead),
                            [(0.0, farads * 1e-15)], cell.spec.outputs, (load, lead))
        instances.append(instance)
        walks.append((steps, stop))
    source = deck(f"alduo spread events {cell.name} at {corner.name}", [cell.spec.netlist], corner, instances,
                  max(stop for _, stop in walks))
    probes = [f"v(x{k}.{node.lower()})" for k in range(len(instances)) for node in cell.circuit.restored]
    lines = source.splitlines()
    saves = [k for k, line in enumerate(lines) if line.startswith("save ")]
    if len(saves) != 1:
        raise SearchError("the deck writer's save line has changed")
    lines[saves[0]] += " " + " ".join(probes)
    try:
        vectors, cpu = run(folder, "\n".join(lines) + "\n")
    except SimulationError as error:
        raise SearchError(str(error)) from error

    lookup = {(e.group, e.state, e.direction): e for e in ev.events(cell.spec.inputs, cell.spec.function)}
    time = vectors["time"]
    found = {}
    for index, (instance, (steps, _)) in enumerate(zip(instances, walks)):
        node_wave = {}
        for node in cell.circuit.restored:
            name = f"v(x{index}.{node.lower()})"
            if name not in vectors:
                raise SearchError(f"{cell.name}: the run wrote no {name}")
            node_wave[node] = vectors[name]
        for output in cell.spec.outputs:
            node_wave[output] = vectors[f"v({instance.nodes[output]})"]
        levels = {g.true: 0 for g in cell.spec.groups}
        for step in steps:
            state = tuple((g, b) for g, b in levels.items() if g != step.group.true)
            levels[step.group.true] = 1 if step.direction == "rise" else 0
            if not step.measured:
                continue
            event = lookup[(step.group, state, step.direction)]
            stop = step.start + engine.window_s(step.transition_ns)
            inputs = {rail: vectors[f"v({instance.nodes[rail]})"] for rail in step.group.rails}
            figures = event_figures(cell, vdd, params["restore_level"], time, node_wave, inputs, event,
                                    step.start, stop)
            found.setdefault(event, {})[instance.tag] = figures
    runs = {instance.tag for instance in instances}
    for event in lookup.values():
        if set(found.get(event, {})) != runs:
            raise SearchError(f"{cell.name}: {describe(event)} was not measured in every run")
    return found, cpu


# CHOICE
def choose(candidates):
    """The candidate of slowest restore and the one of largest skew, from (key, restore, skew) triples.

    A miss is an infinite figure. The skew pick is None where no candidate carries a skew.
    """
    if not candidates:
        raise SearchError("no candidate event")
    slowest = max(candidates, key=lambda c: c[1])
    skewed = [c for c in candidates if c[2] is not None]
    widest = max(skewed, key=lambda c: c[2]) if skewed else None
    return slowest, widest


def worst(per_run, output):
    """Greatest restore and skew of an output over every load and lead, with where each was found."""
    restore = max((figures.restore[output], tag) for tag, figures in per_run.items())
    skews = [(figures.skew[output], tag) for tag, figures in per_run.items() if output in figures.skew]
    return restore, (max(skews) if skews else None)


@dataclass
class Pick:
    event: object
    reasons: list = field(default_factory=list)


def select(cell, found):
    """Per output edge, the event of slowest restore and, where different, the one of largest skew."""
    every = ev.events(cell.spec.inputs, cell.spec.function)
    picks, rows = {}, []
    for output in cell.spec.outputs:
        for sense in ("rise", "fall"):
            candidates = []
            for event in every:
                if dict(event.outputs).get(output) != sense:
                    continue
                if event not in found:
                    raise SearchError(f"{cell.name}: no figures for {describe(event)}")
                restore, skew = worst(found[event], output)
                candidates.append((event, restore[0], None if skew is None else skew[0]))
            if not candidates:
                raise SearchError(f"{cell.name}: no event switches {output} to {sense}")
            slowest, widest = choose(candidates)
            chosen = [("restore", slowest)]
            if widest is not None and widest[0] != slowest[0]:
                chosen.append(("skew", widest))
            elif widest is not None:
                chosen[0] = ("restore and skew", slowest)
            for kind, (event, restore, skew) in chosen:
                pick = picks.setdefault(event, Pick(event))
                if "restore" in kind:
                    pick.reasons.append(f"slowest restore of {output} {sense} ({_ns(restore)})")
                if "skew" in kind:
                    pick.reasons.append(f"largest skew of {output} {sense} ({_ps(skew)})")
                rows.append((output, sense, kind, event, _runner_up(candidates, event, kind), len(candidates)))
    order = {event: k for k, event in enumerate(every)}
    chosen = sorted(picks.values(), key=lambda p: order[p.event])
    check_switches(cell.spec, [p.event for p in chosen])
    return chosen, rows


def _runner_up(candidates, event, kind):
    column = 2 if kind == "skew" else 1
    others = [c[column] for c in candidates if c[0] != event and c[column] is not None]
    return max(others) if others else None


def check_switches(spec, chosen):
    """Raise unless the chosen events switch every output both ways."""
    done = {(o, s) for event in chosen for o, s in event.outputs}
    missing = [f"{o} {s}" for o in spec.outputs for s in ("rise", "fall") if (o, s) not in done]
    if missing:
        raise SearchError(f"{spec.name}: the chosen events do not switch {', '.join(missing)}")


# OUTPUT
def _ns(value):
    return "miss" if value == INFINITE else f"{value * 1e9:.3f} ns"


def _ps(value):
    return "miss" if value == INFINITE else f"{value * 1e12:.1f} ps"


def describe(event):
    state = ", ".join(f"{g}={b}" for g, b in event.state)
    return f"{event.group.true} {event.direction}" + (f" ({state})" if state else "")


def events_text(cell, picks, corner, liberty_path, offset_ps):
    transitions = " and ".join(f"{t:g}" for t in sorted(set(cell.max_transition_ns.values())))
    lines = [f"# Generated by python -m alduo.spread.events at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C, "
             "without mismatch; do not edit",
             f"# Inputs at max_transition ({transitions} ns) from {Path(liberty_path).name}"
             + (f", each pair's rails {offset_ps:g} ps apart with either leading" if cell.dual_inputs else ""),
             f"# Outputs at {cell.loads_ff['min']:g} fF ({cell.light_load_from}) and {cell.loads_ff['max']:g} fF "
             "(max_capacitance); each figure is the worst of these runs",
             f'cell = "{cell.name}"']
    for pick in picks:
        state = ", ".join(f"{g} = {b}" for g, b in pick.event.state)
        lines += ["", "[[event]]", f'pin = "{pick.event.group.true}"', f'direction = "{pick.event.direction}"',
                  "state = {" + (f" {state} " if state else "") + "}", f'why = "{"; ".join(pick.reasons)}"']
    return "\n".join(lines) + "\n"


def _figure_cells(per_run, output, params):
    window, bound = params["restore_window_ns"] * 1e-9, params["skew_bound_ps"] * 1e-12
    cells = []
    for load in ("min", "max"):
        runs = {tag: f for tag, f in per_run.items() if tag[0] == load}
        restore, skew = worst(runs, output)
        cells.append(_ns(restore[0]).replace(" ns", "") + ("*" if restore[0] > window else ""))
        cells.append("-" if skew is None else _ps(skew[0]).replace(" ps", "") + ("*" if skew[0] > bound else ""))
    return cells


def table(cell, found, rows, params):
    """Figures behind each choice at both loads, each the worse of the two leads, with the next candidate's
    figure; a figure past the restore window or the skew bound is marked *."""
    head = ["edge", "pick", "event", "restore_min_ns", "skew_min_ps", "restore_max_ns", "skew_max_ps",
            "worst at", "next", "candidates"]
    body = []
    for output, sense, kind, event, runner, count in rows:
        per_run = found[event]
        (restore, tag), skew = worst(per_run, output)
        if kind == "skew":
            where = f"{skew[1][0]} load, {skew[1][1]} leads"
        else:
            where = f"{per_run[tag].limit[output]}, {tag[0]} load, {tag[1]} leads"
        nxt = "-" if runner is None else (_ps(runner) if kind == "skew" else _ns(runner))
        body.append([f"{output} {sense}", kind, describe(event), *_figure_cells(per_run, output, params),
                     where, nxt, str(count)])
    widths = [max(len(r[k]) for r in [head] + body) for k in range(len(head))]
    lines = [f"{cell.name}: loads {cell.loads_ff['min']:g} and {cell.loads_ff['max']:g} fF, inputs at "
             f"{', '.join(f'{r} {t:g}' for r, t in cell.max_transition_ns.items())} ns"]
    lines += ["  ".join(value.ljust(width) for value, width in zip(row, widths)).rstrip() for row in [head] + body]
    return "\n".join(lines)


def detail(cell, found):
    """Every event at every load and lead, as tab-separated rows."""
    lines = ["event\tload\tlead\toutput\trestore_ns\tlimit\tskew_ps"]
    for event, per_run in found.items():
        for (load, lead), figures in per_run.items():
            for output in cell.spec.outputs:
                skew = figures.skew.get(output)
                lines.append("\t".join([describe(event), load, lead, output,
                                        _ns(figures.restore[output]).replace(" ns", ""), figures.limit[output],
                                        "-" if skew is None else _ps(skew).replace(" ps", "")]))
    return "\n".join(lines) + "\n"


def main(argv=None, out=sys.stdout):
    parser = argparse.ArgumentParser(
        prog="python -m alduo.spread.events",
        description="Simulate every single-pair event of each cell without mismatch and write the spread "
                    "bench's event list: per output edge, the slowest restore and the largest rail skew.")
    parser.add_argument("--cells", nargs="+", default=list(CELLS), help="full cell names")
    parser.add_argument("-o", "--out", default="benches/events", help="folder of the CELL.toml event lists")
    parser.add_argument("--limits", default="signoff/alduo.limits.toml", help="corner and restore parameters")
    parser.add_argument("--corner", default=CORNER, help="corner of the limits file")
    parser.add_argument("--liberty", default=None, help="Liberty of the corner (default: the limits file's)")
    parser.add_argument("--extracted", default="build/extracted", help="netlists from signoff extract")
    parser.add_argument("--work", default="build/spread-events", help="one run folder a cell")
    args = parser.parse_args(argv)

    try:
        entry, params = corner_of(args.limits, args.corner)
        liberty_path = Path(args.liberty or entry.lib)
        cells = [read_cell(name, liberty_path, args.extracted) for name in args.cells]
        results, total = [], 0.0
        for cell in cells:
            found, cpu = simulate(cell, entry.corner, params, Path(args.work) / cell.name)
            picks, rows = select(cell, found)
            total += cpu
            results.append((cell, found, picks, rows, cpu))
    except (SearchError, OSError) as error:
        print(f"spread events: {error}", file=sys.stderr)
        return 1

    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    print(f"{entry.corner.name}, {entry.corner.vdd:g} V, {entry.corner.temp:g} C, no mismatch; restore to "
          f"{params['restore_level']:g} x VDD and outputs within {OUTPUT_BAND:g} x VDD of their rails; "
          f"pairs {params['skew_bound_ps']:g} ps apart; Liberty {liberty_path}", file=out)
    print(f"* marks a restore past {params['restore_window_ns']:g} ns or a skew past {params['skew_bound_ps']:g} ps",
          file=out)
    for cell, found, picks, rows, cpu in results:
        listing = events_text(cell, picks, entry.corner, liberty_path, params["skew_bound_ps"])
        (folder / f"{cell.name}.toml").write_text(listing)
        (Path(args.work) / cell.name / "figures.tsv").write_text(detail(cell, found))
        print(f"\n{table(cell, found, rows, params)}", file=out)
        print(f"{len(picks)} events written to {folder / (cell.name + '.toml')}; {len(found)} events simulated "
              f"in {cpu:.1f} CPU s", file=out)
    print(f"\n{len(results)} cells, {total:.1f} CPU s of ngspice", file=out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
