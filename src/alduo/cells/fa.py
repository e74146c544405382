"""CPL full adder: a restored half sum H steers the sum and carry pass networks."""

from .common import chain, inverter, restore_pair

FUNCTION = {"S": "A ^ B ^ CI", "S_N": "!(A ^ B ^ CI)",
            "CO": "(A & B) | (A & CI) | (B & CI)", "CO_N": "!((A & B) | (A & CI) | (B & CI))"}
PASS_W = 0.42


def core(c, restore):
    # Half sum: H = A ^ B, restored because it drives the gates below
    c.add("MH1", "nfet_01v8", PASS_W, 0.15, d="H", g="B_N", s="A")
    c.add("MH2", "nfet_01v8", PASS_W, 0.15, d="H", g="B", s="A_N")
    c.add("MH3", "nfet_01v8", PASS_W, 0.15, d="H_N", g="B_N", s="A_N")
    c.add("MH4", "nfet_01v8", PASS_W, 0.15, d="H_N", g="B", s="A")
    restore_pair(c, "MRH", "H", "H_N", restore)
    # Sum: SX = H ^ CI
    c.add("MS1", "nfet_01v8", PASS_W, 0.15, d="SX", g="H", s="CI_N")
    c.add("MS2", "nfet_01v8", PASS_W, 0.15, d="SX", g="H_N", s="CI")
    c.add("MS3", "nfet_01v8", PASS_W, 0.15, d="SX_N", g="H", s="CI")
    c.add("MS4", "nfet_01v8", PASS_W, 0.15, d="SX_N", g="H_N", s="CI_N")
    restore_pair(c, "MRS", "SX", "SX_N", restore)
    # Carry: KX = H ? CI : A
    c.add("MK1", "nfet_01v8", PASS_W, 0.15, d="KX", g="H", s="CI")
    c.add("MK2", "nfet_01v8", PASS_W, 0.15, d="KX", g="H_N", s="A")
    c.add("MK3", "nfet_01v8", PASS_W, 0.15, d="KX_N", g="H", s="CI_N")
    c.add("MK4", "nfet_01v8", PASS_W, 0.15, d="KX_N", g="H_N", s="A_N")
    restore_pair(c, "MRK", "KX", "KX_N", restore)
    inverter(c, "S", "SX_N", "S")
    inverter(c, "SN", "SX", "S_N")
    inverter(c, "CO", "KX_N", "CO")
    inverter(c, "CON", "KX", "CO_N")
    c.restored = ["H", "H_N", "SX", "SX_N", "KX", "KX_N"]
    c.pass_nodes = []     # every pass node here drives a gate, so none is left unrestored


def place_core(lay, c, col):
    """The adder's devices from column `col`; returns the last column used."""
    end = chain(lay, c, "n", col, "A", [("MH1", "H"), ("MH2", "A_N"), ("MH3", "H_N"), ("MH4", "A"),
                                         ("MK2", "KX"), ("MK1", "CI"), ("MS2", "SX"), ("MS1", "CI_N")])
    end = chain(lay, c, "n", end + 3, "CI", [("MS3", "SX_N"), ("MS4", "CI_N"), ("MK3", "KX_N"), ("MK4", "A_N")])
    outputs = end + 3
    end = chain(lay, c, "n", outputs, "S", [("MNS", "VGND"), ("MNSN", "S_N")])
    below = dict(lay.last_chain)
    last = chain(lay, c, "n", end + 3, "CO", [("MNCO", "VGND"), ("MNCON", "CO_N")])
    below.update(lay.last_chain)
    # Restoring pairs sit over the diffusion that feeds them
    chain(lay, c, "p", col + 2, "H", [("MRH1", "VPWR"), ("MRH2", "H_N")])
    chain(lay, c, "p", col + 9, "KX", [("MRK1", "VPWR"), ("MRK2", "KX_N")])
    chain(lay, c, "p", col + 16, "SX", [("MRS1", "VPWR"), ("MRS2", "SX_N")])
    # Output pfets share the poly of the nfets below
    gates = {"MPS": below["MNS"], "MPSN": below["MNSN"], "MPCO": below["MNCO"], "MPCON": below["MNCON"]}
    end = chain(lay, c, "p", outputs, "S", [("MPS", "VPWR"), ("MPSN", "S_N")], gates)
    chain(lay, c, "p", end + 3, "CO", [("MPCO", "VPWR"), ("MPCON", "CO_N")], gates)
    return last
