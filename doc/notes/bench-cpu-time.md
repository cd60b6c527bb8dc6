# Bench CPU time

Figures: one run of each bench at tt, 1.2 V and 27 C on the schematic,
`signoff sim signoff/pharam.toml BENCH --corner tt --at temp=27 --at vdd=1.2 --at vdda=1.2 -j 1`,
before and after the change. Timepoints, iterations and analysis time are ngspice's own
`rusage`. None is from an extracted layout or the model.

## What was wrong

The access bench held its last read of 0 for 1 us at a 200 ps step cap, so about 5,000 of its
5,800 timepoints were spent where only leakage moves, and it did so in every access run. The
column bench held its last read for 1 us at a 50 ps cap, and the power, power-down and standby
benches had caps well below what their idle time needs.

## Fix

The keeper hold is a bench of its own, `keeper`, which reads word 14 and then holds the read
of word 15 for 1 us at a 5 ns cap. The row `keeper_held_clock` reads its `held_q_max_mv`. The
access bench keeps its reads, adds a second read of word 14 (see the note on output hold), and
runs at a 1 ns cap.

The stimulus corners are breakpoints, and the truncation error control shortens the step on
every edge after them, so a cap only bounds the step in the idle part of a cycle and in the
holds. Each cap is now set for that:

| Bench | Cap before | Cap after |
|---|---|---|
| access | 200 ps | 1 ns |
| keeper | none (in access, 200 ps) | 5 ns |
| power | 100 ps | a tenth of the period (1 ns at 100 MHz) |
| power-down | 1 ns | 10 ns |
| standby | 1 ns | 10 ns |
| column | 50 ps | 1 ns |

## Cost

The analysis time includes the operating point with the array preset, about 45 s for the
whole macro. Other runs shared the machine, so the seconds vary by about 20% from run to run.
The iterations are the steadier measure.

| Bench | Timepoints before | after | Iterations before | after | Analysis s before | after |
|---|---|---|---|---|---|---|
| access, with the hold | 5,819 | | 14,030 | | 430 | |
| access, reads only | | 763 | | 4,343 | | 157 |
| keeper | | 619 | | 2,784 | | 131 |
| power | 2,989 | 1,926 | 13,541 | 11,365 | 446 | 390 |
| power-down | 2,504 | 857 | 6,559 | 4,087 | 257 | 167 |
| standby | 706 | 336 | 2,486 | 1,747 | 106 | 100 |
| column | 22,211 | 1,822 | 46,058 | 5,347 | 49.8 | 7.4 |

The power-down bench after the change also has two more cycles (see the note on power-down
recovery). The power bench is held up by its busy half cycles, not by its cap: at a twentieth
of the period it took 2,017 timepoints and 11,588 iterations.

## All rows

Minutes of CPU over every row of each bench, from `signoff sim signoff/pharam.toml BENCH -j 1`
on the schematic, against the fresh-clone run of the first landing. The new runs shared the
machine with other work, so they read about 20% high against the single runs above.

| Bench | Runs | First landing | Now |
|---|---|---|---|
| access | 13, now 12 | 85 | 43.5 for 13 |
| keeper | 2 | in access | 4.4 |
| power | 3 | 18 | 22.5 |
| power-down | 5 | 17 | 15.5 |
| wake (new) | 8 | none | about 13, at 100 s a run |
| standby | 2 | | 3.9 |
| column | 7 | | 0.8 |

An access run now costs about 3 CPU minutes, of which about one is the netlist and the
operating point with the array preset. The 15 minutes that the simulation budget gives the
access rows would need fewer runs or a cheaper operating point, not a coarser step.

## Figures before and after

| Figure | Before | After |
|---|---|---|
| access.access_ns | 1.4330 ns | 1.4413 ns |
| access, read of 0 and read of 1 after a 0 | 1.1109 and 1.4330 ns | 1.1109 and 1.4330 ns |
| keeper.held_q_max_mv (in access before) | 0.00020 mV | 0.00033 mV |
| power.active_mw | 0.2275 mW | 0.2283 mW |
| power.header_drop_mv | 14.04 mV | 14.04 mV |
| powerdown.wordline_pd_mv | 0.01818 mV | 0.01818 mV |
| powerdown.vddav_pd_mv | 0.01116 mV | 0.01108 mV |
| standby, VDDA and VDD pins | 6.33 and 33.12 nA | 6.33 and 33.05 nA |
| column.read1_ns | 0.3719 ns | 0.3697 ns |
| column.q_fall_ns | 0.1777 ns | 0.1770 ns |
| column.write_ns | 0.0650 ns | 0.0646 ns |
| column.held_rbl_min_mv | 1199.63 mV | 1199.61 mV |
| column.q_dip_mv | 1207.7 mV | 1213.0 mV |

At ff, 1.32 V and 125 C the power-down bench was also run with the old deck and the new
one (`signoff sim signoff/pharam.toml powerdown --corner ff`). `vddav_pd_mv` read 1.886 mV in
both, and `wordline_pd_mv` rose from 0.032 to 0.053 mV. That is 21 uV more in the tail of
WWL3 as it settles after PD clears it, taken on longer steps, against a 50 mV bound. The run
took 845 timepoints instead of 2,499 and 193 s instead of 316 s. The power bench at tt,
1.32 V and 27 C read a header drop of 16.271 mV with the old deck and the new one, and the
keeper at ff reads 0.0287 mV, where the access bench of the first landing read 0.029 mV.

Apart from the tail of WWL3, no figure moved by more than 1%. `access_ns` rose by 0.6% only
because the access bench now also times the second read of 1, which settles 8 ps later than
the first, and the reads it timed before are unchanged. Active power rose by 0.4% and the
column's Q dip by 0.4%. The held Q of the keeper is a few tenths of a microvolt in both, so
its change is noise.
