# pharam

pharam is a 256-bit synchronous SRAM macro, 16 words of 16 bits, for IHP SG13G2 in sg13_lv
MOS devices. It is the packet and configuration buffer of a radio SoC, and it reads in 5 ns
at 1.08 V from -40 to 125 C and works from 0.95 to 1.32 V. Each bit is an 8T cell with a
decoupled two-transistor read port, so a read never disturbs the latch. The read bitline is
single-ended, precharged, held by a keeper and sensed by a skewed inverter. A PMOS header
cuts the array supply in power-down, and the data is lost.

![pharam](doc/pharam.png)

The whole macro is drawn: one GDS of 66.83 x 119.08 um (7,958.1 um2), clean in the kit's DRC
and in LVS against `cells/pharam.sp`, with its pins on metal, a boundary and a LEF abstract
(`build/layout/pharam.lef`) that the sign-off run checks. The kit's smallest single-port SRAM
macro, RM_IHPSG13_1P_256x16, is 236.8 x 118.78 um (28,127 um2) in the kit's LEF for 4 kb, so
pharam takes 28% of its area for a sixteenth of its bits. Its 8T cell and its own decoder,
control and header suit a small buffer that must read in 5 ns at 1.08 V and keep working at
0.95 V, where a compiled array's density does not pay.

| Block | Drawn by | Size |
|---|---|---|
| 16 columns (16 bitcells, precharge, keeper, sense, output latch, Q driver, write driver) | `layout/pharam_column.py`, with `layout/pharam_bitcell.py` | 2.90 x 89.54 um each |
| Row decoder and wordline drivers, rotated kit cells | `layout/pharam_rowdec.py` | 12.63 x 89.78 um |
| Power-down header, 64 fingers of 2 um | `layout/pharam_header.py` | 7.80 x 56.48 um |
| Control block, 58 kit cells placed and routed by OpenROAD | `layout/pharam_ctrl.py`, `layout/pharam_ctrl.tcl` | 66.83 x 28.70 um |
| Macro, blocks abutted and joined by straight straps | `layout/pharam.py`, `layout/pharam_lef.py` | 66.83 x 119.08 um |

Each block is clean in DRC and LVS in a sign-off configuration of its own, with one row on
that block alone, and the assembled macro in `signoff/pharam_macro.toml`. Every figure below
says which view it comes from. In `signoff/pharam.toml` every whole-macro bench simulates
the capacitance-only extractions of all five blocks (the column in all 16 places), joined by
the ideal nets of `cells/pharam.sp`, and the cell margin benches simulate the extracted
bitcell. The macro's own row simulates the extraction of the whole assembled GDS, with the
straps between the blocks.

A March C- self-test controller with two retention pauses (`rtl/pharam_bist.sv`) comes with
the macro, with a behavioural model of the macro for SoC simulation (`rtl/pharam.sv`). The
controller is placed and routed with the kit's stock OpenROAD flow. A Python model predicts
the read access from block runs and the bit-fail probability from the cell margins.

`doc/datasheet.rst` is the user guide: pins and their coordinates, operation, timing, power,
margins, the model, every specification row with its figure and the run that made it, and
the layout. `doc/selftest.rst` tells the tester how to run the self-test.

## Block diagram

```
  CLK CE WE PD A[3:0] D[15:0]                         VDDA
        |                                               |
  +-----v------------------+    PD              +-------v--------+
  | pharam_ctrl            |------------------->| pharam_header  |
  | input flops, clock     |                    | PMOS header    |
  | buffer, delay chain    |                    +-------+--------+
  +--+-----------+------+--+                            | VDDAV
     | A, WCLK,  | DQ   | PRE_B, LAT, WEN_DRV           |
     | RCLK      |      |                               |
  +--v--------+  |  +---v-------------------------------v---+
  | pharam_   |  +-->  16 x pharam_column                    |
  | rowdec    |     |  16 x 8T cells, RBL precharge, keeper, |---> Q[15:0]
  | 4 to 16   |====>|  skewed sense, latch, Q driver,        |
  +-----------+     |  write driver                          |
   WWL[15:0],       +----------------------------------------+
   RWL[15:0]
```

## Layout

The macro's picture at the top shows the decoder left of the 16 columns, the header strip
right of the cells and the control block under both. The block pictures below lie on their
side, bottom edge at the left. The column is 2.90 by 89.54 um, the decoder abuts its left
edge with its wordlines at the column's heights, and the header strip lies along the array's
other edge. Q leaves each column's foot on Metal5 and runs straight down across the control
block, which routes on Metal2 to Metal4 only, to the macro's bottom edge beside D. The
floorplan, pins, straps and power plan are in `doc/notes/macro-layout.md`, and the control
block's placement in `doc/notes/ctrl-layout.md`. `make pictures` draws every picture from
`build/layout/`.

| Block | Size | Picture |
|---|---|---|
| Column, 16 bitcells above the periphery | 2.90 x 89.54 um | ![column](doc/pharam_column.png) |
| Row decoder, rotated kit cells, one driver row per cell row | 12.63 x 89.78 um | ![decoder](doc/pharam_rowdec.png) |
| Header, 64 fingers of 2 um with its driver | 7.80 x 56.48 um | ![header](doc/pharam_header.png) |

## Status

The figures below come from one whole `make test`, run by `.ci/run` on a fresh clone of
commit fd82a3f with an empty HOME and a copy of the shared folder beside it. Every row with
its figure, its condition and what was simulated is in the datasheet's results table.
"Extracted blocks" means the capacitance-only extractions of the drawn column (in all 16
places), decoder, header and control block, joined by the nets of `cells/pharam.sp`.
"Extracted macro" means the extraction of the whole assembled GDS.

| Figure | Limit | Result | Simulated |
|---|---|---|---|
| Read access, 1.08 V, -40 and 125 C, five corners | at most 5 ns | 3.110 ns (ss, -40 C) | extracted blocks |
| Read access, ss, 1.08 V, -40 C | at most 5 ns | 3.110 ns | extracted macro |
| Read access, tt, 1.2 V (stretch) | at most 3 ns | 1.806 ns | extracted blocks |
| Hold SNM, mean - 4 sigma, 1.08 V | at least 100 mV | 346.5 mV | extracted bitcell, 50 samples |
| Write margin, mean - 4 sigma, 1.08 V | at least 100 mV | 192.6 mV | extracted bitcell, 50 samples |
| Retention voltage, mean + 4 sigma | at most 700 mV | 321.3 mV | extracted bitcell, 50 samples |
| Checkerboard, 0.95 V 25 MHz and 1.32 V 100 MHz, five corners | 0 bits wrong | 0 | extracted blocks |
| Active power, tt, 1.2 V, 100 MHz, alternating write and read of checkerboard words, each write flipping all 16 bits | at most 0.3 mW | 0.297 mW | extracted blocks |
| Standby, whole macro, tt, 1.2 V, 27 C | at most 0.5 uA | 0.041 uA | extracted blocks |
| Header drop, 1.32 V, tt and ff, 27 and 125 C | at most 20 mV | 9.78 mV simulated (tt, 27 C), 11.9 mV with the drawn rails (tt, 125 C) | extracted blocks, and the drawn rails by `make rail-drop` |
| Delay chain beyond the decoder | at least 30% | 44.53% (ff) | extracted control block and decoder |
| Model access against the transistors, 1.08 V | at most 15% | 2.98 to 5.70% (ss, -40 C at the largest) | model and extracted blocks |
| Self-test bench and reset test | 0 | 0 failures, 0 unknown outputs | RTL in Icarus |
| Self-test flow, slow and fast Liberty, 5% derate | slack at least 0, no violation | setup 3.614 and 4.444 ns, hold 0.283 and 0.123 ns, 0 violations | routed self-test |
| Macro area | 8,000 um2 (plan budget) | 7,958.1 um2 | drawn macro |
| DRC, LVS and LEF of the macro; DRC and LVS of every block | clean, match | clean, match | drawn blocks and macro |

The run exited 0 with SIGNOFF PASS on every configuration: `signoff/pharam.toml` with all 39
specification items, the three goals and all four planted faults, and
`signoff/pharam_column.toml`, `signoff/pharam_ctrl.toml`, `signoff/pharam_header.toml`,
`signoff/pharam_macro.toml` and `signoff/pharam_rowdec.toml`. The run took 3924 s of wall time
and 447.6 CPU minutes on 8 cores.

The drawn control block costs read access and power. Its cells' own wiring slows the clock
path, so the access at ss and -40 C rose from 2.885 to 3.110 ns. It also put the active power
at 0.302 mW, over the 0.3 mW row, until the data flip-flops were clocked through clock gates
on writes only (`doc/notes/data-flop-clock-gates.md`).

These items stay open in `signoff/pending`:

- `ci_cpu_budget`. The run took 447.6 CPU minutes against a budget of 250, and against
  330.3 for the last release: the drawn control block's extraction, the clock gates' cells,
  the tighter tolerance of the 0.95 V checkerboards and the two new configurations
  (`doc/notes/ci-cpu-budget.md`). The budget is below what ngspice can do here, because it
  evaluates every PSP103 instance at every iteration and the idle cells are 55 to 60% of
  each; the attempts and their figures are in `doc/notes/ci-cpu-budget.md`.
- `input_timing`. The datasheet's input setup and hold predate the data flops' clock gates,
  and their rerun did not finish (`doc/notes/input-timing.md`). D's hold is longer behind
  the gates: a hold of 0.2 ns fails at ss, 0.95 V, -40 C, so the datasheet gives it no figure.
- The review findings not built yet (M3, M4, M9 to M11), the one left as drawn (M12) and the
  latch contacts' 0.2 um clearance (M7). Each line of `doc/design_review.rst` names its test
  or run.

There is no feedback amplifier and no self-biased block in pharam, so no stability or
start-up row applies.

## Building and checking

You need make, Python 3 with numpy, pytest and the klayout module, ngspice, Icarus Verilog,
Yosys, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, the IHP SG13G2 PDK under
PDK_ROOT, and `signoff`, the sign-off command that this project needs. `make plots` also
needs matplotlib. The layout
scripts run under `$PYTHON_EXE` where it is set, and under `python3` otherwise. Only a last line of
SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list, and is not a sign-off.

| Command | What it does |
|---|---|
| `make` | runs the typical checkerboard and prints its table |
| `make layout` | draws the bitcell, the column, the decoder and the header, places and routes the control block with OpenROAD, and assembles the macro with its LEF into `build/layout/` |
| `make pictures` | draws the layout pictures of the column, the decoder, the header and the macro into `doc/` |
| `make rail-drop` | adds the rail drop computed from the drawn straps to the header drop of the last `signoff run signoff/pharam.toml` and prints the table |
| `make test` | builds the generated netlist, the stimulus and the layout, runs the unit tests, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |
| `make generate` | rewrites `cells/pharam.sp` and `benches/stimulus/` after a change of the macro or a pattern |
| `make input-timing` | searches the setup and hold of A, D, WE and CE at ss and ff and prints the table, about 41 CPU minutes, not part of `make test` |
| `make flow` | runs the self-test's OpenROAD flow into `build/flow/` and prints its slacks and route violations |
| `make flow-picture` | draws `doc/pharam_bist_layout.png` from the routed self-test |
| `make selftest` | runs the self-test bench and the reset test in Icarus |
| `make access-sweep` | runs the access bench at four corners and four supplies (16 runs, about 45 CPU minutes) and writes `doc/access_sweep.csv`, outside CI |
| `make plots` | draws the datasheet's plots from `doc/access_sweep.csv` and `doc/model_sweep.csv` |
| `make model-sweep` | runs the model's Monte Carlo at tt against supply and temperature into `build/model_sweep.csv`, outside CI |
| `.ci/run` | installs what the checks use, runs `make test` and prints its wall time and CPU minutes |

`make test` is the test command that CI runs.

## Files

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a file; `cells/pharam.sp` is typed out by `cells/make_pharam.py` |
| `rtl/` | the self-test controller and the behavioural model of the macro |
| `tb/` | the self-test bench, its decoder-fault wrapper and the reset test |
| `flow/` | the self-test's flow script, its ORFS configuration, SDC, report script and layout picture script |
| `benches/` | ngspice decks, one a bench; `benches/stimulus/` is typed out by `pharam/stimulus.py` |
| `layout/` | klayout.db scripts of the bitcell, the column, the decoder, the header and the macro, the macro's LEF writer, the control block's OpenROAD script and its driver, their shared layer table, the rail resistance script and the script of the layout pictures |
| `pharam/` | measurement code: butterfly square, write flip, retention voltage, checkerboard, the input timing search, the layout rule script; the model and its sweep; the datasheet tables and plots |
| `tests/` | unit tests of the measurement code, with their own inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | `pharam.toml` (the macro's rows on its extracted blocks, kind models), `pharam_column.toml`, `pharam_rowdec.toml`, `pharam_header.toml` and `pharam_ctrl.toml` (the drawn blocks, kind analog), `pharam_macro.toml` (the assembled macro, kind analog), the copy of the locked rows, and the pending list |
| `doc/` | the datasheet and its plots, the self-test guide, the design review table, the design notes, and the recorded sweeps |
