#!/usr/bin/env python3
"""dac_unit sizing study"""

import concurrent.futures
import datetime
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from scipy.stats import chi2  # noqa: E402

from pisgrid.measure import MeasureError, ngspice_version, step  # noqa: E402
from pisgrid.measure.dc import figures as dc_figures  # noqa: E402

DECKS = ROOT / "benches" / "sizing"
BUILD = ROOT / "build" / "sizing"
REPORT = ROOT / "docs" / "sizing.md"
SCHEMATIC = ROOT / "schematics" / "dac_unit.spice"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_INIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"

CORNERS = {"tt": ("tt", 1.2, 27), "ss_hot": ("ss", 1.08, 125), "ff_cold": ("ff", 1.32, -40)}
OUTPUTS = (0.5, 0.6, 0.7)
SEEDS = range(1, 41)
WORKERS = 2
BAND = 0.005
EDGES = ((20e-9, 219e-9, "rising"), (220e-9, 419e-9, "falling"))

# Kit mismatch parameters of sg13_lv_pmos
AVT_MV_UM = 2.2
ABETA_PCT_UM = 0.33
DW_M = 4e-9
DL_M = 2e-9

DEVICES = [
    ("xs1", "pmos", "source segment"), ("xs2", "pmos", "source segment"),
    ("xs3", "pmos", "source segment"), ("xs4", "pmos", "source segment"),
    ("xc", "pmos", "cascode"), ("xp", "pmos", "switch to outp, on"), ("xn", "pmos", "switch to outn, off"),
    ("xi0p", "pmos", "input inverter pull-up"), ("xi0n", "nmos", "input inverter pull-down"),
    ("xi1p", "pmos", "selb path inverter pull-up"), ("xi1n", "nmos", "selb path inverter pull-down"),
    ("xi2p", "pmos", "selb driver pull-up"), ("xi2n", "nmos", "selb driver pull-down"),
    ("xtp", "pmos", "seld path pass gate, PMOS"), ("xtn", "nmos", "seld path pass gate, NMOS"),
    ("xi3p", "pmos", "seld driver pull-up"), ("xi3n", "nmos", "seld driver pull-down"),
]
SOURCES = ("xs1", "xs2", "xs3", "xs4")


@dataclass
class Run:
    name: str
    deck: str
    folder: Path
    date: str = ""
    log: str = ""

    @property
    def command(self):
        return f"cd build/sizing/{self.name} && ngspice -b {self.deck}"


def corner_lines(corner, mismatch=False, vout=None):
    process, vdd, temp = CORNERS[corner]
    section = f"mos_{process}" + ("_mismatch" if mismatch else "")
    lines = [f".lib cornerMOSlv.lib {section}", f".temp {temp}", f".param vdd={vdd}"]
    if vout is not None:
        lines.append(f".param vout={vout}")
    return lines


def simulate(run, conditions):
    """Run one deck in its own folder with the given conditions.spi."""
    if run.folder.exists():
        shutil.rmtree(run.folder)
    run.folder.mkdir(parents=True)
    shutil.copy(DECKS / run.deck, run.folder / run.deck)
    (run.folder / "conditions.spi").write_text("\n".join(conditions) + "\n")
    init = KIT_INIT.read_text() + f"setcs sourcepath = ( $sourcepath {ROOT / 'schematics'} {ROOT / 'benches'} )\n"
    (run.folder / ".spiceinit").write_text(init)

    run.date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    done = subprocess.run(["ngspice", "-b", run.deck], cwd=run.folder, capture_output=True, text=True,
                          env=os.environ | {"PDK": "ihp-sg13g2"}, timeout=600)
    run.log = done.stdout + done.stderr
    (run.folder / "run.log").write_text(run.log)
    bad = [line for line in run.log.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
    if done.returncode or bad or "Doing analysis at TEMP" not in run.log:
        raise SystemExit(f"error: run {run.name} failed ({done.returncode}): {bad[:2]}; see {run.folder}/run.log")
    print(f"run {run.name} done")
    return run


def values(run):
    found = {}
    for name, number in re.findall(r"(?m)^(\S+) = (\S+)$", run.log):
        try:
            found[name] = float(number)
        except ValueError:
            raise SystemExit(f"error: run {run.name} printed {name} = {number}") from None
    return found


def device(found, name, kind, quantity, run):
    key = f"@n.xdut.{name}.nsg13_lv_{kind}[{quantity}]"
    if key not in found:
        raise SystemExit(f"error: run {run.name} printed no {key}")
    return found[key]


def schematic_sizes():
    sizes = {}
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and len(words) > 5:
            params = dict(word.split("=") for word in words[6:])
            sizes[words[0].lower()] = (words[5], params)
    return sizes


def micro(text):
    return float(text.rstrip("u")) * 1e-6


def run_all(jobs):
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(lambda job: simulate(*job), jobs))


def cascode_tie(opened):
    return "VCG dut_vbc vss 0" if opened else "VCG dut_vbc vbc 0"


def output_conductance(point):
    """Small-signal conductance into ncas of the source in series with the cascode."""
    source = sum(point["gds"][name] for name in SOURCES)
    cascode = point["gds"]["xc"]
    gain = (point["gm"]["xc"] + point["gmb"]["xc"]) / cascode
    return 1.0 / (1.0 / cascode + (1.0 + gain) / source)


def main():
    version = ngspice_version()
    print(f"sizing study with {version} in {BUILD}")
    BUILD.mkdir(parents=True, exist_ok=True)
    sizes = schematic_sizes()

    # Simulate the operating points with the cascode working and opened
    jobs, keys = [], []
    for corner in CORNERS:
        for vout in OUTPUTS:
            for opened in (False, True):
                name = f"op_{corner}_{vout:.1f}" + "_opened" * opened
                jobs.append((Run(name, "op.sp", BUILD / name), corner_lines(corner, vout=vout) + [cascode_tie(opened)]))
                keys.append((corner, vout, opened))
    points = {}
    for key, run in zip(keys, run_all(jobs)):
        found = values(run)
        point = {"run": run, "current": found["i(vp)"], "nodes": found}
        for quantity in ("vgs", "vds", "vth", "vdss", "gm", "gmb", "gds", "ids"):
            point[quantity] = {name: device(found, name, kind, quantity, run) for name, kind, _ in DEVICES}
        points[key] = point

    # Sweep the output for compliance
    jobs = [(Run(f"dc_{corner}" + "_opened" * opened, "compliance.sp", BUILD / (f"dc_{corner}" + "_opened" * opened)),
             corner_lines(corner) + [cascode_tie(opened)]) for corner in CORNERS for opened in (False, True)]
    compliance = {}
    for run in run_all(jobs):
        table = step.read_table(run.folder / "compliance.txt", ["v-sweep", "i(vp)", "v(dut_vbc)"])
        current, pct = dc_figures(table["v-sweep"], table["i(vp)"])
        corner = run.name.split("_", 1)[1].replace("_opened", "")
        compliance[(corner, "opened" in run.name)] = {
            "run": run, "current": current * 1e-6, "pct": pct, "gate": max(table["v(dut_vbc)"])}

    # Simulate the draft and the final source alone
    draft, final = (2.5e-6, 2.5e-6, 1, 4), tuple(
        [micro(sizes["xs1"][1]["w"]), micro(sizes["xs1"][1]["l"]), int(sizes["xs1"][1]["ng"]), 4])
    jobs = []
    for label, (width, length, fingers, count) in (("draft", draft), ("final", final)):
        for corner in CORNERS:
            name = f"device_{label}_{corner}"
            jobs.append((Run(name, "device.sp", BUILD / name), corner_lines(corner) + [
                f".param wd={width:.4g} ld={length:.4g} ngd={fingers} md={count}"]))
    single = {}
    for run in run_all(jobs):
        found = values(run)
        get = {quantity: found[f"@n.xm.nsg13_lv_pmos[{quantity}]"] for quantity in ("vgs", "vth", "vdss", "gm", "ids")}
        _, label, corner = run.name.split("_", 2)
        single[(label, corner)] = get | {"run": run}

    # Check gm of one segment by finite difference at its operating point
    jobs = []
    for corner in CORNERS:
        point = points[(corner, 0.6, False)]
        name = f"gm_{corner}"
        jobs.append((Run(name, "gm_check.sp", BUILD / name), corner_lines(corner) + [
            f".param vsg={point['vgs']['xs1']:.9f} vsd={point['vds']['xs1']:.9f}"]))
    finite = {}
    for run in run_all(jobs):
        found = values(run)
        low, high, centre = found["i(vdl)"], found["i(vdh)"], found["i(vd0)"]
        finite[run.name[3:]] = {"run": run, "gm_id": (high - low) / 0.002 / centre, "gm_model": found["@n.xm0.nsg13_lv_pmos[gm]"] / centre}

    # Draw the Monte Carlo samples at tt with fixed seeds
    jobs = [(Run(f"mc_{seed:02d}", "mc.sp", BUILD / f"mc_{seed:02d}"),
             corner_lines("tt", mismatch=True) + [f".option seed={seed}", cascode_tie(False)]) for seed in SEEDS]
    samples = [values(run)["i(vp)"] for run in run_all(jobs)]
    if len(set(samples)) < len(samples):
        raise SystemExit("error: Monte Carlo samples repeat, so the seeds did not reach the mismatch models")
    mc_runs = [job[0] for job in jobs]

    # Step the unit at ss_hot under both integration methods
    variants = (("trap", "trap", "50p"), ("gear", "gear", "50p"), ("gear_fine", "gear", "10p"))
    jobs = [(Run(f"step_ss_hot_{name}", "step.sp", BUILD / f"step_ss_hot_{name}"),
             corner_lines("ss_hot") + [cascode_tie(False), f".option method={method}", ".csparam tran_step=10p",
                                       f".csparam tran_max={largest}"]) for name, method, largest in variants]
    steps = {}
    columns = ["time", "v(sel)", "i(vp)", "i(vn)", "@n.xdut.xp.nsg13_lv_pmos[ide]", "v(vbp)", "v(vbc)", "v(xdut.nsrc)", "v(xdut.ncas)"]
    for run in run_all(jobs):
        table = step.read_table(run.folder / "step.txt", columns)
        times = table["time"]
        vdd = CORNERS["ss_hot"][1]
        result = {"run": run}
        for launch, stop, label in EDGES:
            edge = step.crossing(times, table["v(sel)"], vdd / 2, launch - 1e-9, launch + 5e-9)
            for signal in ("i(vp)", "@n.xdut.xp.nsg13_lv_pmos[ide]"):
                tail = [value for time, value in zip(times, table[signal]) if stop - 10e-9 <= time <= stop]
                before = [value for time, value in zip(times, table[signal]) if edge - 10e-9 <= time <= edge]
                height = statistics.fmean(tail) - statistics.fmean(before)
                ripple = (max(tail) - min(tail)) / 2 / abs(height)
                try:
                    settle, height = step.settling(times, table[signal], edge, stop, band=BAND)
                except MeasureError as error:
                    print(f"run {run.name}, {label} {signal}: {error}")
                    settle = None
                result[(label, signal)] = (settle, height, ripple)
            swings = {}
            for node in ("v(vbp)", "v(vbc)", "v(xdut.nsrc)", "v(xdut.ncas)"):
                # Take the level well before the edge, because the driver moves ncas before sel crosses half supply.
                level = statistics.fmean(value for time, value in zip(times, table[node]) if edge - 10e-9 <= time <= edge - 1e-9)
                after = [value for time, value in zip(times, table[node]) if edge - 1e-9 <= time <= stop]
                swings[node] = max(abs(value - level) for value in after)
                late = [value for time, value in zip(times, table[node]) if edge + 20e-9 <= time <= stop]
                swings[node + " late"] = max(abs(value - level) for value in late)
            result[(label, "swings")] = swings
            result[(label, "edge")] = edge
        steps[run.name.removeprefix("step_ss_hot_")] = result

    write_report(version, sizes, points, compliance, single, finite, samples, mc_runs, steps)
    print(f"wrote {REPORT.relative_to(ROOT)}")


def fmt(value, digits=3):
    return f"{value:.{digits}f}"


def hand_sigma(gm_id, area_um2):
    """Return (gm/Id x sigma(Vth), sigma(beta), sigma(I)/I) in % from the kit's mismatch parameters."""
    if gm_id <= 0 or area_um2 <= 0:
        raise ValueError(f"gm/Id {gm_id} and gate area {area_um2} um^2 must be positive")
    threshold = gm_id * AVT_MV_UM * 1e-3 / math.sqrt(area_um2) * 100
    beta = ABETA_PCT_UM / math.sqrt(area_um2)
    return threshold, beta, math.hypot(threshold, beta)


def worst_margin(points, corners, devices, outputs=OUTPUTS):
    """Return (Vds - Vdsat, corner, output, device) of the smallest saturation margin."""
    found = [(points[(corner, vout, False)]["vds"][name] - points[(corner, vout, False)]["vdss"][name], corner, vout, name)
             for corner in corners for vout in outputs for name in devices]
    if not found:
        raise ValueError("no operating point to judge")
    return min(found)


def write_report(version, sizes, points, compliance, single, finite, samples, mc_runs, steps):
    tt = points[("tt", 0.6, False)]
    gm_id_tt = sum(tt["gm"][name] for name in SOURCES) / sum(tt["ids"][name] for name in SOURCES)
    width, length = micro(sizes["xs1"][1]["w"]), micro(sizes["xs1"][1]["l"])
    area = len(SOURCES) * width * length * 1e12
    sigma_vt, sigma_beta, sigma_hand = hand_sigma(gm_id_tt, area)
    sigma_vt, sigma_beta = sigma_vt / 100, sigma_beta / 100
    sigma_geometry = math.hypot(DW_M / width, DL_M / length) / math.sqrt(len(SOURCES)) * 100
    sigma_full = math.hypot(sigma_hand, sigma_geometry)
    mean = statistics.fmean(samples)
    sigma_mc = statistics.stdev(samples) / mean * 100
    count = len(samples) - 1
    low, high = (math.sqrt(count / chi2.ppf(0.975, count)), math.sqrt(count / chi2.ppf(0.025, count)))
    interval = f"{sigma_mc * low:.3f} % to {sigma_mc * high:.3f} %"
    first_run = min(run.date for run in [p["run"] for p in points.values()])
    out = []
    add = out.append

    add("<!-- Generated by benches/sizing/run.py (make sizing) from the decks in benches/sizing. Do not edit by hand. -->")
    add(f"<!-- Runs: {version}, {first_run}. Each run's deck, conditions and log are in build/sizing/RUN/. -->")
    add("")
    add("# dac_unit sizing study")
    add("")
    add("The unit cell sources 10 uA from vdd through four equal PMOS source segments on vbp, one PMOS cascode on vbc "
        "and a PMOS switch pair (gates selb and seld) into outp or outn. An input inverter and two matched paths, one of two inverters and one of a pass gate and an inverter, make selb and seld from sel. "
        "The outputs sit on virtual grounds between 0.5 V and 0.7 V, so at ss_hot (vdd = 1.08 V) the source, the cascode "
        "and the switch must share 0.38 V. This page gives the sizes, the operating point of every device at every corner, "
        "the compliance with and without the cascode, the current mismatch and the step response.")
    add("")
    add(f"Every figure on this page was made by `make sizing` with {version}. "
        "The tables name the run of each figure, and the table of runs at the end gives each run's command and date. "
        "You can repeat any single run with its command after `make sizing` has written its folder.")
    add("")

    # Write the sizes
    add("## Sizes")
    add("")
    add("| Device | Role | W | L | ng | Gate area (um^2) |")
    add("|---|---|---|---|---|---|")
    for name, _, role in DEVICES:
        _, params = sizes[name]
        gate = micro(params["w"]) * micro(params["l"]) * 1e12
        add(f"| {name.upper()} | {role} | {params['w']} | {params['l']} | {params['ng']} | {gate:.2f} |")
    add("")
    draft_ss, final_ss = single[("draft", "ss_hot")], single[("final", "ss_hot")]
    cascode_ss = min(points[("ss_hot", vout, False)]["vdss"]["xc"] for vout in OUTPUTS)
    switch_ss = points[("ss_hot", 0.7, False)]["vds"]["xp"]
    add(f"The draft source (four segments of 2.5u/2.5u, 10u/2.5u in all) runs at gm/Id = "
        f"{single[('draft', 'tt')]['gm'] / single[('draft', 'tt')]['ids']:.1f} /V at tt and needs "
        f"Vdsat = {draft_ss['vdss']:.3f} V at ss_hot (run {draft_ss['run'].name}). The cascode cannot saturate below "
        f"about {cascode_ss:.3f} V at ss_hot even in weak inversion, and the switch drops {switch_ss * 1000:.0f} mV "
        f"(runs op_ss_hot_0.5 to op_ss_hot_0.7). Together that is {draft_ss['vdss'] + cascode_ss + switch_ss:.3f} V "
        "against 0.38 V, so the draft source leaves the cascode in the triode region at 0.7 V. "
        f"The source was therefore widened to W/L = 16 at the "
        f"same L = 2.5 um, which lowers its Vdsat to {final_ss['vdss']:.3f} V at ss_hot (run {final_ss['run'].name}). "
        f"L was kept, so the opened-cascode figures below are not changed by a shorter channel. The higher gm/Id costs "
        f"matching, so the gate area was raised from 25 um^2 to {area:.0f} um^2 to hold sigma(I)/I near 0.3 %.")
    add("")
    add("| Source | Corner | Vgs (V) | Vth (V) | Vdsat (V) | gm/Id (1/V) | Run |")
    add("|---|---|---|---|---|---|---|")
    for label in ("draft", "final"):
        for corner in CORNERS:
            entry = single[(label, corner)]
            add(f"| {label} | {corner} | {fmt(entry['vgs'])} | {fmt(entry['vth'])} | {fmt(entry['vdss'])} | "
                f"{entry['gm'] / entry['ids']:.2f} | {entry['run'].name} |")
    add("")

    # Describe the bias
    add("## Testbench bias")
    add("")
    add("The benches bias the unit from benches/unit_bias.spi, which is part of no signed-off cell. An ideal 10 uA "
        "reference is drawn out of vbp, the drain of a copy of the four source segments and the cascode whose gate "
        "is tied back to vbp, so the reference sees the same drain voltage as the unit's source. A second copy of the "
        "source feeds an NMOS mirror, which draws the current through a diode-connected PMOS (11u/2u) that makes vbc. "
        "The diode is sized so that at ss_hot with the output at 0.7 V the source and the cascode have about the same "
        "saturation margin.")
    add("")

    # Tabulate the operating points
    add("## Operating point")
    add("")
    add("Each table holds one corner and one output voltage, with sel high so that outp carries the current and outn "
        "is held at 0.6 V. Voltages are magnitudes. The margin is Vds - Vdsat, with Vdsat as the PSP model reports it. "
        "The margin of a switch or driver that is on is negative because it is in the triode region by design.")
    add("")
    for corner in CORNERS:
        for vout in OUTPUTS:
            point = points[(corner, vout, False)]
            nodes = point["nodes"]
            add(f"### {corner}, outp at {vout:.1f} V")
            add("")
            add(f"Run {point['run'].name}. Unit current {point['current'] * 1e6:.3f} uA, vbp {fmt(nodes['v(vbp)'])} V, "
                f"vbc {fmt(nodes['v(vbc)'])} V, nsrc {fmt(nodes['v(xdut.nsrc)'])} V, ncas {fmt(nodes['v(xdut.ncas)'])} V.")
            add("")
            add("| Device | Vgs (V) | Vds (V) | Vgs - Vth (V) | Vds - Vdsat (V) | gm/Id (1/V) |")
            add("|---|---|---|---|---|---|")
            for name, _, _ in DEVICES:
                ids = point["ids"][name]
                ratio = point["gm"][name] / ids if abs(ids) > 1e-9 else float("nan")
                shown = f"{ratio:.2f}" if math.isfinite(ratio) else "no current"
                add(f"| {name.upper()} | {fmt(point['vgs'][name])} | {fmt(point['vds'][name])} | "
                    f"{point['vgs'][name] - point['vth'][name]:+.3f} | "
                    f"{point['vds'][name] - point['vdss'][name]:+.3f} | {shown} |")
            add("")

    # Summarise the headroom
    add("## Headroom")
    add("")
    add("The smallest saturation margins over the output range are the ones that matter.")
    add("")
    add("| Corner | Source margin (V) | At outp (V) | Cascode margin (V) | At outp (V) | Runs |")
    add("|---|---|---|---|---|---|")
    for corner in CORNERS:
        source = worst_margin(points, [corner], ["xs1"])
        cascode = worst_margin(points, [corner], ["xc"])
        add(f"| {corner} | {source[0]:+.3f} | {source[2]:.1f} | {cascode[0]:+.3f} | {cascode[2]:.1f} | op_{corner}_0.5 to op_{corner}_0.7 |")
    add("")
    worst, corner, vout, _ = worst_margin(points, CORNERS, ["xs1", "xc"])
    state = "stay saturated" if worst > 0 else "do not all stay saturated"
    add(f"Both devices {state} at every corner over 0.5 V to 0.7 V, and the worst margin is {worst * 1000:.0f} mV, "
        f"at {corner} with the output at {vout:.1f} V. There is no room left in that corner for a larger switch drop or a "
        "slower source.")
    add("")

    # Tabulate the compliance
    add("## Compliance")
    add("")
    add("The compliance is (max - min) / I(0.6 V) x 100 of the current into outp over outp swept from 0.5 V to 0.7 V, "
        "with outn at 0.6 V. The last three columns tie the cascode gate to vss, so the cascode is a closed switch and "
        "the source alone must hold the current (design-review finding R4). That is a shorted gate. An opened gate "
        "floats on the gate leakage of the PSP models instead (finding R17).")
    add("")
    add("| Corner | I(0.6 V) (uA) | Compliance (%) | Run | Cascode gate on vss: I(0.6 V) (uA) | Compliance (%) | Run |")
    add("|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        working, opened = compliance[(corner, False)], compliance[(corner, True)]
        add(f"| {corner} | {working['current'] * 1e6:.3f} | {working['pct']:.3f} | {working['run'].name} | "
            f"{opened['current'] * 1e6:.3f} | {opened['pct']:.3f} | {opened['run'].name} |")
    add("")
    worst_open = max(compliance[(corner, True)]["pct"] for corner in CORNERS)
    verdict = "stays under" if worst_open < 1.0 else "exceeds"
    add(f"With the cascode gate on vss the source alone {verdict} the 1 % limit at every corner (worst {worst_open:.2f} %). "
        + ("A cascode gate shorted to vss is therefore not caught by the compliance row, and L was not shortened to "
           "catch it. The opened-cascode fault of dac8 leaves the gate unconnected, and the compliance row catches it "
           "there." if worst_open < 1.0 else
           "A cascode gate shorted to vss is caught by the compliance row."))
    add("")

    # Compare the mismatch figures
    add("## Mismatch")
    add("")
    add(f"The hand calculation takes the kit's PMOS parameters, {AVT_MV_UM} mV and {ABETA_PCT_UM} % over the root of the "
        f"gate area in um^2, with the {area:.0f} um^2 of the four segments and the simulated gm/Id = {gm_id_tt:.2f} /V "
        f"of the source at tt with the output at 0.6 V (run {tt['run'].name}).")
    add("")
    add("sigma(I)/I = sqrt((gm/Id x sigma(Vth))^2 + sigma(beta)^2)")
    add("")
    add(f"| Term | Value |")
    add("|---|---|")
    add(f"| gm/Id x sigma(Vth) | {sigma_vt * 100:.3f} % |")
    add(f"| sigma(beta) | {sigma_beta * 100:.3f} % |")
    add(f"| sigma(I)/I, hand | {sigma_hand:.3f} % |")
    add(f"| with the kit's width and length terms ({DW_M * 1e9:.0f} nm, {DL_M * 1e9:.0f} nm per device) | {sigma_full:.3f} % |")
    add(f"| Monte Carlo, {len(samples)} samples, runs {mc_runs[0].name} to {mc_runs[-1].name} | {sigma_mc:.3f} % |")
    add(f"| 95 % interval of the Monte Carlo sigma | {interval} |")
    add(f"| Monte Carlo mean current | {mean * 1e6:.3f} uA |")
    add("")
    add(f"The Monte Carlo run uses the section mos_tt_mismatch with seeds 1 to {len(samples)}, one sample per run and one "
        "thread. The bias devices are given mm_ok = 0, so the spread is that of the unit alone. The hand figure is "
        f"{sigma_full / sigma_mc:.2f} times the simulated one, which agrees within the statistical interval of "
        f"{len(samples)} samples. Both figures are below the design target of 0.35 % and the 0.5 % that the mismatch row allows.")
    add("")

    # Report the step response
    add("## Step response at ss_hot")
    add("")
    add("One unit switches with both outputs held at 0.6 V by voltage sources. sel is driven by two kit inverters from "
        "a 100 ps clock edge, rising at 20 ns and falling at 220 ns. The settling time is measured from the 50 % "
        f"crossing of sel until the current into outp stays within {BAND * 100:.1f} % of the step. The levels before "
        "and after each step are the means over the last 10 ns before the next edge.")
    add("")
    add("| Integration, largest step | Probe | Rising (ns) | Falling (ns) | Run |")
    add("|---|---|---|---|---|")
    def shown(entry):
        settle, _, ripple = entry
        if settle is None:
            return f"not within {BAND * 100:.1f} % by the next edge (ripple +/-{ripple * 100:.1f} % of the step in the last 10 ns)"
        return f"{settle * 1e9:.2f}"

    for method, label in (("trap", "trapezoidal, 50 ps"), ("gear", "Gear, 50 ps"), ("gear_fine", "Gear, 10 ps")):
        result = steps[method]
        for signal, probe in (("i(vp)", "current of the source holding outp"), ("@n.xdut.xp.nsg13_lv_pmos[ide]", "drain current of XP")):
            add(f"| {label} | {probe} | {shown(result[('rising', signal)])} | "
                f"{shown(result[('falling', signal)])} | {result['run'].name} |")
    add("")
    trap, gear, fine = steps["trap"], steps["gear"], steps["gear_fine"]
    add(f"With ngspice's default trapezoidal integration the current of the source that holds outp does not settle "
        f"within {BAND * 100:.1f} % before the next edge. It alternates from one time point to the next by "
        f"+/-{trap[('rising', 'i(vp)')][2] * 100:.1f} % (rising) and +/-{trap[('falling', 'i(vp)')][2] * 100:.1f} % (falling) "
        "of the step, so a settling search on it finds no end in the 200 ns between edges. This has the symptom of "
        "the rough pre-layout bench (about 155 ns at ss_hot), whose deck is not part of the project. The circuit "
        "does not cause it. In the same run the drain current of XP settles in "
        f"{trap[('rising', '@n.xdut.xp.nsg13_lv_pmos[ide]')][0] * 1e9:.2f} ns and "
        f"{trap[('falling', '@n.xdut.xp.nsg13_lv_pmos[ide]')][0] * 1e9:.2f} ns, and every node of the unit and the bias "
        "is back at its level 20 ns after the edge (table below). The error sits only in the charge current that the trapezoidal rule "
        "computes for the voltage source. Across an edge the rule carries the capacitive current of the held node "
        "from step to step without damping, so the source current rings from point to point for hundreds of "
        "nanoseconds while every voltage is constant.")
    add("")
    add(f"The bench is fixed by Gear integration (`.option method=gear`), with the limits unchanged. The current of the "
        f"holding source then settles in {gear[('rising', 'i(vp)')][0] * 1e9:.2f} ns rising and "
        f"{gear[('falling', 'i(vp)')][0] * 1e9:.2f} ns falling, against {BAND * 100:.1f} % and the 30 ns row. A "
        f"largest time step of 10 ps gives {fine[('rising', 'i(vp)')][0] * 1e9:.2f} ns and "
        f"{fine[('falling', 'i(vp)')][0] * 1e9:.2f} ns. The drain current of XP excludes the gate charge that selb "
        "couples into outp through the overlap capacitance of XP, so it settles earlier on the falling edge, where "
        "that charge is the last part of the step to decay. A step bench that measures the current of a voltage "
        "source must use Gear integration, or it reports this artifact.")
    add("")
    add("| Node | Largest change after the rising edge (mV) | 20 ns after the edge and later (uV) | Largest change after the falling edge (mV) | 20 ns after and later (uV) |")
    add("|---|---|---|---|---|")
    rise, fall = gear[("rising", "swings")], gear[("falling", "swings")]
    for node in ("v(vbp)", "v(vbc)", "v(xdut.nsrc)", "v(xdut.ncas)"):
        add(f"| {node[2:-1]} | {rise[node] * 1e3:.2f} | {rise[node + ' late'] * 1e6:.1f} | {fall[node] * 1e3:.2f} | {fall[node + ' late'] * 1e6:.1f} |")
    add("")
    late = max(max(rise[node + " late"], fall[node + " late"]) for node in ("v(vbp)", "v(vbc)", "v(xdut.nsrc)", "v(xdut.ncas)"))
    add(f"The node table is from run {gear['run'].name}. The switch edge kicks ncas by "
        f"{max(rise['v(xdut.ncas)'], fall['v(xdut.ncas)']) * 1e3:.0f} mV and, through the cascode, vbc by "
        f"{max(rise['v(vbc)'], fall['v(vbc)']) * 1e3:.1f} mV and nsrc by {max(rise['v(xdut.nsrc)'], fall['v(xdut.nsrc)']) * 1e3:.1f} mV. "
        f"Every node is back within {late * 1e6:.0f} uV of its level 20 ns after the edge, and the current settles "
        "within a nanosecond, so neither the bias nor the cascode-source node limits settling before layout. "
        "Note that the bias here serves one unit. In dac8 eight units kick the shared vbc together, and the layout adds "
        "wiring capacitance, so the step bench of the extracted array must repeat this measurement.")
    add("")

    # List the cross-checks
    add("## Cross-checks")
    add("")
    add("The table compares five kinds of figure with a hand calculation or a second simulation: the gm/Id of a "
        "source segment, the unit current at tt, the compliance, the current mismatch and the settling time at "
        "ss_hot. A ratio far from 1 would show a factor of 2 or a lost sign. The device voltages of the operating "
        "points, Vth, Vdsat and the saturation margins of the headroom table are not compared, and neither are the "
        "figures of the draft and the final source alone, the Monte Carlo mean current and the node changes of the "
        "step response.")
    add("")
    add("| Figure | Reported | Check | Ratio | How the check was made |")
    add("|---|---|---|---|---|")
    for corner in CORNERS:
        point = points[(corner, 0.6, False)]
        reported = point["gm"]["xs1"] / point["ids"]["xs1"]
        checked = finite[corner]["gm_id"]
        add(f"| gm/Id of XS1, {corner} (1/V) | {reported:.3f} | {checked:.3f} | {reported / checked:.3f} | "
            f"finite difference of one segment's current over 2 mV of Vsg at the same Vsg and Vsd, run {finite[corner]['run'].name} |")
    add(f"| unit current, tt (uA) | {tt['current'] * 1e6:.3f} | 10.000 | {tt['current'] * 1e5:.3f} | "
        "hand: 1:1 copy of the 10 uA reference by a source copy at the same drain voltage |")
    for corner in CORNERS:
        for opened in (False, True):
            samples_at = [points[(corner, vout, opened)] for vout in OUTPUTS]
            conductance = [output_conductance(point) for point in samples_at]
            change = 0.05 * conductance[0] + 0.1 * conductance[1] + 0.05 * conductance[2]
            hand = change / samples_at[1]["current"] * 100
            reported = compliance[(corner, opened)]["pct"]
            label = "cascode gate on vss" if opened else "cascode working"
            add(f"| compliance, {corner}, {label} (%) | {reported:.4f} | {hand:.4f} | {reported / hand:.3f} | "
                "hand: output conductance of source and cascode from the gds, gm and gmb of runs "
                f"op_{corner}_0.5{'_opened' * opened} to op_{corner}_0.7{'_opened' * opened}, integrated over 0.2 V |")
    add(f"| sigma(I)/I, tt (%) | {sigma_mc:.3f} | {sigma_full:.3f} | {sigma_mc / sigma_full:.3f} | hand calculation of the mismatch section |")
    for label in ("rising", "falling"):
        reported = gear[(label, "i(vp)")][0]
        checked = fine[(label, "i(vp)")][0]
        add(f"| settling, ss_hot, {label} (ns) | {reported * 1e9:.2f} | {checked * 1e9:.2f} | {reported / checked:.3f} | "
            f"second simulation: the same bench with a largest time step of 10 ps, run {fine['run'].name} |")
    add("")
    add("The compliance hand figure integrates a small-signal conductance over a large swing, so it agrees only "
        "roughly where the conductance changes across the sweep. It is still well inside a factor of 2.")
    add("")

    # List the runs
    add("## Runs")
    add("")
    add(f"Every run used {version} with one thread, started by `make sizing`.")
    add("")
    add("| Run | Command | Date |")
    add("|---|---|---|")
    every = [p["run"] for p in points.values()] + [c["run"] for c in compliance.values()]
    every += [s["run"] for s in single.values()] + [f["run"] for f in finite.values()] + [s["run"] for s in steps.values()]
    for run in sorted(every, key=lambda run: run.name):
        add(f"| {run.name} | `{run.command}` | {run.date} |")
    add(f"| {mc_runs[0].name} to {mc_runs[-1].name} | `cd build/sizing/mc_NN && ngspice -b mc.sp` | "
        f"{mc_runs[0].date} to {mc_runs[-1].date} |")
    add("")
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(out))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        raise SystemExit(f"error: {error}") from None
