# Write margin as a DC sweep

Figures: `signoff sim signoff/pharam.toml write --corner ss -j 2` with the bitcell's layout
key set, so that the bench simulated the bitcell's capacitance-only extraction, once with the
transient ramp and once with the DC sweep (ss, 1.08 V, -40 and 125 C, 50 samples each), and
single ngspice runs of the failing sample's deck. None is from the model.

## What failed

On the extracted bitcell the write bench's 20 us transient ramp stopped with 'timestep too
small' at the flip in 1 of the 100 runs at ss (sample 24 at -40 C, on the wordline buffer's
inner node, 14.65 us into the ramp). The same fragility voided 86 of 500 runs of the planted
pull-up fault, so a cell that could not be written gave no figure instead of a low one.

## Cause

The flip is a regenerative event of a few picoseconds inside a ramp that the solver crosses
in 50 ns steps. Whether the step collapses there is chaotic: a trapezoidal run, a KLU run, a
20 ns cap or an ideal wordline source each passed the failing sample, while a lower gmin did
not, and a different cell or mismatch draw fails a different sample.

## Fix

The bench now sweeps the bitline in a DC sweep from above vdd, where 100 ohm switches hold the
preset state, down to -0.3 V in 2 mV steps. Each point starts from the one before, so the held
state is followed until it vanishes, and the flip is a jump between two points with no time
step to collapse. The flip voltage is the midpoint of those two points, within 1 mV. A cell
that flips only below ground reads a negative flip voltage. A cell that still holds at -0.3 V
reads -300 mV, a bound above its true flip voltage. The script fails a sweep that stops above
-0.25 V, a bitline that rises, or a step wider than 5 mV.

On the failing sample the transient (where it ran through) and the sweep agree within 1 mV:

| Deck | Q side | QB side |
|---|---|---|
| transient, trapezoidal | 330.8 mV | 287.2 mV |
| transient, KLU | 331.3 mV | 287.3 mV |
| transient, 20 ns cap | 331.0 mV | 287.0 mV |
| DC sweep, 1 mV steps | 331.4 mV | 287.4 mV |
| DC sweep, 0.2 mV steps | 331.2 mV | 287.0 mV |

Over the 50 samples at each temperature:

| ss, 1.08 V | Transient mean | DC sweep mean | Sigma, DC sweep | Largest change of one sample |
|---|---|---|---|---|
| -40 C | 313.13 mV (49 runs) | 313.14 mV | 20.51 mV | 2.3 mV |
| 125 C | 377.61 mV | 377.18 mV | 19.45 mV | 2.0 mV |

Both sides of one run take about 0.4 s of CPU against 0.35 s for the transient.

The model's own write run (`pharam/model.py`) measured its ten cells a group in the same
20 us transient ramp. With the bitcell's layout key it simulates the extracted cell too, and
in the fresh-clone run one of its groups at ss, -40 C, 1.08 V stopped with 'timestep too
small'. Its retry with a finer cap went through, but the run was void. The model's write is
now the same DC sweep as the bench, with its ten cells in one deck, and no retry is left.

The first DC version of the model swept ten cells in one deck. At ss, -40 C, 1.08 V every
cell of a group flipped at the same 330.1 mV, and the sigma fell to 12.9 mV: the first flip
sent ngspice into gmin stepping, which landed every other cell in its flipped state. The
model now sweeps one cell a deck, and reads a mean of 312.7 mV and a sigma of 20.3 mV there
(`signoff sim signoff/pharam.toml model --corner ss --at temp=-40 --at vdd=1.08 --at
vdda=1.08`), against 313.1 and 20.5 mV from the write bench.
