# Input setup and hold

The macro captures A, D, WE and CE in kit flip-flops (sg13g2_dfrbpq_1) inside the control
block. Their clock comes from CLK through one sg13g2_buf_8 that drives all 22 of them, while
the data pins go straight to the D inputs. The clock therefore reaches the flip-flops later
than it reaches the pin, which lowers the setup time seen at the pins and raises the hold
time by the same amount.

## Data flops behind clock gates

The data flip-flops now take their clock from four clock gates enabled by WE
(`doc/notes/data-flop-clock-gates.md`), so D is captured only at an edge where WE is high,
and the gate's CLK to GCLK delay moves D's window later than the other inputs'. The deck
carries the data group's test on a second control block with WE held high and drivers of
its own. The table below was made before the gates and with the schematic control block.

A rerun of `make input-timing` with the gates and the extracted control block
(`signoff sim signoff/pharam.toml input_timing --corner ss --at vdd=0.95,1.08 -j 2`, the same
at ff) did not finish: each of the four searches passed the bench's 30 minute limit while
the machine ran eleven checkerboard runs beside it. Until it is rerun, the datasheet's t_S,
its t_H of A, WE and CE, and the self-test flow's port constraints keep the figures below,
which do not hold the gate's delay on D, and the rerun stands in `signoff/pending` as
`input_timing`. The search first failed on the extracted decoder for another reason: the
deck's stand-in write driver sg13g2_nand2_1 was missing from the bench's cell list, which the
decoder's schematic had supplied before it was drawn. The list now names it.

## Results

Figures from `make input-timing` (`signoff sim signoff/pharam.toml input_timing` at ss with
vdd 0.95 and 1.08, and at ff with temp -40 and 125), on the schematic of the control block
and the decoder. The ss and ff corners are the kit corners of `signoff/pharam.limits.toml`
(ss with res, cap and hbt at wcs, ff at bcs). Times are in ns at the macro pins, data at 50%
of VDD to the rising CLK edge at 50%.

| Corner | VDD | T | A setup | A hold | D setup | D hold | WE setup | WE hold | CE setup | CE hold |
|---|---|---|---|---|---|---|---|---|---|---|
| ss | 0.95 V | -40 C | 0.111 | 0.199 | 0.111 | 0.199 | 0.111 | 0.199 | 0.111 | 0.199 |
| ss | 1.08 V | -40 C | 0.049 | 0.124 | 0.049 | 0.124 | 0.049 | 0.124 | 0.049 | 0.124 |
| ff | 1.32 V | -40 C | 0.008 | 0.045 | 0.008 | 0.045 | 0.008 | 0.045 | 0.008 | 0.045 |
| ff | 1.32 V | 125 C | 0.020 | 0.042 | 0.020 | 0.042 | 0.020 | 0.042 | 0.020 | 0.042 |

All four pins agree because they use the same flip-flop and the same clock net. Their loads
differ (the decoder on A, the write drivers on D), which moves CLK to Q but not the window.
The worst setup and hold are both at ss, 0.95 V and -40 C, 0.111 ns and 0.199 ns.

The flip-flops' own CLK to Q with a long setup is 0.686 ns at ss, 0.95 V, 0.450 ns at ss,
1.08 V, and 0.192 ns (-40 C) and 0.209 ns (125 C) at ff.

## Clock to output

These come from the access bench on the whole macro with the extracted column.

| Figure | Value | Condition | Run |
|---|---|---|---|
| t_ACC | 4.603 ns | ss, 0.95 V, -40 C | `signoff sim signoff/pharam.toml access --corner ss --at vdd=0.95 --at vdda=0.95 -j 1` |
| t_ACC | 4.270 ns, 3.854 ns | ss, 0.95 V, 27 C and 125 C | the same run |
| t_ACC | 2.832 ns | worst at 1.08 V (ss, -40 C) | the datasheet's results run |
| t_OH | 0.805 ns | ff, 1.32 V, -40 C | the datasheet's results run |

The self-test flow takes t_ACC at the lowest supply, 4.603 ns, as the late input delay of
mem_q, and t_OH as its early one. The worst setup and hold above are the output delays of
mem_ce, mem_we, mem_a and mem_d (`flow/constraint.sdc`).

## Method

`benches/input_timing.sp` drives the control block and the decoder as the control bench
does: every input through a kit sg13g2_buf_2 from a PWL source with 100 ps edges, the
address flops loaded by the decoder and the data flops by the kit write-driver gates. The
clock period is 5 ns. Each input group (A, D, WE, CE) moves with its own offset for each of
four tests, so one transient checks all 16 at once:

| Edge | Purpose |
|---|---|
| 2, 3 | reference CLK to Q of a rise and a fall, data half a period early |
| 4 | setup of rising data |
| 6 | setup of falling data |
| 8 | hold of a 1 against data that falls after the edge |
| 10 | hold of a 0 against data that rises after the edge |
| 5, 7, 9 | restore the state that the next test starts from |

A test passes when CLK to Q of every flop in the group is at most 10% longer than its
reference, and, in a hold test, Q stays on the captured side of VDD/2 until the next edge. A
hold test whose data moves before the edge leaves Q where it was, and this counts as a fail.
The 10% push-out is the guard.

`pharam/input_timing.py` is the command of bench `input_timing`. It runs the deck once with
every offset at the upper end of the window, which must pass, and then halves every
bracket 7 times, from a window of -0.60 to +0.68 ns at the sources, down to 10 ps. That is 8
transients for each corner. A bracket that never fails stops the search. The figure is the
offset at the pins in the last passing run, so it lies on the passing side of its 10 ps
bracket, and a group's figure is the worse of rising and falling data over all its bits.

The search takes about 11.7 CPU minutes at ss, 0.95 V and about 9 at ff, about 41 CPU
minutes for the table. It is not part of `make test`.

## What failed on the way

The first `make input-timing` stopped at ff. In a hold test whose data moved before the
clock edge, the flip-flop captured the new value, so Q never made the edge that the deck
timed, and the failed measure was reported as a broken run instead of a failed test. The
deck now counts a missing output edge under test as a failed test, and the ff search was run
again (17.8 CPU minutes). The ss figures of the earlier run came out the same.
