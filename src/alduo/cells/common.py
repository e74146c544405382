"""Devices and placement helpers shared by the cell recipes."""

from .. import tech
from ..circuit import CircuitError

PULL_UPS = ("pfet_01v8", "pfet_01v8_hvt")
STAGE_L = 0.15

# A wider device is split into fingers, so that the gate contacts keep the rows between the bands
# that today's cells use. These are the widest fingers drawn before the sizing study (nm).
FINGER_MOST = {"n": 650, "p": 1680}
PULL_UP_MOST = {"n": 650, "p": 1000}    # a wider single pull-up leaves no row for its gate contact

GAP = 3     # columns between the last contact of one diffusion and the first of the next


# DEVICES
def fingers(widths, most=None):
    """The least finger count that splits every (kind, width um) on the grid within FINGER_MOST.

    Devices split together share their finger count, so an nfet and a pfet can share their poly.
    Returns the count and each device's finger width in um.
    """
    totals = [(kind, tech.exact_nm(width)) for kind, width in widths]
    for count in range(1, 9):
        split = [total // count for _, total in totals]
        if all(total % (count * tech.GRID) == 0 and tech.MIN_W <= part <= (most or FINGER_MOST)[kind]
               for (kind, total), part in zip(totals, split)):
            return count, [tech.um(part) for part in split]
    described = ", ".join(f"{kind}fet {width} um" for kind, width in widths)
    raise CircuitError(f"{described}: no finger count gives fingers of {tech.MIN_W / 1000:g} um to "
                       f"{', '.join(f'{tech.um(w):g} um ({k})' for k, w in FINGER_MOST.items())} "
                       f"on the {tech.GRID} nm grid")


def restore_pair(circuit, prefix, node, node_n, sizes, most=PULL_UP_MOST):
    """Cross-coupled restoring pfets on a complementary pair of pass nodes, in fingers within `most`."""
    count, (width,) = fingers([("p", sizes["w"])], most)
    for suffix, drain, gate in (("1", node, node_n), ("2", node_n, node)):
        circuit.add(f"{prefix}{suffix}", sizes["model"], width, sizes["l"], d=drain, g=gate, s="VPWR",
                    fingers=count)


def inverter(circuit, name, inp, out, widths):
    """A static inverter from a table of wn and wp, its two devices split alike."""
    count, (wn, wp) = fingers([("n", widths["wn"]), ("p", widths["wp"])])
    circuit.add(f"MN{name}", "nfet_01v8", wn, STAGE_L, d=out, g=inp, s="VGND", fingers=count)
    circuit.add(f"MP{name}", "pfet_01v8", wp, STAGE_L, d=out, g=inp, s="VPWR", fingers=count)


# PLACEMENT
def chain(lay, circuit, band, first_col, start_net, steps, gates_from=None):
    """Place devices in one diffusion: each step is (device name, net on its far side).

    A device of even fingers ends on the net it starts from. With gates_from (device name to placed
    nfet), a pfet takes its gate from the nfet below it.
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
        if dev.fingers % 2:
            near = far
    lay.last_chain = placed_all
    return col


def row(lay, circuit, band, first_col, names, gates_from=None):
    """Place devices left to right, each sharing a diffusion column with the one before where they
    have a net in common, and in a diffusion of its own after a gap where they have not.

    Returns the last column used; lay.last_chain maps every name to its placed device.
    """
    devices = [circuit.device(name) for name in names]
    placed_all = {}
    col, near = first_col, None
    for k, dev in enumerate(devices):
        ends = (dev.s, dev.d)
        following = devices[k + 1] if k + 1 < len(devices) else None
        if near not in ends:
            if near is not None:
                col += GAP
            near = _start(dev, following)
        far = dev.d if near == dev.s else dev.s
        chain(lay, circuit, band, col, near, [(dev.name, far)], gates_from)
        placed_all.update(lay.last_chain)
        col = lay.last_chain[dev.name].sd_cols[-1]
        if dev.fingers % 2:
            near = far
    lay.last_chain = placed_all
    return col


def _start(dev, following):
    """The net to start a new diffusion with, so that its far end meets the next device."""
    shared = set((following.s, following.d)) if following else set()
    for net in (dev.s, dev.d):
        end = net if dev.fingers % 2 == 0 else (dev.d if net == dev.s else dev.s)
        if end in shared:
            return net
    return dev.s if dev.fingers % 2 == 0 else dev.d
