"""Guard-ring check of the built GDS of a block."""
import sys

import klayout.db as kdb

# LVS cannot see a missing guard ring, because the substrate is one node and inner taps
# keep Magic's 15 um rule (LU.2) without a ring. We look for the rings in the GDS instead.
L = {"diff": (65, 20), "tap": (65, 44), "nwell": (64, 20), "psdm": (94, 20),
     "nsdm": (93, 44), "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44),
     "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
     "li1_label": (67, 5), "met1_label": (68, 5), "met2_label": (69, 5)}


class RingError(Exception):
    """The GDS can't be judged: missing, unreadable, not one top cell."""


def _load(path):
    ly = kdb.Layout()
    try:
        ly.read(str(path))
    except Exception as e:          # klayout raises RuntimeError on a garbled file
        raise RingError(f"{path}: cannot read GDS: {str(e).splitlines()[0]}") from None
    tops = ly.top_cells()
    if len(tops) != 1:
        raise RingError(f"{path}: {len(tops)} top cells; the check wants one")
    return ly, tops[0]


def _connectivity(ly, top):
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top, []))
    lay = {}
    for name in ("tap", "licon", "li1", "mcon", "met1", "via", "met2"):
        lay[name] = l2n.make_polygon_layer(ly.layer(*L[name]), name)
    for name in ("li1_label", "met1_label", "met2_label"):
        lay[name] = l2n.make_text_layer(ly.layer(*L[name]), name)
    chain = ["tap", "licon", "li1", "mcon", "met1", "via", "met2"]
    for a in chain:
        l2n.connect(lay[a])
    for a, b in zip(chain, chain[1:]):
        l2n.connect(lay[a], lay[b])
    for m in ("li1", "met1", "met2"):
        l2n.connect(lay[m], lay[m + "_label"])
    l2n.extract_netlist()
    return l2n, lay


def _rings(taps, licon, l2n, lay, net):
    """The tap polygons with a hole whose net is `net`, as one filled region
    (ring plus hole) per ring."""
    out = []
    for poly in taps.each():
        if poly.holes() == 0:
            continue
        cuts = licon.interacting(kdb.Region(poly))
        name = None
        for c in cuts.each():
            n = l2n.probe_net(lay["licon"], c.bbox().center())
            if n is not None:
                name = n.expanded_name()
                break
        if name != net:
            continue
        filled = kdb.Region(kdb.Polygon(list(poly.each_point_hull())))
        out.append(filled - kdb.Region(poly))
    return out


def check(path):
    """The list of miss lines for one GDS (empty: it passes)."""
    ly, top = _load(path)

    def region(name):
        return kdb.Region(top.begin_shapes_rec(ly.layer(*L[name]))).merged()
    diff, tap, nwell = region("diff"), region("tap"), region("nwell")
    psdm, nsdm, licon = region("psdm"), region("nsdm"), region("licon")
    if diff.is_empty():
        return []
    # p+ rings outside n-well on VSS, n+ rings in n-well on VDD
    l2n, lay = _connectivity(ly, top)
    ptap = ((tap & psdm) - nwell).merged()
    ntap = (tap & nsdm & nwell).merged()
    misses = []
    cell = top.name
    holes_p = _rings(ptap, licon, l2n, lay, "VSS")
    holes_n = _rings(ntap, licon, l2n, lay, "VDD")
    pdiff = (diff & nwell & psdm).merged()

    def within(poly, holes):
        r = kdb.Region(poly)
        return any((r - h).is_empty() for h in holes)
    for poly in diff.each():
        if not within(poly, holes_p):
            c = poly.bbox().center()
            misses.append(f"{cell}: ptap ring missing: diffusion at ({c.x * ly.dbu:.2f}, "
                          f"{c.y * ly.dbu:.2f}) um lies in no closed p+ tap ring on VSS")
    for poly in pdiff.each():
        if not within(poly, holes_n):
            c = poly.bbox().center()
            misses.append(f"{cell}: nwell ring missing: p-diffusion at ({c.x * ly.dbu:.2f}, "
                          f"{c.y * ly.dbu:.2f}) um lies in no closed n+ tap ring on VDD")
    return misses


def main(argv):
    if not argv:
        print("usage: python -m jujgen.checks.rings CELL.gds [...]", file=sys.stderr)
        return 2
    bad = 0
    for path in argv:
        try:
            misses = check(path)
        except (RingError, OSError) as e:
            print(f"error: {e}")
            return 2
        for m in misses:
            print(m)
        if misses:
            bad = 1
        else:
            print(f"{path}: rings closed")
    return bad


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
