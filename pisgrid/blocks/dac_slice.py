# dac_slice layout

import sys

from pisgrid.blocks.dac_unit import UnitLayout
from pisgrid.export import write_cell


def build():
    return SliceLayout().build()


class SliceLayout(UnitLayout):
    """One unit's cascode, switch pair and switch driver, its cascode source on the d line."""

    def __init__(self):
        super().__init__(name="dac_slice", source_rows=0)


def main(argv=None):
    return write_cell("pisgrid.blocks.dac_slice", build, argv)


if __name__ == "__main__":
    sys.exit(main())
