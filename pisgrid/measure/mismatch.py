"""Mismatch figures of dac8"""

import argparse
import os
import sys
from collections import namedtuple
from pathlib import Path

from pisgrid.measure import MeasureError, core_seconds, print_core_seconds
from pisgrid.measure.step import read_table

NAME = "mismatch.txt"
FORMS_NAME = "mismatch16.txt"
COLUMNS = ("v-sweep", "v(index)", "i(vp)", "i(vn)")
OUTPUTS = ("outp", "outn")
UNITS = 8

# the bench's IREF, which the gain error is taken against
REFERENCE = 10e-6

# the two forms of the sweep must give every unit current within this part of the unit
FORMS_TOLERANCE_PCT = 0.01

# the figures of one run; units holds {output: [A of unit 0 to 7]}
Figures = namedtuple("Figures", "units variances unit_variance worse inl inl_code lsb gain_error core_s")


def read_sweep(path, count):
    """Return the rows of a dc sweep of the index source as [(i(vp), i(vn))] for index 0 to count - 1."""
    path = Path(path)
    table = read_table(path, COLUMNS)
    if extra := [name for name in table if name not in COLUMNS]:
        raise MeasureError(f"{path}: unexpected column {', '.join(extra)}")
    indices = table["v(index)"]
    expected = list(range(count))
    if indices != [float(index) for index in expected]:
        found = " ".join(f"{index:g}" for index in indices)
        missing = [str(index) for index in expected if float(index) not in indices]
        reason = f"no index {', '.join(missing)}" if missing else "the indices are not 0 to {} in order".format(count - 1)
        raise MeasureError(f"{path}: {reason} (found {found})")
    return list(zip(table["i(vp)"], table["i(vn)"]))


def unit_currents(codes):
    """Return {output: [A]} of each unit from the output currents at the thermometer codes 0 to 8.

    Unit k is the rise of the outp current and the fall of the outn current from code k to code k + 1.
    """
    found = {output: [] for output in OUTPUTS}
    for unit in range(len(codes) - 1):
        (outp_before, outn_before), (outp_after, outn_after) = codes[unit], codes[unit + 1]
        for output, change in (("outp", outp_after - outp_before), ("outn", outn_before - outn_after)):
            if change <= 0:
                before, after = (outp_before, outp_after) if output == "outp" else (outn_before, outn_after)
                sense = "rise" if output == "outp" else "fall"
                raise MeasureError(f"the {output} current must {sense} from code {unit} to code {unit + 1}, "
                                   f"found {before * 1e6:.6g} uA to {after * 1e6:.6g} uA "
                                   f"(an output swapped, or unit {unit} not steered)")
            found[output].append(change)
    return found


def mean(values):
    return sum(values) / len(values)


def variance_pct2(currents, divisor=UNITS - 1):
    """Return the variance of currents about their own mean, in percent of that mean, squared."""
    if len(currents) < 2:
        raise MeasureError(f"a variance needs at least two currents, got {len(currents)}")
    middle = mean(currents)
    if middle <= 0:
        raise MeasureError(f"the mean unit current is {middle * 1e6:.6g} uA")
    return sum((current - middle) ** 2 for current in currents) / divisor / middle ** 2 * 1e4


def inl(currents):
    """Return (largest |INL| in LSB, its code) from the unit sums, with the LSB the mean unit current."""
    lsb = mean(currents)
    if lsb <= 0:
        raise MeasureError(f"the mean unit current is {lsb * 1e6:.6g} uA")
    worst, worst_code, total = 0.0, 0, 0.0
    for code, current in enumerate(currents, 1):
        total += current
        error = abs(total - code * lsb) / lsb
        if error > worst:
            worst, worst_code = error, code
    return worst, worst_code


def gain_error_pct(currents, reference=REFERENCE):
    return (mean(currents) / reference - 1) * 100


def figures(units, seconds):
    variances = {output: variance_pct2(currents) for output, currents in units.items()}
    worse = max(OUTPUTS, key=lambda output: variances[output])
    worst, code = inl(units["outp"])
    return Figures(units, variances, variances[worse], worse, worst, code, mean(units["outp"]),
                   gain_error_pct(units["outp"]), seconds)


def measure(folder, name=NAME):
    folder = Path(folder)
    codes = read_sweep(folder / name, UNITS + 1)
    return figures(unit_currents(codes), core_seconds(folder))


def report(found, bench="mismatch"):
    for unit in range(UNITS):
        print(f"{bench}: unit {unit}, outp {found.units['outp'][unit] * 1e6:.6f} uA, "
              f"outn {found.units['outn'][unit] * 1e6:.6f} uA")
    for output in OUTPUTS:
        print(f"{output}_variance_pct2 = {found.variances[output]:.6g}")
    print(f"{bench}: the larger variance is that of {found.worse}")
    print(f"unit_variance_pct2 = {found.unit_variance:.6g}")
    print(f"{bench}: largest INL at code {found.inl_code}, LSB {found.lsb * 1e6:.6f} uA")
    print(f"inl_lsb = {found.inl:.6g}")
    print(f"gain_error_pct = {found.gain_error:.6g}")
    print_core_seconds(bench, found.core_s)


# the sixteen-configuration form

def configurations(path):
    """Return {output: [A]} of each unit alone, from the sweep of the sixteen configurations.

    Index k steers unit k alone into outp, and index 8 + k unit k alone into outn.
    """
    rows = read_sweep(path, 2 * UNITS)
    found = {"outp": [outp for outp, _ in rows[:UNITS]], "outn": [outn for _, outn in rows[UNITS:]]}
    for output, currents in found.items():
        for unit, current in enumerate(currents):
            if current <= 0:
                raise MeasureError(f"{path}: unit {unit} alone gives {current * 1e6:.6g} uA into {output}")
    return found


def compare_forms(thermometer, sixteen, tolerance=FORMS_TOLERANCE_PCT):
    """Return [(unit, output, thermometer A, sixteen A, difference in % of the unit)] and the largest difference.

    Fail when any unit differs by more than tolerance percent.
    """
    first = unit_currents(read_sweep(thermometer, UNITS + 1))
    second = configurations(sixteen)
    rows = []
    for output in OUTPUTS:
        for unit in range(UNITS):
            one, two = first[output][unit], second[output][unit]
            rows.append((unit, output, one, two, (one - two) / two * 100))
    largest = max(rows, key=lambda row: abs(row[4]))
    if abs(largest[4]) > tolerance:
        raise MeasureError(f"unit {largest[0]} into {largest[1]}: the thermometer sweep gives {largest[2] * 1e6:.6f} uA "
                           f"and the sixteen configurations {largest[3] * 1e6:.6f} uA, {largest[4]:+.5f} %, "
                           f"more than {tolerance} %")
    return rows, largest


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", ""))
    parser.add_argument("--sixteen", metavar="FILE",
                        help="compare the thermometer sweep of the folder with this sixteen-configuration sweep")
    options = parser.parse_args(argv)
    if not options.folder:
        print("error: give the run folder as an argument or in SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        if options.sixteen:
            rows, largest = compare_forms(Path(options.folder) / NAME, options.sixteen)
        else:
            found = measure(options.folder)
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    if options.sixteen:
        for unit, output, one, two, difference in rows:
            print(f"unit {unit} {output}: thermometer {one * 1e6:.6f} uA, sixteen {two * 1e6:.6f} uA, "
                  f"{difference:+.5f} %")
        print(f"largest difference: unit {largest[0]} {largest[1]}, {largest[4]:+.5f} % of the unit")
    else:
        report(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
