import pytest

from jujgen.pattern import DUMMY, centre, centroid, common_centroid, interdigitated


def perimeter(m, r, c):
    return r in (0, len(m) - 1) or c in (0, len(m[0]) - 1)


@pytest.mark.parametrize("counts,rows", [
    ({"A": 1, "B": 4}, 1), ({"B": 4, "A": 1}, 1),      # unequal groups, both orders
    ({"A": 2, "B": 6}, 2), ({"B": 6, "A": 2}, 2),
    ({"A": 1, "B": 8}, 3), ({"B": 8, "A": 1}, 3),
    ({"A": 4, "B": 4}, 2),
])
def test_centroids_at_centre(counts, rows):
    m = common_centroid(counts, rows)
    for k in counts:
        assert centroid(m, k) == pytest.approx(centre(m))
        assert sum(row.count(k) for row in m) == counts[k]


@pytest.mark.parametrize("counts,rows", [({"A": 1, "B": 4}, 1), ({"A": 2, "B": 6}, 2), ({"A": 1, "B": 8}, 3)])
def test_dummies_only_on_perimeter(counts, rows):
    m = common_centroid(counts, rows)
    for r, row in enumerate(m):
        for c, x in enumerate(row):
            if x == DUMMY:
                assert perimeter(m, r, c), (r, c)
    # and the perimeter is all dummies
    assert all(x == DUMMY for x in (row[0] for row in m))
    assert all(x == DUMMY for x in (row[-1] for row in m))


def test_order_of_groups_does_not_change_the_pattern():
    assert common_centroid({"A": 1, "B": 4}) == common_centroid({"B": 4, "A": 1})


def test_two_odd_groups_raise():
    with pytest.raises(ValueError, match="odd counts"):
        common_centroid({"A": 1, "B": 3})


def test_odd_group_without_centre_cell_raises():
    with pytest.raises(ValueError, match="lacks"):
        common_centroid({"A": 1, "B": 4}, rows=2)


@pytest.mark.parametrize("bad", [{}, {"A": 0}, {"A": 1.5}, {"D": 2}])
def test_bad_counts_raise(bad):
    with pytest.raises(ValueError):
        common_centroid(bad)


def test_interdigitated():
    assert interdigitated({"B": 2, "A": 2}) == [[DUMMY, "A", "B", "A", "B", DUMMY]]
