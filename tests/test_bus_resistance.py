# Output bus and vdd grid resistance arithmetic

import importlib.util
import re
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "bus_resistance.py"
spec = importlib.util.spec_from_file_location("bus_resistance", SCRIPT)
bus = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bus)

CASES = Path(__file__).parent / "cases"


def measure(name, output="outp"):
    print(f"case {name}")
    resistors, transistors = bus.read_netlist(CASES / name)
    table = bus.measure(resistors, transistors, output, units=2)
    for unit, (rows, mean) in table.items():
        print(f"unit {unit}: {[round(ohms, 4) for _, _, ohms in rows]} mean {mean:.4f} ohm")
    return table


# series, parallel and bridge
@pytest.mark.parametrize("name, ohms", [
    ("bus_series.spice", (30.0, 30.0)),
    ("bus_parallel.spice", (20.0, 20.0)),
    ("bus_bridge.spice", (14.0, 14.0)),
])
def test_network(name, ohms):
    table = measure(name)
    assert [mean for _, mean in table.values()] == pytest.approx(ohms)


def test_leaf_on_either_terminal():
    table = measure("bus_series.spice")
    assert [rows[0][:2] for rows, _ in table.values()] == [("X0", "outp__t0"), ("X1", "outp__t1")]


def test_two_fingers_give_each_and_the_mean():
    table = measure("bus_two_fingers.spice")
    rows, mean = table[0]
    assert [(name, leaf) for name, leaf, _ in rows] == [("X0", "outp__t0"), ("X1", "outp__t1")]
    assert [ohms for _, _, ohms in rows] == pytest.approx([10.0, 30.0])
    assert mean == pytest.approx(20.0)
    assert table[1][1] == pytest.approx(20.0)


# missing and broken networks
@pytest.mark.parametrize("name, says", [
    ("bus_leaf_missing.spice", "no switch leaf on outp for unit 1"),
    ("bus_leaf_off_network.spice", "leaf outp__t9 is on no resistor"),
    ("bus_disconnected.spice", "not connected"),
    ("bus_port_missing.spice", "port node outp is on no resistor"),
    ("bus_garbled.spice", r"bus_garbled.spice:6: expected a resistor"),
    ("bus_absent.spice", "no such file"),
])
def test_bad_netlist_fails(name, says):
    with pytest.raises(bus.MeasureError, match=says):
        measure(name)


def test_other_output_has_no_leaves():
    with pytest.raises(bus.MeasureError, match="no switch leaf on outn for unit 0, 1"):
        measure("bus_series.spice", "outn")


def test_resistor_into_another_net_fails(tmp_path):
    text = (CASES / "bus_series.spice").read_text().replace("R2 outp outp__t1 30", "R2 vdd outp__t1 30")
    (tmp_path / "bus_short.spice").write_text(text)
    resistors, transistors = bus.read_netlist(tmp_path / "bus_short.spice")
    with pytest.raises(bus.MeasureError, match="R2 joins vdd to outp__t1, outside outp"):
        bus.measure(resistors, transistors, "outp", units=2)


def test_slice_of_gate_and_ncas_must_agree(tmp_path):
    text = (CASES / "bus_series.spice").read_text().replace("xs0_selb xs0_ncas", "xs0_selb xs1_ncas")
    (tmp_path / "bus_crossed.spice").write_text(text)
    resistors, transistors = bus.read_netlist(tmp_path / "bus_crossed.spice")
    with pytest.raises(bus.MeasureError, match="not xs0_ncas"):
        bus.measure(resistors, transistors, "outp", units=2)


# spread, largest unit first and last
@pytest.mark.parametrize("means", [[110.0, 100.0, 105.0, 100.0], [100.0, 105.0, 100.0, 110.0]])
def test_spread(means):
    assert bus.spread(means) == pytest.approx(10.0 / 103.75 * 100.0)


# spread just inside and just past the limit: (103.01 - 100) / 101.505 = 2.965 %, (103.1 - 100) / 101.55 = 3.053 %
@pytest.mark.parametrize("largest, within", [(103.01, True), (103.1, False)])
def test_spread_limit(largest, within):
    found = bus.spread([100.0, largest])
    print(f"spread {found:.4f} %")
    assert (found <= bus.SPREAD_LIMIT) is within


# hand calculation and its bounds
@pytest.mark.parametrize("output, metal3, total", [("outp", 6, 75.8064), ("outn", 7, 75.9912)])
def test_hand_path(output, metal3, total):
    parts, ohms = bus.hand_path(output)
    counts = {part: count for part, count, _, _ in parts}
    print(f"{output}: {counts}, {ohms:.4f} ohm")
    assert counts == {"Metal3": metal3, "Metal4": 112, "Via2": 1, "Via3": 5}
    assert ohms == pytest.approx(total, abs=1e-4)


@pytest.mark.parametrize("measured, within", [
    (69.9, False), (70.1, True),
    (129.9, True), (130.1, False),
    (200.0, False), (50.0, False),
])
def test_ratio_verdict(measured, within):
    ratio, verdict = bus.judge(measured, 100.0)
    print(f"ratio {ratio:.4f}")
    assert verdict is within


def test_zero_hand_calculation_fails():
    with pytest.raises(bus.MeasureError):
        bus.judge(86.5, 0.0)


# vdd grid
GRID = {"array segments": 1, "bias segments": 1, "bias diode": 1}


def measure_vdd(name, expected=GRID):
    print(f"case {name}")
    resistors, transistors = bus.read_netlist(CASES / name)
    rows = bus.measure_vdd(resistors, transistors, expected)
    for group, transistor, node, ohms in rows:
        print(f"{group}: {transistor} at {node}, {ohms:.4f} ohm")
    return rows


def test_vdd_grid_just_past_limit():
    limit = bus.vdd_limit()
    rows = measure_vdd("grid_past_limit.spice")
    node, ohms, names = bus.worst_source(rows)
    print(f"worst {node} of {names}, {ohms:.4f} ohm against {limit} ohm")
    assert (node, names, ohms) == ("vdd__s0", ["X0"], pytest.approx(3.61))
    assert 0 < ohms - limit < 0.02
    assert bus.vdd_verdict(rows, limit) == ("vdd source resistance 3.6100 ohm at vdd__s0 (X0) is over the "
                                            f"vdd_grid limit of {limit} ohm")


def test_vdd_grid_just_under_limit():
    limit = bus.vdd_limit()
    rows = measure_vdd("grid_under_limit.spice")
    node, ohms, _ = bus.worst_source(rows)
    print(f"worst {node}, {ohms:.4f} ohm against {limit} ohm")
    assert ohms == pytest.approx(3.59)
    assert 0 < limit - ohms < 0.02
    assert bus.vdd_verdict(rows, limit) is None


@pytest.mark.parametrize("name", ["grid_worst_first.spice", "grid_worst_last.spice"])
def test_vdd_worst_first_and_last(name):
    rows = measure_vdd(name)
    assert sorted(ohms for *_, ohms in rows) == pytest.approx([0.5, 1.5, 2.5])
    assert bus.worst_source(rows) == ("vdd__s1", pytest.approx(2.5), ["X1"])


# X0: 1 + 2 = 3 ohm in parallel with 2 + 4 = 6 ohm, 3 * 6 / (3 + 6) = 2 ohm.
# X1: 0.5 ohm on to node a, which sees 1 ohm in parallel with 2 + 4 + 2 = 8 ohm, 0.5 + 8 / 9 = 1.3889 ohm.
def test_vdd_two_parallel_paths():
    rows = measure_vdd("grid_parallel.spice")
    found = {transistor: (group, node, ohms) for group, transistor, node, ohms in rows}
    assert found == {
        "X0": ("array segments", "vdd__s0", pytest.approx(2.0)),
        "X1": ("bias segments", "vdd__s1", pytest.approx(0.5 + 8 / 9)),
        "X2": ("bias diode", "vdd__s2", pytest.approx(0.5)),
    }
    assert bus.worst_source(rows) == ("vdd__s0", pytest.approx(2.0), ["X0"])


def test_vdd_port_missing():
    with pytest.raises(bus.MeasureError, match="port node vdd is on no resistor"):
        measure_vdd("grid_port_missing.spice")


@pytest.mark.parametrize("name, says", [
    ("grid_source_unreached.spice", "source node vdd__s9 is on no resistor of vdd"),
    ("grid_source_island.spice",
     r"network of vdd is not connected: 2 nodes cannot reach the port \(vdd__i1, vdd__s2\)"),
])
def test_vdd_source_unreached(name, says):
    with pytest.raises(bus.MeasureError, match=says):
        measure_vdd(name)


def test_vdd_missing_file():
    with pytest.raises(bus.MeasureError, match="grid_absent.spice: no such file"):
        measure_vdd("grid_absent.spice")


@pytest.mark.parametrize("name", ["grid_garbled_value.spice", "grid_garbled_short.spice"])
def test_vdd_garbled_resistor(name):
    with pytest.raises(bus.MeasureError, match=f"{name}:7: expected a resistor, two nodes and a positive value"):
        measure_vdd(name)


def test_vdd_dummy_left_out():
    rows = measure_vdd("grid_dummy.spice")
    assert [transistor for _, transistor, _, _ in rows] == ["X0", "X1", "X2"]
    assert bus.worst_source(rows) == ("vdd__s1", pytest.approx(1.5), ["X1"])


# the dummy with its gate off vdd, and a segment with its source off vdd
@pytest.mark.parametrize("old, new, says", [
    ("vdd__g3", "iref", "X3: sized as a source device, but drain and source both on vdd"),
    ("d0 iref vdd__s0", "d0 iref xbias_nrs", "X0: sized as a source device, but neither drain nor source on vdd"),
])
def test_vdd_source_terminals_wrong(tmp_path, old, new, says):
    path = tmp_path / "grid_terminals.spice"
    path.write_text((CASES / "grid_dummy.spice").read_text().replace(old, new))
    print(f"grid_dummy.spice with {old} as {new}")
    resistors, transistors = bus.read_netlist(path)
    with pytest.raises(bus.MeasureError, match=says):
        bus.measure_vdd(resistors, transistors, GRID)


@pytest.mark.parametrize("expected, says", [
    ({"array segments": 2, "bias segments": 1, "bias diode": 1},
     r"found 3 source devices on vdd \(1 array segments, 1 bias segments, 1 bias diode\), "
     r"expected 4 \(2 array segments, 1 bias segments, 1 bias diode\)"),
    ({"array segments": 1, "bias segments": 1, "bias diode": 0},
     r"found 3 source devices on vdd \(1 array segments, 1 bias segments, 1 bias diode\), "
     r"expected 2 \(1 array segments, 1 bias segments, 0 bias diode\)"),
])
def test_vdd_source_count_wrong(expected, says):
    with pytest.raises(bus.MeasureError, match=says):
        measure_vdd("grid_parallel.spice", expected)


def test_vdd_source_counts_of_dac8():
    assert bus.SOURCE_COUNTS == {"array segments": 64, "bias segments": 16, "bias diode": 1}


@pytest.mark.parametrize("text, says", [
    (None, "dac.toml: no such file"),
    ("[[spec]\nname = 'vdd_grid'\n", "dac.toml: "),
    ("[[spec]]\nname = 'other'\nmax = 3.6\n", "0 \\[\\[spec\\]\\] rows named vdd_grid, expected 1"),
    ("[[spec]]\nname = 'vdd_grid'\nunit = 'ohm'\n", "row vdd_grid has no numeric max"),
    ("[[spec]]\nname = 'vdd_grid'\nmax = '3.6'\n", "row vdd_grid has no numeric max"),
])
def test_vdd_limit_unreadable(tmp_path, text, says):
    path = tmp_path / "dac.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(bus.MeasureError, match=says):
        bus.vdd_limit(path)


# signoff's bench: exit 0 with the figure, even past the limit, or 1 with the reason
@pytest.mark.parametrize("name, code, says", [
    ("grid_parallel.spice", 0, "vdd_source_ohm = 2.0000\n"),
    ("grid_past_limit.spice", 0, "vdd_source_ohm = 3.6100\n"),
    ("grid_absent.spice", 1, "error: .*grid_absent.spice: no such file"),
    ("grid_garbled_value.spice", 1, "error: .*grid_garbled_value.spice:7: expected a resistor"),
    ("grid_port_missing.spice", 1, "error: port node vdd is on no resistor"),
])
def test_vdd_command_line(monkeypatch, capsys, name, code, says):
    monkeypatch.setattr(bus, "SOURCE_COUNTS", GRID)
    returned = bus.main(["--vdd", str(CASES / name)])
    printed = capsys.readouterr().out
    print(f"--vdd {name}: exit {returned}\n{printed}", end="")
    assert returned == code
    assert re.search(says, printed)
    assert ("vdd_source_ohm = " in printed) is (code == 0)
    if code == 0:
        assert re.search(r"^core_s = \d+\.\d{3}$", printed, re.MULTILINE)


def test_vdd_hand_count_of_the_nearest_source():
    # 17/14 for the contacts, 9/5 + 9/35 for each plate with both plates in parallel, 9/35 for Via3
    parts, total = bus.hand_vdd_path()
    for part, count, ohms in parts:
        print(f"{part}: {count} cuts, {ohms:.4f} ohm")
    assert [count for _, count, _ in parts] == [14, 5, 35, 5, 35, 35]
    expected = 17 / 14 + (9 / 5 + 9 / 35) / 2 + 9 / 35
    assert total == pytest.approx(expected, rel=1e-9)
    print(f"hand count {total:.4f} ohm")

    # the extracted 2.3775 ohm of the nearest source passes, and half or twice of it does not
    assert bus.judge(2.3775, total)[1]
    assert not bus.judge(2 * 2.3775, total)[1]
    assert not bus.judge(2.3775 / 2, total)[1]
