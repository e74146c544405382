"""CPL full adder with dual-rail inputs and outputs."""

from ..circuit import Circuit, PREFIX
from ..layout import CellLayout
from . import fa
from .common import PULL_UP_MOST

DRIVES = (1,)
FUNCTION = fa.FUNCTION
LEGAL = "(A ^ A_N) & (B ^ B_N) & (CI ^ CI_N)"
SIZED = ("stage",)
PASS_W = 0.5


def circuit(drive, sizing):
    c = Circuit(f"{PREFIX}fa_dd_{drive}", ["A", "A_N", "B", "B_N", "CI", "CI_N"], ["CO", "CO_N", "S", "S_N"])
    fa.core(c, sizing["fa_dd"], PASS_W, PULL_UP_MOST)
    return c


def layout(c, backend):
    lay = CellLayout(c.name, 64, backend)
    fa.place_core(lay, c, 5)
    for net in c.inputs:
        lay.pin(net)
    for net in c.outputs:
        lay.pin(net, direction="OUTPUT")
    lay.fit()
    lay.draw()
    return lay
