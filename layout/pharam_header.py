#!/usr/bin/env python3
# pharam array header layout

import pathlib
import sys

import klayout.db as db

# Layers
from layers import (ACTIV, CONT, GATPOLY as POLY, LABEL, METAL1, METAL2, METAL3,  # noqa: E402
                    NWELL, PSD, VIA1, VIA2, box, centred, mark_ports)

# Rules in nm, from the SG13G2 layout rules
CONTACT = 160
CONTACT_PITCH = 340
VIA = 190
VIA_ARRAY_PITCH = 500
GATE = 130
END_STRIP = 340
INNER_STRIP = 380
FINGER_PITCH = GATE + INNER_STRIP

# Strip outline: x runs across the strip from the array side, y along the array edge
WIDTH = 7800
HEIGHT = 16 * 3530

# Header PMOS: 64 fingers of 2 um, gates across the strip
FINGERS = 64
FINGER_WIDTH = 2000
HEADER_X = 2400
HEADER_Y = 6600
HEADER_TOP = HEADER_Y + 2 * END_STRIP + FINGERS * GATE + (FINGERS - 1) * INNER_STRIP
GATE_SPINE = (1800, 2100)
GATE_SPINE_M1 = (1820, 2080)
WELL_TIE = (4800, 5100)

# Straps, VDDAV on the array side and VDDA on the outer side. The VDDAV strap starts 0.1 um
# in from the array edge, because the last column's WBLB line lies 0.165 um from that edge
# and a wide strap must keep 0.24 um from it (M2.e).
VDDAV_STRAP = (100, 3300)
LANDING = (400, 1500)
VDDA_STRAP = (3560, WIDTH)
STRAP_BOTTOM = 6500

# Driver rows, PMOS on a VDD well at the bottom and NMOS above
VDD_RAIL_Y = 600
PMOS_Y = (1100, 3100)
BAR_Y = 3500
PAD_Y = 3900
NMOS_Y = 4300
VSS_RAIL_Y = 5810


def label(cell, layer, text, x, y):
    cell.shapes(cell.layout().layer(*LABEL[layer])).insert(db.Text(text, x, y))


def contacts(cell, x, y1, y2):
    """A column of contacts centred in the span y1 to y2."""
    count = max(1, (y2 - y1 - 140 + 180) // CONTACT_PITCH)
    first = (y1 + y2) // 2 - (count * CONTACT_PITCH - 180) // 2
    for k in range(count):
        y = first + k * CONTACT_PITCH
        box(cell, CONT, x - CONTACT // 2, y, x + CONTACT // 2, y + CONTACT)
    return first - 50, first + count * CONTACT_PITCH - 180 + 50


def poly_contact(cell, x, y, metal=(300, 300)):
    centred(cell, POLY, x, y, 300, 300)
    centred(cell, CONT, x, y, CONTACT, CONTACT)
    centred(cell, METAL1, x, y, *metal)


def via1(cell, x, y, pad=(210, 290)):
    centred(cell, VIA1, x, y, VIA, VIA)
    if pad:
        centred(cell, METAL1, x, y, *pad)


def tie(cell, x1, x2, y, substrate):
    """A tie under a 0.4 um Metal1 rail, contacted every 0.5 um."""
    box(cell, METAL1, x1 - 100, y - 200, x2 + 100, y + 200)
    box(cell, ACTIV, x1, y - 150, x2, y + 150)
    if substrate:
        box(cell, PSD, x1 - 60, y - 210, x2 + 60, y + 210)
    for x in range(x1 + 100, x2 - 100 - CONTACT + 1, 500):
        box(cell, CONT, x, y - CONTACT // 2, x + CONTACT, y + CONTACT // 2)


def strips(x0, nets):
    """x centres of the diffusion strips and gates of one island, left to right."""
    centres, x = [], x0 + 150
    for index in range(len(nets)):
        centres.append(x)
        x += 80 + 110 + GATE + 110 + 80
    gates = [c + 80 + 110 + GATE // 2 for c in centres[:-1]]
    return centres, gates, centres[-1] + 150


def island(cell, x0, y1, y2, nets, rail_y):
    """One row of fingers with vertical gates, its source strips run on to their rail.
    Returns the strip and gate centres and the right edge."""
    centres, gates, x1 = strips(x0, nets)
    box(cell, ACTIV, x0, y1, x1, y2)
    for x, net in zip(centres, nets):
        low, high = contacts(cell, x, y1, y2)
        if net in ("VDD", "VSS"):
            low, high = min(low, rail_y), max(high, rail_y)
        box(cell, METAL1, x - 80, low, x + 80, high)
    for x in gates:
        box(cell, POLY, x - GATE // 2, y1 - 180, x + GATE // 2, y2 + 180)
    return centres, gates, x1


def draw_header(cell):
    x1, x2 = HEADER_X, HEADER_X + FINGER_WIDTH
    box(cell, ACTIV, x1, HEADER_Y, x2, HEADER_TOP)
    box(cell, PSD, x1 - 300, HEADER_Y - 180, x2 + 300, HEADER_TOP + 180)
    box(cell, NWELL, x1 - 310, HEADER_Y - 400, WELL_TIE[1] + 300, HEADER_TOP + 310)

    # Draw the gates and join them on a contacted poly spine
    gate_ys = [HEADER_Y + END_STRIP + k * FINGER_PITCH for k in range(FINGERS)]
    for y in gate_ys:
        box(cell, POLY, GATE_SPINE[0], y, x2 + 180, y + GATE)
        centred(cell, CONT, sum(GATE_SPINE) // 2, y + GATE // 2, CONTACT, CONTACT)
    spine_top = gate_ys[-1] + GATE // 2 + 160
    box(cell, POLY, GATE_SPINE[0], gate_ys[0] + GATE // 2 - 160, GATE_SPINE[1], spine_top)
    box(cell, METAL1, GATE_SPINE_M1[0], PAD_Y - 150, GATE_SPINE_M1[1], spine_top)

    # Contact every strip: sources run on to the well tie, drains go up to the VDDAV strap
    edges = [HEADER_Y] + [y + GATE for y in gate_ys]
    for index, y in enumerate(edges):
        middle = y + 70 + CONTACT // 2 if index == 0 else y + 110 + CONTACT // 2
        for k in range(6):
            centred(cell, CONT, x1 + 150 + k * CONTACT_PITCH, middle, CONTACT, CONTACT)
        if index % 2:
            box(cell, METAL1, x1 + 20, middle - 105, x2 - 20, middle + 105)
            for x in (x1 + 300, x1 + 710):
                via1(cell, x, middle, None)
        else:
            box(cell, METAL1, x1 + 20, middle - 105, WELL_TIE[1], middle + 105)
            for x in (x1 + 1300, x1 + 1710):
                via1(cell, x, middle, None)

    # Tie the well to VDDA along the whole finger stack
    box(cell, ACTIV, WELL_TIE[0], HEADER_Y, WELL_TIE[1], HEADER_TOP)
    box(cell, METAL1, WELL_TIE[0], HEADER_Y, WELL_TIE[1], HEADER_TOP)
    x = sum(WELL_TIE) // 2
    contacts(cell, x, HEADER_Y, HEADER_TOP)
    for y in range(HEADER_Y + 500, HEADER_TOP - 300, 1020):
        via1(cell, x, y, None)


def draw_driver(cell):
    # Draw the two inverters and the discharge NMOS as islands over the rails
    pmos, nmos_top = PMOS_Y, NMOS_Y + 1000
    second = ["VDD", "gate", "VDD", "gate", "VDD"]
    first = ["pd_b", "VDD"]
    p2, g2, right2 = island(cell, 3700, *pmos, second, VDD_RAIL_Y)
    island(cell, 3700, NMOS_Y, nmos_top, [n.replace("VDD", "VSS") for n in second], VSS_RAIL_Y)
    p1, g1, right1 = island(cell, right2 + 400, *pmos, first, VDD_RAIL_Y)
    island(cell, right2 + 400, NMOS_Y, nmos_top, ["pd_b", "VSS"], VSS_RAIL_Y)
    d, gd, _ = island(cell, 2500, NMOS_Y, NMOS_Y + 500, ["VDDAV", "VSS"], VSS_RAIL_Y)

    # Join each stage's gates and drains across the channel
    for x in g2 + g1:
        box(cell, POLY, x - GATE // 2, pmos[1], x + GATE // 2, NMOS_Y)
    for x in (p2[1], p2[3], p1[0]):
        box(cell, METAL1, x - 80, pmos[0] + 20, x + 80, nmos_top - 20)

    # Join the second stage's gates on a bar and feed it from the first stage's output
    box(cell, POLY, g2[0] - GATE // 2, BAR_Y - 150, p2[-1] + 180, BAR_Y + 150)
    poly_contact(cell, p2[-1] + 30, BAR_Y, (220, 290))
    box(cell, METAL1, p2[-1] - 80, BAR_Y - 100, p1[0] + 80, BAR_Y + 100)

    # Bring PD in on a pad right of the first stage
    pad_x = right1 + 150
    box(cell, POLY, g1[0] - GATE // 2, PAD_Y - 100, pad_x, PAD_Y + 100)
    poly_contact(cell, pad_x, PAD_Y)
    label(cell, METAL1, "PD", pad_x, PAD_Y)

    # Run the header gate on Metal2 from the drains to the discharge gate and the spine
    box(cell, POLY, gd[0] - GATE // 2, PAD_Y, gd[0] + GATE // 2, NMOS_Y)
    poly_contact(cell, gd[0], PAD_Y)
    spine = sum(GATE_SPINE_M1) // 2
    for x in (spine, gd[0], p2[1], p2[3]):
        via1(cell, x, PAD_Y)
    box(cell, METAL2, GATE_SPINE_M1[0], PAD_Y - 150, p2[3] + 150, PAD_Y + 150)

    # Take the discharge drain to the VDDAV strap, which runs on narrower past the driver
    # to reach the array's lowest VDDA rail
    y = NMOS_Y + 250
    via1(cell, d[0], y, (300, 300))
    box(cell, METAL2, VDDAV_STRAP[0], y - 150, d[0] + 150, y + 150)
    box(cell, METAL2, VDDAV_STRAP[0], 2000, 1400, STRAP_BOTTOM)

    # Tie the wells: VDD under the PMOS, VSS between the NMOS and the header well
    tie(cell, 3450, right1 + 300, VDD_RAIL_Y, False)
    box(cell, NWELL, 3210, VDD_RAIL_Y - 390, right1 + 540, pmos[1] + 310)
    box(cell, PSD, 3700 - 180, pmos[0] - 300, right1 + 180, pmos[1] + 300)
    tie(cell, 2400, WIDTH - 100, VSS_RAIL_Y, True)
    return right1


def draw_straps(cell):
    for (x1, x2), net in ((VDDAV_STRAP, "VDDAV"), (VDDA_STRAP, "VDDA")):
        box(cell, METAL2, x1, STRAP_BOTTOM, x2, HEIGHT)
        box(cell, METAL3, x1, STRAP_BOTTOM, x2, HEIGHT)
        for x in range(x1 + 300, x2 - 300, VIA_ARRAY_PITCH):
            for y in range(STRAP_BOTTOM + 300, HEIGHT - 300, VIA_ARRAY_PITCH):
                centred(cell, VIA2, x, y, VIA, VIA)
        label(cell, METAL2, net, (x1 + x2) // 2, HEIGHT // 2)


def draw_landing(cell):
    """Metal1 spine on the array side. The array's VDDA rails run 0.4 um past their edge onto
    it, while its other Metal1 lines stop at the edge, so no rail needs a via of its own."""
    box(cell, METAL1, LANDING[0], 2000, LANDING[1], HEIGHT)
    for x in (LANDING[0] + 250, LANDING[1] - 250):
        for y in range(2300, HEIGHT - 200, VIA_ARRAY_PITCH):
            centred(cell, VIA1, x, y, VIA, VIA)


def draw(layout):
    cell = layout.create_cell("pharam_header")
    draw_header(cell)
    right = draw_driver(cell)
    draw_straps(cell)
    draw_landing(cell)
    label(cell, METAL1, "VDD", (3450 + right) // 2, VDD_RAIL_Y)
    label(cell, METAL1, "VSS", WIDTH - 600, VSS_RAIL_Y)
    mark_ports(cell, (0, 0, WIDTH / 1000, HEIGHT / 1000))
    return cell


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    folder.mkdir(parents=True, exist_ok=True)

    # Write the strip
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw(layout)
    path = folder / "pharam_header.gds"
    cell.write(str(path))
    size = cell.dbbox()
    print(f"wrote {path}")
    print(f"pharam_header: {size.width():.3f} x {size.height():.3f} um, {size.area():.1f} um2")


if __name__ == "__main__":
    main()
