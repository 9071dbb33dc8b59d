"""The neuron's layout, drawn from its circuit (Theory of the neuron, The layout)."""
from collections import defaultdict
from dataclasses import dataclass

from klayout.db import DBox

from jujgen.device import gate_top, mos
from jujgen.guard import RING, nwell_outer, nwell_ring, ptap_ring
from jujgen.part import Part, place
from jujgen.route import PAD, route_all
from jujgen.shapes import box, new_layout, snap
from jujgen.tech import rule

GAP = 0.7          # diffusion to diffusion along a row: room for one met2 track
CLEAR = 1.3        # ring inner edge to a device
CHANNEL = 2.5      # routing channel between rows
PITCH = 0.46       # routing grid: one pad and the met1/met2 spacing
RETURN = 2.0       # channel under the nfet bias row, where FBI runs back to stage 1
STUB = 0.6         # the cut's stubs leave the router a choice of track
WELL_GAP = 2.5     # nfet stage row to the n-well ring's tap

# device slots of a stage column, left to right: nfet, pfet, drain on the
# left.  Series devices face each other, so f, h and c join by short straps,
# and the slow-node reset and the hold face the drains of a{k} and n{k}.
SLOTS = (("MN", "MP", False), ("MQN", "MQP", True), ("MCN", "MCP", False),
         ("MEIN", "MEIP", False), ("MEN", "MEP", False), ("MFN", "MFP", False),
         ("MRN", "MRP", True), ("MGN", "MGP", False), ("MHN", None, True))

# starve units of a stage in the bias matrices, left to right: label, device
# prefix.  The starve source in the middle keeps its centroid near the diode's.
UNITS = {"nfet": (("F", "MFSN"), ("S", "MNS"), ("G", "MGSN")),
         "pfet": (("F", "MFSP"), ("S", "MPS"), ("G", "MGSP"))}

# nets that stay inside their own stage's column
LOCAL = ("ns", "ps", "a", "f", "h", "enb", "c", "fs", "gs", "hs", "gd")


def _length(l, nf=1):
    return snap((nf + 1) * 0.29 + nf * l)


def _free_slot(k, n, slots):
    """Offset of the slot that stage k's column leaves to the diode, M or P.
    Columns left of the middle leave their left end free in odd stages and
    their right end in even ones, and columns right of it the mirror image.
    The middle column leaves a slot next to its centre."""
    mid = n // 2 + 1
    if k < mid:
        return 0 if k % 2 else slots - 1
    if k > mid:
        return slots - 1 if k % 2 else 0
    return (slots - 1) // 2 + (k % 2 if (slots - 1) % 2 else 0)


def bias_rows(n, units_in, per_stage=None):
    """Labels of the two bias matrices, left to right, the slots that a stage
    column holds in each row, and the slots left of stage 1's column (end
    dummy included).

    per_stage gives one stage's starve units in each row, left to right
    (default nfet F S G, pfet S): S{k} is stage k's starve source, F{k} and
    G{k} the starve units of its two shaper inverters.  A is a unit of the
    input diode, M the nfet of the pfet bias branch, P the pfet diode and D a
    dummy.  A column holds one slot more than its stage has units, and stage
    k's units lie in column k, so their drain nets stay with the stage.  M and
    P take the free slot nearest the centre, the diode units the others from
    the ends inwards; where they do not fit, both ends of the nfet row grow."""
    if int(units_in) != units_in or units_in < 1:
        raise ValueError(f"the input diode has {units_in} units: a whole number >= 1 of starve units")
    per_stage = per_stage or {"nfet": ("F", "S", "G"), "pfet": ("S",)}
    rows = {"slots": {}, "lead": {}}
    for kind, odd in (("nfet", "M"), ("pfet", "P")):
        labels = per_stage[kind]
        if not labels or len(set(labels)) != len(labels) or set(labels) & set("AMPD"):
            raise ValueError(f"{kind} row: starve labels {labels} must be distinct and not A, M, P or D")
        slots = len(labels) + 1
        row = {}
        for k in range(1, n + 1):
            free = _free_slot(k, n, slots)
            taken = [j for j in range(slots) if j != free]
            row.update({slots * (k - 1) + j: f"{label}{k}" for j, label in zip(taken, labels)})

        centre = (slots * n - 1) / 2
        free = [j for j in range(slots * n) if j not in row]
        single = min(free, key=lambda j: (abs(j - centre), j))
        free.remove(single)
        row[single] = odd
        grow = 0
        if kind == "nfet":
            grow = max(0, -(-(int(units_in) - len(free)) // 2))
            free += list(range(-grow, 0)) + list(range(slots * n, slots * n + grow))
            row.update({j: "A" for j in sorted(free, key=lambda j: (-abs(j - centre), j))[:int(units_in)]})

        rows[kind] = ["D"] + [row.get(j, "D") for j in range(-grow, slots * n + grow)] + ["D"]
        rows["slots"][kind] = slots
        rows["lead"][kind] = grow + 1
    return rows


@dataclass
class Floorplan:
    """Where the devices of one neuron layout go, before any routing."""
    rows: dict         # the bias matrices' labels, from bias_rows
    col: list          # left edge of each stage column
    col_w: float
    reach: float       # how far n{k} may run into the next column
    y: dict            # diffusion bottom of each row: nbias, nstage, pstage, pbias
    h: dict            # height of each row's devices
    inner: DBox        # inside of the p+ ring
    well: DBox         # inside of the n-well ring
    buf_x: float       # left edge of the buffer
    places: list       # (device, x, y, mirrored, nets or None for its own)


def floorplan(c, n, p, ring=True):
    """Place every device of the circuit c of an n-stage neuron.  Raises
    ValueError on a device that has no place, a place whose device the
    circuit lacks, or a bias-matrix device that is not the row's unit."""
    dev = {d.name: d for d in c.devices}
    per_stage = {kind: tuple(label for label, prefix in UNITS[kind] if f"{prefix}1" in dev)
                 for kind in UNITS}
    matrix = {"nfet": {"A": "MIN", "M": "MNM"}, "pfet": {"P": "MPD"}}
    for kind in UNITS:
        for label, prefix in UNITS[kind]:
            if label in per_stage[kind]:
                matrix[kind].update({f"{label}{k}": f"{prefix}{k}" for k in range(1, n + 1)})
    stage = [f"{role}{k}" for k in range(1, n + 1) for slot in SLOTS for role in slot[:2]
             if role and f"{role}{k}" in dev]
    buffer = ["MBN1", "MBP1", "MBN2", "MBP2"] if ring else []

    # every device exactly once
    in_matrix = [name for names in matrix.values() for name in names.values()]
    absent = [name for name in in_matrix + buffer if name not in dev]
    if absent:
        raise ValueError(f"{c.name}: the layout places {', '.join(absent)}, which the circuit lacks")
    unplaced = sorted(set(dev) - set(stage) - set(buffer) - set(in_matrix))
    if unplaced:
        raise ValueError(f"{c.name}: the layout has no place for {', '.join(unplaced)}")
    units = {"nfet": (p["w_ns"], p["l_bias"]), "pfet": (p["w_ps"], p["l_bias"])}
    for kind, names in matrix.items():
        w, l = units[kind]
        for name in names.values():
            d = dev[name]
            if d.kind != kind or d.nf != 1 or abs(d.w - w) > 1e-9 or abs(d.l - l) > 1e-9:
                raise ValueError(f"{name}: the {kind} bias matrix holds only its starve unit "
                                 f"(W {w:g} L {l:g} um)")
    rows = bias_rows(n, dev["MIN"].m, per_stage)

    # stage column
    slot_x, widths = {}, {}
    x = GAP
    for slot in SLOTS:
        lens = [_length(dev[f"{role}{k}"].l) for role in slot[:2] if role
                for k in range(1, n + 1) if f"{role}{k}" in dev]
        if lens:
            slot_x[slot], widths[slot] = snap(x), max(lens)
            x += max(lens) + GAP
    col_w = snap(x)
    unit = _length(p["l_bias"])
    pitch = {kind: snap(col_w / rows["slots"][kind]) for kind in UNITS}
    offset = {kind: snap((pitch[kind] - unit) / 2) for kind in UNITS}

    # heights
    in_rows = [dev[name] for name in stage + buffer]
    h = {"nbias": gate_top(p["w_ns"], p["l_bias"]), "pbias": gate_top(p["w_ps"], p["l_bias"]),
         "nstage": max(gate_top(d.w, d.l) for d in in_rows if d.kind == "nfet"),
         "pstage": max(gate_top(d.w, d.l) for d in in_rows if d.kind == "pfet")}

    # rows, bottom up; y is the diffusion's bottom edge
    y = {"nbias": snap(RETURN + 0.13)}
    y["nstage"] = snap(y["nbias"] + h["nbias"] + CHANNEL + 0.13)
    well_tap = snap(y["nstage"] + h["nstage"] + WELL_GAP)
    well_y0 = snap(well_tap + RING)
    y["pstage"] = snap(well_y0 + CLEAR + 0.13)
    y["pbias"] = snap(y["pstage"] + h["pstage"] + CHANNEL + 0.13)
    well_y1 = snap(y["pbias"] + h["pbias"] + CLEAR)
    # n-tap to p-tap (Magic diff/tap.20), as in the single pfet
    ring_gap = snap(nwell_outer() - RING + rule("difftap (mv pdiff to mv ptap)"))
    inner_h = snap(well_y1 + RING + ring_gap)

    # columns; each matrix's end dummies lie one of its slots outside them
    well_x0 = snap(RING + ring_gap)
    x0 = snap(well_x0 + CLEAR + max(rows["lead"][k] * pitch[k] - offset[k] for k in UNITS))
    col = [snap(x0 + k * col_w) for k in range(n)]
    buf_x = snap(col[-1] + col_w)
    (_, _, l1), (_, _, l2) = p["buf"]
    buf_slots = [snap(buf_x + GAP), snap(buf_x + GAP + _length(l1) + GAP)]
    right = max(x0 + (len(rows[k]) - rows["lead"][k]) * pitch[k] - offset[k] for k in UNITS)
    if ring:
        right = max(right, buf_slots[1] + _length(l2))
    well_x1 = snap(right + CLEAR)
    inner_w = snap(well_x1 + RING + ring_gap)

    # bias matrices
    places = []
    for kind, row_y in (("nfet", y["nbias"]), ("pfet", y["pbias"])):
        rail = "VSS" if kind == "nfet" else "VDD"
        dummy = dev["MNS1" if kind == "nfet" else "MPS1"]
        for j, label in enumerate(rows[kind]):
            x = snap(x0 + (j - rows["lead"][kind]) * pitch[kind] + offset[kind])
            if label == "D":
                places.append((dummy, x, row_y, False, (rail, rail, rail)))
            else:
                places.append((dev[matrix[kind][label]], x, row_y, False, None))

    # stage columns
    for k in range(1, n + 1):
        for slot, sx in slot_x.items():
            for role, row_y in zip(slot[:2], (y["nstage"], y["pstage"])):
                if role and f"{role}{k}" in dev:
                    places.append((dev[f"{role}{k}"], snap(col[k - 1] + sx), row_y, slot[2], None))

    # buffer
    for name, x in zip(buffer, (buf_slots[0], buf_slots[0], buf_slots[1], buf_slots[1])):
        places.append((dev[name], x, y["nstage"] if dev[name].kind == "nfet" else y["pstage"], False, None))

    reach = snap(slot_x[SLOTS[0]] + widths[SLOTS[0]] + GAP)
    return Floorplan(rows, col, col_w, reach, y, h, DBox(0, 0, inner_w, inner_h),
                     DBox(well_x0, well_y0, well_x1, well_y1), buf_x, places)


def draw(c, n, p, open_loop, layout=None, ring=True):
    """Place and route the circuit c of an n-stage neuron; returns the Part.
    ring=False: a chain of n stages with no buffer and no return wire (the
    one-stage view and its load)."""
    ly = layout if layout is not None else new_layout()
    if ly.has_cell(c.name):
        raise ValueError(f"cell {c.name} is already in this layout")
    plan = floorplan(c, n, p, ring)
    top = ly.create_cell(c.name)
    dev = {d.name: d for d in c.devices}
    col, col_w, buf_x = plan.col, plan.col_w, plan.buf_x
    inner_w, inner_h = plan.inner.right, plan.inner.top

    # stage 1's input and stage n's output: FBI and FBO, or both fb
    fbi, fbo = dev["MN1"].g, dev[f"MGN{n}"].d
    nets = defaultdict(list)
    terms = {}
    reserved = []
    slow = []

    def put(d, x, y, nets_of=None, flip=False):
        nonlocal reserved
        if flip:
            x = snap(x + _length(d.l, d.nf))
        pins = place(top, mos(d.kind, d.w, d.l, d.nf, layout=ly), x, y, mirror_x=flip)
        d_net, g_net, s_net = nets_of or (d.d, d.g, d.s)
        nets[d_net] += pins["D"]
        nets[g_net] += pins["G"]
        nets[s_net] += pins["S"]
        for term, net in (("D", d_net), ("G", g_net), ("S", s_net)):
            if ring and d.name in ("MN1", "MP1") and term == "G":
                net = "FBI_ret"
            elif ring and net == fbo:
                net = "FBO_ret"
            reserved += [(b, net) for _, b in pins[term]]
        if nets_of is None:
            terms[d.name] = pins

    # rings
    nets["VSS"] += place(top, ptap_ring(inner_w, inner_h, layout=ly), 0, 0)["VSS"]
    well_x0, well_y0 = plan.well.left, plan.well.bottom
    well_w = snap(plan.well.width())
    well_h = snap(plan.well.height())
    nets["VDD"] += place(top, nwell_ring(well_w, well_h, layout=ly), well_x0, well_y0)["VDD"]

    # devices
    for d, x, y, flip, nets_of in plan.places:
        put(d, x, y, nets_of, flip)
    pb = "PBIAS" if "PBIAS" in c.ports else "pbias"

    # The ring's return wire is cut beside stage n's output: FBO keeps stage
    # n's output and the buffer's input, the long wire back to stage 1 is
    # FBI.  The closed neuron bridges the two stubs.
    stub_y = snap(plan.y["nstage"] + plan.h["nstage"] + WELL_GAP / 2 - STUB / 2)
    stub_x = snap(buf_x - 1.5)
    stub_in = DBox(stub_x - 0.5 - 2 * STUB, stub_y, stub_x - 0.5, stub_y + STUB)
    stub_out = DBox(stub_x, stub_y, stub_x + 2 * STUB, stub_y + STUB)
    if ring:
        box(top, "met1", stub_in.left, stub_in.bottom, stub_in.right, stub_in.top)
        box(top, "met1", stub_out.left, stub_out.bottom, stub_out.right, stub_out.top)
    # VSS rail under the nfet stage row, joined to the p+ ring at both ends
    rail_y = snap(plan.y["nstage"] - 0.13 - 0.8 - PAD)
    nets["VSS"].append(("met1", box(top, "met1", -RING, rail_y, inner_w + RING, rail_y + PAD)))

    route_nets = dict(nets)
    if ring:
        route_nets = {k: v for k, v in nets.items() if k not in (fbi, fbo)}
        route_nets["FBI_ret"] = [("met1", stub_in)] + terms["MN1"]["G"] + terms["MP1"]["G"]
        first = [b for b in route_nets["FBI_ret"] if b[0] == "met1"]
        route_nets["FBO_ret"] = [("met1", stub_out)] + [b for b in nets[fbo] if b not in first]

    # routes: each stage's own nets inside its column, n_k into the next
    # column's inverter only, the buffer's nets right of stage n
    for row in ("nbias", "nstage", "pstage", "pbias"):
        slow.append(DBox(0, plan.y[row] - 0.13, inner_w, plan.y[row] + plan.h[row]))
    height = (0.0, inner_h)

    def area(xa, xb):
        return DBox(xa, height[0], xb, height[1])
    chain = [(dev[f"MGN{k}"].d, area(col[k - 1], col[k] + plan.reach)) for k in range(1, n)]
    if ring:
        chain.append(("FBO_ret", area(col[-1], inner_w)))
    else:
        chain += [(fbi, area(col[0], col[0] + col_w)), (fbo, area(col[-1], col[-1] + col_w))]
    local = [(f"{prefix}{k}", area(col[k - 1], col[k - 1] + col_w))
             for k in range(1, n + 1) for prefix in LOCAL if f"{prefix}{k}" in route_nets]
    shared = [(net, None) for net in ("EN", "IIN", pb)]
    tail = [(net, area(buf_x, inner_w)) for net in ("b1", "OUT")] + [("FBI_ret", None)] if ring else []
    rails = [(net, None) for net in ("VSS", "VDD")]

    # The first order routes the shared nets before the stages' own; where
    # it leaves a net unrouted, the rails go before the shared nets instead.
    orders = (chain + shared + local + tail + rails, chain + local + rails + shared + tail)
    loose = sorted(set(route_nets) - {net for net, _ in orders[0]})
    if loose:
        raise ValueError(f"{c.name}: no route order holds net {', '.join(loose)}")
    # met2 keeps off every other net's device pins, so each pin keeps room for its via
    route_all(top, DBox(-RING, -RING, inner_w + RING, inner_h + RING), PITCH, route_nets,
              orders, [("met2", b, net) for b, net in reserved], slow)
    if ring and fbi == fbo:
        box(top, "met1", stub_in.left, stub_in.bottom, stub_out.right, stub_out.top)

    pins = {port: [] for port in c.ports}
    for port in c.ports:
        key = {"FBI": "FBI_ret", "FBO": "FBO_ret"}.get(port, port) if ring and open_loop else port
        pins[port] = [b for b in route_nets[key] if b[0] == "met1"]
    return Part(ly, top, c, pins)
