"""Edge charge and pair skew figures of the unit's edge bench"""

import sys
from bisect import bisect_left, bisect_right
from collections import namedtuple
from pathlib import Path

from pisgrid.measure import MeasureError, core_seconds, print_core_seconds, run_post
from pisgrid.measure.step import MIN_CLOCK_SWING, crossing, read_table

NAME = "unit_edges.txt"
OUTPUTS = (("outp", "i(vp)"), ("outn", "i(vn)"))
# the run may stop this short of the second edge plus one sample, for the rounding of its stop time
RUN_SLACK = 1e-12
# levels are the means over the last TAIL of a window; settling compares them with the TAIL before
TAIL = 10e-9
SETTLE_BAND = 0.005
# The unit current must be at least 1 % of the larger level: a working unit is nearly all of its on
# level (the off level is leakage, some pA), while an output that does not switch differs between its
# two windows by leakage and drift only. The 1 nA floor refuses two levels that are both near zero,
# where 1 % of nothing means nothing, and keeps the division of the pair skew by the unit away from noise.
MIN_UNIT_RATIO = 0.01
MIN_UNIT = 1e-9
# the 50 % crossing of an edge is looked for this long after its clock edge
CROSSING_SEARCH = 5e-9

# One output: its clock edges in s, levels and unit in A, charges in C and pair skew in s
Edges = namedtuple("Edges", "output on_edge off_edge on_level off_level unit q_on_short q_off_beyond pair_skew")


def value_at(times, values, time):
    """Return values at time, interpolated between the simulator's points."""
    index = bisect_left(times, time)
    if index < len(times) and times[index] == time:
        return values[index]
    if index == 0 or index == len(times):
        raise MeasureError(f"{time:g} s is outside the run, {times[0]:g} s to {times[-1]:g} s")
    (t0, t1), (v0, v1) = times[index - 1:index + 1], values[index - 1:index + 1]
    return v0 + (v1 - v0) * (time - t0) / (t1 - t0)


def window(times, values, start, stop):
    """Return [(time, value)] of the simulator's own points inside (start, stop), and both ends, interpolated."""
    low, high = bisect_right(times, start), bisect_left(times, stop)
    return ([(start, value_at(times, values, start))] + list(zip(times[low:high], values[low:high]))
            + [(stop, value_at(times, values, stop))])


def integral(times, values, start, stop):
    """Return the trapezoidal integral of values over [start, stop], on the simulator's own time points."""
    points = window(times, values, start, stop)
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def mean(times, values, start, stop):
    """Return the time average of values over [start, stop].

    Weighed by time, not by count of points: the simulator crowds its points near the clock edges.
    """
    return integral(times, values, start, stop) / (stop - start)


def clock_edges(times, clock):
    """Return the rising crossings of the clock through half its swing, interpolated, in s."""
    swing = max(clock) - min(clock)
    if swing < MIN_CLOCK_SWING:
        raise MeasureError(f"the clock swings {swing:g} V, so it has no edge")
    half = (max(clock) + min(clock)) / 2
    edges = []
    for index in range(1, len(times)):
        if clock[index - 1] < half <= clock[index]:
            pair = slice(index - 1, index + 1)
            edges.append(times[index] if clock[index] == half
                         else crossing(times[pair], clock[pair], half, times[index - 1], times[index]))
    return edges


def output_edges(times, values, output, first, second, stop):
    """Return the Edges of one output whose windows start at the clock edges first and second.

    The windows run for one sample from their edges; the second ends at stop.
    """
    period = second - first
    windows = ((first, second), (second, stop))
    levels = [mean(times, values, end - TAIL, end) for _, end in windows]
    # the output that is higher at the end of the first window turned on at the first edge
    if levels[0] > levels[1]:
        (on_edge, on_end), (off_edge, off_end) = windows
        on_level, off_level = levels
    else:
        (off_edge, off_end), (on_edge, on_end) = windows
        off_level, on_level = levels
    unit = on_level - off_level
    if unit < max(MIN_UNIT_RATIO * max(map(abs, levels)), MIN_UNIT):
        raise MeasureError(f"{output} does not switch: its levels at the ends of the two windows are "
                           f"{levels[0]:g} A and {levels[1]:g} A")
    if on_level <= abs(off_level):
        raise MeasureError(f"{output}: the unit current does not flow into the output; its levels are "
                           f"{on_level:g} A on and {off_level:g} A off")

    for label, edge, end in (("on", on_edge, on_end), ("off", off_edge, off_end)):
        last, before = mean(times, values, end - TAIL, end), mean(times, values, end - 2 * TAIL, end - TAIL)
        if abs(last - before) > SETTLE_BAND * unit:
            raise MeasureError(f"{output} has not settled after it turned {label} at the clock edge at "
                               f"{edge * 1e9:.2f} ns: its means over the last two {TAIL * 1e9:g} ns of the "
                               f"{period * 1e9:g} ns window differ by {abs(last - before) / unit * 100:.3g} % "
                               f"of the unit current, more than {SETTLE_BAND * 100:g} %")

    q_on_short = on_level * (on_end - on_edge) - integral(times, values, on_edge, on_end)
    q_off_beyond = integral(times, values, off_edge, off_end) - off_level * (off_end - off_edge)
    return Edges(output, on_edge, off_edge, on_level, off_level, unit, q_on_short, q_off_beyond,
                 (q_off_beyond - q_on_short) / unit)


def read_run(folder, name=NAME):
    """Return (table, first edge, second edge, end of the second window) of the run folder."""
    table = read_table(Path(folder) / name, ["v(clk)"] + [column for _, column in OUTPUTS])
    if "time" not in table:
        raise MeasureError(f"{name}: no time column")
    times = table["time"]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{name}: the time goes back")
    edges = clock_edges(times, table["v(clk)"])
    if len(edges) < 2:
        raise MeasureError(f"{name}: {len(edges)} rising clock edges, at least 2 needed")
    first, second = edges[:2]
    period = second - first
    if period <= 2 * TAIL:
        raise MeasureError(f"{name}: the clock edges {period * 1e9:g} ns apart leave no room for the "
                           f"{TAIL * 1e9:g} ns tails of a window")
    stop = second + period
    if times[-1] < stop - RUN_SLACK:
        raise MeasureError(f"{name}: the run stops at {times[-1] * 1e9:g} ns, before the second clock edge "
                           f"plus one sample, {stop * 1e9:g} ns")
    # a run that stops within RUN_SLACK short ends the second window where it stops
    return table, first, second, min(stop, times[-1])


def unit_edges(folder, name=NAME):
    """Return [Edges] of outp and outn of the edge bench's run folder."""
    table, first, second, stop = read_run(folder, name)
    return [output_edges(table["time"], table[column], output, first, second, stop) for output, column in OUTPUTS]


def last_crossing(times, values, level, start, stop):
    """Return the last time in [start, stop] at which values cross level: the first one of the window reversed."""
    points = window(times, values, start, stop)[::-1]
    return -crossing([-time for time, _ in points], [value for _, value in points], level, -stop, -start)


def crossing_skew(times, values, found, search=CROSSING_SEARCH):
    """Return the pair skew in s of one output from the delays of its 50 % crossings after the clock edges.

    A second method, beside the charges: (t50_off - off_edge) - (t50_on - on_edge), where t50 is where the
    current crosses halfway between its off and on levels.
    """
    half = (found.on_level + found.off_level) / 2
    delays = {}
    for label, edge, rises in (("on", found.on_edge, True), ("off", found.off_edge, False)):
        # The switch gates feed through into the output with spikes of several unit currents, which can
        # cross the half level more than once near an edge. The crossing taken is the last one within
        # the search after the edge, after which the current stays on its new side.
        try:
            t50 = last_crossing(times, values, half, edge, edge + search)
        except MeasureError:
            raise MeasureError(f"{found.output} does not cross {half:g} A within {search * 1e9:g} ns after "
                               f"it turned {label} at {edge * 1e9:.2f} ns") from None
        if (value_at(times, values, edge + search) > half) != rises:
            raise MeasureError(f"{found.output} is not on its new side {search * 1e9:g} ns after it turned "
                               f"{label} at {edge * 1e9:.2f} ns")
        delays[label] = t50 - edge
    return delays["off"] - delays["on"]


def crossing_skews(folder, name=NAME):
    """Return {output: pair skew in s from the 50 % crossings} of the edge bench's run folder."""
    table, first, second, stop = read_run(folder, name)
    skews = {}
    for output, column in OUTPUTS:
        found = output_edges(table["time"], table[column], output, first, second, stop)
        skews[output] = crossing_skew(table["time"], table[column], found)
    return skews


def measure(folder):
    return unit_edges(folder), core_seconds(folder)


def report(measured):
    found, seconds = measured
    for result in found:
        print(f"unit_edges: {result.output}, on at the clock edge at {result.on_edge * 1e9:.2f} ns, "
              f"off at {result.off_edge * 1e9:.2f} ns")
        print(f"q_on_short_fc = {result.q_on_short * 1e15:.6g}")
        print(f"q_off_beyond_fc = {result.q_off_beyond * 1e15:.6g}")
        print(f"pair_skew_ps = {result.pair_skew * 1e12:.6g}")
    print_core_seconds("unit_edges", seconds)


def main(argv=None):
    return run_post(argv, measure, report)


if __name__ == "__main__":
    sys.exit(main())
