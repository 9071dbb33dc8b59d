"""Grid router on met1 (horizontal) and met2 (vertical), via1 between them."""
import heapq
from bisect import bisect_left, bisect_right

from scipy.spatial import cKDTree

from klayout.db import DBox

from jujgen.shapes import box, snap
from jujgen.tech import rule

# sizes in um
BUCKET = 2.0      # side of the squares that index the obstacles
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
    """Routes nets one at a time into cell, inside the DBox area.  Every wire and via
    drawn becomes an obstacle for the nets that follow, so the routes keep the spacing
    rules by construction."""

    def __init__(self, cell, area, pitch=0.5):
        self.cell = cell
        self.area = area
        self.pitch = pitch
        self.space = {"met1": rule("m1.2 (spacing)"), "met2": rule("m2.2 (spacing)")}
        self.shapes = {m: [] for m in METALS}      # (DBox, net)
        self.index = {m: {} for m in METALS}       # bucket -> [(DBox, net)]
        self.slow_boxes = {m: [] for m in METALS}  # (DBox, cost factor)
        self.vias = {}                             # bucket -> [DBox]

    def slow(self, metal, b, factor):
        """Runs on metal whose middle lies in box b cost factor times their
        length, so that routes keep to the channels and leave device rows open."""
        self.slow_boxes[metal].append((b, factor))

    def _factor(self, metal, x, y):
        f = 1.0
        for b, k in self.slow_boxes[metal]:
            if b.left <= x <= b.right and b.bottom <= y <= b.top:
                f = max(f, k)
        return f

    @staticmethod
    def _buckets(b):
        i0, i1 = int(b.left // BUCKET), int(b.right // BUCKET)
        j0, j1 = int(b.bottom // BUCKET), int(b.top // BUCKET)
        return [(i, j) for i in range(i0, i1 + 1) for j in range(j0, j1 + 1)]

    def obstacle(self, metal, b, net):
        """A shape of net already drawn.  Layers other than met1 and met2 are ignored."""
        if metal in self.shapes:
            self.shapes[metal].append((b, net))
            for key in self._buckets(b):
                self.index[metal].setdefault(key, []).append((b, net))

    def _near(self, metal, b):
        seen, out = set(), []
        for key in self._buckets(b):
            for item in self.index[metal].get(key, ()):
                if id(item) not in seen:
                    seen.add(id(item))
                    out.append(item)
        return out

    def obstacles_from(self, pins_by_net):
        """Every pin box of every net is an obstacle for the other nets."""
        for net, pins in pins_by_net.items():
            for metal, b in pins:
                self.obstacle(metal, b, net)

    # track grid
    def _tracks(self, pins, area):
        """Track lines: the centre lines of the narrowest pins first, then the other
        pins' lines, then a lattice of the pitch.  The pin lines let a route land on a
        narrow device column.  Two lines closer than a via and its spacing would let two
        vias of one net break via.2, so the later one is dropped."""
        a, p = area, self.pitch
        apart = VIA + rule("via.2 (spacing)")

        # (line, slack), where a pin no wider than a pad must be met on its centre line
        fixed_x = [(snap(b.center().x), b.width() - PAD) for _, b in pins]
        fixed_y = [(snap(b.center().y), b.height() - PAD) for _, b in pins]

        # a point near each end of a wide pin
        for _, b in pins:
            if b.width() > PAD + p:
                fixed_x += [(snap(b.left + PAD / 2), p), (snap(b.right - PAD / 2), p)]
            if b.height() > PAD + p:
                fixed_y += [(snap(b.bottom + PAD / 2), p), (snap(b.top - PAD / 2), p)]

        def axis(lo, hi, fixed):
            inside = [f for f, _ in sorted(fixed, key=lambda t: max(t[1], 0.0))
                      if lo + PAD / 2 - 1e-9 <= f <= hi - PAD / 2 + 1e-9]
            kept = []
            for f in inside:
                if all(f == k or abs(f - k) >= apart - 1e-9 for k in kept):
                    kept.append(f)
            out = set(kept)
            v = lo + PAD / 2
            while v <= hi - PAD / 2 + 1e-9:
                if all(abs(v - f) >= apart - 1e-9 for f in kept):
                    out.add(snap(v))
                v += p
            return sorted(out)
        return axis(a.left, a.right, fixed_x), axis(a.bottom, a.top, fixed_y)

    def _clear(self, metal, shape, net):
        """True when a new shape keeps the spacing on its layer.  A shape of another
        net must stay `space` away, and one of the same net must touch it or stay as
        far, because the rule knows no nets."""
        halo = _grow(shape, self.space[metal])
        for b, n in self._near(metal, halo):
            if _hits(halo, b) and (n != net or not _touch(shape, b)):
                return False
        return True

    def _free_point(self, metal, x, y, net):
        """True when a via pad centred at (x, y) keeps the spacing on metal."""
        pad = DBox(x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        return self._clear(metal, pad, net)

    def _free_via(self, x, y):
        """A via here keeps via.2 from every via drawn so far, of any net (pads
        of one net may touch, their vias may not come closer)."""
        cut = DBox(x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        halo = _grow(cut, rule("via.2 (spacing)"))
        for key in self._buckets(halo):
            for b in self.vias.get(key, ()):
                if _hits(halo, b) and b != cut:
                    return False
        return True

    def _free_wire(self, metal, x0, y0, x1, y1, net):
        """True when a wire piece between two track points keeps the spacing.  A
        shape of its own net just beyond either end is allowed, because the run goes
        on into it and every point where a run stops (pin, via) is checked as a pad."""
        w = DBox(min(x0, x1) - WIRE / 2, min(y0, y1) - WIRE / 2,
                 max(x0, x1) + WIRE / 2, max(y0, y1) + WIRE / 2)
        sp = self.space[metal]
        if x0 == x1:
            ahead = DBox(w.left, w.bottom - sp, w.right, w.top + sp)
        else:
            ahead = DBox(w.left - sp, w.bottom, w.right + sp, w.top)
        halo = _grow(w, sp)
        for b, n in self._near(metal, halo):
            if not _hits(halo, b) or (n == net and _touch(w, b)):
                continue
            if n == net and _hits(ahead, b):
                continue
            return False
        return True

    # one connection
    def _points(self, pins, xs, ys, net):
        """The free track points (metal, i, j) where a route may land on pins."""
        out = set()

        def span(axis, lo, hi):
            return range(bisect_left(axis, lo - 1e-9), bisect_right(axis, hi + 1e-9))

        for m, b in pins:
            if m not in METALS:
                continue
            cand = {(i, j) for i in span(xs, b.left + PAD / 2, b.right - PAD / 2)
                    for j in span(ys, b.bottom + PAD / 2, b.top - PAD / 2)}
            if b.width() >= WIRE - 1e-9:
                cx = b.center().x
                cand |= {(i, j) for i in span(xs, cx - 1e-6, cx + 1e-6)
                         for j in span(ys, b.bottom, b.top)}
            if b.height() >= WIRE - 1e-9:
                cy = b.center().y
                cand |= {(i, j) for i in span(xs, b.left, b.right)
                         for j in span(ys, cy - 1e-6, cy + 1e-6)}
            out |= {(m, i, j) for i, j in cand if self._free_point(m, xs[i], ys[j], net)}
        return out

    def _search(self, net, src, dst, area):
        """A* over the track points from the src pins to the dst pins."""
        xs, ys = self._tracks(src + dst, area)
        starts = sorted(self._points(src, xs, ys, net))
        goals = self._points(dst, xs, ys, net)
        if not starts or not goals:
            raise RouteError(f"net {net}: a pin has no free track point")
        near = cKDTree([(xs[i], ys[j]) for _, i, j in goals])

        def h(i, j):
            return near.query((xs[i], ys[j]), p=1)[0]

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

            # along the layer, or a via to the other
            m, i, j = node
            nbrs = []
            if m == "met1":
                nbrs += [("met1", i + d, j) for d in (-1, 1) if 0 <= i + d < len(xs)]
            else:
                nbrs += [("met2", i, j + d) for d in (-1, 1) if 0 <= j + d < len(ys)]
            other = "met2" if m == "met1" else "met1"
            nbrs.append((other, i, j))
            for nb in nbrs:
                nm, ni, nj = nb
                if nm != m and not (ok(node) and ok(nb) and self._free_via(xs[i], ys[j])):
                    continue
                if nm == m:
                    if not self._free_wire(m, xs[i], ys[j], xs[ni], ys[nj], net):
                        continue
                    step = abs(xs[ni] - xs[i]) + abs(ys[nj] - ys[j])
                    step *= self._factor(m, (xs[ni] + xs[i]) / 2, (ys[nj] + ys[j]) / 2)
                else:
                    step = via_cost
                nc = c + step
                if nc < cost.get(nb, 1e18) - 1e-12:
                    cost[nb] = nc
                    came[nb] = node
                    heapq.heappush(heap, (nc + h(ni, nj), nc, nb))
        raise RouteError(f"net {net}: no path between its pins inside {area}")

    def _draw(self, net, xs, ys, path):
        drawn = []

        def add(metal, b):
            box(self.cell, metal, b.left, b.bottom, b.right, b.top)
            self.obstacle(metal, b, net)
            drawn.append((metal, b))

        # runs on one layer become wires, with a via at each change of layer
        run = [path[0]]
        last = None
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
                cut = box(self.cell, "via", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
                for key in self._buckets(cut):
                    self.vias.setdefault(key, []).append(cut)
                pad = DBox(x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)

                # Two vias on tracks closer than a pad and its spacing leave a notch
                # between their pads on the run's layer and a gap on the other.  We
                # fill it on both layers, which is safe because the fill lies inside
                # the halos that both pads were checked with.
                gap = 0.0
                if last is not None:
                    gap = abs(x - last.center().x) + abs(y - last.center().y) - PAD
                for mm in METALS:
                    add(mm, pad)
                    if 1e-9 < gap < self.space[mm] - 1e-9:
                        add(mm, last + pad)
                last = pad
                run = [node]
        return drawn

    def connect(self, net, pins, area=None):
        """Join all pins of one net and return the shapes drawn.  Pins that already
        touch count as one group, and groups are joined in the order of their first
        pin.  area (a DBox) keeps this net's routes inside it."""
        area = area or self.area

        groups = _groups(pins)
        if len(groups) < 2:
            return []
        tree = list(groups[0])
        out = []
        for g in groups[1:]:
            xs, ys, path = self._search(net, g, tree, area)
            shapes = self._draw(net, xs, ys, path)
            out += shapes
            tree += g + shapes
        return out


def route_all(top, bounds, pitch, nets, orders, keepout=(), slow=()):
    """Route nets into top, trying each order in turn.

    nets maps each net to its pins, and an order is a list of (net, area or None).
    keepout holds (metal, DBox, net) shapes of other nets, and slow holds met1 boxes
    that a route crosses at 8 times the cost.  Each order is routed into a scratch
    cell, and only the first that routes every net is copied into top.  Returns that
    order's Router, whose shapes are every pin and route.  If no order routes every
    net, the RouteError names top and the failures of the last order."""
    ly = top.layout()
    failed = []
    for order in orders:
        scratch = ly.create_cell(top.name + "_routes")
        r = Router(scratch, bounds, pitch=pitch)
        r.obstacles_from(nets)
        for metal, b, net in keepout:
            r.obstacle(metal, b, net)
        for b in slow:
            r.slow("met1", b, 8.0)
        failed = []
        for net, area in order:
            try:
                r.connect(net, nets[net], area)
            except RouteError as e:
                failed.append(str(e))
        if not failed:
            top.copy_shapes(scratch)
        ly.delete_cell(scratch.cell_index())
        if not failed:
            return r
    raise RouteError(f"{top.name}: {len(failed)} routes failed: " + "; ".join(failed))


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
