"""benches/noise_post.py: density at the ring frequency, white band and hand ratios, on
sweeps written here."""
import sys
from pathlib import Path

import numpy as np
import pytest

from jujgen.analysis import noise
from tests.wrdata import run_post

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import noise_post  # noqa: E402

F = 10 ** np.arange(1, 9.01, 0.1)


def point_line(i_ua, i_s, gin, gpd, fring, iq=None):
    iq = i_s if iq is None else iq
    return (f"noise_point {i_ua:g} uA: vstar 3.1 is {i_s:.6g} iq {iq:.6g} gin {gin:.6g} "
            f"gpd {gpd:.6g} fring {fring:.6g}")


def write_run(folder, own=8.4e-26, live=5.2e-25, lines=None, skip=(), corner_hz=None):
    """Flat densities, or with a 1/f rise below corner_hz for the live one."""
    folder = Path(folder)
    for i_ua in noise_post.POINTS_UA:
        if i_ua in skip:
            continue
        s_live = live * np.ones_like(F)
        if corner_hz:
            s_live = live * (1 + corner_hz / F)
        rows = np.column_stack([F, s_live, own * np.ones_like(F)])
        with open(folder / noise_post.point_file(i_ua), "w") as fh:
            fh.write(" frequency       s_live          s_own          \n")
            np.savetxt(fh, rows)
    if lines is None:
        lines = [point_line(i, i * 0.26e-6, i * 1e-5, i * 2.2e-6, i * 1.6e5) for i in noise_post.POINTS_UA]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def run(folder, temp="-40"):
    return run_post(BENCHES / "noise_post.py", folder, "5", {"SIGNOFF_TEMP": temp})


def figures_of(stdout):
    return {k.strip(): float(v) for k, v in (line.split("=") for line in stdout.splitlines())}


def test_hand_ratios_against_a_hand_calculation(tmp_path):
    write_run(tmp_path)
    r = run(tmp_path)
    assert r.returncode == 0, r.stderr
    f = figures_of(r.stdout)
    # 5 uA: I_s 1.3 uA, g_pd 11 uS, so V_ov,p = 2 * 1.3 / 11 = 0.23636 V and
    # F_p = (8/3) 20.09 mV / 0.23636 V = 0.22667; 2 q I_s F_p = 9.443e-26
    assert f["vov_p_5"] == pytest.approx(0.236364, rel=1e-5)
    assert f["hand_own_5"] == pytest.approx(8.4e-26 / 9.4427e-26, rel=1e-3)
    # g_in 50 uS at 5 uA: V_ov,n = 0.2 V, F_n = 0.26787; the live hand sum
    # 2 q I_s (2 F_p + 1.25 F_n) = 2 q 1.3e-6 (0.45334 + 0.33484) = 3.2829e-25
    assert f["vov_n_5"] == pytest.approx(0.2, rel=1e-6)
    assert f["hand_live_5"] == pytest.approx(5.2e-25 / 3.2829e-25, rel=1e-3)
    assert f["si_pa2_5"] == pytest.approx(0.52)
    assert f["si_own_pa2_5"] == pytest.approx(0.084)
    # flat: white over the whole sweep
    assert f["own_flo_khz_5"] == pytest.approx(0.01) and f["own_fhi_khz_5"] == pytest.approx(1e6)


def test_white_band_of_a_flicker_corner():
    s = 1.0 * (1 + 1e4 / F)
    f_lo, f_hi = noise_post.white_band(F, s, 8e5)
    # 1 + 1e4 / f is 25 % above its value at 8e5 Hz (1.0125) at f = 3.9e4 Hz
    assert 2.5e4 < f_lo < 4e4
    assert f_hi == F[-1]


def test_white_band_just_past_its_tolerance():
    s = np.ones_like(F)
    k = np.argmin(abs(F - 1e7))
    s[k] = 1.251
    assert noise_post.white_band(F, s, 1e5)[1] == pytest.approx(F[k])
    s[k] = 1.249
    assert noise_post.white_band(F, s, 1e5)[1] == F[-1]
    s[k] = 0.749
    assert noise_post.white_band(F, s, 1e5)[1] == pytest.approx(F[k])


def test_one_sided_slip_moves_the_hand_ratio_by_two(tmp_path):
    write_run(tmp_path, own=2 * 8.4e-26)
    f = figures_of(run(tmp_path).stdout)
    assert f["hand_own_5"] == pytest.approx(2 * 8.4e-26 / 9.4427e-26, rel=1e-3)


def test_fring_outside_the_sweep_fails(tmp_path):
    lines = [point_line(i, i * 0.26e-6, i * 1e-5, i * 2.2e-6, 2e9) for i in noise_post.POINTS_UA]
    write_run(tmp_path, lines=lines)
    r = run(tmp_path)
    assert r.returncode == 1 and "outside the sweep" in r.stderr


def test_unequal_stage_currents_fail(tmp_path):
    lines = [point_line(i, i * 0.26e-6, i * 1e-5, i * 2.2e-6, i * 1.6e5, iq=i * 0.27e-6)
             for i in noise_post.POINTS_UA]
    write_run(tmp_path, lines=lines)
    r = run(tmp_path)
    assert r.returncode == 1 and "two stages carry" in r.stderr


def test_missing_sweep_fails(tmp_path):
    write_run(tmp_path, skip=(20.0,))
    r = run(tmp_path)
    assert r.returncode == 1 and "missing" in r.stderr


def test_missing_temperature_fails(tmp_path):
    write_run(tmp_path)
    r = run_post(BENCHES / "noise_post.py", tmp_path, "5")
    assert r.returncode == 1 and "SIGNOFF_TEMP" in r.stderr


def test_garbled_sweep_fails(tmp_path):
    write_run(tmp_path)
    p = tmp_path / noise_post.point_file(5.0)
    p.write_text(p.read_text() + "1e9 2e-25\n")
    r = run(tmp_path)
    assert r.returncode == 1 and "columns" in r.stderr


def test_negative_density_fails(tmp_path):
    # the kit's trap: a fully-on nfet in the path reads negative thermal noise
    write_run(tmp_path, own=-1e-26)
    r = run(tmp_path)
    assert r.returncode == 1 and "above 0" in r.stderr


@pytest.mark.parametrize("drop, says", [
    (20.0, "no noise_point line at 20 uA"),
])
def test_missing_point_line_fails(tmp_path, drop, says):
    lines = [point_line(i, i * 0.26e-6, i * 1e-5, i * 2.2e-6, i * 1.6e5)
             for i in noise_post.POINTS_UA if i != drop]
    write_run(tmp_path, lines=lines)
    r = run(tmp_path)
    assert r.returncode == 1 and says in r.stderr


def test_point_line_without_a_key_fails(tmp_path):
    lines = [point_line(i, i * 0.26e-6, i * 1e-5, i * 2.2e-6, i * 1.6e5).replace(" gpd", " gxd")
             for i in noise_post.POINTS_UA]
    write_run(tmp_path, lines=lines)
    r = run(tmp_path)
    assert r.returncode == 1 and "has no gpd" in r.stderr


def test_hand_formula_in_the_module():
    # the figures above rest on these
    assert noise.excess_factor(0.236364, -40) == pytest.approx(0.22667, rel=1e-4)
    assert noise.excess_factor(0.2, -40) == pytest.approx(0.26787, rel=1e-4)


@pytest.mark.parametrize("rows, says", [
    ("1 1e-25 1e-26\n10 1e-25 1e-26\n5 1e-25 1e-26\n", "does not rise"),
    ("1 1e-25 1e-26\n10 1e-25 1e-26\n", "2 data rows"),
    ("1 1e-25 1e-26\n10 nan 1e-26\n100 1e-25 1e-26\n", "finite"),
])
def test_read_spectrum_garbled(tmp_path, rows, says):
    p = tmp_path / "s.txt"
    p.write_text(rows)
    with pytest.raises(noise_post.BenchError, match=says):
        noise_post.read_spectrum(p)


def test_temperature_not_a_number_fails(tmp_path):
    write_run(tmp_path)
    for bad in ("nan", "cold"):
        r = run(tmp_path, temp=bad)
        assert r.returncode == 1 and "SIGNOFF_TEMP" in r.stderr


def test_duplicate_point_line_fails(tmp_path):
    lines = [point_line(i, i * 0.26e-6, i * 1e-5, i * 2.2e-6, i * 1.6e5) for i in noise_post.POINTS_UA]
    write_run(tmp_path, lines=lines + lines[:1])
    r = run(tmp_path)
    assert r.returncode == 1 and "two noise_point lines" in r.stderr


@pytest.mark.parametrize("iq_factor, ok", [(1.0009, True), (1.0011, False), (0.9989, False)])
def test_stage_currents_just_past_their_tolerance(tmp_path, iq_factor, ok):
    lines = [point_line(i, i * 0.26e-6, i * 1e-5, i * 2.2e-6, i * 1.6e5, iq=i * 0.26e-6 * iq_factor)
             for i in noise_post.POINTS_UA]
    write_run(tmp_path, lines=lines)
    r = run(tmp_path)
    assert (r.returncode == 0) == ok, r.stderr
