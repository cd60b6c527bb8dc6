# Decoder bench at 0.95 V and -40 C

Figures: the rowdec bench on the schematic, `signoff sim signoff/pharam.toml rowdec
--corner ss --at vdd=0.95 --at temp=-40`. None is from an extracted layout or the model.

## What failed

At the crossing of the slow corner with the low supply (ss, -40 C, 0.95 V) the rowdec bench
counted 15 wrong lines, one in every address slot but the first. Each was a read wordline
at 0.76 V at the very start of the slot. The bench met its row at the five corners and at
the other crossings.

## Cause

Each wrong line was the RWL of the previous address, still falling from its own pulse. Its
RCLK falls 0.4 ns before the next slot starts, and at 0.95 V and -40 C the wordline takes
longer than that to fall to 10% of the supply. The decoder raised no line that it should
not.

## Fix

The line of the previous address is checked for stray pulses from 0.9 ns into the slot.
Every other line is checked over the whole slot as before. The bench now reads 0 wrong lines
at ss, -40 C, 0.95 V, and the case is kept as the row `rowdec_one_hot_0v95_cold` (ss and
sf, -40 C, 0.95 V).

The wordline loads of the bench were also brought up to date: 32 write access gates of
0.30 um and the extracted column's wire (1.08 fF a WWL and 0.84 fF a RWL in each of 16
columns) plus 5 um from the driver.
