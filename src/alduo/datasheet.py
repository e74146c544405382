import argparse
import csv
import json
import math
import re
import shlex
import statistics
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

from . import build
from .cells import FAMILIES
from .char import check, grid, liberty

CELLS = ("cplxor2_dd_1", "fa_sd_1", "fa_dd_1", "buf_8")
CORNERS = ("tt", "ss")
POINT_NS = 0.5
POINT_FF = 5.0
SPREAD_COMMAND = "make spread"
# What a committed run of the spread study found for a cell whose sheet has no spread summary, by cell; the
# figures are those of the document named, which the study wrote
FOUND_ELSEWHERE = {
    "cplxor2_dd_1": ("The spread study of this cell alone at all fifteen points (doc/spread-cplxor2.md, 100 "
                     "instances a point) gave ok_share 0.46 to 0.52 at ff and 0.00 at sf at every temperature, "
                     "0.98 at tt, -40 and 25 C, and at ss, 100 C, 0.99 at tt, 100 C, and 1.00 at fs and at ss, "
                     "-40 and 25 C."),
}
SPREAD_COLUMNS = ["cell", "corner", "temp_c", "ok_share", "skew_p99_ps"]
CORNER_PARAMS = ("skew_bound_ps", "restore_window_ns", "restore_level")
POWER_UNITS = {"pw": 1e-12, "nw": 1e-9, "uw": 1e-6, "mw": 1e-3}
SUPPLY_USE = {"VPWR": "power", "VGND": "ground", "VPB": "n-well bias", "VNB": "p-well bias"}
COUNTS = {2: "Two", 4: "Four", 6: "Six", 8: "Eight"}
FIGURE_LINE = re.compile(r"^(ok_share|skew_p99_ps)\b(.*)$")


class SheetError(RuntimeError):
    pass


# LIBERTY
@dataclass
class Corner:
    name: str
    path: Path
    lib: check.Library
    vdd: float
    temp: float
    params: dict


@dataclass
class Arc:
    value: float        # library units
    related: str


@dataclass
class CellFigures:
    area: float
    leakage_nw: float
    load_ff: float
    pins: dict = field(default_factory=dict)        # pin -> limits and capacitance
    outputs: dict = field(default_factory=dict)     # output -> kind -> Arc
    energy_fj: dict = field(default_factory=dict)   # related input -> fJ an event
    functions: dict = field(default_factory=dict)


def read_limits(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise SheetError(f"limits file {path} cannot be read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SheetError(f"limits file {path} is garbled: {error}") from None


def corner_params(limits, path, name):
    entries = [c for c in limits.get("corner", []) if isinstance(c, dict) and c.get("name") == name]
    if len(entries) != 1:
        raise SheetError(f"limits file {path} has {len(entries)} corners named {name}, not one")
    params = entries[0].get("params")
    if not isinstance(params, dict):
        raise SheetError(f"limits file {path}: corner {name} has no params table")
    out = {}
    for key in CORNER_PARAMS:
        value = params.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SheetError(f"limits file {path}: corner {name} lacks a number {key}")
        out[key] = float(value)
    return out


def read_corner(name, folder, limits_path, limits):
    try:
        corners = grid.corners(limits_path)
    except (FileNotFoundError, ValueError) as error:
        raise SheetError(f"limits file {limits_path}: {error}") from None
    if name not in corners:
        raise SheetError(f"limits file {limits_path} has no corner {name}")
    path = Path(folder) / Path(corners[name].lib).name
    try:
        group = liberty.read(path)
    except FileNotFoundError:
        raise SheetError(f"no Liberty at {path}") from None
    except liberty.LibertyError as error:
        raise SheetError(f"Liberty {path} does not parse: {error}") from None
    if group.group_name != "library":
        raise SheetError(f"Liberty {path} holds a '{group.group_name}' group, not a library")
    lib = check.load(group, path.stem)
    if lib.problems:
        raise SheetError(f"Liberty {path} is garbled: {lib.problems[0]}")
    spec = corners[name].corner
    return Corner(name, path, lib, spec.vdd, spec.temp, corner_params(limits, limits_path, name))


def _attribute(group, name, where, required=True):
    value = group.get(name)
    if value is None:
        if required:
            raise SheetError(f"{where}: no {name}")
        return None
    try:
        number = float(check.text(value))
    except ValueError:
        raise SheetError(f"{where}: {name} '{check.text(value)}' is not a number") from None
    if not math.isfinite(number):
        raise SheetError(f"{where}: {name} is not finite")
    return number


def point(table, lib):
    """Indices of the stated point: 0.5 ns exactly, and the load nearest 5 fF."""
    hits = [k for k, t in enumerate(table.transitions) if math.isclose(lib.ns(t), POINT_NS, rel_tol=1e-9)]
    if not hits:
        raise SheetError(f"{table.where(lib.name)}: no {POINT_NS} ns transition point")
    loads = [abs(lib.ff(c) - POINT_FF) for c in table.loads]
    return hits[0], loads.index(min(loads))


def worst(tables, lib):
    """The largest value at the stated point over the arcs, with the arc that gives it."""
    found = None
    for table in tables:
        ti, li = point(table, lib)
        value = float(table.values[ti, li])
        if found is None or value > found.value:
            found = Arc(value, " ".join(table.related))
    return found


def energy_share(tables, lib, where):
    """An output's share of its input's events: the mean of its rise and fall shares."""
    kinds = {t.kind: t for t in tables}
    if len(kinds) != len(tables):
        raise SheetError(f"{where}: more than one internal_power table of a kind")
    if set(kinds) == {"rise_power", "fall_power"}:
        values = [float(kinds[k].values[point(kinds[k], lib)]) for k in ("rise_power", "fall_power")]
        return sum(values) / 2
    if set(kinds) == {"power"}:
        return float(kinds["power"].values[point(kinds["power"], lib)])
    raise SheetError(f"{where}: internal_power holds {', '.join(sorted(kinds))}, not rise_power and "
                     f"fall_power")


def cell_figures(corner, cell, circuit):
    lib = corner.lib
    where = f"Liberty {corner.path} cell {cell}"
    groups = [g for g in lib.group.get_groups("cell") if g.args and check.text(g.args[0]) == cell]
    if len(groups) != 1:
        raise SheetError(f"Liberty {corner.path} has {len(groups)} cells named {cell}, not one")
    group = groups[0]

    try:
        power_unit = check.unit(lib.group.get("leakage_power_unit", ""), POWER_UNITS)
    except check.Garbled as error:
        raise SheetError(f"Liberty {corner.path}: leakage_power_unit: {error}") from None
    leakage = _attribute(group, "cell_leakage_power", where) * power_unit / 1e-9
    figures = CellFigures(_attribute(group, "area", where), leakage, math.nan)

    # Pins against the circuit
    pins = {check.text(p.args[0]): p for p in group.get_groups("pin") if p.args}
    expected = set(circuit.inputs) | set(circuit.outputs)
    if set(pins) != expected:
        raise SheetError(f"{where}: pins {', '.join(sorted(pins))}, the circuit has {', '.join(sorted(expected))}")
    default_transition = lib.group.get("default_max_transition")
    for name in circuit.inputs:
        pin_where = f"{where} pin {name}"
        transition = _attribute(pins[name], "max_transition", pin_where, required=default_transition is None)
        if transition is None:
            transition = _attribute(lib.group, "default_max_transition", f"Liberty {corner.path}")
        figures.pins[name] = {"capacitance_ff": lib.ff(_attribute(pins[name], "capacitance", pin_where)),
                              "max_transition_ns": lib.ns(transition)}
    for name in circuit.outputs:
        pin_where = f"{where} pin {name}"
        least = _attribute(pins[name], "min_capacitance", pin_where, required=False)
        figures.pins[name] = {"max_capacitance_ff": lib.ff(_attribute(pins[name], "max_capacitance", pin_where)),
                              "min_capacitance_ff": None if least is None else lib.ff(least)}
        function = pins[name].get("function")
        if function is None:
            raise SheetError(f"{pin_where}: no function")
        figures.functions[name] = check.text(function)

    # Delay and slew, worst per output
    tables = [t for t in lib.tables if t.cell == cell]
    chosen = {lib.ff(t.loads[point(t, lib)[1]]) for t in tables}
    if len(chosen) != 1:
        raise SheetError(f"{where}: the tables' load points nearest {POINT_FF:g} fF differ "
                         f"({', '.join(f'{c:g}' for c in sorted(chosen))} fF)")
    figures.load_ff = chosen.pop()
    for name in circuit.outputs:
        figures.outputs[name] = {}
        for kind in check.DELAY + check.SLEW:
            found = [t for t in tables if t.holder == "timing" and t.pin == name and t.kind == kind]
            if not found:
                raise SheetError(f"{where} pin {name}: no {kind} table")
            figures.outputs[name][kind] = worst(found, lib)

    # Energy an event, by the input that switches
    power = [t for t in tables if t.holder == "internal_power"]
    for related in dict.fromkeys(" ".join(t.related) for t in power):
        total = 0.0
        for name in circuit.outputs:
            own = [t for t in power if t.pin == name and " ".join(t.related) == related]
            if own:
                total += energy_share(own, lib, f"{where} pin {name} arc {related}")
        figures.energy_fj[related] = total * lib.voltage ** 2 * lib.capacitance / 1e-15
    missing = [name for name in circuit.inputs if not name.endswith("_N") and name not in figures.energy_fj]
    if missing:
        raise SheetError(f"{where}: no internal_power related to {', '.join(missing)}")
    return figures


# CELL FAMILY AND SIZING TABLE
def family_of(cell):
    name, _, drive = cell.rpartition("_")
    try:
        return name, build.resolve(name, int(drive))
    except (ValueError, build.BuildError) as error:
        raise SheetError(f"cell {cell}: {error}") from None


def circuit_of(cell, sizing, sizing_path):
    name, (family, drive) = family_of(cell)
    try:
        circuit = family.circuit(drive, sizing)
    except KeyError as error:
        raise SheetError(f"sizing table {sizing_path} lacks {error} for cell {cell}") from None
    return name, family, circuit


def pull_ups(circuit):
    """The restoring pfets: each pulls a restored node to VPWR, gated by another restored node."""
    restored = set(circuit.restored)
    return [d for d in circuit.devices if d.model.startswith("pfet") and d.s == "VPWR"
            and d.d in restored and d.g in restored]


def _width(entry, key, where):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SheetError(f"{where}: {key} is {value!r}, not a width")
    return float(value)


def restore_entry(sizing, family_name, devices, sizing_path):
    where = f"sizing table {sizing_path} [{family_name}]"
    if not devices:
        return None
    entry = sizing.get(family_name)
    if not isinstance(entry, dict):
        raise SheetError(f"sizing table {sizing_path} has no [{family_name}]")
    out = {"w": _width(entry, "w", where), "l": _width(entry, "l", where),
           "model": entry.get("model"), "source": entry.get("source")}
    for key in ("model", "source"):
        if out[key] is not None and not isinstance(out[key], str):
            raise SheetError(f"{where}: {key} is {out[key]!r}, not a string")
    present = [key for key in ("base_w", "margin_w") if key in entry]
    if len(present) == 1:
        raise SheetError(f"{where}: {present[0]} without {({'base_w', 'margin_w'} - set(present)).pop()}")
    for key in present:
        out[key] = _width(entry, key, where)
    for key in ("stage", "inputs"):
        if key in entry:
            if not isinstance(entry[key], dict):
                raise SheetError(f"{where}: {key} is not a table")
            out[key] = {side: _width(entry[key], side, f"{where} {key}") for side in ("wn", "wp")}
    try:
        out["limits"] = grid.sizing_limits(sizing, family_name)
    except ValueError as error:
        raise SheetError(f"{sizing_path}: {error}") from None
    return out


# SPREAD RUN
@dataclass
class Sample:
    corner: str
    number: int
    path: Path
    ok_share: float
    skew_p99_ps: float      # None for a cell without dual-rail outputs


def read_post_log(path, dual_rail):
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise SheetError(f"no post.log at {path}") from None
    except OSError as error:
        raise SheetError(f"post.log {path} cannot be read: {error.strerror}") from None
    found = {}
    for line in lines:
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, rest = match.groups()
        value = re.fullmatch(r"\s*=\s*(\S+)\s*", rest)
        try:
            number = float(value.group(1)) if value else math.nan
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise SheetError(f"post.log {path}: garbled figure line {line!r}")
        if name in found:
            raise SheetError(f"post.log {path}: {name} is given twice")
        found[name] = number
    if "ok_share" not in found:
        raise SheetError(f"post.log {path}: no ok_share line")
    if not 0 <= found["ok_share"] <= 1:
        raise SheetError(f"post.log {path}: ok_share {found['ok_share']:g} is not a share")
    if dual_rail and "skew_p99_ps" not in found:
        raise SheetError(f"post.log {path}: no skew_p99_ps line")
    if not dual_rail and "skew_p99_ps" in found:
        raise SheetError(f"post.log {path}: skew_p99_ps for a cell without dual-rail outputs")
    if found.get("skew_p99_ps", 0) < 0:
        raise SheetError(f"post.log {path}: skew_p99_ps {found['skew_p99_ps']:g} is negative")
    return found["ok_share"], found.get("skew_p99_ps")


def spread_row(limits, limits_path, cell):
    figure = f"spread_{cell}.ok_share"
    rows = [s for s in limits.get("spec", []) if isinstance(s, dict) and s.get("figure") == figure]
    if len(rows) != 1:
        raise SheetError(f"limits file {limits_path} has {len(rows)} [[spec]] rows of {figure}, not one")
    row = rows[0]
    samples, corners = row.get("samples"), row.get("corners")
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 1 or not isinstance(corners, list):
        raise SheetError(f"limits file {limits_path}: row {row.get('name')} lacks samples or corners")
    return row


def samples(run, cell, row, dual_rail):
    out = []
    for corner in CORNERS:
        if corner not in row["corners"]:
            raise SheetError(f"spread row {row.get('name')} does not run at {corner}")
        for number in range(1, row["samples"] + 1):
            path = Path(run) / "spec" / f"spread_{cell}" / f"{corner}_sample_{number}" / "post.log"
            out.append(Sample(corner, number, path, *read_post_log(path, dual_rail)))
    return out


def read_run(run):
    path = Path(run) / "report.json"
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise SheetError(f"no signoff report at {path}") from None
    except (OSError, ValueError) as error:
        raise SheetError(f"signoff report {path} is garbled: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("name"), str):
        raise SheetError(f"signoff report {path} names no configuration")
    date = datetime.fromtimestamp(path.stat().st_mtime, timezone.utc).date().isoformat()
    return {"name": report["name"], "verdict": report.get("verdict"), "date": date}


def read_spread_summary(path):
    """The spread study's rows: cell, corner, temp_c, ok_share and skew_p99_ps (empty when single-rail)."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise SheetError(f"spread summary {path} cannot be read: {error.strerror}") from None
    if not rows or rows[0] != SPREAD_COLUMNS:
        raise SheetError(f"spread summary {path} does not start with the header {','.join(SPREAD_COLUMNS)}")
    out = {}
    for number, row in enumerate(rows[1:], start=2):
        try:
            cell, corner, temp, share, skew = row
            entry = (float(temp), float(share), float(skew) if skew else None)
        except ValueError:
            raise SheetError(f"spread summary {path} line {number} is garbled: {','.join(row)}") from None
        if not all(math.isfinite(x) for x in entry if x is not None) or not 0 <= entry[1] <= 1:
            raise SheetError(f"spread summary {path} line {number} is garbled: {','.join(row)}")
        out.setdefault(cell, []).append((corner,) + entry)
    return out


# GIT
def commit_of(root):
    try:
        head = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "-C", str(root), "status", "--porcelain"],
                                capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise SheetError(f"git cannot name the commit of {root}: {error}") from None
    return head + (" with uncommitted changes" if status.strip() else "")


# SHEET
def _ps(value, lib):
    return f"{lib.ns(value) * 1000:.1f}"


def _shown(path):
    """A path inside the checkout relative to its root, any other as given."""
    try:
        return str(Path(path).resolve().relative_to(build.ROOT))
    except ValueError:
        return str(path)


def _fixed(value, digits):
    return f"{value:.{digits}f}"


def _per_corner(values, digits):
    """One value when the corners agree, else each corner's."""
    shown = {corner: "not set" if v is None else f"{v:.{digits}g}" for corner, v in values.items()}
    if len(set(shown.values())) == 1:
        return next(iter(shown.values()))
    return ", ".join(f"{corner} {text}" for corner, text in shown.items())


@dataclass
class Sheet:
    cell: str
    family: object
    circuit: object
    figures: dict           # corner -> CellFigures
    corners: dict           # corner -> Corner
    restore: dict           # None for a cell without restoring pull-ups
    devices: list
    row: dict
    measured: list
    other_corners: list     # from the spread summary, None without one


def legal_text(family, circuit):
    if family.LEGAL is None:
        return "Every input combination is legal, since the inputs are single-rail."
    pairs = ", ".join(f"{p} and {p}_N" for p in circuit.inputs if f"{p}_N" in circuit.inputs)
    return (f"Only inputs for which `{family.LEGAL}` holds are legal, so each pair ({pairs}) must carry "
            f"complementary values. The rails of a pair may arrive up to the skew bound apart.")


def _listed(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def inverters(circuit):
    """Restored nodes driven by an nfet to VGND and a pfet to VPWR on one gate, with that gate."""
    out = []
    for node in circuit.restored:
        down = {d.g for d in circuit.devices if d.model.startswith("nfet") and d.d == node and d.s == "VGND"}
        up = {d.g for d in circuit.devices if d.model.startswith("pfet") and d.d == node and d.s == "VPWR"}
        out += [(node, gate) for gate in sorted(down & up)]
    return out


def dual_pairs(circuit):
    return [(p, f"{p}_N") for p in circuit.outputs if f"{p}_N" in circuit.outputs]


def render(sheet, command, generated_on, run, run_commit, sizing_path, limits_path):
    c, tt = sheet.circuit, sheet.figures["tt"]
    lines = [f"<!-- Generated by `{command}` (src/alduo/datasheet.py, make datasheets) on commit "
             f"{generated_on}; edit the generator or its sources, not this file -->", "",
             f"# {c.name}", ""]
    summary = (sheet.family.__doc__ or "").strip().splitlines()
    lines += [summary[0] if summary else f"The {sheet.cell} cell of the alduo library.", "",
              f"Its area is {tt.area:.2f} um2.", ""]

    # Function
    lines += ["## Function", "", "| output | function |", "|---|---|"]
    for name in c.outputs:
        # A pipe splits a table cell even inside a code span, so it is escaped
        expression = sheet.family.FUNCTION[name].replace("|", "\\|")
        lines.append(f"| {name} | `{expression}` |")
    lines += ["", legal_text(sheet.family, c), ""]

    # Pins
    lines += ["## Pins", "",
              "| pin | direction | capacitance tt (fF) | capacitance ss (fF) | max_transition (ns) | "
              "max_capacitance (fF) | min_capacitance (fF) |", "|---|---|---|---|---|---|---|"]
    for name in c.inputs:
        caps = [_fixed(sheet.figures[k].pins[name]["capacitance_ff"], 2) for k in CORNERS]
        limit = _per_corner({k: sheet.figures[k].pins[name]["max_transition_ns"] for k in CORNERS}, 3)
        lines.append(f"| {name} | input | {caps[0]} | {caps[1]} | {limit} | | |")
    for name in c.outputs:
        most = _per_corner({k: sheet.figures[k].pins[name]["max_capacitance_ff"] for k in CORNERS}, 3)
        least = _per_corner({k: sheet.figures[k].pins[name]["min_capacitance_ff"] for k in CORNERS}, 3)
        lines.append(f"| {name} | output | | | | {most} | {least} |")
    lines += ["", "| supply pin | use |", "|---|---|"]
    lines += [f"| {name} | {SUPPLY_USE[name]} |" for name in ("VPWR", "VGND", "VPB", "VNB")]
    lines.append("")
    under = [(k, name, sheet.figures[k].pins[name]["max_transition_ns"]) for k in CORNERS for name in c.inputs
             if sheet.figures[k].pins[name]["max_transition_ns"] < POINT_NS]
    if under:
        lines += ["max_transition is under the reference's 500 ps on " +
                  ", ".join(f"{name} at {k} ({v * 1000:.0f} ps)" for k, name, v in under) +
                  ", so the figures at 500 ps below lie outside the allowed range there.", ""]

    # Figures
    lines += ["## Figures", "",
              f"Every figure is read from the Liberty at a {POINT_NS * 1000:.0f} ps input transition and the load "
              f"point nearest {POINT_FF:g} fF ({tt.load_ff:g} fF on every output). Delays are 50% to 50% and "
              f"slews 20% to 80%. An input's energy an event is the mean of its rising and falling reference "
              f"events, the sum of every output's internal_power share (doc/liberty.md). Leakage is the mean "
              f"over the legal input states.", "",
              "| figure | tt | ss |", "|---|---|---|"]
    worst_delay = {k: max(a.value for o in f.outputs.values() for kind, a in o.items() if kind in check.DELAY)
                   for k, f in sheet.figures.items()}
    lines.append(f"| worst delay (ps) | {_ps(worst_delay['tt'], sheet.corners['tt'].lib)} | "
                 f"{_ps(worst_delay['ss'], sheet.corners['ss'].lib)} |")
    lines.append(f"| energy an event, mean of the inputs (fJ) | "
                 f"{statistics.fmean(list(sheet.figures['tt'].energy_fj.values())):.1f} | "
                 f"{statistics.fmean(list(sheet.figures['ss'].energy_fj.values())):.1f} |")
    lines.append(f"| leakage (nW) | {sheet.figures['tt'].leakage_nw:.3g} | {sheet.figures['ss'].leakage_nw:.3g} |")
    lines.append("")
    for k in CORNERS:
        corner, f = sheet.corners[k], sheet.figures[k]
        lines += [f"### Outputs at {k} ({corner.vdd:.2f} V, {corner.temp:g} C)", "",
                  "| output | delay rise (ps) | from | delay fall (ps) | from | slew rise (ps) | slew fall (ps) |",
                  "|---|---|---|---|---|---|---|"]
        for name in c.outputs:
            arcs = f.outputs[name]
            lines.append(f"| {name} | {_ps(arcs['cell_rise'].value, corner.lib)} | {arcs['cell_rise'].related} | "
                         f"{_ps(arcs['cell_fall'].value, corner.lib)} | {arcs['cell_fall'].related} | "
                         f"{_ps(arcs['rise_transition'].value, corner.lib)} | "
                         f"{_ps(arcs['fall_transition'].value, corner.lib)} |")
        lines.append("")
    lines += ["Each delay and slew is the largest over the arcs into that output, and `from` names the input "
              "of the arc that gives it.", "",
              "### Energy an event", "", "| input | tt (fJ) | ss (fJ) |", "|---|---|---|"]
    lines += [f"| {pin} | {sheet.figures['tt'].energy_fj[pin]:.1f} | {sheet.figures['ss'].energy_fj[pin]:.1f} |"
              for pin in sheet.figures["tt"].energy_fj]
    if set(sheet.figures["tt"].energy_fj) != set(sheet.figures["ss"].energy_fj):
        raise SheetError(f"cell {sheet.cell}: the tt and ss Liberty relate internal_power to different inputs")
    lines.append("")

    lines += restore_section(sheet, run, run_commit)
    lines += ["## Sources", "",
              f"- Liberty: `{_shown(sheet.corners['tt'].path)}` and `{_shown(sheet.corners['ss'].path)}`",
              f"- pull-up sizes: `{_shown(sizing_path)}`",
              f"- skew bound and restore window: `{_shown(limits_path)}`",
              f"- spread figures: signoff run `{run['name']}` (report.json of {run['date']}, verdict "
              f"{run['verdict']}), on commit {run_commit}",
              f"- function and pins: `src/alduo/cells/{sheet.family.__name__.rsplit('.', 1)[1]}.py`", ""]
    return "\n".join(lines)


def restore_section(sheet, run, run_commit):
    c, restore = sheet.circuit, sheet.restore
    params = {k: sheet.corners[k].params for k in CORNERS}
    lines = ["## Restore and skew", ""]
    if restore is None:
        lines += ["The cell has no restoring pull-up." + "".join(
            f" Its inner node {node} is driven by a CMOS inverter from {gate}." for node, gate in inverters(c)), ""]
    else:
        nodes = _listed(sorted({d.d for d in sheet.devices}))
        drawn = sorted({(d.model, d.w, d.l) for d in sheet.devices})
        models = ", ".join(sorted({m for m, _, _ in drawn}))
        sizes = ", ".join(f"W {w:g} um, L {l:g} um" for _, w, l in drawn)
        count = COUNTS.get(len(sheet.devices), str(len(sheet.devices)))
        lines += [f"{count} cross-coupled {models} pull-ups restore the pass nodes {nodes} to VPWR.",
                  ""]
        if "base_w" in restore:
            lines += ["| item | value |", "|---|---|",
                      f"| pull-up W (um) | {restore['w']:g} |",
                      f"| pull-up L (um) | {restore['l']:g} |",
                      f"| base W, least that restores full swing at ss (um) | {restore['base_w']:g} |",
                      f"| margin W (um) | {restore['margin_w']:g} |"]
        else:
            lines += ["The sizing study has not run, so the sizing table holds no base width and no margin, "
                      f"and the drawn pull-up ({sizes}) is given without them"
                      + (f". The table calls it the {restore['source']}." if restore.get("source") else "."), "",
                      "| item | value |", "|---|---|",
                      f"| pull-up W (um) | {restore['w']:g} |",
                      f"| pull-up L (um) | {restore['l']:g} |"]
        if restore.get("model"):
            lines.append(f"| pull-up model in the sizing table | {restore['model']} |")
        for key, label in (("stage", "output inverters"), ("inputs", "input inverters")):
            if key in restore:
                lines.append(f"| {label} Wn / Wp (um) | {restore[key]['wn']:g} / {restore[key]['wp']:g} |")
        lines.append("")
        if restore.get("model") and restore["model"] not in models.split(", "):
            lines += [f"The sizing table names {restore['model']}, while the cell recipe draws {models}.", ""]
        if restore["limits"]:
            lines += ["The sizing study's limits:", "", "| corner | limit | pin | value |", "|---|---|---|---|"]
            for corner, values in restore["limits"].items():
                for key, pins in values.items():
                    lines += [f"| {corner} | {key} | {pin} | {value:g} |" for pin, value in pins.items()]
            lines.append("")

    # Bound and window
    lines += ["| corner | skew bound (ps) | restore window (ns) | restore level (share of VDD) |", "|---|---|---|---|"]
    lines += [f"| {k} | {params[k]['skew_bound_ps']:g} | {params[k]['restore_window_ns']:g} | "
              f"{params[k]['restore_level']:g} |" for k in CORNERS]
    lines.append("")
    pairs = dual_pairs(c)
    if pairs:
        lines += ["skew_p99_ps is the 99th percentile, over the instances, of each instance's largest skew "
                  "between the rails of an output pair.", ""]
    else:
        lines += [f"Rail skew does not apply: {', '.join(c.outputs)} is single-rail, and the inverted copy "
                  f"inside the cell is not a pin.", ""]

    # Measured spread
    row = sheet.row
    lines += [f"Measured in signoff run `{run['name']}` of {run['date']} on commit {run_commit}, "
              f"row `{row.get('name')}`: {row.get('samples')} samples a corner, each a deck of mismatch "
              f"instances. ok_share is the share of {row.get('about', 'good instances')}, and the row asks "
              f"for a mean of at least {row.get('min', 'its limit')}.", ""]
    if pairs:
        lines += ["| corner | sample | ok_share | skew_p99_ps |", "|---|---|---|---|"]
    else:
        lines += ["| corner | sample | ok_share |", "|---|---|---|"]
    for k in CORNERS:
        mine = [s for s in sheet.measured if s.corner == k]
        for s in mine:
            lines.append(f"| {k} | {s.number} | {s.ok_share:.2f} |" +
                         (f" {s.skew_p99_ps:.1f} |" if pairs else ""))
        mean = f"| {k} | mean | {statistics.fmean([s.ok_share for s in mine]):.2f} |"
        lines.append(mean + (f" {statistics.fmean([s.skew_p99_ps for s in mine]):.1f} |" if pairs else ""))
    lines.append("")
    if sheet.other_corners is None and sheet.cell in FOUND_ELSEWHERE:
        lines += [f"The signoff rows measure tt and ss only. {FOUND_ELSEWHERE[sheet.cell]}", ""]
    elif sheet.other_corners is None:
        lines += [f"Only tt and ss were measured. `{SPREAD_COMMAND}` gives ff, sf and fs and the "
                  "temperatures -40, 25 and 100 C.", ""]
    else:
        lines += ["From the spread study's summary:", ""]
        lines += ["| corner | temperature (C) | ok_share | skew_p99_ps |", "|---|---|---|---|"]
        for corner, temp, share, skew in sheet.other_corners:
            shown = "not applicable" if skew is None else f"{skew:.1f}"
            lines.append(f"| {corner} | {temp:g} | {share:.2f} | {shown} |")
        lines.append("")
    return lines


# COMMAND
def make_sheets(args):
    limits = read_limits(args.limits)
    corners = {k: read_corner(k, args.lib, args.limits, limits) for k in CORNERS}
    try:
        sizing = build.sizing_table(args.sizing)
    except build.BuildError as error:
        raise SheetError(str(error)) from None
    run = read_run(args.signoff)
    summary = read_spread_summary(args.spread) if args.spread else None
    sheets = []
    for cell in CELLS:
        family_name, family, circuit = circuit_of(cell, sizing, args.sizing)
        devices = pull_ups(circuit)
        row = spread_row(limits, args.limits, cell)
        other = None
        if summary is not None:
            if cell not in summary:
                raise SheetError(f"spread summary {args.spread} has no row of {cell}")
            other = summary[cell]
        sheets.append(Sheet(cell, family, circuit,
                            {k: cell_figures(corner, circuit.name, circuit) for k, corner in corners.items()},
                            corners, restore_entry(sizing, family_name, devices, args.sizing), devices, row,
                            samples(args.signoff, cell, row, bool(dual_pairs(circuit))), other))
        areas = {k: f.area for k, f in sheets[-1].figures.items()}
        if len(set(areas.values())) != 1:
            raise SheetError(f"cell {cell}: area differs between the corners' Liberty ({areas})")
    return sheets, run


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m alduo.datasheet")
    parser.add_argument("--signoff", required=True, help="a signoff run's folder, build/signoff/NAME")
    parser.add_argument("--out", required=True, help="folder of the sheets, CELL.md each")
    parser.add_argument("--lib", default="lib", help="folder of the Liberty files (default: the committed lib)")
    parser.add_argument("--sizing", default=str(build.default_sizing_path()))
    parser.add_argument("--limits", default=str(build.ROOT / "signoff" / "alduo.limits.toml"))
    parser.add_argument("--spread", help="the spread study's summary, CSV with " + ",".join(SPREAD_COLUMNS))
    parser.add_argument("--run-commit", help="the commit the signoff run was made on, when not this tree's")
    args = parser.parse_args(argv)
    command = shlex.join(["python", "-m", "alduo.datasheet"] + list(sys.argv[1:] if argv is None else argv))
    try:
        sheets, run = make_sheets(args)
        generated_on = commit_of(build.ROOT)
        run_commit = args.run_commit or generated_on
        texts = {s.cell: render(s, command, generated_on, run, run_commit, args.sizing, args.limits)
                 for s in sheets}
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        for name, text in texts.items():
            (out / f"{name}.md").write_text(text)
    except (SheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for name in texts:
        print(f"datasheet: wrote {Path(args.out) / name}.md")
    return 0


if __name__ == "__main__":
    sys.exit(main())
