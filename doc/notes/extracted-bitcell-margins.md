# Cell margins on the extracted bitcell

Figures: `signoff sim signoff/pharam.toml hold write retention -j 8` over all the rows of the
three cell benches, with a layout key for `pharam_bitcell` added to `signoff/pharam.toml`
for that run only, so that the benches simulated the bitcell's capacitance-only extraction.
None is from the model.

## What failed

The hold rows read as before within 2 mV (worst mean 387.8 mV against 389.7 mV on the
schematic cell, largest sigma 10.3 mV against 10.8 mV). Three of the 1,000 write and
retention samples gave no figure:

| Bench | Corner and sample | Failure |
|---|---|---|
| write | ss, -40 C, 1.08 V, sample 24 | 'timestep too small' on the bench's wordline buffer at the flip, 14.7 us into the ramp |
| write | sf, 125 C, 1.08 V | the same, 14.1 us into the ramp |
| retention | ff, -40 C, sample 49 | a Q sweep rose by 1.0 mV, which the retention script refuses as non-monotonic |

## Cause

The extracted cell carries its own junction areas and perimeters and the wire capacitance of
its storage nodes. The write flip and the lowest retention steps are the two places where
the benches already sit closest to their numerical limits (see the notes on the write
access width and on the retention sweep floor), and the small change was enough to tip three
samples over.

## What stands

The cell rows stay on the schematic bitcell, whose ad, as, pd and ps are those of the drawn
diffusion. The macro benches simulate the extracted column, which holds the drawn cell 16
times. Moving the cell rows to the extracted cell needs the write bench to survive the flip
without the step collapsing, and the retention script to tell a 1 mV rise caused by leakage
from a real fold, before the layout key is added.

## Now

The write bench is a DC sweep that follows the held state (see the note on the write sweep),
and the retention script takes a slow rise of up to 5 mV as leakage (see the note on
retention cost). Both failing cases above were run again on the extracted bitcell and gave
figures. The bitcell has its layout key in `signoff/pharam.toml`, and the hold, write and
retention rows simulate its extraction.
