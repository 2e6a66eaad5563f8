# dac_array layout

import sys

from pisgrid.export import write_cell
from pisgrid.primitives.unit_array import build as build_array

# eight units of four 10u/2.5u segments, each in two fingers, as sized for dac_unit
UNITS = 8
SEGMENTS = 4
ROWS = 4
SEGMENT = dict(kind="pmos", w=5000, l=2500, nf=2)


def build():
    return build_array("dac_array", UNITS, SEGMENTS, ROWS, SEGMENT)


def main(argv=None):
    return write_cell("pisgrid.blocks.dac_array", build, argv)


if __name__ == "__main__":
    sys.exit(main())
