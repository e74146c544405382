"""Device primitives on the kit's layers, drawn by the chosen back-end."""

from dataclasses import dataclass, field

from . import backend as backends
from . import tech
from .geometry import Rect, Shapes, span


class PrimitiveError(ValueError):
    pass


def length_nm(value, what, least=None, rule=None):
    """A length in um as integer nm, refused before any rounding when it is short or off the grid."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PrimitiveError(f"{what} must be a number of um, not {value!r}")
    exact = tech.exact_nm(value)
    if least is not None and value * 1000 < least - 1e-6:
        raise PrimitiveError(f"{what} {value} um is under {tech.um(least):g} um ({rule})")
    if exact is None or exact % tech.GRID:
        raise PrimitiveError(f"{what} {value} um is off the {tech.GRID} nm grid (x.1b)")
    return exact


def abutment_box(shapes, filled=tech.FILLED):
    """The box that holds every drawn layer half its spacing in, and the filled layers as drawn.

    Copies placed edge to edge on this box keep every spacing, once the filled layers are carried
    out to it (see Placed.tiled).
    """
    x0 = y0 = x1 = y1 = None
    for r in shapes.rects:
        if r.layer in filled:
            margin = 0
        elif r.layer in tech.SPACING:
            margin = tech.RULES[tech.SPACING[r.layer]] // 2
        else:
            raise PrimitiveError(f"no spacing rule is known for layer {r.layer}")
        box = (r.x0 - margin, r.y0 - margin, r.x1 + margin, r.y1 + margin)
        if x0 is None:
            x0, y0, x1, y1 = box
        else:
            x0, y0, x1, y1 = min(x0, box[0]), min(y0, box[1]), max(x1, box[2]), max(y1, box[3])
    if x0 is None:
        raise PrimitiveError("an empty primitive has no abutment box")
    return Rect("abutment", x0, y0, x1, y1)


def sd_pitch(l_nm):
    """Source and drain columns sit on the 0.46 um track pitch; a long gate takes more than one."""
    least = l_nm + 2 * tech.RULES["licon.11"] + tech.RULES["licon.1"]
    return tech.SITE_W * -(-least // tech.SITE_W)


@dataclass
class Placed:
    shapes: Shapes
    ports: dict = field(default_factory=dict)
    devices: list = field(default_factory=list)

    @property
    def bbox(self):
        return self.shapes.bbox()

    @property
    def abutment(self):
        return abutment_box(self.shapes)

    def tiled(self):
        """The shapes for a copy that abuts others: each filled layer drawn over the whole box."""
        box = self.abutment
        out = Shapes(labels=list(self.shapes.labels))
        out.rects = [r for r in self.shapes.rects if r.layer not in tech.FILLED]
        for layer in tech.FILLED:
            if self.shapes.on(layer):
                out.add(box.on(layer))
        return out


class FingeredFet(Placed):
    """A MOSFET of `fingers` fingers, each w um wide and l um long, sharing diffusion.

    The origin is the first source column at the bottom edge of the diffusion. Columns
    alternate source and drain, starting with a source. Each gate's left edge is on the grid
    and its right edge exactly l further.
    """

    def __init__(self, model, w, l, fingers=1, backend=None):
        if model not in tech.MODELS:
            raise PrimitiveError(f"unknown model '{model}'; the models are {', '.join(tech.MODELS)}")
        if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
            raise PrimitiveError(f"fingers must be a whole number of at least 1, not {fingers!r}")
        w_nm = length_nm(w, "finger width", tech.MIN_W, "difftap.2, the least width that the models bin")
        l_nm = length_nm(l, "length", tech.MIN_L, "poly.1a, the least gate length")
        drawer = backend or backends.get()
        self.model, self.w, self.l, self.fingers = model, w_nm, l_nm, fingers
        self.kind = tech.MODELS[model]["kind"]
        self.pitch = sd_pitch(l_nm)
        shapes = Shapes()
        shapes.extend(drawer.fet_core(model, w_nm, l_nm, fingers, self.pitch))
        self.sd_x = [k * self.pitch for k in range(fingers + 1)]
        self.gate_x = [self.pitch // 2 + k * self.pitch for k in range(fingers)]
        ports = {"S": [], "D": [], "G": []}
        for k, x in enumerate(self.sd_x):
            rects = drawer.diff_contacts(x, w_nm)
            shapes.extend(rects)
            ports["S" if k % 2 == 0 else "D"] += [r for r in rects if r.layer == "li1"]
        ports["G"] = [r for r in shapes.rects if r.layer == "poly"]
        super().__init__(shapes, ports)
        self.devices = [(model, w_nm, l_nm)] * fingers

    def gate_span(self, k):
        """Left and right edge of gate k."""
        return span(self.gate_x[k], self.l)

    def spice(self, name, drain, gate, source, body):
        lines = []
        for k in range(self.fingers):
            d, s = (drain, source) if k % 2 == 0 else (source, drain)
            lines.append(f"X{name}{'_' + str(k) if self.fingers > 1 else ''} {d} {gate} {s} {body} "
                         f"sky130_fd_pr__{self.model} w={tech.um(self.w):g} l={tech.um(self.l):g}")
        return lines


class WellTap(Placed):
    """An n+ tap (kind 'n', for nwell) or p+ substrate tap (kind 'p'), w um wide and h um tall."""

    def __init__(self, kind, w, h=None, backend=None):
        if kind not in ("n", "p"):
            raise PrimitiveError(f"tap kind must be 'n' or 'p', not {kind!r}")
        size = tech.RULES["licon.1"]
        w_nm = length_nm(w, "tap width", size, "licon.1, the contact size")
        if h is None:
            # The least height that holds a contact and gives the least tap area
            area_h = -(-tech.RULES["nsd.10b"] // w_nm)
            h_nm = max(size + 2 * tech.RULES["licon.7"], area_h + (-area_h) % tech.GRID)
        else:
            h_nm = length_nm(h, "tap height", size + 2 * tech.RULES["licon.7"], "licon.7, the contact and its ends")
        if w_nm * h_nm < tech.RULES["nsd.10b"]:
            raise PrimitiveError(f"tap of {w} by {tech.um(h_nm):g} um is under {tech.RULES['nsd.10b'] / 1e6:g} um2 "
                                 f"(nsd.10b, psd.10b)")
        drawer = backend or backends.get()
        rects = drawer.tap(kind, w_nm, h_nm)
        shapes = Shapes(rects=list(rects))
        super().__init__(shapes, {"T": [r for r in rects if r.layer == "li1"]})
        self.kind = kind


class ViaStack(Placed):
    """Contacts from li1 up to met1 (mcon), and on to met2 (via), as an array."""

    LEVELS = ("li1", "met1", "met2")
    AREA = {"li1": "li.6", "met1": "m1.6", "met2": "m2.6"}

    def __init__(self, bottom, top, columns=1, rows=1, backend=None):
        if bottom not in self.LEVELS or top not in self.LEVELS or \
                self.LEVELS.index(bottom) >= self.LEVELS.index(top):
            raise PrimitiveError(f"a via stack goes up from li1, met1 to met1, met2; not {bottom} to {top}")
        for count in (columns, rows):
            if isinstance(count, bool) or not isinstance(count, int) or count < 1:
                raise PrimitiveError("a via stack has a whole number of columns and rows, at least one each")
        drawer = backend or backends.get()
        shapes = Shapes()
        pitch = 360   # mcon spacing (ct.2) is 0.19 um
        for c in range(columns):
            for r in range(rows):
                x, y = c * pitch, r * pitch
                if bottom == "li1":
                    shapes.extend(drawer.mcon(x, y))
                if top == "met2":
                    shapes.extend(drawer.via(x, y))
        # Join the array on each level so that it is one pad, of at least the level's least area
        for layer in self.LEVELS[self.LEVELS.index(bottom):self.LEVELS.index(top) + 1]:
            on = shapes.on(layer)
            pad = Rect(layer, min(r.x0 for r in on), min(r.y0 for r in on),
                       max(r.x1 for r in on), max(r.y1 for r in on))
            least = tech.RULES[self.AREA[layer]]
            if pad.width * pad.height < least:
                pad = _grown_to(pad, least)
            if pad not in on:
                shapes.add(pad)
        super().__init__(shapes, {bottom: shapes.on(bottom), top: shapes.on(top)})


def _grown_to(rect, area):
    """The rectangle grown about its centre, always on its shorter side, to at least `area` nm2."""
    width, height = rect.width, rect.height
    while width * height < area:
        if height <= width:
            height += 2 * tech.GRID
        else:
            width += 2 * tech.GRID
    cx, cy = (rect.x0 + rect.x1) // 2, (rect.y0 + rect.y1) // 2
    x0, y0 = span(cx, width), span(cy, height)
    return Rect(rect.layer, x0[0], y0[0], x0[1], y0[1])
