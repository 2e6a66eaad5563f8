"""Tests of the edge charges of the sndr bench"""

import csv
import importlib.util
import math
import re
import sys
from pathlib import Path

import pytest

import dac_runs
from dac_runs import DELAY, FS, LEAK, PS, TAU, UNIT, edge_seconds
from pisgrid.measure import MeasureError, dac_step, sndr

ROOT = Path(__file__).resolve().parents[1]
COMMAND = ROOT / "benches" / "sndr" / "run.py"
OUTPUTS = ("outp", "outn")

# planted pair skews in ps, all of them different
SKEWS = {(unit, output): 3.0 * unit - 10.0 if output == "outp" else 12.0 - 4.0 * unit
         for unit in range(8) for output in OUTPUTS}


def own_edge(unit, output, label):
    """Return the index of the edge at which output of unit turns on or off. Note that outn turns on when the
    unit turns off."""
    return 2 * unit + ((label == "on") != (output == "outp"))


def window_charges(delays):
    """Return {meas name: charge in C} of i(vp) over unit 0's two windows, worked out by hand."""
    on_delay = delays.get((0, "outp", 0), DELAY) * FS
    off_delay = delays.get((0, "outp", 1), DELAY) * FS
    length = dac_runs.PERIOD * FS
    on = length - on_delay - TAU * (1 - math.exp(-(length - on_delay) / TAU))
    off = off_delay + TAU * (1 - math.exp(-(length - off_delay) / TAU))
    return {"q_on_window": (LEAK * length + UNIT * on, edge_seconds(0), edge_seconds(1)),
            "q_off_window": (LEAK * length + UNIT * off, edge_seconds(1), edge_seconds(2))}


def edge_run(folder, skews=SKEWS, meas=None, **changes):
    """Write the edge transient into folder, with unit k on at edge 2k and off at 2k + 1 and each output late
    by its pair skew at its off edge. The function meas, if given, changes the meas values of the log."""
    delays = {(unit, output, own_edge(unit, output, "off")): DELAY + round(skew * PS)
              for (unit, output), skew in skews.items()}
    delays.update(changes.pop("delays", {}))
    dac_runs.write_run(Path(folder, sndr.NAME), dac_runs.LONE_CODES, delays=delays, **changes)
    values = window_charges(delays)
    if meas:
        values = meas(values)
    dac_runs.write_log(folder, seconds=4.5, meas=values)
    print(f"edge run in {folder}: " + ", ".join(f"{name} {value * 1e15:.6f} fC" for name, (value, _, _)
                                                 in values.items()))
    return values


# meas windows
def test_meas_windows_are_unit_0s_windows():
    windows = [time for _, start, stop in sndr.INTEGRALS for time in (start, stop)]
    assert windows == pytest.approx([edge_seconds(0), edge_seconds(1), edge_seconds(1), edge_seconds(2)], abs=1e-15)


# sixteen planted pairs
def test_edge_transient_gives_the_planted_pair_skews(tmp_path):
    values = edge_run(tmp_path)
    pairs, checks, seconds = sndr.edge_transient(tmp_path)
    assert [(pair.unit, pair.output) for pair in pairs] == [(unit, output) for unit in range(8) for output in OUTPUTS]
    for pair in pairs:
        skew = SKEWS[pair.unit, pair.output]
        print(f"unit {pair.unit}, {pair.output}: on short {pair.on_short * 1e15:.6f} fC, off beyond "
              f"{pair.off_beyond * 1e15:.6f} fC, {pair.pair_skew * 1e12:.4f} ps, planted {skew:g} ps")
        assert pair.unit_current == pytest.approx(UNIT, rel=1e-6)
        assert pair.on_short == pytest.approx(UNIT * (DELAY * FS + TAU), abs=UNIT * 0.05e-12)
        assert pair.off_beyond == pytest.approx(UNIT * (DELAY * FS + skew * 1e-12 + TAU), abs=UNIT * 0.05e-12)
        assert pair.pair_skew == pytest.approx(skew * 1e-12, abs=0.01e-12)
    assert [name for name, _, _, _, _ in checks] == ["q_on_window", "q_off_window"]
    for name, theirs, ours, theirs_edge, ours_edge in checks:
        assert theirs == values[name][0]
        assert ours == pytest.approx(theirs, abs=sndr.INTEGRAL_TOLERANCE)
        assert ours_edge == pytest.approx(theirs_edge, abs=sndr.INTEGRAL_TOLERANCE)
    assert seconds == 4.5


def test_report_prints_sixteen_pair_skews_and_core_s(tmp_path, capsys):
    edge_run(tmp_path)
    sndr.report(*sndr.edge_transient(tmp_path))
    text = capsys.readouterr().out
    print(text)
    skews = [float(found) for found in re.findall(r"^pair_skew_ps = (\S+)$", text, re.MULTILINE)]
    assert skews == pytest.approx([SKEWS[unit, output] for unit in range(8) for output in OUTPUTS], abs=0.01)
    assert text.endswith("sndr: ngspice analysis time of the edge transient on one thread\ncore_s = 4.5\n")


# ngspice's integrals
def scaled(name, factor):
    return lambda values: {key: (value * (factor if key == name else 1), start, stop)
                           for key, (value, start, stop) in values.items()}


def swapped(values):
    (on, *on_window), (off, *off_window) = values["q_on_window"], values["q_off_window"]
    return {"q_on_window": (off, *on_window), "q_off_window": (on, *off_window)}


def shifted(name, charge):
    return lambda values: {key: (value + (charge if key == name else 0.0), start, stop)
                           for key, (value, start, stop) in values.items()}


@pytest.mark.parametrize("meas, says", [
    (scaled("q_on_window", 2), "q_on_window: the integral of i\\(vp\\)"),
    (scaled("q_off_window", 2), "q_off_window: the integral of i\\(vp\\)"),
    (swapped, "q_on_window: the integral of i\\(vp\\)"),
    (shifted("q_on_window", 0.02e-15), "q_on_window: the integral of i\\(vp\\)"),
    (shifted("q_off_window", -0.02e-15), "q_off_window: the integral of i\\(vp\\)"),
    (lambda values: {"q_on_window": values["q_on_window"]}, "no meas result q_off_window"),
    (lambda values: {}, "no meas result q_on_window"),
], ids=["on doubled", "off doubled", "swapped", "on 0.02 fC more", "off 0.02 fC less", "no off", "none"])
def test_wrong_meas_value_fails(tmp_path, meas, says):
    edge_run(tmp_path, meas=meas)
    with pytest.raises(MeasureError, match=says):
        sndr.edge_transient(tmp_path)


@pytest.mark.parametrize("name, charge", [("q_on_window", 0.005e-15), ("q_off_window", -0.005e-15)])
def test_meas_value_inside_the_tolerance_passes(tmp_path, name, charge):
    edge_run(tmp_path, meas=shifted(name, charge))
    pairs, _, _ = sndr.edge_transient(tmp_path)
    assert len(pairs) == 16


def test_meas_value_that_is_not_a_number_fails(tmp_path):
    edge_run(tmp_path)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("q_off_window        =  ", "q_off_window        =  x"))
    with pytest.raises(MeasureError, match="not a number"):
        sndr.edge_transient(tmp_path)


# output still moving at the next edge
@pytest.mark.parametrize("unit, output, turned_on", [(0, "outp", True), (5, "outn", False), (7, "outp", False)])
@pytest.mark.parametrize("tau", [7e-9, 20e-9])
def test_output_still_moving_at_the_next_edge_fails_named(tmp_path, unit, output, turned_on, tau):
    index = 2 * unit + (0 if turned_on else 1)
    edge_run(tmp_path, taus={(unit, output, index): tau})
    whole = math.floor(edge_seconds(index) * 1e9)
    name = rf"unit {unit}, {output}, turn-{'on' if turned_on else 'off'} edge at {whole}\.0[23] ns"
    with pytest.raises(MeasureError, match=rf"{name}: the output is still moving when the next edge comes"):
        sndr.edge_transient(tmp_path)


# bad runs of the edge transient
def test_missing_run_or_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="edges.txt: no such file"):
        sndr.edge_transient(tmp_path)
    edge_run(tmp_path)
    (tmp_path / "run.log").unlink()
    with pytest.raises(MeasureError, match=r"run\.log: no such file"):
        sndr.edge_transient(tmp_path)


def test_log_without_analysis_time_fails(tmp_path):
    values = edge_run(tmp_path)
    dac_runs.write_log(tmp_path, seconds=None, meas=values)
    with pytest.raises(MeasureError, match="no 'Total analysis time' line"):
        sndr.edge_transient(tmp_path)


def test_unit_not_switched_alone_fails_named(tmp_path):
    codes = list(dac_runs.LONE_CODES)
    codes[10] = {5, 6}
    dac_runs.write_run(tmp_path / sndr.NAME, codes)
    dac_runs.write_log(tmp_path)
    with pytest.raises(MeasureError, match="no clock edge turns unit 5 on alone"):
        sndr.edge_transient(tmp_path)


# charge file
def sample_pairs():
    pairs = []
    for unit in range(8):
        for output in OUTPUTS:
            on_short = (1.5 + 0.1 * unit + (0.05 if output == "outn" else 0.0)) * 1e-15
            off_beyond = (1.4 + 0.13 * unit) * 1e-15
            unit_current = (10.1 - 0.02 * unit) * 1e-6
            pairs.append(dac_step.Pair(unit, output, on_short, off_beyond, unit_current,
                                       (off_beyond - on_short) / unit_current))
    return pairs


def test_charges_round_trip(tmp_path):
    path = tmp_path / sndr.CHARGES
    sndr.write_charges(path, sample_pairs())
    print(path.read_text())
    found = sndr.read_charges(path)
    assert list(found) == [(unit, output) for unit in range(8) for output in OUTPUTS]
    for pair in sample_pairs():
        assert found[pair.unit, pair.output] == pytest.approx((pair.on_short, pair.off_beyond, pair.unit_current),
                                                              rel=1e-8)


def test_charges_of_the_edge_transient_round_trip(tmp_path):
    edge_run(tmp_path)
    pairs, _, _ = sndr.edge_transient(tmp_path)
    sndr.write_charges(tmp_path / sndr.CHARGES, pairs)
    found = sndr.read_charges(tmp_path / sndr.CHARGES)
    for pair in pairs:
        on_short, off_beyond, unit_current = found[pair.unit, pair.output]
        assert (off_beyond - on_short) / unit_current == pytest.approx(SKEWS[pair.unit, pair.output] * 1e-12,
                                                                       abs=0.01e-12)


def rows_of(path):
    with open(path, newline="") as stream:
        return list(csv.reader(stream))


def write_rows(path, rows):
    with open(path, "w", newline="") as stream:
        csv.writer(stream).writerows(rows)


def set_field(row, column, text):
    def spoil(rows):
        rows[row][sndr.COLUMNS.index(column)] = text
    return spoil


def append_row(row):
    def spoil(rows):
        rows.append(list(rows[row]))
    return spoil


def drop_row(row):
    def spoil(rows):
        del rows[row]
    return spoil


def off_by_one_ps(rows):
    rows[5][5] = repr(float(rows[5][5]) + 1)


# row 8 holds unit 3, outn
@pytest.mark.parametrize("spoil, says", [
    (set_field(0, "pair_skew_ps", "skew_ps"), "the header must be unit,output,on_short_fc"),
    (lambda rows: rows.clear(), "the header must be"),
    (lambda rows: rows[0].reverse(), "the header must be"),
    (lambda rows: rows[3].append("1.0"), r":4: expected 6 fields, found 7"),
    (lambda rows: rows[3].pop(), r":4: expected 6 fields, found 5"),
    (set_field(4, "unit", "8"), ":5: no unit 0 to 7 and output outp or outn"),
    (set_field(4, "unit", "-1"), ":5: no unit 0 to 7 and output outp or outn"),
    (set_field(4, "unit", "1.0"), ":5: no unit 0 to 7 and output outp or outn"),
    (set_field(4, "unit", ""), ":5: no unit 0 to 7 and output outp or outn"),
    (set_field(4, "output", "outq"), ":5: no unit 0 to 7 and output outp or outn"),
    (set_field(4, "output", "OUTP"), ":5: no unit 0 to 7 and output outp or outn"),
    (append_row(3), ":18: unit 1, outp is given twice"),
    (set_field(6, "on_short_fc", "x"), ":7: not a number: 'x'"),
    (set_field(6, "off_beyond_fc", "nan"), ":7: not a finite number: 'nan'"),
    (set_field(6, "unit_ua", "inf"), ":7: not a finite number: 'inf'"),
    (set_field(6, "pair_skew_ps", ""), ":7: not a number: ''"),
    (set_field(6, "unit_ua", "0"), ":7: the unit current must be positive"),
    (set_field(6, "unit_ua", "-10.0"), ":7: the unit current must be positive"),
    (off_by_one_ps, ":6: the pair skew .* ps does not follow from the charges"),
    (drop_row(8), "no charges of unit 3, outn"),
    (drop_row(16), "no charges of unit 7, outn"),
], ids=["header", "empty", "columns reversed", "extra field", "missing field", "unit 8", "unit -1", "unit 1.0",
        "no unit", "outq", "OUTP", "duplicate", "not a number", "nan", "inf", "empty skew", "no current",
        "negative current", "skew off", "no unit 3 outn", "no last row"])
def test_bad_charge_file_fails(tmp_path, spoil, says):
    path = tmp_path / sndr.CHARGES
    sndr.write_charges(path, sample_pairs())
    rows = rows_of(path)
    spoil(rows)
    write_rows(path, rows)
    with pytest.raises(MeasureError, match=says):
        sndr.read_charges(path)


def test_missing_charge_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="edge_charges.csv: no such file"):
        sndr.read_charges(tmp_path / sndr.CHARGES)


# command without the simulator
@pytest.fixture
def command(monkeypatch):
    """Return benches/sndr/run.py as a module, with sys.path put back afterwards."""
    monkeypatch.setattr(sys, "path", list(sys.path))
    spec = importlib.util.spec_from_file_location("sndr_run", COMMAND)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_SEED", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    return module


def test_monte_carlo_sample_exits_1_with_the_reason(tmp_path, monkeypatch, capsys, command):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_SEED", "17")
    assert command.main() == 1
    text = capsys.readouterr().out
    print(text)
    assert text.startswith("error: sample with seed 17 at tt:")
    assert "the loop of the sndr bench is not built yet" in text
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("unset", ["SIGNOFF_DIR", "SIGNOFF_CORNER"])
def test_command_without_its_environment_fails(tmp_path, monkeypatch, command, unset):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_SEED", "17")):
        if name != unset:
            monkeypatch.setenv(name, value)
    with pytest.raises(SystemExit, match=f"error: {unset} is not set"):
        command.main()
    assert list(tmp_path.iterdir()) == []


def test_nominal_run_without_header_fails_before_writing(tmp_path, monkeypatch, command):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(SystemExit, match="error: SIGNOFF_HEADER is not set"):
        command.main()
    assert list(tmp_path.iterdir()) == []


def test_edge_deck_puts_the_includes_under_the_title(command):
    deck = command.edge_deck("/runs/tt/corner.lib", "/runs/tt/dac8.spice")
    title, body = command.DECK.read_text().split("\n", 1)
    lines = deck.split("\n", 3)
    assert lines[:3] == [title, ".include /runs/tt/corner.lib", ".include /runs/tt/dac8.spice"]
    assert lines[3] == body


def test_spiceinit_loads_the_compiled_models_on_one_thread(tmp_path, monkeypatch, command):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    lines = command.spiceinit().splitlines()
    assert "set num_threads=1" in lines
    models = [line for line in lines if line.startswith("osdi ")]
    assert [Path(line.split(" ", 1)[1]).name for line in models] == list(command.spice.OSDI)
    assert all(line.startswith(f"osdi {tmp_path}/") for line in models)


# a single-pole edge that just meets the settling row comes within 0.1 % before the next edge
def limit_edge(output, turned_on):
    return 30e-9 / math.log(1 / 0.005), 4 if turned_on else 5


@pytest.mark.parametrize("output, turned_on", [("outp", True), ("outn", False)])
def test_edge_at_the_settling_limit_passes(tmp_path, output, turned_on):
    tau, index = limit_edge(output, turned_on)
    edge_run(tmp_path, taus={(2, output, index): tau})
    pairs, _, _ = sndr.edge_transient(tmp_path)
    print(f"tau {tau * 1e9:.3f} ns on unit 2, {output}: " + ", ".join(
        f"{pair.output} {pair.pair_skew * 1e12:.1f} ps" for pair in pairs if pair.unit == 2))
    assert len(pairs) == 16


# the step bench reads the same edge at 30 ns
@pytest.mark.parametrize("output, turned_on", [("outp", True), ("outn", False)])
def test_step_bench_reads_the_edge_at_the_settling_limit_at_30_ns(tmp_path, output, turned_on):
    tau, index = limit_edge(output, turned_on)
    dac_runs.write_run(tmp_path / dac_step.NAME, dac_runs.STEP_CODES, taus={(2, output, index): tau})
    dac_runs.write_log(tmp_path)
    settle = [value for unit, name, on, _, value in dac_step.measure(tmp_path)["settle"]
              if (unit, name, on) == (2, output, turned_on)]
    print(f"tau {tau * 1e9:.3f} ns on unit 2, {output}: settles in {settle[0] * 1e9:.3f} ns")
    assert settle[0] == pytest.approx(30e-9, abs=0.3e-9)


# the glitch of a mid-scale change against the edge charges of the units alone
@pytest.mark.parametrize("late_unit, late_output", [(5, "outp"), (2, "outn"), (6, "outn")])
def test_glitch_equals_the_sum_of_the_edge_charges(tmp_path, late_unit, late_output):
    late = 30 * PS
    rose = late_unit >= 4
    lone_index = 2 * late_unit + (0 if rose else 1)
    edge_run(tmp_path, skews={key: 0.0 for key in SKEWS},
             delays={(late_unit, late_output, lone_index): DELAY + late})
    sndr.write_charges(tmp_path / sndr.CHARGES, sndr.edge_transient(tmp_path)[0])
    charges = sndr.read_charges(tmp_path / sndr.CHARGES)

    # the change at edge 17 turns units 4 to 7 on and 0 to 3 off
    step_path = tmp_path / "step"
    step_path.mkdir()
    dac_runs.write_run(step_path / dac_step.NAME, dac_runs.STEP_CODES, delays={(late_unit, late_output, 17): DELAY + late})
    table = dac_step.read_run(step_path)
    found = {window.index: charge for window, charge in dac_step.glitches(table, dac_step.windows(table))}
    summed = sndr.glitch_from_charges(charges, (4, 5, 6, 7), (0, 1, 2, 3))
    print(f"unit {late_unit} {late_output} late by 30 ps: glitch {found[17] * 1e15:.4f} fC, "
          f"sum of the edge charges {summed * 1e15:.4f} fC")
    assert found[17] == pytest.approx(summed, abs=0.005e-15)
    # an output that turns on late delivers 0.3 fC short, one that turns off late 0.3 fC beyond
    turns_on = rose == (late_output == "outp")
    excess = late * FS * UNIT * (-1 if turns_on else 1)
    assert summed == pytest.approx(excess if late_output == "outp" else -excess, abs=0.01e-15)


def load_compare():
    spec = importlib.util.spec_from_file_location("sndr_compare", ROOT / "benches" / "sndr" / "compare.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# one-sample windows against the edge transient, just inside and just past 2 ps
@pytest.mark.parametrize("difference, passes", [(1.9, True), (2.1, False), (-1.9, True), (-2.1, False)])
def test_one_sample_comparison_holds_two_ps(difference, passes):
    compare = load_compare()
    charges = {(0, "outp"): (6.0e-15, 6.01e-15, 10e-6), (0, "outn"): (6.0e-15, 5.99e-15, 10e-6)}
    sample = [dac_step.Pair(0, "outp", 0, 0, 10e-6, (1.0 + difference) * 1e-12),
              dac_step.Pair(0, "outn", 0, 0, 10e-6, -1.0e-12)]
    if passes:
        found = compare.compare_sample(sample, charges)
        assert [round(transient * 1e12, 6) for _, _, transient in found] == [1.0, -1.0]
    else:
        with pytest.raises(MeasureError, match=r"unit 0, outp: the pair skew"):
            compare.compare_sample(sample, charges)
