"""The tile's code enable: EN = B0 + B1 + B2 + B3, a NOR4 onto enb and an inverter.

    code_enable(**kw) -> Part, ports VDD VSS B0 B1 B2 B3 EN

| parameter | default | why |
|---|---|---|
| w_nor_n | 1.0 um | the NOR's four parallel nfets, enb to VSS; their off current is most of the cell's leakage at code 0, and at W 0.42 um it fell only from 15.0 to 14.1 nA (sf_5v0_hot, schematic), so we kept W 1 um |
| w_nor_p | 4.0 um | each of the four series pfets, VDD to enb; four in series act as one pfet of W/L 2, the W/L of one NOR nfet |
| w_inv_n, w_inv_p | 1.0, 2.0 um | the inverter from enb to EN |
| l | 0.5 um | every device; EN drives the five stages' EN inputs (about 50 fF) and is static while the ring runs, so the least gate length of the kit is enough |

The nfets are placed in one row at the top, inside the block's p+ tap ring
on VSS. The pfets are placed in a row below them, each under the nfet that
shares its gate, inside an n-well ring on VDD that lies inside the same p+
ring. The nfet row is drawn upside down, so both rows turn their gate bars
to the channel between them and each B net runs straight down on met2.

With code 0 every NOR nfet and the inverter's pfet are off, and the cell
draws only their leakage. The logic bench read at most 15.1 nA at code 0
(sf_5v0_hot), EN at most 0.8 uV at code 0 and EN within 20 uV of VDD at
every other code, on the extracted netlist at all 20 corners (signoff sim signoff/neuron.toml logic -j 3,
2026-12-26).
"""
from collections import defaultdict

from klayout.db import DBox

from jujgen.circuit import Circuit
from jujgen.device import gate_top, mos
from jujgen.guard import RING, nwell_outer, nwell_ring, ptap_ring
from jujgen.part import Part, place
from jujgen.route import route_all
from jujgen.shapes import new_layout, snap
from jujgen.tech import rule

PORTS = ["VDD", "VSS", "B0", "B1", "B2", "B3", "EN"]
DEFAULTS = dict(w_nor_n=1.0, w_nor_p=4.0, w_inv_n=1.0, w_inv_p=2.0, l=0.5)
BITS = 4

GAP = 0.7          # diffusion to diffusion along a row: room for one met2 track
CLEAR = 1.3        # ring inner edge to a device
WELL_GAP = 2.5     # nfet row to the n-well ring's tap
PITCH = 0.46       # routing grid: one pad and the met1/met2 spacing

# (nfet, pfet, nfet mirrored) of each column, left to right.  MN1 and MN3 are
# mirrored so that each pair of NOR nfets turns its enb drains to each other.
COLUMNS = (("MN0", "MP0", False), ("MN1", "MP1", True), ("MN2", "MP2", False),
           ("MN3", "MP3", True), ("MNE", "MPE", False))


def _params(kw):
    unknown = set(kw) - set(DEFAULTS)
    if unknown:
        raise TypeError(f"unknown code_enable parameter(s): {', '.join(sorted(unknown))}")
    return {**DEFAULTS, **kw}


def _length(l, nf=1):
    return snap((nf + 1) * 0.29 + nf * l)


def circuit(name="code_enable", **kw):
    p = _params(kw)
    c = Circuit(name, list(PORTS))

    # NOR4 onto enb
    for k in range(BITS):
        c.add(f"MN{k}", "nfet", p["w_nor_n"], p["l"], "enb", f"B{k}", "VSS", "VSS")
    chain = ["VDD"] + [f"p{k}" for k in range(1, BITS)] + ["enb"]
    for k in range(BITS):
        c.add(f"MP{k}", "pfet", p["w_nor_p"], p["l"], chain[k + 1], f"B{k}", chain[k], "VDD")

    # inverter
    c.add("MNE", "nfet", p["w_inv_n"], p["l"], "EN", "enb", "VSS", "VSS")
    c.add("MPE", "pfet", p["w_inv_p"], p["l"], "EN", "enb", "VDD", "VDD")
    return c


def code_enable(drawn=True, name="code_enable", layout=None, **kw):
    """The code enable: circuit and layout (drawn=False: the circuit alone, cell None)."""
    c = circuit(name, **kw)
    if not drawn:
        return Part(None, None, c, {})
    return draw(c, layout)


def draw(c, layout=None):
    ly = layout if layout is not None else new_layout()
    if ly.has_cell(c.name):
        raise ValueError(f"cell {c.name} is already in this layout")
    dev = {d.name: d for d in c.devices}
    placed = {name for column in COLUMNS for name in column[:2]}
    if placed != set(dev):
        raise ValueError(f"{c.name}: the layout places {', '.join(sorted(placed))}, "
                         f"the circuit holds {', '.join(sorted(dev))}")
    top = ly.create_cell(c.name)

    # columns, x from the n-well ring's inner edge
    slots = []
    x = CLEAR
    for nfet, pfet, flip in COLUMNS:
        width = max(_length(dev[nfet].l), _length(dev[pfet].l))
        slots.append((nfet, pfet, flip, snap(x), width))
        x += width + GAP
    well_w = snap(x - GAP + CLEAR)
    ring_gap = snap(nwell_outer() - RING + rule("difftap (mv pdiff to mv ptap)"))
    well_x0 = snap(RING + ring_gap)
    inner_w = snap(well_w + 2 * well_x0)

    # rows, bottom up
    h_p = max(gate_top(dev[pfet].w, dev[pfet].l) for _, pfet, _, _, _ in slots)
    h_n = max(gate_top(dev[nfet].w, dev[nfet].l) for nfet, _, _, _, _ in slots)
    well_y0 = well_x0
    y_p = snap(well_y0 + CLEAR + 0.13)
    well_y1 = snap(y_p + h_p + CLEAR)
    y_n = snap(well_y1 + RING + WELL_GAP + h_n)
    inner_h = snap(y_n + 0.13 + CLEAR)

    nets = defaultdict(list)
    keepout = []

    def put(d, x, y, mirror_x, mirror_y):
        if mirror_x:
            x = snap(x + _length(d.l, d.nf))
        pins = place(top, mos(d.kind, d.w, d.l, d.nf, layout=ly), x, y,
                     mirror_x=mirror_x, mirror_y=mirror_y)
        for term, net in (("D", d.d), ("G", d.g), ("S", d.s)):
            nets[net] += pins[term]
            # met2 keeps off every other net's device pins, so each pin keeps room for its via
            keepout.extend(("met2", b, net) for _, b in pins[term])

    # rings
    nets["VSS"] += place(top, ptap_ring(inner_w, inner_h, layout=ly), 0, 0)["VSS"]
    well_h = snap(well_y1 - well_y0)
    nets["VDD"] += place(top, nwell_ring(well_w, well_h, layout=ly), well_x0, well_y0)["VDD"]

    # devices; the nfet row hangs from y_n with its gate bars underneath
    for nfet, pfet, flip, sx, width in slots:
        x = snap(well_x0 + sx)
        put(dev[nfet], snap(x + (width - _length(dev[nfet].l)) / 2), y_n, flip, True)
        put(dev[pfet], snap(x + (width - _length(dev[pfet].l)) / 2), y_p, False, False)

    # routes: the series nodes, the gates, enb and EN, then the rails
    slow = [DBox(0, y_p - 0.13, inner_w, y_p + h_p), DBox(0, y_n - h_n, inner_w, y_n + 0.13)]
    bounds = DBox(-RING, -RING, inner_w + RING, inner_h + RING)
    series = [(f"p{k}", None) for k in range(1, BITS)]
    gates = [(f"B{k}", None) for k in range(BITS)]
    logic = [("enb", None), ("EN", None)]
    rails = [("VSS", None), ("VDD", None)]
    orders = (series + gates + logic + rails, series + logic + gates + rails,
              logic + series + rails + gates)
    route_all(top, bounds, PITCH, dict(nets), orders, keepout, slow)

    pins = {port: [b for b in nets[port] if b[0] == "met1"] for port in c.ports}
    return Part(ly, top, c, pins)
