"""ngspice wrdata tables"""

import math
import os
import sys
from pathlib import Path

import numpy as np


class WaveformError(RuntimeError):
    pass


def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two data rows")

    # check header and rows
    names = lines[0]
    try:
        [float(word) for word in names]
        raise WaveformError(f"{path}: no vector names (set wr_vecnames)")
    except ValueError:
        pass
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise WaveformError(f"{path}:{number}: {len(words)} columns, header has {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: value not finite")
        rows.append(values)

    data = np.array(rows)
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def column(table, name):
    key = name.lower()
    if key not in table:
        raise WaveformError(f"vector {name} missing")
    return table[key]


def value_at(time, values, instant):
    """Linear interpolation at one instant inside the record."""
    if instant < time[0] or instant > time[-1]:
        raise WaveformError(f"t={instant:g} outside the record {time[0]:g}..{time[-1]:g}")
    return float(np.interp(instant, time, values))


def report(name, measure, digits=2):
    """Print a post script's figures from the run folder, or fail on a bad waveform."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = measure(folder)
    except WaveformError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for key, value in values.items():
        print(f"{key} = {value:.{digits}f}")
    return 0
