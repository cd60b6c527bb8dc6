#!/usr/bin/env python3
# pharam macro abstract

import argparse
import pathlib
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pharam.netlist import subcircuit_ports  # noqa: E402

# Metals by GDS layer number, with their least spacing in nm
METALS = {8: ("Metal1", 180), 10: ("Metal2", 210), 30: ("Metal3", 210), 50: ("Metal4", 210),
          67: ("Metal5", 210), 126: ("TopMetal1", 1640)}
PIN, TEXT = 2, 25
BOUNDARY = (189, 4)


def kind(port):
    """LEF direction and use of a port of the macro."""
    if port in ("VDD", "VDDA"):
        return "INOUT", "POWER"
    if port == "VSS":
        return "INOUT", "GROUND"
    return ("OUTPUT" if port.startswith("Q") else "INPUT"), "SIGNAL"


def um(value):
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".")


def rect(box):
    return f"RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;"


def rectangles(region):
    """A Manhattan region as rectangles."""
    found = []
    for polygon in region.merged().each():
        found += [piece.bbox() for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)]
    return sorted(found, key=lambda b: (b.bottom, b.left))


def write(gds, name, lef, schematic=ROOT / "cells" / "pharam.sp"):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(name)
    outline = top.bbox_per_layer(layout.layer(*BOUNDARY))
    ports = subcircuit_ports(pathlib.Path(schematic).read_text(), name)

    # Find each port's pin shapes by its label
    pins = {port: {} for port in ports}
    for number, (metal, _) in METALS.items():
        shapes = db.Region(top.shapes(layout.layer(number, PIN)))
        for text in top.shapes(layout.layer(number, TEXT)).each():
            if not text.is_text() or text.text.string not in pins:
                continue
            point = text.text.position()
            found = shapes.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
            pins[text.text.string].setdefault(metal, db.Region()).insert(found)
    missing = [port for port, shapes in pins.items() if not shapes]
    if missing:
        raise SystemExit(f"{name} has no pin shape for {', '.join(missing)}")

    # Block every used metal but its pins, and a spacing around them
    obstructions = {}
    for number, (metal, space) in METALS.items():
        drawn = db.Region(top.begin_shapes_rec(layout.layer(number, 0)))
        own = sum((shapes.get(metal, db.Region()) for shapes in pins.values()), db.Region())
        if (drawn - own).is_empty():
            continue
        obstructions[metal] = rectangles(db.Region(outline) - own.sized(space))

    # Write the abstract
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {name}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {name} ;",
             f"  ORIGIN {um(-outline.left)} {um(-outline.bottom)} ;",
             f"  SIZE {um(outline.width())} BY {um(outline.height())} ;",
             "  SYMMETRY X Y ;"]
    for port in ports:
        direction, use = kind(port)
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for metal, shapes in pins[port].items():
            lines.append(f"      LAYER {metal} ;")
            lines += [f"        {rect(piece)}" for piece in rectangles(shapes)]
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for metal, pieces in obstructions.items():
        lines.append(f"    LAYER {metal} ;")
        lines += [f"      {rect(piece)}" for piece in pieces]
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    pathlib.Path(lef).write_text("\n".join(lines))
    print(f"wrote {lef}, {len(ports)} pins, obstructions on {', '.join(obstructions)}")


def main():
    parser = argparse.ArgumentParser(description="Write the LEF abstract of the macro from its GDS")
    parser.add_argument("gds")
    parser.add_argument("lef")
    parser.add_argument("--cell", default="pharam")
    args = parser.parse_args()
    write(args.gds, args.cell, args.lef)


if __name__ == "__main__":
    main()
