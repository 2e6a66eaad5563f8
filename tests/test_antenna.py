"""Tests of the antenna check"""

from pathlib import Path

import pytest

from pisgrid.blocks import dac_unit
from pisgrid.checks import antenna

CASES = Path(__file__).parent / "cases"


def report(name):
    print(f"case {name}")
    return antenna.read_report(CASES / name, "dac_unit")


# reports modelled on the deck's own
def test_clean_report_passes():
    assert report("antenna_clean.lyrdb") == {}


def test_one_violation_fails():
    assert report("antenna_one_violation.lyrdb") == {"Ant.b_Metal1": 1}


@pytest.mark.parametrize("name, message", [
    ("antenna_missing.lyrdb", "no report"),
    ("antenna_empty.lyrdb", "empty report"),
    ("antenna_garbled.lyrdb", "not readable as XML"),
    ("antenna_no_items.lyrdb", "no <items> section"),
])
def test_unreadable_report_fails(name, message):
    with pytest.raises(antenna.AntennaError, match=message):
        report(name)


# reports that parse but are refused by the reader
@pytest.mark.parametrize("name, message", [
    ("antenna_wrong_root.lyrdb", r"root element is <report>, not <report-database>"),
    ("antenna_no_categories.lyrdb", r"no rule categories, so the deck ran no rule"),
    ("antenna_stray_entry.lyrdb", r"unexpected <entry> in <items>"),
    ("antenna_item_without_rule.lyrdb", r"an item without a rule name"),
])
def test_malformed_report_fails(name, message):
    with pytest.raises(antenna.AntennaError, match=message):
        report(name)


def test_report_of_another_cell_fails():
    with pytest.raises(antenna.AntennaError, match="not dac_array"):
        antenna.read_report(CASES / "antenna_clean.lyrdb", "dac_array")


# command line
def test_run_without_layout_fails(capsys):
    assert antenna.main([]) == 1
    assert "antenna: FAIL" in capsys.readouterr().out


# the kit's deck on a fresh dac_unit, about 3 s
def test_deck_on_dac_unit(tmp_path):
    gds = tmp_path / "dac_unit.gds"
    print(f"building {gds}")
    assert dac_unit.main([str(gds)]) == 0
    print("running the antenna deck")
    assert antenna.check_layout(gds, tmp_path / "antenna") == {}


# verdict of the command line on each outcome of the deck
@pytest.mark.parametrize("outcome, status", [
    ({}, 0),
    ({"Ant.b_Metal1": 1}, 1),
    (antenna.AntennaError("no report"), 1),
])
def test_verdict_follows_the_report(monkeypatch, capsys, outcome, status):
    def fake(gds, run_root):
        if isinstance(outcome, Exception):
            raise outcome
        return outcome

    monkeypatch.setattr(antenna, "check_layout", fake)
    assert antenna.main(["build/gds/dac_unit.gds"]) == status
    print(capsys.readouterr().out)
