"""jujgen.sizing: the ring-oscillator theory, the large-swing prediction, and the parser of
signoff sim's printed lines."""
import cmath
import math

import pytest

from jujgen import sizing

# Captured from `signoff sim signoff/neuron.toml op --schematic --corner tt_5v0_cold
# --at iin_ua=5` (2026-12-25), one line.
OP_LINE = ("op tt_5v0_cold iin_ua=5.0: vtrip_v=3.1368, vns_v=1.6227, vps_v=4.5655, vdd_v=5, vin_v=1.0544, "
           "id_mn1_ua=1.1178, id_mnm_ua=1.1389, id_mpd_ua=1.1466, gm_mn1_us=12.981, gmb_mn1_us=2.847, "
           "gds_mn1_us=0.031864, gm_mp1_us=10.015, gmb_mp1_us=2.7694, gds_mp1_us=0.056161, "
           "gm_mns1_us=11.7, gds_mns1_us=0.015107, gm_mps1_us=9.8926, gds_mps1_us=0.055639, "
           "cg_mn2_ff=4.6215, cg_mp2_ff=7.6428, cd_mn1_ff=0.32771, cd_mp1_ff=0.62986, "
           "cns_ff=3.5378, cps_ff=6.5255, cbuf_ff=6.3555")

# The fi line in the form signoff sim prints (as the op line above), figures as
# benches/fi_post.py names them; the values are made up for the test.
FI_NAMES = [sizing.fi_name(i) for i in sizing.FI_POINTS_UA]
FI_LINE = ("fi tt_5v0_cold: swing_min_pct=99.1, rising_steps=15, lin_dev_pct=2.5, "
           + ", ".join(f"{n}={0.8 * k + 0.4:g}" for k, n in enumerate(FI_NAMES)))
FOOT = "Not a sign-off. Schematic of neuron; runs in build/sizing/tt_5v0_cold/fi/spec"


@pytest.mark.parametrize("n,ratio,a0", [(3, math.sqrt(3), 2.0), (5, math.tan(math.radians(36)), 1.236)])
def test_w_osc_and_a0_min(n, ratio, a0):
    assert sizing.w_osc(n, 1e7) == pytest.approx(ratio * 1e7, rel=1e-12)
    assert sizing.a0_min(n) == pytest.approx(a0, abs=5e-4)


@pytest.mark.parametrize("n", [3, 5])
def test_barkhausen_at_w_osc(n):
    w0 = 2e6
    t = sizing.loop_gain(1j * sizing.w_osc(n, w0), sizing.a0_min(n), w0, n)
    assert abs(t) == pytest.approx(1.0, rel=1e-12)
    phase = math.degrees(cmath.phase(t)) % 360
    assert min(phase, 360 - phase) == pytest.approx(0.0, abs=1e-9)
    # just under the least gain the loop gain there is under 1: no oscillation
    assert abs(sizing.loop_gain(1j * sizing.w_osc(n, w0), 0.999 * sizing.a0_min(n), w0, n)) < 1


def test_f_large_hand_calculation():
    # I = 5 uA, n = 5, C_L = 20 fF, V_trip = 2.5 V: Td = 20 fF * 2.5 V / 5 uA = 10 ns,
    # f = 1 / (2 * 5 * 10 ns) = 10 MHz.
    assert sizing.td(20e-15, 2.5, 5e-6) == pytest.approx(10e-9, rel=1e-12)
    assert sizing.f_large(5e-6, 5, 20e-15, 2.5) == pytest.approx(10e6, rel=1e-12)


def test_f_edges_hand_calculation():
    # VDD 5 V, V_trip 3 V, C_L 20 fF, 5 uA both edges: fall 20f*2/5u = 8 ns, rise 20f*3/5u = 12 ns,
    # period 5 * 20 ns = 100 ns: 10 MHz, the same as two 2.5 V edges.
    assert sizing.f_edges(5e-6, 5e-6, 5, 20e-15, 5.0, 3.0) == pytest.approx(10e6, rel=1e-12)
    # 10 fC shared at each edge: fall 30 fC, 6 ns; rise 50 fC, 10 ns; period 80 ns
    assert sizing.f_edges(5e-6, 5e-6, 5, 20e-15, 5.0, 3.0, q_share=10e-15) == pytest.approx(12.5e6, rel=1e-12)
    # overdrive d_n 1 V, d_p 0.5 V: fall 20f*0.5/5u + 8 = 10 ns, rise 20f*1/5u + 12 = 16 ns; period 130 ns
    assert sizing.f_edges(5e-6, 5e-6, 5, 20e-15, 5.0, 3.0, d_n=1.0, d_p=0.5) == pytest.approx(1 / 130e-9, rel=1e-12)
    # unequal currents in both orders: the slower edge is the one with the smaller current
    a = sizing.f_edges(4e-6, 5e-6, 5, 20e-15, 5.0, 3.0)     # fall 10 ns + rise 12 ns
    b = sizing.f_edges(5e-6, 4e-6, 5, 20e-15, 5.0, 3.0)     # fall 8 ns + rise 15 ns
    assert a == pytest.approx(1 / 110e-9, rel=1e-12)
    assert b == pytest.approx(1 / 115e-9, rel=1e-12)


def test_f_edges_shared_charge_past_the_trip_raises():
    # the fall holds C_L (VDD - V_trip) = 40 fC; 40.1 fC shared carries the node past the trip alone
    sizing.f_edges(5e-6, 5e-6, 5, 20e-15, 5.0, 3.0, q_share=39.9e-15)
    with pytest.raises(ValueError, match="does not hold"):
        sizing.f_edges(5e-6, 5e-6, 5, 20e-15, 5.0, 3.0, q_share=40.1e-15)
    # and the rise, below the trip: V_trip 1.5 V holds 30 fC
    with pytest.raises(ValueError, match="does not hold"):
        sizing.f_edges(5e-6, 5e-6, 5, 20e-15, 5.0, 1.5, q_share=30.1e-15)


@pytest.mark.parametrize("n", [4, 2, 1, 0, -3, 3.5])
def test_bad_n_raises(n):
    for f in (lambda: sizing.a0_min(n), lambda: sizing.w_osc(n, 1.0),
              lambda: sizing.loop_gain(1j, 2.0, 1.0, n), lambda: sizing.f_large(1e-6, n, 1e-15, 1.0)):
        with pytest.raises(ValueError):
            f()


def test_stage_from_captured_op_line():
    runs = sizing.parse_sim(OP_LINE + "\n" + FOOT, "op", "tt_5v0_cold")
    (s,) = sizing.op_stages(runs, [5.0])
    # C_L = 4.6215 + 7.6428 + 0.32771 + 0.62986 fF = 13.22187 fF
    assert s.c_l == pytest.approx(13.22187e-15, rel=1e-9)
    # hand: mean C = 13.22187 + 6.3555 / 5 = 14.49297 fF; I_n 1.1389 uA, I_p 1.1466 uA;
    # fall 14.49297f * (5 - 3.1368) / 1.1389u = 23.7099 ns, rise 14.49297f * 3.1368 / 1.1466u
    # = 39.6492 ns; period 5 * 63.3591 ns = 316.80 ns: 3.1566 MHz
    assert s.f_plain(5) == pytest.approx(3.1566e6, rel=1e-4)
    # starved: d_n = 1.6227 (12.981 + 2.847) / 12.981 = 1.97859 V, d_p = 0.4345 (10.015 + 2.7694)
    # / 10.015 = 0.55465 V, shared 3.5378 * 1.6227 + 6.5255 * 0.4345 = 8.57612 fC;
    # fall 14.49297 * 0.55465 / 1.1466 + (14.49297 * 1.8632 - 8.57612) / 1.1389 = 23.1906 ns,
    # rise 14.49297 * 1.97859 / 1.1389 + (14.49297 * 3.1368 - 8.57612) / 1.1466 = 57.3478 ns;
    # period 5 * 80.5384 ns = 402.69 ns: 2.4833 MHz
    assert s.f_starved(5) == pytest.approx(2.4833e6, rel=1e-4)
    # DC gain: each half has Gm / Gout = gm / gds; n 407.4, p 178.3; the sum weighted by g_s
    assert sizing.a0_min(5) < s.a0 < 12.981 / 0.031864


def test_parser_good_sample():
    runs = sizing.parse_sim("some other line\n" + FI_LINE + "\n" + FOOT, "fi", "tt_5v0_cold")
    f = sizing.fi_frequencies(runs[None])
    assert len(f) == 18
    assert f[0] == pytest.approx(0.4) and f[17] == pytest.approx(0.8 * 17 + 0.4)
    assert FI_NAMES[:2] == ["fmhz_0p5", "fmhz_0p639"] and FI_NAMES[15] == "fmhz_20"
    assert FI_NAMES[16:] == ["fmhz_1", "fmhz_10"]


def test_parser_missing_figure_fails():
    line = FI_LINE.replace(", fmhz_0p639=1.2", "")
    runs = sizing.parse_sim(line, "fi", "tt_5v0_cold")
    with pytest.raises(sizing.SimError, match="fmhz_0p639"):
        sizing.fi_frequencies(runs[None])
    with pytest.raises(sizing.SimError, match="cbuf_ff"):
        sizing.op_stages(sizing.parse_sim(OP_LINE.replace(", cbuf_ff=6.3555", ""), "op", "tt_5v0_cold"), [5.0])


@pytest.mark.parametrize("text", [
    FI_LINE.replace("fmhz_1=", "fmhz_1:"),                      # garbled item
    FI_LINE.replace("fmhz_10=14", "fmhz_10=14.0.1"),            # garbled number
    FI_LINE.replace("fmhz_10=14", "fmhz_10=nan"),               # not a number
    "fi tt_5v0_cold: ngspice: Error: no such vector fmhz_0p5; see run.log",   # a failed run
    FOOT,                                                       # no line for the bench
])
def test_parser_garbled_or_absent_fails(text):
    with pytest.raises(sizing.SimError):
        sizing.fi_frequencies(sizing.parse_sim(text, "fi", "tt_5v0_cold")[None])


def test_op_point_not_run_fails():
    runs = sizing.parse_sim(OP_LINE, "op", "tt_5v0_cold")
    with pytest.raises(sizing.SimError, match="no run"):
        sizing.op_stages(runs, [5.0, 10.0])


def _fake_sim(fi_text):
    """signoff_sim stand-in: the captured op line at every fi point, and fi_text for fi."""
    def run(config, bench, corner, out, at=None):
        if bench == "op":
            return "\n".join(OP_LINE.replace("iin_ua=5.0", "iin_ua=%.6g" % i) for i in sizing.FI_POINTS_UA)
        return fi_text
    return run


def test_main_prints_the_table(monkeypatch, capsys):
    monkeypatch.setattr(sizing, "signoff_sim", _fake_sim(FI_LINE + "\n" + FOOT))
    assert sizing.main(["--corner", "tt_5v0_cold"]) == 0
    out = capsys.readouterr().out
    # I_in 0.5 uA: f large 3.157 MHz (the captured op values at every point), sim 0.4 MHz
    assert "| 0.5 | 3.157 |" in out and "| 0.4 | 0.13 |" in out


@pytest.mark.parametrize("fi_text", [FI_LINE.replace(", fmhz_20=12.4", ""), FOOT,
                                     "fi tt_5v0_cold: fi_post: fi_pt3.dat: missing"])
def test_main_fails_on_a_missing_figure_or_a_failed_run(monkeypatch, capsys, fi_text):
    monkeypatch.setattr(sizing, "signoff_sim", _fake_sim(fi_text))
    assert sizing.main(["--corner", "tt_5v0_cold"]) == 1
    assert "jujgen.sizing: fi:" in capsys.readouterr().err


def test_signoff_nonzero_exit_fails(monkeypatch):
    class P:
        returncode, stdout, stderr = 1, "op tt_5v0_cold: ngspice: Error: x", ""
    monkeypatch.setattr(sizing.subprocess, "run", lambda *a, **k: P())
    with pytest.raises(sizing.SimError, match="exited 1"):
        sizing.signoff_sim("signoff/neuron.toml", "op", "tt_5v0_cold", "build/x")
