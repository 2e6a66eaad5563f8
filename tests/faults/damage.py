# Damage of a built GDS for the layout faults
#
# Deliberate test damage: the scripts that import this module break a copy of a built layout
# on purpose, so that the layout check must fail on it. They are never run on the product.

import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)


def open_layout(argv):
    if len(argv) != 2:
        sys.exit(f"usage: {argv[0]} LAYOUT.gds")
    layout = db.Layout()
    layout.read(argv[1])
    tops = list(layout.top_cells())
    if len(tops) != 1:
        sys.exit(f"{argv[1]}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def region(layout, top, layer):
    return db.Region(top.shapes(layout.layer(*layer))).merged()


def delete_inside(layout, top, layer, area):
    """Delete the shapes of a layer that lie wholly inside an area, and return how many."""
    shapes = top.shapes(layout.layer(*layer))
    doomed = [shape for shape in shapes.each()
              if not shape.is_text() and (db.Region(shape.polygon) - area).is_empty()]
    for shape in doomed:
        shapes.erase(shape)
    return len(doomed)


def delete_ring(layout, top, ring, what):
    """Delete a tap ring's diffusion and contacts, then report what went."""
    if ring.is_empty():
        sys.exit(f"no {what} found to delete")
    activ = delete_inside(layout, top, ACTIV, ring)
    cont = delete_inside(layout, top, CONT, ring)
    print(f"deleted the {what}: {activ} Activ and {cont} Cont shapes")


def save(layout, argv):
    layout.write(argv[1])
    print(f"wrote {argv[1]}")
