# pharam

pharam is a 256-bit synchronous SRAM macro, 16 words of 16 bits, for IHP SG13G2 in sg13_lv
MOS devices. It is the packet and configuration buffer of a radio SoC, and it reads in 5 ns
at 1.08 V from -40 to 125 C and works from 0.95 to 1.32 V. Each bit is an 8T cell with a
decoupled two-transistor read port, so a read never disturbs the latch. The read bitline is
single-ended, precharged, held by a keeper and sensed by a skewed inverter. A PMOS header
cuts the array supply in power-down, and the data is lost.

The critical column (16 cells, precharge, keeper, sense, output latch, Q driver and write
driver) is drawn in a klayout.db script, clean in the kit's DRC and in LVS, and every
whole-macro bench simulates its capacitance-only extraction in all 16 columns. The control
block, the decoder and the header are schematics with estimated wire loads.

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

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | Clock. A rising edge starts a read or a write. |
| CE | in | Access enable, sampled at the rising edge. Ignored while PD is high. |
| WE | in | Write when high, read when low, sampled at the rising edge. |
| A[3:0] | in | Word address, sampled at the rising edge. |
| D[15:0] | in | Write data, sampled at the rising edge. |
| Q[15:0] | out | Read data, valid t_ACC after the edge of a read and held until t_OH after the edge of the next read. |
| PD | in | Power-down, level sensitive. High turns the header off and clears the wordlines and write drivers at once. The next CLK edge must come at least t_PDR after PD falls. |
| VDD | supply | Periphery, 0.95 to 1.32 V. |
| VDDA | supply | Array, through the header. Equal to VDD in use and never above it. |
| VSS | supply | Ground. |

## Operation

A rising CLK edge captures A, D, WE and CE in flip-flops and releases the read bitlines,
which are then held only by their keepers. A delay chain of kit buffers opens the wordline
window once the address has passed the decoder, with at least 30% margin (36.5% at ss in
the `ctrl` bench of the run below, schematic). On a read, the selected RWL rises, a cell
holding 1 pulls its read bitline down, and the skewed inverter trips about 0.45 V below VDD
(tt, 1.2 V, from a DC sweep of the sense on the schematic; see `doc/notes/sense-trip.md`)
and turns its keeper off. The output latch is open during the window and passes the value
to Q. On a write, WEN_DRV pulls one write bitline of every column low before WWL rises. The
falling CLK edge closes the window, the wordlines fall first, then the write drivers let
go, and then PRE_B precharges the read bitlines for the next cycle.

Power-down is entered by raising PD at any time, also with the clock stopped high. The
header turns off, a small NMOS empties the array rail, and WCLK, RCLK and WEN_DRV are
cleared without a clock edge. You must leave the power-down recovery time from PD falling
to the next rising CLK edge. An edge that comes sooner can be ignored, because the CE
flip-flop is still leaving its reset, and the access is then lost without a sign. The array
rail is back within 0.43 ns of PD falling at every corner of the run below, well inside
the recovery time (`wake` bench, extracted column, see `doc/notes/wake-recovery.md`).
Standby is the clock stopped with the header on, and the data is kept.

Q changes only on a read. It holds the data of the last read until the output hold time
after the next rising edge, and on every read it may move before it settles at the new data,
also when the data does not change, because the latch opens while the read bitline is still
precharged (see `doc/notes/output-hold.md`). A flip-flop that samples Q at the next edge must
have a hold time below the output hold time.

## Timing

All times are at the macro pins, at 50% of VDD.

| Parameter | Symbol | Min | Max | Condition | Run |
|---|---|---|---|---|---|
| Read access, CLK to Q | t_ACC | | 2.832 ns | 1.08 V, -40 and 125 C, five corners | access, extracted column |
| Output hold, CLK to the first change of Q | t_OH | 0.805 ns | | every corner, 1.08 V, and ff at 1.32 V, -40 C | access, extracted column |
| Power-down recovery, PD fall to CLK rise | t_PDR | 1 ns | | every corner | wake, extracted column |
| Array rail wake, PD fall to VDDAV at 90% | | | 0.43 ns | the rows of the wake bench | wake, extracted column |
| Input setup, A, D, WE and CE to CLK | t_S | 0.111 ns | | ss and ff, 0.95 to 1.32 V, worst at ss, 0.95 V, -40 C | input_timing, schematic control block |
| Input hold, CLK to A, D, WE and CE | t_H | 0.199 ns | | as above | input_timing, schematic control block |

t_S and t_H are taken where the input flip-flops' CLK to Q has grown by 10%, and
`make input-timing` prints them at every corner searched (`doc/notes/input-timing.md`).

## Layout

The column is 2.90 um wide, the pitch of the bitcell, and 89.54 um tall between rail centres:
16 bitcells of 2.90 um by 3.53 um above eight rows of periphery, 33.06 um tall. The bitcell is
drawn once and placed 16 times, odd rows mirrored so that neighbouring rows share their rails
and contacts. Every cell has its own substrate and well ties. `layout/pharam_bitcell.py` draws
the cell and `layout/pharam_column.py` the column, both into `build/layout/`, and
`doc/pharam_column.png` shows the column lying on its side, with the periphery at the left.

![pharam column](doc/pharam_column.png)

`pharam/layout_rules.py` measures two of the kit's rules on the drawn column, and the
configuration `signoff/pharam_column.toml` holds its figures as rows: the farthest N+ from a
substrate tie is 2.559 um (LU.b, at most 20 um), and the smallest space beside a wide line
is 0.480 um more than its rule (M1.e, M1.f, Mn.e, Mn.f and TM2.bR).

## Results

Every figure below comes from one whole `make test`, run by `.ci/run` on a fresh clone of
this release with an empty HOME (a run of the same code before its last documents gave the
same figures). It ended SIGNOFF OPEN on `signoff/pharam.toml`, with only the rows of `signoff/pending` failing,
and SIGNOFF PASS on `signoff/pharam_column.toml`. The last column says what was simulated.
"Extracted column" means the drawn column's capacitance-only extraction in all 16 columns,
with the control block, the decoder and the header as schematics. The cell benches use the
schematic bitcell with the junction areas of the drawn diffusion
(`doc/notes/extracted-bitcell-margins.md` tells why). Note that signoff's own row lines say
"on the schematic" for every row of a configuration of kind models, and its notes list the
blocks that stayed schematic. A margin row is taken over 50 fixed-seed mismatch samples at
each corner and temperature, and its goal combines the worst mean with the worst sigma. No
figure in this table comes from the model, and the model's rows were not in this run (see
[Model](#model)).

| Row | Condition | Limit | Figure | Bench, netlist |
|---|---|---|---|---|
| read_access | 1.08 V, -40 and 125 C, five corners | at most 5 ns | 2.832 ns (ss, -40 C) | access, extracted column |
| read_access_typical (stretch) | tt, 1.2 V, 27 C | at most 3 ns | 1.652 ns | access, extracted column |
| read_errors | 1.08 V, -40 and 125 C, five corners | 0 | 0 | access, extracted column |
| output_hold | 1.08 V, -40 and 125 C, five corners | at least 0.2 ns | 1.217 ns (ff, 125 C) | access, extracted column |
| output_hold_fast | ff, 1.32 V, -40 C | at least 0.2 ns | 0.805 ns | access, extracted column |
| keeper_held_clock | ff and fs, 1.32 V, 125 C, read of 0 held 1 us | at most 100 mV on Q | 0.032 mV (ff) | keeper, extracted column |
| hold_snm_mean | 1.08 V, -40 and 125 C, five corners, 50 samples | at least 100 mV | 389.7 mV (ff, 125 C) | hold, schematic cell, drawn junctions |
| hold_snm_sigma | as above | at most 110 mV | 10.8 mV (fs, -40 C) | hold, schematic cell, drawn junctions |
| hold mean - 4 sigma | worst mean and worst sigma | at least 100 mV | 346.5 mV | hold, schematic cell, drawn junctions |
| write_margin_mean | 1.08 V, -40 and 125 C, five corners, 50 samples | at least 100 mV | 275.3 mV (sf, -40 C) | write, schematic cell, drawn junctions |
| write_margin_sigma | as above | at most 245 mV | 22.0 mV (ss, -40 C) | write, schematic cell, drawn junctions |
| write mean - 4 sigma | worst mean and worst sigma | at least 100 mV | 187.2 mV | write, schematic cell, drawn junctions |
| retention_mean | -40 and 125 C, five corners, 50 samples | at most 700 mV | 204.6 mV (ss, -40 C) | retention, schematic cell, drawn junctions |
| retention_sigma | as above | at most 175 mV | 43.6 mV (fs, -40 C) | retention, schematic cell, drawn junctions |
| retention mean + 4 sigma | worst mean and worst sigma | at most 700 mV | 378.9 mV | retention, schematic cell, drawn junctions |
| checkerboard_typical | tt, 1.2 V, 100 MHz | 0 bits wrong | 0 | checkerboard, extracted column |
| checkerboard_0v95_25mhz | 0.95 V, 25 MHz, five corners | 0 bits wrong | 0 | checkerboard, extracted column |
| checkerboard_1v32_100mhz | 1.32 V, 100 MHz, five corners | 0 bits wrong | 0 | checkerboard, extracted column |
| active_power | tt, 1.2 V, 27 C, alternating read and write at 100 MHz | at most 0.3 mW | 0.274 mW | power, extracted column |
| header_drop | tt and ff, 1.32 V, 27 C, 100 MHz | at most 20 mV | 18.8 mV (tt) | power, extracted column |
| standby_leakage | tt, 1.2 V, 27 C, whole macro | at most 0.5 uA | 0.039 uA | standby, extracted column |
| standby_leakage_fast_hot (stretch) | ff, 1.2 V, 125 C, whole macro | at most 10 uA | 6.53 uA | standby, extracted column |
| rowdec_one_hot | five corners | 0 wrong lines | 0 | rowdec, schematic |
| rowdec_one_hot_0v95_cold | ss and sf, 0.95 V, -40 C | 0 wrong lines | 0 | rowdec, schematic |
| ctrl_one_hot | five corners, the control block's own timing | 0 wrong lines | 0 | ctrl, schematic |
| ctrl_order | five corners | 0 edges out of order | 0 | ctrl, schematic |
| ctrl_chain_margin | five corners | at least 30% | 36.5% (ss) | ctrl, schematic |
| column_errors | five corners | 0 | 0 | column, extracted column |
| column_read_0v95_cold | ss and sf, 0.95 V, -40 C | 0 | 0 | column, extracted column |
| header_write | five corners | 0 bits wrong | 0 | header, schematic |
| powerdown_cleared | five corners, clock stopped high | at most 50 mV | 0.056 mV (ff) | powerdown, extracted column |
| powerdown_collapse | five corners, 2 us of power-down | at most 200 mV | 1.89 mV (ff) | powerdown, extracted column |
| powerdown_wake | five corners, two words of opposite data | 0 bits wrong | 0 | powerdown, extracted column |
| wake_recovery | tt and ff, first write 1 ns after PD falls | 0 bits wrong | 0 | wake, extracted column |
| wake_recovery_1v08 | ss, sf and fs, 1.08 V, -40 and 125 C | 0 bits wrong | 0 | wake, extracted column |
| column_errors (drawn column alone) | tt, ss and ff | 0 | 0 | column, extracted column (`pharam_column.toml`) |
| tie_distance | drawn column | at most 20 um (LU.b) | 2.559 um | rules script on the GDS |
| wide_line_space | drawn column | space at least its rule | 0.480 um over the rule (M1.e) | rules script on the GDS |
| DRC, LVS | bitcell and column | 0 errors, match | 0 errors, match | `pharam_column.toml` |
| model_access_error | 1.08 V, -40 and 125 C | at most 15% | not in this run, see Model | model, extracted column |
| model_keeper_ratio | ss and sf, 0.95 V, -40 C | at most 0.1 | not in this run, see Model | model, extracted column |
| selftest_* (7 rows) | self-test and its flow | see the specification | not built, pending | none |

The whole run took 3097 s of wall time and 380.1 CPU minutes on 8 cores, against a budget of
250 CPU minutes, so the budget is not met (see `doc/notes/ci-cpu-budget.md`). In the earlier
run (3131 s, 371.6 CPU minutes) the eleven checkerboard runs took 206.5 of those minutes,
about 19 each on one thread, and the twelve access runs 46.9. The planted layout fault (the keeper's gate joined to RBL) was caught by
LVS in the same run.

There is no feedback amplifier and no self-biased block in pharam, so no stability or
start-up row applies.

## Model

`pharam/model.py` predicts the read access from block runs at the corner it is given, and runs
the access bench's own deck on the whole macro in the same command to compare. The bench
`model` runs it once for each corner and temperature. The prediction is

    access = t_decoder + C_BL * dV / I_read + t_sense

and each term comes from a run of its own:

| Term | Run |
|---|---|
| t_decoder | ctrl and rowdec schematics together, a read of word 14 after word 15, CLK to RWL14 at 50%. Every wordline and control line carries the capacitors and gates of 16 extracted columns, and the macro's wire estimate. |
| V_trip, dV | DC sweep of RBL in the extracted column. V_trip is the input where the sense output equals it, and dV = VDD - V_trip. |
| I_read | Operating points of the extracted column with RBL held at V_trip and the sense output held low, as it is through the fall: the read stack of a cell holding 1, less the keeper. |
| C_BL | AC admittance at RBL (10 MHz) in the extracted column with every RWL low and the sense output held low, at five biases from V_trip to VDD, averaged so that it holds the charge of the swing. It counts wire and junctions. |
| t_sense | Transient of the extracted column, RWL14 from the rowdec's NOR2 driver with the other 15 columns on its line, RBL through V_trip to Q at 50% with the testbed's Q load. |

The model reads 3.35% to 6.61% below the transistors at 1.08 V, at every corner and both
temperatures, against the 15% of `model_access_error`. The worst case is ss, -40 C, with
2.645 ns against 2.832 ns. The bitline term is the short one, because the read current only
flows in full once the wordline is near VDD (`doc/notes/model-accuracy.md` has every corner).
The keeper current at the trip is 0.054 (ss) and 0.063 (sf) of the net read current at
0.95 V and -40 C, against the 0.1 of `model_keeper_ratio`. These figures come from
`signoff sim signoff/pharam.toml model --corner C` runs, not from the fresh-clone run above.

The model also runs its own fixed-seed Monte Carlo of the schematic bitcell, with the kit's
mismatch section of the corner's process and 50 copies of the cell in one deck, each with
its own draw. Hold SNM, write flip voltage and retention voltage are kept apart by side (the
Q-high and Q-low lobes, the WBL and WBLB writes), each side with its own mean and sigma. The
retention voltage is found by bisection on each cell's own array supply
(`doc/notes/model-monte-carlo.md`). A side fails with the one-sided Gaussian probability
Phi(-(mean - bound) / sigma), where the hold SNM and the flip voltage fail at 0 V and the
retention voltage at the array supply. A bit fails if any of its six sides fails, and the
array if any of its 256 bits does. These tails lie tens of sigma out, far beyond what 50
samples show, so read them as the Gaussian's and not as a count.

From `signoff sim signoff/pharam.toml model --corner tt -j 2`, at tt, 1.08 V and -40 C, on the
schematic bitcell (the model's own Monte Carlo):

| Margin | Q high, mean and sigma | Q low, mean and sigma | Fails at | Fail probability, both sides |
|---|---|---|---|---|
| Hold SNM | 467.0, 10.0 mV | 466.7, 10.5 mV | 0 V | 0 (below the smallest double) |
| Write flip voltage | 323.5, 21.5 mV | 324.3, 19.2 mV | 0 V | 2.2e-51 |
| Retention voltage | 97.2, 24.6 mV | 101.8, 23.9 mV | 1.08 V | 0 (below the smallest double) |
| Bit | | | | 2.2e-51 |
| Array of 256 bits | | | | 5.6e-49 |

`make model-sweep` runs the Monte Carlo alone at tt against supply and temperature, and its
recorded result is `doc/model_sweep.csv` (`doc/notes/model-sweep.md`). A model run takes
about 4.2 CPU minutes at tt, of which the access transient takes 2.6. The planted fault
`tests/faults/keeper_length.patch` types the keeper 1 um long in the column schematic and
the layout script alike, so LVS still matches, and `model_keeper_ratio` reads 0.128 at sf.

## Not built yet

The planted faults are now all in. Each open item stands in
`signoff/pending` with the rows that wait for it. The whole run is also above its CPU budget
of 250 minutes, and that stands in `signoff/pending` too (`doc/notes/ci-cpu-budget.md` has
the attempts).

## Building and checking

You need make, Python 3 with numpy, pytest and the klayout module, ngspice, the IHP SG13G2 PDK
under PDK_ROOT, and `signoff`, the sign-off command that this project needs. The layout
scripts run under `$PYTHON_EXE` where it is set, and under `python3` otherwise. Only a last line of
SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list, and is not a sign-off.

| Command | What it does |
|---|---|
| `make` | runs the typical checkerboard and prints its table |
| `make layout` | draws the bitcell and the column into `build/layout/` |
| `make test` | builds the generated netlist, the stimulus and the layout, runs the unit tests, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |
| `make generate` | rewrites `cells/pharam.sp` and `benches/stimulus/` after a change of the macro or a pattern |
| `make input-timing` | searches the setup and hold of A, D, WE and CE at ss and ff and prints the table, about 41 CPU minutes, not part of `make test` |
| `make flow` | runs the self-test's OpenROAD flow into `build/flow/` and prints its slacks and route violations |
| `make flow-picture` | draws `doc/pharam_bist_layout.png` from the routed self-test |
| `make model-sweep` | runs the model's Monte Carlo at tt against supply and temperature into `build/model_sweep.csv`, outside CI |
| `.ci/run` | installs what the checks use, runs `make test` and prints its wall time and CPU minutes |

`make test` is the test command that CI runs.

## Files

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a file; `cells/pharam.sp` is typed out by `cells/make_pharam.py` |
| `flow/` | the self-test's flow script, its ORFS configuration, SDC, report script and layout picture script |
| `benches/` | ngspice decks, one a bench; `benches/stimulus/` is typed out by `pharam/stimulus.py` |
| `layout/` | klayout.db scripts of the bitcell and the column, and the script of the layout picture |
| `pharam/` | measurement code: butterfly square, write flip, retention voltage, checkerboard, the input timing search, the layout rule script; the model and its sweep; the datasheet tables and plots |
| `tests/` | unit tests of the measurement code, with their own inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | `pharam.toml` (the macro, kind models), `pharam_column.toml` (the drawn column, kind analog), the copy of the locked rows, and the pending list |
| `doc/` | the design review table, the design notes, the layout picture and the model's recorded sweep |
