#!/usr/bin/env python3
# pharam row decoder layout

import os
import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import pharam_bitcell as bitcell  # noqa: E402
import pharam_column as column  # noqa: E402

NAME = "pharam_rowdec"

# Layers
from layers import BOUNDARY, LABEL, METAL1, METAL2, METAL3, NWELL, VIA1, VIA2, mark_ports  # noqa: E402

# Rules and kit cell facts in nm
VIA = 190
VIA_END = 145
WIRE = 200
MIN_WIRE = 720
RAIL = 440
STRAP = 300
STRAP_STEP = 400
STDCELL_HEIGHT = 3780
WELL_FROM_VSS = 1750
WELL_PAST_VDD = 390
WELL_PAST_END = 240
WELL_APART = 1800
M1_SPACE = 180

# Geometry shared with the column
ROW = round(bitcell.HEIGHT * 1000)
ROWS = column.ROWS_OF_CELLS
BASE = sum(row.height for row in column.ROWS)
TOP = BASE + ROWS * ROW
WWL_Y = round(bitcell.WWL_Y * 1000)
RWL_Y = round(bitcell.RWL_Y * 1000)

# Three strips of cells turned by 90 degrees, rails vertical. Strips 0 and 2 have VDD on the
# left, strip 1 on the right, so that neighbours share a rail. The 0.9 um from strip 2 to the
# right edge holds the wordline vias, and keeps its NWell 2.65 um from the column's VDDA well.
EDGE_GAP = 900
STRIP_RIGHT = [-EDGE_GAP - (2 - k) * STDCELL_HEIGHT for k in range(3)]
STRIP_LEFT = [right - STDCELL_HEIGHT for right in STRIP_RIGHT]
TURNED = [True, False, True]
assert WELL_FROM_VSS - STRIP_RIGHT[2] >= WELL_APART

# Wordline vias in the gap, left of x = 0 where the column starts
GAP_VIA_X = STRIP_RIGHT[2] + RAIL // 2 + M1_SPACE + VIA_END
STUB_LEFT = GAP_VIA_X - VIA_END

# Pin vias in the kit cells (x, y in the cell's own frame)
PINS = {
    "sg13g2_inv_2": {"A": (445, 1685), "Y": (1230, 1685)},
    "sg13g2_inv_4": {"A": (1240, 1710), "Y": (2390, 1700)},
    "sg13g2_and2_2": {"A": (440, 685), "B": (975, 1670), "X": (1940, 2690)},
    "sg13g2_nand2_1": {"A": (1435, 1685), "B": (475, 1685), "Y": (950, 1510)},
    "sg13g2_nor2_2": {"A": (950, 1685), "B": (1960, 1685), "Y": (950, 850), "Y_pad": (1935, 2470)},
}

# Metal3 tracks on a 0.48 um grid from the pin line of strip 0. Each clock runs between two
# VSS shields over the rows, because a clock beside a predecoder line slowed that line's rise
# past the window at ss and 0.95 V. No predecoder line lies next to a shield either, since a
# shield at the minimum pitch added 3 to 7 fF to its line. Below the rows the inputs take
# the tracks that are empty over the rows.
PIN_X = STRIP_RIGHT[0] - 1685
TRACKS = {
    "pl0": -4, "pl1": -2, "pl2": 0, "pl3": 2, "wclk_b": 6,
    "ph0": 10, "ph1": 12, "rclk_b": 15, "ph2": 18, "ph3": 20,
    "A0": -3, "A1": -1, "a0b": 1, "a1b": 3, "A2": 5, "A3": 7, "a2b": 9, "a3b": 11,
    "WCLK": 18, "RCLK": 19,
}
SHIELDS = [5, 7, 14, 16]
TRACK_X = {net: PIN_X + 480 * k for net, k in TRACKS.items()}
INPUTS = ["A0", "A1", "A2", "A3", "WCLK", "RCLK"]

# Predecoders in strip 0 below the rows, top down: (instance, kit cell, {pin: net})
PREDECODERS = [
    ("XPH3", "sg13g2_and2_2", {"A": "A2", "B": "A3", "X": "ph3"}),
    ("XPH2", "sg13g2_and2_2", {"A": "a2b", "B": "A3", "X": "ph2"}),
    ("XPH1", "sg13g2_and2_2", {"A": "a3b", "B": "A2", "X": "ph1"}),
    ("XPH0", "sg13g2_and2_2", {"A": "a2b", "B": "a3b", "X": "ph0"}),
    ("XPL3", "sg13g2_and2_2", {"A": "A0", "B": "A1", "X": "pl3"}),
    ("XPL2", "sg13g2_and2_2", {"A": "a0b", "B": "A1", "X": "pl2"}),
    ("XPL1", "sg13g2_and2_2", {"A": "a1b", "B": "A0", "X": "pl1"}),
    ("XPL0", "sg13g2_and2_2", {"A": "a0b", "B": "a1b", "X": "pl0"}),
    ("XA3B", "sg13g2_inv_2", {"A": "A3", "Y": "a3b"}),
    ("XA2B", "sg13g2_inv_2", {"A": "A2", "Y": "a2b"}),
    ("XA1B", "sg13g2_inv_2", {"A": "A1", "Y": "a1b"}),
    ("XA0B", "sg13g2_inv_2", {"A": "A0", "Y": "a0b"}),
]

# Clock inverters in strip 1 below the rows, from the top of XPL3 down. Every tap of XPL3 to
# XPL0 lies left of strip 1, so no Metal2 of strip 0 runs into theirs.
CLOCKS_BESIDE = "XPL3"
CLOCKS = [
    ("XWCLKB", "sg13g2_inv_4", {"A": "WCLK", "Y": "wclk_b"}),
    ("XRCLKB", "sg13g2_inv_4", {"A": "RCLK", "Y": "rclk_b"}),
]

# Row wires on Metal2, y from the row's own edge (odd rows are mirrored like the bitcells)
PH_Y = 475
SELECT_Y = 950
PL_Y = 1435
assert abs(RWL_Y - SELECT_Y) <= 100, "RWL leaves too far from the select height for its Metal1 step"


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*layer)).insert(
        db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def label(cell, layer, text, x, y):
    cell.shapes(cell.layout().layer(*LABEL[layer])).insert(db.Text(text, x, y))


def hwire(cell, y, x1, x2):
    """Metal2 wire between two via centres, at least long enough for the Metal2 area rule."""
    left, right = min(x1, x2) - VIA_END, max(x1, x2) + VIA_END
    if right - left < MIN_WIRE:
        middle = (left + right) // 20 * 10
        left, right = middle - MIN_WIRE // 2, middle + MIN_WIRE // 2
    box(cell, METAL2, left, y - WIRE // 2, right, y + WIRE // 2)


def placement(strip, y0, mirrored):
    """Kit cell frame to decoder frame: the cell's height runs along x, its width along y from y0
    (down from y0 when mirrored)."""
    if TURNED[strip]:
        return db.Trans(db.Trans.M135 if mirrored else db.Trans.R90, STRIP_RIGHT[strip], y0)
    return db.Trans(db.Trans.R270 if mirrored else db.Trans.M45, STRIP_LEFT[strip], y0)


class Decoder:
    def __init__(self, layout, kit):
        self.top = layout.create_cell(NAME)
        self.kit = kit
        self.reach = {net: [] for net in TRACKS}

    def place(self, name, strip, y0, mirrored=False):
        trans = placement(strip, y0, mirrored)
        self.top.insert(db.CellInstArray(self.kit[name].cell_index(), trans))
        return {pin: trans * db.Point(*xy) for pin, xy in PINS[name].items()}

    def tap(self, pin, net):
        """Via up from a pin and run Metal2 across to the net's Metal3 track."""
        x = TRACK_X[net]
        square(self.top, VIA1, pin.x, pin.y, VIA)
        square(self.top, VIA2, x, pin.y, VIA)
        hwire(self.top, pin.y, pin.x, x)
        self.reach[net].append(pin.y)


def load_kit(layout):
    """Copy the kit's standard cells that the decoder uses into layout."""
    source = db.Layout()
    source.read(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                             "gds", "sg13g2_stdcell.gds"))
    kit = {}
    for name in PINS:
        cell = layout.create_cell(name)
        cell.copy_tree(source.cell(name))
        kit[name] = cell
    return kit


def draw(layout):
    decoder = Decoder(layout, load_kit(layout))
    top = decoder.top

    # Place a select NAND and two wordline drivers in every row
    for row in range(ROWS):
        mirrored = row % 2 == 1
        edge = BASE + (row + 1) * ROW if mirrored else BASE + row * ROW

        def at(offset):
            return edge - offset if mirrored else edge + offset

        select = decoder.place("sg13g2_nand2_1", 0, edge, mirrored)
        write = decoder.place("sg13g2_nor2_2", 1, edge, mirrored)
        read = decoder.place("sg13g2_nor2_2", 2, edge, mirrored)
        assert select["B"].y == at(PH_Y) and select["A"].y == at(PL_Y)

        # Feed the NAND from one line of each predecoder
        decoder.tap(select["A"], f"pl{row % 4}")
        decoder.tap(select["B"], f"ph{row // 4}")

        # Take the select to both drivers and the clocks to their second inputs
        for pin in (select["Y"], write["A"], read["A"]):
            assert pin.y == at(SELECT_Y)
            square(top, VIA1, pin.x, pin.y, VIA)
        hwire(top, at(SELECT_Y), select["Y"].x, read["A"].x)
        decoder.tap(write["B"], "wclk_b")
        decoder.tap(read["B"], "rclk_b")

        # Run WWL from the driver's output pad down to its own height, then to the edge
        out = write["Y_pad"]
        square(top, VIA1, out.x, out.y, VIA)
        low, high = sorted((out.y, at(WWL_Y)))
        low -= VIA_END if low == out.y else WIRE // 2
        high += VIA_END if high == out.y else WIRE // 2
        box(top, METAL2, out.x - WIRE // 2, low, out.x + WIRE // 2, high)
        hwire(top, at(WWL_Y), out.x, GAP_VIA_X)

        # Run RWL along the select height and step up to its own height on Metal1
        square(top, VIA1, read["Y"].x, at(SELECT_Y), VIA)
        hwire(top, at(SELECT_Y), read["Y"].x, GAP_VIA_X)
        for wire_y, line_y, name in ((at(WWL_Y), at(WWL_Y), f"WWL{row}"),
                                     (at(SELECT_Y), at(RWL_Y), f"RWL{row}")):
            square(top, VIA1, GAP_VIA_X, wire_y, VIA)
            box(top, METAL1, STUB_LEFT, wire_y - 105, GAP_VIA_X + 145, wire_y + 105)
            box(top, METAL1, STUB_LEFT, line_y - WIRE // 2, 0, line_y + WIRE // 2)
            label(top, METAL1, name, -100, line_y)

    # Stack the predecoders and the clock inverters in strip 0 under the rows
    y = BASE
    for instance, name, nets in PREDECODERS:
        if instance == CLOCKS_BESIDE:
            clock_top = y
        y -= decoder.kit[name].bbox_per_layer(layout.layer(*BOUNDARY)).width()
        pins = decoder.place(name, 0, y)
        for pin, net in nets.items():
            decoder.tap(pins[pin], net)
    bottom = y

    # Stack the clock inverters in strip 1
    y = clock_top
    for instance, name, nets in CLOCKS:
        y -= decoder.kit[name].bbox_per_layer(layout.layer(*BOUNDARY)).width()
        pins = decoder.place(name, 1, y)
        for pin, net in nets.items():
            decoder.tap(pins[pin], net)
    clock_bottom = y

    # Run the Metal3 tracks between their vias, the inputs from the bottom edge
    spans = {}
    for net, x in TRACK_X.items():
        ys = decoder.reach[net]
        low = 0 if net in INPUTS else min(ys) - VIA_END
        spans.setdefault(x, []).append((low, max(ys) + VIA_END))
        box(top, METAL3, x - WIRE // 2, low, x + WIRE // 2, max(ys) + VIA_END)
        if net in INPUTS:
            label(top, METAL3, net, x, 100)

    # Draw the shields over the rows, tied to the VSS straps
    for k in SHIELDS:
        x = PIN_X + 480 * k
        spans.setdefault(x, []).append((BASE, TOP))
        box(top, METAL3, x - WIRE // 2, BASE, x + WIRE // 2, TOP)
        for pair in range(ROWS // 2):
            square(top, VIA2, x, BASE + (2 * pair + 1) * ROW + STRAP_STEP, VIA)
    for x, runs in spans.items():
        runs.sort()
        assert all(upper[0] - lower[1] >= 210 for lower, upper in zip(runs, runs[1:])), f"tracks meet at x = {x}"

    # Draw the rails and wells along the strips
    for strip in range(3):
        low = {0: bottom, 1: clock_bottom, 2: BASE}[strip]
        for x in (STRIP_LEFT[strip], STRIP_RIGHT[strip]):
            box(top, METAL1, x - RAIL // 2, low, x + RAIL // 2, TOP)
        if TURNED[strip]:
            well = (STRIP_LEFT[strip] - WELL_PAST_VDD, STRIP_RIGHT[strip] - WELL_FROM_VSS)
        else:
            well = (STRIP_LEFT[strip] + WELL_FROM_VSS, STRIP_RIGHT[strip] + WELL_PAST_VDD)
        box(top, NWELL, well[0], low - WELL_PAST_END, well[1], TOP + WELL_PAST_END)

    # Join the rails on Metal2 straps between the row pairs
    vdd_rails, vss_rails = (STRIP_LEFT[0], STRIP_LEFT[2]), (STRIP_RIGHT[0], STRIP_RIGHT[2])
    for pair in range(ROWS // 2):
        middle = BASE + (2 * pair + 1) * ROW
        for rails, y in ((vdd_rails, middle - STRAP_STEP), (vss_rails, middle + STRAP_STEP)):
            box(top, METAL2, rails[0] - STRAP // 2, y - STRAP // 2, rails[1] + STRAP // 2, y + STRAP // 2)
            for x in rails:
                square(top, VIA1, x, y, VIA)
    label(top, METAL1, "VDD", STRIP_LEFT[0], BASE + ROW)
    label(top, METAL1, "VSS", STRIP_RIGHT[2], BASE + ROW)
    outline = top.dbbox()
    mark_ports(top, (outline.left, outline.bottom, outline.right, outline.top))
    return top


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    folder.mkdir(parents=True, exist_ok=True)

    # Write the decoder with its kit cells
    layout = db.Layout()
    layout.dbu = 0.001
    top = draw(layout)
    path = folder / f"{NAME}.gds"
    top.write(str(path))
    size = top.dbbox()
    print(f"wrote {path}")
    print(f"{NAME}: {size.width():.3f} x {size.height():.3f} um, {size.area():.1f} um2, "
          f"rows from y = {BASE / 1000:.3f} um")


if __name__ == "__main__":
    main()
