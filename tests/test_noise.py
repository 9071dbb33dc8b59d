"""jujgen.analysis.noise: the trnoise sizing and the hand figures of period jitter."""
import math

import pytest

from jujgen.analysis import noise

VT_M40 = noise.KB * 233.15 / noise.Q     # 20.09 mV


def test_thermal_voltage():
    assert noise.thermal_voltage(27) == pytest.approx(0.025865, rel=1e-4)
    assert noise.thermal_voltage(-40) == pytest.approx(VT_M40)
    with pytest.raises(ValueError):
        noise.thermal_voltage(-273.15)
    with pytest.raises(ValueError):
        noise.thermal_voltage(float("nan"))


def test_excess_factor_strong_inversion():
    # (8/3) V_T / V_ov: 0.2216 at 0.2417 V, the pfet diode's overdrive at
    # tt_5v0_cold, 5 uA (noise bench on the schematic)
    assert noise.excess_factor(0.2417, -40) == pytest.approx(8 * VT_M40 / 3 / 0.2417)
    assert noise.excess_factor(0.2417, -40) == pytest.approx(0.2216, rel=1e-3)


def test_excess_factor_just_past_its_bound():
    bound = 8 * VT_M40 / 3
    assert noise.excess_factor(bound * 0.999, -40) == 1.0
    assert noise.excess_factor(bound, -40) == pytest.approx(1.0)
    assert noise.excess_factor(bound * 1.001, -40) == pytest.approx(1 / 1.001)
    assert noise.excess_factor(bound * 1.001, -40) < 1.0


def test_excess_factor_garbled():
    for bad in (0, -0.1, float("nan"), float("inf"), "x", None):
        with pytest.raises(ValueError):
            noise.excess_factor(bad, -40)


def test_overdrive_from_gm():
    # square law: gm = 2 I / V_ov
    assert noise.overdrive_from_gm(5e-6, 49.5978e-6) == pytest.approx(0.201622, rel=1e-5)
    with pytest.raises(ValueError):
        noise.overdrive_from_gm(5e-6, 0)
    with pytest.raises(ValueError):
        noise.overdrive_from_gm(-5e-6, 1e-5)


def test_branch_density_is_one_sided_shot_noise_in_weak_inversion():
    # 2 q I, not q I: a one-sided against two-sided slip would halve it
    assert noise.branch_density(1e-6, 0.01, -40) == pytest.approx(2 * 1.602176634e-19 * 1e-6)


def test_nfet_density_adds_the_input_diode():
    base = noise.branch_density(1.3e-6, 0.2, -40)
    assert noise.nfet_density(1.3e-6, 0.2, -40) == pytest.approx(1.25 * base)
    assert noise.nfet_density(1.3e-6, 0.2, -40, diode_share=0) == pytest.approx(base)
    with pytest.raises(ValueError):
        noise.nfet_density(1.3e-6, 0.2, -40, diode_share=-0.1)


def test_amplitude_round_trip_and_factor():
    nt = 7.3e-9
    s = 5.1e-25
    na = noise.amplitude(s, nt)
    assert 2 * na ** 2 * nt == pytest.approx(s)
    # four times the density, twice the amplitude; half the step, sqrt(2) more
    assert noise.amplitude(4 * s, nt) == pytest.approx(2 * na)
    assert noise.amplitude(s, nt / 2) == pytest.approx(math.sqrt(2) * na)
    for bad in ((0, nt), (s, 0), (float("nan"), nt), (s, -1e-9)):
        with pytest.raises(ValueError):
            noise.amplitude(*bad)


def test_noise_step():
    assert noise.noise_step(1.4626e-6) == pytest.approx(7.313e-9)
    with pytest.raises(ValueError):
        noise.noise_step(0)


def test_sizing_picks_the_larger_branch_in_both_orders():
    assert noise.sizing(5e-25, 3e-25) == ("pfet", 5e-25)
    assert noise.sizing(3e-25, 5e-25) == ("nfet", 5e-25)
    # just past equality
    assert noise.sizing(1e-25, 1.000001e-25) == ("nfet", 1.000001e-25)
    assert noise.sizing(1.000001e-25, 1e-25) == ("pfet", 1.000001e-25)
    assert noise.sizing(1e-25, 1e-25) == ("pfet", 1e-25)
    for bad in ((0, 1e-25), (1e-25, float("nan")), ("x", 1e-25)):
        with pytest.raises(ValueError):
            noise.sizing(*bad)


def test_hand_jitter_matches_the_plan():
    # the plan's example: C = 50 fF, V_trip = 1.5 V, N = 5, F = 1: 0.046 %
    i_s = 1e-6
    s_i = 2 * noise.Q * i_s
    assert noise.hand_jitter_pct(s_i, i_s, 5, 50e-15, 1.5) == pytest.approx(0.0462, rel=1e-2)
    # sqrt(F): a quarter of the density, half the jitter
    assert noise.hand_jitter_pct(s_i / 4, i_s, 5, 50e-15, 1.5) == pytest.approx(0.0231, rel=1e-2)


def test_hand_jitter_against_a_longer_period():
    i_s, c, v, n = 1.3e-6, 55e-15, 2.5, 5
    s_i = 5e-25
    t_ramps = 2 * n * c * v / i_s
    base = noise.hand_jitter_pct(s_i, i_s, n, c, v)
    assert noise.hand_jitter_pct(s_i, i_s, n, c, v, period=t_ramps) == pytest.approx(base)
    assert noise.hand_jitter_pct(s_i, i_s, n, c, v, period=2 * t_ramps) == pytest.approx(base / 2)


def test_hand_jitter_garbled():
    with pytest.raises(ValueError):
        noise.hand_jitter_pct(5e-25, 1e-6, 4.5, 50e-15, 1.5)
    with pytest.raises(ValueError):
        noise.hand_jitter_pct(5e-25, 1e-6, 5, 0, 1.5)
    with pytest.raises(ValueError):
        noise.hand_jitter_pct(5e-25, 1e-6, 5, 50e-15, 1.5, period=-1)


def test_parse_points():
    text = ("x\nnoise_point 0.5 uA: vstar 3.37034 is 1.34131E-07\n"
            "noise_point 5 uA: vstar 3.1 is 1.3E-06\nnoise_pointless 2 uA: a 1\n")
    pts = noise.parse_points(text, "noise_point")
    assert pts == [(0.5, {"vstar": 3.37034, "is": 1.34131e-07}), (5.0, {"vstar": 3.1, "is": 1.3e-06})]


@pytest.mark.parametrize("line", [
    "noise_point 0.5 uA: vstar 3.37 is",          # a key without its value
    "noise_point 0.5 uA: vstar x",                 # not a number
    "noise_point 0.5: vstar 3.37",                 # no uA:
    "noise_point 0.5 uA: vstar 1 vstar 2",         # a key twice
])
def test_parse_points_garbled(line):
    with pytest.raises(ValueError):
        noise.parse_points(line, "noise_point")


def test_hand_jitter_of_no_stages_fails():
    with pytest.raises(ValueError):
        noise.hand_jitter_pct(5e-25, 1e-6, 0, 50e-15, 1.5)


def test_hand_jitter_with_the_ramps_filling_the_period():
    s_i, i_s, t = 5.28e-25, 1.32e-6, 1.4628e-6
    by_c = noise.hand_jitter_pct(s_i, i_s, 5, i_s * t / (2 * 5 * 2.5), 2.5)
    assert noise.hand_jitter_period_pct(s_i, i_s, t) == pytest.approx(by_c)
    assert noise.hand_jitter_period_pct(s_i, i_s, t) == pytest.approx(0.0322, rel=2e-3)
    with pytest.raises(ValueError):
        noise.hand_jitter_period_pct(s_i, i_s, 0)
