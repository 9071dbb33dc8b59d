"""The neuron's layout, drawn from its circuit (Theory of the neuron, The layout)."""
from collections import defaultdict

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
# left.  Series devices face each other, so f, h and c join by short straps.
SLOTS = (("MN", "MP", False), ("MCN", "MCP", False), ("MEIN", "MEIP", False),
         ("MEN", "MEP", False), ("MFN", "MFP", False), ("MRN", "MRP", True),
         ("MGN", "MGP", False))


def _length(l, nf=1):
    return snap((nf + 1) * 0.29 + nf * l)


def bias_rows(n, units_in):
    """Labels of the two bias matrices, left to right, and the number of
    slots left of stage 1's column (end dummy included).

    nfet row: A (a unit of the input diode), S1..Sn (starve sources), M (the
    nfet of the pfet bias branch), D (dummy).  pfet row: S1..Sn, P (the pfet
    diode), D.  Two slots lie under each stage column and stage k's starve
    source sits in column k, so its drain net stays with its stage.  M and P
    take the free slot nearest the centre, the diode units the others from
    the ends inwards; where they do not fit, both ends grow by a slot."""
    if int(units_in) != units_in or units_in < 1:
        raise ValueError(f"the input diode has {units_in} units: a whole number >= 1 of starve units")
    starve = {}
    mid = n // 2 + 1
    for k in range(1, n + 1):
        left = 2 * (k - 1)
        starve[left + (k % 2 if k < mid else 1 - k % 2)] = f"S{k}"
    centre = (2 * n - 1) / 2
    free = [j for j in range(2 * n) if j not in starve]
    single = min(free, key=lambda j: (abs(j - centre), j))
    free.remove(single)
    grow = max(0, -(-(int(units_in) - len(free)) // 2))
    free += list(range(-grow, 0)) + list(range(2 * n, 2 * n + grow))
    diode = sorted(free, key=lambda j: (-abs(j - centre), j))[:int(units_in)]
    rows = {}
    for kind, odd in (("nfet", "M"), ("pfet", "P")):
        row = {j: "D" for j in range(-grow, 2 * n + grow)}
        row.update(starve)
        row[single] = odd
        if kind == "nfet":
            row.update({j: "A" for j in diode})
        rows[kind] = ["D"] + [row[j] for j in sorted(row)] + ["D"]
    rows["lead"] = grow + 1
    return rows


def draw(c, n, p, open_loop, layout=None, ring=True):
    """Place and route the circuit c of an n-stage neuron; returns the Part.
    ring=False: a chain of n stages with no buffer and no return wire (the
    one-stage view and its load)."""
    ly = layout if layout is not None else new_layout()
    if ly.has_cell(c.name):
        raise ValueError(f"cell {c.name} is already in this layout")
    top = ly.create_cell(c.name)
    dev = {d.name: d for d in c.devices}
    for name, w in (("MIN", p["w_ns"]), ("MNM", p["w_ns"]), ("MPD", p["w_ps"])):
        if abs(dev[name].w - w) > 1e-9:
            raise ValueError(f"{name}: the bias devices must be starve units")
    rows = bias_rows(n, dev["MIN"].m)

    # stage column
    widths = []
    for ns, ps, _ in SLOTS:
        lens = [_length(dev[f"{x}1"].l) for x in (ns, ps) if f"{x}1" in dev]
        lens += [_length(dev[f"{x}2"].l) for x in (ns, ps) if f"{x}2" in dev]
        widths.append(max(lens))
    slot_x = []
    x = GAP
    for w in widths:
        slot_x.append(snap(x))
        x += w + GAP
    col_w = snap(x)
    half = col_w / 2
    unit_n = _length(p["l_bias"])

    # heights
    h_nbias = gate_top(p["w_ns"], p["l_bias"])
    h_pbias = gate_top(p["w_ps"], p["l_bias"])
    nfets = [d for d in c.devices if d.kind == "nfet" and d.name not in ("MIN", "MNM")
             and not d.name.startswith("MNS")]
    pfets = [d for d in c.devices if d.kind == "pfet" and d.name != "MPD"
             and not d.name.startswith("MPS")]
    h_nstage = max(gate_top(d.w, d.l) for d in nfets)
    h_pstage = max(gate_top(d.w, d.l) for d in pfets)

    # rows, bottom up; y is the diffusion's bottom edge
    y_nbias = snap(RETURN + 0.13)
    y_nstage = snap(y_nbias + h_nbias + CHANNEL + 0.13)
    well_tap = snap(y_nstage + h_nstage + WELL_GAP)
    well_y0 = snap(well_tap + RING)
    y_pstage = snap(well_y0 + CLEAR + 0.13)
    y_pbias = snap(y_pstage + h_pstage + CHANNEL + 0.13)
    well_y1 = snap(y_pbias + h_pbias + CLEAR)
    # n-tap to p-tap (Magic diff/tap.20), as in the single pfet
    ring_gap = snap(nwell_outer() - RING + rule("difftap (mv pdiff to mv ptap)"))
    inner_h = snap(well_y1 + RING + ring_gap)

    # columns; the matrices' end dummies lie half a column outside them
    offset = snap((half - unit_n) / 2)
    well_x0 = snap(RING + ring_gap)
    x0 = snap(well_x0 + CLEAR + rows["lead"] * half - offset)
    col = [snap(x0 + k * col_w) for k in range(n)]
    buf_x = snap(col[-1] + col_w)
    (wn1, wp1, l1), (wn2, wp2, l2) = p["buf"]
    buf_slots = [buf_x + GAP, buf_x + GAP + _length(l1) + GAP]
    tail = len(rows["nfet"]) - rows["lead"] - 2 * n
    right = x0 + (2 * n + tail) * half - offset
    if ring:
        right = max(right, buf_slots[1] + _length(l2))
    well_x1 = snap(right + CLEAR)
    inner_w = snap(well_x1 + RING + ring_gap)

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
    well_w = snap(well_x1 - well_x0)
    well_h = snap(well_y1 - well_y0)
    nets["VDD"] += place(top, nwell_ring(well_w, well_h, layout=ly), well_x0, well_y0)["VDD"]

    # bias matrices
    pb = "PBIAS" if "PBIAS" in c.ports else "pbias"
    for kind, y in (("nfet", y_nbias), ("pfet", y_pbias)):
        rail = "VSS" if kind == "nfet" else "VDD"
        for j, label in enumerate(rows[kind]):
            x = snap(x0 + (j - rows["lead"]) * half + offset)
            if label == "A":
                put(dev["MIN"], x, y)
            elif label == "M":
                put(dev["MNM"], x, y)
            elif label == "P":
                put(dev["MPD"], x, y)
            elif label.startswith("S"):
                put(dev[("MNS" if kind == "nfet" else "MPS") + label[1:]], x, y)
            else:
                unit = dev["MNS1" if kind == "nfet" else "MPS1"]
                put(unit, x, y, (rail, rail, rail))

    # stage columns
    for k in range(1, n + 1):
        for (nname, pname, flip), sx in zip(SLOTS, slot_x):
            for name, y in ((f"{nname}{k}", y_nstage), (f"{pname}{k}", y_pstage)):
                if name in dev:
                    put(dev[name], col[k - 1] + sx, y, flip=flip)

    # buffer
    if ring:
        put(dev["MBN1"], buf_slots[0], y_nstage)
        put(dev["MBP1"], buf_slots[0], y_pstage)
        put(dev["MBN2"], buf_slots[1], y_nstage)
        put(dev["MBP2"], buf_slots[1], y_pstage)

    # The ring's return wire is cut beside stage n's output: FBO keeps stage
    # n's output and the buffer's input, the long wire back to stage 1 is
    # FBI.  The closed neuron bridges the two stubs.
    stub_y = snap(y_nstage + h_nstage + WELL_GAP / 2 - STUB / 2)
    stub_x = snap(buf_x - 1.5)
    stub_in = DBox(stub_x - 0.5 - 2 * STUB, stub_y, stub_x - 0.5, stub_y + STUB)
    stub_out = DBox(stub_x, stub_y, stub_x + 2 * STUB, stub_y + STUB)
    if ring:
        box(top, "met1", stub_in.left, stub_in.bottom, stub_in.right, stub_in.top)
        box(top, "met1", stub_out.left, stub_out.bottom, stub_out.right, stub_out.top)
    # VSS rail under the nfet stage row, joined to the p+ ring at both ends
    rail_y = snap(y_nstage - 0.13 - 0.8 - PAD)
    nets["VSS"].append(("met1", box(top, "met1", -RING, rail_y, inner_w + RING, rail_y + PAD)))

    route_nets = dict(nets)
    if ring:
        route_nets = {k: v for k, v in nets.items() if k not in (fbi, fbo)}
        route_nets["FBI_ret"] = [("met1", stub_in)] + terms["MN1"]["G"] + terms["MP1"]["G"]
        first = [b for b in route_nets["FBI_ret"] if b[0] == "met1"]
        route_nets["FBO_ret"] = [("met1", stub_out)] + [b for b in nets[fbo] if b not in first]

    # routes: each stage's own nets inside its column, n_k into the next
    # column's inverter only, the buffer's nets right of stage n
    for y, h in ((y_nbias, h_nbias), (y_nstage, h_nstage), (y_pstage, h_pstage), (y_pbias, h_pbias)):
        slow.append(DBox(0, y - 0.13, inner_w, y + h))
    height = (0.0, inner_h)

    def area(xa, xb):
        return DBox(xa, height[0], xb, height[1])
    reach = slot_x[0] + widths[0] + GAP
    chain = [(dev[f"MGN{k}"].d, area(col[k - 1], col[k] + reach)) for k in range(1, n)]
    if ring:
        chain.append(("FBO_ret", area(col[-1], inner_w)))
    else:
        chain += [(fbi, area(col[0], col[0] + col_w)), (fbo, area(col[-1], col[-1] + col_w))]
    local = [(f"{prefix}{k}", area(col[k - 1], col[k - 1] + col_w))
             for k in range(1, n + 1) for prefix in ("ns", "ps", "a", "f", "h", "enb", "c")]
    shared = [(net, None) for net in ("EN", "IIN", pb)]
    tail = [(net, area(buf_x, inner_w)) for net in ("b1", "OUT")] + [("FBI_ret", None)] if ring else []
    rails = [(net, None) for net in ("VSS", "VDD")]

    # The first order routes the shared nets before the stages' own; where
    # it leaves a net unrouted, the rails go before the shared nets instead.
    orders = (chain + shared + local + tail + rails, chain + local + rails + shared + tail)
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
