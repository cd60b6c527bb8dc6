#!/usr/bin/env python3
"""pharam self-test flow"""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pharam import netlist  # noqa: E402
DESIGN = "pharam_bist"
PLATFORM = "ihp-sg13g2"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = ["slow", "fast"]
SLACKS = [f"{check}_slack_{corner}_ns" for corner in CORNERS for check in ("setup", "hold")]
MACRO_OUTPUTS = {"mem_ce": "CE", "mem_we": "WE", "mem_a": "A", "mem_d": "D"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


def subcircuit_ports(text, name):
    """Ports of one subcircuit in a SPICE netlist."""
    try:
        return netlist.subcircuit_ports(text, name)
    except netlist.NetlistError as error:
        raise FlowError(str(error)) from error


def pin_counts(text):
    """Macro pin widths as the control block and the column give them."""
    control = subcircuit_ports(text, "pharam_ctrl")
    column = subcircuit_ports(text, "pharam_column")

    def count(ports, pattern):
        return sum(bool(re.fullmatch(pattern, port, re.IGNORECASE)) for port in ports)

    # one column for each data flop, one Q for each column
    columns = count(control, r"DQ\d+")
    return {
        "CE": count(control, r"CE"),
        "WE": count(control, r"WE"),
        "A": count(control, r"A\d+"),
        "D": count(control, r"D\d+"),
        "Q": columns * count(column, r"Q"),
    }


def verilog_ports(text, module=DESIGN):
    """Width of every port of a module in a gate-level netlist."""
    match = re.search(rf"\bmodule\s+{module}\b(.*?)\bendmodule\b", text, re.DOTALL)
    if not match:
        raise FlowError(f"no module {module} in the netlist")
    widths = {}
    pattern = r"^\s*(input|output|inout)\s+(?:wire\s+|logic\s+)?(?:\[(\d+):(\d+)\]\s*)?(\w+)\s*[;,]"
    for direction, high, low, name in re.findall(pattern, match.group(1), re.MULTILINE):
        widths[name] = abs(int(high) - int(low)) + 1 if high else 1
    if not widths:
        raise FlowError(f"module {module} declares no ports")
    return widths


def check_ports(widths, pins):
    """Compare the controller's macro-side ports with the macro's pins."""
    wanted = dict(MACRO_OUTPUTS, mem_q="Q")
    wrong = []
    for port, pin in wanted.items():
        if pins.get(pin, 0) == 0:
            wrong.append(f"macro has no pin {pin}")
        elif widths.get(port) != pins[pin]:
            wrong.append(f"{port} is {widths.get(port, 0)} wide, the macro has {pins[pin]} {pin} pins")
    if wrong:
        raise FlowError("; ".join(wrong))


def parse_report(text):
    """Slacks and port slacks written by flow/report.tcl."""
    figures = {}
    ports = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"(\w+) = ({NUMBER})", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
            continue
        match = re.fullmatch(rf"port (\S+) (max|min) (\w+) = ({NUMBER})", line.strip())
        if match:
            ports[match.group(1), match.group(2), match.group(3)] = float(match.group(4))
            continue
        if line.strip():
            raise FlowError(f"unreadable report line: {line.strip()}")
    missing = [name for name in SLACKS if name not in figures]
    if missing:
        raise FlowError(f"report has no {missing[0]}")
    for name in SLACKS:
        if not math.isfinite(figures[name]) or abs(figures[name]) > 1e6:
            raise FlowError(f"{name} is {figures[name]}: no constrained path")
    if figures.get("derate_gain_ns", 0.0) <= 0.0:
        raise FlowError("the 5% derate does not move the setup slack")
    return figures, ports


def check_port_slacks(ports, names):
    """Every macro port has a finite setup and hold slack at every corner."""
    missing = [f"{name} {delay} {corner}" for name in names for delay in ("max", "min")
               for corner in CORNERS
               if (name, delay, corner) not in ports or abs(ports[name, delay, corner]) > 1e6]
    if missing:
        raise FlowError(f"{len(missing)} macro port checks unconstrained, first {missing[0]}")


def route_violations(metrics):
    """The detailed router's violation count at the end of the final route."""
    data = json.loads(metrics)
    key = "detailedroute__route__drc_errors"
    if key not in data:
        raise FlowError(f"route metrics have no {key}")
    value = data[key]
    if not isinstance(value, int) or value < 0:
        raise FlowError(f"route violations read as {value!r}")
    return value


def path_lines(text):
    """Start, end and slack of each path in a report_checks report."""
    lines = []
    start = end = kind = None
    for line in text.splitlines():
        words = line.split()
        if line.startswith("Startpoint:"):
            start = words[1]
        elif line.startswith("Endpoint:"):
            end = words[1]
        elif line.startswith("Path Type:"):
            kind = "setup" if words[2] == "max" else "hold"
        elif len(words) >= 2 and words[-1] in ("(MET)", "(VIOLATED)") and start and end:
            lines.append(f"{kind} path from {start} to {end}, slack {words[0]} ns {words[-1]}")
            start = end = kind = None
    if not lines:
        raise FlowError("path report has no paths")
    return lines


def macro_port_names(widths):
    names = []
    for port in list(MACRO_OUTPUTS) + ["mem_q"]:
        width = widths[port]
        names += [port] if width == 1 else [f"{port}[{bit}]" for bit in range(width)]
    return names


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_flow(work, log):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    cores = min(os.cpu_count() or 1, 2)
    make = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT}/flow/config.mk",
            f"WORK_HOME={work}", f"NUM_CORES={cores}"]

    # run the flow one stage at a time
    for stage in STAGES:
        print(f"running {stage}", flush=True)
        with open(log, "a") as out:
            code = subprocess.run(make + [stage], cwd=ROOT, stdout=out, stderr=subprocess.STDOUT).returncode
        if code != 0:
            raise FlowError(f"{stage} failed (exit {code}), see {log}")

    # time the routed design
    print("running report", flush=True)
    env = dict(os.environ, PHARAM_SDC=str(ROOT / "flow/constraint.sdc"), PHARAM_REPORT=str(work / "pharam_report.txt"),
               PHARAM_PATHS=str(work / "pharam_paths"))
    with open(log, "a") as out:
        code = subprocess.run(make + ["run", f"RUN_SCRIPT={ROOT}/flow/report.tcl"], cwd=ROOT, env=env,
                              stdout=out, stderr=subprocess.STDOUT).returncode
    if code != 0:
        raise FlowError(f"report failed (exit {code}), see {log}")


def read_file(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} missing")
    return path.read_text()


def main():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff_dir, "flow") if signoff_dir else ROOT / "build" / "flow"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    log = work / "flow.log"

    try:
        # read the macro's pins
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if netlist:
            pins = pin_counts(read_file(netlist))
        else:
            pins = pin_counts(read_file(ROOT / "cells/pharam_ctrl.sp") + read_file(ROOT / "cells/pharam_column.sp"))

        run_flow(work, log)
        results = work / "results" / PLATFORM / DESIGN / "base"
        logs = work / "logs" / PLATFORM / DESIGN / "base"

        # compare ports and pins
        widths = verilog_ports(read_file(results / "6_final.v"))
        check_ports(widths, pins)

        # read slacks, violations and size
        figures, ports = parse_report(read_file(work / "pharam_report.txt"))
        check_port_slacks(ports, macro_port_names(widths))
        violations = route_violations(read_file(logs / "5_2_route.json"))
        size = json.loads(read_file(logs / "6_report.json"))
        cells = size.get("finish__design__instance__count__stdcell")
        area = size.get("finish__design__instance__area__stdcell")
        if not isinstance(cells, int) or not isinstance(area, (int, float)):
            raise FlowError("final metrics have no cell count or area")
        paths = []
        for corner in CORNERS:
            for side in ("out", "in"):
                found = path_lines(read_file(work / f"pharam_paths.{corner}.{side}"))
                paths += [f"{corner} {line}" for line in found]
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # report
    for line in paths:
        print(line)
    print(f"macro pins: CE {pins['CE']}, WE {pins['WE']}, A {pins['A']}, D {pins['D']}, Q {pins['Q']}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.1f}")
    for name in SLACKS:
        print(f"{name} = {figures[name]:.4f}")
    print(f"route_violations = {violations}")
    print(f"cpu_minutes = {cpu_seconds() / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
