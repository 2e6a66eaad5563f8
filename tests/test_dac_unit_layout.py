# dac_unit layout tests

import klayout.db as kdb
import pytest
from laygo2.object.database import Design
from laygo2.object.physical import Rect

from layout_helpers import (assert_gate_nets_mirrored, assert_labelled_on_metal, assert_on_grid, assert_on_tracks,
                            assert_same, build, mirrored, net_shapes, trace)
from pisgrid.blocks import dac_unit
from pisgrid.export import ExportError, export_gds

PORTS = {"vdd", "vss", "vbp", "vbc", "sel", "outp", "outn"}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build(dac_unit.UnitLayout(), tmp_path_factory.mktemp("gds"))


@pytest.fixture(scope="module")
def layout(built):
    return built[1]


@pytest.fixture(scope="module")
def nets(layout):
    return trace(layout, "layout")


def test_top_cell_and_grid(layout):
    assert layout.top_cell().name == "dac_unit"
    assert_on_grid(layout)


def test_every_port_is_labelled_on_metal(layout):
    assert_labelled_on_metal(layout, PORTS)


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


def test_routing_is_on_the_tracks(layout, nets):
    assert_on_tracks(layout, dac_unit.TRACK, nets)


def test_switch_pair_sits_on_the_centre_line(built):
    unit, _ = built
    assert unit.gates["XP"][0] == -unit.gates["XN"][0] != 0
    assert unit.gates["XP"][1] == unit.gates["XN"][1]
    assert unit.gates["XI0P"][0] == unit.gates["XI0N"][0]


# the switch gates carry selb and seld, the second-stage gates selx and sely
@pytest.mark.parametrize("first, second", [("XP", "XN"), ("XI2P", "XI3P")], ids=["selb-seld", "selx-sely"])
def test_select_paths_are_mirror_images(built, nets, first, second):
    unit, _ = built
    assert_gate_nets_mirrored(nets, unit.gates, first, second)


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
