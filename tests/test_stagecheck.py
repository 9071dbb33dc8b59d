"""jujgen.analysis.stagecheck: the comparison of the stage product with the loop figure."""
import shutil
from pathlib import Path

import pytest

from jujgen.analysis import stagecheck as sc

TAGS = [tag for tag, _ in sc.CURRENTS]
FIXTURES = Path(__file__).parent / "fixtures"
HEAD = "row,where,value,unit,netlist\n"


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


def put(folder, text):
    """A run folder whose values.csv holds text (None: no values.csv)."""
    path = Path(folder) / "spec" / "values.csv"
    path.parent.mkdir(parents=True)
    if text is not None:
        path.write_text(text)
    return Path(folder)


def fixture_figures(tmp_path, bench):
    """figures_at on the fixture of bench at tt_5v0_cold."""
    folder = put(tmp_path / bench, (FIXTURES / f"values_{bench}_tt_5v0_cold.csv").read_text())
    return sc.figures_at(folder, bench, "tt_5v0_cold")


def test_figures_at_reads_a_file_and_a_failed_run(tmp_path):
    good = put(tmp_path / "good", (FIXTURES / "values_loop_tt_5v0_cold.csv").read_text())
    figs, note = sc.figures_at(good, "loop", "tt_5v0_cold")
    assert figs["fosc_0p5ua_mhz"] == pytest.approx(0.127113) and note == ""
    assert figs["gain_180_20ua"] == pytest.approx(5.22404e13)

    # a failed run: signoff leaves out the rows, and may keep the others
    failed = put(tmp_path / "failed", HEAD + "supply,tt_5v0_cold,51.7,uA,schematic\n")
    figs, note = sc.figures_at(failed, "loop", "tt_5v0_cold", 1)
    assert figs == {} and note.startswith("signoff sim exit 1, no row in") and "values.csv" in note

    # the same file read for another corner
    figs, note = sc.figures_at(good, "loop", "ss_3v0_cold")
    assert figs == {} and "no row in" in note

    figs, note = sc.figures_at(put(tmp_path / "none", None), "loop", "tt_5v0_cold", 2)
    assert figs == {} and note.startswith("signoff sim exit 2, ") and "no such file" in note

    figs, note = sc.figures_at(put(tmp_path / "garbled", HEAD + "loop_gain_180_5ua,tt_5v0_cold,1e2x,V/V,schematic\n"),
                               "loop", "tt_5v0_cold")
    assert figs == {} and "not a number" in note


def test_figures_at_one_row_missing(tmp_path):
    text = (FIXTURES / "values_stage_tt_5v0_cold.csv").read_text()
    text = "".join(line for line in text.splitlines(keepends=True) if not line.startswith("stage_fosc5_5ua_mhz,"))
    figs, note = sc.figures_at(put(tmp_path / "cut", text), "stage", "tt_5v0_cold")
    assert "fosc5_5ua_mhz" not in figs and "gain5_180_5ua" in figs and "no row in" in note
    loop, _ = fixture_figures(tmp_path, "loop")
    rows = sc.compare("tt_5v0_cold", loop, figs, stage_note=note)
    assert verdicts(rows) == [sc.PASS, sc.FAIL, sc.PASS]


def test_real_files_pass(tmp_path):
    # both benches at tt_5v0_cold (tests/fixtures), whose table read stage / loop 1.000 throughout
    loop, _ = fixture_figures(tmp_path, "loop")
    stage, _ = fixture_figures(tmp_path, "stage")
    rows = sc.compare("tt_5v0_cold", loop, stage)
    assert verdicts(rows) == [sc.PASS] * 3
    assert "| tt_5v0_cold | 5 | 3.857e+14 | 3.856e+14 | 1.000 | 0.8906 | 0.8904 | 1.000 | pass |" in sc.table(rows)


def test_table_names_every_row():
    rows = sc.compare("tt_3v0_cold", loop_figs(skip=("20",)), stage_figs())
    text = sc.table(rows)
    assert text.count("| tt_3v0_cold |") == 3 and "not judged" in text


@pytest.mark.parametrize("schematic", [True, False])
def test_run_bench_picks_the_netlist(schematic, monkeypatch):
    seen = []

    class Done:
        returncode, stdout, stderr = 0, "", ""

    monkeypatch.setattr(sc.subprocess, "run", lambda cmd, **kw: seen.append(cmd) or Done())
    assert sc.run_bench("signoff/analysis.toml", "loop", "tt_3v0_cold", "build/x", schematic) == 0
    assert ("--schematic" in seen[0]) == schematic
    assert seen[0][-6:] == ["--corner", "tt_3v0_cold", "-j", "1", "--out", "build/x"]


def test_run_bench_without_signoff_fails(monkeypatch):
    def run(cmd, **kw):
        raise FileNotFoundError(cmd[0])
    monkeypatch.setattr(sc.subprocess, "run", run)
    with pytest.raises(sc.SimError, match="not on PATH"):
        sc.run_bench("signoff/analysis.toml", "loop", "tt_3v0_cold", "build/x")


def fake_runs(files):
    """run_bench stand-in: the run of (bench, corner) leaves files[bench, corner] as its
    values.csv (a fixture's name, or text) and exits 1 when that is None."""
    def run(config, bench, corner, out, schematic=True):
        text = files.get((bench, corner))
        if text is not None and text.endswith(".csv"):
            text = (FIXTURES / text).read_text()
        put(out, text)
        return 0 if text is not None else 1
    return run


GOOD = {("loop", "tt_5v0_cold"): "values_loop_tt_5v0_cold.csv",
        ("stage", "tt_5v0_cold"): "values_stage_tt_5v0_cold.csv"}


def test_main_passes_on_real_files(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(sc, "run_bench", fake_runs(GOOD))
    assert sc.main(["--corner", "tt_5v0_cold", "--out", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "tt_5v0_cold: passes, 3 of 3 currents compared" in out
    assert f"signoff sim signoff/analysis.toml loop --schematic --corner C -j 1 --out {tmp_path}/loop/C" in out


def test_main_keeps_a_corner_whose_neighbour_failed(monkeypatch, capsys, tmp_path):
    # the loop run at tt_3v0_cold leaves no row, and tt_5v0_cold is still judged
    files = dict(GOOD)
    files["loop", "tt_3v0_cold"] = HEAD
    files["stage", "tt_3v0_cold"] = (FIXTURES / "values_stage_tt_5v0_cold.csv").read_text().replace(
        "tt_5v0_cold", "tt_3v0_cold")
    monkeypatch.setattr(sc, "run_bench", fake_runs(files))
    assert sc.main(["--corner", "tt_3v0_cold", "tt_5v0_cold", "--out", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "tt_3v0_cold: fails, 0 of 3 currents compared" in captured.out
    assert "tt_5v0_cold: passes, 3 of 3 currents compared" in captured.out
    assert "not judged: loop gave no figure (no row in" in captured.out
    assert "failed at tt_3v0_cold" in captured.err


def test_main_fails_on_a_missing_stage_run(monkeypatch, capsys, tmp_path):
    files = dict(GOOD)
    files["stage", "tt_5v0_cold"] = None
    monkeypatch.setattr(sc, "run_bench", fake_runs(files))
    assert sc.main(["--corner", "tt_5v0_cold", "--out", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert out.count("FAIL: stage gave no figure (signoff sim exit 1, ") == 3
    assert "tt_5v0_cold: fails, 3 of 3 currents compared" in out
