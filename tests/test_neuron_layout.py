"""The neuron's layout: the bias matrices' labels, the floorplan's rules and
the devices that it refuses."""
import re

import pytest
from klayout.db import DBox

from jujgen.cells.neuron import DEFAULTS, neuron, neuron_open, neuron_stage
from jujgen.cells.neuron_layout import _length, bias_rows, draw, floorplan
from jujgen.circuit import Device


def count(row, label):
    return sum(x == label for x in row)


def core(rows, kind, n):
    """The slots of a matrix row under the stage columns."""
    lead = rows["lead"][kind]
    return rows[kind][lead:lead + rows["slots"][kind] * n]


def plan_of(part_fn, n=5, **kw):
    """The floorplan and circuit of a cell; neuron_stage is two stages and no ring."""
    if part_fn is neuron_stage:
        part = neuron_stage(drawn=False, **kw)
        return floorplan(part.circuit, 2, {**DEFAULTS, **kw}, ring=False), part
    part = part_fn(n, drawn=False, **kw)
    return floorplan(part.circuit, n, {**DEFAULTS, **kw}), part


def stages_of(part_fn):
    return 2 if part_fn is neuron_stage else 5


def device_box(d, x, y):
    return DBox(x, y, x + _length(d.l, d.nf), y + d.w / d.nf)


# bias matrices

@pytest.mark.parametrize("n", [3, 5, 7])
def test_counts_and_end_dummies(n):
    rows = bias_rows(n, n - 1)
    nrow, prow = rows["nfet"], rows["pfet"]
    assert rows["slots"] == {"nfet": 4, "pfet": 2} and rows["lead"] == {"nfet": 1, "pfet": 1}
    assert len(nrow) == 4 * n + 2 and len(prow) == 2 * n + 2
    for row in (nrow, prow):
        assert row[0] == row[-1] == "D"
        assert all(count(row, f"S{k}") == 1 for k in range(1, n + 1))
    assert all(count(nrow, f"{x}{k}") == 1 for x in "FG" for k in range(1, n + 1))
    assert not any(x[0] in "FG" for x in prow)
    assert count(nrow, "A") == n - 1 and count(nrow, "M") == 1 and count(nrow, "D") == 2
    assert count(prow, "P") == 1 and count(prow, "A") == 0 and count(prow, "D") == n + 1


def test_five_stage_rows():
    rows = bias_rows(5, 4)
    assert rows["nfet"] == ["D", "A", "F1", "S1", "G1", "F2", "S2", "G2", "A", "F3", "S3", "M", "G3",
                            "A", "F4", "S4", "G4", "F5", "S5", "G5", "A", "D"]
    assert rows["pfet"] == ["D", "D", "S1", "S2", "D", "S3", "P", "D", "S4", "S5", "D", "D"]


def test_unstarved_shaper_keeps_the_two_slot_row():
    rows = bias_rows(5, 4, {"nfet": ("S",), "pfet": ("S",)})
    assert rows["nfet"] == ["D", "A", "S1", "S2", "A", "S3", "M", "A", "S4", "S5", "A", "D"]
    assert rows["slots"] == {"nfet": 2, "pfet": 2}


@pytest.mark.parametrize("n", [3, 5, 7])
def test_starve_units_under_their_stage(n):
    rows = bias_rows(n, n - 1)
    for kind in ("nfet", "pfet"):
        slots = rows["slots"][kind]
        for j, label in enumerate(core(rows, kind, n)):
            if label[0] in "SFG":
                assert j // slots + 1 == int(label[1:]), (kind, j, label)


@pytest.mark.parametrize("n", [3, 5, 7])
def test_units_of_a_stage_in_order(n):
    """F, S and G from left to right: G lies under the second shaper inverter
    at the column's right end, and S between the others keeps the starve
    sources' centroid near the diode's."""
    row = core(bias_rows(n, n - 1), "nfet", n)
    for k in range(1, n + 1):
        assert [x[0] for x in row if x[1:] == str(k)] == ["F", "S", "G"]


@pytest.mark.parametrize("n", [3, 5, 7])
def test_free_slots_are_symmetric(n):
    """The middle column's free slot lies half a slot off the centre, and the
    others pair up about it."""
    rows = bias_rows(n, n - 1)
    for kind in ("nfet", "pfet"):
        row = core(rows, kind, n)
        centre = (len(row) - 1) / 2
        free = {j for j, x in enumerate(row) if x[0] not in "SFG"}
        middle = [j for j in free if j // rows["slots"][kind] == n // 2]
        assert len(middle) == 1 and abs(middle[0] - centre) == 0.5, kind
        rest = free - set(middle)
        assert rest == {len(row) - 1 - j for j in rest}, kind


@pytest.mark.parametrize("n", [3, 5, 7])
def test_input_diode_common_centroid(n):
    row = bias_rows(n, n - 1)["nfet"]
    places = [j for j, x in enumerate(row) if x == "A"]
    assert sum(places) / len(places) == pytest.approx((len(row) - 1) / 2)


@pytest.mark.parametrize("n", [3, 5, 7])
def test_starve_sources_near_the_centre(n):
    """The starve sources, which set f, lie within 0.2 slot of the diode's
    centroid, and all starve units together within 0.1 slot."""
    row = bias_rows(n, n - 1)["nfet"]
    centre = (len(row) - 1) / 2
    for labels, bound in (("S", 0.2), ("SFG", 0.1)):
        places = [j for j, x in enumerate(row) if x[0] in labels]
        assert abs(sum(places) / len(places) - centre) < bound, labels


@pytest.mark.parametrize("n,units", [(5, 6), (4, 4), (3, 5), (2, 4)])
def test_large_diode_grows_both_ends(n, units):
    rows = bias_rows(n, units)
    nrow = rows["nfet"]
    assert count(nrow, "A") == units and nrow[0] == nrow[-1] == "D"
    assert rows["lead"]["nfet"] > 1 and rows["lead"]["pfet"] == 1
    grown = rows["lead"]["nfet"] - 1
    assert len(nrow) == 4 * n + 2 + 2 * grown
    assert all(j // 4 + 1 == int(x[1:]) for j, x in enumerate(core(rows, "nfet", n)) if x[0] in "SFG")


@pytest.mark.parametrize("units", [0, 2.5, -1])
def test_bad_diode_raises(units):
    with pytest.raises(ValueError, match="units"):
        bias_rows(5, units)


@pytest.mark.parametrize("labels", [("S", "S"), ("S", "A"), ()])
def test_bad_starve_labels_raise(labels):
    with pytest.raises(ValueError, match="labels"):
        bias_rows(5, 4, {"nfet": labels, "pfet": ("S",)})


# floorplan

@pytest.mark.parametrize("part_fn,n", [(neuron, 3), (neuron, 5), (neuron, 7), (neuron_open, 5),
                                       (neuron_stage, 2)])
def test_every_device_placed_once(part_fn, n):
    plan, part = plan_of(part_fn, n)
    placed = [d.name for d, *_, nets in plan.places if nets is None]
    expected = [d.name for d in part.circuit.devices for _ in range(d.m)]
    assert sorted(placed) == sorted(expected)


@pytest.mark.parametrize("part_fn", [neuron, neuron_stage])
def test_each_stage_inside_its_column(part_fn):
    """Every device of stage k, its starve units included, lies in column k."""
    plan, _ = plan_of(part_fn)
    for d, x, y, _, nets in plan.places:
        stage = re.fullmatch(r"M[A-Z]+(\d+)", d.name)
        if nets is not None or d.name.startswith("MB") or not stage:
            continue
        left = plan.col[int(stage[1]) - 1]
        b = device_box(d, x, y)
        assert left <= b.left and b.right <= left + plan.col_w, d.name


def test_starve_units_in_the_nfet_matrix():
    plan, _ = plan_of(neuron)
    rows = {d.name: y for d, x, y, _, nets in plan.places if nets is None}
    for k in range(1, 6):
        assert rows[f"MNS{k}"] == rows[f"MFSN{k}"] == rows[f"MGSN{k}"] == plan.y["nbias"]
        assert rows[f"MEN{k}"] == rows[f"MGN{k}"] == plan.y["nstage"]


def drains(plan):
    """x range of each device's drain column, from its place and mirroring."""
    out = {}
    for d, x, y, flip, nets in plan.places:
        if nets is None and d.nf == 1:
            length = _length(d.l)
            left = x if flip else x + length - 0.29
            out[d.name] = (left, left + 0.29)
    return out


@pytest.mark.parametrize("part_fn", [neuron, neuron_stage])
def test_reset_and_hold_face_their_drains(part_fn):
    """The slow-node reset's drain faces MN{k}'s drain (a{k}) and the hold's
    faces MGN{k}'s (n{k}), one device gap apart."""
    plan, part = plan_of(part_fn)
    dev = {d.name: d for d in part.circuit.devices}
    at = drains(plan)
    for k in range(1, stages_of(part_fn) + 1):
        reset = f"MQN{k}" if f"MQN{k}" in dev else f"MQP{k}"
        inverter = "MN" if reset.startswith("MQN") else "MP"
        assert at[reset][0] - at[f"{inverter}{k}"][1] == pytest.approx(0.7)
        if f"MHN{k}" in dev:
            assert at[f"MHN{k}"][0] - at[f"MGN{k}"][1] == pytest.approx(0.7)


@pytest.mark.parametrize("part_fn", [neuron, neuron_stage])
def test_devices_keep_a_track_apart(part_fn):
    """Neighbours in a row leave 0.7 um for a met2 track between them."""
    plan, _ = plan_of(part_fn)
    by_row = {}
    for d, x, y, *_ in plan.places:
        by_row.setdefault(y, []).append((x, x + _length(d.l, d.nf)))
    for row in by_row.values():
        row.sort()
        assert all(b[0] - a[1] >= 0.7 - 1e-9 for a, b in zip(row, row[1:]))


@pytest.mark.parametrize("part_fn", [neuron, neuron_stage])
def test_every_device_near_a_tap(part_fn):
    """Every device lies within 15 um of a tap of its own ring (p+ for nfets,
    the n-well ring for pfets)."""
    plan, _ = plan_of(part_fn)
    for d, x, y, *_ in plan.places:
        b = device_box(d, x, y)
        ring = plan.inner if d.kind == "nfet" else plan.well
        assert ring.contains(b.p1) and ring.contains(b.p2), d.name
        if d.kind == "nfet":
            assert not plan.well.overlaps(b), d.name
        gap = min(b.left - ring.left, ring.right - b.right, b.bottom - ring.bottom, ring.top - b.top)
        assert gap <= 15.0, d.name


def test_unplaced_device_raises():
    part = neuron(drawn=False)
    part.circuit.devices.append(Device("MXN3", "nfet", 1.0, 0.5, "a3", "EN", "VSS", "VSS"))
    with pytest.raises(ValueError, match="no place for MXN3"):
        draw(part.circuit, 5, dict(DEFAULTS), False)


def test_pfet_shaper_starve_units_take_the_pfet_matrix():
    plan, _ = plan_of(neuron, shaper_starve=(2.0, 4.0, 4.0))
    assert plan.rows["slots"] == {"nfet": 4, "pfet": 4}
    names = {d.name for d, *_, nets in plan.places if nets is None}
    assert {"MFSP1", "MGSP5"} <= names


@pytest.mark.parametrize("starve", [(3.0, None, 4.0), (2.0, None, 2.0), (2.0, 8.0, 4.0)])
def test_starve_unit_of_another_size_raises(starve):
    with pytest.raises(ValueError, match="holds only its starve unit"):
        plan_of(neuron, shaper_starve=starve)


def test_missing_stage_unit_raises():
    part = neuron(drawn=False)
    part.circuit.devices[:] = [d for d in part.circuit.devices if d.name != "MGSN3"]
    with pytest.raises(ValueError, match="MGSN3, which the circuit lacks"):
        floorplan(part.circuit, 5, dict(DEFAULTS))


# drawn cells

@pytest.mark.parametrize("n", [3, 5, 7])
def test_ring_draws(n):
    part = neuron(n)
    assert part.cell is not None and part.bbox().width() > 0


def test_even_ring_of_the_fault_draws(monkeypatch):
    """The even_ring fault builds four stages; its build must not fail on routing."""
    import jujgen.cells.neuron as cell
    monkeypatch.setattr(cell, "check_n", lambda n: int(n))
    assert cell.neuron(4).cell is not None
