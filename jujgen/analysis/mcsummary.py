"""Synapse Monte Carlo figures per corner from a values.csv of the mc bench."""
import csv
import math
import re
import sys
from pathlib import Path

ROWS = {"ratio": ("mean", "err_sq_mean"),
        "ratio_mean": ("mean", "err_mean"),
        "ratio_sigma": ("sigma", "err_sigma")}
WHERE = re.compile(r"^(\w+), (mean|sigma) of (\d+) samples$")


class SummaryError(Exception):
    pass


def read(path):
    """{corner: {err_sq_mean, err_mean, err_sigma, samples}} from a values.csv."""
    path = Path(path)
    if not path.is_file():
        raise SummaryError(f"{path}: no such file")
    with path.open(newline="") as f:
        rows = list(csv.DictReader(f))
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise SummaryError(f"{path}: not a signoff values.csv (no row, where, value columns)")

    corners = {}
    for r in rows:
        if r["row"] not in ROWS:
            continue
        statistic, key = ROWS[r["row"]]
        m = WHERE.match(r["where"] or "")
        if not m or m.group(2) != statistic:
            raise SummaryError(f"{path}: row {r['row']}: cannot read where = {r['where']!r}")
        try:
            value = float(r["value"])
        except (TypeError, ValueError):
            raise SummaryError(f"{path}: row {r['row']}: value {r['value']!r} is not a number")
        if not math.isfinite(value):
            raise SummaryError(f"{path}: row {r['row']}: value {r['value']!r} is not finite")
        corner, samples = m.group(1), int(m.group(3))
        entry = corners.setdefault(corner, {"samples": samples})
        if entry["samples"] != samples:
            raise SummaryError(f"{path}: {corner}: rows disagree on the number of samples")
        entry[key] = value

    if not corners:
        raise SummaryError(f"{path}: holds none of the rows {', '.join(ROWS)}")
    for corner, entry in corners.items():
        missing = [row for row, (_, key) in ROWS.items() if key not in entry]
        if missing:
            raise SummaryError(f"{path}: {corner}: row {', '.join(missing)} missing")
        n = entry["samples"]
        if n < 2:
            raise SummaryError(f"{path}: {corner}: {n} sample gives no sigma")
        # signoff gives the sample sigma (n - 1), so RMS^2 = mean^2 + sigma^2 (n - 1) / n
        entry["err_rms"] = math.sqrt(entry["err_mean"] ** 2 + entry["err_sigma"] ** 2 * (n - 1) / n)
    return corners


def table(corners):
    lines = ["| corner | samples | mean e1 (%) | sigma e1 (%) | RMS e1 (%) | mean max(e1^2, e15^2) (%^2) |",
             "|---|---|---|---|---|---|"]
    for corner in sorted(corners):
        e = corners[corner]
        lines.append(f"| {corner} | {e['samples']} | {e['err_mean']:.3f} | {e['err_sigma']:.3f} "
                     f"| {e['err_rms']:.3f} | {e['err_sq_mean']:.3f} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 1:
        print("usage: python -m jujgen.analysis.mcsummary VALUES.CSV", file=sys.stderr)
        return 2
    try:
        corners = read(argv[0])
    except SummaryError as e:
        print(f"mcsummary: {e}", file=sys.stderr)
        return 1
    print(table(corners))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
