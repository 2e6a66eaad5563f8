# Shape lists shared by the templates

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from pisgrid.tech import RESOLUTION_NM, RULES, WIDTH, load_grids, load_templates, on_grid, snap


class Shapes:
    def __init__(self):
        self.rects = []
        self.pins = {}

    def add(self, layer, x0, y0, x1, y1, purpose="drawing"):
        box = (int(min(x0, x1)), int(min(y0, y1)), int(max(x0, x1)), int(max(y0, y1)))
        for value in box:
            if not on_grid(value):
                raise ValueError(f"{layer} corner {value} nm is off the 5 nm grid")
        if box[2] <= box[0] or box[3] <= box[1]:
            raise ValueError(f"empty {layer} shape {box}")
        self.rects.append((layer, purpose, box))
        return box

    def pin(self, name, layer, box, netname=None):
        self.pins[name] = (layer, tuple(int(v) for v in box), netname or name)

    def bbox(self, exclude=("NWell", "pSD", "nSD")):
        boxes = [box for layer, _, box in self.rects if layer not in exclude]
        if not boxes:
            return np.array([[0, 0], [0, 0]])
        boxes = np.array(boxes)
        return np.array([[boxes[:, 0].min(), boxes[:, 1].min()], [boxes[:, 2].max(), boxes[:, 3].max()]])

    def mirrored_y(self, axis2):
        # mirror about y = axis2 / 2 so that every corner stays on the grid
        other = Shapes()
        for layer, purpose, (x0, y0, x1, y1) in self.rects:
            other.rects.append((layer, purpose, (x0, axis2 - y1, x1, axis2 - y0)))
        for name, (layer, (x0, y0, x1, y1), net) in self.pins.items():
            other.pins[name] = (layer, (x0, axis2 - y1, x1, axis2 - y0), net)
        return other

    def elements(self):
        result = {}
        for index, (layer, purpose, (x0, y0, x1, y1)) in enumerate(self.rects):
            result[f"r{index}"] = Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, purpose])
        return result

    def pin_objects(self):
        return {name: Pin(xy=[[box[0], box[1]], [box[2], box[3]]], layer=[layer, "pin"], netname=net)
                for name, (layer, box, net) in self.pins.items()}


def shapes_template(name, build):
    """laygo2 template whose shapes come from build(params) -> Shapes."""

    def bbox(params):
        return build(params or {}).bbox()

    def pins(params):
        return build(params or {}).pin_objects()

    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        shapes = build(params or {})
        return VirtualInstance(name=name, libname="pisgrid", cellname=name or "shapes", xy=np.array([0, 0]),
                               native_elements=shapes.elements(), shape=shape, pitch=pitch,
                               transform=transform, unit_size=np.array([0, 0]),
                               pins=shapes.pin_objects(), params=params)

    return UserDefinedTemplate(name=name, bbox_func=bbox, pins_func=pins, generate_func=generate)


def array_size(lower, box):
    """Return the rows and columns of the largest via array above lower that fits in box (x0, y0, x1, y1)."""
    size, space = (RULES["via1_size"], RULES["via1_space"]) if lower == "Metal1" else (RULES["via_size"], RULES["via_space"])

    # keep a grid step more than the enclosure where the centre has to snap to the grid
    x0, y0, x1, y1 = box
    margin = [2 * RULES["mx_enc_via"] + (0 if (low + high) % (2 * RESOLUTION_NM) == 0 else 2 * RESOLUTION_NM)
              for low, high in ((x0, x1), (y0, y1))]
    rows = (y1 - y0 - margin[1] + space) // (size + space)
    cols = (x1 - x0 - margin[0] + space) // (size + space)
    if cols > 3:
        cols = (x1 - x0 - margin[0] + RULES["via_space_array"]) // (size + RULES["via_space_array"])
    return rows, cols


class GridWiring:
    """Wires, vias and coordinates on the routing grids of a generator's design."""

    def start(self, name):
        """Open the design of cell name with the placement grid and the routing grids up to Metal4."""
        self.design = Design(name=name, libname="pisgrid")
        self.vias = load_templates()
        grids = load_grids(self.vias)
        self.placement = grids["placement"]
        self.m12 = grids["route_metal1_metal2"]
        self.m23 = grids["route_metal2_metal3"]
        self.m34 = grids["route_metal3_metal4"]

    def wire(self, grid, start, stop):
        self.design.append(grid.route(mn=[list(start), list(stop)]))

    def via(self, grid, m, n, lower, upper):
        self.design.append(grid.via(mn=[m, n], params={"lower": lower, "upper": upper}))

    def rect(self, layer, x0, y0, x1, y1):
        self.design.append(Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, "drawing"]))

    def via_array(self, lower, upper, box, lower_dir="h", upper_dir="v"):
        """Fill the box (x0, y0, x1, y1) in nm with as many cuts between lower and upper as the rules allow."""
        x0, y0, x1, y1 = box
        rows, cols = array_size(lower, box)
        if rows < 1 or cols < 1:
            raise ValueError(f"no {lower} to {upper} cut fits in {box}")
        instance = self.vias[f"via_{lower}_{upper}"].generate(
            params={"rows": rows, "cols": cols, "lower": lower_dir, "upper": upper_dir})
        centre = np.array([snap((x0 + x1) / 2), snap((y0 + y1) / 2)])
        self.design.place(instance, grid=self.placement, mn=self.placement.mn(centre))

    def track_span(self, m0, m1):
        """Return the x extent in nm of a Metal3 strap that covers the vertical tracks m0 to m1."""
        half = WIDTH["Metal3"] // 2
        return self.xy(m0, 0)[0] - half, self.xy(m1, 0)[0] + half

    def xy(self, m, n):
        return [int(value) for value in self.m23.abs2phy[m, n]]

    def stack(self, m, n, lower="h"):
        """Via1 and Via2 on one point, with a Metal2 stub long enough for the minimum area."""
        self.via(self.m12, m, n, lower, "h")
        self.via(self.m23, m, n, "h", "v")
        self.wire(self.m23, (m - 1, n), (m + 1, n))

    def riser(self, m, n0, n1, taps):
        """Metal3 riser on track m from row n0 to n1 with a Via2 onto each Metal2 row in taps."""
        self.wire(self.m23, (m, n0), (m, n1))
        for n in taps:
            self.via(self.m23, m, n, "h", "v")
