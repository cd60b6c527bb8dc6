* pharam input setup and hold
.include $ROOT/cells/pharam_ctrl.sp
.include $ROOT/cells/pharam_rowdec.sp
.csparam vdd={vdd}

* source offsets of each input group
* Setup is data before the clock and hold is data after it, both at the sources. Both
* sources have 100 ps edges and the same buffer, and the deck reports the offsets seen at
* the pins.
.param period=5n
.param setup_rise_a=1n setup_fall_a=1n hold_rise_a=1n hold_fall_a=1n
.param setup_rise_d=1n setup_fall_d=1n hold_rise_d=1n hold_fall_d=1n
.param setup_rise_we=1n setup_fall_we=1n hold_rise_we=1n hold_fall_we=1n
.param setup_rise_ce=1n setup_fall_ce=1n hold_rise_ce=1n hold_fall_ce=1n
.csparam period={period}

* supplies
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* clock, first rising edge at one period, edges numbered from 1
Vclk sclk 0 PULSE(0 {vdd} {period} 100p 100p {period/2-100p} {period})
Vpd spd 0 0

* data of each group
* Edges 2 and 3 take long-setup references, edge 4 tests setup of a rise, edge 6 setup of a
* fall, edge 8 hold of a 1 against a fall after the clock, edge 10 hold of a 0 against a
* rise. Edges 5, 7 and 9 restore the state that the next test starts from.
Va sa 0 PWL(0 0 {1.5*period} 0 {1.5*period+100p} {vdd} {2.5*period} {vdd} {2.5*period+100p} 0
+ {4*period-setup_rise_a} 0 {4*period-setup_rise_a+100p} {vdd}
+ {6*period-setup_fall_a} {vdd} {6*period-setup_fall_a+100p} 0
+ {7.5*period} 0 {7.5*period+100p} {vdd} {8*period+hold_rise_a} {vdd} {8*period+hold_rise_a+100p} 0
+ {8.5*period} 0 {8.5*period+100p} {vdd} {9.5*period} {vdd} {9.5*period+100p} 0
+ {10*period+hold_fall_a} 0 {10*period+hold_fall_a+100p} {vdd})
Vd sd 0 PWL(0 0 {1.5*period} 0 {1.5*period+100p} {vdd} {2.5*period} {vdd} {2.5*period+100p} 0
+ {4*period-setup_rise_d} 0 {4*period-setup_rise_d+100p} {vdd}
+ {6*period-setup_fall_d} {vdd} {6*period-setup_fall_d+100p} 0
+ {7.5*period} 0 {7.5*period+100p} {vdd} {8*period+hold_rise_d} {vdd} {8*period+hold_rise_d+100p} 0
+ {8.5*period} 0 {8.5*period+100p} {vdd} {9.5*period} {vdd} {9.5*period+100p} 0
+ {10*period+hold_fall_d} 0 {10*period+hold_fall_d+100p} {vdd})
Vwe swe 0 PWL(0 0 {1.5*period} 0 {1.5*period+100p} {vdd} {2.5*period} {vdd} {2.5*period+100p} 0
+ {4*period-setup_rise_we} 0 {4*period-setup_rise_we+100p} {vdd}
+ {6*period-setup_fall_we} {vdd} {6*period-setup_fall_we+100p} 0
+ {7.5*period} 0 {7.5*period+100p} {vdd} {8*period+hold_rise_we} {vdd} {8*period+hold_rise_we+100p} 0
+ {8.5*period} 0 {8.5*period+100p} {vdd} {9.5*period} {vdd} {9.5*period+100p} 0
+ {10*period+hold_fall_we} 0 {10*period+hold_fall_we+100p} {vdd})
Vce sce 0 PWL(0 0 {1.5*period} 0 {1.5*period+100p} {vdd} {2.5*period} {vdd} {2.5*period+100p} 0
+ {4*period-setup_rise_ce} 0 {4*period-setup_rise_ce+100p} {vdd}
+ {6*period-setup_fall_ce} {vdd} {6*period-setup_fall_ce+100p} 0
+ {7.5*period} 0 {7.5*period+100p} {vdd} {8*period+hold_rise_ce} {vdd} {8*period+hold_rise_ce+100p} 0
+ {8.5*period} 0 {8.5*period+100p} {vdd} {9.5*period} {vdd} {9.5*period+100p} 0
+ {10*period+hold_fall_ce} 0 {10*period+hold_fall_ce+100p} {vdd})

* input drivers on the bench supply
Xdrv_clk clk sclk vbench 0 sg13g2_buf_2
Xdrv_ce ce sce vbench 0 sg13g2_buf_2
Xdrv_we we swe vbench 0 sg13g2_buf_2
Xdrv_pd pd spd vbench 0 sg13g2_buf_2
Xdrv_a0 a0 sa vbench 0 sg13g2_buf_2
Xdrv_a1 a1 sa vbench 0 sg13g2_buf_2
Xdrv_a2 a2 sa vbench 0 sg13g2_buf_2
Xdrv_a3 a3 sa vbench 0 sg13g2_buf_2
Xdrv_d0 d0 sd vbench 0 sg13g2_buf_2
Xdrv_d1 d1 sd vbench 0 sg13g2_buf_2
Xdrv_d2 d2 sd vbench 0 sg13g2_buf_2
Xdrv_d3 d3 sd vbench 0 sg13g2_buf_2
Xdrv_d4 d4 sd vbench 0 sg13g2_buf_2
Xdrv_d5 d5 sd vbench 0 sg13g2_buf_2
Xdrv_d6 d6 sd vbench 0 sg13g2_buf_2
Xdrv_d7 d7 sd vbench 0 sg13g2_buf_2
Xdrv_d8 d8 sd vbench 0 sg13g2_buf_2
Xdrv_d9 d9 sd vbench 0 sg13g2_buf_2
Xdrv_d10 d10 sd vbench 0 sg13g2_buf_2
Xdrv_d11 d11 sd vbench 0 sg13g2_buf_2
Xdrv_d12 d12 sd vbench 0 sg13g2_buf_2
Xdrv_d13 d13 sd vbench 0 sg13g2_buf_2
Xdrv_d14 d14 sd vbench 0 sg13g2_buf_2
Xdrv_d15 d15 sd vbench 0 sg13g2_buf_2

* control and decoder
Xctrl clk ce we pd a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 aq0 aq1 aq2 aq3
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ pre_b wclk rclk wen_drv lat vdd 0 pharam_ctrl
Xrowdec aq0 aq1 aq2 aq3 wclk rclk
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vdd 0 pharam_rowdec

* address wires to the decoder
Caq0 aq0 0 1.5f
Caq1 aq1 0 1.5f
Caq2 aq2 0 1.5f
Caq3 aq3 0 1.5f

* write drivers on the data flops, as in the control bench
* The wordlines and the column controls are left unloaded, because no flop sees them.
Cwen_drv wen_drv 0 6f
Xwbl0 wbl0 dq0 wen_drv vdd 0 sg13g2_nand2b_1
Xwblb0 wblb0 dq0 wen_drv vdd 0 sg13g2_nand2_1
Cdq0 dq0 0 4.5f
Xwbl1 wbl1 dq1 wen_drv vdd 0 sg13g2_nand2b_1
Xwblb1 wblb1 dq1 wen_drv vdd 0 sg13g2_nand2_1
Cdq1 dq1 0 4.5f
Xwbl2 wbl2 dq2 wen_drv vdd 0 sg13g2_nand2b_1
Xwblb2 wblb2 dq2 wen_drv vdd 0 sg13g2_nand2_1
Cdq2 dq2 0 4.5f
Xwbl3 wbl3 dq3 wen_drv vdd 0 sg13g2_nand2b_1
Xwblb3 wblb3 dq3 wen_drv vdd 0 sg13g2_nand2_1
Cdq3 dq3 0 4.5f
Xwbl4 wbl4 dq4 wen_drv vdd 0 sg13g2_nand2b_1
Xwblb4 wblb4 dq4 wen_drv vdd 0 sg13g2_nand2_1
Cdq4 dq4 0 4.5f
Xwbl5 wbl5 dq5 wen_drv vdd 0 sg13g2_nand2b_1
Xwblb5 wblb5 dq5 wen_drv vdd 0 sg13g2_nand2_1
Cdq5 dq5 0 4.5f
Xwbl6 wbl6 dq6 wen_drv vdd 0 sg13g2_nand2b_1
Xwblb6 wblb6 dq6 wen_drv vdd 0 sg13g2_nand2_1
Cdq6 dq6 0 4.5f
Xwbl7 wbl7 dq7 wen_drv vdd 0 sg13g2_nand2b_1
Xwblb7 wblb7 dq7 wen_drv vdd 0 sg13g2_nand2_1
Cdq7 dq7 0 4.5f
Xwbl8 wbl8 dq8 wen_drv vdd 0 sg13g2_nand2b_1
Xwblb8 wblb8 dq8 wen_drv vdd 0 sg13g2_nand2_1
Cdq8 dq8 0 4.5f
Xwbl9 wbl9 dq9 wen_drv vdd 0 sg13g2_nand2b_1
Xwblb9 wblb9 dq9 wen_drv vdd 0 sg13g2_nand2_1
Cdq9 dq9 0 4.5f
Xwbl10 wbl10 dq10 wen_drv vdd 0 sg13g2_nand2b_1
Xwblb10 wblb10 dq10 wen_drv vdd 0 sg13g2_nand2_1
Cdq10 dq10 0 4.5f
Xwbl11 wbl11 dq11 wen_drv vdd 0 sg13g2_nand2b_1
Xwblb11 wblb11 dq11 wen_drv vdd 0 sg13g2_nand2_1
Cdq11 dq11 0 4.5f
Xwbl12 wbl12 dq12 wen_drv vdd 0 sg13g2_nand2b_1
Xwblb12 wblb12 dq12 wen_drv vdd 0 sg13g2_nand2_1
Cdq12 dq12 0 4.5f
Xwbl13 wbl13 dq13 wen_drv vdd 0 sg13g2_nand2b_1
Xwblb13 wblb13 dq13 wen_drv vdd 0 sg13g2_nand2_1
Cdq13 dq13 0 4.5f
Xwbl14 wbl14 dq14 wen_drv vdd 0 sg13g2_nand2b_1
Xwblb14 wblb14 dq14 wen_drv vdd 0 sg13g2_nand2_1
Cdq14 dq14 0 4.5f
Xwbl15 wbl15 dq15 wen_drv vdd 0 sg13g2_nand2b_1
Xwblb15 wblb15 dq15 wen_drv vdd 0 sg13g2_nand2_1
Cdq15 dq15 0 4.5f

* data flops behind their clock gates
* The data flops take a clock edge only while WE is high, and the WE pattern above leaves it
* low at edges 3, 6 and 10. A second control block with WE held high and drivers of its
* own carries the data group's test, with the same clock edges and the same loads.
Vwe_high swe_high 0 {vdd}
Xdrvw_clk clkw sclk vbench 0 sg13g2_buf_2
Xdrvw_ce cew sce vbench 0 sg13g2_buf_2
Xdrvw_we wew swe_high vbench 0 sg13g2_buf_2
Xdrvw_pd pdw spd vbench 0 sg13g2_buf_2
Xdrvw_a0 aw0 sa vbench 0 sg13g2_buf_2
Xdrvw_a1 aw1 sa vbench 0 sg13g2_buf_2
Xdrvw_a2 aw2 sa vbench 0 sg13g2_buf_2
Xdrvw_a3 aw3 sa vbench 0 sg13g2_buf_2
Xdrvw_d0 dw0 sd vbench 0 sg13g2_buf_2
Xdrvw_d1 dw1 sd vbench 0 sg13g2_buf_2
Xdrvw_d2 dw2 sd vbench 0 sg13g2_buf_2
Xdrvw_d3 dw3 sd vbench 0 sg13g2_buf_2
Xdrvw_d4 dw4 sd vbench 0 sg13g2_buf_2
Xdrvw_d5 dw5 sd vbench 0 sg13g2_buf_2
Xdrvw_d6 dw6 sd vbench 0 sg13g2_buf_2
Xdrvw_d7 dw7 sd vbench 0 sg13g2_buf_2
Xdrvw_d8 dw8 sd vbench 0 sg13g2_buf_2
Xdrvw_d9 dw9 sd vbench 0 sg13g2_buf_2
Xdrvw_d10 dw10 sd vbench 0 sg13g2_buf_2
Xdrvw_d11 dw11 sd vbench 0 sg13g2_buf_2
Xdrvw_d12 dw12 sd vbench 0 sg13g2_buf_2
Xdrvw_d13 dw13 sd vbench 0 sg13g2_buf_2
Xdrvw_d14 dw14 sd vbench 0 sg13g2_buf_2
Xdrvw_d15 dw15 sd vbench 0 sg13g2_buf_2
Xctrlw clkw cew wew pdw aw0 aw1 aw2 aw3
+ dw0 dw1 dw2 dw3 dw4 dw5 dw6 dw7 dw8 dw9 dw10 dw11 dw12 dw13 dw14 dw15 aqw0 aqw1 aqw2 aqw3
+ dqw0 dqw1 dqw2 dqw3 dqw4 dqw5 dqw6 dqw7 dqw8 dqw9 dqw10 dqw11 dqw12 dqw13 dqw14 dqw15
+ pre_bw wclkw rclkw wen_drvw latw vdd 0 pharam_ctrl
Cwen_drvw wen_drvw 0 6f
Xwblw0 wblw0 dqw0 wen_drvw vdd 0 sg13g2_nand2b_1
Xwblbw0 wblbw0 dqw0 wen_drvw vdd 0 sg13g2_nand2_1
Cdqw0 dqw0 0 4.5f
Xwblw1 wblw1 dqw1 wen_drvw vdd 0 sg13g2_nand2b_1
Xwblbw1 wblbw1 dqw1 wen_drvw vdd 0 sg13g2_nand2_1
Cdqw1 dqw1 0 4.5f
Xwblw2 wblw2 dqw2 wen_drvw vdd 0 sg13g2_nand2b_1
Xwblbw2 wblbw2 dqw2 wen_drvw vdd 0 sg13g2_nand2_1
Cdqw2 dqw2 0 4.5f
Xwblw3 wblw3 dqw3 wen_drvw vdd 0 sg13g2_nand2b_1
Xwblbw3 wblbw3 dqw3 wen_drvw vdd 0 sg13g2_nand2_1
Cdqw3 dqw3 0 4.5f
Xwblw4 wblw4 dqw4 wen_drvw vdd 0 sg13g2_nand2b_1
Xwblbw4 wblbw4 dqw4 wen_drvw vdd 0 sg13g2_nand2_1
Cdqw4 dqw4 0 4.5f
Xwblw5 wblw5 dqw5 wen_drvw vdd 0 sg13g2_nand2b_1
Xwblbw5 wblbw5 dqw5 wen_drvw vdd 0 sg13g2_nand2_1
Cdqw5 dqw5 0 4.5f
Xwblw6 wblw6 dqw6 wen_drvw vdd 0 sg13g2_nand2b_1
Xwblbw6 wblbw6 dqw6 wen_drvw vdd 0 sg13g2_nand2_1
Cdqw6 dqw6 0 4.5f
Xwblw7 wblw7 dqw7 wen_drvw vdd 0 sg13g2_nand2b_1
Xwblbw7 wblbw7 dqw7 wen_drvw vdd 0 sg13g2_nand2_1
Cdqw7 dqw7 0 4.5f
Xwblw8 wblw8 dqw8 wen_drvw vdd 0 sg13g2_nand2b_1
Xwblbw8 wblbw8 dqw8 wen_drvw vdd 0 sg13g2_nand2_1
Cdqw8 dqw8 0 4.5f
Xwblw9 wblw9 dqw9 wen_drvw vdd 0 sg13g2_nand2b_1
Xwblbw9 wblbw9 dqw9 wen_drvw vdd 0 sg13g2_nand2_1
Cdqw9 dqw9 0 4.5f
Xwblw10 wblw10 dqw10 wen_drvw vdd 0 sg13g2_nand2b_1
Xwblbw10 wblbw10 dqw10 wen_drvw vdd 0 sg13g2_nand2_1
Cdqw10 dqw10 0 4.5f
Xwblw11 wblw11 dqw11 wen_drvw vdd 0 sg13g2_nand2b_1
Xwblbw11 wblbw11 dqw11 wen_drvw vdd 0 sg13g2_nand2_1
Cdqw11 dqw11 0 4.5f
Xwblw12 wblw12 dqw12 wen_drvw vdd 0 sg13g2_nand2b_1
Xwblbw12 wblbw12 dqw12 wen_drvw vdd 0 sg13g2_nand2_1
Cdqw12 dqw12 0 4.5f
Xwblw13 wblw13 dqw13 wen_drvw vdd 0 sg13g2_nand2b_1
Xwblbw13 wblbw13 dqw13 wen_drvw vdd 0 sg13g2_nand2_1
Cdqw13 dqw13 0 4.5f
Xwblw14 wblw14 dqw14 wen_drvw vdd 0 sg13g2_nand2b_1
Xwblbw14 wblbw14 dqw14 wen_drvw vdd 0 sg13g2_nand2_1
Cdqw14 dqw14 0 4.5f
Xwblw15 wblw15 dqw15 wen_drvw vdd 0 sg13g2_nand2b_1
Xwblbw15 wblbw15 dqw15 wen_drvw vdd 0 sg13g2_nand2_1
Cdqw15 dqw15 0 4.5f

.tran 20p {10.9*period}
.save v(clk) v(a0) v(a1) v(a2) v(a3) v(aq0) v(aq1) v(aq2) v(aq3) v(we) v(ce)
.save v(xctrl.we_q) v(xctrl.ce_q)
.save v(dw0) v(dw1) v(dw2) v(dw3) v(dw4) v(dw5) v(dw6) v(dw7) v(dw8) v(dw9) v(dw10) v(dw11) v(dw12) v(dw13) v(dw14) v(dw15)
.save v(dqw0) v(dqw1) v(dqw2) v(dqw3) v(dqw4) v(dqw5) v(dqw6) v(dqw7) v(dqw8) v(dqw9) v(dqw10) v(dqw11) v(dqw12) v(dqw13) v(dqw14) v(dqw15)

.control
run

let half = 0.5 * vdd
let early = 200p
let pushout = 1.1
let failed = 0

* time the clock edges at the pin
let edges = vector(11)
let k = 1
while k < 11
  let t = -1
  meas tran t when v(clk)=$&half rise=$&k
  if t < 0
    let failed = failed + 1
  end
  let edges[k] = t
  let k = k + 1
end

* check every flop: 4 address, 16 data, WE and CE
let k = 0
while k < 22
  if k < 4
    set pin = a$&k
    set name = a$&k
    set flop = aq$&k
  end
  if k > 3 and k < 20
    let bit = k - 4
    set pin = dw$&bit
    set name = d$&bit
    set flop = dqw$&bit
  end
  if k eq 20
    set pin = we
    set name = we
    set flop = xctrl.we_q
  end
  if k eq 21
    set pin = ce
    set name = ce
    set flop = xctrl.ce_q
  end

  * data edges at the pin, in the order of the stimulus
  let rise2 = -1
  let fall2 = -1
  let fall3 = -1
  let rise5 = -1
  meas tran rise2 when v($pin)=$&half rise=2
  meas tran fall2 when v($pin)=$&half fall=2
  meas tran fall3 when v($pin)=$&half fall=3
  meas tran rise5 when v($pin)=$&half rise=5

  * flop output after each edge under test
  let from2 = edges[2] - early
  let from3 = edges[3] - early
  let from4 = edges[4] - early
  let from6 = edges[6] - early
  let from8 = edges[8] - early
  let from10 = edges[10] - early
  let q2 = -1
  let q3 = -1
  let q4 = -1
  let q6 = -1
  let q8 = -1
  let q10 = -1
  meas tran q2 when v($flop)=$&half rise=1 td=$&from2
  meas tran q3 when v($flop)=$&half fall=1 td=$&from3
  meas tran q4 when v($flop)=$&half rise=1 td=$&from4
  meas tran q6 when v($flop)=$&half fall=1 td=$&from6
  meas tran q8 when v($flop)=$&half rise=1 td=$&from8
  meas tran q10 when v($flop)=$&half fall=1 td=$&from10
  * A missing output edge under test is a failed test, because a hold test whose data
  * moves before the clock leaves the output where it was.
  if rise2 < 0 or fall2 < 0 or fall3 < 0 or rise5 < 0 or q2 < 0 or q3 < 0
    let failed = failed + 1
  end

  * held value after each hold test, to the end of its cycle
  let stop8 = edges[9] - early
  let stop10 = 10.9 * period - early
  let low8 = -1
  let high10 = 2 * vdd
  if q8 > 0 and q8 < stop8
    meas tran low8 min v($flop) from=$&q8 to=$&stop8
  end
  if q10 > 0 and q10 < stop10
    meas tran high10 max v($flop) from=$&q10 to=$&stop10
  end

  * clock to output, against the long-setup references
  let cq_rise = q2 - edges[2]
  let cq_fall = q3 - edges[3]
  let setup_rise_ok = (q4 gt 0) * ((q4 - edges[4]) le pushout * cq_rise)
  let setup_fall_ok = (q6 gt 0) * ((q6 - edges[6]) le pushout * cq_fall)
  let hold_rise_ok = (q8 gt 0) * ((q8 - edges[8]) le pushout * cq_rise) * (low8 gt half)
  let hold_fall_ok = (q10 gt 0) * ((q10 - edges[10]) le pushout * cq_fall) * (high10 lt half)

  * offsets at the pins
  let setup_rise_ns = (edges[4] - rise2) * 1e9
  let setup_fall_ns = (edges[6] - fall2) * 1e9
  let hold_rise_ns = (fall3 - edges[8]) * 1e9
  let hold_fall_ns = (rise5 - edges[10]) * 1e9
  let cq_rise_ns = cq_rise * 1e9
  let cq_fall_ns = cq_fall * 1e9

  echo "$name cq_rise_ns = $&cq_rise_ns"
  echo "$name cq_fall_ns = $&cq_fall_ns"
  echo "$name setup_rise_ns = $&setup_rise_ns"
  echo "$name setup_rise_ok = $&setup_rise_ok"
  echo "$name setup_fall_ns = $&setup_fall_ns"
  echo "$name setup_fall_ok = $&setup_fall_ok"
  echo "$name hold_rise_ns = $&hold_rise_ns"
  echo "$name hold_rise_ok = $&hold_rise_ok"
  echo "$name hold_fall_ns = $&hold_fall_ns"
  echo "$name hold_fall_ok = $&hold_fall_ok"
  let k = k + 1
end

echo "failed_measures = $&failed"
.endc
.end
