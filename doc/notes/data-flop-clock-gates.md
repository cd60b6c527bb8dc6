# Data flop clock gates

## What failed

With the control block drawn and simulated from its extraction, the active power row read
0.302 mW against the specification's 0.3 mW at tt, 1.2 V, 100 MHz (fresh-clone `.ci/run` of
commit 421fb1a, power bench on the extracted column, decoder, header and control block).
The same bench with the schematic control block had read 0.2787 mW
(`signoff sim signoff/pharam.toml power --corner tt`, before the control block's layout key).

## Cause

The kit's cell netlists carry no wiring of their own. The extraction adds it: 584 fF in the
whole control block, of which each flip-flop's two internal clock nets (clkneg and clkpos)
hold about 4.3 fF and switch on every clock edge. With 22 flip-flops and the clock buffer's
34 fF net, the extraction added about 23 uW at 100 MHz. The 16 data flip-flops took a clock
edge on every read, although a read leaves them as they are.

## Fix

The data flip-flops are clocked through four kit clock gates (sg13g2_lgcp_1), one for each
group of four, enabled by WE. A read no longer clocks them. The gates need 109 um2, so the
control block grew from six to seven rows (66.83 x 28.70 um) and the macro to 66.83 x
119.08 um (7,958 um2), still inside the 8,000 um2 budget.

| Run | Control block | Active power |
|---|---|---|
| `signoff sim signoff/pharam.toml power --corner tt`, without the control block's layout key | schematic, every flop clocked | 0.2787 mW |
| same | schematic, data flops gated | 0.2746 mW |
| fresh-clone `.ci/run` of 421fb1a | extracted, six rows, every flop clocked | 0.3020 mW |
| `signoff sim signoff/pharam.toml power --corner tt --at vdd=1.2 --at vdda=1.2 --at temp=27` | extracted, seven rows, data flops gated | 0.2968 mW |

The row is met with 3.2 uW to spare. The gates save 4 uW on the schematic and 5 uW more on
the extraction, where each gated flop also stops charging its internal clock wiring.

The data flops now take their clock 0.1 to 0.2 ns after clk_buf, through the gate, so D is
held that much longer after CLK. The input timing search gives the new setup and hold (see
the datasheet's timing table), and the self-test flow's constraints take them.
