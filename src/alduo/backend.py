"""Back-end choice: PDKMaster (c4m-pdk-sky130) or plain gdstk on the rule values in alduo.tech."""

import os
import sys

from . import tech
from .geometry import Rect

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
        for k in range(fingers):
            gx = pitch // 2 + k * pitch
            rects.append(Rect("poly", gx - l // 2, -rules["poly.8"], gx + l - l // 2, w + rules["poly.8"]))
        enc = rules["nsd.5a"]
        rects.append(Rect(implant, -end - enc, -enc, last + end + enc, w + enc))
        if tech.MODELS[model]["lvt"]:
            lenc = rules["lvtn.4b"]
            rects.append(Rect("lvtn", pitch // 2 - l // 2 - lenc, -lenc,
                              last - pitch // 2 + l - l // 2 + lenc, w + lenc))
        return rects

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
        half = 75
        return [Rect("via", x - half, y - half, x + half, y + half),
                Rect("met1", x - half - 55, y - half - 85, x + half + 55, y + half + 85),
                Rect("met2", x - half - 55, y - half - 85, x + half + 55, y + half + 85)]


class PdkmasterBackend(GdstkBackend):
    """Takes device and contact layouts from c4m-pdk-sky130's layout factory; vias come from the rule values."""

    name = "pdkmaster"
    MASKS = {"difftap": "diff", "poly": "poly", "licon": "licon1", "li": "li1", "mcon": "mcon",
             "m1": "met1", "via": "via", "m2": "met2", "nsdm": "nsdm", "psdm": "psdm", "lvtn": "lvtn"}

    def __init__(self):
        from c4m.pdk import sky130
        self.prims = sky130.tech.primitives
        self.fab = sky130.layoutfab

    def _rects(self, layout, dx=0, dy=0):
        dx -= dx % tech.GRID
        dy -= dy % tech.GRID
        out = []
        for mask_shape in layout.polygons:
            layer = self.MASKS.get(mask_shape.mask.name)
            if layer is None:
                continue
            for part in mask_shape.shape.pointsshapes:
                b = part.bounds
                out.append(Rect(layer, tech.nm(b.left) + dx, tech.nm(b.bottom) + dy,
                                tech.nm(b.right) + dx, tech.nm(b.top) + dy))
        return out

    def fet_core(self, model, w, l, fingers, pitch):
        prim = self.prims[model]
        rects = []
        for k in range(fingers):
            finger = self.fab.layout_primitive(prim=prim, l=tech.um(l), w=tech.um(w))
            rects += self._rects(finger, pitch // 2 + k * pitch, w // 2)
        # Fingers only overlap where the pitch is short; the end contacts need the diffusion
        # carried out to the last source and drain column, which licon.5a sets.
        end = tech.RULES["licon.1"] // 2 + tech.RULES["licon.5a"]
        rects.append(Rect("diff", -end, 0, fingers * pitch + end, w))
        return rects

    def diff_contacts(self, x, length):
        count = licon_count(length)
        kind_rects = self.fab.layout_primitive(prim=self.prims["licon"], bottom=self.prims["difftap"],
                                               bottom_implant=self.prims["nsdm"], rows=count, columns=1)
        rects = [r for r in self._rects(kind_rects, x, length // 2) if r.layer in ("licon1", "li1")]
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
        rects = [r for r in self._rects(lay, width // 2, height // 2) if r.layer in ("licon1", "li1")]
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
