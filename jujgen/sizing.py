"""Ring-oscillator theory of the neuron: start condition, small-swing and large-swing frequency.

    python -m jujgen.sizing [--corner C] [--config signoff/neuron.toml] [--op-config CONFIG]

runs the `op` bench (benches/op.sp) through `signoff sim CONFIG op --schematic --corner C
--at iin_ua=...` at the 18 currents of the `fi` bench, predicts f at each, then runs
`signoff sim CONFIG fi --schematic --corner C` and prints prediction against simulation.
All simulation goes through `signoff sim`; this module parses what it prints.  A failed
run, an unparsed line or a missing figure ends the script with exit 1 and the reason.

Theory (docs/theory.md; Lecture 27, Oscillators, "Negative feedback gain with triple
pole"; Oscillators and PLLs slides, "Ring Oscillators", Figure 14.8):

| quantity | formula | unit |
|---|---|---|
| loop gain of n stages | H(s) = -A0^n / (1 + s/w0)^n | - |
| least stage gain | A0 >= 1 / cos(pi/n) | - |
| small-swing frequency | w_osc = tan(pi/n) w0 | rad/s |
| one large-swing edge | Td = C_L dV / I | s |
| large swing, equal edges | f = 1 / (2 n Td), Td = C_L V_trip / I | Hz |
| large swing, both edges | 1/f = n (C_L (VDD - V_trip) / I_n + C_L V_trip / I_p) | Hz |
| starved, both edges | 1/f = n (t_fall + t_rise), t_fall = C_L d_p / I_p + (C_L (VDD - V_trip) - Q) / I_n, t_rise = C_L d_n / I_n + (C_L V_trip - Q) / I_p | Hz |

d_n, d_p: input overdrive past the trip point before the nfet (pfet) half lets go.
Q: charge that the starve nodes ns, ps share onto the ring node at each edge.
"""
import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from datetime import date
from pathlib import Path

from jujgen.cells.neuron import check_n  # the ring rule: odd, >= 3

# The 18 points of the fi bench, in uA, in its order: 16 log-spaced from 0.5 to 20 uA,
# then 1.0 and 10.0 uA (architecture, Benches and rows, row 1 swing).
FI_POINTS_UA = [0.5 * 40 ** (k / 15) for k in range(16)] + [1.0, 10.0]

# Figures that benches/op.sp prints, each in the unit its name ends with.
OP_FIGURES = (
    "vtrip_v", "vns_v", "vps_v", "vdd_v", "vin_v",
    "id_mn1_ua", "id_mnm_ua", "id_mpd_ua",
    "gm_mn1_us", "gmb_mn1_us", "gds_mn1_us", "gm_mp1_us", "gmb_mp1_us", "gds_mp1_us",
    "gm_mns1_us", "gds_mns1_us", "gm_mps1_us", "gds_mps1_us",
    "cg_mn2_ff", "cg_mp2_ff", "cd_mn1_ff", "cd_mp1_ff", "cns_ff", "cps_ff", "cbuf_ff",
)


class SimError(Exception):
    """A signoff sim run failed, or what it printed cannot be read."""


# ---------------------------------------------------------------- the theory

def loop_gain(s, a0, w0, n):
    """Loop gain of n identical inverting stages, each of DC gain a0 and pole w0 (rad/s):
    H(s) = -a0^n / (1 + s/w0)^n.  s in rad/s (complex); returns a complex number."""
    n = check_n(n)
    return -(a0 ** n) / (1 + s / w0) ** n


def a0_min(n):
    """Least DC gain per stage for the n-stage ring to oscillate: 1 / cos(pi/n).
    Each stage turns pi/n at w_osc, where |H| = (a0 cos(pi/n))^n must reach 1.  2 for n = 3."""
    n = check_n(n)
    return 1 / math.cos(math.pi / n)


def w_osc(n, w0):
    """Small-swing oscillation frequency in rad/s, where each stage turns pi/n:
    tan(pi/n) w0 (sqrt(3) w0 for n = 3).  w0 in rad/s."""
    n = check_n(n)
    return math.tan(math.pi / n) * w0


def td(c_l, dv, i):
    """Large-swing delay of one edge in s: a node of c_l (F) slewed dv (V) by i (A)."""
    if i <= 0:
        raise ValueError(f"I = {i} A: the slewing current must be positive")
    return c_l * dv / i


def f_large(i, n, c_l, v_trip):
    """Large-swing frequency in Hz with equal edges: 1 / (2 n Td), Td = C_L V_trip / I.
    i in A, c_l in F, v_trip in V."""
    n = check_n(n)
    return 1 / (2 * n * td(c_l, v_trip, i))


def f_edges(i_n, i_p, n, c_l, vdd, v_trip, q_share=0.0, d_n=0.0, d_p=0.0):
    """Large-swing frequency in Hz from both edges of every stage.

    A falling output edge slews c_l (F) from vdd to v_trip (V) with i_n (A); a rising edge
    from 0 to v_trip with i_p.  Starved stages add two terms (docs/theory.md):
    - d_n, d_p (V): overdrive.  With both halves starved, the output moves at the full
      current only once the input has passed the trip point far enough that the other
      half lets go: d_p for the pfet half (its source node ps reaches VDD), d_n for the
      nfet half (ns reaches 0).  The input slews that far at i / c_l.
    - q_share (C): charge that the starve nodes move onto the ring node at each edge,
      which the starve source need not move.
    t_fall = c_l d_p / i_p + (c_l (vdd - v_trip) - q_share) / i_n
    t_rise = c_l d_n / i_n + (c_l v_trip - q_share) / i_p,   1/f = n (t_fall + t_rise).
    With i_n = i_p and no starve terms this is f_large(i, n, c_l, vdd / 2), whatever
    v_trip.  ValueError when the shared charge alone carries the node past the trip."""
    n = check_n(n)
    q_fall = c_l * (vdd - v_trip) - q_share
    q_rise = c_l * v_trip - q_share
    if q_fall <= 0 or q_rise <= 0:
        raise ValueError(f"shared charge {q_share:.3g} C carries the ring node past the trip point "
                         f"alone (edge charges {c_l * (vdd - v_trip):.3g} C, {c_l * v_trip:.3g} C): "
                         "the starve nodes switch the ring, the large-swing model does not hold")
    t_fall = td(c_l, d_p, i_p) + td(1.0, q_fall, i_n)
    t_rise = td(c_l, d_n, i_n) + td(1.0, q_rise, i_p)
    return 1 / (n * (t_fall + t_rise))


@dataclass
class Stage:
    """One ring stage at the bias point of one op run; SI units."""
    i_in: float        # A, input current
    vdd: float         # V
    v_trip: float      # V, ring node at its DC point
    i_n: float         # A, nfet starve current (nfet mirror output MNM)
    i_p: float         # A, pfet starve current (pfet diode MPD, which MPS mirrors)
    i_stack: float     # A, stage current at the trip point
    c_l: float         # F, ring node n1: gates of stage 2 and drains of stage 1
    c_buf: float       # F, buffer input gates, on fb only
    c_ns: float        # F, starve node ns1
    c_ps: float        # F, starve node ps1
    v_ns: float        # V, starve node ns1 at the trip point
    v_ps: float        # V
    d_n: float         # V, input overdrive for the nfet half to let go
    d_p: float         # V, input overdrive for the pfet half to let go
    gm: float          # S, stage transconductance, starve devices included
    gds_total: float   # S, stage output conductance, starve devices included

    @property
    def a0(self):
        """DC gain of one stage: gm / gds_total."""
        return self.gm / self.gds_total

    @property
    def w0(self):
        """Pole of one stage in rad/s: 1 / (R_L C_L), R_L = 1 / gds_total."""
        return self.gds_total / self.c_l

    def c_mean(self, n):
        """Mean ring-node capacitance in F: n nodes of c_l, one of them also loaded by the buffer."""
        return self.c_l + self.c_buf / n

    def q_shared(self):
        """Charge in C that the starve nodes move onto the ring node at each edge:
        ns1 swings between 0 and v_ns, ps1 between v_ps and vdd, once each an edge."""
        return self.c_ns * self.v_ns + self.c_ps * (self.vdd - self.v_ps)

    def f_plain(self, n):
        """Large-swing f in Hz, both edges, the starved terms left out."""
        return f_edges(self.i_n, self.i_p, n, self.c_mean(n), self.vdd, self.v_trip)

    def f_starved(self, n):
        """Large-swing f in Hz, both edges, with the overdrive and the shared charge."""
        return f_edges(self.i_n, self.i_p, n, self.c_mean(n), self.vdd, self.v_trip,
                       self.q_shared(), self.d_n, self.d_p)


def degenerated(gm, gmb, gds, g_s):
    """(Gm, Gout) in S of one half of a starved inverter: a device of gm, gmb, gds with a
    source conductance g_s (the starve device's gds) to AC ground.  DC, output shorted
    for Gm, input grounded for Gout:  Gm = gm g_s / D,  Gout = gds g_s / D,
    D = g_s + gm + gmb + gds.  Gm / Gout = gm / gds."""
    d = g_s + gm + gmb + gds
    return gm * g_s / d, gds * g_s / d


def stage_from_op(i_in_ua, fig):
    """Stage from the figures of one op run (names and units as benches/op.sp prints)."""
    missing = [k for k in OP_FIGURES if k not in fig]
    if missing:
        raise SimError(f"op at I_in = {i_in_ua:.3g} uA: figure(s) {', '.join(missing)} not printed")
    u, f = 1e-6, 1e-15
    gm_n, go_n = degenerated(fig["gm_mn1_us"] * u, fig["gmb_mn1_us"] * u, fig["gds_mn1_us"] * u,
                             fig["gds_mns1_us"] * u)
    gm_p, go_p = degenerated(fig["gm_mp1_us"] * u, fig["gmb_mp1_us"] * u, fig["gds_mp1_us"] * u,
                             fig["gds_mps1_us"] * u)
    # overdrive: the source node follows the gate with gain gm / (gm + gmb) until it reaches its rail
    d_n = fig["vns_v"] * (fig["gm_mn1_us"] + fig["gmb_mn1_us"]) / fig["gm_mn1_us"]
    d_p = (fig["vdd_v"] - fig["vps_v"]) * (fig["gm_mp1_us"] + fig["gmb_mp1_us"]) / fig["gm_mp1_us"]
    return Stage(
        i_in=i_in_ua * u, vdd=fig["vdd_v"], v_trip=fig["vtrip_v"], d_n=d_n, d_p=d_p,
        i_n=fig["id_mnm_ua"] * u, i_p=fig["id_mpd_ua"] * u, i_stack=fig["id_mn1_ua"] * u,
        c_l=(fig["cg_mn2_ff"] + fig["cg_mp2_ff"] + fig["cd_mn1_ff"] + fig["cd_mp1_ff"]) * f,
        c_buf=fig["cbuf_ff"] * f, c_ns=fig["cns_ff"] * f, c_ps=fig["cps_ff"] * f,
        v_ns=fig["vns_v"], v_ps=fig["vps_v"],
        gm=gm_n + gm_p, gds_total=go_n + go_p)


# ---------------------------------------------------------------- signoff sim's output

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_ITEM = re.compile(rf"^([A-Za-z_][A-Za-z0-9_]*)=({_NUM})$")


def parse_sim(text, bench, corner):
    """Figures of one bench at one corner from what `signoff sim` printed.

    signoff prints one line a run: `BENCH CORNER[ NAME=VALUE]: fig=value, fig=value, ...`.
    Returns {at: {figure: float}}, at the float of the --at value or None without --at.
    SimError for a line of this bench and corner that is not all `name=number` (a failed
    run prints its error there), or when no such line was printed."""
    head = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}(?: ([A-Za-z_]\w*)=(\S+))?: (.*)$")
    runs = {}
    for line in text.splitlines():
        m = head.match(line.strip())
        if not m:
            continue
        at = None
        if m.group(1):
            try:
                at = float(m.group(2))
            except ValueError:
                raise SimError(f"unparsed --at value in: {line.strip()}")
        figs = {}
        for item in m.group(3).split(","):
            im = _ITEM.match(item.strip())
            if not im:
                raise SimError(f"{bench} at {corner}{'' if at is None else f', {m.group(1)} = {at:g}'}: "
                               f"unparsed: {item.strip()[:200]!r} in: {line.strip()[:300]}")
            v = float(im.group(2))
            if not math.isfinite(v):
                raise SimError(f"{bench} at {corner}: {im.group(1)} = {v} is not finite")
            if im.group(1) in figs:
                raise SimError(f"{bench} at {corner}: {im.group(1)} printed twice")
            figs[im.group(1)] = v
        if at in runs:
            raise SimError(f"{bench} at {corner}: two lines for the same run")
        runs[at] = figs
    if not runs:
        raise SimError(f"signoff sim printed no line for bench {bench} at corner {corner}")
    return runs


def fi_name(i_ua):
    """Name of the fi bench's figure of f at I_in = i_ua uA: fmhz_ and '%.3g' with '.' as 'p'."""
    return "fmhz_" + ("%.3g" % i_ua).replace(".", "p")


def fi_frequencies(figs, points_ua=FI_POINTS_UA):
    """f in MHz at each fi point from the fi figures; SimError naming every missing one."""
    missing = [fi_name(i) for i in points_ua if fi_name(i) not in figs]
    if missing:
        raise SimError(f"fi: figure(s) {', '.join(missing)} not printed")
    return [figs[fi_name(i)] for i in points_ua]


def op_stages(runs, points_ua):
    """Stage at each point from parse_sim's result of an op sweep over iin_ua."""
    out = []
    for i in points_ua:
        hit = [at for at in runs if at is not None and abs(at - i) <= 1e-4 * i]
        if not hit:
            raise SimError(f"op: no run printed at I_in = {i:.6g} uA")
        out.append(stage_from_op(i, runs[hit[0]]))
    return out


# ---------------------------------------------------------------- running signoff sim

def signoff_sim(config, bench, corner, out, at=None):
    """Run `signoff sim CONFIG BENCH --schematic --corner C` (2 cores); return its stdout.
    SimError with the printed lines when it exits non-zero."""
    cmd = ["signoff", "sim", str(config), bench, "--schematic", "--corner", corner,
           "-j", "2", "--out", str(out)]
    if at:
        cmd += ["--at", at]
    try:
        p = subprocess.run(cmd, capture_output=True, text=True)
    except FileNotFoundError:
        raise SimError("signoff is not on PATH")
    if p.returncode != 0:
        raise SimError(f"{' '.join(cmd)} exited {p.returncode}:\n{(p.stdout + p.stderr).strip()}")
    return p.stdout


def ring_stages():
    """Number of ring stages of the neuron as its cell function builds it by default."""
    from jujgen.cells.neuron import neuron
    k = [d.name for d in neuron().circuit.devices if re.fullmatch(r"MN\d+", d.name)]
    if not k:
        raise SimError("the neuron's circuit has no device MN<k>: cannot count ring stages")
    return check_n(len(k))


def stage_table(stages, n):
    """Markdown table of the stage at each op point."""
    rows = ["| I_in (uA) | I_n, I_p (uA) | I stage (uA) | V_trip (V) | C_L (fF) | C_buf (fF) "
            "| C_ns, C_ps (fF) | shared / C_L VDD (%) | d_n, d_p (V) | A0 | A0 min | f0 (kHz) "
            "| f_osc small (kHz) |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for s in stages:
        rows.append(f"| {s.i_in * 1e6:.3g} | {s.i_n * 1e6:.3g}, {s.i_p * 1e6:.3g} | {s.i_stack * 1e6:.3g} "
                    f"| {s.v_trip:.3f} | {s.c_l * 1e15:.2f} | {s.c_buf * 1e15:.2f} "
                    f"| {s.c_ns * 1e15:.2f}, {s.c_ps * 1e15:.2f} | {100 * s.q_shared() / (s.c_l * s.vdd):.1f} "
                    f"| {s.d_n:.2f}, {s.d_p:.2f} | {s.a0:.0f} | {a0_min(n):.3f} "
                    f"| {s.w0 / 2 / math.pi / 1e3:.3g} | {w_osc(n, s.w0) / 2 / math.pi / 1e3:.3g} |")
    return "\n".join(rows)


def _ratio(a, b):
    return "-" if not (a and b) else f"{a / b:.2f}"


def f_table(points_ua, stages, n, f_sim_mhz=None):
    """Markdown table of predicted f (and simulated f, when given) at each point."""
    rows = ["| I_in (uA) | f large swing (MHz) | f starved (MHz) | f simulated (MHz) "
            "| sim / large swing | sim / starved |",
            "|---|---|---|---|---|---|"]
    for k, (i, s) in enumerate(zip(points_ua, stages)):
        fp = s.f_plain(n) / 1e6
        try:
            fs = s.f_starved(n) / 1e6
        except ValueError:
            fs = None
        sim = None if f_sim_mhz is None else f_sim_mhz[k]
        sim_s = "-" if sim is None else ("stopped" if sim == 0 else f"{sim:.4g}")
        rows.append(f"| {i:.3g} | {fp:.4g} | {'-' if fs is None else f'{fs:.4g}'} | {sim_s} "
                    f"| {_ratio(sim, fp)} | {_ratio(sim, fs)} |")
    return "\n".join(rows)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m jujgen.sizing", description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt_5v0_cold", help="one signoff corner (default tt_5v0_cold)")
    ap.add_argument("--config", default="signoff/neuron.toml", help="signoff configuration with op and fi")
    ap.add_argument("--op-config", help="configuration for op alone (default: --config)")
    ap.add_argument("--out", default="build/sizing", help="folder for signoff's run folders")
    a = ap.parse_args(argv)
    op_config = a.op_config or a.config
    out = Path(a.out) / a.corner
    pts = FI_POINTS_UA
    try:
        n = ring_stages()
        at = "iin_ua=" + ",".join("%.6g" % i for i in pts)
        stages = op_stages(parse_sim(signoff_sim(op_config, "op", a.corner, out / "op", at), "op", a.corner), pts)
        print(f"# jujgen.sizing, corner {a.corner}, {n} stages, schematic, {date.today().isoformat()}")
        print(f"# op: signoff sim {op_config} op --schematic --corner {a.corner} --at iin_ua=<the 18 fi points>")
        print()
        print(stage_table(stages, n))
        print()
        kf = min(s.f_plain(n) / s.i_in for s in stages) / 1e12
        kfs = min(s.f_starved(n) / s.i_in for s in stages) / 1e12
        print(f"least predicted f / I_in: {kf:.4g} MHz/uA large swing, {kfs:.4g} MHz/uA starved")
        print()
        try:
            fi = parse_sim(signoff_sim(a.config, "fi", a.corner, out / "fi"), "fi", a.corner)
            f_sim = fi_frequencies(fi.get(None, {}), pts)
        except SimError as e:
            print(f_table(pts, stages, n))
            raise SimError(f"fi: {e}")
        print(f"# fi: signoff sim {a.config} fi --schematic --corner {a.corner}")
        print()
        print(f_table(pts, stages, n, f_sim))
        stopped = [i for i, f in zip(pts, f_sim) if f == 0]
        if stopped:
            print("note: fi reads 0 MHz (the ring stopped) at I_in = "
                  + ", ".join("%.3g uA" % i for i in stopped), file=sys.stderr)
    except (SimError, ValueError) as e:
        print(f"jujgen.sizing: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
