"""Tests of the SPICE netlist reader"""

import pytest

from pisgrid import spice


@pytest.mark.parametrize("text, number", [
    ("4u", 4e-6), ("0.13u", 1.3e-7), ("30.1973", 30.1973), ("1meg", 1e6), ("1M", 1e-3), ("2.5E3", 2500.0),
    ("1.5k", 1500.0), ("-2p", -2e-12), (".5f", 5e-16), ("3O", None), ("", None), ("4uu", None), ("1e999", None),
])
def test_numbers(text, number):
    print(f"{text!r} -> {number}")
    assert spice.number(text) == (pytest.approx(number) if number is not None else None)


def test_continuations_join_the_element_above_a_comment(tmp_path):
    path = tmp_path / "net.spice"
    path.write_text("* title\n"
                    "R1 a b 10\n"
                    "+ tc1=0\n"
                    "\n"
                    "X1 d g s\n"
                    "* a comment between\n"
                    "+ b sg13_lv_pmos\n"
                    "  + w=4u l=2u\n"
                    ".ends\n")
    assert spice.joined_lines(path) == [
        (2, "R1 a b 10  tc1=0"),
        (5, "X1 d g s  b sg13_lv_pmos  w=4u l=2u"),
        (9, ".ends"),
    ]


def test_leading_continuation_stays_a_line(tmp_path):
    path = tmp_path / "net.spice"
    path.write_text("+ orphan\nR1 a b 1\n")
    assert spice.joined_lines(path) == [(1, "+ orphan"), (2, "R1 a b 1")]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        spice.joined_lines(tmp_path / "none.spice")


@pytest.mark.parametrize("node, net", [("outp__label16xt5", "outp"), ("VDD", "vdd"), ("xs3_ncas", "xs3_ncas")])
def test_net_of_an_extracted_node(node, net):
    assert spice.net_of(node) == net
