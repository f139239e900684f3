import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import netlist_spice  # noqa: E402

CELLS = """
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__nor2_1 A B VGND VNB VPB VPWR Y
.ends
"""


def design(cells, ports=None):
    ports = ports or {"IN": {"direction": "input", "bits": [2]}, "OUT": {"direction": "output", "bits": [3]}}
    return {"modules": {"top": {"ports": ports, "cells": cells,
                                "netnames": {"IN": {"bits": [2]}, "OUT": {"bits": [3]}, "$mid": {"bits": [4], "hide_name": 1}}}}}


def test_supplies_follow_the_kit_order():
    cells = {"u1": {"type": "sky130_fd_sc_hd__inv_2", "connections": {"A": [2], "Y": [4]}},
             "u2": {"type": "sky130_fd_sc_hd__nor2_1", "connections": {"A": [4], "B": ["0"], "Y": [3]}}}
    text = netlist_spice.convert(design(cells), "top", netlist_spice.subcircuit_ports(CELLS))
    lines = text.split("\n")
    assert ".subckt top IN OUT VDDC VSS" in lines
    assert "x0 IN VSS VSS VDDC VDDC n4 sky130_fd_sc_hd__inv_2" in lines
    assert "x1 n4 VSS VSS VSS VDDC VDDC OUT sky130_fd_sc_hd__nor2_1" in lines


def test_unknown_cell_fails():
    cells = {"u1": {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"A": [2], "B": [2], "Y": [3]}}}
    with pytest.raises(ValueError, match="does not define"):
        netlist_spice.convert(design(cells), "top", netlist_spice.subcircuit_ports(CELLS))


def test_unconnected_pin_fails():
    cells = {"u1": {"type": "sky130_fd_sc_hd__nor2_1", "connections": {"A": [2], "Y": [3]}}}
    with pytest.raises(ValueError, match="not connected"):
        netlist_spice.convert(design(cells), "top", netlist_spice.subcircuit_ports(CELLS))


def test_two_ports_on_one_net_fail():
    ports = {"IN": {"direction": "input", "bits": [2]}, "OUT": {"direction": "output", "bits": [2]}}
    with pytest.raises(ValueError, match="one net"):
        netlist_spice.convert(design({}, ports), "top", {})


def test_garbled_json_fails(tmp_path):
    path = tmp_path / "bad.json"
    path.write_text("{not json")
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    assert netlist_spice.main([str(path), str(cells), "--top", "top", "-o", str(tmp_path / "out.spice")]) == 1
