# Edge bench against the simulator: the pair skew of the charges and of the 50 % crossings, at tt on the schematic

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from pisgrid.measure import edges

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "unit_edges.sp"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "mosvar.osdi", "r3_cmc.osdi")
# the first clock edge through half the swing: the pulse starts at 20 ns and rises in 50 ps
FIRST_EDGE = 20.025e-9
# sel from a source in place of the register, its 60 ps edges centred 150 ps after the first clock edge and
# 350 ps after the second, which adds 200 ps to the pair skew of outp and takes 200 ps from that of outn
SEL_RISE, SEL_FALL, SEL_EDGE = 150e-12, 350e-12, 60e-12
RUN_SECONDS = 600


def kit():
    """Return the kit folder, failing (never skipping) when the simulator or the kit is missing."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    for path in [folder / "libs.tech/ngspice/models/cornerMOSlv.lib",
                 folder / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]:
        assert path.is_file(), f"{path}: no such file"
    for name in OSDI:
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
    osdi = "".join(f"osdi {kit_folder}/libs.tech/ngspice/osdi/{name}\n" for name in OSDI)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\n{osdi}")


def test_charge_and_crossing_skews_agree_at_tt(tmp_path):
    kit_folder = kit()
    runs = {"flip_flop": tmp_path / "flip_flop", "pwl_sel": tmp_path / "pwl_sel"}
    for name, folder in runs.items():
        write_deck(folder, kit_folder, pwl_sel=name == "pwl_sel")
    # two runs side by side, each on one thread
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

    # sel late by 150 ps on the rise and 350 ps on the fall: the two methods agree within 15 %, and outn is
    # the mirror of outp
    for output in ("outp", "outn"):
        assert crossing["pwl_sel", output] == pytest.approx(charge["pwl_sel", output], rel=0.15), output
    assert charge["pwl_sel", "outp"] > 0 and crossing["pwl_sel", "outp"] > 0
    assert charge["pwl_sel", "outn"] < 0 and crossing["pwl_sel", "outn"] < 0

    # A pair that steers its whole current from one output to the other has equal and opposite skews on
    # outp and outn in either method, so what the sum of the two leaves over is that method's own error
    # (for the crossings, mostly the gate feedthrough that moves them and that the charges cancel); the two
    # methods may then differ on one output by both sums together.
    tolerance = (abs(crossing["flip_flop", "outp"] + crossing["flip_flop", "outn"])
                 + abs(charge["flip_flop", "outp"] + charge["flip_flop", "outn"]))
    print(f"flip-flop: the methods may differ by {tolerance:.3f} ps")
    for output in ("outp", "outn"):
        assert crossing["flip_flop", output] == pytest.approx(charge["flip_flop", output], abs=tolerance), output
