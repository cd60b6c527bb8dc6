# Cell margin benches

Figures: the write bench deck on the schematic at tt and 1.08 V, one run without mismatch at
each ramp. None is from an extracted layout or the model.

The hold, write and retention benches measure the bitcell alone, and their post scripts in
`pharam/` turn the tables into figures. Two first attempts gave wrong numbers, and they are
recorded here so that you don't repeat them.

## Write ramp

The write bench first ramped the swept bitline from vdd to 0 in 200 ns. At 1.08 V and tt the
flip voltage read about 5 mV low, and the Q side read 1.1 mV below the QB side, which looked
like a real asymmetry of the cell. Both came from the flip lagging the static trip point, and
the lag is longer on Q because the read driver's gate loads it. A 2 us ramp still read 1 mV
low. The bench now ramps in 20 us, where the sides agree to 0.3 mV. The transient takes about
the same number of timepoints at either speed, because the solver takes long steps on the slow
ramp.

| Ramp | Q side, -40 C | QB side, -40 C | Q side, 125 C | QB side, 125 C |
|---|---|---|---|---|
| 200 ns | 286.45 mV | 287.56 mV | 343.70 mV | 344.92 mV |
| 2 us | 290.70 mV | 290.95 mV | 349.13 mV | 349.13 mV |
| 20 us | 291.54 mV | 291.83 mV | 349.86 mV | 349.86 mV |

## Retention closing point

The retention script first took the supply where the fixed lobe's square reached zero. With
mismatch, four of five samples failed as "still open at the last step". A cell that mismatch
tips towards one state loses the other lobe first, and from then on the favoured state is the
only one, so its lobe shrinks to a sliver that never reaches zero. Leakage from the write
bitlines, held at vdd, keeps that sliver at 10 to 15 mV at 50 mV of supply. A step at 25 mV
made it worse, because the leakage lifts both storage nodes above the supply there and the
curves no longer form a butterfly.

The script now treats a lobe below 20 mV as closing and extends the line through the last two
steps above that to zero. The square falls linearly with the supply down to about 20 mV, so
the closing point of a lobe that does close is found within a few millivolts, and a favoured
lobe lands below the nominal value instead of failing the run. The bench then stopped at
50 mV; the note on bench limits tells why it now goes down to 25 mV.
