"""Switching figures of dac8 under its select registers"""

import argparse
import os
import sys
from collections import namedtuple
from pathlib import Path

from pisgrid.measure import MeasureError, core_seconds, print_core_seconds
from pisgrid.measure.edges import clock_edges, integral, mean, value_at
from pisgrid.measure.step import MIN_STEP, MIN_STEP_RATIO, crossing, read_table, settling

NAME = "dac_step.txt"
UNITS = 8
OUTPUTS = (("outp", "i(vp)"), ("outn", "i(vn)"))

# settling and glitch levels are the means over the last 10 ns of a window, as in the unit's benches
SETTLE_TAIL = 10e-9
SETTLE_BAND = 0.005

# An edge's output must stay within 0.1 % of its new level before the next edge comes, and its charge is
# integrated up to that edge. The new level is the mean over the last 2 ns, short enough that a response
# which just meets the settling row (0.1 % at 40 ns) is read within its band, and the mean over the 2 ns
# before that must agree with it to the same band.
CHARGE_TAIL = 2e-9
CHARGE_BAND = 0.001

# the last window ends where the run stops, at most this much short of a whole window
RUN_SLACK = 1e-9

# a select must cross half the supply within this time after its clock edge
SELECT_SEARCH = 5e-9

# one clock edge: its time, the end of its window, and the units whose select rose and fell
Window = namedtuple("Window", "index edge stop rose fell")

# one output at one edge: its levels in A, the settling time in s and the charge beyond the ideal step in C
Charge = namedtuple("Charge", "unit output turned_on edge old_level new_level settled charge")


def select_column(unit):
    return f"v(sel{unit})"


def read_run(folder, name=NAME, units=UNITS):
    """Return the table of a run folder with the clock, both output currents and every select."""
    columns = ["v(clk)"] + [column for _, column in OUTPUTS] + [select_column(unit) for unit in range(units)]
    table = read_table(Path(folder) / name, columns)
    if "time" not in table:
        raise MeasureError(f"{name}: no time column")
    times = table["time"]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{name}: the time does not increase from row to row")
    return table


def windows(table, units=UNITS, length=None):
    """Return a Window for every rising clock edge, with the units whose selects it switched.

    A window ends at the next clock edge, and the last one after length, which the run must reach.
    """
    times, clock = table["time"], table["v(clk)"]
    edges = clock_edges(times, clock)
    if not edges:
        raise MeasureError("the run has no rising clock edge")
    if length is None:
        if len(edges) < 2:
            raise MeasureError("one clock edge gives no window length")
        length = edges[1] - edges[0]
    if times[-1] < edges[-1] + length - RUN_SLACK:
        raise MeasureError(f"the run stops at {times[-1] * 1e9:g} ns, before the end of the window of the "
                           f"clock edge at {edges[-1] * 1e9:.2f} ns")
    half = (max(clock) + min(clock)) / 2
    found = []
    for index, edge in enumerate(edges):
        stop = edges[index + 1] if index + 1 < len(edges) else min(edge + length, times[-1])
        if stop - edge <= 2 * SETTLE_TAIL:
            raise MeasureError(f"the clock edges at {edge * 1e9:.2f} ns and {stop * 1e9:.2f} ns leave no room "
                               f"for the {SETTLE_TAIL * 1e9:g} ns tails of a window")
        rose, fell = [], []
        for unit in range(units):
            select = table[select_column(unit)]
            before, after = value_at(times, select, edge) > half, value_at(times, select, stop) > half
            if before == after:
                continue
            try:
                crossing(times, select, half, edge, min(edge + SELECT_SEARCH, stop))
            except MeasureError:
                raise MeasureError(f"sel{unit} changes in the window of the clock edge at {edge * 1e9:.2f} ns "
                                   f"but not within {SELECT_SEARCH * 1e9:g} ns of that edge") from None
            (rose if after else fell).append(unit)
        found.append(Window(index, edge, stop, tuple(rose), tuple(fell)))
    return found


def lone_edges(found, units):
    """Return {(unit, turned_on): Window} of the edges that switch one unit alone, each unit on and off once."""
    lone = {}
    for window in found:
        if len(window.rose) + len(window.fell) != 1:
            continue
        unit, turned_on = (window.rose[0], True) if window.rose else (window.fell[0], False)
        if (unit, turned_on) in lone:
            raise MeasureError(f"unit {unit} turns {'on' if turned_on else 'off'} alone at two clock edges, "
                               f"{lone[unit, turned_on].edge * 1e9:.2f} ns and {window.edge * 1e9:.2f} ns")
        lone[unit, turned_on] = window
    for unit in units:
        for turned_on in (True, False):
            if (unit, turned_on) not in lone:
                raise MeasureError(f"no clock edge turns unit {unit} {'on' if turned_on else 'off'} alone")
    return lone


def rises(output, turned_on):
    """A unit that turns on steers its current from outn into outp."""
    return turned_on == (output == "outp")


def edge_label(unit, output, turned_on, edge):
    return f"unit {unit}, {output}, turn-{'on' if turned_on else 'off'} edge at {edge * 1e9:.2f} ns"


def settle_times(table, lone):
    """Return [(unit, output, turned_on, edge, settle in s)] of every lone edge, both outputs."""
    found = []
    for (unit, turned_on), window in sorted(lone.items(), key=lambda item: item[1].edge):
        for output, column in OUTPUTS:
            label = edge_label(unit, output, turned_on, window.edge)
            try:
                settle, _ = settling(table["time"], table[column], window.edge, window.stop, band=SETTLE_BAND,
                                     tail=SETTLE_TAIL, rises=rises(output, turned_on), name=label)
            except MeasureError as error:
                if label in str(error):
                    raise
                if "outside the band at the end" in str(error):
                    raise MeasureError(f"{label}: the output is not within {SETTLE_BAND * 100:g} % of its step when "
                                       f"the next edge comes at {window.stop * 1e9:.2f} ns") from None
                raise MeasureError(f"{label}: {error}") from None
            found.append((unit, output, turned_on, window.edge, settle))
    return found


def edge_charge(times, values, edge, stop, name, band=CHARGE_BAND, tail=CHARGE_TAIL):
    """Return (old level, new level, settled time, charge) of the step of values that starts at edge.

    The charge is the integral of values less the new level from edge to the next edge at stop, so it is
    positive when the output delivers more than an ideal step at edge. The output must stay within band of
    its step about the new level from the settled time on, and the step fails when the next edge comes first.
    """
    if edge - tail < times[0] or stop > times[-1] or stop - 2 * tail <= edge:
        raise MeasureError(f"{name}: the window to {stop * 1e9:.2f} ns does not fit the run and its tails")
    old, new = mean(times, values, edge - tail, edge), mean(times, values, stop - tail, stop)
    before = mean(times, values, stop - 2 * tail, stop - tail)
    step = new - old
    if abs(step) < max(MIN_STEP_RATIO * max(abs(old), abs(new)), MIN_STEP):
        raise MeasureError(f"{name}: the output does not switch; its levels before the edge and before the "
                           f"next one are {old:g} A and {new:g} A")
    limit = band * abs(step)
    if abs(new - before) > limit:
        raise MeasureError(f"{name}: the output is still moving when the next edge comes at {stop * 1e9:.2f} ns; "
                           f"its means over the last two {tail * 1e9:g} ns differ by "
                           f"{abs(new - before) / abs(step) * 100:.3g} % of the step, more than {band * 100:g} %")

    # find where the output enters the band for good
    low = next(index for index, time in enumerate(times) if time > edge)
    outside = [index for index in range(low, len(times)) if times[index] < stop and abs(values[index] - new) > limit]
    if not outside:
        settled = edge
    else:
        last = outside[-1]
        high = last + 1
        if high >= len(times) or times[high] >= stop:
            raise MeasureError(f"{name}: the output is not within {band * 100:g} % of its new level when the "
                               f"next edge comes at {stop * 1e9:.2f} ns")
        error_out, error_in = abs(values[last] - new) - limit, abs(values[high] - new) - limit
        settled = times[last] + (times[high] - times[last]) * error_out / (error_out - error_in)
    charge = integral(times, values, edge, stop) - new * (stop - edge)
    return old, new, settled, charge


def edge_charges(table, lone):
    """Return [Charge] of every lone edge and output, in the order of the edges."""
    found = []
    for (unit, turned_on), window in sorted(lone.items(), key=lambda item: item[1].edge):
        for output, column in OUTPUTS:
            name = edge_label(unit, output, turned_on, window.edge)
            old, new, settled, charge = edge_charge(table["time"], table[column], window.edge, window.stop, name)
            if (new > old) != rises(output, turned_on):
                raise MeasureError(f"{name}: the output must {'rise' if rises(output, turned_on) else 'fall'} "
                                   f"but goes from {old:g} A to {new:g} A")
            found.append(Charge(unit, output, turned_on, window.edge, old, new, settled, charge))
    return found


# one output of one unit: its on and off charges in C, its unit current in A and its pair skew in s
Pair = namedtuple("Pair", "unit output on_short off_beyond unit_current pair_skew")


def pairs(charges):
    """Return [Pair] of every unit and output that has both of its edges among charges.

    The turn-on charge short of an ideal step is the negative of the charge beyond the new level, and the
    pair skew is (off beyond - on short) over the unit current, positive when the pulse is too long.
    """
    by_edge = {(charge.unit, charge.output, charge.turned_on): charge for charge in charges}
    found = []
    for unit, output in sorted({(charge.unit, charge.output) for charge in charges},
                               key=lambda key: (key[0], [name for name, _ in OUTPUTS].index(key[1]))):
        # outp turns on with the unit, outn when the unit turns off
        on, off = by_edge.get((unit, output, output == "outp")), by_edge.get((unit, output, output != "outp"))
        if on is None or off is None:
            raise MeasureError(f"unit {unit}, {output}: no edge that turns the output {'on' if on is None else 'off'}")
        unit_current = ((on.new_level - on.old_level) + (off.old_level - off.new_level)) / 2
        if unit_current <= 0:
            raise MeasureError(f"unit {unit}, {output}: the unit current does not flow into the output")
        on_short, off_beyond = -on.charge, off.charge
        found.append(Pair(unit, output, on_short, off_beyond, unit_current, (off_beyond - on_short) / unit_current))
    return found


def glitches(table, found):
    """Return [(window, charge in C)] of the mid-scale code changes: units 0 to 3 and 4 to 7 trade places.

    The charge is that of outp minus outn beyond its settled value, over the window of the change.
    """
    low, high = (0, 1, 2, 3), (4, 5, 6, 7)
    changes = [window for window in found
               if (window.fell, window.rose) in ((low, high), (high, low))]
    if {(window.fell, window.rose) for window in changes} != {(low, high), (high, low)}:
        raise MeasureError("the run does not hold both mid-scale code changes, units 0 to 3 off and 4 to 7 on "
                           "at one edge, and back")
    times = table["time"]
    difference = [p - n for p, n in zip(table["i(vp)"], table["i(vn)"])]
    result = []
    for window in changes:
        settled = mean(times, difference, window.stop - SETTLE_TAIL, window.stop)
        charge = integral(times, difference, window.edge, window.stop) - settled * (window.stop - window.edge)
        result.append((window, charge))
    return result


def measure(folder, unit=None, name=NAME):
    """Return the figures of a step run: every unit, or one unit with its pair skew."""
    table = read_run(folder, name)
    found = windows(table)
    units = range(UNITS) if unit is None else [unit]
    lone = lone_edges(found, units)
    result = {"settle": settle_times(table, lone), "core_s": core_seconds(folder)}
    if unit is None:
        result["glitch"] = glitches(table, found)
    else:
        result["pairs"] = pairs(edge_charges(table, lone))
    return result


def report(result, bench="step"):
    for unit, output, turned_on, edge, settle in result["settle"]:
        print(f"{bench}: {edge_label(unit, output, turned_on, edge)}")
        print(f"settle_ns = {settle * 1e9:.6g}")
    for window, charge in result.get("glitch", []):
        print(f"{bench}: units {', '.join(map(str, window.rose))} on and "
              f"{', '.join(map(str, window.fell))} off at {window.edge * 1e9:.2f} ns, outp minus outn")
        print(f"glitch_fc = {charge * 1e15:.6g}")
    for pair in result.get("pairs", []):
        print(f"{bench}: unit {pair.unit}, {pair.output}, on short {pair.on_short * 1e15:.6g} fC, "
              f"off beyond {pair.off_beyond * 1e15:.6g} fC, unit {pair.unit_current * 1e6:.6g} uA")
        print(f"pair_skew_ps = {pair.pair_skew * 1e12:.6g}")
    print_core_seconds(bench, result["core_s"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", ""))
    parser.add_argument("--unit", type=int, choices=range(UNITS), help="one unit's edge pair and its pair skew")
    parser.add_argument("--bench", default="step", help="name in the progress lines")
    options = parser.parse_args(argv)
    if not options.folder:
        print("error: give the run folder as an argument or in SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        result = measure(options.folder, options.unit)
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    report(result, options.bench)
    return 0


if __name__ == "__main__":
    sys.exit(main())
