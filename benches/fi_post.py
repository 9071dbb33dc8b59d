"""Swing, rising steps, linearity and f of each point of the fi bench."""
import math
import os
import sys

import numpy as np

# points in uA, as in fi.sp
SWEEP_UA = [0.5 * 40 ** (k / 15) for k in range(16)]
POINTS_UA = SWEEP_UA + [1.0, 10.0]

# measurement rules
MIN_RISING = 8
WINDOW_PERIODS = 4
LIN_RANGE_UA = (1.0, 10.0)
LIN_DEV_STOPPED = 1000.0
CURRENT_TOL = 1e-3


class BenchError(Exception):
    """The bench's output cannot be measured: a crash, not a figure."""


def point_file(k):
    return f"fi_pt{k}.dat"


def fig_name(i_ua):
    """fmhz_0p5 for 0.5 uA, fmhz_20 for 20 uA."""
    return "fmhz_" + ("%.3g" % i_ua).replace(".", "p")


def crossings(t, v, level):
    """Times where v rises through level (v[i] < level <= v[i+1]), linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def point_figures(t, v, vdd):
    """(f in Hz or None, swing in % of VDD) of one point."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    c = crossings(t, v, vdd / 2)

    # With fewer than 8 rising crossings we take the ring as stopped.
    if len(c) < MIN_RISING:
        return None, 0.0

    # last 4 measured periods
    t0, t1 = c[-1 - WINDOW_PERIODS], c[-1]
    w = (t >= t0) & (t <= t1)
    f = WINDOW_PERIODS / (t1 - t0)
    swing = (v[w].max() - v[w].min()) / vdd * 100
    return f, swing


def rising_steps(f_sweep):
    """Steps k -> k+1 of the sweep where both f are defined and f rises strictly."""
    return sum(1 for a, b in zip(f_sweep[:-1], f_sweep[1:])
               if a is not None and b is not None and b > a)


def line_fit_dev(i_ua, f):
    """Largest abs(f - fit) / f in percent, fit the least-squares line f = a I + b."""
    i_ua = np.asarray(i_ua, dtype=float)
    f = np.asarray(f, dtype=float)
    a, b = np.polyfit(i_ua, f, 1)
    return float(np.max(np.abs(f - (a * i_ua + b)) / f) * 100)


def figures(points, vdd, currents_ua=POINTS_UA):
    """points: one (t, v) per current, in the order of currents_ua.
    Returns (dict of figures in print order, list of notes)."""
    per = [point_figures(t, v, vdd) for t, v in points]
    f = [p[0] for p in per]
    notes = []

    # swing and rising steps
    out = {"swing_min_pct": min(p[1] for p in per)}
    nsweep = len(SWEEP_UA)
    out["rising_steps"] = rising_steps(f[:nsweep])

    # linearity over 1 to 10 uA
    # A stopped ring anywhere in the range leaves no line to fit.  We print 1000 % then,
    # so that the row fails, and say why on stderr.
    lo, hi = LIN_RANGE_UA
    sel = [k for k, i in enumerate(currents_ua) if lo <= i <= hi]
    if any(f[k] is None for k in sel):
        out["lin_dev_pct"] = LIN_DEV_STOPPED
        notes.append(f"lin_dev_pct = {LIN_DEV_STOPPED:g} stands for no fit: the ring stopped "
                     f"(fewer than {MIN_RISING} rising crossings) at I_in = "
                     + ", ".join("%.3g uA" % currents_ua[k] for k in sel if f[k] is None))
    else:
        out["lin_dev_pct"] = line_fit_dev([currents_ua[k] for k in sel], [f[k] for k in sel])

    # f of each point, 0 for a stopped ring
    for i, fk in zip(currents_ua, f):
        if fk is None:
            notes.append(f"{fig_name(i)} = 0: the ring stopped at I_in = {i:.3g} uA "
                         f"(fewer than {MIN_RISING} rising crossings)")
        out[fig_name(i)] = 0.0 if fk is None else fk / 1e6
    return out, notes


def read_rows(path, names, least, header=None):
    """The numbers of a wrdata file as an array, one column a name of names; BenchError
    if it is missing, garbled, not finite or shorter than least rows.  A first line whose
    first word is header is its vector names."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: missing (the deck did not reach this point)")
    rows = []
    with open(path) as fh:
        for n, line in enumerate(fh, 1):
            words = line.split()
            if not words or (n == 1 and header is not None and words[0] == header):
                continue
            try:
                vals = [float(x) for x in words]
            except ValueError:
                raise BenchError(f"{path}:{n}: not numbers: {line.strip()[:60]!r}")
            if len(vals) != len(names):
                raise BenchError(f"{path}:{n}: {len(vals)} columns, expected {len(names)} ({', '.join(names)})")
            rows.append(vals)
    if len(rows) < least:
        raise BenchError(f"{path}: {len(rows)} data rows, expected at least {least}")
    a = np.array(rows)
    if not np.all(np.isfinite(a)):
        raise BenchError(f"{path}: values not finite")
    return a


def read_point(path, i_ua):
    """(t, v) of one point file; BenchError if it is missing, garbled or another point's."""
    a = read_rows(path, ("time", "v(out)", "i(vsrc)"), 2)
    if np.any(np.diff(a[:, 0]) < 0):
        raise BenchError(f"{path}: time goes backwards")

    # file belongs to this point
    i_read = -a[:, 2].mean() * 1e6
    if abs(i_read - i_ua) > CURRENT_TOL * i_ua:
        raise BenchError(f"{path}: I_in reads {i_read:.6g} uA, the point is {i_ua:.6g} uA")
    return a[:, 0], a[:, 1]


def run_env():
    """(run folder, VDD in V) from $SIGNOFF_DIR and $SIGNOFF_VDD; BenchError if either
    is missing or VDD is not a positive number."""
    d = os.environ.get("SIGNOFF_DIR")
    vdd_s = os.environ.get("SIGNOFF_VDD")
    if not d:
        raise BenchError("SIGNOFF_DIR is not set")
    if not vdd_s:
        raise BenchError("SIGNOFF_VDD is not set")
    try:
        vdd = float(vdd_s)
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD = {vdd_s!r} is not a number")
    if not (vdd > 0 and math.isfinite(vdd)):
        raise BenchError(f"SIGNOFF_VDD = {vdd_s!r} is not a positive voltage")
    return d, vdd


def main():
    try:
        d, vdd = run_env()
        points = [read_point(os.path.join(d, point_file(k)), i) for k, i in enumerate(POINTS_UA)]
        out, notes = figures(points, vdd)
    except BenchError as e:
        print(f"fi_post: {e}", file=sys.stderr)
        return 1

    # notes to stderr, figures to stdout
    for n in notes:
        print(f"fi_post: note: {n}", file=sys.stderr)
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
