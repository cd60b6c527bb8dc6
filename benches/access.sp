pharam read access
.include $ROOT/benches/testbed.sp
.include $ROOT/cells/pharam.sp
.include $ROOT/benches/stimulus/access.inc
.include $ROOT/benches/stimulus/access_preset.inc
.param period=10n
.csparam period={period}
.csparam tstop={tstop}
.csparam vdd={vdd}

* supplies
Vbench vbench 0 {vdd}
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdda}

Xtb sclk sce swe spd sa0 sa1 sa2 sa3 sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 sd8 sd9 sd10 sd11 sd12 sd13 sd14 sd15
+ clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vbench vdd vdda 0 pharam_testbed

.control
save v(clk) v(q0) v(q15)
tran 10p $&tstop 0 200p

* access, slowest of four edges
* Word 15 (zeros) is read at the third edge and word 14 (ones) at the fourth. Every other
* word holds ones, so the read of 0 has 15 leaking cells on its bitline.
let half = vdd / 2
let edge0 = 3 * period
let edge1 = 4 * period
meas tran read0_bit0 trig v(clk) val=$&half rise=3 targ v(q0) val=$&half fall=1 td=$&edge0
meas tran read0_bit15 trig v(clk) val=$&half rise=3 targ v(q15) val=$&half fall=1 td=$&edge0
meas tran read1_bit0 trig v(clk) val=$&half rise=4 targ v(q0) val=$&half rise=1 td=$&edge1
meas tran read1_bit15 trig v(clk) val=$&half rise=4 targ v(q15) val=$&half rise=1 td=$&edge1
let access_ns = 1e9 * max(max(read0_bit0, read0_bit15), max(read1_bit0, read1_bit15))
echo "access_ns = $&access_ns"

* levels before each next edge
let late0 = 3.9 * period
let late1 = 4.9 * period
meas tran q0_read0 find v(q0) at=$&late0
meas tran q15_read0 find v(q15) at=$&late0
meas tran q0_read1 find v(q0) at=$&late1
meas tran q15_read1 find v(q15) at=$&late1
let wrong = (q0_read0 gt 0.2 * vdd) + (q15_read0 gt 0.2 * vdd) + (q0_read1 lt 0.8 * vdd) + (q15_read1 lt 0.8 * vdd)
echo "read_errors = $&wrong"

* clock held high for 1 us on a read of 0
let hold_from = 5.5 * period
let hold_to = 5.5 * period + 1u
meas tran hold0 max v(q0) from=$&hold_from to=$&hold_to
meas tran hold15 max v(q15) from=$&hold_from to=$&hold_to
let held_q_max_mv = 1e3 * max(hold0, hold15)
echo "held_q_max_mv = $&held_q_max_mv"
.endc
.end
