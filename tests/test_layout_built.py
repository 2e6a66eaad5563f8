# Layout check on the built arrays and on their extracted netlists

import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from pisgrid.checks import layout

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# units, segments and active rows of each size
SIZES = {"dac_array": (8, 4, 4), "unit_array_4x4": (4, 4, 4)}

# built layouts that hold an array, with the size of the array they hold
LAYOUTS = {**SIZES, "dac8": SIZES["dac_array"]}

CLEAN = {"centroid_offset_nm": 0.0, "dummy_gaps": 0, "dummies_untied": 0, "ntap_ring": 1, "ptap_ring": 1}
FAULTS_OF_THE_ARRAY = ["dummy_column_deleted", "ntap_ring_deleted", "ptap_ring_deleted"]
DAMAGED_LAYERS = {"Activ": layout.ACTIV, "GatPoly": layout.GATPOLY, "Cont": layout.CONT, "Metal1": layout.METALS[0]}


@pytest.fixture(scope="module", params=sorted(SIZES))
def built(request, build_array):
    _, path = build_array(request.param)
    return request.param, path


@pytest.fixture(scope="module", params=sorted(LAYOUTS))
def array_layout(request, build_array):
    if request.param == "dac8":
        return "dac8", request.getfixturevalue("build_dac8")
    _, path = build_array(request.param)
    return request.param, path


def run_fault(built, tmp_path, fault):
    name, path = built
    copy = tmp_path / path.name
    shutil.copy(path, copy)
    # run from the repository root, as signoff runs its fault builds
    print(f"damaging {copy} with {fault}")
    subprocess.run([sys.executable, f"tests/faults/{fault}.py", str(copy)], check=True, cwd=ROOT)
    return copy


def damaged(built, tmp_path, fault):
    name, _ = built
    return layout.check(run_fault(built, tmp_path, fault), name, *LAYOUTS[name][:2])


# clean layouts
def test_built_array_passes_with_every_figure_at_its_limit(array_layout):
    name, path = array_layout
    result = layout.check(path, name, *LAYOUTS[name][:2])
    print(result.figures, result.notes)
    assert result.passed, result.reasons
    assert result.figures == CLEAN


# damaged copies
# A lost dummy column leaves the outer active segment of every active row without its
# left neighbour, so the expected count is the number of active rows.
def test_deleted_dummy_column_leaves_one_gap_per_active_row(array_layout, tmp_path):
    result = damaged(array_layout, tmp_path, "dummy_column_deleted")
    print(result.figures, result.reasons)
    assert result.figures == {**CLEAN, "dummy_gaps": LAYOUTS[array_layout[0]][2]}
    assert any("dummy gap" in reason for reason in result.reasons)


@pytest.mark.parametrize("fault, lost", [("ntap_ring_deleted", "ntap_ring"), ("ptap_ring_deleted", "ptap_ring")])
def test_deleted_ring_fails_on_its_own(array_layout, tmp_path, fault, lost):
    result = damaged(array_layout, tmp_path, fault)
    print(result.figures, result.reasons)
    assert result.figures == {**CLEAN, lost: 0}
    net = layout.SUPPLY if lost == "ntap_ring" else layout.GROUND
    assert any(f"no closed {lost[:4]} ring on {net}" in reason for reason in result.reasons)


# damage stays inside the array
def array_ptap_hull(path, name):
    """Return the area inside the outer edge of the ptap ring that holds the most unit segments."""
    gds, top = layout.read_layout(path, name)
    activ = layout.flat_region(gds, top, layout.ACTIV)
    gates = activ & layout.flat_region(gds, top, layout.GATPOLY)
    psd = layout.flat_region(gds, top, layout.PSD)
    nwell = layout.flat_region(gds, top, layout.NWELL)
    nets = layout.Nets(gds, top)

    # segments whose diffusion reaches a drain label
    units = [segment for segment in layout.find_segments(activ, gates, psd, nwell, nets)
             if any(layout.DRAIN_LABEL.match(label) for names in segment.diffusion_nets for label in names or ())]

    # ptap rings, judged as the check judges them
    ptap = db.Region([polygon for polygon in activ.each()
                      if (layout.as_region(polygon) & gates).is_empty() and layout.covers(psd, polygon)
                      and (layout.as_region(polygon) & nwell).is_empty()])
    rings = []
    for polygon, hole in layout.closed_rings(ptap):
        held = sum(layout.covers(hole, segment.polygon) for segment in units)
        rings.append((held, -hole.area(), polygon))
    held, _, ring = max(rings, key=lambda found: found[:2])
    assert held, f"no ptap ring in {name} holds a unit segment"
    return db.Region(db.Polygon(list(ring.each_point_hull())))


def shapes_outside(path, name, layer, hull):
    gds, top = layout.read_layout(path, name)
    index = gds.find_layer(*layer)
    shapes = db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()
    shapes.merged_semantics = False
    return sorted(str(polygon) for polygon in shapes.not_inside(hull).each())


@pytest.fixture(scope="module")
def array_hull(array_layout):
    name, path = array_layout
    return array_ptap_hull(path, name)


@pytest.mark.parametrize("fault", FAULTS_OF_THE_ARRAY)
def test_damage_stays_inside_the_array_ptap_ring(array_layout, array_hull, tmp_path, fault):
    name, path = array_layout
    copy = run_fault(array_layout, tmp_path, fault)
    for layer_name, layer in DAMAGED_LAYERS.items():
        clean = shapes_outside(path, name, layer, array_hull)
        after = shapes_outside(copy, name, layer, array_hull)
        print(f"{name} {fault}: {len(clean)} {layer_name} shapes outside the array ptap ring, {len(after)} after")
        assert after == clean, f"{fault} changed {layer_name} outside the array ptap ring of {name}"


# extracted netlist
def test_netlist_ports_and_pmos_gate_area_are_read():
    ports, nets, area = layout.read_netlist(CASES / "layout_netlist.spice", "pair")
    assert ports == ["vdd", "vss", "vbp", "d0", "d1"]
    assert nets == {"vdd", "vss", "vbp", "d0", "d1", "sg13_lv_pmos", "sg13_lv_nmos", "1k"}
    # 2u x 1u, and 2u x 1u twice, with the NMOS left out
    assert area == pytest.approx(6.0, rel=1e-12)


@pytest.mark.parametrize("name, cell, says", [
    ("layout_netlist_missing.spice", "pair", "no such netlist"),
    ("layout_netlist.spice", "other", "no subcircuit other"),
    ("layout_netlist_garbled.spice", "pair", "cannot read the size of X0"),
])
def test_bad_netlist_fails(name, cell, says):
    with pytest.raises(layout.LayoutError, match=says):
        layout.read_netlist(CASES / name, cell)


def scaled_netlist(tmp_path, name, area, ports=None):
    ports = ports or ["vdd", "vss", "vbp"] + [f"d{unit}" for unit in range(SIZES[name][0])]
    path = tmp_path / f"{name}.spice"
    path.write_text(f"* scaled\n.subckt {name} {' '.join(ports)}\n"
                    f"X0 d0 vbp vdd vdd sg13_lv_pmos w={area:.9g}u l=1u\n.ends\n")
    return path


def drawn_area(path):
    gds = db.Layout()
    gds.read(str(path))
    top = gds.top_cell()
    activ = layout.flat_region(gds, top, layout.ACTIV)
    gates = activ & layout.flat_region(gds, top, layout.GATPOLY)
    return gates.area() * gds.dbu ** 2


@pytest.mark.parametrize("scale, passes", [(1.0009, True), (0.9991, True), (1.0011, False), (0.9989, False)])
def test_netlist_gate_area_just_inside_and_past_the_tolerance(built, tmp_path, scale, passes):
    name, path = built
    area = drawn_area(path)
    print(f"{name}: {area} um^2 drawn, netlist scaled by {scale}")
    netlist = scaled_netlist(tmp_path, name, area * scale)
    if passes:
        assert layout.check(path, name, *SIZES[name][:2], netlist=netlist).passed
    else:
        with pytest.raises(layout.LayoutError, match="is not the layout that was extracted"):
            layout.check(path, name, *SIZES[name][:2], netlist=netlist)


def test_netlist_without_a_drain_net_fails(built, tmp_path):
    name, path = built
    netlist = scaled_netlist(tmp_path, name, drawn_area(path), ports=["vdd", "vss", "vbp", "d0"])
    with pytest.raises(layout.LayoutError, match="has no net d1"):
        layout.check(path, name, *SIZES[name][:2], netlist=netlist)


def test_netlist_with_the_drains_as_inner_nets_passes(built, tmp_path):
    # a block such as dac8 keeps d0 to d7 inside, so they are nodes and not ports
    name, path = built
    units = SIZES[name][0]
    inner = "\n".join(f"R{unit} d{unit} vdd 1" for unit in range(units))
    netlist = tmp_path / f"{name}.spice"
    netlist.write_text(f"* block\n.subckt {name} vdd vss vbp\n{inner}\n"
                       f"X0 d0 vbp vdd vdd sg13_lv_pmos w={drawn_area(path):.9g}u l=1u\n.ends\n")
    assert layout.check(path, name, *SIZES[name][:2], netlist=netlist).passed


def test_netlist_without_a_supply_port_fails(built, tmp_path):
    name, path = built
    ports = ["vdd", "vbp"] + [f"d{unit}" for unit in range(SIZES[name][0])]
    netlist = scaled_netlist(tmp_path, name, drawn_area(path), ports=ports)
    with pytest.raises(layout.LayoutError, match="has no port vss"):
        layout.check(path, name, *SIZES[name][:2], netlist=netlist)
