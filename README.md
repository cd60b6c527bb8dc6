# pharam

pharam is a 256-bit synchronous SRAM macro, 16 words of 16 bits, for IHP SG13G2 in sg13_lv
MOS devices. It is the packet and configuration buffer of a radio SoC, and it reads in 5 ns
at 1.08 V from -40 to 125 C and works from 0.95 to 1.32 V. Each bit is an 8T cell with a
decoupled two-transistor read port, so a read never disturbs the latch. The read bitline is
single-ended, precharged, held by a keeper and sensed by a skewed inverter. A PMOS header
cuts the array supply in power-down, and the data is lost.

This release is the first transistor-level cut of the whole macro, simulated as a
schematic with estimated wire loads. No block is drawn yet.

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
| Q[15:0] | out | Read data, valid one access time after the edge of a read and held until the next read. |
| PD | in | Power-down, level sensitive. High turns the header off and clears the wordlines and write drivers at once. |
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
cleared without a clock edge. After PD falls, the first write may follow at the next clock
edge (`powerdown_wake`, 0 bits wrong at all five corners in the run below, schematic).
Standby is the clock stopped with the header on, and the data is kept.

## Results

Every figure below is simulated on the schematic with estimated wire loads, at the
conditions of its row; nothing is drawn or extracted yet, and no figure comes from a model.
All of them come from one whole `signoff run signoff/pharam.toml`, run by `.ci/run` on a
fresh clone, which ended SIGNOFF OPEN with only the rows of `signoff/pending` failing. A
margin row is taken over 50 fixed-seed mismatch samples at each corner and temperature; its
goal combines the worst mean with the worst sigma.

| Row | Condition | Limit | Figure | Run |
|---|---|---|---|---|
| read_access | 1.08 V, -40 and 125 C, five corners | at most 5 ns | 2.397 ns (ss, -40 C) | access, schematic |
| read_access_typical | tt, 1.2 V, 27 C | at most 3 ns | 1.433 ns | access, schematic |
| read_errors | 1.08 V, -40 and 125 C, five corners | 0 | 0 | access, schematic |
| keeper_held_clock | ff and fs, 1.32 V, 125 C, read of 0 held 1 us | at most 100 mV on Q | 0.029 mV (ff) | access, schematic |
| hold_snm_mean | 1.08 V, -40 and 125 C, five corners, 50 samples | at least 100 mV | 389.7 mV (ff, 125 C) | hold, schematic |
| hold_snm_sigma | as above | at most 110 mV | 10.8 mV | hold, schematic |
| hold mean - 4 sigma | worst mean and worst sigma | at least 100 mV | 346.5 mV | hold, schematic |
| write_margin_mean | 1.08 V, -40 and 125 C, five corners, 50 samples | at least 100 mV | 238.5 mV (sf, -40 C) | write, schematic |
| write_margin_sigma | as above | at most 245 mV | 26.0 mV (ss, -40 C) | write, schematic |
| write mean - 4 sigma | worst mean and worst sigma | at least 100 mV | 134.4 mV | write, schematic |
| retention_mean | -40 and 125 C, five corners, 50 samples | at most 700 mV | 204.3 mV (ss, -40 C) | retention, schematic |
| retention_sigma | as above | at most 175 mV | 40.4 mV (fs, 125 C) | retention, schematic |
| retention mean + 4 sigma | worst mean and worst sigma | at most 700 mV | 365.8 mV | retention, schematic |
| checkerboard_typical | tt, 1.2 V, 100 MHz | 0 bits wrong | 0 | checkerboard, schematic |
| checkerboard_0v95_25mhz | 0.95 V, 25 MHz, five corners | 0 bits wrong | 0 | checkerboard, schematic |
| checkerboard_1v32_100mhz | 1.32 V, 100 MHz, five corners | 0 bits wrong | 0 | checkerboard, schematic |
| active_power | tt, 1.2 V, 27 C, alternating read and write at 100 MHz | at most 0.3 mW | 0.225 mW | power, schematic |
| header_drop | tt and ff, 1.32 V, 27 C, 100 MHz | at most 20 mV | 16.9 mV (ff) | power, schematic |
| standby_leakage | tt, 1.2 V, 27 C | at most 0.5 uA | 0.0063 uA | standby, schematic |
| standby_leakage_fast_hot | ff, 1.2 V, 125 C | at most 10 uA | 1.20 uA | standby, schematic |
| rowdec_one_hot | five corners | 0 wrong lines | 0 | rowdec, schematic |
| ctrl_order | five corners | 0 edges out of order | 0 | ctrl, schematic |
| ctrl_chain_margin | five corners | at least 30% | 36.5% (ss) | ctrl, schematic |
| column_errors | five corners | 0 | 0 | column, schematic |
| column_read_0v95_cold | ss and sf, 0.95 V, -40 C | 0 | 0 | column, schematic |
| header_write | five corners | 0 bits wrong | 0 | header, schematic |
| powerdown_cleared | five corners, clock stopped high | at most 50 mV | 0.032 mV (ff) | powerdown, schematic |
| powerdown_collapse | five corners, 2 us of power-down | at most 200 mV | 1.83 mV (ff) | powerdown, schematic |
| powerdown_wake | five corners | 0 bits wrong | 0 | powerdown, schematic |
| model_access_error | 1.08 V, -40 and 125 C | at most 15% | not built, pending | none |
| selftest_* (7 rows) | self-test and its flow | see the specification | not built, pending | none |

The checkerboard run at 1.2 V and 100 MHz took 8575 accepted timepoints and 1315 s of
analysis time on one thread, in that `signoff run`. It runs from the array preset and
the KLU solver. The whole run of every bench took 3865 s, about 64 minutes, on 8 cores,
so CI takes more than an hour.

There is no feedback amplifier and no self-biased block in pharam, so no stability or
start-up row applies.

## Not built yet

The model, the March C- self-test with its OpenROAD flow, the drawn and extracted column and
the planted faults are not built yet. Each one stands in `signoff/pending` with the rows that
wait for it. Until the column is drawn, every row is judged on the schematic.

## Building and checking

You need make, Python 3 with numpy and pytest, ngspice, the IHP SG13G2 PDK under PDK_ROOT,
and `signoff`, the sign-off command that this project needs. Only a last line of
SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list, and is not a sign-off.

| Command | What it does |
|---|---|
| `make` | runs the typical checkerboard and prints its table |
| `make test` | builds the generated netlist and stimulus, runs the unit tests, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |
| `make generate` | rewrites `cells/pharam.sp` and `benches/stimulus/` after a change of the macro or a pattern |
| `.ci/run` | installs what the checks use and runs `make test` |

`make test` is the test command that CI runs.

## Files

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a file; `cells/pharam.sp` is typed out by `cells/make_pharam.py` |
| `benches/` | ngspice decks, one a bench; `benches/stimulus/` is typed out by `pharam/stimulus.py` |
| `pharam/` | measurement code: butterfly square, write flip, retention voltage, checkerboard |
| `tests/` | unit tests of the measurement code, with their own inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the copy of the locked rows, and the pending list |
| `doc/` | the design review table and the design notes |
