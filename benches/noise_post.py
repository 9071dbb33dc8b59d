"""Density, white band and hand check of the noise bench at each of its currents.

noise.sp writes noise_{I}ua.txt (frequency, density with the bias lines live, density
of the charging path alone, both in A^2/Hz) and one 'noise_point' line a current in
its log.  For each current this prints, at the predicted ring frequency f_ring:
- si_pa2_X: the density into the source, bias lines live, in pA^2/Hz;
- si_own_pa2_X: the charging path's own density;
- flo_khz_X, fhi_khz_X and own_flo_khz_X, own_fhi_khz_X: the nearest frequencies
  below and above f_ring where each density is more than 25 % off its value at f_ring
  (the sweep's end where it never is);
- hand_own_X: si_own over 2 q I_s F_p, F_p from the pfet diode's overdrive
  2 I_s / g_pd;
- hand_live_X: si over the hand sum of the starve device, the pfet diode MPD, the
  mirror MNM and the input diode's share, 2 q I_s (2 F_p + 1.25 F_n), F_n from the
  input diode's overdrive 2 I_in / g_in;
- vov_p_X, vov_n_X (V) and is_ua_X, the current into the source.
X is the current as in 0p5, 5, 20.
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from fi_post import BenchError, read_rows, run_env  # noqa: E402
from jujgen.analysis import noise  # noqa: E402

# uA, as in noise.sp
POINTS_UA = [0.5, 5.0, 20.0]
# a density counts as white within this fraction of its value at f_ring
WHITE_TOL = 0.25
CURRENT_TOL = 1e-3
KEYS = ("vstar", "is", "iq", "gin", "gpd", "fring")


def tag(i_ua):
    return ("%g" % i_ua).replace(".", "p")


def point_file(i_ua):
    return f"noise_{i_ua:g}ua.txt"


def read_spectrum(path):
    """(f, s_live, s_own) of one sweep file; BenchError if missing or garbled."""
    a = read_rows(path, ("frequency", "live", "own"), 3, header="frequency")
    if np.any(a <= 0):
        raise BenchError(f"{path}: a frequency or density is not above 0")
    if np.any(np.diff(a[:, 0]) <= 0):
        raise BenchError(f"{path}: frequency does not rise")
    return a[:, 0], a[:, 1], a[:, 2]


def at(f, s, f0):
    """s at f0, interpolated in log-log; BenchError outside the sweep."""
    if not f[0] <= f0 <= f[-1]:
        raise BenchError(f"f_ring {f0:g} Hz lies outside the sweep {f[0]:g} to {f[-1]:g} Hz")
    return float(np.exp(np.interp(np.log(f0), np.log(f), np.log(s))))


def white_band(f, s, f0, tol=WHITE_TOL):
    """(f_lo, f_hi): the nearest sweep frequencies below and above f0 where s is more
    than tol off s(f0); the sweep's ends where it never is."""
    s0 = at(f, s, f0)
    off = np.abs(s / s0 - 1) > tol
    below = np.nonzero(off & (f < f0))[0]
    above = np.nonzero(off & (f > f0))[0]
    f_lo = f[below[-1]] if len(below) else f[0]
    f_hi = f[above[0]] if len(above) else f[-1]
    return float(f_lo), float(f_hi)


def read_points(log_path):
    """{I_in in uA: values} of the deck's noise_point lines; BenchError unless each
    current of POINTS_UA is there once with every key."""
    if not os.path.isfile(log_path):
        raise BenchError(f"{log_path}: missing")
    with open(log_path, errors="replace") as fh:
        text = fh.read()
    try:
        return noise.points_by_current(text, "noise_point", KEYS, POINTS_UA)
    except ValueError as e:
        raise BenchError(f"{log_path}: {e}")


def point_figures(i_ua, v, spectrum, temp_c):
    """Figures of one current, as the module's docstring names them."""
    f, s_live, s_own = spectrum
    i_in = i_ua * 1e-6
    i_s = v["is"]
    if abs(v["iq"] - i_s) > CURRENT_TOL * abs(i_s):
        raise BenchError(f"{i_ua:g} uA: the two stages carry {i_s:g} and {v['iq']:g} A into their sources")
    try:
        vov_p = noise.overdrive_from_gm(i_s, v["gpd"])
        vov_n = noise.overdrive_from_gm(i_in, v["gin"])
        own_hand = noise.branch_density(i_s, vov_p, temp_c)
        live_hand = 2 * own_hand + noise.nfet_density(i_s, vov_n, temp_c)
    except ValueError as e:
        raise BenchError(f"{i_ua:g} uA: {e}")
    f0 = v["fring"]
    si = at(f, s_live, f0)
    si_own = at(f, s_own, f0)
    flo, fhi = white_band(f, s_live, f0)
    oflo, ofhi = white_band(f, s_own, f0)
    t = tag(i_ua)
    return {
        f"si_pa2_{t}": si * 1e24,
        f"si_own_pa2_{t}": si_own * 1e24,
        f"flo_khz_{t}": flo / 1e3,
        f"fhi_khz_{t}": fhi / 1e3,
        f"own_flo_khz_{t}": oflo / 1e3,
        f"own_fhi_khz_{t}": ofhi / 1e3,
        f"hand_own_{t}": si_own / own_hand,
        f"hand_live_{t}": si / live_hand,
        f"vov_p_{t}": vov_p,
        f"vov_n_{t}": vov_n,
        f"is_ua_{t}": i_s * 1e6,
    }


def run_temp():
    """The run's temperature in Celsius from $SIGNOFF_TEMP."""
    s = os.environ.get("SIGNOFF_TEMP")
    if not s:
        raise BenchError("SIGNOFF_TEMP is not set")
    try:
        t = float(s)
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP = {s!r} is not a number")
    if not math.isfinite(t):
        raise BenchError(f"SIGNOFF_TEMP = {s!r} is not a number")
    return t


def main():
    try:
        d, _vdd = run_env()
        temp_c = run_temp()
        points = read_points(os.path.join(d, "run.log"))
        out = {}
        for i_ua in POINTS_UA:
            spectrum = read_spectrum(os.path.join(d, point_file(i_ua)))
            out.update(point_figures(i_ua, points[i_ua], spectrum, temp_c))
    except BenchError as e:
        print(f"noise_post: {e}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
