* pharam row decoder
.subckt pharam_rowdec A0 A1 A2 A3 WCLK RCLK
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD VSS

* invert the address bits
* Each complement drives two predecoder inputs and up to 7 fF of wire, so it is an inv_2.
XA0B a0b A0 VDD VSS sg13g2_inv_2
XA1B a1b A1 VDD VSS sg13g2_inv_2
XA2B a2b A2 VDD VSS sg13g2_inv_2
XA3B a3b A3 VDD VSS sg13g2_inv_2

* predecode A1:A0 and A3:A2 one-hot
* An and2_2 drives each line (11 to 18 fF of wire and four NAND2 inputs) through its own
* output inverter, because a nor2 pulls the line up through two PMOS in series, too slowly
* for the wordline clock. The complement goes on A, next to the output, since it arrives last.
XPL0 pl0 a0b a1b VDD VSS sg13g2_and2_2
XPL1 pl1 a1b A0 VDD VSS sg13g2_and2_2
XPL2 pl2 a0b A1 VDD VSS sg13g2_and2_2
XPL3 pl3 A0 A1 VDD VSS sg13g2_and2_2
XPH0 ph0 a2b a3b VDD VSS sg13g2_and2_2
XPH1 ph1 a3b A2 VDD VSS sg13g2_and2_2
XPH2 ph2 a2b A3 VDD VSS sg13g2_and2_2
XPH3 ph3 A2 A3 VDD VSS sg13g2_and2_2

* select the row, active low
XSEL0 sel_b0 pl0 ph0 VDD VSS sg13g2_nand2_1
XSEL1 sel_b1 pl1 ph0 VDD VSS sg13g2_nand2_1
XSEL2 sel_b2 pl2 ph0 VDD VSS sg13g2_nand2_1
XSEL3 sel_b3 pl3 ph0 VDD VSS sg13g2_nand2_1
XSEL4 sel_b4 pl0 ph1 VDD VSS sg13g2_nand2_1
XSEL5 sel_b5 pl1 ph1 VDD VSS sg13g2_nand2_1
XSEL6 sel_b6 pl2 ph1 VDD VSS sg13g2_nand2_1
XSEL7 sel_b7 pl3 ph1 VDD VSS sg13g2_nand2_1
XSEL8 sel_b8 pl0 ph2 VDD VSS sg13g2_nand2_1
XSEL9 sel_b9 pl1 ph2 VDD VSS sg13g2_nand2_1
XSEL10 sel_b10 pl2 ph2 VDD VSS sg13g2_nand2_1
XSEL11 sel_b11 pl3 ph2 VDD VSS sg13g2_nand2_1
XSEL12 sel_b12 pl0 ph3 VDD VSS sg13g2_nand2_1
XSEL13 sel_b13 pl1 ph3 VDD VSS sg13g2_nand2_1
XSEL14 sel_b14 pl2 ph3 VDD VSS sg13g2_nand2_1
XSEL15 sel_b15 pl3 ph3 VDD VSS sg13g2_nand2_1

* invert the wordline clocks
* Each one drives the 16 NOR inputs of its wordline drivers (about 90 fF), so it is an inv_4.
XWCLKB wclk_b WCLK VDD VSS sg13g2_inv_4
XRCLKB rclk_b RCLK VDD VSS sg13g2_inv_4

* drive the write wordlines
* A nor2_2 lifts 32 write access gates and 40 um of wire (about 22 fF) in well under 0.1 ns.
XWWL0 WWL0 sel_b0 wclk_b VDD VSS sg13g2_nor2_2
XWWL1 WWL1 sel_b1 wclk_b VDD VSS sg13g2_nor2_2
XWWL2 WWL2 sel_b2 wclk_b VDD VSS sg13g2_nor2_2
XWWL3 WWL3 sel_b3 wclk_b VDD VSS sg13g2_nor2_2
XWWL4 WWL4 sel_b4 wclk_b VDD VSS sg13g2_nor2_2
XWWL5 WWL5 sel_b5 wclk_b VDD VSS sg13g2_nor2_2
XWWL6 WWL6 sel_b6 wclk_b VDD VSS sg13g2_nor2_2
XWWL7 WWL7 sel_b7 wclk_b VDD VSS sg13g2_nor2_2
XWWL8 WWL8 sel_b8 wclk_b VDD VSS sg13g2_nor2_2
XWWL9 WWL9 sel_b9 wclk_b VDD VSS sg13g2_nor2_2
XWWL10 WWL10 sel_b10 wclk_b VDD VSS sg13g2_nor2_2
XWWL11 WWL11 sel_b11 wclk_b VDD VSS sg13g2_nor2_2
XWWL12 WWL12 sel_b12 wclk_b VDD VSS sg13g2_nor2_2
XWWL13 WWL13 sel_b13 wclk_b VDD VSS sg13g2_nor2_2
XWWL14 WWL14 sel_b14 wclk_b VDD VSS sg13g2_nor2_2
XWWL15 WWL15 sel_b15 wclk_b VDD VSS sg13g2_nor2_2

* drive the read wordlines
XRWL0 RWL0 sel_b0 rclk_b VDD VSS sg13g2_nor2_2
XRWL1 RWL1 sel_b1 rclk_b VDD VSS sg13g2_nor2_2
XRWL2 RWL2 sel_b2 rclk_b VDD VSS sg13g2_nor2_2
XRWL3 RWL3 sel_b3 rclk_b VDD VSS sg13g2_nor2_2
XRWL4 RWL4 sel_b4 rclk_b VDD VSS sg13g2_nor2_2
XRWL5 RWL5 sel_b5 rclk_b VDD VSS sg13g2_nor2_2
XRWL6 RWL6 sel_b6 rclk_b VDD VSS sg13g2_nor2_2
XRWL7 RWL7 sel_b7 rclk_b VDD VSS sg13g2_nor2_2
XRWL8 RWL8 sel_b8 rclk_b VDD VSS sg13g2_nor2_2
XRWL9 RWL9 sel_b9 rclk_b VDD VSS sg13g2_nor2_2
XRWL10 RWL10 sel_b10 rclk_b VDD VSS sg13g2_nor2_2
XRWL11 RWL11 sel_b11 rclk_b VDD VSS sg13g2_nor2_2
XRWL12 RWL12 sel_b12 rclk_b VDD VSS sg13g2_nor2_2
XRWL13 RWL13 sel_b13 rclk_b VDD VSS sg13g2_nor2_2
XRWL14 RWL14 sel_b14 rclk_b VDD VSS sg13g2_nor2_2
XRWL15 RWL15 sel_b15 rclk_b VDD VSS sg13g2_nor2_2
.ends pharam_rowdec
