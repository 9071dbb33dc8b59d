"""The neuron: a current-starved ring oscillator whose frequency IIN sets.

    neuron(n=5, ...)                 -> Part, ports VDD VSS IIN OUT
    neuron(n=5, ..., open_loop=True) -> Part named neuron_open,
                                        ports VDD VSS IIN PBIAS FBI OUT FBO

The circuit, one device per line (k = 1 .. n):

| device | kind | d | g | s | W / L (um), default | role |
|---|---|---|---|---|---|---|
| MIN | nfet | IIN | IIN | VSS | w_in / l_bias = 8 / 4 | input diode: takes IIN; v(IIN) is the nfet bias |
| MNM | nfet | pbias | IIN | VSS | w_ns / l_bias = 2 / 4 | mirrors IIN x w_ns/w_in into the pfet bias branch |
| MPD | pfet | pbias | pbias | VDD | w_ps / l_bias = 4 / 4 | pfet diode: sets pbias |
| MNS{k} | nfet | ns{k} | IIN | VSS | w_ns / l_bias = 2 / 4 | nfet starve source of stage k: IIN / 4 |
| MPS{k} | pfet | ps{k} | pbias | VDD | w_ps / l_bias = 4 / 4 | pfet starve source of stage k: IIN / 4 |
| MN{k} | nfet | n{k} | n{k-1} | ns{k} | w_n / l_inv = 1 / 2 | stage k inverter |
| MP{k} | pfet | n{k} | n{k-1} | ps{k} | w_p / l_inv = 2 / 2 | stage k inverter |
| MBN1, MBP1 | nfet, pfet | b1 | fb | VSS, VDD | 0.42 / 2, 0.84 / 2 | buffer stage 1 |
| MBN2, MBP2 | nfet, pfet | OUT | b1 | VSS, VDD | 2 / 0.5, 4 / 0.5 | buffer stage 2, drives OUT |

Stage 1's input n0 and stage n's output n{n} are one net, `fb`.  In
`neuron_open` the net is cut at stage 1's gate: stage n's output is FBO (it
still drives the buffer), stage 1's gate is FBI (design review R2).  Its pfet
bias net is a port too, PBIAS, so the loop bench can hold both bias lines
AC-quiet: in the open chain the later stages, whose AC amplitude is larger by
the stage gain, couple into the shared bias lines and make a second loop that
the ring's own mode does not have (there the five stages' contributions are
spaced 2 x 360/n degrees apart, 144 degrees for n = 5, and cancel to first order).

| parameter | default | why |
|---|---|---|
| n | 5 | stages; odd and >= 3, so the ring has no stable state |
| w_in | 8 um | input diode: W >= 2 um keeps v(IIN) under 1.5 V at 18.75 uA, ss, -40 C (architecture, The neuron) |
| l_bias | 4 um | the starve sources see drains up to VDD: L >= 4 um (impact ionisation at 5 V) |
| w_ns, w_ps | 2, 4 um | starve sources carry IIN / 4.  Small starve devices keep the charge stored on the starve nodes ns, ps small against the ring-node charge; with w_ns = w_ps = 8 um that charge shared onto the ring node at each edge and f jumped from 16 to 167 MHz between 2 and 5 uA at tt, 3.0 V, -40 C (exploration run of 2026-12-25, not kept) |
| w_n, w_p, l_inv | 1, 2, 2 um | inverter devices: their gates and drains set the ring-node capacitance, so f / I |
| buf | ((0.42, 0.84, 2), (2, 4, 0.5)) | per buffer stage (W nfet, W pfet, L) in um: stage 1 long and narrow, because its input edges are slow and its crossover current counts in the supply row; stage 2 drives the 50 fF bench load |
"""
from jujgen.circuit import Circuit
from jujgen.part import Part


def _check_n(n):
    if int(n) != n:
        raise ValueError(f"n = {n}: the number of ring stages is a whole number")
    if n < 3:
        raise ValueError(f"n = {n} is under 3: a ring needs at least 3 inverting stages to oscillate")
    if n % 2 == 0:
        raise ValueError(f"n = {n} is even: an even ring of inverters latches; n must be odd")


def neuron(n=5, w_in=8.0, w_ns=2.0, w_ps=4.0, l_bias=4.0, w_n=1.0, w_p=2.0, l_inv=2.0,
           buf=((0.42, 0.84, 2.0), (2.0, 4.0, 0.5)), cap=None, decap=None, open_loop=False, name=None):
    """The neuron's circuit (the layout is not drawn yet: cell is None)."""
    _check_n(n)
    n = int(n)
    name = name or ("neuron_open" if open_loop else "neuron")
    ports = (["VDD", "VSS", "IIN", "PBIAS", "FBI", "OUT", "FBO"] if open_loop
             else ["VDD", "VSS", "IIN", "OUT"])
    pb = "PBIAS" if open_loop else "pbias"
    c = Circuit(name, ports)
    c.add("MIN", "nfet", w_in, l_bias, "IIN", "IIN", "VSS", "VSS")
    c.add("MNM", "nfet", w_ns, l_bias, pb, "IIN", "VSS", "VSS")
    c.add("MPD", "pfet", w_ps, l_bias, pb, pb, "VDD", "VDD")
    if decap is not None:
        dw, dl = decap
        c.add("MDN", "nfet", dw, dl, "VSS", "IIN", "VSS", "VSS")
        c.add("MDP", "pfet", dw, dl, "VDD", pb, "VDD", "VDD")
    fb_in, fb_out = ("FBI", "FBO") if open_loop else ("fb", "fb")
    for k in range(1, n + 1):
        a = fb_in if k == 1 else f"n{k - 1}"
        y = fb_out if k == n else f"n{k}"
        c.add(f"MNS{k}", "nfet", w_ns, l_bias, f"ns{k}", "IIN", "VSS", "VSS")
        c.add(f"MPS{k}", "pfet", w_ps, l_bias, f"ps{k}", pb, "VDD", "VDD")
        c.add(f"MN{k}", "nfet", w_n, l_inv, y, a, f"ns{k}", "VSS")
        c.add(f"MP{k}", "pfet", w_p, l_inv, y, a, f"ps{k}", "VDD")
        for kind, cw, cl in (cap or ()):
            rail = "VSS" if kind == "nfet" else "VDD"
            c.add(f"MC{kind[0].upper()}{k}", kind, cw, cl, rail, y, rail, rail)
    (wn1, wp1, l1), (wn2, wp2, l2) = buf
    c.add("MBN1", "nfet", wn1, l1, "b1", fb_out, "VSS", "VSS")
    c.add("MBP1", "pfet", wp1, l1, "b1", fb_out, "VDD", "VDD")
    c.add("MBN2", "nfet", wn2, l2, "OUT", "b1", "VSS", "VSS")
    c.add("MBP2", "pfet", wp2, l2, "OUT", "b1", "VDD", "VDD")
    return Part(None, None, c, {})


def neuron_open(n=5, **kw):
    """The neuron with `fb` cut at stage 1's gate: ports VDD VSS IIN PBIAS FBI OUT FBO."""
    return neuron(n, open_loop=True, **kw)
