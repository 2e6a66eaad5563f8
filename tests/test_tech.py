# Technology tests

import os

import pytest

from pisgrid import tech
from pisgrid.tech import make_layermap


def test_layermap_matches_kit(tmp_path):
    print("regenerating the layer map from the kit")
    out = tmp_path / "sg13g2.layermap"
    assert make_layermap.main(["--out", str(out)]) == 0
    with open(tech.LAYERMAP_FILE) as committed:
        assert out.read_text() == committed.read()


def test_layermap_holds_the_drawn_layers():
    layers = tech.load_layermap()
    assert layers["Activ"]["drawing"] == (1, 0)
    assert layers["GatPoly"]["drawing"] == (5, 0)
    assert layers["Metal1"]["pin"] == (8, 2)
    assert layers["Via3"]["drawing"] == (49, 0)


def test_garbled_layermap_fails(tmp_path):
    path = tmp_path / "bad.layermap"
    path.write_text("Metal1 drawing 8\n")
    with pytest.raises(ValueError, match="expected"):
        tech.load_layermap(str(path))


def test_empty_or_missing_layermap_fails(tmp_path):
    empty = tmp_path / "empty.layermap"
    empty.write_text("# nothing\n")
    with pytest.raises(ValueError):
        tech.load_layermap(str(empty))
    with pytest.raises(FileNotFoundError):
        tech.load_layermap(str(tmp_path / "none.layermap"))


def test_lyp_without_layers_fails():
    with pytest.raises(ValueError):
        make_layermap.read_lyp("<layer-properties></layer-properties>")


def test_grids_and_vias():
    grids = tech.load_grids()
    assert set(grids.keys()) >= {"placement", "route_metal1_metal2", "route_metal2_metal3"}
    templates = tech.load_templates()
    via = templates["via_Metal1_Metal2"].generate(name="v", params={"rows": 2, "cols": 3, "lower": "h"})
    cuts = [e for e in via.native_elements.values() if e.layer[0] == "Via1"]
    assert len(cuts) == 6
    for element in via.native_elements.values():
        for value in element.xy.flatten():
            assert tech.on_grid(value)
    with pytest.raises(ValueError):
        templates["via_Metal2_Metal3"].generate(name="v", params={"rows": 0})
    with pytest.raises(ValueError):
        templates["via_Metal2_Metal3"].generate(name="v", params={"lower": "diagonal"})


@pytest.mark.parametrize("rows, cols, space_x", [(5, 3, 220), (5, 4, 290), (1, 8, 290), (2, 2, 220)])
def test_via_arrays_over_three_columns_take_the_wider_space(rows, cols, space_x):
    cuts = sorted(element.xy[0][0] for element in tech._via_geometry("Metal2", "Metal3", rows, cols).values()
                  if element.layer[0] == "Via2")
    columns = sorted(set(cuts))
    print(f"{rows} x {cols} cuts at x {columns}")
    assert len(columns) == cols
    assert all(right - left == tech.RULES["via_size"] + space_x for left, right in zip(columns, columns[1:]))


def test_via_array_fills_a_plate_within_its_enclosure():
    from pisgrid.templates.geometry import GridWiring

    wiring = GridWiring()
    wiring.start("plate")
    wiring.via_array("Metal2", "Metal3", (0, 0, 3140, 1840))
    instance, = wiring.design.virtual_instances.values()
    cuts = [box for box in (element.xy for element in instance.native_elements.values()
                            if element.layer[0] == "Via2")]
    xs = sorted({int(cut[0][0]) for cut in cuts})
    ys = sorted({int(cut[0][1]) for cut in cuts})
    print(f"{len(xs)} columns and {len(ys)} rows of Via2 in a 3140 x 1840 nm plate")
    assert (len(xs), len(ys)) == (7, 5)
    with pytest.raises(ValueError):
        wiring.via_array("Metal2", "Metal3", (0, 0, 150, 1840))
