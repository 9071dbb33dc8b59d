"""signoff/analysis.toml: a row for every figure that sizing and stagecheck read, in step with its generator."""
import importlib.util
import re
import sys
import tomllib
from pathlib import Path

import pytest

from jujgen.analysis import config, sizing, stagecheck

ROOT = Path(__file__).resolve().parent.parent
ANALYSIS = ROOT / "signoff" / "analysis.toml"


def bench_module(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.path.insert(0, str(ROOT / "benches"))
    try:
        spec.loader.exec_module(module)
    finally:
        sys.path.remove(str(ROOT / "benches"))
    return module


def read_figures():
    """(bench, figure) of everything that the analysis scripts read."""
    return ({("op", f) for f in sizing.OP_FIGURES} | {("fi", sizing.fi_name(i)) for i in sizing.FI_POINTS_UA}
            | {("loop", f) for f in stagecheck.LOOP_FIGURES} | {("stage", f) for f in stagecheck.STAGE_FIGURES})


def test_committed_file_is_in_step():
    assert ANALYSIS.read_text() == config.text(), "run python -m jujgen.analysis.config"


def test_first_line_says_what_wrote_it():
    first = ANALYSIS.read_text().splitlines()[0]
    assert first.startswith("# Analysis scripts only, never CI or signoff run")
    assert "python -m jujgen.analysis.config" in first


def test_every_figure_read_has_its_row():
    toml = tomllib.loads(ANALYSIS.read_text())
    assert toml["include"] == "signoff/neuron.toml"
    assert set(toml) == {"include", "spec"}
    specs = toml["spec"]
    assert len(specs) == 52 == len(read_figures())
    rows = {}
    for spec in specs:
        bench, figure = spec["figure"].split(".")
        assert spec["name"] == f"{bench}_{figure}"
        assert spec["stretch"] is True and "min" not in spec and "max" not in spec
        rows[bench, figure] = spec
    assert set(rows) == read_figures()


def test_neuron_toml_has_no_op_or_stage_row():
    neuron = tomllib.loads((ROOT / "signoff" / "neuron.toml").read_text())
    figures = [spec["figure"] for spec in neuron["spec"]]
    assert not [f for f in figures if f.split(".")[0] in ("op", "stage")]


def test_op_figures_are_the_decks_prints():
    deck = (ROOT / "benches" / "op.sp").read_text()
    printed = [name for line in re.findall(r"^print (.+)$", deck, re.M) for name in line.split()]
    assert printed == list(sizing.OP_FIGURES)


def test_fi_figures_are_the_posts_names():
    fi_post = bench_module("fi_post")
    assert [fi_post.fig_name(i) for i in fi_post.POINTS_UA] == list(sizing.FI_FIGURES)


@pytest.mark.parametrize("name", ["loop_post", "stage_post"])
def test_currents_are_the_posts_currents(name):
    post = bench_module(name)
    assert [(tag, i) for tag, i, _ in post.CURRENTS] == list(stagecheck.CURRENTS)


@pytest.mark.parametrize("figure,unit", [
    ("vstar_v", "V"), ("id_mnm_ua", "uA"), ("cc_ff", "fF"), ("gm_mfn1_us", "uS"),
    ("fmhz_0p5", "MHz"), ("fosc5_20ua_mhz", "MHz"), ("gain_180_5ua", "V/V"), ("gain5_180_0p5ua", "V/V"),
])
def test_unit(figure, unit):
    assert config.unit(figure) == unit


def test_figure_without_a_unit_fails():
    with pytest.raises(ValueError, match="no unit"):
        config.unit("swing_pct")


def test_main_writes_the_file(tmp_path):
    assert config.main([str(tmp_path / "analysis.toml")]) == 0
    assert (tmp_path / "analysis.toml").read_text() == ANALYSIS.read_text()
