"""benches/jitter_post.py: the period jitter, its floor and the sizing check, on waveforms
written here with known periods."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from jujgen.analysis import noise
from tests.wrdata import run_post

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import jitter_post  # noqa: E402

VDD = 5.0
N = jitter_post.FIRST_RISE + jitter_post.PERIODS + 3


def wave(periods, vdd=VDD, edge=1e-10):
    """(t, v): a square wave whose rising edges at VDD / 2 are periods apart."""
    t0 = 0.3 * periods[0]
    rises = t0 + np.concatenate([[0], np.cumsum(periods)])
    t, v = [0.0], [0.0]
    for k, r in enumerate(rises[:-1]):
        fall = r + (rises[k + 1] - r) / 2
        t += [r - edge, r + edge, fall - edge, fall + edge]
        v += [0.0, vdd, vdd, 0.0]
    return np.array(t), np.array(v)


def alternating(p0, a, n=N):
    """Periods p0 (1 +- a): over the 200 measured ones, 100 a sqrt(200 / 199) %."""
    return p0 * (1 + a * (-1.0) ** np.arange(n))


def rms_of(a):
    return 100 * a * math.sqrt(200 / 199)


VOV_P = 0.24
HAND_OWN = 0.9


def own_density(i_s, tc=-40, ratio=HAND_OWN):
    """The quiet density at ratio times 2 q I_s F_p, V_ov,p = VOV_P."""
    return ratio * noise.branch_density(i_s, VOV_P, tc)


def point_line(i_ua, tper, s_p=5e-25, gin=5e-5, i_s=None, tc=-40, s_own=None, **over):
    """A jitter_point line as the deck would print it, sized by jujgen.analysis.noise."""
    i_s = i_ua * 0.26e-6 if i_s is None else i_s
    s_own = own_density(i_s, tc) if s_own is None else s_own
    s_n = noise.nfet_density(i_s, noise.overdrive_from_gm(i_ua * 1e-6, gin), tc)
    branch, s_i = noise.sizing(s_p, s_n)
    nt = noise.noise_step(tper)
    v = dict(s_p=s_p, s_own=s_own, s_n=s_n, branch=1 if branch == "pfet" else 0, **{"is": i_s},
             gin=gin, gpd=2 * i_s / VOV_P, tc=tc, fring=1 / tper, tper=tper, nt=nt,
             na=noise.amplitude(s_i, nt), rms=0.03)
    v.update(over)
    return f"jitter_point {i_ua:g} uA: " + " ".join(f"{k} {x:.6g}" for k, x in v.items())


def write_spectrum(path, fring, live, own):
    f = fring * 10 ** (np.arange(61) / 10 - 3)
    with open(path, "w") as fh:
        fh.write(" frequency       s_live          s_own          \n")
        np.savetxt(fh, np.column_stack([f, live * np.ones_like(f), own * np.ones_like(f)]))


TPER = {0.5: 13.6e-6, 5.0: 1.46e-6, 20.0: 0.36e-6}


def write_run(folder, a_by_current, a_floor, floor_ua, lines=None, skip=(), live=5e-25):
    folder = Path(folder)
    for i_ua in a_by_current:
        write_spectrum(folder / jitter_post.noise_file(i_ua), 1 / TPER[i_ua], live,
                       own_density(float("%.6g" % (i_ua * 0.26e-6))))
    for i_ua, a in a_by_current.items():
        if i_ua in skip:
            continue
        t, v = wave(alternating(TPER[i_ua], a))
        np.savetxt(folder / jitter_post.point_file(i_ua), np.column_stack([t, v]))
    if "floor" not in skip:
        t, v = wave(alternating(TPER[floor_ua], a_floor))
        np.savetxt(folder / "jitter_floor.txt", np.column_stack([t, v]))
    if lines is None:
        lines = [point_line(i, TPER[i]) for i in jitter_post.POINTS_UA]
        lines.append(f"jitter_floor at {floor_ua:g} uA")
    (folder / "run.log").write_text("Circuit: jitter\n" + "\n".join(lines) + "\n")


def figures_of(stdout):
    return {k.strip(): float(v) for k, v in (line.split("=") for line in stdout.splitlines())}


def test_figures_and_their_largest(tmp_path):
    write_run(tmp_path, {0.5: 4e-4, 5.0: 3e-4, 20.0: 2e-4}, 1e-4, 0.5)
    r = run_post(BENCHES / "jitter_post.py", tmp_path, "5")
    assert r.returncode == 0, r.stderr
    f = figures_of(r.stdout)
    assert f["rms_pct_0p5"] == pytest.approx(rms_of(4e-4), rel=1e-6)
    assert f["rms_pct_5"] == pytest.approx(rms_of(3e-4), rel=1e-6)
    assert f["rms_pct_20"] == pytest.approx(rms_of(2e-4), rel=1e-6)
    assert f["rms_pct"] == pytest.approx(rms_of(4e-4), rel=1e-6)
    assert f["floor_pct"] == pytest.approx(rms_of(1e-4), rel=1e-6)
    assert f["floor_ratio"] == pytest.approx(0.25, rel=1e-6)


def test_largest_in_the_other_order(tmp_path):
    write_run(tmp_path, {0.5: 2e-4, 5.0: 3e-4, 20.0: 4e-4}, 1e-4, 20.0)
    r = run_post(BENCHES / "jitter_post.py", tmp_path, "5")
    assert r.returncode == 0, r.stderr
    assert figures_of(r.stdout)["rms_pct"] == pytest.approx(rms_of(4e-4), rel=1e-6)


def test_floor_at_another_current_fails(tmp_path):
    write_run(tmp_path, {0.5: 2e-4, 5.0: 3e-4, 20.0: 4e-4}, 1e-4, 0.5)
    r = run_post(BENCHES / "jitter_post.py", tmp_path, "5")
    assert r.returncode == 1
    assert "largest figure is at 20 uA" in r.stderr


def test_floor_just_under_a_third_passes(tmp_path):
    write_run(tmp_path, {0.5: 3e-4, 5.0: 2e-4, 20.0: 1e-4}, 3e-4 / 3 * 0.999, 0.5)
    r = run_post(BENCHES / "jitter_post.py", tmp_path, "5")
    assert r.returncode == 0, r.stderr


def test_floor_just_past_a_third_fails(tmp_path):
    write_run(tmp_path, {0.5: 3e-4, 5.0: 2e-4, 20.0: 1e-4}, 3e-4 / 3 * 1.001, 0.5)
    r = run_post(BENCHES / "jitter_post.py", tmp_path, "5")
    assert r.returncode == 1
    assert "not under a third" in r.stderr


def test_rms_is_of_the_200_periods_from_crossing_6():
    # a long first period (start-up) and a long one after crossing 206 do not count
    p = alternating(1e-6, 1e-4)
    p[0] = 3e-6
    p[jitter_post.FIRST_RISE + jitter_post.PERIODS] = 3e-6
    t, v = wave(p)
    assert jitter_post.rms_pct(t, v, VDD) == pytest.approx(rms_of(1e-4), rel=1e-6)


def test_too_few_crossings_fail():
    t, v = wave(alternating(1e-6, 1e-4, n=jitter_post.FIRST_RISE + jitter_post.PERIODS - 2))
    with pytest.raises(jitter_post.BenchError, match="rising crossings"):
        jitter_post.rms_pct(t, v, VDD)


def test_missing_wave_fails(tmp_path):
    write_run(tmp_path, {0.5: 3e-4, 5.0: 2e-4, 20.0: 1e-4}, 1e-5, 0.5, skip=(5.0,))
    r = run_post(BENCHES / "jitter_post.py", tmp_path, "5")
    assert r.returncode == 1 and "missing" in r.stderr


def test_missing_floor_fails(tmp_path):
    write_run(tmp_path, {0.5: 3e-4, 5.0: 2e-4, 20.0: 1e-4}, 1e-5, 0.5, skip=("floor",))
    r = run_post(BENCHES / "jitter_post.py", tmp_path, "5")
    assert r.returncode == 1 and "jitter_floor.txt: missing" in r.stderr


def test_garbled_wave_fails(tmp_path):
    write_run(tmp_path, {0.5: 3e-4, 5.0: 2e-4, 20.0: 1e-4}, 1e-5, 0.5)
    p = tmp_path / jitter_post.point_file(20.0)
    p.write_text(p.read_text() + "1e-3 nan?\n")
    r = run_post(BENCHES / "jitter_post.py", tmp_path, "5")
    assert r.returncode == 1 and "not numbers" in r.stderr


def test_missing_vdd_fails(tmp_path):
    write_run(tmp_path, {0.5: 3e-4, 5.0: 2e-4, 20.0: 1e-4}, 1e-5, 0.5)
    r = run_post(BENCHES / "jitter_post.py", tmp_path, None)
    assert r.returncode == 1 and "SIGNOFF_VDD" in r.stderr


@pytest.mark.parametrize("lines, says", [
    ([point_line(0.5, TPER[0.5]), point_line(5, TPER[5.0]), "jitter_floor at 0.5 uA"], "no jitter_point line at 20 uA"),
    ([point_line(i, TPER[i]) for i in (0.5, 5, 20)], "0 jitter_floor lines"),
    ([point_line(i, TPER[i]) for i in (0.5, 5, 20)] + ["jitter_floor at 0.5 uA"] * 2, "2 jitter_floor lines"),
    ([point_line(i, TPER[i]) for i in (0.5, 5, 20)] + ["jitter_floor at 7 uA"], "not one of the currents"),
    ([point_line(i, TPER[i]) for i in (0.5, 5, 20)] + ["jitter_floor at some uA"], "not a number"),
    ([point_line(i, TPER[i]).replace(" rms 0.03", "") for i in (0.5, 5, 20)] + ["jitter_floor at 0.5 uA"], "has no rms"),
    ([point_line(i, TPER[i]) for i in (0.5, 5, 20, 5)] + ["jitter_floor at 0.5 uA"], "two jitter_point lines"),
])
def test_garbled_log_fails(tmp_path, lines, says):
    write_run(tmp_path, {0.5: 3e-4, 5.0: 2e-4, 20.0: 1e-4}, 1e-5, 0.5, lines=lines)
    r = run_post(BENCHES / "jitter_post.py", tmp_path, "5")
    assert r.returncode == 1
    assert says in r.stderr


def good_values(i_ua=5.0, **over):
    line = point_line(i_ua, TPER[i_ua], **over)
    return noise.parse_points(line, "jitter_point")[0][1]


def test_sizing_check_passes_the_deck_as_it_should_be():
    assert jitter_post.check_sizing(5.0, good_values())[0] == "pfet"
    # the nfet branch larger: a small pfet density
    assert jitter_post.check_sizing(5.0, good_values(s_p=1e-27))[0] == "nfet"


@pytest.mark.parametrize("key, factor, says", [
    ("na", 2.0, "amplitude"),                 # two-sided against one-sided NT slip
    ("na", math.sqrt(2), "amplitude"),
    ("na", 1.0001, "amplitude"),              # just past the tolerance
    ("nt", 2.0, "noise step"),
    ("s_n", 1.25, "nfet density"),            # the input diode's share left out
])
def test_sizing_check_catches_slips(key, factor, says):
    v = good_values()
    v[key] *= factor
    with pytest.raises(jitter_post.BenchError, match=says):
        jitter_post.check_sizing(5.0, v)


def test_sizing_check_catches_the_wrong_branch():
    v = good_values()
    v["branch"] = 0
    with pytest.raises(jitter_post.BenchError, match="other branch"):
        jitter_post.check_sizing(5.0, v)


def test_hand_figures(tmp_path):
    write_run(tmp_path, {0.5: 4e-4, 5.0: 3e-4, 20.0: 2e-4}, 1e-4, 0.5)
    r = run_post(BENCHES / "jitter_post.py", tmp_path, "5")
    assert r.returncode == 0, r.stderr
    f = figures_of(r.stdout)
    assert f["hand_own_5"] == pytest.approx(HAND_OWN, rel=1e-4)
    # 100 sqrt(S_i / (2 I_s^2 T)) with S_i 5e-25, I_s 1.3 uA, T 1.46 us: 0.031831 %
    assert f["hand_ratio_5"] == pytest.approx(rms_of(3e-4) / 0.031831, rel=1e-4)
    assert f["flo_khz_5"] == pytest.approx(1e-3 / 1.46e-6 / 1e3, rel=1e-4)


@pytest.mark.parametrize("ratio, ok", [(0.699, False), (0.701, True), (1.299, True), (1.301, False)])
def test_hand_own_just_past_each_bound(ratio, ok):
    v = good_values()
    v["s_own"] = own_density(v["is"], ratio=ratio)
    if ok:
        assert jitter_post.hand_own(5.0, v) == pytest.approx(ratio, rel=1e-5)
    else:
        with pytest.raises(jitter_post.BenchError, match="outside 0.7 to 1.3"):
            jitter_post.hand_own(5.0, v)


def test_a_density_slip_in_the_deck_fails(tmp_path):
    # the deck prints twice the live density that its own sweep holds
    lines = [point_line(i, TPER[i], s_p=1e-24 if i == 5.0 else 5e-25) for i in jitter_post.POINTS_UA]
    write_run(tmp_path, {0.5: 4e-4, 5.0: 3e-4, 20.0: 2e-4}, 1e-4, 0.5,
              lines=lines + ["jitter_floor at 0.5 uA"])
    r = run_post(BENCHES / "jitter_post.py", tmp_path, "5")
    assert r.returncode == 1 and "is not its sweep's" in r.stderr


def test_missing_noise_sweep_fails(tmp_path):
    write_run(tmp_path, {0.5: 4e-4, 5.0: 3e-4, 20.0: 2e-4}, 1e-4, 0.5)
    (tmp_path / jitter_post.noise_file(20.0)).unlink()
    r = run_post(BENCHES / "jitter_post.py", tmp_path, "5")
    assert r.returncode == 1 and "missing" in r.stderr


@pytest.mark.parametrize("rows, says", [
    ("0 0\n2e-6 5\n1e-6 0\n", "time goes backwards"),
    ("0 0\n1e-6 inf\n", "not finite"),
    ("0 0\n", "1 data rows"),
    ("0 0 1\n1e-6 5 1\n", "3 columns"),
])
def test_read_wave_garbled(tmp_path, rows, says):
    p = tmp_path / "w.txt"
    p.write_text(rows)
    with pytest.raises(jitter_post.BenchError, match=says):
        jitter_post.read_wave(p)
