"""The synapse: its circuit, the unit matrix and the layout."""
import pytest

from jujgen import build
from jujgen.cells.synapse import synapse
from jujgen.cells.synapse_layout import unit_matrix
from jujgen.pattern import DUMMY, centre, centroid


def devices(part):
    return {d.name: d for d in part.circuit.devices}


def units(part):
    return [d for d in part.circuit.devices if d.name == "MREF" or d.name.startswith("MU")]


def test_ports_in_order():
    assert synapse(drawn=False).circuit.ports == ["VDD", "VSS", "IREF", "B0", "B1", "B2", "B3", "IOUT"]


def test_fifteen_output_units_and_one_reference():
    found = units(synapse(drawn=False))
    assert len(found) == 16
    outputs = [d for d in found if d.name != "MREF"]
    assert len(outputs) == 15
    for k in range(4):
        assert sum(d.d == f"u{k}" for d in outputs) == 2 ** k
    for d in found:
        assert (d.kind, d.g, d.s, d.b, d.m) == ("pfet", "IREF", "VDD", "VDD", 1)


def test_unit_sizes_equal():
    found = units(synapse(drawn=False))
    assert {(d.w, d.l, d.nf) for d in found} == {(2.0, 8.0, 1)}
    assert {(d.w, d.l) for d in units(synapse(drawn=False, w_unit=3.0, l_unit=12.0))} == {(3.0, 12.0)}


def test_every_cascode_long_and_scaled():
    dev = devices(synapse(drawn=False))
    cascodes = [dev["MCR"]] + [dev[f"MC{k}"] for k in range(4)]
    for d in cascodes:
        assert d.l >= 4.0
        assert d.g == "IREF"
    assert dev["MCR"].d == "IREF" and dev["MCR"].s == "r2"
    for k in range(4):
        assert dev[f"MC{k}"].w == dev["MCR"].w * 2 ** k
        assert (dev[f"MC{k}"].s, dev[f"MC{k}"].d) == (f"v{k}", "IOUT")


def test_switch_per_bit_driven_by_its_inverter():
    dev = devices(synapse(drawn=False))
    for k in range(4):
        sw = dev[f"MS{k}"]
        assert (sw.kind, sw.s, sw.d, sw.g) == ("pfet", f"u{k}", f"v{k}", f"sw{k}")
        assert sw.w == dev["MSR"].w * 2 ** k and sw.l == dev["MSR"].l
        n, p = dev[f"MNI{k}"], dev[f"MPI{k}"]
        assert (n.kind, n.g, n.d, n.s) == ("nfet", f"B{k}", f"sw{k}", "VSS")
        assert (p.kind, p.g, p.d, p.s) == ("pfet", f"B{k}", f"sw{k}", "VDD")
    # the replica switch is always on and sits where the bit switches do
    assert (dev["MSR"].g, dev["MSR"].s, dev["MSR"].d) == ("VSS", "r1", "r2")
    assert dev["MREF"].d == "r1"


def test_builds_layout_and_netlist(tmp_path):
    part = build.build("synapse", tmp_path)
    assert part.cell is not None
    assert (tmp_path / "netlist" / "synapse.spice").is_file()
    assert (tmp_path / "gds" / "synapse.gds").is_file()


def test_circuit_alone():
    assert synapse(drawn=False).cell is None


@pytest.mark.parametrize("kw,error,match", [
    (dict(l_cas=2.0), ValueError, "l_cas"),
    (dict(l_unit=0.3), ValueError, "poly.13"),
    (dict(w_sw=0.2), ValueError, "diff/tap.2"),
    (dict(inv=(0.42, 0.84)), ValueError, "inv"),
    (dict(w_cascode=4.0), TypeError, "w_cascode"),
])
def test_bad_parameters_raise(kw, error, match):
    with pytest.raises(error, match=match):
        synapse(drawn=False, **kw)


# unit matrix
def test_counts_per_label():
    m = unit_matrix()
    counts = {}
    for row in m:
        for label in row:
            counts[label] = counts.get(label, 0) + 1
    assert counts == {"R": 1, "B0": 1, "B1": 2, "B2": 4, "B3": 8, DUMMY: 24}
    assert len(m) == 4 and {len(row) for row in m} == {10}


@pytest.mark.parametrize("label", ["B1", "B2", "B3"])
def test_bits_point_symmetric(label):
    m = unit_matrix()
    rows, cols = len(m), len(m[0])
    for r, row in enumerate(m):
        for c, x in enumerate(row):
            if x == label:
                assert m[rows - 1 - r][cols - 1 - c] == label
    assert centroid(m, label) == pytest.approx(centre(m))


def test_reference_and_bit0_mirror_images_beside_the_centre():
    m = unit_matrix()
    (rr, rc), (br, bc) = centroid(m, "R"), centroid(m, "B0")
    cr, cc = centre(m)
    assert (rr + br) / 2 == pytest.approx(cr) and (rc + bc) / 2 == pytest.approx(cc)
    assert (abs(rr - cr), abs(rc - cc)) == (0.5, 0.5)


def test_dummies_on_the_perimeter_only():
    m = unit_matrix()
    for r, row in enumerate(m):
        for c, x in enumerate(row):
            edge = r in (0, len(m) - 1) or c in (0, len(row) - 1)
            assert (x == DUMMY) == edge, (r, c)


def test_other_bit_counts_raise():
    with pytest.raises(ValueError, match="bits"):
        unit_matrix(3)


def test_synapse_draws():
    part = synapse()
    assert part.cell is not None and part.bbox().width() > 0
    assert sorted(part.pins) == sorted(part.circuit.ports)
