"""SKY130 layers and the design rules jujgen draws to.

Layer numbers are those of the kit's KLayout layer map (sky130A.map under
$PDK_ROOT/sky130A/libs.tech/klayout/tech).  Each rule carries the name it has
in the kit's rule decks: the KLayout deck sky130A_mr.drc and Magic's technology
file sky130A.tech.  All lengths are in um; the drawing grid is 5 nm.
"""

GRID = 0.005   # um, manufacturing grid (x.1b)
DBU = 0.001    # um per database unit

# name: (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "li1_label": (67, 5),
    "li1_pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "hvi": (75, 20),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "prbndry": (235, 4),
}

# rule name in the kit's decks: value in um
RULES = {
    # diffusion and tap inside the thick-oxide marker
    "difftap.1 (mv diff width)": 0.29,      # Magic: mvndiff width 290
    "difftap.1 (mv tap width)": 0.15,       # Magic: mvnsd/mvpsd width 150
    "difftap.3 (mv diff spacing)": 0.30,    # Magic: alldiffmvnontap spacing 300
    "diff/tap.2 (transistor width)": 0.42,  # Magic: edge4way poly allfetsstd 420
    "difftap (mv ndiff to mv ptap)": 0.37,  # Magic: mvndiff to mvpsd 370
    "difftap (mv pdiff to mv ptap)": 0.76,  # Magic: mvpdiff to mvpsd/psd 760
    # poly
    "poly.1a (width)": 0.15,
    "poly.2 (spacing)": 0.21,
    "poly.4 (poly to diff)": 0.075,
    "poly.5 (poly to tap)": 0.055,
    "poly.7 (diff overhang of gate)": 0.25,
    "poly.8 (gate endcap)": 0.13,
    "poly.13 (mv gate length)": 0.50,
    # contacts
    "licon.1 (size)": 0.17,
    "licon.2 (spacing)": 0.17,
    "licon.5a (diff enclosure)": 0.04,
    "licon.5c (diff enclosure, one direction)": 0.06,
    "licon.7 (tap enclosure, one direction)": 0.12,
    "licon.8 (poly enclosure)": 0.05,
    "licon.8a (poly enclosure, one direction)": 0.08,
    "licon.11 (diff contact to gate)": 0.055,
    "licon.14 (poly contact to diff)": 0.19,
    "licon.9 (poly contact to p-diff)": 0.235,
    "licon.15 (npc enclosure of poly contact)": 0.10,
    # local interconnect
    "li.1 (width)": 0.17,
    "li.3 (spacing)": 0.17,
    "li.5 (licon enclosure, one direction)": 0.08,
    "li.6 (area)": 0.0561,
    # mcon and met1
    "ct.1 (mcon size)": 0.17,
    "ct.2 (mcon spacing)": 0.19,
    "m1.1 (width)": 0.14,
    "m1.2 (spacing)": 0.14,
    "m1.4 (mcon enclosure)": 0.03,
    "m1.5 (mcon enclosure, two adjacent edges)": 0.06,
    "m1.6 (area)": 0.083,
    # via and met2
    "via.1a (size)": 0.15,
    "via.2 (spacing)": 0.17,
    "via.4a (met1 enclosure)": 0.055,
    "via.5a (met1 enclosure, two adjacent edges)": 0.085,
    "m2.1 (width)": 0.14,
    "m2.2 (spacing)": 0.14,
    "m2.4 (via enclosure)": 0.055,
    "m2.5 (via enclosure, two adjacent edges)": 0.085,
    "m2.6 (area)": 0.0676,
    # implants
    "nsdm/psdm.5a (diff enclosure)": 0.125,
    "nsdm/psdm.1 (width)": 0.38,
    # wells and the thick-oxide marker
    "nwell.1 (width)": 0.84,
    "nwell.2a (spacing)": 1.27,
    "nwell.5 (mv pdiff or ntap enclosure)": 0.33,   # Magic: 330
    "nwell (mv ndiff spacing)": 0.34,               # Magic: 340
    "nwell.8 (mv nwell spacing)": 2.0,
    "hvi.1 (width)": 0.6,
    "hvi.2a (spacing)": 0.7,
    "hvi.4 (hvi enclosure of diff)": 0.18,
    "LU.2 (diffusion to tap)": 15.0,
}


def rule(name):
    """The value of the named rule in um; an unknown name raises KeyError."""
    return RULES[name]
