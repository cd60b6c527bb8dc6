# Retention sweep floor and write tolerance

Figures: `signoff sim signoff/pharam.toml write` and `... retention` over all corners, on
the schematic. None is from an extracted layout or the model.

## What failed

In the first run over all corners, 8 of the 500 retention samples gave no figure:
"lobe still open at 50 mV, the last step". One write sample, ss at -40 C, seed 31, stopped
with 'timestep too small' on the wordline buffer at 15 us, during the flip.

## Cause

The retention sweep stopped at 50 mV. A cell that mismatch tips to one state keeps the
lobe of that state, and at 50 mV it was still above the 20 mV closing level, so the
closing supply was not in the sweep. A square can be no larger than half the supply, so
only a floor under 40 mV bounds every sample.

The write flip is a fast regenerative event inside a 20 us ramp. With KLU the step
collapsed there in a few samples. Setting reltol 1e-4 alone only moved the failure: the
seed 31 sample then passed, and three others (tt and ss at -40 C, sf at 125 C) stopped the
same way. With the Sparse 1.3 solver all four ran through.

## Fix

The retention sweep takes one more 25 mV step, down to 25 mV, where every lobe is below
20 mV. The write bench selects Sparse 1.3 and reltol 1e-4 for itself. It is one cell, so the
cost is small, and KLU stays for the whole-macro benches.
The retention sample at ff, -40 C, seed 21 now reads 111.6 mV. The write bench was rerun
with `signoff sim signoff/pharam.toml write` over all five corners, both temperatures and
50 samples each: all 500 samples gave a flip voltage, with the worst mean 238.5 mV (sf,
-40 C) and the largest sigma 26.0 mV (ss, -40 C).

## The 25 mV step

The retention rerun over all corners then failed 24 of 500 samples, all hot or at ff, all at
the new 25 mV step: "Q sweep: non-monotonic, output rises 1.3 mV", up to 3.4 mV. At 25 mV
the leakage from the bitlines at vdd bends the transfer curves by more than the 1 mV ripple
floor. In every one of these samples both lobes were already under 20 mV at 50 mV, so the
step could not move the figure. The retention code now stops reading steps once both lobes
have closed, and a bent step before that still fails (tests/test_margins.py).
