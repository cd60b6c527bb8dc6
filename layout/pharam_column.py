#!/usr/bin/env python3
# pharam critical column layout

import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import pharam_bitcell as bitcell  # noqa: E402

# Layers
from layers import (ACTIV, CONT, GATPOLY as POLY, LABEL, METAL1, METAL2, METAL3,  # noqa: E402
                    METAL4, NWELL, PSD, VIA1, VIA2, VIA3, mark_ports)

# Rules in nm, from the SG13G2 layout rules
CONTACT = 160
CONTACT_SPACE = 180
CONTACT_PITCH = CONTACT + CONTACT_SPACE
ACTIV_CONTACT = 70
CONTACT_ACTIV_MIN = CONTACT + 2 * ACTIV_CONTACT
POLY_END = 180
POLY_PAD = 300
M1_END = 50
VIA = 190
VIA_PAD = (210, 290)
M2_WIDTH = 200
M3_WIDTH = 200

# Row plan. A gate pad beside a contact strip sets the gate-to-contact space.
GATE_GAP_MIN = 140
PAD_TO_STRIP = 390
TRACK_EDGE = 400
TRACK_PITCH = 480
RAIL_TO_ACTIV = 500
RAIL = 400
TIE = 300
TIE_PSD = 360
PSD_OVER_GATE = 300
NWELL_BELOW = 400
EDGE = 150
WELL_OVER = 200
PSD_OVER = 50
GATE_PAD_M1 = (210, 440)


def box(cell, layer, x1, y1, x2, y2):
    """Insert a rectangle given by two corners, in nm."""
    cell.shapes(cell.layout().layer(*layer)).insert(
        db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def centred(cell, layer, x, y, width, height):
    box(cell, layer, x - width // 2, y - height // 2, x + width // 2, y + height // 2)


def via1(cell, x, y):
    centred(cell, VIA1, x, y, VIA, VIA)
    centred(cell, METAL1, x, y, *VIA_PAD)


def via2(cell, x, y):
    centred(cell, VIA2, x, y, VIA, VIA)


def label(cell, layer, text, x, y):
    cell.shapes(cell.layout().layer(*LABEL[layer])).insert(db.Text(text, x, y))


class Row:
    """One strip of the periphery, with NMOS over the VSS rail, PMOS under the VDD rail and a
    channel of Metal2 tracks between them. Items run left to right:
    ("d", pnet, nnet) a diffusion column ("-" uncontacted, None no diffusion),
    ("g", pnet, nnet, wp, wn[, lp, ln]) a gate, widths and lengths in nm."""

    def __init__(self, name, items, tracks, full=()):
        self.name, self.tracks, self.full = name, tracks, set(full)
        self.items = []
        for item in items:
            if item[0] == "g":
                pnet, nnet, wp, wn, *lengths = item[1:]
                lp, ln = lengths or (130, 130)
                self.items.append(["g", pnet if wp else None, nnet if wn else None, wp, wn, lp, ln])
            else:
                self.items.append(list(item))
        self.place()

    def place(self):
        x = EDGE + ACTIV_CONTACT
        for index, item in enumerate(self.items):
            if item[0] == "d" and self.contacted(item):
                item.append(x + CONTACT // 2)
                x += CONTACT
            elif item[0] == "d":
                # An uncontacted stack node only keeps the two gate pads apart
                before, after = self.items[index - 1], self.items[index + 1]
                pitch = max(POLY_PAD + 180, (max(before[5:7]) + max(after[5:7])) // 2 + 180)
                item.append(before[-1] + pitch // 2)
                x = before[-1] + pitch - max(after[5:7]) // 2
            else:
                width = max(item[5], item[6])
                space = max(GATE_GAP_MIN, PAD_TO_STRIP - CONTACT // 2 - width // 2)
                space = -(-space // 5) * 5
                if index and not self.contacted(self.items[index - 1]):
                    item.append(x + width // 2)
                    x += width + space
                else:
                    item.append(x + space + width // 2)
                    x += 2 * space + width
        for item in self.items:
            item[-1] = -(-item[-1] // 10) * 10
        self.width = x + ACTIV_CONTACT + EDGE

        # Size each side to its widest column, a contacted one at least one contact tall
        gates = [item for item in self.items if item[0] == "g"]
        self.wn = max([CONTACT_ACTIV_MIN] + [self.column_height(i, 1) for i in range(len(self.items))])
        self.wp = max([CONTACT_ACTIV_MIN] + [self.column_height(i, 0) for i in range(len(self.items))])
        if not any(gate[4] for gate in gates):
            self.wn = 0
        if not any(gate[3] for gate in gates):
            self.wp = 0
        self.count = max(self.tracks.values()) + 1
        self.y_ntop = RAIL_TO_ACTIV + self.wn
        self.y_pbot = self.y_ntop + 2 * TRACK_EDGE + (self.count - 1) * TRACK_PITCH
        self.y_ptop = self.y_pbot + self.wp
        self.height = self.y_ptop + RAIL_TO_ACTIV

    @staticmethod
    def contacted(item):
        return any(net not in (None, "-") for net in item[1:3])

    def neighbours(self, index, side):
        """Widths of the gates either side of a diffusion column on one side (0 PMOS, 1 NMOS)."""
        widths = []
        for step in (-1, 1):
            j = index + step
            if 0 <= j < len(self.items) and self.items[j][0] == "g":
                widths.append(self.items[j][3 + side])
        return widths

    def column_height(self, index, side):
        item = self.items[index]
        if item[0] == "g":
            return item[3 + side]
        if item[0] != "d":
            return 0
        widths = [w for w in self.neighbours(index, side) if w]
        if not widths:
            return 0
        net = item[1 + side]
        return max(widths + ([CONTACT_ACTIV_MIN] if net not in (None, "-") else []))

    def track_y(self, net):
        return self.y_ntop + TRACK_EDGE + self.tracks[net] * TRACK_PITCH

    def draw(self, cell, y0, flip, pitch, lines):
        """Draw the row with its VSS rail at y0 (or its VDD rail there when flipped). Returns
        {net: y of its track} in the cell."""
        H = self.height

        def Y(y):
            return y0 + (H - y if flip else y)

        def rect(layer, x1, y1, x2, y2):
            box(cell, layer, x1, Y(y1), x2, Y(y2))

        pins = {net: [] for net in self.tracks}

        # Draw the diffusion, contacts and strips
        for side, (ystart, sign) in enumerate(((self.y_pbot, 1), (self.y_ntop, -1))):
            for index, item in enumerate(self.items):
                height = self.column_height(index, side)
                if not height:
                    continue
                x = item[-1]
                if item[0] == "g":
                    left, right = self.items[index - 1][-1], self.items[index + 1][-1]
                    rect(ACTIV, left, ystart, right, ystart + sign * height)
                    continue
                net = item[1 + side]
                rect(ACTIV, x - CONTACT // 2 - ACTIV_CONTACT, ystart,
                     x + CONTACT // 2 + ACTIV_CONTACT, ystart + sign * height)
                if net in (None, "-"):
                    continue
                count = max(1, (height - 2 * ACTIV_CONTACT + CONTACT_SPACE) // CONTACT_PITCH)
                span = count * CONTACT_PITCH - CONTACT_SPACE
                first = ystart + sign * ((height - span) // 10 * 5)
                for k in range(count):
                    near = first + sign * k * CONTACT_PITCH
                    rect(CONT, x - CONTACT // 2, near, x + CONTACT // 2, near + sign * CONTACT)
                strip_near = first - sign * M1_END
                strip_far = first + sign * (span + M1_END)
                if net == ("VDD", "VSS")[side]:
                    strip_far = H if side == 0 else 0
                else:
                    strip_near = self.track_y(net)
                    pins[net].append(x)
                rect(METAL1, x - CONTACT // 2, strip_near, x + CONTACT // 2, strip_far)

        # Run each gate's poly to a pad on its track
        for item in self.items:
            if item[0] != "g":
                continue
            _, pnet, nnet, wp, wn, lp, ln = item[:7]
            x = item[-1]
            if pnet and nnet and pnet != nnet:
                assert self.tracks[nnet] < self.tracks[pnet], f"{self.name}: split gate {nnet} over {pnet}"
            for net, length, end, side in ((nnet, ln, self.y_ntop - wn - POLY_END, 1),
                                           (pnet, lp, self.y_pbot + wp + POLY_END, 0)):
                if not net:
                    continue
                y = self.track_y(net)
                rect(POLY, x - length // 2, end, x + length // 2, y)
                rect(POLY, x - POLY_PAD // 2, y - POLY_PAD // 2, x + POLY_PAD // 2, y + POLY_PAD // 2)
                rect(CONT, x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2)
                away = (GATE_PAD_M1[1] - VIA_PAD[1]) * (1 if side == 0 and nnet != pnet else -1)
                rect(METAL1, x - GATE_PAD_M1[0] // 2, y - VIA_PAD[1] // 2 + min(0, away),
                     x + GATE_PAD_M1[0] // 2, y + VIA_PAD[1] // 2 + max(0, away))
                if x not in pins[net]:
                    pins[net].append(x)

        found = self.draw_extra(cell, rect, Y, pins, pitch, lines)

        # Join the pins on Metal2 tracks and drop to the vertical lines
        for net, xs in pins.items():
            y = Y(self.track_y(net))
            found[net] = y
            for x in xs:
                via1(cell, x, y)
            ends = list(xs)
            if net in lines:
                ends.append(lines[net])
                via2(cell, lines[net], y)
            if net in self.full:
                left, right = 0, pitch
            else:
                left, right = min(ends) - 150, max(ends) + 150
                if right - left < 720:
                    middle = (left + right) // 20 * 10
                    left, right = middle - 360, middle + 360
                assert left >= 105 and right <= pitch - 105, f"{self.name}: track {net} at the edge"
            box(cell, METAL2, left, y - M2_WIDTH // 2, right, y + M2_WIDTH // 2)

        # Cover the PMOS with implant and well
        if self.wp:
            rect(PSD, -PSD_OVER, self.y_pbot - PSD_OVER_GATE, pitch + PSD_OVER, self.y_ptop + PSD_OVER_GATE)
        rect(NWELL, -WELL_OVER, self.y_pbot - NWELL_BELOW, pitch + WELL_OVER, H)
        return found

    def draw_extra(self, cell, rect, Y, pins, pitch, lines):
        return {}


class KeeperRow(Row):
    """The precharge PMOS beside the keeper PMOS. The keeper's 2 um channel runs vertically,
    because drawn across the row it would not fit the pitch."""

    KEEPER_WIDTH = 150
    KEEPER_LENGTH = 2000

    def __init__(self, name, items, tracks, full, keeper_x):
        self.keeper_x = keeper_x
        super().__init__(name, items, tracks, full)

    def place(self):
        super().place()
        pad = CONTACT_ACTIV_MIN
        self.keeper_height = 2 * pad + 2 * (GATE_GAP_MIN - ACTIV_CONTACT) + self.KEEPER_LENGTH
        self.wp = max(self.wp, self.keeper_height)
        self.y_ptop = self.y_pbot + self.wp
        self.height = self.y_ptop + RAIL_TO_ACTIV
        self.width = max(self.width, self.keeper_x + 650 + 150 + EDGE)

    def draw_extra(self, cell, rect, Y, pins, pitch, lines):
        x, pad, half = self.keeper_x, CONTACT_ACTIV_MIN, self.KEEPER_WIDTH // 2
        bottom, top = self.y_pbot, self.y_pbot + self.keeper_height
        gate_bottom = bottom + pad + GATE_GAP_MIN - ACTIV_CONTACT
        gate_top = gate_bottom + self.KEEPER_LENGTH
        middle = (gate_bottom + gate_top) // 2

        # Draw the diffusion with a contact pad at each end
        rect(ACTIV, x - half, bottom, x + half, top)
        for near in (bottom, top - pad):
            rect(ACTIV, x - pad // 2, near, x + pad // 2, near + pad)
            rect(CONT, x - CONTACT // 2, near + ACTIV_CONTACT, x + CONTACT // 2, near + ACTIV_CONTACT + CONTACT)

        # Cross it with the gate, contacted to its right
        rect(POLY, x - half - POLY_END, gate_bottom, x + half + POLY_END, gate_top)
        gate_x = x + 500
        rect(POLY, x, middle - POLY_PAD // 2, gate_x + POLY_PAD // 2, middle + POLY_PAD // 2)
        rect(CONT, gate_x - CONTACT // 2, middle - CONTACT // 2, gate_x + CONTACT // 2, middle + CONTACT // 2)
        rect(METAL1, gate_x - GATE_PAD_M1[0] // 2, middle - GATE_PAD_M1[1] // 2,
             gate_x + GATE_PAD_M1[0] // 2, middle + GATE_PAD_M1[1] // 2)

        # Take the drain down to the RBL track and the source up to the VDD rail
        rect(METAL1, x - CONTACT // 2, self.track_y("rbl"), x + CONTACT // 2, bottom + ACTIV_CONTACT + CONTACT + M1_END)
        pins["rbl"].append(x)
        rect(METAL1, x - CONTACT // 2, top - pad + ACTIV_CONTACT - M1_END, x + CONTACT // 2, self.height)

        # Take the gate on its own Metal2 track to the sense line
        y = Y(middle)
        via1(cell, gate_x, y)
        via2(cell, lines["sense"], y)
        box(cell, METAL2, gate_x - 150, y - M2_WIDTH // 2, lines["sense"] + 150, y + M2_WIDTH // 2)
        return {"sense": y}


def rail(cell, y, net, pitch):
    """Full-width Metal1 rail over a tie: a substrate tie on VSS, a well tie on VDD."""
    box(cell, METAL1, 0, y - RAIL // 2, pitch, y + RAIL // 2)
    box(cell, ACTIV, EDGE, y - TIE // 2, pitch - EDGE, y + TIE // 2)
    if net == "VSS":
        box(cell, PSD, 0, y - TIE_PSD // 2, pitch, y + TIE_PSD // 2)
    inset = EDGE + ACTIV_CONTACT
    count = (pitch - 2 * inset - CONTACT) // 500 + 1
    step = (pitch - 2 * inset - CONTACT) // max(1, count - 1) // 5 * 5
    for k in range(count):
        x = inset + k * step
        box(cell, CONT, x, y - CONTACT // 2, x + CONTACT, y + CONTACT // 2)


# Periphery rows from the bottom up. Odd rows are flipped so that neighbours share a rail.
ROWS = [
    Row("Q driver",
        [("d", "Q", "Q"), ("g", "hold_b", "hold_b", 1000, 500), ("d", "VDD", "VSS"),
         ("g", "hold_b", "hold_b", 1000, 500), ("d", "Q", "Q")],
        {"Q": 0, "hold_b": 1}),
    Row("hold and feedback",
        [("d", "hold", "hold"), ("g", "hold_b", "hold_b", 300, 150), ("d", "VDD", "VSS"),
         ("g", "hold", "hold", 150, 150), ("d", "-", "-"), ("g", "LAT", "lat_b", 150, 150),
         ("d", "hold_b", "hold_b")],
        {"lat_b": 0, "LAT": 1, "hold": 2, "hold_b": 3}),
    Row("latch enable and pass",
        [("d", "lat_b", "lat_b"), ("g", "LAT", "LAT", 300, 150), ("d", "VDD", "VSS"),
         ("g", "sense", "sense", 800, 400), ("d", "-", "-"), ("g", "lat_b", "LAT", 800, 400),
         ("d", "hold_b", "hold_b")],
        {"LAT": 0, "lat_b": 1, "sense": 2, "hold_b": 3}, full=["LAT"]),
    Row("sense",
        [("d", "VDD", "VSS"), ("g", "rbl", "rbl", 1500, 150, 130, 1000), ("d", "sense", "sense"),
         ("g", "rbl", None, 1500, 0), ("d", "VDD", None)],
        {"rbl": 0, "sense": 1}),
    Row("data",
        [("d", "VDD", "VSS"), ("g", "D", "D", 600, 300), ("d", "db", "db")],
        {"D": 0, "db": 1}),
    KeeperRow("precharge and keeper",
        [("d", "rbl", None), ("g", "PRE_B", None, 1000, 0), ("d", "VDD", None)],
        {"rbl": 0, "PRE_B": 1}, ["PRE_B"], keeper_x=1600),
    Row("WBL driver",
        [("d", "VDD", "wbl"), ("g", "WEN_DRV", "WEN_DRV", 600, 1000), ("d", "wbl", "-"),
         ("g", "db", "db", 600, 1000), ("d", "VDD", "VSS")],
        {"wbl": 0, "WEN_DRV": 1, "db": 2}, full=["WEN_DRV"]),
    Row("WBLB driver",
        [("d", "VDD", "wblb"), ("g", "WEN_DRV", "WEN_DRV", 600, 1000), ("d", "wblb", "-"),
         ("g", "D", "D", 600, 1000), ("d", "VDD", "VSS")],
        {"wblb": 0, "WEN_DRV": 1, "D": 2}, full=["WEN_DRV"]),
]


def draw_periphery(cell, pitch, lines, tops=(), top_strap=None):
    """Stack the rows from y = 0 up and run the Metal3 lines {net: x} between their tracks.
    Lines named in tops run on to the top rail. Returns the height and the rails."""
    y, rails, reach, controls, spans = 0, [], {}, {}, []
    for index, row in enumerate(ROWS):
        flip = index % 2 == 1
        assert row.width <= pitch, f"{row.name} is {row.width} nm wide"
        rails.append((y, "VDD" if flip else "VSS"))
        for net, track in row.draw(cell, y, flip, pitch, lines).items():
            if net in row.full:
                controls.setdefault(net, track)
            if net in lines:
                reach.setdefault(net, []).append(track)
        y += row.height
    rails.append((y, "VSS"))
    for y_rail, net in rails:
        if y_rail == y and top_strap:
            box(cell, METAL1, 0, y - RAIL // 2, pitch, y + RAIL // 2)
        else:
            rail(cell, y_rail, net, pitch)

    # Run each Metal3 line between its first and last track
    for net, x in lines.items():
        ys = reach.get(net, [])
        low = min(ys) - 150 if ys else 0
        high = max(ys) + 150 if ys else y
        if net in ("D", "Q"):
            low = -RAIL // 2
        if net in tops:
            high = y
        box(cell, METAL3, x - M3_WIDTH // 2, low, x + M3_WIDTH // 2, high)
        spans.append((x, low, high, 410))

    # Tie the rails of each supply to a Metal4 spine, stacking vias where Metal3 is free
    spines = {"VDD": 300, "VSS": pitch - 300}
    for y_rail, net in rails:
        other = spines["VSS" if net == "VDD" else "VDD"]
        if y_rail == y and top_strap:
            x = top_strap
        else:
            x = free_x(spans + [(other, -10**9, 10**9, 510)], y_rail, pitch)
        via1(cell, x, y_rail)
        via2(cell, x, y_rail)
        centred(cell, VIA3, x, y_rail, VIA, VIA)
        if y_rail == y and top_strap:
            centred(cell, METAL2, x, y_rail, M2_WIDTH, 760)
        else:
            centred(cell, METAL2, x, y_rail, 760, M2_WIDTH)
        centred(cell, METAL3, x, y_rail, M3_WIDTH, 760)
        box(cell, METAL4, min(x, spines[net]) - 150, y_rail - 150, max(x, spines[net]) + 150, y_rail + 150)
    for net, x in spines.items():
        ys = [y_rail for y_rail, name in rails if name == net]
        box(cell, METAL4, x - 150, min(ys) - 150, x + 150, max(ys) + 150)
    return y, rails, controls


def free_x(spans, y, pitch):
    """The x nearest the middle where a via pad on Metal3 clears every line."""
    for x in sorted(range(400, pitch - 400, 5), key=lambda x: abs(x - pitch // 2)):
        if all(abs(x - line) >= clear or high < y - 380 - 210 or low > y + 380 + 210
               for line, low, high, clear in spans):
            return x
    raise ValueError(f"no room for a supply via at y = {y}")


def um(value):
    return round(value * 1000)


def draw(layout):
    """The column: the periphery from y = 0, then 16 bitcells with odd rows mirrored."""
    cell = bitcell.draw(layout)
    top = layout.create_cell("pharam_column")
    pitch, height = um(bitcell.WIDTH), um(bitcell.HEIGHT)
    lines = {
        "Q": um(bitcell.WBL_X), "D": 675, "hold_b": 1085, "lat_b": 1495, "LAT": 1905,
        "sense": um(bitcell.WBLB_X), "rbl": um(bitcell.RBL_X), "db": 1085, "WEN_DRV": 1495,
        "wbl": um(bitcell.WBL_X), "wblb": um(bitcell.WBLB_X),
    }

    # Draw the periphery. The first bitcell's own tie and VSS via sit on its top rail.
    base, rails, controls = draw_periphery(top, pitch, lines, ("rbl", "wbl", "wblb"), um(bitcell.VSS_X))

    # Place the bitcells, rows sharing rails
    for row in range(ROWS_OF_CELLS):
        if row % 2:
            placement = db.CplxTrans(1, 0, True, 0, base + (row + 1) * height)
        else:
            placement = db.CplxTrans(1, 0, False, 0, base + row * height)
        top.insert(db.CellInstArray(cell.cell_index(), db.ICplxTrans(placement)))

    # Land the bitline lines on the first cell's Metal2 tracks
    landing = base + 500
    for net in ("rbl", "wbl", "wblb"):
        via2(top, lines[net], landing)
        box(top, METAL3, lines[net] - M3_WIDTH // 2, base - 200, lines[net] + M3_WIDTH // 2, landing + 150)
        label(top, METAL3, net, lines[net], base - 100)

    # Label the ports and the storage nodes
    for row in range(ROWS_OF_CELLS):
        origin, sign = (base + (row + 1) * height, -1) if row % 2 else (base + row * height, 1)
        label(top, METAL1, f"WWL{row}", 100, origin + sign * um(bitcell.WWL_Y))
        label(top, METAL1, f"RWL{row}", 100, origin + sign * um(bitcell.RWL_Y))
        label(top, METAL1, f"q{row}", pitch // 2 - um(bitcell.Q_DX), origin + sign * um(bitcell.PMOS_Y))
        label(top, METAL1, f"qb{row}", pitch // 2 + um(bitcell.Q_DX), origin + sign * um(bitcell.PMOS_Y))
    label(top, METAL1, "VDDA", 100, base + height)
    label(top, METAL1, "VSS", 100, 0)
    label(top, METAL1, "VDD", 100, rails[1][0])
    for net, y in controls.items():
        label(top, METAL2, net, 100, y)
    label(top, METAL3, "D", lines["D"], 100)
    label(top, METAL3, "Q", lines["Q"], 100)
    mark_ports(top, (0, 0, pitch / 1000, (base + ROWS_OF_CELLS * height) / 1000))
    return top


ROWS_OF_CELLS = 16


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    folder.mkdir(parents=True, exist_ok=True)

    # Write the column with its bitcell
    layout = db.Layout()
    layout.dbu = 0.001
    top = draw(layout)
    path = folder / "pharam_column.gds"
    top.write(str(path))
    box_um = top.dbbox()
    print(f"wrote {path}")
    cell = layout.cell(bitcell.NAME)
    cell.write(str(folder / f"{bitcell.NAME}.gds"))
    print(f"wrote {folder / f'{bitcell.NAME}.gds'}")
    print(f"pharam_column: {box_um.width():.3f} x {box_um.height():.3f} um, {box_um.area():.1f} um2")


if __name__ == "__main__":
    main()
