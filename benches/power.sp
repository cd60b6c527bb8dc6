pharam active power
.include $ROOT/benches/testbed.sp
.include $ROOT/cells/pharam.sp
.include $ROOT/benches/stimulus/power.inc
* array preset: every write flips all bits
.include $ROOT/benches/stimulus/power_preset.inc
.param period=10n
.csparam period={period}
.csparam tstop={tstop}
.csparam vdd={vdd}
.csparam vdda={vdda}

* supplies
Vbench vbench 0 {vdd}
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdda}

Xtb sclk sce swe spd sa0 sa1 sa2 sa3 sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 sd8 sd9 sd10 sd11 sd12 sd13 sd14 sd15
+ clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vbench vdd vdda 0 pharam_testbed

.control
save i(vdd) i(vdda) v(xtb.xmacro.vddav) v(clk)
tran 20p $&tstop 0 100p

* measure window, cycles 2 to 15
let start = 3 * period
let stop = 17 * period
meas tran idd avg i(vdd) from=$&start to=$&stop
meas tran idda avg i(vdda) from=$&start to=$&stop
meas tran vddav_min min v(xtb.xmacro.vddav) from=$&start to=$&stop
let active_mw = -(idd * vdd + idda * vdda) * 1e3
let header_drop_mv = (vdda - vddav_min) * 1e3
echo "active_mw = $&active_mw"
echo "header_drop_mv = $&header_drop_mv"
.endc
.end
