"""The neuron's circuit: ring size errors, ports, the fb net and its cut, the
enable pattern, and the one-stage view."""
import pytest

from jujgen import build, netlist
from jujgen.cells.neuron import neuron, neuron_open, neuron_stage, reset_high


def devices(part):
    return {d.name: d for d in part.circuit.devices}


@pytest.mark.parametrize("n,match", [(4, "even"), (6, "even"), (2, "under 3"), (1, "under 3"),
                                     (-3, "under 3"), (5.5, "whole number")])
def test_bad_ring_size_raises(n, match, tmp_path, monkeypatch):
    monkeypatch.setitem(build.CELLS, "bad", lambda: neuron(n))
    with pytest.raises(ValueError, match=match):
        build.build("bad", tmp_path / "build")
    assert not (tmp_path / "build").exists()


def test_unknown_parameter_raises():
    with pytest.raises(TypeError, match="shapr"):
        neuron(shapr=((0.42, 0.84, 1.0), (1.0, 2.0, 0.5)))


@pytest.mark.parametrize("n", [3, 5, 7])
def test_odd_rings_build(n):
    c = neuron(n, drawn=False).circuit
    assert sum(d.name.startswith("MN") and d.name[2:].isdigit() for d in c.devices) == n


def test_ports_in_order():
    assert neuron(drawn=False).circuit.ports == ["VDD", "VSS", "IIN", "EN", "OUT"]
    assert neuron_open(drawn=False).circuit.ports == ["VDD", "VSS", "IIN", "EN", "PBIAS", "FBI", "OUT", "FBO"]
    assert neuron_stage().circuit.ports == ["VDD", "VSS", "IIN", "EN", "PBIAS", "IN", "OUT"]


def test_three_inversions_a_stage():
    dev = devices(neuron(5, drawn=False))
    for k in range(1, 6):
        a_in = "fb" if k == 1 else f"n{k - 1}"
        y = "fb" if k == 5 else f"n{k}"
        assert dev[f"MN{k}"].g == a_in and dev[f"MN{k}"].d == f"a{k}"
        assert dev[f"MCN{k}"].g == f"a{k}" and dev[f"MCP{k}"].g == f"a{k}"
        assert dev[f"MFN{k}"].g == f"a{k}" and dev[f"MFN{k}"].d == f"c{k}"
        assert dev[f"MGN{k}"].g == f"c{k}" and dev[f"MGN{k}"].d == y
    assert dev["MBN1"].g == "fb"


def test_open_loop_cuts_fb_at_stage_n_output():
    dev = devices(neuron_open(5, drawn=False))
    assert "fb" not in neuron_open(5, drawn=False).circuit.nets()
    assert dev["MN1"].g == "FBI" and dev["MP1"].g == "FBI"
    assert dev["MGN5"].d == "FBO" and dev["MGP5"].d == "FBO" and dev["MBN1"].g == "FBO"
    assert dev["MPD"].g == "PBIAS" and dev["MPS3"].g == "PBIAS"
    closed = devices(neuron(5, drawn=False))
    assert set(closed) == set(dev)
    for name, d in closed.items():
        assert (d.kind, d.w, d.l, d.nf, d.m) == (dev[name].kind, dev[name].w, dev[name].l,
                                                 dev[name].nf, dev[name].m)


def test_every_shaper_receiver_is_gated():
    """With EN low neither half of the first shaper inverter has a path to its rail."""
    dev = devices(neuron(5, drawn=False))
    for k in range(1, 6):
        assert (dev[f"MEIN{k}"].g, dev[f"MEIN{k}"].d) == ("EN", f"enb{k}")
        assert (dev[f"MEIP{k}"].g, dev[f"MEIP{k}"].d) == ("EN", f"enb{k}")
        foot, head = dev[f"MEN{k}"], dev[f"MEP{k}"]
        assert dev[f"MFN{k}"].s == foot.d and (foot.g, foot.s) == ("EN", f"fs{k}")
        assert dev[f"MFP{k}"].s == head.d and (head.g, head.s) == (f"enb{k}", "VDD")


def _path_to_rail(dev, start, rail):
    """Gates of the devices in series from net start to rail (one path, no branches)."""
    gates, net = [], start
    while net != rail:
        step = [d for d in dev.values() if d.d == net and d.s != net]
        assert len(step) == 1, f"{start}: {len(step)} devices below {net}"
        gates.append(step[0].g)
        net = step[0].s
    return gates


def test_every_gate_of_a_stage_is_starved():
    """The crossover current of each inverter of a stage flows through a starve
    unit on IIN, so it follows I_in."""
    dev = devices(neuron(5, drawn=False))
    for k in range(1, 6):
        assert _path_to_rail(dev, f"ns{k}", "VSS") == ["IIN"]
        assert _path_to_rail(dev, f"f{k}", "VSS") == ["EN", "IIN"]
        assert _path_to_rail(dev, dev[f"MGN{k}"].s, "VSS") == ["IIN"]
        for name in (f"MNS{k}", f"MFSN{k}", f"MGSN{k}"):
            assert (dev[name].w, dev[name].l) == (dev["MIN"].w, dev["MIN"].l)
        assert dev[f"MGP{k}"].s == "VDD" and dev[f"MEP{k}"].s == "VDD"


def test_shaper_starve_sides():
    bare = devices(neuron(5, drawn=False, shaper_starve=None))
    assert not any(name.startswith(("MFS", "MGS")) for name in bare)
    assert bare["MEN1"].s == "VSS" and bare["MGN1"].s == "VSS"
    both = devices(neuron(5, drawn=False, shaper_starve=(8.0, 16.0, 4.0)))
    assert (both["MFSP2"].d, both["MFSP2"].g, both["MEP2"].s) == ("hs2", "pbias", "hs2")
    assert (both["MGSP2"].d, both["MGP2"].s, both["MGSP2"].w) == ("gd2", "gd2", 16.0)


@pytest.mark.parametrize("n", [3, 5, 7])
def test_en_holds_every_low_stage_output(n):
    """With I_in = 0 the starved pull-down of the second inverter drives
    nothing, so EN low holds each low n{k} (and fb) by an nfet.  A high n{k}
    is held by its own unstarved pfet, and its hold nfet is off for good."""
    dev = devices(neuron(n, drawn=False))
    for k in range(1, n + 1):
        y = "fb" if k == n else f"n{k}"
        hold = dev[f"MHN{k}"]
        assert f"MHP{k}" not in dev and dev[f"MGP{k}"].s == "VDD"
        gate = "VSS" if reset_high(k, n) else f"enb{k}"
        assert (hold.d, hold.g, hold.s) == (y, gate, "VSS")


@pytest.mark.parametrize("n", [3, 5, 7])
def test_en_resets_every_slow_node(n):
    """EN low drives each a{k} to the level that its forced input gives it, so
    each reset agrees with the starved inverter and never fights it.  The
    other reset of a{k} is off for good."""
    dev = devices(neuron(n, drawn=False))
    for k in range(1, n + 1):
        before = n if k == 1 else k - 1
        a_high = not reset_high(before, n)
        qn, qp = dev[f"MQN{k}"], dev[f"MQP{k}"]
        assert (qn.d, qn.g, qn.s) == (f"a{k}", "VSS" if a_high else f"enb{k}", "VSS")
        assert (qp.d, qp.g, qp.s) == (f"a{k}", "EN" if a_high else "VDD", "VDD")


def _enabled(net, k):
    """A net as it is with EN high, the stage number taken out."""
    net = {"EN": "VDD", f"enb{k}": "VSS", f"n{k - 1}": "in", f"n{k}": "out"}.get(net, net)
    return net.replace(str(k), "k") if net[-1:].isdigit() else net


def test_stages_are_one_circuit_with_en_high():
    """With EN high every stage but the last (whose output is fb) is the same
    circuit, apart from the reset of c, so one stage gives the DC point of all."""
    dev = devices(neuron(5, drawn=False))
    def stage(k):
        out = set()
        for d in dev.values():
            if d.name[-1:] == str(k) and d.name[:-1].isalpha() and not d.name.startswith(("MR", "MB")):
                nets = tuple(_enabled(x, k) for x in (d.d, d.g, d.s))
                out.add((d.name[:-1], d.kind, d.w, d.l) + nets)
        return out
    assert stage(2) == stage(3) == stage(4)


def test_stage_view_resets_like_ring_stages_1_and_2():
    ring, stage = devices(neuron(5, drawn=False)), devices(neuron_stage())
    for k in (1, 2):
        for role in ("MQN", "MQP", "MHN", "MRN", "MRP"):
            assert (f"{role}{k}" in ring) == (f"{role}{k}" in stage), f"{role}{k}"


def test_no_inner_net_is_shared_by_stages():
    """Only ports, rails and the bias line pbias may reach more than one stage
    (besides the ring nodes between neighbours): a shared inner net closes a
    loop around the open chain of the loop bench."""
    c = neuron_open(5, drawn=False).circuit
    stage_of = {}
    for d in c.devices:
        digits = "".join(ch for ch in d.name if ch.isdigit())
        if not digits or d.name.startswith("MB"):
            continue
        for net in (d.d, d.g, d.s):
            stage_of.setdefault(net, set()).add(int(digits))
    allowed = set(c.ports) | {"pbias"} | {f"n{k}" for k in range(1, 5)}
    shared = sorted(net for net, stages in stage_of.items() if len(stages) > 1 and net not in allowed)
    assert shared == []


@pytest.mark.parametrize("n", [3, 5, 7])
def test_enable_pattern_has_one_defect(n):
    """EN low forces each n{k} through its reset device.  Stages 1 to n-1 must be
    consistent (each the inverse of its input) and stage n the one defect, fb low."""
    dev = devices(neuron(n, drawn=False))
    forced = {}
    for k in range(1, n + 1):
        rn, rp = dev.get(f"MRN{k}"), dev.get(f"MRP{k}")
        assert (rn is None) != (rp is None), f"stage {k} needs exactly one reset device"
        if rn:
            assert (rn.d, rn.g, rn.s) == (f"c{k}", f"enb{k}", "VSS")
        else:
            assert (rp.d, rp.g, rp.s) == (f"c{k}", "EN", "VDD")
        forced[k] = rn is not None          # c low, so n{k} high
        assert forced[k] == reset_high(k, n)
    forced[0] = forced[n]
    assert forced[n] is False
    assert [k for k in range(1, n + 1) if forced[k] == forced[k - 1]] == [n]


def test_stages_are_the_same_circuit_when_enabled():
    """Only the reset device (off with EN high) differs from stage to stage."""
    dev = devices(neuron(5, drawn=False))
    roles = ["MNS", "MPS", "MN", "MP", "MCN", "MCP", "MEIN", "MEIP", "MFN", "MFP", "MEN", "MEP", "MGN", "MGP",
             "MFSN", "MGSN"]
    for role in roles:
        sizes = {(dev[f"{role}{k}"].kind, dev[f"{role}{k}"].w, dev[f"{role}{k}"].l) for k in range(1, 6)}
        assert len(sizes) == 1, role


def test_stage_view_matches_a_ring_stage():
    ring, stage = devices(neuron(5, drawn=False)), devices(neuron_stage())
    for role in ["MNS", "MPS", "MN", "MP", "MCN", "MCP", "MFN", "MFP", "MEN", "MEP", "MGN", "MGP", "MFSN", "MGSN"]:
        for k in (1, 2):
            r, s = ring[f"{role}{k}"], stage[f"{role}{k}"]
            assert (r.kind, r.w, r.l) == (s.kind, s.w, s.l)
    assert stage["MN1"].g == "IN" and stage["MGN1"].d == "OUT"
    assert stage["MN2"].g == "OUT" and stage["MGN2"].d == "nl"


def test_current_sources_are_long():
    """A current source at a high drain voltage takes L >= 4 um."""
    c = neuron(drawn=False).circuit
    for d in c.devices:
        if d.name.startswith(("MNS", "MPS", "MFS", "MGS")) or d.name in ("MIN", "MNM", "MPD"):
            assert d.l >= 4.0, d.name
    diode = {d.name: d for d in c.devices}["MIN"]
    assert diode.w * diode.m >= 2.0


def test_netlist_of_neuron():
    text = netlist.spice(neuron(drawn=False).circuit)
    assert ".subckt neuron VDD VSS IIN EN OUT\n" in text
    assert "XMIN IIN IIN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 m=4" in text
