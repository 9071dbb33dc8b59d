import pytest

from jujgen.circuit import Circuit
from jujgen.netlist import spice


def test_port_order_and_sizes():
    c = Circuit("cm", ["VSS", "IREF", "IOUT"])
    c.add("MREF", "nfet", 2.0, 4.0, "IREF", "IREF", "VSS", "VSS")
    c.add("MOUT", "nfet", 6.0, 0.5, "IOUT", "IREF", "VSS", "VSS", nf=3, m=4)
    text = spice(c)
    lines = [x for x in text.splitlines() if not x.startswith("*")]
    assert lines[0] == ".subckt cm VSS IREF IOUT"
    assert lines[1] == "XMREF IREF IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 m=1"
    assert lines[2] == "XMOUT IOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=0.5 nf=3 m=4"
    assert lines[-1] == ".ends cm"


def test_pfet_model_and_hierarchy_leaves_first():
    leaf = Circuit("inv", ["VDD", "VSS", "A", "Y"])
    leaf.add("MP", "pfet", 1.0, 0.5, "Y", "A", "VDD", "VDD")
    leaf.add("MN", "nfet", 0.5, 0.5, "Y", "A", "VSS", "VSS")
    top = Circuit("buf", ["VDD", "VSS", "A", "Y"])
    top.place("I1", leaf, ["VDD", "VSS", "A", "n1"])
    top.place("I2", leaf, ["VDD", "VSS", "n1", "Y"])
    text = spice(top)
    assert text.index(".subckt inv") < text.index(".subckt buf")
    assert text.count(".subckt inv") == 1
    assert "sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5" in text
    assert "XI2 VDD VSS n1 Y inv" in text


def test_instance_port_count_checked():
    leaf = Circuit("inv", ["VDD", "VSS", "A", "Y"])
    top = Circuit("t", ["A"])
    with pytest.raises(ValueError, match="4 ports, 3 nets"):
        top.place("I1", leaf, ["VDD", "VSS", "A"])
