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
