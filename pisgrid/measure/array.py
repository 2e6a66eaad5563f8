"""dac_array dc figures"""

import sys
from pathlib import Path

from pisgrid.measure import MeasureError, core_seconds, finite_number, print_core_seconds, records, run_post

DATA = "array_dc.txt"
UNITS = tuple(f"d{index}" for index in range(8))


def read_currents(path):
    """Return {unit: current in A} in the order d0 to d7 from the file that array_dc.sp writes."""
    path = Path(path)
    currents = {}
    for number, (unit, text) in records(path, 2, "a unit and a current"):
        if unit not in UNITS:
            raise MeasureError(f"{path}:{number}: unknown unit {unit!r}, expected d0 to d7")
        if unit in currents:
            raise MeasureError(f"{path}:{number}: unit {unit} given twice")
        amps = finite_number(text, path, number)
        if amps <= 0:
            raise MeasureError(f"{path}:{number}: the current of {unit} is {amps:g} A, not positive")
        currents[unit] = amps

    # check that every unit is there
    if not currents:
        raise MeasureError(f"{path}: empty")
    if missing := [unit for unit in UNITS if unit not in currents]:
        raise MeasureError(f"{path}: {len(currents)} units, {len(UNITS)} needed, no {', '.join(missing)}")
    return {unit: currents[unit] for unit in UNITS}


def figures(currents):
    """Return ({unit: current in uA}, spread in %) of the eight unit currents in A."""
    values = list(currents.values())
    mean = sum(values) / len(values)
    spread = (max(values) - min(values)) / mean * 100.0
    return {unit: amps * 1e6 for unit, amps in currents.items()}, spread


def measure(folder):
    return figures(read_currents(Path(folder) / DATA)), core_seconds(folder)


def report(measured):
    (currents, spread), seconds = measured
    for unit, current in currents.items():
        print(f"array_dc: {unit}")
        print(f"i_unit_ua = {current:.6g}")
    print("array_dc: all units")
    print(f"spread_pct = {spread:.4f}")
    print_core_seconds("array_dc", seconds)


def main(argv=None):
    return run_post(argv, measure, report)


if __name__ == "__main__":
    sys.exit(main())
