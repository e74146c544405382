"""CPL exclusive OR with dual-rail inputs and outputs."""

from ..circuit import Circuit, PREFIX
from ..layout import CellLayout
from .common import GAP, STAGE_L, footed_inverter, restore_pair, row

DRIVES = (1,)
FUNCTION = {"X": "A ^ B", "X_N": "!(A ^ B)"}
LEGAL = "(A ^ A_N) & (B ^ B_N)"
SIZED = ("stage",)
PASS_W = 0.65
SENSE_W = (0.42, 1.68)  # sense inverters, nfet and pfet
LVT = "nfet_01v8_lvt"


def circuit(drive, sizing):
    sizes = sizing["cplxor2_dd"]
    c = Circuit(f"{PREFIX}cplxor2_dd_{drive}", ["A", "A_N", "B", "B_N"], ["X", "X_N"])
    # Q carries A ^ B and QN its complement, each through an nfet pair steered by B
    c.add("MPASS1", LVT, PASS_W, 0.15, d="Q", g="B_N", s="A")
    c.add("MPASS2", LVT, PASS_W, 0.15, d="Q", g="B", s="A_N")
    c.add("MPASS3", LVT, PASS_W, 0.15, d="QN", g="B_N", s="A_N")
    c.add("MPASS4", LVT, PASS_W, 0.15, d="QN", g="B", s="A")
    restore_pair(c, "MREST", "Q", "QN", sizes)

    # An output falls only once the partner pass node has fallen, so a pass node that rises first, to
    # VDD - Vtn ahead of its partner, cannot switch its output alone. The sense pfet is strong, so that a foot
    # opens early in its partner's fall, and the stacks are lvt, so that they conduct with their input still
    # on the plateau; both keep the falling output close to the rising one
    for node, sense in (("Q", "QB"), ("QN", "QNB")):
        c.add(f"MN{sense}", "nfet_01v8", SENSE_W[0], STAGE_L, d=sense, g=node, s="VGND")
        c.add(f"MP{sense}", "pfet_01v8", SENSE_W[1], STAGE_L, d=sense, g=node, s="VPWR")
    footed_inverter(c, "X", "QN", "QB", "X", sizes["stage"], LVT)
    footed_inverter(c, "XN", "Q", "QNB", "X_N", sizes["stage"], LVT)
    c.restored = ["Q", "QN", "QB", "QNB"]
    return c


def layout(c, backend):
    lay = CellLayout(c.name, 64, backend)
    # Pass chain A | Q | A_N | QN | A in one diffusion, the restoring pair over it
    end = row(lay, c, "n", 3, ["MPASS1", "MPASS2", "MPASS3", "MPASS4"])
    top = row(lay, c, "p", 5, ["MREST1", "MREST2"])

    # Output stacks VGND | X stacks | VGND | X_N stacks | VGND, each output pfet taking its gates from the
    # input nfets of its stacks, then the sense inverters QB | Q | rail | QN | QNB
    x_side, xn_side = _stacks(c, "X"), _stacks(c, "XN")
    start = max(end + GAP, top + GAP - 2 * c.device(x_side[0]).fingers)
    end = row(lay, c, "n", start, x_side + xn_side)
    below = dict(lay.last_chain)
    for pfet, side in (("MPX", x_side), ("MPXN", xn_side)):
        inputs = [below[name] for name in side if name.startswith("MN")]
        row(lay, c, "p", min(p.first_col for p in inputs), [pfet], {pfet: inputs})
    row(lay, c, "n", end + GAP, ["MNQB", "MNQNB"])
    below = dict(lay.last_chain)
    row(lay, c, "p", end + GAP, ["MPQB", "MPQNB"], {"MPQB": below["MNQB"], "MPQNB": below["MNQNB"]})
    for net in ("A", "B_N", "A_N", "B"):
        lay.pin(net)
    for net in ("X", "X_N"):
        lay.pin(net, direction="OUTPUT")
    lay.fit()
    lay.draw()
    return lay


def _stacks(c, name):
    """One output's stacks in placing order: foot, input nfet, then for a second finger input nfet, foot,
    so that VGND | foot | input | output | input | foot | VGND."""
    feet = sorted(d.name for d in c.devices if d.name.startswith(f"MF{name}") and d.name[len(name) + 2:].isdigit())
    inputs = sorted(d.name for d in c.devices if d.name.startswith(f"MN{name}") and d.name[len(name) + 2:].isdigit())
    order = [feet[0], inputs[0]]
    if len(feet) == 2:
        order += [inputs[1], feet[1]]
    elif len(feet) > 2:
        raise ValueError(f"{c.name}: {len(feet)} stacks on {name}; the recipe places one or two")
    return order
