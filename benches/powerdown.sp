pharam power-down and wake
.include $ROOT/benches/testbed.sp
.include $ROOT/cells/pharam.sp
* array preset: checkerboard
.include $ROOT/benches/stimulus/standby_preset.inc
.param period=20n
.param t0=period
.param tpd={2*period + 5n}
.param twake={tpd + 2u}
.csparam period={period}
.csparam tpd={tpd}
.csparam twake={twake}
.csparam vdd={vdd}

* supplies
Vbench vbench 0 {vdd}
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdda}

* clock: edges at 2 periods (write, held high through power-down), then a write and a read
Vsclk sclk 0 PWL(0 0 {2*period} 0 {2*period+100p} {vdd}
+ {twake+period} {vdd} {twake+period+100p} 0
+ {twake+2*period} 0 {twake+2*period+100p} {vdd} {twake+2.5*period} {vdd} {twake+2.5*period+100p} 0
+ {twake+3*period} 0 {twake+3*period+100p} {vdd} {twake+3.5*period} {vdd} {twake+3.5*period+100p} 0)
Vsce sce 0 PWL(0 0 {t0+1n} 0 {t0+1.1n} {vdd})
Vswe swe 0 PWL(0 0 {t0+1n} 0 {t0+1.1n} {vdd} {twake+2.5*period} {vdd} {twake+2.5*period+100p} 0)
Vspd spd 0 PWL(0 0 {tpd} 0 {tpd+100p} {vdd} {twake} {vdd} {twake+100p} 0)

* address 3 throughout
Vsa0 sa0 0 PWL(0 0 {t0+1n} 0 {t0+1.1n} {vdd})
Vsa1 sa1 0 PWL(0 0 {t0+1n} 0 {t0+1.1n} {vdd})
Vsa2 sa2 0 0
Vsa3 sa3 0 0

* data 5555 before power-down, AAAA after
Vsd0 sd0 0 PWL(0 0 {t0+1n} 0 {t0+1.1n} {vdd} {twake+1n} {vdd} {twake+1.1n} 0)
Vsd1 sd1 0 PWL(0 0 {twake+1n} 0 {twake+1.1n} {vdd})
Vsd2 sd2 0 PWL(0 0 {t0+1n} 0 {t0+1.1n} {vdd} {twake+1n} {vdd} {twake+1.1n} 0)
Vsd3 sd3 0 PWL(0 0 {twake+1n} 0 {twake+1.1n} {vdd})
Vsd4 sd4 0 PWL(0 0 {t0+1n} 0 {t0+1.1n} {vdd} {twake+1n} {vdd} {twake+1.1n} 0)
Vsd5 sd5 0 PWL(0 0 {twake+1n} 0 {twake+1.1n} {vdd})
Vsd6 sd6 0 PWL(0 0 {t0+1n} 0 {t0+1.1n} {vdd} {twake+1n} {vdd} {twake+1.1n} 0)
Vsd7 sd7 0 PWL(0 0 {twake+1n} 0 {twake+1.1n} {vdd})
Vsd8 sd8 0 PWL(0 0 {t0+1n} 0 {t0+1.1n} {vdd} {twake+1n} {vdd} {twake+1.1n} 0)
Vsd9 sd9 0 PWL(0 0 {twake+1n} 0 {twake+1.1n} {vdd})
Vsd10 sd10 0 PWL(0 0 {t0+1n} 0 {t0+1.1n} {vdd} {twake+1n} {vdd} {twake+1.1n} 0)
Vsd11 sd11 0 PWL(0 0 {twake+1n} 0 {twake+1.1n} {vdd})
Vsd12 sd12 0 PWL(0 0 {t0+1n} 0 {t0+1.1n} {vdd} {twake+1n} {vdd} {twake+1.1n} 0)
Vsd13 sd13 0 PWL(0 0 {twake+1n} 0 {twake+1.1n} {vdd})
Vsd14 sd14 0 PWL(0 0 {t0+1n} 0 {t0+1.1n} {vdd} {twake+1n} {vdd} {twake+1.1n} 0)
Vsd15 sd15 0 PWL(0 0 {twake+1n} 0 {twake+1.1n} {vdd})

Xtb sclk sce swe spd sa0 sa1 sa2 sa3 sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 sd8 sd9 sd10 sd11 sd12 sd13 sd14 sd15
+ clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vbench vdd vdda 0 pharam_testbed

.control
save v(clk) v(q0) v(q1) v(xtb.xmacro.vddav) v(xtb.xmacro.wwl3) v(xtb.xmacro.wen_drv)
let tend = twake + 4 * period
tran 20p $&tend 0 1n

* cleared at once, collapsed by the end
* PD rises while the clock is held high after the write of word 3.
let settle = tpd + 2n
let late = twake - 1n
meas tran wwl_max max v(xtb.xmacro.wwl3) from=$&settle to=$&late
meas tran wen_max max v(xtb.xmacro.wen_drv) from=$&settle to=$&late
meas tran vddav_end find v(xtb.xmacro.vddav) at=$&late
let wordline_pd_mv = 1e3 * max(wwl_max, wen_max)
let vddav_pd_mv = 1e3 * vddav_end
echo "wordline_pd_mv = $&wordline_pd_mv"
echo "vddav_pd_mv = $&vddav_pd_mv"

* read back AAAA after the wake
let sample = twake + 3.9 * period
meas tran q0_wake find v(q0) at=$&sample
meas tran q1_wake find v(q1) at=$&sample
let wake_errors = (q0_wake gt 0.2 * vdd) + (q1_wake lt 0.8 * vdd)
echo "wake_errors = $&wake_errors"
.endc
.end
