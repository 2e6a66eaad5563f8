# dac_unit layout tests

import klayout.db as kdb
import pytest
from laygo2.object.database import Design
from laygo2.object.physical import Rect

from pisgrid.blocks import dac_unit
from pisgrid.checks.layout import Nets
from pisgrid.export import ExportError, export_gds

PORTS = {"vdd", "vss", "vbp", "vbc", "sel", "outp", "outn"}

# layers of the net tracer, which counts metals and vias from 0 (metal0 is Metal1)
CONDUCTORS = ["diffusion", "poly", "cont"] + [f"metal{n}" for n in range(4)] + [f"via{n}" for n in range(3)]
METAL2 = (10, 0)
METAL3 = (30, 0)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "dac_unit.gds"
    print(f"building {path}")
    unit = dac_unit.UnitLayout()
    export_gds(unit.build(), str(path))
    result = kdb.Layout()
    result.read(str(path))
    return unit, result


@pytest.fixture(scope="module")
def layout(built):
    return built[1]


@pytest.fixture(scope="module")
def nets(built):
    _, result = built
    print("tracing the nets of the drawn layout")
    return Nets(result, result.top_cell())


def net_shapes(nets, layer, x, y):
    """Return every conductor of the net under (x, y) on the given layer, by layer name."""
    net = nets.l2n.probe_net(nets.l2n.layer_by_name(layer), kdb.Point(x, y))
    assert net is not None, f"no net on {layer} at ({x}, {y})"
    return {name: nets.l2n.shapes_of_net(net, nets.l2n.layer_by_name(name), True) for name in CONDUCTORS}


def mirrored(shapes):
    return {name: region.transformed(kdb.Trans(kdb.Trans.M90, 0, 0)) for name, region in shapes.items()}


def assert_same(first, second, what):
    for name in CONDUCTORS:
        difference = first[name] ^ second[name]
        assert difference.is_empty(), f"{what} differ on {name}: {difference.area()} nm^2 in {difference.count()} shapes"


def test_top_cell_and_grid(layout):
    top = layout.top_cell()
    assert top.name == "dac_unit"
    assert layout.dbu == pytest.approx(0.001)
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_box():
                box = shape.box
                assert all(value % 5 == 0 for value in (box.left, box.bottom, box.right, box.top))


def test_every_port_is_labelled_on_metal(layout):
    top = layout.top_cell()
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels[shape.text.string] = (info.layer, info.datatype)
    assert set(labels) == PORTS
    for name, (layer, datatype) in labels.items():
        assert layer in (8, 10, 30) and datatype == 2, name


def test_no_kit_cell_is_instantiated(layout):
    assert layout.cells() == 1


def test_export_refuses_off_grid_and_unknown_layers(tmp_path):
    design = Design(name="bad", libname="pisgrid")
    design.append(Rect(xy=[[0, 0], [1003, 500]], layer=["Metal1", "drawing"], name="r"))
    with pytest.raises(ExportError, match="grid"):
        export_gds(design, str(tmp_path / "bad.gds"))
    design = Design(name="bad", libname="pisgrid")
    design.append(Rect(xy=[[0, 0], [1000, 500]], layer=["Metal9", "drawing"], name="r"))
    with pytest.raises(ExportError, match="layer map"):
        export_gds(design, str(tmp_path / "bad.gds"))


def test_usage_without_output_path():
    assert dac_unit.main([]) == 2


def test_main_writes_the_cell(tmp_path):
    path = tmp_path / "dac_unit.gds"
    assert dac_unit.main([str(path)]) == 0
    result = kdb.Layout()
    result.read(str(path))
    assert result.top_cell().name == "dac_unit"


def test_routing_is_on_the_tracks(layout):
    # Metal2 runs across and Metal3 along the tracks, so every shape is centred on one
    top = layout.top_cell()
    track = dac_unit.TRACK
    for spec, axis in ((METAL2, "y"), (METAL3, "x")):
        index = layout.find_layer(*spec)
        assert index is not None
        count = 0
        for shape in top.shapes(index).each():
            box = shape.box
            centre = box.center().y if axis == "y" else box.center().x
            assert centre % track == 0, f"layer {spec} shape {box} is off the tracks"
            count += 1
        print(f"layer {spec}: {count} shapes on the tracks")
        assert count > 0


def test_switch_pair_sits_on_the_centre_line(built):
    unit, _ = built
    assert unit.gates["XP"][0] == -unit.gates["XN"][0] != 0
    assert unit.gates["XP"][1] == unit.gates["XN"][1]
    assert unit.gates["XI0P"][0] == unit.gates["XI0N"][0]


# the switch gates carry selb and seld, the second-stage gates selx and sely
@pytest.mark.parametrize("first, second", [("XP", "XN"), ("XI2P", "XI3P")], ids=["selb-seld", "selx-sely"])
def test_select_paths_are_mirror_images(built, nets, first, second):
    unit, _ = built
    a = net_shapes(nets, "metal0", *unit.gates[first])
    b = net_shapes(nets, "metal0", *unit.gates[second])
    print(f"{first} gate net: " + ", ".join(f"{a[name].count()} on {name}" for name in CONDUCTORS))
    for name in ("poly", "metal0", "metal1", "metal2", "via0", "via1"):
        assert not a[name].is_empty(), f"the gate net of {first} has nothing on {name}"
    assert_same(a, mirrored(b), f"gate nets of {first} and {second}")


def test_select_nets_are_distinct(built, nets):
    unit, _ = built
    selb = net_shapes(nets, "metal0", *unit.gates["XP"])
    seld = net_shapes(nets, "metal0", *unit.gates["XN"])
    selx = net_shapes(nets, "metal0", *unit.gates["XI2P"])
    for other in (seld, selx):
        assert (selb["metal2"] & other["metal2"]).is_empty()
        assert (selb["metal1"] & other["metal1"]).is_empty()


def test_cascode_node_is_symmetric(built, nets):
    unit, _ = built
    y = unit.gates["XP"][1]
    source_row = y + unit.strap_tracks(dac_unit.SWITCH)["S"] * dac_unit.TRACK
    ncas = net_shapes(nets, "metal1", 0, source_row)
    assert ncas["metal2"].area() > 0
    assert_same(ncas, mirrored(ncas), "ncas and its mirror image")
