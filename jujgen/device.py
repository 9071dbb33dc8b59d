"""One thick-oxide transistor: nfet_g5v0d10v5 or pfet_g5v0d10v5.

    mos(kind, w, l, nf) -> Part with ports D G S B

Drawing (x along the channel length, y along the width):

| layer | what | rule that sizes it |
|---|---|---|
| diff | one strip, (nf + 1) source/drain columns of 0.29 um and nf gates | difftap.1, poly.7 (0.25 um overhang) |
| poly | nf gates of length l, endcap 0.13 um, joined by a bar above the diffusion | poly.8, poly.4 (bar 0.16 um off the diffusion) |
| licon | a column in each source/drain, one on the bar over each gate | licon.1, .2, .5, .11 (0.06 um to the gate), .8, .14 |
| npc | over the gate contacts, 0.1 um around each | licon.15 |
| li1, mcon, met1 | a strip over each column, a pad over each gate contact, a met1 bar over all gates | li.5, li.6, ct.2, m1.4, m1.5, m1.6 |
| nsdm / psdm | 0.125 um round the diffusion | nsdm/psdm.5a |
| hvi | 0.18 um round everything | hvi.4 |
| nwell (pfet) | 0.33 um round the diffusion | Magic diff/tap.17 |

Columns alternate source, drain, source, ... from the left; the met1 column
strips are the S and D pins, the met1 gate bar is the G pin.  The bulk is not
drawn: it comes from the block's p+ ring (nfet) or n-well ring (pfet).
"""
from jujgen.circuit import Circuit, check_size
from jujgen.part import Part
from jujgen.shapes import box, cut_row, new_layout, snap
from jujgen.tech import rule

SD = 0.29          # source/drain column width: licon 0.17 + 2 x 0.06 to the gate
BAR_GAP = 0.16     # diffusion top to the gate bar (poly.4 0.075; licon.9 0.235 to the licon)
BAR_H = 0.33       # licon 0.17 + 2 x 0.08 (licon.8a)


def mos_name(kind, w, l, nf):
    return f"{kind}_w{snap(w):g}_l{snap(l):g}_nf{nf}".replace(".", "p")


def mos(kind, w, l, nf=1, layout=None):
    """A transistor of total width w um, length l um, nf fingers.
    Raises ValueError (naming the rule) before anything is drawn."""
    check_size(kind, w, l, nf)
    wf = snap(w / nf)
    if abs(wf * nf - w) > 1e-6:
        raise ValueError(f"W = {w} um does not split into {nf} fingers on the 5 nm grid")
    ly = layout if layout is not None else new_layout()
    name = mos_name(kind, w, l, nf)
    circuit = Circuit(name, ["D", "G", "S", "B"])
    circuit.add("M1", kind, w, l, "D", "G", "S", "B", nf=nf)
    if ly.has_cell(name):
        cell = ly.cell(name)
        return Part(ly, cell, circuit, _pins(wf, l, nf))
    cell = ly.create_cell(name)
    lic = rule("licon.1 (size)")
    length = (nf + 1) * SD + nf * l
    box(cell, "diff", 0, 0, length, wf)
    # source/drain columns
    for i in range(nf + 1):
        x0 = i * (SD + l)
        cx = x0 + SD / 2
        cuts = cut_row(cell, "licon", lic, rule("licon.2 (spacing)"),
                       x0, 0, x0 + SD, wf, 0.06, 0.06)
        ly0 = min(c.bottom for c in cuts) - 0.08
        ly1 = max(c.top for c in cuts) + 0.08
        if ly1 - ly0 < 0.34:                      # li.6 area
            ly0, ly1 = wf / 2 - 0.17, wf / 2 + 0.17
        box(cell, "li1", cx - 0.085, ly0, cx + 0.085, ly1)
        # mcons inside both the li1 strip and the met1 column, 0.06 um from its ends (m1.5)
        cut_row(cell, "mcon", 0.17, rule("ct.2 (mcon spacing)"),
                cx - 0.085, max(ly0, 0.0), cx + 0.085, min(ly1, wf), 0.0, 0.06)
        # met1 over the whole column: 0.06 um round each mcon (m1.5), area >= 0.12 um2 (m1.6)
        box(cell, "met1", cx - SD / 2, 0, cx + SD / 2, wf)
    # gates and the bar that joins them
    yb0 = wf + BAR_GAP
    yb1 = yb0 + BAR_H
    gx = [SD + i * (SD + l) for i in range(nf)]
    for x in gx:
        box(cell, "poly", x, -rule("poly.8 (gate endcap)"), x + l, yb0)
    box(cell, "poly", gx[0], yb0, gx[-1] + l, yb1)
    for x in gx:
        c = x + l / 2
        box(cell, "licon", c - 0.085, yb0 + 0.08, c + 0.085, yb0 + 0.25)
        box(cell, "li1", c - 0.095, yb0, c + 0.095, yb1)
        box(cell, "mcon", c - 0.085, yb0 + 0.08, c + 0.085, yb0 + 0.25)
    box(cell, "npc", gx[0] + l / 2 - 0.185, yb0 - 0.02, gx[-1] + l / 2 + 0.185, yb0 + 0.35)
    box(cell, "met1", gx[0] + l / 2 - 0.145, yb0 + 0.005, gx[-1] + l / 2 + 0.145, yb0 + 0.325)
    imp = "nsdm" if kind == "nfet" else "psdm"
    e = rule("nsdm/psdm.5a (diff enclosure)")
    box(cell, imp, -e, -e, length + e, wf + e)
    h = rule("hvi.4 (hvi enclosure of diff)")
    box(cell, "hvi", -h, -0.13 - h, length + h, yb1 + h)
    if kind == "pfet":
        n = rule("nwell.5 (mv pdiff or ntap enclosure)")
        box(cell, "nwell", -n, -n, length + n, max(wf + n, yb1 + 0.2))
    return Part(ly, cell, circuit, _pins(wf, l, nf))


def _pins(wf, l, nf):
    """Met1 landing boxes: S and D column strips, the G bar."""
    from klayout.db import DBox
    pins = {"S": [], "D": [], "G": []}
    for i in range(nf + 1):
        cx = i * (SD + l) + SD / 2
        term = "S" if i % 2 == 0 else "D"
        pins[term].append(("met1", DBox(snap(cx - SD / 2), 0.0, snap(cx + SD / 2), wf)))
    yb0 = wf + BAR_GAP
    g0 = SD + l / 2
    g1 = SD + (nf - 1) * (SD + l) + l / 2
    pins["G"].append(("met1", DBox(snap(g0 - 0.145), snap(yb0 + 0.005),
                                   snap(g1 + 0.145), snap(yb0 + 0.325))))
    return pins


def gate_top(w, l, nf=1):
    """Height of the device's drawing above its diffusion origin, in um."""
    return snap(w / nf) + BAR_GAP + BAR_H
