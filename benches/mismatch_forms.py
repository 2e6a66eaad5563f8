#!/usr/bin/env python3
"""Two forms of the mismatch sweep of dac8 on one sample"""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pisgrid import spice  # noqa: E402
from pisgrid.measure import MeasureError, core_seconds  # noqa: E402
from pisgrid.measure import mismatch  # noqa: E402

CONFIG = "signoff/dac_c.toml"
DECK = ROOT / "benches" / "mismatch16.sp"
OUT = ROOT / "build" / "mismatch_forms"
CASES = ROOT / "tests" / "cases"
CELLS = ".include cells.spice"


def sixteen_deck(sample_deck):
    """Return the sixteen-configuration deck under the header and cells of a signoff sample's deck."""
    lines = sample_deck.splitlines()
    if lines.count(CELLS) != 1:
        raise SystemExit(f"error: the sample's deck has {lines.count(CELLS)} lines '{CELLS}', expected 1")
    header = lines[:lines.index(CELLS) + 1]
    title, body = DECK.read_text().split("\n", 1)
    return "\n".join([title] + header[1:]) + "\n" + body


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sample", type=int, default=1, help="signoff's sample number, which is its seed")
    parser.add_argument("--write-cases", action="store_true",
                        help="copy both result files to tests/cases for the test of the comparison")
    options = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("error: PDK_ROOT is not set")

    # run the thermometer sweep of the sample under signoff, which takes no fewer than two samples
    print(f"mismatch forms: thermometer sweep of sample {options.sample} at tt under signoff sim", flush=True)
    command = ["signoff", "sim", CONFIG, "mismatch", "--corner", "tt", "--samples", str(max(2, options.sample)),
               "--out", str(OUT)]
    done = subprocess.run(command, cwd=ROOT)
    if done.returncode != 0:
        raise SystemExit(f"error: {' '.join(command)} exited {done.returncode}")
    folder = OUT / "spec" / "mismatch" / f"tt_sample_{options.sample}"
    if not (folder / "run.sp").is_file():
        raise SystemExit(f"error: no run of sample {options.sample} in {folder}")

    # run the sixteen configurations with the same header, seed and cells
    second = OUT / "sixteen"
    if second.exists():
        shutil.rmtree(second)
    second.mkdir()
    shutil.copy(folder / "cells.spice", second / "cells.spice")
    (second / "run.sp").write_text(sixteen_deck((folder / "run.sp").read_text()))
    (second / ".spiceinit").write_text(spice.spiceinit(pdk_root))
    print(f"mismatch forms: sixteen configurations in {second}", flush=True)
    with open(second / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=second, stdout=log, stderr=subprocess.STDOUT,
                              env=dict(os.environ, SPICE_USERINIT_DIR=str(second)))
    if done.returncode != 0:
        raise SystemExit(f"error: ngspice exited {done.returncode}; see {second / 'run.log'}")

    # compare the sixteen currents
    try:
        rows, largest = mismatch.compare_forms(folder / mismatch.NAME, second / mismatch.FORMS_NAME)
        seconds = core_seconds(folder), core_seconds(second)
    except MeasureError as error:
        raise SystemExit(f"error: {error}") from None
    print("| Unit | Output | Thermometer codes (uA) | Sixteen configurations (uA) | Difference (%) |")
    print("|---|---|---|---|---|")
    for unit, output, one, two, difference in rows:
        print(f"| {unit} | {output} | {one * 1e6:.6f} | {two * 1e6:.6f} | {difference:+.5f} |")
    print(f"largest difference: unit {largest[0]} {largest[1]}, {largest[4]:+.5f} % of the unit "
          f"(at most {mismatch.FORMS_TOLERANCE_PCT} %)")
    print(f"core seconds: thermometer {seconds[0]:.3f} s, sixteen configurations {seconds[1]:.3f} s")

    # keep both result files as the written pair of the comparison test
    if options.write_cases:
        for source, name in ((folder / mismatch.NAME, "mismatch_forms_thermometer.txt"),
                             (second / mismatch.FORMS_NAME, "mismatch_forms_sixteen.txt")):
            shutil.copy(source, CASES / name)
            print(f"wrote {CASES / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
