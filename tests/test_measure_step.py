"""Tests of the step response figures"""

import math

import pytest

from pisgrid.measure import step
from pisgrid.measure.dc import MeasureError

TAU = 2e-9


def exponential(rising, tau=TAU, edge=20e-9, stop=200e-9, sample=10e-12, levels=(0.0, 10e-6)):
    times = [index * sample for index in range(int(stop / sample) + 1)]
    low, high = levels if rising else levels[::-1]
    values = [low if time < edge else high + (low - high) * math.exp(-(time - edge) / tau) for time in times]
    return times, values


# settling of a first-order step
@pytest.mark.parametrize("rising", [True, False])
def test_first_order_step_settles_after_tau_log_band(rising):
    times, values = exponential(rising)
    settle, height = step.settling(times, values, 20e-9, 200e-9)
    print(f"rising {rising}: {settle * 1e9:.3f} ns")
    assert settle == pytest.approx(TAU * math.log(1 / 0.005), rel=1e-3)
    assert height == pytest.approx(10e-6 if rising else -10e-6, rel=1e-6)


def test_band_just_past_takes_longer():
    times, values = exponential(True)
    inside, _ = step.settling(times, values, 20e-9, 200e-9, band=0.0051)
    outside, _ = step.settling(times, values, 20e-9, 200e-9, band=0.0049)
    assert inside < TAU * math.log(1 / 0.005) < outside


# a late excursion sets the time, wherever it sits
@pytest.mark.parametrize("sign", [1, -1])
def test_late_excursion_sets_the_time(sign):
    times, values = exponential(True)
    values = [value + sign * 0.2e-6 * (50e-9 <= time <= 60e-9) for time, value in zip(times, values)]
    settle, _ = step.settling(times, values, 20e-9, 200e-9)
    assert settle == pytest.approx(40e-9, abs=20e-12)


# the smallest step: 1 % of the larger level, and never below 1 nA
@pytest.mark.parametrize("levels, switches", [
    ((10e-6, 10.11e-6), True),
    ((10e-6, 10.09e-6), False),
    ((0.0, 1.1e-9), True),
    ((0.0, 0.9e-9), False),
    ((5e-12, 0.205e-9), False),
])
@pytest.mark.parametrize("rising", [True, False])
def test_steps_either_side_of_the_smallest(levels, switches, rising):
    times, values = exponential(rising, levels=levels)
    print(f"levels {levels[0]:g} A and {levels[1]:g} A, rising {rising}")
    if switches:
        _, height = step.settling(times, values, 20e-9, 200e-9, rises=rising)
        assert abs(height) == pytest.approx(levels[1] - levels[0], rel=1e-6)
    else:
        with pytest.raises(MeasureError, match="the current does not switch: its levels before the edge and "
                                               "at the end of the window are"):
            step.settling(times, values, 20e-9, 200e-9, rises=rising)


def test_flat_current_does_not_switch():
    times = [index * 1e-9 for index in range(300)]
    with pytest.raises(MeasureError, match="does not switch: its levels .* are 1e-06 A and 1e-06 A"):
        step.settling(times, [1e-6] * 300, 20e-9, 200e-9)


# a step the wrong way fails, a step either way passes when no way is asked for
@pytest.mark.parametrize("rising", [True, False])
def test_step_the_wrong_way_fails(rising):
    times, values = exponential(rising)
    says = "must fall but rises from 0 A to 1e-05 A" if rising else "must rise but falls from 1e-05 A to "
    with pytest.raises(MeasureError, match=says):
        step.settling(times, values, 20e-9, 200e-9, rises=not rising)
    for rises in (rising, None):
        settle, _ = step.settling(times, values, 20e-9, 200e-9, rises=rises)
        assert settle == pytest.approx(TAU * math.log(1 / 0.005), rel=1e-3)


# bad input


def test_window_outside_the_run_fails():
    times, values = exponential(True)
    with pytest.raises(MeasureError, match="does not fit"):
        step.settling(times, values, 20e-9, 300e-9)


def test_signal_outside_the_band_at_the_end_fails():
    times, values = exponential(True)
    values[-1] += 1e-6
    with pytest.raises(MeasureError, match="end of the window"):
        step.settling(times, values, 20e-9, 200e-9)


def test_crossing_is_interpolated():
    assert step.crossing([0.0, 1.0, 2.0], [0.0, 0.0, 1.2], 0.6, 0.0, 2.0) == pytest.approx(1.5)
    assert step.crossing([0.0, 1.0, 2.0], [1.2, 1.2, 0.0], 0.6, 0.0, 2.0) == pytest.approx(1.5)
    with pytest.raises(MeasureError, match="no crossing"):
        step.crossing([0.0, 1.0, 2.0], [0.0, 0.0, 0.0], 0.6, 0.0, 2.0)


def test_table_missing_short_and_garbled_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        step.read_table(tmp_path / "none.txt", ["v(sel)"])
    (tmp_path / "short.txt").write_text("time v(sel)\n0 0\n")
    with pytest.raises(MeasureError, match="rows"):
        step.read_table(tmp_path / "short.txt", ["v(sel)"])
    (tmp_path / "garbled.txt").write_text("time v(sel)\n0 0\n1e-9 x\n")
    with pytest.raises(MeasureError, match="not a number"):
        step.read_table(tmp_path / "garbled.txt", ["v(sel)"])
    (tmp_path / "other.txt").write_text("time v(out)\n0 0\n1e-9 1\n")
    with pytest.raises(MeasureError, match="no column"):
        step.read_table(tmp_path / "other.txt", ["v(sel)"])
