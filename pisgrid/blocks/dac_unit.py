# dac_unit layout

import sys

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect

from pisgrid.export import export_gds
from pisgrid.primitives.guard_ring import add_guard_ring
from pisgrid.templates.geometry import Shapes
from pisgrid.templates.mos import mos_template
from pisgrid.tech import load_grids, load_templates

# device sizes in nm, drawn to match schematics/dac_unit.spice
# the four source segments of two fingers each sit in two rows
DEVICES = {
    "source": dict(kind="pmos", w=5000, l=2500, nf=4, dummies=1, straps=True),
    "cascode": dict(kind="pmos", w=8000, l=500, nf=8, straps=True),
    "switch_p": dict(kind="pmos", w=4000, l=130, nf=2, straps=True),
    "switch_n": dict(kind="pmos", w=4000, l=130, nf=2, straps=True),
    "inv1_p": dict(kind="pmos", w=1000, l=130, nf=1),
    "inv2_p": dict(kind="pmos", w=1000, l=130, nf=1),
    "inv1_n": dict(kind="nmos", w=500, l=130, nf=1, gate="top"),
    "inv2_n": dict(kind="nmos", w=500, l=130, nf=1, gate="top"),
}

SOURCE_ROWS = 2
RING = 300
ROW_GAP = 850
INPUT_OFFSET = 500


class UnitLayout:
    def __init__(self, devices=DEVICES):
        self.devices = devices
        self.design = Design(name="dac_unit", libname="pisgrid")
        self.templates = {kind: mos_template(kind) for kind in ("pmos", "nmos")}
        self.vias = load_templates()
        self.grids = load_grids(self.vias)
        self.placement = self.grids["placement"]
        self.pins = {}
        self.wires = Shapes()
        self.count = 0

    # placement

    def place(self, name, x, y, device=None):
        params = dict(self.devices[device or name])
        kind = params.pop("kind")
        template = self.templates[kind]
        instance = template.generate(name=name, params=params)
        instance.xy = self.placement[self.placement.mn(np.array([x, y]))]
        self.design.append(instance)
        local = template.pins(params=params)
        self.pins[name] = {pin: np.asarray(obj.xy) + np.array([x, y]) for pin, obj in local.items()}
        return self.pins[name]

    def length(self, name):
        params = dict(self.devices[name])
        template = self.templates[params.pop("kind")]
        return int(template.bbox(params=params)[1][0])

    # wiring

    def rect(self, layer, x0, y0, x1, y1):
        self.wires.add(layer, x0, y0, x1, y1)

    def via(self, lower, upper, x, y, pads="square"):
        self.count += 1
        low, high = pads.split("/") if "/" in pads else (pads, pads)
        instance = self.vias[f"via_{lower}_{upper}"].generate(name=f"via{self.count}",
                                                              params={"lower": low, "upper": high})
        instance.xy = np.array([int(x), int(y)])
        self.design.append(instance)

    def vertical(self, layer, x, y0, y1, width=200):
        self.rect(layer, x - width // 2, min(y0, y1) - 145, x + width // 2, max(y0, y1) + 145)

    def horizontal(self, layer, y, x0, x1, width=200):
        self.rect(layer, min(x0, x1) - 145, y - width // 2, max(x0, x1) + 145, y + width // 2)

    def label(self, net, layer, box):
        x0, y0, x1, y1 = (int(v) for v in box)
        self.design.append(Pin(xy=[[x0, y0], [x1, y1]], layer=[layer, "pin"], netname=net))


def centre(box):
    return (int(box[0][0] + box[1][0]) // 2, int(box[0][1] + box[1][1]) // 2)


def build(devices=DEVICES):
    unit = UnitLayout(devices)

    # rows inside the NWell, bottom to top
    src_len = unit.length("source")
    mid = src_len // 2
    y_inv = 650
    y_sw = y_inv + devices["inv1_p"]["w"] + ROW_GAP
    y_cas = y_sw + devices["switch_p"]["w"] + ROW_GAP
    y_src = [y_cas + devices["cascode"]["w"] + ROW_GAP]
    for _ in range(SOURCE_ROWS - 1):
        y_src.append(y_src[-1] + devices["source"]["w"] + ROW_GAP)
    swp_x = mid - 900 - unit.length("switch_p") // 2
    swn_x = mid + 900 - unit.length("switch_n") // 2
    sources = [unit.place(f"source{row}", 0, y, "source") for row, y in enumerate(y_src)]
    src = sources[-1]
    cas = unit.place("cascode", mid - unit.length("cascode") // 2, y_cas)
    swp = unit.place("switch_p", swp_x, y_sw)
    swn = unit.place("switch_n", swn_x, y_sw)
    inv1p = unit.place("inv1_p", swp_x, y_inv)
    inv2p = unit.place("inv2_p", swn_x, y_inv)
    inv1n = unit.place("inv1_n", swp_x, -1450)
    inv2n = unit.place("inv2_n", swn_x, -1450)

    # well, implant and rings
    shapes = Shapes()
    inner = (-400, 0, src_len + 400, y_src[-1] + devices["source"]["w"] + 650)
    ntap = add_guard_ring(shapes, "ntap", *inner, width=RING)
    shapes.add("NWell", ntap[0] - 240, ntap[1] - 240, ntap[2] + 240, ntap[3] + 240)
    shapes.add("pSD", inner[0] + 30, inner[1] + 30, inner[2] - 30, inner[3] - 30)
    outer = (ntap[0] - 540, -1850, ntap[2] + 540, ntap[3] + 540)
    ptap = add_guard_ring(shapes, "ptap", *outer, width=RING)
    for layer, purpose, box in shapes.rects:
        unit.wires.add(layer, *box, purpose=purpose)
    ring_y = -RING // 2

    # vdd from the source straps to the ring sides
    for row in sources:
        y = centre(row["S"])[1]
        unit.horizontal("Metal2", y, inner[0] - RING // 2, inner[2] + RING // 2)
        unit.via("Metal1", "Metal2", inner[0] - RING // 2, y, "square/h")
        unit.via("Metal1", "Metal2", inner[2] + RING // 2, y, "square/h")

    # nsrc and ncas trunks on Metal3
    trunks = ((src["D"], cas["S"], mid - 1190, [row["D"] for row in sources]),
              (cas["D"], swp["S"], mid, [cas["D"], swp["S"]]))
    for upper, lower, x, taps in trunks:
        unit.vertical("Metal3", x, centre(lower)[1], centre(upper)[1])
        for box in taps + [lower]:
            unit.via("Metal2", "Metal3", x, centre(box)[1], "h/v")
    unit.horizontal("Metal2", centre(swp["S"])[1], int(swp["S"][1][0]) - 145, int(swn["S"][0][0]) + 145)

    # vbp joins the gate straps of the source rows
    bars = [centre(row["G"])[1] for row in sources]
    unit.vertical("Metal3", mid + 1190, bars[0], bars[-1])
    for y in bars:
        unit.via("Metal1", "Metal2", mid + 1190, y, "h/square")
        unit.via("Metal2", "Metal3", mid + 1190, y, "square/v")
        unit.rect("Metal2", mid + 1190 - 200, y - 200, mid + 1190 + 200, y + 200)

    # drivers
    inputs, outputs = [], []
    for p, n, switch in ((inv1p, inv1n, swp), (inv2p, inv2n, swn)):
        source_x, drain_x = centre(p["S0"])[0], centre(p["D1"])[0]
        input_x = source_x - INPUT_OFFSET

        # sources to the rings
        unit.via("Metal1", "Metal2", source_x, centre(p["S0"])[1], "v")
        unit.vertical("Metal2", source_x, centre(p["S0"])[1], ring_y)
        unit.via("Metal1", "Metal2", source_x, ring_y, "square/v")
        n_y = centre(n["S0"])[1]
        unit.via("Metal1", "Metal2", source_x, n_y, "v")
        unit.vertical("Metal2", source_x, n_y, outer[1] - RING // 2)
        unit.via("Metal1", "Metal2", source_x, outer[1] - RING // 2, "square/v")

        # output up to the switch gate
        gate_y = centre(switch["G"])[1]
        for box in (p["D1"], n["D1"]):
            unit.via("Metal1", "Metal2", drain_x, centre(box)[1], "v")
        unit.via("Metal1", "Metal2", drain_x, gate_y, "h/v")
        unit.vertical("Metal2", drain_x, centre(n["D1"])[1], gate_y)

        # input from both gate straps
        for box in (p["G"], n["G"]):
            y = centre(box)[1]
            unit.rect("Metal1", input_x - 145, int(box[0][1]), int(box[0][0]) + 5, int(box[1][1]))
            unit.via("Metal1", "Metal2", input_x, y, "h/v")
        unit.vertical("Metal2", input_x, centre(p["G"])[1], centre(n["G"])[1])
        inputs.append(input_x)
        outputs.append(drain_x)

    # selb from the first driver into the second
    unit.horizontal("Metal2", ring_y, outputs[0], inputs[1])

    # port labels
    unit.label("vdd", "Metal1", (ntap[0], inner[3], ntap[2], ntap[3]))
    unit.label("vss", "Metal1", (ptap[0], ptap[1], ptap[2], outer[1]))
    unit.label("vbp", "Metal1", (src["G"][0][0], src["G"][0][1], src["G"][1][0], src["G"][1][1]))
    unit.label("vbc", "Metal1", (cas["G"][0][0], cas["G"][0][1], cas["G"][1][0], cas["G"][1][1]))
    unit.label("outp", "Metal2", (swp["D"][0][0], swp["D"][0][1], swp["D"][1][0], swp["D"][1][1]))
    unit.label("outn", "Metal2", (swn["D"][0][0], swn["D"][0][1], swn["D"][1][0], swn["D"][1][1]))
    sel_x = inputs[0]
    sel_y = (centre(inv1p["G"])[1] + centre(inv1n["G"])[1]) // 2
    unit.label("sel", "Metal2", (sel_x - 100, sel_y - 100, sel_x + 100, sel_y + 100))

    # drawn wiring as one group of rectangles
    for index, (layer, purpose, (x0, y0, x1, y1)) in enumerate(unit.wires.rects):
        unit.design.append(Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, purpose], name=f"w{index}"))
    return unit.design


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m pisgrid.blocks.dac_unit OUT.gds", file=sys.stderr)
        return 2
    design = build()
    export_gds(design, argv[0])
    print(f"wrote dac_unit to {argv[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
