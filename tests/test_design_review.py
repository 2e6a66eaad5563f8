"""Tests of the review table"""

import subprocess
from pathlib import Path

import pytest

from cases import review_cases as cases
from pisgrid.checks import review_table

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "doc" / "design_review.rst"


def check(path):
    print(f"checking {path.name}")
    return review_table.check(path, ROOT)


def replaced(finding, **cells):
    rows = [row for row in cases.ROWS if row[0] != finding]
    return rows + [cases.row(finding, **cells)]


# the project's own table
def test_project_table_has_every_finding_graded_and_covered():
    rows = check(TABLE)
    findings = [row[0] for row in rows]
    assert findings[:32] == [f"R{number}" for number in range(1, 33)]
    assert findings[32:] == ["C1", "C2", "C3"]
    assert {row[2] for row in rows} == {"high", "medium"}


def test_review_md_is_gone():
    assert not (ROOT / "docs" / "review.md").exists()


def test_written_table_passes(tmp_path):
    rows = check(cases.write(tmp_path / "review.rst", cases.ROWS))
    assert len(rows) == 33
    assert rows[3][4].startswith("The fault ``cascode_gate_open``")


# rows that must fail
@pytest.mark.parametrize("finding", ["R1", "R7", "R32"])
def test_missing_finding_fails(tmp_path, finding):
    rows = [row for row in cases.ROWS if row[0] != finding]
    with pytest.raises(review_table.ReviewError, match=f"row {finding}: missing"):
        check(cases.write(tmp_path / "review.rst", rows))


@pytest.mark.parametrize("severity", ["", "severe", "High", "low"])
def test_row_without_a_known_severity_fails(tmp_path, severity):
    path = cases.write(tmp_path / "review.rst", replaced("R3", severity=severity))
    with pytest.raises(review_table.ReviewError, match="row R3: severity"):
        check(path)


@pytest.mark.parametrize("column", ["cover", "fix", "failing"])
def test_row_without_cover_fix_or_failing_case_fails(tmp_path, column):
    path = cases.write(tmp_path / "review.rst", replaced("R5", **{column: ""}))
    with pytest.raises(review_table.ReviewError, match="row R5: no "):
        check(path)


@pytest.mark.parametrize("literal", [
    "tests/test_no_such_file.py",
    "docs/none.md",
    "test_no_such_case",
    "tests/test_antenna.py::test_no_such_case",
    "tests/test_antenna.py::test_listed_crash_fails",
    "make no-such-target",
    "no_such_row",
])
def test_existing_cover_naming_what_is_not_there_fails(tmp_path, literal):
    path = cases.write(tmp_path / "review.rst", replaced("R9", cover=f"``README.md`` and ``{literal}``"))
    with pytest.raises(review_table.ReviewError, match=f"row R9: the cover names {literal}, which is not"):
        check(path)


@pytest.mark.parametrize("literal", [
    "tests/test_antenna.py",
    "tests/faults",
    "test_deleted_ring_fails_on_its_own",
    "tests/test_antenna.py::test_unreadable_report_fails[antenna_missing.lyrdb-no report]",
    "make layout-check",
    "dac8_layout_ntap_ring",
    "dac8",
])
def test_existing_cover_naming_what_is_there_passes(tmp_path, literal):
    check(cases.write(tmp_path / "review.rst", replaced("R9", cover=f"``{literal}``")))


@pytest.mark.parametrize("state", ["now", "now in part, steps 6 and 9"])
def test_existing_cover_naming_nothing_fails(tmp_path, state):
    path = cases.write(tmp_path / "review.rst", replaced("R9", cover="The order of work of the plan.", state=state))
    with pytest.raises(review_table.ReviewError, match="row R9: the cover of a row in state now names no file"):
        check(path)


def test_planned_cover_may_name_nothing_yet(tmp_path):
    check(cases.write(tmp_path / "review.rst", replaced("R9", cover="The step bench of dac8.", state="step 6")))


def test_planned_cover_may_name_what_is_not_built(tmp_path):
    path = cases.write(tmp_path / "review.rst", replaced("R9", cover="``benches/step.sp``", state="step 6"))
    check(path)


def test_cover_of_a_row_now_in_part_is_checked(tmp_path):
    path = cases.write(tmp_path / "review.rst",
                       replaced("R9", cover="``benches/crossings.sp``", state="now in part, and step 14"))
    with pytest.raises(review_table.ReviewError, match="names benches/crossings.sp"):
        check(path)


@pytest.mark.parametrize("state, passes", [
    ("step 15", True), ("steps 1 to 15", True), ("step 16", False), ("step 0", False),
    ("soon", False), ("", False), ("planned", False),
])
def test_state_is_now_or_a_step_of_the_order(tmp_path, state, passes):
    path = cases.write(tmp_path / "review.rst", replaced("R2", state=state))
    if passes:
        check(path)
    else:
        with pytest.raises(review_table.ReviewError, match="row R2: (step|state)"):
            check(path)


@pytest.mark.parametrize("finding", ["X1", "R", "R01", "r2", ""])
def test_bad_id_fails(tmp_path, finding):
    path = cases.write(tmp_path / "review.rst", cases.ROWS + [cases.row(finding)])
    with pytest.raises(review_table.ReviewError, match="the ID is not R or C"):
        check(path)


def test_repeated_id_fails(tmp_path):
    path = cases.write(tmp_path / "review.rst", cases.ROWS + [cases.row("R12")])
    with pytest.raises(review_table.ReviewError, match="row R12: given twice"):
        check(path)


# unreadable documents
def test_row_with_a_missing_cell_fails(tmp_path):
    rows = list(cases.ROWS)
    rows[10] = rows[10][:5]
    with pytest.raises(review_table.ReviewError, match="row R11 has 5 cells, not 6"):
        check(cases.write(tmp_path / "review.rst", rows))


def test_wrong_header_fails(tmp_path):
    header = ("ID", "Finding", "Severity", "Fix", "Cover", "State")
    with pytest.raises(review_table.ReviewError, match="the header is"):
        check(cases.write(tmp_path / "review.rst", cases.ROWS, header=header))


def test_table_without_header_rows_fails(tmp_path):
    with pytest.raises(review_table.ReviewError, match="no :header-rows:"):
        check(cases.write(tmp_path / "review.rst", cases.ROWS, options=(":widths: 1 1 1 1 1 1",)))


def test_garbled_line_fails(tmp_path):
    path = cases.write(tmp_path / "review.rst", cases.ROWS)
    lines = path.read_text().splitlines()
    lines[20] = "    - a cell one space off"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(review_table.ReviewError, match="line 21 is no row, cell or continuation"):
        check(path)


def test_table_without_rows_fails(tmp_path):
    path = tmp_path / "review.rst"
    path.write_text(".. list-table:: Findings\n   :header-rows: 1\n\nText.\n")
    with pytest.raises(review_table.ReviewError, match="no rows"):
        check(path)


@pytest.mark.parametrize("count", [0, 2])
def test_document_without_exactly_one_table_fails(tmp_path, count):
    path = tmp_path / "review.rst"
    path.write_text("Design review\n=============\n\n" + cases.text(cases.ROWS) * count)
    with pytest.raises(review_table.ReviewError, match=f"{count} list-tables, not 1"):
        check(path)


def test_missing_document_fails(tmp_path):
    with pytest.raises(review_table.ReviewError, match="no such file"):
        check(tmp_path / "review.rst")


def test_undecodable_document_fails(tmp_path):
    path = tmp_path / "review.rst"
    path.write_bytes(cases.text(cases.ROWS).encode() + b"\xff\xfe")
    with pytest.raises(review_table.ReviewError, match="not UTF-8"):
        check(path)


# command line
def test_command_line_passes_on_the_project_table(capsys):
    assert review_table.main([str(TABLE), "--root", str(ROOT)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "review table: PASS"


def test_command_line_fails_on_a_bad_table(tmp_path, capsys):
    path = cases.write(tmp_path / "review.rst", cases.ROWS[1:])
    assert review_table.main([str(path), "--root", str(ROOT)]) == 1
    assert "review table: FAIL" in capsys.readouterr().out


# only what git tracks is in the repository
def test_untracked_file_is_not_in_the_repository(tmp_path):
    root = tmp_path / "repository"
    (root / "docs").mkdir(parents=True)
    (root / "docs" / "kept.md").write_text("kept\n")
    (root / "docs" / "left.md").write_text("left\n")
    (root / "tests").mkdir()
    (root / "tests" / "test_left.py").write_text("def test_left_out():\n    pass\n")
    for command in (["init", "-q"], ["add", "docs/kept.md"]):
        subprocess.run(["git", "-C", str(root), *command], check=True)
    planned = [cases.row(f"R{number}", state="step 2") for number in range(1, 33) if number != 9]
    for literal, passes in (("docs/kept.md", True), ("docs/", True), ("docs/left.md", False),
                            ("test_left_out", False), ("tests/test_left.py::test_left_out", False)):
        path = cases.write(tmp_path / "review.rst", planned + [cases.row("R9", cover=f"``{literal}``")])
        print(f"cover {literal}")
        if passes:
            review_table.check(path, root)
        else:
            with pytest.raises(review_table.ReviewError, match=f"names {literal}, which is not"):
                review_table.check(path, root)


def test_folder_outside_a_repository_fails(tmp_path):
    path = cases.write(tmp_path / "review.rst", cases.ROWS)
    with pytest.raises(review_table.ReviewError, match="cannot list the files"):
        review_table.check(path, tmp_path)
