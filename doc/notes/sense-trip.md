# Read sense trip

Figures: DC sweeps of the sense inverter alone on the schematic, at the corners named; that
deck is not kept. None is from an extracted layout or the model.

## What failed

The first skewed sense inverter (PMOS 2 um, NMOS 0.3 um, both 0.13 um long) tripped at
0.68 V at tt and 1.2 V, a bitline drop of 0.52 V instead of the intended 0.4 V.

## Cause

Skewing an inverter by width alone moves its trip slowly, because the PMOS is already near
its threshold when the trip approaches VDD - |Vtp|. At -40 C the PMOS threshold is higher
and the trip falls further, to about 0.53 of VDD at ss and 1.08 V.

## Fix

The NMOS is now 0.15 um wide and 1 um long, against a 3 um PMOS. This puts the trip at
0.75 V at tt and 1.2 V (a 0.45 V drop), 0.57 V at ss, -40 C and 1.08 V, and 0.89 V at fs,
125 C and 1.32 V. Doubling the NMOS length again gains only about 30 mV.

Note that you should not assume a 0.4 V drop when you estimate the read time at a cold
corner. Take the trip from a DC sweep of the sense at that corner, because it is 0.1 V
lower there. The column bench times the bitline to a fixed drop of VDD/3 and adds the rest
of the fall to the sense delay.
