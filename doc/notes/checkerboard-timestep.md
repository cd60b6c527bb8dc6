# Checkerboard stops at 0.95 V

## What failed

Once the control block was simulated from its extraction, checkerboard runs at 0.95 V and
25 MHz stopped with 'timestep too small' on the bench's CLK driver, so the row
`checkerboard_0v95_25mhz` had no value there. The runs at 1.2 and 1.32 V finished.

| Run | Control block | Condition | Stopped at | Node named |
|---|---|---|---|---|
| fresh-clone `.ci/run` of 421fb1a | extracted, six rows | ss, 0.95 V | 101.0 ns | clk |
| same | same | fs, 0.95 V | 1081.5 ns | xtb.xdrv_clk.net1 |
| `signoff sim signoff/pharam.toml checkerboard --corner CORNER --at vdd=0.95 --at vdda=0.95 --at period=4e-8` | extracted, seven rows with the clock gates | tt, 0.95 V | 82.2 ns | xtb.xdrv_clk.net1 |
| same | same | sf, 0.95 V | 381.0 ns | xtb.xdrv_clk.net1 |

## Cause

The checkerboard ran gear integration at reltol 2e-3, looser than the configuration's 1e-3,
to save CPU time (`doc/notes/ci-cpu-budget.md`). At 0.95 V the bench's clock driver, loaded
by the extracted clock pin and its coupling to the D, CE and WE pins, no longer converged at
some steps at that tolerance. The stops fall at various times in the cycle, while the clock
driver itself is idle, so no one edge of the stimulus causes them.

## Attempts

Each ran the ss case at 0.95 V to 160 ns, with the six-row control block.

| Setting | Result |
|---|---|
| reltol 2e-3, as before | stopped at 101.0 ns |
| `itl4=30` beside it | stopped at 101.0 ns |
| `abstol=1e-13` beside it | stopped at 101.0 ns |
| `vntol=1e-7` beside it | stopped at 101.0 ns |
| `rshunt=1e12` beside it | stopped at 101.0 ns |
| `chgtol=1e-15` beside it | finished, 510 timepoints |
| reltol 1.5e-3 | finished, 227 timepoints |
| reltol 1e-3 | finished, 271 timepoints |
| a retry at reltol 1e-3 from the deck's control section after a stop | ngspice finished the second run, but signoff voids a run whose log holds an ngspice error |
| `.option reltol` lines in `.if` and `.else` by supply | ngspice applies an `.option` line whatever the condition, so the run stopped where it had |

## Fix

The deck sets reltol in its control section: 1e-3, the configuration's own, in the runs
below 1 V, and 2e-3 at 1.2 and 1.32 V, where no run has stopped. The five 0.95 V runs pay
for the tighter tolerance in CPU time (see `doc/notes/ci-cpu-budget.md`).

In the fresh-clone `.ci/run` of commit fd82a3f all eleven checkerboard runs finished and
read 512 bits with no error. The five 0.95 V runs took 1225 to 1542 s of analysis each,
against 962 to 1141 s for the runs at 1.2 and 1.32 V.
