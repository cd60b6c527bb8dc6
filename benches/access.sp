pharam read access
.include $ROOT/benches/testbed.sp
.include $ROOT/cells/pharam.sp
.include $ROOT/benches/stimulus/access.inc
* The whole macro extracted as one cell (flat_macro=1) has flat node names, which the
* sign-off command does not rename inside the testbed, so it takes a preset of its own.
.param flat_macro=0
.csparam flat_macro={flat_macro}
.if (flat_macro == 1)
.include $ROOT/benches/stimulus/access_flat_preset.inc
.else
.include $ROOT/benches/stimulus/access_preset.inc
.endif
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
* The stimulus corners are breakpoints, and the truncation error control shortens the step
* on every edge after them, so a 1 ns cap only bounds the idle part of each cycle.
tran 10p $&tstop 0 1n

* list the reads
* Word 15 (zeros) is read at the third and sixth edges, word 14 (ones) at the fourth and
* fifth. Every other word holds ones, so a read of 0 has 15 leaking cells on its bitline.
compose edges values 3 4 5 6
compose expect values 0 1 1 0
compose previous values 1 0 1 1
let half = vdd / 2
let high = 0.9 * vdd
let low = 0.1 * vdd
let failed = 0
let wrong = 0
let access = 0
let hold = 1

* time every read of bits 0 and 15
* Access is clock to Q at 50%, and output hold is clock to the first 10% move of Q. On the
* second read of 1, Q dips while LAT is open ahead of RBL, so its access is timed at the
* rise after the dip, and a dip that stays above 50% (or 90%) costs no access (or hold).
foreach bit 0 15
  let k = 0
  while k < 4
    let edge = edges[k]
    let want = expect[k]
    let before = previous[k]
    let from = edge * period
    let upto = from + period / 2
    let late = from + 0.9 * period

    let t_clk = -1
    let dip = -1
    let level = -1
    meas tran t_clk when v(clk)=$&half rise=$&edge
    meas tran dip min v(q$bit) from=$&from to=$&upto
    meas tran level find v(q$bit) at=$&late
    if t_clk < 0 or dip < -0.5 or level < -0.5
      let failed = failed + 1
    end
    if (want eq 1 and level < 0.8 * vdd) or (want eq 0 and level > 0.2 * vdd)
      let wrong = wrong + 1
    end

    * first move of Q
    let t_move = -1
    if k eq 0
      let t_move = 0
      meas tran t_move when v(q$bit)=$&high fall=1 td=$&from
    end
    if k eq 1
      let t_move = 0
      meas tran t_move when v(q$bit)=$&low rise=1 td=$&from
    end
    if k eq 2 and dip < high
      let t_move = 0
      meas tran t_move when v(q$bit)=$&high fall=1 td=$&from
    end
    if k eq 3
      let t_move = 0
      meas tran t_move when v(q$bit)=$&high fall=1 td=$&from
    end
    if t_move eq 0
      let failed = failed + 1
    end
    if t_move > 0
      let hold = min(hold, t_move - t_clk)
    end

    * data out
    let t_data = -1
    if want eq 0
      let t_data = 0
      meas tran t_data when v(q$bit)=$&half fall=1 td=$&from
    end
    if want eq 1 and before eq 0
      let t_data = 0
      meas tran t_data when v(q$bit)=$&half rise=1 td=$&from
    end
    if want eq 1 and before eq 1 and dip < half
      let t_data = 0
      meas tran t_data when v(q$bit)=$&half rise=1 td=$&from
    end
    if t_data eq 0
      let failed = failed + 1
    end
    if t_data > 0
      let access = max(access, t_data - t_clk)
    end
    let k = k + 1
  end
end

* fail the figures with any failed measure
let read_errors = wrong + failed
let access_ns = 1e9 * access
let q_hold_ns = 1e9 * hold
if failed > 0
  let access_ns = 1e3
  let q_hold_ns = -1
end
echo "failed_measures = $&failed"
echo "access_ns = $&access_ns"
echo "q_hold_ns = $&q_hold_ns"
echo "read_errors = $&read_errors"
rusage time trantime accept traniter
.endc
.end
