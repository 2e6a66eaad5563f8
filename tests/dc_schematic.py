# dc bench of dac8 run on its schematic, as signoff runs it

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from pisgrid import spice
from pisgrid.measure import dac_dc

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "dc.sp"
SCHEMATICS = ("dac8", "dac_bias", "dac_array", "dac_slice")
RUN_SECONDS = 300
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def kit():
    """Return the ngspice folder of the kit, failing (never skipping) when the simulator or the kit is missing."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    for path in [folder / "models" / "cornerMOSlv.lib"] + [folder / "osdi" / name for name in spice.OSDI]:
        assert path.is_file(), f"{path}: no such file"
    return folder


def post(folder):
    """Run the post script as signoff does and return (exit code, [(name, printed value)], printed text)."""
    done = subprocess.run([sys.executable, "-m", "pisgrid.measure.dac_dc"], cwd=ROOT, capture_output=True,
                          text=True, env={**os.environ, "SIGNOFF_DIR": str(folder)})
    print(done.stdout + done.stderr)
    found = [(match[1], match[2]) for match in map(FIGURE.match, done.stdout.splitlines()) if match]
    return done.returncode, found, done.stdout


def values(found, name):
    return [float(value) for key, value in found if key == name]


def run(folder, root=ROOT, options=""):
    """Run benches/dc.sp of root on the schematics of root at tt in folder, and return what post returns."""
    models = kit()

    # write the cells and the deck with the kit by absolute path
    (folder / dac_dc.CELLS).write_text("".join((root / "schematics" / f"{cell}.spice").read_text()
                                               for cell in SCHEMATICS))
    text = (root / "benches" / "dc.sp").read_text()
    assert text.count(".lib cornerMOSlv.lib mos_tt\n") == 1, "dc.sp does not load mos_tt once"
    text = text.replace(".lib cornerMOSlv.lib mos_tt\n",
                        f".lib {models}/models/cornerMOSlv.lib mos_tt\n.temp 27\n{options}")
    for cell in SCHEMATICS:
        line = f".include ../schematics/{cell}.spice\n"
        assert text.count(line) == 1, f"dc.sp does not include {cell} once"
        text = text.replace(line, f".include {dac_dc.CELLS}\n" if cell == "dac8" else "")
    (folder / dac_dc.DECK).write_text(text)
    (folder / ".spiceinit").write_text(spice.spiceinit(os.environ["PDK_ROOT"]))

    # simulate on one thread
    print(f"running dc.sp on the schematic at tt in {folder}")
    with open(folder / dac_dc.LOG, "w") as log:
        done = subprocess.run(["ngspice", "-b", dac_dc.DECK], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              timeout=RUN_SECONDS)
    assert done.returncode == 0, f"ngspice exited with {done.returncode}, see {folder / dac_dc.LOG}"
    assert "Using SPARSE" in (folder / dac_dc.LOG).read_text(), "ngspice did not use its default solver"
    return post(folder)
