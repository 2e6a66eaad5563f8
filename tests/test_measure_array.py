"""Tests of the array_dc figures"""

import re
import shutil
from pathlib import Path

import pytest

from pisgrid.measure import LOG, array

CASES = Path(__file__).parent / "cases"


def case(path):
    print(f"case {Path(path).name}")
    return array.figures(array.read_currents(path))


# current limits
def test_current_just_under_minimum_is_reported(limits):
    low, _ = limits("array_unit_current")
    currents, _ = case(CASES / "array_current_low.txt")
    assert currents["d3"] == pytest.approx(8.99)
    assert min(currents.values()) < low


def test_current_just_over_maximum_is_reported(limits):
    _, high = limits("array_unit_current")
    currents, _ = case(CASES / "array_current_high.txt")
    assert currents["d5"] == pytest.approx(11.01)
    assert max(currents.values()) > high


# spread limit, extremes in both orders
@pytest.mark.parametrize("name", ["array_largest_first.txt", "array_smallest_first.txt"])
def test_spread_just_over_limit_in_either_order(name, limits):
    _, high = limits("array_spread")
    currents, spread = case(CASES / name)
    assert list(currents) == list(array.UNITS)
    assert spread == pytest.approx(0.201)
    assert spread > high


# bad input
@pytest.mark.parametrize("name, says", [
    ("array_missing.txt", "no such file"),
    ("array_garbled.txt", "expected a unit and a current"),
    ("array_seven_units.txt", "7 units"),
])
def test_bad_case_fails(name, says):
    with pytest.raises(array.MeasureError, match=says):
        case(CASES / name)


@pytest.mark.parametrize("old, new, says", [
    ("d4 1e-05", "", "7 units"),
    ("d4 1e-05", "d4 1e-05\nd4 1e-05", "twice"),
    ("d4 1e-05", "d8 1e-05", "unknown unit"),
    ("d4 1e-05", "d4 ten", "not a number"),
    ("d4 1e-05", "d4 nan", "not a finite number"),
    ("d4 1e-05", "d4 -1e-05", "not positive"),
    ("d4 1e-05", "d4 0", "not positive"),
])
def test_edited_case_fails(tmp_path, old, new, says):
    text = (CASES / "array_current_low.txt").read_text()
    (tmp_path / "edited.txt").write_text(text.replace(old, new))
    with pytest.raises(array.MeasureError, match=says):
        case(tmp_path / "edited.txt")


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(array.MeasureError, match="empty"):
        case(tmp_path / "empty.txt")


# post script as signoff runs it
def run_folder(folder, log="core_run.log"):
    shutil.copy(CASES / "array_largest_first.txt", folder / array.DATA)
    if log:
        shutil.copy(CASES / log, folder / LOG)
    print(f"run folder with log {log}")
    return folder


@pytest.mark.parametrize("log, seconds", [("core_run.log", 1.75), ("core_two_analyses.log", 1.25)])
def test_main_prints_every_unit_the_spread_and_core_seconds(tmp_path, monkeypatch, capsys, log, seconds):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, log)))
    assert array.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    labels = [line.split(": ")[1] for line in lines if line.startswith("array_dc:")]
    currents = [float(line.split("=")[1]) for line in lines if line.startswith("i_unit_ua =")]
    spreads = [float(line.split("=")[1]) for line in lines if line.startswith("spread_pct =")]
    assert labels[:8] == list(array.UNITS)
    assert currents == pytest.approx([10.0, 10.01005, 10.0, 10.0, 10.0, 10.0, 9.98995, 10.0], rel=1e-5)
    assert spreads == pytest.approx([0.201])
    assert lines[-2:] == ["array_dc: ngspice analysis time on one thread", f"core_s = {seconds!r}"]


def test_main_fails_without_the_file(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "core_run.log", tmp_path / LOG)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert array.main([]) == 1
    assert "array_dc.txt: no such file" in capsys.readouterr().out


@pytest.mark.parametrize("log, says", [
    (None, "run.log: no such file"),
    ("core_no_time.log", "no 'Total analysis time' line"),
    ("core_garbled.log", "not a number"),
])
def test_main_fails_on_a_bad_run_log(tmp_path, capsys, log, says):
    assert array.main([str(run_folder(tmp_path, log))]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1].startswith("error:") and says in lines[-1]
    assert not [line for line in lines if re.match(r"\w+ = ", line)]
