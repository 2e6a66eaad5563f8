"""dac8 dc figures"""

import re
import sys
from pathlib import Path

from pisgrid.measure import LOG, MeasureError, core_seconds, print_core_seconds, run_post
from pisgrid.measure.dc import check_sweep, figures, read_table
from pisgrid.measure.step import read_table as read_named_table
from pisgrid.spice import joined_lines

DATA = "dac_dc.txt"
COLUMNS = ("v-sweep", "v(index)", "i(vp)", "i(vn)")
UNITS = 8
DECK = "run.sp"
CELLS = "cells.spice"
PROBES = "dc_probes.txt"
CELL = "dac8"
DUT = "xdut"

# Index 0 to 7 steers unit k = index into outp, index 8 to 15 steers unit k = index - 8 into outn
CONFIGURATIONS = tuple((index % UNITS, "outp" if index < UNITS else "outn") for index in range(2 * UNITS))

PROBE = re.compile(r"(?<![\w@.])([vi])\s*\(([^()]*)\)", re.IGNORECASE)

# nodes that an element line names after its own name, by its first letter
NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "d": 2, "f": 2, "h": 2,
               "e": 4, "g": 4, "m": 4, "q": 3, "j": 3, "k": 0}


def read_sweeps(path):
    """Return {(unit, output): (volts, amps)} of the sixteen sweeps in the file that dc.sp writes."""
    path = Path(path)
    header, rows = read_table(path, len(COLUMNS))
    if header != list(COLUMNS):
        raise MeasureError(f"{path}: the header is {' '.join(header or ['missing'])}, expected {' '.join(COLUMNS)}")
    if not rows:
        raise MeasureError(f"{path}: no data")

    # split the rows by configuration index
    sweeps = {}
    for volts, index, outp, outn in rows:
        if index != round(index) or not 0 <= index < len(CONFIGURATIONS):
            raise MeasureError(f"{path}: configuration index {index:g} is not one of 0 to {len(CONFIGURATIONS) - 1}")
        unit, output = CONFIGURATIONS[int(index)]
        sweep = sweeps.setdefault((unit, output), ([], []))
        sweep[0].append(volts)
        sweep[1].append(outp if output == "outp" else outn)

    # check that every unit is there on both outputs
    if missing := [f"unit {unit} {output}" for unit, output in CONFIGURATIONS if (unit, output) not in sweeps]:
        raise MeasureError(f"{path}: no sweep of {', '.join(missing)}")
    return {key: check_sweep(*sweeps[key], f"{path}, unit {key[0]} {key[1]}") for key in CONFIGURATIONS}


def unit_figures(sweeps):
    """Return [(unit, output, current in uA, compliance in %)] in the order of the configuration index."""
    found = []
    for (unit, output), sweep in sweeps.items():
        try:
            current, compliance = figures(*sweep)
        except MeasureError as error:
            raise MeasureError(f"unit {unit} {output}: {error}") from None
        found.append((unit, output, current, compliance))
    return found


# probe check

def logical_lines(path):
    """Yield the lines of a SPICE file with continuations joined and comments dropped, in lower case."""
    yield from (line.strip().lower() for _, line in joined_lines(path))


def read_subcircuits(path):
    """Return {name: (nets, elements, {instance: subcircuit})} of every subcircuit of a netlist."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found, current = {}, None
    for line in logical_lines(path):
        words = [word for word in line.split() if "=" not in word]
        keyword = words[0] if words else ""
        if keyword == ".subckt":
            if len(words) < 2:
                raise MeasureError(f"{path}: a .subckt line without a name: {line!r}")
            current = words[1]
            found[current] = (set(words[2:]), set(), {})
        elif keyword == ".ends":
            current = None
        elif current and not keyword.startswith("."):
            nets, elements, instances = found[current]
            elements.add(keyword)
            if keyword.startswith("x"):
                nets.update(words[1:-1])
                if len(words) > 1:
                    instances[keyword] = words[-1]
            else:
                nets.update(words[1:1 + NODE_COUNTS.get(keyword[0], 2)])
    return found


def known(subcircuits, cell, name, for_current):
    """Return whether name is a net of cell or, written as a.b, a net inside its instance a (or an element for i())."""
    nets, elements, instances = subcircuits[cell]
    if name in nets or (for_current and name in elements):
        return True
    head, dot, rest = name.partition(".")
    if dot and head in instances and instances[head] in subcircuits:
        return known(subcircuits, instances[head], rest, for_current)
    return False


def check_probes(folder):
    """Return the inner names that the deck probes, or fail naming one that the cell does not hold."""
    deck, cells = Path(folder) / DECK, Path(folder) / CELLS
    if not deck.is_file():
        raise MeasureError(f"{deck}: no such file")
    subcircuits = read_subcircuits(cells)
    if CELL not in subcircuits:
        raise MeasureError(f"{cells}: no subcircuit {CELL}")

    probed = []
    for line in logical_lines(deck):
        for kind, arguments in PROBE.findall(line):
            for argument in arguments.split(","):
                head, dot, name = argument.strip().partition(".")
                if head != DUT or not dot:
                    continue
                if not known(subcircuits, CELL, name, kind == "i"):
                    raise MeasureError(f"{deck}: {kind}({DUT}.{name}) probes {name}, which is not a net of "
                                       f"{CELL} in {cells}, and ngspice would read it as a new node at 0 V")
                probed.append(f"{DUT}.{name}")
    return probed


def writes_probes(folder):
    """Return whether the deck writes the probe file with a wrdata line."""
    return any(line.split()[:2] == ["wrdata", PROBES] for line in logical_lines(Path(folder) / DECK))


def read_probes(path):
    """Return {vector: (least, greatest)} of every voltage in a wrdata file with its vector names."""
    table = read_named_table(path, ())
    columns = [name for name in table if name.lower().startswith("v(")]
    if not columns:
        raise MeasureError(f"{path}: no voltage among {' '.join(table)}, write it with set wr_vecnames")
    return {name.lower(): (min(table[name]), max(table[name])) for name in columns}


def measure(folder):
    folder = Path(folder)
    probed = check_probes(folder)
    found = unit_figures(read_sweeps(folder / DATA))
    seconds = core_seconds(folder)

    # read the probe file only when this deck writes it, so that a file left from another run is never printed
    probes = {}
    if writes_probes(folder):
        if not (folder / PROBES).is_file():
            raise MeasureError(f"{folder / PROBES}: no such file, though {DECK} writes it with wrdata {PROBES}")
        probes = read_probes(folder / PROBES)
    return found, seconds, probed, probes


def report(measured):
    found, seconds, probed, probes = measured
    for unit, output, current, compliance in found:
        level = "high, the others low" if output == "outp" else "low, the others high"
        print(f"dc: unit {unit} {output} under test with sel{unit} {level}")
        print(f"i_unit_ua = {current!r}")
        print(f"compliance_pct = {compliance!r}")
    print_core_seconds("dc", seconds)
    if probed:
        print(f"dc: inner nets probed: {', '.join(probed)}")
    for vector, (least, greatest) in probes.items():
        print(f"dc: probe {vector} runs from {least!r} V to {greatest!r} V")
        print(f"probe_v = {greatest!r}")


def main(argv=None):
    return run_post(argv, measure, report)


if __name__ == "__main__":
    sys.exit(main())
