# dac8 layout

import sys

import numpy as np
from laygo2.object.physical import Pin, VirtualInstance

from pisgrid.blocks import dac_array, dac_bias
from pisgrid.blocks.dac_bias import BiasLayout
from pisgrid.blocks.dac_slice import SliceLayout
from pisgrid.export import write_cell
from pisgrid.primitives.unit_array import UnitArray
from pisgrid.templates.geometry import GridWiring
from pisgrid.tech import PITCH

TRACK = PITCH["Metal2"]
UNITS = 8

# slice pitch in tracks: the ptap rings of neighbouring slices are two tracks apart, because shared ring
# sides put the corner contacts of two rings on top of each other
SLICE_PITCH = 32

# tracks between the top of the slices' ptap rings and the lowest drain bus of the array
ARRAY_GAP = 1

# origin of the bias mirror: its vbc riser comes down between the first two slices, and its source
# lines lie on rows of the array's source lines, so one Metal2 line feeds both from the array's vdd mesh
BIAS_ORIGIN = (23, 69)

# rows above the array's ptap ring of the Metal2 line that joins iref to the array's gate rail
IREF_ABOVE = 2

# rows of the two output trees above a slice's switch drains, one row a level for each output
TREE_ROWS = {"outp": (2, 4, 6), "outn": (3, 5, 7)}

# leaf tracks of the output trees from a slice's centre line
LEAF = {"outp": -10, "outn": 10}


class BlockLayout(GridWiring):
    """Source array over a row of eight slices, with the output trees, rails and select lines."""

    def __init__(self):
        self.start("dac8")
        self.roots = {}

    # cells drawn flat into the block

    def insert(self, name, design, m, n):
        """Copy the shapes of a cell into the block with its track origin at (m, n), without its pins."""
        elements = {key: obj for key, obj in design.items() if not isinstance(obj, Pin)}
        origin = np.array(self.xy(m, n)) - np.array(self.xy(0, 0))
        self.design.append(VirtualInstance(xy=origin, libname="pisgrid", cellname=design.cellname,
                                           native_elements=elements, name=name))

    def label(self, grid, name, mn):
        self.design.append(grid.pin(name=name, mn=[list(point) for point in mn], netname=name))

    # the block

    def build(self):
        slice_cell = SliceLayout()
        slice_design = slice_cell.build()
        rows, sides = slice_cell.rows, slice_cell.sides
        array = UnitArray("dac_array", dac_array.UNITS, dac_array.SEGMENTS, dac_array.ROWS, dict(dac_array.SEGMENT))
        array_design = array.build()
        tracks = array.tracks

        # slices in a row, with the left ring on track 0
        if SLICE_PITCH != 2 * sides["ptap"] + 2:
            raise ValueError(f"slice pitch {SLICE_PITCH} tracks does not leave two tracks between ptap rings "
                             f"at {sides['ptap']} tracks from the centre")
        centres = [sides["ptap"] + SLICE_PITCH * unit for unit in range(UNITS)]
        for unit, m in enumerate(centres):
            self.insert(f"slice{unit}", slice_design, m, 0)
        right = centres[-1] + sides["ptap"]
        slice_top = rows["ptap_top"]

        # array above the slices, its right ptap ring over that of the last slice
        array_m = right - tracks["right_ptap"]
        array_n = slice_top + ARRAY_GAP
        self.insert("array", array_design, array_m, array_n)
        bus = {unit: array_n + tracks["buses"][unit] for unit in range(UNITS)}
        bus_left = array_m + tracks["left_vbp"]

        # drain lines: the slice's d line up to its unit's bus, which is lengthened where the slice lies outside it
        d_row = slice_cell.ports["d"][1][0][1]
        for unit, m in enumerate(centres):
            self.via(self.m23, m, d_row, "h", "v")
            self.wire(self.m23, (m, d_row), (m, bus[unit]))
            self.via(self.m23, m, bus[unit], "h", "v")
            if m < bus_left:
                self.wire(self.m23, (m, bus[unit]), (bus_left, bus[unit]))
            self.label(self.m23, f"d{unit}", [(m, d_row + 1), (m, bus[unit] - 1)])

        # select lines down to the bottom edge
        sel_m, sel_rows = slice_cell.ports["sel"][1][0][0], [n for _, n in slice_cell.ports["sel"][1]]
        for unit, m in enumerate(centres):
            self.wire(self.m23, (m + sel_m, min(sel_rows)), (m + sel_m, rows["ptap"]))
            self.label(self.m23, f"sel{unit}", [(m + sel_m, rows["ptap"]), (m + sel_m, min(sel_rows))])

        # output trees on Metal4, every leaf the same length of wire from its root
        for output in ("outp", "outn"):
            self.tree(output, centres, rows["switch_drain"])

        # vbc: one gate line across every slice's cascode
        vbc = slice_cell.ports["vbc"][1]
        self.wire(self.m23, (centres[0] + vbc[0][0], vbc[0][1]), (centres[-1] + vbc[1][0], vbc[0][1]))

        # vdd: a line over the slices' ntap rings, fed from the array's straps above
        vdd_row = rows["ntap_top"]
        ntap = sides["ntap"]
        self.wire(self.m23, (centres[0] - ntap, vdd_row), (centres[-1] + ntap, vdd_row))
        for m in centres:
            for offset in (-ntap, -ntap // 2, ntap // 2, ntap):
                self.via(self.m12, m + offset, vdd_row, "h", "h")
        taken = set(centres)
        feeds = [array_m + (m0 + m1) // 2 for m0, m1 in tracks["straps"][1:-1]]
        feeds = [m for m in feeds if m not in taken]
        for m in feeds:
            self.wire(self.m23, (m, vdd_row), (m, array_n + tracks["bottom_vdd"][0]))
            self.via(self.m23, m, vdd_row, "h", "v")

        # vss: a line along the bottom of the slices' ptap rings, and Metal1 straps up to the array's
        ptap = sides["ptap"]
        self.wire(self.m23, (centres[0] - ptap, rows["ptap"]), (centres[-1] + ptap, rows["ptap"]))
        for m in centres:
            for offset in (-ptap, ptap):
                self.via(self.m12, m + offset, rows["ptap"], "h", "h")
        for m in feeds:
            self.wire(self.m12, (m + 1, slice_top), (m + 1, array_n + tracks["bottom_ptap"]))

        # bias mirror beside the array
        bias = BiasLayout()
        bias_design = bias.build()
        bias_m, bias_n = BIAS_ORIGIN
        if bias_m + bias.extent[2] >= array_m + tracks["left_ptap"] - 1:
            raise ValueError("the bias mirror overlaps the array")
        if bias_n + bias.extent[1] <= max(bus.values()):
            raise ValueError("the bias mirror sits on the drain buses")
        self.insert("bias", bias_design, bias_m, bias_n)

        # vbc: the bias riser down to the gate line of the slices
        vbc_m, vbc_n = min(bias.ports["vbc"][2], key=lambda point: point[1])
        vbc_m, vbc_n = bias_m + vbc_m, bias_n + vbc_n
        if (vbc_m - centres[0]) % SLICE_PITCH != SLICE_PITCH // 2:
            raise ValueError(f"the vbc riser on track {vbc_m} does not come down between two slices")
        self.wire(self.m23, (vbc_m, vbc[0][1]), (vbc_m, vbc_n))
        self.via(self.m23, vbc_m, vbc[0][1], "h", "v")

        # vdd: the bias line row's first source line on to the array's side rail
        line = bias_n + dac_bias.LINE_ROW + bias.strap_tracks(dac_bias.SEGMENT_LINES)["S"]
        if line - array_n not in tracks["source_rows"]:
            raise ValueError("the source line of the bias mirror does not lie on a source row of the array")
        self.wire(self.m23, (bias_m + dac_bias.NTAP_SIDES[1], line), (array_m + tracks["left_vdd"], line))

        # vdd: the array's Metal4 bands on over the bias straps
        array_y = self.xy(array_m, array_n)[1] - self.xy(0, 0)[1]
        bias_y = self.xy(bias_m, bias_n)[1] - self.xy(0, 0)[1]
        rail = self.xy(array_m + tracks["left_vdd"], 0)[0]
        straps = [self.track_span(bias_m + m0, bias_m + m1) for m0, m1 in dac_bias.STRAPS]
        low, high = (bias_y + y for y in bias.strap_rows)
        for y0, y1 in ((array_y + y0, array_y + y1) for y0, y1 in tracks["bands"]):
            if low <= y0 and y1 <= high:
                self.rect("Metal4", straps[0][0], y0, rail, y1)
                for x0, x1 in straps:
                    self.via_array("Metal3", "Metal4", (x0, y0, x1, y1), "v", "h")

        # vss: Metal1 straps from the bias ptap ring down to the slices'
        for m in (bias_m + 10, bias_m + bias.extent[2] - 10):
            self.wire(self.m12, (m, slice_top), (m, bias_n + bias.extent[1]))

        # iref: the bias riser over the array to the top of its left gate rail
        iref_m, iref_n = max(bias.ports["iref"][2], key=lambda point: point[1])
        iref_m, iref_n = bias_m + iref_m, bias_n + iref_n
        iref_row = array_n + tracks["top_ptap"] + IREF_ABOVE
        rail = array_m + tracks["left_vbp"]
        self.wire(self.m23, (iref_m, iref_n), (iref_m, iref_row))
        self.wire(self.m23, (rail, array_n + tracks["vbp_rows"][-1]), (rail, iref_row))
        self.wire(self.m23, (iref_m, iref_row), (rail, iref_row))
        for m in (iref_m, rail):
            self.via(self.m23, m, iref_row, "h", "v")

        # ports
        # The reference current leaves through the iref label, so the label sits on the bias riser next to
        # the cascode drain, and the wire on to the array's gate rail carries no current and drops nothing.
        iref_low = bias_n + min(n for _, n in bias.ports["iref"][2])
        self.label(self.m23, "iref", [(iref_m, iref_low), (iref_m, iref_low + 2)])
        # The supply is taken on the middle Metal4 band of the array, so the current of every source
        # spreads from the centre of the grid.
        centre = self.xy(array_m + (tracks["left_ptap"] + tracks["right_ptap"]) // 2, 0)[0]
        y0, y1 = tracks["bands"][len(tracks["bands"]) // 2]
        middle = array_y + (y0 + y1) // 2
        self.design.append(Pin(xy=[[centre - 2 * TRACK, middle - 100], [centre + 2 * TRACK, middle + 100]],
                               layer=["Metal4", "pin"], netname="vdd"))
        self.label(self.m12, "vss", [(feeds[0] + 1, slice_top), (feeds[0] + 1, array_n + tracks["bottom_ptap"])])
        self.array_m, self.array_n, self.centres = array_m, array_n, centres
        return self.design

    def tree(self, output, centres, leaf_row):
        """Join the leaves in pairs, level by level, each junction midway between the two it joins."""
        rows = [leaf_row + offset for offset in TREE_ROWS[output]]
        points = []
        for m in centres:
            leaf = m + LEAF[output]
            self.via(self.m23, leaf, leaf_row, "h", "v")
            self.wire(self.m23, (leaf, leaf_row), (leaf, rows[0]))
            self.via(self.m34, leaf, rows[0], "v", "h")
            points.append(leaf)
        for level, row in enumerate(rows):
            joined = []
            for left, right in zip(points[::2], points[1::2]):
                self.wire(self.m34, (left, row), (right, row))
                middle = (left + right) // 2
                if (left + right) % 2:
                    raise ValueError(f"{output} junction between tracks {left} and {right} is off the tracks")
                joined.append(middle)
            points = joined
            if level + 1 < len(rows):
                for m in points:
                    self.via(self.m34, m, row, "v", "h")
                    self.wire(self.m23, (m, row), (m, rows[level + 1]))
                    self.via(self.m34, m, rows[level + 1], "v", "h")
        root = points[0]
        self.label(self.m34, output, [(root - 1, rows[-1]), (root + 1, rows[-1])])
        self.roots[output] = (root, rows[-1])


def build():
    return BlockLayout().build()


def main(argv=None):
    return write_cell("pisgrid.blocks.dac8", build, argv)


if __name__ == "__main__":
    sys.exit(main())
