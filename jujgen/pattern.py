"""Pure functions: matrices of device labels for matched devices.

    common_centroid({"A": 1, "B": 4}, rows=1) -> [["D", "B", "A", "B", "B", "D"]] ...
    interdigitated({"A": 2, "B": 2})          -> [["D", "A", "B", "A", "B", "D"]]

Labels are strings; "D" is a dummy.  Dummies lie only on the perimeter: a
column at each end of every row, and, where rows > 1, a row above and below.
A matrix is a list of rows, row 0 at the bottom.
"""
import math

DUMMY = "D"


def centroid(matrix, label):
    """Mean (row, column) of the cells holding label."""
    cells = [(r, c) for r, row in enumerate(matrix) for c, x in enumerate(row) if x == label]
    if not cells:
        raise ValueError(f"label {label!r} is not in the matrix")
    return (sum(r for r, _ in cells) / len(cells), sum(c for _, c in cells) / len(cells))


def centre(matrix):
    return ((len(matrix) - 1) / 2, (len(matrix[0]) - 1) / 2)


def _check(counts):
    if not counts:
        raise ValueError("no devices given")
    for k, n in counts.items():
        if k == DUMMY:
            raise ValueError(f"label {DUMMY!r} is kept for dummies")
        if int(n) != n or n < 1:
            raise ValueError(f"group {k!r}: count {n} is not a whole number >= 1")


def _with_dummies(core, dummy_rows):
    cols = len(core[0]) + 2
    rows = [[DUMMY] + list(r) + [DUMMY] for r in core]
    if dummy_rows:
        rows = [[DUMMY] * cols] + rows + [[DUMMY] * cols]
    return rows


def common_centroid(counts, rows=1, dummies=True):
    """Place each group point-symmetrically about the array centre, so every
    group's centroid is the centre.  Groups are spread by taking the
    symmetric pairs from the centre outwards and handing them out in turn.

    The centre cell exists only when rows and columns are both odd; a group of
    odd count needs it.  More than one odd group, or an odd group with no
    centre cell, raises ValueError (common-centroid rule: each group in
    symmetric pairs, at most one group on the centre)."""
    _check(counts)
    total = sum(counts.values())
    if int(rows) != rows or rows < 1:
        raise ValueError(f"rows = {rows}: a whole number >= 1")
    cols = math.ceil(total / rows)
    odd = [k for k, n in counts.items() if n % 2]
    # the centre cell exists only for odd rows and odd columns
    if odd and (rows % 2 == 0 or cols % 2 == 0):
        # try one more column to make an odd width
        if rows % 2 == 1:
            cols += 1
    has_centre = rows % 2 == 1 and cols % 2 == 1
    if len(odd) > 1 or (odd and not has_centre):
        raise ValueError(f"groups {odd} have odd counts: a common centroid takes at most one "
                         f"odd group, on the centre cell, which a {rows} x {cols} array "
                         f"{'has' if has_centre else 'lacks'}")
    grid = [[None] * cols for _ in range(rows)]
    cr, cc = (rows - 1) / 2, (cols - 1) / 2
    left = dict(counts)
    if has_centre and odd:
        grid[rows // 2][cols // 2] = odd[0]
        left[odd[0]] -= 1
    elif has_centre:
        grid[rows // 2][cols // 2] = DUMMY
    pairs = []
    for r in range(rows):
        for c in range(cols):
            m = (rows - 1 - r, cols - 1 - c)
            if (r, c) < m:
                pairs.append(((r, c), m))
    pairs.sort(key=lambda p: ((p[0][0] - cr) ** 2 + (p[0][1] - cc) ** 2, p[0]))
    order = sorted(left)           # a fixed order, whatever order counts came in
    for a, b in pairs:
        live = [k for k in order if left[k] > 0]
        if live:
            # the group with the largest share still to place goes next
            k = max(live, key=lambda k: (left[k] / counts[k], -order.index(k)))
            left[k] -= 2
            label = k
        else:
            label = DUMMY
        grid[a[0]][a[1]] = label
        grid[b[0]][b[1]] = label
    return _with_dummies(grid, dummies and rows > 1) if dummies else grid


def interdigitated(counts, dummies=True):
    """One row, groups taken in turn (A B A B ...), dummies at both ends."""
    _check(counts)
    left = dict(counts)
    order = sorted(left)
    row = []
    while any(left.values()):
        for k in order:
            if left[k]:
                row.append(k)
                left[k] -= 1
    return _with_dummies([row], False) if dummies else [row]
