"""Tests of the layout check"""

import math
import re

import pytest

from cases import layout_cases as cases
from pisgrid.checks import layout

CLEAN = {"centroid_offset_nm": 0.0, "dummy_gaps": 0, "dummies_untied": 0, "ntap_ring": 1, "ptap_ring": 1}


def run(tmp_path, draw, *args, units=2, segments=2):
    name = re.sub(r"\W+", "_", " ".join([draw.__name__] + [str(arg) for arg in args])).strip("_")
    print(f"case {name}")
    gds = draw(tmp_path / f"{name}.gds", *args)
    return layout.check(gds, units=units, segments=segments)


def has(result, phrase):
    return any(phrase in reason for reason in result.reasons)


# common centroid
def test_common_centroid_passes(tmp_path):
    result = run(tmp_path, cases.common_centroid)
    assert result.figures == CLEAN
    assert result.figures["centroid_offset_nm"] == 0.0
    assert result.passed and result.reasons == []


def test_segment_moved_one_grid_step(tmp_path):
    # A B / B A with one A segment 5 nm to the right: A moves 5 / 2 = 2.5 nm and the
    # centre of all four 5 / 4 = 1.25 nm, so A and B are both 1.25 nm off.
    result = run(tmp_path, cases.moved_segment, 1)
    assert result.figures["centroid_offset_nm"] == pytest.approx(1.25, rel=1e-9)
    assert not result.passed and has(result, "centroid")


def test_segment_moved_one_step_on_both_axes(tmp_path):
    # The same move on x and on y: 1.25 nm on each axis, so sqrt(2) * 1.25 = 1.7678 nm
    # as a distance, where a sum of the axes would give 2.5 nm.
    result = run(tmp_path, cases.moved_diagonally)
    assert result.figures["centroid_offset_nm"] == pytest.approx(1.25 * 2 ** 0.5, rel=1e-9)
    assert has(result, "centroid")


@pytest.mark.parametrize("line", [1, 2])
def test_swapped_units(tmp_path, line):
    # Swapping the two units of one row leaves each unit in a column of its own, half a
    # column pitch, (3440 + 600) / 2 = 2020 nm, either side of the centre.
    result = run(tmp_path, cases.swapped, line)
    assert result.figures["centroid_offset_nm"] == pytest.approx(2020.0, rel=1e-9)
    assert has(result, "centroid")


@pytest.mark.parametrize("moves", [{0: 5, 1: 10}, {0: 10, 1: 5}])
def test_worst_unit_sets_the_offset(tmp_path, moves):
    # ABCD / DCBA. With d0 moved 5 nm and d1 10 nm, d0 moves 2.5 nm, d1 5 nm and the centre
    # 15 / 8 = 1.875 nm, so d0 is 0.625 nm off, d2 and d3 1.875 nm, d1 5 - 1.875 = 3.125 nm.
    # Reversed, d0 is the worst at 3.125 nm.
    result = run(tmp_path, cases.four_units, moves, units=4)
    assert result.figures["centroid_offset_nm"] == pytest.approx(3.125, rel=1e-9)
    assert has(result, "centroid")


# dummy ring
def test_corner_dummy_missing_passes(tmp_path):
    result = run(tmp_path, cases.missing_dummy, "corner")
    assert result.figures == CLEAN
    assert result.passed


def test_side_dummy_missing_fails(tmp_path):
    result = run(tmp_path, cases.missing_dummy, "side")
    assert result.figures == dict(CLEAN, dummy_gaps=1)
    assert has(result, "dummy gap")


def test_dummy_gate_on_vbp_fails(tmp_path):
    result = run(tmp_path, cases.dummy_on_vbp)
    assert result.figures == dict(CLEAN, dummies_untied=1)
    assert has(result, "dummy not tied")


# guard rings
@pytest.mark.parametrize("draw, ring, other, reason", [
    (cases.open_ntap, "ntap_ring", "ptap_ring", "no closed ntap ring on vdd"),
    (cases.open_ptap, "ptap_ring", "ntap_ring", "no closed ptap ring on vss"),
])
def test_open_ring_fails(tmp_path, draw, ring, other, reason):
    result = run(tmp_path, draw)
    assert result.figures[ring] == 0 and result.figures[other] == 1
    assert has(result, reason)
    assert len(result.reasons) == 1


@pytest.mark.parametrize("draw, net, ring, reason", [
    (cases.ntap_on, "vring", "ntap_ring", "no closed ntap ring on vdd"),
    (cases.ptap_on, "vsub", "ptap_ring", "no closed ptap ring on vss"),
])
def test_ring_on_another_net_fails(tmp_path, draw, net, ring, reason):
    result = run(tmp_path, draw, net)
    assert result.figures[ring] == 0
    assert has(result, reason)


def test_ring_under_psd_in_the_well_is_no_ntap_ring(tmp_path):
    result = run(tmp_path, cases.ntap_under_psd)
    assert result.figures == dict(CLEAN, ntap_ring=0)
    assert has(result, "no closed ntap ring on vdd")


def test_ptap_ring_is_no_ntap_ring(tmp_path):
    result = run(tmp_path, cases.without_ntap)
    assert result.figures == dict(CLEAN, ntap_ring=0)
    assert has(result, "no closed ntap ring on vdd")


def test_wide_nwell_passes(tmp_path):
    result = run(tmp_path, cases.wide_well)
    assert result.figures == CLEAN
    assert result.passed


def test_replica_outside_the_ring_is_left_out(tmp_path):
    result = run(tmp_path, cases.with_replica)
    assert result.figures == CLEAN
    assert result.passed


# cannot decide
def test_third_unit_group(tmp_path):
    with pytest.raises(layout.LayoutError, match="found 3 unit groups"):
        run(tmp_path, cases.third_unit)


def test_ninth_unit_group(tmp_path):
    with pytest.raises(layout.LayoutError, match="found 9 unit groups, expected 8"):
        run(tmp_path, cases.ninth_unit, units=8)


def test_units_of_three_segments(tmp_path):
    with pytest.raises(layout.LayoutError, match=r"\b3\b"):
        run(tmp_path, cases.uneven_units)


def test_missing_drain_label(tmp_path):
    with pytest.raises(layout.LayoutError, match="label d1"):
        run(tmp_path, cases.missing_label, 1)


@pytest.mark.parametrize("draw, message", [
    (None, "no such file"),
    (cases.empty, "empty file"),
    (cases.garbled, "cannot read"),
    (cases.metal_only, "no PMOS"),
])
def test_unreadable_layout(tmp_path, capsys, draw, message):
    gds = tmp_path / "absent.gds"
    if draw:
        gds = draw(tmp_path / f"{draw.__name__}.gds")
    print(f"case {gds.name}")
    with pytest.raises(layout.LayoutError, match=message):
        layout.check(gds, units=2, segments=2)
    assert layout.main([str(gds), "--units", "2", "--segments", "2"]) == 2
    assert "layout: ERROR" in capsys.readouterr().out


# command line
def core_seconds(lines):
    """Return core_s, after checking that it is the last figure and stands just before the verdict."""
    figures = [index for index, line in enumerate(lines) if re.match(r"\w+ = ", line)]
    assert lines[figures[-1]].startswith("core_s = ")
    assert figures[-1] == len(lines) - 2
    assert lines[-3] == "layout: CPU time of the check process"
    seconds = float(lines[-2].split(" = ")[1])
    assert math.isfinite(seconds) and seconds > 0
    return seconds


def test_command_line_pass(tmp_path, capsys):
    gds = cases.common_centroid(tmp_path / "common_centroid.gds")
    print(f"case {gds.name}")
    status = layout.main([str(gds), "--cell", cases.TOP, "--units", "2", "--segments", "2"])
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert status == 0
    for name in CLEAN:
        assert sum(line.startswith(f"{name} = ") for line in lines) == 1, name
    print(f"core_s {core_seconds(lines)}")
    assert lines[-1] == "layout: PASS"


def test_command_line_fail(tmp_path, capsys):
    gds = cases.moved_segment(tmp_path / "moved_segment.gds")
    print(f"case {gds.name}")
    status = layout.main([str(gds), "--cell", cases.TOP, "--units", "2", "--segments", "2"])
    output = capsys.readouterr().out
    print(output)
    assert status == 1
    assert "layout: FAIL" in output
    core_seconds(output.splitlines())
    assert output.splitlines()[-1].startswith("layout: FAIL, ")
