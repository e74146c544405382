"""Index points, corners and per-cell limits of the characterisation."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from .spice import Corner

TRANSITIONS_NS = (0.01, 0.04, 0.1, 0.25, 0.5, 0.9, 1.5)   # 20-80%, holds the reference's 500 ps
LEAST_LOAD_FF = 0.5
LOAD_RANGE_FF = {"buf": 100.0}        # last load point by family; the others take the default
DEFAULT_LOAD_FF = 20.0
SCREEN = ((4, 3), (0, 0))             # (transition, load) index points where side states are compared


def loads_ff(family_name, last=None):
    """Seven load points, geometric from the least load to the last one."""
    last = last or LOAD_RANGE_FF.get(family_name, DEFAULT_LOAD_FF)
    ratio = (last / LEAST_LOAD_FF) ** (1 / 6)
    points = [LEAST_LOAD_FF * ratio ** k for k in range(7)]
    return tuple(float(f"{p:.3g}") for p in points[:-1]) + (last,)


@dataclass
class LibCorner:
    corner: Corner
    lib: str          # the Liberty file that signoff reads for this corner


def corners(limits_path):
    """Corners as the locked limits file gives them, with their Liberty paths."""
    path = Path(limits_path)
    if not path.is_file():
        raise FileNotFoundError(f"no limits file at {path}")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    out = {}
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
            lib = entry["lib"][0]
        except (KeyError, IndexError, TypeError) as error:
            raise ValueError(f"{path}: corner entry {entry.get('name', '?')} lacks {error}") from error
        out[corner.name] = LibCorner(corner, lib)
    if not out:
        raise ValueError(f"{path} holds no [[corner]]")
    return out


def ramp_s(transition_ns):
    """Full length of a straight ramp whose 20-80% time is the index point."""
    return transition_ns * 1e-9 / 0.6


def sizing_limits(table, family_name):
    """The limits that the sizing study wrote for a family, by corner: max_transition_ns per input,
    max_capacitance_ff and min_capacitance_ff per output. Empty until the study has run."""
    entry = table.get(family_name, {})
    limits = entry.get("limits", {})
    if not isinstance(limits, dict):
        raise ValueError(f"sizing table: limits of {family_name} is not a table")
    out = {}
    for corner, values in limits.items():
        if not isinstance(values, dict):
            raise ValueError(f"sizing table: limits of {family_name} at {corner} is not a table")
        for key in values:
            if key not in ("max_transition_ns", "max_capacitance_ff", "min_capacitance_ff"):
                raise ValueError(f"sizing table: unknown limit {key} of {family_name} at {corner}")
            for pin, value in values[key].items():
                if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                    raise ValueError(f"sizing table: {key} of {family_name} pin {pin} at {corner} is {value!r}")
        out[corner] = values
    return out
