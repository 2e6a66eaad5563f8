# Output bus resistance arithmetic

import importlib.util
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
