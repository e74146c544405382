"""Well and substrate taps: the only cell that ties VPB to VPWR and VNB to VGND."""

from .. import tech
from ..circuit import Circuit, PREFIX
from ..geometry import Label, Rect, Shapes
from ..prims import WellTap

DRIVES = (1,)
FUNCTION = {}
LEGAL = None


def circuit(drive, sizing):
    return Circuit(f"{PREFIX}tap_{drive}", [], [], supplies=("VGND", "VPWR"))


class TapLayout:
    def __init__(self, name, backend):
        self.name = name
        self.sites = 1
        self.width = tech.SITE_W
        self.pins = []
        s = self.shapes = Shapes()
        w, h = self.width, tech.ROW_H
        ptap = WellTap("p", 0.17, 0.69, backend=backend).shapes.moved(145, 315)
        ntap = WellTap("n", 0.17, 1.7, backend=backend).shapes.moved(145, 3000)
        s.extend(ptap.rects + ntap.rects)
        # Straps to the rails; the contacts stay on the second track so that li1 keeps clear of
        # the cell edge, where the mirrored row's own li1 may run
        s.add(Rect("li1", 145, 425, 315, 1000))
        s.add(Rect("li1", 145, 3000, 315, h - 425))
        s.extend(backend.mcon(230, 510))
        s.extend(backend.mcon(230, h - 510))
        half = tech.RAIL_W // 2
        s.add(Rect("met1", 0, -half, w, half))
        s.add(Rect("met1", 0, h - half, w, h + half))
        s.add(Rect("nwell", -tech.NWELL_EXT, tech.NWELL_Y, w + tech.NWELL_EXT, h + tech.NWELL_EXT))
        # Implants keep the row's bands at both edges so that any neighbour abuts
        s.add(Rect("nsdm", 0, -tech.NWELL_EXT, w, 190))
        s.add(Rect("psdm", 0, 190, w, 1130))
        s.add(Rect("nsdm", 0, 1130, w, 4825))
        s.add(Rect("psdm", 0, 4825, w, h + tech.NWELL_EXT))
        s.add(Rect("prboundary", 0, 0, w, h))
        s.add(Rect("met1.pin", 0, -half, w, half))
        s.add(Rect("met1.pin", 0, h - half, w, h + half))
        s.labels.append(Label("met1.label", "VGND", 230, 0))
        s.labels.append(Label("met1.label", "VPWR", 230, h))


def layout(c, backend):
    return TapLayout(c.name, backend)
