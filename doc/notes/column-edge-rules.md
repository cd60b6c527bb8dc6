# Column periphery against the kit's rules

Figures: the kit's DRC decks as run by `signoff run signoff/pharam_column.toml --only drc`
on the drawn periphery, before the bitcells were placed. None is from a simulation.

## What failed

The first periphery, drawn at a trial pitch, failed six rules: NWell enclosure of P+ Activ
(NW.c, 11 places) and of the well tie (NW.e, 24), pSD enclosure of P+ Activ (pSD.c and
pSD.c1, 19), the Metal1 area of the gate pads (M1.d, 19), and the GatPoly space to Activ
(Gat.d, 4).

## Cause

The wells, the PMOS implant and the tie strips stopped exactly at the column's edges, where
a column checked alone has no neighbour to continue them. A gate pad sized only for its
contact and via (0.21 by 0.29 um) is under the 0.09 um2 Metal1 minimum. Where a narrow
device (the keeper and the sense NMOS, 0.15 um wide) meets its 0.30 um contact landing, the
landing's corner came within 0.04 um of the gate.

## Fix

The NWell runs 0.20 um and the PMOS implant 0.05 um past both edges of the pitch, where
the neighbouring column has the same layers, and the tie strips stop 0.15 um inside. Gate
pads are 0.21 by 0.44 um on Metal1 and grow away from the other pad of a split gate. The
contact-to-gate space is at least 0.14 um, so a landing wider than its channel keeps
0.07 um from the gate. The periphery then passed every rule of both decks.
