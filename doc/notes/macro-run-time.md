# Whole-macro run time

Figures: CPU times of the stopped typical runs of the checkerboard, access and power-down
benches on the schematic, read from ngspice. None is from an extracted layout or the model.

## What failed

The first typical checkerboard, access and power-down runs of the whole macro had used
nine CPU minutes before they were stopped. At that rate the 0.95 V, 25 MHz checkerboard
would have needed more than two hours, well past its 60-minute limit.

## Cause

ngspice caps its internal time step at the print step of `tran` when no maximum step is
given. With a 20 ps print step, every run took at least 50 timepoints a nanosecond, also in
the idle part of each cycle and through the 1 us and 2 us holds, at about 70 ms of CPU a
timepoint for the whole macro.

## Fix

Every whole-macro bench now gives `tran` a maximum step of its own. It is a fiftieth of the
clock period for the checkerboard, and the note on bench CPU time gives the caps of the
other benches. The edges are still resolved, because the PWL corners of the
stimulus are breakpoints and the truncation error control shortens the step while nodes
move.
