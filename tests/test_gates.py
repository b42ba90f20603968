import pytest

from gates_to_spice import convert, kit_pin_orders

KIT = """.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
"""


def netlist(cells):
    return {"modules": {"top": {
        "ports": {"a": {"direction": "input", "bits": [2, 3]}, "y": {"direction": "output", "bits": [4]}},
        "netnames": {"mid": {"bits": [5], "hide_name": 0}},
        "cells": cells}}}


def test_pins_follow_kit_order_with_supplies():
    cells = {"u1": {"type": "sg13g2_nand2_1", "connections": {"B": [3], "A": [2], "Y": [5]}},
             "u2": {"type": "sg13g2_inv_1", "connections": {"A": [5], "Y": [4]}}}
    text = convert(netlist(cells), "top", kit_pin_orders(KIT))
    lines = text.splitlines()
    assert lines[0] == ".subckt top a0 a1 y vdd vss"
    assert lines[1] == "X0 n_mid a0 a1 vdd vss sg13g2_nand2_1"
    assert lines[2] == "X1 y n_mid vdd vss sg13g2_inv_1"


def test_unknown_cell_fails():
    cells = {"u1": {"type": "sg13g2_xor9_1", "connections": {"A": [2], "Y": [4]}}}
    with pytest.raises(ValueError):
        convert(netlist(cells), "top", kit_pin_orders(KIT))


def test_open_pin_fails():
    cells = {"u1": {"type": "sg13g2_nand2_1", "connections": {"A": [2], "Y": [4]}}}
    with pytest.raises(ValueError):
        convert(netlist(cells), "top", kit_pin_orders(KIT))


def test_constant_pin_fails():
    cells = {"u1": {"type": "sg13g2_nand2_1", "connections": {"A": [2], "B": ["1"], "Y": [4]}}}
    with pytest.raises(ValueError):
        convert(netlist(cells), "top", kit_pin_orders(KIT))


def test_output_sharing_an_input_net_fails():
    shared = netlist({"u1": {"type": "sg13g2_inv_1", "connections": {"A": [2], "Y": [3]}}})
    shared["modules"]["top"]["ports"]["y"]["bits"] = [3]
    with pytest.raises(ValueError):
        convert(shared, "top", kit_pin_orders(KIT))
