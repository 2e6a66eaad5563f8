# Helpers of the layout tests

import klayout.db as kdb
import pytest

from pisgrid.checks.layout import METALS, Nets
from pisgrid.export import export_gds

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)

# layers of the net tracer, which counts metals and vias from 0 (metal0 is Metal1)
CONDUCTORS = ["diffusion", "poly", "cont"] + [f"metal{n}" for n in range(4)] + [f"via{n}" for n in range(3)]


def build(generator, folder):
    """Build a generator into folder and return it with the GDS read back."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{generator.design.cellname}.gds"
    print(f"building {path}")
    export_gds(generator.build(), str(path))
    result = kdb.Layout()
    result.read(str(path))
    return generator, result


def trace(layout, what):
    print(f"tracing the nets of the drawn {what}")
    return Nets(layout, layout.top_cell())


# shapes and labels of the top cell

def region(layout, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return kdb.Region()
    return kdb.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def labels(layout):
    """Return the places of every label of the top cell as (layer, datatype, position), by text."""
    top = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append((info.layer, info.datatype, shape.text.position()))
    return found


# label, grid and track checks

def assert_labelled_on_metal(layout, ports):
    """Every port and nothing else is labelled, each on the pin purpose of Metal1, Metal2 or Metal3."""
    found = labels(layout)
    print(f"labels {sorted(found)}")
    assert set(found) == ports
    for name, places in found.items():
        for layer, datatype, _ in places:
            assert layer in (8, 10, 30) and datatype == 2, name


def assert_on_grid(layout):
    top = layout.top_cell()
    assert layout.dbu == pytest.approx(0.001)
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_box():
                box = shape.box
                assert all(value % 5 == 0 for value in (box.left, box.bottom, box.right, box.top))


def on_vdd(nets, spec, box):
    """Whether the shape box of the metal spec lies on the net labelled vdd."""
    tracer = f"metal{[number for number, _ in METALS].index(spec[0])}"
    return names_at(nets, tracer, box.center().x, box.center().y) == {"vdd"}


def assert_on_tracks(layout, track, nets):
    # Metal2 runs across and Metal3 along the tracks, so every shape but the plates, straps and via
    # arrays of the vdd grid is centred on one
    top = layout.top_cell()
    for spec, axis in ((METAL2, "y"), (METAL3, "x")):
        index = layout.find_layer(*spec)
        assert index is not None
        count = grid = 0
        for shape in top.shapes(index).each():
            box = shape.box
            centre = box.center().y if axis == "y" else box.center().x
            if centre % track:
                assert on_vdd(nets, spec, box), f"layer {spec} shape {box} is off the tracks and not on vdd"
                grid += 1
            else:
                count += 1
        print(f"layer {spec}: {count} shapes on the tracks, {grid} of the vdd grid off them")
        assert count > 0


# nets of the traced layout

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


def assert_labels_on_own_nets(nets):
    assert not nets.missed, f"labels on no metal: {nets.missed}"
    for names in nets.labels.values():
        print(f"net labelled {sorted(names)}")
        assert len(names) == 1, f"labels {sorted(names)} share one net"


def assert_gate_nets_mirrored(nets, gates, first, second):
    """The gate nets of two devices are mirror images about the centre line at x = 0."""
    a = net_shapes(nets, "metal0", *gates[first])
    b = net_shapes(nets, "metal0", *gates[second])
    print(f"{first} gate net: " + ", ".join(f"{a[name].count()} on {name}" for name in CONDUCTORS))
    for name in ("poly", "metal0", "metal1", "metal2", "via0", "via1"):
        assert not a[name].is_empty(), f"the gate net of {first} has nothing on {name}"
    assert_same(a, mirrored(b), f"gate nets of {first} and {second}")


def label_net(layout, nets, name):
    """Return the net under a label, probed on the metal of the label's layer."""
    (layer, _, point), = labels(layout)[name]
    metal = [number for number, _ in METALS].index(layer)
    net = nets.l2n.probe_net(nets.l2n.layer_by_name(f"metal{metal}"), point)
    assert net is not None, f"label {name} sits on no metal"
    return net


def shapes_of(nets, net, layer):
    return nets.l2n.shapes_of_net(net, nets.l2n.layer_by_name(layer), True).merged()


def names_at(nets, layer, x, y):
    return nets.names(nets.l2n.layer_by_name(layer), kdb.Point(x, y))
