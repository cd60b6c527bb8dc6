# Retention bench cost and the leakage rise

Figures: `signoff sim signoff/pharam.toml retention --corner ff -j 2` with the bitcell's
layout key set, so that the bench simulated the bitcell's capacitance-only extraction, before
and after the change (ff, -40 and 125 C, 50 samples each), read with the present script, and
single ngspice runs of sample 1 at -40 C for the CPU time. None is from the model.

## What failed

The retention bench was the largest cost after the checkerboards: 500 runs took 35 CPU
minutes in a release, about 4 s each, for 24 supply steps from 600 mV with two 200-point
sweeps at each. On the extracted bitcell, sample 49 at ff and -40 C gave no figure: at the
25 mV step the Q sweep's output rose by 1.04 mV, and the script refused it as a fold.

## Cause

At 25 mV the leakage from the bitlines at vdd lifts both storage nodes above the supply (QB
reads 29.0 to 30.1 mV), and the cell has no gain left: the output rises with the forced node
at 0.07 V/V at most. That is not a fold, which needs a stretch of gain. The step was read
because the favoured lobe of that sample was still 22.4 mV at 50 mV, above the 20 mV at which
a lobe counts as closed.

## Fix

A rise against the trend of up to 5 mV whose slope stays below 0.25 V/V everywhere in the
sweep is taken as leakage and flattened, as ripple inside the tolerance already was. A rise
with a stretch of gain is still a fold and fails the run, however small. Tests hold both
cases at 25 mV of supply (`tests/test_butterfly.py`).

Each sweep now has 50 points instead of 200. Reading the 200-point tables of the earlier run
at every fourth point moved no figure of the 100 by more than 0.58 mV, while steps of 50 mV
instead of 25 mV moved one by 6 mV and voided two, so the steps stay at 25 mV.

| ff, 50 samples | 200 points, mean | sigma | 50 points, mean | sigma | Largest change of one sample |
|---|---|---|---|---|---|
| -40 C | 67.01 mV | 21.07 mV | 67.00 mV | 21.09 mV | 0.64 mV (sample 10) |
| 125 C | 99.45 mV | 20.82 mV | 99.52 mV | 20.85 mV | 0.58 mV (sample 41) |

The script prints the figure to 0.1 mV. Sample 49 at -40 C reads 109.1 mV before and 109.0 mV
after. One run takes 1.12 s of CPU against 2.72 s, so the 500 runs of the retention rows
drop from about 35 to about 15 CPU minutes.
