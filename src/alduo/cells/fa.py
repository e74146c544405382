"""CPL full adder: a restored half sum H steers the sum and carry pass networks."""

from .common import GAP, inverter, restore_pair, row

FUNCTION = {"S": "A ^ B ^ CI", "S_N": "!(A ^ B ^ CI)",
            "CO": "(A & B) | (A & CI) | (B & CI)", "CO_N": "!((A & B) | (A & CI) | (B & CI))"}


def core(c, sizes, pass_w, pull_up_most):
    # Half sum: H = A ^ B, restored because it drives the gates below
    c.add("MH1", "nfet_01v8", pass_w, 0.15, d="H", g="B_N", s="A")
    c.add("MH2", "nfet_01v8", pass_w, 0.15, d="H", g="B", s="A_N")
    c.add("MH3", "nfet_01v8", pass_w, 0.15, d="H_N", g="B_N", s="A_N")
    c.add("MH4", "nfet_01v8", pass_w, 0.15, d="H_N", g="B", s="A")
    restore_pair(c, "MRH", "H", "H_N", sizes, pull_up_most)
    # Sum: SX = H ^ CI
    c.add("MS1", "nfet_01v8", pass_w, 0.15, d="SX", g="H", s="CI_N")
    c.add("MS2", "nfet_01v8", pass_w, 0.15, d="SX", g="H_N", s="CI")
    c.add("MS3", "nfet_01v8", pass_w, 0.15, d="SX_N", g="H", s="CI")
    c.add("MS4", "nfet_01v8", pass_w, 0.15, d="SX_N", g="H_N", s="CI_N")
    restore_pair(c, "MRS", "SX", "SX_N", sizes, pull_up_most)
    # Carry: KX = H ? CI : A
    c.add("MK1", "nfet_01v8", pass_w, 0.15, d="KX", g="H", s="CI")
    c.add("MK2", "nfet_01v8", pass_w, 0.15, d="KX", g="H_N", s="A")
    c.add("MK3", "nfet_01v8", pass_w, 0.15, d="KX_N", g="H", s="CI_N")
    c.add("MK4", "nfet_01v8", pass_w, 0.15, d="KX_N", g="H_N", s="A_N")
    restore_pair(c, "MRK", "KX", "KX_N", sizes, pull_up_most)
    inverter(c, "S", "SX_N", "S", sizes["stage"])
    inverter(c, "SN", "SX", "S_N", sizes["stage"])
    inverter(c, "CO", "KX_N", "CO", sizes["stage"])
    inverter(c, "CON", "KX", "CO_N", sizes["stage"])
    c.restored = ["H", "H_N", "SX", "SX_N", "KX", "KX_N"]
    c.pass_nodes = []     # every pass node here drives a gate, so none is left unrestored


def place_core(lay, c, col, inverters=()):
    """The adder's devices from column `col`, with the named inverters (nfet names) placed between the
    pass networks and the output stage; returns the last column used."""
    end = row(lay, c, "n", col, ["MH1", "MH2", "MH3", "MH4", "MK2", "MK1", "MS2", "MS1",
                                 "MS3", "MS4", "MK3", "MK4"])
    # Each restoring pfet's drain sits over the diffusion column of its node where it can
    end = max(end, row(lay, c, "p", col, ["MRH1", "MRH2", "MRK1", "MRS1", "MRS2", "MRK2"]))
    # Output pfets, and inverter pfets, share the poly of the nfets below
    stage = [f"MN{name}" for name in ("S", "SN", "CO", "CON")]
    if inverters:
        end = row(lay, c, "n", end + GAP, list(inverters))
        below = lay.last_chain
        row(lay, c, "p", below[inverters[0]].first_col, [f"MP{n[2:]}" for n in inverters],
            {f"MP{n[2:]}": p for n, p in below.items()})
    outputs = end + GAP
    last = row(lay, c, "n", outputs, stage)
    below = lay.last_chain
    row(lay, c, "p", outputs, [f"MP{n[2:]}" for n in stage], {f"MP{n[2:]}": p for n, p in below.items()})
    return last
