"""Listed misses"""

import pytest

from pisgrid.testing.misses import PendingError, parse_rows

PLUGIN = ("-p", "pisgrid.testing.misses")

SAMPLE = """
import pytest

def test_assert():
    assert 1 + 1 == 3

def test_passes():
    assert True

def test_crash():
    open("/nonexistent/tool/output.log")

def test_skips():
    pytest.skip("tool not installed")

@pytest.mark.xfail(reason="marked in the test itself")
def test_marked():
    open("/nonexistent/tool/output.log")
"""

OTHER = """
def test_other():
    assert True
"""


def write_pending(pytester, *rows):
    header = "# Open items\ndac:spec:settling   the step bench is not built yet\n"
    pytester.makefile("", **{"signoff/pending": header + "\n".join(rows) + "\n"})


def run(pytester, *arguments):
    return pytester.runpytest(*PLUGIN, "-rA", *arguments)


# Listed tests

def test_listed_assertion_is_expected(pytester):
    pytester.makepyfile(test_sample=SAMPLE)
    write_pending(pytester, "miss:test_sample.py::test_assert   the sum is known to be wrong")
    result = run(pytester, "test_sample.py::test_assert")
    result.assert_outcomes(xfailed=1)
    result.stdout.fnmatch_lines(["*XFAIL*test_assert*the sum is known to be wrong*"])
    assert result.ret == 0


def test_listed_pass_fails(pytester):
    pytester.makepyfile(test_sample=SAMPLE)
    write_pending(pytester, "miss:test_sample.py::test_passes   expected to fail, passes now")
    result = run(pytester, "test_sample.py::test_passes")
    result.assert_outcomes(failed=1)
    result.stdout.fnmatch_lines(["*XPASS(strict)*expected to fail, passes now*"])
    assert result.ret == pytest.ExitCode.TESTS_FAILED


def test_listed_crash_fails(pytester):
    pytester.makepyfile(test_sample=SAMPLE)
    write_pending(pytester, "miss:test_sample.py::test_crash   the log is known to be short")
    result = run(pytester, "test_sample.py::test_crash")
    result.assert_outcomes(failed=1)
    result.stdout.fnmatch_lines(["*FileNotFoundError*"])
    assert result.ret == pytest.ExitCode.TESTS_FAILED


def test_listed_mark_overrides_own_xfail(pytester):
    pytester.makepyfile(test_sample=SAMPLE)
    write_pending(pytester, "miss:test_sample.py::test_marked   the log is known to be short")
    result = run(pytester, "test_sample.py::test_marked")
    result.assert_outcomes(failed=1)
    assert result.ret == pytest.ExitCode.TESTS_FAILED


def test_listed_skip_fails(pytester):
    pytester.makepyfile(test_sample=SAMPLE)
    write_pending(pytester, "miss:test_sample.py::test_skips   the tool output is known to differ")
    result = run(pytester, "test_sample.py::test_skips")
    result.assert_outcomes(failed=1)
    result.stdout.fnmatch_lines(["*is a listed miss and must run, but it was skipped*"])
    assert result.ret == pytest.ExitCode.TESTS_FAILED


def test_unlisted_failure_still_fails(pytester):
    pytester.makepyfile(test_sample=SAMPLE)
    write_pending(pytester, "miss:test_sample.py::test_crash   the log is known to be short")
    result = run(pytester, "test_sample.py::test_assert")
    result.assert_outcomes(failed=1)
    assert result.ret == pytest.ExitCode.TESTS_FAILED


def test_permission_row_marks_nothing(pytester):
    pytester.makepyfile(test_sample=SAMPLE)
    write_pending(pytester, "miss:*   a listed miss names its test and why it fails")
    result = run(pytester, "test_sample.py::test_assert")
    result.assert_outcomes(failed=1)
    assert result.ret == pytest.ExitCode.TESTS_FAILED


def test_deselected_listed_test_counts_as_collected(pytester):
    pytester.makepyfile(test_sample=SAMPLE)
    write_pending(pytester, "miss:test_sample.py::test_assert   the sum is known to be wrong")
    result = run(pytester, "-k", "test_passes")
    result.assert_outcomes(passed=1)
    assert result.ret == 0


# Rows that name no collected test

def test_dangling_row_fails_whole_run(pytester):
    pytester.makepyfile(test_sample=SAMPLE, test_other=OTHER)
    write_pending(pytester, "miss:test_sample.py::test_renamed   the old name of a test")
    result = run(pytester)
    result.stderr.fnmatch_lines(["*signoff/pending:3: miss:test_sample.py::test_renamed names no collected test*"])
    assert result.ret == pytest.ExitCode.USAGE_ERROR


def test_dangling_row_fails_whole_run_with_keyword(pytester):
    pytester.makepyfile(test_sample=SAMPLE, test_other=OTHER)
    write_pending(pytester, "miss:test_gone.py::test_gone   a test of a deleted file")
    result = run(pytester, "-k", "test_other")
    result.stderr.fnmatch_lines(["*miss:test_gone.py::test_gone names no collected test*"])
    assert result.ret == pytest.ExitCode.USAGE_ERROR


def test_dangling_row_fails_under_testpaths(pytester):
    pytester.makeini("[pytest]\ntestpaths = tests\n")
    pytester.makepyfile(**{"tests/test_other": OTHER})
    write_pending(pytester, "miss:tests/test_other.py::test_renamed   the old name of a test")
    result = run(pytester)
    result.stderr.fnmatch_lines(["*miss:tests/test_other.py::test_renamed names no collected test*"])
    assert result.ret == pytest.ExitCode.USAGE_ERROR


def test_subset_run_leaves_rows_of_other_files(pytester):
    pytester.makepyfile(test_sample=SAMPLE, test_other=OTHER)
    write_pending(pytester, "miss:test_sample.py::test_renamed   the old name of a test")
    result = run(pytester, "test_other.py")
    result.assert_outcomes(passed=1)
    result.stdout.fnmatch_lines(["*Not checked, because this run does not collect their files*", "*miss:test_sample.py::test_renamed*"])
    assert result.ret == 0


def test_subset_run_checks_rows_of_its_files(pytester):
    pytester.makepyfile(test_sample=SAMPLE, test_other=OTHER)
    write_pending(pytester, "miss:test_other.py::test_renamed   the old name of a test")
    result = run(pytester, "test_other.py")
    result.stderr.fnmatch_lines(["*miss:test_other.py::test_renamed names no collected test*"])
    assert result.ret == pytest.ExitCode.USAGE_ERROR


def test_subset_run_checks_rows_of_missing_files(pytester):
    pytester.makepyfile(test_sample=SAMPLE, test_other=OTHER)
    write_pending(pytester, "miss:test_gone.py::test_gone   a test of a deleted file")
    result = run(pytester, "test_other.py")
    result.stderr.fnmatch_lines(["*miss:test_gone.py::test_gone names no collected test*"])
    assert result.ret == pytest.ExitCode.USAGE_ERROR


# Pending list missing or garbled

def test_missing_pending_fails(pytester):
    pytester.makepyfile(test_other=OTHER)
    result = run(pytester)
    result.stderr.fnmatch_lines(["*signoff/pending is missing*"])
    assert result.ret == pytest.ExitCode.USAGE_ERROR


def test_missing_pending_option_fails(pytester):
    pytester.makepyfile(test_other=OTHER)
    write_pending(pytester)
    result = run(pytester, "--pending", "cases/nothing_here")
    result.stderr.fnmatch_lines(["*cases/nothing_here is missing*"])
    assert result.ret == pytest.ExitCode.USAGE_ERROR


def test_pending_option_reads_its_file(pytester):
    pytester.makepyfile(test_sample=SAMPLE)
    write_pending(pytester)
    pytester.makefile("", **{"cases/pending": "miss:test_sample.py::test_assert   the sum is known to be wrong\n"})
    result = run(pytester, "--pending", "cases/pending", "test_sample.py::test_assert")
    result.assert_outcomes(xfailed=1)
    assert result.ret == 0


def test_garbled_line_fails(pytester):
    pytester.makepyfile(test_other=OTHER)
    write_pending(pytester, "miss:test_other.py::test_other")
    result = run(pytester)
    result.stderr.fnmatch_lines(["*signoff/pending:3: cannot parse 'miss:test_other.py::test_other'*"])
    assert result.ret == pytest.ExitCode.USAGE_ERROR


def test_undecodable_pending_fails(pytester):
    pytester.makepyfile(test_other=OTHER)
    (pytester.path / "signoff").mkdir()
    (pytester.path / "signoff" / "pending").write_bytes(b"dac:spec:area   \xff\xfe not text\n")
    result = run(pytester)
    result.stderr.fnmatch_lines(["*signoff/pending cannot be read*"])
    assert result.ret == pytest.ExitCode.USAGE_ERROR


# Parser

def test_parser_reads_rows_and_skips_comments():
    rows = parse_rows("# comment\n\n  # indented comment\n"
                      "miss:tests/test_a.py::test_b[0.5]   reason in  several words\n"
                      "unbuilt:dac8:layout\tthe array is not drawn\n", "pending")
    assert [(row.key, row.reason, row.line) for row in rows] == [
        ("miss:tests/test_a.py::test_b[0.5]", "reason in  several words", 4),
        ("unbuilt:dac8:layout", "the array is not drawn", 5),
    ]
    assert rows[0].node_id == "tests/test_a.py::test_b[0.5]"
    assert rows[0].file == "tests/test_a.py"


@pytest.mark.parametrize("line, message", [
    ("miss:tests/test_a.py::test_b", "cannot parse"),
    ("dangling words of a reason", "is not NAME:CHECK"),
    ("dac:   a key with an empty check", "is not NAME:CHECK"),
    ("miss:tests/test_a.py::*   every test of a file", "holds a wildcard"),
    ("miss:tests/test_a.py   a file is not a test", "is not a pytest node id"),
    ("miss:::test_b   no file before the test", "is not a pytest node id"),
])
def test_parser_rejects_line(line, message):
    with pytest.raises(PendingError, match=message):
        parse_rows(f"# head\n{line}\n", "pending")


def test_parser_rejects_repeated_miss_row():
    text = ("miss:tests/test_a.py::test_b   first reason\n"
            "miss:tests/test_a.py::test_b   second reason\n")
    with pytest.raises(PendingError, match="pending:2: .* listed again, first on line 1"):
        parse_rows(text, "pending")
