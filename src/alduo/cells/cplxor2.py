"""CPL exclusive OR with dual-rail inputs and outputs."""

from ..circuit import Circuit, PREFIX
from ..layout import CellLayout
from .common import inverter, restore_pair, row

DRIVES = (1,)
FUNCTION = {"X": "A ^ B", "X_N": "!(A ^ B)"}
LEGAL = "(A ^ A_N) & (B ^ B_N)"
SIZED = ("stage",)
PASS_W = 0.65
PASS = "nfet_01v8_lvt"
KEEPER = (0.42, 0.35)   # nfet W and L (um) of each pass node's keeper


def circuit(drive, sizing):
    sizes = sizing["cplxor2_dd"]
    c = Circuit(f"{PREFIX}cplxor2_dd_{drive}", ["A", "A_N", "B", "B_N"], ["X", "X_N"])
    # Q carries A ^ B and QN its complement, each through an nfet pair steered by B
    c.add("MPASS1", PASS, PASS_W, 0.15, d="Q", g="B_N", s="A")
    c.add("MPASS2", PASS, PASS_W, 0.15, d="Q", g="B", s="A_N")
    c.add("MPASS3", PASS, PASS_W, 0.15, d="QN", g="B_N", s="A_N")
    c.add("MPASS4", PASS, PASS_W, 0.15, d="QN", g="B", s="A")
    restore_pair(c, "MREST", "Q", "QN", sizes)
    # Each pass node is held low while its partner is high, so a node that a leading rising rail lifts
    # towards VDD - Vtn stays below the output inverter's threshold until the partner node falls
    w, l = KEEPER
    c.add("MKEEP1", "nfet_01v8", w, l, d="Q", g="QN", s="VGND")
    c.add("MKEEP2", "nfet_01v8", w, l, d="QN", g="Q", s="VGND")
    inverter(c, "X", "QN", "X", sizes["stage"])
    inverter(c, "XN", "Q", "X_N", sizes["stage"])
    c.restored = ["Q", "QN"]
    return c


def layout(c, backend):
    lay = CellLayout(c.name, 64, backend)
    # One diffusion Q | A | QN | A_N | Q | keeper | VGND | X stage | VGND | X_N stage | VGND | keeper | QN
    row(lay, c, "n", 3, ["MPASS1", "MPASS4", "MPASS3", "MPASS2", "MKEEP1", "MNX", "MNXN", "MKEEP2"])
    below = dict(lay.last_chain)
    # The restoring pair ends on the VPWR column where the output pfets begin, each over its nfet
    first = below["MNX"].sd_cols[0] - 2 * sum(c.device(n).fingers for n in ("MREST1", "MREST2"))
    row(lay, c, "p", first, ["MREST1", "MREST2", "MPX", "MPXN"], {"MPX": below["MNX"], "MPXN": below["MNXN"]})
    for net in ("A", "B_N", "A_N", "B"):
        lay.pin(net)
    for net in ("X", "X_N"):
        lay.pin(net, direction="OUTPUT")
    lay.fit()
    lay.draw()
    return lay
