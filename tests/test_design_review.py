"""The review table (doc/design_review.rst) and small cases of it."""
import io
from pathlib import Path

import pytest
from docutils import nodes
from docutils.core import publish_doctree

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "doc" / "design_review.rst"
CASES = Path(__file__).parent / "cases"

COLUMNS = ("id", "finding", "failing case", "severity", "fix or reason for none",
           "test or run that covers it")
SEVERITIES = ("high", "medium", "low")
IDS = ([f"R{k}" for k in range(1, 11)] + [f"S{k}" for k in range(1, 4)]
       + [f"N{k}" for k in range(1, 5)] + [f"P{k}" for k in range(1, 7)]
       + [f"Q{k}" for k in range(1, 7)] + [f"V{k}" for k in range(1, 4)]
       + [f"W{k}" for k in range(1, 8)])

# severities as the design review gives them
HIGH = ("R1", "R2", "R3", "R4", "R5", "S1", "N1", "N2", "N3", "P6", "Q1", "Q2", "W1")
LOW = ("P5", "Q6", "V2", "V3", "W3", "W4", "W5", "W6", "W7")
SEVERITY_OF = {finding: "high" if finding in HIGH else "low" if finding in LOW else "medium"
               for finding in IDS}


def children(node, kind):
    return [child for child in node.children if isinstance(child, kind)]


def cells(row):
    return [entry.astext().strip() for entry in children(row, nodes.entry)]


def rows(table, part):
    return [row for group in children(table, nodes.tgroup)
            for section in children(group, part) for row in children(section, nodes.row)]


def table_problems(path):
    """Every fault of the review table in the file at path; an empty list passes."""
    path = Path(path)
    if not path.is_file():
        return [f"{path.name}: missing"]

    # docutils must neither stop on a severe message nor print to stderr
    settings = {"report_level": 1, "halt_level": 5, "warning_stream": io.StringIO(),
                "file_insertion_enabled": False, "raw_enabled": False}
    try:
        document = publish_doctree(path.read_text(), source_path=str(path),
                                   settings_overrides=settings)
    except Exception as e:
        return [f"{path.name}: docutils stopped: {e}"]

    problems = []
    for message in document.findall(nodes.system_message):
        if message["level"] >= 3:
            text = message.children[0].astext() if message.children else message.astext()
            problems.append(f"{path.name}, line {message.get('line', '?')}: "
                            f"docutils level {message['level']}: {text.splitlines()[0]}")

    tables = [table for table in document.findall(nodes.table)
              if any(tuple(cells(row)) == COLUMNS for row in rows(table, nodes.thead))]
    if not tables:
        return problems + [f"{path.name}: no table with the columns {', '.join(COLUMNS)}"]
    if len(tables) > 1:
        return problems + [f"{path.name}: {len(tables)} tables with the review columns"]

    seen = {}
    for number, row in enumerate(rows(tables[0], nodes.tbody), 1):
        values = cells(row)
        name = values[0] if values and values[0] else f"row {number}"
        if values and values[0]:
            if values[0] not in IDS:
                problems.append(f"{name}: unknown id")
            seen[values[0]] = seen.get(values[0], 0) + 1
        if len(values) != len(COLUMNS):
            problems.append(f"{name}: {len(values)} cells, want {len(COLUMNS)}")
            continue
        for column, value in zip(COLUMNS, values):
            if not value:
                problems.append(f"{name}: empty cell in column '{column}'")
        severity = values[COLUMNS.index("severity")]
        if severity and severity not in SEVERITIES:
            problems.append(f"{name}: severity '{severity}' is not one of {', '.join(SEVERITIES)}")
        elif severity and values[0] in SEVERITY_OF and severity != SEVERITY_OF[values[0]]:
            problems.append(f"{name}: severity '{severity}', the review gives "
                            f"'{SEVERITY_OF[values[0]]}'")

    for finding in IDS:
        if finding not in seen:
            problems.append(f"missing id {finding}")
        elif seen[finding] > 1:
            problems.append(f"id {finding} listed {seen[finding]} times")
    return problems


def test_the_review_table_passes():
    assert table_problems(TABLE) == []


@pytest.mark.parametrize("case", ["design_review_good", "design_review_good_grid"])
def test_good_cases_pass(case):
    assert table_problems(CASES / f"{case}.rst") == []


@pytest.mark.parametrize("case, says", [
    ("design_review_empty_cell", "N2: empty cell in column 'fix or reason for none'"),
    ("design_review_bad_severity", "R4: severity 'serious' is not one of high, medium, low"),
    ("design_review_missing_id", "missing id P5"),
    ("design_review_doubled_id", "id S2 listed 2 times"),
    ("design_review_unknown_id", "R11: unknown id"),
    ("design_review_garbled", "docutils level 3: Malformed table."),
    ("design_review_no_table", "no table with the columns"),
])
def test_bad_cases_fail(case, says):
    problems = table_problems(CASES / f"{case}.rst")
    assert any(says in p for p in problems), problems


def test_garbled_case_is_the_good_grid_with_one_border_cut():
    # past the first line, which says what the case is
    good = (CASES / "design_review_good_grid.rst").read_text().splitlines()[1:]
    garbled = (CASES / "design_review_garbled.rst").read_text().splitlines()[1:]
    assert len(good) == len(garbled)
    changed = [k for k, (a, b) in enumerate(zip(good, garbled)) if a != b]
    assert len(changed) == 1 and good[changed[0]].startswith("+")


@pytest.mark.parametrize("severity, ok", [("low", True), ("Low", False), ("lowest", False),
                                          ("high medium", False)])
def test_severity_words(tmp_path, severity, ok):
    text = (CASES / "design_review_good.rst").read_text()
    assert "     - low\n" in text
    case = tmp_path / "table.rst"
    case.write_text(text.replace("     - low\n", f"     - {severity}\n"))
    assert (table_problems(case) == []) is ok


@pytest.mark.parametrize("finding, old, new", [("R1", "high", "medium"), ("R6", "medium", "high"),
                                              ("P5", "low", "medium")])
def test_severity_other_than_the_review_fails(tmp_path, finding, old, new):
    text = (CASES / "design_review_good.rst").read_text()
    row = f"   * - {finding}\n     - f\n     - c\n     - {old}\n"
    assert row in text
    case = tmp_path / "table.rst"
    case.write_text(text.replace(row, row.replace(f"- {old}", f"- {new}")))
    assert table_problems(case) == [f"{finding}: severity '{new}', the review gives '{old}'"]


def test_missing_file_fails(tmp_path):
    assert table_problems(tmp_path / "design_review.rst") == ["design_review.rst: missing"]


def test_row_with_a_cell_short_fails(tmp_path):
    text = (CASES / "design_review_good.rst").read_text()
    case = tmp_path / "table.rst"
    # a list-table row one item short is refused by docutils itself
    case.write_text(text.replace("   * - P6\n     - f\n", "   * - P6\n"))
    problems = table_problems(case)
    assert any("docutils level 3" in p for p in problems), problems


def test_two_review_tables_fail(tmp_path):
    text = (CASES / "design_review_good.rst").read_text()
    table = text[text.index(".. list-table::"):]
    case = tmp_path / "table.rst"
    case.write_text(text + "\n" + table)
    assert table_problems(case) == ["table.rst: 2 tables with the review columns"]


def test_spanned_cell_fails(tmp_path):
    lines = (CASES / "design_review_good_grid.rst").read_text().splitlines()
    k = next(n for n, line in enumerate(lines) if line.startswith("| R3 "))
    # the border between the fix and the cover column left out in R3's row
    cut = lines[k].rindex("|", 0, len(lines[k]) - 1)
    lines[k] = lines[k][:cut] + " " + lines[k][cut + 1:]
    case = tmp_path / "table.rst"
    case.write_text("\n".join(lines) + "\n")
    assert table_problems(case) == ["R3: 5 cells, want 6"]
