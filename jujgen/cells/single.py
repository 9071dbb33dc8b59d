"""One transistor in its rings, to show what Magic extracts from jujgen.device.

    single(kind="nfet", w=4.0, l=1.0, nf=2) -> Part
        nfet: ports VSS G D S, body on VSS through a p+ tap ring
        pfet: ports VDD VSS G D S, body on VDD through an n-well ring, which
              lies inside a p+ tap ring on VSS

The source columns are joined by the router; the drain is the middle column
(nf = 2).  The cell exists so that DRC, LVS and extraction judge the device
drawing on its own before a block is built on it.
"""
from klayout.db import DBox

from jujgen.circuit import Circuit
from jujgen.device import gate_top, mos
from jujgen.guard import RING, nwell_outer, nwell_ring, ptap_ring
from jujgen.part import Part, place
from jujgen.route import Router
from jujgen.shapes import new_layout, snap
from jujgen.tech import rule

CLEAR = 1.3     # ring inner edge to the device: two routing tracks


def single(kind="nfet", w=4.0, l=1.0, nf=2, name=None, layout=None):
    ly = layout if layout is not None else new_layout()
    dev = mos(kind, w, l, nf, layout=ly)
    name = name or f"mos_{kind}"
    body = "VSS" if kind == "nfet" else "VDD"
    ports = ["VSS", "G", "D", "S"] if kind == "nfet" else ["VDD", "VSS", "G", "D", "S"]
    circuit = Circuit(name, ports)
    circuit.add("M1", kind, w, l, "D", "G", "S", body, nf=nf)
    top = ly.create_cell(name)
    length = dev.cell.dbbox_per_layer(ly.layer(65, 20)).width()
    inner_w = snap(length + 2 * CLEAR)
    inner_h = snap(gate_top(w, l, nf) + 0.13 + 2 * CLEAR)
    pins = {p: [] for p in ports}
    if kind == "nfet":
        off = 0.0
        pins["VSS"] += place(top, ptap_ring(inner_w, inner_h, layout=ly), 0, 0)["VSS"]
        outer = DBox(-RING, -RING, inner_w + RING, inner_h + RING)
    else:
        # n-well ring inside, p+ ring outside: MV n-tap to p-tap 0.76 um (Magic diff/tap.20)
        gap = snap(nwell_outer() - RING + rule("difftap (mv pdiff to mv ptap)"))
        off = snap(RING + gap)
        pins["VDD"] += place(top, nwell_ring(inner_w, inner_h, layout=ly), off, off)["VDD"]
        pw, ph = snap(inner_w + 2 * off), snap(inner_h + 2 * off)
        pins["VSS"] += place(top, ptap_ring(pw, ph, layout=ly), 0, 0)["VSS"]
        outer = DBox(off - RING, off - RING, off + inner_w + RING, off + inner_h + RING)
    devpins = place(top, dev, off + CLEAR, off + CLEAR + 0.13)
    for term in ("G", "D", "S"):
        pins[term] += devpins[term]
    r = Router(top, outer)
    r.obstacles_from(pins)
    for net in ("G", "D", "S"):
        r.connect(net, pins[net])
    return Part(ly, top, circuit, pins)
