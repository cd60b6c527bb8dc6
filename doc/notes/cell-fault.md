# Planted cell fault on the write bench

Figures: the fresh-clone `.ci/run` of commit e7d5f38 (fault check of `signoff/pharam.toml`),
and `signoff sim signoff/pharam.toml write --corner C -j 8` and `... header --corner C` on a
patched copy at every corner. All are schematic bitcell runs.

## What failed

The planted fault `pullup_width_slip` types the pull-up of Q 1.5 um wide instead of 0.15 um.
It was meant to be caught by `write_margin_mean`. In the fault run, 86 of the row's 500 runs
gave no value, so the row ended in an error, and the sign-off command counts a fault as
caught only when a row that passed goes on to a measured miss. The fault check failed.

## Cause

A pull-up that wide beats the write access device in part of the samples, and the write
measurement reports a cell that never flips as a failed run rather than a low flip voltage
(review R6). Narrower slips show the second cause. With the pull-up at 0.8, 0.9, 1.0 and
1.2 um, and with the access device typed 0.30 um long, one run in 100 to 500 stopped with
'timestep too small' on the bench's wordline buffer at the moment of the flip, at ff or tt
and -40 or 125 C. A pull-up of 1.0 um gave a measured miss at sf (75.8 mV at 125 C), but an
ff run stopped, so that row errored too. The good cell has passed every sample of every run
so far, and the failing samples change with every change of the cell.

## Fix

No write slip was found that misses the row in every run without voiding one. The write
fault stays in as a listed miss in `signoff/pending`, and a second circuit fault,
`header_gate_slip`, wires the header PMOS gate to the inverted PD of the first buffer stage.
The header is then off in use, and `header_write` reads 16 wrong bits of 16 at every corner
(five header runs, under a minute). The write bench's sensitivity to 'timestep too small'
near a hard flip is open: a smaller step cap or a retry on a second tolerance would cost
every one of the 500 runs of each write row.

## With the DC write sweep

The write bench now sweeps the bitline in DC down to -0.3 V, so a cell that the slipped
pull-up makes hard to write gives a low or negative flip voltage instead of a void run (see
the note on the write sweep). The cell rows now simulate the extracted bitcell, which has no
room for a 1.5 um pull-up, so the patch also drops the bitcell's layout key and the benches
simulate the slipped schematic. On a patched copy, `signoff sim signoff/pharam.toml write
--corner ss -j 2` gave every one of its 100 runs a figure: Q-side flip voltages from -8.7 to
147.1 mV, and a mean of 60.0 mV at 125 C and 74.7 mV at -40 C, so `write_margin_mean` is
missed. `header_gate_slip` drops the header's layout key in the same way, since the drawn
header is not patched. The fault check of the whole sign-off run is in the README's status.
