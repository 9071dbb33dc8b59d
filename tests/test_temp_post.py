"""benches/temp_post.py on trapezoid waves of known frequency."""
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from wrdata import run_post

BENCHES = Path(__file__).resolve().parent.parent / "benches"
SCRIPT = BENCHES / "temp_post.py"
sys.path.insert(0, str(BENCHES))
_spec = importlib.util.spec_from_file_location("temp_post", SCRIPT)
tp = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(tp)

VDD = 5.0


def wave(f_hz, periods=16, spp=100):
    """Rail-to-rail trapezoid; it rises through VDD / 2 once a period."""
    T = 1 / f_hz
    knots = np.array([0, 0.05, 0.10, 0.50, 0.55, 1.0])
    vals = np.array([0, 0, VDD, VDD, 0, 0])
    tk = (knots[None, :] + np.arange(periods)[:, None]).ravel() * T
    t = np.arange(0, periods * spp + 1) * (T / spp) * (1 - 1e-9)
    return t, np.interp(t, tk, np.tile(vals, periods))


def write_point(d, celsius, k, f_hz, i_ua=None, periods=16):
    i_ua = tp.SWEEP_UA[k] if i_ua is None else i_ua
    t, v = wave(f_hz, periods)
    np.savetxt(d / tp.point_file(celsius, k), np.column_stack([t, v, np.full_like(t, -i_ua * 1e-6)]))


def write_run(d, hot_factor=None):
    """f = 0.2 MHz/uA at -40 C; at 125 C times hot_factor[k] (1 where not given)."""
    hot_factor = hot_factor or {}
    for k, i in enumerate(tp.SWEEP_UA):
        write_point(d, -40, k, 0.2e6 * i)
        write_point(d, 125, k, 0.2e6 * i * hot_factor.get(k, 1.0))


def run(d, vdd=str(VDD)):
    return run_post(SCRIPT, d, vdd)


def figures(r):
    return {name: float(value) for name, value in (line.split(" = ") for line in r.stdout.splitlines())}


@pytest.mark.parametrize("factor, drift", [(1.151, 15.1), (1.149, 14.9), (0.849, 15.1)])
def test_drift_either_side_of_15_pct(tmp_path, factor, drift):
    write_run(tmp_path, {7: factor})
    r = run(tmp_path)
    assert r.returncode == 0, r.stderr
    out = figures(r)
    assert out["drift_pct"] == pytest.approx(drift, rel=1e-4)
    assert out["drift_at_ua"] == pytest.approx(tp.SWEEP_UA[7], rel=1e-5)


@pytest.mark.parametrize("low, high", [(2, 12), (12, 2)])
def test_largest_drift_wins_in_either_order(low, high):
    f_cold = [0.2e6 * i for i in tp.SWEEP_UA]
    f_hot = list(f_cold)
    f_hot[low] = f_cold[low] * 0.95                    # 5 %, hot below cold
    f_hot[high] = f_cold[high] * 1.08                  # 8 %, hot above cold
    out = tp.figures(f_cold, f_hot)
    assert out["drift_pct"] == pytest.approx(8.0)
    assert out["drift_at_ua"] == tp.SWEEP_UA[high]
    f_hot[high] = f_cold[high] * 0.92                  # the same size below
    assert tp.figures(f_cold, f_hot)["drift_pct"] == pytest.approx(8.0)


def test_figures_print_f_at_both_temperatures(tmp_path):
    write_run(tmp_path, {0: 0.9})
    out = figures(run(tmp_path))
    assert list(out)[:2] == ["drift_pct", "drift_at_ua"]
    assert len(out) == 2 + 2 * 16
    assert out["cold_fmhz_20"] == pytest.approx(4.0, rel=1e-5)
    assert out["hot_fmhz_0p5"] == pytest.approx(0.09, rel=1e-5)


def test_seven_crossings_at_125_c_fail_eight_pass(tmp_path):
    write_run(tmp_path)
    write_point(tmp_path, 125, 4, 0.2e6 * tp.SWEEP_UA[4], periods=8)
    assert run(tmp_path).returncode == 0
    write_point(tmp_path, 125, 4, 0.2e6 * tp.SWEEP_UA[4], periods=7)
    r = run(tmp_path)
    assert r.returncode != 0 and r.stdout == ""
    assert "stopped" in r.stderr and "125 C" in r.stderr


def test_point_current_just_inside_and_past_its_tolerance(tmp_path):
    write_run(tmp_path)
    i = tp.SWEEP_UA[9]
    write_point(tmp_path, -40, 9, 0.2e6 * i, i_ua=i * 1.0009)
    assert run(tmp_path).returncode == 0
    write_point(tmp_path, -40, 9, 0.2e6 * i, i_ua=i * 1.0011)
    r = run(tmp_path)
    assert r.returncode != 0 and "temp_-40_pt9" in r.stderr


def test_missing_garbled_and_no_supply_fail(tmp_path):
    write_run(tmp_path)
    assert run(tmp_path, vdd=None).returncode != 0
    assert run(tmp_path, vdd="five").returncode != 0

    (tmp_path / tp.point_file(125, 15)).write_text(" 0.0 2.5 -2e-05\n 1e-9 2.6?? -2e-05\n")
    r = run(tmp_path)
    assert r.returncode != 0 and r.stdout == "" and "temp_125_pt15" in r.stderr

    (tmp_path / tp.point_file(125, 15)).unlink()
    r = run(tmp_path)
    assert r.returncode != 0 and r.stdout == "" and "missing" in r.stderr


def test_unequal_point_counts_fail():
    with pytest.raises(tp.BenchError):
        tp.figures([1e6] * 16, [1e6] * 15)
