# Monte Carlo of the model

Figures: the model's own decks on the schematic bitcell at tt, 1.08 V and -40 C, 50 cells
with the kit's `mos_tt_mismatch` section and seed 1, run from `pharam/model.py` outside
`signoff` on the header and netlist of a `signoff sim signoff/pharam.toml model --corner tt`
run, and the retention bench of `signoff sim signoff/pharam.toml retention --corner tt`. None
is from an extracted layout. The figures are inputs of the model, not its output.

The model simulates 50 copies of the bitcell in one deck, and every copy gets its own
mismatch draw. The hold deck sweeps every cell's storage nodes at once from one source, and
each cell's force scales the sweep to its own supply, so the retention search can give every
cell its own array supply in the same sweep. Three attempts gave wrong numbers, and they are
recorded here so that you don't repeat them.

## The path of the node not swept

In the first hold deck both forces of a cell followed the sweep, and the resistor that opens
the node not being swept (1e12 ohm, as in the hold bench) returned to the swept level instead
of to 0 V. Seven of the 700 retention trials then gave bent curves that the butterfly code
refuses, up to 5.7 mV of rise at 68 mV of array supply. Near the retention voltage the cell's
currents are a few femtoamperes, so even the 1e12 ohm path lifted the node. The force of the
node not swept now stays at 0 V, as in the hold bench, and no trial has been bent since.

## Retention search

The retention voltage is found by bisection on each cell's own array supply, separately for
each lobe, between the array supply and a floor of 35 mV, where no lobe can reach the 20 mV
closing level. The first search took its closing supply from the line through its two lowest
open trials, as the retention script does with its last two open steps. Those trials were
a few millivolts apart, where a favoured lobe flattens into its leakage sliver, and the line
reached zero far too low: up to 65 mV below the staircase of the retention bench on the same
cells, and a sigma of 32 mV against 24 mV.

The search now takes one more trial 25 mV (the retention bench's step) above its lowest open
trial, and the line through those two. On the same 50 cells it agrees with a 24-step
staircase of the retention bench within 5.1 mV on every cell that the staircase could read:

| Lobe | Staircase, mean / sigma | Search, mean / sigma | Largest difference |
|---|---|---|---|
| Q high | 99.2 / 20.2 mV (49 cells) | 97.2 / 24.6 mV (50 cells) | 3.0 mV |
| Q low | 101.2 / 22.6 mV (49 cells) | 101.8 / 23.9 mV (50 cells) | 5.1 mV |

The staircase lost one cell to a bent sweep at its 25 mV step. The retention rows at the same
corner, on their own 50 draws, read 97.0 mV mean and 24.3 mV sigma.

A trial whose curves are still bent past the tolerance of the butterfly code is taken as
closed, because the latch no longer sets the state there, and this can only raise the
retention voltage. The model prints how many trials were taken so as
`retention_bent_sweeps`.

## Write flips

The write deck runs ten cells a transient, each with its own held-bitline buffer, because a
transient with all 50 cells took 37 s a side: every flip forces short steps on every cell.
At tt, 0.95 V and 27 C one group of ten stopped with 'timestep too small' on the wordline
buffer during a flip, the failure that the write bench's note describes. The same cells ran
through with a 20 ns cap, with trapezoidal integration, with KLU, and at reltol 1e-3, and 20
other groups at that condition ran through as they were. A group that stops this way is now
run once more with a 10 ns cap, and the model prints the count as `write_reruns`. The time
grid alone moves a flip voltage by up to the ramp's fall in one 50 ns step, 2.7 mV at 1.08 V:
two runs of the same 50 cells whose step caps were written as 50n and 5e-08 differed by up
to 2.7 mV a cell and by 0.2 mV in the mean. The write bench has the same resolution.

At tt, 1.08 V and -40 C the write flip reads 323.3 mV mean and 21.7 mV sigma, against 323.2
and 21.8 mV in the write bench's rows at the same corner.
