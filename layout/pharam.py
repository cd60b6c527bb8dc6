#!/usr/bin/env python3
# pharam macro layout

import argparse
import os
import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import block_png  # noqa: E402
import pharam_bitcell as bitcell  # noqa: E402
import pharam_column as column  # noqa: E402
import pharam_header as header  # noqa: E402
import pharam_lef  # noqa: E402
import pharam_rowdec as rowdec  # noqa: E402

# Layers
from layers import BOUNDARY, LABEL, METAL1, METAL2, METAL3, METAL4, VIA1, VIA2, VIA3, box, centred  # noqa: E402

VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1]
CUTS = [VIA1, VIA2, VIA3, VIA4, TOPVIA1]
TEXT = LABEL | {METAL4: (50, 25), METAL5: (67, 25), TOPMETAL1: (126, 25)}

# Rules in nm
VIA = 190
TOPVIA = 420
PAD = 380
TOPVIA_PAD = 620
WIRE = 200
STRIPE = 1640

# Floorplan in nm, in the column's frame
PITCH = round(bitcell.WIDTH * 1000)
ROW = round(bitcell.HEIGHT * 1000)
COLUMNS = 16
BASE = sum(row.height for row in column.ROWS)
ARRAY_RIGHT = COLUMNS * PITCH
ARRAY_TOP = BASE + column.ROWS_OF_CELLS * ROW
LEFT = rowdec.STRIP_LEFT[0] - rowdec.WELL_PAST_VDD
RIGHT = ARRAY_RIGHT + header.WIDTH
TOP = rowdec.TOP + rowdec.WELL_PAST_END
HEADER_AT = (ARRAY_RIGHT, BASE)

# The control block stays 0.6 um below the columns, because each column's VSS via pad
# reaches 0.38 um below its frame and the block routes Metal3 up to its own edge.
CTRL_GAP = 600

# Column lines: D and Q on Metal3 at the bottom, the control lines on full-width Metal2
D_X = 675
Q_X = round(bitcell.WBL_X * 1000)
CONTROL_X = {"LAT": 47000, "PRE_B": 47480, "WEN_DRV": 47960}
VDD_SPINE_X, VSS_SPINE_X = 300, PITCH - 300

# Q leaves each column on Metal3 and drops to the bottom edge on Metal5
Q_VIA_Y = 900
Q_PAD = (290, 500)

# Power: TopMetal1 stripes (x centre, net), Metal5 bars across the periphery (y, net)
STRIPES = [(-11800, "VDD"), (-8460, "VSS"), (48420, "VSS"), (51700, "VDD")]
BARS = [(12000, "VDD"), (14000, "VSS")]
BAR_WIDTH = 1000
DECODER_VIA_Y = 1200
DECODER_RAIL_BOTTOM = 900
STRAP_STEP = 2000

# Header joints in the macro frame
HEADER_VDD = (51700, BASE + header.VDD_RAIL_Y)
HEADER_VSS = (49000, BASE + header.VSS_RAIL_Y)
PD_X = 53800
PD_PAD_Y = BASE + header.PAD_Y
PD_LOW_Y = 600
VDDA_BOX = (ARRAY_RIGHT + header.VDDA_STRAP[0], BASE + header.STRAP_BOTTOM, RIGHT, ARRAY_TOP)

# Top-edge pins of the control block and the block inputs they feed
DECODER_INPUTS = {"AQ0": "A0", "AQ1": "A1", "AQ2": "A2", "AQ3": "A3", "WCLK": "WCLK", "RCLK": "RCLK"}
BOTTOM_PINS = ["CLK", "CE", "WE"] + [f"A{k}" for k in range(4)] + [f"D{k}" for k in range(COLUMNS)]


def label(cell, layer, text, x, y):
    cell.shapes(cell.layout().layer(*TEXT[layer])).insert(db.Text(text, x, y))


def pin(cell, layer, text, area, at=None):
    """A pin shape with its label, on metal that is already drawn."""
    box(cell, (layer[0], 2), *area)
    x, y = at or ((area[0] + area[2]) // 2, (area[1] + area[3]) // 2)
    label(cell, layer, text, x, y)


def stack(cell, x, y, bottom, top, pads=None):
    """Vias from METALS[bottom] up to METALS[top] at one point, with a pad on every metal between."""
    for level in range(bottom, top):
        size = TOPVIA if CUTS[level] == TOPVIA1 else VIA
        centred(cell, CUTS[level], x, y, size, size)
    for level in range(bottom + 1, top):
        size = (TOPVIA_PAD, TOPVIA_PAD) if METALS[level] == METAL5 and top == 5 else (PAD, PAD)
        centred(cell, METALS[level], x, y, *(pads or {}).get(level, size))


def read_blocks(layout, folder, names):
    """Read each block GDS into one layout. Kit cells that two blocks share are read once."""
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.SkipNewCell
    blocks = {}
    for name in names:
        path = folder / f"{name}.gds"
        if not path.exists():
            raise SystemExit(f"{path} is missing: build the blocks first")
        layout.read(str(path), options)
        blocks[name] = layout.cell(name)
    return blocks


def control_lines(layout, cell):
    """Heights of the column's LAT, PRE_B and WEN_DRV lines, read from its own labels. Each
    must run on Metal2 across the whole column, so one joint feeds all 16 columns."""
    lines = db.Region(cell.begin_shapes_rec(layout.layer(*METAL2))).merged()
    heights = {}
    for shape in cell.shapes(layout.layer(*LABEL[METAL2])).each():
        net = shape.text_string if shape.is_text() else None
        if net in CONTROL_X:
            y = shape.text_pos.y
            found = lines.interacting(db.Region(db.Box(0, y - 1, PITCH, y + 1)))
            if not any(p.bbox().left <= 0 and p.bbox().right >= PITCH for p in found.each()):
                raise SystemExit(f"no full-width {net} line at y = {y / 1000} um in the column")
            heights[net] = y
    missing = sorted(set(CONTROL_X) - set(heights))
    if missing:
        raise SystemExit(f"the column labels no {', '.join(missing)} line")
    return heights


class Ctrl:
    """The placed control block: its outline, pins and supply straps in the macro frame."""

    def __init__(self, layout, cell):
        boundary = cell.bbox_per_layer(layout.layer(*BOUNDARY))
        if boundary.empty():
            raise SystemExit("pharam_ctrl has no boundary on 189/4")
        self.height = boundary.height()
        assert boundary.width() == RIGHT - LEFT, f"pharam_ctrl is {boundary.width() / 1000} um wide"
        self.trans = db.Trans(LEFT - boundary.left, -CTRL_GAP - self.height - boundary.bottom)
        self.box = self.trans * boundary
        self.metal3 = db.Region(cell.begin_shapes_rec(layout.layer(*METAL3))).merged().transformed(self.trans)
        self.metal4 = db.Region(cell.begin_shapes_rec(layout.layer(*METAL4))).merged().transformed(self.trans)
        self.pins = {}
        for index in layout.layer_indexes():
            if layout.get_info(index).datatype != 25:
                continue
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    self.pins[shape.text.string] = self.trans * shape.text.position()

    def bottom_pin(self, name):
        """The Metal3 pin of a macro input at the block's bottom edge."""
        point = self.pins[name]
        bottom = self.box.bottom
        clip = db.Region(db.Box(point.x - WIRE // 2, bottom, point.x + WIRE // 2, bottom + 400))
        found = self.metal3.interacting(db.Region(db.Box(point, point).enlarged(1, 1))) & clip
        assert not found.is_empty(), f"no Metal3 under the control block's pin {name}"
        return found.bbox()

    def strap(self, x):
        """The Metal4 strap under a stripe, as (centre x, bottom, top)."""
        line = db.Region(db.Box(x - 1, self.box.bottom, x + 1, self.box.top))
        found = [piece.bbox() for piece in self.metal4.interacting(line).each()]
        assert found, f"no Metal4 strap of the control block at x = {x / 1000} um"
        strap = max(found, key=lambda b: b.height())
        return strap.center().x, strap.bottom, strap.top


def draw(layout, folder, with_ctrl):
    names = ["pharam_column", "pharam_rowdec", "pharam_header"] + (["pharam_ctrl"] if with_ctrl else [])
    blocks = read_blocks(layout, folder, names)
    controls = control_lines(layout, blocks["pharam_column"])
    top = layout.create_cell("pharam")

    # Place the blocks by abutment
    for k in range(COLUMNS):
        top.insert(db.CellInstArray(blocks["pharam_column"].cell_index(), db.Trans(k * PITCH, 0)))
    top.insert(db.CellInstArray(blocks["pharam_rowdec"].cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(blocks["pharam_header"].cell_index(), db.Trans(*HEADER_AT)))
    ctrl = None
    if with_ctrl:
        ctrl = Ctrl(layout, blocks["pharam_ctrl"])
        top.insert(db.CellInstArray(blocks["pharam_ctrl"].cell_index(), ctrl.trans))
    bottom = ctrl.box.bottom if ctrl else -CTRL_GAP
    edge = -CTRL_GAP

    # Run the array's VDDA rails onto the header's landing spine
    landing_right = ARRAY_RIGHT + header.LANDING[1]
    half = round(bitcell.RAIL_WIDTH * 1000) // 2
    for k in range(1, column.ROWS_OF_CELLS, 2):
        y = BASE + k * ROW
        box(top, METAL1, ARRAY_RIGHT - 100, y - half, landing_right, y + half)

    # Join the decoder inputs and the column data inputs to the control block's top edge
    inputs = {net: (rowdec.TRACK_X[block], 100) for net, block in DECODER_INPUTS.items()}
    inputs |= {f"DQ{k}": (k * PITCH + D_X, -200) for k in range(COLUMNS)}
    for net, (x, reach) in inputs.items():
        box(top, METAL3, x - WIRE // 2, edge, x + WIRE // 2, reach)
        if not ctrl:
            label(top, METAL3, net.lower(), x, edge + 100)

    # Take LAT, PRE_B and WEN_DRV up right of the array onto the columns' Metal2 lines
    for net, y in controls.items():
        x = CONTROL_X[net]
        box(top, METAL3, x - WIRE // 2, edge, x + WIRE // 2, y + 145)
        centred(top, VIA2, x, y, VIA, VIA)
        box(top, METAL2, ARRAY_RIGHT - 100, y - WIRE // 2, x + 145, y + WIRE // 2)
        if not ctrl:
            label(top, METAL3, net.lower(), x, edge + 100)

    # Bring Q down on Metal5 to the bottom edge
    for k in range(COLUMNS):
        x = k * PITCH + Q_X
        stack(top, x, Q_VIA_Y, 2, 4, {3: Q_PAD})
        box(top, METAL5, x - WIRE // 2, bottom, x + WIRE // 2, Q_VIA_Y + 145)
        pin(top, METAL5, f"Q{k}", (x - WIRE // 2, bottom, x + WIRE // 2, bottom + 400))

    # Run PD on Metal5 from the bottom edge to the header's pad
    stack(top, PD_X, PD_PAD_Y, 0, 4)
    box(top, METAL5, PD_X - WIRE // 2, bottom, PD_X + WIRE // 2, PD_PAD_Y + PAD // 2)
    box(top, METAL3, PD_X - WIRE // 2, edge, PD_X + WIRE // 2, PD_LOW_Y + 200)
    stack(top, PD_X, PD_LOW_Y, 2, 4)
    pin(top, METAL5, "PD", (PD_X - WIRE // 2, bottom, PD_X + WIRE // 2, bottom + 400))

    # Draw the supply stripes on TopMetal1, over the whole height
    for x, net in STRIPES:
        area = (x - STRIPE // 2, bottom, x + STRIPE // 2, TOP)
        box(top, TOPMETAL1, *area)
        pin(top, TOPMETAL1, net, area, (x, (bottom + TOP) // 2))
    stripe_x = {net: [x for x, name in STRIPES if name == net] for net in ("VDD", "VSS")}

    # Tie the column spines to Metal5 bars, and the bars to the stripes
    for y, net in BARS:
        xs = stripe_x[net]
        box(top, METAL5, min(xs) - STRIPE // 2, y - BAR_WIDTH // 2, max(xs) + STRIPE // 2, y + BAR_WIDTH // 2)
        for x in xs:
            stack(top, x, y, 4, 5)
        spine = VDD_SPINE_X if net == "VDD" else VSS_SPINE_X
        for k in range(COLUMNS):
            centred(top, VIA4, k * PITCH + spine, y, VIA, VIA)

    # Drop the decoder's strip-0 rails below its cells
    decoder_rails = {"VDD": rowdec.STRIP_LEFT[0], "VSS": rowdec.STRIP_RIGHT[0]}
    for x in decoder_rails.values():
        box(top, METAL1, x - rowdec.RAIL // 2, DECODER_RAIL_BOTTOM, x + rowdec.RAIL // 2, rowdec.BASE)

    # Stack vias from the decoder's and the header's rails, then jog on Metal5 to a stripe
    joints = [((x, DECODER_VIA_Y), net) for net, x in decoder_rails.items()]
    joints += [(HEADER_VDD, "VDD"), (HEADER_VSS, "VSS")]
    for (x, y), net in joints:
        stack(top, x, y, 0, 4)
        stripe = min(stripe_x[net], key=lambda centre: abs(centre - x))
        left, right = sorted((x, stripe))
        box(top, METAL5, left - TOPVIA_PAD // 2, y - TOPVIA_PAD // 2,
            right + TOPVIA_PAD // 2, y + TOPVIA_PAD // 2)
        stack(top, stripe, y, 4, 5)

    # Cover the header's VDDA strap with the Metal4 pin
    box(top, METAL4, *VDDA_BOX)
    for x in range(VDDA_BOX[0] + 400, VDDA_BOX[2] - 300, 1000):
        for y in range(VDDA_BOX[1] + 300, VDDA_BOX[3] - 300, 1000):
            centred(top, VIA3, x, y, VIA, VIA)
    pin(top, METAL4, "VDDA", VDDA_BOX)

    # Join the control block's straps and pins
    if ctrl:
        for x, net in STRIPES:
            centre, low, high = ctrl.strap(x)
            for y in range(low + 600, high - 600 + 1, STRAP_STEP):
                centred(top, TOPVIA1, centre, y, TOPVIA, TOPVIA)
                centred(top, METAL5, centre, y, 820, 820)
                for dx in (-205, 205):
                    for dy in (-205, 205):
                        centred(top, VIA4, centre + dx, y + dy, VIA, VIA)
        for name in BOTTOM_PINS:
            found = ctrl.bottom_pin(name)
            pin(top, METAL3, name, (found.left, found.bottom, found.right, found.top))

    # Draw the outline
    box(top, BOUNDARY, LEFT, bottom, RIGHT, TOP)
    return top, ctrl


def picture(layout, top, ctrl, path):
    """A small picture with the blocks named on it."""
    import klayout.lay as lay

    # Write the block names in polygons on a layer of their own
    names = layout.layer(250, 0)
    places = [("pharam_rowdec", LEFT // 2, ARRAY_TOP // 2, True),
              ("16 x pharam_column", ARRAY_RIGHT // 2, ARRAY_TOP // 2, False),
              ("pharam_header", ARRAY_RIGHT + header.WIDTH // 2, (BASE + ARRAY_TOP) // 2, True)]
    if ctrl:
        places.append(("pharam_ctrl", (LEFT + RIGHT) // 2, ctrl.box.center().y, False))
    font = db.TextGenerator.default_generator()
    for text, x, y, turned in places:
        region = font.text(text, layout.dbu, 3.0)
        region.transform(db.Trans(db.Trans.R90 if turned else db.Trans.R0, 0, 0))
        middle = region.bbox().center()
        top.shapes(names).insert(region.moved(x - middle.x, y - middle.y))

    # Draw with the kit's colours, pin and label layers hidden
    view = block_png.kit_view(layout, top)
    for node in view.each_layer():
        if node.source_datatype in (2, 25):
            node.visible = False
    node = lay.LayerProperties()
    node.source_layer, node.source_datatype = 250, 0
    node.fill_color = node.frame_color = 0x000000
    node.dither_pattern = 0
    view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(path), 440, 780)
    top.shapes(names).clear()
    print(f"wrote {path}, {os.path.getsize(path) // 1024} kB")


def main():
    parser = argparse.ArgumentParser(description="Assemble the pharam macro from its block GDS files")
    parser.add_argument("folder", nargs="?", default="build/layout")
    parser.add_argument("--without-ctrl", action="store_true", help="leave the control block out")
    parser.add_argument("--png", help="also draw the macro into this picture")
    args = parser.parse_args()
    folder = pathlib.Path(args.folder)

    # Place and join the blocks
    layout = db.Layout()
    layout.dbu = 0.001
    top, ctrl = draw(layout, folder, not args.without_ctrl)
    path = folder / "pharam.gds"
    top.write(str(path))
    print(f"wrote {path}")

    # Report the outline and the blocks
    outline = top.bbox_per_layer(layout.layer(*BOUNDARY))
    print(f"pharam: {outline.width() / 1000:.3f} x {outline.height() / 1000:.3f} um, "
          f"{outline.width() * outline.height() / 1e6:.1f} um2")
    blocks = [("pharam_column", COLUMNS, PITCH * ARRAY_TOP), ("pharam_rowdec", 1, -LEFT * TOP),
              ("pharam_header", 1, header.WIDTH * header.HEIGHT)]
    if ctrl:
        blocks.append(("pharam_ctrl", 1, ctrl.box.width() * ctrl.box.height()))
    for name, count, area in blocks:
        print(f"  {name}: {count} x {area / 1e6:.1f} um2")

    # Write the abstract and the picture
    if ctrl:
        pharam_lef.write(path, "pharam", folder / "pharam.lef")
    else:
        print("no LEF without the control block's pins")
    if args.png:
        picture(layout, top, ctrl, pathlib.Path(args.png))


if __name__ == "__main__":
    main()
