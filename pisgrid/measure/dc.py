"""dac_unit dc figures"""

import math
import sys
from pathlib import Path

from pisgrid.measure import MeasureError, core_seconds, print_core_seconds, run_post

SWEEP_START = 0.5
SWEEP_STOP = 0.7
HELD_VOLTS = 0.6
VOLT_TOLERANCE = 1e-6
MIN_POINTS = 21

# Output under test, its data file and the select level that steers the unit into it
OUTPUTS = (("outp", "unit_dc_outp.txt", "sel high"), ("outn", "unit_dc_outn.txt", "sel low"))


def read_table(path, columns):
    """Return (header words or None, rows of floats) of a wrdata file whose rows hold columns numbers each."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    header, rows = None, []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if number == 1 and words[0] == "v-sweep":
            header = words
            continue
        if len(words) != columns:
            raise MeasureError(f"{path}:{number}: expected {columns} columns, found {len(words)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not a finite number: {line.strip()!r}")
        rows.append(values)
    return header, rows


def check_sweep(volts, amps, where):
    """Return volts and amps of one sweep, or fail naming where when it does not cover the swept range."""
    if len(volts) < MIN_POINTS:
        raise MeasureError(f"{where}: {len(volts)} points, at least {MIN_POINTS} needed")
    if any(later <= earlier for earlier, later in zip(volts, volts[1:])):
        raise MeasureError(f"{where}: the swept voltage does not rise monotonically")
    if volts[0] > SWEEP_START + VOLT_TOLERANCE or volts[-1] < SWEEP_STOP - VOLT_TOLERANCE:
        raise MeasureError(f"{where}: the sweep runs from {volts[0]:g} V to {volts[-1]:g} V, "
                           f"not over {SWEEP_START:g} V to {SWEEP_STOP:g} V")
    return volts, amps


def read_sweep(path):
    """Return the swept output voltages and the currents into the output from a wrdata file."""
    _, rows = read_table(path, 2)
    return check_sweep([row[0] for row in rows], [row[1] for row in rows], Path(path))


def figures(volts, amps):
    """Return (current at 0.6 V in uA, compliance in %) of one sweep."""
    held = [amp for volt, amp in zip(volts, amps) if abs(volt - HELD_VOLTS) <= VOLT_TOLERANCE]
    if len(held) != 1:
        raise MeasureError(f"the sweep has {len(held)} points at {HELD_VOLTS:g} V, exactly 1 needed")
    current = held[0]
    if current <= 0:
        raise MeasureError(f"the current into the output at {HELD_VOLTS:g} V is {current:g} A, not positive")

    window = [amp for volt, amp in zip(volts, amps)
              if SWEEP_START - VOLT_TOLERANCE <= volt <= SWEEP_STOP + VOLT_TOLERANCE]
    compliance = (max(window) - min(window)) / current * 100.0
    return current * 1e6, compliance


def measure(folder):
    """Return ([(output, label, current_ua, compliance_pct)] of both outputs, core seconds) of folder."""
    found = []
    for output, name, label in OUTPUTS:
        current, compliance = figures(*read_sweep(Path(folder) / name))
        found.append((output, label, current, compliance))
    return found, core_seconds(folder)


def report(measured):
    found, seconds = measured
    for output, label, current, compliance in found:
        print(f"unit_dc: {output} under test with {label}")
        print(f"i_unit_ua = {current:.6g}")
        print(f"compliance_pct = {compliance:.6g}")
    print_core_seconds("unit_dc", seconds)


def main(argv=None):
    return run_post(argv, measure, report)


if __name__ == "__main__":
    sys.exit(main())
