"""Edge charges of dac8 for the sndr bench"""

import csv
import math
import re
from pathlib import Path

from pisgrid.measure import LOG, MeasureError, core_seconds, finite_number
from pisgrid.measure import dac_step
from pisgrid.measure.edges import integral, mean

NAME = "edges.txt"
CHARGES = "edge_charges.csv"
COLUMNS = ("unit", "output", "on_short_fc", "off_beyond_fc", "unit_ua", "pair_skew_ps")

# ngspice's own integral of i(vp) over unit 0's two windows, fixed in the deck at the clock's 50 % times
INTEGRALS = (("q_on_window", 20.025e-9, 60.025e-9), ("q_off_window", 60.025e-9, 100.025e-9))
# Both integrate the same points with the trapezoidal rule, so they agree far closer than this. A window
# holds about 400 fC (on) or some fC (off), and an edge about 6 fC.
INTEGRAL_TOLERANCE = 0.01e-15


def meas_values(folder, names):
    """Return {name: value} of the meas lines 'name = value' in the run log of folder."""
    path = Path(folder) / LOG
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    found = {}
    for name in names:
        match = list(re.finditer(rf"^\s*{name}\s*=\s*(\S+)", text, re.MULTILINE))
        if not match:
            raise MeasureError(f"{path}: no meas result {name}")
        number = text.count("\n", 0, match[-1].start()) + 1
        found[name] = finite_number(match[-1][1], path, number)
    return found


def integral_check(folder, table):
    """Return [(name, ngspice's charge, this module's charge, the edge charge of each)] of unit 0 on outp.

    Each window is compared twice: the whole integral, and the charge beyond the window's own final level,
    which is what the edge charges are made of. A difference beyond INTEGRAL_TOLERANCE fails.
    """
    measured = meas_values(folder, [name for name, _, _ in INTEGRALS])
    times, values = table["time"], table["i(vp)"]
    found = []
    for name, start, stop in INTEGRALS:
        ours = integral(times, values, start, stop)
        level = mean(times, values, stop - dac_step.CHARGE_TAIL, stop)
        theirs_edge, ours_edge = measured[name] - level * (stop - start), ours - level * (stop - start)
        if abs(ours - measured[name]) > INTEGRAL_TOLERANCE:
            raise MeasureError(f"{name}: the integral of i(vp) from {start * 1e9:g} ns to {stop * 1e9:g} ns is "
                               f"{ours * 1e15:.6g} fC here and {measured[name] * 1e15:.6g} fC in ngspice")
        found.append((name, measured[name], ours, theirs_edge, ours_edge))
    return found


def edge_transient(folder, name=NAME):
    """Return (pairs, integral check, core seconds) of the edge transient in folder."""
    table = dac_step.read_run(folder, name)
    found = dac_step.windows(table)
    lone = dac_step.lone_edges(found, range(dac_step.UNITS))
    pairs = dac_step.pairs(dac_step.edge_charges(table, lone))
    return pairs, integral_check(folder, table), core_seconds(folder)


def write_charges(path, pairs):
    """Write the charge pairs that the loop reads, one row a unit and output."""
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        for pair in pairs:
            writer.writerow([pair.unit, pair.output, f"{pair.on_short * 1e15:.9g}", f"{pair.off_beyond * 1e15:.9g}",
                             f"{pair.unit_current * 1e6:.9g}", f"{pair.pair_skew * 1e12:.9g}"])


def read_charges(path, units=dac_step.UNITS):
    """Return {(unit, output): (on short in C, off beyond in C, unit current in A)} of a charge file.

    Every unit and output must be there exactly once, and each pair skew must agree with its charges.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise MeasureError(f"{path}: the header must be {','.join(COLUMNS)}")
    outputs = [output for output, _ in dac_step.OUTPUTS]
    found = {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(COLUMNS):
            raise MeasureError(f"{path}:{number}: expected {len(COLUMNS)} fields, found {len(row)}")
        if not row[0].isdigit() or int(row[0]) >= units or row[1] not in outputs:
            raise MeasureError(f"{path}:{number}: no unit 0 to {units - 1} and output outp or outn: {row[:2]}")
        key = (int(row[0]), row[1])
        if key in found:
            raise MeasureError(f"{path}:{number}: unit {key[0]}, {key[1]} is given twice")
        on_short, off_beyond, unit_current, skew = (finite_number(text, path, number) for text in row[2:])
        if unit_current <= 0:
            raise MeasureError(f"{path}:{number}: the unit current must be positive")
        if not math.isclose((off_beyond - on_short) / unit_current * 1e3, skew, rel_tol=1e-6, abs_tol=1e-6):
            raise MeasureError(f"{path}:{number}: the pair skew {skew:g} ps does not follow from the charges")
        found[key] = (on_short * 1e-15, off_beyond * 1e-15, unit_current * 1e-6)
    missing = [f"unit {unit}, {output}" for unit in range(units) for output in outputs if (unit, output) not in found]
    if missing:
        raise MeasureError(f"{path}: no charges of {', '.join(missing)}")
    return found


def report(pairs, checks, seconds):
    for name, theirs, ours, theirs_edge, ours_edge in checks:
        print(f"sndr: unit 0, outp, {name}: ngspice {theirs * 1e15:.6f} fC, here {ours * 1e15:.6f} fC; beyond "
              f"the final level {theirs_edge * 1e15:.6f} fC and {ours_edge * 1e15:.6f} fC")
    for pair in pairs:
        print(f"sndr: unit {pair.unit}, {pair.output}, on short {pair.on_short * 1e15:.6g} fC, "
              f"off beyond {pair.off_beyond * 1e15:.6g} fC, unit {pair.unit_current * 1e6:.6g} uA")
        print(f"pair_skew_ps = {pair.pair_skew * 1e12:.6g}")
    print("sndr: ngspice analysis time of the edge transient on one thread")
    print(f"core_s = {seconds!r}")


def glitch_from_charges(charges, rose, fell):
    """Return the charge in C of outp minus outn beyond its settled value when the units rose turn on and
    the units fell turn off at one edge, from the charges that read_charges gives of each unit alone.
    """
    total = 0.0
    for unit in rose:
        on_short, _, _ = charges[unit, "outp"]
        _, off_beyond, _ = charges[unit, "outn"]
        total += -on_short - off_beyond
    for unit in fell:
        _, off_beyond, _ = charges[unit, "outp"]
        on_short, _, _ = charges[unit, "outn"]
        total += off_beyond + on_short
    return total
