"""Judges each instance of a spread bench run from its waveforms, as signoff's post script."""

import argparse
import json
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..char.events import evaluate
from ..char.spice import SimulationError, read_raw
from .deck import MANIFEST, RAW

PARAMETERS = ("SKEW_BOUND_PS", "RESTORE_WINDOW_NS", "RESTORE_LEVEL")
RUN = ("DIR", "VDD", "CORNER", "TEMP", "SEED")
OUTPUT_BAND = 0.1           # an output must come within this share of VDD of its rail
LEAST_SPREAD_PS = 0.1       # delays that spread less than this mean that no mismatch was drawn
MISSES = "spread_misses.tsv"


class PostError(RuntimeError):
    pass


@dataclass
class Limits:
    skew_bound_ps: float
    restore_window_ns: float
    restore_level: float
    vdd: float


@dataclass
class Miss:
    instance: int
    slot: int
    event: str
    figure: str
    value: str


@dataclass
class Result:
    instances: int
    good: int
    misses: list
    worst_skews_ps: list            # each instance's largest rail skew
    restore_ns: list                # every restore time found, from the input's 50% crossing
    delay_spreads_ps: list          # each switching rail's delay spread over the instances
    input_edges_ns: list            # 20-80% at the pins
    input_skews_ps: list            # between a pair's rails at the pins
    measured: dict = field(default_factory=dict)    # (instance, slot) -> figure -> s, None where missing
    figures: dict = field(default_factory=dict)
    pin_edges_ns: dict = field(default_factory=dict)    # rail -> its 20-80% edges at the pins
    notes: list = field(default_factory=list)

    @property
    def ok_share(self):
        return self.good / self.instances


# MANIFEST
def read_manifest(path):
    """The header and slots that the deck writer put in the deck's '*% ' lines."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PostError(f"deck {path} cannot be read: {error}") from None
    header, slots = None, []
    for line in lines:
        if not line.startswith(MANIFEST):
            continue
        try:
            item = json.loads(line[len(MANIFEST):])
        except json.JSONDecodeError as error:
            raise PostError(f"deck {path}: garbled manifest line: {error}") from None
        if "slot" in item:
            slots.append(item)
        elif header is None:
            header = item
        else:
            raise PostError(f"deck {path} holds two manifest headers")
    if header is None or not slots:
        raise PostError(f"deck {path} has no manifest header or no slots")
    needed = ("cell", "instances", "groups", "outputs", "pairs", "restored", "logic", "pin_node", "inner_node", "raw")
    missing = [key for key in needed if key not in header]
    if missing:
        raise PostError(f"deck {path}: the manifest lacks {', '.join(missing)}")
    if [s["slot"] for s in slots] != list(range(len(slots))):
        raise PostError(f"deck {path}: the manifest's slots are not numbered in order")
    fields = ("start_ns", "end_ns", "pin", "direction", "lead", "listed", "load", "before", "after")
    for slot in slots:
        missing = [key for key in fields if key not in slot]
        if missing:
            raise PostError(f"deck {path}: slot {slot['slot']} lacks {', '.join(missing)}")
    unknown = [name for name in header["outputs"] + header["restored"] if name not in header["logic"]]
    if unknown:
        raise PostError(f"deck {path}: the manifest gives no logic for {', '.join(unknown)}")
    return header, slots


def limits_from(environment):
    missing = [f"SIGNOFF_{name}" for name in PARAMETERS + RUN if not environment.get(f"SIGNOFF_{name}")]
    if missing:
        raise PostError(f"{', '.join(missing)} not set; signoff passes them from the corner")
    try:
        values = [float(environment[f"SIGNOFF_{name}"]) for name in PARAMETERS + ("VDD",)]
    except ValueError as error:
        raise PostError(f"a corner parameter is not a number: {error}") from None
    if not all(math.isfinite(v) and v > 0 for v in values):
        raise PostError(f"corner parameters must be positive: {values}")
    return Limits(*values)


# WAVEFORMS
def last_crossing(time, values, level, rising, start, stop):
    """The last time in [start, stop] that values cross level in the given sense; None without one."""
    lo = max(int(np.searchsorted(time, start)), 1)
    hi = int(np.searchsorted(time, stop, side="right"))
    if hi <= lo:
        return None
    before, after = values[lo - 1:hi - 1] - level, values[lo:hi] - level
    hits = np.nonzero((before < 0) & (after >= 0) if rising else (before > 0) & (after <= 0))[0]
    if not hits.size:
        return None
    i = lo + int(hits[-1])
    a, b = values[i - 1] - level, values[i] - level
    return float(time[i - 1] + (time[i] - time[i - 1]) * a / (a - b))


def settled(time, values, level, high, start, stop):
    """When values last entered the side of level that they should end on, within [start, stop].
    start itself where they never left it; None where they end the window on the wrong side."""
    lo = int(np.searchsorted(time, start))
    hi = int(np.searchsorted(time, stop, side="right"))
    window = values[lo:hi]
    if not window.size:
        return None
    inside = window >= level if high else window <= level
    if not inside[-1]:
        return None
    outside = np.nonzero(~inside)[0]
    if not outside.size:
        return float(start)
    i = lo + int(outside[-1])
    a, b = values[i] - level, values[i + 1] - level
    return float(time[i] + (time[i + 1] - time[i]) * a / (a - b))


def edge_20_80(time, values, vdd, rising, start, stop):
    low = last_crossing(time, values, (0.2 if rising else 0.8) * vdd, rising, start, stop)
    high = last_crossing(time, values, (0.8 if rising else 0.2) * vdd, rising, start, stop)
    return None if low is None or high is None else high - low


def describe(slot):
    what = f"listed event {slot['listed'] + 1}" if slot.get("listed") is not None else "move"
    state = " ".join(f"{k}={v}" for k, v in sorted(slot["before"].items()) if k != slot["pin"])
    lead = f", {slot['lead']} leading" if slot.get("lead") else ""
    return f"{slot['pin']} {slot['direction']} ({state or 'alone'}) at {slot['load']} load{lead}, {what}"


# JUDGEMENT
def analyse(header, slots, vectors, limits):
    """Every instance against every slot: restored nodes and outputs in time, rail skews in bound."""
    time = vectors.get("time")
    if time is None or time.size < 2:
        raise PostError("the waveforms hold no time vector")
    vdd = limits.vdd
    count = int(header["instances"])
    groups = [(true, comp) for true, comp in header["groups"]]
    by_pin = {true: comp for true, comp in groups}
    logic = header["logic"]
    outputs, restored, pairs = header["outputs"], header["restored"], header["pairs"]
    window = limits.restore_window_ns * 1e-9
    bound = limits.skew_bound_ps * 1e-12

    def wave(template, instance, name):
        key = f"v({template.format(instance=instance, name=name)})".lower()
        values = vectors.get(key)
        if values is None:
            raise PostError(f"the waveforms lack {key}")
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise PostError(f"{key} is not a finite waveform on the time axis")
        return values

    misses, worst_skews, restores, input_skews = [], [], [], []
    delays, measured, pin_edges = {}, {}, {}
    bad = set()
    for instance in range(count):
        worst = 0.0
        for number, slot in enumerate(slots):
            start, stop = slot["start_ns"] * 1e-9, slot["end_ns"] * 1e-9
            pin, rising = slot["pin"], slot["direction"] == "rise"
            event = describe(slot)
            seen = measured.setdefault((instance, number), {})

            def miss(figure, value):
                misses.append(Miss(instance, number, event, figure, value))
                bad.add(instance)

            # Input crossings; for a skewed pair the later rail starts the window
            crossings = {}
            for rail, rail_rising in ((pin, rising), (by_pin.get(pin), not rising)):
                if rail is None:
                    continue
                values = wave(header["pin_node"], instance, rail)
                found = last_crossing(time, values, vdd / 2, rail_rising, start, stop)
                if found is None:
                    raise PostError(f"instance {instance} input {rail} does not cross 50% in slot {number}; "
                                    "the bench is broken")
                crossings[rail] = found
                slew = edge_20_80(time, values, vdd, rail_rising, start, stop)
                if slew is not None:
                    pin_edges.setdefault(rail, []).append(slew * 1e9)
            if len(crossings) == 2:
                input_skews.append(abs(crossings[pin] - crossings[by_pin[pin]]) * 1e12)
            reference = max(crossings.values())

            before = {name: evaluate(logic[name], slot["before"]) for name in outputs + restored}
            after = {name: evaluate(logic[name], slot["after"]) for name in outputs + restored}

            # Outputs within 10% of their rail, restored nodes up to the level
            checks = [(name, header["pin_node"], after[name], OUTPUT_BAND) for name in outputs]
            checks += [(name, header["inner_node"], 1, None) for name in restored if after[name]]
            for name, template, high, band in checks:
                values = wave(template, instance, name)
                if band is None:
                    level, figure = limits.restore_level * vdd, f"restore {name}"
                else:
                    level = (1 - band) * vdd if high else band * vdd
                    figure = f"settle {name}"
                when = settled(time, values, level, high, start, stop)
                seen[figure] = None if when is None else when - reference
                if when is None:
                    miss(figure, f"not reached by {(stop - reference) * 1e9:.3f} ns")
                    continue
                late = when - reference
                restores.append(late * 1e9)
                if late > window:
                    miss(figure, f"{late * 1e9:.3f} ns")

            # Output delays, and the rail skew of each dual-rail output that switches
            found = {}
            for name in outputs:
                if before[name] == after[name]:
                    continue
                values = wave(header["pin_node"], instance, name)
                found[name] = last_crossing(time, values, vdd / 2, bool(after[name]), start, stop)
                if found[name] is not None:
                    delays.setdefault((number, name), []).append((found[name] - reference) * 1e12)
            for true, comp in pairs:
                if true not in found:
                    continue
                late = [rail for rail in (true, comp) if found[rail] is None]
                seen[f"skew {true}/{comp}"] = None if late else abs(found[true] - found[comp])
                if late:
                    crossed = [found[rail] for rail in (true, comp) if found[rail] is not None]
                    floor = (stop - (crossed[0] if crossed else start)) * 1e12
                    worst = max(worst, floor)
                    miss(f"skew {true}/{comp}", f"{' and '.join(late)} does not cross 50% "
                                                f"(at least {floor:.1f} ps)")
                    continue
                skew = abs(found[true] - found[comp])
                worst = max(worst, skew * 1e12)
                if skew > bound:
                    miss(f"skew {true}/{comp}", f"{skew * 1e12:.1f} ps")
        if pairs:
            worst_skews.append(worst)

    spreads = [max(values) - min(values) for values in delays.values() if len(values) >= 2]
    edges = [edge for rail in pin_edges.values() for edge in rail]
    return Result(count, count - len(bad), misses, worst_skews, restores, spreads, edges, input_skews, measured,
                  pin_edges_ns=pin_edges)


def require_mismatch(result):
    if not result.delay_spreads_ps:
        raise PostError("no output delay was found in two instances, so the spread cannot be judged")
    least = min(result.delay_spreads_ps)
    if least < LEAST_SPREAD_PS:
        raise PostError(f"an output delay spreads by {least:.4f} ps over the instances, under "
                        f"{LEAST_SPREAD_PS} ps: no mismatch was drawn")


def skew_p99_ps(worst_skews):
    """The 99th percentile of the instances' largest skews, interpolated between ranks."""
    if not worst_skews:
        raise PostError("no instance to take a percentile of")
    return float(np.percentile(np.asarray(worst_skews, dtype=float), 99))


def figures(result):
    """The row's figure first, then what the report and the datasheet use; none is left empty."""
    found = {"ok_share": result.ok_share}
    if result.worst_skews_ps:       # a cell without dual-rail outputs has no skew
        found["skew_p99_ps"] = skew_p99_ps(result.worst_skews_ps)
        found["skew_max_ps"] = max(result.worst_skews_ps)
    found["misses"] = len(result.misses)
    found["missed_instances"] = result.instances - result.good
    for name, values, pick in (("restore_max_ns", result.restore_ns, max),
                               ("delay_spread_min_ps", result.delay_spreads_ps, min),
                               ("input_edge_min_ns", result.input_edges_ns, min),
                               ("input_edge_max_ns", result.input_edges_ns, max),
                               ("input_skew_min_ps", result.input_skews_ps, min),
                               ("input_skew_max_ps", result.input_skews_ps, max)):
        if values:
            found[name] = pick(values)
    return found


def costs(log_path):
    """ngspice's own times from the run's log (rusage all): elapsed, transient, and the rest as set-up."""
    try:
        text = Path(log_path).read_text(errors="replace")
    except OSError:
        return {}
    found = {}
    for key, pattern in (("elapsed", r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)"),
                         ("tran", r"^Transient analysis time = ([0-9.eE+-]+)")):
        match = re.search(pattern, text, re.M)
        if match:
            found[key] = float(match.group(1))
    if len(found) != 2:
        return {}
    return {"ngspice_elapsed_s": found["elapsed"], "ngspice_tran_s": found["tran"],
            "ngspice_setup_s": found["elapsed"] - found["tran"]}


def miss_lines(result, environment):
    head = "corner\ttemp\tseed\tinstance\tslot\tevent\tfigure\tvalue"
    run = [environment["SIGNOFF_CORNER"], environment["SIGNOFF_TEMP"], environment["SIGNOFF_SEED"]]
    rows = ["\t".join(run + [str(m.instance), str(m.slot), m.event, m.figure, m.value]) for m in result.misses]
    return [head] + rows


def run(deck, environment):
    limits = limits_from(environment)
    header, slots = read_manifest(deck)
    folder = Path(environment["SIGNOFF_DIR"])
    raw = folder / header["raw"]
    if not raw.is_file():
        raise PostError(f"no waveform file {raw}")
    try:
        vectors = read_raw(raw)
    except (SimulationError, ValueError) as error:
        raise PostError(f"waveform file {raw} is garbled: {error}") from None
    result = analyse(header, slots, vectors, limits)
    require_mismatch(result)
    lines = miss_lines(result, environment)
    (folder / MISSES).write_text("\n".join(lines) + "\n")
    result.figures = figures(result)
    result.figures.update(costs(folder / "run.log"))
    if "ngspice_tran_s" not in result.figures:
        result.notes.append("note: run.log gives no ngspice times, so the cost figures are left out")
    return result, lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m alduo.spread.post", description=__doc__)
    parser.add_argument("deck", help="the bench's deck, whose manifest names the instances and slots")
    args = parser.parse_args(argv)
    try:
        result, lines = run(args.deck, os.environ)
    except PostError as error:
        print(f"spread post: {error}", file=sys.stderr)
        return 1
    print(f"{len(lines) - 1} misses in {result.instances - result.good} of {result.instances} instances:")
    for line in lines + result.notes:
        print(line)
    for name, value in result.figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
