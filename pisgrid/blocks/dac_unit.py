# dac_unit layout

import math
import sys

import numpy as np
from laygo2.object.physical import Rect

from pisgrid.export import write_cell
from pisgrid.primitives.guard_ring import add_guard_ring
from pisgrid.templates.mos import DevicePlacement, build_mos
from pisgrid.templates.tap import TAP_WIDTH
from pisgrid.tech import PITCH, RULES

TRACK = PITCH["Metal2"]

# device sizes in nm, as in the schematic
SOURCE = dict(kind="pmos", w=5000, l=2500, nf=4, dummies=1, straps=True, track=TRACK)
CASCODE = dict(kind="pmos", w=8000, l=500, nf=8, straps=True, track=TRACK)
SWITCH = dict(kind="pmos", w=4000, l=130, nf=2, straps=True, track=TRACK)
DRIVER = {
    "XI0": (1000, 500),
    "XI1": (1000, 500),
    "XI2": (1000, 500),
    "XT": (1000, 500),
    "XI3": (1000, 500),
}
DRIVER_L = 130
SOURCE_ROWS = 2

# inner and outer track of the first and second stage, counted outward from the centre line.
# Each stage takes its input on the inner stripe and gives its output on the outer one, and risers
# of different nets stay two tracks apart, because coupling from seli onto selx delays the selb path.
STAGES = ((4, 5), (8, 9))

# left track of each driver column, whose two stripes sit on that track and the next
COLUMNS = {"XI0": -1, "XI1": -STAGES[0][1], "XI2": -STAGES[1][1], "XT": STAGES[0][0], "XI3": STAGES[1][0]}

# driver rows in tracks from the gate row of the driver PMOS
ROWS = dict(switch_gate=2, vss=1, pmos_gate=0, pmos_drain=-2, seli=-3, ntap=-5,
            nmos_gate=-7, nmos_access=-8, nmos_drain=-9, ptap=-11)

# spacing of shapes in rows stacked on the centre line
SPACING = {
    ("GatPoly", "GatPoly"): RULES["gate_space"],
    ("Metal1", "Metal1"): RULES["m1_space"],
    ("Activ", "Activ"): RULES["activ_space"],
    ("GatPoly", "Activ"): RULES["gate_to_activ"],
    ("Activ", "GatPoly"): RULES["gate_to_activ"],
    ("Metal2", "Metal2"): RULES["mx_space"],
}

# tracks of the nsrc risers on each side of the centre line
NSRC_TRACK = 3


def device(kind, w, l=DRIVER_L, **extra):
    return dict(kind=kind, w=w, l=l, nf=1, gate="top", **extra)


class UnitLayout(DevicePlacement):
    """Unit cell with the selb path and the seld path mirrored about the centre line at track 0."""

    def __init__(self, name="dac_unit", source_rows=SOURCE_ROWS):
        self.name = name
        self.source_rows = source_rows
        self.start(name)

    # templates in track units

    def extent(self, params, layers):
        """Lowest and highest y of the given layers, relative to the gate strap centre."""
        boxes = [box for layer, _, box in build_mos(params).rects if layer in layers]
        gate_y = self.pin_centre(params, "G")[1]
        return min(box[1] for box in boxes) - gate_y, max(box[3] for box in boxes) - gate_y

    def centred(self, params):
        gate = self.pin_centre(params, "G")
        shapes = {}
        for layer, _, box in build_mos(params).rects:
            shapes.setdefault(layer, []).append((box[0] - gate[0], box[1] - gate[1], box[2] - gate[0], box[3] - gate[1]))
        return shapes

    def gate_reach(self, params):
        """Last track each side of the centre that can take a Via1 on the gate strap."""
        template, rest = self.split(params)
        box = np.asarray(template.pins(params=rest)["G"].xy)
        half = int(box[1][0] - box[0][0]) // 2
        return (half - RULES["via1_size"] // 2 - RULES["m1_endcap_via1"]) // TRACK

    def side_reach(self, params, x):
        """Track of an ntap ring side clear of the implant of a device centred at x."""
        implant = max(box[2] for layer, _, box in build_mos(params).rects if layer in ("pSD", "Activ"))
        right = x + implant - self.pin_centre(params, "G")[0] + RULES["psd_to_nactiv_nwell"]
        return math.ceil((right + TAP_WIDTH // 2) / TRACK)

    def row_devices(self, switch):
        """PMOS of every row with the x of its gate centre on the right of the centre line."""
        rows = [(CASCODE, 0), (SWITCH, self.xy(switch, 0)[0])]
        if self.source_rows:
            rows.append((SOURCE, 0))
        rows += [(device("pmos", wp), self.column_x(column)) for column, (wp, _) in DRIVER.items()]
        return rows

    def row_pitch(self, lower, upper):
        """Fewest tracks between the gate rows of two centred devices, shape by shape."""
        below, above = self.centred(lower), self.centred(upper)
        need = 0
        for (low, high), space in SPACING.items():
            for a in below.get(low, ()):
                for b in above.get(high, ()):
                    if b[0] - a[2] < space and a[0] - b[2] < space:
                        need = max(need, a[3] - b[1] + space)
        return math.ceil(need / TRACK)

    # placement and wiring on the grids

    def column_x(self, column):
        return self.xy(COLUMNS[column], 0)[0] + TRACK // 2

    def jog(self, stripe, riser, n):
        """Via1 on a stripe, a Metal2 stub outward past the riser, and Via2 onto the riser."""
        self.via(self.m12, stripe, n, "v", "h")
        self.via(self.m23, riser, n, "h", "v")
        self.wire(self.m23, (stripe, n), (2 * riser - stripe, n))

    # the cell

    def build(self):
        pmos_gate = -ROWS["ptap"]
        row = {name: pmos_gate + offset for name, offset in ROWS.items()}

        # rows above the driver
        switch_row = row["switch_gate"]
        cascode_row = switch_row + self.row_pitch(SWITCH, CASCODE)
        source_rows = []
        if self.source_rows:
            source_rows.append(cascode_row + self.row_pitch(CASCODE, SOURCE))
        for _ in range(self.source_rows - 1):
            source_rows.append(source_rows[-1] + self.row_pitch(SOURCE, SOURCE))
        switch_straps = self.strap_tracks(SWITCH)
        cascode_straps = self.strap_tracks(CASCODE)
        source_straps = self.strap_tracks(SOURCE)

        # ring tracks clear of the top row's poly, Metal1 and implant, and of the widest row's implant
        half = TAP_WIDTH // 2
        top_device, top_row = (SOURCE, source_rows[-1]) if source_rows else (CASCODE, cascode_row)
        poly_top = self.extent(top_device, ("Activ", "GatPoly", "Metal1"))[1] + RULES["m1_space"]
        implant_top = self.extent(top_device, ("pSD",))[1] + RULES["psd_to_nactiv_nwell"]
        ntap_top = top_row + math.ceil((max(poly_top, implant_top) + half) / TRACK)
        switch = STAGES[1][1] + 1
        ntap_side = max(self.side_reach(params, x) for params, x in self.row_devices(switch))
        if not source_rows:
            # the d line above the cascode and its two risers sit inside the ring
            d_row = ntap_top
            ntap_top += 2
        ptap_side, ptap_top = ntap_side + 2, ntap_top + 2

        # current source, cascode and switch pair on the centre line
        for index, n in enumerate(source_rows):
            self.place(f"XS{index}", SOURCE, 0, n)
        self.place("XC", CASCODE, 0, cascode_row)
        self.place("XP", SWITCH, self.xy(-switch, 0)[0], switch_row)
        self.place("XN", SWITCH, self.xy(switch, 0)[0], switch_row)

        # driver columns, PMOS above the ntap ring and NMOS below it
        for column, (wp, wn) in DRIVER.items():
            self.place(f"{column}P", device("pmos", wp), self.column_x(column), row["pmos_gate"])
            self.place(f"{column}N", device("nmos", wn), self.column_x(column), row["nmos_gate"])

        # vdd: source straps to both sides of the ntap ring
        for n in source_rows:
            strap = n + source_straps["S"]
            self.wire(self.m23, (-ntap_side, strap), (ntap_side, strap))
            for m in (-ntap_side, ntap_side):
                self.via(self.m12, m, strap, "v", "h")

        # vbp: gate line of each source row, joined by a riser at each end
        reach = self.gate_reach(SOURCE)
        vbp = reach - 1
        for n in source_rows:
            self.wire(self.m23, (-reach, n), (reach, n))
        for m in (-vbp, vbp) if source_rows else ():
            for n in source_rows:
                self.via(self.m12, m, n, "h", "h")
            self.riser(m, source_rows[0], source_rows[-1], source_rows)

        # nsrc: cascode source strap up to the drain straps of both rows, or to the d line of a slice
        drains = [n + source_straps["D"] for n in source_rows]
        cascode_source = cascode_row + cascode_straps["S"]
        if not source_rows:
            drains = [d_row]
            self.wire(self.m23, (-NSRC_TRACK - 1, d_row), (NSRC_TRACK + 1, d_row))
        for m in (-NSRC_TRACK, NSRC_TRACK):
            self.riser(m, cascode_source, drains[-1], [cascode_source] + drains)

        # vbc: gate line over the cascode gate strap
        reach = self.gate_reach(CASCODE)
        self.wire(self.m23, (-reach, cascode_row), (reach, cascode_row))
        for m in (-reach + 1, 0, reach - 1):
            self.via(self.m12, m, cascode_row, "h", "h")

        # ncas: one riser on the centre line into a line across both switch sources
        switch_source = switch_row + switch_straps["S"]
        cascode_drain = cascode_row + cascode_straps["D"]
        self.wire(self.m23, (-switch, switch_source), (switch, switch_source))
        self.riser(0, switch_source, cascode_drain, [switch_source, cascode_drain])

        # outputs: switch drain straps lengthened for their labels
        switch_drain = switch_row + switch_straps["D"]
        for m in (-switch, switch):
            self.wire(self.m23, (m - 1, switch_drain), (m + 1, switch_drain))

        # input inverter: seli out on the centre line, sel in on the track beside it
        source, drain = COLUMNS["XI0"], COLUMNS["XI0"] + 1
        sel = drain + 1
        # the narrower PMOS ends a track higher, so its source run reaches further up
        self.supply(source, row, "pmos_drain")
        for n in (row["pmos_gate"], row["nmos_gate"]):
            self.via(self.m12, drain, n, "h", "h")
            self.wire(self.m23, (drain - 1, n), (sel, n))
        self.riser(sel, row["pmos_gate"], row["nmos_gate"], [row["pmos_gate"], row["nmos_gate"]])
        for n in (row["pmos_drain"], row["nmos_drain"]):
            self.stack(drain, n, "v")
        self.riser(drain, row["pmos_drain"], row["nmos_drain"], [row["seli"]])

        # seli line, the same length to both paths
        first = STAGES[0][0]
        self.wire(self.m23, (-first, row["seli"]), (first, row["seli"]))

        # both select paths, the seld path drawn as the mirror image of the selb path
        for side in (-1, 1):
            self.select_path(side, row)

        # vss line under the switches, for the pass gate's PMOS gate
        self.wire(self.m23, (-ptap_side, row["vss"]), (ptap_side, row["vss"]))
        for m in (-ptap_side, ptap_side):
            self.via(self.m12, m, row["vss"], "v", "h")

        # rings, well and implant
        x0, y0 = self.xy(-ntap_side, row["ntap"])
        x1, y1 = self.xy(ntap_side, ntap_top)
        ntap = add_guard_ring(self.shapes, "ntap", x0 + half, y0 + half, x1 - half, y1 - half)
        grow = RULES["nwell_enc_ntap"]
        self.shapes.add("NWell", ntap[0] - grow, ntap[1] - grow, ntap[2] + grow, ntap[3] + grow)
        inset = RULES["psd_to_nactiv_nwell"]
        self.shapes.add("pSD", x0 + half + inset, y0 + half + inset, x1 - half - inset, y1 - half - inset)
        px0, py0 = self.xy(-ptap_side, row["ptap"])
        px1, py1 = self.xy(ptap_side, ptap_top)
        add_guard_ring(self.shapes, "ptap", px0 + half, py0 + half, px1 - half, py1 - half)
        for layer, purpose, box in self.shapes.rects:
            self.design.append(Rect(xy=[[box[0], box[1]], [box[2], box[3]]], layer=[layer, purpose]))

        # ports
        pins = {
            "vdd": (self.m12, [[-ntap_side, row["ntap"]], [-ntap_side, ntap_top]]),
            "vss": (self.m12, [[-ptap_side, row["ptap"]], [-ptap_side, ptap_top]]),
            "vbc": (self.m23, [[-reach, cascode_row], [reach, cascode_row]]),
            "sel": (self.m23, [[sel, row["nmos_gate"]], [sel, row["pmos_gate"]]]),
            "outp": (self.m23, [[-switch - 1, switch_drain], [-switch + 1, switch_drain]]),
            "outn": (self.m23, [[switch - 1, switch_drain], [switch + 1, switch_drain]]),
        }
        if source_rows:
            pins["vbp"] = (self.m23, [[-vbp, source_rows[0]], [-vbp, source_rows[-1]]])
        else:
            pins["d"] = (self.m23, [[-NSRC_TRACK - 1, d_row], [NSRC_TRACK + 1, d_row]])
        for name, (grid, mn) in pins.items():
            self.design.append(grid.pin(name=name, mn=mn, netname=name))

        # tracks that a block needs to wire the cell
        self.ports = {name: (grid.name, [tuple(point) for point in mn]) for name, (grid, mn) in pins.items()}
        self.rows = dict(row, cascode=cascode_row, switch_drain=switch_drain, ntap_top=ntap_top, ptap_top=ptap_top)
        self.sides = dict(ntap=ntap_side, ptap=ptap_side, switch=switch)
        return self.design

    def supply(self, m, row, reach="seli"):
        """Run the source stripes on track m down to the ntap ring and the ptap ring.

        The runs overlap the stripes only near their ends, to keep them short beside the drain vias.
        """
        self.wire(self.m12, (m, row["ntap"]), (m, row[reach]))
        self.wire(self.m12, (m, row["ptap"]), (m, row["nmos_drain"]))

    def select_path(self, side, row):
        (first_in, first_out), (second_in, second_out) = [(side * inner, side * outer) for inner, outer in STAGES]
        selx, switch = first_out + side, second_out + side
        gates = (row["pmos_gate"], row["nmos_gate"])
        drains = (row["pmos_drain"], row["nmos_drain"])

        # selx or sely: one riser between the stages, from the first stage drains to the second stage gates
        for n in drains:
            self.jog(first_out, selx, n)
        for n in gates:
            self.via(self.m12, second_in, n, "h", "h")
            self.via(self.m23, selx, n, "h", "v")
            self.wire(self.m23, (second_in, n), (selx, n))
        self.riser(selx, row["pmos_gate"], row["nmos_drain"], [])

        # selb or seld: second stage drains to the switch gate
        self.supply(second_in, row)
        for n in drains:
            self.jog(second_out, switch, n)
        self.stack(switch, row["switch_gate"])
        self.riser(switch, row["switch_gate"], row["nmos_drain"], [])

        if side < 0:
            # inverter XI1: seli on both gates, sources to the rings
            self.supply(first_in, row)

            # gate stubs point to the centre, away from the selx riser
            for n in gates:
                self.via(self.m12, first_in, n, "h", "h")
                self.via(self.m23, first_in, n, "h", "v")
                self.wire(self.m23, (first_in, n), (first_in - 2 * side, n))
            self.riser(first_in, row["pmos_gate"], row["nmos_gate"], [row["seli"]])
            return

        # pass gate: seli on the inner stripes, the PMOS gate on vss and the NMOS gate on vdd
        self.via(self.m12, first_in, row["seli"], "v", "h")
        self.via(self.m12, first_in, row["nmos_access"], "h", "h")
        self.via(self.m23, first_in, row["nmos_access"], "h", "v")
        self.wire(self.m23, (first_in - 2, row["nmos_access"]), (first_in, row["nmos_access"]))
        self.riser(first_in, row["seli"], row["nmos_access"], [row["seli"]])
        self.wire(self.m12, (first_in, row["pmos_gate"]), (first_in, row["vss"]))
        self.via(self.m12, first_in, row["vss"], "v", "h")
        self.wire(self.m12, (first_in, row["nmos_gate"]), (first_in, row["ntap"]))


def build():
    return UnitLayout().build()


def main(argv=None):
    return write_cell("pisgrid.blocks.dac_unit", build, argv)


if __name__ == "__main__":
    sys.exit(main())
