# dac_bias layout

import sys

import numpy as np
from laygo2.object.physical import Rect

from pisgrid.export import write_cell
from pisgrid.primitives.guard_ring import add_guard_ring
from pisgrid.templates.mos import DevicePlacement
from pisgrid.templates.tap import TAP_WIDTH
from pisgrid.tech import PITCH, RULES

TRACK = PITCH["Metal2"]

# device sizes in nm, as in the schematic
SEGMENT = dict(kind="pmos", w=5000, l=2500, nf=2, straps=True, track=TRACK, plates=True)
CASCODE = dict(kind="pmos", w=8000, l=500, nf=8, straps=True, track=TRACK)
DIODE = dict(kind="pmos", w=11000, l=2000, nf=1)
SINK = dict(kind="nmos", w=2000, l=2000, nf=1, gate="top")

# segments from the bottom row up, left column first; XRS and XCS alternate,
# so both groups have their centroid at the centre of the block
PATTERN = (("XRS0", "XCS0"), ("XCS1", "XRS1"), ("XRS2", "XCS2"), ("XCS3", "XRS3"))

# vertical tracks
PTAP_SIDES = (0, 54)
NTAP_SIDES = (2, 52)
COLUMNS = (10, 25)          # the drain strap of a segment covers this track and the next
CASCODE_TRACK = 42          # centre of XRC
DIODE_TRACK = 34            # source stripe of XB and of XNB
XND_TRACK = 27              # source stripe of XND
IREF_TRACK = 33
VBC_TRACK = 40

# horizontal tracks
PTAP_ROWS = (0, 69)
NTAP_ROWS = (9, 67)
SEGMENT_ROWS = (11, 25, 39, 53)
DIODE_ROW = 11
CASCODE_ROW = 40
SINK_ROW = 7

# The cascode's nrs and iref lines cross the upper half of the third row, so that row takes source lines
# on single tracks in place of the upper plate.
LINE_ROW = 39
SEGMENT_LINES = dict(SEGMENT, plates=False, sources=(-4, -3, -2, -1, 2, 3, 4))

# vdd straps on Metal3 over the segments, first and last track, clear of the risers and of the tracks
# beside iref
STRAPS = ((3, 8), (13, 23), (28, 31))

# Metal3 risers of the two drain nets in each column, nrs on the inner side
RISERS = {"nrs": (COLUMNS[0] + 1, COLUMNS[1]), "nbn": (COLUMNS[0], COLUMNS[1] + 1)}

# Metal2 lines outside the segment straps
NRS_ROW = CASCODE_ROW + 10
IREF_ROW = CASCODE_ROW + 11
NBN_ROW = SINK_ROW


class BiasLayout(DevicePlacement):
    """Reference mirror and cascode bias of dac8, with every track number relative to the ptap ring corner."""

    def __init__(self):
        self.start("dac_bias")
        self.devices = {}
        self.origins = {}
        self.ports = {}
        self.extent = None

    # placement

    def place(self, name, params, x, n):
        """Place a device and keep its bounding box, from which the tests take the centroids."""
        origin = super().place(name, params, x, n)
        self.origins[name] = origin
        template, rest = self.split(params)
        box = np.asarray(template.bbox(params=rest)) + origin
        self.devices[name] = tuple(int(value) for value in box.flatten())

    def template_pin(self, params, name):
        """Return the box of a device's pin, relative to its origin."""
        template, rest = self.split(params)
        return np.asarray(template.pins(params=rest)[name].xy)

    def place_on_stripe(self, name, params, m, n):
        """Place a one-finger device with its source stripe on track m and its gate on row n."""
        offset = self.pin_centre(params, "G")[0] - self.pin_centre(params, "S0")[0]
        self.place(name, params, self.xy(m, 0)[0] + offset, n)

    def pin(self, name, grid, layer, start, stop):
        self.design.append(grid.pin(name=name, mn=[list(start), list(stop)], netname=name))
        (m0, n0), (m1, n1) = start, stop
        points = [(m, n) for m in range(min(m0, m1), max(m0, m1) + 1) for n in range(min(n0, n1), max(n0, n1) + 1)]
        self.ports[name] = (grid.name, layer, points)

    # the cell

    def build(self):
        segment = self.strap_tracks(SEGMENT_LINES)
        cascode = self.strap_tracks(CASCODE)
        if (CASCODE_ROW + cascode["S"], CASCODE_ROW + cascode["D"]) != (NRS_ROW, IREF_ROW):
            raise ValueError("the cascode straps are not on the nrs and iref rows")

        # segments in two columns of four. Each is centred half a track right of its column track,
        # which brings the right side of the ntap ring in by one track.
        drains = {"nrs": {}, "nbn": {}}
        for row, names in zip(SEGMENT_ROWS, PATTERN):
            for column, name in enumerate(names):
                params = SEGMENT_LINES if row == LINE_ROW else SEGMENT
                self.place(name, params, self.xy(COLUMNS[column], 0)[0] + TRACK // 2, row)
                net = "nrs" if name.startswith("XRS") else "nbn"
                drains[net].setdefault(column, []).append(row + segment["D"])

        # cascode above the cascode diode, sinks below the ntap ring
        self.place("XRC", CASCODE, self.xy(CASCODE_TRACK, 0)[0], CASCODE_ROW)
        self.place_on_stripe("XB", DIODE, DIODE_TRACK, DIODE_ROW)
        self.place_on_stripe("XND", SINK, XND_TRACK, SINK_ROW)
        self.place_on_stripe("XNB", SINK, DIODE_TRACK, SINK_ROW)
        # The drain stripes of XB, XND and XNB lie 140 nm left of the track they are taken on,
        # and the Via1 pad is drawn across both, so the stripe and pad form one Metal1 shape.
        drain_step = round((self.pin_centre(DIODE, "D1")[0] - self.pin_centre(DIODE, "S0")[0]) / TRACK)
        gate_step = round((self.pin_centre(DIODE, "G")[0] - self.pin_centre(DIODE, "S0")[0]) / TRACK)
        if DIODE_TRACK + drain_step != VBC_TRACK:
            raise ValueError("the drains of XB and XNB are not on the vbc track")

        # vdd: source lines of the line row, the first to both sides of the ntap ring and the others past
        # XB's source stripe
        first = LINE_ROW + segment["S"]
        self.wire(self.m23, (NTAP_SIDES[0], first), (NTAP_SIDES[1], first))
        for m in NTAP_SIDES:
            self.via(self.m12, m, first, "v", "h")
        self.source_lines = [first] + [first + offset for offset in SEGMENT_LINES["sources"]]
        for n in self.source_lines[1:]:
            self.wire(self.m23, (NTAP_SIDES[0], n), (DIODE_TRACK + 1, n))
            self.via(self.m12, NTAP_SIDES[0], n, "v", "h")

        # vdd: plates of the other rows from the ring past XB's source stripe, short of the vbc stub
        gate = int(self.pin_centre(SEGMENT, "G")[1])
        plates = [(int(box[0][1]) - gate, int(box[1][1]) - gate)
                  for box in (self.template_pin(SEGMENT, name) for name in ("S", "SU"))]
        left, right = self.track_span(NTAP_SIDES[0], DIODE_TRACK + 1)
        ring = self.track_span(NTAP_SIDES[0], NTAP_SIDES[0])
        self.plates = []
        for row in SEGMENT_ROWS:
            if row == LINE_ROW:
                continue
            y = self.xy(0, row)[1]
            for low, high in plates:
                self.rect("Metal2", left, y + low, right, y + high)
                self.plates.append((y + low, y + high))
                self.via_array("Metal1", "Metal2", (ring[0], y + low, ring[1], y + high), "v", "h")

        # vdd: XB's source stripe onto every plate that crosses it
        stripe = self.template_pin(DIODE, "S0") + self.origins["XB"]
        x0, x1 = self.track_span(DIODE_TRACK, DIODE_TRACK)
        for low, high in self.plates:
            low = max(low, int(stripe[0][1]) + RULES["m1_endcap_via1"])
            high = min(high, int(stripe[1][1]) - RULES["m1_endcap_via1"])
            if high - low >= RULES["via1_size"] + 2 * RULES["mx_enc_via"]:
                self.via_array("Metal1", "Metal2", (x0, low, x1, high), "v", "h")

        # vdd: Metal3 straps over the segments, on every plate and source line
        self.strap_rows = (min(low for low, _ in self.plates),
                           max([high for _, high in self.plates] + [self.xy(0, self.source_lines[-1])[1] + 100]))
        for m0, m1 in STRAPS:
            x0, x1 = self.track_span(m0, m1)
            self.rect("Metal3", x0, self.strap_rows[0], x1, self.strap_rows[1])
            for low, high in self.plates:
                self.via_array("Metal2", "Metal3", (x0, low, x1, high))
            for n in self.source_lines:
                y = self.xy(0, n)[1]
                self.via_array("Metal2", "Metal3", (x0, y - 100, x1, y + 100))

        # iref: gate line of every row to the riser, which also takes the cascode drain
        gate_vias = [column + offset for column in COLUMNS for offset in (-1, 2)]
        for row in SEGMENT_ROWS:
            self.wire(self.m23, (min(gate_vias), row), (IREF_TRACK, row))
            for m in gate_vias:
                self.via(self.m12, m, row, "h", "h")
        self.wire(self.m23, (IREF_TRACK, IREF_ROW), (CASCODE_TRACK, IREF_ROW))
        self.riser(IREF_TRACK, SEGMENT_ROWS[0], PTAP_ROWS[1], list(SEGMENT_ROWS) + [IREF_ROW])

        # nrs: reference drains up to a line into the cascode source strap
        self.wire(self.m23, (RISERS["nrs"][0], NRS_ROW), (CASCODE_TRACK, NRS_ROW))
        for column, m in enumerate(RISERS["nrs"]):
            rows = drains["nrs"][column] + [NRS_ROW]
            self.riser(m, min(rows), max(rows), rows)

        # nbn: copy drains down to the gates of both sinks and the drain of XND
        self.wire(self.m23, (RISERS["nbn"][0], NBN_ROW), (DIODE_TRACK + gate_step, NBN_ROW))
        for column, m in enumerate(RISERS["nbn"]):
            rows = drains["nbn"][column] + [NBN_ROW]
            self.riser(m, min(rows), max(rows), rows)
        for m in (XND_TRACK + gate_step, DIODE_TRACK + gate_step):
            self.via(self.m12, m, SINK_ROW, "h", "h")
        sink_drain = SINK_ROW - 2
        self.stack(XND_TRACK + drain_step, sink_drain, "v")
        self.riser(XND_TRACK + drain_step, sink_drain, NBN_ROW, [NBN_ROW])

        # vbc: one riser from the ptap ring through the drains of XNB and XB to the cascode gate line
        vbc_sink = SINK_ROW - 3
        vbc_diode = DIODE_ROW + 2
        self.stack(VBC_TRACK, vbc_sink, "v")
        self.stack(VBC_TRACK, vbc_diode, "v")
        self.via(self.m12, DIODE_TRACK + gate_step, DIODE_ROW, "h", "h")
        self.wire(self.m23, (DIODE_TRACK + gate_step, DIODE_ROW), (VBC_TRACK, DIODE_ROW))
        reach = CASCODE_TRACK - 7, CASCODE_TRACK + 7
        self.wire(self.m23, (reach[0], CASCODE_ROW), (reach[1], CASCODE_ROW))
        for m in range(reach[0] + 1, reach[1], 3):
            self.via(self.m12, m, CASCODE_ROW, "h", "h")
        self.riser(VBC_TRACK, PTAP_ROWS[0], CASCODE_ROW, [DIODE_ROW, CASCODE_ROW])

        # vss: sink sources down to the ptap ring
        for m in (XND_TRACK, DIODE_TRACK):
            self.wire(self.m12, (m, PTAP_ROWS[0]), (m, SINK_ROW - 5))

        # rings, well and implant
        half = TAP_WIDTH // 2
        x0, y0 = self.xy(NTAP_SIDES[0], NTAP_ROWS[0])
        x1, y1 = self.xy(NTAP_SIDES[1], NTAP_ROWS[1])
        ntap = add_guard_ring(self.shapes, "ntap", x0 + half, y0 + half, x1 - half, y1 - half)
        grow = RULES["nwell_enc_ntap"]
        self.shapes.add("NWell", ntap[0] - grow, ntap[1] - grow, ntap[2] + grow, ntap[3] + grow)
        inset = RULES["psd_to_nactiv_nwell"]
        self.shapes.add("pSD", x0 + half + inset, y0 + half + inset, x1 - half - inset, y1 - half - inset)
        px0, py0 = self.xy(PTAP_SIDES[0], PTAP_ROWS[0])
        px1, py1 = self.xy(PTAP_SIDES[1], PTAP_ROWS[1])
        add_guard_ring(self.shapes, "ptap", px0 + half, py0 + half, px1 - half, py1 - half)
        for layer, purpose, box in self.shapes.rects:
            self.design.append(Rect(xy=[[box[0], box[1]], [box[2], box[3]]], layer=[layer, purpose]))

        # ports: the rings, and iref and vbc where they leave the cell
        self.pin("vdd", self.m12, "Metal1", (NTAP_SIDES[0], NTAP_ROWS[0]), (NTAP_SIDES[0], NTAP_ROWS[1]))
        self.pin("vss", self.m12, "Metal1", (PTAP_SIDES[0], PTAP_ROWS[0]), (PTAP_SIDES[0], PTAP_ROWS[1]))
        self.pin("iref", self.m23, "Metal3", (IREF_TRACK, SEGMENT_ROWS[-1]), (IREF_TRACK, PTAP_ROWS[1]))
        self.pin("vbc", self.m23, "Metal3", (VBC_TRACK, PTAP_ROWS[0]), (VBC_TRACK, vbc_sink))

        # centre tracks of the ptap ring
        self.extent = (PTAP_SIDES[0], PTAP_ROWS[0], PTAP_SIDES[1], PTAP_ROWS[1])
        return self.design


def build():
    return BiasLayout().build()


def main(argv=None):
    return write_cell("pisgrid.blocks.dac_bias", build, argv)


if __name__ == "__main__":
    sys.exit(main())
