"""CPL exclusive OR with dual-rail inputs and outputs."""

from ..circuit import Circuit, PREFIX
from ..layout import CellLayout
from .common import GAP, inverter, restore_pair, row

DRIVES = (1,)
FUNCTION = {"X": "A ^ B", "X_N": "!(A ^ B)"}
LEGAL = "(A ^ A_N) & (B ^ B_N)"
SIZED = ("stage",)
PASS_W = 0.65


def circuit(drive, sizing):
    sizes = sizing["cplxor2_dd"]
    c = Circuit(f"{PREFIX}cplxor2_dd_{drive}", ["A", "A_N", "B", "B_N"], ["X", "X_N"])
    # Q carries A ^ B and QN its complement, each through an nfet pair steered by B
    c.add("MPASS1", "nfet_01v8", PASS_W, 0.15, d="Q", g="B_N", s="A")
    c.add("MPASS2", "nfet_01v8", PASS_W, 0.15, d="Q", g="B", s="A_N")
    c.add("MPASS3", "nfet_01v8", PASS_W, 0.15, d="QN", g="B_N", s="A_N")
    c.add("MPASS4", "nfet_01v8", PASS_W, 0.15, d="QN", g="B", s="A")
    restore_pair(c, "MREST", "Q", "QN", sizes)
    inverter(c, "X", "QN", "X", sizes["stage"])
    inverter(c, "XN", "Q", "X_N", sizes["stage"])
    c.restored = ["Q", "QN"]
    return c


def layout(c, backend):
    lay = CellLayout(c.name, 64, backend)
    # Pass chain A | Q | A_N | QN | A in one diffusion, the restoring pair over it
    end = row(lay, c, "n", 3, ["MPASS1", "MPASS2", "MPASS3", "MPASS4"])
    end = max(end, row(lay, c, "p", 5, ["MREST1", "MREST2"]))
    # Each output pfet shares the poly of the nfet below it
    outputs = end + GAP
    row(lay, c, "n", outputs, ["MNX", "MNXN"])
    below = dict(lay.last_chain)
    row(lay, c, "p", outputs, ["MPX", "MPXN"], {"MPX": below["MNX"], "MPXN": below["MNXN"]})
    for net in ("A", "B_N", "A_N", "B"):
        lay.pin(net)
    for net in ("X", "X_N"):
        lay.pin(net, direction="OUTPUT")
    lay.fit()
    lay.draw()
    return lay
