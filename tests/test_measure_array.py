"""Tests of the array_dc figures"""

import shutil
from pathlib import Path

import pytest

from pisgrid.measure import array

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
def test_main_prints_every_unit_and_the_spread(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "array_largest_first.txt", tmp_path / array.DATA)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert array.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    labels = [line.split(": ")[1] for line in lines if line.startswith("array_dc:")]
    currents = [float(line.split("=")[1]) for line in lines if line.startswith("i_unit_ua =")]
    spreads = [float(line.split("=")[1]) for line in lines if line.startswith("spread_pct =")]
    assert labels[:8] == list(array.UNITS)
    assert currents == pytest.approx([10.0, 10.01005, 10.0, 10.0, 10.0, 10.0, 9.98995, 10.0], rel=1e-5)
    assert spreads == pytest.approx([0.201])


def test_main_fails_without_the_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert array.main([]) == 1
    assert "no such file" in capsys.readouterr().out
