"""Placement helpers shared by the cell recipes."""


def chain(lay, circuit, band, first_col, start_net, steps, gates_from=None):
    """Place devices in one diffusion: each step is (device name, net on its far side).

    With gates_from (device name to placed nfet), a pfet takes its gate from the nfet below it.
    """
    col, near = first_col, start_net
    placed_all = {}
    for name, far in steps:
        dev = circuit.device(name)
        if {near, far} != {dev.s, dev.d}:
            raise ValueError(f"{name}: placed between {near} and {far}, drawn between {dev.s} and {dev.d}")
        below = (gates_from or {}).get(name)
        placed = lay.fet(name, dev.model, dev.w, dev.l, dev.fingers, band, col, far, dev.g, near, gate_of=below)
        placed_all[name] = placed
        col = placed.sd_cols[-1]
        near = far
    lay.last_chain = placed_all
    return col


def restore_pair(circuit, prefix, node, node_n, sizes):
    """Cross-coupled restoring pfets on a complementary pair of pass nodes."""
    circuit.add(f"{prefix}1", "pfet_01v8", sizes["w"], sizes["l"], d=node, g=node_n, s="VPWR")
    circuit.add(f"{prefix}2", "pfet_01v8", sizes["w"], sizes["l"], d=node_n, g=node, s="VPWR")


def inverter(circuit, name, inp, out, wn=0.65, wp=0.84):
    circuit.add(f"MN{name}", "nfet_01v8", wn, 0.15, d=out, g=inp, s="VGND")
    circuit.add(f"MP{name}", "pfet_01v8", wp, 0.15, d=out, g=inp, s="VPWR")
