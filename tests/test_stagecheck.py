"""jujgen.analysis.stagecheck: the comparison of the stage product with the loop figure."""
import pytest

from jujgen.analysis import stagecheck as sc

TAGS = [tag for tag, _ in sc.CURRENTS]


def figs(gain_name, fosc_name, gain, f, skip):
    return {name: value for tag in TAGS if tag not in skip
            for name, value in ((f"{gain_name}_{tag}ua", gain), (f"{fosc_name}_{tag}ua_mhz", f))}


def loop_figs(gain=1e20, f=0.01, skip=()):
    return figs("gain_180", "fosc", gain, f, skip)


def stage_figs(gain=1e20, f=0.01, skip=()):
    return figs("gain5_180", "fosc5", gain, f, skip)


def verdicts(rows):
    return [r.verdict for r in rows]


def test_equal_figures_pass():
    rows = sc.compare("tt", loop_figs(), stage_figs())
    assert verdicts(rows) == [sc.PASS] * 3
    assert sc.corner_passes(rows)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_gain_off_by_2_fails_both_ways(factor):
    rows = sc.compare("tt", loop_figs(), stage_figs(gain=1e20 * factor))
    assert verdicts(rows) == [sc.FAIL] * 3
    assert "gain ratio" in rows[0].reason
    assert not sc.corner_passes(rows)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_loop_gain_off_by_2_fails_both_ways(factor):
    rows = sc.compare("tt", loop_figs(gain=1e20 * factor), stage_figs())
    assert verdicts(rows) == [sc.FAIL] * 3


@pytest.mark.parametrize("factor", [1.49, 1 / 1.49])
def test_gain_ratio_1p49_passes(factor):
    assert sc.corner_passes(sc.compare("tt", loop_figs(), stage_figs(gain=1e20 * factor)))


@pytest.mark.parametrize("factor", [1.51, 1 / 1.51])
def test_gain_ratio_1p51_fails(factor):
    assert not sc.corner_passes(sc.compare("tt", loop_figs(), stage_figs(gain=1e20 * factor)))


@pytest.mark.parametrize("factor", [1.099, 0.901])
def test_frequency_within_10_percent_passes(factor):
    assert sc.corner_passes(sc.compare("tt", loop_figs(), stage_figs(f=0.01 * factor)))


@pytest.mark.parametrize("factor", [1.101, 0.899])
def test_frequency_just_past_10_percent_fails(factor):
    rows = sc.compare("tt", loop_figs(), stage_figs(f=0.01 * factor))
    assert verdicts(rows) == [sc.FAIL] * 3
    assert "frequency off" in rows[0].reason


def test_missing_stage_figure_fails():
    rows = sc.compare("tt", loop_figs(), stage_figs(skip=("5",)), stage_note="run failed")
    assert verdicts(rows) == [sc.PASS, sc.FAIL, sc.PASS]
    assert "stage gave no figure" in rows[1].reason and "run failed" in rows[1].reason
    assert not sc.corner_passes(rows)


def test_missing_loop_figure_is_not_judged():
    rows = sc.compare("tt", loop_figs(skip=("0p5",)), stage_figs())
    assert verdicts(rows) == [sc.NOT_JUDGED, sc.PASS, sc.PASS]
    assert sc.corner_passes(rows)


def test_corner_with_nothing_compared_fails():
    rows = sc.compare("tt", {}, stage_figs(), loop_note="post refused the sweep")
    assert verdicts(rows) == [sc.NOT_JUDGED] * 3
    assert "post refused" in rows[0].reason
    assert not sc.corner_passes(rows)


def test_non_positive_figure_fails():
    rows = sc.compare("tt", loop_figs(), stage_figs(gain=0.0))
    assert verdicts(rows) == [sc.FAIL] * 3


@pytest.mark.parametrize("order", [(1e20, 1e22), (1e22, 1e20)])
def test_unequal_currents_in_both_orders(order):
    low, high = order
    loop = {"gain_180_0p5ua": low, "fosc_0p5ua_mhz": 0.001,
            "gain_180_5ua": high, "fosc_5ua_mhz": 0.01,
            "gain_180_20ua": high, "fosc_20ua_mhz": 0.1}
    good = {"gain5_180_0p5ua": low, "fosc5_0p5ua_mhz": 0.001,
            "gain5_180_5ua": high, "fosc5_5ua_mhz": 0.01,
            "gain5_180_20ua": high, "fosc5_20ua_mhz": 0.1}
    assert sc.corner_passes(sc.compare("tt", loop, good))
    swapped = dict(good, gain5_180_0p5ua=high, gain5_180_5ua=low)
    rows = sc.compare("tt", loop, swapped)
    assert verdicts(rows) == [sc.FAIL, sc.FAIL, sc.PASS]


def test_figures_at_reads_a_line_and_a_failed_run():
    text = ("loop tt_3v0_cold: gain_180=1.3e+23, gain_180_0p5ua=1.3e+23, fosc_0p5ua_mhz=0.000456\n"
            "loop tt_5v0_cold: loop_post: error: loop_5ua.txt: phase step 120.0 deg\n")
    figs, note = sc.figures_at(text, "loop", "tt_3v0_cold")
    assert figs["fosc_0p5ua_mhz"] == pytest.approx(0.000456) and note == ""
    figs, note = sc.figures_at(text, "loop", "tt_5v0_cold")
    assert figs == {} and "unparsed" in note
    figs, note = sc.figures_at(text, "loop", "ss_3v0_cold")
    assert figs == {} and "no line" in note


def test_table_names_every_row():
    rows = sc.compare("tt_3v0_cold", loop_figs(skip=("20",)), stage_figs())
    text = sc.table(rows)
    assert text.count("| tt_3v0_cold |") == 3 and "not judged" in text


@pytest.mark.parametrize("schematic", [True, False])
def test_run_bench_picks_the_netlist(schematic, monkeypatch):
    seen = []

    class Done:
        stdout, stderr = "", ""

    monkeypatch.setattr(sc.subprocess, "run", lambda cmd, **kw: seen.append(cmd) or Done())
    sc.run_bench("signoff/neuron.toml", "loop", ["tt_3v0_cold"], "build/x", 1, schematic)
    assert ("--schematic" in seen[0]) == schematic
