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
* Nothing moves in the stopped clock but the settling of leakage, so the step may grow to
* 10 ns there.
tran 20p $&tend 0 10n

* average over the settled stop
* Idle currents come from the transient, because a failed operating point silently
* becomes a transient one and leaves latches metastable.
let from = tstart + 200n
let idda = 1
let idd = 1
meas tran idda avg i(vdda) from=$&from to=$&tend
meas tran idd avg i(vdd) from=$&from to=$&tend
let failed = (idda gt 0.5) + (idd gt 0.5)

* report both pins and their sum
* The cells also leak from the bitlines, which the precharge and the write driver pull-ups
* hold at VDD, so the array figure is the whole macro: VDDA plus VDD.
let vdda_pin_ua = -idda * 1e6
let vdd_pin_ua = -idd * 1e6
let array_leakage_ua = vdda_pin_ua + vdd_pin_ua
if failed > 0
  let array_leakage_ua = 1e3
end
echo "failed_measures = $&failed"
echo "vdda_pin_ua = $&vdda_pin_ua"
echo "vdd_pin_ua = $&vdd_pin_ua"
echo "array_leakage_ua = $&array_leakage_ua"
rusage time trantime accept traniter
.endc
.end
