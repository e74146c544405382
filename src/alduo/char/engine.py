"""Simulation plan of one cell at one corner: side-state screening, the full grid, leakage."""

from dataclasses import dataclass, field

import numpy as np

from . import events as ev
from .grid import ramp_s
from .measure import MeasureError, edge, integral, mean_over
from .spice import Instance, deck, op_deck, run

START = 0.5e-9          # quiet time before the first event
SETTLE = 3.0e-9         # after the ramp, for the outputs to settle
QUIET = 0.3e-9          # tail of a window over which leakage is read
LOAD_GAP = 0.4e-9       # quiet time around a load switch


@dataclass
class CellSpec:
    name: str                  # full cell name
    family: str
    inputs: list
    outputs: list
    function: dict
    ports: list
    netlist: str
    loads_ff: tuple
    limits: dict = field(default_factory=dict)     # from the sizing study, by corner

    @property
    def groups(self):
        return ev.groups(self.inputs)


@dataclass
class Measured:
    """What one event of one instance gave."""
    delay: dict = field(default_factory=dict)        # output -> s
    slew: dict = field(default_factory=dict)         # output -> s
    energy: float = 0.0                              # J, the cell's own supplies, less leakage and load CV2
    charge: dict = field(default_factory=dict)       # input rail -> C (charge over swing)


def window_s(transition_ns):
    return ramp_s(transition_ns) + SETTLE


@dataclass
class Step:
    start: float
    group: object
    direction: str
    transition_ns: float
    load_ff: float
    measured: bool          # False for a step that only sets a side state


def walk(spec, items):
    """A schedule through (load, transition, group, state) items: switch the load, set the state, raise the group, lower it."""
    levels = {g.true: 0 for g in spec.groups}
    steps, loads = [], []
    t = START
    for load, transition, group, state in items:
        if not loads or loads[-1][1] != load:
            if loads:
                t += LOAD_GAP
            loads.append((0.0 if not loads else t - LOAD_GAP / 2, load))
        for other, bit in state:
            if levels[other] != bit:
                moving = next(g for g in spec.groups if g.true == other)
                steps.append(Step(t, moving, "rise" if bit else "fall", transition, load, False))
                levels[other] = bit
                t += window_s(transition)
        if levels[group.true] != 0:
            steps.append(Step(t, group, "fall", transition, load, False))
            levels[group.true] = 0
            t += window_s(transition)
        for direction in ("rise", "fall"):
            steps.append(Step(t, group, direction, transition, load, True))
            levels[group.true] = 1 if direction == "rise" else 0
            t += window_s(transition)
    return steps, loads, t


def instance_for(spec, vdd, items, tag=None):
    """One copy of the cell with its own rail drivers and switched loads, walking through `items`."""
    steps, loads, stop = walk(spec, items)
    waves = {}
    for group in spec.groups:
        points = [(0, 0.0)]
        for step in steps:
            if step.group != group:
                continue
            ramp = ramp_s(step.transition_ns)
            low, high = (0.0, vdd) if step.direction == "rise" else (vdd, 0.0)
            points += [(step.start, low), (step.start + ramp, high)]
        waves[group.true] = points
        if group.complement:
            waves[group.complement] = [(t, vdd - v) for t, v in points]
    inst = Instance(spec.name, spec.ports, waves, [(start, load * 1e-15) for start, load in loads],
                    spec.outputs, tag)
    inst.steps, inst.stop = steps, stop
    return inst


def measure(spec, vdd, inst, vectors, index):
    """Every measured step of an instance: delays and slews of the outputs that switch, energy, input charge."""
    time = vectors["time"]
    node = inst.nodes
    supply = -(vectors[f"i(vpwr{index})"] + vectors[f"i(vpb{index})"]) * vdd
    levels = {g.true: 0 for g in spec.groups}
    out = {}
    for step in inst.steps:
        state = tuple((g, b) for g, b in levels.items() if g != step.group.true)
        event = _event(spec, step.group, state, step.direction)
        levels[step.group.true] = 1 if step.direction == "rise" else 0
        if not step.measured:
            continue
        width = window_s(step.transition_ns)
        start, stop = step.start, step.start + width
        t_in = start + ramp_s(step.transition_ns) / 2
        result = Measured()
        where = (f"{step.group.true} {step.direction} in state {dict(state)} at {step.transition_ns} ns, "
                 f"{step.load_ff:g} fF")
        for output, sense in event.outputs:
            found = edge(time, vectors[f"v({node[output]})"], vdd, start, sense == "rise", stop)
            if found is None:
                raise MeasureError(f"{spec.name}: {output} does not {sense} after {where}")
            result.delay[output] = found[0] - t_in
            result.slew[output] = found[1]
        for output in spec.outputs:
            level = ev.evaluate(spec.function[output], event.after()) * vdd
            final = float(np.interp(stop, time, vectors[f"v({node[output]})"]))
            if abs(final - level) > 0.1 * vdd:
                raise MeasureError(f"{spec.name}: {output} sits at {final:.3f} V, not near {level:g} V, "
                                   f"{width * 1e9:.2f} ns after {where}")
        before = mean_over(time, supply, start - QUIET, start)
        after = mean_over(time, supply, stop - QUIET, stop)
        energy = integral(time, supply, start, stop) - 0.5 * (before + after) * width
        rising = sum(1 for _, sense in event.outputs if sense == "rise")
        result.energy = energy - rising * step.load_ff * 1e-15 * vdd * vdd
        for rail in step.group.rails:
            current = vectors[f"i(vin{index}_{rail.lower()})"]
            result.charge[rail] = abs(integral(time, current, start, stop)) / vdd
        out[(step.load_ff, step.transition_ns, step.group, state, step.direction)] = (event, result)
    return out


def _event(spec, group, state, direction):
    for event in ev.events(spec.inputs, spec.function):
        if event.group == group and event.state == state and event.direction == direction:
            return event
    raise KeyError((group, state, direction))


def simulate(corner, folder, walks):
    """One deck of walking instances: each entry of walks is (spec, items)."""
    instances = [instance_for(spec, corner.vdd, items, spec) for spec, items in walks]
    netlists = sorted({spec.netlist for spec, _ in walks})
    stop = max(inst.stop for inst in instances)
    vectors, cpu = run(folder, deck(f"alduo lib at {corner.name}", netlists, corner, instances, stop))
    results = {}
    for index, inst in enumerate(instances):
        results.setdefault(inst.tag.name, {}).update(measure(inst.tag, corner.vdd, inst, vectors, index))
    return results, cpu, len(instances)


def side_states(spec, group):
    others = [g for g in spec.groups if g != group]
    return [tuple((g.true, b) for g, b in zip(others, bits)) for bits in _bits(len(others))]


def _bits(count):
    from itertools import product
    return list(product((0, 1), repeat=count))


def leakage(corner, folder, specs):
    """Power from every source in every legal input state of every cell, from one operating point."""
    instances, owners = [], []
    for spec in specs:
        for state in ev.states(spec.inputs):
            rails = ev.rail_values(spec.groups, state)
            waves = {rail: [(0, value * corner.vdd)] for rail, value in rails.items()}
            instances.append(Instance(spec.name, spec.ports, waves, [(0.0, 1e-15)], spec.outputs))
            owners.append((spec, tuple(state.items()), rails))
    netlists = sorted({spec.netlist for spec in specs})
    vectors, cpu = run(folder, op_deck(f"alduo lib leakage at {corner.name}", netlists, corner, instances))
    out = {}
    for k, (spec, state, rails) in enumerate(owners):
        power = -(vectors[f"i(vpwr{k})"][0] + vectors[f"i(vpb{k})"][0]) * corner.vdd
        for rail, value in rails.items():
            power -= vectors[f"i(vin{k}_{rail.lower()})"][0] * value * corner.vdd
        out.setdefault(spec.name, {})[state] = float(power)
    return out, cpu, len(instances)
