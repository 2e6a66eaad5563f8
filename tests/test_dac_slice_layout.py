# dac_slice layout tests

from collections import Counter

import klayout.db as kdb
import pytest

from pisgrid.blocks import dac_slice, dac_unit
from pisgrid.checks.layout import Nets
from pisgrid.export import export_gds
from test_dac_unit_layout import CONDUCTORS, assert_same, mirrored, net_shapes

PORTS = {"vdd", "vss", "vbc", "d", "sel", "outp", "outn"}

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)


def export(generator, folder):
    folder.mkdir(exist_ok=True)
    path = folder / f"{generator.name}.gds"
    print(f"building {path}")
    export_gds(generator.build(), str(path))
    result = kdb.Layout()
    result.read(str(path))
    return generator, result


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    # build the unit on both sides of the slice, to catch a slice build that changes shared settings
    folder = tmp_path_factory.mktemp("gds")
    before = export(dac_unit.UnitLayout(), folder / "before")
    piece = export(dac_slice.SliceLayout(), folder)
    after = export(dac_unit.UnitLayout(), folder / "after")
    return dict(slice=piece, unit_before=before, unit_after=after)


@pytest.fixture(scope="module")
def layout(built):
    return built["slice"][1]


@pytest.fixture(scope="module")
def nets(layout):
    print("tracing the nets of the drawn slice")
    return Nets(layout, layout.top_cell())


def region(layout, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return kdb.Region()
    return kdb.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def fingers(layout):
    """Count gate fingers by kind, width and length in nm. Every gate poly runs vertically."""
    gates = region(layout, ACTIV) & region(layout, GATPOLY)
    implant = region(layout, PSD)
    counts = Counter()
    for polygon in gates.each():
        box = polygon.bbox()
        kind = "pmos" if (kdb.Region(polygon) - implant).is_empty() else "nmos"
        counts[(kind, box.height(), box.width())] += 1
    return counts


def labels(layout):
    top = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text.string] = (info.layer, info.datatype)
    return found


def test_top_cell_and_grid(layout):
    top = layout.top_cell()
    assert top.name == "dac_slice"
    assert layout.cells() == 1
    assert layout.dbu == pytest.approx(0.001)
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_box():
                box = shape.box
                assert all(value % 5 == 0 for value in (box.left, box.bottom, box.right, box.top))


def test_every_port_is_labelled_on_metal(layout, nets):
    found = labels(layout)
    print(f"labels {sorted(found)}")
    assert set(found) == PORTS
    for name, (layer, datatype) in found.items():
        assert layer in (8, 10, 30) and datatype == 2, name
    assert not nets.missed, f"labels on no metal: {nets.missed}"
    for names in nets.labels.values():
        assert len(names) == 1, f"labels {sorted(names)} share one net"


def test_no_source_segments(built, layout):
    piece, _ = built["slice"]
    counts = fingers(layout)
    print(f"gate fingers {dict(counts)}")
    assert not [key for key in counts if key[2] == dac_unit.SOURCE["l"]]
    assert not [name for name in piece.gates if name.startswith("XS")]
    assert "vbp" not in piece.ports


def test_cascode_source_is_the_d_line(built, nets):
    piece, _ = built["slice"]
    source = piece.rows["cascode"] + piece.strap_tracks(dac_unit.CASCODE)["S"]
    names = nets.names(nets.l2n.layer_by_name("metal1"), kdb.Point(0, source * dac_unit.TRACK))
    print(f"cascode source strap on row {source}: {sorted(names or ())}")
    assert names == {"d"}


# the switch gates carry selb and seld, the second-stage gates selx and sely
@pytest.mark.parametrize("first, second", [("XP", "XN"), ("XI2P", "XI3P")], ids=["selb-seld", "selx-sely"])
def test_select_paths_are_mirror_images(built, nets, first, second):
    piece, _ = built["slice"]
    a = net_shapes(nets, "metal0", *piece.gates[first])
    b = net_shapes(nets, "metal0", *piece.gates[second])
    print(f"{first} gate net: " + ", ".join(f"{a[name].count()} on {name}" for name in CONDUCTORS))
    for name in ("poly", "metal0", "metal1", "metal2", "via0", "via1"):
        assert not a[name].is_empty(), f"the gate net of {first} has nothing on {name}"
    assert_same(a, mirrored(b), f"gate nets of {first} and {second}")


def test_routing_is_on_the_tracks(layout):
    # Metal2 runs across and Metal3 along the tracks, so every shape is centred on one
    top = layout.top_cell()
    for spec, axis in ((METAL2, "y"), (METAL3, "x")):
        index = layout.find_layer(*spec)
        assert index is not None
        count = 0
        for shape in top.shapes(index).each():
            box = shape.box
            centre = box.center().y if axis == "y" else box.center().x
            assert centre % dac_unit.TRACK == 0, f"layer {spec} shape {box} is off the tracks"
            count += 1
        print(f"layer {spec}: {count} shapes on the tracks")
        assert count > 0


def test_devices_match_the_unit_without_its_source(built, layout):
    _, unit_layout = built["unit_after"]
    unit = fingers(unit_layout)
    piece = fingers(layout)
    source = dac_unit.SOURCE
    key = ("pmos", source["w"], source["l"])
    expected = dac_unit.SOURCE_ROWS * (source["nf"] + 2 * source["dummies"])
    print(f"unit fingers {dict(unit)}")
    print(f"slice fingers {dict(piece)}")
    assert unit[key] == expected
    del unit[key]
    assert piece == unit


def test_unit_is_unaffected_by_the_slice(built):
    unit, before = built["unit_before"]
    again, after = built["unit_after"]
    print(f"unit ports {sorted(again.ports)}")
    assert "vbp" in again.ports and "d" not in again.ports
    assert again.ports == unit.ports
    assert [name for name in again.gates if name.startswith("XS")] == ["XS0", "XS1"]
    assert set(labels(after)) == set(labels(before)) == {"vdd", "vss", "vbp", "vbc", "sel", "outp", "outn"}

    # compare the two builds layer by layer
    for index in before.layer_indexes():
        info = before.get_info(index)
        other = after.find_layer(info.layer, info.datatype)
        assert other is not None, f"layer {info} missing after the slice build"
        first = kdb.Region(before.top_cell().begin_shapes_rec(index))
        second = kdb.Region(after.top_cell().begin_shapes_rec(other))
        assert (first ^ second).is_empty(), f"layer {info} differs after the slice build"
