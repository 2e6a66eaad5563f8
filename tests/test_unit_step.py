# Unit step bench figures

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from dc_schematic import kit
from pisgrid import spice
from pisgrid.measure import LOG, step

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "unit_step.sp"
CASES = Path(__file__).parent / "cases"
UNIT = 10e-6
RUN_SECONDS = 300


def write_run(folder, tau_p, tau_n, sample=0.1e-9, log="core_run.log"):
    # clock edges at 20 ns and 220 ns, outp on between them and outn off
    lines = ["time v(clk) i(vp) i(vn)"]
    count = int(round(step.RUN_END / sample))
    for index in range(count + 1):
        time = index * sample
        on = step.RISING_EDGE <= time < step.FALLING_EDGE
        clock = 1.2 if on else 0.0
        if time < step.RISING_EDGE:
            outp, outn = 0.0, UNIT
        elif on:
            outp = UNIT * (1 - math.exp(-(time - step.RISING_EDGE) / tau_p))
            outn = UNIT * math.exp(-(time - step.RISING_EDGE) / tau_n)
        else:
            outp = UNIT * math.exp(-(time - step.FALLING_EDGE) / tau_p)
            outn = UNIT * (1 - math.exp(-(time - step.FALLING_EDGE) / tau_n))
        lines.append(f"{time:.6e} {clock} {outp:.9e} {outn:.9e}")
    Path(folder, "unit_step.txt").write_text("\n".join(lines) + "\n")
    if log:
        shutil.copy(CASES / log, Path(folder, LOG))


def figures(folder):
    return {(output, edge): settle for output, edge, settle in step.unit_step(folder)}


# a step just past the 30 ns row is reported as such, on the output that has it
@pytest.mark.parametrize("slow", ["outp", "outn"])
def test_slow_output_is_reported_on_its_own_name(tmp_path, slow):
    tau = 30.5e-9 / math.log(200)
    fast = 1e-9
    write_run(tmp_path, tau if slow == "outp" else fast, tau if slow == "outn" else fast)
    found = figures(tmp_path)
    print(f"{slow} slow: {found}")
    for (output, edge), settle in found.items():
        expected = 30.5 if output == slow else fast * math.log(200) * 1e9
        assert settle == pytest.approx(expected, abs=0.1), (output, edge)


@pytest.mark.parametrize("log, seconds", [("core_run.log", 1.75), ("core_two_analyses.log", 1.25)])
def test_main_prints_four_figures_and_core_seconds(tmp_path, capsys, log, seconds):
    write_run(tmp_path, 1e-9, 2e-9, log=log)
    assert step.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert len([line for line in lines if line.startswith("settle_ns = ")]) == 4
    assert lines[-2:] == ["unit_step: ngspice analysis time on one thread", f"core_s = {seconds!r}"]


# bad input
@pytest.mark.parametrize("log, says", [
    (None, "run.log: no such file"),
    ("core_no_time.log", "no 'Total analysis time' line"),
    ("core_garbled.log", "not a number"),
])
def test_bad_run_log_fails(tmp_path, capsys, log, says):
    write_run(tmp_path, 1e-9, 2e-9, log=log)
    assert step.main([str(tmp_path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1].startswith("error:") and says in lines[-1]
    assert not [line for line in lines if re.match(r"\w+ = ", line)]


def test_missing_run_folder_or_file_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert step.main([]) == 2
    assert step.main([str(tmp_path)]) == 1


@pytest.mark.parametrize("case", ["step_no_outn.txt", "step_garbled.txt"])
def test_garbled_table_fails(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "unit_step.txt")
    assert step.main([str(tmp_path)]) == 1


def test_clock_without_an_edge_fails(tmp_path):
    write_run(tmp_path, 1e-9, 1e-9)
    text = (tmp_path / "unit_step.txt").read_text().splitlines()
    flat = [text[0]] + [" ".join([words[0], "0"] + words[2:]) for words in (line.split() for line in text[1:])]
    (tmp_path / "unit_step.txt").write_text("\n".join(flat) + "\n")
    assert step.main([str(tmp_path)]) == 1


# outputs that do not switch, and outputs that switch the wrong way
@pytest.mark.parametrize("case, says", [
    ("step_stuck_high.txt", "outp at the rising clock edge does not switch: its levels before the edge and at "
                            "the end of the window are 1e-05 A and 1.00002e-05 A"),
    ("step_stuck_low.txt", "outp at the rising clock edge does not switch: its levels before the edge and at "
                           "the end of the window are 5e-12 A and 2.05e-10 A"),
    ("step_wrong_way.txt", "outp at the rising clock edge must rise but falls from 1e-05 A to 5e-12 A"),
])
def test_output_that_does_not_switch_or_switches_the_wrong_way_fails(tmp_path, capsys, case, says):
    shutil.copy(CASES / case, tmp_path / "unit_step.txt")
    shutil.copy(CASES / "core_run.log", tmp_path / LOG)
    assert step.main([str(tmp_path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert lines == [f"error: {says}"]


def test_outn_the_wrong_way_fails_on_its_own_name(tmp_path, capsys):
    write_run(tmp_path, 1e-9, 1e-9)
    text = (tmp_path / "unit_step.txt").read_text().splitlines()
    flipped = [text[0]] + [" ".join(words[:3] + [f"{UNIT - float(words[3]):.9e}"])
                           for words in (line.split() for line in text[1:])]
    (tmp_path / "unit_step.txt").write_text("\n".join(flipped) + "\n")
    assert step.main([str(tmp_path)]) == 1
    out = capsys.readouterr().out
    print(out)
    assert out.startswith("error: outn at the rising clock edge must fall but rises from 0 A to 1e-05 A")


# bench on the schematic at tt
def replace_line(text, line, new):
    assert text.count(line + "\n") == 1, f"{DECK.name} does not hold {line!r} once"
    return text.replace(line + "\n", new + "\n")


def test_schematic_at_tt_switches_and_meets_the_row(tmp_path, limits):
    models = kit()

    # write the deck with the kit and includes by absolute path
    text = DECK.read_text()
    text = replace_line(text, ".lib cornerMOSlv.lib mos_tt", f".lib {models}/models/cornerMOSlv.lib mos_tt\n.temp 27")
    text = replace_line(text, ".include ../schematics/dac_unit.spice", f".include {ROOT}/schematics/dac_unit.spice")
    text = replace_line(text, ".include unit_bias.spi", f".include {ROOT}/benches/unit_bias.spi")
    (tmp_path / "run.sp").write_text(text)
    (tmp_path / ".spiceinit").write_text(spice.spiceinit(os.environ["PDK_ROOT"]))

    # simulate, then run the post script as signoff does
    print(f"running {DECK.name} on the schematic at tt in {tmp_path}")
    with open(tmp_path / LOG, "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, stdout=log, stderr=subprocess.STDOUT,
                              timeout=RUN_SECONDS)
    assert done.returncode == 0, f"ngspice exited with {done.returncode}, see {tmp_path / LOG}"
    post = subprocess.run([sys.executable, "-m", "pisgrid.measure.step"], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    print(post.stdout + post.stderr)
    assert post.returncode == 0

    # check the four figures against the row
    _, high = limits("unit_cell_settling")
    settles = [float(line.split(" = ")[1]) for line in post.stdout.splitlines() if line.startswith("settle_ns = ")]
    assert len(settles) == 4
    assert all(0 < settle < high for settle in settles)
