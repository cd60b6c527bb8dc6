"""Datasheet table tests"""

import pytest

from pharam import datasheet


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


def test_worst_under_a_max_is_the_largest_in_both_orders():
    row = {"max": 5.0}
    assert datasheet.worst(row, [("a", 2.8), ("b", 1.6)]) == ("a", 2.8)
    assert datasheet.worst(row, [("b", 1.6), ("a", 2.8)]) == ("a", 2.8)


def test_worst_over_a_min_is_the_smallest_in_both_orders():
    row = {"min": 100.0}
    assert datasheet.worst(row, [("a", 346.0), ("b", 275.0)]) == ("b", 275.0)
    assert datasheet.worst(row, [("b", 275.0), ("a", 346.0)]) == ("b", 275.0)


def test_margin_table_places_mean_and_sigma_by_corner(tmp_path):
    values = datasheet.read_values([write_values(tmp_path / "v.csv", [
        'hold_snm_mean,"ss temp=-40 vdd=1.08 vdda=1.08, mean of 50 samples",389.7,mV,schematic',
        'hold_snm_sigma,"ss temp=-40 vdd=1.08 vdda=1.08, sigma of 50 samples",10.8,mV,schematic',
        'retention_mean,"ff temp=125, mean of 50 samples",204.6,mV,schematic',
    ])])
    table = datasheet.margin_table(values)
    ss = table.split("* - ss")[1].split("* - ")[0]
    assert "389.7" in ss and "10.8" in ss and "204.6" not in ss
    assert "204.6" in table.split("* - ff")[1]


def test_results_table_gives_the_worst_figure_with_its_unit(tmp_path):
    rows = {"read_access": {"figure": "access.access_ns", "max": 5.0, "unit": "ns"}}
    values = datasheet.read_values([write_values(tmp_path / "v.csv", [
        "read_access,tt temp=-40,1.652,ns,schematic",
        "read_access,ss temp=-40,2.832,ns,schematic",
    ])])
    table = datasheet.results_table(rows, values)
    assert "2.832 ns" in table and "ss temp=-40" in table and "extracted column" in table


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "v.csv"
    path.write_text("not,a,table\n1,2,3\n")
    with pytest.raises(ValueError):
        datasheet.read_values([path])


def test_empty_values_fail(tmp_path):
    with pytest.raises(ValueError):
        datasheet.read_values([write_values(tmp_path / "v.csv", [])])


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        datasheet.read_values([tmp_path / "missing.csv"])


def test_margin_table_lists_corners_typical_first(tmp_path):
    values = datasheet.read_values([write_values(tmp_path / "v.csv", [
        'hold_snm_mean,"ff temp=-40 vdd=1.08, mean of 50 samples",440.9,mV,schematic',
        'hold_snm_mean,"tt temp=-40 vdd=1.08, mean of 50 samples",466.0,mV,schematic',
        'hold_snm_mean,"ss temp=-40 vdd=1.08, mean of 50 samples",450.0,mV,schematic',
    ])])
    table = datasheet.margin_table(values)
    assert table.index("* - tt") < table.index("* - ss") < table.index("* - ff")
