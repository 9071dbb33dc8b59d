"""The neuron's circuit: ring size errors, ports, the fb net and its cut."""
import pytest

from jujgen import build, netlist
from jujgen.cells.neuron import neuron, neuron_open


@pytest.mark.parametrize("n,match", [(4, "even"), (6, "even"), (2, "under 3"), (1, "under 3"),
                                     (-3, "under 3"), (5.5, "whole number")])
def test_bad_ring_size_raises(n, match, tmp_path, monkeypatch):
    monkeypatch.setitem(build.CELLS, "bad", lambda: neuron(n))
    with pytest.raises(ValueError, match=match):
        build.build("bad", tmp_path / "build")
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("n", [3, 5, 7])
def test_odd_rings_build(n):
    c = neuron(n).circuit
    assert sum(d.name.startswith("MN") and d.name[2:].isdigit() for d in c.devices) == n


def test_ports_in_order():
    assert neuron().circuit.ports == ["VDD", "VSS", "IIN", "OUT"]
    assert neuron_open().circuit.ports == ["VDD", "VSS", "IIN", "PBIAS", "FBI", "OUT", "FBO"]


def test_fb_closes_the_ring():
    c = neuron(5).circuit
    dev = {d.name: d for d in c.devices}
    assert dev["MN1"].g == "fb" and dev["MP1"].g == "fb"
    assert dev["MN5"].d == "fb" and dev["MP5"].d == "fb"
    assert dev["MBN1"].g == "fb"
    for k in range(2, 6):
        assert dev[f"MN{k}"].g == f"n{k - 1}"


def test_open_loop_cuts_fb_at_stage_1_gate():
    c = neuron_open(5).circuit
    dev = {d.name: d for d in c.devices}
    assert "fb" not in c.nets()
    assert dev["MN1"].g == "FBI" and dev["MP1"].g == "FBI"
    assert dev["MN5"].d == "FBO" and dev["MBN1"].g == "FBO"
    assert dev["MPD"].g == "PBIAS" and dev["MPS3"].g == "PBIAS"
    # the same devices, sizes and the rest of the nets as the closed ring
    closed = {d.name: d for d in neuron(5).circuit.devices}
    assert set(closed) == set(dev)
    for name, d in closed.items():
        assert (d.kind, d.w, d.l, d.nf, d.m) == (dev[name].kind, dev[name].w, dev[name].l,
                                                 dev[name].nf, dev[name].m)


def test_current_sources_are_long():
    """A current source at a high drain voltage takes L >= 4 um."""
    c = neuron().circuit
    for d in c.devices:
        if d.name.startswith(("MNS", "MPS")) or d.name in ("MIN", "MNM", "MPD"):
            assert d.l >= 4.0, d.name
    assert {d.name: d for d in c.devices}["MIN"].w >= 2.0


def test_netlist_of_neuron():
    text = netlist.spice(neuron().circuit)
    assert ".subckt neuron VDD VSS IIN OUT\n" in text
    assert "XMIN IIN IIN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=4 nf=1 m=1" in text


def test_shaper_option_keeps_one_inversion_a_stage():
    c = neuron(5, shaper=((0.42, 0.84, 1.0), (1.0, 2.0, 0.5))).circuit
    dev = {d.name: d for d in c.devices}
    assert dev["MN1"].g == "fb" and dev["MGN5"].d == "fb"
    for k in range(1, 6):
        # starved inverter -> a{k} -> c{k} -> n{k}: three inversions, one overall
        assert dev[f"MN{k}"].d == f"a{k}" and dev[f"MCN{k}"].g == f"a{k}"
        assert dev[f"MFN{k}"].g == f"a{k}" and dev[f"MFN{k}"].d == f"c{k}"
        assert dev[f"MGN{k}"].g == f"c{k}"
        if k > 1:
            assert dev[f"MN{k}"].g == f"n{k - 1}" == dev[f"MGN{k - 1}"].d
