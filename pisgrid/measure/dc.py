"""dac_unit dc figures"""

import math
import sys
from pathlib import Path

from pisgrid.measure import MeasureError, run_post

SWEEP_START = 0.5
SWEEP_STOP = 0.7
HELD_VOLTS = 0.6
VOLT_TOLERANCE = 1e-6
MIN_POINTS = 21

# Output under test, its data file and the select level that steers the unit into it
OUTPUTS = (("outp", "unit_dc_outp.txt", "sel high"), ("outn", "unit_dc_outn.txt", "sel low"))




def read_sweep(path):
    """Return the swept output voltages and the currents into the output from a wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if number == 1 and words[0] == "v-sweep":
            continue
        if len(words) != 2:
            raise MeasureError(f"{path}:{number}: expected 2 columns, found {len(words)}")
        try:
            volts, amps = float(words[0]), float(words[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if not (math.isfinite(volts) and math.isfinite(amps)):
            raise MeasureError(f"{path}:{number}: not a finite number: {line.strip()!r}")
        rows.append((volts, amps))

    if len(rows) < MIN_POINTS:
        raise MeasureError(f"{path}: {len(rows)} points, at least {MIN_POINTS} needed")
    volts = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(volts, volts[1:])):
        raise MeasureError(f"{path}: the swept voltage does not rise monotonically")
    if volts[0] > SWEEP_START + VOLT_TOLERANCE or volts[-1] < SWEEP_STOP - VOLT_TOLERANCE:
        raise MeasureError(f"{path}: the sweep runs from {volts[0]:g} V to {volts[-1]:g} V, "
                           f"not over {SWEEP_START:g} V to {SWEEP_STOP:g} V")
    return volts, [row[1] for row in rows]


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
    """Return [(output, label, current_ua, compliance_pct)] for both outputs found in folder."""
    found = []
    for output, name, label in OUTPUTS:
        current, compliance = figures(*read_sweep(Path(folder) / name))
        found.append((output, label, current, compliance))
    return found


def report(found):
    for output, label, current, compliance in found:
        print(f"unit_dc: {output} under test with {label}")
        print(f"i_unit_ua = {current:.6g}")
        print(f"compliance_pct = {compliance:.6g}")


def main(argv=None):
    return run_post(argv, measure, report)


if __name__ == "__main__":
    sys.exit(main())
