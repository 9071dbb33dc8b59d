"""The code enable: its circuit against the NOR4 and inverter, the layout's labels and box."""
import klayout.db as kdb
import pytest

from jujgen import build
from jujgen.cells.logic import PORTS, circuit, code_enable, draw
from jujgen.circuit import Circuit
from jujgen.tech import LAYERS

BITS = [f"B{k}" for k in range(4)]
NOR_N = (1.0, 0.5)
NOR_P = (4.0, 0.5)
INV_N = (1.0, 0.5)
INV_P = (2.0, 0.5)


def problems(c):
    """What keeps circuit c from being EN = B0 + B1 + B2 + B3 built as a NOR4
    onto enb and an inverter at the expected sizes; empty when it is."""
    out = []
    if list(c.ports) != PORTS:
        out.append(f"ports {c.ports}, expected {PORTS}")
    if c.instances:
        out.append(f"{len(c.instances)} instances, expected none")
    seen = set()

    def size(d, expected):
        if (d.w, d.l, d.nf, d.m) != (*expected, 1, 1):
            out.append(f"{d.name}: W {d.w} L {d.l} nf {d.nf} m {d.m}, expected W {expected[0]} "
                       f"L {expected[1]} nf 1 m 1")

    # four parallel nfets
    pulldown = [d for d in c.devices if d.kind == "nfet" and d.g in BITS]
    if sorted(d.g for d in pulldown) != BITS:
        out.append(f"NOR nfet gates {sorted(d.g for d in pulldown)}, expected {BITS}")
    for d in pulldown:
        seen.add(d.name)
        if {d.d, d.s} != {"enb", "VSS"} or d.b != "VSS":
            out.append(f"{d.name}: d {d.d} s {d.s} b {d.b}, expected enb to VSS on VSS")
        size(d, NOR_N)

    # four series pfets, walked from VDD
    pullup = [d for d in c.devices if d.kind == "pfet" and d.g in BITS]
    node, gates = "VDD", []
    for _ in range(len(pullup)):
        step = [d for d in pullup if d.name not in seen and node in (d.d, d.s)]
        if len(step) != 1:
            break
        d = step[0]
        seen.add(d.name)
        gates.append(d.g)
        if d.b != "VDD":
            out.append(f"{d.name}: body {d.b}, expected VDD")
        size(d, NOR_P)
        node = d.s if d.d == node else d.d
        inner = [x.name for x in c.devices if x is not d and node in (x.d, x.s, x.g)]
        if node not in ("enb", "VDD", "VSS", *PORTS) and len(inner) != 1:
            out.append(f"series node {node} also reaches {inner}")
    if node != "enb" or sorted(gates) != BITS:
        out.append(f"pfet chain from VDD ends on {node} after gates {gates}, expected enb after {BITS}")

    # inverter from enb to EN
    for kind, rail, expected in (("nfet", "VSS", INV_N), ("pfet", "VDD", INV_P)):
        inv = [d for d in c.devices if d.kind == kind and d.g == "enb"]
        if len(inv) != 1:
            out.append(f"{len(inv)} inverter {kind}s on enb, expected 1")
            continue
        d = inv[0]
        seen.add(d.name)
        if {d.d, d.s} != {"EN", rail} or d.b != rail:
            out.append(f"{d.name}: d {d.d} s {d.s} b {d.b}, expected EN to {rail} on {rail}")
        size(d, expected)

    extra = [d.name for d in c.devices if d.name not in seen]
    if extra:
        out.append(f"devices outside the NOR4 and the inverter: {extra}")
    return out


def labels(path):
    """Port labels on met1 in the GDS's top cell.  A file that can't be read raises."""
    ly = kdb.Layout()
    ly.read(str(path))
    (top,) = ly.top_cells()
    found = set()
    for it in top.shapes(ly.layer(*LAYERS["met1_label"])).each():
        if it.is_text():
            found.add(it.text.string)
    return found


def copy(c, name="copy", ports=None, skip=(), change=None):
    """Circuit c with other ports, some devices left out or one device's fields changed."""
    out = Circuit(name, list(ports if ports is not None else c.ports))
    for d in c.devices:
        if d.name in skip:
            continue
        fields = dict(w=d.w, l=d.l, d=d.d, g=d.g, s=d.s, b=d.b)
        if change and d.name == change[0]:
            fields.update(change[1])
        out.add(d.name, d.kind, fields["w"], fields["l"], fields["d"], fields["g"],
                fields["s"], fields["b"])
    return out


# circuit

def test_circuit_is_the_nor4_and_inverter():
    assert problems(circuit()) == []


def test_netlist_matches_circuit(tmp_path):
    build.build("code_enable", tmp_path)
    text = (tmp_path / "netlist" / "code_enable.spice").read_text()
    assert ".subckt code_enable VDD VSS B0 B1 B2 B3 EN" in text
    assert text.count("sky130_fd_pr__pfet_g5v0d10v5") == 5
    assert text.count("sky130_fd_pr__nfet_g5v0d10v5") == 5


def test_nor_of_three_fails():
    c = copy(circuit(), skip=("MN3", "MP3"))
    c.add("MP2B", "pfet", 4.0, 0.5, "enb", "B2", "p3", "VDD")
    found = problems(c)
    assert any("NOR nfet gates" in p for p in found)
    assert any("pfet chain" in p for p in found)


@pytest.mark.parametrize("ports", [
    ["VDD", "VSS", "B0", "B1", "B2", "B3"],
    ["VDD", "VSS", "B0", "B1", "B2", "EN", "B3"],
])
def test_missing_or_reordered_port_fails(ports):
    assert any("ports" in p for p in problems(copy(circuit(), ports=ports)))


@pytest.mark.parametrize("change,match", [
    (("MP2", {"w": 3.99}), "MP2: W 3.99"),
    (("MN0", {"l": 0.55}), "MN0: W 1.0 L 0.55"),
    (("MPE", {"w": 2.01}), "MPE: W 2.01"),
    (("MNE", {"w": 1.2}), "MNE: W 1.2"),
    (("MP1", {"b": "p1"}), "MP1: body p1"),
    (("MN2", {"d": "EN"}), "MN2: d EN"),
    (("MPE", {"s": "VSS"}), "MPE: d EN s VSS"),
    (("MP0", {"s": "VSS"}), "pfet chain"),
])
def test_wrong_size_or_net_fails(change, match):
    found = problems(copy(circuit(), change=change))
    assert any(match in p for p in found), found


def test_pfets_in_parallel_fail():
    c = copy(circuit(), skip=("MP0", "MP1", "MP2", "MP3"))
    for k in range(4):
        c.add(f"MP{k}", "pfet", 4.0, 0.5, "enb", f"B{k}", "VDD", "VDD")
    assert any("pfet chain" in p for p in problems(c))


def test_extra_device_fails():
    c = copy(circuit())
    c.add("MX", "nfet", 1.0, 0.5, "EN", "EN", "VSS", "VSS")
    assert any("MX" in p for p in problems(c))


@pytest.mark.parametrize("kw,error", [(dict(w_nor_q=2.0), TypeError), (dict(l=0.3), ValueError)])
def test_bad_parameters_raise(kw, error):
    with pytest.raises(error):
        code_enable(drawn=False, **kw)


def test_circuit_alone():
    assert code_enable(drawn=False).cell is None


def test_layout_refuses_a_device_it_has_no_place_for():
    c = copy(circuit(), name="code_enable")
    c.add("MX", "nfet", 1.0, 0.5, "EN", "EN", "VSS", "VSS")
    with pytest.raises(ValueError, match="MX"):
        draw(c)


# layout

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("code_enable")
    part = build.build("code_enable", out)
    return part, out / "gds" / "code_enable.gds"


def test_every_port_labelled(built):
    _, gds = built
    assert labels(gds) == set(PORTS)


def test_missing_label_is_seen(built, tmp_path):
    _, gds = built
    ly = kdb.Layout()
    ly.read(str(gds))
    (top,) = ly.top_cells()
    shapes = top.shapes(ly.layer(*LAYERS["met1_label"]))
    for it in list(shapes.each()):
        if it.is_text() and it.text.string == "EN":
            shapes.erase(it)
    ly.write(str(tmp_path / "no_en.gds"))
    assert labels(tmp_path / "no_en.gds") == set(PORTS) - {"EN"}


def test_unreadable_gds_raises(tmp_path):
    bad = tmp_path / "garbled.gds"
    bad.write_bytes(b"not a gds file")
    with pytest.raises(RuntimeError):
        labels(bad)
    with pytest.raises(RuntimeError):
        labels(tmp_path / "absent.gds")


def test_fits_the_strip_beside_the_synapse(built):
    part, _ = built
    b = part.bbox()
    assert b.width() <= 22.0 and b.height() <= 65.0
