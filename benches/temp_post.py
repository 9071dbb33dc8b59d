"""Largest f drift from -40 to 125 C over the fi sweep, from the temp bench's files."""
import os
import sys

from fi_post import SWEEP_UA, BenchError, fig_name, point_figures, read_point, run_env

TEMPS_C = (-40, 125)


def point_file(celsius, k):
    return f"temp_{celsius}_pt{k}.dat"


def point_f(t, v, vdd, celsius, i_ua):
    """f in Hz of one point; BenchError if the ring stopped there."""
    f, _ = point_figures(t, v, vdd)
    if f is None:
        raise BenchError(f"the ring stopped at I_in = {i_ua:.3g} uA, {celsius} C "
                         "(fewer than 8 rising crossings), so there is no drift to give")
    return f


def figures(f_cold, f_hot, currents_ua=SWEEP_UA):
    """f_cold, f_hot: f in Hz at -40 and 125 C, in the order of currents_ua.
    Returns the figures in print order."""
    if not (len(f_cold) == len(f_hot) == len(currents_ua)):
        raise BenchError(f"{len(f_cold)} points at -40 C and {len(f_hot)} at 125 C, "
                         f"expected {len(currents_ua)} each")
    drift = [100 * abs(h - c) / c for c, h in zip(f_cold, f_hot)]
    worst = max(range(len(drift)), key=lambda k: drift[k])

    out = {"drift_pct": drift[worst], "drift_at_ua": currents_ua[worst]}
    for i, f in zip(currents_ua, f_cold):
        out["cold_" + fig_name(i)] = f / 1e6
    for i, f in zip(currents_ua, f_hot):
        out["hot_" + fig_name(i)] = f / 1e6
    return out


def main():
    try:
        d, vdd = run_env()
        f = {}
        for celsius in TEMPS_C:
            f[celsius] = []
            for k, i in enumerate(SWEEP_UA):
                t, v = read_point(os.path.join(d, point_file(celsius, k)), i)
                f[celsius].append(point_f(t, v, vdd, celsius, i))
        out = figures(f[-40], f[125])
    except BenchError as e:
        print(f"temp_post: {e}", file=sys.stderr)
        return 1

    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
