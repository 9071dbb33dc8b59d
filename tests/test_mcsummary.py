"""The Monte Carlo summary: missing and garbled files fail, known values give
the hand-computed figures."""
import math

import pytest

from jujgen.analysis import mcsummary

HEAD = "row,where,value,unit,netlist\n"


def good(corner="tt_3v0_cold", n=3, mean=1.0, sigma=2.0, sq=4.5):
    return (f'ratio,"{corner}, mean of {n} samples",{sq},%^2,schematic\n'
            f'ratio_mean,"{corner}, mean of {n} samples",{mean},%,schematic\n'
            f'ratio_sigma,"{corner}, sigma of {n} samples",{sigma},%,schematic\n')


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_known_values(tmp_path):
    # e1 = 1, -1, 3 %: mean 1, sample sigma 2, RMS sqrt(11/3)
    corners = mcsummary.read(write(tmp_path, HEAD + good()))
    e = corners["tt_3v0_cold"]
    assert e["err_mean"] == 1.0 and e["err_sigma"] == 2.0 and e["err_sq_mean"] == 4.5
    assert e["err_rms"] == pytest.approx(math.sqrt(11 / 3))


def test_corners_apart(tmp_path):
    text = HEAD + good() + good("tt_5v0_hot", 40, 0.5, 1.0, 1.2)
    corners = mcsummary.read(write(tmp_path, text))
    assert set(corners) == {"tt_3v0_cold", "tt_5v0_hot"}
    assert corners["tt_5v0_hot"]["err_rms"] == pytest.approx(math.sqrt(0.25 + 39 / 40))
    assert "| tt_5v0_hot | 40 | 0.500 | 1.000 |" in mcsummary.table(corners)


def test_missing_file_fails(tmp_path, capsys):
    assert mcsummary.main([str(tmp_path / "values.csv")]) == 1
    assert "no such file" in capsys.readouterr().err


@pytest.mark.parametrize("text,match", [
    ("", "not a signoff values.csv"),
    ("garbage\x00,,\n1,2\n", "not a signoff values.csv"),
    (HEAD + "supply,ss_5v0_cold,51.7,uA,schematic\n", "holds none"),
    (HEAD + good().replace("4.5", "nan"), "not finite"),
    (HEAD + good().replace(",1.0,", ",x,"), "not a number"),
    (HEAD + good().replace("mean of 3 samples\",1.0", "tt_3v0_cold\",1.0"), "cannot read"),
    (HEAD + "\n".join(good().splitlines()[:2]) + "\n", "ratio_sigma missing"),
    (HEAD + good().replace("sigma of 3", "sigma of 4"), "disagree"),
    (HEAD + good(n=1), "no sigma"),
])
def test_garbled_file_fails(tmp_path, text, match):
    with pytest.raises(mcsummary.SummaryError, match=match):
        mcsummary.read(write(tmp_path, text))
