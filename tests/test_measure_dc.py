"""Tests of the unit_dc figures"""

import re
import shutil
from pathlib import Path

import pytest

from pisgrid.measure import LOG, dc

CASES = Path(__file__).parent / "cases"


def case(name):
    print(f"case {name}")
    return dc.figures(*dc.read_sweep(CASES / name))


# compliance limit
def test_compliance_just_under_limit(limits):
    _, high = limits("unit_cell_compliance")
    current, compliance = case("dc_compliance_under.txt")
    assert current == pytest.approx(10.0)
    assert compliance == pytest.approx(0.99)
    assert compliance <= high


def test_compliance_just_over_limit(limits):
    _, high = limits("unit_cell_compliance")
    _, compliance = case("dc_compliance_over.txt")
    assert compliance == pytest.approx(1.01)
    assert compliance > high


# current limits
def test_current_just_under_minimum_is_reported(limits):
    low, _ = limits("unit_cell_current")
    current, compliance = case("dc_current_low.txt")
    assert current == pytest.approx(8.99)
    assert current < low
    assert compliance == pytest.approx(0.0)


def test_current_just_over_maximum_is_reported(limits):
    _, high = limits("unit_cell_current")
    current, _ = case("dc_current_high.txt")
    assert current == pytest.approx(11.01)
    assert current > high


# extremes inside the sweep, in both orders
@pytest.mark.parametrize("name", ["dc_peak_then_dip.txt", "dc_dip_then_peak.txt"])
def test_compliance_takes_inner_extremes_in_either_order(name):
    current, compliance = case(name)
    assert current == pytest.approx(10.0)
    assert compliance == pytest.approx(0.7)


# bad input
@pytest.mark.parametrize("name, says", [
    ("dc_missing.txt", "no such file"),
    ("dc_short.txt", "points"),
    ("dc_non_numeric.txt", "not a number"),
    ("dc_garbled.txt", "columns"),
])
def test_bad_sweep_fails(name, says):
    with pytest.raises(dc.MeasureError, match=says):
        case(name)


def test_sweep_that_stops_short_of_the_range_fails(tmp_path):
    rows = [f"{0.45 + 0.01 * step:.4f} 1e-05" for step in range(21)]
    (tmp_path / "cut.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(dc.MeasureError, match="not over"):
        dc.figures(*dc.read_sweep(tmp_path / "cut.txt"))


def test_current_that_is_not_positive_fails(tmp_path):
    lines = (CASES / "dc_current_low.txt").read_text().splitlines()
    (tmp_path / "negative.txt").write_text("\n".join(line.replace(" 8.99", "-8.99") for line in lines) + "\n")
    with pytest.raises(dc.MeasureError, match="not positive"):
        dc.figures(*dc.read_sweep(tmp_path / "negative.txt"))


# post script as signoff runs it
def run_folder(folder, log="core_run.log"):
    shutil.copy(CASES / "dc_compliance_under.txt", folder / "unit_dc_outp.txt")
    shutil.copy(CASES / "dc_current_low.txt", folder / "unit_dc_outn.txt")
    if log:
        shutil.copy(CASES / log, folder / LOG)
    print(f"run folder with log {log}")
    return folder


@pytest.mark.parametrize("log, seconds", [("core_run.log", 1.75), ("core_two_analyses.log", 1.25)])
def test_main_prints_both_outputs_and_core_seconds(tmp_path, monkeypatch, capsys, log, seconds):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, log)))
    assert dc.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    currents = [float(line.split("=")[1]) for line in lines if line.startswith("i_unit_ua =")]
    compliances = [float(line.split("=")[1]) for line in lines if line.startswith("compliance_pct =")]
    assert currents == pytest.approx([10.0, 8.99])
    assert compliances == pytest.approx([0.99, 0.0])
    assert lines[-2:] == ["unit_dc: ngspice analysis time on one thread", f"core_s = {seconds!r}"]


@pytest.mark.parametrize("log, says", [
    (None, "run.log: no such file"),
    ("core_no_time.log", "no 'Total analysis time' line"),
    ("core_garbled.log", "not a number"),
])
def test_main_fails_on_a_bad_run_log(tmp_path, capsys, log, says):
    assert dc.main([str(run_folder(tmp_path, log))]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1].startswith("error:") and says in lines[-1]
    assert not [line for line in lines if re.match(r"\w+ = ", line)]


def test_main_fails_without_the_second_output(tmp_path, capsys):
    shutil.copy(CASES / "dc_compliance_under.txt", tmp_path / "unit_dc_outp.txt")
    assert dc.main([str(tmp_path)]) == 1
    assert "error:" in capsys.readouterr().out


def test_main_fails_without_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert dc.main([]) == 2
