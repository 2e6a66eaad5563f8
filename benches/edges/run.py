#!/usr/bin/env python3
"""dac_unit switching edge study"""

import concurrent.futures
import datetime
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from pisgrid.loop.edges import second_harmonic_dbc  # noqa: E402
from pisgrid.measure import MeasureError, ngspice_version  # noqa: E402
from pisgrid.measure import edges, step  # noqa: E402

DECK = ROOT / "benches" / "unit_edges.sp"
STUDY = ROOT / "benches" / "edges"
BUILD = ROOT / "build" / "edges"
SCHEMATIC = ROOT / "schematics" / "dac_unit.spice"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_INIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
STDCELL = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

CORNERS = {"tt": ("tt", 1.2, 27), "ss_hot": ("ss", 1.08, 125), "ff_cold": ("ff", 1.32, -40)}
WORKERS = 2
TS = 1 / 3.072e6
PROBES = ("v(sel)", "v(xdut.selb)", "v(xdut.seld)", "v(xdut.ncas)")

# name, driver, schematic, input pull-up width, bench load on sel
VARIANTS = [
    ("first", "two inverters in series", STUDY / "first_driver.spice", None, None),
    ("matched", "pass gate and inverter paths", STUDY / "matched_paths.spice", None, None),
    ("pullup_0.5", "matched paths after an input inverter, pull-up 0.5 um", SCHEMATIC, "0.5u", None),
    ("pullup_0.7", "matched paths after an input inverter, pull-up 0.7 um", SCHEMATIC, "0.7u", None),
    ("final", "matched paths after an input inverter, pull-up 1.0 um", SCHEMATIC, None, None),
    ("final_sel_20f", "the final driver with 20 fF more on sel", SCHEMATIC, None, "CSEL sel vss 20f"),
]


def deck_text(corner, load):
    """Return the edge bench for one corner, with the unit taken from dut.spice."""
    process, vdd, temp = CORNERS[corner]
    out = []
    for line in DECK.read_text().splitlines():
        if line.startswith(".lib cornerMOSlv.lib"):
            out += [f".lib cornerMOSlv.lib mos_{process}", f".temp {temp}", f".include {STDCELL}"]
        elif line.startswith(".param vdd="):
            out.append(f".param vdd={vdd}")
        elif line.startswith(".include ../schematics/dac_unit.spice"):
            out.append(".include dut.spice")
        elif line.startswith(".include unit_bias.spi"):
            out.append(f".include {ROOT / 'benches' / 'unit_bias.spi'}")
        elif line.startswith(".control") and load:
            out += ["* bench load on sel", load, line]
        elif line.startswith("wrdata unit_edges.txt"):
            out.append(line + " " + " ".join(PROBES))
        else:
            out.append(line)
    for needed in ("dut.spice", "mos_", "unit_bias.spi"):
        if not any(needed in line for line in out):
            raise SystemExit(f"error: {DECK.name} no longer has the line that takes {needed}")
    return "\n".join(out) + "\n"


def unit_text(schematic, pullup):
    text = schematic.read_text()
    if pullup:
        text, count = re.subn(r"(?m)^(XI0P .* w=)\S+", rf"\g<1>{pullup}", text)
        if count != 1:
            raise SystemExit(f"error: {schematic.name} has no input inverter pull-up XI0P")
    return text


def simulate(name, corner, schematic, pullup, load):
    folder = BUILD / f"{name}_{corner}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "unit_edges.sp").write_text(deck_text(corner, load))
    (folder / "dut.spice").write_text(unit_text(schematic, pullup))
    init = KIT_INIT.read_text() + f"setcs sourcepath = ( $sourcepath {ROOT / 'benches'} )\n"
    (folder / ".spiceinit").write_text(init)

    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    done = subprocess.run(["ngspice", "-b", "unit_edges.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"PDK": "ihp-sg13g2"}, timeout=1800)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    bad = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
    if done.returncode or bad:
        raise SystemExit(f"error: run {folder.name} failed ({done.returncode}): {bad[:2]}; see {folder}/run.log")
    try:
        found = {result.output: result for result in edges.unit_edges(folder)}
        timing = select_timing(folder)
    except MeasureError as error:
        raise SystemExit(f"error: run {folder.name}: {error}") from None
    print(f"run {folder.name} done", flush=True)
    return folder.name, date, found, timing


def select_timing(folder):
    """Return, for the edge that raises sel and the one that lowers it, the half-supply crossings in ps
    of sel, selb and seld after the clock edge, and the largest excursion of ncas in mV."""
    table = step.read_table(folder / "unit_edges.txt", ["v(clk)", *PROBES])
    times, clock = table["time"], table["v(clk)"]
    half = (max(clock) + min(clock)) / 2
    found = []
    for edge in edges.clock_edges(times, clock)[:2]:
        crossings = [(step.crossing(times, table[probe], half, edge, edge + 3e-9) - edge) * 1e12
                     for probe in PROBES[:3]]
        before = [value for time, value in zip(times, table["v(xdut.ncas)"]) if edge - 2e-9 <= time <= edge]
        after = [value for time, value in zip(times, table["v(xdut.ncas)"]) if edge <= time <= edge + 3e-9]
        level = sum(before) / len(before)
        excursion = max(after, key=lambda value: abs(value - level)) - level
        found.append((*crossings, excursion * 1e3))
    return found


def main():
    version = ngspice_version()
    jobs = [(name, corner, schematic, pullup, load)
            for name, _, schematic, pullup, load in VARIANTS for corner in CORNERS]
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda job: simulate(*job), jobs))

    # Tabulate the pair skew of every variant
    lines = [f"Runs: {version}, benches/edges/run.py, deck benches/unit_edges.sp, folders build/edges/RUN.", "",
             "| Driver | Corner | outp skew (ps) | outn skew (ps) | outp on short (fC) | outp off beyond (fC) "
             "| H2 of the -3 dBFS tone (dBc) | Run |",
             "|---|---|---|---|---|---|---|---|"]
    for (name, about, *_), corner in ((variant, corner) for variant in VARIANTS for corner in CORNERS):
        run, date, found, _ = next(result for result in results if result[0] == f"{name}_{corner}")
        outp, outn = found["outp"], found["outn"]
        harmonic = second_harmonic_dbc(outp.pair_skew, outn.pair_skew, TS)
        lines.append(f"| {about} | {corner} | {outp.pair_skew * 1e12:+.1f} | {outn.pair_skew * 1e12:+.1f} | "
                     f"{outp.q_on_short * 1e15:.3f} | {outp.q_off_beyond * 1e15:.3f} | {harmonic:.1f} | {run}, {date} |")

    # Tabulate the select timing
    lines += ["", "| Driver | Corner | sel rises: sel, selb, seld (ps) | ncas (mV) | sel falls: sel, selb, seld (ps) "
              "| ncas (mV) | Run |", "|---|---|---|---|---|---|---|"]
    for (name, about, *_), corner in ((variant, corner) for variant in VARIANTS for corner in CORNERS):
        run, _, _, timing = next(result for result in results if result[0] == f"{name}_{corner}")
        cells = []
        for sel, selb, seld, excursion in timing:
            cells += [f"{sel:.0f}, {selb:.0f}, {seld:.0f}", f"{excursion:+.0f}"]
        lines.append(f"| {about} | {corner} | {' | '.join(cells)} | {run} |")
    table = "\n".join(lines) + "\n"
    (BUILD / "table.md").write_text(table)
    print(table)
    print(f"wrote {(BUILD / 'table.md').relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
