"""ngspice decks of many cell instances, their runs and their binary raw files."""

import os
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
SPICEINIT = ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1", "set rndseed=1"]
OPTIONS = ".option klu method=gear reltol=1e-4 trtol=1"
SWITCH_MODEL = ".model alduo_loadsw sw vt=0.5 vh=0.1 ron=1 roff=1e12"
SWITCH_S = 10e-12
MAX_STEP = "100p"         # the time step stays adaptive; this only caps it in quiet stretches


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Instance:
    """One copy of the cell with its own sources: rail waveforms as PWL points, a load on every output."""
    cell: str
    ports: list
    waves: dict                 # input rail -> [(t, v), ...]
    loads: list                 # (from s, F) on every output, each until the next one starts
    outputs: list
    tag: object = None
    nodes: dict = field(default_factory=dict)


def _loads(name, node, loads):
    """A capacitor on node, or a bank of them switched in turn.

    Each capacitor that is switched out is held at the node's voltage by a buffered copy, so
    switching it in moves no charge; the switches change state in quiet time only.
    """
    if len(loads) == 1:
        return [f"cl{name} {node} 0 {loads[0][1]:.6g}"]
    lines = []
    edges = [start for start, _ in loads[1:]]
    for j, (start, value) in enumerate(loads):
        stop = edges[j] if j < len(edges) else None
        on = [(0, 1.0 if start == 0 else 0.0)]
        if start > 0:
            on += [(start - SWITCH_S, 0.0), (start, 1.0)]
        if stop is not None:
            on += [(stop - SWITCH_S, 1.0), (stop, 0.0)]
        off = [(t, 1.0 - v) for t, v in on]
        lines += [f"vls{name}_{j} ls{name}_{j} 0 {pwl(on)}", f"vlh{name}_{j} lh{name}_{j} 0 {pwl(off)}",
                  f"cl{name}_{j} lm{name}_{j} 0 {value:.6g}",
                  f"sl{name}_{j} {node} lm{name}_{j} ls{name}_{j} 0 alduo_loadsw",
                  f"el{name}_{j} lp{name}_{j} 0 {node} 0 1",
                  f"sh{name}_{j} lp{name}_{j} lm{name}_{j} lh{name}_{j} 0 alduo_loadsw"]
    return lines


def pwl(points):
    # Times keep 12 digits: a walk runs for microseconds, and 6 would move its edges by picoseconds
    return "pwl(" + " ".join(f"{t:.12g} {v:.6g}" for t, v in points) + ")"


def deck(title, netlists, corner, instances, stop, gmin=None):
    lines = [f"* {title}", f".lib {MODELS} {corner.process}"]
    lines += [f".include {Path(netlist).resolve()}" for netlist in netlists]
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", OPTIONS, SWITCH_MODEL]
    if gmin is not None:
        lines.append(f".option gmin={gmin:g}")
    saves = []
    for k, inst in enumerate(instances):
        node = {p: f"k{k}_{p.lower()}" for p in inst.ports}
        node["VGND"] = node["VNB"] = "0"
        inst.nodes = node
        lines.append(f"x{k} {' '.join(node[p] for p in inst.ports)} {inst.cell}")
        lines.append(f"vpwr{k} {node['VPWR']} 0 {corner.vdd:g}")
        lines.append(f"vpb{k} {node['VPB']} 0 {corner.vdd:g}")
        saves += [f"i(vpwr{k})", f"i(vpb{k})"]
        for rail, points in inst.waves.items():
            lines.append(f"vin{k}_{rail.lower()} {node[rail]} 0 {pwl(points)}")
            saves += [f"v({node[rail]})", f"i(vin{k}_{rail.lower()})"]
        for out in inst.outputs:
            lines += _loads(f"{k}_{out.lower()}", node[out], inst.loads)
            saves.append(f"v({node[out]})")
    lines += [".control", "set filetype=binary", f"save {' '.join(saves)}",
              f"tran 10p {stop:.12g} 0 {MAX_STEP}", "write out.raw", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def op_deck(title, netlists, corner, instances, gmin=None):
    text = deck(title, netlists, corner, instances, 1e-9, gmin)
    return text.replace("tran 10p 1e-09 0 100p", "op")


def run(folder, text):
    """Run one deck in its own folder; returns the raw vectors and the CPU seconds used."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / "deck.sp").write_text(text)
    raw = folder / "out.raw"
    if raw.exists():
        raw.unlink()
    with open(folder / "ngspice.log", "w") as log:
        proc = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(proc.pid, 0)
    proc.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text = (folder / "ngspice.log").read_text(errors="replace")
    if proc.returncode != 0 or not raw.exists():
        tail = "\n".join(text.splitlines()[-8:])
        raise SimulationError(f"ngspice failed in {folder} (exit {proc.returncode}):\n{tail}")
    errors = [line for line in text.splitlines() if line.lower().startswith("error")]
    if errors:
        raise SimulationError(f"ngspice reported errors in {folder}: {errors[:3]}")
    return read_raw(raw), cpu


def read_raw(path):
    """Vectors of an ngspice binary raw file, by lower-case name."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path} is not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    count = points = None
    names = []
    reading = False
    for line in header:
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise SimulationError(f"{path} holds complex data")
        elif line.startswith("Variables:"):
            reading = True
        elif reading and line.strip():
            names.append(line.split()[1].lower())
    if count is None or points is None or len(names) != count:
        raise SimulationError(f"{path} has a garbled header")
    body = np.frombuffer(data[marker + len(b"Binary:\n"):], dtype="<f8")
    if body.size != count * points:
        raise SimulationError(f"{path} holds {body.size} values, not {count} x {points}")
    columns = body.reshape(points, count).T.copy()     # contiguous vectors keep np.interp from copying
    return {name: columns[k] for k, name in enumerate(names)}
