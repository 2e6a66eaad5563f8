# ntap and ptap templates

from pisgrid.tech import RULES, snap
from pisgrid.templates.geometry import Shapes, shapes_template

TAP_KINDS = ("ntap", "ptap")
TAP_WIDTH = 300          # Cnt.a + 2 Cnt.c


def check_tap(kind, length):
    if kind not in TAP_KINDS:
        raise ValueError(f"tap kind must be one of {TAP_KINDS}, got {kind!r}")
    if not isinstance(length, int) or isinstance(length, bool) or length < TAP_WIDTH or length % 5:
        raise ValueError(f"tap length must be a whole number of 5 nm steps of at least {TAP_WIDTH} nm, got {length!r}")


def add_tap(shapes, kind, x0, y0, x1, y1, contacts=True, implants=True):
    """Draw one tap strip whose diffusion is the box (x0, y0, x1, y1)."""
    shapes.add("Activ", x0, y0, x1, y1)
    shapes.add("Metal1", x0, y0, x1, y1)
    if implants:
        add_implant(shapes, kind, x0, y0, x1, y1)
    if not contacts:
        return
    size, space = RULES["cont_size"], RULES["cont_space"]
    enclosure = RULES["activ_enc_cont"]
    horizontal = (x1 - x0) >= (y1 - y0)
    run = (x1 - x0) if horizontal else (y1 - y0)
    count = (run - 2 * enclosure + space) // (size + space)
    span = count * size + (count - 1) * space
    start = snap(((x0 if horizontal else y0) * 2 + run - span) / 2)
    for index in range(count):
        a = start + index * (size + space)
        if horizontal:
            cy = snap((y0 + y1) / 2 - size / 2)
            shapes.add("Cont", a, cy, a + size, cy + size)
        else:
            cx = snap((x0 + x1) / 2 - size / 2)
            shapes.add("Cont", cx, a, cx + size, a + size)


def add_implant(shapes, kind, x0, y0, x1, y1):
    if kind == "ntap":
        grow = RULES["nwell_enc_ntap"]
        shapes.add("NWell", x0 - grow, y0 - grow, x1 + grow, y1 + grow)
    else:
        grow = RULES["psd_enc_pactiv"]
        shapes.add("pSD", x0 - grow, y0 - grow, x1 + grow, y1 + grow)


def build_tap(params):
    kind, length = params.get("kind"), params.get("length")
    check_tap(kind, length)
    shapes = Shapes()
    add_tap(shapes, kind, 0, 0, length, TAP_WIDTH)
    shapes.pin("TAP", "Metal1", (0, 0, length, TAP_WIDTH), params.get("net", kind))
    return shapes


def tap_template(kind):
    if kind not in TAP_KINDS:
        raise ValueError(f"no tap template named {kind!r}")
    return shapes_template(kind, lambda params: build_tap({**params, "kind": kind}))
