# Tie distance between grid points

Figures: `python3 -m pytest -q -s tests/test_layout_rules.py` on small layouts of known answer,
and `signoff run signoff/pharam_column.toml` on the drawn column. None is from a simulation.

## What failed

The tie distance (LU.b, at most 20 um) was taken as the largest distance to a substrate tie
over points of a 0.05 um grid laid on every N+ rectangle. The farthest point of an area need
not be a grid point. An N+ bar between two ties whose middle is 20.015 um from both read
19.990 um and passed, though it breaks the rule by 15 nm.

## Cause

The distance to the nearest tie is largest on a ridge between ties, which can fall anywhere
between two samples. Reading the largest sample gives a figure up to half a grid diagonal
(0.035 um) below the true one, so an area just beyond the rule can pass.

## Fix

The N+ rectangles are now tiled by cells of at most 0.05 um a side, and the figure is
refined where it can still grow. A cell can lie no farther from a tie than its centre's
distance plus its half diagonal, since the distance changes by at most the distance moved.
Every cell whose bound exceeds the farthest centre found by more than 1 nm is split in four
and measured again. The reported figure is the largest bound of the cells that were
dropped, so it is never below the true distance and never more than 1 nm above it.

| Case | True | Before | Now |
|---|---|---|---|
| N+ bar centred between two ties | 20.015 um | 19.990 um | 20.016 um |
| N+ bar centred between two ties | 19.985 um | 19.985 um | 19.985 um |
| N+ bar centred between two ties | 7.333 um | 7.333 um | 7.333 um |

The test asserts that each figure lies between the true distance and 1 nm above it. The
earlier tie tests read as before. The drawn column reads 2.559 um before and after.
