# Latch symmetry in the drawn bitcell

Figures: `signoff extract signoff/pharam_column.toml` (Magic, capacitance only) on the bitcell
drawn by `layout/pharam_bitcell.py`, and distances read from the same GDS with klayout.db.
None is from a simulation.

## What failed

The two halves of the latch had different surroundings. Each gate has one poly pad between
the NMOS and PMOS rows, where the Metal1 track of the other node crosses and lands. The pad
of Q's gate (PD2, PU2) sat on the lower track and the pad of QB's gate (PD1, PU1) on the
upper one. Q also carried more wire than QB. Q's gate runs down to the read device RD
through the wordline rows while QB's gate stopped at the NMOS row, and Q's track ran beside
the 0.83 um VSS landing while QB's ran beside the 0.26 um VDDA landing.

| Distance to the channel | PD1 | PD2 | PU1 | PU2 |
|---|---|---|---|---|
| Gate poly pad | 0.410 um | 0.070 um | 0.145 um | 0.485 um |
| Gate contact | 0.480 um | 0.140 um | 0.215 um | 0.555 um |

Q had 1.115 fF of wire against 0.855 fF on QB (the Q to QB capacitance counted on both).

## Cause

The cross-couple needs one crossing. Q's strap is on the left and Q's gate on the right,
QB's the other way round, so one Metal1 track must run above the other between the rows.
A layout with one crossing layer can be point-symmetric but never mirror-symmetric, since a
route and its mirror image both cross the axis at the same point.

The rows leave no room to move the pads. Poly must stay 0.07 um from Activ (Gat.d), which
leaves the band from 2.11 to 2.75 um between the NMOS diffusion (top at 2.04 um) and the PMOS
source contact's diffusion (bottom at 2.82 um). That band is 0.64 um, exactly two 0.30 um
pads at the 0.34 um Metal1 track pitch, and that is where they already were.

## Fix

The poly is now mirror-symmetric about the cell's centre line, so that the two inverters
differ only by mismatch at the poly level:

- Each latch gate has the same 0.30 by 0.64 um pad across both tracks. Q's gate is contacted
  on Q's track and QB's gate on QB's track, at the same places as before.
- QB's gate runs down beside the read stack to 0.25 um, as Q's gate runs down to RD.
- The VSS landing between the pull-downs and the VDDA landing between the pull-ups are both
  0.43 um wide (VSS was 0.83 and VDDA 0.26), so that each crossing track has an equal supply
  edge beside it.

| Distance to the channel | PD1 | PD2 | PU1 | PU2 |
|---|---|---|---|---|
| Gate poly pad | 0.070 um | 0.070 um | 0.145 um | 0.145 um |
| Gate contact | 0.480 um | 0.140 um | 0.215 um | 0.555 um |

| Wire capacitance | Q | QB | Whole cell |
|---|---|---|---|
| Before | 1.115 fF | 0.855 fF | 5.591 fF |
| Now | 1.047 fF | 1.025 fF | 5.568 fF |

The devices, their sizes and their junction areas extract as before. The cell box, the
rails, the wordline heights, the tracks and every port label are unchanged. The column
passed `signoff run signoff/pharam_column.toml` (SIGNOFF PASS): kit DRC clean on the bitcell
and the column, LVS match, the column bench at tt, ss and ff with 0 wrong levels, and the
planted layout fault caught by LVS.

## What stands

The contacts are not mirror-symmetric and no pad is 0.2 um from its channel. Contacts at
one height would need Q's track above QB's contact and QB's track below Q's contact, so
0.68 um between the two track centres, where the landings leave 0.375 um (from 2.255 to
2.63 um). Mirror-symmetric contacts with 0.2 um of clearance need the PMOS row, its landing
and the Q and QB label heights moved up, and a cell about 0.26 um taller (about 3.79 um),
which is worked out by hand from the rules above and not drawn.

The 0.2 um clearance stays open in `signoff/pending` under `M7`. The hold, write and
retention rows simulate this layout's extraction (see the datasheet's results table).
