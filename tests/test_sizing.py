# Sizing study arithmetic

import importlib.util
import math
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "sizing" / "run.py"
spec = importlib.util.spec_from_file_location("sizing_run", SCRIPT)
sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizing)


def test_hand_sigma_matches_a_worked_figure():
    # 10 /V x 2.2 mV / 10 um = 0.22 %, 0.33 % / 10 um = 0.033 %
    threshold, beta, total = sizing.hand_sigma(10.0, 100.0)
    assert threshold == pytest.approx(0.22)
    assert beta == pytest.approx(0.033)
    assert total == pytest.approx(math.hypot(0.22, 0.033))


def test_hand_sigma_quarter_area_doubles():
    assert sizing.hand_sigma(8.0, 25.0)[2] == pytest.approx(2 * sizing.hand_sigma(8.0, 100.0)[2])


@pytest.mark.parametrize("gm_id, area", [(0.0, 100.0), (10.0, 0.0), (-1.0, 25.0)])
def test_hand_sigma_refuses_bad_input(gm_id, area):
    with pytest.raises(ValueError):
        sizing.hand_sigma(gm_id, area)


def points_with(margins):
    points = {}
    for (corner, vout, name), margin in margins.items():
        point = points.setdefault((corner, vout, False), {"vds": {}, "vdss": {}})
        point["vds"][name] = 0.2 + margin
        point["vdss"][name] = 0.2
    return points


# the smallest margin wins, in either order
@pytest.mark.parametrize("order", [(0.016, 0.018), (0.018, 0.016)])
def test_worst_margin_picks_the_smallest(order):
    margins = {("tt", 0.5, "xs1"): order[0], ("tt", 0.7, "xs1"): order[1],
               ("ss_hot", 0.5, "xs1"): 0.05, ("ss_hot", 0.7, "xs1"): 0.04}
    worst = sizing.worst_margin(points_with(margins), ["tt", "ss_hot"], ["xs1"], outputs=(0.5, 0.7))
    assert worst[0] == pytest.approx(0.016)
    assert worst[2] == (0.5 if order[0] < order[1] else 0.7)


def test_worst_margin_reports_a_device_out_of_saturation():
    margins = {("tt", 0.5, "xc"): 0.01, ("tt", 0.5, "xs1"): -0.001}
    worst = sizing.worst_margin(points_with(margins), ["tt"], ["xs1", "xc"], outputs=(0.5,))
    assert worst[0] < 0 and worst[3] == "xs1"


def test_worst_margin_needs_points():
    with pytest.raises(ValueError):
        sizing.worst_margin({}, [], ["xs1"])
    with pytest.raises(KeyError):
        sizing.worst_margin({}, ["tt"], ["xs1"], outputs=(0.5,))
