"""Guard rings, the stand-in for their LVS (signoff's LVS refuses a cell
with no device; see signoff/pending): the ring extracts as one net, named
by its port, over every tap, li1 and met1 shape, and the tap is one closed
ring with one hole."""
import klayout.db as kdb
import pytest

from jujgen.guard import nwell_ring, ptap_ring
from jujgen.part import label_ports
from jujgen.shapes import layer

CHAIN = ("tap", "licon", "li1", "mcon", "met1")


@pytest.mark.parametrize("fn,port", [(ptap_ring, "VSS"), (nwell_ring, "VDD")])
def test_ring_is_one_net_named_by_its_port(fn, port):
    part = label_ports(fn(4.0, 3.0))
    ly, cell = part.layout, part.cell
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, cell, []))
    lay = {n: l2n.make_polygon_layer(layer(ly, n), n) for n in CHAIN}
    text = l2n.make_text_layer(layer(ly, "met1_label"), "met1_label")
    for a in CHAIN:
        l2n.connect(lay[a])
    for a, b in zip(CHAIN, CHAIN[1:]):
        l2n.connect(lay[a], lay[b])
    l2n.connect(lay["met1"], text)
    l2n.extract_netlist()
    circuit = next(l2n.netlist().each_circuit_top_down())
    nets = list(circuit.each_net())
    assert len(nets) == 1
    assert nets[0].expanded_name() == port
    tap = kdb.Region(cell.begin_shapes_rec(layer(ly, "tap"))).merged()
    assert tap.count() == 1 and next(tap.each()).holes() == 1


def test_ring_port_order():
    assert ptap_ring().circuit.ports == ["VSS"]
    assert nwell_ring().circuit.ports == ["VDD"]
