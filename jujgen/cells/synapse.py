"""The 4-bit binary-weighted synapse: a pfet mirror of one reference unit and 15
output units in bits of 1, 2, 4 and 8, each bit switched by its input (B0..B3,
active high).  Every branch is a self-cascode, so each unit's drain sits at the
reference unit's drain voltage whatever the output voltage (The synapse, Circuit).

    synapse(drawn=True, **kw) -> Part, ports VDD VSS IREF B0 B1 B2 B3 IOUT

drawn=False gives the circuit alone (cell None).  The layout is drawn by
jujgen/cells/synapse_layout.py.

| parameter | default | why |
|---|---|---|
| w_unit, l_unit | 2.0, 8.0 um | the mirror unit; in the kit the unit's mismatch falls as 1/sqrt(W L), and at a fixed current a long unit also gains overdrive, so L 8 um keeps sigma(e1) near 1 % |
| w_cas, l_cas | 8.0, 4.0 um a unit | cascode, gate on IREF with the units; eight times the unit's W/L, so it needs about 0.3 V less gate drive than the unit, and that difference is the unit's source-drain voltage; L >= 4 um for a device at a high drain voltage |
| w_sw, l_sw | 1.0, 0.5 um a unit | bit switch between unit and cascode, where its source is near VDD, so it is fully on at 3.0 V; a few mV of drop |
| inv | (0.42, 0.84, 0.5) um | nfet W, pfet W and L of the inverter that drives each switch |

Cascode and switch widths are per unit and scale with the bit (2^k units, nf
= 2^k), so every unit sees the same current density.  The reference branch
holds one unit, a replica switch whose gate is on VSS (always on) and one
cascode unit, and IREF is the gate of every unit and cascode.  We chose the
self-cascode over a low-voltage cascode with its own bias: the block has no
current but IREF's, and a bias branch would need a second mirrored unit, an
nfet mirror and a bias diode, and would draw a further unit current.
"""
from jujgen.cells.synapse_layout import draw
from jujgen.circuit import Circuit
from jujgen.part import Part

BITS = 4
PORTS = ["VDD", "VSS", "IREF", "B0", "B1", "B2", "B3", "IOUT"]
DEFAULTS = dict(w_unit=2.0, l_unit=8.0, w_cas=8.0, l_cas=4.0, w_sw=1.0, l_sw=0.5,
                inv=(0.42, 0.84, 0.5))
L_CAS_MIN = 4.0


def _params(kw):
    unknown = set(kw) - set(DEFAULTS)
    if unknown:
        raise TypeError(f"unknown synapse parameter(s): {', '.join(sorted(unknown))}")
    p = {**DEFAULTS, **kw}
    if p["l_cas"] < L_CAS_MIN:
        raise ValueError(f"l_cas = {p['l_cas']} um is under {L_CAS_MIN} um: the cascode sits at "
                         "the output's high drain voltage (impact ionisation at 5 V)")
    if len(p["inv"]) != 3:
        raise ValueError(f"inv = {p['inv']!r}: give (nfet W, pfet W, L) in um")
    return p


def synapse(drawn=True, name="synapse", layout=None, **kw):
    """The synapse: circuit and layout (drawn=False: the circuit alone, cell None)."""
    p = _params(kw)
    c = Circuit(name, list(PORTS))

    # reference branch
    c.add("MREF", "pfet", p["w_unit"], p["l_unit"], "r1", "IREF", "VDD", "VDD")
    c.add("MSR", "pfet", p["w_sw"], p["l_sw"], "r2", "VSS", "r1", "VDD")
    c.add("MCR", "pfet", p["w_cas"], p["l_cas"], "IREF", "IREF", "r2", "VDD")

    # bits
    wn, wp, linv = p["inv"]
    for k in range(BITS):
        units = 2 ** k
        for j in range(units):
            c.add(f"MU{k}_{j}", "pfet", p["w_unit"], p["l_unit"], f"u{k}", "IREF", "VDD", "VDD")
        c.add(f"MS{k}", "pfet", p["w_sw"] * units, p["l_sw"], f"v{k}", f"sw{k}", f"u{k}", "VDD",
              nf=units)
        c.add(f"MC{k}", "pfet", p["w_cas"] * units, p["l_cas"], "IOUT", "IREF", f"v{k}", "VDD",
              nf=units)
        c.add(f"MNI{k}", "nfet", wn, linv, f"sw{k}", f"B{k}", "VSS", "VSS")
        c.add(f"MPI{k}", "pfet", wp, linv, f"sw{k}", f"B{k}", "VDD", "VDD")
    if not drawn:
        return Part(None, None, c, {})
    return draw(c, p, layout)
