# Column supply straps

Figures: the match of `signoff extract signoff/pharam_column.toml` and the LVS check of
`signoff run signoff/pharam_column.toml --only drc,lvs`, on the drawn column. None is from
a simulation.

## What failed

The first match found 105 nets in the layout against 102 in the schematic. Three VDD rails
of the periphery were nets of their own, each joined to VDD only through its NWell. After
they were strapped, the LVS check reported a bitcell device that reached the rest of VSS only
through the substrate, and one trial shorted VDD to VSS.

## Cause

Each pair of periphery rows shares a rail, and only one VDD rail was labelled. The
periphery's VSS rails were strapped to each other but not to the top rail, which meets the
array, so the array's VSS and the periphery's VSS met only in the substrate. In the trial
that shorted, a VSS stub on Metal4 was long enough to cross the VDD spine.

## Fix

Every rail is tied by a Via1 to Via3 stack to a Metal4 spine, VDD at the left and VSS at the
right. The stacks sit where Metal3 is free, at least 0.51 um from the other supply's spine.
The top rail's stack lands on the array's own VSS track. The column then matched, with no
device fed through a well or the substrate.
