"""Ring-oscillator theory of the neuron, and its prediction against the fi bench."""
import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass, replace
from datetime import date
from pathlib import Path

from jujgen.analysis import values
from jujgen.cells.neuron import check_n  # the ring rule: odd, >= 3
from jujgen.checks import extracted

# fi bench points in uA, in its order: 16 log-spaced from 0.5 to 20, then 1 and 10
FI_POINTS_UA = [0.5 * 40 ** (k / 15) for k in range(16)] + [1.0, 10.0]

# figures of benches/op.sp, each in the unit its name ends with
OP_FIGURES = (
    "vstar_v", "vn_v", "vtrip_v", "vc_v", "vdd_v", "vin_v",
    "id_mnm_ua", "id_mpd_ua", "id_mn1_ua",
    "cg_mcn1_ff", "cg_mcp1_ff", "cg_mfn1_ff", "cg_mfp1_ff", "cd_mn1_ff", "cd_mp1_ff",
    "ca_top_ff", "ca_bot_ff", "cgd_in_ff", "cgd_sh_ff",
    "gm_mfn1_us", "gm_mfp1_us", "cc_ff",
)


class SimError(Exception):
    """A signoff sim run failed, or its figures cannot be read."""


# theory (Theory of the neuron; Lecture 27, Oscillators, "Negative feedback gain with
# triple pole"; Oscillators and PLLs slides, "Ring Oscillators", Figure 14.8)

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


def f_edges(i_n, i_p, n, c_l, vdd, v_trip):
    """Large-swing frequency in Hz from both edges of every stage.

    A falling edge slews c_l (F) from vdd to v_trip (V) with i_n (A), a rising edge from 0
    to v_trip with i_p:  1/f = n (c_l (vdd - v_trip) / i_n + c_l v_trip / i_p).
    With i_n = i_p this is f_large(i, n, c_l, vdd / 2), whatever v_trip."""
    n = check_n(n)
    return 1 / (n * (td(c_l, vdd - v_trip, i_n) + td(c_l, v_trip, i_p)))


def t_shaper(c_c, dv_c, g_sh, slope):
    """Delay in s of the gated shaper inverter: from its input ramping through the trip
    point at slope (V/s) to its output c (c_c, F) having moved dv_c (V) to the next
    inverter's trip.  Past the trip the input drives g_sh (S) times its overdrive into c,
    so c moves g_sh slope t^2 / (2 c_c):  t_sh = sqrt(2 c_c dv_c / (g_sh slope))."""
    if g_sh <= 0 or slope <= 0:
        raise ValueError(f"G = {g_sh} S, slope = {slope} V/s: both must be positive")
    return math.sqrt(2 * c_c * dv_c / (g_sh * slope))


def f_shaper(i_n, i_p, n, q_fall, q_rise, t_sh_fall=0.0, t_sh_rise=0.0):
    """Frequency in Hz of n shaper stages: the slow node falls with q_fall (C) at i_n (A)
    and rises with q_rise at i_p, and the shaper adds t_sh_fall, t_sh_rise (s) to each.
    1/f = n (q_fall / i_n + t_sh_fall + q_rise / i_p + t_sh_rise)."""
    n = check_n(n)
    return 1 / (n * (td(1.0, q_fall, i_n) + t_sh_fall + td(1.0, q_rise, i_p) + t_sh_rise))


@dataclass
class Stage:
    """One ring stage at the DC point of one op run; SI units."""
    i_in: float        # A, input current
    vdd: float         # V
    v_star: float      # V, stage input and output at the DC point
    v_trip: float      # V, slow node a1: the gated shaper's trip point
    v_c: float         # V, node c1: the second shaper inverter's trip point
    i_n: float         # A, nfet starve current (mirror output MNM, as MNS)
    i_p: float         # A, pfet starve current (diode MPD, which MPS mirrors)
    i_stage: float     # A, stage 1's current at the DC point
    c_a: float         # F, a1 at V_trip: MOS loads, shaper gates, inverter drains
    c_top: float       # F, a1 at VDD
    c_bot: float       # F, a1 at 0 V
    c_gd_in: float     # F, gate-drain overlap of MN1, MP1 (input onto a1)
    c_gd_sh: float     # F, gate-drain overlap of MFN1, MFP1 (c1 onto a1)
    g_sh: float        # S, gm of MFN1 + MFP1 at the trip point
    c_c: float         # F, node c1

    def q_fall(self):
        """Charge in C that I_n removes from a1 between VDD and V_trip: the mean of C_a at
        both ends over the swing, the input's kick C_gd_in VDD, and C_gd_sh V_c from c1
        rising to its trip."""
        return ((self.vdd - self.v_trip) * (self.c_top + self.c_a) / 2
                + self.c_gd_in * self.vdd + self.c_gd_sh * self.v_c)

    def q_rise(self):
        """Charge in C that I_p brings onto a1 between 0 V and V_trip, as q_fall."""
        return (self.v_trip * (self.c_bot + self.c_a) / 2
                + self.c_gd_in * self.vdd + self.c_gd_sh * (self.vdd - self.v_c))

    def t_sh_fall(self):
        """Shaper delay in s after a1 falls through V_trip (c1 rises from 0 to V_c)."""
        return t_shaper(self.c_c, self.v_c, self.g_sh, self.i_n / self.c_a)

    def t_sh_rise(self):
        """Shaper delay in s after a1 rises through V_trip (c1 falls from VDD to V_c)."""
        return t_shaper(self.c_c, self.vdd - self.v_c, self.g_sh, self.i_p / self.c_a)

    def with_wiring(self, c_a_wire, c_c_wire):
        """The same stage with wiring capacitance (F) added on a1 and c1."""
        return replace(self, c_a=self.c_a + c_a_wire, c_top=self.c_top + c_a_wire,
                       c_bot=self.c_bot + c_a_wire, c_c=self.c_c + c_c_wire)

    def f_slow(self, n):
        """Large-swing f in Hz from the slow node alone, C_a at V_trip."""
        return f_edges(self.i_n, self.i_p, n, self.c_a, self.vdd, self.v_trip)

    def f_shaper(self, n):
        """Large-swing f in Hz with C_a over the swing, the gate-drain charge and the shaper delay."""
        return f_shaper(self.i_n, self.i_p, n, self.q_fall(), self.q_rise(),
                        self.t_sh_fall(), self.t_sh_rise())


def stage_from_op(i_in_ua, fig):
    """Stage from the figures of one op run (names and units as benches/op.sp prints)."""
    missing = [k for k in OP_FIGURES if k not in fig]
    if missing:
        raise SimError(f"op at I_in = {i_in_ua:.3g} uA: no row for {', '.join(missing)}")
    if abs(fig["vn_v"] - fig["vstar_v"]) > 1e-3:
        raise SimError(f"op at I_in = {i_in_ua:.3g} uA: v(n1) = {fig['vn_v']} V is not at V* = {fig['vstar_v']} V")
    u, f = 1e-6, 1e-15
    c_a = sum(fig[k] for k in ("cg_mcn1_ff", "cg_mcp1_ff", "cg_mfn1_ff", "cg_mfp1_ff",
                               "cd_mn1_ff", "cd_mp1_ff"))
    return Stage(
        i_in=i_in_ua * u, vdd=fig["vdd_v"], v_star=fig["vn_v"], v_trip=fig["vtrip_v"], v_c=fig["vc_v"],
        i_n=fig["id_mnm_ua"] * u, i_p=fig["id_mpd_ua"] * u, i_stage=fig["id_mn1_ua"] * u,
        c_a=c_a * f, c_top=fig["ca_top_ff"] * f, c_bot=fig["ca_bot_ff"] * f,
        c_gd_in=fig["cgd_in_ff"] * f, c_gd_sh=fig["cgd_sh_ff"] * f,
        g_sh=(fig["gm_mfn1_us"] + fig["gm_mfp1_us"]) * u, c_c=fig["cc_ff"] * f)


def fi_name(i_ua):
    """Name of the fi bench's figure of f at I_in = i_ua uA: fmhz_ and '%.3g' with '.' as 'p'."""
    return "fmhz_" + ("%.3g" % i_ua).replace(".", "p")


FI_FIGURES = tuple(fi_name(i) for i in FI_POINTS_UA)


def fi_frequencies(figs, points_ua=FI_POINTS_UA):
    """f in MHz at each fi point from the fi figures; ValuesError naming every missing one."""
    return values.need(figs, [fi_name(i) for i in points_ua], "fi")


def op_stages(runs, points_ua):
    """Stage at each point from the op figures of an --at sweep over iin_ua (values.bench_figures)."""
    out = []
    for i in points_ua:
        try:
            figs = values.at_point(runs, "iin_ua", i)
        except values.ValuesError as e:
            raise SimError(f"op: {e}") from None
        out.append(stage_from_op(i, figs))
    return out


# wiring of the extracted neuron
#
# Only capacitor lines count, because the MOS capacitances are already in the op figures.
# Magic also gives the extracted drains their junction areas (ad, pd), which the schematic
# leaves at 0. That junction capacitance is not added.

def ring_nodes(n):
    """Ring nodes of the n-stage neuron by class: a and c of every stage, and n between
    stages with fb for the last."""
    n = check_n(n)
    return {"a": [f"a{k}" for k in range(1, n + 1)],
            "c": [f"c{k}" for k in range(1, n + 1)],
            "n": [f"n{k}" for k in range(1, n)] + ["fb"]}


def read_capacitors(path, cell="neuron", text=None, first_line=1):
    """(net, net, farads) of every capacitor line of the flat extracted cell, from the file
    or from text cut out of it at first_line."""
    try:
        if text is None:
            netlist = extracted.read(path, cell)
        else:
            netlist = extracted.parse(text, path, cell, first_line)
    except extracted.NetlistError as e:
        raise SimError(str(e)) from None

    for cap in netlist.capacitors:
        if cap.value < 0:
            raise SimError(f"{path}:{cap.line}: negative capacitor {cap.name} = {cap.value:g} F")
    return [(cap.net1, cap.net2, cap.value) for cap in netlist.capacitors]


def wiring(caps, n):
    """Wiring capacitance in F on every ring node: {class: {node: sum}}.  A capacitor
    between two ring nodes counts on both.  SimError naming every ring node on no line,
    because a node the extraction lost would otherwise read 0 F."""
    nodes = ring_nodes(n)
    sums = {cls: dict.fromkeys(names, 0.0) for cls, names in nodes.items()}
    seen = set()
    for a, b, value in caps:
        for net in {a, b}:
            for cls in sums:
                if net in sums[cls]:
                    sums[cls][net] += value
                    seen.add(net)
    missing = [net for names in nodes.values() for net in names if net not in seen]
    if missing:
        raise SimError(f"ring node(s) {', '.join(missing)} on no capacitor line of the extracted netlist")
    return sums


def wiring_means(sums):
    """Mean wiring capacitance in F of each class."""
    return {cls: sum(v.values()) / len(v) for cls, v in sums.items()}


def wiring_table(sums):
    """Markdown table of the wiring capacitance on each ring node, in fF."""
    n = len(sums["a"])
    rows = ["| class | " + " | ".join(f"stage {k}" for k in range(1, n + 1)) + " | mean (fF) |",
            "|---|" + "---|" * (n + 1)]
    for cls, v in sums.items():
        cells = [f"{net} {value * 1e15:.2f}" for net, value in v.items()]
        rows.append(f"| {cls} | " + " | ".join(cells) + f" | {sum(v.values()) / len(v) * 1e15:.2f} |")
    return "\n".join(rows)


# running signoff sim

def signoff_sim(config, bench, corner, out, at=None, schematic=True, missed=None):
    """Run `signoff sim CONFIG BENCH --schematic --corner C` (2 cores); return the path of
    the values.csv it leaves.  Without schematic the run drops --schematic and simulates the
    extracted cells.  SimError with what signoff printed when it exits non-zero.

    With a list as missed, an exit of 1 whose only cause is a row missed (every run gave
    its figures) is no error: the missed rows go into the list and the path is returned."""
    cmd = ["signoff", "sim", str(config), bench] + (["--schematic"] if schematic else []) + [
           "--corner", corner, "-j", "2", "--out", str(out)]
    if at:
        cmd += ["--at", at]
    try:
        p = subprocess.run(cmd, capture_output=True, text=True)
    except FileNotFoundError:
        raise SimError("signoff is not on PATH")
    path = Path(out) / "spec" / "values.csv"
    if p.returncode != 0:
        text = (p.stdout + p.stderr).strip()
        rows = re.findall(r"^row (\S+), missed on", text, re.M)
        only_missed = (missed is not None and p.returncode == 1 and rows and path.is_file()
                       and not re.search(r"not measured|gave no value|Error", text))
        if not only_missed:
            raise SimError(f"{' '.join(cmd)} exited {p.returncode}:\n{text}")
        missed.extend(rows)
    return path


def bench_runs(config, bench, corner, out, at=None, schematic=True):
    """{point: {figure: value}} of one bench at one corner, through signoff_sim."""
    return values.bench_figures(values.read(signoff_sim(config, bench, corner, out, at, schematic)),
                                bench, corner)


def ring_stages():
    """Number of ring stages of the neuron as its cell function builds it by default."""
    from jujgen.cells.neuron import neuron
    k = [d.name for d in neuron(drawn=False).circuit.devices if re.fullmatch(r"MN\d+", d.name)]
    if not k:
        raise SimError("the neuron's circuit has no device MN<k>: cannot count ring stages")
    return check_n(len(k))


def stage_table(stages):
    """Markdown table of the stage at each op point."""
    rows = ["| I_in (uA) | I_n, I_p (uA) | I stage (uA) | V* (V) | V_trip (V) | V_c (V) "
            "| C_a bottom, trip, top (fF) | C_gd in, shaper (fF) | G_sh (uS) | C_c (fF) "
            "| t_sh fall, rise (ns) | ramps fall, rise (ns) |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for s in stages:
        rows.append(f"| {s.i_in * 1e6:.3g} | {s.i_n * 1e6:.3g}, {s.i_p * 1e6:.3g} | {s.i_stage * 1e6:.3g} "
                    f"| {s.v_star:.3f} | {s.v_trip:.3f} | {s.v_c:.3f} "
                    f"| {s.c_bot * 1e15:.1f}, {s.c_a * 1e15:.1f}, {s.c_top * 1e15:.1f} "
                    f"| {s.c_gd_in * 1e15:.2f}, {s.c_gd_sh * 1e15:.2f} | {s.g_sh * 1e6:.1f} | {s.c_c * 1e15:.2f} "
                    f"| {s.t_sh_fall() * 1e9:.3g}, {s.t_sh_rise() * 1e9:.3g} "
                    f"| {s.q_fall() / s.i_n * 1e9:.4g}, {s.q_rise() / s.i_p * 1e9:.4g} |")
    return "\n".join(rows)


def _ratio(a, b):
    return "-" if not (a and b) else f"{a / b:.3f}"


def f_table(points_ua, stages, n, f_sim_mhz=None, wired=None):
    """Markdown table of predicted f (and simulated f, when given) at each point; with
    wired (the stages with wiring added) also the shaper-stage prediction with wiring."""
    head = "| I_in (uA) | f slow node (MHz) | f shaper stage (MHz) | "
    tail = "sim / slow node | sim / shaper stage |"
    if wired is not None:
        head += "f shaper stage + wiring (MHz) | "
        tail += " sim / shaper stage + wiring |"
    head += "f simulated (MHz) | " + tail
    rows = [head, "|" + "---|" * (head.count("|") - 1)]
    for k, (i, s) in enumerate(zip(points_ua, stages)):
        fs, fh = s.f_slow(n) / 1e6, s.f_shaper(n) / 1e6
        sim = None if f_sim_mhz is None else f_sim_mhz[k]
        sim_s = "-" if sim is None else ("stopped" if sim == 0 else f"{sim:.4g}")
        if wired is None:
            rows.append(f"| {i:.3g} | {fs:.4g} | {fh:.4g} | {sim_s} | {_ratio(sim, fs)} | {_ratio(sim, fh)} |")
        else:
            fw = wired[k].f_shaper(n) / 1e6
            rows.append(f"| {i:.3g} | {fs:.4g} | {fh:.4g} | {fw:.4g} | {sim_s} "
                        f"| {_ratio(sim, fs)} | {_ratio(sim, fh)} | {_ratio(sim, fw)} |")
    return "\n".join(rows)


def deck_wiring(out, corner, n):
    """Wiring of the neuron in the cells that an fi run simulated (its run folder's
    cells.spice); SimError when that is the schematic or cannot be read."""
    cells = Path(out) / "spec" / "fi" / corner / "cells.spice"
    try:
        text = cells.read_text()
    except OSError as e:
        raise SimError(f"cannot read the fi run's cells: {e}") from None
    start = re.search(r"^\.subckt\s+neuron\s", text, re.M | re.I)
    end = re.search(r"^\.ends\b.*$", text[start.end():], re.M | re.I) if start else None
    if not end:
        raise SimError(f"{cells}: no .subckt neuron ... .ends")
    first_line = text.count("\n", 0, start.start()) + 1
    return wiring(read_capacitors(cells, text=text[start.start():start.end() + end.end()],
                                  first_line=first_line), n)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m jujgen.analysis.sizing", description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt_5v0_cold", help="one signoff corner (default tt_5v0_cold)")
    ap.add_argument("--config", default="signoff/analysis.toml",
                    help="signoff configuration with rows for the op and fi figures")
    ap.add_argument("--op-config", help="configuration for op alone (default: --config)")
    ap.add_argument("--out", default="build/sizing", help="folder for signoff's run folders")
    ap.add_argument("--extracted", metavar="SPICE",
                    help="extracted neuron (signoff extract): add its wiring and run fi on the extracted netlist")
    a = ap.parse_args(argv)
    op_config = a.op_config or a.config
    out = Path(a.out) / a.corner
    pts = FI_POINTS_UA
    view = "extracted" if a.extracted else "schematic"
    try:
        n = ring_stages()

        # wiring first, so a bad netlist fails before any simulation
        wire = wire_mean = None
        if a.extracted:
            wire = wiring(read_capacitors(a.extracted), n)
            wire_mean = wiring_means(wire)

        # op stays on the schematic even with --extracted, because it reads device
        # parameters by instance name and signoff renumbers the extracted devices
        at = "iin_ua=" + ",".join("%.6g" % i for i in pts)
        stages = op_stages(bench_runs(op_config, "op", a.corner, out / "op", at), pts)
        wired = None if wire is None else [s.with_wiring(wire_mean["a"], wire_mean["c"]) for s in stages]
        print(f"# jujgen.analysis.sizing, corner {a.corner}, {n} stages, fi on the {view}, {date.today().isoformat()}")
        print(f"# op: signoff sim {op_config} op --schematic --corner {a.corner} --at iin_ua=<the 18 fi points>")
        print()
        print(stage_table(stages))
        print()
        if wire is not None:
            print(f"# wiring: capacitor lines of {a.extracted}, each ring node summed over every line it is on")
            print()
            print(wiring_table(wire))
            print()
            c_a = [s.c_a for s in stages]
            print(f"mean wiring: a {wire_mean['a'] * 1e15:.2f} fF (added to C_a, {min(c_a) * 1e15:.1f} to "
                  f"{max(c_a) * 1e15:.1f} fF), c {wire_mean['c'] * 1e15:.2f} fF (added to C_c), "
                  f"n {wire_mean['n'] * 1e15:.2f} fF (not added)")
            print()
        kf = min(s.f_slow(n) / s.i_in for s in stages) / 1e12
        kfs = min(s.f_shaper(n) / s.i_in for s in stages) / 1e12
        print(f"least predicted f / I_in: {kf:.4g} MHz/uA slow node, {kfs:.4g} MHz/uA shaper stage")
        print()
        fi_missed = []
        try:
            fi = values.bench_figures(values.read(signoff_sim(
                a.config, "fi", a.corner, out / "fi", schematic=not a.extracted, missed=fi_missed)),
                "fi", a.corner)
            f_sim = fi_frequencies(fi.get(None, {}), pts)
        except (SimError, values.ValuesError) as e:
            print(f_table(pts, stages, n, wired=wired))
            raise SimError(f"fi: {e}")

        # the fi run must have simulated this very netlist, not the schematic or an older extraction
        if wire is not None:
            ran = deck_wiring(out / "fi", a.corner, n)
            off = [net for cls in wire for net in wire[cls]
                   if not math.isclose(ran[cls][net], wire[cls][net], rel_tol=1e-6, abs_tol=1e-21)]
            if off:
                raise SimError(f"fi: the simulated neuron's wiring differs from {a.extracted} on {', '.join(off)}")

        print(f"# fi: signoff sim {a.config} fi{'' if a.extracted else ' --schematic'} --corner {a.corner}")
        print()
        print(f_table(pts, stages, n, f_sim, wired))
        stopped = [i for i, f in zip(pts, f_sim) if f == 0]
        if stopped:
            print("note: fi reads 0 MHz (the ring stopped) at I_in = "
                  + ", ".join("%.3g uA" % i for i in stopped), file=sys.stderr)

        # A ring with more than one edge misses rows 2 and 3 and reads about 3 here.
        if fi_missed:
            print(f"jujgen.analysis.sizing: fi missed its rows {', '.join(fi_missed)}; "
                  "the table above still compares its figures", file=sys.stderr)
            return 1
    except (SimError, values.ValuesError, ValueError) as e:
        print(f"jujgen.analysis.sizing: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
