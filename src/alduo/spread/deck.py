"""Spread bench decks of the central cells, written from their event lists and the built Liberty."""

import argparse
import json
import math
import sys
import tomllib
from dataclasses import dataclass
from itertools import permutations
from pathlib import Path

from liberty.parser import parse_liberty

from .. import build as cells
from ..char import events as ev
from ..char.check import CAPACITANCE_UNITS, TIME_UNITS, Garbled, text, unit
from ..circuit import PREFIX

CELLS = ("alduo__cplxor2_dd_1", "alduo__fa_sd_1", "alduo__fa_dd_1", "alduo__buf_8")
INSTANCES = 50
START_NS = 1.0              # the operating point holds the first state until then
# One input edge a slot. The pin's RC edge is 97% of the way after 3.9 ns, and what is left moved
# the next slot's figures by up to 11 ps at 4 ns; from 6 ns on, one event alone in its own deck gives
# every slot's figures within 1.6 ps (fa_dd_1 at ss, no mismatch, 2 ps step)
SLOT_NS = 6.0
GAP_NS = 0.5                # between the two passes; the loads change halfway through it
RAIL_SKEW_NS = 0.1          # between the rails of a dual-rail pair
STEP_NS = 0.2               # the PWL edge into each driver; 50 ps edges cost 10% more time points
SWITCH_NS = 0.01
# The time step stays adaptive; MAX_STEP only caps it in quiet stretches. Against a run with a 2 ps
# step, the default reltol moves skews by up to 15 ps, 2e-4 by 7 ps. Restore and settle times lie on
# slow tails, where the cap counts: within 9 ps at 100 ps and 15 ps at 250 ps, which saves a quarter
# of the time points and keeps the eleven rows inside their CPU budget
MAX_STEP = "250p"
OPTIONS = ".option klu reltol=2e-4"
RAW = "spread.raw"
MANIFEST = "*% "

# One kit inverter a rail, behind a fixed RC that sets the edge at the pin. The capacitor is large
# against the pin's own charge, which depends on the edge and the side state, and the resistor is
# small enough that the pin's current moves the edge little, so the edge hardly depends on the pin
# and is alike at every corner. The pfet is five times the nfet, which puts a rising pin's 50%
# crossing within about 30 ps of a falling one's at tt and ss.
DRIVER_NFET = (8.0, 0.15)
DRIVER_PFET = (40.0, 0.15)
EDGE_OHMS = 1000.0
DRIVER_OHMS = 100.0         # the inverter's own resistance, roughly, at tt and ss

# Restored nodes as functions of the inputs, one table a cell
RESTORED_LOGIC = {
    "alduo__cplxor2_dd_1": {"Q": "A ^ B", "QN": "!(A ^ B)"},
    "alduo__fa_dd_1": {"H": "A ^ B", "H_N": "!(A ^ B)", "SX": "A ^ B ^ CI", "SX_N": "!(A ^ B ^ CI)",
                       "KX": "(A & B) | (A & CI) | (B & CI)", "KX_N": "!((A & B) | (A & CI) | (B & CI))"},
    "alduo__buf_8": {"XB": "!A"},
}
RESTORED_LOGIC["alduo__fa_sd_1"] = dict(RESTORED_LOGIC["alduo__fa_dd_1"], B_N="!B")


class DeckError(ValueError):
    pass


@dataclass
class ListedEvent:
    pin: str
    direction: str
    state: dict
    why: str = ""


@dataclass
class Slot:
    start: float            # ns
    end: float              # ns, where the next edge or the load switch starts
    group: ev.Group
    direction: str
    lead: str               # the rail that moves first; None for a single rail
    before: dict
    after: dict
    load: str               # "min" or "max"
    listed: int = None      # index in the events file; None for a move into the next event's state

    def record(self, index):
        return {"slot": index, "start_ns": round(self.start, 9), "end_ns": round(self.end, 9),
                "pin": self.group.true, "direction": self.direction, "lead": self.lead,
                "listed": self.listed, "load": self.load, "before": self.before, "after": self.after}


@dataclass
class PinLimits:
    direction: str
    capacitance_ff: float = None
    max_transition_ns: float = None
    min_capacitance_ff: float = None
    max_capacitance_ff: float = None


@dataclass
class Bench:
    circuit: object
    function: dict
    events: list
    events_path: str
    pins: dict              # pin -> PinLimits, over every corner read
    lib_names: list
    instances: int = INSTANCES
    loads: tuple = ("min", "max")


# EVENTS FILE
def circuit_of(cell):
    for family in cells.FAMILIES.values():
        for drive in family.DRIVES:
            circuit = family.circuit(drive, cells.sizing_table())
            if circuit.name == cell:
                return family, circuit
    raise DeckError(f"no cell {cell} in the library")


def read_events(path, cell):
    """The listed events of one cell, each checked against its inputs."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise DeckError(f"events file {path} cannot be read: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise DeckError(f"events file {path} is not TOML: {error}") from None
    if data.get("cell") != cell:
        raise DeckError(f"{path} is for cell {data.get('cell')!r}, not {cell}")
    _, circuit = circuit_of(cell)
    groups = {g.true: g for g in ev.groups(circuit.inputs)}
    listed = data.get("event")
    if not isinstance(listed, list) or not listed:
        raise DeckError(f"{path} lists no [[event]]")
    found = []
    for number, item in enumerate(listed, 1):
        where = f"{path} event {number}"
        if not isinstance(item, dict):
            raise DeckError(f"{where} is not a table")
        pin, direction, state = item.get("pin"), item.get("direction"), item.get("state")
        if pin not in groups:
            raise DeckError(f"{where}: pin {pin!r} is not the true rail of an input of {cell}")
        if direction not in ("rise", "fall"):
            raise DeckError(f"{where}: direction {direction!r} is neither rise nor fall")
        if not isinstance(state, dict) or set(state) != set(groups) - {pin}:
            raise DeckError(f"{where}: state must give exactly {', '.join(sorted(set(groups) - {pin})) or 'nothing'}")
        if any(value not in (0, 1) or isinstance(value, bool) for value in state.values()):
            raise DeckError(f"{where}: state values must be 0 or 1")
        found.append(ListedEvent(pin, direction, dict(state), str(item.get("why", ""))))
    return found


# LIBERTY
def liberty_pins(paths, cell):
    """Each pin's limits over the Liberty files: the least max_transition and max_capacitance,
    the greatest min_capacitance and pin capacitance, so that the deck stays inside every corner."""
    if not paths:
        raise DeckError("no Liberty file to read")
    merged = {}
    for path in paths:
        try:
            library = parse_liberty(Path(path).read_text())
        except OSError as error:
            raise DeckError(f"Liberty {path} cannot be read: {error}") from None
        except Exception as error:
            raise DeckError(f"Liberty {path} cannot be parsed: {error}") from None
        try:
            time_unit = unit(library.get("time_unit", ""), TIME_UNITS) / 1e-9
            load = library.get("capacitive_load_unit")
            if not isinstance(load, list) or len(load) != 2:
                raise Garbled(f"capacitive_load_unit '{load}' is not (number, unit)")
            cap_unit = float(load[0]) * unit(load[1], CAPACITANCE_UNITS) / 1e-15
        except (Garbled, ValueError) as error:
            raise DeckError(f"Liberty {path}: {error}") from None
        default_transition = library.get("default_max_transition")
        groups = [g for g in library.get_groups("cell") if g.args and text(g.args[0]) == cell]
        if len(groups) != 1:
            raise DeckError(f"Liberty {path} holds {len(groups)} cells named {cell}")
        for pin in groups[0].get_groups("pin"):
            name = text(pin.args[0])
            limits = merged.setdefault(name, PinLimits(text(pin.get("direction", ""))))

            def number(attribute, scale):
                value = pin.get(attribute)
                if value is None:
                    return None
                try:
                    return float(f"{float(text(value)) * scale:.9g}")
                except ValueError:
                    raise DeckError(f"Liberty {path} {cell} pin {name}: {attribute} is not a number") from None

            transition = number("max_transition", time_unit)
            if transition is None and default_transition is not None and limits.direction == "input":
                transition = float(f"{float(text(default_transition)) * time_unit:.9g}")
            for key, value, pick in (("capacitance_ff", number("capacitance", cap_unit), max),
                                     ("max_transition_ns", transition, min),
                                     ("min_capacitance_ff", number("min_capacitance", cap_unit), max),
                                     ("max_capacitance_ff", number("max_capacitance", cap_unit), min)):
                if value is not None:
                    old = getattr(limits, key)
                    setattr(limits, key, value if old is None else pick(old, value))
    return merged


def built_libraries(folder):
    """Every Liberty file in a folder, or the one file named."""
    if Path(folder).is_file():
        return [str(folder)]
    return sorted(str(p) for p in Path(folder).glob("*.lib"))


def load_bench(cell, events_dir, lib_dir, instances=INSTANCES):
    family, circuit = circuit_of(cell)
    events_path = Path(events_dir) / f"{cell}.toml"
    events = read_events(events_path, cell)
    libraries = built_libraries(lib_dir)
    pins = liberty_pins(libraries, cell)
    for name in circuit.inputs:
        limits = pins.get(name)
        if limits is None or limits.max_transition_ns is None or limits.capacitance_ff is None:
            raise DeckError(f"the Liberty in {lib_dir} gives no max_transition or capacitance for {cell} pin {name}")
    for name in circuit.outputs:
        limits = pins.get(name)
        if limits is None or limits.max_capacitance_ff is None:
            raise DeckError(f"the Liberty in {lib_dir} gives no max_capacitance for {cell} pin {name}")
    dual = [o for o in circuit.outputs if o.endswith("_N") and o[:-2] in circuit.outputs]
    for name in dual + [o[:-2] for o in dual]:
        if pins[name].min_capacitance_ff is None:
            raise DeckError(f"the Liberty in {lib_dir} gives no min_capacitance for dual-rail output {cell} {name}")
    return Bench(circuit, dict(family.FUNCTION), events, shown(events_path),
                 pins, [Path(p).name for p in libraries], instances)


# SCHEDULE
def walk_order(events):
    """The listed events in the order that needs the fewest moves between them, the walk being run
    round twice; the first listed event stays first, and ties keep the listed order."""
    def before(event):
        return dict(event.state, **{event.pin: 0 if event.direction == "rise" else 1})

    def after(event):
        return dict(event.state, **{event.pin: 1 if event.direction == "rise" else 0})

    def moves(a, b):
        return sum(after(a)[k] != before(b)[k] for k in before(b))

    count = len(events)
    if count > 9:       # past 9! orders a greedy walk stands in for the search
        order, left = [0], list(range(1, count))
        while left:
            step = min(left, key=lambda k: (moves(events[order[-1]], events[k]), k))
            order.append(step)
            left.remove(step)
        return order
    best = None
    for rest in permutations(range(1, count)):
        order = (0,) + rest
        cost = sum(moves(events[order[k]], events[order[(k + 1) % count]]) for k in range(count))
        if best is None or cost < best[0]:
            best = (cost, list(order))
    return best[1]


def schedule(groups, events, loads=("min", "max"), phase=0):
    """Slots that walk through the listed events once a load, in walk_order, moving one input at a
    time into each event's state. A pair's leading rail alternates from one dual-rail edge to the next, and the
    second pass starts with the other rail, so each listed edge sees either rail lead."""
    order = walk_order(events)
    first = events[0]
    state = {g.true: first.state.get(g.true, 0) for g in groups}
    state[first.pin] = 0 if first.direction == "rise" else 1
    by_name = {g.true: g for g in groups}
    slots = []
    time = START_NS
    for number, load in enumerate(loads):
        count = number + phase
        if number:
            slots[-1].end = time + GAP_NS / 2
            time += GAP_NS

        def edge(group, direction, listed):
            nonlocal time, count
            lead = None
            if group.complement:
                lead = group.true if count % 2 == 0 else group.complement
                count += 1
            before = dict(state)
            state[group.true] = 1 if direction == "rise" else 0
            slots.append(Slot(time, time + SLOT_NS, group, direction, lead, before, dict(state), load, listed))
            time += SLOT_NS

        for index in order:
            event = events[index]
            target = dict(event.state, **{event.pin: 0 if event.direction == "rise" else 1})
            for group in groups:
                if state[group.true] != target[group.true]:
                    edge(group, "rise" if target[group.true] else "fall", None)
            edge(by_name[event.pin], event.direction, index)
    return slots


def initial_state(slots):
    return dict(slots[0].before)


def rail_changes(slots, groups):
    """Each rail's level changes as (ns, level) after its initial level."""
    changes = {}
    for group in groups:
        for rail in group.rails:
            changes[rail] = []
    for slot in slots:
        group = slot.group
        value = slot.after[group.true]
        for rail in group.rails:
            level = value if rail == group.true else 1 - value
            delay = RAIL_SKEW_NS if slot.lead is not None and rail != slot.lead else 0.0
            changes[rail].append((slot.start + delay, level))
    return changes


# DECK TEXT
def ns(value):
    return f"{value:.9g}n"


def ff(value):
    return f"{value:.6g}f"


def pwl(initial, changes):
    """The driver's input, which is the complement of the rail it drives."""
    def level(value):
        return "0" if value else "{vdd}"
    points = [f"0 {level(initial)}"]
    now = initial
    for when, value in changes:
        points += [f"{ns(when)} {level(now)}", f"{ns(when + STEP_NS)} {level(value)}"]
        now = value
    return "pwl(" + " ".join(points) + ")"


def edge_capacitance_ff(limits, share=1.0):
    """The capacitor that gives share of the pin's max_transition (20-80%) behind the driver and its resistor."""
    if not 0 < share <= 1:
        raise DeckError(f"an edge of {share:g} times max_transition is not inside the limit")
    tau_ns = share * limits.max_transition_ns / math.log(4)
    value = tau_ns * 1e-9 / (EDGE_OHMS + DRIVER_OHMS) / 1e-15 - limits.capacitance_ff
    if value <= 0:
        raise DeckError(f"max_transition {limits.max_transition_ns:g} ns is too short for the driver's resistor")
    return value


def manifest(bench, slots, stop):
    circuit = bench.circuit
    logic = {name: expression for name, expression in bench.function.items()}
    restored_logic = RESTORED_LOGIC.get(circuit.name, {})
    missing = set(circuit.restored) - set(restored_logic)
    if missing:
        raise DeckError(f"no logic for restored nodes {', '.join(sorted(missing))} of {circuit.name}")
    logic.update({node: restored_logic[node] for node in circuit.restored})
    groups = ev.groups(circuit.inputs)
    pairs = [[o, o + "_N"] for o in circuit.outputs if o + "_N" in circuit.outputs]
    header = {"cell": circuit.name, "instances": bench.instances, "raw": RAW, "stop_ns": round(stop, 9),
              "groups": [[g.true, g.complement] for g in groups], "outputs": list(circuit.outputs),
              "pairs": pairs, "restored": list(circuit.restored), "logic": logic,
              "pin_node": "k{instance}_{name}", "inner_node": "x{instance}.{name}"}
    lines = [MANIFEST + json.dumps(header, sort_keys=True)]
    lines += [MANIFEST + json.dumps(slot.record(k), sort_keys=True) for k, slot in enumerate(slots)]
    return lines


def deck_text(bench, slots, title_note="", max_step=MAX_STEP, options=OPTIONS, edge_share=1.0):
    circuit = bench.circuit
    groups = ev.groups(circuit.inputs)
    stop = slots[-1].end
    switched = len(set(slot.load for slot in slots)) > 1
    switch_at = next((s.end for s, t in zip(slots, slots[1:]) if s.load != t.load), None)
    cell = circuit.name
    lines = [f"Spread bench of {cell}: {bench.instances} instances, each with its own drivers and loads",
             f"* Generated by python -m alduo.spread.deck from {bench.events_path} and the Liberty "
             f"({', '.join(bench.lib_names)}); do not edit{title_note}"]
    lines += manifest(bench, slots, stop)

    lines += ["", "* DRIVER",
              ".subckt spread_driver in pin vpwr vgnd cedge=100f",
              f"xn out in vgnd vgnd sky130_fd_pr__nfet_01v8 w={DRIVER_NFET[0]:g} l={DRIVER_NFET[1]:g}",
              f"xp out in vpwr vpwr sky130_fd_pr__pfet_01v8 w={DRIVER_PFET[0]:g} l={DRIVER_PFET[1]:g}",
              f"redge out pin {EDGE_OHMS:g}",
              "cedge pin vgnd {cedge}",
              ".ends spread_driver",
              ".model spread_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12"]

    lines += ["", "* SUPPLY AND STIMULI", "vdd vdd 0 {vdd}"]
    start = initial_state(slots)
    values = ev.rail_values(groups, start)
    changes = rail_changes(slots, groups)
    for group in groups:
        for rail in group.rails:
            lines.append(f"vs_{rail.lower()} s_{rail.lower()} 0 {pwl(values[rail], changes[rail])}")
    if switched:
        # The held copy opens before the extra load joins its output, so no charge moves
        lines += [f"vload_in load_in 0 pwl(0 0 {ns(switch_at)} 0 {ns(switch_at + SWITCH_NS)} 1)",
                  f"vload_hold load_hold 0 pwl(0 1 {ns(switch_at - 2 * SWITCH_NS)} 1 "
                  f"{ns(switch_at - SWITCH_NS)} 0)"]

    low = {o: bench.pins[o].min_capacitance_ff or 0.0 for o in circuit.outputs}
    high = {o: bench.pins[o].max_capacitance_ff for o in circuit.outputs}
    saves = []
    for k in range(bench.instances):
        node = {p: f"k{k}_{p.lower()}" for p in circuit.inputs + circuit.outputs}
        node.update(VPWR="vdd", VPB="vdd", VGND="0", VNB="0")
        lines += ["", f"* INSTANCE {k}", f"x{k} {' '.join(node[p] for p in circuit.ports)} {cell}"]
        for group in groups:
            for rail in group.rails:
                lines.append(f"xd{k}_{rail.lower()} s_{rail.lower()} {node[rail]} vdd 0 spread_driver "
                             f"cedge={ff(edge_capacitance_ff(bench.pins[rail], edge_share))}")
                saves.append(node[rail])
        for out in circuit.outputs:
            tag = f"{k}_{out.lower()}"
            first = low[out] if slots[0].load == "min" else high[out]
            if first > 0:
                lines.append(f"cl{tag} {node[out]} 0 {ff(first)}")
            if switched:
                lines += [f"cx{tag} kx{tag} 0 {ff(high[out] - low[out])}",
                          f"sx{tag} {node[out]} kx{tag} load_in 0 spread_switch",
                          f"ex{tag} kh{tag} 0 {node[out]} 0 1",
                          f"sh{tag} kh{tag} kx{tag} load_hold 0 spread_switch"]
            saves.append(node[out])
        saves += [f"x{k}.{n.lower()}" for n in circuit.restored]

    lines += ["", options, ".control", "set filetype=binary"]
    chunk = 12
    for i in range(0, len(saves), chunk):
        lines.append("save " + " ".join(f"v({name})" for name in saves[i:i + chunk]))
    # rusage puts the set-up and transient times in the run's log, where the post script reads them
    lines += [f"tran {max_step} {ns(stop)} 0 {max_step}", f"write {RAW}", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def write(cell, events_dir, lib_dir, out_dir):
    bench = load_bench(cell, events_dir, lib_dir)
    slots = schedule(ev.groups(bench.circuit.inputs), bench.events, bench.loads)
    path = Path(out_dir) / f"spread_{short_name(cell)}.sp"
    path.write_text(deck_text(bench, slots))
    return path


def short_name(cell):
    return cell.removeprefix(PREFIX)


def shown(path):
    """A path as the deck's comment gives it: from the project's root where it lies inside."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(cells.ROOT))
    except ValueError:
        return str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m alduo.spread.deck", description=__doc__)
    parser.add_argument("--cells", nargs="+", default=list(CELLS))
    parser.add_argument("--events", default="benches/events", help="folder of CELL.toml event lists")
    parser.add_argument("--lib", default="build/lib", help="folder of the built Liberty files")
    parser.add_argument("-o", "--out", default="benches")
    args = parser.parse_args(argv)
    try:
        for cell in args.cells:
            print(write(cell, args.events, args.lib, args.out))
    except DeckError as error:
        print(f"spread deck: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
