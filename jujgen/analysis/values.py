"""Figures of one bench from the values.csv that `signoff sim ... --out DIR` leaves in DIR/spec."""
import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
_NAME = re.compile(r"[A-Za-z_]\w*")
_CORNER = re.compile(r"\w+")


class ValuesError(Exception):
    """A values.csv that is missing or unreadable, or a figure that it does not hold."""


@dataclass(frozen=True)
class Value:
    row: str
    corner: str
    point: tuple[str, float] | None     # the --at NAME and its value, None without --at
    value: float
    unit: str
    netlist: str
    line: int


def split_where(where):
    """(corner, point) of a where such as 'tt_5v0_cold' or 'tt_5v0_cold iin_ua=1.0'.
    ValueError for anything else."""
    bad = ValueError(f"cannot split where {where!r} into a corner and a NAME=VALUE point")
    parts = where.split(" ")
    if not 1 <= len(parts) <= 2 or not _CORNER.fullmatch(parts[0]):
        raise bad
    if len(parts) == 1:
        return parts[0], None

    name, _, text = parts[1].partition("=")
    try:
        value = float(text)
    except ValueError:
        raise bad from None
    if not _NAME.fullmatch(name) or not math.isfinite(value):
        raise bad
    return parts[0], (name, value)


def read(path):
    """Every line of a values.csv as a Value, in file order."""
    path = Path(path)
    try:
        with path.open(newline="") as f:
            lines = list(csv.reader(f))
    except FileNotFoundError:
        raise ValuesError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError, csv.Error) as e:
        raise ValuesError(f"{path}: cannot read: {e}") from None

    if not lines or lines[0] != HEADER:
        head = ",".join(lines[0]) if lines else ""
        raise ValuesError(f"{path}:1: header {head!r} is not {','.join(HEADER)}")

    out = []
    seen = {}
    for number, fields in enumerate(lines[1:], start=2):
        here = f"{path}:{number}"
        if len(fields) != len(HEADER):
            raise ValuesError(f"{here}: {len(fields)} fields, not {len(HEADER)}")
        row, where, text, unit, netlist = fields
        if not _NAME.fullmatch(row):
            raise ValuesError(f"{here}: row name {row!r}")
        try:
            corner, point = split_where(where)
        except ValueError as e:
            raise ValuesError(f"{here}: {e}") from None
        try:
            value = float(text)
        except ValueError:
            raise ValuesError(f"{here}: value {text!r} of row {row} is not a number") from None
        if not math.isfinite(value):
            raise ValuesError(f"{here}: value {text!r} of row {row} is not finite")

        key = (row, corner, point)
        if key in seen:
            raise ValuesError(f"{here}: row {row} at {where} again (first on line {seen[key]})")
        seen[key] = number
        out.append(Value(row, corner, point, value, unit, netlist, number))
    return out


def bench_figures(values, bench, corner):
    """{point: {figure: value}} of one bench at one corner, from rows named BENCH_FIGURE.
    The point is None for a run without --at."""
    prefix = bench + "_"
    out = {}
    for v in values:
        if v.corner == corner and v.row.startswith(prefix):
            out.setdefault(v.point, {})[v.row[len(prefix):]] = v.value
    return out


def at_point(runs, name, value, rel=1e-4):
    """Figures of the run at the --at point name = value (within rel) from bench_figures.
    ValuesError when no run, or more than one, is there."""
    hits = [p for p in runs if p is not None and p[0] == name
            and math.isclose(p[1], value, rel_tol=rel, abs_tol=0.0)]
    if len(hits) != 1:
        found = "no run with rows" if not hits else f"{len(hits)} runs"
        raise ValuesError(f"{found} at {name} = {value:.6g}")
    return runs[hits[0]]


def need(figures, names, what):
    """The figures of names, in that order; ValuesError naming every one that is missing."""
    missing = [n for n in names if n not in figures]
    if missing:
        raise ValuesError(f"{what}: no row for {', '.join(missing)}")
    return [figures[n] for n in names]
