"""SPICE netlist port tests"""

import pytest

from pharam import netlist

TEXT = """* two blocks
.subckt pharam_ctrl CLK CE
+ WE A0
+ VDD VSS params: w=1
X1 a b c
.ends
.SUBCKT PHARAM_COLUMN D Q VDD VSS
.ends
"""


def test_ports_join_continuation_lines_and_stop_at_parameters():
    assert netlist.subcircuit_ports(TEXT, "pharam_ctrl") == ["CLK", "CE", "WE", "A0", "VDD", "VSS"]


def test_names_match_in_any_case():
    assert netlist.subcircuit_ports(TEXT, "pharam_column") == ["D", "Q", "VDD", "VSS"]


def test_missing_subcircuit_fails():
    with pytest.raises(netlist.NetlistError, match="no subcircuit pharam_rowdec"):
        netlist.subcircuit_ports(TEXT, "pharam_rowdec")


def test_empty_text_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.subcircuit_ports("", "pharam_ctrl")
