# ==============================================================================
# test_netlist_to_spice.py  tests of the kit-cell SPICE writer
# ==============================================================================
import json
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import netlist_to_spice  # noqa: E402

LIBRARY = """\
* two cells in the kit's port order
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR
+ Q
.ends
"""


def tiny_module():
    return {
        "ports": {
            "clk":   {"direction": "input", "bits": [2]},
            "data":  {"direction": "input", "bits": [3]},
            "q":     {"direction": "output", "bits": [4, 5]},
        },
        "cells": {
            "cell_10": {"type": "sky130_fd_sc_hd__dfrtp_1",
                        "connections": {"CLK": [2], "D": [6], "RESET_B": ["1"], "Q": [5]}},
            "cell_2":  {"type": "sky130_fd_sc_hd__inv_1",
                        "connections": {"A": [3], "Y": [6]}},
            "cell_3":  {"type": "sky130_fd_sc_hd__inv_1",
                        "connections": {"A": [6], "Y": [4]}},
        },
        "netnames": {
            "inner.data_b": {"hide_name": 0, "bits": [6]},
            "data_b":       {"hide_name": 0, "bits": [6]},
        },
    }


def write(tmp_path, module, library=LIBRARY):
    netlist = tmp_path / "tiny.json"
    netlist.write_text(json.dumps({"modules": {"tiny": module}}))
    cells = tmp_path / "cells.spice"
    cells.write_text(library)
    return netlist, cells


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------
def test_tiny_netlist(tmp_path):
    netlist, cells = write(tmp_path, tiny_module())
    text = netlist_to_spice.convert(netlist, cells, "tiny")
    assert text.splitlines() == [
        ".subckt tiny clk data q0 q1 vddd vss",
        "Xcell_2 data vss vss vddd vddd data_b sky130_fd_sc_hd__inv_1",
        "Xcell_3 data_b vss vss vddd vddd q0 sky130_fd_sc_hd__inv_1",
        "Xcell_10 clk data_b vddd vss vss vddd vddd q1 sky130_fd_sc_hd__dfrtp_1",
        ".ends tiny",
    ]


def test_supply_names(tmp_path):
    netlist, cells = write(tmp_path, tiny_module())
    text = netlist_to_spice.convert(netlist, cells, "tiny", supply="vpwr", ground="gnd")
    assert text.splitlines()[0] == ".subckt tiny clk data q0 q1 vpwr gnd"
    assert "Xcell_2 data gnd gnd vpwr vpwr data_b" in text


def test_command_line(tmp_path):
    netlist, cells = write(tmp_path, tiny_module())
    output = tmp_path / "out" / "tiny.spice"
    status = netlist_to_spice.main([str(netlist), "--library", str(cells), "--top", "tiny", "-o", str(output)])
    assert status == 0
    assert output.read_text().startswith(".subckt tiny clk data q0 q1 vddd vss\n")


def outer_design():
    """tiny instantiated in a top that feeds its bus from two ports."""
    outer = {
        "ports": {
            "clock": {"direction": "input", "bits": [2]},
            "d":     {"direction": "input", "bits": [3]},
            "out":   {"direction": "output", "bits": [8, 9]},
        },
        "cells": {
            "cell_1": {"type": "tiny",
                       "connections": {"clk": [2], "data": [3], "q": [8, 9]}},
            "cell_4": {"type": "sky130_fd_sc_hd__inv_1",
                       "connections": {"A": [9], "Y": [7]}},
        },
        "netnames": {"spare": {"hide_name": 0, "bits": [7]}},
    }
    inverter = {"attributes": {"blackbox": "00000000000000000000000000000001"},
                "ports": {"A": {"direction": "input", "bits": [2]}, "Y": {"direction": "output", "bits": [3]}},
                "cells": {}}
    return {"modules": {"outer": outer, "tiny": tiny_module(), "sky130_fd_sc_hd__inv_1": inverter}}


def test_submodule_instance(tmp_path):
    netlist, cells = write(tmp_path, tiny_module())
    netlist.write_text(json.dumps(outer_design()))
    text = netlist_to_spice.convert(netlist, cells, "outer")
    assert text.splitlines() == [
        ".subckt outer clock d out0 out1 vddd vss",
        "Xcell_1 clock d out0 out1 vddd vss tiny",
        "Xcell_4 out1 vss vss vddd vddd spare sky130_fd_sc_hd__inv_1",
        ".ends outer",
    ]
    # the submodule from the same netlist, as the other decks include it
    assert netlist_to_spice.convert(netlist, cells, "tiny").startswith(".subckt tiny clk data q0 q1 vddd vss\n")


def test_submodule_bus_width(tmp_path):
    design = outer_design()
    design["modules"]["outer"]["cells"]["cell_1"]["connections"]["q"] = [8]
    netlist, cells = write(tmp_path, tiny_module())
    netlist.write_text(json.dumps(design))
    with pytest.raises(netlist_to_spice.NetlistError, match="port q can't be mapped"):
        netlist_to_spice.convert(netlist, cells, "outer")


def test_submodule_unknown_port(tmp_path):
    design = outer_design()
    design["modules"]["outer"]["cells"]["cell_1"]["connections"]["reset"] = [2]
    netlist, cells = write(tmp_path, tiny_module())
    netlist.write_text(json.dumps(design))
    with pytest.raises(netlist_to_spice.NetlistError, match="not ports of tiny"):
        netlist_to_spice.convert(netlist, cells, "outer")


def test_garbled_blackbox_attribute(tmp_path):
    design = outer_design()
    design["modules"]["sky130_fd_sc_hd__inv_1"]["attributes"]["blackbox"] = "yes"
    netlist, cells = write(tmp_path, tiny_module())
    netlist.write_text(json.dumps(design))
    with pytest.raises(netlist_to_spice.NetlistError, match="not binary"):
        netlist_to_spice.convert(netlist, cells, "outer")


def test_kit_port_order():
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    cells = netlist_to_spice.read_library(library)
    assert cells["sky130_fd_sc_hd__inv_1"] == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert cells["sky130_fd_sc_hd__dlxtn_1"] == ["D", "GATE_N", "VGND", "VNB", "VPB", "VPWR", "Q"]


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------
def test_missing_cell(tmp_path):
    module = tiny_module()
    module["cells"]["cell_2"]["type"] = "sky130_fd_sc_hd__inv_4"
    netlist, cells = write(tmp_path, module)
    with pytest.raises(netlist_to_spice.NetlistError, match="inv_4 is not in the library"):
        netlist_to_spice.convert(netlist, cells, "tiny")


def test_unmapped_pin(tmp_path):
    module = tiny_module()
    del module["cells"]["cell_10"]["connections"]["RESET_B"]
    netlist, cells = write(tmp_path, module)
    with pytest.raises(netlist_to_spice.NetlistError, match="pin RESET_B can't be mapped"):
        netlist_to_spice.convert(netlist, cells, "tiny")


def test_unknown_pin(tmp_path):
    module = tiny_module()
    module["cells"]["cell_2"]["connections"]["B"] = [3]
    netlist, cells = write(tmp_path, module)
    with pytest.raises(netlist_to_spice.NetlistError, match="not in the library"):
        netlist_to_spice.convert(netlist, cells, "tiny")


def test_undriven_bit(tmp_path):
    module = tiny_module()
    module["cells"]["cell_2"]["connections"]["A"] = ["x"]
    netlist, cells = write(tmp_path, module)
    with pytest.raises(netlist_to_spice.NetlistError, match="undriven"):
        netlist_to_spice.convert(netlist, cells, "tiny")


def test_shared_port_net(tmp_path):
    module = tiny_module()
    module["ports"]["q"]["bits"] = [4, 3]
    netlist, cells = write(tmp_path, module)
    with pytest.raises(netlist_to_spice.NetlistError, match="shares its net"):
        netlist_to_spice.convert(netlist, cells, "tiny")


def test_garbled_netlist(tmp_path):
    netlist, cells = write(tmp_path, tiny_module())
    netlist.write_text('{"modules": {"tiny": {"ports": ')
    with pytest.raises(netlist_to_spice.NetlistError, match="not JSON"):
        netlist_to_spice.convert(netlist, cells, "tiny")
    assert netlist_to_spice.main([str(netlist), "--library", str(cells), "--top", "tiny",
                                  "-o", str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_wrong_top(tmp_path):
    netlist, cells = write(tmp_path, tiny_module())
    with pytest.raises(netlist_to_spice.NetlistError, match="no module other"):
        netlist_to_spice.convert(netlist, cells, "other")


def test_missing_files(tmp_path):
    netlist, cells = write(tmp_path, tiny_module())
    with pytest.raises(netlist_to_spice.NetlistError, match="can't read the netlist"):
        netlist_to_spice.convert(tmp_path / "none.json", cells, "tiny")
    with pytest.raises(netlist_to_spice.NetlistError, match="can't read the cell library"):
        netlist_to_spice.convert(netlist, tmp_path / "none.spice", "tiny")


def test_empty_library(tmp_path):
    netlist, cells = write(tmp_path, tiny_module(), library="* nothing here\n")
    with pytest.raises(netlist_to_spice.NetlistError, match="no .subckt"):
        netlist_to_spice.convert(netlist, cells, "tiny")
