# pharam 8T bitcell

import sys
from pathlib import Path

import klayout.db as db

from layers import ACTIV, CONT, GATPOLY, LABEL, METAL1, METAL2, NWELL, PSD, VIA1, mark_ports

# Abutment box (um), origin at its lower left corner
WIDTH = 2.90
HEIGHT = 3.53

# Vertical tracks on Metal2, full height: x centres (um) and width
TRACK_LAYER = (10, 0)
TRACK_WIDTH = 0.20
WBL_X = 0.265
VDDA_X = 0.85
VSS_X = 1.45
RBL_X = 2.15
WBLB_X = 2.635

# Horizontal lines on Metal1, full width: y centres (um) and widths
LINE_LAYER = (8, 0)
RWL_Y = 1.00
WWL_Y = 1.48
WORDLINE_WIDTH = 0.20
VSS_Y = 0.0
VDDA_Y = HEIGHT
RAIL_WIDTH = 0.30

# Substrate and well ties are in every cell, on the shared edges
HAS_TIES = True

# Metal on the shared edges (rails, edge vias, track ends) reaches this far past the box.
# The substrate tie's pSD reaches 0.18 um past a VSS edge, and the NWell 0.40 um past a VDDA edge.
EDGE_OVERHANG = 0.15

NAME = "pharam_bitcell"

CONTACT = 0.16
VIA = 0.19
GATE_LENGTH = 0.13

# Rows of the drawing (y, um)
READ_Y = 0.53
READ_BOTTOM, READ_TOP = 0.28, 0.78
NMOS_Y = 1.89
NMOS_BOTTOM, NMOS_TOP = 1.74, 2.04
LOWER_TRACK_Y = 2.26
UPPER_TRACK_Y = 2.60
PMOS_Y = 2.97
PMOS_WIDTH = 0.15
WELL_BOTTOM = 2.43
PMOS_IMPLANT = (2.47, 3.345)

# Columns of the drawing (x from the cell centre, um)
WBL_DX = -1.185
AX_DX = 0.93
Q_DX = 0.675
PD_DX = 0.285
RA_DX = 0.595
RBL_DX = 0.85
NMOS_END = 1.335
PMOS_END = 0.825
READ_LEFT, READ_RIGHT = -0.15, 1.00

# Half width of the VSS and VDDA landings between the latch gates, alike so that each
# crossing track has the same supply edge beside it
LANDING = 0.215

# QB's gate runs down beside the read stack as Q's does to RD, to load both nodes alike.
# It stops 0.10 um above the substrate tie's diffusion (Gat.d).
QB_GATE_BOTTOM = 0.25


def box(cell, layer, x0, y0, x1, y1):
    layout = cell.layout()
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, text, x, y):
    layout = cell.layout()
    cell.shapes(layout.layer(*LABEL[layer])).insert(db.DText(text, x, y))


def draw(layout):
    """The bitcell, drawn once into layout (dbu 1 nm)."""
    if layout.has_cell(NAME):
        return layout.cell(NAME)
    cell = layout.create_cell(NAME)
    xc = WIDTH / 2

    def at(dx):
        return xc + dx

    # Draw the shared rails and the wordlines
    box(cell, METAL1, 0, VSS_Y - RAIL_WIDTH / 2, WIDTH, VSS_Y + RAIL_WIDTH / 2)
    box(cell, METAL1, 0, VDDA_Y - RAIL_WIDTH / 2, WIDTH, VDDA_Y + RAIL_WIDTH / 2)
    box(cell, METAL1, 0, RWL_Y - WORDLINE_WIDTH / 2, WIDTH, RWL_Y + WORDLINE_WIDTH / 2)
    box(cell, METAL1, 0, WWL_Y - WORDLINE_WIDTH / 2, WIDTH, WWL_Y + WORDLINE_WIDTH / 2)

    # Draw the substrate tie under the VSS rail
    box(cell, ACTIV, at(-1.10), -0.15, at(-0.39), 0.15)
    box(cell, PSD, at(-1.13), -0.18, at(-0.36), 0.18)
    for dx in (-0.90, -0.54):
        square(cell, CONT, at(dx), VSS_Y, CONTACT)

    # Draw the well tie under the VDDA rail
    box(cell, NWELL, 0, WELL_BOTTOM, WIDTH, HEIGHT + 0.40)
    box(cell, ACTIV, at(-0.32), HEIGHT - 0.15, at(0.32), HEIGHT + 0.15)
    for dx in (-0.17, 0.17):
        square(cell, CONT, at(dx), VDDA_Y, CONTACT)

    # Draw the write and pull-down diffusion
    box(cell, ACTIV, at(-NMOS_END), NMOS_BOTTOM, at(NMOS_END), NMOS_TOP)
    for dx in (WBL_DX, -Q_DX, 0, Q_DX, -WBL_DX):
        square(cell, CONT, at(dx), NMOS_Y, CONTACT)

    # Draw the pull-up diffusion, widened at its contacts
    pmos_bottom, pmos_top = PMOS_Y - PMOS_WIDTH / 2, PMOS_Y + PMOS_WIDTH / 2
    box(cell, ACTIV, at(-PMOS_END), pmos_bottom, at(PMOS_END), pmos_top)
    for dx in (-Q_DX, 0, Q_DX):
        square(cell, ACTIV, at(dx), PMOS_Y, 0.30)
        square(cell, CONT, at(dx), PMOS_Y, CONTACT)
    box(cell, PSD, at(-1.005), PMOS_IMPLANT[0], at(1.005), PMOS_IMPLANT[1])

    # Draw the read diffusion; the node between RD and RA has no contact
    box(cell, ACTIV, at(READ_LEFT), READ_BOTTOM, at(READ_RIGHT), READ_TOP)
    for dx in (0, RBL_DX):
        square(cell, CONT, at(dx), READ_Y, CONTACT)

    # Draw the gates, all vertical
    half = GATE_LENGTH / 2
    gate_top = pmos_top + 0.18
    box(cell, GATPOLY, at(-PD_DX) - half, QB_GATE_BOTTOM, at(-PD_DX) + half, gate_top)
    box(cell, GATPOLY, at(PD_DX) - half, READ_BOTTOM - 0.18, at(PD_DX) + half, gate_top)
    box(cell, GATPOLY, at(RA_DX) - half, READ_BOTTOM - 0.18, at(RA_DX) + half, RWL_Y + 0.15)
    for dx in (-AX_DX, AX_DX):
        box(cell, GATPOLY, at(dx) - half, WWL_Y - 0.15, at(dx) + half, NMOS_TOP + 0.18)

    # Contact the gates: AX on WWL, RA on RWL, and the latch gates on the two crossing tracks
    for dx in (-AX_DX, AX_DX):
        square(cell, GATPOLY, at(dx), WWL_Y, 0.30)
        square(cell, CONT, at(dx), WWL_Y, CONTACT)
    # The RA pad grows away from RD only, so the 0.18 um gap between the two gates holds.
    box(cell, GATPOLY, at(RA_DX) - half, RWL_Y - 0.15, at(RA_DX) - half + 0.30, RWL_Y + 0.15)
    square(cell, CONT, at(RA_DX) - half + 0.15, RWL_Y, CONTACT)

    # Pad both latch gates alike across the two crossing tracks
    # One pad spans both tracks on each gate, so the two halves see the same poly beside their
    # channels. It is contacted on Q's track on one side and on QB's track on the other.
    for dx in (-PD_DX, PD_DX):
        box(cell, GATPOLY, at(dx) - 0.15, LOWER_TRACK_Y - 0.15, at(dx) + 0.15, UPPER_TRACK_Y + 0.15)
    square(cell, CONT, at(PD_DX), LOWER_TRACK_Y, CONTACT)
    square(cell, CONT, at(-PD_DX), UPPER_TRACK_Y, CONTACT)

    # Cross-couple the latch: Q strap and route to the Q gate, QB likewise
    strap_bottom, strap_top = NMOS_Y - 0.13, PMOS_Y + 0.13
    box(cell, METAL1, at(-Q_DX) - 0.08, strap_bottom, at(-Q_DX) + 0.08, strap_top)
    box(cell, METAL1, at(-Q_DX) - 0.08, LOWER_TRACK_Y - 0.08, at(PD_DX) + 0.13, LOWER_TRACK_Y + 0.08)
    box(cell, METAL1, at(Q_DX) - 0.08, strap_bottom, at(Q_DX) + 0.08, strap_top)
    box(cell, METAL1, at(-PD_DX) - 0.13, UPPER_TRACK_Y - 0.08, at(Q_DX) + 0.08, UPPER_TRACK_Y + 0.08)

    # Connect VDDA and the read stack's VSS to their rails
    box(cell, METAL1, at(-LANDING), PMOS_Y - 0.08, at(LANDING), VDDA_Y)
    box(cell, METAL1, at(-0.08), VSS_Y, at(0.08), READ_Y + 0.13)

    # Land the bitlines and the VSS strap on the diffusion contacts
    box(cell, METAL1, at(WBL_DX) - 0.145, NMOS_Y - 0.105, at(WBL_DX) + 0.145, NMOS_Y + 0.215)
    box(cell, METAL1, at(-WBL_DX) - 0.145, NMOS_Y - 0.105, at(-WBL_DX) + 0.145, NMOS_Y + 0.215)
    box(cell, METAL1, at(-LANDING), NMOS_Y - 0.105, at(LANDING), NMOS_Y + 0.105)
    box(cell, METAL1, RBL_X - 0.145, READ_Y - 0.13, at(RBL_DX) + 0.13, READ_Y + 0.12)
    for x, y in ((WBL_X, NMOS_Y), (WBLB_X, NMOS_Y), (VSS_X, NMOS_Y), (RBL_X, READ_Y),
                 (VSS_X, VSS_Y), (VDDA_X, VDDA_Y)):
        square(cell, VIA1, x, y, VIA)

    # Draw the vertical tracks
    for x in (WBL_X, VDDA_X, VSS_X, RBL_X, WBLB_X):
        box(cell, METAL2, x - TRACK_WIDTH / 2, -EDGE_OVERHANG, x + TRACK_WIDTH / 2, HEIGHT + EDGE_OVERHANG)

    # Label the ports
    label(cell, METAL1, "WWL", 0.2, WWL_Y)
    label(cell, METAL1, "RWL", 0.2, RWL_Y)
    label(cell, METAL1, "VSS", 0.2, VSS_Y)
    label(cell, METAL1, "VDDA", 0.2, VDDA_Y)
    label(cell, METAL1, "Q", at(-Q_DX), PMOS_Y)
    label(cell, METAL1, "QB", at(Q_DX), PMOS_Y)
    label(cell, METAL2, "WBL", WBL_X, HEIGHT / 2)
    label(cell, METAL2, "WBLB", WBLB_X, HEIGHT / 2)
    label(cell, METAL2, "RBL", RBL_X, HEIGHT / 2)
    mark_ports(cell, (0, 0, WIDTH, HEIGHT))
    return cell


def stack(layout, rows=4, columns=1):
    """Cells mirrored in pairs, as the column places them, for abutment checks."""
    bitcell = draw(layout)
    top = layout.create_cell(f"{NAME}_stack")
    for column in range(columns):
        for row in range(rows):
            x = column * WIDTH
            if row % 2:
                placement = db.DCplxTrans(1, 0, True, x, (row + 1) * HEIGHT)
            else:
                placement = db.DCplxTrans(1, 0, False, x, row * HEIGHT)
            top.insert(db.DCellInstArray(bitcell.cell_index(), placement))
    return top


def write(cell, path):
    cell.write(str(path))
    print(f"wrote {path}")


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    folder.mkdir(parents=True, exist_ok=True)

    # Write the cell
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw(layout)
    write(cell, folder / f"{NAME}.gds")
    print(f"{NAME}: {WIDTH:.3f} x {HEIGHT:.3f} um, {WIDTH * HEIGHT:.2f} um2")

    # Write a stack of four in two columns for abutment checks
    layout = db.Layout()
    layout.dbu = 0.001
    write(stack(layout, rows=4, columns=2), folder / f"{NAME}_stack.gds")


if __name__ == "__main__":
    main()
