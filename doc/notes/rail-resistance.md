# Array rail resistance

The extraction that every bench simulates is capacitance only, so the resistance between
the header and the cells is computed from the drawn geometry and added to the simulated
header drop.
The figures are from the drawn geometry of `layout/pharam_header.py` and
`layout/pharam_bitcell.py`, the kit's process figures and the runs named below. No figure
here is from a simulation of the rails themselves.

## Kit figures

Sheet resistance and its temperature coefficient are from the SG13G2 Process
Specification, Rev. 1.2, section 2.13 (Resistances, Line Width Deltas, Temperature
Coefficients). Contact and via resistance is from section 2.14 (Contact and Via
Resistances).

| Layer | Typical | Maximum | Temperature coefficient |
|---|---|---|---|
| Metal1 (RSMET1) | 110 mohm/sq | 135 mohm/sq | 3400 ppm/K |
| Metal2, Metal3 (RSMET2, RSMET3) | 88 mohm/sq | 103 mohm/sq | 3500 ppm/K |
| Via1 (RVIA1) | 9 ohm | 20 ohm | |
| Contact on Activ (RCM1PSD) | 17 ohm | 22 ohm | |

At 125 C a Metal1 line has 1 + 3400e-6 x 98 = 1.333 times its 27 C resistance. The maximum
sheet resistance, 23% over typical, also covers the typical 0.024 um narrowing of a Metal1
line (DWMET1), 8% on a 0.30 um rail.

## Geometry

Each of the array's eight VDDA rails is 0.30 um of Metal1 (`RAIL_WIDTH`) across 16 columns
of 2.90 um, 46.4 um or 154.7 squares, 17.0 ohm at 27 C and 22.7 ohm at 125 C. It is fed at
its right end from the header strip. With the 16 cells of the written row as equal taps,
the drop at the farthest cell is the whole row current through 136/256 of the rail, 9.04 ohm
at 27 C.

Every bitcell also carries a 0.20 um Metal2 VDDA track (`VDDA_X`) over the column's whole
height, with one Via1 on each VDDA rail, so the eight rails are joined in every column. The
script solves this mesh by nodal analysis, with each rail fed at its right end and the
written row's current spread over its 16 cells, and keeps the worst of the eight rails.

In the strip, VDDAV runs on Metal2 and Metal3, each 3.2 um wide, with the 1.1 um Metal1
landing spine beside them. Its current is collected along the 32.94 um finger stack and then
runs 13.4 um on to the farthest rail (y = 52.95 um). VDDA runs on Metal2 and Metal3, each
4.24 um wide, from a pin at the middle of the stack. The strip's figure also holds the
rail's 0.4 um run onto the landing spine, the six contacts in each of the 65 source and
drain strips, and the 64 drain and 98 source and tie vias.

## Current

The current is the peak VDDA current of the header bench, where all 16 cells of one row
flip at once. It was read from the header bench's runs (schematic header, extracted bitcell)
with one measure added to a copy of the deck, `meas tran ipk min i(vdda) from=4n to=15n`.
The peak falls at 5.7 ns, at the same time as the lowest VDDAV, so the two drops add. A read
takes no VDDAV current beyond leakage, because the read stack discharges RBL, which is
precharged from VDD.

| Condition | Run | Peak current |
|---|---|---|
| tt, 1.2 V, 27 C | `signoff sim signoff/pharam.toml header --corner tt` | 0.513 mA |
| tt, 1.32 V, 27 C | same with `--at vdd=1.32 --at vdda=1.32` | 0.684 mA |
| tt, 1.32 V, 125 C | same with `--at temp=125` added | 0.618 mA |
| ff, 1.32 V, 27 C | `signoff sim signoff/pharam.toml header --corner ff --at temp=27` | 0.868 mA |
| ff, 1.32 V, 125 C | `signoff sim signoff/pharam.toml header --corner ff --at temp=125` | 0.790 mA |

## Script

`layout/rail_resistance.py` computes the figures. It reads the dimensions from the layout
scripts (the bitcell's pitch, rail and track widths, the header's finger stack, straps and
landing spine), solves the rail mesh by nodal analysis and adds the strip in series. Given
the values table of a sign-off run, it adds the rail drop to the simulated header drop at
each condition, and it fails when a condition's figure is missing. Run it after
`signoff run signoff/pharam.toml` with

    make rail-drop

which reads `build/signoff/pharam/spec/values.csv`. Without an argument it prints the
resistances and rail drops alone.

## Result

The simulated drop is the header drop row's figure: the power bench on the extracted column,
decoder, header and control block, joined by the ideal nets of `cells/pharam.sp`, in the
fresh-clone `.ci/run` of commit fd82a3f. The macro netlist no longer carries the 1 ohm rail
estimate that earlier runs held, so the rail is counted once. `make rail-drop` printed this
table from that run's values. The bound stacks the largest current, 125 C and the kit's
maximum sheet resistance on the largest simulated drop.

| Condition | Current | Strip | Rail mesh | Rail drop | Simulated | Total |
|---|---|---|---|---|---|---|
| tt, 1.32 V, 27 C | 0.684 mA | 0.98 ohm | 2.00 ohm | 2.04 mV | 9.78 mV | 11.8 mV |
| ff, 1.32 V, 27 C | 0.868 mA | 0.98 ohm | 2.00 ohm | 2.59 mV | 8.96 mV | 11.6 mV |
| tt, 1.32 V, 125 C | 0.618 mA | 1.18 ohm | 2.52 ohm | 2.29 mV | 9.57 mV | 11.9 mV |
| ff, 1.32 V, 125 C | 0.790 mA | 1.18 ohm | 2.52 ohm | 2.92 mV | 8.79 mV | 11.7 mV |
| bound | 0.868 mA | | | 3.72 mV | 9.78 mV | 13.5 mV |

The drawn bitcell's Metal2 tracks share the row's current among all eight rails, and with
them the rails add 2.0 to 2.5 ohm. Counted alone, as the design review estimated them, the
rails would add 9.0 to 12.1 ohm and reach 20.2 mV at ff and 125 C. The total is 11.9 mV at
worst and 13.5 mV at the bound, under the 20 mV row with 6.5 mV to spare.

The assembled macro keeps the three things that the figure rests on: the VDDA track and its
Via1 in every bitcell, every VDDA rail run onto the landing spine (`layout/pharam.py` runs
all eight 1.5 um past the array edge), and VDDA fed over the whole strap (the macro's VDDA
pin is a Metal4 rectangle over the header's VDDA strap with a Via3 every micrometre, which
feeds the strap at least as well as one pin at the middle of the finger stack).
