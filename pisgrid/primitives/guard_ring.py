# Guard ring of ntap or ptap

from pisgrid.tech import RULES
from pisgrid.templates.geometry import Shapes, shapes_template
from pisgrid.templates.tap import TAP_KINDS, TAP_WIDTH, add_tap


def add_guard_ring(shapes, kind, x0, y0, x1, y1, width=TAP_WIDTH):
    """Draw a closed tap ring whose inner edge is the box (x0, y0, x1, y1)."""
    if kind not in TAP_KINDS:
        raise ValueError(f"guard ring kind must be one of {TAP_KINDS}, got {kind!r}")
    if x1 - x0 < TAP_WIDTH or y1 - y0 < TAP_WIDTH:
        raise ValueError(f"guard ring opening {x1 - x0} x {y1 - y0} nm is too small")
    if width < TAP_WIDTH:
        raise ValueError(f"guard ring width {width} nm is under {TAP_WIDTH} nm")
    ox0, oy0, ox1, oy1 = x0 - width, y0 - width, x1 + width, y1 + width

    # top and bottom run the full width, the sides fit between them
    add_tap(shapes, kind, ox0, oy0, ox1, y0, implants=False)
    add_tap(shapes, kind, ox0, y1, ox1, oy1, implants=False)
    gap = RULES["cont_space"]
    for left in (ox0, x1):
        add_tap(shapes, kind, left, y0, left + width, y1, contacts=False, implants=False)
        inner = Shapes()
        add_tap(inner, kind, left, y0 + gap - RULES["activ_enc_cont"], left + width,
                y1 - gap + RULES["activ_enc_cont"], implants=False)
        shapes.rects.extend(rect for rect in inner.rects if rect[0] == "Cont")

    # one implant ring, drawn as four boxes
    if kind == "ntap":
        grow = RULES["nwell_enc_ntap"]
        layer = "NWell"
    else:
        grow = RULES["psd_enc_pactiv"]
        layer = "pSD"
    shapes.add(layer, ox0 - grow, oy0 - grow, ox1 + grow, y0 + grow)
    shapes.add(layer, ox0 - grow, y1 - grow, ox1 + grow, oy1 + grow)
    shapes.add(layer, ox0 - grow, y0 + grow, x0 + grow, y1 - grow)
    shapes.add(layer, x1 - grow, y0 + grow, ox1 + grow, y1 - grow)
    return (ox0, oy0, ox1, oy1)


def build_guard_ring(params):
    box = params.get("box")
    if not box or len(box) != 4:
        raise ValueError(f"guard ring needs an inner box (x0, y0, x1, y1), got {box!r}")
    shapes = Shapes()
    outer = add_guard_ring(shapes, params.get("kind"), *box, width=params.get("width", TAP_WIDTH))
    shapes.pin("RING", "Metal1", (outer[0], outer[1], outer[2], box[1]), params.get("net", params.get("kind")))
    return shapes


def guard_ring_template(kind):
    if kind not in TAP_KINDS:
        raise ValueError(f"no guard ring template named {kind!r}")
    return shapes_template(f"{kind}_ring", lambda params: build_guard_ring({**params, "kind": kind}))
