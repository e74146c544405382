"""Build one cell, or every cell, into its views."""

import os
import tempfile
import tomllib
from pathlib import Path

from . import backend as backends
from . import views
from .cells import FAMILIES

ROOT = Path(__file__).resolve().parents[2]


class BuildError(RuntimeError):
    pass


def sizing_table(path=None):
    path = Path(path or ROOT / "sizing" / "restore.toml")
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def catalogue():
    return {name: family.DRIVES for name, family in FAMILIES.items()}


def resolve(name, drive):
    if name not in FAMILIES:
        listing = ", ".join(f"{n} (drives {', '.join(map(str, d))})" for n, d in catalogue().items())
        raise BuildError(f"unknown cell '{name}'; the cells are: {listing}")
    family = FAMILIES[name]
    if drive is None:
        drive = family.DRIVES[0]
    if drive not in family.DRIVES:
        raise BuildError(f"cell '{name}' has no drive {drive}; its drives are {', '.join(map(str, family.DRIVES))}")
    return family, drive


def build(name, drive=None, backend=None, sizing=None):
    family, drive = resolve(name, drive)
    drawer = backend if backend is not None else backends.get()
    circuit = family.circuit(drive, sizing or sizing_table())
    layout = family.layout(circuit, drawer)
    return family, circuit, layout


def cell_views(name, drive=None, backend=None):
    family, circuit, layout = build(name, drive, backend)
    return circuit, {
        "gds": layout,
        "spice": circuit.spice(),
        "lef": views.lef(circuit, layout, family),
        "v": views.verilog(circuit, family),
    }


def write_cell(name, drive, directory, backend=None):
    """Write NAME.gds, .spice, .lef and .v into directory; nothing is left on failure."""
    directory = Path(directory)
    if not directory.is_dir():
        raise BuildError(f"output folder '{directory}' does not exist")
    if not os.access(directory, os.W_OK):
        raise BuildError(f"output folder '{directory}' is not writable")
    circuit, made = cell_views(name, drive, backend)
    written = []
    with tempfile.TemporaryDirectory(dir=directory) as scratch:
        for kind, content in made.items():
            path = Path(scratch) / f"{circuit.name}.{kind}"
            if kind == "gds":
                views.gds_library(content).write_gds(str(path))
            else:
                path.write_text(content)
        for kind in made:
            final = directory / f"{circuit.name}.{kind}"
            os.replace(Path(scratch) / f"{circuit.name}.{kind}", final)
            written.append(final)
    return written


def write_all(out, backend=None):
    """The library's views under out/: gds/, cells/, lef/ and verilog/."""
    out = Path(out)
    for sub in ("gds", "cells", "lef"):
        (out / sub).mkdir(parents=True, exist_ok=True)
    paths = []
    for name, family in FAMILIES.items():
        for drive in family.DRIVES:
            circuit, made = cell_views(name, drive, backend)
            gds = out / "gds" / f"{circuit.name}.gds"
            views.gds_library(made["gds"]).write_gds(str(gds))
            (out / "cells" / f"{circuit.name}.spice").write_text(made["spice"])
            (out / "cells" / f"{circuit.name}.v").write_text(made["v"])
            (out / "lef" / f"{circuit.name}.lef").write_text(made["lef"])
            paths.append(gds)
    (out / "lef" / "alduo_site.lef").write_text(views.site_lef())
    return paths
