# Unit array generator and dac_array layout tests

from fractions import Fraction

import klayout.db as kdb
import pytest

from layout_helpers import on_vdd, trace
from pisgrid.blocks import dac_array
from pisgrid.primitives import unit_array
from pisgrid.tech import PITCH, RULES, WIDTH

WIRE_WIDTH = max(WIDTH.values())

PORTS = {"vdd", "vss", "vbp"} | {f"d{unit}" for unit in range(8)}


# pattern arithmetic
@pytest.mark.parametrize("units, segments, rows", [(8, 4, 4), (4, 4, 4), (8, 4, 2), (3, 4, 4), (2, 2, 1)])
def test_every_unit_centroid_is_the_centre(units, segments, rows):
    grid = unit_array.pattern(units, segments, rows)
    print(f"{units} x {segments} in {rows} rows: {grid}")
    centre = (Fraction(len(grid[0]) - 1, 2), Fraction(rows - 1, 2))
    found = unit_array.centroids(grid)
    assert sorted(found) == list(range(units))
    assert all(found[unit] == centre for unit in found)
    assert all(sum(line.count(unit) for line in grid) == segments for unit in range(units))


def test_dac_pattern_spreads_each_unit_over_every_row():
    grid = unit_array.pattern(8, 4, 4)
    for line in grid:
        assert sorted(line) == list(range(8))


@pytest.mark.parametrize("units, segments, rows, says", [
    (8, 3, 4, "3 segments"),
    (1, 5, 1, "5 segments"),
    (8, 4, 3, "32 segments do not fill 3 rows"),
    (5, 2, 5, "unit"),
    (8, 0, 4, "segments"),
    (8, 4.0, 4, "segments"),
])
def test_pattern_that_cannot_be_common_centroid_is_refused(units, segments, rows, says):
    with pytest.raises(ValueError, match=says):
        unit_array.pattern(units, segments, rows)


def test_odd_count_is_refused_by_the_generator():
    with pytest.raises(ValueError, match="3 segments"):
        unit_array.UnitArray("odd", 8, 3, 4, dict(dac_array.SEGMENT))


def test_nmos_and_odd_fingers_are_refused():
    with pytest.raises(ValueError, match="pmos"):
        unit_array.UnitArray("n", 4, 4, 4, dict(kind="nmos", w=2000, l=1000, nf=2))
    with pytest.raises(ValueError, match="even finger"):
        unit_array.UnitArray("odd", 4, 4, 4, dict(kind="pmos", w=2000, l=1000, nf=1))


def test_drain_names_must_match_the_units():
    with pytest.raises(ValueError, match="drain names"):
        unit_array.UnitArray("names", 4, 4, 4, dict(kind="pmos", w=2000, l=1000, nf=2), drains=["a", "b"])


# built layouts
@pytest.fixture(scope="module", params=["dac_array", "unit_array_4x4"])
def built(request, build_array):
    generator, path = build_array(request.param)
    layout = kdb.Layout()
    layout.read(str(path))
    return generator, layout


def layer(layout, number, datatype=0):
    return layout.layer(number, datatype)


def test_one_cell_on_the_grid(built):
    generator, layout = built
    top = layout.top_cell()
    assert top.name == generator.name
    assert layout.cells() == 1
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_box():
                box = shape.box
                assert all(value % 5 == 0 for value in (box.left, box.bottom, box.right, box.top))


def test_ports_are_labelled_on_metal(built):
    generator, layout = built
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in layout.top_cell().shapes(index).each():
            if shape.is_text():
                labels[shape.text.string] = (info.layer, info.datatype)
    expected = {"vdd", "vss", "vbp"} | set(generator.drains)
    assert set(labels) == expected
    assert all(datatype == 2 and number in (8, 10, 30, 50) for number, datatype in labels.values())
    if generator.name == "dac_array":
        assert set(labels) == PORTS


def test_wires_run_on_the_routing_tracks(built):
    # Metal3 runs vertically and Metal2 and Metal4 horizontally, each centred on a 420 nm track.
    # Shapes under 1 um are via pads and template pieces, which are not wires. The plates, straps and
    # bands of the vdd grid lie between the tracks and must be on vdd.
    generator, layout = built
    nets = trace(layout, "array")
    top = layout.top_cell()
    pitch = PITCH["Metal3"]
    checked = grid = 0
    for number, axis in ((10, "y"), (30, "x"), (50, "y")):
        for shape in top.shapes(layer(layout, number)).each():
            box = shape.box
            if max(box.width(), box.height()) < 1000:
                continue
            long_axis = "x" if box.width() > box.height() else "y"
            if long_axis == axis and min(box.width(), box.height()) <= WIRE_WIDTH:
                continue
            middle = (box.left + box.right) if axis == "x" else (box.bottom + box.top)
            if middle % (2 * pitch) or min(box.width(), box.height()) > WIRE_WIDTH:
                assert on_vdd(nets, (number, 0), box), f"layer {number} shape {box} is off the tracks and not on vdd"
                grid += 1
                continue
            checked += 1
    # every active segment has a drain riser of its own on a track
    risers = sum(segment[2] is not None for segment in generator.segments)
    print(f"{checked} wires on tracks, {grid} shapes of the vdd grid, {risers} active segments")
    assert checked > risers and grid > 0


def test_segment_and_dummy_counts(built):
    generator, layout = built
    active = [segment for segment in generator.segments if segment[2] is not None]
    dummies = [segment for segment in generator.segments if segment[2] is None]
    assert len(active) == generator.units * 4
    assert len(dummies) == 2 * (generator.rows + 2) + 2 * generator.columns
    gates = kdb.Region(layout.top_cell().begin_shapes_rec(layer(layout, 5))) & \
        kdb.Region(layout.top_cell().begin_shapes_rec(layer(layout, 1)))
    assert gates.count() == 2 * len(generator.segments)


def test_dummy_ring_surrounds_every_active_segment(built):
    generator, _ = built
    taken = {(row, column) for row, column, _, _ in generator.segments}
    for row, column, unit, _ in generator.segments:
        if unit is None:
            continue
        for step in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            assert (row + step[0], column + step[1]) in taken


def test_gate_area_centroids_meet_at_the_centre_in_database_units(built):
    generator, layout = built
    top = layout.top_cell()
    gates = kdb.Region(top.begin_shapes_rec(layer(layout, 5))) & kdb.Region(top.begin_shapes_rec(layer(layout, 1)))
    gates.merged_semantics = False
    sums = {}
    for row, column, unit, (x0, y0, x1, y1) in generator.segments:
        if unit is None:
            continue
        inside = gates.interacting(kdb.Region(kdb.Box(x0, y0, x1, y1)))
        assert inside.count() == 2
        total = sums.setdefault(unit, [0, 0, 0])
        for polygon in inside.each():
            box = polygon.bbox()
            area = box.width() * box.height()
            total[0] += area * (box.left + box.right)
            total[1] += area * (box.bottom + box.top)
            total[2] += 2 * area
    centroids = {unit: (Fraction(x, a), Fraction(y, a)) for unit, (x, y, a) in sums.items()}
    every = [sum(values[index] for values in sums.values()) for index in range(3)]
    centre = (Fraction(every[0], every[2]), Fraction(every[1], every[2]))
    print(f"centre {float(centre[0]):.1f} nm, {float(centre[1]):.1f} nm")
    assert len(centroids) == generator.units
    assert all(value == centre for value in centroids.values())


def test_main_writes_the_second_size(tmp_path):
    path = tmp_path / "unit_array_4x4.gds"
    assert unit_array.main(["unit_array_4x4", str(path)]) == 0
    assert path.stat().st_size > 0


def test_main_usage():
    assert unit_array.main([]) == 2
    assert unit_array.main(["nokit_array", "out.gds"]) == 2
    assert dac_array.main([]) == 2


def test_metal4_keeps_the_wide_metal_space(built):
    # the bands and rails are wider than 0.3 um, so every Metal4 gap must be at least Mn.e
    generator, layout = built
    metal4 = kdb.Region(layout.top_cell().begin_shapes_rec(layer(layout, 50))).merged()
    close = metal4.space_check(RULES["mx_space_wide"])
    print(f"{metal4.count()} Metal4 shapes, {close.count()} gaps under {RULES['mx_space_wide']} nm")
    assert metal4.count() > 0
    assert close.is_empty()
