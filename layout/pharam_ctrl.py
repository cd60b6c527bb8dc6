#!/usr/bin/env python3
# pharam control block layout

import os
import pathlib
import re
import resource
import subprocess
import sys
import time

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pharam import netlist  # noqa: E402

NAME = "pharam_ctrl"
SCHEMATIC = ROOT / "cells" / f"{NAME}.sp"
SCRIPT = ROOT / "layout" / f"{NAME}.tcl"
WORK = ROOT / "build" / "ctrl"
SUPPLIES = ("VDD", "VSS")

# Layers: drawing, pin and label purposes
METAL = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50}
PIN = 2
TEXT = 25
BOUNDARY = (189, 4)

# Layers that the macro keeps for itself: Via4, Metal5 and the top metals
ABOVE = [66, 67, 125, 126, 133, 134]

# Metal4 keeps this far from the top edge around PD, where the macro's Metal5 lands
PD_CLEAR = 0.5


class BuildError(RuntimeError):
    pass


def kit_folder():
    return pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"


def spice_lines(text):
    """Logical lines of a SPICE netlist: continuations joined, comments dropped."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def instances(text, name):
    """Instances of one subcircuit as (instance, kit cell, nets)."""
    found = []
    inside = False
    for line in spice_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1].lower() == name.lower()
        elif keyword == ".ends":
            inside = False
        elif inside:
            if keyword[0] != "x":
                raise BuildError(f"{words[0]} is not a kit cell instance")
            found.append((words[0], words[-1], words[1:-1]))
    if not found:
        raise BuildError(f"no instances in {name}")
    return found


def pin_directions(lef_text):
    """Direction of every signal pin of every kit cell, from the cell LEF."""
    directions = {}
    for macro, body in re.findall(r"^MACRO (\S+)(.*?)^END \1", lef_text, re.MULTILINE | re.DOTALL):
        for pin, direction in re.findall(r"^\s*PIN (\S+)\s+DIRECTION (\w+)", body, re.MULTILINE):
            directions[macro, pin] = direction.lower()
    return directions


def verilog(text, kit):
    """Structural Verilog of the control block, one instance for each SPICE instance."""
    ports = netlist.subcircuit_ports(text, NAME)
    cells = instances(text, NAME)
    spice = (kit / "spice" / "sg13g2_stdcell.spice").read_text()
    directions = pin_directions((kit / "lef" / "sg13g2_stdcell.lef").read_text())

    # Connect each kit pin by name, supplies left to global_connect
    body = []
    driven = set()
    nets = set()
    for instance, cell, connected in cells:
        pins = netlist.subcircuit_ports(spice, cell)
        if len(pins) != len(connected):
            raise BuildError(f"{instance} has {len(connected)} nets, {cell} has {len(pins)} pins")
        links = []
        for pin, net in zip(pins, connected):
            if pin in SUPPLIES:
                if net != pin:
                    raise BuildError(f"{instance} pin {pin} is on {net}")
                continue
            if net in SUPPLIES:
                raise BuildError(f"{instance} pin {pin} is tied to {net}; tie it through a tie cell")
            if directions[cell, pin] == "output":
                driven.add(net)
            nets.add(net)
            links.append(f".{pin}({net})")
        body.append(f"  {cell} {instance} ({', '.join(links)});")

    # Declare ports and inner wires
    signals = [port for port in ports if port not in SUPPLIES]
    head = [f"module {NAME} ({', '.join(signals)});"]
    for port in signals:
        head.append(f"  {'output' if port in driven else 'input'} {port};")
    for net in sorted(nets - set(signals)):
        head.append(f"  wire {net};")
    return "\n".join(head + body + ["endmodule", ""]), len(cells)


def run_openroad(work):
    """Place and route by the project's own script, and fail on any routing violation."""
    log = work / "openroad.log"
    env = dict(os.environ, PHARAM_CTRL_WORK=str(work))
    with open(log, "w") as out:
        code = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(SCRIPT)],
                              cwd=ROOT, env=env, stdout=out, stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    if code != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise BuildError(f"OpenROAD failed (exit {code}), see {log}:\n{tail}")
    found = re.findall(r"^route violations = (\d+)$", text, re.MULTILINE)
    if not found:
        raise BuildError(f"OpenROAD printed no violation count, see {log}")
    if int(found[-1]) != 0:
        raise BuildError(f"{found[-1]} routing violations, see {log}")
    return log


def merge(work, kit):
    """Routed DEF with the kit's cell GDS, one top cell with labels, pin shapes and boundary."""
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.lef_files = [str(kit / "lef" / "sg13g2_tech.lef"), str(kit / "lef" / "sg13g2_stdcell.lef")]
    config.map_file = str(pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" /
                          "klayout" / "tech" / "sg13g2.map")
    routed = db.Layout()
    def_text = (work / f"{NAME}.def").read_text()
    routed.read(str(work / f"{NAME}.def"), options)
    top = routed.cell(NAME)

    # Move the die's lower left corner to the origin, as the block frame has it
    shift = die_shift(def_text, routed.dbu)
    top.transform(db.Trans(shift))

    # Swap the LEF abstracts for the kit's cells
    for cell in routed.each_cell():
        if cell.cell_index() != top.cell_index() and not cell.name.startswith("VIA"):
            cell.clear()
    routed.read(str(kit / "gds" / "sg13g2_stdcell.gds"))
    layout = db.Layout()
    layout.dbu = routed.dbu
    block = layout.create_cell(NAME)
    block.copy_tree(routed.cell(NAME))
    empty = [cell.name for cell in layout.each_cell() if cell.is_empty()]
    if empty:
        raise BuildError(f"no kit GDS for {', '.join(empty)}")

    # Label every port at each of its pin shapes, in place of the reader's own
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype in (PIN, TEXT):
            block.shapes(index).clear()
    labels = ports_from_def(def_text, routed.dbu, shift)
    for port, shapes in labels.items():
        for layer, box in shapes:
            block.shapes(layout.layer(layer, PIN)).insert(box)
            block.shapes(layout.layer(layer, TEXT)).insert(db.Text(port, box.center().x, box.center().y))
    return layout, block, labels


def die_shift(text, dbu):
    """Vector that moves the DEF's die corner to the origin, in layout units."""
    units = float(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    corner = re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \)", text, re.MULTILINE)
    if not corner:
        raise BuildError("the DEF has no DIEAREA")
    return db.Vector(-round(int(corner.group(1)) / (units * dbu)), -round(int(corner.group(2)) / (units * dbu)))


def ports_from_def(text, dbu, shift):
    """Pin shapes of the DEF's PINS section, as {port: [(GDS layer, box)]}."""
    section = re.search(r"^PINS \d+ ;(.*?)^END PINS", text, re.MULTILINE | re.DOTALL)
    if not section:
        raise BuildError("the DEF has no PINS")
    units = float(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    scale = 1.0 / (units * dbu)
    ports = {}
    rect = r"LAYER (\w+) \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)"
    place = r"\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\w+)"
    for entry in section.group(1).split(";"):
        name = re.search(r"-\s+(\S+)\s+\+\s+NET", entry)
        if not name:
            continue
        for port in entry.split("+ PORT")[1:]:
            x0, y0, orient = re.search(place, port).groups()
            if orient != "N":
                raise BuildError(f"pin {name.group(1)} is turned ({orient})")
            for layer, *corners in re.findall(rect, port):
                x1, y1, x2, y2 = (int(number) for number in corners)
                box = db.Box(round((int(x0) + x1) * scale), round((int(y0) + y1) * scale),
                             round((int(x0) + x2) * scale), round((int(y0) + y2) * scale))
                ports.setdefault(name.group(1), []).append((METAL[layer], box.moved(shift)))
    return ports


def check_layers(layout, block, labels):
    """Nothing above Metal4, and no Metal4 under the macro's landing on PD."""
    used = sorted({str(layout.get_info(index)) for index in layout.layer_indexes()
                   if layout.get_info(index).layer in ABOVE and not block.bbox_per_layer(index).empty()})
    if used:
        raise BuildError(f"the block draws on GDS layers {used}, which the macro keeps")
    outline = block.bbox_per_layer(layout.layer(*BOUNDARY))
    clear = round(PD_CLEAR / layout.dbu)
    pin = labels["PD"][0][1]
    area = db.Box(pin.left - clear, outline.top - clear, pin.right + clear, outline.top)
    metal4 = db.Region(block.begin_shapes_rec(layout.layer(METAL["Metal4"], 0))) & db.Region(area)
    if not metal4.is_empty():
        raise BuildError(f"Metal4 within {PD_CLEAR} um of the top edge at PD")


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    folder.mkdir(parents=True, exist_ok=True)
    WORK.mkdir(parents=True, exist_ok=True)
    kit = kit_folder()
    start = time.time()

    # Type out the netlist
    text = SCHEMATIC.read_text()
    source, count = verilog(text, kit)
    (WORK / f"{NAME}.v").write_text(source)
    print(f"wrote {WORK / f'{NAME}.v'}, {count} instances", flush=True)

    # Place and route
    print("running OpenROAD", flush=True)
    log = run_openroad(WORK)
    print(f"routed with no violations, log {log}", flush=True)

    # Merge with the kit's cells
    layout, block, labels = merge(WORK, kit)
    missing = [port for port in netlist.subcircuit_ports(text, NAME) if port not in labels]
    if missing:
        raise BuildError(f"no pin in the DEF for {', '.join(missing)}")
    check_layers(layout, block, labels)
    path = folder / f"{NAME}.gds"
    block.write(str(path))

    # Report the outline
    outline = block.dbbox_per_layer(layout.layer(*BOUNDARY))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"wrote {path}")
    print(f"{NAME}: {outline.width():.3f} x {outline.height():.3f} um, {outline.area():.1f} um2")
    print(f"{time.time() - start:.0f} s wall, OpenROAD {usage.ru_utime + usage.ru_stime:.0f} CPU s")


if __name__ == "__main__":
    try:
        main()
    except BuildError as error:
        sys.exit(f"{NAME}: {error}")
