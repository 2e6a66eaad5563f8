# dac_slice layout

import sys

from pisgrid.blocks.dac_unit import UnitLayout
from pisgrid.export import export_gds


def build():
    return SliceLayout().build()


class SliceLayout(UnitLayout):
    """One unit's cascode, switch pair and switch driver, its cascode source on the d line."""

    def __init__(self):
        super().__init__(name="dac_slice", source_rows=0)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m pisgrid.blocks.dac_slice OUT.gds", file=sys.stderr)
        return 2
    export_gds(build(), argv[0])
    print(f"wrote dac_slice to {argv[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
