import importlib.util
from pathlib import Path

import pytest

HERE = Path(__file__).parent
spec = importlib.util.spec_from_file_location("seq_spice", HERE.parent / "scripts" / "seq_spice.py")
seq_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seq_spice)

# Three nets of a routed SPEF file, an escaped bus bit among them
SPEF = """*SPEF "ieee 1481-1999"
*DESIGN "wralin_seq"
*C_UNIT 1 PF
*R_UNIT 1 OHM

*NAME_MAP
*1 _00_
*2 count\\[0\\]
*3 clk

*PORTS
clk I

*D_NET *1 0.0012
*END

*D_NET *2 0.0034
*END

*D_NET *3 0.0056
*END
"""

KIT = {"sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
       "sky130_fd_sc_hd__buf_1": ["A", "VGND", "VNB", "VPB", "VPWR", "X"]}


def module():
    # clk -> buffer -> _00_ -> inverter -> count[0]
    return {"modules": {"wralin_seq": {
        "ports": {"count": {"direction": "output", "bits": [4]}, "clk": {"direction": "input", "bits": [2]}},
        "netnames": {"clk": {"bits": [2]}, "_00_": {"bits": [3]}, "count": {"bits": [4]}},
        "cells": {
            "u1": {"type": "sky130_fd_sc_hd__buf_1", "connections": {"A": [2], "X": [3]},
                   "port_directions": {"A": "input", "X": "output"}},
            "u2": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [3], "Y": [4]},
                   "port_directions": {"A": "input", "Y": "output"}},
        }}}}


def test_spef_totals_in_farads_under_unescaped_names(tmp_path):
    spef = tmp_path / "routed.spef"
    spef.write_text(SPEF)
    caps = seq_spice.read_spef_caps(spef)
    assert caps == pytest.approx({"_00_": 1.2e-15, "count[0]": 3.4e-15, "clk": 5.6e-15})


def test_digit_names_get_a_letter():
    # _00_ must not become the node 00
    assert seq_spice.clean("_00_") == "n00"
    assert seq_spice.clean("count[0]") == "count_0"


def test_wire_loads_and_port_order():
    caps = {"_00_": 1.2e-15, "clk": 5.6e-15, "count": 3.4e-15}
    text, count = seq_spice.convert(module(), KIT, "wralin_seq", "seq", "test", order=["clk", "count"], caps=caps)
    assert count == 2
    assert ".subckt seq clk count vdd vss" in text
    loads = sorted(line.split()[1:] for line in text.splitlines() if line.startswith("cw"))
    assert loads == sorted([["n00", "vss", "1.2e-15"], ["clk", "vss", "5.6e-15"], ["count", "vss", "3.4e-15"]])


def test_a_spef_net_missing_from_the_netlist_fails():
    with pytest.raises(SystemExit):
        seq_spice.convert(module(), KIT, "wralin_seq", "seq", "test", caps={"elsewhere": 1e-15})


def test_a_wrong_port_order_fails():
    with pytest.raises(SystemExit):
        seq_spice.convert(module(), KIT, "wralin_seq", "seq", "test", order=["clk", "ready"])


def test_spef_without_capacitance_unit_fails(tmp_path):
    garbled = tmp_path / "bad.spef"
    garbled.write_text("*SPEF\n*D_NET *1 0.1\n")
    with pytest.raises(SystemExit):
        seq_spice.read_spef_caps(garbled)
