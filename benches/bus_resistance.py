#!/usr/bin/env python3
"""dac8 output bus and vdd grid resistance"""

import argparse
import datetime
import math
import os
import re
import resource
import shutil
import statistics
import subprocess
import sys
import tomllib
from collections import deque
from pathlib import Path

# Hold OpenBLAS to one thread before numpy loads. Its threads spin while they wait, which made the
# core seconds of the study several times its wall time.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402
from scipy import sparse  # noqa: E402
from scipy.sparse.linalg import splu  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pisgrid.blocks import dac8, dac_array, dac_bias  # noqa: E402
from pisgrid.blocks.dac_unit import SWITCH  # noqa: E402
from pisgrid.primitives.unit_array import STRAP_GAP, UnitArray  # noqa: E402
from pisgrid.templates.geometry import array_size  # noqa: E402
from pisgrid.templates.mos import build_mos  # noqa: E402
from pisgrid.measure import MeasureError  # noqa: E402
from pisgrid.spice import joined_lines, net_of  # noqa: E402
from pisgrid.spice import number as spice_number  # noqa: E402
from pisgrid.tech import WIDTH  # noqa: E402

GDS = ROOT / "build" / "gds" / "dac8.gds"
NETLIST = ROOT / "build" / "extracted" / "dac8.spice"
SPEC = ROOT / "signoff" / "dac.toml"

OUTPUTS = ("outp", "outn")

# one switch finger as Magic extracts it, in metres
FINGER = (SWITCH["w"] * 1e-9, SWITCH["l"] * 1e-9)

# Typical values of the kit's Magic extraction rules, libs.tech/magic/ihp-sg13g2-extract.tech
# ("resist (allm3)/metal3 88" and allm4 in mOhm/sq, "contact via2 9000" and via3 in mOhm a cut).
# libs.tech/parasitics/itf/sg13g2_typ.itf gives the same (RPSQ=0.088, RPV=9).
SHEET = {"Metal3": 0.088, "Metal4": 0.088}
VIA = {"Via2": 9.0, "Via3": 9.0}

# the same rules a cut: "contact alldiffcont 17000" and "contact via1 9000"
CUT = {"Cont": 17.0, "Via1": 9.0, **VIA}

# bounds of extracted over hand-calculated leaf-to-root resistance
RATIO = (0.7, 1.3)

# largest spread of the units' bus resistance, in %, that counts as the same resistance for every unit
SPREAD_LIMIT = 3.0

MOS = ("sg13_lv_pmos", "sg13_lv_nmos")

SUPPLY = "vdd"
VDD_ROW = "vdd_grid"

# source devices fed from vdd, by group, with one finger's size as the generators give it
SOURCE_SIZES = {
    "array segments": dac_array.SEGMENT,
    "bias segments": dac_bias.SEGMENT,
    "bias diode": dac_bias.DIODE,
}

# fingers of each group in dac8, because Magic extracts every finger as its own device
SOURCE_COUNTS = {
    "array segments": dac_array.UNITS * dac_array.SEGMENTS * dac_array.SEGMENT["nf"],
    "bias segments": sum(len(row) for row in dac_bias.PATTERN) * dac_bias.SEGMENT["nf"],
    "bias diode": dac_bias.DIODE["nf"],
}

# drain nets of the array's units, as dac8 labels them
ARRAY_DRAINS = {f"d{unit}" for unit in range(dac_array.UNITS)}


# netlist

def on_net(node, net):
    node = node.lower()
    return node == net or node.startswith(net + "__")


def slice_of(net):
    """Return the slice number of a net such as xs3_selb, or None."""
    found = re.match(r"xs(\d+)_", net.lower())
    return int(found[1]) if found else None


def read_netlist(path):
    """Return the resistors [(name, node, node, ohm)] and transistors [(name, d, g, s, model, w, l)] of a netlist."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    resistors, transistors = [], []
    for number, line in joined_lines(path):
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        kind = words[0][0].upper()
        where = f"{path}:{number}"

        if kind == "R":
            ohms = spice_number(words[3]) if len(words) >= 4 else None
            if ohms is None or ohms <= 0 or any("=" not in word for word in words[4:]):
                raise MeasureError(f"{where}: expected a resistor, two nodes and a positive value, "
                                   f"found {line.strip()!r}")
            resistors.append((words[0], words[1].lower(), words[2].lower(), ohms))

        elif kind == "X" and len(words) >= 6 and words[5].lower() in MOS:
            params = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            sizes = [spice_number(params.get(key, "")) for key in ("w", "l")]
            if None in sizes:
                raise MeasureError(f"{where}: {words[0]} has no readable w= and l=")
            transistors.append((words[0], *(word.lower() for word in words[1:4]), words[5].lower(), *sizes))

    return resistors, transistors


# switches and leaves

def leaves(transistors, output, units=dac8.UNITS):
    """Return {unit: [(switch finger, leaf node)]} of the switches that drive output."""
    found = {unit: [] for unit in range(units)}
    for name, drain, gate, source, model, width, length in transistors:
        if model != "sg13_lv_pmos" or not (math.isclose(width, FINGER[0], rel_tol=1e-6)
                                           and math.isclose(length, FINGER[1], rel_tol=1e-6)):
            continue
        ends = [node for node in (drain, source) if on_net(node, output)]
        if not ends:
            continue
        if len(ends) == 2:
            raise MeasureError(f"{name}: drain and source both on {output}")
        leaf = ends[0]
        other = source if leaf == drain else drain

        # take the slice from the gate, and hold the other terminal to that slice's ncas
        unit = slice_of(gate)
        if unit is None:
            raise MeasureError(f"{name}: gate {gate} carries no slice prefix such as xs3_")
        if net_of(other) != f"xs{unit}_ncas":
            raise MeasureError(f"{name}: gate {gate} of slice {unit}, but the other terminal is {other}, "
                               f"not xs{unit}_ncas")
        if unit not in found:
            raise MeasureError(f"{name}: slice {unit} outside 0 to {units - 1}")
        found[unit].append((name, leaf))

    if missing := [str(unit) for unit, fingers in found.items() if not fingers]:
        raise MeasureError(f"no switch leaf on {output} for unit {', '.join(missing)}")
    counts = {unit: len(fingers) for unit, fingers in found.items()}
    if len(set(counts.values())) != 1:
        raise MeasureError(f"units hold different numbers of switch fingers on {output}: {counts}")
    return found


# resistor network

def network(resistors, output):
    """Return the resistors of output, or fail on one that joins output to another net."""
    found = []
    for name, first, second, ohms in resistors:
        inside = on_net(first, output), on_net(second, output)
        if any(inside) and not all(inside):
            raise MeasureError(f"{name} joins {first} to {second}, outside {output}")
        if all(inside):
            found.append((name, first, second, ohms))
    return found


def resistances(edges, port, nodes, role="node"):
    """Return {node: ohm} between each node and port, from the Laplacian with port grounded.

    role names the nodes in the failure messages, such as leaf or source node.
    """
    names = sorted({node for _, first, second, _ in edges for node in (first, second)} | {port})
    if not edges:
        raise MeasureError(f"no resistor on {port}")
    if port not in {node for _, first, second, _ in edges for node in (first, second)}:
        raise MeasureError(f"port node {port} is on no resistor")
    if missing := sorted(set(nodes) - set(names)):
        raise MeasureError(f"{role} {', '.join(missing)} is on no resistor of {port}")

    # fail on any node that the port cannot reach
    neighbours = {name: set() for name in names}
    for _, first, second, _ in edges:
        neighbours[first].add(second)
        neighbours[second].add(first)
    reached, queue = {port}, deque([port])
    while queue:
        for node in neighbours[queue.popleft()] - reached:
            reached.add(node)
            queue.append(node)
    if apart := sorted(set(names) - reached):
        raise MeasureError(f"network of {port} is not connected: {len(apart)} nodes cannot reach the port "
                           f"({', '.join(apart[:4])}{', ...' if len(apart) > 4 else ''})")

    # build the Laplacian, summing the entries of parallel resistors
    index = {name: number for number, name in enumerate(names)}
    first = np.array([index[node] for _, node, _, _ in edges])
    second = np.array([index[node] for _, _, node, _ in edges])
    conductance = 1.0 / np.array([ohms for *_, ohms in edges])
    laplacian = sparse.coo_matrix((np.concatenate([conductance, conductance, -conductance, -conductance]),
                                   (np.concatenate([first, second, first, second]),
                                    np.concatenate([first, second, second, first]))),
                                  shape=(len(names), len(names))).tocsc()

    # ground the port and inject a unit current at each node
    keep = np.array([index[name] for name in names if name != port])
    position = {name: row for row, name in enumerate(name for name in names if name != port)}
    wanted = [node for node in dict.fromkeys(nodes) if node != port]
    found = {port: 0.0}
    if wanted:
        currents = np.zeros((len(keep), len(wanted)))
        for column, node in enumerate(wanted):
            currents[position[node], column] = 1.0
        try:
            volts = splu(laplacian[keep][:, keep].tocsc()).solve(currents)
        except RuntimeError as error:
            raise MeasureError(f"cannot solve the network of {port}: {error}") from None
        for column, node in enumerate(wanted):
            found[node] = float(volts[position[node], column])
    return {node: found[node] for node in nodes}


def spread(values):
    """Return the largest minus the smallest over the mean, in %."""
    values = list(values)
    if not values:
        raise MeasureError("no values for a spread")
    return (max(values) - min(values)) / statistics.fmean(values) * 100.0


def measure(resistors, transistors, output, units=dac8.UNITS):
    """Return {unit: ([(finger, leaf, ohm)], mean ohm)} of output."""
    fingers = leaves(transistors, output, units)
    nodes = [leaf for group in fingers.values() for _, leaf in group]
    found = resistances(network(resistors, output), output, nodes, "leaf")
    table = {}
    for unit, group in fingers.items():
        rows = [(name, leaf, found[leaf]) for name, leaf in group]
        table[unit] = (rows, statistics.fmean(ohms for _, _, ohms in rows))
    return table


# vdd sources

def sized_as(width, length, params):
    return (math.isclose(width, params["w"] * 1e-9, rel_tol=1e-6)
            and math.isclose(length, params["l"] * 1e-9, rel_tol=1e-6))


def describe(counts):
    return ", ".join(f"{count} {group}" for group, count in counts.items())


def vdd_sources(transistors, expected):
    """Return [(group, transistor, source node)] of the source devices on vdd.

    Fail unless the count of each group is that of expected, {group: count}.
    """
    found = []
    for name, drain, gate, source, model, width, length in transistors:
        sized = [group for group, params in SOURCE_SIZES.items() if sized_as(width, length, params)]
        if model != "sg13_lv_pmos" or not sized or on_net(gate, SUPPLY):
            continue
        ends = [node for node in (drain, source) if on_net(node, SUPPLY)]
        if len(ends) != 1:
            which = "drain and source both" if ends else "neither drain nor source"
            raise MeasureError(f"{name}: sized as a source device, but {which} on {SUPPLY}")
        other = source if ends[0] == drain else drain

        # tell the array's segments from the bias mirror's by their drain, because both have one size
        rest = [group for group in sized if group != "array segments"]
        if "array segments" in sized and net_of(other) in ARRAY_DRAINS:
            group = "array segments"
        elif rest:
            group = rest[0]
        else:
            raise MeasureError(f"{name}: sized as an array segment, but its drain {other} is on none of "
                               f"{', '.join(sorted(ARRAY_DRAINS))}")
        found.append((group, name, ends[0]))

    # compare the count of each group with the generators'
    counts = {group: sum(row[0] == group for row in found) for group in SOURCE_SIZES}
    if counts != dict(expected):
        raise MeasureError(f"found {len(found)} source devices on {SUPPLY} ({describe(counts)}), "
                           f"expected {sum(expected.values())} ({describe(expected)})")
    if not found:
        raise MeasureError(f"no source device on {SUPPLY}")
    return found


def measure_vdd(resistors, transistors, expected):
    """Return [(group, transistor, source node, ohm)] from the vdd port to each source device."""
    found = vdd_sources(transistors, expected)
    ohms = resistances(network(resistors, SUPPLY), SUPPLY, [node for *_, node in found], "source node")
    return [(group, name, node, ohms[node]) for group, name, node in found]


def worst_source(rows):
    """Return (source node, ohm, [transistors]) of the largest resistance, the first node by name on a tie."""
    _, _, node, ohms = min(rows, key=lambda row: (-row[3], row[2]))
    return node, ohms, [name for _, name, other, _ in rows if other == node]


def vdd_limit(path=SPEC, row=VDD_ROW):
    """Return the max of a [[spec]] row of the signoff configuration."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        specs = tomllib.loads(path.read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None
    found = [spec for spec in specs if spec.get("name") == row]
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} [[spec]] rows named {row}, expected 1")
    limit = found[0].get("max")
    if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not math.isfinite(limit):
        raise MeasureError(f"{path}: row {row} has no numeric max")
    return float(limit)


def vdd_verdict(rows, limit):
    """Return the reason of a failure, or None when every source node is within limit."""
    node, ohms, names = worst_source(rows)
    if ohms > limit:
        return (f"{SUPPLY} source resistance {ohms:.4f} ohm at {node} ({', '.join(names)}) is over the "
                f"{VDD_ROW} limit of {limit} ohm")
    return None


# hand calculation

def hand_path(output):
    """Return [(part, count, length in um, ohm)] of the tree path from a leaf to the root, and the total."""
    rows = dac8.TREE_ROWS[output]
    track_um = dac8.TRACK / 1000
    levels = len(rows)
    if 2 ** levels != dac8.UNITS:
        raise MeasureError(f"{output}: {levels} tree levels do not join {dac8.UNITS} units")

    # riser and level steps on Metal3, half of each level's span on Metal4
    metal3 = rows[-1]
    metal4 = sum(dac8.SLICE_PITCH * 2 ** level // 2 for level in range(levels))
    via3 = 1 + 2 * (levels - 1)
    parts = []
    for metal, tracks in (("Metal3", metal3), ("Metal4", metal4)):
        length = tracks * track_um
        squares = length / (WIDTH[metal] / 1000)
        parts.append((metal, tracks, length, squares * SHEET[metal]))
    parts.append(("Via2", 1, 0.0, VIA["Via2"]))
    parts.append(("Via3", via3, 0.0, via3 * VIA["Via3"]))
    return parts, sum(ohms for *_, ohms in parts)


def hand_vdd_path():
    """Return [(part, cuts, ohm)] of the path from the array source nearest the vdd port, and the total.

    The port sits on the Metal4 band over the lower plate of the middle row, above the strap between the
    two middle columns, and the outer source stripes of those columns lie under that strap. The path of
    either stripe is its diffusion contacts, then the Via1 column into each plate and that plate's Via2
    array into the strap, both plates in parallel, then the strap's Via3 array up to the port's band.
    """
    array = UnitArray("dac_array", dac_array.UNITS, dac_array.SEGMENTS, dac_array.ROWS, dict(dac_array.SEGMENT))
    shapes = build_mos(dict(array.active, kind="pmos"))
    stripe = shapes.pins["S0"][1]
    plates = [shapes.pins[name][1] for name in ("S", "SU")]

    def cuts(layer, box):
        return sum(1 for name, _, (x0, y0, x1, y1) in shapes.rects
                   if name == layer and box[0] <= x0 and x1 <= box[2] and box[1] <= y0 and y1 <= box[3])

    # one strap spans the tracks between two columns, short of the risers on either side
    tracks = array.column_tracks - 2 * STRAP_GAP + 1
    width = (tracks - 1) * dac8.TRACK + WIDTH["Metal3"]
    contacts = cuts("Cont", stripe)
    parts = [("Cont", contacts, CUT["Cont"] / contacts)]
    routes = []
    for name, plate in zip(("lower", "upper"), plates):
        via1 = cuts("Via1", (stripe[0], plate[1], stripe[2], plate[3]))
        rows, cols = array_size("Metal2", (0, 0, width, plate[3] - plate[1]))
        parts.append((f"Via1 into the {name} plate", via1, CUT["Via1"] / via1))
        parts.append((f"Via2 of the {name} plate", rows * cols, CUT["Via2"] / (rows * cols)))
        routes.append(CUT["Via1"] / via1 + CUT["Via2"] / (rows * cols))
    rows, cols = array_size("Metal3", (0, 0, width, plates[0][3] - plates[0][1]))
    parts.append(("Via3 to the port's band", rows * cols, CUT["Via3"] / (rows * cols)))
    total = parts[0][2] + 1 / sum(1 / route for route in routes) + parts[-1][2]
    return parts, total


def judge(measured, expected, bounds=RATIO):
    """Return (measured over expected, whether that ratio lies within bounds)."""
    if not (math.isfinite(measured) and math.isfinite(expected)) or expected <= 0:
        raise MeasureError(f"cannot compare {measured} ohm with a hand calculation of {expected} ohm")
    ratio = measured / expected
    return ratio, bounds[0] <= ratio <= bounds[1]


# runs

def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise SystemExit(f"error: cannot read the commit: {done.stderr.strip()}")

    # count only changes to the sources of the layout and the extraction, tracked or not
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "pisgrid", "signoff"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return done.stdout.strip() + (" plus uncommitted changes to pisgrid or signoff" if dirty else "")


def extract():
    """Run signoff's extraction of dac8 and return the netlist and the signoff version."""
    if not shutil.which("signoff"):
        raise SystemExit("error: signoff is not on PATH")
    if not GDS.is_file():
        raise SystemExit(f"error: {GDS.relative_to(ROOT)} is missing, run make build first")
    newest = max((ROOT / "pisgrid").rglob("*.py"), key=lambda path: path.stat().st_mtime)
    if GDS.stat().st_mtime < newest.stat().st_mtime:
        raise SystemExit(f"error: {GDS.relative_to(ROOT)} is older than {newest.relative_to(ROOT)}, "
                         f"run make build first")
    version = subprocess.run(["signoff", "--version"], capture_output=True, text=True).stdout.strip()
    if not version:
        raise SystemExit("error: cannot read the signoff version")

    NETLIST.unlink(missing_ok=True)
    print(f"extracting dac8 with {version}")
    done = subprocess.run(["signoff", "extract", "signoff/dac.toml", "dac8"], cwd=ROOT, capture_output=True,
                          text=True)
    if done.returncode or not NETLIST.is_file():
        raise SystemExit(f"error: signoff extract failed ({done.returncode}):\n{done.stdout}{done.stderr}")
    return NETLIST, version


def print_table(output, table):
    width = max(len(leaf) for rows, _ in table.values() for _, leaf, _ in rows)
    print(f"{output}: resistance from each unit's switch drain to the port (ohm)")
    print(f"  {'unit':<5} {'fingers':<12} {'leaf nodes':<{2 * width + 1}}  {'each finger':<16} {'mean':>8}")
    for unit, (rows, mean) in table.items():
        names = " ".join(name for name, _, _ in rows)
        nodes = " ".join(leaf for _, leaf, _ in rows)
        each = " ".join(f"{ohms:.3f}" for _, _, ohms in rows)
        print(f"  {unit:<5} {names:<12} {nodes:<{2 * width + 1}}  {each:<16} {mean:8.3f}")
    means = [mean for _, mean in table.values()]
    print(f"  least {min(means):.3f}, largest {max(means):.3f}, mean {statistics.fmean(means):.3f}, "
          f"spread {spread(means):.4f} %")


def print_hand(output, parts, total):
    print(f"{output}: hand calculation of the tree path from a leaf to the root")
    for part, count, length, ohms in parts:
        if part in SHEET:
            squares = length / (WIDTH[part] / 1000)
            print(f"  {part}: {count} tracks, {length:.2f} um, {squares:.1f} squares of {SHEET[part]} ohm "
                  f"= {ohms:.2f} ohm")
        else:
            print(f"  {part}: {count} {'cut' if count == 1 else 'cuts'} of {VIA[part]} ohm = {ohms:.2f} ohm")
    print(f"  total = {total:.2f} ohm")


def print_vdd(rows):
    print(f"{SUPPLY}: resistance from the port to the source node of each source device (ohm)")
    print(f"  {'group':<16} {'devices':>7} {'least':>9} {'largest':>9}")
    for group in SOURCE_SIZES:
        values = [ohms for member, _, _, ohms in rows if member == group]
        if values:
            print(f"  {group:<16} {len(values):>7} {min(values):9.4f} {max(values):9.4f}")
        else:
            print(f"  {group:<16} {0:>7} {'-':>9} {'-':>9}")
    node, ohms, names = worst_source(rows)
    print(f"  worst source node {node} of {', '.join(names)}, {ohms:.4f} ohm")


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def output_study(resistors, transistors):
    """Print the table and hand calculation of each output, and return the reasons of any failure."""
    failed = []
    for output in OUTPUTS:
        table = measure(resistors, transistors, output)
        print_table(output, table)
        parts, total = hand_path(output)
        print_hand(output, parts, total)
        extracted = statistics.fmean(mean for _, mean in table.values())
        ratio, within = judge(extracted, total)
        print(f"{output}: extracted mean {extracted:.2f} ohm over hand calculation {total:.2f} ohm = {ratio:.3f}")
        if not within:
            failed.append(f"{output} extracted over hand calculation is {ratio:.3f}, outside {RATIO[0]} to {RATIO[1]}")
        if spread(mean for _, mean in table.values()) > SPREAD_LIMIT:
            failed.append(f"{output} spread of the units is over {SPREAD_LIMIT} %")
    return failed


def vdd_study(resistors, transistors):
    """Print the vdd table and its figures, and return the rows of the source devices."""
    edges = network(resistors, SUPPLY)
    nodes = {node for _, first, second, _ in edges for node in (first, second)}
    print(f"{SUPPLY}: {len(edges)} resistors among {len(nodes)} nodes")

    # solve for every source node
    rows = measure_vdd(resistors, transistors, SOURCE_COUNTS)
    print_vdd(rows)

    # compare the nearest array source with the hand count of its path
    parts, total = hand_vdd_path()
    nearest = min(ohms for group, _, _, ohms in rows if group == "array segments")
    print(f"{SUPPLY}: hand count of the path from the array source nearest the port")
    for part, count, ohms in parts:
        print(f"  {part}: {count} {'cut' if count == 1 else 'cuts'}, {ohms:.3f} ohm")
    print(f"  in all {total:.3f} ohm, the two plates in parallel")
    ratio, within = judge(nearest, total)
    print(f"{SUPPLY}: nearest array source {nearest:.4f} ohm over the hand count {total:.3f} ohm is {ratio:.3f}")

    # print the figure and the CPU time
    _, ohms, _ = worst_source(rows)
    print(f"vdd_source_ohm = {ohms:.4f}")
    usage = resource.getrusage(resource.RUSAGE_SELF)
    print(f"{SUPPLY}: CPU time of the study process")
    print(f"core_s = {usage.ru_utime + usage.ru_stime:.3f}")
    return rows, ratio, within


def run_vdd(netlist):
    print(f"{SUPPLY} grid of dac8 from {shown(netlist)}")
    resistors, transistors = read_netlist(netlist)
    print(f"{len(resistors)} resistors and {len(transistors)} transistors read")
    vdd_study(resistors, transistors)
    return 0


def run_block(netlist=None):
    # read the limit first, so a broken row fails before the extraction
    limit = None if netlist else vdd_limit()

    # take the given netlist or extract the block
    if netlist:
        version = "a given netlist"
    else:
        netlist, version = extract()
    print(f"bus resistance of dac8 from {shown(netlist)} ({version}) at commit {commit()} "
          f"on {datetime.date.today()}")
    resistors, transistors = read_netlist(netlist)
    print(f"{len(resistors)} resistors and {len(transistors)} transistors read")

    # measure each output, and vdd when the block was extracted here
    failed = output_study(resistors, transistors)
    passed = (f"extracted over hand calculation within {RATIO[0]} to {RATIO[1]} and spread at most "
              f"{SPREAD_LIMIT} % on both outputs")
    if limit is not None:
        rows, ratio, within = vdd_study(resistors, transistors)
        if reason := vdd_verdict(rows, limit):
            failed.append(reason)
        if not within:
            failed.append(f"{SUPPLY} nearest array source over the hand count is {ratio:.3f}, outside "
                          f"{RATIO[0]} to {RATIO[1]}")
        passed += f", {SUPPLY} source resistance at most the {VDD_ROW} limit of {limit} ohm"

    if failed:
        for reason in failed:
            print(f"FAIL: {reason}")
        return 1
    print(f"PASS: {passed}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bus_resistance.py",
                                     description="Resistance of the output buses and of the vdd grid of dac8, "
                                                 "from its extracted wire resistance.")
    modes = parser.add_mutually_exclusive_group()
    modes.add_argument("netlist", nargs="?", type=Path, metavar="NETLIST",
                       help="study the output buses of this netlist instead of extracting dac8")
    modes.add_argument("--vdd", type=Path, metavar="NETLIST",
                       help="study only the vdd grid of this netlist, and leave the limit to signoff")
    args = parser.parse_args(argv)

    try:
        return run_vdd(args.vdd) if args.vdd else run_block(args.netlist)
    except (MeasureError, OSError) as error:
        print(f"error: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
