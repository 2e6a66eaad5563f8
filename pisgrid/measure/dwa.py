"""DWA logic against the Python DWA"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pisgrid.loop import dwa as model

ROOT = Path(__file__).resolve().parents[2]
TESTBENCH = Path("benches/dwa/dwa_tb.v")
RTL = Path("rtl/dwa.v")
SCRIPT = Path("synth/dwa.ys")
FOLDER = Path("build/dwa")
NETLIST = FOLDER / "dwa_netlist.v"
LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"
CELLS = ("sg13g2_stdcell.v", "sg13g2_udp.v")
UNITS = model.UNITS
SEED = 8
RANDOM_CODES = 10000
BUBBLE_EVERY = 16

TIME = r"(\d+\.\d{3})"
SAMPLE = re.compile(rf"sample (\d+) {TIME} {TIME} ([0-9a-f]{{2}}) ([0-9a-f]{{2}})")
CHANGE = re.compile(rf"change {TIME} ([0-9a-f]{{2}})")
PERIOD = re.compile(rf"period {TIME}")
END = re.compile(r"end (\d+)")
CELL_COUNT = re.compile(r"^\s*(\d+)\s+\S+\s+cells\s*$", re.MULTILINE)
AREA = re.compile(r"^\s*Chip area for module '\\?dwa': ([0-9.eE+-]+)\s*$", re.MULTILINE)


class DwaError(Exception):
    pass


@dataclass
class Run:
    """What the testbench wrote: the period, each sample and each change of sel."""

    period_ps: int
    samples: list  # (sample, rise_ps, fall_ps, code, sel)
    changes: list  # (time_ps, sel)


def ones(code):
    """Return the number of ones of an 8-bit code word."""
    return bin(code).count("1")


def thermometer(count):
    """Return the thermometer code word of count units."""
    return (1 << count) - 1


def walk():
    """Return codes that apply every code 0 to 8 at every pointer position, from pointer 0."""
    codes, pointer = [], 0
    for target in range(UNITS):
        for count in range(UNITS + 1):
            # move the pointer to the target with one code, then apply the code under test
            if pointer != target:
                step = (target - pointer) % UNITS
                codes.append(thermometer(step))
                pointer = target
            codes.append(thermometer(count))
            pointer = (pointer + count) % UNITS
    return codes


def random_codes(count=RANDOM_CODES, seed=SEED):
    """Return count codes with random numbers of ones, every BUBBLE_EVERY-th with its ones scattered."""
    generator = np.random.default_rng(seed)
    codes = []
    for index, units in enumerate(generator.integers(0, UNITS + 1, count)):
        if index % BUBBLE_EVERY == BUBBLE_EVERY - 1:
            bits = generator.permutation(UNITS)[:units]
            codes.append(int(sum(1 << int(bit) for bit in bits)))
        else:
            codes.append(thermometer(int(units)))
    return codes


def stimulus():
    """Return the bench's codes: the walk over every pointer and code, then the random codes."""
    return walk() + random_codes()


def pairs(codes):
    """Return the set of (pointer, count) that the codes apply, from pointer 0."""
    counts = [ones(code) for code in codes]
    return set(zip(model.pointers(counts).tolist(), counts))


def expected(codes):
    """Return the sel word of every sample that the Python DWA gives, bit k for unit k."""
    selected = model.selects([ones(code) for code in codes])
    return [int(sum(1 << unit for unit in np.flatnonzero(row))) for row in selected]


def picoseconds(text):
    """Return a time the testbench printed in ns as whole ps."""
    return round(float(text) * 1000)


def read_run(path):
    """Read the testbench's output, and fail on a missing, truncated or garbled file."""
    path = Path(path)
    if not path.is_file():
        raise DwaError(f"no simulator output at {path}")
    lines = path.read_text().splitlines()
    if not lines or not (period := PERIOD.fullmatch(lines[0].strip())):
        raise DwaError(f"{path} does not begin with its period line")
    samples, changes, ended = [], [], None
    for number, line in enumerate(lines[1:], start=2):
        line = line.strip()
        if ended is not None:
            raise DwaError(f"{path} line {number} follows the end line: {line!r}")
        if found := SAMPLE.fullmatch(line):
            sample, rise, fall = int(found[1]), picoseconds(found[2]), picoseconds(found[3])
            if sample != len(samples):
                raise DwaError(f"{path} line {number} holds sample {sample} where sample {len(samples)} was due")
            samples.append((sample, rise, fall, int(found[4], 16), int(found[5], 16)))
        elif found := CHANGE.fullmatch(line):
            # keep the last word of a time step, since the gates of a netlist settle one by one within it
            change = (picoseconds(found[1]), int(found[2], 16))
            if changes and changes[-1][0] == change[0]:
                changes[-1] = change
            else:
                changes.append(change)
        elif found := END.fullmatch(line):
            ended = int(found[1])
        else:
            raise DwaError(f"{path} line {number} cannot be read: {line!r}")
    if ended is None:
        raise DwaError(f"{path} is truncated: it has no end line after {len(samples)} samples")
    if ended != len(samples) or not samples:
        raise DwaError(f"{path} ends at {ended} samples but holds {len(samples)}")
    return Run(picoseconds(period[1]), samples, changes)


def compare(run, codes):
    """Compare sel in every sample with the Python DWA, and fail at the first sample that differs."""
    if len(run.samples) != len(codes):
        raise DwaError(f"the run holds {len(run.samples)} samples, but {len(codes)} codes were applied")
    for (sample, _, _, code, sel), applied, wanted in zip(run.samples, codes, expected(codes)):
        if code != applied:
            raise DwaError(f"sample {sample} applied code {code:02x}, not {applied:02x}")
        if sel != wanted:
            raise DwaError(f"sample {sample}: code {code:02x} gave sel {sel:08b}, the Python DWA gives {wanted:08b}")
    return len(codes)


def check_edge(run, sample, wanted):
    """Check that sel first changes to wanted on the falling edge after the rising edge of sample, and return the time."""
    if not 0 <= sample < len(run.samples):
        raise DwaError(f"sample {sample} is not in a run of {len(run.samples)} samples")
    _, rise, fall, _, _ = run.samples[sample]
    if not rise < fall < rise + run.period_ps:
        raise DwaError(f"sample {sample} has its falling edge at {fall} ps, outside the sample from {rise} ps")
    changed = [(time, sel) for time, sel in run.changes if time >= rise]
    if not changed:
        raise DwaError(f"sel never changes after the rising edge of sample {sample}")
    time, sel = changed[0]

    # the register must switch on the falling edge, and long before the next rising edge
    if not fall <= time < fall + run.period_ps // 4 or sel != wanted:
        raise DwaError(f"sample {sample}: sel changed to {sel:08b} at {time} ps, but it must change to {wanted:08b} "
                       f"on the falling edge at {fall} ps (rising edge at {rise} ps)")
    return time


def tool(name):
    """Return the path of a tool, and fail when it is not on PATH."""
    found = shutil.which(name)
    if not found:
        raise DwaError(f"{name} is not on PATH")
    return found


def kit_file(*parts):
    """Return a file of the kit's standard cells, and fail when it is missing."""
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise DwaError("PDK_ROOT is not set")
    path = Path(root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", *parts)
    if not path.is_file():
        raise DwaError(f"the kit has no {path}")
    return path


def synthesise(root=ROOT):
    """Run synth/dwa.ys in root with Yosys, and return the netlist and the stat report."""
    root = Path(root)
    folder = root / FOLDER
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / "stdcell_typ.lib"
    link.unlink(missing_ok=True)
    link.symlink_to(kit_file("lib", LIBERTY))
    for stale in (root / NETLIST, folder / "stat.txt"):
        stale.unlink(missing_ok=True)
    done = subprocess.run([tool("yosys"), "-q", "-s", str(SCRIPT), "-l", str(FOLDER / "yosys.log")], cwd=root,
                          capture_output=True, text=True)
    if done.returncode != 0 or not (root / NETLIST).is_file():
        raise DwaError(f"yosys failed (exit {done.returncode}): {(done.stdout + done.stderr)[-800:]}")
    return root / NETLIST, folder / "stat.txt"


def report(path):
    """Return the cell count and the area in um^2 from Yosys's stat report."""
    path = Path(path)
    if not path.is_file():
        raise DwaError(f"no stat report at {path}")
    text = path.read_text()
    cells, area = CELL_COUNT.search(text), AREA.search(text)
    if not cells or not area:
        raise DwaError(f"{path} gives no {'cell count' if not cells else 'chip area'} for dwa")
    return int(cells[1]), float(area[1])


def simulate(design, codes, folder, root=ROOT):
    """Run the testbench on the RTL (design "rtl") or on a netlist path with the kit's cells, and return its output."""
    root, folder = Path(root), Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    codes_path, out_path, binary = folder / "codes.hex", folder / "dwa_tb.out", folder / "dwa_tb.vvp"
    codes_path.write_text("".join(f"{code:02x}\n" for code in codes))
    out_path.unlink(missing_ok=True)
    sources = [root / RTL] if design == "rtl" else [Path(design), *(kit_file("verilog", name) for name in CELLS)]
    done = subprocess.run([tool("iverilog"), "-g2012", "-o", str(binary), str(root / TESTBENCH), *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise DwaError(f"iverilog failed (exit {done.returncode}): {done.stderr[-800:]}")
    done = subprocess.run([tool("vvp"), "-n", str(binary), f"+codes={codes_path}", f"+out={out_path}",
                           f"+samples={len(codes)}"], capture_output=True, text=True)
    print(done.stdout, end="")
    if done.returncode != 0:
        raise DwaError(f"vvp failed (exit {done.returncode}): {(done.stdout + done.stderr)[-800:]}")
    return out_path


def bench(design, folder, root=ROOT):
    """Run the whole stimulus on a design and compare it with the Python DWA, returning the sample count."""
    codes = stimulus()
    covered = pairs(codes)
    if len(covered) != UNITS * (UNITS + 1):
        raise DwaError(f"the stimulus applies {len(covered)} of the {UNITS * (UNITS + 1)} pointer and code pairs")
    print(f"dwa: {len(codes)} codes, {len(covered)} pointer and code pairs, seed {SEED}")
    return compare(read_run(simulate(design, codes, folder, root)), codes)


def step_run(design, folder, root=ROOT):
    """Run one code step of three units, and return the run, the sample of the step and the sel it must give."""
    codes = [0] * 4 + [thermometer(3)] + [0] * 3
    return read_run(simulate(design, codes, folder, root)), 4, expected(codes)[4]


def cpu_seconds():
    """Return the CPU seconds of this process and of the tools it has run."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("synth", help="synthesise rtl/dwa.v and print its cell count and area")
    commands.add_parser("bench", help="run the testbench and the edge test on the RTL and on the netlist")
    args = parser.parse_args(argv)

    started = cpu_seconds()
    try:
        netlist, stat = synthesise()
        cells, area = report(stat)
        print(f"dwa: {cells} cells, {area:.1f} um^2 on sg13g2_stdcell ({LIBERTY}), netlist {NETLIST}")
        if args.command == "bench":
            for design in ("rtl", str(netlist)):
                name = "rtl" if design == "rtl" else "netlist"
                print(f"dwa: simulating the {name}")
                count = bench(design, ROOT / FOLDER / name)
                print(f"dwa: {name} matches the Python DWA in all {count} samples")
                run, sample, wanted = step_run(design, ROOT / FOLDER / f"{name}_step")
                edge = check_edge(run, sample, wanted)
                print(f"dwa: {name} takes a code step to sel on the falling edge at {edge / 1000:.3f} ns "
                      f"(rising edge at {run.samples[sample][1] / 1000:.3f} ns)")
    except DwaError as error:
        print(f"dwa: FAIL: {error}")
        return 1
    print(f"dwa: {cpu_seconds() - started:.1f} core s")
    print("dwa: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
