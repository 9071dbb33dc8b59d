"""The neuron: a current-starved ring oscillator, its open chain and one stage (Theory of the neuron, The circuit)."""
from jujgen.circuit import Circuit
from jujgen.part import Part
from jujgen.cells.neuron_layout import draw

DEFAULTS = dict(
    w_in=8.0, w_ns=2.0, w_ps=4.0, l_bias=4.0, w_n=1.0, w_p=2.0, l_inv=2.0,
    cap=(("nfet", 2.0, 4.0), ("pfet", 2.0, 4.0)),
    shaper=((0.42, 0.84, 1.0), (1.0, 2.0, 0.5)),
    gate=((1.0, 2.0, 0.5), (0.42, 0.42, 0.5)),
    buf=((0.42, 0.84, 2.0), (2.0, 4.0, 0.5)),
    shaper_starve=(2.0, None, 4.0),
    hold=(0.42, 0.5),
    slow_reset=(0.42, 0.42, 0.5),
)


def check_n(n):
    """n as an int; ValueError unless it is an odd whole number >= 3."""
    if int(n) != n:
        raise ValueError(f"n = {n}: the number of ring stages is a whole number")
    if n < 3:
        raise ValueError(f"n = {n} is under 3: a ring needs at least 3 inverting stages to oscillate")
    if n % 2 == 0:
        raise ValueError(f"n = {n} is even: an even ring of inverters latches; n must be odd")
    return int(n)


def reset_high(k, n):
    """True where EN low forces n{k} high (reset nfet pulls c{k} low).

    Stages 1 to n-1 alternate from n1 high, each the inverse of its input,
    and stage n is held low with fb, the one defect that starts the ring."""
    return k % 2 == 1 and k < n


def _bias(c, pb, p):
    # the input diode is drawn as starve units, so it is simulated as units
    units = p["w_in"] / p["w_ns"]
    if abs(units - round(units)) > 1e-9:
        raise ValueError(f"w_in = {p['w_in']} um is no whole number of starve units (w_ns = {p['w_ns']} um)")
    c.add("MIN", "nfet", p["w_ns"], p["l_bias"], "IIN", "IIN", "VSS", "VSS", m=round(units))
    c.add("MNM", "nfet", p["w_ns"], p["l_bias"], pb, "IIN", "VSS", "VSS")
    c.add("MPD", "pfet", p["w_ps"], p["l_bias"], pb, pb, "VDD", "VDD")


def _stage(c, k, a_in, y, pb, high, p, a_high):
    """Stage k from a_in to y; high: EN low forces y high, a_high: and a{k} high."""
    # starved inverter onto a
    c.add(f"MNS{k}", "nfet", p["w_ns"], p["l_bias"], f"ns{k}", "IIN", "VSS", "VSS")
    c.add(f"MPS{k}", "pfet", p["w_ps"], p["l_bias"], f"ps{k}", pb, "VDD", "VDD")
    c.add(f"MN{k}", "nfet", p["w_n"], p["l_inv"], f"a{k}", a_in, f"ns{k}", "VSS")
    c.add(f"MP{k}", "pfet", p["w_p"], p["l_inv"], f"a{k}", a_in, f"ps{k}", "VDD")
    # MOS loads on a
    for kind, cw, cl in p["cap"]:
        rail = "VSS" if kind == "nfet" else "VDD"
        c.add(f"MC{kind[0].upper()}{k}", kind, cw, cl, rail, f"a{k}", rail, rail)

    (fwn, fwp, fl), (gwn, gwp, gl) = p["shaper"]
    (ew_foot, ew_head, el), (rwn, rwp, rl) = p["gate"]
    # gated shaper inverter, its own EN inverter
    enb = f"enb{k}"
    c.add(f"MEIN{k}", "nfet", ew_foot, el, enb, "EN", "VSS", "VSS")
    c.add(f"MEIP{k}", "pfet", ew_head, el, enb, "EN", "VDD", "VDD")
    swn, swp, sl = p["shaper_starve"] or (None, None, None)
    foot_s = "VSS" if swn is None else f"fs{k}"
    head_s = "VDD" if swp is None else f"hs{k}"
    c.add(f"MFN{k}", "nfet", fwn, fl, f"c{k}", f"a{k}", f"f{k}", "VSS")
    c.add(f"MFP{k}", "pfet", fwp, fl, f"c{k}", f"a{k}", f"h{k}", "VDD")
    c.add(f"MEN{k}", "nfet", ew_foot, el, f"f{k}", "EN", foot_s, "VSS")
    c.add(f"MEP{k}", "pfet", ew_head, el, f"h{k}", enb, head_s, "VDD")
    if high:
        c.add(f"MRN{k}", "nfet", rwn, rl, f"c{k}", enb, "VSS", "VSS")
    else:
        c.add(f"MRP{k}", "pfet", rwp, rl, f"c{k}", "EN", "VDD", "VDD")

    # second shaper inverter
    g_s = "VSS" if swn is None else f"gs{k}"
    g_d = "VDD" if swp is None else f"gd{k}"
    c.add(f"MGN{k}", "nfet", gwn, gl, y, f"c{k}", g_s, "VSS")
    c.add(f"MGP{k}", "pfet", gwp, gl, y, f"c{k}", g_d, "VDD")

    # shaper starve sources, about IIN each
    if swn is not None:
        c.add(f"MFSN{k}", "nfet", swn, sl, foot_s, "IIN", "VSS", "VSS")
        c.add(f"MGSN{k}", "nfet", swn, sl, g_s, "IIN", "VSS", "VSS")
    if swp is not None:
        c.add(f"MFSP{k}", "pfet", swp, sl, head_s, pb, "VDD", "VDD")
        c.add(f"MGSP{k}", "pfet", swp, sl, g_d, pb, "VDD", "VDD")

    # With I_in = 0 the starved pull-down of the second inverter drives
    # nothing, so EN holds a low y and the buffer's input never floats.  A
    # high y is held by its own unstarved pfet, and its hold device is off
    # for good, so that every stage loads y alike while EN is high.
    if p["hold"] is not None:
        hwn, hl = p["hold"]
        c.add(f"MHN{k}", "nfet", hwn, hl, y, "VSS" if high else enb, "VSS", "VSS")

    # When I_in stops, IIN's charge still flows through the starve units for
    # a while and moves the idle slow nodes by volts, so EN low also resets
    # a{k} to the forced pattern's level.  Each a{k} has both resets, the
    # unused one off for good: a lone nfet or pfet leaked differently into
    # the slow node at ff_5v0_hot and made the stages differ.
    if p["slow_reset"] is not None:
        qwn, qwp, ql = p["slow_reset"]
        c.add(f"MQN{k}", "nfet", qwn, ql, f"a{k}", "VSS" if a_high else enb, "VSS", "VSS")
        c.add(f"MQP{k}", "pfet", qwp, ql, f"a{k}", "EN" if a_high else "VDD", "VDD", "VDD")


def _params(kw):
    unknown = set(kw) - set(DEFAULTS)
    if unknown:
        raise TypeError(f"unknown neuron parameter(s): {', '.join(sorted(unknown))}")
    return {**DEFAULTS, **kw}


def neuron(n=5, open_loop=False, name=None, layout=None, drawn=True, **kw):
    """The neuron: circuit and layout (drawn=False: the circuit alone, cell None)."""
    n = check_n(n)
    p = _params(kw)
    name = name or ("neuron_open" if open_loop else "neuron")
    ports = (["VDD", "VSS", "IIN", "EN", "PBIAS", "FBI", "OUT", "FBO"] if open_loop
             else ["VDD", "VSS", "IIN", "EN", "OUT"])
    pb = "PBIAS" if open_loop else "pbias"
    c = Circuit(name, ports)
    _bias(c, pb, p)

    fb_in, fb_out = ("FBI", "FBO") if open_loop else ("fb", "fb")
    for k in range(1, n + 1):
        a_in = fb_in if k == 1 else f"n{k - 1}"
        y = fb_out if k == n else f"n{k}"
        _stage(c, k, a_in, y, pb, reset_high(k, n), p, not reset_high((k - 2) % n + 1, n))

    (wn1, wp1, l1), (wn2, wp2, l2) = p["buf"]
    c.add("MBN1", "nfet", wn1, l1, "b1", fb_out, "VSS", "VSS")
    c.add("MBP1", "pfet", wp1, l1, "b1", fb_out, "VDD", "VDD")
    c.add("MBN2", "nfet", wn2, l2, "OUT", "b1", "VSS", "VSS")
    c.add("MBP2", "pfet", wp2, l2, "OUT", "b1", "VDD", "VDD")
    if not drawn:
        return Part(None, None, c, {})
    return draw(c, n, p, open_loop, layout)


def neuron_open(n=5, **kw):
    """The neuron with fb cut at stage n's output: ports VDD VSS IIN EN PBIAS FBI OUT FBO."""
    return neuron(n, open_loop=True, **kw)


def neuron_stage(layout=None, drawn=True, **kw):
    """One ring stage from IN to OUT with the bias branch, loaded by a copy of
    the next stage (whose output, nl, is left unloaded).

    Ports VDD VSS IIN EN PBIAS IN OUT.  The stage bench closes it on itself
    for DC and measures H = v(OUT) / v(IN); the loop, op and stage benches
    sweep an open copy of it to find the ring's DC point.  Its layout is the
    neuron's, two stage columns wide."""
    p = _params(kw)
    c = Circuit("neuron_stage", ["VDD", "VSS", "IIN", "EN", "PBIAS", "IN", "OUT"])
    _bias(c, "PBIAS", p)
    _stage(c, 1, "IN", "OUT", "PBIAS", reset_high(1, 5), p, not reset_high(5, 5))
    _stage(c, 2, "OUT", "nl", "PBIAS", reset_high(2, 5), p, not reset_high(1, 5))
    if not drawn:
        return Part(None, None, c, {})
    return draw(c, 2, p, True, layout, ring=False)
