pharam standby leakage
.include $ROOT/benches/testbed.sp
.include $ROOT/cells/pharam.sp
.include $ROOT/benches/stimulus/standby.inc
* array preset: checkerboard
.include $ROOT/benches/stimulus/standby_preset.inc
.param period=10n
.csparam tstart={tstop}
.csparam tend={tstop + 400n}
.csparam vdd={vdd}

* supplies
Vbench vbench 0 {vdd}
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdda}

Xtb sclk sce swe spd sa0 sa1 sa2 sa3 sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 sd8 sd9 sd10 sd11 sd12 sd13 sd14 sd15
+ clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vbench vdd vdda 0 pharam_testbed

.control
save i(vdd) i(vdda)
tran 20p $&tend 0 1n

* average over the settled stop
* Idle currents come from the transient, because a failed operating point silently
* becomes a transient one and leaves latches metastable.
let from = tstart + 200n
meas tran idda avg i(vdda) from=$&from to=$&tend
meas tran idd avg i(vdd) from=$&from to=$&tend
let array_leakage_ua = -idda * 1e6
let periphery_leakage_ua = -idd * 1e6
echo "array_leakage_ua = $&array_leakage_ua"
echo "periphery_leakage_ua = $&periphery_leakage_ua"
.endc
.end
