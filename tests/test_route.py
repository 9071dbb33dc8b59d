"""The router: a two-pin route connects its pins and keeps the rule spacing
(m1.2, m2.2: 0.14 um) from an obstacle of another net."""
import klayout.db as kdb
import pytest

from jujgen.route import RouteError, Router, route_all
from jujgen.shapes import box, layer, new_layout

SPACE = 0.14     # um, rules m1.2 and m2.2


def setup(wall_net="B"):
    ly = new_layout()
    cell = ly.create_cell("route_case")
    a0 = box(cell, "met1", 0.0, 0.0, 0.5, 0.5)
    a1 = box(cell, "met1", 4.5, 0.0, 5.0, 0.5)
    # a met1 wall of another net straight between the two pins
    wall = box(cell, "met1", 2.3, -1.0, 2.7, 1.5)
    r = Router(cell, kdb.DBox(-1.0, -1.0, 6.0, 3.0))
    r.obstacle("met1", wall, wall_net)
    return ly, cell, r, a0, a1, wall


def nets(ly, cell):
    """Connected groups of met1 - via - met2, as merged regions, from the layout."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, cell, []))
    m1 = l2n.make_polygon_layer(layer(ly, "met1"), "met1")
    v = l2n.make_polygon_layer(layer(ly, "via"), "via")
    m2 = l2n.make_polygon_layer(layer(ly, "met2"), "met2")
    for a in (m1, v, m2):
        l2n.connect(a)
    l2n.connect(m1, v)
    l2n.connect(v, m2)
    l2n.extract_netlist()
    return l2n, m1


def net_at(l2n, m1, x, y):
    n = l2n.probe_net(m1, kdb.DPoint(x, y))
    assert n is not None
    return n.expanded_name()


def test_two_pin_route_connects_and_keeps_spacing():
    ly, cell, r, a0, a1, wall = setup()
    drawn = r.connect("A", [("met1", a0), ("met1", a1)])
    assert drawn
    l2n, m1 = nets(ly, cell)
    assert net_at(l2n, m1, 0.25, 0.25) == net_at(l2n, m1, 4.75, 0.25)
    assert net_at(l2n, m1, 0.25, 0.25) != net_at(l2n, m1, 2.5, 0.0)
    # spacing of the route's met1 from the wall, measured on the drawn layout
    route = kdb.Region()
    for metal, b in drawn:
        if metal == "met1":
            route.insert(b.to_itype(ly.dbu))
    wall_r = kdb.Region(wall.to_itype(ly.dbu))
    assert not route.interacting(wall_r)
    gap_dbu = int(round(SPACE / ly.dbu))
    assert route.separation_check(wall_r, gap_dbu).is_empty()
    # and a check one grid step wider does see the closest approach or stays clear
    assert (route & wall_r.sized(gap_dbu - 1)).is_empty()


def test_route_fails_when_walled_in():
    ly, cell, r, a0, a1, wall = setup()
    # close the area round pin a0 on both metals: no path exists
    for metal in ("met1", "met2"):
        r.obstacle(metal, kdb.DBox(-1.0, 0.9, 2.0, 3.0), "B")
        r.obstacle(metal, kdb.DBox(0.9, -1.0, 2.0, 3.0), "B")
    with pytest.raises(RouteError):
        r.connect("A", [("met1", a0), ("met1", a1)])


def test_same_net_obstacle_is_no_wall():
    ly, cell, r, a0, a1, wall = setup(wall_net="A")
    drawn = r.connect("A", [("met1", a0), ("met1", a1)])
    l2n, m1 = nets(ly, cell)
    assert net_at(l2n, m1, 0.25, 0.25) == net_at(l2n, m1, 4.75, 0.25)
    assert drawn


def test_jog_between_close_tracks_keeps_spacing():
    ly = new_layout()
    cell = ly.create_cell("route_jog")
    # met2 pins on centre lines 0.385 um apart: far enough for two vias
    # (via.2), too close for two pads and their spacing
    a0 = box(cell, "met2", -0.13, 1.0, 0.13, 2.0)
    a1 = box(cell, "met2", 0.255, -1.0, 0.515, 0.0)
    r = Router(cell, kdb.DBox(-1.0, -2.0, 2.0, 3.0))
    r.connect("A", [("met2", a0), ("met2", a1)])
    l2n, _ = nets(ly, cell)
    m2 = l2n.layer_by_name("met2")
    assert net_at(l2n, m2, 0.0, 1.5) == net_at(l2n, m2, 0.385, -0.5)

    # the route jogs on met1 between the two pin lines
    vias = sorted(s.dbox.center().x for s in cell.shapes(layer(ly, "via")).each())
    assert vias == pytest.approx([0.0, 0.385])

    # what the DRC deck sees: spacing and notches of each merged metal
    gap_dbu = int(round(SPACE / ly.dbu))
    errors = {}
    for metal in ("met1", "met2"):
        merged = kdb.Region(cell.begin_shapes_rec(layer(ly, metal))).merged()
        errors[metal] = merged.space_check(gap_dbu).count()
    assert errors == {"met1": 0, "met2": 0}


def test_via_keeps_via_spacing_from_earlier_vias():
    """A via closer than via.2 to a via drawn before, of any net, is refused;
    the same place, or one 0.32 um off, is allowed."""
    ly = new_layout()
    cell = ly.create_cell("via_case")
    r = Router(cell, kdb.DBox(-2.0, -2.0, 2.0, 2.0))
    r._draw("A", [0.0, 1.0], [0.0], [("met1", 0, 0), ("met2", 0, 0)])
    assert r._free_via(0.0, 0.0)
    assert not r._free_via(0.2, 0.0) and not r._free_via(0.0, -0.2)
    assert not r._free_via(0.25, 0.25)
    assert r._free_via(0.32, 0.0) and r._free_via(0.0, 0.32)


def _pair(cell, y):
    return [("met1", box(cell, "met1", 0.0, y, 0.5, y + 0.5)), ("met1", box(cell, "met1", 4.5, y, 5.0, y + 0.5))]


def _shape_count(cell):
    return sum(cell.shapes(layer(cell.layout(), m)).size() for m in ("met1", "met2", "via"))


def test_route_all_takes_the_first_order_that_routes_every_net():
    """An order that fails leaves nothing in top; the next order that routes
    every net is copied in.  Net A's pins sit in a pocket walled off from
    its pair, so any order that holds A fails; the order without A routes B."""
    ly = new_layout()
    top = ly.create_cell("route_all_case")
    pins = {"A": _pair(top, 0.0), "B": _pair(top, 3.0)}
    wall = [("met1", kdb.DBox(1.0, -1.0, 1.4, 1.2), "W"), ("met2", kdb.DBox(1.0, -1.0, 1.4, 1.2), "W"),
            ("met1", kdb.DBox(-1.0, 1.0, 1.4, 1.2), "W"), ("met2", kdb.DBox(-1.0, 1.0, 1.4, 1.2), "W")]
    before = _shape_count(top)
    r = route_all(top, kdb.DBox(-1.0, -1.0, 6.0, 5.0), 0.5, pins,
                  [[("B", None), ("A", None)], [("B", None)]], wall)
    assert _shape_count(top) > before
    assert any(net == "B" for b, net in r.shapes["met1"])
    l2n, m1 = nets(ly, top)
    assert net_at(l2n, m1, 0.25, 3.25) == net_at(l2n, m1, 4.75, 3.25)
    assert net_at(l2n, m1, 0.25, 0.25) != net_at(l2n, m1, 4.75, 0.25)


def test_route_all_raises_and_draws_nothing_when_no_order_routes():
    ly = new_layout()
    top = ly.create_cell("route_all_fail")
    pins = {"A": _pair(top, 0.0), "B": _pair(top, 3.0)}
    wall = [(m, kdb.DBox(1.0, -1.0, 1.4, 5.0), "W") for m in ("met1", "met2")]
    before = _shape_count(top)
    with pytest.raises(RouteError, match="route_all_fail: 2 routes failed"):
        route_all(top, kdb.DBox(-1.0, -1.0, 6.0, 5.0), 0.5, pins,
                  [[("A", None), ("B", None)], [("B", None), ("A", None)]], wall)
    assert _shape_count(top) == before
    assert [c.name for c in ly.each_cell()] == ["route_all_fail"]
