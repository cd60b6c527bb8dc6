# Row decoder layout

Figures: `signoff run signoff/pharam_rowdec.toml -j 2` (DRC, LVS, extraction and the rowdec
bench at tt, ss and ff on the extracted decoder), `signoff sim signoff/pharam_rowdec.toml
rowdec --corner ss --at vdd=0.95` on the extracted decoder, and `signoff sim
signoff/pharam.toml ctrl --corner CORNER -j 1` for the control bench with the extracted
decoder, with the schematic runs (`--schematic`) named where they appear. None is from the
model.

## Floorplan

`layout/pharam_rowdec.py` draws the decoder from the kit's standard cells, turned by 90
degrees because the 3.78 um cell is taller than the 3.53 um row of bitcells. You build it
with `$PYTHON_EXE layout/pharam_rowdec.py build/layout`, which writes
`build/layout/pharam_rowdec.gds`. The decoder lies left of x = 0 and shares the column's
origin, so both blocks are placed at (0, 0) to abut. Its outline is 12.63 x 89.78 um, or
1,133.9 um2.

The cells stand in three vertical strips, each one cell height (3.78 um) wide, with the VDD
and VSS rails running vertically on Metal1. Neighbouring strips share a rail. Every row of
bitcells has its own driver row at the same height, with the NAND2 select in the left
strip, the WWL nor2_2 in the middle and the RWL nor2_2 in the right strip. Odd rows are
mirrored like the bitcells, so each row's wiring repeats at the same offsets from its own
edge. The rows start at the column's periphery height (33.06 um), and that figure and the
wordline heights are read from the column and bitcell scripts.

Below the rows, strip 0 holds the eight predecoder AND2s (and2_2) and then the four address
inverters (inv_2), from 2.34 um up to the first row. The two clock inverters (inv_4) stand in
strip 1 beside XPL3 and XPL2, from 15.78 to 21.54 um. Every Metal2 tap of XPL3 to XPL0 ends
left of strip 1, so the clock taps never meet one. Metal3 tracks run vertically over the
cells and carry the predecoded lines, the two clocks and the inputs. Short Metal2 wires join
each pin to its track.

| Cell | Kit cell | Drives |
|---|---|---|
| XA0B to XA3B | sg13g2_inv_2 | two predecoder inputs and 3.6 to 7.2 fF of wire |
| XPL0 to XPL3, XPH0 to XPH3 | sg13g2_and2_2 | one predecoded line, 11 to 18 fF of wire and four NAND2 inputs |
| XSEL0 to XSEL15 | sg13g2_nand2_1 | sel_b, two wordline driver inputs |
| XWCLKB, XRCLKB | sg13g2_inv_4 | wclk_b or rclk_b, 16 NOR2 inputs and 33 to 34 fF of wire |
| XWWL0 to XWWL15, XRWL0 to XRWL15 | sg13g2_nor2_2 | one wordline |

Over the rows each clock runs between two VSS shields tied to the VSS straps, and the
predecoded lines lie on a 0.96 um pitch with no shield beside them. pl0 to pl3 run on
tracks -4, -2, 0 and 2, ph0 to ph3 on tracks 10, 12, 18 and 20, and the clocks on tracks 6
and 15, counted in 0.48 um steps from the pin line of strip 0 (x = -10.145 um).

WWL and RWL leave the right edge on Metal1 at exactly the heights of the column's
wordlines. A 0.9 um strip at that edge holds their vias. It also keeps the decoder's NWell
2.65 um from the bitcells' VDDA well (NW.b1 asks for 1.8 um) and 2.45 um from the VDD well
of the column's periphery.

| Port | Layer | Place |
|---|---|---|
| A0, A1, A2, A3 | Metal3, 0.2 um | bottom edge, x = -11.585, -10.625, -7.745, -6.785 um |
| WCLK, RCLK | Metal3, 0.2 um | bottom edge, x = -1.505, -1.025 um |
| WWL0 to WWL15, RWL0 to RWL15 | Metal1, 0.2 um | right edge at the column's wordline heights |
| VDD | Metal1 rails | x = -12.24 and -4.68 um, joined by Metal2 straps between row pairs |
| VSS | Metal1 rails | x = -8.46 and -0.90 um, joined by Metal2 straps between row pairs |

`doc/pharam_rowdec.png` shows the decoder turned by 270 degrees, with the inputs on the
left and the wordlines leaving at the bottom edge.

## Results

`signoff run signoff/pharam_rowdec.toml -j 2` ends SIGNOFF PASS. The kit's DRC finds no
violation, LVS matches 252 devices and 40 ports, and the extraction holds 300.9 fF of
wiring. The row `rowdec_wrong_lines` reads 0 at all three corners. The delays below are
the bench's worst address, clock edge to wordline at half supply.

| Corner | Supply | Temperature | Wrong lines | WCLK to WWL rise, fall | RCLK to RWL rise, fall |
|---|---|---|---|---|---|
| tt | 1.2 V | 27 C | 0 | 0.232, 0.192 ns | 0.210, 0.180 ns |
| ss | 1.08 V | -40 C | 0 | 0.367, 0.308 ns | 0.333, 0.289 ns |
| ff | 1.32 V | 125 C | 0 | 0.169, 0.137 ns | 0.153, 0.127 ns |
| ss | 0.95 V | -40 C | 0 | 0.562, 0.468 ns | 0.511, 0.443 ns |

At sf, -40 C and 0.95 V (`signoff sim signoff/pharam.toml rowdec --corner sf --at vdd=0.95`)
the extracted decoder also raises no wrong line, with rises of 0.400 ns (WWL) and 0.368 ns
(RWL).

The control bench (`benches/ctrl.sp`) drives the extracted decoder from the control block's
schematic. Its `chain_margin_pct` is the time by which the wordline clock follows the last
select output to settle, as a share of the clock-to-select path, and the row
`ctrl_chain_margin` needs at least 30%.

| Corner | chain_margin_pct | clk_to_rwl_ns | wrong_lines | ctrl_order_errors |
|---|---|---|---|---|
| tt | 35.40% | 1.051 | 0 | 0 |
| ss | 32.66% | 1.665 | 0 | 0 |
| ff | 33.90% | 0.770 | 0 | 0 |
| sf | 36.44% | 1.364 | 0 | 0 |
| fs | 35.90% | 1.349 | 0 | 0 |

At tt and ss the worst margin falls in a write cycle, because WCLK comes about 30 ps (tt)
to 60 ps (ss) ahead of RCLK. The schematic decoder with the same cells reads 52.86% at
tt (`--schematic`), so the drawn wiring costs about 17 points.

The decoder was also placed beside a freshly built column in a scratch GDS. All 32 wordline
labels meet at equal heights, no NWell of the decoder lies within 1.8 um of the column's,
and the kit's main deck (the BEOL rules flat and the FEOL rules in deep mode, one thread) finds
no marker in the decoder, in the column or at the seam. The column alone passes `signoff
run signoff/pharam_column.toml --only drc` with no violation.

## What failed

### Address path slower than the wordline clock

With nor2_1 predecoders and inv_1 address inverters, the control bench on the extracted
decoder read a `chain_margin_pct` of 2.53% at tt (clk_to_rwl_ns 1.066), against 37.99% on
the schematic decoder (`--schematic`). The wordline clock still came after the select, so
no wordline was wrong, but the row `ctrl_chain_margin` missed its 30%.

The cause was the predecoded lines. They run the whole 56 um of the rows on Metal3, and
pl3, ph1 and ph2 lay at the minimum pitch beside a clock shield, which gave them 17 to 22 fF
of wire. A nor2_1 pulls its line up through two PMOS in series. A rerun of the tt deck with
the decoder's nodes saved showed, in the write to address 15, 238 ps from a2b falling to
ph3 at half supply, and another 193 ps from ph3 to sel_b15, so sel_b15 settled 20 ps before
WCLK. The schematic, with no wire, took 118 and 132 ps for the same two steps.

Each predecoded line is now driven by an and2_2, whose own inv_2-sized output stage pulls
the line up through one PMOS, and whose 1.48 um input gates load the address less than a
nor2_1's 1.86 um. The address inverters are inv_2, and the complement goes on the AND2's A
input, next to its output, because it arrives last. The and2_2 is as wide as a nor2_2, so
the clock inverters moved out of strip 0 into strip 1 to make room. The tracks were laid
out again so that no predecoded line lies beside a shield. That brought pl3 from 20.3 to
11.9 fF, ph1 from 17.3 to 13.4 fF and ph2 from 21.8 to 18.0 fF. ph2 and ph3 keep about
18 fF because their row taps run to tracks 18 and 20.
In the same saved-node rerun the worst cycle is now the write to address 10, with 143 ps from
a2b to ph2 and 112 ps from ph2 to sel_b10, and the margin holds at all five corners as
tabled above. Neither the control block's delay chain nor the bench was changed, and the
read clock to RWL delay fell slightly (1.066 to 1.051 ns at tt) because rclk_b lost 5 fF
of wire.

### Predecoder line held down by the clock at 0.95 V

The first extracted run at ss, -40 C and 0.95 V counted 8 wrong lines and 8 missing
delays. WWL3, WWL7, WWL11 and WWL15, the rows selected by pl3, never rose in their write
windows, and the worst WCLK to WWL rise of the other rows was 0.856 ns. The schematic
passes at the same point with 0 wrong lines.

The predecoded lines and the clocks ran on Metal3 at the minimum pitch (0.48 um) for the
whole 56 um of the rows, with wclk_b beside pl3. The extraction gave pl3 26.1 fF, of which
10.0 fF was to wclk_b. A nor2_1 with two series PMOS pulls pl3 up slowly at ss and 0.95 V,
and wclk_b falls just as WCLK rises, pulling pl3 back down. A probe of the extracted deck
showed pl3 at 0.31 V when WCLK rose (13.5 ns) and at half supply only at 13.66 ns, so the
select NAND never fired inside the pulse.

Over the rows every other Metal3 track was then left empty, and each clock got two VSS
shields tied to the VSS straps. The clock inverters moved to the top of the predecoder
stack, so that wclk_b and rclk_b ran only over the rows. pl3 then carried 20.3 fF, its
largest coupling was 3.5 fF to pl2, which is quiet while the clock fires, and the decoder
met its row at 0.95 V. The shields stay in the present layout. Below the rows wclk_b now
runs for about 12 um between A2 and A3 (1.6 and 1.7 fF), which settle before the clock
fires.

### Drawing errors

LVS first found RWL0 to RWL15 open, because the read driver's output pad had no via up to
its Metal2 wire. The kit's DRC then found two Metal2 wires under the 0.144 um2 area rule
(M2.d), where a predecoder output lands on a track 0.075 or 0.405 um from its pin. The read
driver's output has its via, and every Metal2 wire is at least 0.72 um long.
