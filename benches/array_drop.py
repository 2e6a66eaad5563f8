#!/usr/bin/env python3
"""dac_array source-rail drop study"""

import math
import os
import re
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pisgrid.measure import MeasureError, finite_number, ngspice_version, records  # noqa: E402
from pisgrid.measure.array import DATA, UNITS, read_currents  # noqa: E402
from pisgrid import spice  # noqa: E402
from pisgrid.spice import OSDI, net_of  # noqa: E402

BENCH = ROOT / "benches" / "array_dc.sp"
SCHEMATIC = ROOT / "schematics" / "dac_array.spice"
GDS = ROOT / "build" / "gds" / "dac_array.gds"
NETLIST = ROOT / "build" / "extracted" / "dac_array.spice"
BUILD = ROOT / "build" / "array_drop"

SECTION = "mos_tt"
TEMP = 27
SEGMENT = "@n.xdut.xu0s0.nsg13_lv_pmos"
QUANTITIES = ("gm", "gds", "ids")
RATIO = (0.8, 1.25)


# netlist of the extracted array

def source_node(line):
    """Return (device, unit, source net) of an active segment, or None for a dummy or any other line."""
    words = line.split()
    if len(words) < 6 or not words[0].lower().startswith("x") or words[5].lower() != "sg13_lv_pmos":
        return None
    device, first, gate, second = words[:4]
    if net_of(gate) == "vdd":
        return None
    if net_of(gate) != "vbp":
        raise MeasureError(f"{device}: gate on {gate}, neither vbp nor vdd")

    # Magic writes drain and source in the order it finds them. Take the source from the vdd side.
    if net_of(first) == "vdd" and net_of(second) in UNITS:
        return device.lower(), net_of(second), first.lower()
    if net_of(second) == "vdd" and net_of(first) in UNITS:
        return device.lower(), net_of(first), second.lower()
    raise MeasureError(f"{device}: expected one terminal on vdd and one on d0 to d7, found {first} and {second}")


def active_sources(text):
    """Return [(device, unit, source net)] of every active segment in an extracted netlist."""
    found = [entry for line in text.splitlines() if (entry := source_node(line))]
    counts = {unit: sum(1 for _, owner, _ in found if owner == unit) for unit in UNITS}
    if missing := [unit for unit, count in counts.items() if not count]:
        raise MeasureError(f"no active segment of {', '.join(missing)}")
    if len(set(counts.values())) != 1:
        raise MeasureError(f"units hold different numbers of devices: {counts}")
    return found


# echo files

def read_values(path, names):
    """Return {name: value} from lines of a name and a number."""
    path = Path(path)
    found = {}
    for number, (name, text) in records(path, 2, "a name and a number"):
        if name in found:
            raise MeasureError(f"{path}:{number}: {name} given twice")
        found[name] = finite_number(text, path, number)
    if missing := [name for name in names if name not in found]:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return {name: found[name] for name in names}


def read_sources(path):
    """Return {device: (unit, volts)} from lines of a device, its unit and the voltage of its source."""
    path = Path(path)
    found = {}
    for number, (device, unit, text) in records(path, 3, "a device, a unit and a voltage"):
        if unit not in UNITS:
            raise MeasureError(f"{path}:{number}: unknown unit {unit!r}, expected d0 to d7")
        if device in found:
            raise MeasureError(f"{path}:{number}: device {device} given twice")
        found[device] = (unit, finite_number(text, path, number))
    if not found:
        raise MeasureError(f"{path}: empty")
    present = {unit for unit, _ in found.values()}
    if missing := [unit for unit in UNITS if unit not in present]:
        raise MeasureError(f"{path}: no source of {', '.join(missing)}")
    return found


# arithmetic

def drop_figures(vdd, sources):
    """Return the mean, least and largest drop below vdd and the mean drop of each unit, in V."""
    if not sources:
        raise MeasureError("no source voltages")
    drops = {device: (unit, vdd - volts) for device, (unit, volts) in sources.items()}
    values = [drop for _, drop in drops.values()]
    units = {unit: statistics.fmean(drop for owner, drop in drops.values() if owner == unit)
             for unit in UNITS if any(owner == unit for owner, _ in drops.values())}
    return {"mean": statistics.fmean(values), "least": min(values), "largest": max(values), "units": units}


def predicted_pct(gm_id, drop):
    """Return the shift of the current in % that a drop of the source rail by drop volts causes."""
    return -gm_id * drop * 100.0


def judge(measured, predicted, bounds=RATIO):
    """Return (measured over predicted, whether that ratio lies within bounds)."""
    if not (math.isfinite(measured) and math.isfinite(predicted)) or predicted == 0:
        raise MeasureError(f"cannot compare a difference of {measured} % with a prediction of {predicted} %")
    ratio = measured / predicted
    return ratio, bounds[0] <= ratio <= bounds[1]


def mean_current(folder):
    return statistics.fmean(read_currents(Path(folder) / DATA).values())


# runs

def kit():
    """Return the ngspice folder of the kit, or stop if a tool or the kit is missing."""
    for tool in ("signoff", "ngspice"):
        if not shutil.which(tool):
            raise SystemExit(f"error: {tool} is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        raise SystemExit("error: PDK_ROOT is not set")
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    needed = [folder / "models" / "cornerMOSlv.lib"] + [folder / "osdi" / name for name in OSDI]
    if missing := [str(path) for path in needed if not path.is_file()]:
        raise SystemExit(f"error: the kit is missing {', '.join(missing)}")
    return folder


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise SystemExit(f"error: cannot read the commit: {done.stderr.strip()}")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return done.stdout.strip() + (" with local changes" if dirty else "")


def extract():
    if not GDS.is_file():
        raise SystemExit(f"error: {GDS.relative_to(ROOT)} is missing, run make build first")
    NETLIST.unlink(missing_ok=True)
    print("extracting dac_array with signoff")
    done = subprocess.run(["signoff", "extract", "signoff/dac.toml", "dac_array"], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode or not NETLIST.is_file():
        raise SystemExit(f"error: signoff extract failed ({done.returncode}):\n{done.stdout}{done.stderr}")
    return NETLIST


def deck(netlist, models, probes):
    """Return the array_dc bench at tt with its models and array swapped and probes added to its control block."""
    lines, swapped = [], {"lib": 0, "array": 0, "endc": 0}
    for line in BENCH.read_text().splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".lib":
            if words[1:] != ["cornerMOSlv.lib", SECTION]:
                raise SystemExit(f"error: {BENCH.name} loads {' '.join(words[1:])}, expected cornerMOSlv.lib {SECTION}")
            lines += [f".lib {models / 'cornerMOSlv.lib'} {SECTION}", f".temp {TEMP}", ".option seed=1"]
            swapped["lib"] += 1
        elif keyword == ".include":
            path = (BENCH.parent / words[1]).resolve()
            if path == SCHEMATIC:
                path = netlist
                swapped["array"] += 1
            lines.append(f".include {path}")
        elif keyword == ".endc":
            lines += probes + [line]
            swapped["endc"] += 1
        else:
            lines.append(line)
    if bad := [name for name, count in swapped.items() if count != 1]:
        raise SystemExit(f"error: {BENCH.name} does not hold exactly one of: {', '.join(bad)}")
    return "\n".join(lines) + "\n"


def segment_probes():
    lines = []
    for quantity in QUANTITIES:
        lines += [f"let q_{quantity} = {SEGMENT}[{quantity}]", f"echo {quantity} $&q_{quantity} >> segment.txt"]
    return lines


def source_probes(sources):
    lines = ["let v_vdd = v(vdd)", "echo vdd $&v_vdd > rail.txt"]
    for index, (device, unit, node) in enumerate(sources):
        lines += [f"let v_{index} = v(xdut.{node})", f"echo {device} {unit} $&v_{index} >> sources.txt"]
    return lines


def simulate(name, text, spiceinit):
    folder = BUILD / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "array_drop.sp").write_text(text)
    (folder / ".spiceinit").write_text(spiceinit)

    try:
        done = subprocess.run(["ngspice", "-b", "array_drop.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=600)
    except subprocess.TimeoutExpired:
        raise SystemExit(f"error: run {name} timed out") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)

    # Fail on a vector that ngspice could not find, because echo then writes the bare name and no error.
    bad = [line.strip() for line in log.splitlines()
           if re.match(r"\s*(error|fatal)", line, re.I) or "not available" in line or "no such vector" in line]
    if done.returncode or bad or f"Doing analysis at TEMP = {TEMP}" not in log:
        raise SystemExit(f"error: run {name} failed ({done.returncode}): {bad[:2]}, see {folder}/run.log")
    print(f"run {name} done")
    return folder


def spiceinit():
    """Return the .spiceinit of the project's runs, with ten digits in the written data."""
    return spice.spiceinit(os.environ["PDK_ROOT"]) + "set numdgt=10\n"


def main():
    models = kit()
    version = ngspice_version()
    print(f"array drop study with {version} at commit {commit()} in {BUILD.relative_to(ROOT)}")
    init = spiceinit()

    # extract the array and find the source of every active segment
    netlist = extract()
    sources = active_sources(netlist.read_text())
    print(f"{len(sources)} active devices in {netlist.relative_to(ROOT)}")

    # simulate the schematic and the extracted array
    schematic = simulate("schematic", deck(SCHEMATIC, models / "models", segment_probes()), init)
    extracted = simulate("extracted", deck(netlist, models / "models", source_probes(sources)), init)

    # read the currents, the segment and the source nodes
    before, after = mean_current(schematic), mean_current(extracted)
    segment = read_values(schematic / "segment.txt", QUANTITIES)
    if segment["ids"] <= 0 or segment["gm"] <= 0:
        raise MeasureError(f"XU0S0 carries {segment['ids']} A with gm {segment['gm']} S, expected both positive")
    vdd = read_values(extracted / "rail.txt", ["vdd"])["vdd"]
    voltages = read_sources(extracted / "sources.txt")
    if len(voltages) != len(sources):
        raise MeasureError(f"{len(voltages)} source voltages written, {len(sources)} probed")
    drops = drop_figures(vdd, voltages)

    # compare the shift with the prediction
    measured = (after / before - 1.0) * 100.0
    gm_id = segment["gm"] / segment["ids"]
    both_id = (segment["gm"] + segment["gds"]) / segment["ids"]
    predicted = predicted_pct(gm_id, drops["mean"])
    ratio, within = judge(measured, predicted)
    units = drops["units"]
    currents = read_currents(extracted / DATA)
    spread = (max(currents.values()) - min(currents.values())) / after * 100.0
    spread_predicted = gm_id * (max(units.values()) - min(units.values())) * 100.0

    print(f"mean current, schematic (uA) = {before * 1e6:.5f}")
    print(f"mean current, extracted (uA) = {after * 1e6:.5f}")
    print(f"difference (%) = {measured:.4f}")
    print(f"source drop, mean (uV) = {drops['mean'] * 1e6:.1f}")
    print(f"source drop, least (uV) = {drops['least'] * 1e6:.1f}")
    print(f"source drop, largest (uV) = {drops['largest'] * 1e6:.1f}")
    for unit, drop in units.items():
        print(f"source drop, {unit} (uV) = {drop * 1e6:.1f}")
    for unit, current in currents.items():
        print(f"current, {unit}, extracted (uA) = {current * 1e6:.5f}")
    print(f"gm/Id (1/V) = {gm_id:.3f}")
    print(f"(gm + gds)/Id (1/V) = {both_id:.3f}")
    print(f"predicted difference (%) = {predicted:.4f}")
    print(f"predicted difference with gds (%) = {predicted_pct(both_id, drops['mean']):.4f}")
    print(f"measured over predicted = {ratio:.3f}")
    print(f"unit spread, extracted (%) = {spread:.4f}")
    print(f"unit spread from the drop (%) = {spread_predicted:.4f}")

    if not within:
        print(f"FAIL: measured over predicted is {ratio:.3f}, outside {RATIO[0]} to {RATIO[1]}")
        return 1
    print(f"PASS: measured over predicted is within {RATIO[0]} to {RATIO[1]}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        raise SystemExit(f"error: {error}") from None
