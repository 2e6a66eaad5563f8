# dac8 dc bench: figures, probe check and a run on the schematic

import shutil
import tomllib
from pathlib import Path

import pytest

import dc_schematic
from pisgrid.measure import dac_dc

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
EXTRACTED = Path(__file__).parent / "fixtures" / "dac8_dc_extracted_tt.txt"
FIGURE = dc_schematic.FIGURE


def limits(row):
    """Return (min, max) of a row of signoff/dac.limits.toml."""
    rows = tomllib.loads((ROOT / "signoff" / "dac.limits.toml").read_text())["spec"]
    found = next(entry for entry in rows if entry["name"] == row)
    return found.get("min"), found.get("max")


def run_folder(folder, data="dac_dc_clean.txt", deck="dac_dc_run.sp", cells="dac_dc_cells.spice",
               log="dac_dc_run.log", probes=None):
    """Fill folder as signoff leaves a run of the dc bench, from the named cases (None leaves the file out)."""
    for case, name in ((data, dac_dc.DATA), (deck, dac_dc.DECK), (cells, dac_dc.CELLS), (log, dac_dc.LOG),
                       (probes, dac_dc.PROBES)):
        if case:
            shutil.copy(CASES / case, folder / name)
    print(f"run folder: data {data}, deck {deck}, cells {cells}, log {log}, probes {probes}")
    return folder


post, values = dc_schematic.post, dc_schematic.values


# clean run
def test_clean_run_prints_sixteen_of_each(tmp_path):
    code, found, printed = post(run_folder(tmp_path))
    assert code == 0
    assert values(found, "i_unit_ua") == pytest.approx([10.0] * 16)
    assert values(found, "compliance_pct") == pytest.approx([0.0] * 16)
    assert values(found, "core_s") == [3.25]
    assert "probe_v" not in dict(found)
    for unit in range(8):
        assert f"dc: unit {unit} outp under test with sel{unit} high" in printed
        assert f"dc: unit {unit} outn under test with sel{unit} low" in printed


# the last analysis time of the log is the run's
def test_log_of_two_analyses_prints_the_last_time(tmp_path):
    code, found, printed = post(run_folder(tmp_path, log="core_two_analyses.log"))
    assert code == 0
    assert values(found, "core_s") == [1.25]
    assert "dc: ngspice analysis time on one thread\ncore_s = 1.25\n" in printed


# current limits, just past and just inside each end
@pytest.mark.parametrize("case, index, expected, outside", [
    ("dac_dc_current_low.txt", 3, 8.999, True),
    ("dac_dc_current_low_inside.txt", 3, 9.001, False),
    ("dac_dc_current_high.txt", 12, 11.001, True),
    ("dac_dc_current_high_inside.txt", 12, 10.999, False),
])
def test_current_near_the_limits(tmp_path, case, index, expected, outside):
    low, high = limits("unit_current")
    code, found, _ = post(run_folder(tmp_path, data=case))
    assert code == 0
    printed = values(found, "i_unit_ua")[index]
    assert printed == pytest.approx(expected, abs=1e-9)
    assert (printed < low or printed > high) == outside


# compliance limit on unit 5 outn: (10.0505 - 9.9495) / 10 x 100 = 1.01, (10.0495 - 9.9505) / 10 x 100 = 0.99
@pytest.mark.parametrize("case, expected, outside", [
    ("dac_dc_compliance_over.txt", 1.01, True),
    ("dac_dc_compliance_under.txt", 0.99, False),
])
def test_compliance_near_the_limit(tmp_path, case, expected, outside):
    _, high = limits("compliance")
    code, found, _ = post(run_folder(tmp_path, data=case))
    assert code == 0
    assert values(found, "i_unit_ua")[13] == pytest.approx(10.0, abs=1e-9)
    printed = values(found, "compliance_pct")[13]
    assert printed == pytest.approx(expected, abs=1e-9)
    assert (printed > high) == outside


# worst unit first (unit 0 outp) and last (unit 7 outn): 9.5 uA, (9.52375 - 9.47625) / 9.5 x 100 = 0.5 %
def test_worst_unit_prints_the_same_first_or_last(tmp_path):
    worst = {}
    for case, index in (("dac_dc_worst_first.txt", 0), ("dac_dc_worst_last.txt", 15)):
        folder = tmp_path / case
        folder.mkdir()
        code, found, _ = post(run_folder(folder, data=case))
        assert code == 0
        currents = [value for key, value in found if key == "i_unit_ua"]
        compliances = [value for key, value in found if key == "compliance_pct"]
        least = min(currents, key=float)
        most = max(compliances, key=float)
        assert currents.index(least) == index and compliances.index(most) == index
        worst[case] = least, most
    first, last = worst.values()
    assert first == last
    assert float(first[0]) == pytest.approx(9.5, abs=1e-9)
    assert float(first[1]) == pytest.approx(0.5, abs=1e-9)


# bad input: exit non-zero, no figure
@pytest.mark.parametrize("files, says", [
    ({"data": "dac_dc_missing_point.txt"}, "unit 2 outp: 20 points"),
    ({"data": "dac_dc_no_held_point.txt"}, "unit 4 outn: the sweep has 0 points at 0.6 V"),
    ({"data": "dac_dc_unit_missing.txt"}, "no sweep of unit 6 outp"),
    ({"data": None}, "dac_dc.txt: no such file"),
    ({"data": "dac_dc_garbled.txt"}, "expected 4 columns"),
    ({"data": "dac_dc_non_numeric.txt"}, "not a number"),
    ({"data": "dac_dc_negative.txt"}, "not positive"),
    ({"log": None}, "run.log: no such file"),
    ({"log": "core_no_time.log"}, "run.log: no 'Total analysis time' line"),
    ({"log": "core_garbled.log"}, "run.log:14: not a number: '1.7x5'"),
    ({"deck": None}, "run.sp: no such file"),
    ({"cells": None}, "cells.spice: no such file"),
    ({"cells": "dac_dc_cells_no_dac8.spice"}, "no subcircuit dac8"),
    ({"deck": "dac_dc_probe_absent.sp"}, "v(xdut.cg4) probes cg4, which is not a net of dac8"),
    ({"deck": "dac_dc_probe_inner_absent.sp"}, "v(xdut.xs3.ncap) probes xs3.ncap"),
    ({"deck": "dac_dc_probe_present.sp", "probes": "dac_dc_probes_garbled.txt"}, "dc_probes.txt:3: not a number"),
    ({"deck": "dac_dc_probe_present.sp", "probes": "dac_dc_probes_no_voltage.txt"}, "no voltage among v-sweep i(vp)"),
    ({"deck": "dac_dc_probe_present.sp", "probes": "dac_dc_probes_header_only.txt"}, "dc_probes.txt: 0 rows"),
    ({"deck": "dac_dc_probe_present.sp"}, "dc_probes.txt: no such file, though run.sp writes it with wrdata"),
], ids=lambda value: "-".join(f"{key}={name}" for key, name in value.items()) if isinstance(value, dict) else None)
def test_bad_run_fails_without_figures(tmp_path, files, says):
    code, found, printed = post(run_folder(tmp_path, **files))
    assert code != 0
    assert found == []
    assert "error:" in printed and says in printed


# probe check
def test_clean_deck_needs_no_probe_file(tmp_path):
    code, found, printed = post(run_folder(tmp_path))
    assert code == 0
    assert not (tmp_path / dac_dc.PROBES).exists()
    assert "probe" not in printed
    assert len(values(found, "i_unit_ua")) == 16


def test_clean_deck_ignores_a_probe_file_it_does_not_write(tmp_path):
    code, found, printed = post(run_folder(tmp_path, probes="dac_dc_probes.txt"))
    assert code == 0
    assert "probe" not in printed
    assert "probe_v" not in dict(found)


# probe files in either order of the sweep: the reversed one ends on neither the least nor the greatest cg3
@pytest.mark.parametrize("probes", ["dac_dc_probes.txt", "dac_dc_probes_reversed.txt"])
def test_probe_file_prints_the_range_and_the_greatest_voltage(tmp_path, probes):
    code, found, printed = post(run_folder(tmp_path, deck="dac_dc_probe_present.sp", probes=probes))
    assert code == 0
    assert "inner nets probed: xdut.cg3, xdut.xs3.ncas" in printed
    assert len(values(found, "i_unit_ua")) == 16
    assert values(found, "probe_v") == [1.1, 0.7]
    assert "probe v(xdut.cg3) runs from 0.0 V to 1.1 V" in printed
    assert "probe v(xdut.xs3.ncas) runs from 0.6 V to 0.7 V" in printed


def test_probe_reader_takes_the_least_and_greatest_in_either_order():
    forward = dac_dc.read_probes(CASES / "dac_dc_probes.txt")
    reversed_order = dac_dc.read_probes(CASES / "dac_dc_probes_reversed.txt")
    print(f"forward {forward}, reversed {reversed_order}")
    assert forward == reversed_order == {"v(xdut.cg3)": (0.0, 1.1), "v(xdut.xs3.ncas)": (0.6, 0.7)}


# bench on the schematic at tt
@pytest.fixture(scope="module")
def schematic_run(tmp_path_factory):
    """Run benches/dc.sp on the schematic of dac8 at tt as signoff would, and return the post script's output."""
    code, found, printed = dc_schematic.run(tmp_path_factory.mktemp("dac_dc_schematic"))
    assert code == 0, printed
    return found, printed


def test_schematic_at_tt_meets_the_rows(schematic_run):
    found, _ = schematic_run
    _, compliance_max = limits("compliance")
    low, high = limits("unit_current")
    currents, compliances = values(found, "i_unit_ua"), values(found, "compliance_pct")
    print(f"currents {min(currents):.6f} to {max(currents):.6f} uA, compliance up to {max(compliances):.5f} %, "
          f"analysis {values(found, 'core_s')[0]} s")
    assert len(currents) == 16 and len(compliances) == 16
    assert all(low <= current <= high for current in currents)
    assert all(compliance < compliance_max for compliance in compliances)


def unit_zero_outp(printed):
    """Return the i_unit_ua printed after the label of unit 0 outp."""
    lines = printed.splitlines()
    label = next(number for number, line in enumerate(lines) if line.startswith("dc: unit 0 outp under test"))
    return float(FIGURE.match(lines[label + 1])[2])


def test_extracted_unit_matches_schematic(schematic_run):
    assert EXTRACTED.is_file(), f"{EXTRACTED.relative_to(ROOT)}: no such file, the extracted dac8 is not signed off yet"
    extracted = unit_zero_outp(EXTRACTED.read_text())
    schematic = unit_zero_outp(schematic_run[1])
    print(f"unit 0 outp at tt: schematic {schematic} uA, extracted {extracted} uA")
    assert extracted == pytest.approx(schematic, rel=0.01)
