# dac_array layout

import sys

from pisgrid.export import export_gds
from pisgrid.primitives.unit_array import build as build_array

# eight units of four 10u/2.5u segments, each in two fingers, as sized for dac_unit
UNITS = 8
SEGMENTS = 4
ROWS = 4
SEGMENT = dict(kind="pmos", w=5000, l=2500, nf=2)


def build():
    return build_array("dac_array", UNITS, SEGMENTS, ROWS, SEGMENT)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m pisgrid.blocks.dac_array OUT.gds", file=sys.stderr)
        return 2
    export_gds(build(), argv[0])
    print(f"wrote dac_array to {argv[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
