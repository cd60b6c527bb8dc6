# Power-down recovery

Figures: the wake bench on the schematic, `signoff sim signoff/pharam.toml wake -j 1` with
both rows at every corner, and the single runs named below. None is from an extracted
layout or the model.

When PD falls, two things must happen before an access can start. The header turns on and
charges the array rail VDDAV, and the inverter `XPDB` in the control block raises `pd_b`,
which releases the reset of the CE flip-flop. The clock reaches that flip-flop through the
`buf_8` clock buffer, and a flip-flop whose reset is released too close to its clock edge
ignores the edge.

## What failed

An access whose clock edge comes too soon after PD falls is lost without a sign: `ce_q` stays
0, no wordline rises, and Q keeps old data. In the wake bench at ss, -40 C and 1.08 V with
the clock edge 0.1 ns after PD (`--corner ss --at recovery=1e-10`), WCLK rose to 3 mV on the
first edge, the write of word 5 never happened, and the bench counted 11 errors.

## Fix

You must leave at least 1 ns from PD falling to the next rising CLK edge, both at 50% of VDD
at the macro pins. This is the power-down recovery time of the macro. It needs no change of
the circuit, because both hazards settle well within it. At ss, -40 C and 1.08 V the first
write is lost with the edge 0.1 ns after PD and done with it 0.3 ns after PD
(`--corner ss --at vdd=1.08 --at vdda=1.08 --at temp=-40 --at recovery=3e-10`), and VDDAV
reaches 90% of VDDA within 0.37 ns at every corner.

The wake bench holds PD high from the start, so the array rail starts collapsed and the
cells hold nothing. PD falls at 5 ns, and the clock edge comes 1 ns later at the pins. The
first edge writes A5A5 to word 5, the second writes 5A5A to word 10, and both words are read
back. The bench counts as errors a first edge that raises neither WCLK nor WWL5, every wrong
bit of the two words, every failed measure, and a gap between the PD and CLK pins longer than
1.01 ns, which allows for the skew of the two bench buffers (the gap read 0.995 to 1.004 ns).
The rows `wake_recovery` (tt and ff at their own supply and temperature) and
`wake_recovery_1v08` (ss, sf and fs at 1.08 V, -40 and 125 C) hold it at 0. The table below
also has tt and ff at 1.08 V, from the first run of the bench, when the 1.08 V row still
named every corner.

## Array rail after the wake

`vddav_wake_ns` is the time from PD falling to VDDAV at 90% of VDDA, and `vddav_at_write_mv`
is VDDAV when WWL5 rises in the first write.

| Corner | Supply, temperature | PD to CLK at the pins | vddav_wake_ns | vddav_at_write_mv | wake_errors |
|---|---|---|---|---|---|
| tt | 1.2 V, 27 C | 0.997 ns | 0.273 | 1199.6 | 0 |
| ff | 1.32 V, 125 C | 1.001 ns | 0.221 | 1318.6 | 0 |
| tt | 1.08 V, -40 C | 0.998 ns | 0.301 | 1080.0 | 0 |
| tt | 1.08 V, 125 C | 1.001 ns | 0.331 | 1079.8 | 0 |
| ss | 1.08 V, -40 C | 0.998 ns | 0.353 | 1080.4 | 0 |
| ss | 1.08 V, 125 C | 1.000 ns | 0.369 | 1080.0 | 0 |
| ff | 1.08 V, -40 C | 0.999 ns | 0.292 | 1079.8 | 0 |
| ff | 1.08 V, 125 C | 1.002 ns | 0.299 | 1079.2 | 0 |
| sf | 1.08 V, -40 C | 1.003 ns | 0.309 | 1080.2 | 0 |
| sf | 1.08 V, 125 C | 1.004 ns | 0.359 | 1079.9 | 0 |
| fs | 1.08 V, -40 C | 0.995 ns | 0.294 | 1080.1 | 0 |
| fs | 1.08 V, 125 C | 0.997 ns | 0.314 | 1079.4 | 0 |

The rail is within 1 mV of VDDA by the time the first wordline rises, so the first write
never finds a half-powered array when the recovery time is kept.
