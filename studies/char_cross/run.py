#!/usr/bin/env python3
import argparse
import json
import math
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

HERE = Path(__file__).resolve().parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# Pin order that benches.sp assumes for each extracted subcircuit
PORTS = {
    "alduo__fa_dd_1": "A A_N B B_N CI CI_N CO CO_N S S_N VGND VNB VPB VPWR",
    "alduo__fa_sd_1": "A B CI CO CO_N S S_N VGND VNB VPB VPWR",
    "alduo__buf_8": "A VGND VNB VPB VPWR X",
}

ENERGY_TOLERANCE = 0.10       # of the deck's energy
SLEW_TOLERANCE = 0.05         # of the deck's slew
DELAY_TOLERANCE = 2e-12       # s
EVENT_TRANSITION_NS = 0.5     # the reference's input transition, where energy is compared
START = 1e-9                  # quiet time before the first edge
QUIET = 0.5e-9                # stretch over which leakage is read
SETTLE_FRACTION = 0.01        # supply power left at the end of a window, as a share of the event


class StudyError(RuntimeError):
    """The study cannot run: a missing or garbled input, a failed deck or a measurement that is not there."""


# LIMITS AND CORNERS
@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    lib: Path
    events: Path


def corners(limits, lib_dir, names):
    path = Path(limits)
    if not path.is_file():
        raise StudyError(f"no limits file at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path} cannot be read: {error}") from error
    found = {}
    for entry in data.get("corner", []):
        try:
            lib = Path(lib_dir) / Path(entry["lib"][0]).name
            found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                          float(entry["temp"]), lib, lib.with_suffix(".events.json"))
        except (KeyError, IndexError, TypeError, ValueError) as error:
            raise StudyError(f"{path}: a [[corner]] entry lacks {error}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise StudyError(f"{path} has no corner {', '.join(missing)}")
    return {name: found[name] for name in names}


# LIBERTY
def _text(value):
    return str(value).strip().strip('"')


class Liberty:
    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise StudyError(f"no Liberty at {self.path}")
        try:
            self.library = parse_liberty(self.path.read_text())
        except Exception as error:
            raise StudyError(f"{self.path} cannot be parsed: {type(error).__name__}: {error}") from error

        # Delays and slews are read in ns, loads in pF and energies in pJ (V^2 pF)
        units = (_text(self.library.get_attribute("time_unit")), _text(self.library.get_attribute("voltage_unit")),
                 [_text(part).lower() for part in self.library.get_attribute("capacitive_load_unit") or []])
        if units != ("1ns", "1V", ["1.0", "pf"]):
            raise StudyError(f"{self.path} has the units {units}, not 1ns, 1V and (1.0, pf)")

    def _one(self, parent, kind, name, where):
        groups = parent.get_groups(kind, name)
        if len(groups) != 1:
            raise StudyError(f"{self.path}: {len(groups)} {kind} groups named {name} {where}")
        return groups[0]

    def pin(self, cell, pin):
        group = self._one(self.library, "cell", cell, "in the library")
        return self._one(group, "pin", pin, f"in {cell}")

    def number(self, cell, pin, key):
        value = self.pin(cell, pin).get_attribute(key)
        if value is None:
            raise StudyError(f"{self.path}: {cell} pin {pin} has no {key}")
        try:
            return float(value)
        except (TypeError, ValueError) as error:
            raise StudyError(f"{self.path}: {cell} pin {pin} {key} is not a number") from error

    def _related(self, cell, pin, kind, related):
        groups = [g for g in self.pin(cell, pin).get_groups(kind) if _text(g.get_attribute("related_pin")) == related]
        if len(groups) != 1:
            raise StudyError(f"{self.path}: {cell} pin {pin} has {len(groups)} {kind} groups related to {related}")
        return groups[0]

    def sense(self, cell, pin, related):
        value = self._related(cell, pin, "timing", related).get_attribute("timing_sense")
        if value is None:
            raise StudyError(f"{self.path}: the {cell} arc {related} to {pin} has no timing_sense")
        return _text(value)

    def table(self, cell, pin, related, kind):
        """index_1 (ns), index_2 (pF) and values of one table of a timing or internal_power group."""
        parent = "internal_power" if kind.endswith("_power") else "timing"
        groups = self._related(cell, pin, parent, related).get_groups(kind)
        if len(groups) != 1:
            raise StudyError(f"{self.path}: {cell} {related} to {pin} has {len(groups)} {kind} tables")
        try:
            first = np.ravel(groups[0].get_array("index_1"))
            second = np.ravel(groups[0].get_array("index_2"))
            values = np.atleast_2d(groups[0].get_array("values"))
        except Exception as error:
            raise StudyError(f"{self.path}: {cell} {related} to {pin} {kind} cannot be read: {error}") from error
        if values.shape != (first.size, second.size):
            raise StudyError(f"{self.path}: {cell} {related} to {pin} {kind} holds {values.shape} values "
                             f"for {first.size} x {second.size} indices")
        return first, second, values

    def value(self, cell, pin, related, kind, transition_ns, load_pf):
        """A table's value at a grid point; a point that is not on the grid is refused."""
        first, second, values = self.table(cell, pin, related, kind)
        row = _index_of(first, transition_ns, f"{cell} {kind} transition")
        column = _index_of(second, load_pf, f"{cell} {kind} load")
        return float(values[row, column])

    def loads(self, cell, pin, related):
        return np.ravel(self.table(cell, pin, related, "cell_rise")[1])


def _index_of(points, wanted, what):
    for k, point in enumerate(points):
        if math.isclose(point, wanted, rel_tol=1e-6):
            return k
    raise StudyError(f"{what} {wanted:g} is not an index point ({', '.join(f'{p:g}' for p in points)})")


def reference_state(events_path, cell, pin, transition_ns, load_ff):
    """Side state of the two reference events of a pin at one grid point, from the file beside the Liberty."""
    path = Path(events_path)
    if not path.is_file():
        raise StudyError(f"no event file at {path}")
    try:
        listed = json.loads(path.read_text())["cells"][cell]["events"]
        found = {e["direction"]: e["state"] for e in listed
                 if e["pin"] == pin and math.isclose(e["transition_ns"], transition_ns, rel_tol=1e-6)
                 and math.isclose(e["load_ff"], load_ff, rel_tol=1e-6)}
    except (ValueError, KeyError, TypeError) as error:
        raise StudyError(f"{path} cannot be read for {cell} pin {pin}: {error}") from error
    if set(found) != {"rise", "fall"} or found["rise"] != found["fall"]:
        raise StudyError(f"{path}: {cell} pin {pin} has no pair of reference events at "
                         f"{transition_ns:g} ns, {load_ff:g} fF")
    return {name: int(bit) for name, bit in found["rise"].items()}


# NETLISTS
def netlist(extracted, cell):
    path = Path(extracted) / f"{cell}.spice"
    if not path.is_file():
        raise StudyError(f"no extracted netlist at {path}")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            if " ".join(words[2:]) != PORTS[cell]:
                raise StudyError(f"{path}: the pins of {cell} are '{' '.join(words[2:])}', "
                                 f"but benches.sp is wired for '{PORTS[cell]}'")
            return path.resolve()
    raise StudyError(f"{path} holds no .subckt {cell}")


# NGSPICE
def ramp_s(transition_ns):
    """Full length of a straight input ramp whose 20-80% time is the given transition."""
    return transition_ns * 1e-9 / 0.6


def setup_text(deck, corner, netlists, params):
    lines = [f"* Written by studies/char_cross/run.py for {deck} at {corner.name}",
             f".lib {MODELS} {corner.process}"]
    lines += [f".include {path}" for path in netlists]
    lines += [f".include {HERE / 'benches.sp'}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    lines += [f".param {name}={value:.12g}" for name, value in params.items()]
    return "\n".join(lines) + "\n"


def simulate(folder, deck, setup):
    """Run one of the study's decks in its own folder; returns the vectors of its raw file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "setup.sp").write_text(setup)
    raw = folder / "out.raw"
    raw.unlink(missing_ok=True)
    with open(folder / "ngspice.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", str(HERE / deck)], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    text = (folder / "ngspice.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.lower().lstrip().startswith("error")]
    if status != 0 or errors or not raw.is_file():
        detail = errors[:3] or text.splitlines()[-5:]
        raise StudyError(f"{deck} failed in {folder} (exit {status}): {detail}")
    return read_raw(raw)


def read_raw(path):
    """Vectors of an ngspice ASCII raw file with one real plot, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no raw file at {path}")
    lines = path.read_text(errors="replace").splitlines()
    count = points = None
    names = []
    try:
        for k, line in enumerate(lines):
            if line.startswith("Flags:") and "real" not in line:
                raise StudyError(f"{path} does not hold real data")
            if line.startswith("No. Variables:"):
                count = int(line.split(":")[1])
            elif line.startswith("No. Points:"):
                points = int(line.split(":")[1])
            elif line.startswith("Variables:") and count is not None:
                names = [entry.split()[1].lower() for entry in lines[k + 1:k + 1 + count] if len(entry.split()) > 1]
            elif line.startswith("Values:"):
                body = " ".join(lines[k + 1:]).split()
                break
        else:
            raise StudyError(f"{path} has no Values section")
    except ValueError as error:
        raise StudyError(f"{path} has a garbled header: {error}") from error
    if count is None or points is None or len(names) != count or names[0] != "time":
        raise StudyError(f"{path} has a garbled header")
    if len(body) != points * (count + 1):
        raise StudyError(f"{path} holds {len(body)} numbers, not {points} points of {count} vectors")
    try:
        table = np.array(body, dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise StudyError(f"{path} holds a value that is not a number") from error
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise StudyError(f"{path} has its points out of order")
    return {name: table[:, k + 1] for k, name in enumerate(names)}


def vector(vectors, name):
    if name not in vectors:
        raise StudyError(f"the raw file has no vector {name}")
    return vectors[name]


# MEASUREMENT
def crossing(time, values, level, rising, start, stop):
    """First time in [start, stop] at which values cross level in the given sense, linearly interpolated."""
    lo = max(int(np.searchsorted(time, start)), 1)
    hi = int(np.searchsorted(time, stop, side="right"))
    for i in range(lo, hi):
        before, after = values[i - 1] - level, values[i] - level
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            return float(time[i - 1] + (time[i] - time[i - 1]) * before / (before - after))
    return None


def integral(time, values, start, stop):
    if not start < stop:
        raise StudyError(f"empty window {start:g} to {stop:g}")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2)


@dataclass
class Edge:
    sense: str          # 'rise' or 'fall'
    delay: float        # s, from the input's 50% crossing
    slew: float         # s, 20-80%


def edge(time, values, vdd, start, stop, input_mid):
    """The output's edge in [start, stop], or None where it does not switch."""
    first, last = np.interp(start, time, values), np.interp(stop, time, values)
    for level, where in ((first, start), (last, stop)):
        if min(level, vdd - level) > 0.1 * vdd:
            raise StudyError(f"an output sits at {level:.3f} V at {where * 1e9:.3f} ns, away from both rails")
    if (first > vdd / 2) == (last > vdd / 2):
        return None
    rising = last > first
    mid = crossing(time, values, vdd / 2, rising, start, stop)
    low = crossing(time, values, 0.2 * vdd if rising else 0.8 * vdd, rising, start, stop)
    high = crossing(time, values, 0.8 * vdd if rising else 0.2 * vdd, rising, start, stop)
    if None in (mid, low, high):
        raise StudyError(f"an output edge after {start * 1e9:.3f} ns lacks a crossing")
    return Edge("rise" if rising else "fall", mid - input_mid, high - low)


def energy(time, currents, vdd, start, stop):
    """Supply energy over [start, stop] less the leakage read just before it; refused if still moving at stop."""
    power = -vdd * sum(currents)
    leak = integral(time, power, start - QUIET, start) / QUIET
    tail = integral(time, power, stop - QUIET, stop) / QUIET
    total = integral(time, power, start, stop) - leak * (stop - start)
    if abs(tail - leak) * (stop - start) > SETTLE_FRACTION * abs(total):
        raise StudyError(f"the supply still draws {(tail - leak) * 1e6:.3g} uW above leakage at "
                         f"{stop * 1e9:.3f} ns, so the window is too short")
    return total


@dataclass
class Schedule:
    ramp: float
    rise_at: float
    fall_at: float
    stop: float

    @classmethod
    def of(cls, transition_ns, settle):
        ramp = ramp_s(transition_ns)
        fall_at = START + ramp + settle
        return cls(ramp, START, fall_at, fall_at + ramp + settle)

    def params(self):
        return {"ramp": self.ramp, "rise_at": self.rise_at, "fall_at": self.fall_at, "stop": self.stop}

    def windows(self):
        """(direction of A, start, stop) of each event."""
        return (("rise", self.rise_at, self.fall_at), ("fall", self.fall_at, self.stop))


def edges(vectors, schedule, vdd, nodes):
    """Each output's edge, by direction of A, for the nodes given as {output: vector name}."""
    time = vector(vectors, "time")
    out = {}
    for direction, start, stop in schedule.windows():
        mid = crossing(time, vector(vectors, "v(a)"), vdd / 2, direction == "rise", start, stop)
        if mid is None:
            raise StudyError(f"input A does not {direction} after {start * 1e9:.3f} ns")
        found = {}
        for output, name in nodes.items():
            switched = edge(time, vector(vectors, name), vdd, start, stop, mid)
            if switched is not None:
                found[output] = switched
        out[direction] = found
    return out


def sense_of(events, related_is_true):
    """Timing sense from simulated events: (direction of A, output edge) pairs."""
    kinds = {(a == o) == related_is_true for a, o in events}
    if not kinds:
        raise StudyError("no event switched the output")
    return "non_unate" if len(kinds) == 2 else ("positive_unate" if kinds == {True} else "negative_unate")


def slowest(candidates):
    """The (label, edge) of greatest delay, the least, and the runner-up."""
    if not candidates:
        raise StudyError("no side state switched the output")
    ordered = sorted(candidates, key=lambda item: item[1].delay, reverse=True)
    return ordered[0], ordered[-1], ordered[1] if len(ordered) > 1 else None


def slew_load(loads, slews, limit):
    """Load at which the slew first reaches limit, linear between ladder points; None above the ladder."""
    if list(loads) != sorted(loads):
        raise StudyError("ladder loads out of order")
    if slews[0] >= limit:
        raise StudyError(f"the slew is {slews[0] * 1e9:.3f} ns at the ladder's first load, already past the limit")
    for k in range(1, len(loads)):
        if slews[k] >= limit:
            share = (limit - slews[k - 1]) / (slews[k] - slews[k - 1])
            return loads[k - 1] + share * (loads[k] - loads[k - 1])
    return None


# CHECKS
@dataclass
class Row:
    name: str
    deck: object
    reference: object
    unit: str
    limit: str
    passed: bool
    relative: bool = False

    def cells(self):
        verdict = "pass" if self.passed else "MISS"
        if isinstance(self.deck, str):
            return [self.name, self.deck, self.reference, "", self.limit, verdict]
        difference = self.reference - self.deck
        share = f" ({100 * difference / self.deck:+.1f}%)" if self.relative else ""
        return [self.name, f"{self.deck:.4g} {self.unit}", f"{self.reference:.4g} {self.unit}",
                f"{difference:+.3g}{share}", self.limit, verdict]


def agree(name, deck, reference, unit, tolerance):
    """The reference lies within a share of the deck's value."""
    return Row(name, deck, reference, unit, f"{100 * tolerance:g}%",
               abs(reference - deck) <= tolerance * abs(deck), True)


def apart(name, deck, reference, unit, tolerance):
    """The two differ by more than a share of the deck's value, so a comparison at that tolerance tells them apart."""
    return Row(name, deck, reference, unit, f">{100 * tolerance:g}%",
               abs(reference - deck) > tolerance * abs(deck), True)


def within(name, deck, reference, unit, limit, shown):
    return Row(name, deck, reference, unit, shown, abs(reference - deck) <= limit)


def apart_by(name, deck, reference, unit, least, shown):
    return Row(name, deck, reference, unit, f">{shown}", abs(reference - deck) > least)


def below(name, deck, limit, unit):
    return Row(name, deck, limit, unit, "below", deck < limit)


def same(name, deck, reference):
    return Row(name, deck, reference, "", "equal", deck == reference)


# STUDY
@dataclass
class Plan:
    """Grid points and side states that the decks run, read from the Liberty and the event file."""
    corner: Corner
    far_load_ff: dict           # cell -> max_capacitance of its outputs
    light_load_ff: float        # buf_8's load point below its max_capacitance
    max_transition_ns: float
    states: dict                # cell -> reference side state of A
    energy: Schedule = None
    timing: Schedule = None


def make_plan(corner):
    lib = Liberty(corner.lib)
    far = {}
    adder = ("S", "S_N", "CO", "CO_N")
    for cell, outputs in (("alduo__fa_dd_1", adder), ("alduo__fa_sd_1", adder), ("alduo__buf_8", ("X",))):
        limits = {round(1000 * lib.number(cell, pin, "max_capacitance"), 9) for pin in outputs}
        if len(limits) != 1:
            raise StudyError(f"{lib.path}: the outputs of {cell} differ in max_capacitance, "
                             "but its bench loads them alike")
        far[cell] = limits.pop()
    loads = 1000 * lib.loads("alduo__buf_8", "X", "A")
    last = _index_of(loads, far["alduo__buf_8"], "buf_8 max_capacitance")
    if last == 0:
        raise StudyError(f"{lib.path}: buf_8's max_capacitance is its first load point, so no slope can be taken")
    light = loads[last - 1]
    states = {cell: reference_state(corner.events, cell, "A", EVENT_TRANSITION_NS, far[cell])
              for cell in ("alduo__fa_dd_1", "alduo__fa_sd_1")}
    for cell, state in states.items():
        if set(state) != {"B", "CI"}:
            raise StudyError(f"{corner.events}: the reference state of {cell} is {state}, not B and CI")
    plan = Plan(corner, far, float(light), lib.number("alduo__fa_dd_1", "A", "max_transition"), states)
    plan.energy = Schedule.of(EVENT_TRANSITION_NS, 4e-9)
    plan.timing = Schedule.of(plan.max_transition_ns, 5e-9)
    return plan


ENERGY_NODES = {
    "alduo__fa_dd_1": ({"CO": "v(dd_co)", "CO_N": "v(dd_con)", "S": "v(dd_s)", "S_N": "v(dd_sn)"}, "dd"),
    "alduo__fa_sd_1": ({"CO": "v(sd_co)", "CO_N": "v(sd_con)", "S": "v(sd_s)", "S_N": "v(sd_sn)"}, "sd"),
    "alduo__buf_8": ({"X": "v(buf_x)"}, "buf"),
    "light": ({"X": "v(bufl_x)"}, "bufl"),
}
STATES = ("00", "01", "10", "11")   # B and CI


def run_energy(plan, work, netlists):
    params = dict(plan.energy.params())
    for cell, prefix in (("alduo__fa_dd_1", "dd"), ("alduo__fa_sd_1", "sd")):
        params[f"{prefix}_b"] = plan.states[cell]["B"]
        params[f"{prefix}_ci"] = plan.states[cell]["CI"]
    params["dd_load"] = plan.far_load_ff["alduo__fa_dd_1"] * 1e-15
    params["sd_load"] = plan.far_load_ff["alduo__fa_sd_1"] * 1e-15
    params["buf_load"] = plan.far_load_ff["alduo__buf_8"] * 1e-15
    params["buf_light"] = plan.light_load_ff * 1e-15
    folder = Path(work) / plan.corner.name / "energy"
    return simulate(folder, "energy.sp", setup_text("energy.sp", plan.corner, netlists, params))


def run_states(plan, work, netlists):
    params = dict(plan.timing.params(), load=plan.far_load_ff["alduo__fa_dd_1"] * 1e-15)
    folder = Path(work) / plan.corner.name / "states"
    return simulate(folder, "states.sp", setup_text("states.sp", plan.corner, [netlists[0]], params))


def analyse_energy(plan, vectors):
    """Per cell and direction of A: the event energy less the CV^2 of the outputs that rise, and the edges."""
    time = vector(vectors, "time")
    vdd = plan.corner.vdd
    out = {}
    for key, (nodes, prefix) in ENERGY_NODES.items():
        cell = "alduo__buf_8" if key == "light" else key
        load = (plan.light_load_ff if key == "light" else plan.far_load_ff[cell]) * 1e-15
        switched = edges(vectors, plan.energy, vdd, nodes)
        currents = [vector(vectors, f"i(vpwr{prefix})"), vector(vectors, f"i(vpb{prefix})")]
        found = {}
        for direction, start, stop in plan.energy.windows():
            supply = energy(time, currents, vdd, start, stop)
            rising = sum(1 for e in switched[direction].values() if e.sense == "rise")
            found[direction] = {"supply": supply, "internal": supply - rising * load * vdd * vdd,
                                "outputs": {o: e.sense for o, e in switched[direction].items()}}
        out[key] = found
    return out


def analyse_states(plan, vectors):
    """Edges of S and CO in every side state, by direction of A."""
    return {state: edges(vectors, plan.timing, plan.corner.vdd, {"S": f"v(s{state})", "CO": f"v(co{state})"})
            for state in STATES}


def search_plan(plan, states):
    """Side state of the worst S rise slew at max_capacitance, and a ladder of eight loads around the
    load that a slew proportional to the load would reach max_transition at."""
    candidates = [(state, e["S"]) for state, found in states.items() for e in found.values()
                  if "S" in e and e["S"].sense == "rise"]
    state, worst = max(candidates, key=lambda item: item[1].slew)
    aim = plan.far_load_ff["alduo__fa_dd_1"] * plan.max_transition_ns * 1e-9 / worst.slew
    ladder = [round(0.8 * aim * 1.12 ** k, 1) for k in range(8)]
    return state, ladder


def search_schedule(plan):
    return Schedule.of(plan.max_transition_ns, 10e-9)


def run_search(plan, work, netlists, state, ladder):
    params = dict(search_schedule(plan).params(), side_b=int(state[0]), side_ci=int(state[1]))
    params.update({f"load{k + 1}": load * 1e-15 for k, load in enumerate(ladder)})
    folder = Path(work) / plan.corner.name / "search"
    return simulate(folder, "search.sp", setup_text("search.sp", plan.corner, [netlists[0]], params))


def analyse_search(plan, vectors, ladder):
    found = {"rise": [], "fall": []}
    for k in range(len(ladder)):
        switched = edges(vectors, search_schedule(plan), plan.corner.vdd, {"S": f"v(s{k + 1})"})
        for direction in ("rise", "fall"):
            e = switched[direction].get("S")
            if e is None:
                raise StudyError(f"S does not switch on the ladder's load {ladder[k]} fF")
            found[e.sense].append(e.slew)
    limit = plan.max_transition_ns * 1e-9
    return {sense: (slew_load(ladder, slews, limit), slews) for sense, slews in found.items()}


@dataclass
class Runs:
    """Vectors of every deck that ran, by corner, with the search's side state and ladder."""
    plans: dict
    timing: str
    energy: dict = field(default_factory=dict)
    states: dict = field(default_factory=dict)
    search: dict = field(default_factory=dict)      # corner -> (state, ladder, vectors)


def simulate_all(corner_list, timing_corner, extracted, work, jobs=2):
    netlists = [netlist(extracted, cell) for cell in PORTS]
    plans = {c.name: make_plan(c) for c in corner_list}
    if timing_corner not in plans:
        raise StudyError(f"the timing corner {timing_corner} is not among {', '.join(plans)}")
    runs = Runs(plans, timing_corner)
    timing = plans[timing_corner]

    def pool(tasks):
        with ThreadPoolExecutor(max_workers=jobs) as workers:
            return list(workers.map(lambda task: task[0](*task[1:]), tasks))

    # The search is aimed from the side states, so it waits for them; the energy decks fill the gaps.
    others = [name for name in plans if name != timing_corner]
    first = pool([(run_states, timing, work, netlists)] + [(run_energy, plans[n], work, netlists) for n in others])
    runs.states[timing_corner] = first[0]
    runs.energy.update(zip(others, first[1:]))
    state, ladder = search_plan(timing, analyse_states(timing, first[0]))
    second = pool([(run_search, timing, work, netlists, state, ladder), (run_energy, timing, work, netlists)])
    runs.search[timing_corner] = (state, ladder, second[0])
    runs.energy[timing_corner] = second[1]
    return runs


@dataclass
class Measured:
    plans: dict
    energy: dict = field(default_factory=dict)     # corner -> analyse_energy
    states: dict = field(default_factory=dict)     # corner -> analyse_states
    search: dict = field(default_factory=dict)     # corner -> (state, ladder, analyse_search)


def analyse_all(runs):
    measured = Measured(runs.plans)
    for name, vectors in runs.energy.items():
        measured.energy[name] = analyse_energy(runs.plans[name], vectors)
    for name, vectors in runs.states.items():
        measured.states[name] = analyse_states(runs.plans[name], vectors)
    for name, (state, ladder, vectors) in runs.search.items():
        measured.search[name] = (state, ladder, analyse_search(runs.plans[name], vectors, ladder))
    return measured


def energy_rows(plan, lib, found):
    rows, notes = [], []
    corner = plan.corner.name
    vdd2 = plan.corner.vdd ** 2
    for key, pin in (("alduo__fa_dd_1", "A"), ("alduo__fa_sd_1", "A"), ("alduo__buf_8", "A")):
        load_pf = plan.far_load_ff[key] / 1000
        state = plan.states.get(key)
        where = f" B={state['B']} CI={state['CI']}" if state else ""
        short = key.removeprefix("alduo__")
        sums = {}
        for direction in ("rise", "fall"):
            outputs = found[key][direction]["outputs"]
            if not outputs:
                raise StudyError(f"no output of {key} switched when A {direction}s in {where.strip()}")
            sums[direction] = 1e-12 * sum(lib.value(key, output, pin, f"{sense}_power", EVENT_TRANSITION_NS, load_pf)
                                          for output, sense in outputs.items())
            rows.append(agree(f"{corner} {short} {pin} {direction}{where}: event energy vs internal_power sum",
                              found[key][direction]["internal"] * 1e15, sums[direction] * 1e15, "fJ", ENERGY_TOLERANCE))
        rise, fall = found[key]["rise"]["internal"], found[key]["fall"]["internal"]
        if key == "alduo__fa_dd_1":
            notes.append(f"{corner} {short} {pin}: the rise and fall events differ by "
                         f"{100 * abs(rise - fall) / max(rise, fall):.1f}% in the deck, so a swap of its rise and "
                         f"fall power tables cannot be told at {100 * ENERGY_TOLERANCE:g}%; "
                         "fa_sd_1 and buf_8 carry that check")
        else:
            rows.append(apart(f"{corner} {short} {pin} rise event vs the fall sum (a swap would miss)",
                              rise * 1e15, sums["fall"] * 1e15, "fJ", ENERGY_TOLERANCE))
            rows.append(apart(f"{corner} {short} {pin} fall event vs the rise sum (a swap would miss)",
                              fall * 1e15, sums["rise"] * 1e15, "fJ", ENERGY_TOLERANCE))

    # C V^2 BOOKKEEPING OF BUF_8
    step = (plan.far_load_ff["alduo__buf_8"] - plan.light_load_ff) * 1e-15
    for direction, share in (("rise", 1.0), ("fall", 0.0)):
        slope = (found["alduo__buf_8"][direction]["supply"] - found["light"][direction]["supply"]) / step
        rows.append(within(f"{corner} buf_8 supply energy per load, X {direction}, "
                           f"{plan.light_load_ff:g} to {plan.far_load_ff['alduo__buf_8']:g} fF, vs {share:g} V^2",
                           slope, share * vdd2, "fJ/fF", 0.1 * vdd2, "0.1 V^2"))
    return rows, notes


def timing_rows(plan, lib, states, search):
    rows, notes = [], []
    corner = plan.corner.name
    cell = "alduo__fa_dd_1"
    point = (plan.max_transition_ns, plan.far_load_ff[cell] / 1000)
    at = f"{point[0]:g} ns, {plan.far_load_ff[cell]:g} fF"
    limit_ps = DELAY_TOLERANCE * 1e12

    # TIMING SENSE
    for output in ("S", "CO"):
        pairs = [(direction, e[output].sense) for found in states.values()
                 for direction, e in found.items() if output in e]
        for related, true in (("A", True), ("A_N", False)):
            rows.append(same(f"{corner} fa_dd_1 {related} to {output}: timing_sense", sense_of(pairs, true),
                             lib.sense(cell, output, related)))

    # SLOWEST SIDE STATE OF A TO S
    for sense in ("rise", "fall"):
        candidates = [(f"B,CI={state} A {direction}", e["S"]) for state, found in states.items()
                      for direction, e in found.items() if "S" in e and e["S"].sense == sense]
        (label, worst), (fast_label, fast), _ = slowest(candidates)
        for related in ("A", "A_N"):
            rows.append(within(f"{corner} fa_dd_1 {related} to S cell_{sense} at {at} vs slowest state ({label})",
                               worst.delay * 1e12, lib.value(cell, "S", related, f"cell_{sense}", *point) * 1e3,
                               "ps", limit_ps, f"{limit_ps:g} ps"))
        rows.append(apart_by(f"{corner} fa_dd_1 A to S {sense}: slowest ({label}) vs fastest ({fast_label})",
                             worst.delay * 1e12, fast.delay * 1e12, "ps", limit_ps, f"{limit_ps:g} ps"))
        notes.append(f"{corner} fa_dd_1 A to S {sense} at {at}: " + ", ".join(
            f"{name} {e.delay * 1e9:.4f} ns" for name, e in sorted(candidates, key=lambda c: -c[1].delay)))
        for related in ("A", "A_N"):
            rows.append(agree(f"{corner} fa_dd_1 {related} to S {sense}_transition at {at} ({label})",
                              worst.slew * 1e9, lib.value(cell, "S", related, f"{sense}_transition", *point),
                              "ns", SLEW_TOLERANCE))
        other = "fall" if sense == "rise" else "rise"
        rows.append(apart(f"{corner} fa_dd_1 A to S {sense} slew vs the {other}_transition table (a swap would miss)",
                          worst.slew * 1e9, lib.value(cell, "S", "A", f"{other}_transition", *point),
                          "ns", SLEW_TOLERANCE))
        rows.append(below(f"{corner} fa_dd_1 S {sense} slew at {at} vs max_transition", worst.slew * 1e9,
                          plan.max_transition_ns, "ns"))

    # LOAD AT WHICH S REACHES MAX_TRANSITION
    state, ladder, found = search
    limit = plan.max_transition_ns
    for sense in ("rise", "fall"):
        load, slews = found[sense]
        head = f"{corner} fa_dd_1 S {sense} slew with {limit:g} ns inputs (B,CI={state})"
        if load is None:
            notes.append(f"{head} stays below {limit:g} ns up to the ladder's last load, "
                         f"{slews[-1] * 1e9:.3f} ns at {ladder[-1]:g} fF")
            continue
        k = next(k for k, slew in enumerate(slews) if slew * 1e9 >= limit)
        notes.append(f"{head} reaches {limit:g} ns at {load:.1f} fF, {load / plan.far_load_ff[cell]:.2f} times "
                     f"max_capacitance (ladder {ladder[k - 1]:g} fF {slews[k - 1] * 1e9:.3f} ns, "
                     f"{ladder[k]:g} fF {slews[k] * 1e9:.3f} ns)")
    return rows, notes


def compare(measured, libs):
    """Rows and notes of every check; libs gives each corner's Liberty as a path or as a Liberty already read."""
    rows, notes = [], []
    for name, plan in measured.plans.items():
        lib = libs[name] if isinstance(libs[name], Liberty) else Liberty(libs[name])
        if name in measured.energy:
            more, extra = energy_rows(plan, lib, measured.energy[name])
            rows += more
            notes += extra
        if name in measured.states:
            more, extra = timing_rows(plan, lib, measured.states[name], measured.search[name])
            rows += more
            notes += extra
    return rows, notes


def table(rows):
    head = ["check", "deck", "reference", "difference", "limit", "result"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(row.cells()) + " |" for row in rows]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Cross-checks of the Liberty figures that signoff does not re-simulate")
    parser.add_argument("--lib", default="build/lib", help="folder of the Liberty files and their event files")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--limits", default="signoff/alduo.limits.toml")
    parser.add_argument("--work", default="build/char_cross")
    parser.add_argument("--corners", default="tt,ss", help="energy corners; the timing checks run at the last")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        names = args.corners.split(",")
        listed = corners(args.limits, args.lib, names)
        runs = simulate_all(list(listed.values()), names[-1], args.extracted, args.work, args.jobs)
        rows, notes = compare(analyse_all(runs), {name: c.lib for name, c in listed.items()})
    except StudyError as error:
        print(f"char_cross: cannot run: {error}", file=sys.stderr)
        return 2
    report = table(rows) + "\n\n" + "\n".join(f"- {note}" for note in notes) + "\n"
    print(report)
    Path(args.work).mkdir(parents=True, exist_ok=True)
    (Path(args.work) / "report.md").write_text(report)
    misses = [row for row in rows if not row.passed]
    print(f"char_cross: {len(rows)} checks, {len(misses)} missed")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
