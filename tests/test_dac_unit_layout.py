# dac_unit layout tests

import klayout.db as kdb
import pytest
from laygo2.object.database import Design
from laygo2.object.physical import Rect

from pisgrid.blocks import dac_unit
from pisgrid.export import ExportError, export_gds

PORTS = {"vdd", "vss", "vbp", "vbc", "sel", "outp", "outn"}


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "dac_unit.gds"
    print(f"building {path}")
    assert dac_unit.main([str(path)]) == 0
    result = kdb.Layout()
    result.read(str(path))
    return result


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
