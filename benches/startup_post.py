"""Least swing of the startup bench over its two currents."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from fi_post import BenchError, point_figures, read_point, run_env  # noqa: E402

# uA, as in startup.sp
POINTS_UA = [0.5, 20.0]


def point_file(k):
    return f"startup_pt{k}.dat"


def swing_pct(points, vdd):
    """Least swing (% of VDD) over the points, each (t, v).  Each swing is taken over
    the last 4 periods of OUT as in fi_post.py, and a point with fewer than 8 rising
    crossings counts as 0."""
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
