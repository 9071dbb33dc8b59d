"""The device array: bad patterns raise before anything is drawn, the circuit
counts each label, and the layout holds one device per matrix cell."""
import pytest

from jujgen import pattern
from jujgen.build import CELLS
from jujgen.cells.array import array
from jujgen.device import mos_name
from jujgen.shapes import new_layout

NETS = {"A": {"d": "DA", "g": "G", "s": "VSS"}, "B": {"d": "DB", "g": "G", "s": "VSS"}}
ROW = [["D", "A", "B", "A", "B", "D"]]


def devices(part, kind, w, l, nf=1):
    name = mos_name(kind, w, l, nf)
    return sum(1 for inst in part.cell.each_inst() if inst.cell.name == name)


@pytest.mark.parametrize("matrix,nets,says", [
    ([], NETS, "empty"),
    ([[]], NETS, "empty"),
    ([["D", "A", "B"], ["D", "A"]], NETS, "unequal"),
    ([["D", "A", "C", "D"]], NETS, "'C' has no nets"),
    ([["D", "D"]], {}, "only dummies"),
    ([["D", "A", "D"]], NETS, "'B' has nets but no cell"),
    (ROW, {"A": {"d": "DA", "g": "G"}, "B": NETS["B"]}, "exactly the terminals"),
    (ROW, {"A": ("DA", "G", "VSS"), "B": NETS["B"]}, "exactly the terminals"),
    (ROW, {**NETS, "D": {"d": "X", "g": "X", "s": "X"}}, "kept for dummies"),
    (ROW, {"A": {"d": "VSS", "g": "VSS", "s": "VSS"}, "B": NETS["B"]}, "shorted dummy"),
])
def test_bad_pattern_raises_before_drawing(matrix, nets, says):
    ly = new_layout()
    with pytest.raises(ValueError, match=says):
        array("nfet", 1.0, 1.0, matrix, nets, layout=ly)
    assert ly.cells() == 0


def test_bad_ports_and_size_raise():
    with pytest.raises(ValueError, match="ports"):
        array("nfet", 1.0, 1.0, ROW, NETS, ports=["VSS", "G", "DA"])
    with pytest.raises(ValueError, match="LU.2"):
        array("pfet", 2.0, 8.0, [["A"] * 6] * 7, {"A": NETS["A"]})


def test_counts_per_label():
    matrix = pattern.interdigitated({"A": 3, "B": 2})
    part = array("nfet", 1.0, 1.0, matrix, NETS)
    assert {d.name: d.m for d in part.circuit.devices} == {"MA": 3, "MB": 2}
    assert part.circuit.ports == ["VSS", "G", "DA", "DB"]
    assert all(d.b == "VSS" for d in part.circuit.devices)
    assert devices(part, "nfet", 1.0, 1.0) == len(matrix[0])
    assert all(len(part.pins[p]) >= 1 for p in part.circuit.ports)


def test_example():
    part = CELLS["array"]()
    matrix = pattern.common_centroid({"A": 2, "B": 2}, rows=2)
    assert len(matrix) == 4 and all(len(row) == 4 for row in matrix)
    assert devices(part, "pfet", 2.0, 8.0) == 16
    assert {d.name: (d.m, d.d, d.g, d.s, d.b) for d in part.circuit.devices} == {
        "MA": (2, "DA", "G", "VDD", "VDD"), "MB": (2, "DB", "G", "VDD", "VDD")}
    assert part.circuit.ports == ["VDD", "VSS", "G", "DA", "DB"]
    inner = [row[1:-1] for row in matrix[1:-1]]
    assert all(x != "D" for row in inner for x in row)
    assert sum(x == "D" for row in matrix for x in row) == 12
