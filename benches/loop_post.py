"""Loop bench post script: abs(T) where the loop phase has turned 180 degrees."""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

# (tag in the printed names, I_in in uA, file the deck writes)
CURRENTS = (("0p5", 0.5, "loop_0.5ua.txt"),
            ("5", 5.0, "loop_5ua.txt"),
            ("20", 20.0, "loop_20ua.txt"))
DC_TOL_DEG = 1.0
# np.unwrap takes the nearer of +-360; a true step near 180 degrees between
# two points is ambiguous, so larger steps before the crossing are refused
MAX_STEP_DEG = 90.0
# Five poles move abs(T) by at most about 1.3 times between two of the deck's
# points (40 a decade); a larger step up to the crossing is a solve that went
# wrong (at 5.0 V, abs(T) read 1.7e14, then exactly 1 with phase 0)
MAX_STEP_GAIN = 10.0
HEADER = ["frequency", "mag", "ph"]

# The DC point.  The deck prints, for each current (ngspice's echo drops commas):
#   loop seed at 5 uA: V* 1.41519 V
#   loop op at 5 uA: fbi 1.41519 V fbo 1.41519 V fbo - fbi 0 V
#   loop holds at 5 uA: iin 1.06632 V with 4.16334E-17 A
#   loop holds at 5 uA: pbias 1.66111 V with -1.38778E-17 A
RUN_LOG = "run.log"
_NUM = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
OP_LINES = {
    "seed": re.compile(rf"^loop seed at (\S+) uA: V\* {_NUM} V\s*$"),
    "op": re.compile(rf"^loop op at (\S+) uA: fbi {_NUM} V,? fbo {_NUM} V,? fbo - fbi {_NUM} V\s*$"),
    "holds": re.compile(rf"^loop holds at (\S+) uA: (iin|pbias) {_NUM} V with {_NUM} A\s*$"),
}
# LBIG shorts FBO to FBI at DC, so a solved point has them equal to the digits printed
MAX_GAP_V = 1e-6
# FBI must sit at the seed stage's V*.  In the 60 runs on each netlist at 20
# corners (2026-12-25) FBI equalled V* to the six digits printed.  A trial
# seed solved by one op left FBI 0.66 mV off and moved gain_180 by 1.3 %, so
# the bound is ten times the print resolution.
MAX_SEED_DEV_V = 1e-4
# 0.2 % of the least I_in (0.5 uA); the same 60 runs carried at most 5.7e-14 A
MAX_HOLD_A = 1e-9
# ngspice 45 writes "Note: Transient op started" once Newton, gmin and source
# stepping have failed, then "... finished successfully" or "Error: Transient op
# failed, ...".  Such a point can be off and still pass the limits above.  In the
# open seed stage of the earlier deck the fallback left a state that the rest of
# the sweep kept, with a1 38 mV below the point before it (ss_3v0_cold, 0.5 uA,
# 2026-12-25).
FALLBACK = re.compile(r"transient op", re.IGNORECASE)


class LoopError(Exception):
    """The sweep cannot give a figure: the message says why."""


def read_sweep(path):
    """(f, mag, ph) from one wrdata file; LoopError if missing or garbled."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path.name}: missing")
    lines = [ln.split() for ln in path.read_text(errors="replace").splitlines()
             if ln.strip()]
    if not lines or lines[0] != HEADER:
        raise LoopError(f"{path.name}: header is not '{' '.join(HEADER)}'")
    try:
        rows = np.array([[float(x) for x in ln] for ln in lines[1:]])
    except ValueError as e:
        raise LoopError(f"{path.name}: not a number: {e}") from None
    if rows.ndim != 2 or rows.shape[0] < 3 or rows.shape[1] != 3:
        raise LoopError(f"{path.name}: want 3 columns and at least 3 rows")
    f, mag, ph = rows.T
    if not np.all(np.isfinite(rows)):
        raise LoopError(f"{path.name}: nan or inf")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise LoopError(f"{path.name}: frequencies not positive and rising")
    if np.any(mag <= 0):
        raise LoopError(f"{path.name}: abs(T) not positive")
    return f, mag, ph


def unwrap_from_180(ph):
    """Phase in degrees unwrapped, starting within DC_TOL_DEG of 180.

    LoopError if the first point is not 180 degrees (mod 360) within
    DC_TOL_DEG: then the sweep does not start below the lowest pole, or the
    chain does not invert.
    """
    ph = np.asarray(ph, dtype=float)
    off = ph[0] % 360.0 - 180.0
    if abs(off) > DC_TOL_DEG:
        raise LoopError(f"phase at the lowest frequency is {ph[0]:.3f} deg, "
                        f"{off:+.3f} from 180 (tolerance {DC_TOL_DEG})")
    u = np.degrees(np.unwrap(np.radians(ph)))
    return u + 360.0 * round((180.0 - u[0]) / 360.0)


def crossing(f, mag, ph):
    """(frequency, abs T) where the unwrapped phase first reaches 0 degrees.

    The unwrapped phase starts near 180 at DC, so the first point at or below
    0 is where the frequency-dependent phase reaches -180 degrees (Oscillators
    and PLLs slides, "Ring oscillators", Figure 14.8).  A phase that rises
    through 360 first is not taken for it.  log abs(T) is interpolated in log f
    from the point before.
    """
    f, mag = np.asarray(f, dtype=float), np.asarray(mag, dtype=float)
    u = unwrap_from_180(ph)
    out = np.nonzero(u <= 0.0)[0]
    if out.size == 0:
        raise LoopError(f"phase never reaches 0 deg from "
                        f"{f[0]:.3g} to {f[-1]:.3g} Hz: it stays within "
                        f"{u.min():.1f} to {u.max():.1f} deg")
    k = int(out[0])
    steps = np.abs(np.diff(u[:k + 1]))
    if steps.max() > MAX_STEP_DEG:
        j = int(np.argmax(steps))
        raise LoopError(f"phase step {steps[j]:.1f} deg between {f[j]:.4g} "
                        f"and {f[j + 1]:.4g} Hz: too coarse to unwrap")
    jumps = np.abs(np.diff(np.log(mag[:k + 1])))
    if jumps.max() > math.log(MAX_STEP_GAIN):
        j = int(np.argmax(jumps))
        raise LoopError(f"abs(T) changes {math.exp(jumps[j]):.3g} times between {f[j]:.4g} "
                        f"and {f[j + 1]:.4g} Hz (at most {MAX_STEP_GAIN:g}): the sweep is not solved")
    t = (0.0 - u[k - 1]) / (u[k] - u[k - 1])
    lf = (1 - t) * math.log(f[k - 1]) + t * math.log(f[k])
    lm = (1 - t) * math.log(mag[k - 1]) + t * math.log(mag[k])
    return math.exp(lf), math.exp(lm)


def read_op(path, currents=CURRENTS):
    """{I_in: {'seed': V*, 'fbi', 'fbo', 'gap', 'iin_a', 'pbias_a'}} from the deck's log.

    LoopError if the log is missing, if any current lacks a line or has one
    twice, or if any line tells of ngspice's transient fallback.  Lines that
    start 'loop seed/op/holds' but do not parse are refused too."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path.name}: missing (the deck's DC point cannot be judged)")
    points = {}
    for number, ln in enumerate(path.read_text(errors="replace").splitlines(), 1):
        ln = ln.strip()
        if FALLBACK.search(ln):
            raise LoopError(f"{path.name}, line {number}: '{ln}': an op needed ngspice's "
                            f"transient fallback")
        if not re.match(r"^loop (seed|op|holds) at ", ln):
            continue
        for kind, rx in OP_LINES.items():
            m = rx.match(ln)
            if m:
                break
        else:
            raise LoopError(f"{path.name}: cannot read '{ln}'")
        try:
            i_ua = float(m.group(1))  # I_in in uA as printed: 0.5, 5, 20
            nums = [float(x) for x in m.groups()[1:] if x not in ("iin", "pbias")]
        except ValueError:
            raise LoopError(f"{path.name}: cannot read '{ln}'") from None
        if not all(math.isfinite(x) for x in nums):
            raise LoopError(f"{path.name}: not finite in '{ln}'")
        pt = points.setdefault(i_ua, {})
        if kind == "seed":
            keys = ("seed",)
        elif kind == "op":
            keys = ("fbi", "fbo", "gap")
        else:
            keys = (f"{m.group(2)}_v", f"{m.group(2)}_a")
        for key, x in zip(keys, nums):
            if key in pt:
                raise LoopError(f"{path.name}: two values of {key} at {i_ua:g} uA")
            pt[key] = x
    for _, i_ua, _ in currents:
        pt = points.get(i_ua, {})
        lack = [k for k in ("seed", "fbi", "fbo", "gap", "iin_a", "pbias_a") if k not in pt]
        if lack:
            raise LoopError(f"{path.name}: no {', '.join(lack)} at {i_ua:g} uA")
    return points


def check_op(directory, currents=CURRENTS):
    """LoopError unless the DC point of every current is the closed chain's own."""
    points = read_op(Path(directory) / RUN_LOG, currents)
    for _, i_ua, _ in currents:
        pt = points[i_ua]
        at = f"DC point at {i_ua:g} uA"
        # the gap is printed at full precision, FBI and FBO to six digits only
        if abs(pt["gap"]) > MAX_GAP_V:
            raise LoopError(f"{at}: FBO - FBI is {pt['gap']:.3g} V (FBI {pt['fbi']:g} V, "
                            f"at most {MAX_GAP_V:g} V): the chain is not closed at DC")
        if abs(pt["fbi"] - pt["seed"]) > MAX_SEED_DEV_V:
            raise LoopError(f"{at}: FBI {pt['fbi']:g} V is {pt['fbi'] - pt['seed']:+.3g} V from the "
                            f"seed stage's V* {pt['seed']:g} V (at most {MAX_SEED_DEV_V:g}): "
                            f"the op did not solve")
        for line in ("iin", "pbias"):
            a = pt[f"{line}_a"]
            if abs(a) > MAX_HOLD_A:
                raise LoopError(f"{at}: the source holding {line.upper()} carries {a:.3g} A "
                                f"(at most {MAX_HOLD_A:g}): the op is not the one I_in sets")


def figures(directory, currents=CURRENTS, cross=crossing, gain="gain_180", fosc="fosc",
            op=None):
    """Every printed figure, from the files in directory, as a dict.

    op, if given, judges the DC point first (check_op for the loop bench)."""
    if op is not None:
        op(directory, currents)
    out = {}
    gains = []
    for tag, _, name in currents:
        try:
            fx, gx = cross(*read_sweep(Path(directory) / name))
        except LoopError as e:
            msg = str(e)
            raise LoopError(msg if msg.startswith(name) else f"{name}: {msg}") from None
        out[f"{gain}_{tag}ua"] = gx
        out[f"{fosc}_{tag}ua_mhz"] = fx / 1e6
        gains.append(gx)
    out[gain] = min(gains)
    return out


def main(argv=None, script="loop_post", currents=CURRENTS, cross=crossing, gain="gain_180",
         fosc="fosc", op=check_op):
    directory = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figs = figures(directory, currents, cross, gain, fosc, op)
    except LoopError as e:
        print(f"{script}: {e}", file=sys.stderr)
        print(f"{script}: error: {e}")
        return 1
    print(f"{gain} = {figs[gain]:.6g}")
    for tag, _, _ in currents:
        print(f"{gain}_{tag}ua = {figs[f'{gain}_{tag}ua']:.6g}")
        print(f"{fosc}_{tag}ua_mhz = {figs[f'{fosc}_{tag}ua_mhz']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
