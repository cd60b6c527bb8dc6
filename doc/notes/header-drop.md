# Array rail droop in a write

Figures: the header and power benches, run as named below, on the schematic. None is from
an extracted layout or the model.

## What failed

In the first run over all corners the power bench read a header drop of 43.5 mV at tt and
48.2 mV at ff, both at 1.32 V, against the 20 mV design target. The header bench, which
flips 16 cells on one rail with no macro around them, read 57.9 mV at tt.

## Cause

The header was 16 um wide. A write flips up to 16 cells at once, and their crowbar and
charging current passes through the header's on resistance. Nothing else holds VDDAV up
during that edge.

## Fix

The header is now 64 um, in 32 fingers of 2 um, and its gate driver is twice as wide for the
fourfold gate load. The header bench reads 15.8 mV at tt
(`signoff sim signoff/pharam.toml header --corner tt`). The wider header adds only its off
leakage in power-down, which the discharge NMOS sinks many times over.

Over all its corners the header bench reads 10.8 to 19.2 mV, the most at ff, 1.32 V and
125 C (`signoff sim signoff/pharam.toml header`). In the whole macro the power bench reads
14.4 mV at tt and 16.9 mV at ff, both at 1.32 V and 27 C, against 20 mV
(`signoff sim signoff/pharam.toml power`).

With the write access devices at 0.30 um (see the note on write access width) the power
bench reads 16.27 mV at tt and 17.34 mV at ff, both at 1.32 V and 27 C
(`signoff sim signoff/pharam.toml power`). The old deck of the power bench, with its finer
step cap, reads the same 16.27 mV at tt, so the rise comes from the stronger write and not
from the bench.

With the extracted column in the macro, the fresh-clone CI run read 18.8 mV at tt and
17.5 mV at ff, against 20 mV. The bitlines are charged from VDD, so the likely cause is the
wire on the storage nodes (about 1 fF each in the extraction), which a flipping cell charges
from the array rail. This was not simulated apart. The row is met with 1.2 mV to spare, so a
wider header is the first change to make if the array grows.

The header is now 128 um in 64 fingers, with its driver doubled, and the power bench reads
10.73 mV at tt and 10.19 mV at ff at 1.32 V and 27 C, and 10.51 and 9.80 mV at 125 C, on the
schematic header (`signoff sim signoff/pharam.toml power --corner tt`, `--corner ff`, with
`--at temp=125`). The row runs at 27 and 125 C. The drawn header and the rail resistance that
the extraction leaves out are in the notes on the header layout and on rail resistance.
