"""Ratioed nfet current mirror, 1 : ratio (default 1 : 4).

    mirror(ratio=4, w=2.0, l=4.0) -> Part, ports VSS IREF IOUT

| parameter | default | why |
|---|---|---|
| ratio | 4 | output units per reference unit |
| w | 2.0 um | unit width: 5 uA a unit at about 0.45 V of overdrive (tt, 27 C, hand estimate with K' = 100 uA/V2) |
| l | 4.0 um | a current source at a high drain voltage takes L >= 4 um (impact ionisation at 5 V); longer L also lowers the threshold mismatch, which falls as 1/sqrt(W L) |
| gap | 1.2 um | between neighbouring devices: room for one met2 track |

The reference A and the ratio output units B lie in one common-centroid row
(B.. A ..B) with a shorted dummy at each end (gate, drain, source on VSS), all
inside a p+ tap ring on VSS.  Routes: IREF joins A's drain and every gate; IOUT
joins the B drains; VSS joins every source, the dummies and the ring.
"""
from klayout.db import DBox

from jujgen import pattern, place
from jujgen.circuit import Circuit
from jujgen.device import gate_top, mos
from jujgen.guard import RING, ptap_ring
from jujgen.part import Part, place as place_part
from jujgen.route import Router
from jujgen.shapes import new_layout, snap

CLEAR = 1.3      # ring inner edge to device: room for two routing tracks


def mirror(ratio=4, w=2.0, l=4.0, gap=1.2, name="mirror", layout=None):
    if int(ratio) != ratio or ratio < 1:
        raise ValueError(f"ratio = {ratio}: a whole number >= 1")
    if ratio % 2:
        raise ValueError(f"ratio = {ratio} is odd: a one-row common centroid round one "
                         "reference unit needs an even number of output units")
    ly = layout if layout is not None else new_layout()
    unit = mos("nfet", w, l, 1, layout=ly)
    circuit = Circuit(name, ["VSS", "IREF", "IOUT"])
    circuit.add("MREF", "nfet", w, l, "IREF", "IREF", "VSS", "VSS")
    circuit.add("MOUT", "nfet", w, l, "IOUT", "IREF", "VSS", "VSS", m=int(ratio))
    if ly.has_cell(name):
        raise ValueError(f"cell {name} is already in this layout")
    top = ly.create_cell(name)
    matrix = pattern.common_centroid({"A": 1, "B": int(ratio)}, rows=1)
    length = unit.cell.dbbox_per_layer(ly.layer(65, 20)).width()
    pitch = snap(length + gap)
    height = gate_top(w, l)
    cols = len(matrix[0])
    inner_w = snap((cols - 1) * pitch + length + 2 * CLEAR)
    inner_h = snap(height + 0.13 + 2 * CLEAR)
    ring = ptap_ring(inner_w, inner_h, layout=ly)
    ring_pins = place_part(top, ring, 0, 0)
    placed = place.grid(top, matrix, {"A": unit, "B": unit, "D": unit},
                        pitch, 0, x0=CLEAR, y0=CLEAR + 0.13)
    nets = {"VSS": list(ring_pins["VSS"]), "IREF": [], "IOUT": []}
    term_net = {"A": {"D": "IREF", "G": "IREF", "S": "VSS"},
                "B": {"D": "IOUT", "G": "IREF", "S": "VSS"},
                "D": {"D": "VSS", "G": "VSS", "S": "VSS"}}
    for label, _, _, pins in placed:
        for term, boxes in pins.items():
            nets[term_net[label][term]] += boxes
    r = Router(top, DBox(-RING, -RING, inner_w + RING, inner_h + RING))
    r.obstacles_from(nets)
    for net in ("IREF", "IOUT", "VSS"):
        r.connect(net, nets[net])
    return Part(ly, top, circuit, {k: v for k, v in nets.items()})
