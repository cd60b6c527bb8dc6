"""Checkerboard read-back errors

Post script of benches/checkerboard.sp. Reads checkerboard.txt from the run folder, finds
the clock edges, samples every Q just before the edge that follows each read and counts
the bits that do not read as expected.
"""

import os
import sys
from pathlib import Path

import numpy as np

from pharam import pattern
from pharam.waveform import WaveformError, column, read_table, value_at

SAMPLE_AT = 0.9      # share of the cycle after the read's edge
VALID = 0.8          # a 1 above 80% of the swing, a 0 below 20%


def rising_edges(time, clock):
    """Times where the clock crosses half its swing upwards."""
    high = clock.max()
    if high - clock.min() < 0.5 or clock[0] > high / 2:
        raise WaveformError("clock does not swing from low")
    level = high / 2
    above = clock > level
    indexes = np.nonzero(~above[:-1] & above[1:])[0]
    edges = []
    for index in indexes:
        fraction = (level - clock[index]) / (clock[index + 1] - clock[index])
        edges.append(time[index] + fraction * (time[index + 1] - time[index]))
    return np.array(edges), high


def count_errors(table, cycles, bits=pattern.BITS):
    time = column(table, "time")
    edges, vdd = rising_edges(time, column(table, "v(clk)"))
    if len(edges) != len(cycles):
        raise WaveformError(f"{len(edges)} clock edges, the pattern has {len(cycles)} cycles")

    errors = 0
    checked = 0
    for index, address, expected in pattern.reads(cycles):
        if index + 1 >= len(edges):
            raise WaveformError(f"read in cycle {index} has no following edge")
        instant = edges[index] + SAMPLE_AT * (edges[index + 1] - edges[index])
        for bit in range(bits):
            level = value_at(time, column(table, f"v(q{bit})"), instant) / vdd
            want = (expected >> bit) & 1
            right = level > VALID if want else level < 1 - VALID
            errors += not right
            checked += 1
    return errors, checked


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        table = read_table(folder / "checkerboard.txt")
        errors, checked = count_errors(table, pattern.checkerboard())
    except WaveformError as error:
        print(f"checkerboard: {error}", file=sys.stderr)
        return 1
    print(f"errors = {errors}")
    print(f"bits_read = {checked}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
