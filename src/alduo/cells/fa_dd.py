"""CPL full adder with dual-rail inputs and outputs."""

from ..circuit import Circuit, PREFIX
from ..layout import CellLayout
from . import fa

DRIVES = (1,)
FUNCTION = fa.FUNCTION
LEGAL = "(A ^ A_N) & (B ^ B_N) & (CI ^ CI_N)"
SITES = {1: 23}


def circuit(drive, sizing):
    c = Circuit(f"{PREFIX}fa_dd_{drive}", ["A", "A_N", "B", "B_N", "CI", "CI_N"], ["CO", "CO_N", "S", "S_N"])
    fa.core(c, sizing["fa_dd"])
    return c


def layout(c, backend):
    drive = int(c.name.rsplit("_", 1)[1])
    lay = CellLayout(c.name, SITES[drive], backend)
    fa.place_core(lay, c, 3)
    for net, spot in (("A", (3, 7)), ("A_N", (7, 7)), ("B", (5, 7)), ("B_N", (9, 7)), ("CI", (15, 7)),
                      ("CI_N", (19, 7)), ("S", (33, 7)), ("S_N", (37, 7)), ("CO", (41, 7)), ("CO_N", (43, 7))):
        lay.pin(net, spot, "OUTPUT" if net in c.outputs else "INPUT")
    lay.draw()
    return lay
