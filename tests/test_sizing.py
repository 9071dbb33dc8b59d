"""jujgen.analysis.sizing: the ring-oscillator theory, the large-swing prediction, and the op and fi
figures read from values.csv."""
import cmath
import math
from pathlib import Path

import pytest

from jujgen.analysis import sizing, values

FIXTURES = Path(__file__).parent / "fixtures"
HEAD = "row,where,value,unit,netlist\n"

# Captured from `signoff sim signoff/neuron.toml op --schematic --corner tt_5v0_cold
# --at iin_ua=5` (2026-12-25), the op bench of the shaper stage, to the five digits printed then.
OP_5UA = {"vstar_v": 3.5323, "vn_v": 3.5323, "vtrip_v": 2.2411, "vc_v": 2.265, "vdd_v": 5, "vin_v": 1.0544,
          "id_mnm_ua": 1.1389, "id_mpd_ua": 1.1466, "id_mn1_ua": 1.1222, "cg_mcn1_ff": 23.563,
          "cg_mcp1_ff": 23.005, "cg_mfn1_ff": 1.1201, "cg_mfp1_ff": 2.0597, "cd_mn1_ff": 1.3999,
          "cd_mp1_ff": 0.59328, "ca_top_ff": 44.853, "ca_bot_ff": 41.753, "cgd_in_ff": 0.7392,
          "cgd_sh_ff": 0.31258, "gm_mfn1_us": 51.139, "gm_mfp1_us": 42.804, "cc_ff": 4.7279}

# fi figures as benches/fi_post.py names them; the values are made up for the test
FI_NAMES = [sizing.fi_name(i) for i in sizing.FI_POINTS_UA]
FI_FIGS = {"swing_min_pct": 99.1, "rising_steps": 15, "lin_dev_pct": 2.5,
           **{n: float(f"{0.8 * k + 0.4:g}") for k, n in enumerate(FI_NAMES)}}
OTHER = "supply,tt_5v0_cold,51.7,uA,schematic\n"


def rows(bench, figs, where="tt_5v0_cold"):
    """values.csv lines of figs as rows BENCH_FIGURE at one where."""
    return "".join(f"{bench}_{name},{where},{value!r},-,schematic\n" for name, value in figs.items())


def op_rows(figs=OP_5UA, points=(5.0,)):
    return "".join(rows("op", figs, f"tt_5v0_cold iin_ua={i!r}") for i in points)


def runs_of(tmp_path, text, bench):
    path = tmp_path / f"{bench}.csv"
    path.write_text(text)
    return values.bench_figures(values.read(path), bench, "tt_5v0_cold")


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
    # VDD 5 V, V_trip 3 V, C 20 fF, 5 uA both edges: fall 20f*2/5u = 8 ns, rise 20f*3/5u = 12 ns,
    # period 5 * 20 ns = 100 ns: 10 MHz, the same as two 2.5 V edges.
    assert sizing.f_edges(5e-6, 5e-6, 5, 20e-15, 5.0, 3.0) == pytest.approx(10e6, rel=1e-12)
    # unequal currents in both orders: the slower edge is the one with the smaller current
    a = sizing.f_edges(4e-6, 5e-6, 5, 20e-15, 5.0, 3.0)     # fall 10 ns + rise 12 ns
    b = sizing.f_edges(5e-6, 4e-6, 5, 20e-15, 5.0, 3.0)     # fall 8 ns + rise 15 ns
    assert a == pytest.approx(1 / 110e-9, rel=1e-12)
    assert b == pytest.approx(1 / 115e-9, rel=1e-12)


def test_shaper_hand_calculation():
    # C_c 5 fF, dV 2 V, G 100 uS, slope 20 V/us: t = sqrt(2 * 5f * 2 / (100u * 2e7)) = sqrt(1e-17) s
    assert sizing.t_shaper(5e-15, 2.0, 100e-6, 2e7) == pytest.approx(3.16228e-9, rel=1e-5)
    # 100 fC at 1 uA falling, 50 fC at 2 uA rising, 3 ns and 2 ns of shaper: 100 + 3 + 25 + 2 = 130 ns
    # a stage, 650 ns for 5
    assert sizing.f_shaper(1e-6, 2e-6, 5, 100e-15, 50e-15, 3e-9, 2e-9) == pytest.approx(1 / 650e-9, rel=1e-12)
    with pytest.raises(ValueError):
        sizing.t_shaper(5e-15, 2.0, 0.0, 2e7)
    with pytest.raises(ValueError):
        sizing.f_shaper(0.0, 2e-6, 5, 100e-15, 50e-15)


@pytest.mark.parametrize("n", [4, 2, 1, 0, -3, 3.5])
def test_bad_n_raises(n):
    for f in (lambda: sizing.a0_min(n), lambda: sizing.w_osc(n, 1.0),
              lambda: sizing.loop_gain(1j, 2.0, 1.0, n), lambda: sizing.f_large(1e-6, n, 1e-15, 1.0)):
        with pytest.raises(ValueError):
            f()


def test_stage_from_captured_op_figures(tmp_path):
    (s,) = sizing.op_stages(runs_of(tmp_path, HEAD + OTHER + op_rows(), "op"), [5.0])
    # C_a = 23.563 + 23.005 + 1.1201 + 2.0597 + 1.3999 + 0.59328 fF = 51.74098 fF
    assert s.c_a == pytest.approx(51.74098e-15, rel=1e-9)
    # slow node: fall 51.74098f * (5 - 2.2411) / 1.1389u = 125.339 ns, rise 51.74098f * 2.2411
    # / 1.1466u = 101.131 ns; period 5 * 226.470 ns = 1132.35 ns: 0.88312 MHz
    assert s.f_slow(5) == pytest.approx(0.88312e6, rel=1e-4)
    # charges: fall 2.7589 * (44.853 + 51.74098) / 2 + 0.7392 * 5 + 0.31258 * 2.265 = 137.651 fC,
    # 120.863 ns at 1.1389 uA; rise 2.2411 * (41.753 + 51.74098) / 2 + 3.696 + 0.31258 * 2.735
    # = 109.316 fC, 95.339 ns at 1.1466 uA
    assert s.q_fall() / s.i_n == pytest.approx(120.863e-9, rel=1e-4)
    assert s.q_rise() / s.i_p == pytest.approx(95.339e-9, rel=1e-4)
    # shaper: G = 93.943 uS, slopes 1.1389u / 51.74098f = 22.0116 V/us and 22.1604 V/us;
    # fall sqrt(2 * 4.7279f * 2.265 / (93.943u * 22.0116e6)) = 3.2183 ns,
    # rise sqrt(2 * 4.7279f * 2.735 / (93.943u * 22.1604e6)) = 3.5246 ns
    assert s.t_sh_fall() == pytest.approx(3.2183e-9, rel=1e-4)
    assert s.t_sh_rise() == pytest.approx(3.5246e-9, rel=1e-4)
    # period 5 * (120.863 + 3.2183 + 95.339 + 3.5246) ns = 1114.72 ns: 0.89708 MHz
    assert s.f_shaper(5) == pytest.approx(0.89708e6, rel=1e-4)
    table = sizing.stage_table([s])
    assert "| 5 | 1.14, 1.15 | 1.12 | 3.532 | 2.241 | 2.265 | 41.8, 51.7, 44.9 |" in table
    assert "| 3.22, 3.52 | 120.9, 95.34 |" in table


def test_op_off_v_star_fails(tmp_path):
    figs = dict(OP_5UA, vn_v=3.5423)
    with pytest.raises(sizing.SimError, match="V\\*"):
        sizing.op_stages(runs_of(tmp_path, HEAD + op_rows(figs), "op"), [5.0])


def test_real_op_file():
    # tests/fixtures: the op rows at 1 and 10 uA from the sizing run at tt_5v0_cold, whose
    # table read V* 3.751 and 3.296 V, C_a at V_trip 52.8 and 50.8 fF, G_sh 94.0 and 93.9 uS
    runs = values.bench_figures(values.read(FIXTURES / "values_op_tt_5v0_cold.csv"), "op", "tt_5v0_cold")
    one, ten = sizing.op_stages(runs, [1.0, 10.0])
    assert round(one.v_star, 3) == 3.751 and round(ten.v_star, 3) == 3.296
    assert round(one.c_a * 1e15, 1) == 52.8 and round(ten.c_a * 1e15, 1) == 50.8
    assert round(one.g_sh * 1e6, 1) == 94.0 and round(ten.g_sh * 1e6, 1) == 93.9


def test_real_fi_file():
    # the fi rows of the same run; its table read 0.09948 MHz at 0.5 uA and 3.626 MHz at 20 uA
    runs = values.bench_figures(values.read(FIXTURES / "values_fi_tt_5v0_cold.csv"), "fi", "tt_5v0_cold")
    f = sizing.fi_frequencies(runs[None])
    assert len(f) == 18
    assert f"{f[0]:.4g}" == "0.09948" and f"{f[15]:.4g}" == "3.626"


def test_fi_figures_good_sample(tmp_path):
    runs = runs_of(tmp_path, HEAD + OTHER + rows("fi", FI_FIGS), "fi")
    f = sizing.fi_frequencies(runs[None])
    assert len(f) == 18
    assert f[0] == pytest.approx(0.4) and f[17] == pytest.approx(0.8 * 17 + 0.4)
    assert FI_NAMES[:2] == ["fmhz_0p5", "fmhz_0p639"] and FI_NAMES[15] == "fmhz_20"
    assert FI_NAMES[16:] == ["fmhz_1", "fmhz_10"]
    assert sizing.FI_FIGURES == tuple(FI_NAMES)


def test_missing_figure_fails(tmp_path):
    figs = dict(FI_FIGS)
    del figs["fmhz_0p639"]
    with pytest.raises(values.ValuesError, match="fmhz_0p639"):
        sizing.fi_frequencies(runs_of(tmp_path, HEAD + rows("fi", figs), "fi")[None])
    figs = dict(OP_5UA)
    del figs["cc_ff"]
    with pytest.raises(sizing.SimError, match="cc_ff"):
        sizing.op_stages(runs_of(tmp_path, HEAD + op_rows(figs), "op"), [5.0])


@pytest.mark.parametrize("text,match", [
    (HEAD + rows("fi", FI_FIGS).replace("fi_fmhz_1,tt_5v0_cold,", "fi_fmhz_1,tt_5v0_cold"), "fields"),
    (HEAD + rows("fi", FI_FIGS).replace(",14.0,", ",14.0.1,"), "not a number"),
    (HEAD + rows("fi", FI_FIGS).replace(",14.0,", ",nan,"), "not finite"),
    (HEAD + OTHER, "no row for fmhz_0p5"),      # a failed run: signoff leaves out its rows
    (None, "no such file"),                      # signoff left no values.csv
])
def test_garbled_or_absent_fails(tmp_path, text, match):
    path = tmp_path / "values.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(values.ValuesError, match=match):
        sizing.fi_frequencies(values.bench_figures(values.read(path), "fi", "tt_5v0_cold").get(None, {}))


def test_op_point_not_run_fails(tmp_path):
    with pytest.raises(sizing.SimError, match="no run"):
        sizing.op_stages(runs_of(tmp_path, HEAD + op_rows(), "op"), [5.0, 10.0])


def _fake_sim(fi_text):
    """signoff_sim stand-in: the captured op figures at every fi point, and fi_text as the
    fi run's values.csv (None: the run left none)."""
    def run(config, bench, corner, out, at=None, schematic=True, missed=None):
        path = Path(out) / "spec" / "values.csv"
        path.parent.mkdir(parents=True, exist_ok=True)
        if bench == "op":
            path.write_text(HEAD + op_rows(points=[float("%.6g" % i) for i in sizing.FI_POINTS_UA]))
        elif fi_text is not None:
            path.write_text(fi_text)
        return path
    return run


def test_main_prints_the_table(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(sizing, "signoff_sim", _fake_sim(HEAD + OTHER + rows("fi", FI_FIGS)))
    assert sizing.main(["--corner", "tt_5v0_cold", "--out", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    # I_in 0.5 uA: f slow node 0.8831 MHz, shaper stage 0.8971 MHz (the captured op values at
    # every point), sim 0.4 MHz: 0.453 and 0.446
    assert "| 0.5 | 0.8831 | 0.8971 | 0.4 | 0.453 | 0.446 |" in out
    assert "# op: signoff sim signoff/analysis.toml op --schematic" in out


@pytest.mark.parametrize("fi_text", [
    HEAD + rows("fi", {k: v for k, v in FI_FIGS.items() if k != "fmhz_20"}),    # one figure missing
    HEAD + OTHER,                                                              # no row of the bench
    None,                                                                      # a failed run, no file
    HEAD + rows("fi", FI_FIGS).replace(",14.0,", ",x,"),                       # a garbled value
])
def test_main_fails_on_a_missing_figure_or_a_failed_run(monkeypatch, capsys, tmp_path, fi_text):
    monkeypatch.setattr(sizing, "signoff_sim", _fake_sim(fi_text))
    assert sizing.main(["--corner", "tt_5v0_cold", "--out", str(tmp_path)]) == 1
    assert "jujgen.analysis.sizing: fi:" in capsys.readouterr().err


def test_main_fails_on_a_missing_op_file(monkeypatch, capsys, tmp_path):
    def run(config, bench, corner, out, at=None, schematic=True, missed=None):
        return Path(out) / "spec" / "values.csv"
    monkeypatch.setattr(sizing, "signoff_sim", run)
    assert sizing.main(["--corner", "tt_5v0_cold", "--out", str(tmp_path)]) == 1
    assert "op/spec/values.csv: no such file" in capsys.readouterr().err


def test_signoff_nonzero_exit_fails(monkeypatch):
    class P:
        returncode, stdout, stderr = 1, "op tt_5v0_cold: ngspice: Error: x", ""
    monkeypatch.setattr(sizing.subprocess, "run", lambda *a, **k: P())
    with pytest.raises(sizing.SimError, match="exited 1"):
        sizing.signoff_sim("signoff/analysis.toml", "op", "tt_5v0_cold", "build/x")


def _exit_1(text, tmp_path, with_file=True):
    class P:
        returncode, stdout, stderr = 1, text, ""
    if with_file:
        (tmp_path / "spec").mkdir(parents=True)
        (tmp_path / "spec" / "values.csv").write_text(HEAD)
    return lambda *a, **k: P()


MISSED = ("fi ss_5v0_cold: swing_min_pct=100.68, rising_steps=8\n"
          "row swing, met on the schematic: 100.68 % of VDD (at least 90) at ss_5v0_cold\n"
          "row rising, missed on the schematic: 8 steps (at least 15) at ss_5v0_cold\n"
          "row linearity, missed on the schematic: 109.5 % (at most 10) at ss_5v0_cold\n")


def test_missed_rows_alone_give_the_values(monkeypatch, tmp_path):
    monkeypatch.setattr(sizing.subprocess, "run", _exit_1(MISSED, tmp_path))
    missed = []
    path = sizing.signoff_sim("c", "fi", "ss_5v0_cold", tmp_path, missed=missed)
    assert path == tmp_path / "spec" / "values.csv" and missed == ["rising", "linearity"]


@pytest.mark.parametrize("text, with_file, keep", [
    (MISSED, True, False),                                                     # missed not asked for
    (MISSED + "row loop_gain, not measured: 1 of 1 runs gave no value\n", True, True),
    (MISSED.replace("rising_steps=8", "ngspice: Error: x"), True, True),
    (MISSED, False, True),                                                     # no values file
    ("fi ss_5v0_cold: swing_min_pct=100.68\n", True, True),                   # exit 1, nothing missed
])
def test_exit_1_is_an_error_unless_only_rows_missed(monkeypatch, tmp_path, text, with_file, keep):
    monkeypatch.setattr(sizing.subprocess, "run", _exit_1(text, tmp_path, with_file))
    with pytest.raises(sizing.SimError, match="exited 1"):
        sizing.signoff_sim("c", "fi", "ss_5v0_cold", tmp_path, missed=[] if keep else None)


def test_main_prints_the_ratios_when_fi_misses_a_row(monkeypatch, capsys, tmp_path):
    fake = _fake_sim(HEAD + OTHER + rows("fi", FI_FIGS))

    def run(config, bench, corner, out, at=None, schematic=True, missed=None):
        path = fake(config, bench, corner, out, at, schematic)
        if bench == "fi":
            missed.append("rising")
        return path
    monkeypatch.setattr(sizing, "signoff_sim", run)
    assert sizing.main(["--corner", "tt_5v0_cold", "--out", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "| 0.5 | 0.8831 | 0.8971 | 0.4 | 0.453 | 0.446 |" in captured.out
    assert "fi missed its rows rising" in captured.err


def test_signoff_sim_gives_its_values_file(monkeypatch):
    seen = []

    class P:
        returncode, stdout, stderr = 0, "", ""
    monkeypatch.setattr(sizing.subprocess, "run", lambda cmd, **k: seen.append(cmd) or P())
    path = sizing.signoff_sim("signoff/analysis.toml", "op", "tt_5v0_cold", "build/x", at="iin_ua=1")
    assert path == Path("build/x/spec/values.csv")
    assert seen[0][:4] == ["signoff", "sim", "signoff/analysis.toml", "op"]
    assert seen[0][-2:] == ["--at", "iin_ua=1"]


# wiring of the extracted neuron

WIRING = Path(__file__).parent / "cases" / "sizing_wiring.spice"


def test_wiring_hand_calculation():
    w = sizing.wiring(sizing.read_capacitors(WIRING), 5)
    fF = {cls: {net: v * 1e15 for net, v in nets.items()} for cls, nets in w.items()}
    # a1 2 + 1 (to c1), a2 3, a3 2.5, a4 1 and a5 1 + 0.5 (Cw4 counts on both): 11 fF, mean 2.2 fF
    assert fF["a"] == pytest.approx({"a1": 3.0, "a2": 3.0, "a3": 2.5, "a4": 1.0, "a5": 1.5}, rel=1e-9)
    # c1 1 (Cw1), c2..c4 1 each, c5 1 (to n4): mean 1 fF
    assert fF["c"] == pytest.approx(dict.fromkeys(["c1", "c2", "c3", "c4", "c5"], 1.0), rel=1e-9)
    # n1..n3 0.2 each, n4 1 (to c5), fb 8.4 on a continued line: 10 fF, mean 2 fF
    assert fF["n"] == pytest.approx({"n1": 0.2, "n2": 0.2, "n3": 0.2, "n4": 1.0, "fb": 8.4}, rel=1e-9)
    means = sizing.wiring_means(w)
    assert means["a"] == pytest.approx(2.2e-15, rel=1e-9)
    assert means["c"] == pytest.approx(1.0e-15, rel=1e-9)
    assert means["n"] == pytest.approx(2.0e-15, rel=1e-9)


def test_wiring_added_to_the_stage(tmp_path):
    (s,) = sizing.op_stages(runs_of(tmp_path, HEAD + op_rows(), "op"), [5.0])
    t = s.with_wiring(2.2e-15, 1.0e-15)
    # C_a 53.94098 fF, top 47.053, bottom 43.953, C_c 5.7279 fF.  Fall 2.7589 * (47.053 + 53.94098)
    # / 2 + 3.696 + 0.70799 = 143.7206 fC, 126.192 ns; rise 2.2411 * (43.953 + 53.94098) / 2 + 3.696
    # + 0.85491 = 114.2459 fC, 99.639 ns; shaper sqrt(2 * 5.7279f * 2.265 / (93.943u * 21.1138e6))
    # = 3.6169 ns and 3.9611 ns; period 5 * 233.409 ns = 1167.04 ns: 0.85687 MHz
    assert t.c_a == pytest.approx(53.94098e-15, rel=1e-9) and t.c_c == pytest.approx(5.7279e-15, rel=1e-9)
    assert t.q_fall() / t.i_n == pytest.approx(126.192e-9, rel=1e-4)
    assert t.q_rise() / t.i_p == pytest.approx(99.639e-9, rel=1e-4)
    assert t.f_shaper(5) == pytest.approx(0.85687e6, rel=1e-4)


@pytest.mark.parametrize("edit,match", [
    (lambda t: t.replace("Cw7 c3 VSS 1e-15\n", ""), "c3"),                   # node on no line
    (lambda t: t.replace("Cw7 c3 VSS 1e-15", "Cw7 c3 VSS"), "capacitor"),    # value cut off
    (lambda t: t.replace("Cw7 c3 VSS 1e-15", "Cw7 c3 VSS 1e-1.5"), "capacitor"),
    (lambda t: t.replace("Cw7 c3 VSS 1e-15", "Cw7 c3 VSS -1e-15"), "capacitor"),
    (lambda t: t.replace("Cw7 c3 VSS 1e-15", "Q7 c3 VSS 1e-15"), "cannot parse"),
    (lambda t: t.replace(".ends neuron\n", ""), "no .subckt"),
    (lambda t: t.replace(".subckt neuron", ".subckt neuron_open"), "neuron"),
    (lambda t: "", "no .subckt"),
])
def test_wiring_bad_netlist_fails(tmp_path, edit, match):
    path = tmp_path / "neuron.spice"
    path.write_text(edit(WIRING.read_text()))
    with pytest.raises(sizing.SimError, match=match):
        sizing.wiring(sizing.read_capacitors(path), 5)


def test_wiring_missing_file_fails(tmp_path):
    with pytest.raises(sizing.SimError, match="cannot read"):
        sizing.read_capacitors(tmp_path / "none.spice")


def _fake_extracted_sim(cells_text):
    """As _fake_sim, and the fi run leaves cells_text as the cells it simulated."""
    def run(config, bench, corner, out, at=None, schematic=True, missed=None):
        assert schematic == (bench == "op")
        if bench == "fi":
            folder = Path(out) / "spec" / "fi" / corner
            folder.mkdir(parents=True)
            (folder / "cells.spice").write_text("* The cells of bench fi\n* neuron\n" + cells_text)
        return _fake_sim(HEAD + rows("fi", FI_FIGS))(config, bench, corner, out, at)
    return run


def test_main_extracted(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(sizing, "signoff_sim", _fake_extracted_sim(WIRING.read_text()))
    assert sizing.main(["--extracted", str(WIRING), "--out", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "mean wiring: a 2.20 fF" in out and "c 1.00 fF" in out and "n 2.00 fF" in out
    # at 0.5 uA: 0.8831, 0.8971 and with wiring 0.8569 MHz (above), sim 0.4 MHz
    assert "| 0.5 | 0.8831 | 0.8971 | 0.8569 | 0.4 | 0.453 | 0.446 | 0.467 |" in out


@pytest.mark.parametrize("cells,extracted", [
    ("", WIRING),                                                     # fi left no neuron
    (".subckt neuron VDD VSS IIN EN OUT\nX0 a1 fb ns1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2\n"
     ".ends neuron\n", WIRING),                                       # fi ran the schematic
    (WIRING.read_text().replace("2.5e-15", "5e-15"), WIRING),         # fi ran another extraction
    (WIRING.read_text(), WIRING.parent / "none.spice"),               # no netlist
])
def test_main_extracted_fails(monkeypatch, capsys, tmp_path, cells, extracted):
    monkeypatch.setattr(sizing, "signoff_sim", _fake_extracted_sim(cells))
    assert sizing.main(["--extracted", str(extracted), "--out", str(tmp_path)]) == 1
    assert "jujgen.analysis.sizing:" in capsys.readouterr().err
