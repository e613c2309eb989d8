"""Tests of the gate-netlist writer"""

import pytest

from strixlib import netlist

KIT = """
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__dfrtn_1 CLK_N D RESET_B VGND VNB VPB VPWR Q
.ends
"""

PORTS = "vdd vss clk rst_n q bs rst_int".split()


def design(cells):
    return {"modules": {"strix_logic": {
        "ports": {name: {"bits": [index + 2]} for index, name in enumerate(PORTS[2:])},
        "netnames": {"$auto$5": {"bits": [9], "hide_name": 1}},
        "cells": cells,
    }}}


def test_cells_follow_the_kit_port_order():
    cells = {
        "a": {"type": "sky130_fd_sc_hd__dfrtn_1", "connections": {"CLK_N": [2], "D": [4], "RESET_B": [3], "Q": [5]}},
        "b": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [5], "Y": [9]}},
    }
    text = netlist.to_spice(design(cells), "strix_logic", netlist.cell_ports(KIT), PORTS)
    lines = text.splitlines()
    assert lines[1] == ".subckt strix_logic vdd vss clk rst_n q bs rst_int"
    assert lines[2] == "x0 clk q rst_n vss vss vdd vdd bs sky130_fd_sc_hd__dfrtn_1"
    assert lines[3] == "x1 bs vss vss vdd vdd net9 sky130_fd_sc_hd__inv_1"
    assert lines[-1] == ".ends strix_logic"


def test_unknown_cell_fails():
    cells = {"a": {"type": "sky130_fd_sc_hd__nand9_1", "connections": {}}}
    with pytest.raises(ValueError):
        netlist.to_spice(design(cells), "strix_logic", netlist.cell_ports(KIT), PORTS)


def test_constant_input_fails():
    cells = {"a": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": ["1"], "Y": [9]}}}
    with pytest.raises(ValueError):
        netlist.to_spice(design(cells), "strix_logic", netlist.cell_ports(KIT), PORTS)


def test_missing_port_fails():
    with pytest.raises(ValueError):
        netlist.to_spice(design({}), "strix_logic", netlist.cell_ports(KIT), PORTS + ["spare"])
