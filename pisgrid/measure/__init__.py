"""Figures computed from the data that the benches write."""

import os
import re
import subprocess
import sys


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
