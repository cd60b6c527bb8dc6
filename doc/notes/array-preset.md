# Array start state and solver

Figures: ngspice runs of the power bench deck on the schematic, tt, 1.2 V, one thread, cut to
40 ns; the CPU times are ngspice's own `rusage`. None is from an extracted layout or the model.

## What failed

After the step cap of the whole-macro run time note, the typical power run stopped at 1.7 ns
with 'timestep too small' on a bench clock buffer, before the first clock edge. The
checkerboard runs at tt still needed more than 55 CPU minutes, and the access runs at -40 C
and at 125 C passed their 30-minute time-out.

## Cause

Nothing set the 256 latches at time zero. The operating point leaves each symmetric cell
near its metastable point, and in the first nanoseconds all of them resolve at once, which
drives the step to zero or to many small steps. With the latches preset by `.ic`, the
Sparse 1.3 solver then spent more than six minutes in the operating point without finishing.

A 40 ns slice of the power bench at tt, 1.2 V, with the preset, on one thread:

| Solver, reltol | Accepted timepoints | Transient iterations | CPU s, operating point | CPU s, transient |
|---|---|---|---|---|
| Sparse 1.3, 1e-4 | not reached | not reached | more than 360 | not reached |
| KLU, 1e-4 | 1128 | 5253 | 65 | 128 |
| KLU, 1e-3 | 583 | 2369 | 66 | 65 |

Active power read 0.2245 mW at 1e-4 and 0.2275 mW at 1e-3 over the same window, and the
header drop 0.846 mV and 0.869 mV.

## Fix

Every whole-macro bench but access, which had one already, presets the array: the
checkerboard bench with the inverse of its first writes, so that each first write flips
every cell, the power bench with the inverse of each written word, and the standby and
power-down benches with the checkerboard. The presets are typed out by `pharam/stimulus.py`.
All simulations use KLU and gear at reltol 1e-3.
