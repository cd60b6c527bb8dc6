* pharam column bench
.include $ROOT/cells/pharam_column.sp
.include $ROOT/cells/pharam_bitcell.sp
.csparam vdd={vdd}
.csparam vdda={vdda}

* supplies
Vbench vbench 0 {vdd}
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdda}

* stimulus
* Cycles start at 10 ns steps: write 0 to row 0, write 1 to row 15, read row 0, read row 15,
* write 1 to row 0, write 0 to row 15, read row 0, read row 15. The last read of 0 stays open
* for 1 us with the other 15 rows at 1, which loads the keeper with their leakage.
Vpre_b pre_b_in 0 pwl(0 0 10n 0 10.1n {vdd} 15.5n {vdd} 15.6n 0 20n 0 20.1n {vdd}
+ 25.5n {vdd} 25.6n 0 30n 0 30.1n {vdd} 35.5n {vdd} 35.6n 0 40n 0 40.1n {vdd} 45.5n {vdd}
+ 45.6n 0 50n 0 50.1n {vdd} 55.5n {vdd} 55.6n 0 60n 0 60.1n {vdd} 65.5n {vdd} 65.6n 0 70n 0
+ 70.1n {vdd} 75.5n {vdd} 75.6n 0 80n 0 80.1n {vdd} 1080.5n {vdd} 1080.6n 0)
Vwen_drv wen_drv_in 0 pwl(0 0 10.6n 0 10.7n {vdd} 15.3n {vdd} 15.4n 0 20.6n 0 20.7n {vdd}
+ 25.3n {vdd} 25.4n 0 50.6n 0 50.7n {vdd} 55.3n {vdd} 55.4n 0 60.6n 0 60.7n {vdd}
+ 65.3n {vdd} 65.4n 0)
Vd d_in 0 pwl(0 0 20.2n 0 20.3n {vdd} 60.2n {vdd} 60.3n 0)
Vwwl0 wwl0_in 0 pwl(0 0 11.3n 0 11.4n {vdd} 15n {vdd} 15.1n 0 51.3n 0 51.4n {vdd} 55n {vdd}
+ 55.1n 0)
Vwwl15 wwl15_in 0 pwl(0 0 21.3n 0 21.4n {vdd} 25n {vdd} 25.1n 0 61.3n 0 61.4n {vdd}
+ 65n {vdd} 65.1n 0)
Vrwl0 rwl0_in 0 pwl(0 0 31.3n 0 31.4n {vdd} 35n {vdd} 35.1n 0 71.3n 0 71.4n {vdd} 75n {vdd}
+ 75.1n 0)
Vrwl15 rwl15_in 0 pwl(0 0 41.3n 0 41.4n {vdd} 45n {vdd} 45.1n 0 81.3n 0 81.4n {vdd}
+ 1080n {vdd} 1080.1n 0)
Vlat lat_in 0 pwl(0 0 31.2n 0 31.3n {vdd} 35.2n {vdd} 35.3n 0 41.2n 0 41.3n {vdd}
+ 45.2n {vdd} 45.3n 0 71.2n 0 71.3n {vdd} 75.2n {vdd} 75.3n 0 81.2n 0 81.3n {vdd}
+ 1080.2n {vdd} 1080.3n 0)
Vidle idle_in 0 0

* input buffers on the bench supply
Xdrv_pre_b pre_b pre_b_in vbench 0 sg13g2_buf_2
Xdrv_wen_drv wen_drv wen_drv_in vbench 0 sg13g2_buf_2
Xdrv_d d d_in vbench 0 sg13g2_buf_2
Xdrv_lat lat lat_in vbench 0 sg13g2_buf_2
Xdrv_wwl0 wwl0 wwl0_in vbench 0 sg13g2_buf_2
Xdrv_wwl15 wwl15 wwl15_in vbench 0 sg13g2_buf_2
Xdrv_rwl0 rwl0 rwl0_in vbench 0 sg13g2_buf_2
Xdrv_rwl15 rwl15 rwl15_in vbench 0 sg13g2_buf_2
Xdrv_wwl_idle wwl_idle idle_in vbench 0 sg13g2_buf_2
Xdrv_rwl_idle rwl_idle idle_in vbench 0 sg13g2_buf_2

* wordline wire
Cwwl0 wwl0 0 6f
Cwwl15 wwl15 0 6f
Crwl0 rwl0 0 6f
Crwl15 rwl15 0 6f

* column
Xcol wwl0 wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle
+ wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle wwl15
+ rwl0 rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle
+ rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl15
+ pre_b wen_drv d lat q vdd vdda 0 pharam_column

* Q load
Cq q 0 10f
Xq_gate q_gate q vdd 0 sg13g2_dlygate4sd3_1

* preset the array to 1, row 15 to 0
.ic v(xcol.q0)={vdda} v(xcol.qb0)=0 v(xcol.q1)={vdda} v(xcol.qb1)=0
+ v(xcol.q2)={vdda} v(xcol.qb2)=0 v(xcol.q3)={vdda} v(xcol.qb3)=0
+ v(xcol.q4)={vdda} v(xcol.qb4)=0 v(xcol.q5)={vdda} v(xcol.qb5)=0
+ v(xcol.q6)={vdda} v(xcol.qb6)=0 v(xcol.q7)={vdda} v(xcol.qb7)=0
+ v(xcol.q8)={vdda} v(xcol.qb8)=0 v(xcol.q9)={vdda} v(xcol.qb9)=0
+ v(xcol.q10)={vdda} v(xcol.qb10)=0 v(xcol.q11)={vdda} v(xcol.qb11)=0
+ v(xcol.q12)={vdda} v(xcol.qb12)=0 v(xcol.q13)={vdda} v(xcol.qb13)=0
+ v(xcol.q14)={vdda} v(xcol.qb14)=0 v(xcol.q15)=0 v(xcol.qb15)={vdda}

.control
save v(q) v(lat) v(wwl0) v(wwl15) v(rwl0) v(rwl15) v(xcol.rbl)
save v(xcol.q0) v(xcol.qb0) v(xcol.q15) v(xcol.qb15) v(xcol.q1) v(xcol.q7) v(xcol.q14)
echo "column: 8 cycles, the last one 1 us long"
* Only leakage moves RBL through the last 1 us, so the step may grow to 1 ns. The
* truncation error control still shortens it on every edge.
tran 10p 1090n 0 1n

* Every measure starts at -1, so one that fails is caught as an error below.
let half = vdd / 2
let array_half = vdda / 2
let trip = vdd * 2 / 3
let high = 0.8 * vdd
let low = 0.2 * vdd
let array_high = 0.8 * vdda
let array_low = 0.2 * vdda
let errors = 0

* check the written cells
let q0_w0 = -1
let qb0_w0 = -1
let q15_w1 = -1
let qb15_w1 = -1
let q0_w1 = -1
let qb0_w1 = -1
let q15_w0 = -1
let qb15_w0 = -1
meas tran q0_w0 find v(xcol.q0) at=19.5n
meas tran qb0_w0 find v(xcol.qb0) at=19.5n
meas tran q15_w1 find v(xcol.q15) at=29.5n
meas tran qb15_w1 find v(xcol.qb15) at=29.5n
meas tran q0_w1 find v(xcol.q0) at=59.5n
meas tran qb0_w1 find v(xcol.qb0) at=59.5n
meas tran q15_w0 find v(xcol.q15) at=69.5n
meas tran qb15_w0 find v(xcol.qb15) at=69.5n
let errors = errors + (q0_w0 lt -0.5) + (q0_w0 gt array_low) + (qb0_w0 lt array_high)
let errors = errors + (q15_w1 lt array_high) + (qb15_w1 lt -0.5) + (qb15_w1 gt array_low)
let errors = errors + (q0_w1 lt array_high) + (qb0_w1 lt -0.5) + (qb0_w1 gt array_low)
let errors = errors + (q15_w0 lt -0.5) + (q15_w0 gt array_low) + (qb15_w0 lt array_high)
echo "column: errors after the writes $&errors"

* check the untouched rows at the end
let q1_end = -1
let q7_end = -1
let q14_end = -1
let q0_end = -1
let q15_end = -1
meas tran q1_end find v(xcol.q1) at=1089n
meas tran q7_end find v(xcol.q7) at=1089n
meas tran q14_end find v(xcol.q14) at=1089n
meas tran q0_end find v(xcol.q0) at=1089n
meas tran q15_end find v(xcol.q15) at=1089n
let errors = errors + (q1_end lt array_high) + (q7_end lt array_high) + (q14_end lt array_high)
let errors = errors + (q0_end lt array_high) + (q15_end lt -0.5) + (q15_end gt array_low)
echo "column: errors after the cell checks $&errors"

* check Q after each read and through the writes
let q_read0 = -1
let q_read1 = -1
let q_held = -1
let q_reread1 = -1
let q_long0 = -1
let q_end = -1
meas tran q_read0 find v(q) at=39.5n
meas tran q_read1 find v(q) at=49.5n
meas tran q_held find v(q) at=69.5n
meas tran q_reread1 find v(q) at=79.5n
meas tran q_long0 find v(q) at=1079n
meas tran q_end find v(q) at=1089n
let errors = errors + (q_read0 lt -0.5) + (q_read0 gt low) + (q_read1 lt high) + (q_held lt high)
let errors = errors + (q_reread1 lt high) + (q_long0 lt -0.5) + (q_long0 gt low)
let errors = errors + (q_end lt -0.5) + (q_end gt low)

* time the read of 1 after a 0, row 15
let rbl_fall15 = -1
let sense15 = -1
meas tran rbl_fall15 trig v(rwl15) val=$&half rise=1 td=40n targ v(xcol.rbl) val=$&trip fall=1 td=40n
meas tran sense15 trig v(xcol.rbl) val=$&trip fall=1 td=40n targ v(q) val=$&half rise=1 td=40n

* time the read of 1 after a 1, row 0
let rbl_fall0 = -1
meas tran rbl_fall0 trig v(rwl0) val=$&half rise=1 td=70n targ v(xcol.rbl) val=$&trip fall=1 td=70n

* time the read of 0 after a 1, which only passes through the latch
let q_fall = -1
meas tran q_fall trig v(lat) val=$&half rise=1 td=80n targ v(q) val=$&half fall=1 td=80n

* time the four writes
let write0_row0 = -1
let write1_row15 = -1
let write1_row0 = -1
let write0_row15 = -1
meas tran write0_row0 trig v(wwl0) val=$&half rise=1 td=10n targ v(xcol.q0) val=$&array_half fall=1 td=10n
meas tran write1_row15 trig v(wwl15) val=$&half rise=1 td=20n targ v(xcol.q15) val=$&array_half rise=1 td=20n
meas tran write1_row0 trig v(wwl0) val=$&half rise=1 td=50n targ v(xcol.q0) val=$&array_half rise=1 td=50n
meas tran write0_row15 trig v(wwl15) val=$&half rise=1 td=60n targ v(xcol.q15) val=$&array_half fall=1 td=60n

* lowest RBL on the reads of 0, and the dip of Q on the read of 1 after a 1
let rbl_min_short = -1
let rbl_min_long = -1
let q_min_reread = -1
meas tran rbl_min_short min v(xcol.rbl) from=31.5n to=35n
meas tran rbl_min_long min v(xcol.rbl) from=81.5n to=1080n
meas tran q_min_reread min v(q) from=71n to=75n

let errors = errors + (rbl_fall15 lt 0) + (sense15 lt 0) + (rbl_fall0 lt 0) + (q_fall lt 0)
let errors = errors + (write0_row0 lt 0) + (write1_row15 lt 0) + (write1_row0 lt 0) + (write0_row15 lt 0)
let errors = errors + (rbl_min_short lt -0.5) + (rbl_min_long lt -0.5) + (q_min_reread lt -0.5)

let rbl_fall_ns = 1e9 * max(rbl_fall15, rbl_fall0)
let sense_ns = 1e9 * sense15
let read1_ns = rbl_fall_ns + sense_ns
let q_fall_ns = 1e9 * q_fall
let write_ns = 1e9 * max(max(write0_row0, write1_row15), max(write1_row0, write0_row15))
let held_rbl_min_mv = 1e3 * min(rbl_min_short, rbl_min_long)
let q_dip_mv = 1e3 * (vdd - q_min_reread)
echo "column_errors = $&errors"
echo "rbl_fall_ns = $&rbl_fall_ns"
echo "sense_ns = $&sense_ns"
echo "read1_ns = $&read1_ns"
echo "q_fall_ns = $&q_fall_ns"
echo "write_ns = $&write_ns"
echo "held_rbl_min_mv = $&held_rbl_min_mv"
echo "q_dip_mv = $&q_dip_mv"
rusage time trantime accept traniter
.endc
.end
