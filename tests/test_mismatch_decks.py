# Mismatch decks of dac8 run on its schematic with the kit's mismatch models

import os
import subprocess
import sys
from pathlib import Path

import pytest

from dc_schematic import SCHEMATICS, kit
from pisgrid import spice
from pisgrid.measure import mismatch

ROOT = Path(__file__).resolve().parents[1]
SEED = 7
RUN_SECONDS = 120


def run_deck(name, folder, seed=SEED):
    """Run benches/NAME on the schematics at tt with mismatch and the given seed, as signoff runs a sample."""
    models = kit() / "models"

    # write the cells, the deck under a sample's header, and the .spiceinit
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text("".join((ROOT / "schematics" / f"{cell}.spice").read_text()
                                                for cell in SCHEMATICS))
    title, body = (ROOT / "benches" / name).read_text().split("\n", 1)
    header = [title, f".lib {models}/cornerMOSlv.lib mos_tt_mismatch", f".option seed={seed}", ".temp 27",
              ".include cells.spice"]
    (folder / "run.sp").write_text("\n".join(header) + "\n" + body)
    (folder / ".spiceinit").write_text(spice.spiceinit(os.environ["PDK_ROOT"]))

    # simulate on one thread
    print(f"running {name} on the schematic at tt, seed {seed}, in {folder}")
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              timeout=RUN_SECONDS, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    assert done.returncode == 0, f"ngspice exited with {done.returncode}, see {folder / 'run.log'}"
    return folder


@pytest.fixture(scope="module")
def thermometer(tmp_path_factory):
    return run_deck("mismatch.sp", tmp_path_factory.mktemp("thermometer"))


@pytest.fixture(scope="module")
def sixteen(tmp_path_factory):
    return run_deck("mismatch16.sp", tmp_path_factory.mktemp("sixteen"))


def test_thermometer_deck_steers_one_more_unit_each_code(thermometer):
    done = subprocess.run([sys.executable, "-m", "pisgrid.measure.mismatch", str(thermometer)], cwd=ROOT,
                          capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    found = mismatch.measure(thermometer)
    for output in mismatch.OUTPUTS:
        assert all(9.8e-6 < current < 10.2e-6 for current in found.units[output]), found.units[output]
    assert 0 < found.unit_variance < 1


def test_mismatch_of_the_seed_differs_between_units(thermometer):
    found = mismatch.measure(thermometer)
    assert len(set(round(current, 12) for current in found.units["outp"])) == 8


def test_two_forms_agree_on_the_schematic(thermometer, sixteen):
    rows, largest = mismatch.compare_forms(thermometer / mismatch.NAME, sixteen / mismatch.FORMS_NAME)
    print(f"largest difference: unit {largest[0]} {largest[1]}, {largest[4]:+.5f} %")
    assert abs(largest[4]) <= mismatch.FORMS_TOLERANCE_PCT


def test_another_seed_gives_other_currents(thermometer, tmp_path):
    other = mismatch.measure(run_deck("mismatch.sp", tmp_path, seed=SEED + 1))
    assert other.units["outp"] != mismatch.measure(thermometer).units["outp"]
