# Array drop study arithmetic

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "array_drop.py"
spec = importlib.util.spec_from_file_location("array_drop", SCRIPT)
drop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(drop)

CASES = Path(__file__).parent / "cases"


def device_lines():
    return {line.split()[0]: line for line in (CASES / "array_drop_devices.spice").read_text().splitlines()
            if line[:1] in "XR"}


def sources(name):
    print(f"case {name}")
    return drop.read_sources(CASES / name)


# source node from either terminal order
@pytest.mark.parametrize("device, unit, node", [
    ("X0", "d3", "vdd__label8xt55"),
    ("X1", "d5", "vdd__label8xt39"),
])
def test_source_is_the_vdd_terminal(device, unit, node):
    assert drop.source_node(device_lines()[device]) == (device.lower(), unit, node)


def test_dummy_and_resistor_are_skipped():
    lines = device_lines()
    assert drop.source_node(lines["X2"]) is None
    assert drop.source_node(lines["R0"]) is None


def test_active_device_without_a_vdd_terminal_fails():
    line = device_lines()["X0"].replace("vdd__label8xt55", "d3__label3xt4")
    with pytest.raises(drop.MeasureError, match="one terminal on vdd"):
        drop.source_node(line)


# ratio of measured to predicted shift
@pytest.mark.parametrize("measured, within", [
    (-0.1602, True), (-0.1598, False),
    (-0.2498, True), (-0.2502, False),
    (0.2, False), (-0.4, False),
])
def test_ratio_verdict(measured, within):
    ratio, verdict = drop.judge(measured, -0.2)
    print(f"ratio {ratio:.4f}")
    assert verdict is within


def test_prediction_is_a_loss():
    assert drop.predicted_pct(13.34, 163e-6) == pytest.approx(-0.217442)


def test_zero_prediction_fails():
    with pytest.raises(drop.MeasureError):
        drop.judge(-0.2, 0.0)


# least and largest drop, in both orders
@pytest.mark.parametrize("name", ["array_drop_least_first.txt", "array_drop_largest_first.txt"])
def test_least_and_largest_drop(name):
    figures = drop.drop_figures(1.2, sources(name))
    assert figures["least"] == pytest.approx(150e-6)
    assert figures["largest"] == pytest.approx(170e-6)
    assert figures["mean"] == pytest.approx(160e-6)
    assert list(figures["units"]) == list(drop.UNITS)


# bad echo files
@pytest.mark.parametrize("name, says", [
    ("array_drop_missing.txt", "no such file"),
    ("array_drop_garbled.txt", "expected a device, a unit and a voltage"),
    ("array_drop_unit_missing.txt", "no source of d5"),
])
def test_bad_sources_fail(name, says):
    with pytest.raises(drop.MeasureError, match=says):
        sources(name)


def test_missing_segment_quantity_fails(tmp_path):
    (tmp_path / "segment.txt").write_text("gm 3.3e-05\nids 2.5e-06\n")
    with pytest.raises(drop.MeasureError, match="no gds"):
        drop.read_values(tmp_path / "segment.txt", drop.QUANTITIES)
