"""Row-cell canvas: devices placed on the template, gate contacts, and a grid router on li1 and met1."""

import heapq
import math
import random
from dataclasses import dataclass, field

from . import tech
from .geometry import Label, Rect, Shapes, distance, span
from .prims import FingeredFet

N_BASE = 400     # bottom of the nfet diffusion
P_TOP = 5040     # top of the pfet diffusion
ROWS = 16
LI, M1 = 0, 1
RAIL_ROWS = (0, 1, 14, 15)     # met1 track rows inside the rails
BLOCKED = "#"

SPACING = {LI: tech.RULES["li.3"], M1: tech.RULES["m1.2"]}
NODE_HALF = {LI: (85, 85), M1: (145, 115)}   # li1 node, and the met1 pad that a contact needs
WIRE_HALF = tech.RULES["m1.1"] // 2
ESCAPE_REACH = 3 * tech.RULES["m1.1"] + WIRE_HALF     # the block router's 0.42 um stub and its end extension

# Negotiation schedules (seed, growth of the price of sharing), tried in turn. The first routes the nets
# in one fixed order with a steep price; the others take a new order every pass from a fixed seed and
# raise the price gently, which breaks the cycles where two nets keep taking the same track in turn.
SCHEDULES = ((None, 1.3), (1, 1.1), (2, 1.1), (3, 1.1))
PASSES = 200


class LayoutError(RuntimeError):
    pass


class CongestionError(LayoutError):
    pass


def col_x(i):
    return 230 * i


def row_y(j):
    return tech.TRACK_Y0 + tech.TRACK_Y * j


@dataclass
class PlacedFet:
    name: str
    fet: FingeredFet
    band: str           # 'n' or 'p'
    first_col: int
    nets: dict          # S, D, G, B
    pad_row: int = None
    pad_col: int = None
    x0: int = 0
    y0: int = 0
    partner: object = None      # the pfet whose gates this nfet's poly carries on
    follower: bool = False      # a pfet whose gates come from its partner below

    @property
    def gate_cols(self):
        return [self.first_col + g // 230 for g in self.fet.gate_x]

    @property
    def sd_cols(self):
        return [self.first_col + x // 230 for x in self.fet.sd_x]

    @property
    def diff_y(self):
        return self.y0, self.y0 + self.fet.w

    def strips(self):
        """Each source or drain column as (net, column, li1 strip), in cell coordinates."""
        for k, x in enumerate(self.fet.sd_x):
            net = self.nets["S" if k % 2 == 0 else "D"]
            strip = next(r for r in self.fet.shapes.rects if r.layer == "li1" and r.x0 <= x <= r.x1)
            yield net, self.first_col + x // 230, strip.moved(self.x0, self.y0)


@dataclass
class Pin:
    net: str
    col: int
    rows: tuple
    direction: str = "INPUT"
    near: tuple = (0, 0)


@dataclass
class CellLayout:
    name: str
    sites: int
    backend: object
    fets: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    shapes: Shapes = field(default_factory=Shapes)
    routes: dict = field(default_factory=dict)

    @property
    def width(self):
        return self.sites * tech.SITE_W

    @property
    def columns(self):
        return range(1, 2 * self.sites)

    # PLACEMENT
    def fet(self, name, model, w, l, fingers, band, first_col, drain, gate, source, gate_of=None):
        fet = FingeredFet(model, w, l, fingers, backend=self.backend)
        body = "VNB" if fet.kind == "n" else "VPB"
        if (band == "n") != (fet.kind == "n"):
            raise LayoutError(f"{name}: {model} placed in the {band} band")
        placed = PlacedFet(name, fet, band, first_col, {"D": drain, "G": gate, "S": source, "B": body})
        placed.x0 = col_x(first_col)
        placed.y0 = N_BASE if band == "n" else P_TOP - fet.w
        if placed.sd_cols[0] < 2 or placed.sd_cols[-1] > 2 * self.sites - 2:
            raise LayoutError(f"{name}: columns {placed.sd_cols} leave the cell of {self.sites} sites")
        if gate_of is not None:
            # One poly column serves both devices, as in a static CMOS inverter
            if gate_of.band != "n" or band != "p" or gate_of.nets["G"] != gate \
                    or gate_of.gate_cols != placed.gate_cols or gate_of.fet.l != placed.fet.l:
                raise LayoutError(f"{name}: cannot share the gate of {gate_of.name}")
            placed.follower = True
            gate_of.partner = placed
        self.fets.append(placed)
        return placed

    def pin(self, net, near=None, direction="INPUT"):
        """A pin on li1, on two free track points of the pin grid, placed when the cell is routed.

        The spot nearest the net's own wires in a trial route without pins, with the least of the other nets'
        wiring around it, is taken. `near` (column, row) stands in for the net's wires where it has none, and
        decides between equal spots; by default it is the pin-grid column at or after the net's first source,
        drain or gate, on row 7.
        """
        if near is None:
            cols = [col for placed in self.fets for key, columns in (("S", placed.sd_cols[0::2]),
                                                                     ("D", placed.sd_cols[1::2]),
                                                                     ("G", placed.gate_cols))
                    if placed.nets[key] == net for col in columns]
            if not cols:
                raise LayoutError(f"{self.name}: pin {net} is on no placed device")
            near = (min(cols) | 1, 7)
        self.pins.append(Pin(net, None, (), direction, near))

    def fit(self, spare=0):
        """Narrow the cell to the least sites that hold every device, and `spare` more."""
        last = max(placed.sd_cols[-1] for placed in self.fets)
        self.sites = -(-(last + 2) // 2) + spare

    # GATE CONTACTS
    def _gate_poly(self, placed, row):
        """Poly of one device's gates, carried to a contact pad at `row`."""
        fet = placed.fet
        l = fet.l
        lo, hi = placed.diff_y
        pad_y = row_y(row)
        rects = []
        gx = [placed.x0 + g for g in fet.gate_x]
        for x in gx:
            x0, x1 = span(x, l)
            if placed.partner is not None:
                rects.append(Rect("poly", x0, hi, x1, placed.partner.diff_y[0]))
            elif placed.band == "n":
                rects.append(Rect("poly", x0, hi, x1, pad_y))
            else:
                rects.append(Rect("poly", x0, pad_y, x1, lo))
        bar = tech.RULES["poly.1a"]
        if len(gx) > 1:
            rects.append(Rect("poly", span(gx[0], l)[0], pad_y - bar // 2, span(gx[-1], l)[1], pad_y + bar - bar // 2))
        px = col_x(placed.pad_col)
        pad = [r for r in self.backend.poly_contact(px, pad_y) if r.layer == "poly"]
        return rects + pad

    def _assign_pads(self):
        band_top = max((p.diff_y[1] for p in self.fets if p.band == "n"), default=N_BASE)
        band_bottom = min((p.diff_y[0] for p in self.fets if p.band == "p"), default=P_TOP)
        # A poly contact keeps licon.14 from n diffusion, and licon.9 from psdm, which encloses p diffusion by psd.5a
        half = tech.RULES["licon.1"] // 2
        reach_n = half + tech.RULES["licon.14"]
        reach_p = half + max(tech.RULES["licon.14"], tech.RULES["licon.9"] + tech.RULES["nsd.5a"])
        n_rows = [j for j in range(ROWS) if row_y(j) - reach_n >= band_top and row_y(j) + reach_p <= band_bottom]
        p_rows = list(reversed(n_rows))
        placed_poly = []
        li_taken = []     # (net, rect) of contact strips and pads so far
        for placed in self.fets:
            li_taken += [(net, strip) for net, _, strip in placed.strips()]
        # A contact strip whose track points all lie under a rail cannot take a contact up to met1 on
        # itself, so it leaves through the point just past its end, which a pad beside it keeps free
        escape = {"n": {}, "p": {}}
        for placed in self.fets:
            for _, col, strip in placed.strips():
                held = [j for j in range(ROWS) if strip.y0 <= row_y(j) <= strip.y1]
                if any(j not in RAIL_ROWS for j in held):
                    continue
                if placed.band == "n":
                    escape["n"][col] = max(escape["n"].get(col, 0), held[-1] + 1)
                else:
                    escape["p"][col] = min(escape["p"].get(col, ROWS), held[0] - 1)
        order = sorted((p for p in self.fets if not p.follower), key=lambda p: (p.band, p.x0))
        for placed in order:
            if placed.pad_col is None:
                cols = placed.gate_cols
                placed.pad_col = cols[len(cols) // 2]
            gate = placed.nets["G"]
            rows = n_rows if placed.band == "n" else p_rows
            beside = [escape[placed.band][k] for k in (placed.pad_col - 1, placed.pad_col + 1)
                      if k in escape[placed.band]]
            rows = [j for j in rows if all(abs(j - e) >= 2 for e in beside)]
            for row in rows:
                poly = self._gate_poly(placed, row)
                pad_li = Rect("li1", col_x(placed.pad_col) - 85, row_y(row) - 165,
                              col_x(placed.pad_col) + 85, row_y(row) + 165)
                if all(distance(a, b) >= tech.RULES["poly.2"] for _, rects in placed_poly for a in rects for b in poly) \
                        and all(net == gate or distance(pad_li, r) >= tech.RULES["li.3"] for net, r in li_taken):
                    placed.pad_row = row
                    placed_poly.append((placed, poly))
                    li_taken.append((gate, pad_li))
                    break
            else:
                raise LayoutError(f"{self.name}: no row for the gate contact of {placed.name}")
        return placed_poly

    # ROUTING GRID
    def _grid(self, with_pins=True):
        owner = {LI: {}, M1: {}}
        terminals = {}
        fixed = []        # (layer, rect, net) that the router must keep clear of

        def claim(layer, node, net):
            held = owner[layer].get(node)
            if held is None or held == net:
                owner[layer][node] = net
            else:
                owner[layer][node] = BLOCKED

        for placed in self.fets:
            for net, col, strip in placed.strips():
                fixed.append((LI, strip, net))
                nodes = [(LI, col, j) for j in range(ROWS) if strip.y0 <= row_y(j) <= strip.y1]
                if not nodes:
                    raise LayoutError(f"{placed.name}: a contact strip holds no grid node")
                terminals.setdefault(net, []).append(nodes)
            if placed.follower:
                continue
            pad = Rect("li1", col_x(placed.pad_col) - 85, row_y(placed.pad_row) - 165,
                       col_x(placed.pad_col) + 85, row_y(placed.pad_row) + 165)
            fixed.append((LI, pad, placed.nets["G"]))
            terminals.setdefault(placed.nets["G"], []).append([(LI, placed.pad_col, placed.pad_row)])
        for layer, rect, net in fixed:
            self._claim_near(owner, layer, rect, net)
        for pin in self.pins:
            if pin.col is None:
                if not with_pins:
                    continue
                self._place_pin(pin, owner, fixed)
            rect = Rect("li1", col_x(pin.col) - 85, row_y(pin.rows[0]) - 85,
                        col_x(pin.col) + 85, row_y(pin.rows[-1]) + 85)
            fixed.append((LI, rect, pin.net))
            self._claim_near(owner, LI, rect, pin.net)
            terminals.setdefault(pin.net, []).append([(LI, pin.col, j) for j in pin.rows])
            # Keep met1 clear over a pin for the block router's contact
            for i in (pin.col - 1, pin.col, pin.col + 1):
                for j in pin.rows:
                    owner[M1][(i, j)] = BLOCKED
        # Rails own the met1 rows that they cover
        for i in range(0, 2 * self.sites + 1):
            for j in (0, 1):
                claim(M1, (i, j), "VGND")
            for j in (14, 15):
                claim(M1, (i, j), "VPWR")
        for net, rows in (("VGND", (0, 1)), ("VPWR", (14, 15))):
            if net in terminals:
                terminals[net].append([(M1, i, j) for i in self.columns for j in rows])
        for i in (0, 2 * self.sites):
            for j in range(ROWS):
                owner[LI][(i, j)] = BLOCKED
                if owner[M1].get((i, j)) not in ("VGND", "VPWR"):
                    owner[M1][(i, j)] = BLOCKED
        return owner, terminals

    def _claim_near(self, owner, layer, rect, net):
        hx, hy = NODE_HALF[layer]
        for i in range(0, 2 * self.sites + 1):
            for j in range(ROWS):
                node = Rect("n", col_x(i) - hx, row_y(j) - hy, col_x(i) + hx, row_y(j) + hy)
                if distance(node, rect) < SPACING[layer]:
                    held = owner[layer].get((i, j))
                    owner[layer][(i, j)] = net if held in (None, net) else BLOCKED

    def _escape_ways(self, col, rows, owner):
        """Ways out of a pin for the block router: a contact on one of its track points and a stub leaving it.

        Each way comes with the met1 nodes and the contact sites that must stay empty for it.
        """
        space = SPACING[M1]
        px, py = NODE_HALF[M1]
        half = tech.RAIL_W // 2
        rails = [Rect("met1", 0, -half, self.width, half),
                 Rect("met1", 0, tech.ROW_H - half, self.width, tech.ROW_H + half)]
        ways = []
        for row in rows:
            x, y = col_x(col), row_y(row)
            pad = Rect("met1", x - px, y - py, x + px, y + py)
            for direction in "NSEW":
                stub = {"N": Rect("met1", x - WIRE_HALF, y, x + WIRE_HALF, y + ESCAPE_REACH),
                        "S": Rect("met1", x - WIRE_HALF, y - ESCAPE_REACH, x + WIRE_HALF, y),
                        "E": Rect("met1", x, y - WIRE_HALF, x + ESCAPE_REACH, y + WIRE_HALF),
                        "W": Rect("met1", x - ESCAPE_REACH, y - WIRE_HALF, x, y + WIRE_HALF)}[direction]
                if stub.x0 < 0 or stub.x1 > self.width or any(distance(r, stub) < space for r in rails):
                    continue
                nodes, contacts = set(), set()
                for i in range(max(col - 4, 0), min(col + 5, 2 * self.sites + 1)):
                    for j in range(max(rows[0] - 3, 0), min(rows[-1] + 4, ROWS)):
                        cx, cy = col_x(i), row_y(j)
                        square = Rect("n", cx - WIRE_HALF, cy - WIRE_HALF, cx + WIRE_HALF, cy + WIRE_HALF)
                        landing = Rect("n", cx - px, cy - py, cx + px, cy + py)
                        if min(distance(square, pad), distance(square, stub)) < space:
                            nodes.add((i, j))
                        if min(distance(landing, pad), distance(landing, stub)) < space:
                            contacts.add((i, j))
                if all(owner[M1].get(node) in (None, BLOCKED) for node in nodes):
                    ways.append((nodes, contacts))
        return ways

    def _place_pin(self, pin, owner, fixed):
        """The free pair of track points on an odd column (the pin grid) that is nearest the net's trial route
        and least crowded by the other nets' trial routes."""
        want_col, want_row = pin.near
        spots = []
        for col in range(1, 2 * self.sites, 2):
            for row in range(3, 12):
                rows = (row, row + 1)
                rect = Rect("li1", col_x(col) - 85, row_y(row) - 85, col_x(col) + 85, row_y(row + 1) + 85)
                if any(net != pin.net and distance(rect, other) < SPACING[LI] for _, other, net in fixed):
                    continue
                if any(owner[LI].get((i, j)) not in (None, pin.net) for i in (col - 1, col, col + 1) for j in rows):
                    continue
                if any(owner[M1].get((i, j)) is not None for i in (col - 1, col, col + 1) for j in rows):
                    continue
                crowd = sum(1 for i in (col - 1, col, col + 1) for j in rows
                            for layer in (LI, M1) if self._trial_use.get((layer, i, j), pin.net) != pin.net)
                reach = min((abs(col - i) + 2 * abs(r - j) for (layer, i, j), net in self._trial_use.items()
                             if net == pin.net and layer == LI for r in rows), default=None)
                if reach is None:
                    reach = abs(col - want_col) + 2 * abs(row - want_row)
                spots.append((reach + 3 * crowd, abs(col - want_col) + abs(row - want_row), col, rows))
        if not spots:
            raise LayoutError(f"{self.name}: no room for pin {pin.net}")
        _, _, pin.col, pin.rows = min(spots)

    def _hard_ok(self, owner, fixed_used, layer, node, net):
        """Claims of drawn shapes and other nets' terminals are never crossed."""
        held = owner[layer].get(node)
        if held not in (None, net):
            return False
        i, j = node
        for other in ((i - 1, j), node, (i + 1, j)):
            held = fixed_used[layer].get(other)
            if held is not None and held != net:
                return False
        return True

    def _search(self, net, tree, targets, hard, cost_of, via_cost_of, barred):
        best = {node: 0 for node in tree}
        prev = {}
        heap = [(0, node) for node in tree]
        heapq.heapify(heap)
        while heap:
            cost, node = heapq.heappop(heap)
            if cost > best.get(node, math.inf):
                continue
            if node in targets and node not in tree:
                path = [node]
                while path[-1] in prev:
                    path.append(prev[path[-1]])
                return path
            layer, i, j = node
            steps = []
            for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                ni, nj = i + di, j + dj
                if 0 < ni < 2 * self.sites and 0 <= nj < ROWS:
                    base = (3 if di else 2) if layer == LI else (1 if di else 2)
                    steps.append(((layer, ni, nj), base))
            steps.append(((M1 if layer == LI else LI, i, j), None))
            for nxt, base in steps:
                nl, ni, nj = nxt
                if not hard(nl, (ni, nj)):
                    continue
                if base is None:
                    # A contact on the outer tracks would face the mirrored row's own (ct.2)
                    if (i, j) in barred or j in (0, ROWS - 1):
                        continue
                    step = via_cost_of((i, j))
                else:
                    step = base * cost_of(nl, (ni, nj))
                c = cost + step
                if c < best.get(nxt, math.inf):
                    best[nxt] = c
                    prev[nxt] = node
                    heapq.heappush(heap, (c, nxt))
        return None

    def _route_net(self, net, groups, hard, cost_of, via_cost_of):
        tree = set(groups[0])
        edges, via_nodes = [], []
        pending = [set(g) for g in groups[1:]]
        barred = set()
        fallback = None
        while True:
            pending = [g for g in pending if not (g & tree)]
            if not pending:
                break
            targets = set().union(*pending)
            path = self._search(net, tree, targets, hard, cost_of, via_cost_of, barred)
            if path is None and fallback is None:
                return None
            if path is None:
                # Keep the clashing path; the clash counts as congestion and the next pass avoids it
                path, fallback, barred = fallback, None, set()
            else:
                # A path may not put a contact beside another of its own or of the net's earlier paths (ct.2);
                # bar the later one and search again
                new_vias = [(a[1], a[2]) for a, b in zip(path, path[1:]) if a[0] != b[0]]
                clash = next((v for n, v in enumerate(new_vias) for w in new_vias[n + 1:] + via_nodes
                              if v != w and abs(v[0] - w[0]) <= 1 and abs(v[1] - w[1]) <= 1), None)
                if clash is not None:
                    barred.add(clash)
                    fallback = fallback or path
                    continue
            fallback, barred = None, set()
            for a, b in zip(path, path[1:]):
                if a[0] != b[0]:
                    via_nodes.append((a[1], a[2]))
                else:
                    edges.append((a, b))
            tree |= set(path)
            for g in pending:
                if g & tree:
                    tree |= g
        return edges, via_nodes, tree

    def route(self):
        """Route without the pins, put each pin beside its own net's wires, then route again with them.

        Each schedule of SCHEDULES is tried in turn until one routes without sharing.
        """
        failures = []
        for seed, growth in SCHEDULES:
            for pin in self.pins:
                pin.col, pin.rows = None, ()
            self._trial_use = {}
            try:
                for net, (edges, vias, tree) in self._negotiate(False, seed, growth).items():
                    for node in tree:
                        self._trial_use[node] = net
                return self._negotiate(True, seed, growth)
            except CongestionError as error:
                failures.append(str(error).split(": ", 1)[1])
        raise CongestionError(f"{self.name}: every schedule failed ({'; '.join(failures)})")

    def _negotiate(self, with_pins, seed=None, growth=1.3, iterations=PASSES):
        """Negotiated congestion: every net is routed, then nets that share a track pay more, until none do.

        Each pin's way out for the block router takes part as a net of its own. Before every pass it takes
        the way that the last routes cross least, and wires or contacts that cross it count as shared.
        """
        owner, terminals = self._grid(with_pins)
        nets = sorted((n for n in terminals if len(terminals[n]) > 1),
                      key=lambda n: (n in ("VGND", "VPWR"), -len(terminals[n]), n))
        fixed_used = {LI: {}, M1: {}}
        for net, groups in terminals.items():
            for g in groups:
                for layer, i, j in g:
                    fixed_used[layer][(i, j)] = net
        ways = {}
        if with_pins:
            for pin in self.pins:
                ways[pin.net] = self._escape_ways(pin.col, pin.rows, owner)
                if not ways[pin.net]:
                    raise LayoutError(f"{self.name}: pin {pin.net} has no way out for the block router")
        history = {}
        routes = {}
        penalty = 1.0
        escapes = {pin_net: options[0] for pin_net, options in ways.items()}
        shuffler = random.Random(seed) if seed is not None else None
        for iteration in range(iterations):
            order = list(nets)
            if shuffler is not None and iteration:
                shuffler.shuffle(order)
            for net in order:
                routes.pop(net, None)
                use = {LI: {}, M1: {}}
                via_use = {}
                for other, (edges, vias, tree) in routes.items():
                    for layer, i, j in tree:
                        for k in (i - 1, i, i + 1):
                            use[layer].setdefault((k, j), set()).add(other)
                    for i, j in vias:
                        for di in (-1, 0, 1):
                            for dj in (-1, 0, 1):
                                via_use.setdefault((i + di, j + dj), set()).add(other)
                for pin_net, (nodes, contacts) in escapes.items():
                    for node in nodes:
                        use[M1].setdefault(node, set()).add(("escape", pin_net))
                    for node in contacts:
                        via_use.setdefault(node, set()).add(("escape", pin_net))

                def hard(layer, node, net=net):
                    return self._hard_ok(owner, fixed_used, layer, node, net)

                def cost_of(layer, node, use=use):
                    return (1 + history.get((layer, node), 0)) * (1 + penalty * len(use[layer].get(node, ())))

                def via_cost_of(node, via_use=via_use, use=use):
                    crowd = len(via_use.get(node, ())) + len(use[LI].get(node, ())) + len(use[M1].get(node, ()))
                    return 3 * (1 + history.get(("via", node), 0)) * (1 + penalty * crowd)

                routed = self._route_net(net, terminals[net], hard, cost_of, via_cost_of)
                if routed is None:
                    raise LayoutError(f"{self.name}: net {net} has no path at all")
                routes[net] = routed
            conflicts = self._conflicts(routes)
            wires = {(i, j) for edges, vias, tree in routes.values() for layer, i, j in tree if layer == M1}
            contacts_used = {node for edges, vias, tree in routes.values() for node in vias}
            for nodes, contacts in escapes.values():
                conflicts |= {(M1, node) for node in nodes & wires}
                conflicts |= {("via", node) for node in contacts & contacts_used}
            if not conflicts:
                self.routes = routes
                return routes
            for key in conflicts:
                history[key] = history.get(key, 0) + 1
            penalty *= growth
            for pin_net, options in ways.items():
                escapes[pin_net] = min(options, key=lambda way: len(way[0] & wires) + len(way[1] & contacts_used))
        raise CongestionError(f"{self.name}: routing still shares {len(conflicts)} track points after {iterations} passes")

    def _conflicts(self, routes):
        seen = {LI: {}, M1: {}}
        vias = {}
        bad = set()
        for net, (edges, via_nodes, tree) in routes.items():
            for layer, i, j in tree:
                seen[layer].setdefault((i, j), set()).add(net)
            for v in via_nodes:
                vias.setdefault(v, set()).add(net)
        for layer in (LI, M1):
            for (i, j), holders in seen[layer].items():
                near = set(holders)
                for k in (i - 1, i + 1):
                    near |= seen[layer].get((k, j), set())
                if len(near) > 1:
                    bad.add((layer, (i, j)))
        for (i, j), holders in vias.items():
            for di in (-1, 0, 1):
                for dj in (-1, 0, 1):
                    if (di or dj) and (i + di, j + dj) in vias:
                        bad.add(("via", (i, j)))
            if len(holders) > 1:
                bad.add(("via", (i, j)))
        return bad

    # DRAWING
    def draw(self):
        width, height = self.width, tech.ROW_H
        s = self.shapes
        placed_poly = self._assign_pads()
        wiring = {}      # (net, layer) -> rects, for closing same-net notches

        def wire(net, rect):
            wiring.setdefault((net, rect.layer), []).append(rect)
            s.add(rect)

        for placed in self.fets:
            for r in placed.fet.shapes.rects:
                if r.layer not in ("poly", "li1"):
                    s.add(r.moved(placed.x0, placed.y0))
            for net, _, strip in placed.strips():
                wire(net, strip)
        for placed in self.fets:
            for r in placed.fet.shapes.rects:
                if r.layer == "poly":
                    s.add(r.moved(placed.x0, placed.y0))
        for placed, poly in placed_poly:
            s.extend(poly)
            for r in self.backend.poly_contact(col_x(placed.pad_col), row_y(placed.pad_row)):
                if r.layer == "licon1":
                    s.add(r)
                elif r.layer == "li1":
                    wire(placed.nets["G"], r)
        self._draw_npc(placed_poly)
        self.route()
        for net, (edges, via_nodes, tree) in self.routes.items():
            for layer, i, j in tree:
                if layer == M1 and j in RAIL_ROWS:
                    continue     # inside a rail
                hx = 85 if layer == LI else 70
                wire(net, Rect("li1" if layer == LI else "met1", col_x(i) - hx, row_y(j) - hx,
                               col_x(i) + hx, row_y(j) + hx))
            for a, b in edges:
                if a[0] == M1 and a[2] in RAIL_ROWS and b[2] in RAIL_ROWS:
                    continue
                layer = "li1" if a[0] == LI else "met1"
                half = 85 if a[0] == LI else 70
                xa, ya, xb, yb = col_x(a[1]), row_y(a[2]), col_x(b[1]), row_y(b[2])
                wire(net, Rect(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half))
            # No met1 piece off the rails can fall under m1.6 (0.083 um2). Each joins at least two contacts, which
            # never sit on neighbouring nodes (ct.2), so its two pads of 0.067 um2 never overlap.
            for i, j in via_nodes:
                for r in self.backend.mcon(col_x(i), row_y(j)):
                    if r.layer == "mcon":
                        s.add(r)
                    else:
                        wire(net, r)
        for pin in self.pins:
            wire(pin.net, Rect("li1", col_x(pin.col) - 85, row_y(pin.rows[0]) - 85,
                               col_x(pin.col) + 85, row_y(pin.rows[-1]) + 85))
        for (net, layer), rects in wiring.items():
            s.extend(_close_notches(rects, SPACING[LI if layer == "li1" else M1]))
        # Rails
        half = tech.RAIL_W // 2
        s.add(Rect("met1", 0, -half, width, half))
        s.add(Rect("met1", 0, height - half, width, height + half))
        # Wells and implants
        s.add(Rect("nwell", -tech.NWELL_EXT, tech.NWELL_Y, width + tech.NWELL_EXT, height + tech.NWELL_EXT))
        s.add(Rect("nsdm", 0, -tech.NWELL_EXT, width, tech.NWELL_Y))
        s.add(Rect("psdm", 0, tech.NWELL_Y, width, height + tech.NWELL_EXT))
        s.add(Rect("prboundary", 0, 0, width, height))
        self._labels()
        return s

    def _draw_npc(self, placed_poly):
        rows = sorted({p.pad_row for p, _ in placed_poly})
        clusters = []
        for r in rows:
            if clusters and r - clusters[-1][-1] <= 1:
                clusters[-1].append(r)
            else:
                clusters.append([r])
        for cluster in clusters:
            pads = [p for p, _ in placed_poly if p.pad_row in cluster]
            npc = [r for p in pads for r in self.backend.poly_contact(col_x(p.pad_col), row_y(p.pad_row))
                   if r.layer == "npc"]
            x0, x1 = min(r.x0 for r in npc), max(r.x1 for r in npc)
            y0, y1 = min(r.y0 for r in npc), max(r.y1 for r in npc)
            if x1 - x0 < tech.RULES["npc.1"]:
                x1 = x0 + tech.RULES["npc.1"]
            self.shapes.add(Rect("npc", x0, y0, x1, y1))

    def _labels(self):
        s = self.shapes
        for pin in self.pins:
            x = col_x(pin.col)
            rect = Rect("li1.pin", x - 85, row_y(pin.rows[0]) - 85, x + 85, row_y(pin.rows[-1]) + 85)
            s.add(rect)
            s.labels.append(Label("li1.label", pin.net, x, (rect.y0 + rect.y1) // 2))
        mid = min(230, self.width // 2)
        s.add(Rect("met1.pin", 0, -tech.RAIL_W // 2, self.width, tech.RAIL_W // 2))
        s.add(Rect("met1.pin", 0, tech.ROW_H - tech.RAIL_W // 2, self.width, tech.ROW_H + tech.RAIL_W // 2))
        s.labels.append(Label("met1.label", "VGND", mid, 0))
        s.labels.append(Label("met1.label", "VPWR", mid, tech.ROW_H))
        s.add(Rect("nwell.pin", mid - 85, tech.ROW_H - 385, mid + 85, tech.ROW_H - 215))
        s.add(Rect("pwell.pin", mid - 85, 215, mid + 85, 385))
        s.labels.append(Label("nwell.label", "VPB", mid, tech.ROW_H - 300))
        s.labels.append(Label("pwell.label", "VNB", mid, 300))


def _close_notches(rects, space):
    """Fill each gap under `space` between two pieces of one net, so that the merged shape has no notch."""
    fills = []
    for n, a in enumerate(rects):
        for b in rects[n + 1:]:
            gap = distance(a, b)
            if gap == 0 or gap >= space:
                continue
            y0, y1 = max(a.y0, b.y0), min(a.y1, b.y1)
            x0, x1 = max(a.x0, b.x0), min(a.x1, b.x1)
            if y1 > y0:          # side by side
                fills.append(Rect(a.layer, min(a.x1, b.x1), y0, max(a.x0, b.x0), y1))
            elif x1 > x0:        # one above the other
                fills.append(Rect(a.layer, x0, min(a.y1, b.y1), x1, max(a.y0, b.y0)))
            else:                # corner to corner
                fills.append(Rect(a.layer, min(a.x1, b.x1), min(a.y1, b.y1), max(a.x0, b.x0), max(a.y0, b.y0)))
    return fills
