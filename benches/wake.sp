pharam first access after power-down
.include $ROOT/benches/testbed.sp
.include $ROOT/cells/pharam.sp
.param period=10n
.param tpd=5n
.param recovery=1n
.param t1={tpd + recovery}
.csparam period={period}
.csparam tpd={tpd}
.csparam recovery={recovery}
.csparam t1={t1}
.csparam vdd={vdd}
.csparam vdda={vdda}

* supplies
Vbench vbench 0 {vdd}
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdda}

* power-down from the start
* PD is high in the operating point, so the array rail starts collapsed and the cells hold
* no data. PD falls at tpd, and the first clock edge comes exactly one recovery time later.
Vspd spd 0 PWL(0 {vdd} {tpd} {vdd} {tpd+100p} 0)

* clock: write word 5, write word 10, read word 5, read word 10
Vsclk sclk 0 PWL(0 0 {t1} 0 {t1+100p} {vdd} {t1+0.5*period} {vdd} {t1+0.5*period+100p} 0
+ {t1+period} 0 {t1+period+100p} {vdd} {t1+1.5*period} {vdd} {t1+1.5*period+100p} 0
+ {t1+2*period} 0 {t1+2*period+100p} {vdd} {t1+2.5*period} {vdd} {t1+2.5*period+100p} 0
+ {t1+3*period} 0 {t1+3*period+100p} {vdd} {t1+3.5*period} {vdd} {t1+3.5*period+100p} 0)
Vsce sce 0 {vdd}
Vswe swe 0 PWL(0 {vdd} {t1+1.5*period} {vdd} {t1+1.5*period+100p} 0)

* address 5, 10, 5, 10, changed at each falling edge
Vsa0 sa0 0 PWL(0 {vdd} {t1+0.5*period} {vdd} {t1+0.5*period+100p} 0 {t1+1.5*period} 0
+ {t1+1.5*period+100p} {vdd} {t1+2.5*period} {vdd} {t1+2.5*period+100p} 0)
Vsa1 sa1 0 PWL(0 0 {t1+0.5*period} 0 {t1+0.5*period+100p} {vdd} {t1+1.5*period} {vdd}
+ {t1+1.5*period+100p} 0 {t1+2.5*period} 0 {t1+2.5*period+100p} {vdd})
Vsa2 sa2 0 PWL(0 {vdd} {t1+0.5*period} {vdd} {t1+0.5*period+100p} 0 {t1+1.5*period} 0
+ {t1+1.5*period+100p} {vdd} {t1+2.5*period} {vdd} {t1+2.5*period+100p} 0)
Vsa3 sa3 0 PWL(0 0 {t1+0.5*period} 0 {t1+0.5*period+100p} {vdd} {t1+1.5*period} {vdd}
+ {t1+1.5*period+100p} 0 {t1+2.5*period} 0 {t1+2.5*period+100p} {vdd})

* data A5A5, then 5A5A
.param tdata={t1+0.5*period}
Vsd0 sd0 0 PWL(0 {vdd} {tdata} {vdd} {tdata+100p} 0)
Vsd1 sd1 0 PWL(0 0 {tdata} 0 {tdata+100p} {vdd})
Vsd2 sd2 0 PWL(0 {vdd} {tdata} {vdd} {tdata+100p} 0)
Vsd3 sd3 0 PWL(0 0 {tdata} 0 {tdata+100p} {vdd})
Vsd4 sd4 0 PWL(0 0 {tdata} 0 {tdata+100p} {vdd})
Vsd5 sd5 0 PWL(0 {vdd} {tdata} {vdd} {tdata+100p} 0)
Vsd6 sd6 0 PWL(0 0 {tdata} 0 {tdata+100p} {vdd})
Vsd7 sd7 0 PWL(0 {vdd} {tdata} {vdd} {tdata+100p} 0)
Vsd8 sd8 0 PWL(0 {vdd} {tdata} {vdd} {tdata+100p} 0)
Vsd9 sd9 0 PWL(0 0 {tdata} 0 {tdata+100p} {vdd})
Vsd10 sd10 0 PWL(0 {vdd} {tdata} {vdd} {tdata+100p} 0)
Vsd11 sd11 0 PWL(0 0 {tdata} 0 {tdata+100p} {vdd})
Vsd12 sd12 0 PWL(0 0 {tdata} 0 {tdata+100p} {vdd})
Vsd13 sd13 0 PWL(0 {vdd} {tdata} {vdd} {tdata+100p} 0)
Vsd14 sd14 0 PWL(0 0 {tdata} 0 {tdata+100p} {vdd})
Vsd15 sd15 0 PWL(0 {vdd} {tdata} {vdd} {tdata+100p} 0)

Xtb sclk sce swe spd sa0 sa1 sa2 sa3 sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 sd8 sd9 sd10 sd11 sd12 sd13 sd14 sd15
+ clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vbench vdd vdda 0 pharam_testbed

.control
save v(clk) v(xtb.pd) v(xtb.xmacro.vddav) v(xtb.xmacro.wclk) v(xtb.xmacro.wwl5)
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
let tend = t1 + 4 * period
tran 10p $&tend 0 200p

let half = vdd / 2
let failed = 0
let wrong = 0

* time PD against the first edge at the pins
let t_pd = -1
let t_clk = -1
meas tran t_pd when v(xtb.pd)=$&half fall=1
meas tran t_clk when v(clk)=$&half rise=1
if t_pd < 0 or t_clk < 0
  let failed = failed + 1
end
let gap = t_clk - t_pd

* fire the write on the first edge
let t_second = t1 + period
let wclk_first = -1
let wwl_first = -1
meas tran wclk_first max v(xtb.xmacro.wclk) from=$&t1 to=$&t_second
meas tran wwl_first max v(xtb.xmacro.wwl5) from=$&t1 to=$&t_second
if wclk_first < -0.5 or wwl_first < -0.5
  let failed = failed + 1
end
if wclk_first < 0.9 * vdd or wwl_first < 0.9 * vdd
  let wrong = wrong + 1
end

* time the array rail
* The rail is up when it reaches 90% of VDDA, and its level is also read when WWL rises.
let rail_up = 0.9 * vdda
let t_rail = -1
let t_wwl = -1
let rail_at_wwl = -1
meas tran t_rail when v(xtb.xmacro.vddav)=$&rail_up rise=1
meas tran t_wwl when v(xtb.xmacro.wwl5)=$&half rise=1
if t_wwl > 0
  meas tran rail_at_wwl find v(xtb.xmacro.vddav) at=$&t_wwl
end
if t_rail < 0 or rail_at_wwl < -0.5
  let failed = failed + 1
end

* read back A5A5 from word 5 and 5A5A from word 10
compose word5 values 1 0 1 0 0 1 0 1 1 0 1 0 0 1 0 1
let late5 = t1 + 2.9 * period
let late10 = t1 + 3.9 * period
let b = 0
while b < 16
  let q_word5 = -1
  let q_word10 = -1
  meas tran q_word5 find v(q$&b) at=$&late5
  meas tran q_word10 find v(q$&b) at=$&late10
  if q_word5 < -0.5 or q_word10 < -0.5
    let failed = failed + 1
  end
  if word5[b] eq 1
    let wrong = wrong + (q_word5 lt 0.8 * vdd) + (q_word10 gt 0.2 * vdd)
  else
    let wrong = wrong + (q_word5 gt 0.2 * vdd) + (q_word10 lt 0.8 * vdd)
  end
  let b = b + 1
end

* report
* The bench holds only if the edge came no later than the recovery time after PD.
let latest = 1.01 * recovery
let late_edge = gap gt latest
let wake_errors = wrong + failed + late_edge
let pd_to_clk_ns = 1e9 * gap
let vddav_wake_ns = 1e9 * (t_rail - t_pd)
let vddav_at_write_mv = 1e3 * rail_at_wwl
if t_pd < 0 or t_rail < 0
  let vddav_wake_ns = 1e3
end
if rail_at_wwl < -0.5
  let vddav_at_write_mv = 0
end
echo "failed_measures = $&failed"
echo "pd_to_clk_ns = $&pd_to_clk_ns"
echo "vddav_wake_ns = $&vddav_wake_ns"
echo "vddav_at_write_mv = $&vddav_at_write_mv"
echo "wake_errors = $&wake_errors"
rusage time trantime accept traniter
.endc
.end
