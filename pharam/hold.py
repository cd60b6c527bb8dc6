"""Hold static noise margin"""

import sys

import numpy as np

from pharam import butterfly
from pharam.waveform import WaveformError, column, read_table, report

# Fixed lobe
# Every sample reports the same lobe, so that mismatch spreads the figure both ways
# instead of being folded by a pick of the smaller lobe. Set from the nominal tt run at
# 1.08 V: 467.55 mV for both lobes at -40 C, 416.68 mV for both at 125 C. The lobes agree
# to well under 1 mV, so the lobe where Q holds 1 is taken.
FIXED_SIDE = butterfly.Q_HIGH


def other_side(side):
    return butterfly.Q_LOW if side == butterfly.Q_HIGH else butterfly.Q_HIGH


def supply_of(table, name):
    """The array supply of a table, which must hold still through it."""
    supply = column(table, "v(vdda)")
    if np.ptp(supply) > 1e-3:
        raise WaveformError(f"{name}: array supply moves by {np.ptp(supply) * 1e3:.1f} mV")
    return float(supply.mean())


def butterfly_lobes(q_table, qb_table, name="hold"):
    """Both lobes of one pair of hold sweeps, in volts."""
    supply = supply_of(q_table, name)
    if abs(supply_of(qb_table, name) - supply) > 1e-3:
        raise WaveformError(f"{name}: the two sweeps ran at different supplies")
    q_sweep = (column(q_table, "v(q)"), column(q_table, "v(qb)"))
    qb_sweep = (column(qb_table, "v(q)"), column(qb_table, "v(qb)"))
    return butterfly.lobes(q_sweep, qb_sweep, supply), supply


def figures(lobes, side=FIXED_SIDE):
    fixed = lobes[side]
    other = lobes[other_side(side)]
    return {
        "snm_mv": 1e3 * fixed,
        "snm_other_mv": 1e3 * other,
        "snm_min_mv": 1e3 * min(fixed, other),
    }


def main():
    return report("hold", lambda folder: figures(butterfly_lobes(
        read_table(folder / "hold_q.txt"), read_table(folder / "hold_qb.txt"))[0]))

if __name__ == "__main__":
    sys.exit(main())
