"""SG13G2 drawing layers, as (GDS layer, datatype)"""

import pathlib
import sys

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
BOUNDARY = (189, 4)

# text for port labels, and the pin purpose of each metal
LABEL = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}
PIN_SIZE = 0.1

ROOT = pathlib.Path(__file__).resolve().parents[1]


def box(cell, layer, x1, y1, x2, y2):
    """Insert a rectangle given by two corners, in database units."""
    import klayout.db as db

    cell.shapes(cell.layout().layer(*layer)).insert(
        db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def centred(cell, layer, x, y, width, height):
    box(cell, layer, x - width // 2, y - height // 2, x + width // 2, y + height // 2)


def mark_ports(cell, outline):
    """Draw the outline (x1, y1, x2, y2 in um) on the boundary layer, and a pin square under
    every label of the cell that names a port of its schematic in cells/."""
    import klayout.db as db

    sys.path.insert(0, str(ROOT))
    from pharam import netlist

    layout = cell.layout()
    ports = set(netlist.subcircuit_ports((ROOT / f"cells/{cell.name}.sp").read_text(), cell.name))
    cell.shapes(layout.layer(*BOUNDARY)).insert(db.DBox(*outline))
    found = set()
    for metal, text_layer in LABEL.items():
        for shape in cell.shapes(layout.layer(*text_layer)).each():
            if shape.is_text() and shape.text_string in ports:
                point = shape.text_dpos
                half = PIN_SIZE / 2
                cell.shapes(layout.layer(*PIN[metal])).insert(
                    db.DBox(point.x - half, point.y - half, point.x + half, point.y + half))
                found.add(shape.text_string)
    missing = sorted(ports - found)
    if missing:
        raise SystemExit(f"{cell.name}: no label for {', '.join(missing)}")
