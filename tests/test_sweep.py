"""Access sweep table tests"""

import pytest

from pharam import sweep


def make_run(folder, name, lines):
    spec = folder / name / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(l + "\n" for l in lines))


def test_collect_reads_corner_temperature_supply_and_access(tmp_path):
    make_run(tmp_path, "ss_-40_0.95", ["read_access,ss temp=-40.0 vdd=0.95,4.6029,ns,schematic",
                                        "read_access_typical,ss temp=-40.0 vdd=0.95,4.6029,ns,schematic"])
    make_run(tmp_path, "tt_27_1.2", ["read_access,tt temp=27 vdd=1.2,1.652,ns,schematic"])
    records = sweep.collect(tmp_path)
    assert [(r["corner"], r["temp_c"], r["supply_v"], r["access_ns"]) for r in records] == [
        ("ss", -40.0, 0.95, 4.6029), ("tt", 27.0, 1.2, 1.652)]


def test_run_without_access_row_fails(tmp_path):
    make_run(tmp_path, "tt_27_1.2", ["read_errors,tt temp=27 vdd=1.2,0,,schematic"])
    with pytest.raises(ValueError):
        sweep.collect(tmp_path)


def test_folder_with_a_garbled_name_fails(tmp_path):
    make_run(tmp_path, "tt-hot", ["read_access,tt,1.6,ns,schematic"])
    with pytest.raises(ValueError):
        sweep.collect(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        sweep.collect(tmp_path)
