# Bitline load of the drawn cell

Figures: wiring capacitance extracted by Magic (`signoff extract`) from the drawn bitcell
alone and from a stack of four drawn cells mirrored in pairs, with capacitance only. Per-cell
bitline figures are a quarter of the stack's. None is from a schematic.

## What failed

The column netlist estimates 6 fF of wire on each of RBL, WBL and WBLB (40 um at 0.15 fF/um).
The drawn cell is 3.53 um tall, so 16 cells make a 56.5 um bitline, and the extracted wiring
of the stack is far above that estimate.

| Net | Per cell, stack | 16 cells | Column estimate |
|---|---|---|---|
| RBL | 1.16 fF | 18.6 fF | 6 fF |
| WBL | 0.74 fF | 11.8 fF | 6 fF |
| WBLB | 0.90 fF | 14.3 fF | 6 fF |

The storage nodes carry 1.12 fF (Q) and 0.86 fF (QB) of wiring in the cell alone. Q is the
larger because its gate line runs on down to the read driver, across both wordlines.

## Cause

The five Metal2 tracks (WBL, VDDA, VSS, RBL, WBLB) share a 2.9 um pitch, so each bitline
couples to its neighbours over the whole cell height. RBL sits 0.285 um from WBLB and
0.5 um from the VSS strap, and about half of its load is the coupling to WBLB. Moving RBL
to the middle of that gap was tried and saved only 3%.

## Fix

The estimated wire loads go when the column is drawn and extracted. Until then, check the
RBL precharge and the read time with about 19 fF of wire instead of 6 fF, because the
precharge was sized for 20 fF in all.
