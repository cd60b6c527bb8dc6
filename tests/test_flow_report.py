"""Self-test flow reports"""

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

VERILOG = """module pharam_bist (clk, mem_ce, mem_we, mem_a, mem_d, mem_q, test_done);
 input clk;
 output mem_ce;
 output mem_we;
 output [3:0] mem_a;
 output [15:0] mem_d;
 input [15:0] mem_q;
 output test_done;
 wire _01_;
endmodule
"""

REPORT = """setup_slack_slow_ns = 4.0540
hold_slack_slow_ns = 0.2686
setup_slack_fast_ns = 4.8747
hold_slack_fast_ns = 0.1136
port mem_ce max slow = 5.3476
port mem_q[3] min fast = 0.8800
derate_gain_ns = 0.0680
"""

PATHS = """Startpoint: mem_q[2] (input port clocked by clk)
Endpoint: test_fail_addr[1]$_DFFE_PN0P_
          (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max
Corner: slow

           6.03   data arrival time
---------------------------------------------------------
           4.05   slack (MET)


Startpoint: sys_we (input port clocked by clk)
Endpoint: mem_we (output port clocked by clk)
Path Group: clk
Path Type: min
Corner: slow

          -0.02   slack (VIOLATED)
"""


def macro_pins():
    text = (ROOT / "cells/pharam_ctrl.sp").read_text() + (ROOT / "cells/pharam_column.sp").read_text()
    return flow.pin_counts(text)


def test_macro_pins_from_the_schematics():
    assert macro_pins() == {"CE": 1, "WE": 1, "A": 4, "D": 16, "Q": 16}


def test_subcircuit_ports_join_continuation_lines():
    text = ".subckt pharam_ctrl CLK CE\n+ WE A0\n+ VDD VSS\nX1 a b c\n.ends\n"
    assert flow.subcircuit_ports(text, "pharam_ctrl") == ["CLK", "CE", "WE", "A0", "VDD", "VSS"]


def test_subcircuit_ports_fail_without_the_block():
    with pytest.raises(flow.FlowError, match="no subcircuit pharam_column"):
        flow.pin_counts(".subckt pharam_ctrl CLK CE WE A0 D0 DQ0\n.ends\n")


def test_ports_match_the_macro():
    widths = flow.verilog_ports(VERILOG)
    assert widths["mem_d"] == 16 and widths["mem_a"] == 4 and widths["clk"] == 1
    flow.check_ports(widths, macro_pins())


def test_a_narrow_port_is_caught():
    widths = flow.verilog_ports(VERILOG.replace("input [15:0] mem_q;", "input [7:0] mem_q;"))
    with pytest.raises(flow.FlowError, match="mem_q is 8 wide"):
        flow.check_ports(widths, macro_pins())


def test_verilog_without_the_module_fails():
    with pytest.raises(flow.FlowError, match="no module"):
        flow.verilog_ports(VERILOG.replace("pharam_bist", "other"))


def test_report_reads_slacks_and_ports():
    figures, ports = flow.parse_report(REPORT)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.1136)
    assert figures["setup_slack_slow_ns"] == pytest.approx(4.054)
    assert ports["mem_q[3]", "min", "fast"] == pytest.approx(0.88)


def test_report_without_a_slack_fails():
    with pytest.raises(flow.FlowError, match="no setup_slack_fast_ns"):
        flow.parse_report(REPORT.replace("setup_slack_fast_ns = 4.8747\n", ""))


def test_report_with_a_garbled_line_fails():
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.parse_report(REPORT.replace("hold_slack_slow_ns = 0.2686", "hold_slack_slow_ns = INF ns"))


def test_report_with_no_constrained_path_fails():
    with pytest.raises(flow.FlowError, match="no constrained path"):
        flow.parse_report(REPORT.replace("hold_slack_fast_ns = 0.1136", "hold_slack_fast_ns = 1e+30"))


def test_report_without_the_derate_fails():
    with pytest.raises(flow.FlowError, match="derate"):
        flow.parse_report(REPORT.replace("derate_gain_ns = 0.0680", "derate_gain_ns = 0.0000"))


def test_every_macro_port_needs_both_checks():
    names = flow.macro_port_names({"mem_ce": 1, "mem_we": 1, "mem_a": 4, "mem_d": 16, "mem_q": 16})
    assert len(names) == 38 and "mem_q[15]" in names
    ports = {(name, delay, corner): 1.0 for name in names for delay in ("max", "min") for corner in flow.CORNERS}
    flow.check_port_slacks(ports, names)
    del ports["mem_d[9]", "min", "fast"]
    with pytest.raises(flow.FlowError, match="1 macro port checks unconstrained"):
        flow.check_port_slacks(ports, names)


def test_route_violations_from_the_metrics():
    assert flow.route_violations(json.dumps({"detailedroute__route__drc_errors": 3})) == 3
    with pytest.raises(flow.FlowError, match="no detailedroute"):
        flow.route_violations(json.dumps({"globalroute__drc_errors": 0}))
    with pytest.raises(flow.FlowError, match="read as"):
        flow.route_violations(json.dumps({"detailedroute__route__drc_errors": "N/A"}))


def test_path_lines_name_start_and_end():
    lines = flow.path_lines(PATHS)
    assert lines == [
        "setup path from mem_q[2] to test_fail_addr[1]$_DFFE_PN0P_, slack 4.05 ns (MET)",
        "hold path from sys_we to mem_we, slack -0.02 ns (VIOLATED)",
    ]


def test_empty_path_report_fails():
    with pytest.raises(flow.FlowError, match="no paths"):
        flow.path_lines("No paths found.\n")
