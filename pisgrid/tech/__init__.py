# SG13G2 technology for laygo2

import os

import numpy as np
import laygo2.object.grid as lgrid
from laygo2.object.database import TemplateLibrary, GridLibrary
from laygo2.object.physical import Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

LAYERMAP_FILE = os.path.join(os.path.dirname(__file__), "sg13g2.layermap")

# database unit is 1 nm, manufacturing grid 5 nm
RESOLUTION_NM = 5

# layout rules in nm, from the SG13G2 Layout Rules (rev. 0.4), by rule name
RULES = {
    "activ_width": 150,           # Act.a
    "activ_space": 210,           # Act.b
    "activ_extension": 230,       # Act.c
    "gate_width": 130,            # Gat.a
    "gate_space": 180,            # Gat.b
    "gate_endcap": 180,           # Gat.c
    "gate_to_activ": 70,          # Gat.d
    "cont_size": 160,             # Cnt.a
    "cont_space": 180,            # Cnt.b
    "cont_space_array": 200,      # Cnt.b1
    "activ_enc_cont": 70,         # Cnt.c
    "poly_enc_cont": 70,          # Cnt.d
    "poly_cont_to_activ": 140,    # Cnt.e
    "cont_to_gate": 110,          # Cnt.f
    "psd_enc_cont": 90,           # Cnt.g2
    "psd_to_ncont": 90,           # Cnt.g1
    "m1_width": 160,              # M1.a
    "m1_space": 180,              # M1.b
    "m1_space_wide": 220,         # M1.e
    "m1_endcap_cont": 50,         # M1.c1
    "m1_area": 90000,             # M1.d, nm^2
    "via1_size": 190,             # V1.a
    "via1_space": 220,            # V1.b
    "m1_enc_via1": 10,            # V1.c
    "m1_endcap_via1": 50,         # V1.c1
    "mx_width": 200,              # Mn.a
    "mx_space": 210,              # Mn.b
    "mx_space_wide": 240,         # Mn.e
    "mx_enc_via": 5,              # Mn.c, Vn.c
    "mx_endcap_via": 50,          # Mn.c1, Vn.c1
    "mx_area": 144000,            # Mn.d, nm^2
    "via_size": 190,              # Vn.a
    "via_space": 220,             # Vn.b
    "via_space_array": 290,       # V1.b1 to V4.b1, one direction of an array over 3 x 3
    "nwell_width": 620,           # NW.a
    "nwell_enc_pactiv": 310,      # NW.c
    "nwell_to_nactiv": 310,       # NW.d
    "nwell_enc_ntap": 240,        # NW.e
    "nwell_to_ptap": 240,         # NW.f
    "psd_width": 310,             # pSD.a
    "psd_space": 310,             # pSD.b
    "psd_enc_pactiv_nwell": 180,  # pSD.c
    "psd_enc_pactiv": 30,         # pSD.c1
    "psd_to_nactiv": 180,         # pSD.d
    "psd_to_nactiv_nwell": 30,    # pSD.d1
    "psd_enc_pgate": 300,         # pSD.i
    "psd_to_ngate": 300,          # pSD.j
}

# metal stack used by pisgrid
METALS = ["Metal1", "Metal2", "Metal3", "Metal4"]
VIAS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3"}

# routing pitches in nm, width plus space rounded up to the grid
PITCH = {"Metal1": 420, "Metal2": 420, "Metal3": 420, "Metal4": 420}
WIDTH = {"Metal1": 210, "Metal2": 200, "Metal3": 200, "Metal4": 200}


def load_layermap(path=LAYERMAP_FILE):
    layers = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            tokens = text.split()
            if len(tokens) != 4:
                raise ValueError(f"{path}:{number}: expected 'layer purpose number datatype', got {text!r}")
            layers.setdefault(tokens[0], {})[tokens[1]] = (int(tokens[2]), int(tokens[3]))
    if not layers:
        raise ValueError(f"{path}: no layers")
    return layers


def snap(value):
    return int(RESOLUTION_NM * round(value / RESOLUTION_NM))


def snap_up(value):
    return int(RESOLUTION_NM * np.ceil(value / RESOLUTION_NM - 1e-9))


def on_grid(value):
    return int(value) % RESOLUTION_NM == 0


# via templates

def _pad(width, height, enclosure, endcap, wire, direction):
    # the endcap runs along the wire, the plain enclosure across it
    if direction == "h":
        ex, ey = endcap, enclosure
    elif direction == "v":
        ex, ey = enclosure, endcap
    elif direction == "square":
        ex = ey = endcap
    else:
        raise ValueError(f"via pad direction must be h, v or square, got {direction!r}")
    half_x = max(width // 2 + ex, wire // 2 if direction != "h" else 0)
    half_y = max(height // 2 + ey, wire // 2 if direction != "v" else 0)
    return snap_up(half_x), snap_up(half_y)


def _via_geometry(lower, upper, rows=1, cols=1, lower_dir="square", upper_dir="square"):
    cut = VIAS[(lower, upper)]
    size = RULES["via1_size"] if cut == "Via1" else RULES["via_size"]
    space = RULES["via1_space"] if cut == "Via1" else RULES["via_space"]
    # Arrays of more than three columns take the wider space between columns, so that arrays stacked
    # closely never read as one array over 3 x 3 at the narrow space.
    col_space = RULES["via_space_array"] if cols > 3 else space
    width = cols * size + (cols - 1) * col_space
    height = rows * size + (rows - 1) * space
    elements = {}
    for row in range(rows):
        for col in range(cols):
            x0 = -width // 2 + col * (size + col_space)
            y0 = -height // 2 + row * (size + space)
            elements[f"cut_{row}_{col}"] = Rect(xy=[[x0, y0], [x0 + size, y0 + size]], layer=[cut, "drawing"])
    for name, metal, direction in (("lower", lower, lower_dir), ("upper", upper, upper_dir)):
        if metal == "Metal1":
            enclosure, endcap = RULES["m1_enc_via1"], RULES["m1_endcap_via1"]
        else:
            enclosure, endcap = RULES["mx_enc_via"], RULES["mx_endcap_via"]
        half_x, half_y = _pad(width, height, enclosure, endcap, WIDTH[metal], direction)
        elements[name] = Rect(xy=[[-half_x, -half_y], [half_x, half_y]], layer=[metal, "drawing"])
    return elements


def via_template(lower, upper):
    def bbox(params):
        params = params or {}
        pad = _via_geometry(lower, upper, params.get("rows", 1), params.get("cols", 1),
                            params.get("lower", "square"), params.get("upper", "square"))["lower"]
        return np.array(pad.xy)

    def pins(params):
        return {}

    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        params = params or {}
        rows, cols = params.get("rows", 1), params.get("cols", 1)
        if rows < 1 or cols < 1:
            raise ValueError(f"via array needs at least one row and column, got {rows}x{cols}")
        return VirtualInstance(name=name, libname="pisgrid_tech", cellname=f"via_{lower}_{upper}",
                               xy=np.array([0, 0]), native_elements=_via_geometry(lower, upper, rows, cols, params.get("lower", "square"),
                                                             params.get("upper", "square")),
                               shape=shape, pitch=pitch, transform=transform, unit_size=np.array([0, 0]),
                               pins={}, params=params)

    return UserDefinedTemplate(name=f"via_{lower}_{upper}", bbox_func=bbox, pins_func=pins, generate_func=generate)


def load_templates():
    library = TemplateLibrary(name="pisgrid_tech")
    for lower, upper in VIAS:
        library.append(via_template(lower, upper))
    return library


# placement and routing grids

def _onedim(name, pitch):
    return lgrid.OneDimGrid(name=name, scope=[0, pitch], elements=[0])


def load_grids(templates=None):
    templates = templates or load_templates()
    library = GridLibrary(name="pisgrid_tech")
    library.append(lgrid.PlacementGrid(name="placement", vgrid=_onedim("placement_v", RESOLUTION_NM),
                                       hgrid=_onedim("placement_h", RESOLUTION_NM)))

    # vertical tracks on the lower metal, horizontal on the upper
    for lower, upper in VIAS:
        vertical, horizontal = (lower, upper) if METALS.index(lower) % 2 == 0 else (upper, lower)
        via = templates[f"via_{lower}_{upper}"]
        grid = lgrid.RoutingGrid(
            name=f"route_{lower}_{upper}".lower(),
            vgrid=_onedim("v", PITCH[vertical]), hgrid=_onedim("h", PITCH[horizontal]),
            vwidth=lgrid.CircularMapping([WIDTH[vertical]]), hwidth=lgrid.CircularMapping([WIDTH[horizontal]]),
            vextension=lgrid.CircularMapping([100]), hextension=lgrid.CircularMapping([100]),
            vlayer=lgrid.CircularMapping([[vertical, "drawing"]], dtype=object),
            hlayer=lgrid.CircularMapping([[horizontal, "drawing"]], dtype=object),
            pin_vlayer=lgrid.CircularMapping([[vertical, "pin"]], dtype=object),
            pin_hlayer=lgrid.CircularMapping([[horizontal, "pin"]], dtype=object),
            viamap=lgrid.CircularMappingArray(elements=np.array([[via]], dtype=object), dtype=object),
            primary_grid="vertical",
            xcolor=lgrid.CircularMapping(["not MPT"], dtype=object),
            ycolor=lgrid.CircularMapping(["not MPT"], dtype=object),
            vextension0=lgrid.CircularMapping([100]), hextension0=lgrid.CircularMapping([100]),
        )
        library.append(grid)
    return library
