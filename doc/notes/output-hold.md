# Output hold and the dip of Q

Figures: the access bench on the schematic, `signoff sim signoff/pharam.toml access -j 1` over
its rows. None is from an extracted layout or the model.

Q is driven from a latch that is transparent while LAT is high. LAT rises with the wordline
window, and at that moment RBL is still at its precharge level, so the latch first passes a
0. A cell holding 1 then pulls RBL past the sense trip, and Q rises. On a read of 1 that
follows a read of 1, Q therefore falls to 0 and rises again in the same cycle. In the access
bench at tt, 1.2 V and 27 C, Q falls to -12 mV on that read, and the column bench reads a dip
of 1213 mV (`q_dip_mv`).

## Decision

Q is specified with an output hold time, and it is not kept still. Q holds the data of the
last read until t_OH after the next rising CLK edge, may move after that, and is valid from
the access time on. A flip-flop that samples Q at the next edge must have a hold time below
t_OH.

Keeping Q still would need the latch to open only after the bitline has resolved. That needs
either the replica bitline planned for the next designs, or a LAT delayed by the slowest
bitline fall and sense at every corner, which would add that time to every access. The dip
harms no user who keeps to the output hold and the access time, because Q is undefined
between them on every read anyway.

## What the bench measures

The access pattern reads word 14 twice in a row, so the bench sees a read of 0 after a 1, a
read of 1 after a 0, a read of 1 after a 1 and again a read of 0 after a 1. For bits 0 and 15
of each of these reads, it takes:

| Figure | Definition | Row |
|---|---|---|
| q_hold_ns | CLK at 50% to the first move of Q by 10% of VDD, the smallest over all reads | `output_hold` (every corner, 1.08 V, -40 and 125 C) and `output_hold_fast` (ff, 1.32 V, -40 C), at least 0.2 ns |
| access_ns | CLK at 50% to Q at 50%, the largest over all reads, timed on the repeated read of 1 at the rise after the dip | `read_access`, `read_access_typical` |
| read_errors | wrong levels of Q before each next edge, and failed measures | `read_errors` |

A dip on the repeated read that stays above 90% (or 50%) of VDD costs no hold (or access).

| Corner | Supply, temperature | q_hold_ns | access_ns |
|---|---|---|---|
| tt | 1.2 V, 27 C | 1.058 | 1.441 |
| tt | 1.08 V, -40 C | 1.390 | 1.890 |
| tt | 1.08 V, 125 C | 1.332 | 1.824 |
| ss | 1.08 V, -40 C | 1.764 | 2.400 |
| ss | 1.08 V, 125 C | 1.675 | 2.318 |
| ff | 1.08 V, -40 C | 1.082 | 1.485 |
| ff | 1.08 V, 125 C | 1.057 | 1.457 |
| sf | 1.08 V, -40 C | 1.395 | 1.929 |
| sf | 1.08 V, 125 C | 1.332 | 1.849 |
| fs | 1.08 V, -40 C | 1.399 | 1.885 |
| fs | 1.08 V, 125 C | 1.336 | 1.831 |
| ff | 1.32 V, -40 C | 0.702 | 0.957 |
| ff | 1.32 V, 125 C | 0.770 | 1.048 |

The output hold is shortest at ff, 1.32 V and -40 C, 0.70 ns, so the datasheet can give
t_OH as 0.7 ns and the row holds 0.2 ns at every corner. The fast row runs at -40 C alone,
because at 125 C the hold is 10% longer. The repeated read of 1 settles 8 ps later than a
read of 1 after a 0 at tt, so it sets `access_ns` there.
