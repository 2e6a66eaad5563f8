# NTF, continuous-time loop, behavioural loop and SNDR of the loop study

import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from pisgrid.loop import ct, dwa, ntf, sim, spectrum, study
from pisgrid.measure import MeasureError

COUNT = 2 ** 12
TONE = 5
BAND = COUNT // 128


@pytest.fixture(scope="module")
def design():
    return ntf.butterworth_ntf(ntf.ORDER, study.FIRST_CUTOFF / study.CUTOFF_STEP)


@pytest.fixture(scope="module")
def loop(design):
    return ct.synthesise(design)[0]


def short_run(loop, dbfs=study.DBFS, **options):
    return sim.run(loop, study.amplitude(dbfs), COUNT, TONE, settle=256, **options)


def short_sndr(loop, **options):
    found = short_run(loop, **options)
    return spectrum.inband_sndr_db(found.codes - sim.FULL_SCALE, TONE, BAND)


# the reference's worked figures

def test_butterworth_example_gives_the_printed_coefficients():
    numerator, denominator = ntf.butterworth_highpass(3, 1 / 8)
    assert np.round(numerator, 4).tolist() == [0.6735, -2.0204, 2.0204, -0.6735]
    assert np.round(denominator, 4).tolist() == [1.0, -2.2192, 1.7151, -0.4535]


def test_scaled_example_is_a_valid_ntf():
    example = ntf.butterworth_ntf(3, 1 / 8)
    assert np.round(example.numerator, 4).tolist() == [1.0, -3.0, 3.0, -1.0]
    assert np.round(example.denominator, 4).tolist() == [1.0, -2.2192, 1.7151, -0.4535]
    assert abs(example.response(np.pi)) == pytest.approx(1 / 0.6735, rel=1e-4)
    assert abs(example.response(0.0)) < 1e-12


def test_second_order_nrz_example():
    k1, k2, difference = study.second_order_example()
    assert k1 == pytest.approx(1.5, abs=1e-9)
    assert k2 == pytest.approx(1.0, abs=1e-9)
    assert difference < 1e-9


def test_ntf_refuses_a_leading_coefficient_other_than_one():
    with pytest.raises(ValueError, match="NTF\\(infinity\\) must be 1"):
        ntf.NTF([0.6735, -2.0204, 2.0204, -0.6735], [1, -2.2192, 1.7151, -0.4535])


@pytest.mark.parametrize("cutoff", [0, 1, -0.1, 1.5])
def test_cutoff_outside_the_band_is_refused(cutoff):
    with pytest.raises(ValueError, match="cutoff"):
        ntf.butterworth_ntf(3, cutoff)


# the continuous-time loop

@pytest.mark.parametrize("delay", [0.0, 0.25, 0.5, 1.0])
def test_synthesised_loop_matches_the_loop_filter_over_64_samples(design, delay):
    found, error = ct.synthesise(design, delay=delay)
    assert error <= 1e-9
    assert np.max(np.abs(found.impulse(64) - design.loop_impulse(64))) <= 1e-9


@pytest.mark.parametrize("scale", [0.1, 1.0, 3.0, 10.0])
def test_exponential_agrees_with_scipy(scale):
    from scipy.linalg import expm
    matrix = scale * np.random.default_rng(1).normal(size=(6, 6))
    reference = expm(matrix)
    assert np.max(np.abs(ct.exponential(matrix) - reference)) <= 1e-12 * np.max(np.abs(reference))


def test_exponential_refuses_a_matrix_that_is_not_finite():
    with pytest.raises(ValueError, match="not finite"):
        ct.exponential(np.array([[0.0, np.inf], [0.0, 0.0]]))


def test_pulse_states_of_the_chain_follow_the_closed_form():
    # a unit pulse from 0.5 to 1.5 into three integrators: x_i(t) = ((t - 0.5)^i - (t - 1.5)^i) / i!
    states = ct.pulse_states(3, 0.5, 6)
    for n in range(6):
        for order in (1, 2, 3):
            rise = max(n - 0.5, 0) ** order
            fall = max(n - 1.5, 0) ** order
            assert states[n, order - 1] == pytest.approx((rise - fall) / math.factorial(order), abs=1e-12)


def test_direct_path_is_the_only_term_at_sample_one(loop):
    bare = ct.Loop(loop.coefficients, 0.0, loop.delay)
    difference = loop.impulse(16) - bare.impulse(16)
    assert difference[1] == pytest.approx(loop.direct)
    assert np.all(difference[2:] == 0) and difference[0] == 0


def test_realised_ntf_of_the_synthesised_loop_is_the_design(design, loop):
    numerator, denominator = ct.realised_ntf(loop)
    assert np.allclose(numerator[:4], design.numerator, atol=1e-9)
    assert np.allclose(denominator[:4], design.denominator, atol=1e-9)
    assert abs(denominator[4]) < 1e-9


def test_half_sample_delay_without_the_direct_path_moves_the_poles(design, loop):
    _, denominator = ct.realised_ntf(ct.Loop(loop.coefficients, 0.0, loop.delay))
    assert not np.allclose(np.sort(np.abs(np.roots(denominator)))[-3:], np.sort(np.abs(design.poles())), atol=1e-3)


def test_whole_sample_delay_without_the_direct_path_diverges(design):
    designed, _ = ct.synthesise(design, delay=1.0)
    _, denominator = ct.realised_ntf(ct.Loop(designed.coefficients, 0.0, 1.0))
    assert np.max(np.abs(np.roots(denominator))) > 1


# SNDR

@pytest.mark.parametrize("power", [1e-6, 2e-6])
def test_sndr_of_a_sine_in_white_noise_of_known_power(power):
    # twenty seeded records of 2^16 samples, so the mean reading lies within 0.05 dB of its expectation
    count, tone_bin, band = 2 ** 16, 21, 2 ** 16 // 128
    sine = 2.0 * np.sin(2 * np.pi * tone_bin * np.arange(count) / count)
    readings = [spectrum.inband_sndr_db(sine + np.random.default_rng(seed).normal(0, math.sqrt(power), count),
                                        tone_bin, band) for seed in range(20)]

    # the noise bins are 2 to band less the tone's three, out of count / 2
    bins = band - 1 - 3
    expected = 10 * math.log10((2.0 ** 2 / 2) / (power * bins / (count // 2)))
    assert np.mean(readings) == pytest.approx(expected, abs=0.2)


def flat_noise(count, power):
    """Return noise with equal power in every bin 1 to count / 2 - 1."""
    index = np.arange(count)
    bins = np.arange(1, count // 2)
    amplitude = math.sqrt(2 * power / bins.size)
    phases = bins * np.pi / 2
    return amplitude * np.cos(2 * np.pi * np.outer(index, bins) / count + phases).sum(axis=1)


def test_a_tone_past_the_band_edge_is_not_counted_and_one_inside_is():
    count, tone_bin, band = 2 ** 13, 5, 2 ** 13 // 128
    index = np.arange(count)
    sine = 2.0 * np.sin(2 * np.pi * tone_bin * index / count)
    base = sine + flat_noise(count, 1e-6)
    clean = spectrum.inband_sndr_db(base, tone_bin, band)
    outside = spectrum.inband_sndr_db(base + 0.01 * np.sin(2 * np.pi * (band + 2) * index / count), tone_bin, band)
    inside = spectrum.inband_sndr_db(base + 0.01 * np.sin(2 * np.pi * (band - 1) * index / count), tone_bin, band)
    assert outside == pytest.approx(clean, abs=1e-6)
    assert inside < clean - 3


def test_sndr_refuses_a_tone_outside_the_band():
    with pytest.raises(ValueError, match="tone bin"):
        spectrum.inband_sndr_db(np.sin(np.arange(1024)), 20, 8)


# the behavioural loop

def test_ideal_loop_reaches_the_target_at_minus_3_dbfs(loop):
    assert short_sndr(loop) >= study.TARGET_DB - 3


def discrete_codes(design, inputs):
    """Return the codes of the error-feedback loop with NTF design and a signal transfer of 1."""
    numerator, denominator = design.numerator, design.denominator
    filtered = np.zeros(inputs.size)
    errors = np.zeros(inputs.size)
    codes = np.empty(inputs.size, dtype=int)
    for index, value in enumerate(inputs):
        # (NTF - 1) E, one sample late
        past = sum((numerator[k] - denominator[k]) * errors[index - k] for k in range(1, design.order + 1)
                   if index - k >= 0)
        past -= sum(denominator[k] * filtered[index - k] for k in range(1, design.order + 1) if index - k >= 0)
        filtered[index] = past
        wanted = value + past
        level = min(sim.FULL_SCALE, max(-sim.FULL_SCALE, math.floor(wanted + 0.5)))
        errors[index] = level - wanted
        codes[index] = level
    return codes


def test_sndr_of_the_continuous_time_loop_agrees_with_the_discrete_time_loop(design, loop):
    count, settle = COUNT, 256
    index = np.arange(-settle, count)
    inputs = study.amplitude(study.DBFS) * np.sin(2 * np.pi * TONE * (index + settle) / count)
    second = spectrum.inband_sndr_db(discrete_codes(design, inputs)[settle:], TONE, BAND)
    assert short_sndr(loop) == pytest.approx(second, abs=2.0)


def test_input_just_past_the_largest_stable_amplitude_overloads(loop):
    stable = study.largest_stable_dbfs(loop, start=-1.0, count=COUNT, tone_bin=TONE)
    assert stable is not None and -1.0 <= stable < study.HIGHEST_DBFS
    sim.run(loop, study.amplitude(stable), COUNT, TONE, study.SETTLE)
    with pytest.raises(sim.Overload, match="quantizer overload at sample"):
        sim.run(loop, study.amplitude(round(stable + study.AMPLITUDE_STEP_DB, 6)), COUNT, TONE, study.SETTLE)


def test_largest_stable_amplitude_is_none_when_the_start_overloads(loop):
    assert study.largest_stable_dbfs(loop, start=-0.05, count=COUNT, tone_bin=TONE) is None


def test_dwa_in_the_loop_selects_as_the_python_dwa(loop):
    found = sim.run(loop, study.amplitude(study.DBFS), COUNT, TONE, settle=0)
    assert np.array_equal(found.sel, dwa.selects(found.codes))


@pytest.mark.parametrize("selection", ["thermometer", "dwa_frozen"])
def test_fixed_mapping_takes_the_lowest_units(loop, selection):
    found = short_run(loop, selection=selection)
    expected = np.arange(8)[None, :] < found.codes[:, None]
    assert np.array_equal(found.sel, expected)


def test_random_selection_takes_as_many_units_as_the_code(loop):
    found = short_run(loop, selection="random", seed=3)
    assert np.array_equal(found.sel.sum(axis=1), found.codes)
    again = short_run(loop, selection="random", seed=3)
    assert np.array_equal(found.sel, again.sel)


def test_random_selection_needs_a_seed():
    with pytest.raises(ValueError, match="fixed seed"):
        sim.Selector("random")


def test_ideal_dac_level_is_the_code_less_four():
    dac = sim.Dac()
    for code in range(9):
        sel = np.arange(8) < code
        assert dac.level(sel) == pytest.approx(code - 4)


@pytest.mark.parametrize("first", [True, False])
def test_one_unit_20_percent_low_is_shaped_by_dwa_and_not_by_fixed_mapping(loop, first):
    figures = {}
    order = ("dwa", "thermometer") if first else ("thermometer", "dwa")
    for selection in order:
        figures[selection] = short_sndr(loop, dac=study.cut_dac(), selection=selection)
    assert figures["dwa"] > figures["thermometer"] + 20
    assert study.worse(figures) == "thermometer"


@pytest.mark.parametrize("figures, expected", [({"a": 80.0, "b": 70.0}, "b"), ({"b": 70.0, "a": 80.0}, "b")])
def test_worse_takes_the_lower_sndr_in_either_order(figures, expected):
    assert study.worse(figures) == expected


def test_worse_refuses_a_figure_that_is_not_a_number():
    with pytest.raises(ValueError, match="not a number"):
        study.worse({"dwa": float("nan"), "thermometer": 70.0})


# refused inputs

@pytest.mark.parametrize("outp, reason", [
    ([1.0] * 7, "needs 8 unit currents, got 7"),
    ([1.0] * 9, "needs 8 unit currents, got 9"),
    ([1.0] * 7 + [-1.0], "not positive"),
    ([1.0] * 7 + [0.0], "not positive"),
    ([1.0] * 7 + [float("nan")], "not a finite number"),
])
def test_unit_currents_that_are_no_currents_fail(outp, reason):
    with pytest.raises(ValueError, match=re.escape(reason)):
        sim.Dac(outp, [1.0] * 8)


def test_loop_takes_the_sixteen_currents_of_a_mismatch_run(loop):
    path = Path(__file__).parent / "cases" / "mismatch_forms_thermometer.txt"
    dac = sim.Dac.from_mismatch_run(path)
    assert dac.outp[2] == pytest.approx(10.048060e-6, rel=1e-6)
    assert dac.outn[2] == pytest.approx(10.048106e-6, rel=1e-6)
    assert short_sndr(loop, dac=dac) > short_sndr(loop, dac=dac, selection="thermometer") + 10


def test_missing_mismatch_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        sim.Dac.from_mismatch_run(tmp_path / "mismatch.txt")


def test_missing_charge_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        sim.Dac.from_charge_file(tmp_path / "edge_charges.csv")


def test_edge_area_of_one_unit_turning_on_and_off():
    charges = {(unit, output): (0.0, 0.0, 10e-6) for unit in range(8) for output in ("outp", "outn")}
    charges[(2, "outp")] = (3e-15, 5e-15, 10e-6)
    charges[(2, "outn")] = (7e-15, 11e-15, 10e-6)
    dac = sim.Dac([10e-6] * 8, [10e-6] * 8, charges)
    before = np.zeros(8, bool)
    after = before.copy()
    after[2] = True
    ts = 1 / 3.072e6
    scale = 20e-6 * ts
    assert dac.edge_area(before, after, ts) == pytest.approx(-(3e-15 + 11e-15) / scale)
    assert dac.edge_area(after, before, ts) == pytest.approx((5e-15 + 7e-15) / scale)


@pytest.mark.parametrize("current", [1.0, 4e-6])
def test_currents_in_other_units_than_the_edge_charges_fail(current):
    charges = {(unit, output): (1e-15, 1e-15, 10e-6) for unit in range(8) for output in ("outp", "outn")}
    with pytest.raises(ValueError, match="more than a factor of 2 apart"):
        sim.Dac([current] * 8, [current] * 8, charges)


def test_zero_edge_charges_leave_the_run_unchanged(loop):
    charges = {(unit, output): (0.0, 0.0, 1.0) for unit in range(8) for output in ("outp", "outn")}
    plain = short_run(loop)
    charged = short_run(loop, dac=sim.Dac(charges=charges))
    assert np.array_equal(plain.codes, charged.codes)


def test_run_of_2_to_the_14_takes_at_most_2_core_seconds(loop):
    found = sim.run(loop, study.amplitude(study.DBFS), 2 ** 14, TONE, settle=study.SETTLE)
    print(f"2^14 samples: {found.seconds:.2f} core s")
    assert found.seconds <= 2.0
