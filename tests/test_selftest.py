"""Port check and figures of the self-test runner"""

from pathlib import Path

import pytest

from pharam import selftest
from pharam.selftest import SelftestError

ROOT = Path(__file__).resolve().parent.parent

MODEL = """
module pharam #(parameter real ACCESS_NS = 2.832) (
    input  logic        CLK,      // clock
    input  logic        CE, WE,
    input  logic [1:0]  A,
    /* data */
    output logic [1:0]  Q
);
endmodule
"""

MACRO = """* macro
.subckt pharam CLK CE WE A0
+ A1 Q0 Q1 VDD VSS
R1 CLK x 1
.ends pharam
"""

BLOCK = """.subckt pharam_ctrl CLK CE WE A0 A1 AQ0 AQ1 VDD VSS params: w=1
.ends pharam_ctrl
"""


# netlist and module ports

def test_subcircuit_ports_follow_continuation_lines():
    assert selftest.subcircuit_ports(MACRO, "pharam") == ["CLK", "CE", "WE", "A0", "A1", "Q0", "Q1", "VDD", "VSS"]


def test_subcircuit_ports_stop_at_parameters():
    assert selftest.subcircuit_ports(BLOCK, "pharam_ctrl")[-2:] == ["VDD", "VSS"]


def test_missing_subcircuit_fails():
    with pytest.raises(SelftestError):
        selftest.subcircuit_ports(MACRO, "pharam_column")


def test_module_ports_expand_buses_and_inherit_direction():
    ports = selftest.module_ports(MODEL, "pharam")
    assert selftest.port_bits(ports) == ["CLK", "CE", "WE", "A0", "A1", "Q0", "Q1"]
    assert selftest.port_bits(ports, "output") == ["Q0", "Q1"]


def test_descending_and_ascending_ranges_give_the_same_bits():
    ports = selftest.module_ports("module pharam (input logic [0:2] A);", "pharam")
    assert selftest.port_bits(ports) == ["A0", "A1", "A2"]


@pytest.mark.parametrize("text", [
    "module other (input logic CLK);",
    "module pharam (input logic CLK, output logic [3:] Q);",
    "module pharam (CLK, Q);",
    "module pharam (input logic CLK",
])
def test_garbled_module_fails(text):
    with pytest.raises(SelftestError):
        selftest.module_ports(text, "pharam")


# port check

def test_ports_that_match_pass():
    model, shared = selftest.check_ports(MODEL, MACRO, BLOCK, "pharam_ctrl")
    assert len(model) == 7
    assert sorted(shared) == ["A0", "A1", "CE", "CLK", "WE"]


@pytest.mark.parametrize("macro, model", [
    (MACRO.replace("Q1 VDD", "Q1 PD VDD"), MODEL),
    (MACRO, MODEL.replace("input  logic        CE, WE,", "input  logic        CE, WE, PD,")),
])
def test_a_pin_on_one_side_only_fails(macro, model):
    with pytest.raises(SelftestError, match="PD"):
        selftest.check_ports(model, macro, BLOCK, "pharam_ctrl")


def test_a_narrower_bus_fails():
    with pytest.raises(SelftestError, match="A1"):
        selftest.check_ports(MODEL.replace("[1:0]  A", "[0:0]  A"), MACRO, BLOCK, "pharam_ctrl")


def test_an_input_missing_from_the_block_fails():
    block = BLOCK.replace(" WE ", " ")
    with pytest.raises(SelftestError, match="WE"):
        selftest.check_ports(MODEL, MACRO, block, "pharam_ctrl")


def test_committed_model_matches_the_committed_netlists():
    model, shared = selftest.check_ports(
        (ROOT / "rtl/pharam.sv").read_text(), (ROOT / "cells/pharam.sp").read_text(),
        (ROOT / "cells/pharam_ctrl.sp").read_text(), "pharam_ctrl")
    assert len(model) == 40
    assert len(shared) == 24


# figures

def test_figure_reads_its_own_line():
    text = "case good: as expected\ncases = 15\nfailures = 3\n"
    assert selftest.figure(text, "failures") == 3
    assert selftest.figure(text, "cases") == 15


@pytest.mark.parametrize("text", [
    "cases = 15\n",
    "failures = many\n",
    "failures = -1\n",
    "failures = 0\nfailures = 0\n",
    "",
])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(SelftestError):
        selftest.figure(text, "failures")


def test_missing_file_fails(tmp_path):
    with pytest.raises(SelftestError):
        selftest.read(tmp_path / "none.sp")
