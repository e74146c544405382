"""Back-end choice: PDKMaster (c4m-pdk-sky130) or plain gdstk on the rule values in alduo.tech."""

import os
import sys
from fractions import Fraction

from . import tech
from .geometry import Rect, span

NAMES = ("pdkmaster", "gdstk")


class BackendError(RuntimeError):
    pass


def licon_count(length, end=None):
    """How many contacts fit in a row of this length, with the end enclosure of licon.5c."""
    if end is None:
        end = tech.RULES["licon.5c"]
    size, space = tech.RULES["licon.1"], tech.RULES["licon.2"]
    usable = length - 2 * end
    if usable < size:
        return 0
    return 1 + (usable - size) // (size + space)


def _licon_centres(length, count):
    pitch = tech.RULES["licon.1"] + tech.RULES["licon.2"]
    span = (count - 1) * pitch
    first = (length - span) // 2
    first -= first % tech.GRID
    return [first + k * pitch for k in range(count)]    # centres


class GdstkBackend:
    """Draws devices from the rule values in alduo.tech."""

    name = "gdstk"

    def fet_core(self, model, w, l, fingers, pitch):
        rules = tech.RULES
        kind = tech.MODELS[model]["kind"]
        implant = "nsdm" if kind == "n" else "psdm"
        end = rules["licon.1"] // 2 + rules["licon.5a"]
        last = fingers * pitch
        rects = [Rect("diff", -end, 0, last + end, w)]
        gates = [span(pitch // 2 + k * pitch, l) for k in range(fingers)]
        for x0, x1 in gates:
            rects.append(Rect("poly", x0, -rules["poly.8"], x1, w + rules["poly.8"]))
        enc = rules["nsd.5a"]
        rects.append(Rect(implant, -end - enc, -enc, last + end + enc, w + enc))
        return rects + _threshold(model, w, gates)

    def diff_contacts(self, x, length):
        """A column of licons with their li1 strip, on diffusion from y = 0 to length."""
        rules = tech.RULES
        count = licon_count(length)
        half = rules["licon.1"] // 2
        rects = []
        centres = _licon_centres(length, count)
        for cy in centres:
            rects.append(Rect("licon1", x - half, cy - half, x + half, cy + half))
        rects.append(Rect("li1", x - half, centres[0] - half - rules["li.5"],
                          x + half, centres[-1] + half + rules["li.5"]))
        return rects

    def poly_contact(self, x, y):
        rules = tech.RULES
        half = rules["licon.1"] // 2
        px, py = half + rules["licon.8"], half + rules["licon.8a"]
        npc = half + rules["licon.15"]
        return [Rect("poly", x - px, y - py, x + px, y + py),
                Rect("licon1", x - half, y - half, x + half, y + half),
                Rect("li1", x - half, y - py, x + half, y + py),
                Rect("npc", x - npc, y - npc, x + npc, y + npc)]

    def tap(self, kind, width, height):
        """A tap from (0, 0) to (width, height): p+ in the substrate or n+ in nwell."""
        rules = tech.RULES
        implant = "psdm" if kind == "p" else "nsdm"
        half = rules["licon.1"] // 2
        rects = [Rect("tap", 0, 0, width, height)]
        count = licon_count(height, rules["licon.7"])
        if count == 0:
            raise ValueError("tap too short for a contact")
        cx = width // 2
        centres = _licon_centres(height, count)
        for cy in centres:
            rects.append(Rect("licon1", cx - half, cy - half, cx + half, cy + half))
        rects.append(Rect("li1", cx - half, centres[0] - half - rules["li.5"],
                          cx + half, centres[-1] + half + rules["li.5"]))
        enc = rules["nsd.5a"]
        rects.append(Rect(implant, -enc, -enc, width + enc, height + enc))
        return rects

    def mcon(self, x, y, along_x=True):
        rules = tech.RULES
        half = rules["ct.1"] // 2
        a, b = half + rules["m1.5"], half + rules["m1.4"]
        ex, ey = (a, b) if along_x else (b, a)
        return [Rect("mcon", x - half, y - half, x + half, y + half),
                Rect("li1", x - half, y - half, x + half, y + half),
                Rect("met1", x - ex, y - ey, x + ex, y + ey)]

    def via(self, x, y):
        rules = tech.RULES
        half = rules["via.1a"] // 2
        m1x, m1y = half + rules["via.4a"], half + rules["via.5a"]
        m2x, m2y = half + rules["m2.4"], half + rules["m2.5"]
        return [Rect("via", x - half, y - half, x + half, y + half),
                Rect("met1", x - m1x, y - m1y, x + m1x, y + m1y),
                Rect("met2", x - m2x, y - m2y, x + m2x, y + m2y)]


class PdkmasterBackend(GdstkBackend):
    """Takes device and contact layouts from c4m-pdk-sky130's layout factory; vias come from the rule values."""

    name = "pdkmaster"
    MASKS = {"difftap": "diff", "poly": "poly", "licon": "licon1", "li": "li1", "mcon": "mcon",
             "m1": "met1", "via": "via", "m2": "met2", "nsdm": "nsdm", "psdm": "psdm", "lvtn": "lvtn",
             "hvtp": "hvtp"}

    def __init__(self):
        from c4m.pdk import sky130
        self.prims = sky130.tech.primitives
        self.fab = sky130.layoutfab

    def _rects(self, layout, dx=0, dy=0):
        """The layout's shapes moved by (dx, dy) nm, which may be half a nanometre.

        Each edge is summed exactly and must land on the grid, so that nothing is rounded.
        """
        out = []
        for mask_shape in layout.polygons:
            layer = self.MASKS.get(mask_shape.mask.name)
            if layer is None:
                continue
            for part in mask_shape.shape.pointsshapes:
                b = part.bounds
                edges = [_exact(b.left, dx), _exact(b.bottom, dy), _exact(b.right, dx), _exact(b.top, dy)]
                if any(e is None for e in edges):
                    raise BackendError(f"PDKMaster's {layer} shape {b} moved by ({dx}, {dy}) nm is off the "
                                       f"{tech.GRID} nm grid (x.1b)")
                out.append(Rect(layer, *edges))
        return out

    def fet_core(self, model, w, l, fingers, pitch):
        prim = self.prims[model]
        rects = []
        gates = [span(pitch // 2 + k * pitch, l) for k in range(fingers)]
        for low, _ in gates:
            finger = self.fab.layout_primitive(prim=prim, l=tech.um(l), w=tech.um(w))
            # The factory centres a finger on the origin, so its edges sit on half nanometres
            rects += self._rects(finger, low + Fraction(l, 2), Fraction(w, 2))
        # The factory's threshold implant reaches only 0.125 um past the ends of each gate, short
        # of lvtn.4b and hvtp.3
        rects += _threshold(model, w, gates)
        # Fingers only overlap where the pitch is short; the end contacts need the diffusion
        # carried out to the last source and drain column, which licon.5a sets.
        end = tech.RULES["licon.1"] // 2 + tech.RULES["licon.5a"]
        rects.append(Rect("diff", -end, 0, fingers * pitch + end, w))
        return rects

    def diff_contacts(self, x, length):
        count = licon_count(length)
        kind_rects = self.fab.layout_primitive(prim=self.prims["licon"], bottom=self.prims["difftap"],
                                               bottom_implant=self.prims["nsdm"], rows=count, columns=1)
        rects = [r for r in self._rects(kind_rects, x, _floor(length // 2)) if r.layer in ("licon1", "li1")]
        return rects

    def poly_contact(self, x, y):
        pad = self.fab.layout_primitive(prim=self.prims["licon"], bottom=self.prims["poly"], rows=1, columns=1)
        rects = self._rects(pad, x, y)
        npc = tech.RULES["licon.1"] // 2 + tech.RULES["licon.15"]
        rects.append(Rect("npc", x - npc, y - npc, x + npc, y + npc))
        return rects

    def tap(self, kind, width, height):
        implant = self.prims["psdm" if kind == "p" else "nsdm"]
        count = licon_count(height, tech.RULES["licon.7"])
        if count == 0:
            raise ValueError("tap too short for a contact")
        lay = self.fab.layout_primitive(prim=self.prims["licon"], bottom=self.prims["difftap"],
                                        bottom_implant=implant, rows=count, columns=1)
        rects = [r for r in self._rects(lay, _floor(width // 2), _floor(height // 2))
                 if r.layer in ("licon1", "li1")]
        rects.append(Rect("tap", 0, 0, width, height))
        enc = tech.RULES["nsd.5a"]
        rects.append(Rect(implant.name, -enc, -enc, width + enc, height + enc))
        return rects

    def mcon(self, x, y, along_x=True):
        lay = self.fab.layout_primitive(prim=self.prims["mcon"], rows=1, columns=1)
        rects = self._rects(lay, x, y)
        if along_x:
            rects = [Rect(r.layer, x - (r.y1 - y), y - (r.x1 - x), x + (r.y1 - y), y + (r.x1 - x))
                     if r.layer == "met1" else r for r in rects]
        return rects


def _threshold(model, w, gates):
    """The model's threshold layer over all its gates, with the enclosure of its rule."""
    vt = tech.MODELS[model]["vt"]
    if vt is None:
        return []
    layer, rule = vt
    enc = tech.RULES[rule]
    return [Rect(layer, gates[0][0] - enc, -enc, gates[-1][1] + enc, w + enc)]


def _floor(value):
    return value - value % tech.GRID


def _exact(edge_um, offset_nm):
    """An edge in um plus an offset in nm, as integer nm on the grid, or None."""
    value = Fraction(round(edge_um * 1_000_000), 1000) + offset_nm
    if value.denominator != 1 or value % tech.GRID:
        return None
    return int(value)


_chosen = None


def get(name=None):
    """The back-end named, or by ALDUO_BACKEND, or PDKMaster when it imports and draws."""
    global _chosen
    if name is None:
        name = os.environ.get("ALDUO_BACKEND") or None
    if name is not None:
        if name not in NAMES:
            raise BackendError(f"unknown back-end '{name}'; the back-ends are {', '.join(NAMES)}")
        if name == "gdstk":
            return GdstkBackend()
        try:
            backend = PdkmasterBackend()
            backend.fet_core("nfet_01v8", 420, 150, 1, 460)
        except Exception as error:   # an explicit choice never falls back
            raise BackendError(f"back-end 'pdkmaster' was asked for but cannot load: {error}") from error
        return backend
    if _chosen is None:
        try:
            _chosen = PdkmasterBackend()
            _chosen.fet_core("nfet_01v8", 420, 150, 1, 460)
            print("alduo: back-end pdkmaster", file=sys.stderr)
        except Exception as error:
            print(f"alduo: PDKMaster unavailable ({type(error).__name__}: {error}); falling back to gdstk",
                  file=sys.stderr)
            _chosen = GdstkBackend()
    return _chosen
