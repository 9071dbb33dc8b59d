"""benches/fi_post.py on synthetic waveforms whose figures follow in closed form."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from wrdata import run_post

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "fi_post.py"
_spec = importlib.util.spec_from_file_location("fi_post", SCRIPT)
fp = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(fp)

VDD = 3.0


def trap(f_hz, lo, hi, periods, spp=100):
    """Trapezoid wave: in each period T, lo until 0.05 T, ramp to hi by 0.10 T, hi until
    0.50 T, back to lo by 0.55 T.  With lo, hi symmetric about VDD / 2 it rises through
    VDD / 2 at n T + 0.075 T exactly."""
    T = 1 / f_hz
    knots = np.array([0, 0.05, 0.10, 0.50, 0.55, 1.0])
    vals = np.array([lo, lo, hi, hi, lo, lo])
    tk = (knots[None, :] + np.arange(periods)[:, None]).ravel() * T
    vk = np.tile(vals, periods)
    t = np.arange(0, periods * spp + 1) * (T / spp) * (1 - 1e-9)  # samples off the knots
    return t, np.interp(t, tk, vk)


def full(f_hz, swing_pct=100.0, periods=16):
    half = VDD * swing_pct / 200
    return trap(f_hz, VDD / 2 - half, VDD / 2 + half, periods)


def test_frequency_rising_edges_of_known_wave():
    # 5 MHz, rising through VDD / 2 at n * 200 ns + 15 ns, falling at n * 200 ns + 105 ns
    t, v = full(5e6, periods=12)
    c = fp.crossings(t, v, VDD / 2)
    assert len(c) == 12
    assert np.allclose(c, np.arange(12) * 200e-9 + 15e-9, rtol=0, atol=1e-15)
    f, swing = fp.point_figures(t, v, VDD)
    assert f == pytest.approx(5e6, rel=1e-6)          # not 10 MHz (both edges), not 2.5 MHz
    assert swing == pytest.approx(100.0)


def test_seven_rising_crossings_is_a_stopped_ring_eight_is_not():
    lo, hi = 0.02 * VDD, 0.97 * VDD                    # swing 95 %, crossing still at 0.075 T + ...
    t7, v7 = trap(2e6, lo, hi, periods=7)
    t8, v8 = trap(2e6, lo, hi, periods=8)
    assert len(fp.crossings(t7, v7, VDD / 2)) == 7
    assert len(fp.crossings(t8, v8, VDD / 2)) == 8
    assert fp.point_figures(t7, v7, VDD) == (None, 0.0)
    f8, s8 = fp.point_figures(t8, v8, VDD)
    assert f8 == pytest.approx(2e6, rel=1e-6)
    assert s8 == pytest.approx(95.0)


def test_swing_min_is_the_least_in_either_order():
    base = [full(1e6 * i) for i in fp.POINTS_UA]
    for a, b in ((3, 9), (9, 3)):
        pts = list(base)
        pts[a] = full(1e6 * fp.POINTS_UA[a], 92.0)
        pts[b] = full(1e6 * fp.POINTS_UA[b], 88.0)
        out, _ = fp.figures(pts, VDD)
        assert out["swing_min_pct"] == pytest.approx(88.0)


def test_rising_steps_flat_falling_and_stopped():
    f = [float(k + 1) for k in range(16)]
    assert fp.rising_steps(f) == 15
    f[6] = f[5]                                        # one flat step (5 -> 6)
    f[10] = f[9] - 0.5                                 # one falling step (9 -> 10); 10 -> 11 still rises
    assert fp.rising_steps(f) == 13
    f[2] = None                                        # stopped: steps 1 -> 2 and 2 -> 3 not rising
    assert fp.rising_steps(f) == 11


@pytest.mark.parametrize("d, over", [(0.92, True), (0.90, False)])
def test_line_fit_just_past_and_just_under_10_pct(d, over):
    # f = 10 I plus residuals e = (d, -2d, d, 0, ...): sum(e) = 0 and sum(I e) = 0, so the
    # least-squares line is exactly f = 10 I and the largest deviation is at I = 2:
    # 2d / (20 - 2d) = d / (10 - d): 0.92 / 9.08 = 10.132 %, 0.90 / 9.10 = 9.890 %.
    i = np.arange(1.0, 13.0)
    f = 10 * i
    f[0] += d
    f[1] -= 2 * d
    f[2] += d
    dev = fp.line_fit_dev(i, f)
    assert dev == pytest.approx(100 * d / (10 - d), rel=1e-9)
    assert (dev > 10) == over


def test_figures_fit_uses_the_12_points_in_range():
    # f = I^0.87 MHz: the review table, R7, reads 10.19 % on the 12 points, 9.95 % on the 10 inner ones
    pts = [full(1e6 * i ** 0.87) for i in fp.POINTS_UA]
    out, notes = fp.figures(pts, VDD)
    assert notes == []
    assert out["lin_dev_pct"] == pytest.approx(10.187, abs=0.005)
    assert out["rising_steps"] == 15
    assert out["fmhz_1"] == pytest.approx(1.0, rel=1e-6)
    assert out["fmhz_0p639"] == pytest.approx(fp.POINTS_UA[1] ** 0.87, rel=1e-6)
    assert list(out)[:3] == ["swing_min_pct", "rising_steps", "lin_dev_pct"]
    assert len(out) == 3 + 18
    # the ring stopped at 10.0 uA (the extra point): no fit, the large value, a note
    pts[17] = full(1e7, periods=7)
    out, notes = fp.figures(pts, VDD)
    assert out["lin_dev_pct"] == fp.LIN_DEV_STOPPED
    assert out["fmhz_10"] == 0.0 and out["swing_min_pct"] == 0.0
    assert out["rising_steps"] == 15                  # 10.0 uA is not in the 16-point sweep
    assert any("10 uA" in n for n in notes)


def _write_run(d):
    for k, i in enumerate(fp.POINTS_UA):
        t, v = full(1e6 * i)
        np.savetxt(d / fp.point_file(k), np.column_stack([t, v, np.full_like(t, -i * 1e-6)]))


def _run(d, vdd=str(VDD)):
    return run_post(SCRIPT, d, vdd)


def test_script_good_missing_garbled(tmp_path):
    _write_run(tmp_path)
    r = _run(tmp_path)
    assert r.returncode == 0, r.stderr
    lines = dict(l.split(" = ") for l in r.stdout.splitlines())
    assert float(lines["swing_min_pct"]) == pytest.approx(100.0)
    assert lines["rising_steps"] == "15"
    assert float(lines["fmhz_20"]) == pytest.approx(20.0, rel=1e-5)

    assert _run(tmp_path, vdd=None).returncode != 0

    (tmp_path / fp.point_file(5)).write_text(" 0.0 1.5 -1e-06\n 1e-9 nan? -1e-06\n")
    r = _run(tmp_path)
    assert r.returncode != 0 and r.stdout == "" and "fi_pt5" in r.stderr

    (tmp_path / fp.point_file(5)).unlink()
    r = _run(tmp_path)
    assert r.returncode != 0 and r.stdout == "" and "missing" in r.stderr

    _write_run(tmp_path)                               # point 3 holds point 4's current
    t, v = full(1e6)
    np.savetxt(tmp_path / fp.point_file(3),
               np.column_stack([t, v, np.full_like(t, -fp.POINTS_UA[4] * 1e-6)]))
    assert _run(tmp_path).returncode != 0
