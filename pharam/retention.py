"""Data retention voltage"""

import sys

import numpy as np

from pharam import hold
from pharam.waveform import WaveformError, read_table, report

# Fixed lobe
# The retention figure follows the lobe of the hold figure. In the nominal tt runs both
# lobes close together: 94.7 and 94.6 mV at -40 C, 94.4 mV for both at 125 C.
FIXED_SIDE = hold.FIXED_SIDE

# Closing lobe
# A lobe below 20 mV is taken as closing, and its closing supply is found by extending the
# line through the last two steps above that to zero. The square falls linearly with the
# supply down to there. Below it, a cell that mismatch tips to one state keeps a sliver of
# that lobe, since it is the only state left, and leakage from the bitlines at vdd can
# hold the sliver at 10 to 15 mV down to the lowest step. Extending the line keeps such a
# sample on the low side of the nominal value instead of failing it.
CLOSING = 20e-3


def read_steps(folder):
    """Both lobes at every supply step, in the order the bench ran them."""
    steps = []
    while (folder / f"retention_q_{len(steps)}.txt").is_file():
        index = len(steps)
        name = f"retention step {index}"
        q_table = read_table(folder / f"retention_q_{index}.txt")
        qb_table = read_table(folder / f"retention_qb_{index}.txt")
        lobes, supply = hold.butterfly_lobes(q_table, qb_table, name)
        steps.append((supply, lobes))

        # stop once both lobes have closed
        # Later steps cannot move the figure. At 25 mV the leakage from the bitlines at vdd
        # bends the transfer curves by more than the ripple tolerance, so they are not read.
        if all(square < CLOSING for square in lobes.values()):
            break
    if len(steps) < 2:
        raise WaveformError(f"{folder}: {len(steps)} supply steps, at least two are needed")
    return steps


def closing_supply(supplies, squares, closing=CLOSING):
    """Supply at which a lobe closes, from steps of falling supply, in volts."""
    supplies = np.asarray(supplies, dtype=float)
    squares = np.asarray(squares, dtype=float)
    if np.any(np.diff(supplies) >= 0):
        raise WaveformError("supply steps do not fall")
    below = np.nonzero(squares < closing)[0]
    if not len(below):
        raise WaveformError(f"lobe still open at {supplies[-1] * 1e3:.0f} mV, the last step")
    first = below[0]
    if first == 0:
        raise WaveformError(f"lobe already closed at {supplies[0] * 1e3:.0f} mV, the first step")
    if first == 1:
        return float(supplies[1])

    # extend the last two open steps to zero
    upper, lower = supplies[first - 2], supplies[first - 1]
    slope = (squares[first - 2] - squares[first - 1]) / (upper - lower)
    if slope <= 0:
        return float(lower)
    return float(max(lower - squares[first - 1] / slope, 0.0))


def figures(steps, side=FIXED_SIDE):
    supplies = [supply for supply, _ in steps]
    fixed = closing_supply(supplies, [lobes[side] for _, lobes in steps])
    other = closing_supply(supplies, [lobes[hold.other_side(side)] for _, lobes in steps])
    return {
        "drv_mv": 1e3 * fixed,
        "drv_other_mv": 1e3 * other,
        "drv_max_mv": 1e3 * max(fixed, other),
    }


def main():
    return report("retention", lambda folder: figures(read_steps(folder)), digits=1)

if __name__ == "__main__":
    sys.exit(main())
