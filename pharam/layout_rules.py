"""Latch-up tie distance and wide-line spacing"""

import argparse
import sys
from pathlib import Path

import numpy as np
import klayout.db as db

from pharam import netlist as spice

# SG13G2 drawing layers
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LU.b, largest distance from N+ outside NWell to a substrate tie
TIE_DISTANCE_UM = 20.0

# Wide-line spacing: name, layers, width above, parallel run above, least space (um)
MIDDLE_METALS = ("Metal2", "Metal3", "Metal4", "Metal5")
WIDE_RULES = [
    ("M1.e", ("Metal1",), 0.30, 1.0, 0.22),
    ("M1.f", ("Metal1",), 10.0, 10.0, 0.60),
    ("Mn.e", MIDDLE_METALS, 0.39, 1.0, 0.24),
    ("Mn.f", MIDDLE_METALS, 10.0, 10.0, 0.60),
    ("TM2.bR", ("TopMetal2",), 5.0, 50.0, 5.00),
]

# Spaces are searched up to this far beyond each rule
SEARCH_UM = 1.0

# Grid of the N+ sampling, and the bound to which the farthest point is refined
SAMPLE_UM = 0.05
REFINE_UM = 0.001


class LayoutError(Exception):
    pass


def load(path, top=None):
    """Top cell of a GDS file and its layout."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable ({error})") from error
    cell = layout.cell(top) if top else layout.top_cell()
    if cell is None:
        raise LayoutError(f"{path}: no cell {top}")
    return layout, cell


def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def boxes(area, what):
    """Rectangles that tile a Manhattan region, in um."""
    result = []
    for polygon in area.each_merged():
        for piece in polygon.decompose_trapezoids():
            if not piece.is_box():
                raise LayoutError(f"{what} is not Manhattan at {piece.bbox()}")
            box = piece.bbox()
            result.append((box.left, box.bottom, box.right, box.top))
    return np.array(result, dtype=float).reshape(-1, 4)


def sample_cells(area_boxes, dbu, step_um=SAMPLE_UM):
    """Cells of at most step_um a side that tile every rectangle, as centres and half sizes in
    database units."""
    step = step_um / dbu
    centres, halves = [], []
    for left, bottom, right, top in area_boxes:
        columns = max(1, int(np.ceil((right - left) / step)))
        rows = max(1, int(np.ceil((top - bottom) / step)))
        half_x, half_y = (right - left) / columns / 2, (top - bottom) / rows / 2
        xs = left + half_x * (2 * np.arange(columns) + 1)
        ys = bottom + half_y * (2 * np.arange(rows) + 1)
        grid_x, grid_y = np.meshgrid(xs, ys)
        centres.append(np.column_stack([grid_x.ravel(), grid_y.ravel()]))
        halves.append(np.tile([half_x, half_y], (grid_x.size, 1)))
    return np.vstack(centres), np.vstack(halves)


def nearest_box_distance(points, tie_boxes, chunk=4096):
    """Distance from each point to the nearest rectangle."""
    distances = np.empty(len(points))
    for start in range(0, len(points), chunk):
        x = points[start:start + chunk, 0:1]
        y = points[start:start + chunk, 1:2]
        dx = np.maximum(np.maximum(tie_boxes[:, 0] - x, x - tie_boxes[:, 2]), 0.0)
        dy = np.maximum(np.maximum(tie_boxes[:, 1] - y, y - tie_boxes[:, 3]), 0.0)
        distances[start:start + chunk] = np.hypot(dx, dy).min(axis=1)
    return distances


def tie_distance(layout, cell):
    """Largest distance from any part of N+ outside NWell to a substrate tie, in um."""
    active = region(layout, cell, "Activ")
    implant = region(layout, cell, "pSD")
    well = region(layout, cell, "NWell")
    gate = region(layout, cell, "GatPoly")
    contact = region(layout, cell, "Cont")

    # split the diffusion outside the well
    outside = active - well
    n_plus = outside - implant
    ties = (outside & implant).interacting(contact).not_interacting(gate)
    if n_plus.is_empty():
        raise LayoutError("no N+ diffusion outside NWell")
    if ties.is_empty():
        raise LayoutError("no substrate tie")

    dbu = layout.dbu
    centres, halves = sample_cells(boxes(n_plus, "N+ diffusion"), dbu)
    distance, where, cells = farthest_point(centres, halves, boxes(ties, "substrate tie"), REFINE_UM / dbu)
    where = where * dbu
    print(f"tie distance: {cells} N+ cells, farthest {distance * dbu:.3f} um"
          f" at ({where[0]:.3f}, {where[1]:.3f})")
    return distance * dbu


def farthest_point(centres, halves, tie_boxes, tolerance):
    """Upper bound of the distance from the cells to the nearest tie, within tolerance of the
    true maximum, with the point that came closest to it."""
    # The distance moves by at most the distance moved, so a cell can lie no farther out than
    # its centre's distance plus its half diagonal. A cell that could still beat the farthest
    # centre found is split in four until the bound is within the tolerance.
    best, where, ceiling, visited = -np.inf, None, -np.inf, 0
    while len(centres):
        visited += len(centres)
        distances = nearest_box_distance(centres, tie_boxes)
        index = int(np.argmax(distances))
        if distances[index] > best:
            best, where = distances[index], centres[index]

        # drop the cells that cannot beat the farthest centre
        bounds = distances + np.hypot(halves[:, 0], halves[:, 1])
        open_cells = bounds > best + tolerance
        if (~open_cells).any():
            ceiling = max(ceiling, bounds[~open_cells].max())

        # split the others in four
        centres, halves = centres[open_cells], halves[open_cells] / 2
        offsets = np.array([[-1, -1], [-1, 1], [1, -1], [1, 1]])
        centres = (centres[:, None, :] + offsets[None, :, :] * halves[:, None, :]).reshape(-1, 2)
        halves = np.repeat(halves, 4, axis=0)
    return ceiling, where, visited


def wide_spaces(layout, cell, rules=WIDE_RULES):
    """Smallest space beside a wide line for every rule that finds one, as (rule, layer, space)."""
    dbu = layout.dbu
    found = []
    for name, layers, width, run, space in rules:
        for layer in layers:
            metal = region(layout, cell, layer)
            half = int(round(width / 2 / dbu))
            wide = metal.sized(-half).sized(half)
            if wide.is_empty():
                continue

            # spaces and notches of the layer, kept where a wide part faces over the run
            # The kit's deck checks the layer against its wide part and so misses a space
            # whose both sides are wide. The space is measured on the layer itself instead.
            reach = int(round((space + SEARCH_UM) / dbu))
            longer = int(round(run / dbu)) + 1
            pairs = metal.space_check(reach, False, db.Metrics.Projection, None, longer, None)
            outline = wide.edges()
            spaces = [pair.distance() * dbu for pair in pairs.each()
                      if max(on_outline(pair.first, outline), on_outline(pair.second, outline)) >= longer]
            smallest = min(spaces) if spaces else space + SEARCH_UM
            found.append((name, layer, space, smallest, bool(spaces)))
    return found


def on_outline(edge, outline):
    """Length of an edge that lies on the outline, in database units."""
    return (db.Edges([edge]) & outline).length()


def wide_space_slack(layout, cell):
    """Smallest space beside a wide line less its rule, over every rule, in um."""
    found = wide_spaces(layout, cell)
    if not found:
        raise LayoutError("no wide line on any rule's layer")
    for name, layer, rule, smallest, measured in found:
        text = f"{smallest:.3f} um" if measured else f"none within {smallest:.3f} um"
        print(f"wide space {name} on {layer}: {text}, rule {rule:.2f} um")
    return min(smallest - rule for _, _, rule, smallest, _ in found)


def subcircuit_ports(path, name):
    """Port names of one subcircuit in a SPICE netlist file."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such netlist")
    try:
        return spice.subcircuit_ports(path.read_text(), name)
    except spice.NetlistError as error:
        raise LayoutError(f"{path}: {error}") from error


def metal_labels(layout, cell):
    """Text strings on the metal layers of the top cell."""
    metals = {LAYERS[name][0] for name in LAYERS if "Metal" in name}
    labels = set()
    for index in layout.layer_indexes():
        if layout.get_info(index).layer in metals:
            labels.update(shape.text.string for shape in cell.shapes(index).each() if shape.is_text())
    return labels


def check_ports(layout, cell, netlist):
    """Every port of the extracted subcircuit is labelled on metal in the layout measured."""
    ports = subcircuit_ports(netlist, cell.name)
    missing = [port for port in ports if port not in metal_labels(layout, cell)]
    if missing:
        raise LayoutError(f"ports of {netlist} without a label in the layout: {' '.join(missing)}")
    print(f"{len(ports)} ports of {netlist} labelled in {cell.name}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("top", nargs="?")
    parser.add_argument("--netlist", help="extracted netlist whose ports the layout must carry")
    args = parser.parse_args(argv)
    try:
        layout, cell = load(args.gds, args.top)
        print(f"reading {args.gds}, cell {cell.name}")
        if args.netlist:
            check_ports(layout, cell, args.netlist)
        distance = tie_distance(layout, cell)
        slack = wide_space_slack(layout, cell)
    except LayoutError as error:
        print(f"layout rules: {error}", file=sys.stderr)
        return 1
    print(f"tie_distance_um = {distance:.3f}")
    print(f"wide_space_slack_um = {slack:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
