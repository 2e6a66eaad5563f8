#!/usr/bin/env python3
"""sndr bench of dac8"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from pisgrid.measure import MeasureError  # noqa: E402
from pisgrid.measure import sndr  # noqa: E402
from pisgrid import spice  # noqa: E402

DECK = Path(__file__).with_name("edges.sp")


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise SystemExit(f"error: {name} is not set; the sndr bench runs under signoff")
    return value


def spiceinit():
    return spice.spiceinit(environment("PDK_ROOT"))


def edge_deck(header, netlist):
    """Return the edge transient deck with the corner's header and the extracted cells."""
    title, body = DECK.read_text().split("\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    corner = environment("SIGNOFF_CORNER")

    # skip the transient in a Monte Carlo sample
    if os.environ.get("SIGNOFF_SEED"):
        print(f"error: sample with seed {os.environ['SIGNOFF_SEED']} at {corner}: a Monte Carlo sample runs the "
              "loop without edge charges, and the loop of the sndr bench is not built yet")
        return 1

    # run the edge transient
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "edges.sp").write_text(edge_deck(header, netlist))
    print(f"sndr: edge transient at {corner} in {folder}", flush=True)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "edges.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    if done.returncode != 0:
        print(f"error: ngspice exited {done.returncode} on the edge transient; see {folder / 'run.log'}")
        return 1

    # measure the edges and write the charge pairs for the loop
    try:
        pairs, checks, seconds = sndr.edge_transient(folder)
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    sndr.write_charges(folder / sndr.CHARGES, pairs)
    sndr.report(pairs, checks, seconds)
    print(f"sndr: charge pairs written to {folder / sndr.CHARGES}; the loop is not built yet, so no sndr_db")
    return 0


if __name__ == "__main__":
    sys.exit(main())
