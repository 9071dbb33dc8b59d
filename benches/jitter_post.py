"""RMS period jitter of the jitter bench, its numerical floor, and a check of its sizing.

jitter.sp writes jitter_{I}ua.txt (time, v(out)) for each current with the trnoise
sources, jitter_floor.txt for the same run without them at the current of the largest
figure, jitter_noise_{I}ua.txt (frequency, density with the bias lines live and quiet)
of its static case, and one 'jitter_point' line a current and one 'jitter_floor at X
uA' line in its log.  This script
- takes the 200 periods from rising crossing 6 to 206 of OUT at VDD / 2 in each file,
  and prints rms_pct_X, 100 times their standard deviation over their mean;
- prints rms_pct, the largest of them (row jitter), and floor_pct of the floor's run;
- fails the run when the floor is not under a third of the figure at its current, or
  when the deck ran the floor at another current than that of the largest figure;
- sizes each current's sources again with jujgen.analysis.noise from the densities and
  the period that the deck printed, and fails the run when the deck's nfet density,
  noise step or amplitude differ from them by more than SIZING_TOL;
- prints hand_own_X, the quiet density over 2 q I_s F_p with F_p from the pfet diode's
  overdrive 2 I_s / g_pd, and fails the run when it lies outside HAND_RANGE;
- prints hand_ratio_X, the figure over the hand figure 100 sqrt(S_i / (2 I_s^2 T)),
  and flo_khz_X, fhi_khz_X, where the live density leaves its value at f_ring by more
  than 25 % (noise_post.white_band), and fails the run when the densities that the
  deck printed are not those of its sweeps at f_ring.
X is the current as in 0p5, 5, 20.
"""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from fi_post import BenchError, crossings, read_rows, run_env  # noqa: E402
from noise_post import at, read_spectrum, white_band  # noqa: E402
from jujgen.analysis import noise  # noqa: E402

# uA, as in jitter.sp
POINTS_UA = [0.5, 5.0, 20.0]
FIRST_RISE = 6
PERIODS = 200
FLOOR_RATIO_MAX = 1 / 3
# the deck prints six digits
SIZING_TOL = 5e-5
# the charging path's density over 2 q I_s F, as the noise bench's noise_hand row
HAND_RANGE = (0.7, 1.3)
KEYS = ("s_p", "s_own", "s_n", "branch", "is", "gin", "gpd", "tc", "fring", "tper", "nt", "na", "rms")
FLOOR_RE = re.compile(r"^jitter_floor at (\S+) uA\s*$")


def tag(i_ua):
    return ("%g" % i_ua).replace(".", "p")


def point_file(i_ua):
    return f"jitter_{i_ua:g}ua.txt"


def noise_file(i_ua):
    return f"jitter_noise_{i_ua:g}ua.txt"


def read_wave(path):
    """(t, v) of one waveform file; BenchError if missing or garbled."""
    a = read_rows(path, ("time", "v(out)"), 2)
    if np.any(np.diff(a[:, 0]) < 0):
        raise BenchError(f"{path}: time goes backwards")
    return a[:, 0], a[:, 1]


def rms_pct(t, v, vdd, name="run"):
    """100 std / mean of the PERIODS periods from rising crossing FIRST_RISE; BenchError
    with fewer crossings."""
    c = crossings(t, v, vdd / 2)
    need = FIRST_RISE + PERIODS
    if len(c) < need:
        raise BenchError(f"{name}: {len(c)} rising crossings of VDD / 2, {need} needed")
    p = np.diff(c[FIRST_RISE - 1:need])
    return float(100 * np.std(p, ddof=1) / np.mean(p))


def read_log(log_path):
    """({I_in in uA: values}, floor current in uA) from the deck's log; BenchError unless
    each current is there once with every key and one floor line names a current."""
    if not os.path.isfile(log_path):
        raise BenchError(f"{log_path}: missing")
    with open(log_path, errors="replace") as fh:
        text = fh.read()
    try:
        out = noise.points_by_current(text, "jitter_point", KEYS, POINTS_UA)
    except ValueError as e:
        raise BenchError(f"{log_path}: {e}")
    floors = []
    for line in text.splitlines():
        if line.startswith("jitter_floor"):
            m = FLOOR_RE.match(line)
            if not m:
                raise BenchError(f"{log_path}: does not read 'jitter_floor at X uA': {line.strip()[:80]!r}")
            try:
                floors.append(float(m.group(1)))
            except ValueError:
                raise BenchError(f"{log_path}: not a number in {line.strip()[:80]!r}")
    if len(floors) != 1:
        raise BenchError(f"{log_path}: {len(floors)} jitter_floor lines, expected 1")
    if floors[0] not in out:
        raise BenchError(f"{log_path}: the floor ran at {floors[0]:g} uA, not one of the currents")
    return out, floors[0]


def _close(a, b, tol=SIZING_TOL):
    return abs(a - b) <= tol * max(abs(a), abs(b))


def check_sizing(i_ua, v):
    """BenchError unless the deck's nfet density, branch, noise step and amplitude are
    those of jujgen.analysis.noise from its densities, current and period."""
    try:
        s_n = noise.nfet_density(v["is"], noise.overdrive_from_gm(i_ua * 1e-6, v["gin"]), v["tc"])
        branch, s_i = noise.sizing(v["s_p"], v["s_n"])
        nt = noise.noise_step(v["tper"])
        na = noise.amplitude(s_i, nt)
    except ValueError as e:
        raise BenchError(f"{i_ua:g} uA: {e}")
    if not _close(s_n, v["s_n"]):
        raise BenchError(f"{i_ua:g} uA: the deck's nfet density {v['s_n']:g} A^2/Hz, the hand formula's {s_n:g}")
    if v["branch"] != (1 if branch == "pfet" else 0):
        raise BenchError(f"{i_ua:g} uA: the deck sized from the other branch, the larger is the {branch}")
    if not _close(nt, v["nt"]):
        raise BenchError(f"{i_ua:g} uA: the deck's noise step {v['nt']:g} s, period / 200 is {nt:g}")
    if not _close(na, v["na"]):
        raise BenchError(f"{i_ua:g} uA: the deck's amplitude {v['na']:g} A, sqrt(S_i / (2 NT)) is {na:g}")
    return branch, s_i


def hand_own(i_ua, v):
    """The quiet density over 2 q I_s F_p; BenchError outside HAND_RANGE."""
    try:
        ratio = v["s_own"] / noise.branch_density(v["is"], noise.overdrive_from_gm(v["is"], v["gpd"]), v["tc"])
    except ValueError as e:
        raise BenchError(f"{i_ua:g} uA: {e}")
    lo, hi = HAND_RANGE
    if not lo <= ratio <= hi:
        raise BenchError(f"{i_ua:g} uA: the charging path's density is {ratio:.4g} times 2 q I_s F, "
                         f"outside {lo:g} to {hi:g}")
    return ratio


def figures(points, floor_ua, waves, floor_wave, vdd, spectra):
    """points: {I_in: deck values}; waves: {I_in: (t, v)}; spectra: {I_in: (f, live,
    own)}.  Returns the figures in print order; BenchError for a floor at the wrong
    current or not under a third, or a hand check that fails."""
    out = {}
    rms = {}
    for i_ua in POINTS_UA:
        v = points[i_ua]
        branch, s_i = check_sizing(i_ua, v)
        t, w = waves[i_ua]
        rms[i_ua] = rms_pct(t, w, vdd, point_file(i_ua))
        f, live, own = spectra[i_ua]
        for name, s_file in (("s_p", live), ("s_own", own)):
            if not _close(at(f, s_file, v["fring"]), v[name]):
                raise BenchError(f"{i_ua:g} uA: the deck's {name} {v[name]:g} A^2/Hz is not its sweep's "
                                 f"{at(f, s_file, v['fring']):g} at f_ring")
        flo, fhi = white_band(f, live, v["fring"])
        x = tag(i_ua)
        out[f"si_pa2_{x}"] = s_i * 1e24
        out[f"na_na_{x}"] = v["na"] * 1e9
        out[f"hand_own_{x}"] = hand_own(i_ua, v)
        out[f"hand_ratio_{x}"] = rms[i_ua] / noise.hand_jitter_period_pct(s_i, v["is"], v["tper"])
        out[f"flo_khz_{x}"] = flo / 1e3
        out[f"fhi_khz_{x}"] = fhi / 1e3
    worst = max(POINTS_UA, key=lambda i: rms[i])
    if floor_ua != worst:
        raise BenchError(f"the floor ran at {floor_ua:g} uA, the largest figure is at {worst:g} uA "
                         f"({rms[worst]:.4g} % against {rms[floor_ua]:.4g} %)")
    floor = rms_pct(*floor_wave, vdd, "jitter_floor.txt")
    if not floor < FLOOR_RATIO_MAX * rms[worst]:
        raise BenchError(f"the numerical floor {floor:.4g} % is not under a third of the figure "
                         f"{rms[worst]:.4g} % at {worst:g} uA")
    for i_ua in POINTS_UA:
        out[f"rms_pct_{tag(i_ua)}"] = rms[i_ua]
    out["rms_pct"] = rms[worst]
    out["floor_pct"] = floor
    out["floor_ratio"] = floor / rms[worst]
    return out


def main():
    try:
        d, vdd = run_env()
        points, floor_ua = read_log(os.path.join(d, "run.log"))
        waves = {i: read_wave(os.path.join(d, point_file(i))) for i in POINTS_UA}
        floor_wave = read_wave(os.path.join(d, "jitter_floor.txt"))
        spectra = {i: read_spectrum(os.path.join(d, noise_file(i))) for i in POINTS_UA}
        out = figures(points, floor_ua, waves, floor_wave, vdd, spectra)
    except BenchError as e:
        print(f"jitter_post: {e}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
