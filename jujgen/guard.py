"""Guard rings: closed tap rings round a clear box, contacted to met1.

    ptap_ring(width, height)  -> Part, port VSS: p+ tap ring on the substrate
    nwell_ring(width, height) -> Part, port VDD: n+ tap ring in an n-well that
                                 covers the ring and all it encloses

The clear box is [0, 0, width, height] um; the ring lies outside it.

| layer | what | rule that sizes it |
|---|---|---|
| tap | ring of `ring` um (default 0.41) | difftap.1; licon.7 (0.12 um round the licon across the ring) |
| psdm / nsdm | 0.125 um either side of the tap | nsdm/psdm.5a |
| licon | a row along each side | licon.1, licon.2 |
| li1, mcon, met1 | rings as wide as the tap, mcon rows | li.5, ct.2, m1.4 (0.12 um round each mcon) |
| nwell (nwell_ring) | 0.33 um beyond the tap's outer edge, over the whole box | Magic diff/tap.19 |
| hvi | 0.18 um beyond the tap (ptap), over the n-well (nwell_ring) | hvi.4, nwell.9 |

The met1 ring's four sides are the pins of its port.
"""
from klayout.db import DBox

from jujgen.circuit import Circuit
from jujgen.part import Part
from jujgen.shapes import box, cut_row, new_layout, snap
from jujgen.tech import rule

RING = 0.41


def _frame(cell, name, w, h, r, grow=0.0):
    """Four rectangles of a frame of width r round [0,0,w,h], grown by `grow`
    on both edges.  Returns the four boxes (bottom, top, left, right)."""
    g = grow
    return [box(cell, name, -r - g, -r - g, w + r + g, g),
            box(cell, name, -r - g, h - g, w + r + g, h + r + g),
            box(cell, name, -r - g, -g, g, h + g),
            box(cell, name, w - g, -g, w + r + g, h + g)]


def _cuts(cell, name, size, space, w, h, r):
    m = (r - size) / 2
    cut_row(cell, name, size, space, -r, -r, w + r, 0, 0.06, m)
    cut_row(cell, name, size, space, -r, h, w + r, h + r, 0.06, m)
    cut_row(cell, name, size, space, -r, 0, 0, h, m, 0.09)
    cut_row(cell, name, size, space, w, 0, w + r, h, m, 0.09)


def _ring(kind, width, height, ring, name, layout):
    if ring < 0.41 - 1e-9:
        raise ValueError(f"ring width {ring} um is under 0.41 um: licon 0.17 um with 0.12 um "
                         "of tap round it (rule licon.7)")
    if width < 0.84 or height < 0.84:
        raise ValueError(f"clear box {width} x {height} um is under 0.84 um (rule nwell.1)")
    w, h, r = snap(width), snap(height), snap(ring)
    ly = layout if layout is not None else new_layout()
    port = "VSS" if kind == "ptap" else "VDD"
    circuit = Circuit(name, [port])
    if ly.has_cell(name):
        cell = ly.cell(name)
    else:
        cell = ly.create_cell(name)
        _frame(cell, "tap", w, h, r)
        _frame(cell, "psdm" if kind == "ptap" else "nsdm", w, h, r,
               rule("nsdm/psdm.5a (diff enclosure)"))
        _cuts(cell, "licon", 0.17, rule("licon.2 (spacing)"), w, h, r)
        _frame(cell, "li1", w, h, r)
        _cuts(cell, "mcon", 0.17, rule("ct.2 (mcon spacing)"), w, h, r)
        _frame(cell, "met1", w, h, r)
        if kind == "ptap":
            e = rule("hvi.4 (hvi enclosure of diff)")
            box(cell, "hvi", -r - e, -r - e, w + r + e, h + r + e)
        else:
            e = rule("nwell.5 (mv pdiff or ntap enclosure)")
            box(cell, "nwell", -r - e, -r - e, w + r + e, h + r + e)
            box(cell, "hvi", -r - e, -r - e, w + r + e, h + r + e)
    pins = {port: [("met1", DBox(-r, -r, w + r, 0)), ("met1", DBox(-r, h, w + r, h + r)),
                   ("met1", DBox(-r, 0, 0, h)), ("met1", DBox(w, 0, w + r, h))]}
    return Part(ly, cell, circuit, pins)


def ptap_ring(width=4.0, height=4.0, ring=RING, name=None, layout=None):
    """A p+ tap ring on VSS round the clear box [0, 0, width, height] um."""
    name = name or f"ptap_ring_{snap(width):g}x{snap(height):g}".replace(".", "p")
    return _ring("ptap", width, height, ring, name, layout)


def nwell_ring(width=4.0, height=4.0, ring=RING, name=None, layout=None):
    """An n+ tap ring on VDD, in an n-well, round the clear box [0, 0, width, height] um."""
    name = name or f"nwell_ring_{snap(width):g}x{snap(height):g}".replace(".", "p")
    return _ring("ntap", width, height, ring, name, layout)


def nwell_outer(ring=RING):
    """How far the n-well of an nwell_ring reaches beyond its clear box, in um."""
    return snap(ring + rule("nwell.5 (mv pdiff or ntap enclosure)"))
