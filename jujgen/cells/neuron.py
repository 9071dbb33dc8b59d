"""The neuron: a current-starved ring oscillator whose frequency IIN sets.

    neuron(n=5, ...)                 -> Part, ports VDD VSS IIN OUT
    neuron(n=5, ..., open_loop=True) -> Part named neuron_open,
                                        ports VDD VSS IIN PBIAS FBI OUT FBO

The ring has n stages (n odd).  Stage k is a starved inverter from n{k-1}
to n{k}, with its own nfet and pfet starve sources.  With the option
`shaper`, stage k's starved inverter drives only its own node a{k}, with MOS
load capacitors on it, and two plain inverters pass the edge on to n{k}
(see "The shaper option" below); by default it is off.

The circuit, one device per line (k = 1 .. n; defaults):

| device | kind | d | g | s | W / L (um) | role |
|---|---|---|---|---|---|---|
| MIN | nfet | IIN | IIN | VSS | w_in / l_bias = 8 / 4 | input diode: takes IIN; v(IIN) is the nfet bias |
| MNM | nfet | pbias | IIN | VSS | w_ns / l_bias = 2 / 4 | mirrors IIN x w_ns/w_in into the pfet bias branch |
| MPD | pfet | pbias | pbias | VDD | w_ps / l_bias = 4 / 4 | pfet diode: sets pbias |
| MNS{k} | nfet | ns{k} | IIN | VSS | w_ns / l_bias = 2 / 4 | nfet starve source of stage k, about IIN / 4 |
| MPS{k} | pfet | ps{k} | pbias | VDD | w_ps / l_bias = 4 / 4 | pfet starve source of stage k, about IIN / 4 |
| MN{k}, MP{k} | nfet, pfet | n{k} | n{k-1} | ns{k}, ps{k} | w_n, w_p / l_inv = 1, 2 / 2 | starved inverter of stage k |
| MBN1, MBP1 | nfet, pfet | b1 | fb | VSS, VDD | 0.42, 0.84 / 2 | buffer stage 1 |
| MBN2, MBP2 | nfet, pfet | OUT | b1 | VSS, VDD | 2, 4 / 0.5 | buffer stage 2, drives OUT |

With `shaper` = ((Wn1, Wp1, L1), (Wn2, Wp2, L2)) the starved inverter's drains
go to a{k} instead of n{k}, and stage k adds MCN{k}, MCP{k} (MOS loads on a{k},
(kind, W, L) from `cap`), MFN{k}, MFP{k} (a{k} -> c{k}) and MGN{k}, MGP{k}
(c{k} -> n{k}).

Stage 1's input n0 and stage n's output n{n} are one net, `fb`.  In
`neuron_open` the net is cut at stage 1's gate: stage n's output is FBO (it
still drives the buffer), stage 1's gate is FBI (design review R2).  Its pfet
bias net is a port too, PBIAS, so the loop bench can hold both bias lines
AC-quiet: in the open chain the later stages, whose AC amplitude is larger by
the stage gain, couple into the shared bias lines and make a second loop that
the ring's own mode does not have (there the stages' contributions are spaced
2 x 360/n degrees apart, 144 degrees for n = 5, and cancel to first order).

| parameter | default | why |
|---|---|---|
| n | 5 | starved stages; odd and >= 3, so the ring has no stable state |
| w_in | 8 um | input diode: W >= 2 um keeps v(IIN) under 1.5 V at 18.75 uA, ss, -40 C (architecture, The neuron) |
| l_bias | 4 um | the starve sources see drains up to VDD: L >= 4 um (impact ionisation at 5 V) |
| w_ns, w_ps | 2, 4 um | the starve sources carry about IIN / 4; small starve devices keep the charge parked on ns, ps small |
| w_n, w_p, l_inv | 1, 2, 2 um | the starved inverter |
| shaper | None | off; or ((W nfet, W pfet, L) of the two shaper inverters, in um), e.g. ((0.42, 0.84, 1), (1, 2, 0.5)) |
| cap | (("nfet", 2, 4), ("pfet", 2, 4)) | with the shaper only: (kind, W, L) of each MOS load on a{k}, an nfet gate to VSS and a pfet gate to VDD, so one of them is inverted over the whole swing |
| buf | ((0.42, 0.84, 2), (2, 4, 0.5)) | (W nfet, W pfet, L) of the two buffer stages, in um: stage 1 long and narrow, stage 2 drives the 50 fF bench load |

Linearity of the plain ring (row 3).  Each stage's input slews as slowly
as its output.  While the input is mid-rail both inverter devices conduct and
the two starve sources fight, so the output moves only once the input is
within about one Vgs of the far rail.  That span is VDD less a Vgs that grows
with the current, so f / I_in rises with I_in.  On the schematic linearity
reads 17.9 % at fs_3v0_hot against the limit of 10 % (signoff run of
2026-12-25); six 3.0 V corners miss.

The shaper option.  With a shaper each starved node ramps from its rail to
the shaper's fixed trip voltage, and an exploration run of the fi
measurement at all 20 corners (2026-12-25, shaper ((0.42, 0.84, 1), (1, 2,
0.5)), cap 2 / 4 um) read linearity 5.4 % at worst (sf_3v0_hot), swing and
rising steps met, supply 54.7 uA at worst.  It is not the default, because
the loop bench cannot judge it: the open chain then has 3 n high-gain
inversions, a DC gain near 1e23 at tt_3v0_cold, and its AC response is
dominated by the later stages' amplitude coupling back through the devices'
capacitances; the DC phase check failed or the operating point did not
converge at 10 of 20 corners (signoff run of 2026-12-25).  The plain ring met
the loop row at all 20 corners.
"""
from jujgen.circuit import Circuit
from jujgen.part import Part


def check_n(n):
    """n as an int; ValueError unless it is an odd whole number >= 3."""
    if int(n) != n:
        raise ValueError(f"n = {n}: the number of ring stages is a whole number")
    if n < 3:
        raise ValueError(f"n = {n} is under 3: a ring needs at least 3 inverting stages to oscillate")
    if n % 2 == 0:
        raise ValueError(f"n = {n} is even: an even ring of inverters latches; n must be odd")
    return int(n)


def neuron(n=5, w_in=8.0, w_ns=2.0, w_ps=4.0, l_bias=4.0, w_n=1.0, w_p=2.0, l_inv=2.0,
           shaper=None, cap=(("nfet", 2.0, 4.0), ("pfet", 2.0, 4.0)),
           buf=((0.42, 0.84, 2.0), (2.0, 4.0, 0.5)), open_loop=False, name=None):
    """The neuron's circuit (the layout is not drawn yet: cell is None)."""
    n = check_n(n)
    name = name or ("neuron_open" if open_loop else "neuron")
    ports = (["VDD", "VSS", "IIN", "PBIAS", "FBI", "OUT", "FBO"] if open_loop
             else ["VDD", "VSS", "IIN", "OUT"])
    pb = "PBIAS" if open_loop else "pbias"
    c = Circuit(name, ports)
    c.add("MIN", "nfet", w_in, l_bias, "IIN", "IIN", "VSS", "VSS")
    c.add("MNM", "nfet", w_ns, l_bias, pb, "IIN", "VSS", "VSS")
    c.add("MPD", "pfet", w_ps, l_bias, pb, pb, "VDD", "VDD")
    fb_in, fb_out = ("FBI", "FBO") if open_loop else ("fb", "fb")
    for k in range(1, n + 1):
        a = fb_in if k == 1 else f"n{k - 1}"
        y = fb_out if k == n else f"n{k}"
        c.add(f"MNS{k}", "nfet", w_ns, l_bias, f"ns{k}", "IIN", "VSS", "VSS")
        c.add(f"MPS{k}", "pfet", w_ps, l_bias, f"ps{k}", pb, "VDD", "VDD")
        if shaper is None:
            c.add(f"MN{k}", "nfet", w_n, l_inv, y, a, f"ns{k}", "VSS")
            c.add(f"MP{k}", "pfet", w_p, l_inv, y, a, f"ps{k}", "VDD")
            continue
        c.add(f"MN{k}", "nfet", w_n, l_inv, f"a{k}", a, f"ns{k}", "VSS")
        c.add(f"MP{k}", "pfet", w_p, l_inv, f"a{k}", a, f"ps{k}", "VDD")
        for kind, cw, cl in cap:
            rail = "VSS" if kind == "nfet" else "VDD"
            c.add(f"MC{kind[0].upper()}{k}", kind, cw, cl, rail, f"a{k}", rail, rail)
        (fwn, fwp, fl), (gwn, gwp, gl) = shaper
        c.add(f"MFN{k}", "nfet", fwn, fl, f"c{k}", f"a{k}", "VSS", "VSS")
        c.add(f"MFP{k}", "pfet", fwp, fl, f"c{k}", f"a{k}", "VDD", "VDD")
        c.add(f"MGN{k}", "nfet", gwn, gl, y, f"c{k}", "VSS", "VSS")
        c.add(f"MGP{k}", "pfet", gwp, gl, y, f"c{k}", "VDD", "VDD")
    (wn1, wp1, l1), (wn2, wp2, l2) = buf
    c.add("MBN1", "nfet", wn1, l1, "b1", fb_out, "VSS", "VSS")
    c.add("MBP1", "pfet", wp1, l1, "b1", fb_out, "VDD", "VDD")
    c.add("MBN2", "nfet", wn2, l2, "OUT", "b1", "VSS", "VSS")
    c.add("MBP2", "pfet", wp2, l2, "OUT", "b1", "VDD", "VDD")
    return Part(None, None, c, {})


def neuron_open(n=5, **kw):
    """The neuron with `fb` cut at stage 1's gate: ports VDD VSS IIN PBIAS FBI OUT FBO."""
    return neuron(n, open_loop=True, **kw)
