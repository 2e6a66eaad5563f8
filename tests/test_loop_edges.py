"""Tests of the switching-edge harmonic and the DWA model"""

import math

import numpy as np
import pytest

from pisgrid.loop import dwa, modulator, spectrum
from pisgrid.loop.edges import UnitEdges, pair_skew, second_harmonic_dbc, skew_for_dbc

FS = 3.072e6
TS = 1 / FS
COUNT = 2 ** 16
AMPLITUDE = modulator.FULL_SCALE * 10 ** (-3 / 20)

# Measured edge charges of dac_unit (ngspice-45, kit models, edge bench, largest step 5 ps)
MEASURED = {
    "first driver, extracted dac_unit, ss_hot": UnitEdges(10.0009e-6, 6.5493e-15, 6.0855e-15, 6.0728e-15, 6.5337e-15),
    "new driver, schematic of dac_unit, tt": UnitEdges(10.00261e-6, 7.1233e-15, 7.0979e-15, 7.0973e-15, 7.1235e-15),
    # final driver, signoff run of signoff/dac.toml at 1814c87, unit current from its unit_dc bench
    "final driver, extracted dac_unit, tt": UnitEdges(10.0026e-6, 6.37383e-15, 6.38399e-15, 6.38174e-15, 6.37194e-15),
    "final driver, extracted dac_unit, ss_hot": UnitEdges(10.0013e-6, 7.69836e-15, 7.69189e-15, 7.68991e-15,
                                                          7.69673e-15),
    "final driver, extracted dac_unit, ff_cold": UnitEdges(10.0064e-6, 5.82725e-15, 5.84302e-15, 5.8403e-15,
                                                           5.82537e-15),
}

def run_id(run):
    return run.replace(", ", "-").replace(" ", "_")


# a skewed harmonic must clear the floors by this much for the 1 dB comparison to hold
FLOOR_MARGIN = 20.0
AGREEMENT = 1.0


def sine(count, tone, amplitude, phase=0.0):
    return amplitude * np.sin(2 * np.pi * tone * np.arange(count) / count + phase)


def hand_dbc(skew):
    return 20 * math.log10(4 / (3 * math.pi) * skew / TS)


# hand values
@pytest.mark.parametrize("skew, expected", [(1e-9, -57.7), (25e-12, -89.7)])
def test_hand_values(skew, expected):
    found = second_harmonic_dbc(-skew, skew, TS)
    print(f"{skew * 1e12:g} ps: {found:.3f} dBc")
    assert found == pytest.approx(hand_dbc(skew), abs=1e-9)
    assert found == pytest.approx(expected, abs=0.05)


def test_either_sign_gives_the_same_harmonic():
    assert second_harmonic_dbc(30e-12, -20e-12, TS) == pytest.approx(second_harmonic_dbc(-30e-12, 20e-12, TS))
    assert second_harmonic_dbc(-20e-12, 30e-12, TS) == pytest.approx(second_harmonic_dbc(20e-12, -30e-12, TS))


def test_only_the_differential_skew_counts():
    assert second_harmonic_dbc(2e-9, 0.0, TS) == pytest.approx(hand_dbc(1e-9))
    assert second_harmonic_dbc(1.3e-9, 0.3e-9, TS) == pytest.approx(hand_dbc(0.5e-9))
    assert second_harmonic_dbc(40e-12, 40e-12, TS) == -math.inf


# inverse
@pytest.mark.parametrize("dbc", [-57.7, -75.0, -90.0, -110.0])
def test_inverse_round_trip(dbc):
    skew = skew_for_dbc(dbc, TS)
    print(f"{dbc} dBc: {skew * 1e12:.3f} ps")
    assert second_harmonic_dbc(skew, -skew, TS) == pytest.approx(dbc, abs=1e-9)


def test_inverse_hand_values():
    assert skew_for_dbc(-90.0, TS) == pytest.approx(24.27e-12, rel=1e-3)
    assert skew_for_dbc(hand_dbc(1e-9), TS) == pytest.approx(1e-9, rel=1e-12)


# refusals
@pytest.mark.parametrize("arguments", [
    (math.nan, 0.0, TS), (0.0, math.inf, TS), (0.0, 0.0, math.nan), (0.0, 0.0, 0.0), (0.0, 0.0, -TS),
    ("1e-12", 0.0, TS), (None, 0.0, TS), (True, 0.0, TS),
])
def test_bad_input_is_refused(arguments):
    with pytest.raises(ValueError):
        second_harmonic_dbc(*arguments)


def test_skew_just_past_one_sample_is_refused():
    assert second_harmonic_dbc(TS * 0.9999, 0.0, TS) < 0
    with pytest.raises(ValueError, match="longer than the sample"):
        second_harmonic_dbc(TS * 1.0001, 0.0, TS)
    with pytest.raises(ValueError, match="longer than the sample"):
        second_harmonic_dbc(0.0, -TS * 1.0001, TS)


@pytest.mark.parametrize("arguments", [(math.nan, TS), (-math.inf, TS), (-90.0, 0.0), (-90.0, -TS), (-90.0, math.inf)])
def test_inverse_bad_input_is_refused(arguments):
    with pytest.raises(ValueError):
        skew_for_dbc(*arguments)


def test_inverse_just_past_one_sample_is_refused():
    ceiling = 20 * math.log10(4 / (3 * math.pi))
    assert skew_for_dbc(ceiling - 0.001, TS) < TS
    with pytest.raises(ValueError, match="longer than one sample"):
        skew_for_dbc(ceiling + 0.001, TS)


def test_pair_skew_of_measured_charges():
    outp, outn = MEASURED["first driver, extracted dac_unit, ss_hot"].pair_skews()
    assert outp == pytest.approx(-46.4e-12, abs=0.05e-12)
    assert outn == pytest.approx(46.1e-12, abs=0.05e-12)
    outp, outn = MEASURED["new driver, schematic of dac_unit, tt"].pair_skews()
    assert outp == pytest.approx(-2.54e-12, abs=0.005e-12)
    assert outn == pytest.approx(2.62e-12, abs=0.005e-12)


def test_bad_charges_are_refused():
    with pytest.raises(ValueError):
        pair_skew(7e-15, 7e-15, 0.0)
    with pytest.raises(ValueError):
        pair_skew(math.nan, 7e-15, 10e-6)
    with pytest.raises(ValueError):
        UnitEdges(10e-6, 7e-15, math.inf, 7e-15, 7e-15)
    with pytest.raises(ValueError):
        UnitEdges(-10e-6, 7e-15, 7e-15, 7e-15, 7e-15)


# DWA pointer
def test_pointer_and_selects_of_written_codes():
    codes = [3, 4, 2, 7, 0, 8, 1]
    expected = [
        {0, 1, 2},
        {3, 4, 5, 6},
        {7, 0},
        {1, 2, 3, 4, 5, 6, 7},
        set(),
        set(range(8)),
        {0},
    ]
    assert dwa.pointers(codes).tolist() == [0, 3, 7, 1, 0, 0, 0]
    for code, row, units in zip(codes, dwa.selects(codes), expected):
        print(f"code {code}: units {sorted(np.flatnonzero(row).tolist())}")
        assert set(np.flatnonzero(row).tolist()) == units


def test_pointer_wraps_from_a_start():
    assert dwa.pointers([5, 6, 1], start=5).tolist() == [5, 2, 0]
    assert np.flatnonzero(dwa.selects([5], start=5)[0]).tolist() == [0, 1, 5, 6, 7]


@pytest.mark.parametrize("codes", [[3, 9], [-1, 2], [2.5], [math.nan], [], "34", [[1, 2]]])
def test_bad_codes_are_refused(codes):
    with pytest.raises(ValueError):
        dwa.selects(codes)


def test_bad_start_is_refused():
    with pytest.raises(ValueError):
        dwa.pointers([1], start=8)
    with pytest.raises(ValueError):
        dwa.pointers([1], start=-1)


# charges of written codes
EDGES = UnitEdges(10e-6, 7e-15, 5e-15, 6e-15, 8e-15)


def test_charges_of_written_codes():
    outp, outn = dwa.charges(dwa.selects([3, 4]), EDGES, TS)
    step = 10e-6 * TS
    assert outp.tolist() == pytest.approx([3 * step - 3 * 7e-15, 4 * step - 4 * 7e-15 + 3 * 5e-15])
    assert outn.tolist() == pytest.approx([5 * step + 3 * 8e-15, 4 * step - 3 * 6e-15 + 4 * 8e-15])


def test_charges_follow_each_unit_current():
    currents = [10e-6 + index * 0.1e-6 for index in range(8)]
    units = [UnitEdges(current, 0.0, 0.0, 0.0, 0.0) for current in currents]
    outp, outn = dwa.charges(dwa.selects([3, 4, 2]), units, TS)
    assert outp.tolist() == pytest.approx([sum(currents[0:3]) * TS, sum(currents[3:7]) * TS,
                                           (currents[7] + currents[0]) * TS])
    assert (outp + outn).tolist() == pytest.approx([sum(currents) * TS] * 3)


def test_bad_charge_input_is_refused():
    sel = dwa.selects([3, 4])
    with pytest.raises(ValueError):
        dwa.charges(sel, [EDGES] * 7, TS)
    with pytest.raises(ValueError):
        dwa.charges(sel, 7e-15, TS)
    with pytest.raises(ValueError):
        dwa.charges(sel, EDGES, 0.0)
    with pytest.raises(ValueError):
        dwa.charges(sel, EDGES, math.nan)
    with pytest.raises(ValueError):
        dwa.charges(sel[:, :7], EDGES, TS)
    with pytest.raises(ValueError):
        dwa.charges(sel.astype(int), EDGES, TS)
    with pytest.raises(ValueError):
        dwa.charges(sel, EDGES, TS, previous=[0] * 7)


# modulator
def test_modulator_input_just_past_its_limit_is_refused():
    assert modulator.error_feedback_codes([3.0, -3.0]).tolist() == [7, 1]
    with pytest.raises(ValueError, match="beyond the limit"):
        modulator.error_feedback_codes([3.0001])
    with pytest.raises(ValueError, match="beyond the limit"):
        modulator.error_feedback_codes([-3.0001])
    with pytest.raises(ValueError):
        modulator.error_feedback_codes([0.0, math.nan])
    with pytest.raises(ValueError):
        modulator.error_feedback_codes([])


def test_quantization_error_stays_within_half_a_unit():
    inputs = sine(COUNT, 21, AMPLITUDE)
    levels = modulator.error_feedback_codes(inputs) - 4.0
    error = np.empty(COUNT)
    last = second = 0.0
    for index, shaped in enumerate((levels - inputs).tolist()):
        error[index] = shaped + 2 * last - second
        second, last = last, error[index]
    print(f"largest quantization error at -3 dBFS: {np.abs(error).max():.6f} units")
    assert np.abs(error).max() <= 0.5 + 1e-9


def test_coherent_bin_near_1_khz():
    assert spectrum.coherent_bin(1e3, FS, 2 ** 16) == 21
    assert spectrum.coherent_bin(1e3, FS, 2 ** 14) == 5
    with pytest.raises(ValueError):
        spectrum.coherent_bin(2e6, FS, 2 ** 14)
    with pytest.raises(ValueError):
        spectrum.coherent_bin(math.nan, FS, 2 ** 14)


# spectrum readings
def test_harmonic_reading_of_a_written_tone():
    samples = sine(4096, 11, 1.0) + sine(4096, 22, 1e-5, 0.3)
    assert spectrum.harmonic_dbc(samples, 11, 2) == pytest.approx(-100.0, abs=0.01)
    assert spectrum.harmonic_dbc(sine(4096, 22, 1e-5), 11, 2, carrier=sine(4096, 11, 1.0)) == pytest.approx(-100.0, abs=0.01)


@pytest.mark.parametrize("low, high", [(1e-6, 1e-5), (1e-5, 1e-6)])
def test_floor_takes_the_highest_bin_in_either_order(low, high):
    samples = sine(4096, 11, 1.0) + sine(4096, 22 - 5, low) + sine(4096, 22 + 7, high)
    assert spectrum.floor_dbc(samples, 11, 22, 8) == pytest.approx(20 * math.log10(max(low, high)), abs=0.01)


def test_bad_spectrum_input_is_refused():
    samples = sine(4096, 11, 1.0)
    with pytest.raises(ValueError, match="touches"):
        spectrum.floor_dbc(samples, 11, 22, 10)
    with pytest.raises(ValueError):
        spectrum.floor_dbc(samples, 11, 22, 2)
    with pytest.raises(ValueError):
        spectrum.harmonic_dbc(np.append(samples, math.nan), 11, 2)
    with pytest.raises(ValueError):
        spectrum.harmonic_dbc(samples[:8], 1, 2)
    with pytest.raises(ValueError, match="no tone"):
        spectrum.harmonic_dbc(np.zeros(4096), 11, 2)
    with pytest.raises(ValueError, match="outside"):
        spectrum.harmonic_dbc(samples, 1500, 2)


# model against the arithmetic
@pytest.fixture(scope="module")
def tone():
    """Return the tone bin, the codes and the selects of the -3 dBFS tone."""
    tone_bin = spectrum.coherent_bin(1e3, FS, COUNT)
    print(f"modulating {COUNT} samples of {AMPLITUDE:.3f} units at bin {tone_bin}")
    codes = modulator.tone_codes(COUNT, tone_bin, AMPLITUDE)
    return tone_bin, codes, dwa.selects(codes)


def differential(sel, edges):
    outp, outn = dwa.charges(sel, edges, TS)
    return outp - outn


def ideal(edges):
    return UnitEdges(edges.unit_current, 0.0, 0.0, 0.0, 0.0)


def swapped(edges):
    return UnitEdges(edges.unit_current, edges.outp_off_beyond, edges.outp_on_short,
                     edges.outn_off_beyond, edges.outn_on_short)


def test_codes_carry_the_tone_without_overload(tone):
    tone_bin, codes, sel = tone
    assert codes.min() >= 0 and codes.max() <= 8
    amplitude = 2 * np.abs(np.fft.rfft(codes - 4.0)[tone_bin]) / COUNT
    print(f"tone of the codes: {amplitude:.4f} units peak")
    assert amplitude == pytest.approx(AMPLITUDE, rel=1e-3)


def test_edge_counts_follow_the_codes(tone):
    tone_bin, codes, sel = tone
    earlier = np.vstack((np.zeros(8, bool), sel[:-1]))
    rising, falling = (sel & ~earlier).sum(axis=1), (~sel & earlier).sum(axis=1)
    previous = np.concatenate(([0], codes[:-1]))
    assert np.array_equal(rising, np.minimum(codes, 8 - previous))
    assert np.array_equal(falling, np.minimum(previous, 8 - codes))


@pytest.mark.parametrize("run", list(MEASURED), ids=run_id)
def test_error_of_each_sample_follows_the_derivation(tone, run):
    tone_bin, codes, sel = tone
    edges = MEASURED[run]
    error = differential(sel, edges) - differential(sel, ideal(edges))
    previous = np.concatenate(([0], codes[:-1]))
    middle = (codes + previous) / 2
    outp, outn = edges.pair_skews()
    total = edges.outp_on_short + edges.outp_off_beyond + edges.outn_on_short + edges.outn_off_beyond
    expected = (edges.unit_current * (outp - outn) * np.minimum(middle, 8 - middle)
                - total * (codes - previous) / 2)
    assert np.allclose(error, expected, rtol=0, atol=1e-21)


def reading(tone, edges):
    """Return the harmonic of the skewed model, of its error alone and the two floors, in dBc."""
    tone_bin, codes, sel = tone
    reference = differential(sel, ideal(edges))
    skewed = differential(sel, edges)
    return {
        "skewed": spectrum.harmonic_dbc(skewed, tone_bin, 2),
        "error": spectrum.harmonic_dbc(skewed - reference, tone_bin, 2, carrier=reference),
        "ideal": spectrum.harmonic_dbc(reference, tone_bin, 2),
        "error floor": spectrum.floor_dbc(skewed - reference, tone_bin, 2 * tone_bin, tone_bin - 5,
                                          carrier=reference),
    }


# The floor is handled by reading the error of the skewed model against the same codes with
# ideal edges, which removes the tone's own spectrum, and by requiring both the ideal model's
# second harmonic and the error's neighbouring bins to lie FLOOR_MARGIN below the harmonic.
@pytest.mark.parametrize("run", list(MEASURED), ids=run_id)
def test_model_agrees_with_the_arithmetic(tone, run):
    edges = MEASURED[run]
    predicted = second_harmonic_dbc(*edges.pair_skews(), TS)
    found = reading(tone, edges)
    print(f"{run}: predicted {predicted:.2f} dBc, "
          + ", ".join(f"{name} {value:.2f} dBc" for name, value in found.items()))
    assert found["ideal"] < predicted - FLOOR_MARGIN
    assert found["error floor"] < predicted - FLOOR_MARGIN
    assert abs(found["error"] - predicted) < AGREEMENT
    assert abs(found["skewed"] - predicted) < AGREEMENT


@pytest.mark.parametrize("outp_beyond, outn_beyond", [(7.4e-15, 7.0e-15), (7.0e-15, 6.6e-15)])
def test_model_follows_half_the_skew_difference(tone, outp_beyond, outn_beyond):
    edges = UnitEdges(10e-6, 7.0e-15, outp_beyond, 7.0e-15, outn_beyond)
    predicted = second_harmonic_dbc(*edges.pair_skews(), TS)
    found = reading(tone, edges)
    print(f"skews {[round(skew * 1e12, 3) for skew in edges.pair_skews()]} ps: predicted {predicted:.2f} dBc, "
          f"error {found['error']:.2f} dBc")
    assert predicted == pytest.approx(hand_dbc(20e-12), abs=1e-9)
    assert abs(found["error"] - predicted) < AGREEMENT


@pytest.mark.parametrize("run", list(MEASURED), ids=run_id)
def test_opposite_skew_gives_the_same_harmonic(tone, run):
    edges = MEASURED[run]
    forward, backward = reading(tone, edges), reading(tone, swapped(edges))
    print(f"{run}: error {forward['error']:.3f} dBc, swapped {backward['error']:.3f} dBc")
    assert swapped(edges).pair_skews()[0] == pytest.approx(-edges.pair_skews()[0])
    assert backward["error"] == pytest.approx(forward["error"], abs=0.1)


# The ideal DAC's own H2 at -154.5 dBc adds to the whole spectrum with a sign, so reversing the skew
# moves this reading by up to 0.22 dB on the final driver. Its tt and ss_hot runs are listed misses.
@pytest.mark.parametrize("run", list(MEASURED), ids=run_id)
def test_opposite_skew_gives_the_same_harmonic_in_the_whole_spectrum(tone, run):
    edges = MEASURED[run]
    forward, backward = reading(tone, edges), reading(tone, swapped(edges))
    print(f"{run}: whole spectrum {forward['skewed']:.3f} dBc, swapped {backward['skewed']:.3f} dBc, "
          f"ideal {forward['ideal']:.3f} dBc")
    assert backward["skewed"] == pytest.approx(forward["skewed"], abs=0.1)


def test_zero_skew_gives_no_harmonic_above_the_floor(tone):
    equal = UnitEdges(10e-6, 7.1e-15, 7.1e-15, 7.1e-15, 7.1e-15)
    common = UnitEdges(10e-6, 7.1e-15, 7.4e-15, 7.1e-15, 7.4e-15)
    assert second_harmonic_dbc(*equal.pair_skews(), TS) == -math.inf
    assert second_harmonic_dbc(*common.pair_skews(), TS) == -math.inf
    lowest = min(second_harmonic_dbc(*edges.pair_skews(), TS) for edges in MEASURED.values())
    for edges in (equal, common):
        found = reading(tone, edges)
        print(f"zero differential skew: " + ", ".join(f"{name} {value:.2f} dBc" for name, value in found.items()))
        assert found["error"] < lowest - FLOOR_MARGIN
        assert found["error"] <= found["ideal"] + 0.1 or found["error"] < found["error floor"]
