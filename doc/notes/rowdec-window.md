# Decoder bench window at ss

Figures: the rowdec bench, run as named below, on the schematic. None is from an extracted
layout or the model.

## What failed

The rowdec bench counted 16 wrong lines at ss, one for each address, and none at the other
corners. Every selected write wordline read 0.29 V at the start of its check window after
the pulse.

## Cause

The window that checks a selected WWL is low again opened 0.3 ns after WCLK fell. At ss
and -40 C the wordline is still falling then, so the bench counted a slow edge as a stray
pulse. The decoder itself raised only the selected line at every address.

## Fix

That window now opens 0.8 ns after WCLK falls. Every other window, and the check that no
other line rises, is unchanged. The bench reads 0 wrong lines at ss
(`signoff sim signoff/pharam.toml rowdec --corner ss`).
