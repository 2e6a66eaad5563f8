"""Tests of the edge charge and pair skew figures"""

import math
import re
import shutil
from pathlib import Path

import pytest

from pisgrid.measure import LOG, MeasureError, edges, step

CASES = Path(__file__).parent / "cases"
UNIT = 10e-6
LEAK = 2e-12
TS = 325.5208333e-9
# rising clock edges through half the swing, as the bench's pulse with its 50 ps rise puts them
FIRST = 20.025e-9
EDGES = (FIRST, FIRST + TS, FIRST + 2 * TS)
STOP = 672e-9
CLOCK_RISE = 50e-12
RAMP = 60e-12
TAU = 100e-12
# a gate feedthrough spike: a triangle of five unit currents over 40 ps, 1 fC
SPIKE_PEAK, SPIKE_START, SPIKE_WIDTH = 5 * UNIT, 5e-12, 40e-12
SPIKE_CHARGE = SPIKE_PEAK * SPIKE_WIDTH / 2


def times():
    """Return the time points: 1 ns apart, and 0.5 ps apart from 100 ps before each clock edge to 3 ns after."""
    points = {index * 1e-9 for index in range(int(STOP / 1e-9) + 1)}
    for edge in EDGES:
        points.update(edge + index * 0.5e-12 for index in range(-200, 6000))
    return sorted(point for point in points if 0 <= point <= STOP)


def clock(time):
    phase = (time - FIRST + CLOCK_RISE / 2) % TS
    if phase < CLOCK_RISE:
        return 1.2 * phase / CLOCK_RISE
    if phase < TS / 2:
        return 1.2
    if phase < TS / 2 + CLOCK_RISE:
        return 1.2 * (1 - (phase - TS / 2) / CLOCK_RISE)
    return 0.0


def turned_on(time, edge, delay, shape):
    """Return the fraction of the unit that has turned on at time, for an edge at edge late by delay.

    A ramp centred delay after the edge is short of a step by delay; an exponential that starts delay
    after it is short by delay + TAU. Both cross 50 % at a fixed time after delay.
    """
    if shape == "ramp":
        return min(max((time - edge - delay + RAMP / 2) / RAMP, 0.0), 1.0)
    return 0.0 if time <= edge + delay else 1 - math.exp(-(time - edge - delay) / TAU)


def spike(time, edge):
    """Return a feedthrough triangle of SPIKE_PEAK at time, for an edge at edge."""
    offset = time - edge - SPIKE_START
    if not 0 <= offset <= SPIKE_WIDTH:
        return 0.0
    return SPIKE_PEAK * (1 - abs(2 * offset / SPIKE_WIDTH - 1))


def current(time, delays, first_on, shape, feed, drift):
    """Return the current into one output that turns on at the first clock edge if first_on, else at the second.

    delays is (d_on, d_off); feed, the sign of the feedthrough spike at the turn-on edge, which is opposite
    at the turn-off edge; drift, (edge label, fraction of the unit per 10 ns) of a window that never settles.
    """
    d_on, d_off = delays
    on_edge, off_edge = (EDGES[0], EDGES[1]) if first_on else (EDGES[1], EDGES[0])
    if time < EDGES[0]:
        fraction = 0.0 if first_on else 1.0
    elif (time < EDGES[1]) == first_on:
        fraction = turned_on(time, on_edge, d_on, shape)
    else:
        fraction = 1 - turned_on(time, off_edge, d_off, shape)
    value = LEAK + UNIT * fraction + feed * (spike(time, on_edge) - spike(time, off_edge))
    if drift:
        label, per_10ns = drift
        edge = on_edge if label == "on" else off_edge
        if edge <= time < edge + TS:
            value += UNIT * per_10ns * (time - edge) / 10e-9
    return value


def write_run(folder, outp=(100e-12, 100e-12), outn=(100e-12, 100e-12), shape="ramp", feed=0, outp_first=True,
              drift=None, stop=STOP, sign=1, log="core_run.log"):
    """Write a run of the edge bench: outp turns on at the first clock edge (or off, if not outp_first),
    outn the other way; drift is (output, edge label, fraction per 10 ns); sign -1 turns the currents out;
    log is the run log case copied beside it (None leaves it out)."""
    lines = ["time v(clk) i(vp) i(vn)"]
    for time in times():
        if time > stop:
            break
        values = [sign * current(time, delays, first_on, shape, feed,
                                 drift[1:] if drift and drift[0] == output else None)
                  for output, delays, first_on in (("outp", outp, outp_first), ("outn", outn, not outp_first))]
        lines.append(f"{time:.15e} {clock(time):.12e} {values[0]:.15e} {values[1]:.15e}")
    path = Path(folder, "unit_edges.txt")
    path.write_text("\n".join(lines) + "\n")
    if log:
        shutil.copy(CASES / log, Path(folder, LOG))
    return path


def figures(folder):
    return {found.output: found for found in edges.unit_edges(folder)}


def crossings(folder):
    return edges.crossing_skews(folder)


def printed(text):
    """Return {output: {figure: value}} of what main printed, with core_s under "run"."""
    found, output = {}, None
    for line in text.splitlines():
        if head := re.match(r"unit_edges: (\w+), ", line):
            output = head[1]
            found[output] = {}
        elif line.startswith("unit_edges: ngspice analysis time"):
            output = "run"
            found[output] = {}
        elif figure := re.match(r"(\w+) = (\S+)$", line):
            found[output][figure[1]] = float(figure[2])
    return found


# the helpers
def test_value_at_and_integral_interpolate_between_points():
    times, values = [0.0, 1.0, 3.0, 4.0], [0.0, 2.0, 2.0, 0.0]
    assert edges.value_at(times, values, 0.5) == pytest.approx(1.0)
    assert edges.value_at(times, values, 3.0) == 2.0
    # 0.75 from 0.5 to 1, 4 from 1 to 3, 0.75 from 3 to 3.5
    assert edges.integral(times, values, 0.5, 3.5) == pytest.approx(0.75 + 4 + 0.75)
    assert edges.mean(times, values, 1.5, 2.5) == pytest.approx(2.0)
    with pytest.raises(MeasureError, match="outside the run"):
        edges.value_at(times, values, 4.5)


def test_last_crossing_is_the_last_of_several():
    times, values = [0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 2.0, 0.0, 2.0, 2.0]
    assert step.crossing(times, values, 1.0, 0.0, 4.0) == pytest.approx(0.5)
    assert edges.last_crossing(times, values, 1.0, 0.0, 4.0) == pytest.approx(2.5)
    assert edges.last_crossing(times, values, 1.0, 0.0, 2.0) == pytest.approx(1.5)
    assert edges.last_crossing(times, values, 1.0, 0.0, 2.75) == pytest.approx(2.5)
    with pytest.raises(MeasureError, match="no crossing"):
        edges.last_crossing(times, values, 1.0, 3.0, 4.0)


def test_clock_edges_are_the_rising_half_swing_crossings(tmp_path):
    write_run(tmp_path)
    table = step.read_table(tmp_path / "unit_edges.txt", ["v(clk)"])
    found = edges.clock_edges(table["time"], table["v(clk)"])
    assert found == pytest.approx(EDGES, abs=1e-15)


# hand calculations: the charge short of a step or beyond one is the unit times the delay of the edge
@pytest.mark.parametrize("shape, extra", [("ramp", 0.0), ("exponential", TAU)])
@pytest.mark.parametrize("outp, outn", [
    ((100e-12, 130e-12), (150e-12, 110e-12)),
    ((200e-12, 50e-12), (60e-12, 60e-12)),
])
def test_delays_give_the_charges_and_the_pair_skew(tmp_path, shape, extra, outp, outn):
    write_run(tmp_path, outp=outp, outn=outn, shape=shape)
    found, crossed = figures(tmp_path), crossings(tmp_path)
    for output, (d_on, d_off) in (("outp", outp), ("outn", outn)):
        result = found[output]
        print(f"{shape} {output}: {result.q_on_short * 1e15:.6f} fC, {result.q_off_beyond * 1e15:.6f} fC, "
              f"{result.pair_skew * 1e12:.4f} ps, crossing {crossed[output] * 1e12:.4f} ps")
        assert result.unit == pytest.approx(UNIT, rel=1e-9)
        assert result.off_level == pytest.approx(LEAK, rel=1e-6)
        assert result.q_on_short == pytest.approx(UNIT * (d_on + extra), abs=UNIT * 0.01e-12)
        assert result.q_off_beyond == pytest.approx(UNIT * (d_off + extra), abs=UNIT * 0.01e-12)
        assert result.pair_skew == pytest.approx(d_off - d_on, abs=0.01e-12)
        assert crossed[output] == pytest.approx(d_off - d_on, abs=0.01e-12)
    assert (found["outp"].on_edge, found["outp"].off_edge) == pytest.approx(EDGES[:2])
    assert (found["outn"].on_edge, found["outn"].off_edge) == pytest.approx(EDGES[1::-1])


# gate feedthrough of equal and opposite charge at the two edges moves each edge charge, not the skew
@pytest.mark.parametrize("shape", ["ramp", "exponential"])
@pytest.mark.parametrize("feed", [1, -1])
def test_feedthrough_moves_the_edge_charges_not_the_skew(tmp_path, shape, feed):
    outp, outn = (100e-12, 140e-12), (120e-12, 90e-12)
    (tmp_path / "clean").mkdir()
    write_run(tmp_path / "clean", outp=outp, outn=outn, shape=shape)
    write_run(tmp_path, outp=outp, outn=outn, shape=shape, feed=feed)
    clean, fed = figures(tmp_path / "clean"), figures(tmp_path)
    crossed = crossings(tmp_path)
    for output, (d_on, d_off) in (("outp", outp), ("outn", outn)):
        print(f"{shape} feed {feed} {output}: {fed[output].q_on_short * 1e15:.6f} fC, "
              f"{fed[output].q_off_beyond * 1e15:.6f} fC, {fed[output].pair_skew * 1e12:.4f} ps, "
              f"crossing {crossed[output] * 1e12:.4f} ps")
        # a spike into the output at the turn-on edge makes it less short; one out of it at the turn-off
        # edge makes it less beyond, and the other way round
        moved = -feed * SPIKE_CHARGE
        assert fed[output].q_on_short - clean[output].q_on_short == pytest.approx(moved, abs=1e-21)
        assert fed[output].q_off_beyond - clean[output].q_off_beyond == pytest.approx(moved, abs=1e-21)
        assert fed[output].pair_skew == pytest.approx(clean[output].pair_skew, abs=0.01e-12)
        assert fed[output].pair_skew == pytest.approx(d_off - d_on, abs=0.01e-12)
        assert crossed[output] == pytest.approx(d_off - d_on, abs=0.01e-12)


def test_feedthrough_spike_crosses_half_before_the_edge_and_the_last_crossing_is_taken(tmp_path):
    write_run(tmp_path, feed=1)
    table = step.read_table(tmp_path / "unit_edges.txt", ["i(vp)"])
    half = LEAK + UNIT / 2
    first = step.crossing(table["time"], table["i(vp)"], half, EDGES[0], EDGES[0] + 5e-9)
    last = edges.last_crossing(table["time"], table["i(vp)"], half, EDGES[0], EDGES[0] + 5e-9)
    print(f"first crossing {(first - EDGES[0]) * 1e12:.2f} ps, last {(last - EDGES[0]) * 1e12:.2f} ps")
    assert first - EDGES[0] < SPIKE_START + SPIKE_WIDTH
    assert last - EDGES[0] == pytest.approx(100e-12, abs=0.01e-12)


# the row's limits
def side_delays(skew):
    return (100e-12, 100e-12 + skew)


@pytest.mark.parametrize("past", ["outp", "outn"])
@pytest.mark.parametrize("side", ["max", "min"])
def test_pair_skew_just_past_the_row_is_reported_on_its_output(tmp_path, capsys, limits, past, side):
    low, high = limits("unit_cell_pair_skew")
    skew = high + 0.5 if side == "max" else low - 0.5
    delays = {output: side_delays((skew if output == past else 0.0) * 1e-12) for output in ("outp", "outn")}
    write_run(tmp_path, **delays)
    assert edges.main([str(tmp_path)]) == 0
    found = printed(capsys.readouterr().out)
    print(found)
    for output in ("outp", "outn"):
        reported = found[output]["pair_skew_ps"]
        if output == past:
            assert reported == pytest.approx(skew, abs=0.01)
            assert reported > high if side == "max" else reported < low
        else:
            assert low <= reported <= high


def test_pair_skew_just_inside_the_row(tmp_path, capsys, limits):
    low, high = limits("unit_cell_pair_skew")
    write_run(tmp_path, outp=side_delays((high - 0.5) * 1e-12), outn=side_delays((low + 0.5) * 1e-12))
    assert edges.main([str(tmp_path)]) == 0
    found = printed(capsys.readouterr().out)
    assert found["outp"]["pair_skew_ps"] == pytest.approx(high - 0.5, abs=0.01)
    assert found["outn"]["pair_skew_ps"] == pytest.approx(low + 0.5, abs=0.01)
    assert all(low <= figures["pair_skew_ps"] <= high for output, figures in found.items() if output != "run")


# outp turning off at the first edge and on at the second gives the same figures
@pytest.mark.parametrize("shape", ["ramp", "exponential"])
def test_both_orders_of_the_edges_give_the_same_figures(tmp_path, shape):
    outp, outn = (100e-12, 140e-12), (130e-12, 80e-12)
    (tmp_path / "off_first").mkdir()
    write_run(tmp_path, outp=outp, outn=outn, shape=shape, feed=1)
    write_run(tmp_path / "off_first", outp=outp, outn=outn, shape=shape, feed=1, outp_first=False)
    on_first, off_first = figures(tmp_path), figures(tmp_path / "off_first")
    assert (off_first["outp"].on_edge, off_first["outp"].off_edge) == pytest.approx(EDGES[1::-1])
    assert (off_first["outn"].on_edge, off_first["outn"].off_edge) == pytest.approx(EDGES[:2])
    for output in ("outp", "outn"):
        for name in ("unit", "q_on_short", "q_off_beyond", "pair_skew"):
            assert getattr(off_first[output], name) == pytest.approx(getattr(on_first[output], name), rel=1e-6)
    assert crossings(tmp_path / "off_first") == pytest.approx(crossings(tmp_path), abs=0.01e-12)


# settling within the windows
@pytest.mark.parametrize("output", ["outp", "outn"])
@pytest.mark.parametrize("label", ["on", "off"])
def test_step_that_never_settles_fails_naming_output_and_edge(tmp_path, capsys, output, label):
    # a creep of 0.8 % of the unit per 10 ns, past the 0.5 % band even of the unit that the creep changes
    write_run(tmp_path, drift=(output, label, 0.008))
    edge = {("outp", "on"): EDGES[0], ("outp", "off"): EDGES[1],
            ("outn", "on"): EDGES[1], ("outn", "off"): EDGES[0]}[output, label]
    with pytest.raises(MeasureError, match=f"{output} has not settled after it turned {label} at the clock "
                                           f"edge at {edge * 1e9:.2f} ns"):
        edges.unit_edges(tmp_path)
    assert edges.main([str(tmp_path)]) == 1
    assert "has not settled" in capsys.readouterr().out


def test_creep_inside_the_band_passes(tmp_path):
    write_run(tmp_path, drift=("outp", "on", 0.004))
    assert set(figures(tmp_path)) == {"outp", "outn"}


# bad runs
def drop_outn(path):
    path.write_text("\n".join(" ".join(line.split()[:3]) for line in path.read_text().splitlines()) + "\n")


def garble(path):
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def rewrite(path, change):
    """Rewrite each line of path, as lists of words, through change(index, words); None drops a line."""
    lines = [change(index, line.split()) for index, line in enumerate(path.read_text().splitlines())]
    path.write_text("\n".join(" ".join(words) for words in lines if words is not None) + "\n")


def drop_outn(path):
    rewrite(path, lambda index, words: words[:3])


def garble(path):
    rewrite(path, lambda index, words: [words[0], "x"] + words[2:] if index == 500 else words)


def cut_before_second_edge(path):
    rewrite(path, lambda index, words: words if not index or float(words[0]) < EDGES[1] - 1e-9 else None)


def flatten_clock(path):
    rewrite(path, lambda index, words: [words[0], "0"] + words[2:] if index else words)


@pytest.mark.parametrize("name, spoil, says", [
    ("no outn column", drop_outn, "no column i\\(vn\\)"),
    ("garbled line", garble, "not a number"),
    ("empty file", lambda path: path.write_text(""), "empty"),
    ("missing file", lambda path: path.unlink(), "no such file"),
    ("one clock edge", cut_before_second_edge, "1 rising clock edges"),
    ("flat clock", flatten_clock, "no edge"),
])
def test_bad_run_fails(tmp_path, capsys, name, spoil, says):
    spoil(write_run(tmp_path))
    with pytest.raises(MeasureError, match=says):
        edges.unit_edges(tmp_path)
    assert edges.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out.startswith("error:")


def test_run_that_stops_before_the_second_edge_plus_a_sample_fails(tmp_path, capsys):
    write_run(tmp_path, stop=EDGES[2] - 2e-12)
    with pytest.raises(MeasureError, match="before the second clock edge plus one sample"):
        edges.unit_edges(tmp_path)
    assert edges.main([str(tmp_path)]) == 1


def test_run_that_stops_within_a_picosecond_of_it_passes(tmp_path):
    write_run(tmp_path, stop=EDGES[2] - 0.4e-12)
    assert figures(tmp_path)["outp"].pair_skew == pytest.approx(0.0, abs=0.01e-12)


def test_output_that_does_not_switch_fails(tmp_path):
    write_run(tmp_path, outp=(100e-12, 100e-12))
    lines = (tmp_path / "unit_edges.txt").read_text().splitlines()
    flat = [lines[0]] + [" ".join(line.split()[:2] + ["1e-05"] + line.split()[3:]) for line in lines[1:]]
    (tmp_path / "unit_edges.txt").write_text("\n".join(flat) + "\n")
    with pytest.raises(MeasureError, match="outp does not switch"):
        edges.unit_edges(tmp_path)


def test_current_out_of_the_outputs_fails(tmp_path):
    write_run(tmp_path, sign=-1)
    with pytest.raises(MeasureError, match="does not flow into the output"):
        edges.unit_edges(tmp_path)


# an edge later than the crossing search, with or without a spike that crosses half and comes back
@pytest.mark.parametrize("feed, says", [(0, "outp does not cross"), (1, "outp is not on its new side")])
def test_crossing_too_late_fails(tmp_path, feed, says):
    write_run(tmp_path, outp=(6e-9, 100e-12), feed=feed)
    found = figures(tmp_path)
    table = step.read_table(tmp_path / "unit_edges.txt", ["i(vp)"])
    with pytest.raises(MeasureError, match=says):
        edges.crossing_skew(table["time"], table["i(vp)"], found["outp"])


# post script as signoff runs it
@pytest.mark.parametrize("log, seconds", [("core_run.log", 1.75), ("core_two_analyses.log", 1.25)])
def test_main_prints_six_figures_and_core_seconds(tmp_path, monkeypatch, capsys, log, seconds):
    write_run(tmp_path, outp=(100e-12, 120e-12), outn=(110e-12, 100e-12), log=log)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert edges.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    # the first edge, 20.025 ns, is a tie of the rounding to 10 ps
    assert re.fullmatch(r"unit_edges: outp, on at the clock edge at 20\.0[23] ns, off at 345\.55 ns", lines[0])
    assert re.fullmatch(r"unit_edges: outn, on at the clock edge at 345\.55 ns, off at 20\.0[23] ns", lines[4])
    figure_lines = [line for line in lines if " = " in line]
    assert len(figure_lines) == 7
    assert [line.split(" = ")[0] for line in figure_lines] == ["q_on_short_fc", "q_off_beyond_fc", "pair_skew_ps"] * 2 \
        + ["core_s"]
    assert lines[-2:] == ["unit_edges: ngspice analysis time on one thread", f"core_s = {seconds!r}"]
    found = printed("\n".join(lines))
    assert found.pop("run") == {"core_s": seconds}
    assert found["outp"] == pytest.approx({"q_on_short_fc": 1.0, "q_off_beyond_fc": 1.2, "pair_skew_ps": 20.0},
                                          abs=1e-4)
    assert found["outn"] == pytest.approx({"q_on_short_fc": 1.1, "q_off_beyond_fc": 1.0, "pair_skew_ps": -10.0},
                                          abs=1e-4)


@pytest.mark.parametrize("log, says", [
    (None, "run.log: no such file"),
    ("core_no_time.log", "no 'Total analysis time' line"),
    ("core_garbled.log", "not a number"),
])
def test_main_fails_on_a_bad_run_log(tmp_path, capsys, log, says):
    write_run(tmp_path, log=log)
    assert edges.main([str(tmp_path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1].startswith("error:") and says in lines[-1]
    assert not [line for line in lines if re.match(r"\w+ = ", line)]


def test_main_fails_without_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert edges.main([]) == 2
