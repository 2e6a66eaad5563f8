# Synthetic runs of the dac8 step and edge benches

import math
from bisect import bisect_right
from pathlib import Path

from pisgrid.measure import LOG

UNITS = 8
OUTPUTS = ("outp", "outn")
UNIT = 10e-6
LEAK = 2e-12
VDD = 1.2

# Times are kept in whole femtoseconds, so that every corner of a waveform is a sample of the table and
# the trapezoidal integrals of flat and linear parts are exact.
FS = 1e-15
PS = 1000
NS = 1000 * PS

# the clock of the benches, pulse(0 vdd 20n 50p 50p {20n-50p} 40n), crosses half its swing 25 ps into a rise
PULSE_START = 20 * NS
CLOCK_RISE = 50 * PS
PERIOD = 40 * NS
FIRST = PULSE_START + CLOCK_RISE // 2

# the benches stop 0.525 ns short of the end of the last window
SHORT = 525 * PS

# a select ramps 100 ps after its clock edge
SELECT_DELAY = 100 * PS
SELECT_RISE = 50 * PS

# an output starts to move this long after its clock edge, with this time constant
DELAY = 100 * PS
TAU = 100e-12

# dense samples after every bend of a current, TAU_STEPS to a time constant unless asked otherwise, for
# TAU_SPAN time constants
TAU_STEPS = 50
TAU_SPAN = 15

# unit k on at edge 2k and off at 2k + 1, then 0 to 3 on, 4 to 7 on instead, and 0 to 3 back
LONE_CODES = [code for unit in range(UNITS) for code in ({unit}, set())]
STEP_CODES = LONE_CODES + [{0, 1, 2, 3}, {4, 5, 6, 7}, {0, 1, 2, 3}]
# unit 0 on at the first edge and off at the second, every other select low
UNIT_CODES = [{0}, set()]


def edge(index):
    """Return the clock edge of index in fs."""
    return FIRST + index * PERIOD


def edge_seconds(index):
    return edge(index) * FS


def clock(time):
    if time < PULSE_START:
        return 0.0
    phase = (time - PULSE_START) % PERIOD
    if phase < CLOCK_RISE:
        return VDD * phase / CLOCK_RISE
    if phase < PERIOD // 2:
        return VDD
    if phase < PERIOD // 2 + CLOCK_RISE:
        return VDD * (1 - (phase - PERIOD // 2) / CLOCK_RISE)
    return 0.0


def switched(codes, unit):
    """Yield (edge index, on) of every edge at which the select of unit changes."""
    on = False
    for index, code in enumerate(codes):
        if (unit in code) != on:
            on = unit in code
            yield index, on


class Track:
    """Fraction of one unit's current in one output, a first-order step after each clock edge that switches it."""

    def __init__(self, initial, changes):
        self.starts = [start for start, _, _ in changes]
        self.targets = [target for _, target, _ in changes]
        self.taus = [tau for _, _, tau in changes]
        self.begins, level, last = [], initial, None
        for start, target, tau in changes:
            if last is not None:
                level = last[1] + (level - last[1]) * math.exp(-(start - last[0]) * FS / last[2])
            self.begins.append(level)
            last = (start, target, tau)
        self.initial = initial

    def __call__(self, time):
        index = bisect_right(self.starts, time) - 1
        if index < 0:
            return self.initial
        target = self.targets[index]
        return target + (self.begins[index] - target) * math.exp(-(time - self.starts[index]) * FS / self.taus[index])


class Ramp:
    """Select of one unit, low at first and ramped between the rails after each clock edge that switches it."""

    def __init__(self, changes):
        self.starts = [start for start, _ in changes]
        self.levels = [VDD if on else 0.0 for _, on in changes]

    def __call__(self, time):
        index = bisect_right(self.starts, time) - 1
        if index < 0:
            return 0.0
        before = self.levels[index - 1] if index else 0.0
        fraction = min((time - self.starts[index]) / SELECT_RISE, 1.0)
        return before + (self.levels[index] - before) * fraction


def write_run(path, codes, tau=TAU, delay=DELAY, delays=None, taus=None, select_delays=None, pulses=(), short=SHORT,
              coarse=200 * PS, steps=TAU_STEPS):
    """Write a wrdata table of dac8 under codes, the set of units on after each clock edge, and return its path.

    An output starts to move delay fs after its clock edge, with the time constant tau in s. The dicts
    delays and taus, keyed by (unit, output, edge index), give other values for single edges, and
    select_delays, keyed by (unit, edge index), delays the ramp of a select in fs. Each pulse (column,
    start in fs, end in fs, current in A) is added to i(vp) or i(vn) over [start, end). Samples are coarse
    fs apart, with steps samples to a time constant after each bend of a current.
    """
    delays, taus, select_delays = delays or {}, taus or {}, select_delays or {}
    stop = PULSE_START + len(codes) * PERIOD + CLOCK_RISE // 2 - short
    points = set(range(0, stop, coarse)) | {stop}

    # clock corners
    for count in range(len(codes) + 1):
        start = PULSE_START + count * PERIOD
        points.update((start, start + CLOCK_RISE, start + PERIOD // 2, start + PERIOD // 2 + CLOCK_RISE))

    # selects and their corners
    selects = []
    for unit in range(UNITS):
        changes = [(edge(index) + select_delays.get((unit, index), SELECT_DELAY), on)
                   for index, on in switched(codes, unit)]
        for start, _ in changes:
            points.update((start, start + SELECT_RISE))
        selects.append(Ramp(changes))

    # currents, sampled densely after every bend
    tracks = {}
    for unit in range(UNITS):
        for output in OUTPUTS:
            changes = []
            for index, on in switched(codes, unit):
                key = (unit, output, index)
                start, constant = edge(index) + delays.get(key, delay), taus.get(key, tau)
                changes.append((start, float(on == (output == "outp")), constant))
                step = round(constant / steps / FS)
                points.update(start + count * step for count in range(steps * TAU_SPAN + 1))
            tracks[unit, output] = Track(0.0 if output == "outp" else 1.0, changes)

    # planted pulses
    for _, start, end, _ in pulses:
        points.update((start - PS, start, end - PS, end))

    lines = ["time v(clk) i(vp) i(vn) " + " ".join(f"v(sel{unit})" for unit in range(UNITS))]
    for time in sorted(point for point in points if 0 <= point <= stop):
        currents = []
        for output, column in zip(OUTPUTS, ("i(vp)", "i(vn)")):
            value = LEAK + UNIT * sum(tracks[unit, output](time) for unit in range(UNITS))
            value += sum(height for name, start, end, height in pulses if name == column and start <= time < end)
            currents.append(value)
        lines.append(f"{time * FS:.15e} {clock(time):.9g} {currents[0]:.15e} {currents[1]:.15e} "
                     + " ".join(f"{select(time):.9g}" for select in selects))
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


def write_log(folder, seconds=2.5, meas=None):
    """Write a run log with the analysis time (None leaves it out) and meas lines {name: (value, from, to)}."""
    lines = ["", "Circuit: * dac8 synthetic run", "", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
             "", "No. of Data Rows : 12345"]
    for name, (value, start, stop) in (meas or {}).items():
        lines.append(f"{name:<20}=  {value!r} from=  {start:.5e} to=  {stop:.5e}")
    if seconds is not None:
        lines.append(f"Total analysis time (seconds) = {seconds}")
    lines.append("Note: Simulation executed from .control section ")
    path = Path(folder, LOG)
    path.write_text("\n".join(lines) + "\n")
    return path


def rewrite(path, change):
    """Rewrite each line of path, as lists of words, through change(index, words); None drops a line."""
    lines = [change(index, line.split()) for index, line in enumerate(Path(path).read_text().splitlines())]
    Path(path).write_text("\n".join(" ".join(words) for words in lines if words is not None) + "\n")
