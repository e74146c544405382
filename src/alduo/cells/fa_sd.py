"""CPL full adder with single-rail inputs, complemented inside, and dual-rail outputs."""

from ..circuit import Circuit, PREFIX
from ..layout import CellLayout
from . import fa
from .common import chain, inverter

DRIVES = (1,)
FUNCTION = fa.FUNCTION
LEGAL = None
SITES = {1: 30}


def circuit(drive, sizing):
    c = Circuit(f"{PREFIX}fa_sd_{drive}", ["A", "B", "CI"], ["CO", "CO_N", "S", "S_N"])
    for net in ("A", "B", "CI"):
        inverter(c, f"I{net}", net, f"{net}_N")
    fa.core(c, sizing["fa_sd"])
    c.restored += ["B_N"]      # A_N and CI_N feed only sources and drains
    return c


def layout(c, backend):
    drive = int(c.name.rsplit("_", 1)[1])
    lay = CellLayout(c.name, SITES[drive], backend)
    chain(lay, c, "n", 3, "A_N", [("MNIA", "VGND"), ("MNIB", "B_N")])
    below = dict(lay.last_chain)
    chain(lay, c, "n", 10, "CI_N", [("MNICI", "VGND")])
    below.update(lay.last_chain)
    gates = {"MPIA": below["MNIA"], "MPIB": below["MNIB"], "MPICI": below["MNICI"]}
    chain(lay, c, "p", 3, "A_N", [("MPIA", "VPWR"), ("MPIB", "B_N")], gates)
    chain(lay, c, "p", 10, "CI_N", [("MPICI", "VPWR")], gates)
    fa.place_core(lay, c, 17)
    for net, spot in (("A", (3, 7)), ("B", (7, 7)), ("CI", (11, 7)),
                      ("S", (47, 7)), ("S_N", (51, 7)), ("CO", (55, 7)), ("CO_N", (57, 7))):
        lay.pin(net, spot, "OUTPUT" if net in c.outputs else "INPUT")
    lay.draw()
    return lay
