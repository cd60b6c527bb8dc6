# Self-test flow

The March C- controller `rtl/pharam_bist.sv` is placed and routed with the stock
OpenROAD-flow-scripts of the ihp-sg13g2 platform by `flow/run.py`. You run it with
`make flow`, which works in `build/flow`, or through its command bench with
`signoff sim signoff/pharam.toml selftest_flow --corner tt`, which works in the run folder.
Nothing of the flow is copied into the repository.

![pharam_bist routed](../pharam_bist_layout.png)

`make flow-picture` draws `doc/pharam_bist_layout.png` from the routed GDS with
`flow/layout_png.py`.

## Results

Figures from `signoff sim signoff/pharam.toml selftest_flow --corner tt -j 2` on
`rtl/pharam_bist.sv` as of commit 42facd7. A run of `make flow` on the same files gave the
same figures. The slacks are OpenSTA's on the routed design with the extracted SPEF and the
5% derate, each corner on its own.

| Figure | Value |
|---|---|
| Standard cells | 305 (29 flip-flops, 87 repair buffers, 12 clock buffers and inverters) |
| Cell area | 3848.3 um2, in a core of 100.32 um by 102.06 um |
| Setup slack, slow Liberty (1.08 V, 125 C) | 4.061 ns |
| Hold slack, slow Liberty | 0.281 ns |
| Setup slack, fast Liberty (1.32 V, -40 C) | 4.877 ns |
| Hold slack, fast Liberty | 0.122 ns |
| Detailed route violations | 0 |
| Run time | 72 s of wall time, 1.4 CPU minutes on 2 threads |

With t_ACC at 0.95 V taken from the extracted blocks (5.028 ns, see the constraints below),
the fresh-clone `.ci/run` of commit fd82a3f gave setup slacks of 3.614 ns (slow) and
4.444 ns (fast), hold slacks of 0.283 and 0.123 ns and no route violation.

The worst setup path at both corners starts at mem_q and ends in the fail address register,
because mem_q arrives 4.603 ns into the cycle (5.028 ns since the control block is drawn). The worst hold at the macro pins is 0.19 ns,
from the address register to mem_a at the fast corner.

## Constraints

The clock is clk at 10 ns. Cells and nets are derated by 5%, early 0.95 and late 1.05.

| Ports | Late | Early | Source |
|---|---|---|---|
| mem_ce, mem_we, mem_a, mem_d (output delay) | 0.111 ns | -0.199 ns | worst setup and hold of the macro inputs (`doc/notes/input-timing.md`) |
| mem_q (input delay) | 5.028 ns | 0.805 ns | t_ACC at ss, 0.95 V, -40 C on the extracted blocks, and t_OH at ff, 1.32 V, -40 C on the extracted column (0.860 ns with the extracted control block, the smaller kept) |
| rst_n, test_en, test_resume, sys_* (input delay) | 3.0 ns | 0.5 ns | 30% and 5% of the period |
| test_pause, test_done, test_fail, test_fail_addr (output delay) | 3.0 ns | 0 | 30% of the period |

Every input is driven by sg13g2_buf_2, as in the macro benches. The macro pins are loaded
with 5 fF (a flip-flop D pin and its wire) and the system outputs with 10 fF. The macro and
the controller share clk, so the output and input delays at the mem ports count from the
edge at the clk port, and the controller's clock tree latency is on its own side of every
path.

## Settings

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast | the flow repairs and times both kit Liberty corners |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns | margin left by the repair |
| DIE_AREA, CORE_AREA | 140.64 by 147.42 um, core on the site and row grid | the platform's power ring needs a core of at least 100 um |
| MAKE_TRACKS | 0.48 um across and 0.42 um up on Metal1 to Metal5 | the platform's own tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | used with the tracks above |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the kit Liberty's fanout limit of 8 binds the clock tree |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |
| NUM_CORES | nproc, at most 2 | |
| OR_SEED | 1 | |

## Checks of the script

`flow/run.py` exits non-zero, and prints no figure, if a stage fails, a report is missing or
a line cannot be read. Beyond the five figures it checks that:

- the widths of mem_ce, mem_we, mem_a, mem_d and mem_q in the final netlist equal the CE, WE,
  A and D pins of pharam_ctrl and the Q pins of its 16 columns in the netlist that signoff
  gives the bench (outside signoff, in `cells/`);
- every macro port has a setup and a hold slack at both corners, so none is unconstrained;
- the derate is in effect, by the change of the slow setup slack when the late derate is
  taken off at the end of the report.

The flow writes its SDC back after each step, and the derates come back as one early and
one late factor with no type. That gives the same slacks as the committed SDC on this
design. `flow/report.tcl` still reads `flow/constraint.sdc` itself for the figures.
