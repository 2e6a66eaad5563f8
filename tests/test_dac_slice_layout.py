# dac_slice layout tests

from collections import Counter

import klayout.db as kdb
import pytest

from layout_helpers import (ACTIV, GATPOLY, PSD, assert_gate_nets_mirrored, assert_labelled_on_metal,
                            assert_labels_on_own_nets, assert_on_grid, assert_on_tracks, build, labels, region, trace)
from pisgrid.blocks import dac_slice, dac_unit

PORTS = {"vdd", "vss", "vbc", "d", "sel", "outp", "outn"}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    # build the unit on both sides of the slice, to catch a slice build that changes shared settings
    folder = tmp_path_factory.mktemp("gds")
    before = build(dac_unit.UnitLayout(), folder / "before")
    piece = build(dac_slice.SliceLayout(), folder)
    after = build(dac_unit.UnitLayout(), folder / "after")
    return dict(slice=piece, unit_before=before, unit_after=after)


@pytest.fixture(scope="module")
def layout(built):
    return built["slice"][1]


@pytest.fixture(scope="module")
def nets(layout):
    return trace(layout, "slice")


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


def test_top_cell_and_grid(layout):
    assert layout.top_cell().name == "dac_slice"
    assert layout.cells() == 1
    assert_on_grid(layout)


def test_every_port_is_labelled_on_metal(layout, nets):
    assert_labelled_on_metal(layout, PORTS)
    assert_labels_on_own_nets(nets)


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
    assert_gate_nets_mirrored(nets, piece.gates, first, second)


def test_routing_is_on_the_tracks(layout, nets):
    assert_on_tracks(layout, dac_unit.TRACK, nets)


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
