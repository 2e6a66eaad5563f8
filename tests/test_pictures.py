"""Tests of the layout pictures"""

import struct

import pytest

from pisgrid import pictures
from pisgrid.blocks import dac_unit


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# layouts that cannot be drawn
def test_missing_layout_fails(tmp_path):
    with pytest.raises(pictures.PictureError, match="no such file"):
        pictures.render(tmp_path / "dac_unit.gds", tmp_path / "dac_unit.png")


def test_empty_layout_fails(tmp_path):
    gds = tmp_path / "dac_unit.gds"
    gds.write_bytes(b"")
    with pytest.raises(pictures.PictureError, match="empty file"):
        pictures.render(gds, tmp_path / "dac_unit.png")
    assert pictures.main([str(tmp_path / "img"), str(gds)]) == 1


# a fresh dac_unit
def test_dac_unit_picture(tmp_path):
    gds = tmp_path / "dac_unit.gds"
    print(f"building {gds}")
    assert dac_unit.main([str(gds)]) == 0
    assert pictures.main([str(tmp_path / "img"), str(gds)]) == 0
    width, height = png_size(tmp_path / "img" / "dac_unit.png")
    print(f"picture {width} x {height} px")
    assert width == pictures.WIDTH
    assert height > width
