"""Arrays of the primitives for signoff/prims.toml, and their schematics from the same descriptions."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from . import backend as backends
from . import tech, views
from .geometry import Label, Rect, Shapes
from .prims import FingeredFet, PrimitiveError, ViaStack, WellTap, abutment_box

PREFIX = "prim_"
FET_MODELS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_hvt")

# SIZES
ARRAY_FETS = {"2x2": (0.42, 0.15, 2), "row8": (0.425, 0.155, 2)}     # w, l, fingers
SWEEP_W = (0.42, 0.425, 1.0, 2.0)
SWEEP_L = (0.15, 0.155, 0.5)
SWEEP_FINGERS = (1, 2, 3, 4)
TAP = (0.17, 0.69)
VIA_STACKS = {"li1_met1": ("li1", "met1"), "li1_met2": ("li1", "met2")}
SHAPES = {"2x2": (2, 2), "row8": (1, 8)}      # rows, columns

LABEL = {"li1": "li1.label", "met1": "met1.label", "met2": "met2.label"}


class ArrayError(RuntimeError):
    pass


@dataclass
class Unit:
    primitive: str          # fet, tap or via
    params: dict
    nets: dict              # terminal to net
    row: int = 0
    col: int = 0
    flip: bool = False      # mirrored top to bottom, so that its wiring leaves upwards


@dataclass
class Array:
    name: str
    units: list
    abut: bool              # primitives edge to edge on their abutment boxes, else one slot a unit
    body: str = None        # VNB or VPB where the array has devices or taps
    well: bool = False      # one nwell over everything
    tap: Unit = None        # the body tap of an abutted array, left of it


# DESCRIPTIONS
def body_of(model):
    return "VNB" if tech.MODELS[model]["kind"] == "n" else "VPB"


def tap_kind(model):
    """The tap that ties the model's body: p+ in the substrate under an nfet, n+ in the nwell of a pfet."""
    return "p" if tech.MODELS[model]["kind"] == "n" else "n"


def fet_unit(index, model, w, l, fingers, row, col, flip=False):
    nets = {"S": f"S{index}", "D": f"D{index}", "G": f"G{index}", "B": body_of(model)}
    return Unit("fet", {"model": model, "w": w, "l": l, "fingers": fingers}, nets, row, col, flip)


def tap_unit(kind, row=0, col=0):
    w, h = TAP
    return Unit("tap", {"kind": kind, "w": w, "h": h}, {"T": "VNB" if kind == "p" else "VPB"}, row, col)


def fet_array(model, shape):
    rows, cols = SHAPES[shape]
    w, l, fingers = ARRAY_FETS[shape]
    units = [fet_unit(r * cols + c, model, w, l, fingers, r, c, flip=r > 0)
             for r in range(rows) for c in range(cols)]
    well = tech.MODELS[model]["kind"] == "p"
    return Array(f"{PREFIX}{model}_{shape}", units, True, body_of(model), well, tap_unit(tap_kind(model)))


def tap_array(kind, shape):
    rows, cols = SHAPES[shape]
    units = [tap_unit(kind, r, c) for r in range(rows) for c in range(cols)]
    return Array(f"{PREFIX}{kind}tap_{shape}", units, True, units[0].nets["T"], kind == "n")


def via_array(stack, shape):
    rows, cols = SHAPES[shape]
    bottom, top = VIA_STACKS[stack]
    units = [Unit("via", {"bottom": bottom, "top": top, "columns": 1, "rows": 1}, {"P": f"P{r * cols + c}"}, r, c)
             for r in range(rows) for c in range(cols)]
    return Array(f"{PREFIX}via_{stack}_{shape}", units, True)


def sweep(model):
    """Every width, length and finger count of the sweep: a row for each width.

    A tap column stands before each length's group of devices and at the row's end, so that no
    diffusion is further from a tap than the latch-up rules allow (LU.2, LU.3).
    """
    units, taps = [], []
    for row, w in enumerate(SWEEP_W):
        col = 0
        for l in SWEEP_L:
            taps.append(tap_unit(tap_kind(model), row, col))
            col += 1
            for fingers in SWEEP_FINGERS:
                units.append(fet_unit(len(units), model, w, l, fingers, row, col))
                col += 1
        taps.append(tap_unit(tap_kind(model), row, col))
    return Array(f"{PREFIX}sweep_{model}", units + taps, False, body_of(model), tech.MODELS[model]["kind"] == "p")


def hvt_beside_svt():
    """A standard-Vt pfet with hvt pfets beside it and above it, in one nwell."""
    w, l, fingers = ARRAY_FETS["2x2"]
    units = [fet_unit(0, "pfet_01v8", w, l, fingers, 0, 0),
             fet_unit(1, "pfet_01v8_hvt", w, l, fingers, 0, 1),
             fet_unit(2, "pfet_01v8_hvt", w, l, fingers, 1, 0, flip=True),
             fet_unit(3, "pfet_01v8_hvt", w, l, fingers, 1, 1, flip=True)]
    return Array(f"{PREFIX}pfet_hvt_beside_svt", units, True, "VPB", True, tap_unit("n"))


def catalogue():
    arrays = []
    for model in FET_MODELS:
        arrays += [fet_array(model, shape) for shape in SHAPES]
    for kind in ("p", "n"):
        arrays += [tap_array(kind, shape) for shape in SHAPES]
    for stack in VIA_STACKS:
        arrays += [via_array(stack, shape) for shape in SHAPES]
    arrays += [sweep(model) for model in FET_MODELS]
    arrays.append(hvt_beside_svt())
    return arrays


# SCHEMATIC
def ports(array):
    """Every net of the array, in the order of its units, then the body."""
    names = []
    for unit in array.units + ([array.tap] if array.tap else []):
        for net in unit.nets.values():
            if net not in names and net != array.body:
                names.append(net)
    if array.body is not None:
        names.append(array.body)
    return names


def schematic(array):
    """The netlist of the description alone; nothing here is read from a drawing."""
    lines = ["* Generated by python -m alduo.arrays (src/alduo/arrays.py); edit the descriptions there, "
             "not this file",
             f".subckt {array.name} {' '.join(ports(array))}"]
    devices = [u for u in array.units if u.primitive == "fet"]
    for index, unit in enumerate(devices):
        p, n = unit.params, unit.nets
        for k in range(p["fingers"]):
            suffix = f"_{k}" if p["fingers"] > 1 else ""
            lines.append(f"XM{index}{suffix} {n['D']} {n['G']} {n['S']} {n['B']} "
                         f"sky130_fd_pr__{p['model']} w={p['w']:g} l={p['l']:g}")
    lines.append(f".ends {array.name}")
    return "\n".join(lines) + "\n"


# LAYOUT
def _flipped(shapes, box):
    """Mirrored top to bottom about the box's centre line, which keeps the box in place."""
    out = Shapes()
    out.rects = [Rect(r.layer, r.x0, box.y0 + box.y1 - r.y1, r.x1, box.y0 + box.y1 - r.y0) for r in shapes.rects]
    out.labels = [Label(b.layer, b.text, b.x, box.y0 + box.y1 - b.y) for b in shapes.labels]
    return out


def _label(shapes, layer, net, rect):
    shapes.labels.append(Label(LABEL[layer], net, (rect.x0 + rect.x1) // 2, (rect.y0 + rect.y1) // 2))


def _fet_wiring(fet, nets, box, drawer):
    """Sources joined and the gate contacted below the device, drains joined above it.

    Returns the shapes; only a device with more than one drain column draws anything above.
    """
    rules = tech.RULES
    out = Shapes()
    space, width = rules["li.3"], rules["li.1"]
    strips = {"S": fet.ports["S"], "D": fet.ports["D"]}
    low = min(r.y0 for rects in strips.values() for r in rects)
    high = max(r.y1 for rects in strips.values() for r in rects)

    # SOURCE AND DRAIN STRAPS
    for terminal, rects in strips.items():
        if len(rects) == 1:
            _label(out, "li1", nets[terminal], rects[0])
            continue
        if terminal == "S":
            bar = Rect("li1", rects[0].x0, low - space - width, rects[-1].x1, low - space)
            out.rects += [Rect("li1", r.x0, bar.y0, r.x1, r.y0) for r in rects]
            low = bar.y0
        else:
            bar = Rect("li1", rects[0].x0, high + space, rects[-1].x1, high + space + width)
            out.rects += [Rect("li1", r.x0, r.y1, r.x1, bar.y1) for r in rects]
        out.add(bar)
        _label(out, "li1", nets[terminal], bar)

    # GATE CONTACT
    # The contact keeps licon.14 from the diffusion, li.3 from the source strap, and licon.9 from
    # the implant, which fills the abutment box.
    pad_half = rules["licon.1"] // 2 + rules["licon.8a"]
    cut_half = rules["licon.1"] // 2
    y = min(-rules["licon.14"] - cut_half, low - space - pad_half, box.y0 - rules["licon.9"] - cut_half)
    y -= y % tech.GRID
    x = (fet.gate_x[0] + fet.gate_x[-1]) // 2
    contact = drawer.poly_contact(x, y)
    out.rects += contact
    pad_top = max(r.y1 for r in contact if r.layer == "poly")
    bar_bottom = pad_top - rules["poly.1a"]
    spans = [fet.gate_span(k) for k in range(fet.fingers)]
    out.add(Rect("poly", spans[0][0], bar_bottom, spans[-1][1], pad_top))
    poly_end = min(r.y0 for r in fet.shapes.rects if r.layer == "poly")
    out.rects += [Rect("poly", x0, bar_bottom, x1, poly_end) for x0, x1 in spans]
    _label(out, "li1", nets["G"], next(r for r in contact if r.layer == "li1"))
    return out


def draw_unit(unit, drawer):
    """The unit's shapes and the abutment box of its primitive, in the primitive's own origin."""
    p = unit.params
    if unit.primitive == "fet":
        prim = FingeredFet(p["model"], p["w"], p["l"], p["fingers"], backend=drawer)
        box = prim.abutment
        shapes = prim.tiled()
        wiring = _fet_wiring(prim, unit.nets, box, drawer)
        shapes.rects += wiring.rects
        shapes.labels += wiring.labels
    elif unit.primitive == "tap":
        prim = WellTap(p["kind"], p["w"], p["h"], backend=drawer)
        box = prim.abutment
        shapes = prim.tiled()
        _label(shapes, "li1", unit.nets["T"], prim.ports["T"][0])
    elif unit.primitive == "via":
        prim = ViaStack(p["bottom"], p["top"], p["columns"], p["rows"], backend=drawer)
        box = prim.abutment
        shapes = Shapes(rects=list(prim.shapes.rects))
        top = shapes.on(p["top"])
        pad = max(top, key=lambda r: r.width * r.height)
        _label(shapes, p["top"], unit.nets["P"], pad)
    else:
        raise ArrayError(f"unknown primitive '{unit.primitive}'")
    if unit.flip:
        shapes = _flipped(shapes, box)
    return shapes, box


def _slot(shapes):
    """Every layer, implants too, half its spacing inside: a unit that abuts nothing of its own kind."""
    return abutment_box(shapes, filled=())


def _place(shapes, dx, dy, into):
    moved = shapes.moved(dx, dy)
    into.rects += moved.rects
    into.labels += moved.labels


def layout(array, drawer):
    """Shapes of the whole array: units on a grid, the body tap at its left, and the nwell."""
    out = Shapes()
    rows = 1 + max(u.row for u in array.units)
    cols = 1 + max(u.col for u in array.units)
    if array.abut and rows > 1 and any(u.params.get("fingers", 1) > 2 for u in array.units):
        raise ArrayError(f"{array.name}: a drain strap above a device would cross into the row above")

    # GRID
    # Abutted arrays step by the primitive's box; a sweep steps by each unit's slot, which holds
    # its wiring as well.
    placed = []
    for unit in array.units:
        shapes, box = draw_unit(unit, drawer)
        placed.append((unit, shapes, box if array.abut else _slot(shapes)))
    widths = [max((f.width for u, _, f in placed if u.col == c), default=0) for c in range(cols)]
    heights = [max((f.height for u, _, f in placed if u.row == r), default=0) for r in range(rows)]
    for unit, shapes, frame in placed:
        _place(shapes, sum(widths[:unit.col]) - frame.x0, sum(heights[:unit.row]) - frame.y0, out)

    # BODY TAP
    if array.tap is not None:
        block = _slot(out)
        shapes, _ = draw_unit(array.tap, drawer)
        slot = _slot(shapes)
        y = (block.y0 + block.y1) // 2 - (slot.y0 + slot.y1) // 2
        _place(shapes, block.x0 - slot.x1, y - y % tech.GRID, out)

    # WELL
    if array.well:
        enclosure = max(tech.RULES["difftap.8"], tech.RULES["difftap.10"])
        x0, y0, x1, y1 = out.bbox(("diff", "tap"))
        out.add(Rect("nwell", x0 - enclosure, y0 - enclosure, x1 + enclosure, y1 + enclosure))
    return out


# PORT NETS
# signoff's lvs refuses a schematic with no device, so the tap and via arrays are judged here.
# KLayout extracts their nets from the GDS; every port must be one net of its own, labelled,
# and reach each layer of its stack.
CONDUCTORS = ("nwell", "tap", "licon1", "li1", "mcon", "met1", "via", "met2")
CONNECTIONS = (("licon1", "li1"), ("li1", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"))


def _reaches(unit):
    if unit.primitive == "tap":
        return "T", ("tap", "li1")
    levels = ViaStack.LEVELS
    p = unit.params
    return "P", levels[levels.index(p["bottom"]):levels.index(p["top"]) + 1]


def port_problems(gds, array):
    """What keeps the device-less array's GDS from its description; empty when they agree."""
    import klayout.db as kdb

    if any(u.primitive == "fet" for u in array.units):
        raise ArrayError(f"{array.name} holds devices, which signoff's lvs judges")
    gds = Path(gds)
    if not gds.is_file():
        raise ArrayError(f"{gds} does not exist")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ArrayError(f"{gds} cannot be read: {error}") from error
    top = layout.cell(array.name)
    if top is None:
        raise ArrayError(f"{gds} holds no cell {array.name}")
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    regions = {name: l2n.make_layer(layout.layer(*tech.LAYERS[name]), name)
               for name in CONDUCTORS + ("psdm", "nsdm")}
    ptap = regions["tap"] & regions["psdm"]
    ntap = regions["tap"] & regions["nsdm"]
    l2n.register(ptap, "ptap")
    l2n.register(ntap, "ntap")
    for name in CONDUCTORS:
        l2n.connect(regions[name])
    for low, high in CONNECTIONS:
        l2n.connect(regions[low], regions[high])
    for tap in (ptap, ntap):
        l2n.connect(tap)
        l2n.connect(tap, regions["licon1"])
        l2n.connect(tap, regions["tap"])
    l2n.connect(ntap, regions["nwell"])
    l2n.connect_global(ptap, "substrate")
    l2n.extract_netlist()

    # LABELS
    problems = []
    nets = {}
    for drawn, label in LABEL.items():
        for text in top.shapes(layout.layer(*tech.LAYERS[label])).each():
            point = kdb.DPoint(text.text_pos.x * layout.dbu, text.text_pos.y * layout.dbu)
            net = l2n.probe_net(regions[drawn], point)
            if net is None:
                problems.append(f"label {text.text_string} lies on no {drawn}")
                continue
            nets.setdefault(text.text_string, {})[net.cluster_id] = net
    names = ports(array)
    for name in sorted(set(nets) - set(names)):
        problems.append(f"label {name} names no port")
    owner = {}
    for name in names:
        pieces = nets.get(name, {})
        if not pieces:
            problems.append(f"port {name} has no label")
        elif len(pieces) > 1:
            problems.append(f"port {name} is in {len(pieces)} pieces")
        for cluster in pieces:
            if cluster in owner:
                problems.append(f"ports {owner[cluster]} and {name} are one net")
            owner[cluster] = name

    # STACKS
    for unit in array.units:
        terminal, layers = _reaches(unit)
        for net in nets.get(unit.nets[terminal], {}).values():
            for layer in layers:
                if l2n.shapes_of_net(net, regions[layer], True).is_empty():
                    problems.append(f"port {unit.nets[terminal]} does not reach {layer}")
    return sorted(set(problems))


# VIEWS
@dataclass
class Drawn:
    name: str
    shapes: Shapes


def write(out, drawer=None, arrays=None):
    """gds/{cell}.gds and spice/{cell}.spice for every array, under out."""
    out = Path(out)
    drawer = drawer or backends.get()
    arrays = arrays if arrays is not None else catalogue()
    for sub in ("gds", "spice"):
        (out / sub).mkdir(parents=True, exist_ok=True)
    paths = []
    for array in arrays:
        gds = out / "gds" / f"{array.name}.gds"
        views.gds_library(Drawn(array.name, layout(array, drawer))).write_gds(str(gds))
        spice = out / "spice" / f"{array.name}.spice"
        spice.write_text(schematic(array))
        paths += [gds, spice]
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m alduo.arrays",
                                     description="primitive arrays and their schematics for signoff/prims.toml")
    parser.add_argument("-o", "--out", required=True, help="output folder; gds/ and spice/ go under it")
    args = parser.parse_args(argv)
    try:
        for path in write(args.out):
            print(path)
    except (ArrayError, PrimitiveError, backends.BackendError) as error:
        print(f"alduo.arrays: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
