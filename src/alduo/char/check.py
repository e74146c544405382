"""alduo lib --check: the Liberty checks that signoff does not make, on the built files."""

import fnmatch
import importlib
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.types import EscapedString

from . import grid, liberty

REFERENCE_NS = 0.5              # the reference's rise and fall time, on every transition index
ENERGY_TOLERANCE = 0.10
COVER = 1.35                    # signoff's factor between a pin's capacitance and each measured charge
SPECIFY_CORNER = "tt"           # the timed Verilog takes its delays from this corner's Liberty
MATCH = 1e-6                    # relative tolerance of an event's point against a table index

DELAY = ("cell_rise", "cell_fall")
SLEW = ("rise_transition", "fall_transition")
POWER = ("rise_power", "fall_power", "power")
TRANSITION_VARIABLES = {"input_net_transition", "input_transition_time"}
LOAD_VARIABLES = {"total_output_net_capacitance"}

TIME_UNITS = {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}
VOLTAGE_UNITS = {"mv": 1e-3, "v": 1.0}
CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}


class Garbled(ValueError):
    pass


def text(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def numbers(value):
    """Rows of a Liberty array attribute, each a quoted, comma-separated list."""
    rows = value if isinstance(value, list) else [value]
    out = []
    for row in rows:
        line = text(row).replace("\\\n", "")
        try:
            out.append([float(item) for item in line.split(",")])
        except ValueError:
            raise Garbled(f"'{line}' is not a list of numbers") from None
    if len({len(row) for row in out}) != 1:
        raise Garbled("rows of unequal length")
    array = np.array(out)
    if not np.all(np.isfinite(array)):
        raise Garbled("a value that is not finite")
    return array


def unit(value, names):
    """Scale of a unit string such as '1ns' or '100mV' in seconds, volts or farads."""
    line = text(value).strip().lower()
    for name, scale in names.items():
        if line.endswith(name):
            try:
                return float(line[:-len(name)] or 1) * scale
            except ValueError:
                break
    raise Garbled(f"unit '{text(value)}' is none of {', '.join(names)}")


# TABLES OF ONE LIBRARY
@dataclass
class Table:
    cell: str
    pin: str
    related: tuple          # related pins; empty for a template
    holder: str             # timing, internal_power or the template kind
    kind: str
    transitions: np.ndarray
    loads: np.ndarray
    values: np.ndarray      # [transition, load]; None for a template

    def where(self, library):
        if not self.cell:
            return f"{library} template {self.kind}"
        return f"{library} cell {self.cell} pin {self.pin} arc {' '.join(self.related)} {self.kind}"


@dataclass
class Library:
    name: str
    group: object
    time: float = 1e-9
    voltage: float = 1.0
    capacitance: float = 1e-12
    templates: dict = field(default_factory=dict)    # name -> (variables by index, indices by index)
    tables: list = field(default_factory=list)
    pins: list = field(default_factory=list)         # (cell, pin group)
    problems: list = field(default_factory=list)

    def ns(self, value):
        return value * self.time / 1e-9

    def ff(self, value):
        return value * self.capacitance / 1e-15


def load(group, fallback):
    lib = Library(str(group.args[0]) if group.args else fallback, group)
    for attribute, names, slot in (("time_unit", TIME_UNITS, "time"), ("voltage_unit", VOLTAGE_UNITS, "voltage")):
        value = group.get(attribute)
        if value is None:
            lib.problems.append(f"{lib.name}: no {attribute}")
            continue
        try:
            setattr(lib, slot, unit(value, names))
        except Garbled as error:
            lib.problems.append(f"{lib.name}: {attribute}: {error}")
    cap = group.get("capacitive_load_unit")
    try:
        if not isinstance(cap, list) or len(cap) != 2:
            raise Garbled(f"'{cap}' is not (number, unit)")
        lib.capacitance = float(cap[0]) * unit(cap[1], CAPACITANCE_UNITS)
    except (Garbled, TypeError, ValueError) as error:
        lib.problems.append(f"{lib.name}: capacitive_load_unit: {error}")

    for holder in ("lu_table_template", "power_lut_template"):
        for template in group.get_groups(holder):
            name = text(template.args[0]) if template.args else "?"
            try:
                variables = {k: text(template.get(f"variable_{k}")) for k in (1, 2, 3)
                             if template.get(f"variable_{k}") is not None}
                indices = {k: numbers(template.get(f"index_{k}"))[0] for k in (1, 2, 3)
                           if template.get(f"index_{k}") is not None}
            except Garbled as error:
                lib.problems.append(f"{lib.name} template {name}: {error}")
                continue
            lib.templates[name] = (variables, indices)
            axis = _axis(variables, TRANSITION_VARIABLES)
            if axis is not None:
                if axis not in indices:
                    lib.problems.append(f"{lib.name} template {name}: no index_{axis} for its transitions")
                    continue
                lib.tables.append(Table("", "", (), holder, name, indices[axis], None, None))

    for cell in group.get_groups("cell"):
        cell_name = text(cell.args[0]) if cell.args else "?"
        for pin in cell.get_groups("pin"):
            lib.pins.append((cell_name, pin))
            pin_name = text(pin.args[0]) if pin.args else "?"
            for holder in pin.get_groups("timing") + pin.get_groups("internal_power"):
                related = tuple(text(holder.get("related_pin", "")).split())
                for table in holder.groups:
                    if table.group_name not in DELAY + SLEW + POWER:
                        continue
                    found = _table(lib, table, cell_name, pin_name, related, holder.group_name)
                    if found is not None:
                        lib.tables.append(found)
    return lib


def _axis(variables, names):
    hits = [k for k, v in variables.items() if v in names]
    return hits[0] if len(hits) == 1 else None


def _table(lib, table, cell, pin, related, holder):
    where = f"{lib.name} cell {cell} pin {pin} arc {' '.join(related)} {table.group_name}"
    name = text(table.args[0]) if table.args else ""
    if name not in lib.templates:
        lib.problems.append(f"{where}: template '{name}' is not in the library")
        return None
    variables, indices = lib.templates[name]
    by_time, by_load = _axis(variables, TRANSITION_VARIABLES), _axis(variables, LOAD_VARIABLES)
    if by_time is None or by_load is None or len(variables) != 2:
        lib.problems.append(f"{where}: template '{name}' is not a table of transition and load")
        return None
    try:
        own = {k: numbers(table.get(f"index_{k}"))[0] for k in (1, 2) if table.get(f"index_{k}") is not None}
        axes = {**indices, **own}
        if 1 not in axes or 2 not in axes:
            raise Garbled("an index is missing from both the table and its template")
        if table.get("values") is None:
            raise Garbled("no values")
        values = numbers(table.get("values"))
    except Garbled as error:
        lib.problems.append(f"{where}: {error}")
        return None
    if values.shape != (len(axes[1]), len(axes[2])):
        lib.problems.append(f"{where}: values are {values.shape[0]} x {values.shape[1]}, "
                            f"the indices {len(axes[1])} x {len(axes[2])}")
        return None
    for k in (1, 2):
        if np.any(np.diff(axes[k]) <= 0):
            lib.problems.append(f"{where}: index_{k} does not increase")
            return None
    if by_time == 2:
        values = values.T
    return Table(cell, pin, related, holder, table.group_name, axes[by_time], axes[by_load], values)


# 500 PS ON EVERY TRANSITION INDEX
def reference_points(lib):
    problems = []
    for table in lib.tables:
        if not any(math.isclose(lib.ns(t), REFERENCE_NS, rel_tol=1e-9) for t in table.transitions):
            points = ", ".join(f"{lib.ns(t):g}" for t in table.transitions)
            problems.append(f"{table.where(lib.name)}: transition index ({points}) lacks {REFERENCE_NS} ns "
                            f"exactly")
    return problems


# MONOTONIC IN LOAD
def monotonic(lib):
    """Delay and slew must not fall with load at any transition point.

    Internal power is not held to it. It is the supply energy less the load's CV2, so it keeps
    the output stage's short-circuit energy, which shrinks as a heavier load slows the output
    edge against its input; the built tables fall with load at slow input edges in every cell.
    """
    problems = []
    for table in lib.tables:
        if table.values is None or table.kind not in DELAY + SLEW:
            continue
        steps = np.diff(table.values, axis=1)
        falling = np.argwhere(steps < 0)
        if not len(falling):
            continue
        ti, li = np.unravel_index(np.argmin(steps), steps.shape)
        problems.append(
            f"{table.where(lib.name)}: falls with load by {lib.ns(-steps[ti, li]):.4g} ns at "
            f"{lib.ns(table.transitions[ti]):g} ns, from {lib.ff(table.loads[li]):g} to "
            f"{lib.ff(table.loads[li + 1]):g} fF ({lib.ns(table.values[ti, li]):.6g} to "
            f"{lib.ns(table.values[ti, li + 1]):.6g} ns), {len(falling)} falling "
            f"step{'s' if len(falling) > 1 else ''} in the table")
    return problems


# PIN LIMITS INSIDE THE CHARACTERISED RANGE
def _range(tables, axis):
    """The range that every table covers: the greatest first point and the least last point."""
    first = max(tables, key=lambda t: getattr(t, axis)[0])
    last = min(tables, key=lambda t: getattr(t, axis)[-1])
    return (getattr(first, axis)[0], first), (getattr(last, axis)[-1], last)


def _number(pin, attribute):
    value = pin.get(attribute)
    if value is None:
        return None
    try:
        return float(text(value))
    except ValueError:
        raise Garbled(f"{attribute} '{text(value)}' is not a number") from None


def limits(lib):
    problems = []
    tables = [t for t in lib.tables if t.cell]
    default_transition = lib.group.get("default_max_transition")
    for cell, pin in lib.pins:
        name = text(pin.args[0]) if pin.args else "?"
        where = f"{lib.name} cell {cell} pin {name}"
        direction = text(pin.get("direction", ""))
        try:
            max_cap, min_cap = _number(pin, "max_capacitance"), _number(pin, "min_capacitance")
            max_transition = _number(pin, "max_transition")
            if max_transition is None and default_transition is not None:
                max_transition = float(text(default_transition))
        except (Garbled, ValueError) as error:
            problems.append(f"{where}: {error}")
            continue

        if direction == "output" or min_cap is not None:
            own = [t for t in tables if t.cell == cell and t.pin == name]
            if not own:
                problems.append(f"{where}: no table gives its load range")
            else:
                (low, low_table), (high, high_table) = _range(own, "loads")
                if direction == "output" and max_cap is None:
                    problems.append(f"{where}: no max_capacitance")
                for label, value in (("max_capacitance", max_cap), ("min_capacitance", min_cap)):
                    if value is None:
                        continue
                    if value > high:
                        problems.append(f"{where}: {label} {lib.ff(value):g} fF is past the last load point "
                                        f"{lib.ff(high):g} fF of arc {' '.join(high_table.related)} {high_table.kind}")
                    if value < low:
                        problems.append(f"{where}: {label} {lib.ff(value):g} fF is under the first load point "
                                        f"{lib.ff(low):g} fF of arc {' '.join(low_table.related)} {low_table.kind}")
                if min_cap is not None and max_cap is not None and min_cap > max_cap:
                    problems.append(f"{where}: min_capacitance {lib.ff(min_cap):g} fF is above "
                                    f"max_capacitance {lib.ff(max_cap):g} fF")

        if direction == "input":
            related = [t for t in tables if t.cell == cell and name in t.related]
            if not related:
                problems.append(f"{where}: no table is related to it")
            elif max_transition is None:
                problems.append(f"{where}: no max_transition, and the library has no default_max_transition")
            else:
                (low, low_table), (high, high_table) = _range(related, "transitions")
                if max_transition > high:
                    problems.append(f"{where}: max_transition {lib.ns(max_transition):g} ns is past the last "
                                    f"transition point {lib.ns(high):g} ns of pin {high_table.pin} arc {name} "
                                    f"{high_table.kind}")
                if max_transition < low:
                    problems.append(f"{where}: max_transition {lib.ns(max_transition):g} ns is under the first "
                                    f"transition point {lib.ns(low):g} ns of pin {low_table.pin} arc {name} "
                                    f"{low_table.kind}")
    return problems


# OUTPUT SHARES ADD UP TO EACH EVENT'S ENERGY
@dataclass
class Event:
    cell: str
    pin: str
    direction: str
    state: dict
    transition_ns: float
    load_ff: float
    energy_fj: float
    outputs: dict

    def where(self, library):
        state = ", ".join(f"{k}={v}" for k, v in self.state.items())
        return (f"{library} cell {self.cell} pin {self.pin} {self.direction}"
                f"{f' ({state})' if state else ''} at {self.transition_ns:g} ns, {self.load_ff:g} fF")


def _real(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise Garbled(f"{name} is {value!r}, not a number")
    return float(value)


def read_events(path):
    data = json.loads(Path(path).read_text())
    if not isinstance(data, dict) or not isinstance(data.get("cells"), dict):
        raise Garbled("no 'cells' object")
    out = {}
    for cell, entry in data["cells"].items():
        if not isinstance(entry, dict) or not isinstance(entry.get("events"), list):
            raise Garbled(f"cell {cell} has no 'events' list")
        out[cell] = []
        for k, item in enumerate(entry["events"]):
            label = f"event {k} of {cell}"
            try:
                event = Event(cell, item["pin"], item["direction"], item["state"],
                              _real(item["transition_ns"], "transition_ns"), _real(item["load_ff"], "load_ff"),
                              _real(item["energy_fj"], "energy_fj"), item["outputs"])
            except (KeyError, TypeError) as error:
                raise Garbled(f"{label} lacks {error}") from None
            except Garbled as error:
                raise Garbled(f"{label}: {error}") from None
            if not isinstance(event.pin, str) or event.direction not in ("rise", "fall"):
                raise Garbled(f"{label} has pin {event.pin!r} and direction {event.direction!r}")
            if not isinstance(event.state, dict) or not isinstance(event.outputs, dict) or \
                    any(edge not in ("rise", "fall") for edge in event.outputs.values()):
                raise Garbled(f"{label} has a garbled state or outputs")
            out[cell].append(event)
    return out


def _point(index, value):
    hits = [k for k, x in enumerate(index) if math.isclose(x, value, rel_tol=MATCH)]
    return hits[0] if hits else None


def energies(lib, path):
    try:
        cells = read_events(path)
    except FileNotFoundError:
        return [f"{lib.name}: no events file {path}"]
    except (OSError, ValueError) as error:
        return [f"{lib.name}: events file {path} is garbled: {error}"]

    problems = []
    power = [t for t in lib.tables if t.holder == "internal_power"]
    covered = {id(t): np.zeros(t.values.shape, dtype=bool) for t in power}
    names = {cell for cell, _ in lib.pins} | {t.cell for t in lib.tables if t.cell}
    for cell in sorted(names - set(cells)):
        if any(t.cell == cell for t in power):
            problems.append(f"{lib.name} cell {cell}: has internal power but no events in {path}")
    for cell, events in cells.items():
        if cell not in names:
            problems.append(f"{lib.name}: events file names cell {cell}, which the library lacks")
            continue
        for event in events:
            problems += _event_sum(lib, event, power, covered)
    for table in power:
        if table.cell in cells and not covered[id(table)].all():
            missing = int((~covered[id(table)]).sum())
            problems.append(f"{table.where(lib.name)}: {missing} of {covered[id(table)].size} points "
                            f"match no event in {Path(path).name}")
    return problems


def _event_sum(lib, event, power, covered):
    where = event.where(lib.name)
    transition = event.transition_ns * 1e-9 / lib.time
    load = event.load_ff * 1e-15 / lib.capacitance
    total = 0.0
    for output, edge in event.outputs.items():
        found = [t for t in power if t.cell == event.cell and t.pin == output and event.pin in t.related
                 and t.kind == f"{edge}_power"]
        if not found:
            found = [t for t in power if t.cell == event.cell and t.pin == output and event.pin in t.related
                     and t.kind == "power"]
        if len(found) != 1:
            return [f"{where}: {len(found)} {edge}_power tables of pin {output} related to {event.pin}, not one"]
        table = found[0]
        ti, li = _point(table.transitions, transition), _point(table.loads, load)
        if ti is None or li is None:
            return [f"{where}: arc {event.pin} {table.kind} of pin {output} has no point at this transition and load"]
        covered[id(table)][ti, li] = True
        total += table.values[ti, li]
    total_fj = total * lib.voltage ** 2 * lib.capacitance / 1e-15
    if abs(total_fj - event.energy_fj) > ENERGY_TOLERANCE * abs(event.energy_fj):
        outputs = ", ".join(f"{o} {e}" for o, e in event.outputs.items()) or "no output"
        share = (total_fj / event.energy_fj - 1) * 100 if event.energy_fj else math.inf
        return [f"{where}: internal power of {outputs} adds up to {total_fj:.4g} fJ against "
                f"{event.energy_fj:.4g} fJ measured ({share:+.0f}%)"]
    return []


# SPECIFY DELAYS OF THE TIMED VERILOG
def specify(lib, folder):
    """Every cell's timed model, judged by the Verilog writer's own check_specify."""
    where = f"{lib.name}: specify check"
    try:
        module = importlib.import_module("alduo.char.verilog")
    except Exception as error:
        return [f"{where} cannot run: alduo.char.verilog does not import ({type(error).__name__}: {error})"]
    function = getattr(module, "check_specify", None)
    if not callable(function):
        return [f"{where} cannot run: alduo.char.verilog has no check_specify"]
    folder = Path(folder)
    if not folder.is_dir():
        return [f"{where} cannot run: no Verilog folder {folder}"]
    problems = []
    for cell in lib.group.get_groups("cell"):
        name = text(cell.args[0]) if cell.args else "?"
        path = folder / f"{name}.v"
        if not path.is_file():
            problems.append(f"{lib.name} cell {name}: no timed Verilog {path}")
            continue
        try:
            found = function(path.read_text(), lib.group)
        except Exception as error:
            problems.append(f"{lib.name} cell {name}: check_specify failed on {path}: {type(error).__name__}: {error}")
            continue
        if not isinstance(found, list) or not all(isinstance(line, str) for line in found):
            problems.append(f"{lib.name} cell {name}: check_specify gave {type(found).__name__}, not a list of lines")
            continue
        problems += [f"{lib.name} cell {name}: {path.name}: {line}" for line in found]
    return problems


# ONE LIBRARY, EVERY CORNER
def check_library(path, events_path):
    """Every check but the specify delays, on one Liberty and its events file.

    Returns the library (None if it cannot be read) and the problems.
    """
    path = Path(path)
    try:
        group = liberty.read(path)
    except FileNotFoundError:
        return None, [f"{path.stem}: no Liberty at {path}"]
    except liberty.LibertyError as error:
        return None, [f"{path.stem}: Liberty does not parse: {error}"]
    if group.group_name != "library":
        return None, [f"{path.stem}: {path} holds a '{group.group_name}' group, not a library"]
    lib = load(group, path.stem)
    problems = lib.problems + reference_points(lib) + monotonic(lib) + limits(lib)
    problems += coverage(lib, path.with_suffix(".pins.tsv"))
    return lib, problems + energies(lib, events_path)


# ONE CAPACITANCE A PIN
def coverage(lib, path):
    """Each input's capacitance lies within signoff's 1.35 of every charge over swing that was measured."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        return [f"{lib.name}: no pin report {path} ({error})"]
    if not lines or lines[0].split("\t") != ["cell", "pin", "least_fF", "greatest_fF", "spread", "capacitance_fF"]:
        return [f"{lib.name}: pin report {path} has no header"]
    problems = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split("\t")
        try:
            cell, pin = fields[0], fields[1]
            least, greatest, value = float(fields[2]), float(fields[3]), float(fields[5])
        except (IndexError, ValueError):
            return [f"{lib.name}: pin report {path} line {number} is garbled: {line!r}"]
        if least <= 0 or greatest < least:
            return [f"{lib.name}: pin report {path} line {number} has charges {least} and {greatest}"]
        if value > COVER * least or greatest > COVER * value:
            problems.append(f"{lib.name} cell {cell} pin {pin} capacitance: {value:g} fF cannot lie within "
                            f"{COVER} of charges over swing from {least:g} to {greatest:g} fF "
                            f"(spread {greatest / least:.2f}, one value covers {COVER * COVER:.4f})")
    return problems


def run(corner_names, out, verilog, limits_path):
    """Problems of the built Liberty of each named corner, and of the timed Verilog against the tt one."""
    try:
        corners = grid.corners(limits_path)
    except (FileNotFoundError, ValueError) as error:
        return [f"check cannot run: {error}"]
    problems = [f"no corner {name} in {limits_path}" for name in corner_names if name not in corners]
    libraries = {}
    for name in dict.fromkeys(corner_names):
        if name not in corners:
            continue
        path = Path(out) / Path(corners[name].lib).name
        libraries[name], found = check_library(path, path.with_suffix(".events.json"))
        problems += found

    if SPECIFY_CORNER not in corners:
        return problems + [f"specify check cannot run: no corner {SPECIFY_CORNER} in {limits_path}"]
    if SPECIFY_CORNER not in libraries:
        path = Path(out) / Path(corners[SPECIFY_CORNER].lib).name
        try:
            group = liberty.read(path)
        except (FileNotFoundError, liberty.LibertyError) as error:
            return problems + [f"specify check cannot run: {error}"]
        libraries[SPECIFY_CORNER] = load(group, path.stem) if group.group_name == "library" else None
    if libraries[SPECIFY_CORNER] is None:
        return problems + [f"specify check cannot run without the {SPECIFY_CORNER} Liberty"]
    return problems + specify(libraries[SPECIFY_CORNER], verilog)


# LISTED MISSES
PENDING_PREFIX = "lib-check:"


def key_of(problem):
    """A problem's key in the pending list: its place, before the first ': ', with '/' for spaces."""
    place = problem.split(": ", 1)[0]
    return PENDING_PREFIX + "/".join(place.split())


def pending_rows(path):
    """The lib-check rows of the pending list, as (key, reason)."""
    rows = []
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if key.startswith(PENDING_PREFIX):
            rows.append((key, reason.strip()))
    return rows


def sort_listed(problems, rows):
    """Problems split into those that fail and those that a pending row lists, and the rows that list nothing."""
    failing, listed, used = [], [], set()
    for problem in problems:
        key = key_of(problem)
        hit = next((row for row, _ in rows if fnmatch.fnmatchcase(key, row)), None)
        if hit is None:
            failing.append(problem)
        else:
            listed.append(problem)
            used.add(hit)
    stale = [row for row, _ in rows if row not in used]
    return failing, listed, stale
