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
FAULTS = ROOT / "tests" / "faults"

# units, segments and active rows of each size
SIZES = {"dac_array": (8, 4, 4), "unit_array_4x4": (4, 4, 4)}


@pytest.fixture(scope="module", params=sorted(SIZES))
def built(request, build_array):
    _, path = build_array(request.param)
    return request.param, path


def damaged(built, tmp_path, fault):
    name, path = built
    copy = tmp_path / path.name
    shutil.copy(path, copy)
    print(f"damaging {copy} with {fault}")
    subprocess.run([sys.executable, str(FAULTS / f"{fault}.py"), str(copy)], check=True, cwd=FAULTS)
    return layout.check(copy, name, *SIZES[name][:2])


# clean arrays
def test_built_array_passes_with_every_figure_at_its_limit(built):
    name, path = built
    result = layout.check(path, name, *SIZES[name][:2])
    print(result.figures, result.notes)
    assert result.passed, result.reasons
    assert result.figures == {"centroid_offset_nm": 0.0, "dummy_gaps": 0, "dummies_untied": 0,
                              "ntap_ring": 1, "ptap_ring": 1}


# damaged copies
# A lost dummy column leaves the outer active segment of every active row without its
# left neighbour, so the expected count is the number of active rows.
def test_deleted_dummy_column_leaves_one_gap_per_active_row(built, tmp_path):
    result = damaged(built, tmp_path, "dummy_column_deleted")
    assert result.figures["dummy_gaps"] == SIZES[built[0]][2]
    assert any("dummy gap" in reason for reason in result.reasons)
    assert result.figures["ntap_ring"] == 1 and result.figures["ptap_ring"] == 1


@pytest.mark.parametrize("fault, lost, kept", [("ntap_ring_deleted", "ntap_ring", "ptap_ring"),
                                               ("ptap_ring_deleted", "ptap_ring", "ntap_ring")])
def test_deleted_ring_fails_on_its_own(built, tmp_path, fault, lost, kept):
    result = damaged(built, tmp_path, fault)
    assert result.figures[lost] == 0
    assert result.figures[kept] == 1
    assert result.figures["dummy_gaps"] == 0
    assert any(f"no closed {lost[:4]} ring" in reason for reason in result.reasons)


# extracted netlist
def test_netlist_ports_and_pmos_gate_area_are_read():
    ports, area = layout.read_netlist(CASES / "layout_netlist.spice", "pair")
    assert ports == ["vdd", "vss", "vbp", "d0", "d1"]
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


def test_netlist_without_a_drain_port_fails(built, tmp_path):
    name, path = built
    netlist = scaled_netlist(tmp_path, name, drawn_area(path), ports=["vdd", "vss", "vbp", "d0"])
    with pytest.raises(layout.LayoutError, match="has no port d1"):
        layout.check(path, name, *SIZES[name][:2], netlist=netlist)
