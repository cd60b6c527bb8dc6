# Array rail in power-down

Figures: the power-down bench (`signoff sim signoff/pharam.toml powerdown --corner tt`) on
the schematic. None is from an extracted layout or the model.

## What failed

With the header PMOS off, VDDAV fell only by the leakage of the 256 cells, about 50 mV a
microsecond at tt and 27 C. The power-down bench asks for VDDAV below 200 mV within 2 us of
PD, and the rail was still near 1 V at that time.

## Cause

Nothing pulled the floating array rail down. Cell leakage alone is the only path, and it is
smallest exactly where the power-down current matters.

## Fix

A 0.5/0.13 um NMOS from VDDAV to VSS is driven by the same gate node that turns the header
off. It sinks about 50 uA and empties the rail in tens of nanoseconds. In active mode its
gate is low and it only adds its off leakage to the array rail.
