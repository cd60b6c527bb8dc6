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

* clock: edges at 2 periods (write, held high through power-down), then two writes and two reads
Vsclk sclk 0 PWL(0 0 {2*period} 0 {2*period+100p} {vdd}
+ {twake+period} {vdd} {twake+period+100p} 0
+ {twake+2*period} 0 {twake+2*period+100p} {vdd} {twake+2.5*period} {vdd} {twake+2.5*period+100p} 0
+ {twake+3*period} 0 {twake+3*period+100p} {vdd} {twake+3.5*period} {vdd} {twake+3.5*period+100p} 0
+ {twake+4*period} 0 {twake+4*period+100p} {vdd} {twake+4.5*period} {vdd} {twake+4.5*period+100p} 0
+ {twake+5*period} 0 {twake+5*period+100p} {vdd} {twake+5.5*period} {vdd} {twake+5.5*period+100p} 0)
Vsce sce 0 PWL(0 0 {t0+1n} 0 {t0+1.1n} {vdd})
Vswe swe 0 PWL(0 0 {t0+1n} 0 {t0+1.1n} {vdd} {twake+3.5*period} {vdd} {twake+3.5*period+100p} 0)
Vspd spd 0 PWL(0 0 {tpd} 0 {tpd+100p} {vdd} {twake} {vdd} {twake+100p} 0)

* address 3 until the wake, then 3, 12, 3, 12, changed at each falling edge
Vsa0 sa0 0 PWL(0 0 {t0+1n} 0 {t0+1.1n} {vdd} {twake+2.5*period} {vdd} {twake+2.5*period+100p} 0
+ {twake+3.5*period} 0 {twake+3.5*period+100p} {vdd} {twake+4.5*period} {vdd} {twake+4.5*period+100p} 0)
Vsa1 sa1 0 PWL(0 0 {t0+1n} 0 {t0+1.1n} {vdd} {twake+2.5*period} {vdd} {twake+2.5*period+100p} 0
+ {twake+3.5*period} 0 {twake+3.5*period+100p} {vdd} {twake+4.5*period} {vdd} {twake+4.5*period+100p} 0)
Vsa2 sa2 0 PWL(0 0 {twake+2.5*period} 0 {twake+2.5*period+100p} {vdd}
+ {twake+3.5*period} {vdd} {twake+3.5*period+100p} 0 {twake+4.5*period} 0 {twake+4.5*period+100p} {vdd})
Vsa3 sa3 0 PWL(0 0 {twake+2.5*period} 0 {twake+2.5*period+100p} {vdd}
+ {twake+3.5*period} {vdd} {twake+3.5*period+100p} 0 {twake+4.5*period} 0 {twake+4.5*period+100p} {vdd})

* data 5555 before power-down, then AAAA into word 3 and 5555 into word 12
.param tword12={twake+2.5*period}
Vsd0 sd0 0 PWL(0 0 {t0+1n} 0 {t0+1.1n} {vdd} {twake+1n} {vdd} {twake+1.1n} 0 {tword12} 0 {tword12+100p} {vdd})
Vsd1 sd1 0 PWL(0 0 {twake+1n} 0 {twake+1.1n} {vdd} {tword12} {vdd} {tword12+100p} 0)
Vsd2 sd2 0 PWL(0 0 {t0+1n} 0 {t0+1.1n} {vdd} {twake+1n} {vdd} {twake+1.1n} 0 {tword12} 0 {tword12+100p} {vdd})
Vsd3 sd3 0 PWL(0 0 {twake+1n} 0 {twake+1.1n} {vdd} {tword12} {vdd} {tword12+100p} 0)
Vsd4 sd4 0 PWL(0 0 {t0+1n} 0 {t0+1.1n} {vdd} {twake+1n} {vdd} {twake+1.1n} 0 {tword12} 0 {tword12+100p} {vdd})
Vsd5 sd5 0 PWL(0 0 {twake+1n} 0 {twake+1.1n} {vdd} {tword12} {vdd} {tword12+100p} 0)
Vsd6 sd6 0 PWL(0 0 {t0+1n} 0 {t0+1.1n} {vdd} {twake+1n} {vdd} {twake+1.1n} 0 {tword12} 0 {tword12+100p} {vdd})
Vsd7 sd7 0 PWL(0 0 {twake+1n} 0 {twake+1.1n} {vdd} {tword12} {vdd} {tword12+100p} 0)
Vsd8 sd8 0 PWL(0 0 {t0+1n} 0 {t0+1.1n} {vdd} {twake+1n} {vdd} {twake+1.1n} 0 {tword12} 0 {tword12+100p} {vdd})
Vsd9 sd9 0 PWL(0 0 {twake+1n} 0 {twake+1.1n} {vdd} {tword12} {vdd} {tword12+100p} 0)
Vsd10 sd10 0 PWL(0 0 {t0+1n} 0 {t0+1.1n} {vdd} {twake+1n} {vdd} {twake+1.1n} 0 {tword12} 0 {tword12+100p} {vdd})
Vsd11 sd11 0 PWL(0 0 {twake+1n} 0 {twake+1.1n} {vdd} {tword12} {vdd} {tword12+100p} 0)
Vsd12 sd12 0 PWL(0 0 {t0+1n} 0 {t0+1.1n} {vdd} {twake+1n} {vdd} {twake+1.1n} 0 {tword12} 0 {tword12+100p} {vdd})
Vsd13 sd13 0 PWL(0 0 {twake+1n} 0 {twake+1.1n} {vdd} {tword12} {vdd} {tword12+100p} 0)
Vsd14 sd14 0 PWL(0 0 {t0+1n} 0 {t0+1.1n} {vdd} {twake+1n} {vdd} {twake+1.1n} 0 {tword12} 0 {tword12+100p} {vdd})
Vsd15 sd15 0 PWL(0 0 {twake+1n} 0 {twake+1.1n} {vdd} {tword12} {vdd} {tword12+100p} 0)

Xtb sclk sce swe spd sa0 sa1 sa2 sa3 sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 sd8 sd9 sd10 sd11 sd12 sd13 sd14 sd15
+ clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vbench vdd vdda 0 pharam_testbed

.control
save v(clk) v(xtb.xmacro.vddav) v(xtb.xmacro.wwl3) v(xtb.xmacro.wen_drv)
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
let tend = twake + 6 * period
* Only the collapse of the array rail moves through the 2 us of power-down, so the step may
* grow to 10 ns there.
tran 20p $&tend 0 10n
let failed = 0

* cleared at once, collapsed by the end
* PD rises while the clock is held high after the write of word 3.
let settle = tpd + 2n
let late = twake - 1n
let wwl_max = -1
let wen_max = -1
let vddav_end = -1
meas tran wwl_max max v(xtb.xmacro.wwl3) from=$&settle to=$&late
meas tran wen_max max v(xtb.xmacro.wen_drv) from=$&settle to=$&late
meas tran vddav_end find v(xtb.xmacro.vddav) at=$&late
if wwl_max < -0.5 or wen_max < -0.5 or vddav_end < -0.5
  let failed = failed + 1
end
let wordline_pd_mv = 1e3 * max(wwl_max, wen_max)
let vddav_pd_mv = 1e3 * vddav_end
if failed > 0
  let wordline_pd_mv = 1e4
  let vddav_pd_mv = 1e4
end

* read back AAAA from word 3 and 5555 from word 12 after the wake
let late3 = twake + 4.9 * period
let late12 = twake + 5.9 * period
let wrong = 0
let b = 0
while b < 16
  let q_word3 = -1
  let q_word12 = -1
  meas tran q_word3 find v(q$&b) at=$&late3
  meas tran q_word12 find v(q$&b) at=$&late12
  if q_word3 < -0.5 or q_word12 < -0.5
    let failed = failed + 1
  end
  if b % 2 eq 1
    let wrong = wrong + (q_word3 lt 0.8 * vdd) + (q_word12 gt 0.2 * vdd)
  else
    let wrong = wrong + (q_word3 gt 0.2 * vdd) + (q_word12 lt 0.8 * vdd)
  end
  let b = b + 1
end
let wake_errors = wrong + failed

* report
echo "failed_measures = $&failed"
echo "wordline_pd_mv = $&wordline_pd_mv"
echo "vddav_pd_mv = $&vddav_pd_mv"
echo "wake_errors = $&wake_errors"
rusage time trantime accept traniter
.endc
.end
