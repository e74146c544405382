"""Two-stage buffer that drives the Booth select lines across a row."""

from ..circuit import Circuit, PREFIX
from ..layout import CellLayout
from .common import chain

DRIVES = (8,)
FUNCTION = {"X": "A"}
LEGAL = None

# The first stage leans to its pfet, so that XB restores inside the window after a 1.5 ns falling
# input at ss and -40 C (with 0.9/1.4 um, 55 of 100 spread instances were good there). Its taller pfet
# cannot share a diffusion column with the output stage's, so the two stages stand apart.
STAGES = {8: {"in": (2, 0.65, 2.0), "out": (6, 0.9, 1.4), "sites": 12}}


def circuit(drive, sizing):
    c = Circuit(f"{PREFIX}buf_{drive}", ["A"], ["X"])
    fin, wn_in, wp_in = STAGES[drive]["in"]
    fout, wn_out, wp_out = STAGES[drive]["out"]
    c.add("MN1", "nfet_01v8", wn_in, 0.15, d="XB", g="A", s="VGND", fingers=fin)
    c.add("MP1", "pfet_01v8", wp_in, 0.15, d="XB", g="A", s="VPWR", fingers=fin)
    c.add("MN2", "nfet_01v8", wn_out, 0.15, d="X", g="XB", s="VGND", fingers=fout)
    c.add("MP2", "pfet_01v8", wp_out, 0.15, d="X", g="XB", s="VPWR", fingers=fout)
    c.restored = ["XB"]
    return c


def layout(c, backend):
    drive = int(c.name.rsplit("_", 1)[1])
    lay = CellLayout(c.name, STAGES[drive]["sites"], backend)
    chain(lay, c, "n", 2, "VGND", [("MN1", "XB")])
    chain(lay, c, "p", 2, "VPWR", [("MP1", "XB")])
    chain(lay, c, "n", 9, "VGND", [("MN2", "X")])
    chain(lay, c, "p", 9, "VPWR", [("MP2", "X")])
    lay.pin("A", (1, 6))
    lay.pin("X", (21, 6), "OUTPUT")
    lay.draw()
    return lay
