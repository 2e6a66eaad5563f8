"""Step response figures"""

import math
import sys
from pathlib import Path

from pisgrid.measure import MeasureError, core_seconds, print_core_seconds, run_post


def read_table(path, columns):
    """Return {name: [values]} of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    header, rows = lines[0], lines[1:]
    if missing := [name for name in columns if name not in header]:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    table = {name: [] for name in header}
    for number, words in enumerate(rows, 2):
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: expected {len(header)} columns, found {len(words)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: not a finite number")
        for name, value in zip(header, values):
            table[name].append(value)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} rows")
    return table


def crossing(times, values, level, start, stop):
    """Return the first time in [start, stop] at which values cross level, interpolated."""
    for index in range(1, len(times)):
        if times[index] < start or times[index - 1] > stop:
            continue
        before, after = values[index - 1] - level, values[index] - level
        if before == 0:
            return times[index - 1]
        if before * after < 0:
            return times[index - 1] + (times[index] - times[index - 1]) * before / (before - after)
    raise MeasureError(f"no crossing of {level:g} between {start:g} s and {stop:g} s")


# The step must be at least 1 % of the larger level, as in the edge bench: a unit that switches moves
# nearly all of its on level, while a stuck output moves by coupling and drift only. The 1 nA floor refuses
# two levels that are both near zero, where 1 % of nothing means nothing.
MIN_STEP_RATIO = 0.01
MIN_STEP = 1e-9


def settling(times, values, edge, stop, band=0.005, tail=10e-9, rises=None, name="the current"):
    """Return (settling time in s from edge, step) for the step in A that starts at edge.

    The levels before and after the step are the means over tail before edge and before stop. A step
    below MIN_STEP_RATIO of the larger level or below MIN_STEP fails, and so does a step against rises.
    """
    def mean(low, high):
        chosen = [value for time, value in zip(times, values) if low <= time <= high]
        if not chosen:
            raise MeasureError(f"no samples between {low:g} s and {high:g} s")
        return sum(chosen) / len(chosen)

    if edge - tail < times[0] or stop > times[-1] or stop - tail <= edge:
        raise MeasureError(f"the window {edge:g} s to {stop:g} s does not fit the run and its {tail:g} s tails")
    initial, final = mean(edge - tail, edge), mean(stop - tail, stop)
    step = final - initial
    if abs(step) < max(MIN_STEP_RATIO * max(abs(initial), abs(final)), MIN_STEP):
        raise MeasureError(f"{name} does not switch: its levels before the edge and at the end of the window "
                           f"are {initial:g} A and {final:g} A")
    if rises is not None and (step > 0) != rises:
        raise MeasureError(f"{name} must {'rise' if rises else 'fall'} but {'falls' if rises else 'rises'} "
                           f"from {initial:g} A to {final:g} A")
    limit = band * abs(step)

    # Find the last sample outside the band, then where the signal enters it.
    inside = [(time, value) for time, value in zip(times, values) if edge <= time <= stop]
    outside = [index for index, (_, value) in enumerate(inside) if abs(value - final) > limit]
    if not outside:
        return 0.0, step
    last = outside[-1]
    if last == len(inside) - 1:
        raise MeasureError("the signal is outside the band at the end of the window")
    (time_out, value_out), (time_in, value_in) = inside[last], inside[last + 1]
    error_out, error_in = abs(value_out - final) - limit, abs(value_in - final) - limit
    entered = time_out + (time_in - time_out) * error_out / (error_out - error_in)
    return entered - edge, step


# bench edges, in s
RISING_EDGE = 20e-9
FALLING_EDGE = 220e-9
RUN_END = 420e-9
EDGE_SEARCH = 5e-9
MIN_CLOCK_SWING = 0.5

# output, column and whether it rises at the rising clock edge: sel follows the clock through two
# inverters, and sel high steers the unit into outp
OUTPUTS = (("outp", "i(vp)", True), ("outn", "i(vn)", False))


def unit_step(folder, name="unit_step.txt", band=0.005):
    """Return [(output, edge, settle_ns)] of the unit step bench's run folder."""
    table = read_table(Path(folder) / name, ["v(clk)", "i(vp)", "i(vn)"])
    if "time" not in table:
        raise MeasureError(f"{name}: no time column")
    times, clock = table["time"], table["v(clk)"]
    if max(clock) - min(clock) < MIN_CLOCK_SWING:
        raise MeasureError(f"{name}: the clock swings {max(clock) - min(clock):g} V, so it has no edge")
    half = (max(clock) + min(clock)) / 2
    found = []
    for edge, stop, label in ((RISING_EDGE, FALLING_EDGE, "rising"), (FALLING_EDGE, RUN_END, "falling")):
        launched = crossing(times, clock, half, edge - EDGE_SEARCH, edge + EDGE_SEARCH)
        for output, column, rises_on_rising in OUTPUTS:
            rises = rises_on_rising == (label == "rising")
            settle, _ = settling(times, table[column], launched, stop, band=band, rises=rises,
                                 name=f"{output} at the {label} clock edge")
            found.append((output, label, settle * 1e9))
    return found


def measure(folder):
    return unit_step(folder), core_seconds(folder)


def report(measured):
    found, seconds = measured
    for output, label, settle in found:
        print(f"unit_step: {output}, {label} clock edge")
        print(f"settle_ns = {settle:.6g}")
    print_core_seconds("unit_step", seconds)


def main(argv=None):
    return run_post(argv, measure, report)


if __name__ == "__main__":
    sys.exit(main())
