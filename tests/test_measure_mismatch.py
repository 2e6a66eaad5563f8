# Mismatch post script of dac8

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from pisgrid.measure import LOG, MeasureError, mismatch

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
UNIT = 10e-6
HEADER = " v-sweep           v(index)          i(vp)             i(vn)            \n"
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# eight deviations of alternating sign whose variance about their mean, with divisor 7, is 0.5 % squared
HALF_PERCENT = [UNIT * 0.005 * math.sqrt(7 / 8) * (1 if unit % 2 else -1) for unit in range(8)]


def codes_of(outp_units, outn_units=None, leak=1e-11):
    """Return the output currents at the codes 0 to 8 of units steered one by one from outn to outp."""
    outn_units = outp_units if outn_units is None else outn_units
    rows = []
    for code in range(9):
        rows.append((leak + sum(outp_units[:code]), leak + sum(outn_units[code:])))
    return rows


def write_run(folder, rows, seconds=0.46, name=mismatch.NAME):
    """Write a run folder as the bench leaves it: the sweep of the index and the log with its analysis time."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = [HEADER] + [f" {index:.10e}  {index:.10e}  {outp:.10e}  {outn:.10e} \n"
                        for index, (outp, outn) in enumerate(rows)]
    (folder / name).write_text("".join(lines))
    (folder / LOG).write_text(f"No. of Data Rows : {len(rows)}\nTotal analysis time (seconds) = {seconds}\n")
    return folder


def post(folder):
    """Run the post script as signoff does and return (exit code, [(name, value)], printed text)."""
    done = subprocess.run([sys.executable, "-m", "pisgrid.measure.mismatch", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)
    print(done.stdout + done.stderr)
    found = [(match[1], float(match[2])) for match in map(FIGURE.match, done.stdout.splitlines()) if match]
    return done.returncode, found, done.stdout


def values(found, name):
    return [value for key, value in found if key == name]


# pooled variance

def test_half_percent_with_divisor_seven_reads_exactly_the_limit():
    units = [UNIT + deviation for deviation in HALF_PERCENT]
    assert mismatch.variance_pct2(units) == pytest.approx(0.25, rel=1e-9)


def test_just_past_half_percent_reads_over_the_limit():
    units = [UNIT + 1.002 * deviation for deviation in HALF_PERCENT]
    assert mismatch.variance_pct2(units) == pytest.approx(0.25 * 1.002 ** 2, rel=1e-9)
    assert mismatch.variance_pct2(units) > 0.25


def test_divisor_eight_gives_a_different_figure_from_the_printed_one(tmp_path):
    units = [UNIT + deviation for deviation in HALF_PERCENT]
    assert mismatch.variance_pct2(units, divisor=8) == pytest.approx(0.25 * 7 / 8, rel=1e-9)
    code, found, _ = post(write_run(tmp_path, codes_of(units)))
    assert code == 0
    assert values(found, "outp_variance_pct2") == [pytest.approx(0.25, rel=1e-6)]
    assert values(found, "outp_variance_pct2")[0] != pytest.approx(0.25 * 7 / 8, rel=1e-3)


@pytest.mark.parametrize("worse", ["outp", "outn"])
def test_the_worse_output_is_printed_once_as_the_unit_variance(tmp_path, worse):
    wide = [UNIT + 1.5 * deviation for deviation in HALF_PERCENT]
    narrow = [UNIT + 0.5 * deviation for deviation in HALF_PERCENT]
    outp, outn = (wide, narrow) if worse == "outp" else (narrow, wide)
    code, found, printed = post(write_run(tmp_path, codes_of(outp, outn)))
    assert code == 0
    assert values(found, "unit_variance_pct2") == [pytest.approx(0.25 * 1.5 ** 2, rel=1e-6)]
    assert values(found, f"{worse}_variance_pct2") == [pytest.approx(0.25 * 1.5 ** 2, rel=1e-6)]
    other = "outn" if worse == "outp" else "outp"
    assert values(found, f"{other}_variance_pct2") == [pytest.approx(0.25 * 0.5 ** 2, rel=1e-6)]
    assert f"the larger variance is that of {worse}" in printed


def test_variance_refuses_a_single_current():
    with pytest.raises(MeasureError, match="at least two"):
        mismatch.variance_pct2([UNIT])


# INL from the unit sums

def test_inl_of_a_ramp_of_unit_errors_is_largest_in_the_middle():
    # unit errors a (j - 3.5) give INL_k = a k (k - 8) / 2, largest at code 4 with 8 a
    step = 0.01e-6
    units = [UNIT + step * (unit - 3.5) for unit in range(8)]
    worst, code = mismatch.inl(units)
    assert code == 4
    assert worst == pytest.approx(8 * step / UNIT, rel=1e-9)


def test_inl_of_one_high_unit_first_is_largest_at_code_one():
    # unit 0 high by d and the others low by d / 7 give INL_k = d (1 - (k - 1) / 7)
    high = 0.07e-6
    units = [UNIT + high] + [UNIT - high / 7] * 7
    worst, code = mismatch.inl(units)
    assert code == 1
    assert worst == pytest.approx(high / UNIT, rel=1e-9)


def test_inl_is_taken_from_the_unit_sums_and_printed(tmp_path):
    step = 0.01e-6
    units = [UNIT + step * (unit - 3.5) for unit in range(8)]
    code, found, printed = post(write_run(tmp_path, codes_of(units, leak=3e-9)))
    assert code == 0
    assert values(found, "inl_lsb") == [pytest.approx(8 * step / UNIT, rel=1e-5)]
    assert "largest INL at code 4" in printed


# gain error

@pytest.mark.parametrize("scale, expected", [(1.003, 0.3), (0.996, -0.4)])
def test_gain_error_is_the_mean_unit_against_ten_microamps(tmp_path, scale, expected):
    units = [scale * (UNIT + deviation) for deviation in HALF_PERCENT]
    code, found, _ = post(write_run(tmp_path, codes_of(units)))
    assert code == 0
    assert values(found, "gain_error_pct") == [pytest.approx(expected, abs=1e-6)]
    assert values(found, "unit_variance_pct2") == [pytest.approx(0.25, rel=1e-6)]


def test_core_seconds_are_printed(tmp_path):
    code, found, _ = post(write_run(tmp_path, codes_of([UNIT] * 8), seconds=0.512))
    assert code == 0
    assert values(found, "core_s") == [0.512]


# refused runs

@pytest.mark.parametrize("output", ["outp", "outn"])
def test_a_current_that_moves_the_wrong_way_fails(tmp_path, output):
    rows = codes_of([UNIT] * 8)
    if output == "outp":
        rows[5] = (rows[3][0], rows[5][1])
    else:
        rows[5] = (rows[5][0], rows[3][1])
    code, found, printed = post(write_run(tmp_path, rows))
    assert code == 1
    assert not values(found, "unit_variance_pct2")
    sense = "rise" if output == "outp" else "fall"
    assert f"the {output} current must {sense} from code 4 to code 5" in printed


def test_swapped_outputs_fail(tmp_path):
    rows = [(outn, outp) for outp, outn in codes_of([UNIT] * 8)]
    code, _, printed = post(write_run(tmp_path, rows))
    assert code == 1
    assert "the outp current must rise from code 0 to code 1" in printed


@pytest.mark.parametrize("case, reason", [
    ("mismatch_missing_code.txt", "no index 5"),
    ("mismatch_garbled.txt", "not a number"),
    ("mismatch_short_line.txt", "expected 4 columns"),
    ("mismatch_codes_out_of_order.txt", "not 0 to 8 in order"),
    ("mismatch_no_outn.txt", "no column i(vn)"),
])
def test_a_damaged_sweep_fails(tmp_path, case, reason):
    tmp_path.joinpath(mismatch.NAME).write_text((CASES / case).read_text())
    tmp_path.joinpath(LOG).write_text("Total analysis time (seconds) = 0.46\n")
    code, found, printed = post(tmp_path)
    assert code == 1
    assert not found
    assert reason in printed


def test_a_missing_sweep_file_fails(tmp_path):
    tmp_path.joinpath(LOG).write_text("Total analysis time (seconds) = 0.46\n")
    code, found, printed = post(tmp_path)
    assert code == 1
    assert not found
    assert "mismatch.txt: no such file" in printed


def test_a_run_without_its_log_fails(tmp_path):
    write_run(tmp_path, codes_of([UNIT] * 8))
    tmp_path.joinpath(LOG).unlink()
    code, _, printed = post(tmp_path)
    assert code == 1
    assert "run.log: no such file" in printed


def test_no_folder_is_refused():
    done = subprocess.run([sys.executable, "-m", "pisgrid.measure.mismatch"], cwd=ROOT, capture_output=True,
                          text=True, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode == 2


# the two forms of the sweep

FORMS = (CASES / "mismatch_forms_thermometer.txt", CASES / "mismatch_forms_sixteen.txt")


def test_the_written_forms_of_one_sample_agree_within_a_hundredth_of_a_percent():
    rows, largest = mismatch.compare_forms(*FORMS)
    assert len(rows) == 16
    assert abs(largest[4]) <= mismatch.FORMS_TOLERANCE_PCT
    assert {(unit, output) for unit, output, *_ in rows} == {(unit, output) for unit in range(8)
                                                            for output in ("outp", "outn")}


def sixteen_rows(outp, outn, leak=1e-11):
    """Return the rows of the sixteen-configuration sweep: unit k alone into outp, then alone into outn."""
    return [(outp[unit], 7 * leak) for unit in range(8)] + [(7 * leak, outn[unit]) for unit in range(8)]


@pytest.mark.parametrize("scale, passes", [(1.00009, True), (1.00011, False)])
def test_forms_that_differ_just_past_a_hundredth_of_a_percent_fail(tmp_path, scale, passes):
    units = [UNIT + deviation for deviation in HALF_PERCENT]
    write_run(tmp_path, codes_of(units, leak=0.0))
    outn = list(units)
    outn[6] = units[6] * scale
    write_run(tmp_path, sixteen_rows(units, outn), name=mismatch.FORMS_NAME)
    if passes:
        _, largest = mismatch.compare_forms(tmp_path / mismatch.NAME, tmp_path / mismatch.FORMS_NAME)
        assert largest[:2] == (6, "outn")
    else:
        with pytest.raises(MeasureError, match="unit 6 into outn"):
            mismatch.compare_forms(tmp_path / mismatch.NAME, tmp_path / mismatch.FORMS_NAME)


@pytest.mark.parametrize("first", [True, False])
def test_forms_name_the_unit_with_the_larger_difference_in_either_order(tmp_path, first):
    units = [UNIT + deviation for deviation in HALF_PERCENT]
    write_run(tmp_path, codes_of(units, leak=0.0))
    outp = list(units)
    outp[1] *= 1.0002 if first else 1.0003
    outp[7] *= 1.0003 if first else 1.0002
    write_run(tmp_path, sixteen_rows(outp, units), name=mismatch.FORMS_NAME)
    with pytest.raises(MeasureError, match=f"unit {7 if first else 1} into outp"):
        mismatch.compare_forms(tmp_path / mismatch.NAME, tmp_path / mismatch.FORMS_NAME)


def test_a_sixteen_configuration_sweep_with_a_unit_off_fails(tmp_path):
    units = [UNIT] * 8
    write_run(tmp_path, codes_of(units))
    rows = sixteen_rows(units, units)
    rows[10] = (rows[10][0], -1e-12)
    write_run(tmp_path, rows, name=mismatch.FORMS_NAME)
    with pytest.raises(MeasureError, match="unit 2 alone gives"):
        mismatch.compare_forms(tmp_path / mismatch.NAME, tmp_path / mismatch.FORMS_NAME)


def test_a_missing_sixteen_configuration_file_fails(tmp_path):
    write_run(tmp_path, codes_of([UNIT] * 8))
    with pytest.raises(MeasureError, match="no such file"):
        mismatch.compare_forms(tmp_path / mismatch.NAME, tmp_path / mismatch.FORMS_NAME)
