pharam checkerboard and inverse
.include $ROOT/benches/testbed.sp
.include $ROOT/cells/pharam.sp
.include $ROOT/benches/stimulus/checkerboard.inc
* array preset: inverse of the first writes
.include $ROOT/benches/stimulus/checkerboard_preset.inc
.param period=10n
.csparam tstop={tstop}
.csparam period={period}
.csparam vdda={vdda}
.csparam vdd={vdd}

* supplies
Vbench vbench 0 {vdd}
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdda}

Xtb sclk sce swe spd sa0 sa1 sa2 sa3 sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 sd8 sd9 sd10 sd11 sd12 sd13 sd14 sd15
+ clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vbench vdd vdda 0 pharam_testbed

.control
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) 
save v(xtb.xmacro.xcol0.q0) v(xtb.xmacro.xcol1.q0) v(xtb.xmacro.xcol0.q15) v(xtb.xmacro.xcol15.q15)

* looser reltol at 1.2 and 1.32 V
* The bench checks levels a whole cycle apart, and the access bench keeps the tight
* settings for timing. Trapezoidal integration took fewer iterations but stopped with
* 'timestep too small' at ss and 1.32 V, so gear stays. At 0.95 V four of five runs stopped
* with 'timestep too small' on the bench's clock driver at 2e-3 once the control block was
* extracted, so those runs keep the configuration's 1e-3. An .option line inside .if is
* applied whatever the condition, so the choice is made here.
if vdd lt 1.0
  option reltol=1e-3
else
  option reltol=2e-3
end

* cap the step in the idle part of each cycle
let tmax = period / 4
tran 20p $&tstop 0 $&tmax
rusage time
let timepoints = length(time)
echo "timepoints = $&timepoints"

* preset still held before the first edge
let settled = 0.9 * period
let low = 0.2 * vdda
let high = 0.8 * vdda
meas tran row0_bit0 find v(xtb.xmacro.xcol0.q0) at=$&settled
meas tran row0_bit1 find v(xtb.xmacro.xcol1.q0) at=$&settled
meas tran row15_bit0 find v(xtb.xmacro.xcol0.q15) at=$&settled
meas tran row15_bit15 find v(xtb.xmacro.xcol15.q15) at=$&settled
let preset_errors = (row0_bit0 gt low) + (row0_bit1 lt high) + (row15_bit0 lt high) + (row15_bit15 gt low)
echo "preset_errors = $&preset_errors"
set wr_singlescale
set wr_vecnames
wrdata checkerboard.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) 
.endc
.end
