"""CPL exclusive OR with dual-rail inputs and outputs."""

from ..circuit import Circuit, PREFIX
from ..layout import CellLayout
from .common import chain

DRIVES = (1,)
FUNCTION = {"X": "A ^ B", "X_N": "!(A ^ B)"}
LEGAL = "(A ^ A_N) & (B ^ B_N)"


def circuit(drive, sizing):
    restore = sizing["cplxor2_dd"]
    c = Circuit(f"{PREFIX}cplxor2_dd_{drive}", ["A", "A_N", "B", "B_N"], ["X", "X_N"])
    # Q carries A ^ B and QN its complement, each through an nfet pair steered by B
    c.add("MPASS1", "nfet_01v8", 0.65, 0.15, d="Q", g="B_N", s="A")
    c.add("MPASS2", "nfet_01v8", 0.65, 0.15, d="Q", g="B", s="A_N")
    c.add("MPASS3", "nfet_01v8", 0.65, 0.15, d="QN", g="B_N", s="A_N")
    c.add("MPASS4", "nfet_01v8", 0.65, 0.15, d="QN", g="B", s="A")
    c.add("MREST1", "pfet_01v8", restore["w"], restore["l"], d="Q", g="QN", s="VPWR")
    c.add("MREST2", "pfet_01v8", restore["w"], restore["l"], d="QN", g="Q", s="VPWR")
    c.add("MNX", "nfet_01v8", 0.65, 0.15, d="X", g="QN", s="VGND")
    c.add("MPX", "pfet_01v8", 1.0, 0.15, d="X", g="QN", s="VPWR")
    c.add("MNXN", "nfet_01v8", 0.65, 0.15, d="X_N", g="Q", s="VGND")
    c.add("MPXN", "pfet_01v8", 1.0, 0.15, d="X_N", g="Q", s="VPWR")
    c.restored = ["Q", "QN"]
    return c


def layout(c, backend):
    lay = CellLayout(c.name, 11, backend)
    # Pass chain A | Q | A_N | QN | A in one diffusion; each output pair shares its columns
    chain(lay, c, "n", 3, "A", [("MPASS1", "Q"), ("MPASS2", "A_N"), ("MPASS3", "QN"), ("MPASS4", "A")])
    chain(lay, c, "n", 15, "X", [("MNX", "VGND"), ("MNXN", "X_N")])
    chain(lay, c, "p", 5, "Q", [("MREST1", "VPWR"), ("MREST2", "QN")])
    chain(lay, c, "p", 15, "X", [("MPX", "VPWR"), ("MPXN", "X_N")])
    lay.pin("A", (3, 6))
    lay.pin("B_N", (4, 7))
    lay.pin("A_N", (7, 7))
    lay.pin("B", (10, 7))
    lay.pin("X", (15, 7), "OUTPUT")
    lay.pin("X_N", (19, 7), "OUTPUT")
    lay.draw()
    return lay
