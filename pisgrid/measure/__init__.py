"""Figures computed from the data that the benches write."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

LOG = "run.log"
ANALYSIS_TIME = re.compile(r"^[ \t]*Total analysis time \(seconds\) = (\S+)[ \t]*$", re.MULTILINE)


class MeasureError(Exception):
    pass


def run_post(argv, measure, report):
    """Run a bench's post script: measure the run folder, then print its figures."""
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("error: give the run folder as an argument or in SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        found = measure(folder)
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    report(found)
    return 0


def ngspice_version():
    """Return the version word of the ngspice on PATH, such as ngspice-45."""
    text = subprocess.run(["ngspice", "--version"], capture_output=True, text=True).stdout
    found = re.search(r"ngspice-\S+", text)
    if not found:
        raise SystemExit(f"error: cannot read the ngspice version from: {text[:200]!r}")
    return found[0]


def records(path, columns, what):
    """Yield (line number, words) of every line of a text file that is not blank, each of columns words."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise MeasureError(f"{path}:{number}: expected {what}, found {line.strip()!r}")
        yield number, words


def finite_number(text, path, number):
    """Return text as a finite float, or fail naming the file and line."""
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{path}:{number}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}:{number}: not a finite number: {text!r}")
    return value


def core_seconds(folder):
    """Return the analysis time in s that ngspice's rusage printed last into the run log of folder.

    Each rusage prints the total analysis time of the run so far, so the last line holds the whole run.
    """
    path = Path(folder) / LOG
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    found = list(ANALYSIS_TIME.finditer(text))
    if not found:
        raise MeasureError(f"{path}: no 'Total analysis time' line (end the control section with rusage time)")
    number = text.count("\n", 0, found[-1].start()) + 1
    seconds = finite_number(found[-1][1], path, number)
    if seconds < 0:
        raise MeasureError(f"{path}:{number}: negative analysis time: {found[-1][1]!r}")
    return seconds


def print_core_seconds(bench, seconds):
    print(f"{bench}: ngspice analysis time on one thread")
    print(f"core_s = {seconds!r}")
