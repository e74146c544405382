"""Pin access of a cell's LEF, by the rule of OpenROAD's detailed router.

A signal pin has access where the sky130hd technology LEF's VIA L1M1_PR (mcon RECT -0.085 -0.085 0.085 0.085, met1
RECT -0.145 -0.115 0.145 0.115) can be centred on a track point, x on the li1 tracks (OFFSET 0.23, PITCH 0.46) and y on
the met1 tracks (OFFSET 0.17, PITCH 0.34), with its cut wholly on the pin's li1. The via's met1 pad, and a met1 wire of
WIDTH 0.14 whose centre line runs 0.42 um north, south, east or west from the via centre and which ends 0.07 um past
that, must lie inside the cell outline and keep the met1 SPACINGTABLE's 0.14 um from the cell's own met1 (OBS and
every other pin's met1).
"""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .geometry import Rect

CUT_HALF = 85
PAD_HALF = (145, 115)
TRACK_X = (230, 460)        # li1 OFFSET and PITCH
TRACK_Y = (170, 340)        # met1 OFFSET and PITCH
WIRE_HALF = 70
WIRE_LENGTH = 420           # 3 x WIDTH, as the router steps out from an access point
WIRE_END = 70               # the router draws a wire half its width past its far end
SPACING = 140
DIRECTIONS = ("N", "S", "E", "W")
CLEAR = 10 ** 9             # slack where the cell has no met1 at all


class LefError(ValueError):
    pass


@dataclass
class Pin:
    name: str
    use: str = "SIGNAL"
    rects: list = field(default_factory=list)


@dataclass
class Macro:
    name: str
    width: int = None
    height: int = None
    origin: tuple = (0, 0)
    pins: dict = field(default_factory=dict)
    obs: list = field(default_factory=list)


@dataclass
class Access:
    macro: str
    pin: str
    point: tuple = None     # via centre, nm
    direction: str = None
    slack: float = None     # least clearance less the spacing, nm
    reason: str = ""

    @property
    def ok(self):
        return self.point is not None


# LEF READER
def _nm(token, where):
    try:
        return int(round(float(token) * 1000))
    except (ValueError, OverflowError):
        raise LefError(f"{where}: '{token}' is not a number") from None


def _statement(words, where, count):
    """A one-line statement of `count` values and a closing semicolon."""
    if words[-1] != ";":
        raise LefError(f"{where}: {words[0]} does not end with ';'")
    if len(words) != count + 2:
        raise LefError(f"{where}: {words[0]} needs {count} values, found {len(words) - 2}")
    return words[1:-1]


def parse(text, source="<lef>"):
    """Macros of a LEF in the subset that our writer uses; any other line is an error."""
    macros = []
    macro = pin = None
    layer = None
    block = "top"     # top, site, macro, pin, port, obs
    site = None
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{source}:{number}"
        words = line.split("#", 1)[0].replace(";", " ; ").split()
        if not words:
            continue
        head = words[0]

        if block == "top":
            if head == "MACRO" and len(words) == 2:
                macro = Macro(words[1])
                block = "macro"
            elif head == "SITE" and len(words) == 2:
                site = words[1]
                block = "site"
            elif head in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR") and words[-1] == ";":
                pass
            elif words == ["END", "LIBRARY"]:
                pass
            else:
                raise LefError(f"{where}: unexpected '{line.strip()}'")

        elif block == "site":
            if words == ["END", site]:
                block = "top"
            elif head in ("CLASS", "SYMMETRY", "SIZE") and words[-1] == ";":
                pass
            else:
                raise LefError(f"{where}: unexpected '{line.strip()}' in SITE {site}")

        elif block == "macro":
            if head == "PIN" and len(words) == 2:
                if words[1] in macro.pins:
                    raise LefError(f"{where}: PIN {words[1]} given twice")
                pin = macro.pins[words[1]] = Pin(words[1])
                block = "pin"
            elif head == "OBS" and len(words) == 1:
                block, layer = "obs", None
            elif head == "SIZE":
                values = _statement(words, where, 3)
                if values[1] != "BY":
                    raise LefError(f"{where}: SIZE needs 'W BY H'")
                macro.width, macro.height = _nm(values[0], where), _nm(values[2], where)
            elif head == "ORIGIN":
                values = _statement(words, where, 2)
                macro.origin = (_nm(values[0], where), _nm(values[1], where))
            elif head in ("CLASS", "FOREIGN", "SYMMETRY", "SITE") and words[-1] == ";":
                pass
            elif head == "END" and len(words) == 2:
                if words[1] != macro.name:
                    raise LefError(f"{where}: END {words[1]} inside MACRO {macro.name}")
                if macro.width is None:
                    raise LefError(f"{where}: MACRO {macro.name} has no SIZE")
                macros.append(macro)
                block = "top"
            else:
                raise LefError(f"{where}: unexpected '{line.strip()}' in MACRO {macro.name}")

        elif block == "pin":
            if head == "USE":
                pin.use = _statement(words, where, 1)[0]
            elif head in ("DIRECTION", "SHAPE"):
                _statement(words, where, 1)
            elif head == "PORT" and len(words) == 1:
                block, layer = "port", None
            elif head == "END" and words[1:] == [pin.name]:
                block = "macro"
            elif head in ("END", "PIN", "OBS"):
                raise LefError(f"{where}: PIN {pin.name} has no END before '{line.strip()}'")
            else:
                raise LefError(f"{where}: unexpected '{line.strip()}' in PIN {pin.name}")

        elif block in ("port", "obs"):
            if head == "LAYER":
                layer = _statement(words, where, 1)[0]
            elif head == "RECT":
                if layer is None:
                    raise LefError(f"{where}: RECT before any LAYER")
                x0, y0, x1, y1 = (_nm(v, where) for v in _statement(words, where, 4))
                if x0 >= x1 or y0 >= y1:
                    raise LefError(f"{where}: RECT has no area")
                rect = Rect(layer, x0, y0, x1, y1)
                (pin.rects if block == "port" else macro.obs).append(rect)
            elif words == ["END"]:
                block = "pin" if block == "port" else "macro"
            elif block == "port" and head in ("END", "PIN", "OBS"):
                raise LefError(f"{where}: PORT of PIN {pin.name} has no END before '{line.strip()}'")
            else:
                raise LefError(f"{where}: unexpected '{line.strip()}' in {block.upper()}")

    if block == "pin" or block == "port":
        raise LefError(f"{source}: PIN {pin.name} has no END")
    if block != "top":
        raise LefError(f"{source}: {block.upper()} has no END")
    if not macros and site is None:
        raise LefError(f"{source}: no MACRO")
    return macros


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LefError(f"{path}: cannot be read ({error.strerror})") from None
    return parse(text, str(path))


# ACCESS
def _gap2(a, b):
    dx = max(a.x0 - b.x1, b.x0 - a.x1, 0)
    dy = max(a.y0 - b.y1, b.y0 - a.y1, 0)
    return dx * dx + dy * dy


def _covered(box, rects):
    """True when the union of rects covers box."""
    parts = [r for r in rects if r.x0 < box.x1 and r.x1 > box.x0 and r.y0 < box.y1 and r.y1 > box.y0]
    xs = sorted({box.x0, box.x1} | {x for r in parts for x in (r.x0, r.x1) if box.x0 < x < box.x1})
    for xa, xb in zip(xs, xs[1:]):
        spans = sorted((r.y0, r.y1) for r in parts if r.x0 <= xa and r.x1 >= xb)
        reach = box.y0
        for y0, y1 in spans:
            if y0 > reach:
                break
            reach = max(reach, y1)
        if reach < box.y1:
            return False
    return True


def escape_shapes(x, y, direction):
    """The via's met1 pad and the wire that leaves it, both as met1 rectangles."""
    pad = Rect("met1", x - PAD_HALF[0], y - PAD_HALF[1], x + PAD_HALF[0], y + PAD_HALF[1])
    h, length = WIRE_HALF, WIRE_LENGTH + WIRE_END
    wire = {"N": Rect("met1", x - h, y, x + h, y + length),
            "S": Rect("met1", x - h, y - length, x + h, y),
            "E": Rect("met1", x, y - h, x + length, y + h),
            "W": Rect("met1", x - length, y - h, x, y + h)}[direction]
    return pad, wire


def track_points(rects, origin=(0, 0)):
    """Track points whose mcon cut lies wholly on the union of rects."""
    if not rects:
        return []
    x0, x1 = min(r.x0 for r in rects), max(r.x1 for r in rects)
    y0, y1 = min(r.y0 for r in rects), max(r.y1 for r in rects)
    offset_x, pitch_x = TRACK_X[0] - origin[0], TRACK_X[1]
    offset_y, pitch_y = TRACK_Y[0] - origin[1], TRACK_Y[1]
    xs = range(offset_x + -(-(x0 - offset_x) // pitch_x) * pitch_x, x1 + 1, pitch_x)
    ys = range(offset_y + -(-(y0 - offset_y) // pitch_y) * pitch_y, y1 + 1, pitch_y)
    points = []
    for y in ys:
        for x in xs:
            cut = Rect("mcon", x - CUT_HALF, y - CUT_HALF, x + CUT_HALF, y + CUT_HALF)
            if _covered(cut, rects):
                points.append((x, y))
    return points


def _slack(shapes, metal, outline):
    """Least clearance of shapes to metal less the spacing, nm; None when a shape leaves the outline."""
    for s in shapes:
        if s.x0 < outline.x0 or s.y0 < outline.y0 or s.x1 > outline.x1 or s.y1 > outline.y1:
            return None
    least = None
    for s in shapes:
        for m in metal:
            gap2 = _gap2(s, m)
            if least is None or gap2 < least:
                least = gap2
    if least is None:
        return CLEAR
    return least ** 0.5 - SPACING


def pin_access(macro, pin):
    """The access of one pin with the greatest slack, or the reason that it has none."""
    li1 = [r for r in pin.rects if r.layer == "li1"]
    result = Access(macro.name, pin.name)
    if not li1:
        result.reason = "no li1 shape"
        return result
    points = track_points(li1, macro.origin)
    if not points:
        result.reason = "no track point holds the mcon cut"
        return result
    ox, oy = macro.origin
    outline = Rect("outline", -ox, -oy, macro.width - ox, macro.height - oy)
    metal = [r for r in macro.obs if r.layer == "met1"]
    metal += [r for other in macro.pins.values() if other is not pin for r in other.rects if r.layer == "met1"]
    best = None
    for point in points:
        for direction in DIRECTIONS:
            slack = _slack(escape_shapes(*point, direction), metal, outline)
            if slack is not None and (best is None or slack > best[0]):
                best = (slack, point, direction)
    if best is not None and best[0] >= 0:
        result.slack, result.point, result.direction = best[0], best[1], best[2]
    elif best is not None:
        result.slack = best[0]
        result.reason = (f"short by {-best[0] / 1000:.4f} um at best "
                         f"({best[1][0] / 1000:.3f}, {best[1][1] / 1000:.3f}) {best[2]}")
    else:
        result.reason = "every escape leaves the cell outline"
    return result


def check(macros):
    """Access of every signal pin of every macro, in the order of the LEF."""
    return [pin_access(m, p) for m in macros for p in m.pins.values() if p.use == "SIGNAL"]


def _describe(result):
    if result.ok:
        x, y = result.point
        slack = "no met1 in the cell" if result.slack == CLEAR else f"slack {result.slack / 1000:.4f} um"
        return f"{result.macro} {result.pin}: access at ({x / 1000:.3f}, {y / 1000:.3f}) {result.direction}, {slack}"
    return f"{result.macro} {result.pin}: NO ACCESS, {result.reason}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m alduo.access",
                                     description="every signal pin of a LEF must have an access point")
    parser.add_argument("lef", nargs="+")
    args = parser.parse_args(argv)
    pins = missing = unread = 0
    for path in args.lef:
        try:
            macros = read(path)
        except LefError as error:
            print(f"access: {error}", file=sys.stderr)
            unread += 1
            continue
        if not macros:
            print(f"{path}: no macro, only a site")
        for macro in macros:
            results = check([macro])
            if not results:
                print(f"{macro.name}: no signal pins")
            for result in results:
                print(_describe(result))
                pins += 1
                missing += not result.ok
    print(f"access: {pins} signal pins, {missing} without access, {unread} LEF files unread")
    if unread:
        return 2
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
