# dac8 layout tests

import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from layout_helpers import (ACTIV, GATPOLY, METAL2, METAL3, METAL4, PSD, assert_labels_on_own_nets, assert_on_grid,
                            build, label_net, labels, names_at, on_vdd, region, shapes_of, trace)
from pisgrid.blocks import dac8, dac_array, dac_bias, dac_unit
from pisgrid.blocks.dac_slice import SliceLayout
from pisgrid.primitives.unit_array import UnitArray

ROOT = Path(__file__).resolve().parents[1]
TRACK = dac8.TRACK
UNITS = dac8.UNITS

PORTS = {"vdd", "vss", "iref", "outp", "outn"} | {f"sel{unit}" for unit in range(UNITS)}
DRAINS = {f"d{unit}" for unit in range(UNITS)}

SOURCE_LENGTH = dac_array.SEGMENT["l"]

# shapes shorter than this on both sides are via pads and template pieces, not wires
WIRE = 1000


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build(dac8.BlockLayout(), tmp_path_factory.mktemp("gds"))


@pytest.fixture(scope="module")
def layout(built):
    return built[1]


@pytest.fixture(scope="module")
def nets(layout):
    return trace(layout, "block")


@pytest.fixture(scope="module")
def cells():
    # build the block's cells again for their gate positions and track numbers, which the block does not keep
    piece = SliceLayout()
    piece.build()
    array = UnitArray("dac_array", dac_array.UNITS, dac_array.SEGMENTS, dac_array.ROWS, dict(dac_array.SEGMENT))
    array.build()
    bias = dac_bias.BiasLayout()
    bias.build()
    return dict(slice=piece, array=array, bias=bias)


@pytest.fixture(scope="module")
def array_box(built, cells):
    block, _ = built
    tracks = cells["array"].tracks
    return kdb.Box((block.array_m + tracks["left_ptap"]) * TRACK, (block.array_n + tracks["bottom_ptap"]) * TRACK,
                   (block.array_m + tracks["right_ptap"]) * TRACK, (block.array_n + tracks["top_ptap"]) * TRACK)


def pmos_gates(layout):
    """Return the PMOS gate fingers of the source segments, whose poly runs vertically."""
    gates = region(layout, ACTIV) & region(layout, GATPOLY) & region(layout, PSD)
    return kdb.Region([polygon for polygon in gates.each() if polygon.bbox().width() == SOURCE_LENGTH])


def test_top_cell_and_grid(layout):
    assert layout.top_cell().name == "dac8"
    assert layout.cells() == 1
    assert_on_grid(layout)


def test_ports_and_drains_are_labelled_on_metal(layout):
    found = labels(layout)
    print(f"labels {sorted(found)}")
    assert set(found) == PORTS | DRAINS
    for name, places in found.items():
        assert len(places) == 1, f"{name} is labelled {len(places)} times"
        layer, datatype, _ = places[0]
        assert layer in (8, 10, 30, 50) and datatype == 2, name


def test_every_label_is_on_its_own_net(nets):
    assert_labels_on_own_nets(nets)
    assert nets.all_labels() == PORTS | DRAINS


def test_select_reaches_its_own_input_gate(built, layout, nets, cells):
    block, _ = built
    piece = cells["slice"]
    gates = region(layout, ACTIV) & region(layout, GATPOLY)
    for unit, centre in enumerate(block.centres):
        name = f"sel{unit}"
        net = label_net(layout, nets, name)
        fingers = gates & shapes_of(nets, net, "poly")
        print(f"{name}: {fingers.count()} gate fingers")
        assert fingers.count() == 2
        for device in ("XI0P", "XI0N"):
            x, y = piece.gates[device]
            x += centre * TRACK
            assert names_at(nets, "poly", x, y) == {name}, f"{device} of slice {unit} is not on {name}"
            assert not fingers.interacting(kdb.Region(kdb.Box(x - TRACK, -10**7, x + TRACK, 10**7))).is_empty()
        outside = fingers - kdb.Region(kdb.Box((centre - dac8.SLICE_PITCH // 2) * TRACK, -10**7,
                                               (centre + dac8.SLICE_PITCH // 2) * TRACK, 10**7))
        assert outside.is_empty(), f"{name} reaches a gate outside slice {unit}"


def test_drain_lines_reach_their_unit(built, layout, nets, cells, array_box):
    block, _ = built
    piece, array = cells["slice"], cells["array"]
    activ = region(layout, ACTIV)
    segments = pmos_gates(layout) & kdb.Region(array_box)
    islands = activ.interacting(segments)
    origin = kdb.Vector(block.array_m * TRACK, block.array_n * TRACK)
    source = piece.rows["cascode"] + piece.strap_tracks(dac_unit.CASCODE)["S"]
    for unit, centre in enumerate(block.centres):
        name = f"d{unit}"
        net = label_net(layout, nets, name)

        # the four segments of the unit, found by the generator's placement
        own = kdb.Region()
        for _, _, owner, box in array.segments:
            if owner == unit:
                own += islands.overlapping(kdb.Region(kdb.Box(*box).moved(origin)))
        reached = islands.overlapping(shapes_of(nets, net, "diffusion"))
        print(f"{name}: {reached.count()} segments reached, {own.count()} placed for unit {unit}")
        assert own.count() == dac_array.SEGMENTS
        assert (reached ^ own).is_empty(), f"{name} does not reach exactly the segments of unit {unit}"

        # the cascode source of the slice below
        names = names_at(nets, "metal1", centre * TRACK, source * TRACK)
        assert names == {name}, f"cascode source of slice {unit} is on {sorted(names or ())}"


def test_area(layout):
    limits = tomllib.loads((ROOT / "signoff" / "dac.limits.toml").read_text())["spec"]
    limit = next(row for row in limits if row["name"] == "area")["max"]
    box = layout.top_cell().dbbox()
    area = box.width() * box.height()
    print(f"bounding box {box.width():.2f} um x {box.height():.2f} um = {area:.1f} um^2 (limit {limit:.0f} um^2)")
    assert area <= limit


def test_routing_is_on_the_tracks(layout, nets):
    # A wire is centred on a track across its run. The Metal2 jumpers that tie the straps of the array's
    # dummies join two tracks, so they are held to a track in x only and counted apart. The plates,
    # straps, bands and via arrays of the vdd grid lie between tracks and must be on vdd.
    top = layout.top_cell()
    for spec in (METAL2, METAL3, METAL4):
        index = layout.find_layer(*spec)
        assert index is not None
        wires = pads = jumpers = grid = 0
        for shape in top.shapes(index).each():
            box = shape.box
            centre = box.center()
            if max(box.width(), box.height()) >= WIRE:
                if (centre.y if box.width() > box.height() else centre.x) % TRACK == 0:
                    wires += 1
                    continue
            elif spec == METAL2 and centre.x % TRACK == 0 and centre.y % TRACK == TRACK // 2:
                jumpers += 1
                continue
            elif (centre.y if box.width() >= box.height() else centre.x) % TRACK == 0:
                pads += 1
                continue
            assert on_vdd(nets, spec, box), f"layer {spec} shape {box} is off the tracks and not on vdd"
            grid += 1
        print(f"layer {spec}: {wires} wires, {pads} pads and pieces, {jumpers} jumpers on the tracks, "
              f"{grid} shapes of the vdd grid")
        assert wires > 0 and grid > 0


@pytest.mark.parametrize("output", ["outp", "outn"])
def test_output_tree_is_its_own_mirror_image(built, layout, nets, cells, output):
    block, _ = built
    root, row = block.roots[output]
    drains = cells["slice"].rows["switch_drain"] * TRACK
    net = label_net(layout, nets, output)
    axis = root * TRACK
    reach = 10**7
    above = kdb.Region(kdb.Box(axis - reach, drains, axis + reach, reach))
    mirror = kdb.Trans(kdb.Trans.M90, 2 * axis, 0)
    for layer in ("metal2", "metal3"):
        tree = shapes_of(nets, net, layer) & above
        print(f"{output} tree on {layer}: {tree.count()} shapes, root on track {root} row {row}")
        assert not tree.is_empty()
        difference = tree ^ tree.transformed(mirror)
        assert difference.is_empty(), \
            f"{output} tree on {layer} differs from its mirror image by {difference.area()} nm^2"


@pytest.mark.parametrize("output", ["outp", "outn"])
def test_every_switch_drain_is_a_leaf(built, nets, cells, output):
    block, _ = built
    piece = cells["slice"]
    side = -1 if output == "outp" else 1
    switch = side * piece.sides["switch"]
    y = piece.rows["switch_drain"] * TRACK
    for unit, centre in enumerate(block.centres):
        names = names_at(nets, "metal1", (centre + switch) * TRACK, y)
        assert names == {output}, f"{output} switch drain of slice {unit} is on {sorted(names or ())}"


def test_iref_reaches_the_array_and_the_reference_segments(built, layout, nets, cells, array_box):
    block, _ = built
    net = label_net(layout, nets, "iref")
    gates = pmos_gates(layout) & shapes_of(nets, net, "poly")
    inside = gates & kdb.Region(array_box)
    print(f"iref: {gates.count()} source gate fingers, {inside.count()} of them in the array")
    assert not inside.is_empty()
    m, n = dac8.BIAS_ORIGIN
    for name, (x, y) in cells["bias"].gates.items():
        if name.startswith("XRS"):
            names = names_at(nets, "poly", m * TRACK + x, n * TRACK + y)
            assert names == {"iref"}, f"the gate of {name} is on {sorted(names or ())}"
