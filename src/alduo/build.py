"""Build one cell, or every cell, into its views."""

import os
import shutil
import tempfile
import tomllib
from pathlib import Path

import gdstk

from . import backend as backends
from . import tech, views
from .cells import FAMILIES
from .cells.common import PULL_UPS
from .prims import PrimitiveError, length_nm

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]


class BuildError(RuntimeError):
    pass


def default_sizing_path():
    """The repository's sizing/restore.toml in a checkout, else the copy packaged in the wheel."""
    if HERE.parent.name == "src" and (ROOT / "pyproject.toml").is_file():
        return ROOT / "sizing" / "restore.toml"
    return HERE / "sizing" / "restore.toml"


def sizing_table(path=None):
    """The sizing table, refused on the first family or key that a recipe cannot draw from."""
    path = Path(path or default_sizing_path())
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BuildError(f"sizing table '{path}' cannot be read: {error}") from error
    for name, family in FAMILIES.items():
        if hasattr(family, "SIZED"):
            problem = _sizing_problem(table, name, family.SIZED)
            if problem:
                raise BuildError(f"sizing table '{path}': {problem}")
    return table


def _sizing_problem(table, name, pairs):
    """What keeps the family's rows from being drawn, or None.

    Keys other than these stay free for the sizing study; the inverter pairs take exactly wn and wp.
    """
    rows = table.get(name)
    if not isinstance(rows, dict):
        return f"[{name}] is missing"
    for key in ("model", "w", "l") + pairs:
        if key not in rows:
            return f"{name}.{key} is missing"
    if rows["model"] not in PULL_UPS:
        return f"{name}.model {rows['model']!r} is no pull-up flavour ({', '.join(PULL_UPS)})"
    sizes = [("w", rows["w"], tech.MIN_W, "width"), ("l", rows["l"], tech.MIN_L, "length")]
    for pair in pairs:
        widths = rows[pair]
        if not isinstance(widths, dict):
            return f"{name}.{pair} is not a table of wn and wp"
        unknown = sorted(set(widths) - {"wn", "wp"})
        if unknown:
            return f"{name}.{pair}.{unknown[0]} is not wn or wp"
        for key in ("wn", "wp"):
            if key not in widths:
                return f"{name}.{pair}.{key} is missing"
            sizes.append((f"{pair}.{key}", widths[key], tech.MIN_W, "width"))
    for key, value, least, what in sizes:
        try:
            length_nm(value, f"{name}.{key}", least, f"the kit's least {what}")
        except PrimitiveError as error:
            return str(error)
    return None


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
    circuit.check_levels()
    layout = family.layout(circuit, drawer)
    return family, circuit, layout


def cell_views(name, drive=None, backend=None):
    family, circuit, layout = build(name, drive, backend)
    return circuit, {
        "gds": views.gds_library(layout),
        "spice": circuit.spice(),
        "lef": views.lef(circuit, layout, family),
        "v": views.verilog(circuit, family),
    }


# OUTPUT FOLDER
def _missing_folders(directory):
    """The folders to make for directory, innermost first; refuses a path that cannot be made or written."""
    missing = []
    probe = directory
    try:
        while not probe.exists():
            missing.append(probe)
            probe = probe.parent
        usable = probe.is_dir() and os.access(probe, os.W_OK | os.X_OK)
    except OSError as error:
        raise BuildError(f"output folder '{directory}' cannot be made: {error.strerror}") from error
    if not probe.is_dir():
        raise BuildError(f"output folder '{directory}' cannot be made: '{probe}' is a file")
    if not usable:
        raise BuildError(f"output folder '{directory}' cannot be written: '{probe}' is not writable")
    return missing


def _make_folder(directory):
    """Create directory and its missing parents; returns the folders made, outermost first."""
    created = []
    try:
        for folder in reversed(_missing_folders(directory)):
            folder.mkdir()
            created.append(folder)
    except OSError as error:
        _remove(created)
        raise BuildError(f"output folder '{directory}' cannot be made: {error.strerror}") from error
    return created


def _remove(created):
    if created:
        shutil.rmtree(created[0], ignore_errors=True)


def _write(directory, files):
    """Write files, a map from a path under directory to its text or gdstk library.

    Every file is written into a scratch folder inside directory and moved into place only when all
    are written, so a failure while writing leaves no file in directory. A folder that this call
    made is removed again on any failure.
    """
    directory = Path(directory)
    created = _make_folder(directory)
    try:
        with tempfile.TemporaryDirectory(dir=directory, prefix=".alduo-") as scratch:
            for relative, content in files.items():
                path = Path(scratch) / relative
                path.parent.mkdir(parents=True, exist_ok=True)
                if isinstance(content, gdstk.Library):
                    content.write_gds(str(path))
                else:
                    path.write_text(content)
            written = []
            for relative in files:
                final = directory / relative
                final.parent.mkdir(parents=True, exist_ok=True)
                os.replace(Path(scratch) / relative, final)
                written.append(final)
    except OSError as error:
        _remove(created)
        raise BuildError(f"cannot write into output folder '{directory}': {error}") from error
    except BaseException:
        _remove(created)
        raise
    return written


# CELL AND LIBRARY
def write_cell(name, drive, directory, backend=None):
    """Write NAME.gds, .spice, .lef and .v into directory, which is made if missing."""
    _missing_folders(Path(directory))
    circuit, made = cell_views(name, drive, backend)
    return _write(directory, {f"{circuit.name}.{kind}": content for kind, content in made.items()})


def write_all(out, backend=None):
    """Write every cell under out/: gds/NAME.gds, cells/NAME.spice and .v, lef/NAME.lef and the site LEF.

    The file out/backend names the back-end that drew the cells.
    """
    _missing_folders(Path(out))
    drawer = backend if backend is not None else backends.get()
    files = {}
    for name, family in FAMILIES.items():
        for drive in family.DRIVES:
            circuit, made = cell_views(name, drive, drawer)
            files[f"gds/{circuit.name}.gds"] = made["gds"]
            files[f"cells/{circuit.name}.spice"] = made["spice"]
            files[f"cells/{circuit.name}.v"] = made["v"]
            files[f"lef/{circuit.name}.lef"] = made["lef"]
    files["lef/alduo_site.lef"] = views.site_lef()
    files["backend"] = f"{drawer.name}\n"
    return _write(out, files)
