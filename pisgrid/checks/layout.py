# Layout check of a current-source array

import argparse
import math
import re
import sys
import time
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from pisgrid.spice import joined_lines
from pisgrid.spice import number as spice_number

# SG13G2 layer numbers, from the kit's KLayout layer properties (sg13g2.lyp)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]
LABEL_DATATYPES = (1, 2, 25)

DRAIN_LABEL = re.compile(r"d(\d+)$")
SUPPLY = "vdd"
GROUND = "vss"
SIDES = ("left", "right", "bottom", "top")


class LayoutError(Exception):
    """The check cannot decide."""


@dataclass
class Segment:
    polygon: db.Polygon
    box: db.Box
    gates: list
    gate_nets: set
    diffusion_nets: set
    unit: str | None = None

    def where(self, dbu):
        return f"({self.box.left * dbu:.3f}, {self.box.bottom * dbu:.3f}) um"


@dataclass
class Result:
    figures: dict
    reasons: list = field(default_factory=list)
    notes: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.reasons


# Geometry helpers

def read_layout(path, cell=None):
    """Return the layout of a GDS and its named cell, or its only top cell."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise LayoutError(f"{path}: empty file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot read as GDS ({str(error).splitlines()[0]})") from None
    if cell:
        if not layout.has_cell(cell):
            raise LayoutError(f"{path}: no cell {cell}")
        return layout, layout.cell(cell)
    tops = list(layout.top_cells())
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise LayoutError(f"{path}: cannot tell the top cell (top cells: {names}); give --cell")
    return layout, tops[0]


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def inner_point(polygon):
    """Return a point inside a polygon, for probing its net."""
    pieces = as_region(polygon).decompose_trapezoids_to_region()
    piece = max(pieces.each(), key=lambda part: part.area())
    box = piece.bbox()
    return box.center()


def holes_of(polygon):
    return [db.Region(db.Polygon(list(polygon.each_point_hole(n)))) for n in range(polygon.holes())]


def as_region(shape):
    if isinstance(shape, db.Region):
        return shape
    if isinstance(shape, db.Box):
        return db.Region(shape)
    return db.Region(db.Polygon(shape))


def covers(outer, inner):
    return (as_region(inner) - as_region(outer)).is_empty()


def moments(polygon):
    """Return (area, x moment, y moment) of a polygon in dbu, exactly."""
    def contour(points):
        area = Fraction(0)
        mx = Fraction(0)
        my = Fraction(0)
        for a, b in zip(points, points[1:] + points[:1]):
            cross = a.x * b.y - b.x * a.y
            area += cross
            mx += (a.x + b.x) * cross
            my += (a.y + b.y) * cross
        sign = -1 if area < 0 else 1
        return sign * area / 2, sign * mx / 6, sign * my / 6

    area, mx, my = contour(list(polygon.each_point_hull()))
    for n in range(polygon.holes()):
        hole = contour(list(polygon.each_point_hole(n)))
        area, mx, my = area - hole[0], mx - hole[1], my - hole[2]
    return area, mx, my


# Connectivity

class Nets:
    """Nets of the drawn conductors, with the labels that sit on them."""

    def __init__(self, layout, top):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.l2n.threads = 1

        def layer(spec, name):
            index = layout.find_layer(*spec)
            if index is None:
                index = layout.layer(*spec)
            return self.l2n.make_layer(index, name)

        activ = layer(ACTIV, "activ")
        self.poly = layer(GATPOLY, "poly")
        cont = layer(CONT, "cont")
        self.diffusion = activ - self.poly
        self.l2n.register(self.diffusion, "diffusion")
        metals = [layer(spec, f"metal{n}") for n, spec in enumerate(METALS)]
        vias = [layer(spec, f"via{n}") for n, spec in enumerate(VIAS)]

        # conductors and their joints
        for conductor in [self.diffusion, self.poly, cont] + metals + vias:
            self.l2n.connect(conductor)
        self.l2n.connect(self.diffusion, cont)
        self.l2n.connect(self.poly, cont)
        self.l2n.connect(cont, metals[0])
        for lower, via, upper in zip(metals, vias, metals[1:]):
            self.l2n.connect(lower, via)
            self.l2n.connect(via, upper)
        self.l2n.extract_netlist()

        # labels, probed at their anchors on the metal below them
        self.labels = {}
        self.missed = []
        for spec, metal in zip(METALS, metals):
            for datatype in LABEL_DATATYPES:
                index = layout.find_layer(spec[0], datatype)
                if index is None:
                    continue
                shapes = top.begin_shapes_rec(index)
                shapes.shape_flags = db.Shapes.STexts
                while not shapes.at_end():
                    text = shapes.shape().text.transformed(shapes.trans())
                    net = self.l2n.probe_net(metal, text.position())
                    if net is None:
                        self.missed.append(text.string)
                    else:
                        self.labels.setdefault(net.cluster_id, set()).add(text.string)
                    shapes.next()

    def names(self, region, point):
        net = self.l2n.probe_net(region, point)
        if net is None:
            return None
        return frozenset(self.labels.get(net.cluster_id, ()))

    def all_labels(self):
        found = set(self.missed)
        for names in self.labels.values():
            found |= names
        return found


# Extracted netlist

PMOS_MODEL = "sg13_lv_pmos"


def read_netlist(path, cell):
    """Return the ports, the nets and the PMOS gate area (um^2) of a cell in an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such netlist")
    ports = None
    nets = set()
    area = 0.0
    for _, line in joined_lines(path):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            ports = words[2:]
            continue
        if ports is None:
            continue
        if words[0].lower() == ".ends":
            break
        if words[0][0] in "XxMmRrCc":
            nets.update(word for word in words[1:] if "=" not in word)
        if words[0][0] in "XxMm" and PMOS_MODEL in words:
            sizes = dict(word.split("=", 1) for word in words if "=" in word)
            factors = [spice_number(sizes.get(key, "")) for key in ("w", "l")] + [spice_number(sizes.get("m", "1"))]
            if None in factors:
                raise LayoutError(f"{path}: cannot read the size of {words[0]}")
            area += math.prod(factors) * 1e12
    if ports is None:
        raise LayoutError(f"{path}: no subcircuit {cell}")
    return ports, nets | set(ports), area


def net_name(names):
    if not names:
        return "an unlabelled net"
    return "+".join(sorted(names))


# The check

def find_segments(activ, gates, psd, nwell, nets):
    """Return every PMOS segment: an Activ island in NWell, under pSD, crossed by gate poly."""
    segments = []
    for polygon in activ.each():
        island = as_region(polygon)
        gate_region = (island & gates).merged()
        if gate_region.is_empty() or not covers(nwell, polygon) or not covers(psd, polygon):
            continue
        gate_nets = {nets.names(nets.poly, inner_point(gate)) for gate in gate_region.each()}
        diffusion_nets = {nets.names(nets.diffusion, inner_point(piece))
                          for piece in (island - gates).merged().each()}
        segments.append(Segment(polygon, polygon.bbox(), list(gate_region.each()), gate_nets, diffusion_nets))
    return segments


def closed_rings(candidates):
    """Yield (polygon, hole region) of every ring among the candidate polygons."""
    for polygon in candidates.each():
        for hole in holes_of(polygon):
            yield polygon, hole


def neighbours(segment, others):
    """Return the sides of a segment that have no segment next to them."""
    box = segment.box
    missing = []
    for side in SIDES:
        found = False
        for other in others:
            if other is segment:
                continue
            near = other.box
            if side in ("left", "right"):
                overlap = min(box.top, near.top) - max(box.bottom, near.bottom)
                enough = 2 * overlap >= min(box.height(), near.height())
                gap = box.left - near.right if side == "left" else near.left - box.right
                reach = box.width()
            else:
                overlap = min(box.right, near.right) - max(box.left, near.left)
                enough = 2 * overlap >= min(box.width(), near.width())
                gap = box.bottom - near.top if side == "bottom" else near.bottom - box.top
                reach = box.height()
            if enough and 0 <= gap < reach:
                found = True
                break
        if not found:
            missing.append(side)
    return missing


def signature(segment):
    return tuple(sorted((gate.bbox().width(), gate.bbox().height(), gate.area()) for gate in segment.gates))


def check(gds, cell=None, units=8, segments=4, netlist=None):
    layout, top = read_layout(gds, cell)
    dbu = layout.dbu
    result = Result(figures={})

    # drawn layers, flattened
    activ = flat_region(layout, top, ACTIV)
    poly = flat_region(layout, top, GATPOLY)
    psd = flat_region(layout, top, PSD)
    nwell = flat_region(layout, top, NWELL)
    gates = activ & poly
    nets = Nets(layout, top)

    # PMOS segments
    found = find_segments(activ, gates, psd, nwell, nets)
    if not found:
        raise LayoutError(f"no PMOS device (gate poly over Activ under pSD in NWell) in {top.name}")

    # drain labels of the units
    labels = nets.all_labels()
    for unit in range(units):
        if f"d{unit}" not in labels:
            raise LayoutError(f"label d{unit} is missing from the top cell {top.name}")
    if nets.missed:
        raise LayoutError(f"labels {', '.join(sorted(set(nets.missed)))} sit on no drawn metal")

    # units by drain label
    for segment in found:
        drains = set()
        for names in segment.diffusion_nets | segment.gate_nets:
            if names and len(names) > 1:
                raise LayoutError(f"segment at {segment.where(dbu)} is on a net labelled "
                                  f"{' and '.join(sorted(names))}, a short")
        for names in segment.diffusion_nets:
            drains |= {name for name in names or () if DRAIN_LABEL.match(name)}
        if len(drains) > 1:
            raise LayoutError(f"segment at {segment.where(dbu)} joins drains {' and '.join(sorted(drains))}")
        segment.unit = drains.pop() if drains else None

    # the extracted netlist must be of this layout
    if netlist:
        # a block keeps the unit drains inside, so they need only be nets of it
        ports, names, extracted = read_netlist(netlist, top.name)
        for name in [SUPPLY, GROUND]:
            if name not in ports:
                raise LayoutError(f"{netlist}: {top.name} has no port {name}")
        for name in [f"d{unit}" for unit in range(units)]:
            if name not in names:
                raise LayoutError(f"{netlist}: {top.name} has no net {name}")
        drawn = sum(gate.area() for segment in found for gate in segment.gates) * dbu * dbu
        if abs(extracted - drawn) > 1e-3 * drawn:
            raise LayoutError(f"{netlist}: {top.name} has {extracted:.4g} um^2 of PMOS gate, the GDS "
                              f"{drawn:.4g} um^2, so the GDS is not the layout that was extracted")
        result.notes.append(f"PMOS gate area {drawn:.6g} um^2 in the GDS and {extracted:.6g} um^2 in {netlist}")

    labelled = [segment for segment in found if segment.unit]
    if not labelled:
        raise LayoutError("no PMOS segment reaches a drain label")

    # ntap ring around the units
    # A ring counts only when it holds every unit, because in a block each slice's ring holds its
    # cascode, whose source is on a drain label too.
    ntap = db.Region([polygon for polygon in activ.each()
                      if (as_region(polygon) & gates).is_empty() and covers(nwell, polygon)
                      and (as_region(polygon) & psd).is_empty()])
    best = None
    for polygon, hole in closed_rings(ntap):
        inside = [segment for segment in labelled if covers(hole, segment.polygon)]
        if len({segment.unit for segment in inside}) == units:
            key = (len(inside), -hole.area())
            if best is None or key > best[0]:
                best = (key, polygon, hole)
    if best:
        _, ring, hole = best
        positions = [segment for segment in found if covers(hole, segment.polygon)]
        ring_names = nets.names(nets.diffusion, inner_point(ring))
        result.figures["ntap_ring"] = 1 if ring_names == {SUPPLY} else 0
        if not result.figures["ntap_ring"]:
            result.reasons.append(f"no closed ntap ring on {SUPPLY}: the ring around the units is on "
                                  f"{net_name(ring_names)}")
        well = db.Region([polygon for polygon in nwell.each() if covers(polygon, ring)])
    else:
        # fall back on the NWell that holds the most unit segments, so the other figures still stand
        wells = list(nwell.each())
        held = [sum(covers(polygon, segment.polygon) for segment in labelled) for polygon in wells]
        well = db.Region(wells[held.index(max(held))])
        positions = [segment for segment in found if covers(well, segment.polygon)]
        result.figures["ntap_ring"] = 0
        result.reasons.append(f"no closed ntap ring on {SUPPLY} inside the array NWell encloses the units")
    left_out = len(found) - len(positions)
    if left_out:
        result.notes.append(f"{left_out} PMOS segments outside the array are left out")

    # unit groups
    groups = {}
    for segment in positions:
        if segment.unit:
            groups.setdefault(segment.unit, []).append(segment)
    if len(groups) != units:
        raise LayoutError(f"found {len(groups)} unit groups, expected {units} "
                          f"({', '.join(sorted(groups, key=lambda name: int(name[1:])))})")
    for unit, members in sorted(groups.items()):
        if len(members) != segments:
            raise LayoutError(f"unit {unit} has {len(members)} segments, expected {segments}")
    active = [segment for segment in positions if segment.unit]
    reference = signature(active[0])
    for segment in active:
        if signature(segment) != reference:
            raise LayoutError(f"segment of {segment.unit} at {segment.where(dbu)} differs from the others "
                              f"in its gates")
    dummies = [segment for segment in positions if not segment.unit]
    result.notes.append(f"{len(positions)} array positions: {units} units of {segments} segments, "
                        f"{len(dummies)} dummies")

    # centroids
    total = [Fraction(0)] * 3
    offsets = {}
    sums = {}
    for unit, members in groups.items():
        sums[unit] = [Fraction(0)] * 3
        for segment in members:
            for gate in segment.gates:
                sums[unit] = [a + b for a, b in zip(sums[unit], moments(gate))]
        total = [a + b for a, b in zip(total, sums[unit])]
    centre = (total[1] / total[0], total[2] / total[0])
    for unit, (area, mx, my) in sums.items():
        dx = mx / area - centre[0]
        dy = my / area - centre[1]
        offsets[unit] = 0.0 if dx == 0 and dy == 0 else math.hypot(dx, dy) * dbu * 1000
    worst = max(sorted(offsets), key=lambda unit: offsets[unit])
    result.figures["centroid_offset_nm"] = offsets[worst]
    if offsets[worst] > 0:
        result.reasons.append(f"centroid of unit {worst} is {offsets[worst]:.6g} nm from the centre of the "
                              f"active segments")

    # neighbours of active segments
    gaps = []
    for segment in active:
        missing = neighbours(segment, positions)
        if missing:
            gaps.append(f"{segment.unit} at {segment.where(dbu)} on the {'/'.join(missing)}")
    result.figures["dummy_gaps"] = len(gaps)
    if gaps:
        shown = "; ".join(gaps[:4]) + (f"; and {len(gaps) - 4} more" if len(gaps) > 4 else "")
        result.reasons.append(f"dummy gap: {len(gaps)} active segments lack a neighbour ({shown})")

    # dummy terminals
    untied = []
    for segment in dummies:
        terminals = segment.gate_nets | segment.diffusion_nets
        if any(names != {SUPPLY} for names in terminals):
            wrong = sorted(net_name(names) for names in terminals if names != {SUPPLY})
            untied.append(f"{segment.where(dbu)} on {', '.join(wrong)}")
    result.figures["dummies_untied"] = len(untied)
    if untied:
        shown = "; ".join(untied[:4]) + (f"; and {len(untied) - 4} more" if len(untied) > 4 else "")
        result.reasons.append(f"dummy not tied to {SUPPLY}: {len(untied)} dummies ({shown})")

    # ptap ring around the array NWell
    ptap = db.Region([polygon for polygon in activ.each()
                      if (as_region(polygon) & gates).is_empty() and covers(psd, polygon)
                      and (as_region(polygon) & nwell).is_empty()])
    ring_nets = []
    for polygon, hole in closed_rings(ptap):
        if covers(hole, well.bbox()) and (well - hole).is_empty():
            ring_nets.append(nets.names(nets.diffusion, inner_point(polygon)))
    result.figures["ptap_ring"] = 1 if {GROUND} in ring_nets else 0
    if not result.figures["ptap_ring"]:
        if ring_nets:
            where = f"the ring around it is on {', '.join(net_name(names) for names in ring_nets)}"
        else:
            where = "none encloses it"
        result.reasons.append(f"no closed ptap ring on {GROUND} outside the array NWell ({where})")

    order = ["centroid_offset_nm", "dummy_gaps", "dummies_untied", "ntap_ring", "ptap_ring"]
    result.figures = {name: result.figures[name] for name in order}
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pisgrid.checks.layout",
                                     description="Check a current-source array in a GDS: centroids, "
                                                 "dummies and guard rings.")
    parser.add_argument("gds", help="the built layout")
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    parser.add_argument("--units", type=int, default=8, help="number of units (default 8)")
    parser.add_argument("--segments", type=int, default=4, help="segments of each unit (default 4)")
    parser.add_argument("--netlist", help="extracted netlist of the cell, to be matched with the GDS")
    args = parser.parse_args(argv)

    print(f"layout: {args.gds}, {args.units} units of {args.segments} segments", flush=True)
    try:
        result = check(args.gds, args.cell, args.units, args.segments, args.netlist)
    except LayoutError as error:
        print(f"layout: ERROR: {error}")
        return 2
    for note in result.notes:
        print(f"layout: {note}")
    for name, value in result.figures.items():
        shown = f"{value:.6g}" if isinstance(value, float) else str(value)
        print(f"{name} = {shown}")
    for reason in result.reasons:
        print(f"layout: FAIL: {reason}")
    print("layout: CPU time of the check process")
    print(f"core_s = {time.process_time()!r}")
    count = len(result.reasons)
    print("layout: PASS" if result.passed else f"layout: FAIL, {count} finding{'s' if count > 1 else ''}")
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
