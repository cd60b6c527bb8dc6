# Macro layout

The whole macro is placed by abutment of the drawn blocks and joined by straight straps at
fixed coordinates in the top cell `pharam`. No router is used. The control block lies under
the decoder and the 16 columns, the header strip stands right of the array, and four
TopMetal1 stripes carry VDD and VSS over the whole height. You build it after the blocks:

    make layout
    $PYTHON_EXE layout/pharam_ctrl.py build/layout
    $PYTHON_EXE layout/pharam.py build/layout --png doc/pharam.png

`layout/pharam.py` writes `build/layout/pharam.gds` and, through `layout/pharam_lef.py`,
`build/layout/pharam.lef`, and prints the outline and the area of each block. With
`--without-ctrl` it leaves the control block out, labels the nets at the control block's top
edge in lower case (aq0, dq0, lat and so on) and writes no LEF, so the rest can be checked
alone. `$PYTHON_EXE layout/pharam_lef.py build/layout/pharam.gds build/layout/pharam.lef`
writes the abstract again from the GDS.

![macro](../pharam.png)

## Floorplan

Coordinates are in the column's frame, so the decoder lies left of x = 0 and the control
block below y = 0. The outline is the box on layer 189/4, and the LEF gives its lower left
corner as ORIGIN 12.63 29.30.

| Block | Origin (um) | Size (um) | Area (um2) |
|---|---|---|---|
| pharam_rowdec | (0, 0), drawn left of x = 0 | 12.63 x 89.78 | 1,133.9 |
| pharam_column, 16 placed | (2.90 i, 0), i = 0 to 15, none mirrored | 2.90 x 89.54 each | 16 x 259.7 |
| pharam_header | (46.40, 33.06) | 7.80 x 56.48 | 440.5 |
| pharam_ctrl | lower left corner at (-12.63, -29.30) | 66.83 x 28.70 | 1,918.0 |
| pharam | lower left corner at (-12.63, -29.30) | 66.83 x 119.08 | 7,958.1 |

The control block's top edge is 0.60 um below the columns and the decoder, because each
column's VSS via pad on Metal3 reaches 0.38 um below the column's frame and the control block
routes Metal3 up to its own edge. Its height H is read from its own boundary, so the macro is
66.83 x (90.38 + H) um. The blocks fill 7,647.6 um2 of the outline. The rest is the corner
right of the periphery (x 46.40 to 54.20, y 0 to 33.06), which carries the control lines,
the 0.60 um gap over the control block and the 0.24 um of decoder well above the columns.

## Pins

Every port of `.subckt pharam` has a pin shape and a label in the top cell. The signal pins
are 0.20 um wide and 0.40 um long and touch the bottom edge at y = -29.30 um.

| Pin | Layer | Edge | x (um) | y (um) |
|---|---|---|---|---|
| A0, A1, A2, A3 | Metal3 | bottom | -11.585, -10.625, -7.745, -6.785 | -29.30 |
| CE, WE, CLK | Metal3 | bottom | -4.865, -3.905, -2.945 | -29.30 |
| D0 to D15 | Metal3 | bottom | 0.675 + 2.90 i | -29.30 |
| Q0 to Q15 | Metal5 | bottom | 0.265 + 2.90 i | -29.30 |
| PD | Metal5 | bottom | 53.80 | -29.30 |
| VDD | TopMetal1 | whole height | -12.62 to -10.98 and 50.88 to 52.52 | -29.30 to 89.78 |
| VSS | TopMetal1 | whole height | -9.28 to -7.64 and 47.60 to 49.24 | -29.30 to 89.78 |
| VDDA | Metal4 | right | 49.96 to 54.20 | 39.56 to 89.54 |

A, D, CLK, CE and WE are the control block's own Metal3 pins, and their places are read
from its labels. In the LEF the inputs and PD are INPUT, Q is OUTPUT, VDD and VDDA are USE
POWER and VSS is USE GROUND. An obstruction covers every used metal from Metal1 to Metal5
but for the pins and one spacing around them, so a router reaches the signal pins from the
bottom edge, VDDA from the right edge and the stripes from above.

## Joints between the blocks

| Net | Path |
|---|---|
| AQ0 to AQ3, WCLK, RCLK | Metal3 straight up from the control block's top edge (y = -0.60) to the decoder's inputs, which start at y = 0 |
| DQ0 to DQ15 | Metal3 straight up at x = 0.675 + 2.90 i to each column's D, which starts at y = -0.20 |
| LAT, PRE_B, WEN_DRV | Metal3 up at x = 47.00, 47.48 and 47.96, then a Via2 and a Metal2 stub from x = 46.40 onto the column line at y = 8.92, 22.96, and 26.72 and 30.68 |
| WWL0 to WWL15, RWL0 to RWL15 | the decoder's Metal1 meets the columns' at x = 0 |
| VDDAV | the array's eight VDDA rails (Metal1, y = 33.06 + 3.53 k for odd k) run 1.50 um on past x = 46.40 onto the header's landing spine |
| PD | Metal5 at x = 53.80, with a Via1 to Via4 stack on the header's pad at y = 36.96 and a Via3 and Via4 at y = 0.60 on the control block's PD pin, whose Metal3 runs up to it |

The array's other Metal1 lines (VSS, WWL and RWL) stop at x = 46.40, 0.40 um from the
landing spine. LAT, PRE_B and WEN_DRV are full-width Metal2 lines in every column, so one
joint at the array's right end feeds all 16 columns.

## Power plan

The four TopMetal1 stripes are 1.64 um wide, the kit's least width and space, and run from
the bottom edge to the top. Each stripe is joined by TopVia1 and Via4 stacks to the blocks
beneath it.

| Block | Joint |
|---|---|
| pharam_ctrl | a TopVia1 and four Via4 every 2 um along its Metal4 strap under each stripe (x = -11.80 VDD, -8.46 VSS, 48.42 VSS, 51.70 VDD), 11 stacks a strap |
| pharam_column | a Metal5 bar 1 um wide at y = 12 (VDD) and y = 14 (VSS) across the periphery, with a Via4 on every column's Metal4 spine (VDD at column x 0.30, VSS at 2.60) and a TopVia1 at each stripe of its net |
| pharam_rowdec | the strip-0 rails (Metal1, VDD at x = -12.24, VSS at -8.46) run down to y = 0.90, with a Via1 to Via4 stack at y = 1.20 and a Metal5 jog to the stripe |
| pharam_header | a Via1 to Via4 stack on the VDD rail at (51.70, 33.66), and one on the VSS rail at (49.00, 38.87) with a Metal5 jog to the VSS stripe at x = 48.42 |

VDDA enters on the Metal4 pin over the header's VDDA strap, which it joins through a Via3
every 1 um (200 vias). The header drives VDDAV into the array rails. The blocks' own VDD and
VSS nets meet only through the stripes, because no block draws Metal5 or TopMetal1.

## Q's path

Each column brings Q out at its bottom on Metal3 at column x = 0.265 (from y = -0.20 to 1.55).
At y = 0.90 a Via3, a Metal4 pad of 0.29 x 0.50 um (the least Metal4 area is 0.144 um2) and a
Via4 take it up to Metal5, which runs 0.20 um wide straight down to the bottom edge at
x = 0.265 + 2.90 i. Metal4 is free there, because the column's VDD spine starts at y = 3.63
and its VSS jumper at y = 0 ends at y = 0.15. The line crosses the control block, which uses
nothing above Metal4. The extraction gives each Q line about 3.5 fF of wire.

## Well spacing at the seams

Wells on different nets must be 1.8 um apart (NW.b1). The gaps below are measured in the
assembled GDS.

| Seam | Wells | Gap (um) |
|---|---|---|
| decoder to bitcells | VDD to VDDAV | 2.65 |
| decoder to column periphery | VDD to VDD | 2.45 |
| bitcells to header fingers | VDDAV to VDDA | 2.09 |
| bitcells to header driver | VDDAV to VDD | 3.21 |
| header driver to header fingers | VDD to VDDA | 2.79 |
| control block to column periphery | VDD to VDD | 5.35 |
| control block to decoder | VDD to VDD | 5.57 |

The nearest VDDAV well lies 39.0 um above the control block's wells.

## Results

| Check | Result | Run |
|---|---|---|
| DRC, the kit's KLayout decks (main and maximal) | 0 errors | `signoff run signoff/pharam_macro.toml -j 2` |
| LVS against `cells/pharam.sp` | match, 3,727 devices, 1,643 nets | same, and `signoff extract signoff/pharam_macro.toml` |
| Capacitance-only extraction | 3,070.7 fF of wiring (pharam.wiring_fF) | same |
| LEF | size, 43 pins on their own nets' metal, all metal covered | same |
| Area (pharam.area_um2) | 7,958.1 um2 | same |
| Read access, ss, 1.08 V, -40 C, whole extracted macro | 3.110 ns, at most 5.0 ns | same |
| Output hold and read errors in the same run | 2.275 ns, 0 | same |
| DRC and LVS without the control block | 0 errors, match of 3,035 devices | `layout/pharam.py --without-ctrl`, against `cells/pharam.sp` less Xctrl with the edge nets as ports |

The figures are those of the macro with the seven-row control block and its data flop clock
gates (`doc/notes/data-flop-clock-gates.md`). The access row runs once, at ss and -40 C, the
slowest condition. Every other row runs on the blocks in `signoff/pharam.toml`. With the
six-row block, the whole run took 3.7 CPU minutes (220 s) on two cores, of which the access
transient took about 180 s.

The access reads 3.110 ns on the whole extracted macro, against 3.110 ns in
`signoff/pharam.toml` with the extracted blocks joined by ideal nets
(`signoff sim signoff/pharam.toml access --corner ss --at temp=-40`) and 2.885 ns in the
last release, where the control block was a schematic. The straps between the blocks add
nothing measurable, and the control block's own wiring adds 0.23 ns
(`doc/notes/ctrl-layout.md`). The extraction puts 51 fF of wire on LAT, 21 fF on PRE_B and
60 fF on WEN_DRV, which run across all 16 columns, and 10 to 11 fF on WCLK and RCLK.

## What failed

### Header strap against the last column

The first DRC of the macro found M2.b and M2.e at x = 46.32 um. The header's VDDAV strap began
on Metal2 at its own x = 0, while the last column's WBLB line lies 0.165 um inside the array
edge. A 3.3 um wide strap needs 0.24 um there (M2.e). The strap now starts 0.10 um into the
header (`VDDAV_STRAP` in `layout/pharam_header.py`), which leaves 0.265 um. The header's own
sign-off still passes.

### Control block Metal3 under the columns' via pads

With the control block 0.50 um below the columns, the kit's deck found M3.b three times at
y = -0.46 um (x = 10.15, 15.86 and 45.02). The control block routed Metal3 on its top track,
0.04 um inside its edge, while each column's VSS via pad reaches y = -0.38. The block now
lies 0.60 um down, which leaves at least 0.22 um to any Metal3 inside its outline.

### Preset nodes of the flat macro

The first access run on the macro stopped with ".ic syntax error" on
`.ic v(xtb.xmacro.xcol0.q0)`. The macro is extracted as one flat cell, where that node is
`xcol0_q0`. The sign-off command renames such nodes only for an instance at the deck's top
level, and the testbed holds the macro one level down. The stimulus generator now also writes
`benches/stimulus/access_flat_preset.inc` with the flat names, and the access deck includes
it when the row sets `flat_macro = 1`, as this configuration does.
