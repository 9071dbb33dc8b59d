"""The startup post script: least swing of the two currents; missing or
garbled files fail."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import startup_post  # noqa: E402

VDD = 5.0


def wave(amp, f=1e6, periods=20, n=4000):
    """A sine about VDD/2 of peak-to-peak 2 * amp volts."""
    t = np.linspace(0, periods / f, n)
    return t, VDD / 2 + amp * np.sin(2 * np.pi * f * t)


@pytest.mark.parametrize("amps", [(2.5, 2.0), (2.0, 2.5)])
def test_least_swing_either_order(amps):
    pts = [wave(a) for a in amps]
    # the least: 2 * 2.0 V of 5 V = 80 %
    assert startup_post.swing_pct(pts, VDD) == pytest.approx(80.0, abs=0.2)


def test_stopped_point_gives_zero():
    t = np.linspace(0, 20e-6, 4000)
    stopped = (t, np.full_like(t, 4.9))
    assert startup_post.swing_pct([wave(2.5), stopped], VDD) == 0.0


def write(d, k, t, v, i_ua):
    np.savetxt(d / startup_post.point_file(k), np.column_stack([t, v, np.full_like(t, -i_ua * 1e-6)]))


def run(d, vdd="5.0"):
    env = dict(os.environ, SIGNOFF_DIR=str(d), SIGNOFF_VDD=vdd)
    return subprocess.run([sys.executable, str(BENCHES / "startup_post.py")], env=env,
                          capture_output=True, text=True)


def test_script_prints_figure(tmp_path):
    for k, i in enumerate(startup_post.POINTS_UA):
        write(tmp_path, k, *wave(2.5), i)
    r = run(tmp_path)
    assert r.returncode == 0, r.stderr
    name, value = r.stdout.split("=")
    assert name.strip() == "swing_pct"
    assert float(value) == pytest.approx(100.0, abs=0.2)


def test_missing_file_fails(tmp_path):
    write(tmp_path, 0, *wave(2.5), 0.5)
    r = run(tmp_path)
    assert r.returncode != 0 and "missing" in r.stderr and r.stdout == ""


def test_garbled_file_fails(tmp_path):
    write(tmp_path, 0, *wave(2.5), 0.5)
    (tmp_path / startup_post.point_file(1)).write_text("0 1 2\nnot a number\n")
    r = run(tmp_path)
    assert r.returncode != 0 and r.stdout == ""


def test_missing_vdd_fails(tmp_path):
    for k, i in enumerate(startup_post.POINTS_UA):
        write(tmp_path, k, *wave(2.5), i)
    r = run(tmp_path, vdd="")
    assert r.returncode != 0 and r.stdout == ""
