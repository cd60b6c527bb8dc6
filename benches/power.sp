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
* The cap only bounds the step in the idle half of each cycle. The stimulus corners are
* breakpoints, and the truncation error control shortens the step on every edge after them.
let cap = period / 10
tran 20p $&tstop 0 $&cap

* measure window, cycles 2 to 15
let start = 3 * period
let stop = 17 * period
let idd = 1
let idda = 1
let vddav_min = -1
meas tran idd avg i(vdd) from=$&start to=$&stop
meas tran idda avg i(vdda) from=$&start to=$&stop
meas tran vddav_min min v(xtb.xmacro.vddav) from=$&start to=$&stop
let failed = (idd gt 0.5) + (idda gt 0.5) + (vddav_min lt -0.5)
let active_mw = -(idd * vdd + idda * vdda) * 1e3
let header_drop_mv = (vdda - vddav_min) * 1e3
if failed > 0
  let active_mw = 1e3
  let header_drop_mv = 1e4
end
echo "failed_measures = $&failed"
echo "active_mw = $&active_mw"
echo "header_drop_mv = $&header_drop_mv"
rusage time trantime accept traniter
.endc
.end
