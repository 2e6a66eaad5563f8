# Common-centroid unit array

import math
import sys

import numpy as np
from laygo2.object.physical import Rect

from pisgrid.export import write_cell
from pisgrid.primitives.guard_ring import add_guard_ring
from pisgrid.templates.geometry import GridWiring, Shapes
from pisgrid.templates.mos import STRIPE_WIDTH, mos_template
from pisgrid.templates.tap import TAP_WIDTH
from pisgrid.tech import PITCH, RULES, WIDTH

TRACK = PITCH["Metal2"]
# tracks from a column's centre to the first track of a vdd strap
STRAP_GAP = 4

# second size of the primitive library, 4 units of 4 segments of 4u/1u in two fingers
SIZES = {
    "unit_array_4x4": dict(units=4, segments=4, rows=4, device=dict(kind="pmos", w=2000, l=1000, nf=2)),
}


def pattern(units, segments, rows):
    """Return rows lists of unit numbers, each unit made of point-symmetric pairs about the centre."""
    for name, value in (("units", units), ("segments", segments), ("rows", rows)):
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise ValueError(f"{name} must be a positive integer, got {value!r}")
    if segments % 2:
        raise ValueError(f"{segments} segments per unit cannot be placed common-centroid: "
                         "the pattern pairs each segment with its mirror through the centre")
    count = units * segments
    if count % rows:
        raise ValueError(f"{count} segments do not fill {rows} rows")
    columns = count // rows
    if rows % 2 and columns % 2:
        raise ValueError(f"{rows} x {columns} positions leave the centre position without a pair")

    # lower half in row-major order, each row turned by half the unit count
    half = [(row, column) for row in range(rows // 2) for column in range(columns)]
    if rows % 2:
        half += [(rows // 2, column) for column in range(columns // 2)]
    grid = [[None] * columns for _ in range(rows)]
    for index, (row, column) in enumerate(half):
        unit = (index + row * (units // 2)) % units
        grid[row][column] = unit
        grid[rows - 1 - row][columns - 1 - column] = unit

    # every unit must hold exactly its own count
    for unit in range(units):
        held = sum(line.count(unit) for line in grid)
        if held != segments:
            raise ValueError(f"{units} units of {segments} segments in {rows} rows give unit {unit} "
                             f"{held} segments, so no common-centroid pattern is made")
    return grid


def centroids(grid):
    """Return each unit's centroid in position units, as exact fractions of two."""
    sums = {}
    for row, line in enumerate(grid):
        for column, unit in enumerate(line):
            total = sums.setdefault(unit, [0, 0, 0])
            total[0] += 2 * column
            total[1] += 2 * row
            total[2] += 1
    return {unit: (x / (2 * n), y / (2 * n)) for unit, (x, y, n) in sums.items()}


class UnitArray(GridWiring):
    """N units of S segments of one MOS template with a dummy ring, an ntap ring and a ptap ring."""

    def __init__(self, name, units, segments, rows, device, drains=None):
        self.name = name
        self.grid = pattern(units, segments, rows)
        self.units, self.rows, self.columns = units, rows, len(self.grid[0])
        self.drains = drains or [f"d{unit}" for unit in range(units)]
        if len(self.drains) != units:
            raise ValueError(f"{units} units need {units} drain names, got {len(self.drains)}")
        if device.get("kind") != "pmos":
            raise ValueError(f"the unit array is drawn in an NWell and takes pmos segments, got {device.get('kind')!r}")
        if device.get("nf", 1) % 2:
            raise ValueError("segments need an even finger count, so both ends are source")

        self.template = mos_template("pmos")
        base = {key: value for key, value in device.items() if key != "kind"}
        self.active = dict(base, straps=True, track=TRACK, plates=True)
        self.dummy = dict(self.active, tied=True)
        self.start(name)
        self.shapes = Shapes()
        self.segments = []
        self._measure()

    # template in track units

    def _measure(self):
        box = self.template.bbox(params=self.active)
        pins = {name: np.asarray(pin.xy) for name, pin in self.template.pins(params=self.active).items()}
        self.length = int(box[1][0])
        self.width = self.active["w"]
        gate_y = int(pins["G"][:, 1].mean())
        drain_y = int(pins["D"][:, 1].mean())
        if (drain_y - gate_y) % TRACK:
            raise ValueError("segment straps are not on the routing tracks")
        self.gate_y = gate_y
        self.source_track = (drain_y - gate_y) // TRACK - 1
        self.plates = [(int(pins[name][0][1]) - gate_y, int(pins[name][1][1]) - gate_y) for name in ("S", "SU")]
        self.gate_half = int(pins["G"][1][0] - pins["G"][0][0]) // 2

        # column pitch in an odd count of tracks, so the centre track is the drain strap's
        span = self.length + RULES["activ_space"]
        self.column_tracks = math.ceil(span / TRACK) | 1
        self.half = self.column_tracks // 2
        height = int(box[1][1] - box[0][1]) + RULES["gate_space"]
        self.row_tracks = math.ceil(height / TRACK)
        if self.source_track + 1 >= self.row_tracks:
            raise ValueError("segment straps do not fit under the next row")

        # ring tracks above and below a row's gate strap, clear of its diffusion, poly, implant and Metal1
        activ_top = self.width - self.gate_y
        self.top_clearance = math.ceil((activ_top + RULES["psd_enc_pgate"] + RULES["psd_to_nactiv_nwell"]
                                        + TAP_WIDTH // 2) / TRACK)
        self.bottom_clearance = math.ceil((STRIPE_WIDTH // 2 + RULES["m1_space"] + TAP_WIDTH // 2) / TRACK)

        # tracks of each column, counted from its centre: drain risers beside the centre, and vdd straps
        # from STRAP_GAP tracks out, so a wide strap keeps a free track from the risers
        free = sorted((i for i in range(-(STRAP_GAP - 2), STRAP_GAP - 1) if i), key=lambda i: (abs(i), i))
        if len(free) < self.rows:
            raise ValueError(f"{self.rows} rows need {self.rows} drain tracks in a column, only {len(free)} are free")
        if self.half < STRAP_GAP:
            raise ValueError(f"a column of {self.column_tracks} tracks leaves no room for the vdd straps")
        self.riser_tracks = sorted(free[:self.rows])
        reach = (self.gate_half - RULES["m1_endcap_via1"] - RULES["via1_size"] // 2) // TRACK
        self.gate_tracks = [i for i in (-2, 0, 2) if abs(i) <= reach] or [0]

    # placement

    def place(self, column, row, dummy):
        params = self.dummy if dummy else self.active
        x, y = self.xy(self.column_track(column), self.gate_track(row))
        instance = self.template.generate(name=f"{'dummy' if dummy else 'segment'}_{row}_{column}", params=params)
        origin = np.array([x - self.length // 2, y - self.gate_y])
        self.design.place(instance, grid=self.placement, mn=self.placement.mn(origin))
        unit = None if dummy else self.grid[row - 1][column - 1]
        self.segments.append((row, column, unit, (int(origin[0]), int(origin[1]), int(origin[0]) + self.length,
                                                   int(origin[1]) + self.width)))

    def column_track(self, column):
        return self.first_column + column * self.column_tracks

    def gate_track(self, row):
        return self.first_row + row * self.row_tracks

    def build(self):
        columns, rows = self.columns + 2, self.rows + 2
        self.first_column = self.half + 6
        self.first_row = self.bottom_clearance + 2 + self.units + 2
        last_column = self.column_track(columns - 1)
        last_row = self.gate_track(rows - 1)

        # tracks of the side rails, the rings and the buses
        left_vbp, right_vbp = self.first_column - self.half - 1, last_column + self.half + 1
        left_ring, right_ring = left_vbp - 2, right_vbp + 2
        left_vdd = [left_ring - 1, left_ring, left_ring + 1]
        right_vdd = [right_ring - 1, right_ring, right_ring + 1]
        bottom_ring = self.first_row - self.bottom_clearance
        top_ring = last_row + self.top_clearance
        bottom_vdd = [bottom_ring - 1, bottom_ring, bottom_ring + 1]
        top_vdd = [top_ring - 1, top_ring, top_ring + 1]
        buses = [bottom_ring - 4 - unit for unit in range(self.units)]

        # segments and the dummy ring
        for row in range(rows):
            for column in range(columns):
                dummy = row in (0, rows - 1) or column in (0, columns - 1)
                self.place(column, row, dummy)

        # source plates of every row on Metal2, to the vdd rails and the ntap ring
        left, right = self.track_span(left_vdd[0], right_vdd[-1])
        self.plate_rows = []
        for row in range(rows):
            y = self.xy(0, self.gate_track(row))[1]
            for low, high in self.plates:
                self.rect("Metal2", left, y + low, right, y + high)
                self.plate_rows.append((y + low, y + high))
                for m in left_vdd + right_vdd:
                    x0, x1 = self.track_span(m, m)
                    self.via_array("Metal2", "Metal3", (x0, y + low, x1, y + high))
                for m in (left_ring, right_ring):
                    x0, x1 = self.track_span(m, m)
                    self.via_array("Metal1", "Metal2", (x0, y + low, x1, y + high), "v", "h")

        # vdd rails up the sides, and wide Metal4 rails across the top and bottom
        for m in left_vdd + right_vdd:
            self.wire(self.m34, (m, bottom_vdd[0]), (m, top_vdd[-1]))
        rails = []
        for group in (bottom_vdd, top_vdd):
            low, high = self.xy(0, group[0])[1] - WIDTH["Metal4"] // 2, self.xy(0, group[-1])[1] + WIDTH["Metal4"] // 2
            self.rect("Metal4", left, low, right, high)
            rails.append((low, high))

        # Metal4 bands over the plates. A band that would pass a rail closer than the wide-metal space is
        # joined to it and takes no Via3 on the side rails, whose pads would leave a notch outside the band.
        joined = []
        for band in self.plate_rows:
            low, high = band
            if low - rails[0][1] < RULES["mx_space_wide"]:
                low = rails[0][1]
            if rails[1][0] - high < RULES["mx_space_wide"]:
                high = rails[1][0]
            if (low, high) != band:
                joined.append(band)
            self.rect("Metal4", left, low, right, high)
        for m in left_vdd + right_vdd:
            x0, x1 = self.track_span(m, m)
            for low, high in rails + [band for band in self.plate_rows if band not in joined]:
                self.via_array("Metal3", "Metal4", (x0, low, x1, high), "v", "h")

        # wide Metal3 straps between the columns, from the bottom rail to the top one
        self.straps = []
        for column in range(columns + 1):
            outer = max(self.half - 1, STRAP_GAP)
            if column == 0:
                m0, m1 = self.column_track(0) - outer, self.column_track(0) - STRAP_GAP
            elif column == columns:
                m0, m1 = self.column_track(columns - 1) + STRAP_GAP, self.column_track(columns - 1) + outer
            else:
                m0, m1 = self.column_track(column - 1) + STRAP_GAP, self.column_track(column) - STRAP_GAP
            x0, x1 = self.track_span(m0, m1)
            self.rect("Metal3", x0, rails[0][0], x1, rails[1][1])
            self.straps.append((m0, m1))
            for low, high in self.plate_rows:
                self.via_array("Metal2", "Metal3", (x0, low, x1, high))
            for low, high in rails + self.plate_rows:
                self.via_array("Metal3", "Metal4", (x0, low, x1, high), "v", "h")

        # vbp: gate line of every active row between the two side rails
        for m in (left_vbp, right_vbp):
            self.wire(self.m23, (m, self.gate_track(1)), (m, self.gate_track(rows - 2)))
        for row in range(1, rows - 1):
            n = self.gate_track(row)
            self.wire(self.m23, (left_vbp, n), (right_vbp, n))
            for m in (left_vbp, right_vbp):
                self.via(self.m23, m, n, "h", "v")
            for column in range(1, columns - 1):
                for offset in self.gate_tracks:
                    self.via(self.m12, self.column_track(column) + offset, n, "h", "h")

        # drains: a jog along the drain strap, then a riser down to the unit's bus
        for row in range(1, rows - 1):
            n = self.gate_track(row) + self.source_track + 1
            for column in range(1, columns - 1):
                unit = self.grid[row - 1][column - 1]
                centre = self.column_track(column)
                m = centre + self.riser_tracks[row - 1]
                self.wire(self.m23, (centre, n), (m, n))
                self.via(self.m23, m, n, "h", "v")
                self.wire(self.m23, (m, buses[unit]), (m, n))
                self.via(self.m23, m, buses[unit], "h", "v")
        for unit, n in enumerate(buses):
            self.wire(self.m23, (left_vbp, n), (right_vbp, n))
            self.design.append(self.m23.pin(name=self.drains[unit], mn=[[left_vbp, n], [right_vbp, n]],
                                            netname=self.drains[unit]))

        # rings, well and implant
        x0, y0 = self.xy(left_ring, bottom_ring)
        x1, y1 = self.xy(right_ring, top_ring)
        half = TAP_WIDTH // 2
        ntap = add_guard_ring(self.shapes, "ntap", x0 + half, y0 + half, x1 - half, y1 - half)
        grow = RULES["nwell_enc_ntap"]
        self.shapes.add("NWell", ntap[0] - grow, ntap[1] - grow, ntap[2] + grow, ntap[3] + grow)
        inset = RULES["psd_to_nactiv_nwell"]
        self.shapes.add("pSD", x0 + half + inset, y0 + half + inset, x1 - half - inset, y1 - half - inset)
        px0, py0 = self.xy(left_ring - 2, bottom_ring - 2)
        px1, py1 = self.xy(right_ring + 2, top_ring + 2)
        add_guard_ring(self.shapes, "ptap", px0 + half, py0 + half, px1 - half, py1 - half)
        for layer, purpose, box in self.shapes.rects:
            self.design.append(Rect(xy=[[box[0], box[1]], [box[2], box[3]]], layer=[layer, purpose]))

        # ports
        self.design.append(self.m34.pin(name="vdd", mn=[[left_vdd[0], top_vdd[1]], [right_vdd[-1], top_vdd[1]]],
                                        netname="vdd"))
        self.design.append(self.m23.pin(name="vbp", mn=[[left_vbp, self.gate_track(1)],
                                                        [left_vbp, self.gate_track(rows - 2)]], netname="vbp"))
        self.design.append(self.m12.pin(name="vss", mn=[[left_ring - 2, bottom_ring - 2], [left_ring - 2, top_ring + 2]],
                                        netname="vss"))

        # tracks that a block needs to wire the array
        self.tracks = dict(left_vbp=left_vbp, right_vbp=right_vbp, left_ptap=left_ring - 2, right_ptap=right_ring + 2,
                           bottom_ptap=bottom_ring - 2, top_ptap=top_ring + 2, bottom_vdd=bottom_vdd, top_vdd=top_vdd, left_vdd=left_vdd[0],
                           buses=buses, vbp_rows=[self.gate_track(row) for row in range(1, rows - 1)],
                           source_rows=[self.gate_track(row) + self.source_track for row in range(rows)],
                           straps=self.straps, bands=self.plate_rows,
                           risers=[self.column_track(column) + offset for column in range(1, columns - 1)
                                   for offset in self.riser_tracks])
        return self.design


def build(name, units, segments, rows, device, drains=None):
    return UnitArray(name, units, segments, rows, device, drains).build()


def main(argv=None):
    return write_cell("pisgrid.primitives.unit_array", build, argv, SIZES)


if __name__ == "__main__":
    sys.exit(main())
