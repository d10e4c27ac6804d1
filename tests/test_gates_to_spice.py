import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import gates_to_spice  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def convert(netlist):
    ports = gates_to_spice.read_cell_ports(os.path.join(CASES, "tiny_cells.spice"))
    return gates_to_spice.convert(netlist, "tiny", ports)


def tiny():
    with open(os.path.join(CASES, "tiny_gates.json")) as handle:
        return json.load(handle)


def test_ports_msb_first_and_cell_pin_order():
    lines = convert(tiny()).splitlines()
    assert lines[0] == ".subckt tiny VDD VSS a b1 b0 y"
    # nand2 pins in the kit's order Y A B, b[1] is bit 4
    assert lines[1] == "x0 mid a b1 VDD VSS sg13g2_nand2_1"
    assert lines[2] == "x1 y mid VDD VSS sg13g2_inv_1"


def test_constant_bits_tie_to_rails():
    netlist = tiny()
    netlist["modules"]["tiny"]["cells"]["u1"]["connections"]["B"] = ["1"]
    assert "x0 mid a VDD VDD VSS sg13g2_nand2_1" in convert(netlist)


def test_unknown_cell_fails():
    netlist = tiny()
    netlist["modules"]["tiny"]["cells"]["u2"]["type"] = "sg13g2_xor9_1"
    with pytest.raises(ValueError):
        convert(netlist)


def test_unconnected_pin_fails():
    netlist = tiny()
    del netlist["modules"]["tiny"]["cells"]["u1"]["connections"]["B"]
    with pytest.raises(ValueError):
        convert(netlist)


def test_undriven_constant_fails():
    netlist = tiny()
    netlist["modules"]["tiny"]["cells"]["u2"]["connections"]["A"] = ["x"]
    with pytest.raises(ValueError):
        convert(netlist)


def test_missing_module_fails():
    with pytest.raises(ValueError):
        gates_to_spice.convert(tiny(), "other", {})
