"""Tie distance and wide-line spacing"""

import klayout.db as db
import pytest

from pharam import layout_rules
from pharam.layout_rules import LAYERS, LayoutError


def make_layout(shapes, tmp_path, name="case.gds", labels=()):
    """GDS of one cell with rectangles given as (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, *box in shapes:
        index = layout.layer(*LAYERS[layer])
        cell.shapes(index).insert(db.DBox(*box))
    text = layout.layer(8, 25)
    for label in labels:
        cell.shapes(text).insert(db.DText(label, 0.1, 0.1))
    path = tmp_path / name
    layout.write(str(path))
    return path


def tie(x, y, size=1.0):
    """Substrate tie: P+ diffusion with a contact."""
    return [("Activ", x, y, x + size, y + size), ("pSD", x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2),
            ("Cont", x + 0.4, y + 0.4, x + 0.56, y + 0.56)]


def n_plus(x, y, width=1.0, height=1.0):
    return [("Activ", x, y, x + width, y + height)]


def distance(path):
    return layout_rules.tie_distance(*layout_rules.load(path))


def slack(path):
    return layout_rules.wide_space_slack(*layout_rules.load(path))


# tie distance

@pytest.mark.parametrize("gap", [19.9, 20.1])
def test_tie_distance_either_side_of_the_rule(tmp_path, gap):
    # N+ from x = 1 + gap - 1 to 1 + gap: its far edge is gap + 1 - 1 from the tie's edge
    path = make_layout(tie(0, 0) + n_plus(1.0 + gap - 1.0, 0.0), tmp_path)
    assert distance(path) == pytest.approx(gap, abs=0.01)


def test_tie_distance_corner_is_diagonal(tmp_path):
    path = make_layout(tie(0, 0) + n_plus(4.0, 3.0, 2.0, 1.0), tmp_path)
    # farthest corner (6, 4) from the tie corner (1, 1)
    assert distance(path) == pytest.approx((5.0 ** 2 + 3.0 ** 2) ** 0.5, abs=0.01)


@pytest.mark.parametrize("order", [(5.0, 12.0), (12.0, 5.0)])
def test_tie_distance_takes_the_farther_area(tmp_path, order):
    shapes = tie(0, 0)
    for offset, gap in zip((0.0, 30.0), order):
        shapes += tie(0, offset) + n_plus(1.0 + gap - 1.0, offset)
    path = make_layout(shapes, tmp_path)
    assert distance(path) == pytest.approx(12.0, abs=0.01)


@pytest.mark.parametrize("order", [(3.0, 9.0), (9.0, 3.0)])
def test_tie_distance_takes_the_nearer_tie(tmp_path, order):
    left, right = order
    shapes = n_plus(0.0, 0.0) + tie(-left - 1.0, 0.0) + tie(1.0 + right, 0.0)
    path = make_layout(shapes, tmp_path)
    # the N+ edge away from the nearer tie sets the distance
    assert distance(path) == pytest.approx(min(left, right) + 1.0, abs=0.01)


def test_area_in_well_needs_no_tie(tmp_path):
    shapes = tie(0, 0) + n_plus(3.0, 0.0) + n_plus(40.0, 0.0) + [("NWell", 39.0, -1.0, 42.0, 2.0)]
    path = make_layout(shapes, tmp_path)
    assert distance(path) == pytest.approx(3.0, abs=0.01)


def test_tie_without_contact_is_no_tie(tmp_path):
    shapes = tie(0, 0) + n_plus(5.0, 0.0)
    shapes += [("Activ", 30.0, 0.0, 31.0, 1.0), ("pSD", 29.8, -0.2, 31.2, 1.2)]
    path = make_layout(shapes + n_plus(33.0, 0.0), tmp_path)
    assert distance(path) == pytest.approx(34.0 - 1.0, abs=0.01)


@pytest.mark.parametrize("far", [20.015, 19.985, 7.333])
def test_tie_distance_is_never_below_the_farthest_point(tmp_path, far):
    # N+ bar between two ties, farthest from both at its middle, off the sampling grid
    shapes = tie(-1.0, 0.0) + n_plus(0.5, 0.0, 2 * far - 1.0) + tie(2 * far, 0.0)
    path = make_layout(shapes, tmp_path)
    found = distance(path)
    assert far <= found <= far + layout_rules.REFINE_UM + 1e-9


def test_no_tie_fails(tmp_path):
    path = make_layout(n_plus(0.0, 0.0), tmp_path)
    with pytest.raises(LayoutError, match="no substrate tie"):
        distance(path)


def test_no_n_plus_fails(tmp_path):
    path = make_layout(tie(0, 0), tmp_path)
    with pytest.raises(LayoutError, match="no N\\+"):
        distance(path)


# wide-line spacing

def line_pair(layer, width, space, run, neighbour_width=0.2):
    """A wide line and a narrow neighbour beside it over a parallel run."""
    return [(layer, 0.0, 0.0, width, run + 2.0),
            (layer, width + space, 1.0, width + space + neighbour_width, 1.0 + run)]


@pytest.mark.parametrize("layer, width, rule", [("Metal1", 0.31, 0.22), ("Metal3", 0.40, 0.24)])
@pytest.mark.parametrize("offset", [-0.01, 0.01])
def test_wide_space_either_side_of_the_rule(tmp_path, layer, width, rule, offset):
    path = make_layout(line_pair(layer, width, rule + offset, 2.0), tmp_path)
    assert slack(path) == pytest.approx(offset, abs=1e-6)


def wide_pair(layer, width, space, run):
    """Two wide lines side by side over a parallel run."""
    return [(layer, 0.0, 0.0, width, run + 2.0),
            (layer, width + space, 1.0, 2 * width + space, 1.0 + run)]


def notch(layer, arm, space, depth):
    """A U of one polygon, its arms wide and the notch between them."""
    right = 2 * arm + space
    return [(layer, 0.0, 0.0, right, arm), (layer, 0.0, 0.0, arm, arm + depth),
            (layer, arm + space, 0.0, right, arm + depth)]


@pytest.mark.parametrize("layer, rule", [("Metal1", 0.22), ("Metal4", 0.24)])
@pytest.mark.parametrize("offset", [-0.01, 0.01])
@pytest.mark.parametrize("shape", [wide_pair, notch])
def test_both_sides_wide_either_side_of_the_rule(tmp_path, layer, rule, offset, shape):
    path = make_layout(shape(layer, 0.5, rule + offset, 1.01), tmp_path)
    assert slack(path) == pytest.approx(offset, abs=1e-6)


@pytest.mark.parametrize("shape", [wide_pair, notch])
def test_both_sides_wide_at_the_kit_blind_spot(tmp_path, shape):
    path = make_layout(shape("Metal1", 0.5, 0.20, 1.01), tmp_path)
    assert slack(path) == pytest.approx(-0.02, abs=1e-6)


@pytest.mark.parametrize("shape", [wide_pair, notch])
def test_both_sides_wide_short_run_is_not_counted(tmp_path, shape):
    path = make_layout(shape("Metal2", 0.5, 0.20, 1.0), tmp_path)
    assert slack(path) == pytest.approx(layout_rules.SEARCH_UM, abs=1e-6)


def test_narrow_notch_in_a_wide_line_is_not_counted(tmp_path):
    # the arms are narrow, only the base of the U is wide, and it runs across the notch
    path = make_layout(notch("Metal1", 0.2, 0.20, 2.0) + [("Metal1", 0.0, -0.5, 0.6, 0.0)], tmp_path)
    assert slack(path) == pytest.approx(layout_rules.SEARCH_UM, abs=1e-6)


def test_line_at_the_width_is_not_wide(tmp_path):
    shapes = line_pair("Metal1", 0.30, 0.18, 2.0) + line_pair("Metal1", 0.31, 0.25, 2.0)
    shapes = shapes[:2] + [(layer, x1 + 10.0, y1, x2 + 10.0, y2) for layer, x1, y1, x2, y2 in shapes[2:]]
    path = make_layout(shapes, tmp_path)
    assert slack(path) == pytest.approx(0.25 - 0.22, abs=1e-6)


def test_short_run_is_not_counted(tmp_path):
    shapes = line_pair("Metal2", 0.5, 0.20, 0.9) + [("Metal2", 10.0, 0.0, 10.5, 5.0), ("Metal2", 10.8, 0.0, 11.0, 5.0)]
    path = make_layout(shapes, tmp_path)
    assert slack(path) == pytest.approx(0.30 - 0.24, abs=1e-6)


def test_very_wide_line_needs_more(tmp_path):
    path = make_layout(line_pair("Metal2", 10.5, 0.59, 11.0), tmp_path)
    assert slack(path) == pytest.approx(0.59 - 0.60, abs=1e-6)


@pytest.mark.parametrize("offset", [-0.1, 0.1])
def test_top_metal_rule(tmp_path, offset):
    path = make_layout(line_pair("TopMetal2", 5.5, 5.0 + offset, 51.0, neighbour_width=2.0), tmp_path)
    assert slack(path) == pytest.approx(offset, abs=1e-6)


@pytest.mark.parametrize("spaces", [(0.23, 0.30), (0.30, 0.23)])
def test_wide_space_takes_the_smaller(tmp_path, spaces):
    shapes = [("Metal4", 0.0, 0.0, 0.5, 5.0)]
    shapes += [("Metal4", -spaces[0] - 0.2, 1.0, -spaces[0], 4.0), ("Metal4", 0.5 + spaces[1], 1.0, 0.7 + spaces[1], 4.0)]
    path = make_layout(shapes, tmp_path)
    assert slack(path) == pytest.approx(0.23 - 0.24, abs=1e-6)


def test_lone_wide_line_reports_the_search_floor(tmp_path):
    path = make_layout([("Metal1", 0.0, 0.0, 1.0, 5.0)], tmp_path)
    assert slack(path) == pytest.approx(layout_rules.SEARCH_UM, abs=1e-6)


def test_no_wide_line_fails(tmp_path):
    path = make_layout([("Metal1", 0.0, 0.0, 0.2, 5.0), ("Metal1", 0.5, 0.0, 0.7, 5.0)], tmp_path)
    with pytest.raises(LayoutError, match="no wide line"):
        slack(path)


# files

def test_missing_file_fails(tmp_path, capsys):
    assert layout_rules.main([str(tmp_path / "absent.gds")]) == 1
    assert "no such layout" in capsys.readouterr().err


def test_missing_cell_fails(tmp_path):
    path = make_layout(tie(0, 0) + n_plus(3.0, 0.0), tmp_path)
    assert layout_rules.main([str(path), "nocell"]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout\n" * 10)
    with pytest.raises(LayoutError, match="unreadable"):
        layout_rules.load(path)


def test_main_prints_both_figures(tmp_path, capsys):
    shapes = tie(0, 0) + n_plus(3.0, 0.0) + line_pair("Metal1", 0.4, 0.3, 2.0)
    path = make_layout(shapes, tmp_path)
    assert layout_rules.main([str(path), "case"]) == 0
    out = capsys.readouterr().out
    assert "tie_distance_um = 3.000" in out
    assert "wide_space_slack_um = 0.080" in out


# ports of the extracted netlist

NETLIST = """* case, extracted
.subckt other A B
.ends
.subckt case VDD VSS
+ D Q
X0 D Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
"""


def test_netlist_ports_labelled(tmp_path, capsys):
    shapes = tie(0, 0) + n_plus(3.0, 0.0) + line_pair("Metal1", 0.4, 0.3, 2.0)
    path = make_layout(shapes, tmp_path, labels=("VDD", "VSS", "D", "Q"))
    netlist = tmp_path / "case.spice"
    netlist.write_text(NETLIST)
    assert layout_rules.main([str(path), "case", "--netlist", str(netlist)]) == 0
    assert "4 ports" in capsys.readouterr().out


def test_unlabelled_port_fails(tmp_path, capsys):
    path = make_layout(tie(0, 0) + n_plus(3.0, 0.0), tmp_path, labels=("VDD", "VSS", "D"))
    netlist = tmp_path / "case.spice"
    netlist.write_text(NETLIST)
    assert layout_rules.main([str(path), "case", "--netlist", str(netlist)]) == 1
    assert "without a label in the layout: Q" in capsys.readouterr().err


def test_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "case.spice"
    netlist.write_text(NETLIST.replace("case", "renamed"))
    with pytest.raises(LayoutError, match="no subcircuit case"):
        layout_rules.subcircuit_ports(netlist, "case")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(LayoutError, match="no such netlist"):
        layout_rules.subcircuit_ports(tmp_path / "absent.spice", "case")
