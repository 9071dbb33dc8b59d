"""jujgen.analysis.values: reading signoff's values.csv."""
from pathlib import Path

import pytest

from jujgen.analysis import values

FIXTURES = Path(__file__).parent / "fixtures"
OP = FIXTURES / "values_op_tt_5v0_cold.csv"
HEAD = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_real_op_file():
    rows = values.read(OP)
    assert len(rows) == 44
    assert rows[0].row == "op_vstar_v" and rows[0].line == 2

    runs = values.bench_figures(rows, "op", "tt_5v0_cold")
    assert set(runs) == {("iin_ua", 1.0), ("iin_ua", 10.0)}
    assert all(len(figs) == 22 for figs in runs.values())

    one = values.at_point(runs, "iin_ua", 1.0)
    ten = values.at_point(runs, "iin_ua", 10.0)
    assert one["vstar_v"] == pytest.approx(3.7508171771, rel=1e-12)
    assert ten["vstar_v"] == pytest.approx(3.2961921978, rel=1e-12)
    assert values.bench_figures(rows, "op", "tt_3v0_cold") == {}
    assert values.bench_figures(rows, "fi", "tt_5v0_cold") == {}


def test_where_without_a_point(tmp_path):
    path = write(tmp_path, HEAD + "loop_gain,tt_5v0_cold,52240400000000.0,V/V,schematic\n"
                 + "loop_fosc_5ua_mhz,tt_5v0_cold,0.8906,MHz,schematic\n"
                 + "loop_fosc_5ua_mhz,tt_3v0_cold,0.01104,MHz,schematic\n")
    runs = values.bench_figures(values.read(path), "loop", "tt_5v0_cold")
    assert runs == {None: {"gain": 52240400000000.0, "fosc_5ua_mhz": 0.8906}}


@pytest.mark.parametrize("where,corner,point", [
    ("tt_5v0_cold", "tt_5v0_cold", None),
    ("tt_5v0_cold iin_ua=1.0", "tt_5v0_cold", ("iin_ua", 1.0)),
    ("ff_3v0_hot vdd=3", "ff_3v0_hot", ("vdd", 3.0)),
    ("tt_5v0_cold iin_ua=6.5e-01", "tt_5v0_cold", ("iin_ua", 0.65)),
])
def test_split_where(where, corner, point):
    assert values.split_where(where) == (corner, point)


@pytest.mark.parametrize("where", [
    "", "tt_5v0_cold iin_ua", "tt_5v0_cold iin_ua=", "tt_5v0_cold iin_ua=x", "tt_5v0_cold iin_ua=nan",
    "tt_5v0_cold =1", "tt_5v0_cold iin_ua=1 vdd=3", "tt_5v0_cold, mean of 3 samples", " tt_5v0_cold",
    "tt_5v0_cold  iin_ua=1",
])
def test_bad_where_fails(tmp_path, where):
    path = write(tmp_path, HEAD + "op_vn_v,tt_5v0_cold,3.5,V,schematic\n"
                 + f'op_vstar_v,"{where}",3.5,V,schematic\n')
    with pytest.raises(values.ValuesError, match="values.csv:3: cannot split where"):
        values.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(values.ValuesError, match="values.csv: no such file"):
        values.read(tmp_path / "values.csv")


@pytest.mark.parametrize("text", [
    "", "\n", "row,where,value,unit\n", "row,where,value,unit,netlist,extra\n",
    "Row,where,value,unit,netlist\n", "op_vn_v,tt_5v0_cold,3.5,V,schematic\n",
])
def test_wrong_header_fails(tmp_path, text):
    with pytest.raises(values.ValuesError, match=r"values.csv:1: header .* is not row,where,value,unit,netlist"):
        values.read(write(tmp_path, text + "op_vn_v,tt_5v0_cold,3.5,V,schematic\n"))


@pytest.mark.parametrize("value,match", [
    ("3.5.1", "not a number"), ("", "not a number"), ("3,5", "fields"), ("0x1p3", "not a number"),
    ("nan", "not finite"), ("NaN", "not finite"), ("inf", "not finite"), ("-inf", "not finite"),
])
def test_garbled_or_non_finite_value_fails(tmp_path, value, match):
    path = write(tmp_path, HEAD + "op_vn_v,tt_5v0_cold,3.5,V,schematic\n"
                 + f"op_vstar_v,tt_5v0_cold,{value},V,schematic\n")
    with pytest.raises(values.ValuesError, match=rf"values.csv:3: .*{match}"):
        values.read(path)


@pytest.mark.parametrize("line", [
    "op_vstar_v,tt_5v0_cold,3.5,V\n", "\n", "op vstar,tt_5v0_cold,3.5,V,schematic\n",
    ",tt_5v0_cold,3.5,V,schematic\n",
])
def test_garbled_line_fails(tmp_path, line):
    with pytest.raises(values.ValuesError, match="values.csv:3: "):
        values.read(write(tmp_path, HEAD + "op_vn_v,tt_5v0_cold,3.5,V,schematic\n" + line))


@pytest.mark.parametrize("first,second", [
    ("tt_5v0_cold iin_ua=1.0", "tt_5v0_cold iin_ua=1.0"),
    ("tt_5v0_cold iin_ua=1", "tt_5v0_cold iin_ua=1.0"),
    ("tt_5v0_cold", "tt_5v0_cold"),
])
def test_doubled_row_fails(tmp_path, first, second):
    # a different value on the second line: neither may win
    path = write(tmp_path, HEAD + f"op_vstar_v,{first},3.75,V,schematic\n"
                 + "op_vn_v,tt_5v0_cold,3.75,V,schematic\n"
                 + f"op_vstar_v,{second},3.80,V,schematic\n")
    with pytest.raises(values.ValuesError, match="values.csv:4: row op_vstar_v at .* again .*line 2"):
        values.read(path)


def test_same_row_elsewhere_is_not_doubled(tmp_path):
    path = write(tmp_path, HEAD + "op_vstar_v,tt_5v0_cold iin_ua=1.0,3.75,V,schematic\n"
                 + "op_vstar_v,tt_5v0_cold iin_ua=10.0,3.30,V,schematic\n"
                 + "op_vstar_v,tt_3v0_cold iin_ua=1.0,1.48,V,schematic\n"
                 + "op_vstar_v,tt_5v0_cold,3.60,V,schematic\n")
    assert len(values.read(path)) == 4


def test_needed_figure_missing_at_one_point(tmp_path):
    # op_cc_ff is cut at 10 uA only
    text = OP.read_text()
    cut = [line for line in text.splitlines(keepends=True)
           if not line.startswith("op_cc_ff,tt_5v0_cold iin_ua=10.0,")]
    assert len(cut) == len(text.splitlines()) - 1
    runs = values.bench_figures(values.read(write(tmp_path, "".join(cut))), "op", "tt_5v0_cold")
    names = ["vstar_v", "cc_ff"]
    assert len(values.need(values.at_point(runs, "iin_ua", 1.0), names, "op at 1 uA")) == 2
    with pytest.raises(values.ValuesError, match="op at 10 uA: no row for cc_ff$"):
        values.need(values.at_point(runs, "iin_ua", 10.0), names, "op at 10 uA")


def test_need_names_every_missing_figure_in_order():
    figs = {"b": 2.0, "d": 4.0}
    assert values.need(figs, ["d", "b"], "x") == [4.0, 2.0]
    with pytest.raises(values.ValuesError, match="x: no row for a, c$"):
        values.need(figs, ["a", "b", "c", "d"], "x")


def test_point_not_run_fails():
    runs = {("iin_ua", 1.0): {"vn_v": 1.0}, None: {"vn_v": 2.0}}
    assert values.at_point(runs, "iin_ua", 1.00005) == {"vn_v": 1.0}
    for name, value in (("iin_ua", 1.00011), ("iin_ua", 0.99989), ("vdd", 1.0)):
        with pytest.raises(values.ValuesError, match="no run with rows at iin_ua|no run with rows at vdd"):
            values.at_point(runs, name, value)


@pytest.mark.parametrize("order", [(1.0, 1.00005), (1.00005, 1.0)])
def test_two_runs_at_one_point_fail_in_either_order(order):
    # the lookup must not take whichever run comes first
    runs = {("iin_ua", order[0]): {"vn_v": 1.0}, ("iin_ua", order[1]): {"vn_v": 2.0}}
    with pytest.raises(values.ValuesError, match="2 runs at iin_ua = 1"):
        values.at_point(runs, "iin_ua", 1.0)


def test_bench_prefix_is_stripped_once():
    rows = [values.Value("op_vn_v", "tt", None, 1.0, "V", "schematic", 2),
            values.Value("op_op_v", "tt", None, 2.0, "V", "schematic", 3),
            values.Value("opx_vn_v", "tt", None, 3.0, "V", "schematic", 4),
            values.Value("fi_fmhz_1", "tt", None, 4.0, "MHz", "schematic", 5)]
    assert values.bench_figures(rows, "op", "tt") == {None: {"vn_v": 1.0, "op_v": 2.0}}
