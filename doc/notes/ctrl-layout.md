# Control block layout

The control block `pharam_ctrl` is placed and routed by OpenROAD from a structural Verilog
netlist that holds exactly the instances of `cells/pharam_ctrl.sp`, with the same instance
and net names. The project's own Tcl script (`layout/pharam_ctrl.tcl`) places every cell,
builds a small power grid, adds fill cells and routes. Nothing else is added, so LVS against
the schematic proves the block. The stock flow is not used, because it removes the delay
chain's buffers, buffers clk_buf's fanout and adds tie cells, decaps and antenna diodes. You
build the block from the project's root with

    $PYTHON_EXE layout/pharam_ctrl.py build/layout

The script types out `build/ctrl/pharam_ctrl.v`, runs OpenROAD in `build/ctrl/` (log in
`openroad.log`, routed design in `pharam_ctrl.def` and `pharam_ctrl.odb`), merges the routed
DEF with the kit's standard-cell GDS by klayout.db and writes `build/layout/pharam_ctrl.gds`,
top cell `pharam_ctrl`. Every port is labelled in the top cell on the label purpose of its
metal, over a pin shape, and the die outline is drawn on 189/4. The script exits non-zero
when OpenROAD fails, when the detailed router leaves a violation, when a port has no pin,
and when the block draws on Via4 or above or puts Metal4 within 0.5 um of the top edge at
PD. From an empty `build/` it takes about 20 s of wall time and 31 to 35 CPU s.

## Reset ties

The 21 flip-flops whose RESET_B was joined to VDD now take it from five sg13g2_tiehi cells,
because a global connection of a signal pin to VDD is never routed and fails LVS. XTIEA
holds the four address flops and the WE flop, and XTIED0 to XTIED3 each hold one column of
four data flops (DQ0 to DQ3, DQ4 to DQ7 and so on). Each tie is placed under its own column,
so no tied net crosses the block. The CE flop keeps pd_b on its reset, and nothing else in
the circuit changed. With the schematic block the chain margin at ss still reads 32.66%.

## Floorplan

All figures are in the block's own frame, with the origin at the lower left corner of the
die.

| Item | Value |
|---|---|
| Die | 66.83 x 28.70 um, 1,918.0 um2 |
| Core | x = 0.565 to 66.325 um (137 sites of 0.48 um), y = 1.12 to 27.58 um (7 rows of 3.78 um) |
| Cells | 58 kit cells (22 flip-flops, 4 clock gates, 5 ties, 27 gates and buffers), 1,484.2 um2, 85.3% of the core |
| Outer rails | VSS at the bottom edge and VDD at the top, since row 0 is unflipped and the rows alternate |
| NWell | 2.86 um from the bottom edge and 0.73 um from the top edge, on VDD like the column periphery and the decoder above it |

Every cell is fixed by the script at a site and row. Detailed placement then moves nothing,
and the gaps take sg13g2_fill_1 to sg13g2_fill_8, which hold no devices.

| Row | y (um) | Cells, left to right |
|---|---|---|
| 6 | 23.80 to 27.58 | XDLY1 to XDLY8 from x = 0.565, XWENWIN, XWIN, XRCLK, XWCLK, XDLY9 to XDLY14 and XWENB, then XLATEN, XLAT, XPRE, XWEN and XPDB at the right end under their pins |
| 2 to 5 | 8.68 to 23.80 | XAQ0 to XAQ3 stacked at x = 0.565 under the A and AQ pins, and XDQ0 to XDQ15 in four columns of four at x = 13.525, 26.485, 39.445 and 52.405, each under its four D and DQ pins |
| 1 | 4.90 to 8.68 | XDCG0 to XDCG3, each clock gate under its group of four data flops |
| 0 | 1.12 to 4.90 | XTIEA, XWEQ, XTIED0, XCLKBUF, XRDEN, XWRGO, XTIED1, XCEQ, XTIED2 from x = 0.565, and XTIED3 at x = 57.205 |

The chain's cells abut in order, with clk_late's loads beside XDLY8, so the wire on the chain
is as short as the row allows. Signals route on Metal2 to Metal4 only. Routing tracks run
0.48 um apart across on the cells' site grid, from the core's left edge, and 0.42 um apart up.

### Pins

Every signal pin is a Metal3 rectangle 0.2 um wide and 0.8 um long that touches the die
edge, centred at the x below.

| Pin | Layer | Edge | x (um) |
|---|---|---|---|
| AQ0, AQ1, AQ2, AQ3 | Metal3 | top | 1.045, 2.005, 4.885, 5.845 |
| WCLK, RCLK | Metal3 | top | 11.125, 11.605 |
| DQ0 to DQ15 | Metal3 | top | 13.305 + 2.9 i |
| LAT, PRE_B, WEN_DRV | Metal3 | top | 59.630, 60.110, 60.590 |
| PD | Metal3 | top | 66.430 |
| A0, A1, A2, A3 | Metal3 | bottom | 1.045, 2.005, 4.885, 5.845 |
| CE, WE, CLK | Metal3 | bottom | 7.765, 8.725, 9.685 |
| D0 to D15 | Metal3 | bottom | 13.305 + 2.9 i |
| VDD | Metal4 strap, 1.0 um | y = 0.90 to 24.02 | 0.83, 64.33 |
| VSS | Metal4 strap, 1.0 um | y = 0.90 to 24.02 | 4.17, 61.05 |

The straps join every Metal1 follow-pin rail through stacked Via1 to Via3. Nothing is drawn
on Via4, Metal5 or above, so the macro's Q lines (Metal5, x = 12.895 + 2.9 i) and its PD drop
(Metal5, x = 66.43) can cross the block. An obstruction keeps Metal4 out of the corner from
x = 65.6 um to the right edge, within 0.5 um of the top edge.

## Results

| Check | Command | Result |
|---|---|---|
| Placement and routing | `$PYTHON_EXE layout/pharam_ctrl.py build/layout` | 0 routing violations, 66.83 x 28.70 um |
| DRC, kit's KLayout deck | `signoff run signoff/pharam_ctrl.toml -j 2` | no violation |
| LVS against `cells/pharam_ctrl.sp` | same, or `signoff extract signoff/pharam_ctrl.toml` | 981 devices and 505 nets match |
| Extraction, capacitance only | same | 648.1 fF of wiring |
| ctrl_order, extracted block with the schematic decoder | same | 0 at tt, ss and ff |
| Verdict | same | SIGNOFF PASS |

The figures above are for the block as built, with the four data flop clock gates in seven
rows (`doc/notes/data-flop-clock-gates.md`). The tables below were made with the six-row
block before the gates, except the last line of each, which names the seven-row block.

The chain margin row (ctrl_chain_margin, at least 30%) is run from the whole-macro
configuration, where the control block and the decoder are both simulated from their
extractions, with `signoff sim signoff/pharam.toml ctrl --corner CORNER -j 1 --out
build/ctrl_sim_CORNER`. The clock and decoder times are those of the worst cycle, measured
from the CLK edge.

| Corner | Control block | Chain margin | Edge to wordline clock | Edge to decoder settled | CLK to RWL | CPU time |
|---|---|---|---|---|---|---|
| ss, 1.08 V, -40 C | schematic, without its layout key | 32.66% | 1.289 ns | 0.971 ns | 1.665 ns | |
| ss, 1.08 V, -40 C | extracted | 46.91% | 1.530 ns | 1.041 ns | 1.916 ns | 81 s |
| tt, 1.2 V, 27 C | extracted | 46.42% | 0.945 ns | 0.645 ns | 1.181 ns | 86 s |
| ff, 1.32 V, 125 C | extracted | 42.02% | 0.668 ns | 0.470 ns | 0.845 ns | 99 s |
| ss, 1.08 V, -40 C | extracted, seven rows with the clock gates | 49.26% | | | | |

The extraction lengthens the clock side more than the decoder side. The kit's schematic cells
carry no wiring of their own, and the extraction adds it to all eleven stages from clk_buf
through the chain, the window and the wordline clock gate. On the address side it adds to
one flip-flop only, since the decoder was already extracted. The wordline clock therefore
comes 0.24 ns later at ss, and CLK to RWL grows from 1.665 to 1.916 ns. Every whole-macro
bench that simulates the extracted block will see the read access grow by about the same
0.25 ns at ss.

## Height and placement tried

| Rows | Die | Placement | Checks | Chain margin at ss | CLK to RWL at ss |
|---|---|---|---|---|---|
| 7 | 66.83 x 28.98 um, 1,936.7 um2 | global placement of every cell | LVS match | 45.34% | 1.927 ns |
| 6, 0.84 um margins | 66.83 x 24.36 um, 1,628.0 um2 | global placement of every cell | DRC M3.a, LVS short | | |
| 6 | 66.83 x 24.92 um | global placement of every cell | SIGNOFF PASS | 65.28% | 2.201 ns |
| 6 | 66.83 x 24.92 um | flip-flops and ties fixed, the rest by wire length | DRC clean, LVS match | 50.52% | 1.960 ns |
| 6 | 66.83 x 24.92 um | every cell fixed | SIGNOFF PASS | 46.91% | 1.916 ns |
| 7 | 66.83 x 28.70 um | every cell fixed, clock gates in row 1, as built | SIGNOFF PASS | 49.26% | |

Six rows was the least that could hold the cells without the clock gates, since five rows of
137 sites give 1,242.9 um2 against 1,375.3 um2 of cells, and the router cleared six rows at
92% in a few iterations. With the gates the cells fill 1,484.2 um2, 99.5% of six rows, so the
block has seven. With
every cell left to the global placer, the chain's cells lay scattered over the block, and
their wire delayed the wordline clock by another 0.26 ns at ss.

## Failures met

### Floorplan lost a row

The first floorplan, with the core at y = 1.26 um, had six rows, not seven (IFP-0028). The
floorplan snaps the core's corner up to the site and row grid counted from (0, 0), here to
(0.96, 3.78) um. A die corner below zero is refused (STA-0572). The script therefore works in
a frame that puts the core's lower left corner on the grid at (4.80, 3.78) um, and the merge
moves the die's corner back to the origin.

### Power straps off by 4.3 um

The first Metal4 straps stood 4.3 um right of their places. The stripe offset that pdngen
takes is the distance from the core's left edge to the strap's centre, in that frame. The
script now gives each strap's centre less the core's left edge.

### Pins ignored by the global placer

With `-skip_io`, global placement left the pins out of the wire length, and the address flops
landed 40 um from their pins. Without it the flops still lay up to 34 um from their pins, and
the ties far from their groups, which is why the flops and ties were fixed by the script.

### Global placement diverged with the flip-flops fixed

With four of the six rows fixed, the density-driven global placement failed (GPL-0305) or
stalled for minutes, depending on the bin grid. Placement by wire length alone worked, but
split the chain between rows 0 and 5. Every cell is now fixed by the script, which makes the
placement repeat exactly and keeps the chain in one run.

### Pins shorted to the outer rail

With 0.84 um between the die edge and the core, the kit's deck found one M3.a error at
(60.69, 23.59) um, and LVS found WEN_DRV shorted to VSS, while the router reported no
violation. A 0.8 um pin reached the 0.2 um Metal3 pad of the via stack where the top VSS
rail meets the VSS strap at x = 61.05 um. The margin is now 1.12 um, and the script refuses
one below the pin length plus 0.31 um (the pad's half height and the 0.21 um Metal3 space).

### Router's layer options refused

`detailed_route -bottom_routing_layer` stopped the run (DRT-0509). The routing layers are set
once with `set_routing_layers`, which both routers follow.
