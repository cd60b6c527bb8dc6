pharam keeper on a held clock
.include $ROOT/benches/testbed.sp
.include $ROOT/cells/pharam.sp
.include $ROOT/benches/stimulus/keeper.inc
* array preset: all ones but word 15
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
save v(q0) v(q15) v(xtb.xmacro.xcol0.rbl) v(xtb.xmacro.xcol15.rbl)
* Only leakage moves RBL through the 1 us hold, so the step may grow to 5 ns there. The
* truncation error control still shortens it at every clock edge.
tran 10p $&tstop 0 5n

* check the read of 1 before the hold
let failed = 0
let late = 2.9 * period
let q0_read1 = -1
let q15_read1 = -1
meas tran q0_read1 find v(q0) at=$&late
meas tran q15_read1 find v(q15) at=$&late
if q0_read1 < 0.8 * vdd or q15_read1 < 0.8 * vdd
  let failed = failed + 1
end

* hold the read of 0 for 1 us
* Word 15 is read at the third edge, and the clock falls 1 us after the usual half period.
let hold_from = 3.5 * period
let hold_to = 3.5 * period + 1u
let hold0 = -1
let hold15 = -1
let rbl0 = -1
let rbl15 = -1
meas tran hold0 max v(q0) from=$&hold_from to=$&hold_to
meas tran hold15 max v(q15) from=$&hold_from to=$&hold_to
meas tran rbl0 min v(xtb.xmacro.xcol0.rbl) from=$&hold_from to=$&hold_to
meas tran rbl15 min v(xtb.xmacro.xcol15.rbl) from=$&hold_from to=$&hold_to
if hold0 < -0.5 or hold15 < -0.5 or rbl0 < -0.5 or rbl15 < -0.5
  let failed = failed + 1
end

* report
let held_q_max_mv = 1e3 * max(hold0, hold15)
let held_rbl_min_mv = 1e3 * min(rbl0, rbl15)
if failed > 0
  let held_q_max_mv = 1e4
  let held_rbl_min_mv = 0
end
echo "failed_measures = $&failed"
echo "held_q_max_mv = $&held_q_max_mv"
echo "held_rbl_min_mv = $&held_rbl_min_mv"
rusage time trantime accept traniter
.endc
.end
