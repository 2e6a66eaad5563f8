# Opened cascode gate of dac8: the patched dc bench on the schematic, and its shunt

import re
import shutil
import subprocess
from pathlib import Path

import pytest

import dc_schematic

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "cascode_gate_open.patch"
OPENED = 3

# relative change of the fault's compliance figure allowed when the shunt is raised tenfold
SHUNT_TOLERANCE = 0.05

# The opened gate floats, and over the corners it sits between 0.82 V and 1.06 V. A gate that a shunt
# pulls low (about 0.1 V) falls outside this range.
GATE_RANGE = (0.82, 1.06)
GATE = re.compile(rf"^dc: probe v\(xdut\.cg{OPENED}\) runs from (\S+) V to (\S+) V$", re.MULTILINE)


@pytest.fixture(scope="module")
def patched(tmp_path_factory):
    """Return a copy of the schematics and the dc deck with the fault's patch applied."""
    assert shutil.which("patch"), "patch is not on PATH"
    copy = tmp_path_factory.mktemp("cascode_gate_open")
    for folder in ("schematics", "benches", "pisgrid/blocks"):
        shutil.copytree(ROOT / folder, copy / folder)
    done = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, capture_output=True, text=True)
    print(done.stdout)
    assert done.returncode == 0, done.stdout + done.stderr
    return copy


@pytest.fixture(scope="module")
def runs(patched, tmp_path_factory):
    """Run the patched bench with rshunt at 1e13 ohm and at 1e14 ohm, and return {rshunt: (figures, printed)}."""
    found = {}
    for shunt in ("1e13", "1e14"):
        folder = tmp_path_factory.mktemp(f"shunt_{shunt}")
        code, figures, printed = dc_schematic.run(folder, root=patched, options=f".options rshunt={shunt}\n")
        assert code == 0, printed
        found[shunt] = figures, printed
    return found


def opened_unit(figures, name):
    """Return the figures of the opened unit on outp and on outn."""
    values = dc_schematic.values(figures, name)
    assert len(values) == 16
    return values[OPENED], values[8 + OPENED]


def test_patched_deck_probes_the_opened_gate(patched):
    deck = (patched / "benches" / "dc.sp").read_text()
    schematic = (patched / "schematics" / "dac8.spice").read_text()
    assert f"v(xdut.cg{OPENED})" in deck
    assert f"Xs{OPENED} vdd vss cg{OPENED} " in schematic
    assert f"cg{OPENED}" not in (ROOT / "benches" / "dc.sp").read_text(), "the clean deck names the opened net"


def test_opened_gate_fails_compliance(runs):
    for shunt, (figures, _) in runs.items():
        compliance = opened_unit(figures, "compliance_pct")
        print(f"rshunt {shunt}: compliance {compliance} %")
        assert min(compliance) > 1.0


def test_opened_gate_floats_in_its_range(runs):
    low, high = GATE_RANGE
    for shunt, (figures, printed) in runs.items():
        ranges = GATE.findall(printed)
        assert len(ranges) == 1, f"rshunt {shunt}: {len(ranges)} printed ranges of v(xdut.cg{OPENED})"
        least, greatest = map(float, ranges[0])
        print(f"rshunt {shunt}: opened gate from {least} V to {greatest} V")
        assert low <= least <= greatest <= high
        assert dc_schematic.values(figures, "probe_v") == [greatest]


def test_compliance_holds_when_the_shunt_is_raised_tenfold(runs):
    low, high = (opened_unit(runs[shunt][0], "compliance_pct") for shunt in ("1e13", "1e14"))
    for output, (first, second) in zip(("outp", "outn"), zip(low, high)):
        print(f"{output}: {first} % at 1e13 ohm, {second} % at 1e14 ohm")
        assert second == pytest.approx(first, rel=SHUNT_TOLERANCE)
