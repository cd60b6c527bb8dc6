"""Read access and bit-fail model"""

import math
from pathlib import Path

import numpy as np
import pytest

from pharam import model, retention
from pharam.waveform import WaveformError

CASES = Path(__file__).parent / "cases"
VDD = 1.08


def figures_of(path):
    """The 'name = number' lines of a recorded model run."""
    figures = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures


def model_access_of(figures, t_decoder_ns):
    c_bl = figures["c_bl_ff"] * 1e-15
    dv = figures["dv_mv"] * 1e-3
    i_read = figures["i_read_ua"] * 1e-6
    return model.model_access(t_decoder_ns * 1e-9, c_bl, dv, i_read, figures["t_sense_ns"] * 1e-9)


# Access equations

def test_bitline_time_is_charge_over_current():
    assert model.bitline_time(30e-15, 0.45, 30e-6) == pytest.approx(0.45e-9)
    assert model.bitline_time(60e-15, 0.45, 30e-6) == pytest.approx(0.9e-9)
    assert model.bitline_time(30e-15, 0.45, 60e-6) == pytest.approx(0.225e-9)


def test_access_adds_the_three_terms():
    access = model.model_access(1.3e-9, 30e-15, 0.45, 30e-6, 0.8e-9)
    assert access == pytest.approx(2.55e-9)


def test_access_error_is_a_share_of_the_transistors():
    assert model.access_error_pct(2.2e-9, 2.0e-9) == pytest.approx(10.0)
    assert model.access_error_pct(1.8e-9, 2.0e-9) == pytest.approx(10.0)
    assert model.access_error_pct(2.0e-9, 2.2e-9) == pytest.approx(100 * 0.2 / 2.2)


def test_recorded_run_gives_its_own_model_access():
    figures = figures_of(CASES / "model_tt_1v08_m40.txt")
    predicted = model_access_of(figures, figures["t_decoder_ns"])
    assert 1e9 * predicted == pytest.approx(figures["access_model_ns"], rel=1e-4)
    error = model.access_error_pct(predicted, figures["access_ns"] * 1e-9)
    assert error == pytest.approx(figures["access_error_pct"], rel=1e-3)


def test_rowdec_alone_misses_the_clock_path():
    # The rowdec bench times RCLK to RWL, which leaves out the clock buffer, the input
    # flip-flops and the delay chain.
    figures = figures_of(CASES / "model_tt_1v08_m40.txt")
    rowdec = figures_of(CASES / "rowdec_tt_1v08_m40.txt")
    whole = model_access_of(figures, figures["t_decoder_ns"])
    alone = model_access_of(figures, rowdec["rowdec_rclk_rwl_rise_ns"])
    transistors = figures["access_ns"] * 1e-9
    print(f"model access {whole * 1e9:.3f} ns, with the rowdec alone {alone * 1e9:.3f} ns, "
          f"transistors {transistors * 1e9:.3f} ns")
    assert 100 * (whole - alone) / transistors > 15
    assert model.access_error_pct(alone, transistors) > 15
    assert model.access_error_pct(whole, transistors) < 15


# Fail probability equations

def test_four_sigma_side():
    margin = model.Margin("hold_snm", "q1", mean=0.4, sigma=0.1, bound=0.0)
    assert margin.fail_probability() == pytest.approx(3.167e-5, rel=1e-3)


def test_side_that_fails_above_its_bound():
    margin = model.Margin("retention", "q1", mean=0.3, sigma=0.1, bound=0.7, fails_above=True)
    assert margin.fail_probability() == pytest.approx(3.167e-5, rel=1e-3)
    wrong_way = model.Margin("retention", "q1", mean=0.3, sigma=0.1, bound=0.7)
    assert wrong_way.fail_probability() > 0.99


def test_margin_at_its_bound_fails_half_the_time():
    assert model.Margin("write_flip", "q0", 0.1, 0.05, 0.1).fail_probability() == pytest.approx(0.5)


def test_zero_sigma_fails():
    with pytest.raises(model.ModelError):
        model.Margin("hold_snm", "q1", 0.4, 0.0, 0.0).fail_probability()


def test_both_sides_count_in_either_order():
    weak = model.Margin("write_flip", "q1", mean=0.3, sigma=0.1, bound=0.0)     # 3 sigma
    strong = model.Margin("write_flip", "q0", mean=0.4, sigma=0.1, bound=0.0)   # 4 sigma
    expected = 1 - (1 - model.normal_tail(3)) * (1 - model.normal_tail(4))
    for sides in ([weak, strong], [strong, weak]):
        p_bit = model.bit_fail_probability(sides)
        print(f"sides {[margin.side for margin in sides]}: p_bit {p_bit:.4e}")
        assert p_bit == pytest.approx(expected, rel=1e-9)
        assert p_bit > weak.fail_probability()


def test_array_of_256_bits():
    assert model.array_fail_probability(1e-4) == pytest.approx(1 - (1 - 1e-4) ** 256, rel=1e-9)
    assert model.array_fail_probability(1e-4) == pytest.approx(0.025276, rel=1e-4)
    assert model.array_fail_probability(1e-20) == pytest.approx(256e-20, rel=1e-9)
    assert model.array_fail_probability(1.0) == 1.0


def test_statistics_take_the_sample_sigma():
    mean, sigma = model.statistics([0.1, 0.2, 0.3])
    assert mean == pytest.approx(0.2)
    assert sigma == pytest.approx(0.1)
    with pytest.raises(model.ModelError):
        model.statistics([0.1])
    with pytest.raises(model.ModelError):
        model.statistics([0.1, float("nan")])


# Waveform measures

def test_crossing_tells_rise_from_fall():
    time = np.linspace(0, 4e-9, 401)
    pulse = np.interp(time, [0, 1e-9, 2e-9, 3e-9, 4e-9], [0, 0, 1.0, 1.0, 0])
    assert model.crossing(time, pulse, 0.5, True) == pytest.approx(1.5e-9)
    assert model.crossing(time, pulse, 0.5, False) == pytest.approx(3.5e-9)
    assert model.crossing(time, pulse, 0.25, True) == pytest.approx(1.25e-9)
    with pytest.raises(WaveformError):
        model.crossing(time, pulse, 0.5, True, after=2e-9)


def test_trip_of_a_linear_inverter():
    rbl = np.linspace(0, VDD, 433)
    sense = np.clip(0.7 - 8 * (rbl - 0.7), 0, VDD)
    assert model.trip_voltage(rbl, sense) == pytest.approx(0.7, abs=1e-6)
    with pytest.raises(WaveformError):
        model.trip_voltage(rbl, np.full_like(rbl, VDD))


def test_charge_average_of_a_linear_capacitance():
    biases = np.linspace(0.6, 1.2, 5)
    linear = 20e-15 + (biases - 0.6) * 10e-15 / 0.6
    assert model.charge_average(biases, linear) == pytest.approx(25e-15)
    assert model.charge_average(biases, np.full(5, 30e-15)) == pytest.approx(30e-15)
    with pytest.raises(model.ModelError):
        model.charge_average(biases, np.full(5, -30e-15))
    with pytest.raises(model.ModelError):
        model.charge_average(biases[::-1], np.full(5, 30e-15))


def read_table_of(columns):
    return {name.lower(): np.asarray(values, dtype=float) for name, values in columns.items()}


def test_sense_delay_from_the_trip_to_q():
    time = np.linspace(0, 4e-9, 4001)
    wordline = np.interp(time, [0, 1e-9, 1.1e-9, 4e-9], [0, 0, VDD, VDD])
    rbl = np.interp(time, [0, 1.1e-9, 2.18e-9, 4e-9], [VDD, VDD, 0, 0])
    q = np.interp(time, [0, 1.8e-9, 2.0e-9, 4e-9], [0, 0, VDD, VDD])
    table = read_table_of({"time": time, f"v(rwl{model.READ_ROW})": wordline,
                           "v(xcol.rbl)": rbl, "v(q)": q})
    t_sense, t_fall = model.sense_delay(table, 0.6, VDD)
    trip = 1.1e-9 + (VDD - 0.6) / VDD * 1.08e-9
    assert t_sense == pytest.approx(1.9e-9 - trip, abs=1e-12)
    assert t_fall == pytest.approx(trip - 1.05e-9, abs=1e-12)


def test_sense_delay_fails_when_q_starts_high():
    time = np.linspace(0, 4e-9, 401)
    wordline = np.interp(time, [0, 1e-9, 1.1e-9], [0, 0, VDD])
    table = read_table_of({"time": time, f"v(rwl{model.READ_ROW})": wordline,
                           "v(xcol.rbl)": np.interp(time, [0, 1.2e-9, 2e-9], [VDD, VDD, 0]),
                           "v(q)": np.full(401, VDD)})
    with pytest.raises(WaveformError):
        model.sense_delay(table, 0.6, VDD)


def test_decoder_delay_after_the_timed_edge():
    time = np.linspace(0, 25e-9, 2501)
    clock = np.interp(time, [0, 10e-9, 10.1e-9, 15e-9, 15.1e-9, 20e-9, 20.1e-9, 25e-9],
                      [0, 0, VDD, VDD, 0, 0, VDD, VDD])
    wordline = np.interp(time, [0, 21.3e-9, 21.4e-9, 25e-9], [0, 0, VDD, VDD])
    table = read_table_of({"time": time, "v(clk)": clock, f"v(rwl{model.READ_ROW})": wordline})
    assert model.decoder_delay(table, VDD, 19e-9) == pytest.approx(1.3e-9, abs=1e-12)


# Retention search

def test_closing_extends_the_two_open_trials():
    closing = model.closing_voltage([(0.125, 0.05), (0.1, 0.03)], 0.09)
    assert closing == pytest.approx(0.1 - 0.03 / 0.8)


def test_closing_with_one_open_trial_is_the_closed_one():
    assert model.closing_voltage([(1.08, 0.4), (1.08, 0.4)], 0.56) == pytest.approx(0.56)


def test_closing_fails_when_the_upper_trial_is_closed():
    with pytest.raises(WaveformError):
        model.closing_voltage([(0.125, 0.01), (0.1, 0.03)], 0.09)


def test_bent_sweep_is_not_read():
    forced = np.linspace(0, 0.07, 201)
    supply = np.full(201, 0.07)
    falling = {"v(q)": forced, "v(qb)": 0.07 - forced, "v(vdda)": supply}
    mirror = {"v(q)": 0.07 - forced, "v(qb)": forced, "v(vdda)": supply}
    assert model.readable_lobes(falling, mirror, "cell") is not None
    bent = dict(mirror, **{"v(q)": 0.058 + 0.006 * forced / 0.07})
    assert model.readable_lobes(falling, bent, "cell") is None


def test_retention_closing_level_is_the_benchs():
    assert retention.CLOSING == pytest.approx(0.02)
    assert model.RETENTION_FLOOR / 2 < retention.CLOSING


# Netlist reading

COLUMN = """* column
.subckt col RWL0 RBL VDD VSS
X1 rbl RWL0 rs VSS sg13_lv_nmos ad=0.17p pd=1.68u as=45f ps=0.68u w=0.5u l=0.13u
X2 rbl sense VDD VDD sg13_lv_pmos w=0.15u l=2u
X3 VDD RWL0 n1 VDD sg13_lv_pmos w=0.26u l=0.13u
Xsub RWL0 RBL VDD VSS other
C1 RWL0 VSS 1.5e-16
C2 RBL RWL0
+ 0.25f
C3 RBL VSS 2f
.ends col
"""


def test_pin_load_sums_capacitors_and_gates():
    body = model.subcircuit(COLUMN, "col")
    load = model.pin_load(body, "rwl0")
    assert load.capacitance == pytest.approx(0.4e-15)
    assert load.nmos_area == pytest.approx(0.5e-6 * 0.13e-6)
    assert load.pmos_area == pytest.approx(0.26e-6 * 0.13e-6)
    assert model.pin_load(body, "sense").pmos_area == pytest.approx(0.15e-6 * 2e-6)


def test_lumped_load_scales_with_the_columns():
    load = model.PinLoad(capacitance=1e-15, nmos_area=0.5e-6 * 0.13e-6)
    lines = model.load_lines("rwl", "rwl14", load, 16, extra=0.75e-15)
    assert lines[0] == "Crwl rwl14 0 1.675e-14"
    assert "w=8e-06 " in lines[1]


def test_missing_subcircuit_fails():
    with pytest.raises(model.ModelError):
        model.subcircuit(COLUMN, "pharam_column")
    with pytest.raises(model.ModelError):
        model.subcircuit(COLUMN.replace(".ends col", ""), "col")


def test_spice_numbers():
    assert model.spice_number("0.75f") == pytest.approx(0.75e-15)
    assert model.spice_number("1.05e-18") == pytest.approx(1.05e-18)
    assert model.spice_number("130.00n") == pytest.approx(130e-9)
    assert model.spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(model.ModelError):
        model.spice_number("1.2.3")


HEADER = """* tt temp=-40 vdd=1.08 vdda=1.08
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.option seed=1 method=gear reltol=1e-3 klu
"""


def test_mismatch_header_switches_the_lv_section_only():
    text = model.mismatch_header(HEADER, 7)
    assert "cornerMOSlv.lib mos_tt_mismatch\n" in text
    assert "cornerMOShv.lib mos_tt\n" in text
    assert "seed=7 method=gear" in text


def test_header_without_lv_models_fails():
    with pytest.raises(model.ModelError):
        model.mismatch_header("* nokit\n.lib /nokit/models.lib typical\n", 1)


# Simulator output

def test_echoed_figure_is_read():
    assert model.echoed("x\naccess_ns = 2.21012\n", "access_ns") == pytest.approx(2.21012)


def test_missing_figure_fails():
    with pytest.raises(model.ModelError):
        model.echoed("failed_measures = 0\n", "access_ns")


def test_garbled_figures_fail():
    output = (CASES / "model_garbled.log").read_text()
    for name in ("access_ns", "read_errors", "failed_measures"):
        with pytest.raises(model.ModelError):
            model.echoed(output, name)


def test_simulator_error_fails(tmp_path, monkeypatch):
    def fake_ngspice(command, cwd, stdout, stderr):
        stdout.write("Circuit: pharam model\nError: no such vector v(xcol.rbl)\n")
        return type("Done", (), {"returncode": 0})()

    monkeypatch.setattr(model.subprocess, "run", fake_ngspice)
    with pytest.raises(model.ModelError, match="ngspice failed"):
        model.simulate(tmp_path, "trip", "* deck\n.end\n")


def test_missing_table_fails(tmp_path):
    with pytest.raises(WaveformError):
        model.read_table(tmp_path / "trip.txt")


def run_command(folder, capsys):
    """Run the model command on the header and netlist in folder; exit status and stderr."""
    status = model.main([str(folder / "header.spice"), str(folder / "cells.spice"),
                         "--folder", str(folder)])
    output = capsys.readouterr()
    print(output.err.strip())
    assert output.out == ""
    return status, output.err


def test_command_fails_without_inputs(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    monkeypatch.setenv("SIGNOFF_VDDA", "1.08")
    status, errors = run_command(tmp_path, capsys)
    assert status != 0
    assert "missing" in errors


def test_command_fails_without_a_supply(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text(COLUMN)
    status, errors = run_command(tmp_path, capsys)
    assert status != 0
    assert "SIGNOFF_VDD" in errors


def test_margin_figures_keep_every_side():
    margins = [model.Margin("hold_snm", "q1", 0.4, 0.1, 0.0),
               model.Margin("hold_snm", "q0", 0.3, 0.1, 0.0),
               model.Margin("retention", "q1", 0.3, 0.1, 0.7, fails_above=True)]
    figures = model.margin_figures(margins, {"write_reruns": 0})
    assert figures["hold_snm_q1_mean_mv"] == pytest.approx(400.0)
    assert figures["hold_snm_q0_sigma_mv"] == pytest.approx(100.0)
    hold_pair = 1 - (1 - model.normal_tail(4)) * (1 - model.normal_tail(3))
    assert figures["hold_snm_fail_probability"] == pytest.approx(hold_pair, rel=1e-9)
    assert figures["retention_fail_probability"] == pytest.approx(model.normal_tail(4), rel=1e-9)
    bit = 1 - (1 - hold_pair) * (1 - model.normal_tail(4))
    assert figures["bit_fail_probability"] == pytest.approx(bit, rel=1e-9)
    assert figures["array_fail_probability"] == pytest.approx(1 - (1 - bit) ** 256, rel=1e-6)
    assert figures["write_reruns"] == 0


def test_probabilities_of_sure_margins_are_zero():
    sure = model.Margin("hold_snm", "q1", 0.4, 0.001, 0.0)
    assert math.copysign(1, model.bit_fail_probability([sure])) == 1
    assert model.bit_fail_probability([sure]) == 0.0
    assert math.copysign(1, model.array_fail_probability(0.0)) == 1
