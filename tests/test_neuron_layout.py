"""The neuron's bias matrices: counts per row, dummies at the ends, each
starve source under its own stage, the input diode symmetric about the
centre; a diode that does not fit the matrix raises."""
import pytest

from jujgen.cells.neuron import neuron
from jujgen.cells.neuron_layout import bias_rows


def count(row, label):
    return sum(x == label for x in row)


@pytest.mark.parametrize("n", [3, 5, 7])
def test_counts_and_end_dummies(n):
    rows = bias_rows(n, n - 1)
    nrow, prow = rows["nfet"], rows["pfet"]
    assert len(nrow) == len(prow) == 2 * n + 2 and rows["lead"] == 1
    for row in (nrow, prow):
        assert row[0] == row[-1] == "D"
        assert all(count(row, f"S{k}") == 1 for k in range(1, n + 1))
    assert count(nrow, "A") == n - 1 and count(nrow, "M") == 1 and count(nrow, "D") == 2
    assert count(prow, "P") == 1 and count(prow, "A") == 0 and count(prow, "D") == n + 1


def test_five_stage_rows():
    rows = bias_rows(5, 4)
    assert rows["nfet"] == ["D", "A", "S1", "S2", "A", "S3", "M", "A", "S4", "S5", "A", "D"]
    assert rows["pfet"] == ["D", "D", "S1", "S2", "D", "S3", "P", "D", "S4", "S5", "D", "D"]


@pytest.mark.parametrize("n", [3, 5, 7])
def test_starve_source_under_its_stage(n):
    rows = bias_rows(n, n - 1)
    for row in (rows["nfet"], rows["pfet"]):
        for j, label in enumerate(row[1:-1]):
            if label.startswith("S"):
                assert j // 2 + 1 == int(label[1:])


@pytest.mark.parametrize("n", [3, 5, 7])
def test_input_diode_common_centroid(n):
    row = bias_rows(n, n - 1)["nfet"]
    places = [j for j, x in enumerate(row) if x == "A"]
    assert sum(places) / len(places) == pytest.approx((len(row) - 1) / 2)


@pytest.mark.parametrize("n,units", [(5, 6), (4, 4), (3, 5)])
def test_large_diode_grows_both_ends(n, units):
    rows = bias_rows(n, units)
    nrow = rows["nfet"]
    assert count(nrow, "A") == units and nrow[0] == nrow[-1] == "D"
    assert rows["lead"] > 1
    core = nrow[rows["lead"]:rows["lead"] + 2 * n]
    assert all(j // 2 + 1 == int(x[1:]) for j, x in enumerate(core) if x.startswith("S"))


@pytest.mark.parametrize("units", [0, 2.5, -1])
def test_bad_diode_raises(units):
    with pytest.raises(ValueError, match="units"):
        bias_rows(5, units)


@pytest.mark.parametrize("n", [3, 5, 7])
def test_ring_draws(n):
    part = neuron(n)
    assert part.cell is not None and part.bbox().width() > 0


def test_even_ring_of_the_fault_draws(monkeypatch):
    """The even_ring fault builds four stages; its build must not fail on routing."""
    import jujgen.cells.neuron as cell
    monkeypatch.setattr(cell, "check_n", lambda n: int(n))
    assert cell.neuron(4).cell is not None
