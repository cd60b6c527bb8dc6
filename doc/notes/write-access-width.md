# Write access width

Figures: the write bench on the schematic, `signoff sim signoff/pharam.toml write --corner C`
at each of the five corners, 50 fixed-seed samples at -40 and 125 C, 1.08 V. None is from an
extracted layout or the model.

## What failed

The write margin was the thinnest of the three cell margins. The first whole run read a mean
of 238.5 mV (sf, -40 C) and a sigma of 26.0 mV (ss, -40 C), so mean minus 4 sigma was
134.4 mV against the specification's 100 mV. A drawn cell adds junction and wire capacitance
but no strength, so the drawn write margin has no room to lose.

## Cause

The write access NMOS was 0.20 um wide against a 0.15 um pull-up, a ratio of 1.3. In the
8T cell the write access devices see only WWL, so they bear on the write margin alone, and
not on the hold or read margin.

## Fix

Both write access NMOS are now 0.30 um wide, the width of the pull-down. The access device
and the pull-down then share one straight diffusion in the drawn cell. At sf, -40 C the mean
rose to 275.0 mV and the sigma fell to 21.6 mV, so mean minus 4 sigma is about 188 mV.

| Corner, -40 C | Mean, 0.20 um | Mean, 0.30 um | Sigma, 0.30 um |
|---|---|---|---|
| tt | not rerun | 323.2 mV | 21.8 mV |
| ss | not rerun | 313.6 mV | 22.0 mV |
| sf | 238.5 mV | 275.0 mV | 21.6 mV |
| fs | not rerun | 379.0 mV | 21.7 mV |
| ff | not rerun | 341.3 mV | 21.2 mV |

With the wider device two of 100 samples (ss and fs, -40 C) stopped with 'timestep too
small' on the bench's wordline buffer at the flip. The bench now caps the step at 50 ns on
its 20 us ramp, and every sample ends, in about half the CPU time (about 1 minute a corner
for 100 runs).
