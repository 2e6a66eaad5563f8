# DWA logic: RTL and netlist against the Python DWA, the edge test and the planted faults

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from pisgrid.measure import dwa
from pisgrid.measure.dwa import DwaError, Run

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"
EDGE_PATCHES = ["dwa_rising_edge.patch", "dwa_one_edge_late.patch"]
PERIOD_PS = 325521


def copy_with(patch, folder):
    """Return a copy of the DWA sources in folder, with a fault's patch applied."""
    assert shutil.which("patch"), "patch is not on PATH"
    for part in (dwa.RTL, dwa.SCRIPT, dwa.TESTBENCH):
        (folder / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / part, folder / part)
    done = subprocess.run(["patch", "-p1", "-i", str(FAULTS / patch)], cwd=folder, capture_output=True, text=True)
    print(done.stdout)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    """Return the netlist synthesised from a copy of the project's RTL."""
    folder = tmp_path_factory.mktemp("dwa")
    for part in (dwa.RTL, dwa.SCRIPT):
        (folder / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / part, folder / part)
    path, stat = dwa.synthesise(folder)
    print("synthesised", dwa.report(stat))
    return path


def design_of(name, netlist_path):
    return "rtl" if name == "rtl" else str(netlist_path)


def hand_run(changes, period_ps=PERIOD_PS):
    """Return a run of two samples with its rising edges 1 us apart and the given changes of sel."""
    rise = 1_000_000
    return Run(period_ps, [(0, rise - period_ps, rise - period_ps // 2, 0, 0),
                           (1, rise, rise + period_ps // 2, 7, 7)], changes)


# the stimulus

def test_stimulus_applies_every_code_at_every_pointer():
    codes = dwa.stimulus()
    assert dwa.pairs(dwa.walk()) == {(pointer, count) for pointer in range(8) for count in range(9)}
    assert len(codes) == len(dwa.walk()) + 10000
    assert codes[len(dwa.walk()):] == dwa.random_codes()


def test_random_codes_hold_bubbles_and_every_count():
    codes = dwa.random_codes()
    bubbles = [code for code in codes if code != dwa.thermometer(dwa.ones(code))]
    assert len(bubbles) > 300
    assert {dwa.ones(code) for code in codes} == set(range(9))


# the designs against the Python DWA

@pytest.mark.parametrize("name", ["rtl", "netlist"])
def test_design_matches_the_python_dwa(name, netlist, tmp_path):
    assert dwa.bench(design_of(name, netlist), tmp_path) == len(dwa.stimulus())


def test_synthesis_reports_cells_and_area(netlist):
    cells, area = dwa.report(netlist.parent / "stat.txt")
    assert cells == len(re.findall(r"(?m)^\s*sg13g2_\w+ ", netlist.read_text()))
    assert 500 < area < 5000


def test_area_is_the_sum_of_the_liberty_areas(netlist):
    # add the area of every instance from the kit's Liberty, apart from Yosys
    liberty = dwa.kit_file("lib", dwa.LIBERTY).read_text()
    areas = {name: float(area) for name, area in re.findall(r"cell \((\w+)\) \{\s*area : ([0-9.]+);", liberty)}
    instances = re.findall(r"(?m)^\s*(sg13g2_\w+) ", netlist.read_text())
    _, area = dwa.report(netlist.parent / "stat.txt")
    assert sum(areas[name] for name in instances) == pytest.approx(area, abs=0.01)


def test_bench_ends_with_its_verdict(capsys):
    assert dwa.main(["bench"]) == 0
    lines = capsys.readouterr().out.strip().splitlines()
    assert lines[-1] == "dwa: PASS"
    assert any("netlist matches the Python DWA in all 10135 samples" in line for line in lines)
    assert any("netlist takes a code step to sel on the falling edge" in line for line in lines)


# the edge test

@pytest.mark.parametrize("name", ["rtl", "netlist"])
def test_code_step_reaches_sel_on_the_falling_edge(name, netlist, tmp_path):
    run, sample, wanted = dwa.step_run(design_of(name, netlist), tmp_path)
    assert dwa.check_edge(run, sample, wanted) == run.samples[sample][2]


@pytest.mark.parametrize("name", ["rtl", "netlist"])
@pytest.mark.parametrize("patch", EDGE_PATCHES)
def test_patched_edge_fails_the_edge_test(patch, name, tmp_path):
    copy = copy_with(patch, tmp_path / "copy")
    design = "rtl" if name == "rtl" else str(dwa.synthesise(copy)[0])
    run, sample, wanted = dwa.step_run(design, tmp_path / "run", copy)
    with pytest.raises(DwaError, match="on the falling edge at"):
        dwa.check_edge(run, sample, wanted)


def test_edge_at_the_falling_edge_passes():
    assert dwa.check_edge(hand_run([(1_000_000 + PERIOD_PS // 2, 7)]), 1, 7) == 1_000_000 + PERIOD_PS // 2


@pytest.mark.parametrize("time", [
    1_000_000,                                   # on the rising edge
    1_000_000 + PERIOD_PS // 2 - 1,              # 1 ps before the falling edge
    1_000_000 + PERIOD_PS // 2 + PERIOD_PS // 4,  # just past a quarter sample after it
    1_000_000 + PERIOD_PS,                       # on the next rising edge
    1_000_000 + PERIOD_PS + PERIOD_PS // 2,      # on the next falling edge
])
def test_edge_off_the_falling_edge_fails(time):
    with pytest.raises(DwaError, match="on the falling edge at"):
        dwa.check_edge(hand_run([(time, 7)]), 1, 7)


def test_edge_just_inside_a_quarter_sample_passes():
    time = 1_000_000 + PERIOD_PS // 2 + PERIOD_PS // 4 - 1
    assert dwa.check_edge(hand_run([(time, 7)]), 1, 7) == time


def test_edge_takes_the_first_change_after_the_rising_edge():
    fall = 1_000_000 + PERIOD_PS // 2
    assert dwa.check_edge(hand_run([(fall, 7), (fall + 10_000, 3)]), 1, 7) == fall
    with pytest.raises(DwaError, match="changed to 00000011 at 1010000 ps"):
        dwa.check_edge(hand_run([(1_010_000, 3), (fall, 7)]), 1, 7)


def test_edge_to_the_wrong_word_fails():
    with pytest.raises(DwaError, match="changed to 00000011"):
        dwa.check_edge(hand_run([(1_000_000 + PERIOD_PS // 2, 3)]), 1, 7)


def test_edge_without_a_change_fails():
    with pytest.raises(DwaError, match="never changes"):
        dwa.check_edge(hand_run([(999_000, 7)]), 1, 7)


def test_edge_of_a_sample_outside_the_run_fails():
    with pytest.raises(DwaError, match="not in a run"):
        dwa.check_edge(hand_run([]), 2, 7)


# the frozen pointer

@pytest.mark.parametrize("name", ["rtl", "netlist"])
def test_frozen_pointer_fails_the_comparison(name, tmp_path):
    copy = copy_with("dwa_pointer_frozen.patch", tmp_path / "copy")
    design = "rtl" if name == "rtl" else str(dwa.synthesise(copy)[0])
    with pytest.raises(DwaError, match=r"^sample \d+: code"):
        dwa.bench(design, tmp_path / "run", copy)


# the comparison on written runs

def codes_of(path):
    return [sample[3] for sample in dwa.read_run(path).samples]


def test_written_steps_pass():
    path = CASES / "dwa_steps.out"
    assert dwa.compare(dwa.read_run(path), codes_of(path)) == 5


def test_one_bit_off_fails_and_names_the_sample():
    path = CASES / "dwa_one_bit.out"
    with pytest.raises(DwaError, match=r"^sample 4: code 03 gave sel 01000000, the Python DWA gives 11000000"):
        dwa.compare(dwa.read_run(path), codes_of(path))


def test_first_of_two_wrong_samples_is_named(tmp_path):
    lines = (CASES / "dwa_steps.out").read_text().splitlines()
    lines[2] = lines[2][:-2] + "07"
    lines[4] = lines[4][:-2] + "01"
    path = tmp_path / "run.out"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DwaError, match="^sample 1:"):
        dwa.compare(dwa.read_run(path), codes_of(path))


def test_pointer_wraps_from_unit_7_to_unit_0():
    path = CASES / "dwa_wrap.out"
    assert dwa.compare(dwa.read_run(path), codes_of(path)) == 3
    path = CASES / "dwa_wrap_unwrapped.out"
    with pytest.raises(DwaError, match="^sample 1:"):
        dwa.compare(dwa.read_run(path), codes_of(path))


def test_codes_0_and_8_from_every_pointer(tmp_path):
    # from pointer p, code 8 selects every unit, code 0 none, and code 1 unit p alone
    rows = []
    for pointer in range(8):
        rows += [(0xFF, 0xFF), (0x00, 0x00), (0x01, 1 << pointer)]
    lines = ["period 325.521"] + [f"sample {n} {1000 + n * 325.521:.3f} {1162.760 + n * 325.521:.3f} {code:02x} {sel:02x}"
                                 for n, (code, sel) in enumerate(rows)] + [f"end {len(rows)}"]
    path = tmp_path / "run.out"
    path.write_text("\n".join(lines) + "\n")
    assert dwa.compare(dwa.read_run(path), [code for code, _ in rows]) == 24

    # code 8 that leaves one unit off at pointer 5 must fail
    lines[1 + 15] = lines[1 + 15][:-2] + "df"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DwaError, match="^sample 15:"):
        dwa.compare(dwa.read_run(path), [code for code, _ in rows])


def test_fewer_samples_than_codes_fail():
    path = CASES / "dwa_steps.out"
    with pytest.raises(DwaError, match="holds 5 samples, but 6 codes"):
        dwa.compare(dwa.read_run(path), codes_of(path) + [0])


def test_other_codes_than_applied_fail():
    path = CASES / "dwa_steps.out"
    with pytest.raises(DwaError, match="sample 2 applied code 07, not 0f"):
        dwa.compare(dwa.read_run(path), [1, 3, 0x0F, 0, 3])


@pytest.mark.parametrize("case, reason", [
    ("dwa_missing.out", "no simulator output"),
    ("dwa_no_end.out", "truncated"),
    ("dwa_garbled.out", "line 4 cannot be read"),
    ("dwa_unknown.out", "line 5 cannot be read"),
])
def test_unreadable_output_fails(case, reason):
    with pytest.raises(DwaError, match=reason):
        dwa.read_run(CASES / case)


def test_output_without_its_period_fails(tmp_path):
    path = tmp_path / "run.out"
    path.write_text((CASES / "dwa_steps.out").read_text().split("\n", 1)[1])
    with pytest.raises(DwaError, match="period line"):
        dwa.read_run(path)


def test_samples_out_of_order_fail(tmp_path):
    lines = (CASES / "dwa_steps.out").read_text().splitlines()
    lines[2], lines[3] = lines[3], lines[2]
    path = tmp_path / "run.out"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DwaError, match="holds sample 2 where sample 1 was due"):
        dwa.read_run(path)


def test_changes_within_one_time_step_keep_the_last_word(tmp_path):
    text = (CASES / "dwa_steps.out").read_text().replace("end 5", "change 976.562 00\nchange 976.562 01\nend 5")
    path = tmp_path / "run.out"
    path.write_text(text)
    assert dwa.read_run(path).changes == [(976562, 1)]


# the synthesis report

def test_report_reads_cells_and_area():
    assert dwa.report(CASES / "dwa_stat.txt") == (94, pytest.approx(1456.8876))


@pytest.mark.parametrize("drop, reason", [("Chip area", "chip area"), ("cells\n", "cell count")])
def test_report_without_a_figure_fails(tmp_path, drop, reason):
    text = "".join(line for line in (CASES / "dwa_stat.txt").read_text().splitlines(keepends=True)
                   if drop.strip() not in line)
    path = tmp_path / "stat.txt"
    path.write_text(text)
    with pytest.raises(DwaError, match=reason):
        dwa.report(path)


def test_missing_report_fails(tmp_path):
    with pytest.raises(DwaError, match="no stat report"):
        dwa.report(tmp_path / "stat.txt")


def test_missing_tool_fails(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(DwaError, match="iverilog is not on PATH"):
        dwa.tool("iverilog")
