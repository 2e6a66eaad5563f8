"""Tests of the dac8 step figures"""

import math
import re
import tomllib
from pathlib import Path

import pytest

import dac_runs
from dac_runs import DELAY, FS, NS, PS, UNIT, edge, edge_seconds
from pisgrid.measure import MeasureError, dac_step

ROOT = Path(__file__).resolve().parents[1]
UNIT_FORM = ["--unit", "0"]

# full runs move from the clock edge on, with this time constant
TAU = 2e-9
SETTLE = TAU * math.log(1 / dac_step.SETTLE_BAND)

# the edge index of each unit's lone edges, and each output's own on and off edges among them
LONE = {(unit, turned_on): 2 * unit + (0 if turned_on else 1) for unit in range(8) for turned_on in (True, False)}
OWN_EDGES = {"outp": {"on": 0, "off": 1}, "outn": {"on": 1, "off": 0}}

# the 32 settling lines of the full form, in the order of the edges
EDGE_ORDER = [(unit, output, turned_on) for unit in range(8) for turned_on in (True, False)
              for output in ("outp", "outn")]

HEADING = re.compile(r"(\w+): unit (\d), (outp|outn), turn-(on|off) edge at ([\d.]+) ns")


def settling_limit():
    """Return the max of row settling of signoff/dac_c.limits.toml."""
    rows = tomllib.loads((ROOT / "signoff" / "dac_c.limits.toml").read_text())["spec"]
    return next(row for row in rows if row["name"] == "settling")["max"]


def full_run(folder, codes=dac_runs.STEP_CODES, log=True, **changes):
    """Write a run of the step bench: every unit on and off alone, then both mid-scale code changes."""
    changes = {"tau": TAU, "delay": 0, "steps": 20, **changes}
    path = dac_runs.write_run(Path(folder, dac_step.NAME), codes, **changes)
    if log:
        dac_runs.write_log(folder)
    print(f"full run in {folder}: {len(codes)} clock edges")
    return path


def unit_run(folder, codes=dac_runs.UNIT_CODES, log=True, **changes):
    """Write a run of the step_rc bench: unit 0 on at the first clock edge and off at the second."""
    path = dac_runs.write_run(Path(folder, dac_step.NAME), codes, **changes)
    if log:
        dac_runs.write_log(folder)
    print(f"unit run in {folder}: {len(codes)} clock edges")
    return path


FORMS = {"full": (full_run, []), "unit": (unit_run, UNIT_FORM)}


def printed(text):
    """Return [(heading, figure, value)] of what main printed, in order."""
    found, heading = [], None
    for line in text.splitlines():
        if figure := re.fullmatch(r"(\w+) = (\S+)", line):
            found.append((heading, figure[1], float(figure[2])))
        else:
            heading = line
    return found


def run_main(folder, argv, capsys):
    """Return (exit code, printed figures, text) of main, keeping what the test printed before apart."""
    earlier = capsys.readouterr().out
    code = dac_step.main([str(folder)] + argv)
    text = capsys.readouterr().out
    print(earlier + text)
    return code, printed(text), text


def settles(found):
    """Return [((unit, output, turned_on), edge in ns, settle_ns)] of the settling lines."""
    result = []
    for heading, name, value in found:
        if name == "settle_ns":
            match = HEADING.fullmatch(heading)
            result.append(((int(match[2]), match[3], match[4] == "on"), float(match[5]), value))
    return result


def edge_name(unit, output, turned_on, index):
    """Return a pattern of the name dac_step gives an edge. Every edge sits at x.025 ns, which prints either way."""
    whole = math.floor(edge_seconds(index) * 1e9)
    return rf"unit {unit}, {output}, turn-{'on' if turned_on else 'off'} edge at {whole}\.0[23] ns"


# full form with first-order responses
def test_every_lone_edge_settles_after_tau_log_band(tmp_path, capsys):
    full_run(tmp_path)
    code, found, _ = run_main(tmp_path, [], capsys)
    assert code == 0
    settled = settles(found)
    assert [key for key, _, _ in settled] == EDGE_ORDER
    for (unit, _, turned_on), edge_ns, value in settled:
        assert edge_ns == pytest.approx(edge_seconds(LONE[unit, turned_on]) * 1e9, abs=0.006)
        assert value == pytest.approx(SETTLE * 1e9, abs=0.002)
    glitches = [value for _, name, value in found if name == "glitch_fc"]
    assert glitches == pytest.approx([0.0, 0.0], abs=1e-3)
    assert found[-1] == ("step: ngspice analysis time on one thread", "core_s", 2.5)
    assert len(found) == 32 + 2 + 1


# a late excursion just past and just inside the settling row
@pytest.mark.parametrize("margin", [0.2, -0.2], ids=["past", "inside"])
def test_settling_either_side_of_the_row(tmp_path, capsys, margin):
    limit = settling_limit()
    index = LONE[4, False]
    start, end = edge(index) + 15 * NS, edge(index) + round((limit + margin) * NS)
    full_run(tmp_path, pulses=[("i(vn)", start, end, -0.02 * UNIT)])
    code, found, _ = run_main(tmp_path, [], capsys)
    assert code == 0
    for key, _, value in settles(found):
        if key == (4, "outn", False):
            assert value == pytest.approx(limit + margin, abs=0.002)
            assert (value > limit) == (margin > 0)
        else:
            assert value == pytest.approx(SETTLE * 1e9, abs=0.002)


# worst unit first and last
@pytest.mark.parametrize("unit, slow", [
    (0, None),
    (7, None),
    (0, ("outn", False)),
    (7, ("outp", True)),
])
def test_slowest_edge_is_printed_where_it_happens(tmp_path, capsys, unit, slow):
    planted = [(output, turned_on) for output in ("outp", "outn") for turned_on in (True, False)
               if slow is None or (output, turned_on) == slow]
    taus = {(unit, output, LONE[unit, turned_on]): 1.5 * TAU for output, turned_on in planted}
    full_run(tmp_path, taus=taus)
    code, found, _ = run_main(tmp_path, [], capsys)
    assert code == 0
    settled = settles(found)
    assert [key for key, _, _ in settled] == EDGE_ORDER
    for (other, output, turned_on), _, value in settled:
        # the slow edges' tails still move by 0.003 % of the step, so their band sits some ps early
        slower = other == unit and (output, turned_on) in planted
        assert value == pytest.approx((1.5 if slower else 1.0) * SETTLE * 1e9, abs=0.02)
    worst = max(settled, key=lambda entry: entry[2])
    assert worst[0][0] == unit


# unit form
def test_unit_form_prints_unit_0_and_its_pair_skews(tmp_path, capsys):
    unit_run(tmp_path)
    code, found, _ = run_main(tmp_path, UNIT_FORM + ["--bench", "step_rc"], capsys)
    assert code == 0
    assert [name for _, name, _ in found] == ["settle_ns"] * 4 + ["pair_skew_ps"] * 2 + ["core_s"]
    assert [key for key, _, _ in settles(found)] == EDGE_ORDER[:4]
    assert all(heading.startswith("step_rc: ") for heading, _, _ in found)
    for _, _, value in settles(found):
        assert value == pytest.approx((DELAY * FS + dac_runs.TAU * math.log(200)) * 1e9, abs=0.001)
    assert [value for _, name, value in found if name == "pair_skew_ps"] == pytest.approx([0.0, 0.0], abs=0.01)


# pair skew of a late edge
def pair_figures(folder):
    return {pair.output: pair for pair in dac_step.measure(folder, unit=0)["pairs"]}


@pytest.mark.parametrize("output", ["outp", "outn"])
@pytest.mark.parametrize("late, sign", [("off", 1), ("on", -1)])
@pytest.mark.parametrize("extra", [10e-12, 40e-12])
def test_late_edge_gives_its_delay_as_pair_skew(tmp_path, output, late, sign, extra):
    unit_run(tmp_path, delays={(0, output, OWN_EDGES[output][late]): DELAY + round(extra / FS)})
    found = pair_figures(tmp_path)
    assert list(found) == ["outp", "outn"]
    for name, pair in found.items():
        print(f"{name}: on short {pair.on_short * 1e15:.6f} fC, off beyond {pair.off_beyond * 1e15:.6f} fC, "
              f"{pair.pair_skew * 1e12:.4f} ps")
        moved = name == output
        on_delay = DELAY * FS + (extra if moved and late == "on" else 0.0)
        off_delay = DELAY * FS + (extra if moved and late == "off" else 0.0)
        assert pair.unit_current == pytest.approx(UNIT, rel=1e-6)
        assert pair.on_short == pytest.approx(UNIT * (on_delay + dac_runs.TAU), abs=UNIT * 0.05e-12)
        assert pair.off_beyond == pytest.approx(UNIT * (off_delay + dac_runs.TAU), abs=UNIT * 0.05e-12)
        assert pair.pair_skew == pytest.approx(sign * extra if moved else 0.0, abs=0.01e-12)


# pair skew row, just past and just inside each end
@pytest.mark.parametrize("output", ["outp", "outn"])
@pytest.mark.parametrize("side", ["max", "min"])
@pytest.mark.parametrize("margin", [0.5, -0.5], ids=["past", "inside"])
def test_pair_skew_either_side_of_the_row(tmp_path, capsys, limits, output, side, margin):
    low, high = limits("pair_skew_rc")
    skew = high + margin if side == "max" else low - margin
    late = "off" if skew > 0 else "on"
    unit_run(tmp_path, delays={(0, output, OWN_EDGES[output][late]): DELAY + round(abs(skew) * PS)})
    code, found, _ = run_main(tmp_path, UNIT_FORM, capsys)
    assert code == 0
    skews = {heading.split(", ")[1]: value for heading, name, value in found if name == "pair_skew_ps"}
    assert skews[output] == pytest.approx(skew, abs=0.01)
    assert (low <= skews[output] <= high) == (margin < 0)
    other = "outn" if output == "outp" else "outp"
    assert skews[other] == pytest.approx(0.0, abs=0.01)


# output still moving at the next edge
@pytest.mark.parametrize("output", ["outp", "outn"])
@pytest.mark.parametrize("turned_on", [True, False], ids=["on", "off"])
@pytest.mark.parametrize("case, says", [
    ("tau 7 ns", "still moving when the next edge comes"),
    ("tau 20 ns", r"not within 0\.5 % of its step when the next edge comes"),
    ("late step", r"not within 0\.1 % of its new level when the next edge comes"),
])
def test_output_still_moving_at_the_next_edge_fails_named(tmp_path, capsys, output, turned_on, case, says):
    index = 0 if turned_on else 1
    if case == "late step":
        # Keep the late step at 0.4 % of the unit, inside the settling band, so that only the charge check sees it.
        column = "i(vp)" if output == "outp" else "i(vn)"
        end = edge(index + 1) - (dac_runs.SHORT if index else 0)
        unit_run(tmp_path, pulses=[(column, end - 100 * PS, end, 0.004 * UNIT)])
    else:
        unit_run(tmp_path, taus={(0, output, index): float(case.split()[1]) * 1e-9})
    name = edge_name(0, output, turned_on, index)
    with pytest.raises(MeasureError, match=name):
        dac_step.measure(tmp_path, unit=0)
    code, _, text = run_main(tmp_path, UNIT_FORM, capsys)
    assert code == 1
    assert re.match(rf"error: {name}: the output is {says}", text)


# bad runs, in either form
def drop_column(name):
    def spoil(path):
        position = path.read_text().split("\n", 1)[0].split().index(name)
        dac_runs.rewrite(path, lambda index, words: words[:position] + words[position + 1:])
    return spoil


def change_row(row, change):
    def spoil(path):
        lines = [line.split() for line in path.read_text().splitlines()]
        change(lines, row)
        path.write_text("\n".join(" ".join(words) for words in lines) + "\n")
    return spoil


def garble(lines, row):
    lines[row][2] = "1.0x-05"


def shorten(lines, row):
    lines[row].pop()


def repeat_time(lines, row):
    lines[row][0] = lines[row - 1][0]


def swap_rows(lines, row):
    lines[row], lines[row + 1] = lines[row + 1], lines[row]


@pytest.mark.parametrize("form", ["full", "unit"])
@pytest.mark.parametrize("name, changes, spoil, says", [
    ("missing file", {}, lambda path: path.unlink(), "dac_step.txt: no such file"),
    ("no v(sel3)", {}, drop_column("v(sel3)"), r"no column v\(sel3\)"),
    ("no i(vn)", {}, drop_column("i(vn)"), r"no column i\(vn\)"),
    ("non-number", {}, change_row(300, garble), "dac_step.txt:301: not a number"),
    ("short row", {}, change_row(300, shorten), "dac_step.txt:301: expected 12 columns, found 11"),
    ("time repeats", {}, change_row(300, repeat_time), "the time does not increase"),
    ("time goes back", {}, change_row(300, swap_rows), "the time does not increase"),
    ("stops short", {"short": round((dac_step.RUN_SLACK + 0.2e-9) / FS)}, None, "the run stops at"),
    ("no run log", {"log": False}, None, r"run\.log: no such file"),
    ("no analysis time", {}, lambda path: dac_runs.write_log(path.parent, seconds=None),
     "no 'Total analysis time' line"),
])
def test_bad_run_fails(tmp_path, capsys, form, name, changes, spoil, says):
    write, argv = FORMS[form]
    path = write(tmp_path, **changes)
    if spoil:
        spoil(path)
    with pytest.raises(MeasureError, match=says):
        dac_step.measure(tmp_path, unit=0 if argv else None)
    code, found, text = run_main(tmp_path, argv, capsys)
    assert code == 1
    assert text.startswith("error:") and re.search(says, text)
    assert not found


@pytest.mark.parametrize("form", ["full", "unit"])
def test_run_that_stops_within_the_slack_passes(tmp_path, capsys, form):
    write, argv = FORMS[form]
    write(tmp_path, short=round((dac_step.RUN_SLACK - 0.1e-9) / FS))
    code, found, _ = run_main(tmp_path, argv, capsys)
    assert code == 0
    assert found[-1][1:] == ("core_s", 2.5)


def test_main_fails_without_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert dac_step.main([]) == 2


# late selects
@pytest.mark.parametrize("form, unit, index", [("full", 3, 6), ("full", 5, 17), ("unit", 0, 1)])
@pytest.mark.parametrize("delay, passes", [(4.5, True), (6.0, False)])
def test_select_late_after_its_edge(tmp_path, capsys, form, unit, index, delay, passes):
    write, argv = FORMS[form]
    write(tmp_path, select_delays={(unit, index): round(delay * NS)})
    code, _, text = run_main(tmp_path, argv, capsys)
    if passes:
        assert code == 0
    else:
        assert code == 1
        whole = math.floor(edge_seconds(index) * 1e9)
        assert re.match(rf"error: sel{unit} changes in the window of the clock edge at {whole}\.0[23] ns but not "
                        rf"within 5 ns of that edge", text)


# units not switched alone once
def codes_with(codes, changes):
    codes = list(codes)
    for index, code in changes.items():
        codes[index] = code
    return codes


@pytest.mark.parametrize("form, codes, says", [
    ("full", codes_with(dac_runs.STEP_CODES, {6: {3, 4}}), "no clock edge turns unit 3 on alone"),
    ("full", codes_with(dac_runs.STEP_CODES, {7: {4}}), "no clock edge turns unit 3 off alone"),
    ("full", codes_with(dac_runs.STEP_CODES, {2: {0}, 3: set()}), "unit 0 turns on alone at two clock edges"),
    ("unit", [{0, 1}, set()], "no clock edge turns unit 0 on alone"),
    ("unit", [{0}, {1}], "no clock edge turns unit 0 off alone"),
    ("unit", [set(), set()], "no clock edge turns unit 0 on alone"),
])
def test_unit_not_switched_alone_fails_named(tmp_path, capsys, form, codes, says):
    write, argv = FORMS[form]
    write(tmp_path, codes=codes)
    code, _, text = run_main(tmp_path, argv, capsys)
    assert code == 1
    assert text.startswith(f"error: {says}")


# mid-scale code changes, needed by the full form only
@pytest.mark.parametrize("codes", [
    dac_runs.LONE_CODES + [{0, 1, 2, 3}],
    dac_runs.LONE_CODES + [{0, 1, 2, 3}, {4, 5, 6, 7}],
    dac_runs.LONE_CODES + [{4, 5, 6, 7}, {0, 1, 2, 3}, {0, 1, 2, 3}],
    dac_runs.LONE_CODES + [{0, 1, 2, 3}, {4, 5, 6}, {0, 1, 2, 3}],
], ids=["neither", "no change back", "no change there", "three for four"])
def test_mid_scale_change_missing_fails(tmp_path, capsys, codes):
    full_run(tmp_path, codes=codes)
    code, _, text = run_main(tmp_path, [], capsys)
    assert code == 1
    assert text.startswith("error: the run does not hold both mid-scale code changes")
    code, _, _ = run_main(tmp_path, UNIT_FORM, capsys)
    assert code == 0


# glitch charge
GLITCH = 5e-15
CHANGES = {17: r"units 4, 5, 6, 7 on and 0, 1, 2, 3 off at 700\.0[23] ns",
           18: r"units 0, 1, 2, 3 on and 4, 5, 6, 7 off at 740\.0[23] ns"}


def glitches(found):
    """Return {edge index: glitch_fc} of the printed glitch lines."""
    result = {}
    for heading, name, value in found:
        if name == "glitch_fc":
            index = next(index for index, text in CHANGES.items() if re.fullmatch(rf"step: {text}, outp minus outn",
                                                                                  heading))
            result[index] = value
    return result


@pytest.mark.parametrize("column, sign", [("i(vp)", 1), ("i(vn)", -1)])
@pytest.mark.parametrize("index", [17, 18])
def test_planted_charge_is_the_glitch(tmp_path, capsys, column, sign, index):
    start = edge(index) + 1 * NS
    full_run(tmp_path, pulses=[(column, start, start + 1 * NS, GLITCH / 1e-9)])
    code, found, _ = run_main(tmp_path, [], capsys)
    assert code == 0
    for change, value in glitches(found).items():
        assert value == pytest.approx(sign * GLITCH * 1e15 if change == index else 0.0, abs=1e-4)


# late unit at a mid-scale change
@pytest.mark.parametrize("index, sign", [(17, -1), (18, 1)])
def test_late_unit_at_a_change_gives_twice_its_charge(tmp_path, capsys, index, sign):
    late = 50e-12
    full_run(tmp_path, delays={(4, output, index): round(late / FS) for output in ("outp", "outn")})
    code, found, _ = run_main(tmp_path, [], capsys)
    assert code == 0
    # unit 4 enters outp and leaves outn at edge 17, and goes back at edge 18
    for change, value in glitches(found).items():
        expected = sign * 2 * UNIT * late * 1e15 if change == index else 0.0
        assert value == pytest.approx(expected, abs=1e-3)
