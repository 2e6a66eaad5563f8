# Antenna check with the kit's deck

import argparse
import os
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

DECK = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py")
RUN_ROOT = Path("build/antenna")
TIMEOUT = 900


class AntennaError(Exception):
    pass


def find_deck():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise AntennaError("PDK_ROOT is not set")
    deck = Path(root) / DECK
    if not deck.is_file():
        raise AntennaError(f"{deck}: the kit's DRC runner is missing")
    return deck


def find_python():
    # Run the deck under PYTHON_EXE rather than the venv, because the venv's klayout module
    # is another release than the klayout on PATH that the deck calls.
    python = os.environ.get("PYTHON_EXE", "")
    if not python:
        raise AntennaError("PYTHON_EXE is not set, and the deck needs a Python with the klayout module")
    if shutil.which(python) is None:
        raise AntennaError(f"PYTHON_EXE {python} is not an executable")
    if shutil.which("klayout") is None:
        raise AntennaError("klayout is not on PATH, and the deck runs it")
    return python


def read_report(path, cell=None):
    """Return {rule: count} of the violations in one KLayout report database."""
    path = Path(path)
    if not path.is_file():
        raise AntennaError(f"{path}: no report")
    if path.stat().st_size == 0:
        raise AntennaError(f"{path}: empty report")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as error:
        raise AntennaError(f"{path}: not readable as XML ({error})") from None

    # check the sections the deck always writes
    if root.tag != "report-database":
        raise AntennaError(f"{path}: root element is <{root.tag}>, not <report-database>")
    categories = root.find("categories")
    if categories is None or not categories.findall("category"):
        raise AntennaError(f"{path}: no rule categories, so the deck ran no rule")
    items = root.find("items")
    if items is None:
        raise AntennaError(f"{path}: no <items> section")
    top = (root.findtext("top-cell") or "").strip()
    if cell is not None and top != cell:
        raise AntennaError(f"{path}: top cell is {top or '(none)'}, not {cell}")

    # count the items by rule
    counts = {}
    for item in items:
        if item.tag != "item":
            raise AntennaError(f"{path}: unexpected <{item.tag}> in <items>")
        rule = (item.findtext("category") or "").strip().strip("'")
        if not rule:
            raise AntennaError(f"{path}: an item without a rule name")
        counts[rule] = counts.get(rule, 0) + 1
    return counts


def check_layout(gds, run_root=RUN_ROOT):
    """Run the antenna deck on one layout and return its violation counts by rule."""
    deck = find_deck()
    python = find_python()
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise AntennaError(f"{gds}: no such layout")
    cell = gds.stem

    # start from an empty run folder so an old report is never read
    run_dir = (Path(run_root) / cell).resolve()
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    log = run_dir / "deck.log"

    command = [python, str(deck), "--antenna_only", f"--path={gds}", f"--topcell={cell}",
               f"--run_dir={run_dir}"]
    try:
        with log.open("w") as stream:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise AntennaError(f"the deck did not finish in {TIMEOUT} s, see {log}") from None

    # read the report, named after the layout file and the top cell
    try:
        counts = read_report(run_dir / f"{cell}_{cell}_antenna.lyrdb", cell)
    except AntennaError as error:
        raise AntennaError(f"{error} (deck exit {result.returncode}, see {log})") from None
    if result.returncode != 0 and not counts:
        raise AntennaError(f"the deck exited {result.returncode} with a clean report, see {log}")
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pisgrid.checks.antenna",
                                     description="Run the kit's antenna deck on built layouts.")
    parser.add_argument("gds", nargs="*", help="layouts, each with its top cell named as the file")
    parser.add_argument("--run-root", default=str(RUN_ROOT), help="folder of the run folders")
    args = parser.parse_args(argv)

    if not args.gds:
        print("antenna: FAIL, no layout given")
        return 1

    failed = 0
    for gds in args.gds:
        cell = Path(gds).stem
        started = time.monotonic()
        try:
            counts = check_layout(gds, args.run_root)
        except AntennaError as error:
            print(f"antenna: {cell}: ERROR {error}", flush=True)
            failed += 1
            continue
        took = time.monotonic() - started
        total = sum(counts.values())
        rules = ", ".join(f"{rule} {count}" for rule, count in sorted(counts.items()))
        print(f"antenna: {cell}: {total} violations in {took:.1f} s" + (f" ({rules})" if rules else ""),
              flush=True)
        if total:
            failed += 1

    count = f"{len(args.gds)} layout" + ("s" if len(args.gds) != 1 else "")
    if failed:
        print(f"antenna: FAIL, {failed} of {count} not clean")
        return 1
    print(f"antenna: PASS, {count} clean")
    return 0


if __name__ == "__main__":
    sys.exit(main())
