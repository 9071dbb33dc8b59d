"""The synapse's layout, drawn from its circuit (The synapse, Layout)."""
from collections import defaultdict

from klayout.db import DBox

from jujgen.cells.array import array
from jujgen.device import gate_top, mos
from jujgen.guard import RING, nwell_outer, nwell_ring, ptap_ring
from jujgen.part import Part, place
from jujgen.pattern import DUMMY
from jujgen.route import route_all
from jujgen.shapes import box, new_layout, snap
from jujgen.tech import rule

GAP = 0.7          # switch to its cascode: room for one met2 track
GROUP_GAP = 1.4    # between bits: room for two met2 tracks
CLEAR = 1.3        # ring inner edge to a device
PITCH = 0.46       # routing grid: one pad and the met1/met2 spacing
COLUMNS = 5.0      # above the pfet row: its column nets and the units' fan-out
GATES = 4.0        # under the pfet row: the gate bars
BELOW = 2.5        # under the inverter nfets: their columns
WELL_GAP = 2.5     # inverter nfets to the n-well ring's tap
ARRAY_GAP = 2.5    # n-well edge to the units' port pads
STUB = 1.0         # met1 under each of the units' port pads
OUTER = 1.0        # the units' p+ ring to the block's

# (switch, cascode) of each branch, left to right
BRANCHES = (("MSR", "MCR"), ("MS0", "MC0"), ("MS1", "MC1"), ("MS2", "MC2"), ("MS3", "MC3"))


def unit_matrix(bits=4):
    """The unit matrix, row 0 at the bottom: a 2 x 8 core of the reference R
    and bits B0..B3 (1, 1, 2, 4 and 8 units) in a ring of dummies.

    B1, B2 and B3 are point-symmetric about the core's centre, so their
    centroids are on it.  R and B0 are one unit each and an even core has no
    centre cell, so they sit on two cells beside the centre, each the other's
    mirror image.  Their centroids lie half a pitch off the centre across and
    up, on opposite sides: at the default unit (pitch 9.28 um across, 6.70 um
    up) R is at (-4.64, -3.35) um and B0 at (+4.64, +3.35) um, 11.45 um apart."""
    if bits != 4:
        raise ValueError(f"bits = {bits}: the matrix is drawn for 4 bits (16 units)")
    core = [[None] * 8 for _ in range(2)]
    core[0][3], core[1][4] = "R", "B0"
    core[0][4] = core[1][3] = "B1"
    for r, c in ((0, 2), (1, 5), (0, 5), (1, 2)):
        core[r][c] = "B2"
    for row in core:
        for c, label in enumerate(row):
            if label is None:
                row[c] = "B3"
    width = len(core[0]) + 2
    return [[DUMMY] * width] + [[DUMMY] + row + [DUMMY] for row in core] + [[DUMMY] * width]


def _length(l, nf=1):
    return snap((nf + 1) * 0.29 + nf * l)


def draw(c, p, layout=None):
    """Place and route the synapse's circuit c; returns the Part."""
    ly = layout if layout is not None else new_layout()
    if ly.has_cell(c.name):
        raise ValueError(f"cell {c.name} is already in this layout")
    top = ly.create_cell(c.name)
    dev = {d.name: d for d in c.devices}
    bits = sum(1 for d in c.devices if d.name.startswith("MS") and d.name != "MSR")

    # unit matrix
    unit_nets = {"R": {"d": dev["MREF"].d, "g": "IREF", "s": "VDD"}}
    for k in range(bits):
        unit_nets[f"B{k}"] = {"d": f"u{k}", "g": "IREF", "s": "VDD"}
    units = array("pfet", p["w_unit"], p["l_unit"], unit_matrix(bits), unit_nets,
                  name=f"{c.name}_units", side="bottom", layout=ly)
    ub = units.bbox()

    # pfet row, x from the n-well ring's inner edge
    row = []
    x = CLEAR
    for switch, cascode in BRANCHES[:bits + 1]:
        row.append((switch, x))
        x += _length(dev[switch].l, dev[switch].nf) + GAP
        row.append((cascode, x))
        x += _length(dev[cascode].l, dev[cascode].nf) + GROUP_GAP
    for k in range(bits):
        row.append((f"MPI{k}", x))
        x += _length(dev[f"MPI{k}"].l) + GROUP_GAP
    well_w = snap(x - GROUP_GAP + CLEAR)

    # widths: the row's n-well ring or the units, whichever is wider, centred
    ring_gap = snap(nwell_outer() - RING + rule("difftap (mv pdiff to mv ptap)"))
    well_outer_w = well_w + 2 * (RING + ring_gap)
    units_w = ub.width() + 2 * OUTER
    inner_w = snap(max(well_outer_w, units_w))
    well_x0 = snap((inner_w - well_w) / 2)
    units_x = snap((inner_w - ub.width()) / 2 - ub.left)

    # heights, bottom up; the pfet row is drawn upside down, so its columns
    # face the units above and its gate bars face the channel below
    pfets = [name for name, _ in row]
    h_p = max(gate_top(dev[n].w, dev[n].l, dev[n].nf) for n in pfets)
    h_n = max(gate_top(dev[f"MNI{k}"].w, dev[f"MNI{k}"].l) for k in range(bits))
    y_n = snap(BELOW + 0.13)
    well_y0 = snap(y_n + h_n + WELL_GAP + RING)
    y_top = snap(well_y0 + GATES + h_p)
    well_y1 = snap(y_top + 0.13 + COLUMNS)
    units_y = snap(well_y1 + nwell_outer() + ARRAY_GAP - ub.bottom)
    inner_h = snap(units_y + ub.top + OUTER)

    nets = defaultdict(list)
    keepout = []

    def put(name, x, y, flip):
        d = dev[name]
        pins = place(top, mos(d.kind, d.w, d.l, d.nf, layout=ly), x, y, mirror_y=flip)
        for term, net in (("D", d.d), ("G", d.g), ("S", d.s)):
            nets[net] += pins[term]
            # met2 keeps off every other net's device pins, so each pin keeps room for its via
            keepout.extend(("met2", b, net) for _, b in pins[term])

    # rings
    nets["VSS"] += place(top, ptap_ring(inner_w, inner_h, layout=ly), 0, 0)["VSS"]
    well_h = snap(well_y1 - well_y0)
    nets["VDD"] += place(top, nwell_ring(well_w, well_h, layout=ly), well_x0, well_y0)["VDD"]

    # units: their own wiring and inside stay clear of the block's routes
    for port, boxes in place(top, units, units_x, units_y).items():
        nets[port] += boxes
    # The units' met2 counts as a foreign net, so no via of ours lands on a
    # port pad beside (and overlapping) the units' own via there, which
    # would make one via too long (via.1a).  Instead each pad gets a met1
    # stub downwards, and our routes land on the stub.
    keepout += [(m, b.moved(units_x, units_y), net if m == "met1" else "_units")
                for m, b, net in units.keepout]
    for port, boxes in units.pins.items():
        if port == "VSS":
            continue
        pad = boxes[0][1].moved(units_x, units_y)
        nets[port].append(("met1", box(top, "met1", pad.left, pad.bottom - STUB, pad.right,
                                       pad.bottom)))
    ring = units.pins["VSS"][0][1]
    for _, b in units.pins["VSS"][1:]:
        ring = ring + b
    # kept 0.6 um inside the ring, so that VSS can still land on it
    edge = RING + 0.6
    inside = DBox(ring.left + edge, ring.bottom + edge, ring.right - edge, ring.top - edge)
    inside = inside.moved(units_x, units_y)
    keepout += [(m, inside, "_units") for m in ("met1", "met2")]

    # pfet row and the inverter nfets under their pfets
    spans = {}
    for name, x in row:
        x = snap(well_x0 + x)
        put(name, x, y_top, True)
        spans[name] = (x, x + _length(dev[name].l, dev[name].nf))
    for k in range(bits):
        put(f"MNI{k}", spans[f"MPI{k}"][0], y_n, False)

    # routes: each branch's own nets inside the branch, then the fan-out
    # from the units, the shared gate and output, the inverters, the rails
    slow = [DBox(0, y_top - h_p - 0.13, inner_w, y_top + 0.13),
            DBox(0, y_n - 0.13, inner_w, y_n + h_n)]
    bounds = DBox(-RING, -RING, inner_w + RING, inner_h + RING)

    def area(first, last):
        return DBox(spans[first][0] - GROUP_GAP / 2, -RING, spans[last][1] + GROUP_GAP / 2,
                    inner_h + RING)
    local = [(dev[s].d, area(s, cas)) for s, cas in BRANCHES[:bits + 1]]
    fanout = [(dev["MREF"].d, None)] + [(f"u{k}", None) for k in range(bits)]
    shared = [("IOUT", None), ("IREF", None)]
    inverters = [(f"sw{k}", None) for k in range(bits)] + [(f"B{k}", None) for k in range(bits)]
    rails = [("VDD", None), ("VSS", None)]
    orders = (local + fanout + shared + inverters + rails,
              local + shared + inverters + fanout + rails,
              local + inverters + rails + shared + fanout)
    route_all(top, bounds, PITCH, dict(nets), orders, keepout, slow)

    pins = {port: [b for b in nets[port] if b[0] == "met1"] for port in c.ports}
    return Part(ly, top, c, pins)
