"""Shared geometry: boxes on the 5 nm grid, contact rows, labelled pins.

Every cell draws through these helpers, so every shape is on grid and every
contact row keeps the kit's size and spacing.
"""
import math

import klayout.db as kdb

from jujgen.tech import DBU, GRID, LAYERS


def snap(x):
    """x in um, rounded to the 5 nm grid."""
    return round(round(x / GRID) * GRID, 6)


def layer(layout, name):
    """The layout's index of the named layer of tech.LAYERS."""
    num, dt = LAYERS[name]
    return layout.layer(num, dt)


def box(cell, name, x0, y0, x1, y1):
    """Draw a rectangle on the named layer; returns it as a DBox in um."""
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    b = kdb.DBox(x0, y0, x1, y1)
    cell.shapes(layer(cell.layout(), name)).insert(b)
    return b


def cuts_along(lo, hi, size, space, margin):
    """Centres of a row of square cuts of `size` at least `space` apart
    between lo and hi, each at least `margin` inside the ends.  At least one
    cut; the row is centred.  Raises ValueError where even one does not fit."""
    room = hi - lo - 2 * margin
    if room < size - 1e-9:
        raise ValueError(f"no room for one cut of {size} um in {hi - lo:.3f} um")
    n = int(math.floor((room - size) / (size + space) + 1e-9)) + 1
    span = n * size + (n - 1) * space
    first = (lo + hi) / 2 - span / 2 + size / 2
    return [snap(first + i * (size + space)) for i in range(n)]


def cut_row(cell, name, size, space, x0, y0, x1, y1, margin_x, margin_y):
    """A row or array of square cuts inside the box, `margin_*` from its edges.
    Returns the list of cut boxes."""
    out = []
    h = size / 2
    for cx in cuts_along(x0, x1, size, space, margin_x):
        for cy in cuts_along(y0, y1, size, space, margin_y):
            out.append(box(cell, name, cx - h, cy - h, cx + h, cy + h))
    return out


def pin(cell, metal, net, b):
    """Label net on metal (met1 or met2) over box b: drawing, pin and text."""
    box(cell, metal, b.left, b.bottom, b.right, b.top)
    box(cell, metal + "_pin", b.left, b.bottom, b.right, b.top)
    lay = layer(cell.layout(), metal + "_label")
    c = b.center()
    cell.shapes(lay).insert(kdb.DText(net, kdb.DTrans(c.x, c.y)))


def new_layout():
    """An empty layout in the kit's database unit."""
    ly = kdb.Layout()
    ly.dbu = DBU
    return ly
