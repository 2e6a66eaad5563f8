#!/usr/bin/env python3
"""Second simulations of the edge transient"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from pisgrid.measure import MeasureError, dac_step, sndr  # noqa: E402

RUNS = ROOT / "build" / "signoff"
SAMPLE = RUNS / "dac_c.sim.step_sample" / "spec" / "step_sample" / "tt"
EDGES = RUNS / "dac_c.sim.sndr" / "spec" / "sndr" / "tt"
STEP = RUNS / "dac_c.sim.step" / "spec" / "step" / "tt"
# the one-sample windows must give unit 0's pair skew within this of the 40 ns windows
SAMPLE_TOLERANCE = 2e-12


def compare_sample(sample, charges, tolerance=SAMPLE_TOLERANCE):
    """Return [(output, one-sample skew, edge transient skew)] of unit 0; fail beyond tolerance."""
    found = []
    for pair in sample:
        on_short, off_beyond, unit_current = charges[pair.unit, pair.output]
        transient = (off_beyond - on_short) / unit_current
        if abs(pair.pair_skew - transient) > tolerance:
            raise MeasureError(f"unit {pair.unit}, {pair.output}: the pair skew is {pair.pair_skew * 1e12:.3f} ps "
                               f"over one sample and {transient * 1e12:.3f} ps in the edge transient, more than "
                               f"{tolerance * 1e12:g} ps apart")
        found.append((pair.output, pair.pair_skew, transient))
    return found


def main():
    try:
        charges = sndr.read_charges(EDGES / sndr.CHARGES)

        # compare unit 0 over one sample at 5 ps
        print(f"compare: unit 0 over one sample in {SAMPLE}")
        sample = dac_step.measure(SAMPLE, unit=0)["pairs"]
        for output, whole, transient in compare_sample(sample, charges):
            print(f"compare: unit 0, {output}: pair skew {whole * 1e12:+.3f} ps over one sample, "
                  f"{transient * 1e12:+.3f} ps in the edge transient")

        # compare the glitch with the edge charges of the units that switch
        print(f"compare: glitch of the step bench in {STEP}")
        step = dac_step.read_run(STEP)
        for window, charge in dac_step.glitches(step, dac_step.windows(step)):
            summed = sndr.glitch_from_charges(charges, window.rose, window.fell)
            print(f"compare: units {', '.join(map(str, window.rose))} on at {window.edge * 1e9:.2f} ns: glitch "
                  f"{charge * 1e15:+.4f} fC, sum of the edge charges {summed * 1e15:+.4f} fC")
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
