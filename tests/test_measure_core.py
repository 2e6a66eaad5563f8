"""Tests of the core seconds read from ngspice's run log"""

import shutil
from pathlib import Path

import pytest

from pisgrid.measure import LOG, MeasureError, core_seconds

CASES = Path(__file__).parent / "cases"


def run_folder(folder, case):
    if case:
        shutil.copy(CASES / case, folder / LOG)
    print(f"run folder with log {case}")
    return folder


# one rusage, one after each of two analyses, and the same two with the larger one first
@pytest.mark.parametrize("case, seconds", [("core_run.log", 1.75), ("core_two_analyses.log", 1.25),
                                           ("core_last_not_largest.log", 0.5)])
def test_last_analysis_time_is_taken(tmp_path, case, seconds):
    assert core_seconds(run_folder(tmp_path, case)) == seconds


# bad logs, each named in the error
@pytest.mark.parametrize("case, says", [
    (None, r"run\.log: no such file"),
    ("core_no_time.log", r"run\.log: no 'Total analysis time' line"),
    ("core_garbled.log", r"run\.log:14: not a number: '1\.7x5'"),
])
def test_bad_log_fails(tmp_path, case, says):
    with pytest.raises(MeasureError, match=says):
        core_seconds(run_folder(tmp_path, case))


@pytest.mark.parametrize("value, says", [("nan", "not a finite number"), ("inf", "not a finite number"),
                                         ("-0.5", "negative")])
def test_impossible_time_fails(tmp_path, value, says):
    (tmp_path / LOG).write_text((CASES / "core_run.log").read_text().replace("= 1.75", f"= {value}"))
    with pytest.raises(MeasureError, match=says):
        core_seconds(tmp_path)


# a good first line does not hide a garbled last one
def test_garbled_last_line_fails_after_a_good_one(tmp_path):
    text = (CASES / "core_two_analyses.log").read_text().replace("= 1.25", "= 1.2.5")
    (tmp_path / LOG).write_text(text)
    with pytest.raises(MeasureError, match="not a number"):
        core_seconds(tmp_path)
