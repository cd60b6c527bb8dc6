* pharam control
.subckt pharam_ctrl CLK CE WE PD A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 AQ0 AQ1 AQ2 AQ3
+ DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15
+ PRE_B WCLK RCLK WEN_DRV LAT VDD VSS

* clock buffer
XCLKBUF clk_buf CLK VDD VSS sg13g2_buf_8 $ 6 flops, 4 clock gates and the chain
XPDB pd_b PD VDD VSS sg13g2_inv_1

* reset ties
* The resets held high go through tie cells, because a gate pin joined to VDD is never
* routed. Each tie lies beside its own group of flops, so no tied net runs across the block.
XTIEA tie_a VDD VSS sg13g2_tiehi $ AQ0 to AQ3 and the WE flop, at the block's left end
XTIED0 tie_d0 VDD VSS sg13g2_tiehi $ DQ0 to DQ3, one column of flops
XTIED1 tie_d1 VDD VSS sg13g2_tiehi $ DQ4 to DQ7, the next column
XTIED2 tie_d2 VDD VSS sg13g2_tiehi $ DQ8 to DQ11
XTIED3 tie_d3 VDD VSS sg13g2_tiehi $ DQ12 to DQ15

* address flops
XAQ0 AQ0 clk_buf A0 tie_a VDD VSS sg13g2_dfrbpq_1
XAQ1 AQ1 clk_buf A1 tie_a VDD VSS sg13g2_dfrbpq_1
XAQ2 AQ2 clk_buf A2 tie_a VDD VSS sg13g2_dfrbpq_1
XAQ3 AQ3 clk_buf A3 tie_a VDD VSS sg13g2_dfrbpq_1

* data flop clock gates
* The data flops take a clock edge only when WE is high at it. A read leaves them as they
* are, and clocking them on every read put the drawn macro's active power over 0.3 mW.
XDCG0 dclk0 clk_buf WE VDD VSS sg13g2_lgcp_1 $ four flops beside it, about 12 fF
XDCG1 dclk1 clk_buf WE VDD VSS sg13g2_lgcp_1 $ one gate a group keeps each clock wire short
XDCG2 dclk2 clk_buf WE VDD VSS sg13g2_lgcp_1
XDCG3 dclk3 clk_buf WE VDD VSS sg13g2_lgcp_1

* data flops
XDQ0 DQ0 dclk0 D0 tie_d0 VDD VSS sg13g2_dfrbpq_1
XDQ1 DQ1 dclk0 D1 tie_d0 VDD VSS sg13g2_dfrbpq_1
XDQ2 DQ2 dclk0 D2 tie_d0 VDD VSS sg13g2_dfrbpq_1
XDQ3 DQ3 dclk0 D3 tie_d0 VDD VSS sg13g2_dfrbpq_1
XDQ4 DQ4 dclk1 D4 tie_d1 VDD VSS sg13g2_dfrbpq_1
XDQ5 DQ5 dclk1 D5 tie_d1 VDD VSS sg13g2_dfrbpq_1
XDQ6 DQ6 dclk1 D6 tie_d1 VDD VSS sg13g2_dfrbpq_1
XDQ7 DQ7 dclk1 D7 tie_d1 VDD VSS sg13g2_dfrbpq_1
XDQ8 DQ8 dclk2 D8 tie_d2 VDD VSS sg13g2_dfrbpq_1
XDQ9 DQ9 dclk2 D9 tie_d2 VDD VSS sg13g2_dfrbpq_1
XDQ10 DQ10 dclk2 D10 tie_d2 VDD VSS sg13g2_dfrbpq_1
XDQ11 DQ11 dclk2 D11 tie_d2 VDD VSS sg13g2_dfrbpq_1
XDQ12 DQ12 dclk3 D12 tie_d3 VDD VSS sg13g2_dfrbpq_1
XDQ13 DQ13 dclk3 D13 tie_d3 VDD VSS sg13g2_dfrbpq_1
XDQ14 DQ14 dclk3 D14 tie_d3 VDD VSS sg13g2_dfrbpq_1
XDQ15 DQ15 dclk3 D15 tie_d3 VDD VSS sg13g2_dfrbpq_1

* command flops
* The CE flop is held in reset while PD is high, so a clock edge in power-down starts
* nothing.
XWEQ we_q clk_buf WE tie_a VDD VSS sg13g2_dfrbpq_1
XCEQ ce_q clk_buf CE pd_b VDD VSS sg13g2_dfrbpq_1

* command decode
XRDEN rd_en we_q ce_q VDD VSS sg13g2_nor2b_1
XWRGO wr_go ce_q we_q pd_b VDD VSS sg13g2_and3_1

* delay chain
* The chain is built of buf_1 cells, so it tracks the flop and decoder gates over the
* corners. clk_mid opens the write driver after wr_go settles, clk_late opens the wordline
* window after the decoder settles, and clk_pre holds PRE_B high until the write driver
* has let go.
XDLY1 dly1 clk_buf VDD VSS sg13g2_buf_1
XDLY2 dly2 dly1 VDD VSS sg13g2_buf_1
XDLY3 dly3 dly2 VDD VSS sg13g2_buf_1
XDLY4 dly4 dly3 VDD VSS sg13g2_buf_1
XDLY5 clk_mid dly4 VDD VSS sg13g2_buf_1
XDLY6 dly6 clk_mid VDD VSS sg13g2_buf_1
XDLY7 dly7 dly6 VDD VSS sg13g2_buf_1
XDLY8 clk_late dly7 VDD VSS sg13g2_buf_1
XDLY9 dly9 clk_late VDD VSS sg13g2_buf_1
XDLY10 dly10 dly9 VDD VSS sg13g2_buf_1
XDLY11 dly11 dly10 VDD VSS sg13g2_buf_1
XDLY12 dly12 dly11 VDD VSS sg13g2_buf_1
XDLY13 dly13 dly12 VDD VSS sg13g2_buf_1
XDLY14 clk_pre dly13 VDD VSS sg13g2_buf_1

* wordline window
* The window closes with clk_buf, so the falling CLK edge ends RCLK and WCLK at once.
XWIN window clk_buf clk_late VDD VSS sg13g2_and2_1

* wordline clocks
* PD enters each last gate or the one before it, so power-down clears them without a
* clock edge.
XRCLK RCLK window rd_en pd_b VDD VSS sg13g2_and3_2
XWCLK WCLK window wr_go VDD VSS sg13g2_and2_2

* output latch enable
XLATEN lat_en window rd_en pd_b VDD VSS sg13g2_and3_1
XLAT LAT lat_en VDD VSS sg13g2_buf_4 $ 16 latch enables

* write driver enable
* WEN_DRV rises with clk_mid, well ahead of WWL, and falls with clk_late, well after it.
XWENWIN wen_window clk_mid clk_late VDD VSS sg13g2_or2_1
XWENB wen_b wen_window wr_go VDD VSS sg13g2_nand2_2
XWEN WEN_DRV wen_b VDD VSS sg13g2_inv_8 $ 64 driver gates, about 100 fF

* precharge
XPRE PRE_B clk_buf clk_pre VDD VSS sg13g2_or2_2
.ends pharam_ctrl
