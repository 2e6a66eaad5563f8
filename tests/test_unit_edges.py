# Edge bench against the simulator: the pair skew of the charges and of the 50 % crossings, at tt on the schematic

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from pisgrid import spice
from pisgrid.measure import edges

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "unit_edges.sp"
# the first clock edge through half the swing: the pulse starts at 20 ns and rises in 50 ps
FIRST_EDGE = 20.025e-9
# sel from a source in place of the register, its 60 ps edges centred 150 ps after the first clock edge and
# 350 ps after the second, which adds 200 ps to the pair skew of outp and takes 200 ps from that of outn
SEL_RISE, SEL_FALL, SEL_EDGE = 150e-12, 350e-12, 60e-12
BUILT_IN_PS = (SEL_FALL - SEL_RISE) * 1e12
RUN_SECONDS = 600
# Tolerances in ps, fixed well inside the 50 ps width of unit_cell_pair_skew. The tt run of ngspice-45
# puts the charges of the pwl run 2.6 ps off the built-in skew, sums outp and outn to 0.12 ps at most,
# and sets the two methods 3.4 ps apart at most.
BUILT_IN_TOLERANCE = 4.0
SUM_TOLERANCE = 1.0
AGREEMENT = 5.0


def kit():
    """Return the kit folder, failing (never skipping) when the simulator or the kit is missing."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    for path in [folder / "libs.tech/ngspice/models/cornerMOSlv.lib",
                 folder / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]:
        assert path.is_file(), f"{path}: no such file"
    for name in spice.OSDI:
        assert (folder / "libs.tech/ngspice/osdi" / name).is_file(), f"{name}: no such model in the kit"
    return folder


def replace_line(text, pattern, new):
    """Replace the one line of text that matches pattern, failing if the deck has none or several."""
    found = re.findall(pattern, text, flags=re.MULTILINE)
    assert len(found) == 1, f"{pattern!r} matches {len(found)} lines of {DECK.name}"
    return re.sub(pattern, lambda _: new, text, flags=re.MULTILINE)


def write_deck(folder, kit_folder, pwl_sel):
    """Write the committed deck into folder with its kit and includes by absolute path, and its .spiceinit."""
    folder.mkdir()
    text = DECK.read_text()
    text = replace_line(text, r"^\.lib cornerMOSlv\.lib mos_tt$",
                        f".lib {kit_folder}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n"
                        f".include {kit_folder}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    text = replace_line(text, r"^\.include \.\./schematics/dac_unit\.spice$",
                        f".include {ROOT}/schematics/dac_unit.spice")
    text = replace_line(text, r"^\.include unit_bias\.spi$", f".include {ROOT}/benches/unit_bias.spi")
    if pwl_sel:
        rise, fall = FIRST_EDGE + SEL_RISE - SEL_EDGE / 2, FIRST_EDGE + SEL_FALL - SEL_EDGE / 2
        text = replace_line(text, r"^XREG .*$",
                            f"VSEL sel vss pwl(0 0 {rise:.6e} 0 {rise + SEL_EDGE:.6e} {{vdd}} "
                            f"{{ts+{fall:.6e}}} {{vdd}} {{ts+{fall + SEL_EDGE:.6e}}} 0)")
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text(spice.spiceinit(os.environ["PDK_ROOT"]))


@pytest.fixture(scope="module")
def skews(tmp_path_factory):
    """Return the pair skews in ps from the charges and from the crossings, by (run, output)."""
    kit_folder = kit()
    base = tmp_path_factory.mktemp("unit_edges")
    runs = {"flip_flop": base / "flip_flop", "pwl_sel": base / "pwl_sel"}
    for name, folder in runs.items():
        write_deck(folder, kit_folder, pwl_sel=name == "pwl_sel")

    # two runs side by side, each on one thread
    print(f"running ngspice on {', '.join(runs)} in {base}")
    logs = {name: open(folder / "run.log", "w") for name, folder in runs.items()}
    started = {name: subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=logs[name],
                                      stderr=subprocess.STDOUT)
               for name, folder in runs.items()}
    for name, process in started.items():
        code = process.wait(timeout=RUN_SECONDS)
        logs[name].close()
        assert code == 0, f"ngspice of {name} exited with {code}, see {runs[name] / 'run.log'}"

    charge, crossing = {}, {}
    for name, folder in runs.items():
        found = edges.unit_edges(folder)
        crossed = edges.crossing_skews(folder)
        for result in found:
            charge[name, result.output] = result.pair_skew * 1e12
            crossing[name, result.output] = crossed[result.output] * 1e12
            print(f"{name} {result.output}: unit {result.unit * 1e6:.5f} uA, "
                  f"on short {result.q_on_short * 1e15:.4f} fC, off beyond {result.q_off_beyond * 1e15:.4f} fC, "
                  f"pair skew {result.pair_skew * 1e12:.3f} ps from the charges, "
                  f"{crossed[result.output] * 1e12:.3f} ps from the 50 % crossings")
    return charge, crossing


# sel late by 150 ps on the rise and 350 ps on the fall
def test_pwl_run_gives_its_built_in_skew(skews):
    charge, _ = skews
    for output, built_in in (("outp", BUILT_IN_PS), ("outn", -BUILT_IN_PS)):
        offset = charge["pwl_sel", output] - built_in
        print(f"pwl_sel {output}: {charge['pwl_sel', output]:.3f} ps, {offset:+.3f} ps from the built-in "
              f"{built_in:+.0f} ps, tolerance {BUILT_IN_TOLERANCE:g} ps")
    for output, built_in in (("outp", BUILT_IN_PS), ("outn", -BUILT_IN_PS)):
        assert charge["pwl_sel", output] == pytest.approx(built_in, abs=BUILT_IN_TOLERANCE), output


# The pair steers its whole current from one output to the other, so the charges of outp and outn
# give equal and opposite skews in either run.
def test_outn_mirrors_outp_in_the_charges(skews):
    charge, _ = skews
    for run in ("flip_flop", "pwl_sel"):
        total = charge[run, "outp"] + charge[run, "outn"]
        print(f"{run}: outp and outn sum to {total:+.3f} ps, tolerance {SUM_TOLERANCE:g} ps")
    for run in ("flip_flop", "pwl_sel"):
        assert abs(charge[run, "outp"] + charge[run, "outn"]) <= SUM_TOLERANCE, run


# The gate feedthrough moves the 50 % crossings and cancels in the charges, so the crossings of outp
# and outn sum to about -5 ps. They are held to the charges of the same output instead.
def test_charge_and_crossing_skews_agree_at_tt(skews):
    charge, crossing = skews
    for key in charge:
        print(f"{key[0]} {key[1]}: the crossings are {crossing[key] - charge[key]:+.3f} ps from the charges, "
              f"tolerance {AGREEMENT:g} ps")
    for key in charge:
        assert crossing[key] == pytest.approx(charge[key], abs=AGREEMENT), key
