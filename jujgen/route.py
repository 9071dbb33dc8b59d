"""The router: Manhattan routes on met1 (horizontal) and met2 (vertical) on a
track grid, via1 where a route changes layer, obstacles from placed shapes.

    r = Router(cell, area)            # area: the DBox the routes stay inside
    r.obstacle("met1", box, net)      # shapes already drawn, with their nets
    r.connect(net, pins)              # pins: [(metal, DBox)], joined in order

Tracks are a lattice of `pitch` um plus the centre lines of every pin, so a
route can land on a narrow device column.  A track point is free on a layer
when a via pad (0.32 um square: 0.085 um round the via, rule via.5a and m2.5)
centred there keeps the spacing rule (m1.2, m2.2: 0.14 um) from every shape
of another net; a wire (0.26 um: via.4a and m2.4 round a 0.15 um via) between
two points must keep it too.  The search is A* over the track points; a net
that finds no path raises RouteError.  Every wire and via drawn becomes an
obstacle for the nets that follow, so routes keep the spacing by construction.
"""
import heapq

from klayout.db import DBox

from jujgen.shapes import box, snap
from jujgen.tech import rule

WIRE = 0.26       # via 0.15 + 2 x 0.055 (via.4a, m2.4)
PAD = 0.32        # via 0.15 + 2 x 0.085 (via.5a, m2.5)
VIA = 0.15        # via.1a
METALS = ("met1", "met2")


class RouteError(RuntimeError):
    pass


def _grow(b, d):
    return DBox(b.left - d, b.bottom - d, b.right + d, b.top + d)


def _hits(a, b):
    """True where boxes a and b overlap with positive area."""
    return a.left < b.right - 1e-9 and b.left < a.right - 1e-9 and \
        a.bottom < b.top - 1e-9 and b.bottom < a.top - 1e-9


def _touch(a, b):
    """True where boxes a and b overlap or share an edge of positive length."""
    ox = min(a.right, b.right) - max(a.left, b.left)
    oy = min(a.top, b.top) - max(a.bottom, b.bottom)
    return ox >= -1e-9 and oy >= -1e-9 and (ox > 1e-9 or oy > 1e-9)


class Router:
    def __init__(self, cell, area, pitch=0.5):
        self.cell = cell
        self.area = area
        self.pitch = pitch
        self.space = {"met1": rule("m1.2 (spacing)"), "met2": rule("m2.2 (spacing)")}
        self.shapes = {m: [] for m in METALS}      # (DBox, net)
        self.xs, self.ys = set(), set()

    def obstacle(self, metal, b, net):
        if metal in self.shapes:
            self.shapes[metal].append((b, net))

    def obstacles_from(self, pins_by_net):
        """Every pin box of every net is an obstacle for the other nets."""
        for net, pins in pins_by_net.items():
            for metal, b in pins:
                self.obstacle(metal, b, net)

    # -- the track grid -------------------------------------------------
    def _tracks(self, pins):
        a, p = self.area, self.pitch
        fixed_x = {snap(b.center().x) for _, b in pins}
        fixed_y = {snap(b.center().y) for _, b in pins}
        for _, b in pins:          # pins wider than a pad: a point at each end too
            if b.width() > PAD + p:
                fixed_x |= {snap(b.left + PAD / 2), snap(b.right - PAD / 2)}
            if b.height() > PAD + p:
                fixed_y |= {snap(b.bottom + PAD / 2), snap(b.top - PAD / 2)}

        def axis(lo, hi, fixed):
            out = set(fixed)
            v = lo + PAD / 2
            while v <= hi - PAD / 2 + 1e-9:
                if all(abs(v - f) >= p / 2 for f in fixed):
                    out.add(snap(v))
                v += p
            return sorted(x for x in out if lo + PAD / 2 - 1e-9 <= x <= hi - PAD / 2 + 1e-9)
        return axis(a.left, a.right, fixed_x), axis(a.bottom, a.top, fixed_y)

    def _clear(self, metal, shape, net):
        """A new shape keeps the spacing from every shape on its layer: one of
        another net must stay `space` away; one of the same net must either
        touch it or stay as far (the rule knows no nets)."""
        halo = _grow(shape, self.space[metal])
        for b, n in self.shapes[metal]:
            if _hits(halo, b) and (n != net or not _touch(shape, b)):
                return False
        return True

    def _free_point(self, metal, x, y, net):
        pad = DBox(x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        return self._clear(metal, pad, net)

    def _free_wire(self, metal, x0, y0, x1, y1, net):
        w = DBox(min(x0, x1) - WIRE / 2, min(y0, y1) - WIRE / 2,
                 max(x0, x1) + WIRE / 2, max(y0, y1) + WIRE / 2)
        return self._clear(metal, w, net)

    # -- one connection ---------------------------------------------------
    def _inside(self, metal, x, y, pins):
        for m, b in pins:
            if m == metal and b.left + PAD / 2 - 1e-9 <= x <= b.right - PAD / 2 + 1e-9 \
                    and b.bottom + PAD / 2 - 1e-9 <= y <= b.top - PAD / 2 + 1e-9:
                return True
        # a narrow pin: the point on its centre line is enough when a wire lands along it
        for m, b in pins:
            if m == metal and abs(x - b.center().x) < 1e-6 and b.bottom - 1e-9 <= y <= b.top + 1e-9 \
                    and b.width() >= WIRE - 1e-9:
                return True
        return False

    def _search(self, net, src, dst):
        xs, ys = self._tracks(src + dst)
        starts = [(m, i, j) for m in METALS for i, x in enumerate(xs) for j, y in enumerate(ys)
                  if self._inside(m, x, y, src) and self._free_point(m, x, y, net)]
        goals = {(m, i, j) for m in METALS for i, x in enumerate(xs) for j, y in enumerate(ys)
                 if self._inside(m, x, y, dst) and self._free_point(m, x, y, net)}
        if not starts or not goals:
            raise RouteError(f"net {net}: a pin has no free track point")
        gx = [xs[i] for _, i, _ in goals]
        gy = [ys[j] for _, _, j in goals]

        def h(i, j):
            return min(abs(xs[i] - a) + abs(ys[j] - b) for a, b in zip(gx, gy))
        free = {}

        def ok(node):
            if node not in free:
                m, i, j = node
                free[node] = self._free_point(m, xs[i], ys[j], net)
            return free[node]
        via_cost = 1.0
        heap = [(h(i, j), 0.0, n) for n in starts for (_, i, j) in [n]]
        heapq.heapify(heap)
        came = {n: None for n in starts}
        cost = {n: 0.0 for n in starts}
        while heap:
            _, c, node = heapq.heappop(heap)
            if node in goals:
                path = [node]
                while came[path[-1]] is not None:
                    path.append(came[path[-1]])
                return xs, ys, path[::-1]
            if c > cost.get(node, 1e18) + 1e-12:
                continue
            m, i, j = node
            nbrs = []
            if m == "met1":
                nbrs += [("met1", i + d, j) for d in (-1, 1) if 0 <= i + d < len(xs)]
            else:
                nbrs += [("met2", i, j + d) for d in (-1, 1) if 0 <= j + d < len(ys)]
            other = "met2" if m == "met1" else "met1"
            nbrs.append((other, i, j))
            for nb in nbrs:
                if not ok(nb):
                    continue
                nm, ni, nj = nb
                if nm == m:
                    if not self._free_wire(m, xs[i], ys[j], xs[ni], ys[nj], net):
                        continue
                    step = abs(xs[ni] - xs[i]) + abs(ys[nj] - ys[j])
                else:
                    step = via_cost
                nc = c + step
                if nc < cost.get(nb, 1e18) - 1e-12:
                    cost[nb] = nc
                    came[nb] = node
                    heapq.heappush(heap, (nc + h(ni, nj), nc, nb))
        raise RouteError(f"net {net}: no path between its pins inside {self.area}")

    def _draw(self, net, xs, ys, path):
        drawn = []

        def add(metal, b):
            box(self.cell, metal, b.left, b.bottom, b.right, b.top)
            self.obstacle(metal, b, net)
            drawn.append((metal, b))
        # merge runs on one layer into wires; a via at each change of layer
        run = [path[0]]
        for node in path[1:] + [None]:
            if node is not None and node[0] == run[-1][0]:
                run.append(node)
                continue
            m = run[0][0]
            (_, i0, j0), (_, i1, j1) = run[0], run[-1]
            x0, x1 = sorted((xs[i0], xs[i1]))
            y0, y1 = sorted((ys[j0], ys[j1]))
            add(m, DBox(x0 - WIRE / 2, y0 - WIRE / 2, x1 + WIRE / 2, y1 + WIRE / 2))
            if node is not None:
                _, i, j = node
                x, y = xs[i], ys[j]
                box(self.cell, "via", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
                for mm in METALS:
                    add(mm, DBox(x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2))
                run = [node]
        # a lone point: a pad, so the route end meets the area rules
        return drawn

    def connect(self, net, pins):
        """Join all pins of one net; pins that already touch count as one.
        Groups are joined in the order of their first pin; returns the
        shapes drawn."""
        groups = _groups(pins)
        if len(groups) < 2:
            return []
        tree = list(groups[0])
        out = []
        for g in groups[1:]:
            xs, ys, path = self._search(net, g, tree)
            shapes = self._draw(net, xs, ys, path)
            out += shapes
            tree += g + shapes
        return out


def _groups(pins):
    """Pins split into groups that touch on the same metal, in first-pin order."""
    groups = []
    for p in pins:
        hit = [g for g in groups if any(m == p[0] and _touch(b, p[1]) for m, b in g)]
        merged = [p]
        for g in hit:
            merged = g + merged
            groups.remove(g)
        groups.append(merged)
    first = {id(p): i for i, p in enumerate(pins)}
    return sorted(groups, key=lambda g: min(first[id(p)] for p in g))
