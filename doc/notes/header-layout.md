# Header layout

The power-down header is drawn as a strip 7.80 um wide and 56.48 um tall, the height of the
16 bitcell rows, to lie along the array's right edge, opposite the decoder, where VDDA
enters. You draw it into `build/layout/pharam_header.gds`, top cell `pharam_header`, with

    $PYTHON_EXE layout/pharam_header.py build/layout

The outline is 440.5 um2, drawn on the boundary layer (189/4), and signoff reports the same
figure.

## Devices

| Device | Type | Width | Fingers | Nets (drain, gate, source) |
|---|---|---|---|---|
| XHDR | PMOS | 128 um | 64 of 2 um | VDDAV, gate, VDDA (well VDDA) |
| XN2 | NMOS | 4 um | 4 of 1 um | gate, pd_b, VSS |
| XP2 | PMOS | 8 um | 4 of 2 um | gate, pd_b, VDD (well VDD) |
| XN1 | NMOS | 1 um | 1 | pd_b, PD, VSS |
| XP1 | PMOS | 2 um | 1 | pd_b, PD, VDD (well VDD) |
| XDIS | NMOS | 0.5 um | 1 | VDDAV, gate, VSS |

Every channel is 0.13 um long. The header was 64 um wide in 32 fingers and read 18.8 mV in
the header drop row, which leaves no room for the drawn rail (see "Header drop over its
budget" below). Its driver grew with it, so the second stage drives twice the gate with
twice the width.

## Floorplan

x runs across the strip from the array edge, y along it from the array's lowest row.

| Region | x (um) | y (um) | Contents |
|---|---|---|---|
| Driver PMOS | 3.70 to 7.25 | 1.10 to 3.10 | XP2 and XP1 in a VDD well, over the VDD rail and well tie at y = 0.60 |
| Driver channel | 1.82 to 7.55 | 3.35 to 4.05 | second stage gate bar, PD pad, header gate on Metal2 |
| Driver NMOS | 2.50 to 7.25 | 4.30 to 5.30 | XDIS, XN2 and XN1, under the VSS rail and substrate tie at y = 5.81 |
| Header PMOS | 2.40 to 4.40 | 6.60 to 39.54 | 64 gates across the strip at 0.51 um pitch, joined on a contacted poly spine at x = 1.80 to 2.10 |
| VDDA well tie | 4.80 to 5.10 | 6.60 to 39.54 | N+ tie along the whole finger stack, source strips run onto it on Metal1 |
| VDDAV strap | 0.10 to 3.30 | 6.50 to 56.48 | Metal2 and Metal3 over the drains, Metal2 narrowed to 1.40 um down to y = 2.0 |
| Landing spine | 0.40 to 1.50 | 2.00 to 56.48 | Metal1, with two Via1 columns to the VDDAV strap |
| VDDA strap | 3.56 to 7.80 | 6.50 to 56.48 | Metal2 and Metal3 over the sources and the well tie |

The header's well (VDDA) starts 2.09 um from the array edge, where the array's VDDAV well
ends, and 2.79 um above the driver's VDD well. Both gaps hold the 1.8 um that NW.b1 asks
between wells on different nets, so the strip keeps the rule at its seam on its own.

The array's VDDA rails must run 0.4 um past the array edge onto the landing spine, while
the array's other Metal1 lines (VSS, WWL, RWL) stop at the edge, 0.4 um from the spine. The
VDDA pin is best placed on the VDDA strap at the middle of the finger stack (y = 23 um),
which the rail figures in `doc/notes/rail-resistance.md` assume.

| Port | Layer | Label at (x, y) um |
|---|---|---|
| PD | Metal1 pad | 7.40, 3.90 |
| VDDA | Metal2 strap | 5.68, 28.24 |
| VDDAV | Metal2 strap | 1.65, 28.24 |
| VDD | Metal1 rail | 5.35, 0.60 |
| VSS | Metal1 rail | 7.20, 5.81 |

## Checks

`signoff run signoff/pharam_header.toml` ends SIGNOFF PASS. The kit's KLayout deck finds no
error (density and antenna rules are not run), Magic and netgen match the layout to
`cells/pharam_header.sp` uniquely with the 64 fingers merged, and the capacitance-only
extraction carries 75.1 fF of wiring. The header bench then writes the row through the
extracted header at tt, ss and ff with no wrong bit. `signoff extract
signoff/pharam_header.toml` repeats the match in seconds.

## Header drop

The header bench's runs named below are on the schematic header with the extracted bitcell
unless the table says otherwise. The power bench is the whole macro with the extracted
column and the schematic header, and it holds the header drop row.

| Run | Netlist | Condition | 64 um | 128 um |
|---|---|---|---|---|
| `signoff sim signoff/pharam.toml header --corner tt` | schematic header | tt, 1.2 V, 27 C | 15.83 mV | 7.95 mV |
| `signoff sim signoff/pharam.toml header --corner ff --at temp=125` | schematic header | ff, 1.32 V, 125 C | 19.30 mV | 9.66 mV |
| `signoff run signoff/pharam_header.toml` | extracted header, schematic bitcell | tt, 1.2 V, 27 C | | 8.07 mV |
| same | same | ss, 1.08 V, -40 C | | 5.49 mV |
| same | same | ff, 1.32 V, 125 C | | 9.93 mV |
| `signoff sim signoff/pharam.toml power --corner tt` | whole macro | tt, 1.32 V, 27 C | 18.8 mV (CI) | 10.73 mV |
| `signoff sim signoff/pharam.toml power --corner ff` | whole macro | ff, 1.32 V, 27 C | 17.5 mV (CI) | 10.19 mV |
| `signoff sim signoff/pharam.toml power --corner tt --at temp=125` | whole macro | tt, 1.32 V, 125 C | | 10.51 mV |
| `signoff sim signoff/pharam.toml power --corner ff --at temp=125` | whole macro | ff, 1.32 V, 125 C | | 9.80 mV |
| same with the header's layout key, `--corner tt` | whole macro, extracted header and decoder | tt, 1.32 V, 27 C | | 10.88 mV |
| same, `--at temp=125` | same | tt, 1.32 V, 125 C | | 10.51 mV |

The 64 um figures of the power bench come from the fresh-clone CI run. The last two rows ran
with layout keys for the decoder and the header in `signoff/pharam.toml`, so both were
simulated from their capacitance-only extractions. Every 128 um figure is within the 12 mV
budget that leaves room for the drawn rail. The rail's own drop is added in
`doc/notes/rail-resistance.md`. The power bench was not run at ss or sf and fs, where the
header drop row does not run.

## Other rows with the wider header

All runs at tt with `signoff sim signoff/pharam.toml BENCH --corner tt`, whole macro with the
extracted column and the schematic header.

| Figure | 64 um | 128 um |
|---|---|---|
| VDDAV up after PD falls, 1.2 V, 27 C (wake) | 0.289 ns | 0.239 ns |
| same, 1.08 V, -40 C | 0.344 ns | 0.302 ns |
| same, 1.08 V, 125 C | 0.360 ns | 0.304 ns |
| Wake errors, three conditions | 0 | 0 |
| Standby leakage, 1.2 V, 27 C | 0.03946 uA | 0.03992 uA |
| Standby leakage, 1.2 V, 125 C | 1.1866 uA | 1.1996 uA |
| Highest WWL or WEN_DRV in power-down (powerdown) | | 0.045 mV |
| VDDAV after 2 us of power-down | | 0.018 mV |
| Power-down wake errors | | 0 |
| Active power, 1.2 V, 100 MHz (power) | 0.274 mW (CI) | 0.2745 mW |

The wider second stage pulls the larger gate down sooner, so the array rail is up about
50 ps earlier after PD falls. Standby leakage rises by 0.46 nA (1.2%) at 27 C and stays far
under the 0.5 uA row. The VDDA pin takes 1.04 nA more and the VDD pin 0.58 nA less. The rise
fits the gate leakage of the header, whose gate area doubled, though it was not simulated
apart. In the header bench at ff and 125 C, VDDAV with the header off rises from 1.41 to
2.78 mV, because the header's off current doubles and the discharge NMOS was kept at 0.5 um.
The powerdown bench was not run with the 64 um header.

With its gate slipped onto pd_b in the schematic, the header bench reads 16 wrong bits at tt,
so the header_write row still catches that fault while the header is simulated from
`cells/pharam_header.sp`. Once the header is simulated from its extraction, the same slip no
longer reaches any bench. In a configuration like `signoff/pharam_header.toml` with the slip
as a planted fault, header_write stayed at 0 and missed it, while LVS caught it.

## Header drop over its budget

### What failed

The header drop row read 18.8 mV at tt in the fresh-clone CI run, and the header bench
19.3 mV at ff and 125 C, against a 12 mV budget for the simulated drop.

### Cause

The 64 um header's on resistance carries the whole current of 16 flipping cells, and a drawn
rail adds its own drop on top, which a capacitance-only extraction does not simulate.

### Fix

The header is 128 um in 64 fingers of 2 um, and both driver stages are twice as wide. The drop
scales as the inverse of the width (7.95 mV against 15.83 mV at tt).

## First DRC run

### What failed

The kit's deck found pSD.j five times (pSD space to an NFET gate, 0.30 um) and Gat.b twice
(GatPoly space or notch, 0.18 um).

### Cause

The substrate tie's pSD sat 0.20 um above the NMOS gates. The contact pad on the second
stage's gate bar was taller than the bar and left a 0.05 um notch beside the last gate.

### Fix

The VSS rail and its tie moved up by 0.10 um and the header with them, so the tie keeps
0.24 um from the header's well (NW.f). The gate bar is as tall as its pad.

## Lowest VDDA rail without a strap

### What failed

The array's lowest VDDA rail, at y = 3.53 um, lies beside the driver, below the VDDAV strap,
which began at y = 6.5 um. That rail had nowhere to land.

### Cause

The strap was drawn over the header fingers only, and the driver occupies the lower end of
the strip.

### Fix

The VDDAV strap runs on down to y = 2.0 um on Metal2, 1.40 um wide, left of the driver's
header gate line, and the Metal1 landing spine covers the same span, so every VDDA rail of
the array lands on the strap.

## Strap against the last column

### What failed

The first DRC of the assembled macro found M2.b and M2.e at the seam between the array and
the header.

### Cause

The VDDAV strap began on Metal2 at the strip's own x = 0, while the last column's WBLB track
lies 0.165 um inside the array. A strap wider than 0.39 um must keep 0.24 um from it (M2.e).

### Fix

The strap starts 0.10 um in from the array edge. The header's own configuration still ends
SIGNOFF PASS, and the rail resistance script takes the 3.20 um strap.
