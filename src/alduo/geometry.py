"""Rectangles on kit layers, in integer nanometres."""

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    def moved(self, dx, dy):
        return Rect(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def flipped_x(self, width):
        return Rect(self.layer, width - self.x1, self.y0, width - self.x0, self.y1)

    def on(self, layer):
        return Rect(layer, self.x0, self.y0, self.x1, self.y1)

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0


def box(layer, cx, cy, width, height):
    """A rectangle centred on (cx, cy); odd half sizes are kept on the 5 nm grid by the caller."""
    return Rect(layer, cx - width // 2, cy - height // 2, cx + width - width // 2, cy + height - height // 2)


def span(centre, length, grid=5):
    """An interval of `length` about `centre`, its lower end rounded down to the grid.

    A grid-aligned length then keeps both ends on the grid, where a centred odd half would not.
    """
    low = centre - length // 2
    low -= low % grid
    return low, low + length


def distance(a, b):
    """Euclidean gap between two rectangles, 0 where they touch or overlap."""
    dx = max(a.x0 - b.x1, b.x0 - a.x1, 0)
    dy = max(a.y0 - b.y1, b.y0 - a.y1, 0)
    return (dx * dx + dy * dy) ** 0.5


@dataclass
class Label:
    layer: str
    text: str
    x: int
    y: int


@dataclass
class Shapes:
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def add(self, rect):
        self.rects.append(rect)
        return rect

    def extend(self, rects):
        self.rects.extend(rects)

    def moved(self, dx, dy):
        out = Shapes()
        out.rects = [r.moved(dx, dy) for r in self.rects]
        out.labels = [Label(l.layer, l.text, l.x + dx, l.y + dy) for l in self.labels]
        return out

    def on(self, layer):
        return [r for r in self.rects if r.layer == layer]

    def bbox(self, layers=None):
        rects = [r for r in self.rects if layers is None or r.layer in layers]
        if not rects:
            raise ValueError("no shapes")
        return (min(r.x0 for r in rects), min(r.y0 for r in rects),
                max(r.x1 for r in rects), max(r.y1 for r in rects))
