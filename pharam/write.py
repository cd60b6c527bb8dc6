"""Write flip voltage"""

import sys

import numpy as np

from pharam.waveform import WaveformError, column, read_table, report

Q_HIGH = "q1"
Q_LOW = "q0"

# Each side: its table, the node preset high, the node preset low and the swept bitline
SIDES = {
    Q_HIGH: ("write_q.txt", "v(q)", "v(qb)", "v(wbl)"),
    Q_LOW: ("write_qb.txt", "v(qb)", "v(q)", "v(wblb)"),
}

# Fixed side
# Every sample reports the same side, so that mismatch spreads the figure both ways instead
# of being folded by a pick of the smaller side. Set from the nominal tt runs at 1.08 V, Q at
# 1 with WBL swept against QB at 1 with WBLB swept: 322.59 against 322.68 mV at -40 C, and
# 393.52 against 394.18 mV at 125 C (write access NMOS 0.30 um). The sides agree within
# 1 mV, so the side where Q holds 1 is taken, which is also the lower one.
FIXED_SIDE = Q_HIGH

START = 0.01         # share of the starting level the bitline must fall before a flip counts
END = -0.25          # volts, the swept bitline must reach this, below ground
STEP = 5e-3          # volts, the widest step of the bitline sweep
RISE = 1e-4          # volts, solver noise on the bitline held at vdd


def flip_voltage(table, high, low, bitline):
    """Bitline voltage where the preset state flips, in volts.

    The bench sweeps the bitline from vdd to below ground in a DC sweep, which holds the
    preset state until it vanishes, so the flip lies between two points and the midpoint is
    taken. A cell that still holds at the end of the sweep reads the end, a bound above its
    true flip voltage, since it can't be written from any bitline level the sweep reached.
    """
    state = column(table, high) - column(table, low)
    swept = column(table, bitline)

    # check the preset
    level = max(column(table, high)[0], column(table, low)[0])
    if state[0] <= 0.5 * level:
        raise WaveformError(f"{high} not preset high: {high} - {low} = {state[0]:.3f} V at the start")

    # check the sweep
    if swept[-1] > END:
        raise WaveformError(f"sweep stops at {bitline} = {swept[-1]:.3f} V, above {END} V")
    if np.any(np.diff(swept) > RISE):
        raise WaveformError(f"{bitline} rises during the sweep")
    falling = swept < swept[0]
    widest = np.max(-np.diff(swept)[falling[1:]], initial=0.0)
    if widest > STEP:
        raise WaveformError(f"{bitline} steps {widest * 1e3:.1f} mV, more than {STEP * 1e3:.0f} mV")

    # find the first crossing
    crossed = np.nonzero((state[:-1] > 0) & (state[1:] <= 0))[0]
    if not len(crossed):
        return float(swept[-1])
    index = crossed[0]
    voltage = 0.5 * (swept[index] + swept[index + 1])

    # reject a flip before the sweep
    if voltage >= (1 - START) * swept[0]:
        raise WaveformError(f"flip at the first step, {bitline} = {voltage:.3f} V, the cell was not held")
    return float(voltage)


def measure(folder):
    """Flip voltage of both sides, in volts."""
    flips = {}
    for side, (name, high, low, bitline) in SIDES.items():
        try:
            flips[side] = flip_voltage(read_table(folder / name), high, low, bitline)
        except WaveformError as error:
            raise WaveformError(f"{name}: {error}") from None
    return flips


def figures(flips, side=FIXED_SIDE):
    fixed = flips[side]
    other = flips[Q_LOW if side == Q_HIGH else Q_HIGH]
    return {
        "flip_mv": 1e3 * fixed,
        "flip_other_mv": 1e3 * other,
        "flip_min_mv": 1e3 * min(fixed, other),
    }


def main():
    return report("write", lambda folder: figures(measure(folder)))

if __name__ == "__main__":
    sys.exit(main())
