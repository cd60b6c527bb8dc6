"""Hold, write and retention figures"""

from pathlib import Path

import numpy as np
import pytest

from pharam import butterfly, hold, retention, write
from pharam.waveform import WaveformError, read_table

VDD = 1.2
CASES = Path(__file__).parent / "cases"


def write_table(path, columns):
    """A wrdata table with vector names, as ngspice writes it."""
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(f"{name:<18}" for name in names)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def inverter(gain, trip, vdd):
    return lambda x: np.clip(trip - gain * (x - trip), 0.0, vdd)


def write_hold(folder, first, second, vdd=VDD, prefix="hold", points=1201):
    """Hold sweeps of two inverters: first drives QB, second drives Q."""
    forced = np.linspace(0.0, vdd, points)
    supply = np.full(points, vdd)
    write_table(folder / f"{prefix}_q.txt",
                {"v-sweep": forced, "v(q)": forced, "v(qb)": first(forced), "v(vdda)": supply})
    write_table(folder / f"{prefix}_qb.txt",
                {"v-sweep": forced, "v(q)": second(forced), "v(qb)": forced, "v(vdda)": supply})


def run_main(module, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    capsys.readouterr()
    status = module.main()
    output = capsys.readouterr()
    figures = {}
    for line in output.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    print(f"{module.__name__}: exit {status}, {figures}, {output.err.strip()}")
    return status, figures


# Hold

def test_hold_reads_the_textbook_square(tmp_path, monkeypatch, capsys):
    drive = inverter(4.0, VDD / 2, VDD)
    write_hold(tmp_path, drive, drive)
    status, figures = run_main(hold, tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["snm_mv"] == pytest.approx(450.0, abs=0.5)
    assert figures["snm_other_mv"] == pytest.approx(450.0, abs=0.5)


def test_hold_reports_the_fixed_lobe_in_both_orders(tmp_path, monkeypatch, capsys):
    assert hold.FIXED_SIDE == butterfly.Q_HIGH
    small, large = inverter(1000.0, 0.5, VDD), inverter(1000.0, 0.7, VDD)

    # Q-high lobe 0.7 V, Q-low lobe 0.5 V
    write_hold(tmp_path, small, large)
    status, figures = run_main(hold, tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["snm_mv"] == pytest.approx(700.0, abs=2.0)
    assert figures["snm_other_mv"] == pytest.approx(500.0, abs=2.0)
    assert figures["snm_min_mv"] == pytest.approx(500.0, abs=2.0)

    # Q-high lobe 0.5 V, Q-low lobe 0.7 V
    write_hold(tmp_path, large, small)
    status, figures = run_main(hold, tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["snm_mv"] == pytest.approx(500.0, abs=2.0)
    assert figures["snm_other_mv"] == pytest.approx(700.0, abs=2.0)
    assert figures["snm_min_mv"] == pytest.approx(500.0, abs=2.0)


def test_hold_figures_follow_the_named_side():
    lobes = {butterfly.Q_HIGH: 0.3, butterfly.Q_LOW: 0.2}
    assert hold.figures(lobes, butterfly.Q_HIGH)["snm_mv"] == pytest.approx(300.0)
    assert hold.figures(lobes, butterfly.Q_LOW)["snm_mv"] == pytest.approx(200.0)
    assert hold.figures(lobes, butterfly.Q_LOW)["snm_min_mv"] == pytest.approx(200.0)
    assert hold.figures(lobes, butterfly.Q_HIGH)["snm_min_mv"] == pytest.approx(200.0)


def test_hold_missing_table_fails(tmp_path, monkeypatch, capsys):
    drive = inverter(4.0, VDD / 2, VDD)
    write_hold(tmp_path, drive, drive)
    (tmp_path / "hold_qb.txt").unlink()
    status, figures = run_main(hold, tmp_path, monkeypatch, capsys)
    assert status != 0
    assert figures == {}


def test_hold_garbled_table_fails(tmp_path, monkeypatch, capsys):
    drive = inverter(4.0, VDD / 2, VDD)
    write_hold(tmp_path, drive, drive)
    (tmp_path / "hold_q.txt").write_text((CASES / "garbled.txt").read_text())
    status, figures = run_main(hold, tmp_path, monkeypatch, capsys)
    assert status != 0
    assert figures == {}


def test_hold_table_without_supply_fails(tmp_path):
    forced = np.linspace(0.0, VDD, 11)
    write_table(tmp_path / "hold_q.txt", {"v-sweep": forced, "v(q)": forced, "v(qb)": VDD - forced})
    table = read_table(tmp_path / "hold_q.txt")
    with pytest.raises(WaveformError, match="vdda"):
        hold.butterfly_lobes(table, table)


def test_hold_truncated_sweep_fails(tmp_path, monkeypatch, capsys):
    drive = inverter(4.0, VDD / 2, VDD)
    forced = np.linspace(0.0, 0.9, 101)
    write_hold(tmp_path, drive, drive)
    write_table(tmp_path / "hold_q.txt",
                {"v-sweep": forced, "v(q)": forced, "v(qb)": drive(forced), "v(vdda)": np.full(101, VDD)})
    status, figures = run_main(hold, tmp_path, monkeypatch, capsys)
    assert status != 0
    assert figures == {}


# Write

def write_sweep(path, flip_at, side=write.Q_HIGH, held=True, stop=-0.3, step=2e-3):
    """A write record: the swept bitline falls from VDD to stop and the cell flips at flip_at volts."""
    sweep = np.arange(VDD + 0.1, stop - step / 2, -step)
    ramp = np.minimum(sweep, VDD)
    flipped = ramp < flip_at if flip_at is not None else np.zeros(len(sweep), dtype=bool)
    high = np.where(flipped, 0.0, VDD)
    if not held:
        high = np.zeros(len(sweep))
    low = VDD - high
    held_line = np.full(len(sweep), VDD)
    if side == write.Q_HIGH:
        columns = {"v(q)": high, "v(qb)": low, "v(wbl)": ramp, "v(wblb)": held_line}
    else:
        columns = {"v(q)": low, "v(qb)": high, "v(wbl)": held_line, "v(wblb)": ramp}
    write_table(path, {"v-sweep": sweep, **columns})


def test_flip_voltage_is_read_on_the_swept_bitline(tmp_path):
    for side, (name, high, low, bitline) in write.SIDES.items():
        write_sweep(tmp_path / name, 0.3, side)
        voltage = write.flip_voltage(read_table(tmp_path / name), high, low, bitline)
        print(f"{side}: flip at {voltage * 1e3:.2f} mV")
        assert voltage == pytest.approx(0.3, abs=2e-3)


def test_write_reports_the_fixed_side_in_both_orders(tmp_path, monkeypatch, capsys):
    assert write.FIXED_SIDE == write.Q_HIGH

    write_sweep(tmp_path / "write_q.txt", 0.45, write.Q_HIGH)
    write_sweep(tmp_path / "write_qb.txt", 0.3, write.Q_LOW)
    status, figures = run_main(write, tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["flip_mv"] == pytest.approx(450.0, abs=2.0)
    assert figures["flip_other_mv"] == pytest.approx(300.0, abs=2.0)
    assert figures["flip_min_mv"] == pytest.approx(300.0, abs=2.0)

    write_sweep(tmp_path / "write_q.txt", 0.3, write.Q_HIGH)
    write_sweep(tmp_path / "write_qb.txt", 0.45, write.Q_LOW)
    status, figures = run_main(write, tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["flip_mv"] == pytest.approx(300.0, abs=2.0)
    assert figures["flip_other_mv"] == pytest.approx(450.0, abs=2.0)
    assert figures["flip_min_mv"] == pytest.approx(300.0, abs=2.0)


def test_write_below_ground_reads_a_negative_flip(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path / "write_q.txt", -0.12, write.Q_HIGH)
    write_sweep(tmp_path / "write_qb.txt", 0.3, write.Q_LOW)
    status, figures = run_main(write, tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["flip_mv"] == pytest.approx(-120.0, abs=2.0)
    assert figures["flip_min_mv"] == pytest.approx(-120.0, abs=2.0)


def test_write_without_flip_reads_the_end_of_the_sweep(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path / "write_q.txt", None, write.Q_HIGH)
    write_sweep(tmp_path / "write_qb.txt", 0.3, write.Q_LOW)
    status, figures = run_main(write, tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["flip_mv"] == pytest.approx(-300.0, abs=2.0)
    assert figures["flip_other_mv"] == pytest.approx(300.0, abs=2.0)


def test_write_sweep_that_stops_above_its_end_fails(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path / "write_q.txt", 0.3, write.Q_HIGH, stop=0.2)
    write_sweep(tmp_path / "write_qb.txt", 0.3, write.Q_LOW)
    status, figures = run_main(write, tmp_path, monkeypatch, capsys)
    assert status != 0
    assert figures == {}


def test_write_coarse_sweep_fails(tmp_path):
    name, high, low, bitline = write.SIDES[write.Q_HIGH]
    write_sweep(tmp_path / name, 0.3, write.Q_HIGH, step=20e-3)
    with pytest.raises(WaveformError, match="steps"):
        write.flip_voltage(read_table(tmp_path / name), high, low, bitline)


def test_write_flip_at_the_first_step_fails(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path / "write_q.txt", 0.3, write.Q_HIGH)
    write_sweep(tmp_path / "write_qb.txt", VDD + 0.1, write.Q_LOW)
    status, figures = run_main(write, tmp_path, monkeypatch, capsys)
    assert status != 0
    assert figures == {}


def test_write_from_the_wrong_state_fails(tmp_path):
    name, high, low, bitline = write.SIDES[write.Q_HIGH]
    write_sweep(tmp_path / name, 0.3, write.Q_HIGH, held=False)
    with pytest.raises(WaveformError, match="preset"):
        write.flip_voltage(read_table(tmp_path / name), high, low, bitline)


def test_write_missing_or_garbled_table_fails(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path / "write_q.txt", 0.3, write.Q_HIGH)
    status, figures = run_main(write, tmp_path, monkeypatch, capsys)
    assert status != 0
    assert figures == {}

    (tmp_path / "write_qb.txt").write_text((CASES / "garbled.txt").read_text())
    status, figures = run_main(write, tmp_path, monkeypatch, capsys)
    assert status != 0
    assert figures == {}


# Retention

SUPPLIES = 0.6 - 0.025 * np.arange(23)


def test_closing_supply_is_interpolated_between_steps():
    squares = np.clip(0.5 * (SUPPLIES - 0.21), 0.0, None)
    closing = retention.closing_supply(SUPPLIES, squares)
    print(f"closes at {closing * 1e3:.2f} mV")
    assert closing == pytest.approx(0.21, abs=1e-4)


def test_sliver_of_the_favoured_lobe_is_extended_to_zero():
    squares = np.where(SUPPLIES > 0.1, 0.5 * (SUPPLIES - 0.07), 0.012)
    closing = retention.closing_supply(SUPPLIES, squares)
    print(f"closes at {closing * 1e3:.2f} mV")
    assert closing == pytest.approx(0.07, abs=1e-4)


def test_lobe_that_never_closes_fails():
    with pytest.raises(WaveformError, match="still open"):
        retention.closing_supply(SUPPLIES, 0.5 * SUPPLIES)


def test_lobe_closed_at_the_first_step_fails():
    with pytest.raises(WaveformError, match="first step"):
        retention.closing_supply(SUPPLIES, np.zeros(len(SUPPLIES)))


def test_retention_figures_follow_the_named_side():
    steps = []
    for supply in SUPPLIES:
        lobes = {butterfly.Q_HIGH: max(0.0, 0.4 * (supply - 0.3)), butterfly.Q_LOW: max(0.0, 0.4 * (supply - 0.15))}
        steps.append((supply, lobes))
    figures = retention.figures(steps, butterfly.Q_HIGH)
    assert figures["drv_mv"] == pytest.approx(300.0, abs=0.1)
    assert figures["drv_other_mv"] == pytest.approx(150.0, abs=0.1)
    assert figures["drv_max_mv"] == pytest.approx(300.0, abs=0.1)
    figures = retention.figures(steps, butterfly.Q_LOW)
    assert figures["drv_mv"] == pytest.approx(150.0, abs=0.1)
    assert figures["drv_max_mv"] == pytest.approx(300.0, abs=0.1)


def write_retention(folder, steps=SUPPLIES, knee=0.1):
    """Butterflies whose gain is the supply over knee, so the square is supply/2 - knee/2."""
    for index, supply in enumerate(steps):
        drive = inverter(supply / knee, supply / 2, supply)
        write_hold(folder, drive, drive, vdd=supply, prefix=f"retention_{index}", points=401)
        for sweep in ("q", "qb"):
            (folder / f"retention_{index}_{sweep}.txt").rename(folder / f"retention_{sweep}_{index}.txt")


def test_retention_reads_the_closing_supply(tmp_path, monkeypatch, capsys):
    write_retention(tmp_path)
    status, figures = run_main(retention, tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["drv_mv"] == pytest.approx(100.0, abs=1.0)
    assert figures["drv_max_mv"] == pytest.approx(100.0, abs=1.0)


def test_retention_missing_or_garbled_table_fails(tmp_path, monkeypatch, capsys):
    status, figures = run_main(retention, tmp_path, monkeypatch, capsys)
    assert status != 0
    assert figures == {}

    write_retention(tmp_path)
    (tmp_path / "retention_qb_5.txt").unlink()
    status, figures = run_main(retention, tmp_path, monkeypatch, capsys)
    assert status != 0
    assert figures == {}

    write_retention(tmp_path)
    (tmp_path / "retention_q_5.txt").write_text((CASES / "garbled.txt").read_text())
    status, figures = run_main(retention, tmp_path, monkeypatch, capsys)
    assert status != 0
    assert figures == {}


def write_bent_step(folder, index, supply):
    """A step whose output rises 10% of the supply against its trend."""
    bent = lambda x: np.clip(supply * (0.5 - 0.4 * np.sin(3 * np.pi * x / supply)), 0.0, supply)
    write_hold(folder, bent, bent, vdd=supply, prefix="bent", points=401)
    for sweep in ("q", "qb"):
        (folder / f"bent_{sweep}.txt").rename(folder / f"retention_{sweep}_{index}.txt")


def test_retention_stops_reading_once_both_lobes_close(tmp_path, monkeypatch, capsys):
    last = len(SUPPLIES) - 1
    write_retention(tmp_path)
    write_bent_step(tmp_path, last, SUPPLIES[last])
    status, figures = run_main(retention, tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["drv_mv"] == pytest.approx(100.0, abs=1.0)


def test_retention_bent_step_before_closing_fails(tmp_path, monkeypatch, capsys):
    write_retention(tmp_path)
    write_bent_step(tmp_path, 5, SUPPLIES[5])
    status, figures = run_main(retention, tmp_path, monkeypatch, capsys)
    assert status != 0
    assert figures == {}
