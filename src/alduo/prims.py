"""Device primitives on the kit's layers, drawn by the chosen back-end."""

from dataclasses import dataclass, field

from . import backend as backends
from . import tech
from .geometry import Rect, Shapes


class PrimitiveError(ValueError):
    pass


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


class FingeredFet(Placed):
    """A MOSFET of `fingers` fingers, each w um wide and l um long, sharing diffusion.

    The origin is the first source column at the bottom edge of the diffusion. Columns
    alternate source and drain, starting with a source.
    """

    def __init__(self, model, w, l, fingers=1, backend=None):
        if model not in tech.MODELS:
            raise PrimitiveError(f"unknown model '{model}'; the models are {', '.join(tech.MODELS)}")
        if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
            raise PrimitiveError(f"fingers must be a whole number of at least 1, not {fingers!r}")
        w_nm, l_nm = tech.nm(w), tech.nm(l)
        if w_nm < tech.MIN_W:
            raise PrimitiveError(f"finger width {w} um is under {tech.MIN_W / 1000} um, the least that the models bin")
        if l_nm < tech.MIN_L:
            raise PrimitiveError(f"length {l} um is under {tech.MIN_L / 1000} um, the least gate length")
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
        w_nm = tech.nm(w)
        h_nm = tech.nm(h) if h is not None else tech.RULES["licon.1"] + 2 * tech.RULES["licon.7"]
        if w_nm < tech.RULES["licon.1"]:
            raise PrimitiveError(f"tap width {w} um is under the contact size")
        drawer = backend or backends.get()
        rects = drawer.tap(kind, w_nm, h_nm)
        shapes = Shapes(rects=list(rects))
        super().__init__(shapes, {"T": [r for r in rects if r.layer == "li1"]})
        self.kind = kind


class ViaStack(Placed):
    """Contacts from li1 up to met1 (mcon), and on to met2 (via), as an array."""

    LEVELS = ("li1", "met1", "met2")

    def __init__(self, bottom, top, columns=1, rows=1, backend=None):
        if bottom not in self.LEVELS or top not in self.LEVELS or \
                self.LEVELS.index(bottom) >= self.LEVELS.index(top):
            raise PrimitiveError(f"a via stack goes up from li1, met1 to met1, met2; not {bottom} to {top}")
        if columns < 1 or rows < 1:
            raise PrimitiveError("a via stack has at least one column and one row")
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
        # Join the array on each level so that it is one pad
        for layer in self.LEVELS[self.LEVELS.index(bottom):self.LEVELS.index(top) + 1]:
            on = shapes.on(layer)
            if on and (columns > 1 or rows > 1):
                shapes.add(Rect(layer, min(r.x0 for r in on), min(r.y0 for r in on),
                                max(r.x1 for r in on), max(r.y1 for r in on)))
        super().__init__(shapes, {bottom: shapes.on(bottom), top: shapes.on(top)})
