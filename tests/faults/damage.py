# Damage of a built GDS for the layout faults
#
# Deliberate test damage: the scripts that import this module break a copy of a built layout
# on purpose, so that the layout check must fail on it. They are never run on the product.

import sys
from dataclasses import dataclass

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)


@dataclass
class Array:
    ring: db.Region
    hole: db.Region
    well: db.Region
    segments: list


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


def closed_rings(taps):
    """Yield (ring, hole) regions of every tap polygon that closes on itself."""
    for polygon in taps.each():
        for n in range(polygon.holes()):
            yield db.Region(polygon), db.Region(db.Polygon(list(polygon.each_point_hole(n))))


def find_array(layout, top):
    """Return the array: the closed ntap ring that encloses the most PMOS segments, and its NWell."""
    activ = region(layout, top, ACTIV)
    gates = activ & region(layout, top, GATPOLY)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)

    # PMOS segments and ntap taps
    pmos = activ.interacting(gates).inside(psd).inside(nwell)
    ntap = activ.not_interacting(gates).inside(nwell).not_overlapping(psd)

    # pick the ring with the most segments, the innermost on a tie
    best = None
    for ring, hole in closed_rings(ntap):
        inside = pmos.inside(hole)
        key = (inside.count(), -hole.area())
        if inside.count() and (best is None or key > best[0]):
            best = (key, ring, hole, inside)
    if best is None:
        sys.exit("no closed ntap ring around PMOS segments found")
    _, ring, hole, inside = best
    well = nwell.interacting(ring)
    print(f"found the array: {inside.count()} PMOS segments inside the ntap ring at "
          f"{ring.bbox()} dbu")
    return Array(ring, hole, well, [polygon.bbox() for polygon in inside.each()])


def ptap_ring(layout, top, array):
    """Return the innermost closed ptap ring that encloses the array's NWell."""
    activ = region(layout, top, ACTIV)
    gates = activ & region(layout, top, GATPOLY)
    ptap = (activ.not_interacting(gates).inside(region(layout, top, PSD))
            .not_overlapping(region(layout, top, NWELL)))
    enclosing = [(hole.area(), ring) for ring, hole in closed_rings(ptap) if (array.well - hole).is_empty()]
    if not enclosing:
        return db.Region()
    return min(enclosing, key=lambda found: found[0])[1]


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
