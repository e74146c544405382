"""CPL full adder with single-rail inputs, complemented inside, and dual-rail outputs."""

from ..circuit import Circuit, PREFIX
from ..layout import CellLayout
from . import fa
from .common import GAP, inverter, row

DRIVES = (1,)
FUNCTION = fa.FUNCTION
LEGAL = None
SIZED = ("stage", "inputs")
PASS_W = 0.6     # the router places no wider pass nfets (0.65 um fails)

# Pull-up fingers taller than 0.7 um leave the router too few rows between the bands
# (fa_dd_1 with two fingers of 0.99 um did not route)
PULL_UP_MOST = {"n": 650, "p": 700}


def circuit(drive, sizing):
    sizes = sizing["fa_sd"]
    c = Circuit(f"{PREFIX}fa_sd_{drive}", ["A", "B", "CI"], ["CO", "CO_N", "S", "S_N"])
    for net in ("A", "B", "CI"):
        inverter(c, f"I{net}", net, f"{net}_N", sizes["inputs"])
    fa.core(c, sizes, PASS_W, PULL_UP_MOST)
    c.restored += ["B_N"]      # A_N and CI_N feed only sources and drains
    return c


def layout(c, backend):
    lay = CellLayout(c.name, 64, backend)
    # A_N's inverter sits next to the core, where A_N feeds the half-sum and carry networks
    row(lay, c, "n", 3, ["MNIB", "MNIA"])
    below = lay.last_chain
    end = row(lay, c, "p", 3, ["MPIB", "MPIA"], {f"MP{n[2:]}": p for n, p in below.items()})
    # The carry-in inverter sits beside the carry and sum networks that its output feeds; the core
    # starts on an odd column, as in fa_dd
    core = end + GAP
    fa.place_core(lay, c, core + 1 - core % 2, ("MNICI",))
    for net in c.inputs:
        lay.pin(net)
    for net in c.outputs:
        lay.pin(net, direction="OUTPUT")
    lay.fit()
    lay.draw()
    return lay
