# Keeper in the column pitch

Figures: row widths printed by the layout script while it was drawn. None is from a
simulation.

## What failed

The column pitch is the bitcell's width, 2.90 um. Drawn like the other devices, with its
gate across the row, the keeper PMOS (0.15 um wide, 2 um long) made a row 3.04 um wide.
The first rows with three gates were 2.94 um wide.

## Cause

A 2 um channel with a contacted source and drain on either side and the space kept to the
neighbouring column leaves no room in 2.90 um. In the three-gate rows every stack node was
given the width of a contact it does not have.

## Fix

The keeper's channel runs vertically, up the row, with its gate contacted to one side and
taken to the sense line on its own Metal2 track. It shares that row with the precharge PMOS.
An uncontacted stack node now only keeps the two gate pads 0.18 um apart, which brought the
three-gate rows to 2.64 um. The device sizes are unchanged.
