"""Post script of the startup bench: swing after release, least of two currents.

Run by signoff after benches/startup.sp, from the project's root:

    post = "python3 benches/startup_post.py"

It reads startup_pt0.dat (I_in = 0.5 uA) and startup_pt1.dat (20 uA) in
$SIGNOFF_DIR, with the same columns and the same measurement as the fi bench
(benches/fi_post.py: swing over the last 4 periods of OUT, 0 with fewer than 8
rising crossings), and prints once

    swing_pct = least swing of the two, % of VDD

A missing or garbled file, or a missing SIGNOFF_DIR or SIGNOFF_VDD, exits 1 with
the reason and prints no figure.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from fi_post import BenchError, point_figures, read_point, run_env  # noqa: E402

POINTS_UA = [0.5, 20.0]


def point_file(k):
    return f"startup_pt{k}.dat"


def swing_pct(points, vdd):
    """Least swing (% of VDD) over the points, each (t, v)."""
    return min(point_figures(t, v, vdd)[1] for t, v in points)


def main():
    try:
        d, vdd = run_env()
        points = [read_point(os.path.join(d, point_file(k)), i) for k, i in enumerate(POINTS_UA)]
        value = swing_pct(points, vdd)
    except BenchError as e:
        print(f"startup_post: {e}", file=sys.stderr)
        return 1
    print(f"swing_pct = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
