# Width-cut fault of dac8: the patch applied to a copy, and the GDS it builds

import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from pisgrid.blocks import dac_array
from pisgrid.primitives.unit_array import UnitArray

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "unit_width_cut.patch"
CUT = 3
ACTIV = (1, 0)

# every change of the drawn shapes lies within this distance of a cut segment's diffusion
MARGIN = 1000


def build_gds(root, folder):
    """Build dac_array with the generator of root and return the layout read back."""
    path = folder / "dac_array.gds"
    print(f"building {path} from {root}")
    done = subprocess.run([sys.executable, "-m", "pisgrid.blocks.dac_array", str(path)], cwd=root,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    layout = kdb.Layout()
    layout.read(str(path))
    return layout


@pytest.fixture(scope="module")
def patched(tmp_path_factory):
    """Return a copy of the generator and the schematics with the patch applied, and what patch printed."""
    assert shutil.which("patch"), "patch is not on PATH"
    copy = tmp_path_factory.mktemp("unit_width_cut")
    for folder in ("pisgrid", "schematics"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 0, done.stdout + done.stderr
    return copy, done.stdout


@pytest.fixture(scope="module")
def layouts(patched, tmp_path_factory):
    clean = build_gds(ROOT, tmp_path_factory.mktemp("clean_gds"))
    cut = build_gds(patched[0], tmp_path_factory.mktemp("cut_gds"))
    return clean, cut


@pytest.fixture(scope="module")
def segments():
    """Return {unit: [diffusion box of each segment]} of the clean array, in database units."""
    array = UnitArray("dac_array", dac_array.UNITS, dac_array.SEGMENTS, dac_array.ROWS, dict(dac_array.SEGMENT))
    array.build()
    found = {}
    for _, _, unit, box in array.segments:
        if unit is not None:
            found.setdefault(unit, []).append(kdb.Box(*box))
    return found


def layer_region(layout, index):
    return kdb.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def test_patch_says_it_is_a_deliberate_test_bug():
    assert PATCH.read_text().startswith("Deliberate test bug:")


def test_patch_applies_cleanly(patched):
    _, printed = patched
    lines = [line for line in printed.splitlines() if line.strip()]
    assert lines and all(line.startswith("patching file ") for line in lines), printed
    assert not re.search(r"fuzz|offset|reject", printed, re.IGNORECASE)


def test_schematic_cuts_exactly_the_four_segments_of_one_unit(patched):
    clean = (ROOT / "schematics" / "dac_array.spice").read_text().splitlines()
    cut = (patched[0] / "schematics" / "dac_array.spice").read_text().splitlines()
    assert len(clean) == len(cut)
    changed = [(before, after) for before, after in zip(clean, cut) if before != after]
    assert [after.split()[0] for _, after in changed] == [f"XU{CUT}S{segment}" for segment in range(4)]
    for before, after in changed:
        assert " w=10u " in before and after == before.replace(" w=10u ", " w=8u ")


def test_gds_changes_the_segments_of_exactly_one_unit(layouts, segments):
    clean, cut = layouts
    assert clean.dbu == cut.dbu == 0.001

    # the clean diffusion of every segment lies in its box, so the boxes are in the frame of the GDS
    clean_activ = layer_region(clean, clean.find_layer(*ACTIV))
    for boxes in segments.values():
        for box in boxes:
            assert (kdb.Region(box) - clean_activ).is_empty()

    # every change of every layer lies near the cut unit's segments
    near = kdb.Region()
    for box in segments[CUT]:
        near.insert(box.enlarged(MARGIN, MARGIN))
    changed = kdb.Region()
    for index in clean.layer_indexes():
        info = clean.get_info(index)
        other = cut.find_layer(info.layer, info.datatype)
        assert other is not None, f"layer {info} is missing from the patched GDS"
        difference = layer_region(clean, index) ^ layer_region(cut, other)
        outside = difference - near
        assert outside.is_empty(), f"layer {info} changes outside unit {CUT}: {outside.bbox()}"
        changed += difference
    assert not changed.is_empty()

    # each cut segment loses a fifth of its diffusion, and no other segment loses any
    cut_activ = layer_region(cut, cut.find_layer(*ACTIV))
    for unit, boxes in segments.items():
        for box in boxes:
            area = (kdb.Region(box) & cut_activ).area()
            expected = box.area() * 4 // 5 if unit == CUT else box.area()
            assert area == expected, f"unit {unit} segment at {box}: diffusion {area} dbu^2, expected {expected}"
