"""Self-test bench and reset check in Icarus"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from pharam import netlist

ROOT = Path(__file__).resolve().parent.parent

MODEL = "rtl/pharam.sv"
MACRO = "cells/pharam.sp"
BENCH = ["rtl/pharam.sv", "rtl/pharam_bist.sv", "tb/pharam_decoder_fault.sv", "tb/pharam_bist_tb.sv"]
RESET = ["rtl/pharam_bist.sv", "tb/pharam_bist_reset_tb.sv"]
SUPPLIES = {"VDD", "VDDA", "VSS"}

# A hung simulation must fail, not stall the sign-off
TIMEOUT_S = 300

PORT = re.compile(
    r"^(?:(input|output|inout)\s+)?(?:(?:logic|wire|reg)\s+)?(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?([A-Za-z_]\w*)$")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class SelftestError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise SelftestError(f"{path}: no such file")
    return path.read_text()


def subcircuit_ports(text, name):
    """Port names of one subcircuit in a SPICE netlist, in order."""
    try:
        ports = netlist.subcircuit_ports(text, name)
    except netlist.NetlistError as error:
        raise SelftestError(str(error)) from error
    if not ports:
        raise SelftestError(f"subcircuit {name} has no ports")
    return ports


def enclosed(text, start):
    """Text inside the parentheses that open at start."""
    depth = 0
    for index in range(start, len(text)):
        if text[index] == "(":
            depth += 1
        elif text[index] == ")":
            depth -= 1
            if depth == 0:
                return text[start + 1:index], index + 1
    raise SelftestError("unbalanced parentheses")


def module_ports(text, name):
    """(direction, name, msb, lsb) of each port of an ANSI-style SystemVerilog module."""
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    match = re.search(rf"\bmodule\s+{name}\b\s*", text)
    if not match:
        raise SelftestError(f"no module {name}")
    position = match.end()

    # skip the parameter list
    if text.startswith("#", position):
        position = text.index("(", position)
        _, position = enclosed(text, position)
        while text[position].isspace():
            position += 1
    if not text.startswith("(", position):
        raise SelftestError(f"module {name} has no port list")
    body, _ = enclosed(text, position)

    ports = []
    direction, msb, lsb = None, 0, 0
    for item in body.split(","):
        item = " ".join(item.split())
        found = PORT.match(item)
        if not found:
            raise SelftestError(f"module {name}: unreadable port '{item}'")
        if found.group(1):
            direction = found.group(1)
            msb, lsb = (int(found.group(2)), int(found.group(3))) if found.group(2) else (0, 0)
        elif found.group(2):
            msb, lsb = int(found.group(2)), int(found.group(3))
        if direction is None:
            raise SelftestError(f"module {name}: port '{item}' has no direction")
        ports.append((direction, found.group(4), msb, lsb))
    return ports


def port_bits(ports, direction=None):
    """One name a bit, A[3:0] as A0 to A3, as the netlists spell them."""
    bits = []
    for port_direction, name, msb, lsb in ports:
        if direction and port_direction != direction:
            continue
        if msb == lsb == 0:
            bits.append(name)
        else:
            bits += [f"{name}{index}" for index in range(min(msb, lsb), max(msb, lsb) + 1)]
    return bits


def compare(model, pins, what):
    extra = sorted(set(pins) - set(model))
    missing = sorted(set(model) - set(pins))
    if extra or missing:
        raise SelftestError(
            f"{what}: pins without a model port: {' '.join(extra) or 'none'}; "
            f"model ports without a pin: {' '.join(missing) or 'none'}")


def check_ports(model_text, macro_text, block_text, block):
    """The model has the macro's pins, and its inputs are the block's pins that the macro shares."""
    ports = module_ports(model_text, "pharam")
    model = port_bits(ports)
    macro = [pin for pin in subcircuit_ports(macro_text, "pharam") if pin not in SUPPLIES]
    compare(model, macro, "macro pharam")

    shared = [pin for pin in subcircuit_ports(block_text, block) if pin in macro]
    compare(port_bits(ports, "input"), shared, f"block {block}")
    return model, shared


def figure(text, name):
    """The one value printed as 'name = N', an integer."""
    values = [found.group(2) for found in map(FIGURE.match, text.splitlines())
              if found and found.group(1) == name]
    if len(values) != 1:
        raise SelftestError(f"'{name} =' printed {len(values)} times, once expected")
    if not re.fullmatch(r"\d+", values[0]):
        raise SelftestError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def simulate(name, sources, folder):
    """Compile and run one bench, showing its progress lines."""
    image = folder / f"{name}.vvp"
    steps = [
        ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image)]
        + [str(ROOT / source) for source in sources],
        ["vvp", "-n", str(image)],
    ]
    for step in steps:
        print(f"running {' '.join(step[:2])} for {name}", flush=True)
        try:
            result = subprocess.run(step, capture_output=True, text=True, timeout=TIMEOUT_S)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise SelftestError(f"{name}: {error}") from error
        (folder / f"{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise SelftestError(f"{name}: {step[0]} exited {result.returncode}\n{result.stderr.strip()}")
    for line in result.stdout.splitlines():
        if not FIGURE.match(line):
            print(f"  {line}")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="build folder for the compiled benches and logs")
    parser.add_argument("--netlist", required=True, help="netlist holding the block that takes the macro's inputs")
    parser.add_argument("--cell", default="pharam_ctrl", help="that block")
    parser.add_argument("--macro", default=str(ROOT / MACRO), help="netlist of the whole macro")
    args = parser.parse_args(argv)

    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        # check the model against the transistor netlists
        model, shared = check_ports(read(ROOT / MODEL), read(args.macro), read(args.netlist), args.cell)
        print(f"model pharam: {len(model)} pins as in {args.macro}, "
              f"{len(shared)} inputs as in {args.cell} of {args.netlist}")

        failures = figure(simulate("bench", BENCH, folder), "failures")
        unknown = figure(simulate("reset", RESET, folder), "unknown_outputs")
    except SelftestError as error:
        print(f"selftest: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
