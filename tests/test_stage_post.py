"""benches/stage_post.py on ideal single-pole stages, whose H^5 crossing follows in closed form."""
import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from wrdata import write

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "stage_post.py"
_spec = importlib.util.spec_from_file_location("stage_post", SCRIPT)
sp = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(sp)

F0 = 1e6  # Hz, the pole of the ideal stage
TAN36 = math.tan(math.radians(36))
COS36 = math.cos(math.radians(36))


def stage(a0, shift_deg=0.0, per_decade=40, top=F0 * 1e4):
    """f, abs H, phase (degrees, -180..180 as ngspice gives it) of
    H = -a0/(1+s/w0), turned by shift_deg, from F0/1e4 up to top."""
    decades = math.log10(top / (F0 / 1e4))
    f = (F0 / 1e4) * np.logspace(0, decades, int(round(decades * per_decade)) + 1)
    h = -a0 / (1 + 1j * f / F0) * np.exp(1j * math.radians(shift_deg))
    return f, np.abs(h), np.degrees(np.angle(h))


def write_all(d, gains):
    """One file a current, single-pole stages of DC gain a0 each."""
    for (_, _, name), a0 in zip(sp.CURRENTS, gains):
        write(Path(d) / name, *stage(a0))


def run(d):
    env = dict(os.environ, SIGNOFF_DIR=str(d))
    return subprocess.run([sys.executable, str(SCRIPT)], env=env,
                          capture_output=True, text=True, timeout=60)


def test_file_names_follow_the_deck():
    assert [name for _, _, name in sp.CURRENTS] == \
        ["stage_0.5ua.txt", "stage_5ua.txt", "stage_20ua.txt"]


# hand calculation: each stage turns 36 degrees at tan(36 deg) w0, where
# abs H = A cos(36 deg), so abs H^5 = (A cos 36 deg)^5
@pytest.mark.parametrize("a0", [1.3, 10.0, 5e4])
def test_single_pole_stage_crosses_at_tan36_w0(a0):
    fx, gx = sp.crossing5(*stage(a0))
    assert fx == pytest.approx(TAN36 * F0, rel=0.01)
    assert gx == pytest.approx((a0 * COS36) ** 5, rel=0.01)


def test_gain_1p2_gives_0p862():
    _, gx = sp.crossing5(*stage(1.2))
    assert gx == pytest.approx(0.862, rel=0.01)


# the DC limit: loop_post's 1 degree on H^5 is 0.2 degree on the stage
def test_stage_dc_phase_off_by_0p19_degree_passes():
    fx, _ = sp.crossing5(*stage(2.0, shift_deg=0.19))
    assert fx == pytest.approx(TAN36 * F0, rel=0.02)


@pytest.mark.parametrize("shift", [0.21, -0.21])
def test_stage_dc_phase_off_by_0p21_degree_fails(shift):
    with pytest.raises(sp.LoopError, match="from 180"):
        sp.crossing5(*stage(2.0, shift_deg=shift))


def test_stage_that_does_not_invert_fails():
    f, m, p = stage(2.0, shift_deg=180.0)
    with pytest.raises(sp.LoopError, match="from 180"):
        sp.crossing5(f, m, p)


# the step limit: 90 degrees of H^5 is 18 degrees of the stage
def ramp(step_deg, points=12):
    f = np.logspace(3, 3 + (points - 1) / 40, points)
    u = 180.0 - step_deg * np.arange(points)
    return f, np.full(points, 3.0), (u + 180.0) % 360.0 - 180.0


def test_stage_step_of_17p5_degrees_passes():
    f, m, p = ramp(17.5)
    fx, gx = sp.crossing5(f, m, p)
    assert f[2] < fx < f[3]
    assert gx == pytest.approx(3.0 ** 5, rel=1e-9)


def test_stage_step_of_18p5_degrees_fails():
    with pytest.raises(sp.LoopError, match="too coarse"):
        sp.crossing5(*ramp(18.5))


def test_stage_step_of_70_degrees_is_not_folded_back():
    # 350 degrees of H^5 would unwrap to -10 without the check
    with pytest.raises(sp.LoopError, match="too coarse"):
        sp.crossing5(*ramp(70.0))


# the sweep's top: tan(36 deg) f0 = 0.7265 f0
def test_crossing_just_inside_the_sweep_passes():
    fx, _ = sp.crossing5(*stage(2.0, top=0.74 * F0))
    assert fx == pytest.approx(TAN36 * F0, rel=0.01)


def test_crossing_just_past_the_sweep_fails():
    with pytest.raises(sp.LoopError, match="never reaches 0"):
        sp.crossing5(*stage(2.0, top=0.71 * F0))


@pytest.mark.parametrize("gains", [(2.0, 3.0, 4.0), (4.0, 3.0, 2.0)])
def test_least_of_the_three_currents(tmp_path, gains):
    write_all(tmp_path, gains)
    figs = sp.figures(tmp_path)
    assert figs["gain5_180"] == pytest.approx((2.0 * COS36) ** 5, rel=0.01)
    for (tag, _, _), a0 in zip(sp.CURRENTS, gains):
        assert figs[f"gain5_180_{tag}ua"] == pytest.approx((a0 * COS36) ** 5, rel=0.01)
        assert figs[f"fosc5_{tag}ua_mhz"] == pytest.approx(TAN36, rel=0.01)
    out = run(tmp_path)
    assert out.returncode == 0, out.stderr
    lines = out.stdout.splitlines()
    assert len(lines) == 7 and sum(ln.startswith("gain5_180 = ") for ln in lines) == 1
    assert float(lines[0].split("=")[1]) == pytest.approx((2.0 * COS36) ** 5, rel=0.01)


def test_missing_file_exits_nonzero(tmp_path):
    write_all(tmp_path, (2, 2, 2))
    (tmp_path / sp.CURRENTS[1][2]).unlink()
    out = run(tmp_path)
    assert out.returncode == 1 and "missing" in out.stderr
    assert "gain5_180 =" not in out.stdout


def test_garbled_file_exits_nonzero(tmp_path):
    write_all(tmp_path, (2, 2, 2))
    path = tmp_path / sp.CURRENTS[2][2]
    path.write_text(path.read_text()[:500] + "\n 1.0e6 nan% garbage\n")
    out = run(tmp_path)
    assert out.returncode == 1 and sp.CURRENTS[2][2] in out.stderr
    assert "gain5_180 =" not in out.stdout


def test_wrong_header_exits_nonzero(tmp_path):
    write_all(tmp_path, (2, 2, 2))
    path = tmp_path / sp.CURRENTS[0][2]
    path.write_text(path.read_text().replace("mag", "gain", 1))
    out = run(tmp_path)
    assert out.returncode == 1 and "header" in out.stderr


def test_undecidable_sweep_exits_nonzero(tmp_path):
    write_all(tmp_path, (2, 2, 2))
    write(tmp_path / sp.CURRENTS[0][2], *stage(2.0, top=0.5 * F0))
    out = run(tmp_path)
    assert out.returncode == 1 and "never reaches 0" in out.stderr
