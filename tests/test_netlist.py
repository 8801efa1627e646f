"""Netlister"""

import pytest

from garland.netlist import Circuit

NFET = "sky130_fd_pr__nfet_g5v0d10v5"


def small_circuit():
    unit = Circuit("unit", ["d", "g", "s", "b"])
    unit.device(NFET, {"d": "d", "g": "g", "s": "s", "b": "b"}, w=5000, l=500)
    top = Circuit("top", ["out", "in", "vss"])
    top.instance(unit, {"d": "out", "g": "in", "s": "vss", "b": "vss"})
    top.instance(unit, {"d": "out", "g": "in", "s": "vss", "b": "vss"})
    return top


def test_hierarchical_text():
    text = small_circuit().spice("* small")
    assert text == (
        "* small\n"
        "\n"
        ".subckt unit d g s b\n"
        "XM1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5\n"
        ".ends unit\n"
        "\n"
        ".subckt top out in vss\n"
        "X1 out in vss vss unit\n"
        "X2 out in vss vss unit\n"
        ".ends top\n"
    )


def test_repeated_instances_carry_no_multiplier():
    assert " m=" not in small_circuit().spice()


def test_unknown_device_is_refused():
    circuit = Circuit("top", ["a"])
    with pytest.raises(ValueError, match="unknown device 'nokit'"):
        circuit.device("nokit", {"d": "a"}, w=1000, l=500)


def test_wrong_terminals_are_refused():
    circuit = Circuit("top", ["a"])
    with pytest.raises(ValueError, match="takes terminals"):
        circuit.device(NFET, {"d": "a", "g": "a", "s": "a"}, w=1000, l=500)


def test_instance_with_missing_port_is_refused():
    unit = Circuit("unit", ["a", "b"])
    top = Circuit("top", ["a"])
    with pytest.raises(ValueError, match="has ports"):
        top.instance(unit, {"a": "a"})


def test_illegal_names_are_refused():
    with pytest.raises(ValueError, match="not a legal SPICE name"):
        Circuit("top", ["a b"])
    with pytest.raises(ValueError, match="repeated port"):
        Circuit("top", ["a", "a"])
