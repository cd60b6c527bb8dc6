"""Butterfly square"""

import math

import numpy as np

from pharam.waveform import WaveformError

SPAN = 0.01          # share of the supply a sweep may stop short of either end
RIPPLE = 0.01        # share of the supply an output may rise against its trend
RIPPLE_FLOOR = 1e-3  # volts, for the lowest retention supplies
LEAKAGE_RISE = 5e-3  # volts, the largest rise taken as bitline leakage
LEAKAGE_SLOPE = 0.25 # largest gain of a rise taken as bitline leakage

# Lobe names: the state that the lobe's stable point holds
Q_HIGH = "q1"
Q_LOW = "q0"


def check_sweep(forced, output, supply, name):
    """Raise WaveformError unless the sweep spans 0 to the supply and the output falls."""
    forced = np.asarray(forced, dtype=float)
    output = np.asarray(output, dtype=float)
    if supply <= 0:
        raise WaveformError(f"{name}: supply {supply:g} V")
    if len(forced) != len(output) or len(forced) < 3:
        raise WaveformError(f"{name}: fewer than three points")

    # span
    if np.any(np.diff(forced) <= 0):
        raise WaveformError(f"{name}: forced node does not rise through the sweep")
    if forced[0] > SPAN * supply or forced[-1] < (1 - SPAN) * supply:
        raise WaveformError(
            f"{name}: truncated, sweeps {forced[0]:.4f} to {forced[-1]:.4f} V of {supply:.4f} V")

    # monotonic output
    rise = fold(forced, output, supply)
    if rise:
        raise WaveformError(f"{name}: non-monotonic, output rises {rise * 1e3:.1f} mV")


def fold(forced, output, supply):
    """Rise of the output against its trend that counts as a fold, in volts, or 0.

    At the lowest retention supplies the leakage from the bitlines at vdd lifts the output
    by a millivolt or so as the forced node rises. Such a rise is slow, with a gain well under
    1, while a fold needs a stretch of gain. A rise of up to LEAKAGE_RISE is therefore taken
    as leakage where the output nowhere rises faster than LEAKAGE_SLOPE times the forced node.
    """
    forced = np.asarray(forced, dtype=float)
    output = np.asarray(output, dtype=float)
    rise = float(np.max(output - np.minimum.accumulate(output)))
    if rise <= max(RIPPLE * supply, RIPPLE_FLOOR):
        return 0.0
    gain = float(np.max(np.diff(output) / np.diff(forced)))
    if rise <= LEAKAGE_RISE and gain <= LEAKAGE_SLOPE:
        return 0.0
    return rise


def rotate(q, qb):
    """Coordinates along and across the diagonal of the (Q, QB) plane."""
    return (q - qb) / math.sqrt(2), (q + qb) / math.sqrt(2)


def lobes(q_sweep, qb_sweep, supply):
    """Largest square of each lobe, in volts, keyed Q_HIGH and Q_LOW.

    q_sweep is (q forced, qb) and qb_sweep is (q, qb forced), both as swept from 0 up.
    """
    q_forced, qb_follow = (np.asarray(values, dtype=float) for values in q_sweep)
    q_follow, qb_forced = (np.asarray(values, dtype=float) for values in qb_sweep)
    check_sweep(q_forced, qb_follow, supply, "Q sweep")
    check_sweep(qb_forced, q_follow, supply, "QB sweep")

    # flatten ripple inside the tolerance
    # Both curves must stay single-valued after the 45 degree rotation, and a bump smaller
    # than the tolerance would otherwise fold them.
    qb_follow = np.minimum.accumulate(qb_follow)
    q_follow = np.minimum.accumulate(q_follow)

    # rotate both curves
    u_first, v_first = rotate(q_forced, qb_follow)
    u_second, v_second = rotate(q_follow, qb_forced)
    u_second, v_second = u_second[::-1], v_second[::-1]

    # compare on every breakpoint of either curve
    low = max(u_first[0], u_second[0])
    high = min(u_first[-1], u_second[-1])
    grid = np.union1d(u_first, u_second)
    grid = grid[(grid >= low) & (grid <= high)]

    # no lobe where the curves miss each other
    # At a few tens of millivolts the bitline leakage lifts both nodes above the supply, and
    # the cell's only state lies outside the swept square.
    if len(grid) < 3:
        return {Q_HIGH: 0.0, Q_LOW: 0.0}
    gap = np.interp(grid, u_second, v_second) - np.interp(grid, u_first, v_first)

    # split at the metastable point
    # The metastable crossing is where the gap turns from negative to positive, and the one
    # nearest the diagonal is taken, because stray crossings sit beyond the stable points at
    # the ends. Without one the cell has a single state (or none, at low supply), and the
    # split falls on the diagonal Q = QB.
    rising = np.nonzero((gap[:-1] < 0) & (gap[1:] >= 0))[0]
    split = 0.0
    if len(rising):
        step = (grid[rising + 1] - grid[rising]) / (gap[rising + 1] - gap[rising])
        crossings = grid[rising] - gap[rising] * step
        split = crossings[np.argmin(np.abs(crossings))]

    # square side from the diagonal
    # The Q-high lobe lies on the high side of the split, where the QB-sweep curve runs
    # above the Q-sweep curve.
    high_side = gap[grid >= split]
    low_side = gap[grid <= split]
    return {
        Q_HIGH: max(0.0, float(high_side.max(initial=0.0))) / math.sqrt(2),
        Q_LOW: max(0.0, float(-low_side.min(initial=0.0))) / math.sqrt(2),
    }
