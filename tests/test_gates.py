import pytest

from urbolt.gates import cell_bodies, cell_ports, netlist

LIBRARY = """* two cells
.subckt inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt nand_1 A B VGND VNB VPB VPWR
+ Y
X0 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""


def design(cells, ports=None):
    ports = ports or {"a": {"direction": "input", "bits": [2, 3]}, "y": {"direction": "output", "bits": [4]}}
    return {"modules": {"top": {"ports": ports, "cells": cells, "netnames": {"mid": {"bits": [5]}}}}}


def test_port_order_follows_library():
    assert cell_ports(LIBRARY)["nand_1"] == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_pins_and_supplies_placed():
    cells = {"u1": {"type": "nand_1", "connections": {"A": [2], "B": [3], "Y": [5]}},
             "u2": {"type": "inv_1", "connections": {"A": [5], "Y": [4]}}}
    lines, used = netlist(design(cells), "top", LIBRARY)
    assert lines[0] == ".subckt top_gates a_1 a_0 y vdd vss"
    assert lines[1] == "x0 a_0 a_1 vss vss vdd vdd n5 nand_1"
    assert lines[2] == "x1 n5 vss vss vdd vdd y inv_1"
    assert used == {"nand_1", "inv_1"}


def test_constant_bit_fails():
    cells = {"u1": {"type": "inv_1", "connections": {"A": ["0"], "Y": [4]}}}
    with pytest.raises(ValueError, match="constant"):
        netlist(design(cells), "top", LIBRARY)


def test_unknown_cell_fails():
    cells = {"u1": {"type": "buf_4", "connections": {"A": [2], "X": [4]}}}
    with pytest.raises(ValueError, match="no SPICE"):
        netlist(design(cells), "top", LIBRARY)


def test_unconnected_pin_fails():
    cells = {"u1": {"type": "nand_1", "connections": {"A": [2], "Y": [4]}}}
    with pytest.raises(ValueError, match="pin B"):
        netlist(design(cells), "top", LIBRARY)


def test_missing_body_fails():
    with pytest.raises(ValueError):
        cell_bodies(LIBRARY, {"nor2_1"})
