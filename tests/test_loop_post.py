"""benches/loop_post.py on ideal loop gains whose figures follow in closed form
(the review table, R4; Oscillators and PLLs slides, "Ring oscillators")."""
import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from wrdata import write

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "loop_post.py"
_spec = importlib.util.spec_from_file_location("loop_post", SCRIPT)
lp = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(lp)

F0 = 1e6  # Hz, the pole of each ideal stage


def chain(a0, n, shift_deg=0.0, per_decade=40):
    """f, abs T, phase (degrees, -180..180 as ngspice gives it) of
    T = -(a0/(1+s/w0))^n, turned by shift_deg, from F0/1e4 to F0*1e4."""
    f = F0 * np.logspace(-4, 4, 8 * per_decade + 1)
    t = -(a0 / (1 + 1j * f / F0)) ** n * np.exp(1j * math.radians(shift_deg))
    return f, np.abs(t), np.degrees(np.angle(t))


# the deck's DC lines as ngspice echoes them (tt_3v0_cold, 5 uA, signoff sim of 2026-12-25)
GOOD_OP = {"seed": 1.41519, "fbi": 1.41519, "fbo": 1.41519, "gap": 0.0,
           "iin_v": 1.06632, "iin_a": 4.16334e-17, "pbias_v": 1.66111, "pbias_a": -1.38778e-17}


def op_lines(i_ua, pt):
    return (f"loop seed at {i_ua:g} uA: V* {pt['seed']:g} V\n"
            f"loop op at {i_ua:g} uA: fbi {pt['fbi']:g} V fbo {pt['fbo']:g} V fbo - fbi {pt['gap']:g} V\n"
            f"loop holds at {i_ua:g} uA: iin {pt['iin_v']:g} V with {pt['iin_a']:g} A\n"
            f"loop holds at {i_ua:g} uA: pbias {pt['pbias_v']:g} V with {pt['pbias_a']:g} A\n")


def write_log(d, change=None, at=5.0):
    """run.log with GOOD_OP at every current, and change applied at I_in = at."""
    text = "Circuit: * run at tt, 3 V, -40 C\n"
    for _, i_ua, _ in lp.CURRENTS:
        pt = dict(GOOD_OP, **(change or {})) if i_ua == at else GOOD_OP
        text += op_lines(i_ua, pt) + "No. of Data Rows : 161\n"
    (Path(d) / lp.RUN_LOG).write_text(text)


def write_all(d, gains):
    """One file a current, three single-pole stages of gain 2 scaled by gains,
    and the deck's log with a solved DC point."""
    for (_, _, name), g in zip(lp.CURRENTS, gains):
        f, m, p = chain(2.0, 3)
        write(Path(d) / name, f, m * g, p)
    write_log(d)


def run(d):
    env = dict(os.environ, SIGNOFF_DIR=str(d))
    return subprocess.run([sys.executable, str(SCRIPT)], env=env,
                          capture_output=True, text=True, timeout=60)


def test_three_stages_of_gain_2_give_1_at_sqrt3_w0():
    fx, gx = lp.crossing(*chain(2.0, 3))
    assert gx == pytest.approx(1.0, rel=0.01)
    assert fx == pytest.approx(math.sqrt(3) * F0, rel=0.01)


def test_five_stages_of_gain_1p2_give_0p86_at_tan36_w0():
    fx, gx = lp.crossing(*chain(1.2, 5))
    assert gx == pytest.approx(1.2 ** 5 * math.cos(math.radians(36)) ** 5, rel=0.01)
    assert gx == pytest.approx(0.862, rel=0.01)
    assert fx == pytest.approx(math.tan(math.radians(36)) * F0, rel=0.01)


def test_dc_phase_off_by_1p5_degree_fails():
    with pytest.raises(lp.LoopError, match="from 180"):
        lp.crossing(*chain(2.0, 3, shift_deg=1.5))


def test_dc_phase_off_by_0p5_degree_passes():
    _, gx = lp.crossing(*chain(2.0, 3, shift_deg=-0.5))
    assert gx == pytest.approx(1.0, rel=0.02)


@pytest.mark.parametrize("gains", [(1.0, 2.0, 3.0), (3.0, 2.0, 1.0)])
def test_least_of_the_three_currents(tmp_path, gains):
    write_all(tmp_path, gains)
    figs = lp.figures(tmp_path)
    assert figs["gain_180"] == pytest.approx(1.0, rel=0.01)
    for (tag, _, _), g in zip(lp.CURRENTS, gains):
        assert figs[f"gain_180_{tag}ua"] == pytest.approx(g, rel=0.01)
        assert figs[f"fosc_{tag}ua_mhz"] == pytest.approx(math.sqrt(3), rel=0.01)
    out = run(tmp_path)
    assert out.returncode == 0, out.stderr
    lines = out.stdout.splitlines()
    assert len(lines) == 7 and sum(ln.startswith("gain_180 = ") for ln in lines) == 1
    assert float(lines[0].split("=")[1]) == pytest.approx(1.0, rel=0.01)


def test_missing_file_exits_nonzero(tmp_path):
    write_all(tmp_path, (1, 1, 1))
    (tmp_path / lp.CURRENTS[1][2]).unlink()
    out = run(tmp_path)
    assert out.returncode != 0 and "missing" in out.stderr


def test_garbled_file_exits_nonzero(tmp_path):
    write_all(tmp_path, (1, 1, 1))
    path = tmp_path / lp.CURRENTS[2][2]
    path.write_text(path.read_text()[:500] + "\n 1.0e6 nan% garbage\n")
    out = run(tmp_path)
    assert out.returncode != 0 and lp.CURRENTS[2][2] in out.stderr


def test_sweep_that_never_reaches_0_degrees_exits_nonzero(tmp_path):
    write_all(tmp_path, (1, 1, 1))
    f, m, p = chain(10.0, 1)  # one pole: 180 down to 90 degrees only
    write(tmp_path / lp.CURRENTS[0][2], f, m, p)
    out = run(tmp_path)
    assert out.returncode != 0 and "never reaches 0" in out.stderr


def test_phase_rising_through_360_is_not_the_crossing():
    # three right-half-plane poles lead the phase through 360 degrees first;
    # the figure is taken where the phase later falls through 0
    f = F0 * np.logspace(-6, 4, 401)
    x = f / F0
    t = -1e6 / ((1 - 1j * x / 0.01) ** 3 * (1 + 1j * x) ** 6)
    u = 180 + np.degrees(3 * np.arctan(x / 0.01) - 6 * np.arctan(x))
    assert u.max() > 360
    k = int(np.nonzero(u <= 0)[0][0])
    fx, gx = lp.crossing(f, np.abs(t), np.degrees(np.angle(t)))
    assert f[k - 1] < fx <= f[k]
    assert gx == pytest.approx(np.abs(t[k]), rel=0.2)


@pytest.mark.parametrize("factor,ok", [(9.0, True), (11.0, False), (1 / 11.0, False)])
def test_step_of_abs_t_before_the_crossing(factor, ok):
    """A solve that went wrong shows as a jump of abs(T); past 10 times a point it is refused."""
    f, m, p = chain(2.0, 3)
    m = m.copy()
    m[40:] *= factor                   # one jump, well below the crossing at sqrt(3) F0
    if ok:
        fx, _ = lp.crossing(f, m, p)
        assert fx == pytest.approx(math.sqrt(3) * F0, rel=0.01)
    else:
        with pytest.raises(lp.LoopError, match="not solved"):
            lp.crossing(f, m, p)


def test_step_of_abs_t_after_the_crossing_is_not_judged():
    f, m, p = chain(2.0, 3)
    m = m.copy()
    k = int(np.searchsorted(f, 10 * F0))
    m[k:] *= 1e6
    fx, gx = lp.crossing(f, m, p)
    assert gx == pytest.approx(1.0, rel=0.02)


def test_fifteen_stages_cross_at_tan12_w0():
    """The shaper ring's 15 inversions as 15 ideal poles: each turns 12 degrees
    at tan(12 deg) w0, where abs(T) = (a0 cos 12 deg)^15 (11.1 for a0 = 1.2)."""
    f, m, p = chain(1.2, 15)
    fx, gx = lp.crossing(f, m, p)
    assert fx == pytest.approx(math.tan(math.radians(12)) * F0, rel=0.01)
    assert gx == pytest.approx((1.2 * math.cos(math.radians(12))) ** 15, rel=0.01)
    assert gx == pytest.approx(11.07, rel=0.01)


@pytest.mark.parametrize("change,ok", [
    ({"gap": 0.9e-6}, True), ({"gap": 1.1e-6}, False), ({"gap": -1.1e-6}, False),
    ({"fbi": 1.41519 + 0.00009, "fbo": 1.41519 + 0.00009}, True),
    ({"fbi": 1.41519 + 0.00011, "fbo": 1.41519 + 0.00011}, False),
    ({"fbi": 1.41519 - 0.00011, "fbo": 1.41519 - 0.00011}, False),
    ({"fbi": 1.41519 + 0.00066, "fbo": 1.41519 + 0.00066}, False),
    ({"iin_a": 0.9e-9}, True), ({"iin_a": 1.1e-9}, False), ({"iin_a": -1.1e-9}, False),
    ({"pbias_a": -0.9e-9}, True), ({"pbias_a": 1.1e-9}, False), ({"pbias_a": -1.1e-9}, False),
])
def test_dc_point_limits(tmp_path, change, ok):
    write_log(tmp_path, change)
    if ok:
        lp.check_op(tmp_path)
    else:
        with pytest.raises(lp.LoopError, match="DC point at 5 uA"):
            lp.check_op(tmp_path)


def test_unsolved_dc_point_fails_the_script(tmp_path):
    """ss_3v0_cold, 0.5 uA, with the chain closed through a slow filter: the
    transient op stopped with FBI at 0.45 V and FBO at 3.0 V, and its sweep
    read a gain of 4e-35 that the sweep's own guards let through."""
    write_all(tmp_path, (1, 1, 1))
    write_log(tmp_path, {"fbi": 0.454656, "fbo": 2.99669, "gap": 2.54204,
                         "iin_a": 8.34211e-08, "pbias_a": 1.70437e-07}, at=0.5)
    out = run(tmp_path)
    assert out.returncode != 0 and "not closed at DC" in out.stderr


def test_missing_log_fails(tmp_path):
    write_all(tmp_path, (1, 1, 1))
    (tmp_path / lp.RUN_LOG).unlink()
    out = run(tmp_path)
    assert out.returncode != 0 and "run.log: missing" in out.stderr


@pytest.mark.parametrize("drop", ["loop seed at 20", "loop op at 0.5", "loop holds at 5 uA: pbias"])
def test_missing_dc_line_fails(tmp_path, drop):
    write_log(tmp_path)
    path = tmp_path / lp.RUN_LOG
    path.write_text("".join(ln + "\n" for ln in path.read_text().splitlines()
                            if not ln.startswith(drop)))
    with pytest.raises(lp.LoopError, match="no "):
        lp.check_op(tmp_path)


@pytest.mark.parametrize("bad", ["loop op at 5 uA: fbi 1.41519 V fbo nan V fbo - fbi 0 V",
                                 "loop holds at 5 uA: iin 1.06632 V with 4.2E-17A",
                                 "loop seed at 5 uA: V* 1.415.19 V"])
def test_garbled_dc_line_fails(tmp_path, bad):
    write_log(tmp_path)
    path = tmp_path / lp.RUN_LOG
    path.write_text(path.read_text() + bad + "\n")
    with pytest.raises(lp.LoopError, match="cannot read"):
        lp.check_op(tmp_path)


def test_dc_line_twice_fails(tmp_path):
    write_log(tmp_path)
    path = tmp_path / lp.RUN_LOG
    path.write_text(path.read_text() + op_lines(20.0, GOOD_OP))
    with pytest.raises(lp.LoopError, match="two values"):
        lp.check_op(tmp_path)


@pytest.mark.parametrize("line", ["Note: Transient op started",
                                  "Note: Transient op finished successfully",
                                  "Error: Transient op failed, timestep too small",
                                  "Note: transient op sta"])
def test_transient_fallback_fails(tmp_path, line):
    write_all(tmp_path, (1, 1, 1))
    path = tmp_path / lp.RUN_LOG
    text = path.read_text().splitlines(keepends=True)
    path.write_text("".join(text[:1] + [line + "\n"] + text[1:]))
    with pytest.raises(lp.LoopError, match="transient fallback"):
        lp.check_op(tmp_path)
    out = run(tmp_path)
    assert out.returncode != 0 and "line 2" in out.stderr


def test_gmin_and_source_stepping_pass(tmp_path):
    """The aids before the fallback are not refused."""
    write_log(tmp_path)
    path = tmp_path / lp.RUN_LOG
    path.write_text("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                    "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
                    "Note: Starting source stepping\nNote: Source stepping completed\n"
                    + path.read_text())
    lp.check_op(tmp_path)
