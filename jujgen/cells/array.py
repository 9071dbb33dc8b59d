"""A matrix of one device kind and size in its rings, wired by net."""
from collections import defaultdict

from klayout.db import DBox

from jujgen.circuit import Circuit, check_size
from jujgen.device import gate_top, mos
from jujgen.guard import RING, nwell_outer, nwell_ring, ptap_ring
from jujgen.part import Part, place
from jujgen.pattern import DUMMY
from jujgen.route import route_all
from jujgen.shapes import box, new_layout, snap
from jujgen.tech import rule

GAP = 0.7          # diffusion to diffusion along a row: room for one met2 track
CLEAR = 1.3        # ring inner edge to a device
PITCH = 0.46       # routing grid: one pad and the met1/met2 spacing
PORT = 0.6         # side of a port pad
PORT_GAP = 0.5     # outer ring to the port pads
STEP = PORT + 2 * PITCH
TERMINALS = ("d", "g", "s")


def _length(l, nf):
    return snap((nf + 1) * 0.29 + nf * l)


def check(kind, matrix, nets):
    """Raise ValueError for a matrix or a net map that cannot be drawn.
    Returns the count of each label, dummies left out."""
    if kind not in ("nfet", "pfet"):
        raise ValueError(f"unknown device kind {kind!r}: an array holds nfet or pfet")
    rail = "VSS" if kind == "nfet" else "VDD"
    if not matrix or not all(len(row) for row in matrix):
        raise ValueError("the matrix is empty or has an empty row")
    widths = {len(row) for row in matrix}
    if len(widths) > 1:
        raise ValueError(f"rows of unequal length {sorted(widths)}: the array is a rectangle")
    counts = defaultdict(int)
    for row in matrix:
        for label in row:
            if label == DUMMY:
                continue
            if label not in nets:
                raise ValueError(f"label {label!r} has no nets; labels with nets are "
                                 f"{sorted(nets)}, and {DUMMY!r} is a dummy")
            counts[label] += 1
    if not counts:
        raise ValueError("the matrix holds only dummies")
    if DUMMY in nets:
        raise ValueError(f"{DUMMY!r} is kept for dummies: their terminals go to {rail}")
    for label, terms in nets.items():
        if label not in counts:
            raise ValueError(f"label {label!r} has nets but no cell in the matrix")
        if not isinstance(terms, dict) or set(terms) != set(TERMINALS):
            got = sorted(terms) if isinstance(terms, dict) else terms
            raise ValueError(f"label {label!r}: nets must name exactly the terminals "
                             f"{', '.join(TERMINALS)}, got {got}")
        if not all(isinstance(n, str) and n for n in terms.values()):
            raise ValueError(f"label {label!r}: every net is a non-empty name")
        if all(n == rail for n in terms.values()):
            raise ValueError(f"label {label!r}: every terminal on {rail} is a shorted dummy, "
                             f"which LVS drops; label it {DUMMY!r}")
    return dict(counts)


def _ports(kind, nets, ports):
    rails = ["VSS"] if kind == "nfet" else ["VDD", "VSS"]
    used = {n for terms in nets.values() for n in terms.values()}
    if ports is None:
        out = list(rails)
        for term in ("g", "d", "s"):
            for label in sorted(nets):
                n = nets[label][term]
                if n not in out:
                    out.append(n)
        return out
    if sorted(ports) != sorted(set(rails) | used) or len(set(ports)) != len(ports):
        raise ValueError(f"ports {list(ports)} must be the rails {rails} and the nets "
                         f"{sorted(used - set(rails))}, each once")
    return list(ports)


def _far(b, clear):
    """How far the point of box b deepest inside the box `clear` lies from
    its edges."""
    c = clear.center()
    x = min(max(c.x, b.left), b.right)
    y = min(max(c.y, b.bottom), b.top)
    return min(x - clear.left, clear.right - x, y - clear.bottom, clear.top - y)


def array(kind, w, l, matrix, nets, nf=1, name="array", ports=None, side="top",
          channel=None, layout=None):
    """Draw `matrix` (rows of labels, row 0 at the bottom) of kind devices of
    W w um, L l um and nf fingers.  nets maps each label to its nets, as
    {"d": net, "g": net, "s": net}; "D" is a dummy with every terminal on the
    rail.  Returns a Part whose circuit holds one device per label, m = its
    count.  The pins of VSS are the p+ ring's sides; every other port has a
    met1 pad outside the ring on `side` ("top" or "bottom")."""
    counts = check(kind, matrix, nets)
    check_size(kind, w, l, nf)
    if side not in ("top", "bottom"):
        raise ValueError(f"side {side!r}: the port pads go on the top or the bottom")
    ports = _ports(kind, nets, ports)
    rail = "VSS" if kind == "nfet" else "VDD"
    ly = layout if layout is not None else new_layout()
    if ly.has_cell(name):
        raise ValueError(f"cell {name} is already in this layout")

    circuit = Circuit(name, ports)
    for label in sorted(counts):
        t = nets[label]
        circuit.add(f"M{label}", kind, w, l, t["d"], t["g"], t["s"], rail, nf=nf, m=counts[label])

    # geometry
    rows, cols = len(matrix), len(matrix[0])
    length = _length(l, nf)
    height = gate_top(w, l, nf)
    wf = snap(w / nf)
    if channel is None:
        tracks = len({n for terms in nets.values() for n in terms.values()} | {rail}) + 1
        channel = snap(max(2.5, tracks * PITCH + 0.4))
    pitch_x = snap(length + GAP)
    pitch_y = snap(height + 0.13 + channel)
    clear_w = snap((cols - 1) * pitch_x + length + 2 * CLEAR)
    margin = max(CLEAR, channel)
    clear_h = snap((rows - 1) * pitch_y + height + 0.13 + 2 * margin)
    if kind == "nfet":
        off = 0.0
        inner_w, inner_h = clear_w, clear_h
    else:
        # n-well ring inside, p+ ring outside: MV n-tap to p-tap 0.76 um (Magic diff/tap.20)
        gap = snap(nwell_outer() - RING + rule("difftap (mv pdiff to mv ptap)"))
        off = snap(RING + gap)
        inner_w, inner_h = snap(clear_w + 2 * off), snap(clear_h + 2 * off)
    x0, y0 = snap(off + CLEAR), snap(off + margin + 0.13)

    # every diffusion within 15 um of its ring's tap (Magic LU.2, LU.3)
    clear = DBox(off, off, off + clear_w, off + clear_h)
    worst = max(_far(DBox(x0 + c * pitch_x, y0 + r * pitch_y,
                          x0 + c * pitch_x + length, y0 + r * pitch_y + wf), clear)
                for r in range(rows) for c in range(cols))
    limit = rule("LU.2 (diffusion to tap)")
    if worst > limit:
        raise ValueError(f"a {rows} x {cols} array of {length:g} x {wf:g} um devices puts "
                         f"diffusion {worst:.2f} um from its ring's tap, over the {limit:g} um "
                         "of Magic's LU.2 and LU.3; the array draws no inner taps, so split it")
    padded = [p for p in ports if p != "VSS"]
    if (len(padded) - 1) * STEP + PORT > inner_w:
        raise ValueError(f"{len(padded)} port pads do not fit along the {inner_w:g} um side")
    top = ly.create_cell(name)

    # rings
    pins = defaultdict(list)
    pins["VSS"] += place(top, ptap_ring(inner_w, inner_h, layout=ly), 0, 0)["VSS"]
    if kind == "pfet":
        pins["VDD"] += place(top, nwell_ring(clear_w, clear_h, layout=ly), off, off)["VDD"]

    # devices
    unit = mos(kind, w, l, nf, layout=ly)
    reserved = []
    for r, row in enumerate(matrix):
        for c, label in enumerate(row):
            x, y = snap(x0 + c * pitch_x), snap(y0 + r * pitch_y)
            got = place(top, unit, x, y)
            if label == DUMMY:
                # one met1 strap over the columns and the gate bar shorts the dummy
                strap = box(top, "met1", x, y + wf - 0.3, x + length, y + height - 0.005)
                pins[rail] += [("met1", strap)] + got["S"] + got["D"] + got["G"]
                continue
            for term, boxes in got.items():
                net = nets[label][term.lower()]
                pins[net] += boxes
                reserved += [(b, net) for _, b in boxes]

    # port pads in a row outside the p+ ring, each over the middle of its own net
    if side == "top":
        pad_y = snap(inner_h + RING + PORT_GAP)
    else:
        pad_y = snap(-RING - PORT_GAP - PORT)
    port_pins = {"VSS": list(pins["VSS"])}
    want = {p: sum(b.center().x for _, b in pins[p]) / len(pins[p]) for p in padded}
    order = sorted(padded, key=lambda p: (want[p], padded.index(p)))
    centres = []
    for port in order:
        x = max(want[port], PORT / 2)
        centres.append(max(x, centres[-1] + STEP) if centres else x)
    bound = inner_w - PORT / 2
    for k in reversed(range(len(centres))):
        bound = min(centres[k], bound)
        centres[k] = bound
        bound -= STEP
    for port, x in zip(order, centres):
        x = snap(x)
        pad = ("met1", box(top, "met1", x - PORT / 2, pad_y, x + PORT / 2, pad_y + PORT))
        pins[port].append(pad)
        port_pins[port] = [pad]
    port_pins = {p: port_pins[p] for p in ports}

    # routes: signals first, the rail and VSS last
    lo = min(-RING, pad_y) if padded else -RING
    hi = max(inner_h + RING, pad_y + PORT) if padded else inner_h + RING
    order = [p for p in ports if p not in ("VDD", "VSS")] + [p for p in ("VDD", "VSS") if p in pins]
    slow = [DBox(off, y0 + k * pitch_y - 0.13, off + clear_w, y0 + k * pitch_y + height)
            for k in range(rows)]
    # met2 keeps off every other net's device pins, so each pin keeps room for its via
    router = route_all(top, DBox(-RING, lo, inner_w + RING, hi), PITCH, pins,
                       [[(net, None) for net in order]],
                       [("met2", b, net) for b, net in reserved], slow)
    keepout = [(m, b, net) for m in router.shapes for b, net in router.shapes[m]]
    return Part(ly, top, circuit, port_pins, keepout)
