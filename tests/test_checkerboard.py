"""Checkerboard error count"""

import numpy as np
import pytest

from pharam import pattern
from pharam.checkerboard import count_errors, rising_edges
from pharam.waveform import WaveformError, read_table

PERIOD = 10e-9
VDD = 1.2


def synthetic_run(cycles, row_of=lambda address: address, access=3e-9, flip=None):
    """Table of an ideal macro: a memory whose address decode is row_of."""
    memory = {}
    output = 0
    points = []
    for index, cycle in enumerate(cycles):
        edge = (index + 1) * PERIOD
        row = row_of(cycle.address)
        if cycle.op == "write":
            memory[row] = cycle.data
        elif cycle.op == "read":
            output = memory.get(row, 0)
            if flip and flip[0] == index:
                output ^= 1 << flip[1]
        points.append((edge + access, output))

    time = np.arange(0, (len(cycles) + 1) * PERIOD, PERIOD / 20)
    clock = np.where((time % PERIOD >= 0) & (time % PERIOD < PERIOD / 2) & (time >= PERIOD), VDD, 0.0)
    table = {"time": time, "v(clk)": clock}
    for bit in range(pattern.BITS):
        level = np.zeros_like(time)
        for start, word in points:
            level[time >= start] = VDD * ((word >> bit) & 1)
        table[f"v(q{bit})"] = level
    return table


def test_clean_run_has_no_error():
    cycles = pattern.checkerboard()
    errors, checked = count_errors(synthetic_run(cycles), cycles)
    assert (errors, checked) == (0, 512)


def test_one_flipped_bit_is_one_error():
    cycles = pattern.checkerboard()
    first_read = pattern.reads(cycles)[0][0]
    errors, _ = count_errors(synthetic_run(cycles, flip=(first_read, 7)), cycles)
    assert errors == 1


def test_two_addresses_on_one_row_fail():
    cycles = pattern.checkerboard()
    errors, _ = count_errors(synthetic_run(cycles, row_of=lambda a: 4 if a == 6 else a), cycles)
    assert errors > 0
    errors, _ = count_errors(synthetic_run(cycles, row_of=lambda a: 6 if a == 4 else a), cycles)
    assert errors > 0


def test_one_address_bit_decoded_fails():
    cycles = pattern.checkerboard()
    errors, _ = count_errors(synthetic_run(cycles, row_of=lambda a: a & 1), cycles)
    assert errors > 0


def test_mid_level_output_is_an_error():
    cycles = pattern.checkerboard()
    table = synthetic_run(cycles)
    table["v(q3)"] = np.full_like(table["v(q3)"], VDD / 2)
    errors, _ = count_errors(table, cycles)
    assert errors == len(pattern.reads(cycles))


def test_missing_edge_fails():
    cycles = pattern.checkerboard()
    table = synthetic_run(cycles)
    keep = table["time"] < len(cycles) * PERIOD
    table = {name: values[keep] for name, values in table.items()}
    with pytest.raises(WaveformError):
        count_errors(table, cycles)


def test_missing_output_fails():
    cycles = pattern.checkerboard()
    table = synthetic_run(cycles)
    del table["v(q15)"]
    with pytest.raises(WaveformError):
        count_errors(table, cycles)


def test_edges_are_rising_only():
    time = np.linspace(0, 4, 401)
    clock = np.where((time % 1) < 0.5, 0.0, 1.2)
    edges, high = rising_edges(time, clock)
    assert high == pytest.approx(1.2)
    assert np.allclose(edges, [0.5, 1.5, 2.5, 3.5], atol=0.01)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "checkerboard.txt"
    path.write_text(" time v(clk)\n 0 0\n 1e-9 x\n 2e-9 1.2\n")
    with pytest.raises(WaveformError):
        read_table(path)
    with pytest.raises(WaveformError):
        read_table(tmp_path / "absent.txt")
