# dac_bias layout tests

import klayout.db as kdb
import pytest

from layout_helpers import (ACTIV, GATPOLY, METAL3, NWELL, PSD, assert_labelled_on_metal, assert_labels_on_own_nets,
                            assert_on_grid, assert_on_tracks, build, region, trace)
from pisgrid.blocks import dac_bias

PORTS = {"vdd", "vss", "iref", "vbc"}

# footprint of the ptap ring's implant, from the build at 23.04 um x 29.34 um, with a little margin
MAX_WIDTH_UM = 23.5
MAX_HEIGHT_UM = 29.8
MAX_AREA_UM2 = 690


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build(dac_bias.BiasLayout(), tmp_path_factory.mktemp("gds"))


@pytest.fixture(scope="module")
def layout(built):
    return built[1]


@pytest.fixture(scope="module")
def nets(layout):
    return trace(layout, "layout")


def test_top_cell_and_grid(layout):
    assert layout.top_cell().name == "dac_bias"
    assert layout.cells() == 1
    assert_on_grid(layout)


def test_every_port_is_labelled_on_metal(layout, nets):
    assert_labelled_on_metal(layout, PORTS)

    # each label sits on drawn metal, and no two share a net
    assert_labels_on_own_nets(nets)
    assert nets.all_labels() == PORTS


def test_usage_without_output_path():
    assert dac_bias.main([]) == 2


def test_main_writes_the_cell(tmp_path):
    path = tmp_path / "dac_bias.gds"
    assert dac_bias.main([str(path)]) == 0
    result = kdb.Layout()
    result.read(str(path))
    assert result.top_cell().name == "dac_bias"


def test_routing_is_on_the_tracks(layout, nets):
    assert_on_tracks(layout, dac_bias.TRACK, nets)


def test_footprint(layout):
    box = layout.top_cell().dbbox()
    print(f"footprint {box.width():.2f} um x {box.height():.2f} um = {box.width() * box.height():.1f} um^2")
    assert box.width() <= MAX_WIDTH_UM
    assert box.height() <= MAX_HEIGHT_UM
    assert box.width() * box.height() <= MAX_AREA_UM2


def test_nwell_holds_only_pmos(layout):
    gates = region(layout, ACTIV) & region(layout, GATPOLY)
    implant = region(layout, PSD)
    well = region(layout, NWELL)
    pmos, nmos = gates & implant, gates - implant
    print(f"{pmos.count()} PMOS fingers and {nmos.count()} NMOS fingers")
    assert pmos.count() == 8 * 2 + 8 + 1
    assert nmos.count() == 2
    assert (nmos & well).is_empty()
    assert (pmos - well).is_empty()
    assert well.count() == 1


def test_reference_and_copy_share_one_centroid(built):
    bias, _ = built
    centres = {}
    for prefix in ("XRS", "XCS"):
        boxes = [box for name, box in bias.devices.items() if name.startswith(prefix)]
        assert len(boxes) == 4
        centres[prefix] = (sum(box[0] + box[2] for box in boxes), sum(box[1] + box[3] for box in boxes))
    print(f"centroid sums {centres}")
    assert centres["XRS"] == centres["XCS"]


def test_ports_lie_in_the_extent(built):
    bias, _ = built
    m0, n0, m1, n1 = bias.extent
    assert set(bias.ports) == PORTS
    for name, (grid, layer, points) in bias.ports.items():
        print(f"{name}: {layer} on {grid}, {len(points)} track points from {points[0]} to {points[-1]}")
        assert points
        assert all(m0 <= m <= m1 and n0 <= n <= n1 for m, n in points), name
    assert bias.ports["iref"][:2] == ("route_metal2_metal3", "Metal3")
    assert bias.ports["vbc"][:2] == ("route_metal2_metal3", "Metal3")
    assert max(n for _, n in bias.ports["iref"][2]) == n1
    assert min(n for _, n in bias.ports["vbc"][2]) == n0


@pytest.mark.parametrize("port, side", [("iref", "top"), ("vbc", "bottom")])
def test_port_track_is_free_to_the_ring_edge(built, nets, port, side):
    # every Metal3 shape on the port's track from its pin to the cell edge belongs to the port
    bias, layout = built
    points = bias.ports[port][2]
    track = dac_bias.TRACK
    m = points[0][0]
    rows = [n for _, n in points]
    if side == "top":
        low, high = min(rows) * track, (bias.extent[3] + 1) * track
    else:
        low, high = (bias.extent[1] - 1) * track, max(rows) * track
    net = nets.l2n.probe_net(nets.l2n.layer_by_name("metal2"), kdb.Point(m * track, rows[0] * track))
    assert net is not None
    own = nets.l2n.shapes_of_net(net, nets.l2n.layer_by_name("metal2"), True)
    strip = kdb.Region(kdb.Box(m * track - track, low, m * track + track, high))
    metal3 = region(layout, METAL3) & strip
    print(f"{port}: {metal3.count()} Metal3 shapes on track {m} toward the {side} edge")
    assert not metal3.is_empty()
    assert (metal3 - own).is_empty()
