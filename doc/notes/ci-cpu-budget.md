# CI CPU budget

Figures: ngspice's own `rusage` of the runs named below, all on one thread while other runs
shared the machine, so seconds vary by about 20% and the iteration counts are the steadier
measure. The slices are the checkerboard deck cut to its first 12 or 15 cycles. Unless a
line says otherwise they simulate the extracted column. None is from the model.

## What failed

The first fresh-clone `make test` used 374 CPU minutes on 8 cores. A CI machine may have
only 2 cores and CI has 120 minutes, so the whole run must stay within 250 CPU minutes, and
the drawn column, the model and the self-test flow still had to fit in it. The eleven
checkerboard runs alone took 199 minutes, and the thirteen access runs 85, most of that in
the 1 us keeper hold.

## Cause

Every accepted timepoint of the whole macro costs 4 to 7 Newton iterations of about 20 to
30 ms, nearly all of it device evaluation of about 3,900 transistors. A checkerboard cycle
needs about 70 timepoints however the step is capped, because its edges follow one another
through the cycle. The operating point of the whole macro with the array preset never
converges by plain Newton, and its gmin stepping takes 300 to 400 iterations at about 170 ms
each (a load in the operating point cost about seven times one in the transient).

## Attempts

| Attempt | Run | Result |
|---|---|---|
| Keeper hold moved out of the access bench, caps set for idle time | one run of each bench at tt, see `bench-cpu-time.md` | an access run from 7 to 2.6 CPU minutes, power-down 257 to 167 s, column 50 to 7 s |
| Checkerboard cap from period/50 to 1 ns, gear | 12-cycle slice, tt, schematic column | 7,102 to 6,375 iterations |
| Trapezoidal integration, 1 ns cap | same slice | 5,522 iterations, 22% fewer than gear |
| Cap of period/4 at 40 ns | 12-cycle slice at 25 MHz, trap | 6,584 to 5,692 iterations |
| Start with `uic` from the preset, no operating point | 12-cycle slice, tt | the operating point's 70 s saved, but the bench's clock buffer glitched at power-up and the checkerboard script counted 67 edges for 66 cycles, so not kept |
| reltol 2e-3 in the checkerboard | 12-cycle slice, tt, trap | 5,202 to 3,850 iterations |
| trtol 14 in the checkerboard | same slice | 3,903 iterations, not kept beside reltol |
| abstol 1e-9, vntol 1e-4 | same slice | 4,985 iterations, 4%, not kept |
| Trap at reltol 2e-3 and 1e-3 | 15-cycle slice, ss, 1.32 V | 'timestep too small' on the bench clock buffer at 2e-3 (and in the whole ss run), 7,026 iterations at 1e-3 |
| Gear at reltol 2e-3, period/4 cap | same slice | 7,230 iterations, no failure, kept |
| `noopiter` on the whole macro | the operating point alone, tt | 412 to 311 iterations, 76 to 54 s, kept in the testbed that every whole-macro bench includes |
| `bypass=1`, then `itl4=20`, beside the kept settings | 12-cycle slice, tt, extracted column | 5,005 iterations and 229 to 230 s for each, the same as without, so neither changed the cost |
| `chgtol=1e-13` | same slice | 'timestep too small' on the bench clock buffer at 31 ns |

## Fix

The checkerboard runs gear at reltol 2e-3, with a step cap of a quarter period, and the
testbed that every whole-macro bench includes sets `noopiter`. The bench checks levels a whole cycle apart, so the looser tolerance does not
touch what it measures, and the access bench keeps reltol 1e-3 for the timing. `.ci/run`
prints the CPU minutes of the whole run beside its wall time (the user and system time of
every child, from the shell's `times`).

## Where the budget stands

The fresh-clone `.ci/run` of this release, with the extracted column in every whole-macro
bench, took 3097 s of wall time and 380.1 CPU minutes on 8 cores, and a run of the same code
before the last documents 3131 s and 371.6 CPU minutes. The 250-minute budget is not met and
stands in `signoff/pending` as `ci_cpu_budget`. From the `Total elapsed time` of each ngspice
run in the earlier run:

| Bench | Runs | CPU minutes |
|---|---|---|
| checkerboard | 11 | 206.5 |
| access | 12 | 46.9 |
| power | 3 | 18.8 |
| powerdown | 5 | 14.4 |
| wake | 8 | 12.8 |
| keeper | 2 | 4.3 |
| standby | 2 | 3.4 |
| column, in both configurations | 10 | 1.2 |
| hold, write, retention and the rest | 1,500 and more | about 63, the remainder |

The checkerboard runs took 965 to 1332 s each with eight runs sharing the machine, against
about 1315 s for the typical run on the schematic column before. The extracted column's
bitline capacitance (RBL about 24 fF of wire against 6 fF estimated) lengthens every
bitline edge, and this ate most of what the tolerance and the caps had saved. The budget
needs a larger step than any tried here. Most of each iteration evaluates the 2,048 cell
transistors, which sit idle in all but one row of every cycle.

The model bench came after that run. It simulates the whole macro's access transient in every
run, beside its block runs and its Monte Carlo, and one run took 4.2 CPU minutes at tt,
1.08 V and -40 C (2.6 of them in the access transient). The whole run gains its 10 runs for
`model_access_error`, 2 for `model_keeper_ratio` and 2 for the planted keeper fault, about
60 to 80 CPU minutes against the plan's 20.

With the model, the self-test, its flow and the planted faults in, the fresh-clone `.ci/run`
of commit 77ac528 took 3083 s of wall time and 368.9 CPU minutes on 8 cores. From ngspice's
`Total analysis time` of each run in that run:

| Bench | Runs | CPU minutes |
|---|---|---|
| checkerboard | 11 | 168.9 |
| access | 12 | 32.9 |
| model (ngspice runs of its 12 commands) | 12 | 32.6 |
| power | 3 | 15.6 |
| powerdown | 5 | 11.6 |
| wake | 8 | 10.5 |
| keeper | 2 | 3.7 |
| standby | 2 | 2.8 |
| everything else (cell margins, block benches, faults, flow, model loading) | | about 90 |

The budget stays open as `ci_cpu_budget`. On a 2-core machine the run would need about 185
minutes, past CI's 120.

## The macro drawn

With the control block placed, routed and extracted, the whole macro assembled and signed off
in two more configurations, the fresh-clone `.ci/run` of commit fd82a3f (empty HOME, the
shared folder beside it, 8 cores, nothing else running) took 3924 s of wall time and
447.6 CPU minutes, against 330.3 for the last release. The run grew, against the rule that
no step may grow it. From ngspice's `Total analysis time` of each run, against the same
figures of the first fresh-clone run of the drawn macro (commit 421fb1a, six-row control
block, data flops clocked on every read, every checkerboard at reltol 2e-3):

| Bench | Runs | 421fb1a | fd82a3f | Why it grew |
|---|---|---|---|---|
| checkerboard at 0.95 V | 5 | 52.8 min (two runs stopped early) | 114.3 min | reltol 1e-3, needed to finish at all (`checkerboard-timestep.md`) |
| checkerboard at 1.2 and 1.32 V | 6 | 87.2 min | 105.1 min | the extracted control block with its clock gates, 648 fF of wiring and 58 cells |
| access | 12 | 27.2 min | 32.9 min | the same |
| power | 5 | 24.5 min | 25.7 min | |

The configurations of the control block (one OpenROAD run, DRC, LVS and the control bench at
three corners) and of the macro (DRC, LVS and extraction of 3,727 devices, and one access
transient) add about 10 CPU minutes. The 0.95 V checkerboards cannot go back to 2e-3, and the
extracted control block cannot leave the whole-macro benches. On a 2-core machine the run
would need about 225 minutes, against CI's 120, so `ci_cpu_budget` stays open. The way to
pay it back is the one the replica-timed cycle's plan gives: the model's reference access on
a critical-path netlist in place of the whole macro, and benches that simulate the array's
idle rows less often.

## Operating point and tolerances of the whole macro

ngspice evaluates every PSP103 instance at every Newton iteration, and bypass does not apply
to them, so the idle cells cost as much as the switching ones: 55 to 60% of each iteration
of the whole macro goes to the 2,048 cell transistors in the rows that are not accessed. No
tolerance removes that share, and the settings that cut iterations moved the internal edges:

| Setting, against gear at reltol 1e-4 | Effect | Kept |
|---|---|---|
| trtol 14 | about 23% fewer iterations, with trapezoidal integration; clk_pre, PRE_B and the bitline edges moved by 0.24 to 0.38 ns | no |
| trapezoidal integration | the same edge errors as trtol 14 | no |
| gear at reltol 2e-3 | edges within 0.06 ns | in the checkerboards only |

Every whole-macro preset now sets `.ic` on Q alone (`pharam/stimulus.py`). The latch settles
QB in the operating point, and each `.ic` node makes ngspice scan a matrix row at every
iteration. On the standby bench at tt, 1.2 V (`signoff sim signoff/pharam.toml standby
--corner tt -j 1`, extracted column, one run of each preset while other runs shared the
machine), the operating point took 36.5 s with Q and QB set and 21.9 s with Q alone at
125 C, and 31.2 s against 29.7 s at 27 C. Both presets gave the same leakage to every printed
digit (1.1996 and 0.0399186 uA).

With the bitcell, the decoder and the header extracted, `.ic` on Q alone, the retention bench
at 50 points a sweep, the write margin as a DC sweep and the header drop at 125 C as well,
the fresh-clone `.ci/run` of commit f1194a2 took 2745 s of wall time and 330.3 CPU minutes on
8 cores, against 368.9 for the last release. The 250-minute budget is still not met and
stays in `signoff/pending` as `ci_cpu_budget`. On a 2-core machine the run would need about
165 minutes, past CI's 120.
