* pharam row decoder bench

* supplies
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* stimulus: the address counts up one word a slot, with a WCLK and then an RCLK pulse in each
Va0 sa0 0 PWL(0 0 4.5n 0 4.6n {vdd} 8.5n {vdd} 8.6n 0 12.5n 0 12.6n {vdd}
+ 16.5n {vdd} 16.6n 0 20.5n 0 20.6n {vdd} 24.5n {vdd} 24.6n 0 28.5n 0 28.6n {vdd}
+ 32.5n {vdd} 32.6n 0 36.5n 0 36.6n {vdd} 40.5n {vdd} 40.6n 0 44.5n 0 44.6n {vdd}
+ 48.5n {vdd} 48.6n 0 52.5n 0 52.6n {vdd} 56.5n {vdd} 56.6n 0 60.5n 0 60.6n {vdd})
Va1 sa1 0 PWL(0 0 8.5n 0 8.6n {vdd} 16.5n {vdd} 16.6n 0 24.5n 0 24.6n {vdd}
+ 32.5n {vdd} 32.6n 0 40.5n 0 40.6n {vdd} 48.5n {vdd} 48.6n 0 56.5n 0 56.6n {vdd})
Va2 sa2 0 PWL(0 0 16.5n 0 16.6n {vdd} 32.5n {vdd} 32.6n 0 48.5n 0 48.6n {vdd})
Va3 sa3 0 PWL(0 0 32.5n 0 32.6n {vdd})
Vwclk swclk 0 PWL(0 0 1.5n 0 1.6n {vdd} 2.5n {vdd} 2.6n 0 5.5n 0 5.6n {vdd}
+ 6.5n {vdd} 6.6n 0 9.5n 0 9.6n {vdd} 10.5n {vdd} 10.6n 0 13.5n 0 13.6n {vdd}
+ 14.5n {vdd} 14.6n 0 17.5n 0 17.6n {vdd} 18.5n {vdd} 18.6n 0 21.5n 0 21.6n {vdd}
+ 22.5n {vdd} 22.6n 0 25.5n 0 25.6n {vdd} 26.5n {vdd} 26.6n 0 29.5n 0 29.6n {vdd}
+ 30.5n {vdd} 30.6n 0 33.5n 0 33.6n {vdd} 34.5n {vdd} 34.6n 0 37.5n 0 37.6n {vdd}
+ 38.5n {vdd} 38.6n 0 41.5n 0 41.6n {vdd} 42.5n {vdd} 42.6n 0 45.5n 0 45.6n {vdd}
+ 46.5n {vdd} 46.6n 0 49.5n 0 49.6n {vdd} 50.5n {vdd} 50.6n 0 53.5n 0 53.6n {vdd}
+ 54.5n {vdd} 54.6n 0 57.5n 0 57.6n {vdd} 58.5n {vdd} 58.6n 0 61.5n 0 61.6n {vdd}
+ 62.5n {vdd} 62.6n 0)
Vrclk srclk 0 PWL(0 0 3n 0 3.1n {vdd} 4n {vdd} 4.1n 0 7n 0 7.1n {vdd} 8n {vdd} 8.1n 0
+ 11n 0 11.1n {vdd} 12n {vdd} 12.1n 0 15n 0 15.1n {vdd} 16n {vdd} 16.1n 0
+ 19n 0 19.1n {vdd} 20n {vdd} 20.1n 0 23n 0 23.1n {vdd} 24n {vdd} 24.1n 0
+ 27n 0 27.1n {vdd} 28n {vdd} 28.1n 0 31n 0 31.1n {vdd} 32n {vdd} 32.1n 0
+ 35n 0 35.1n {vdd} 36n {vdd} 36.1n 0 39n 0 39.1n {vdd} 40n {vdd} 40.1n 0
+ 43n 0 43.1n {vdd} 44n {vdd} 44.1n 0 47n 0 47.1n {vdd} 48n {vdd} 48.1n 0
+ 51n 0 51.1n {vdd} 52n {vdd} 52.1n 0 55n 0 55.1n {vdd} 56n {vdd} 56.1n 0
+ 59n 0 59.1n {vdd} 60n {vdd} 60.1n 0 63n 0 63.1n {vdd} 64n {vdd} 64.1n 0)

* input buffers on the bench supply
Xdrv_a0 a0 sa0 vbench 0 sg13g2_buf_2
Xdrv_a1 a1 sa1 vbench 0 sg13g2_buf_2
Xdrv_a2 a2 sa2 vbench 0 sg13g2_buf_2
Xdrv_a3 a3 sa3 vbench 0 sg13g2_buf_2
Xdrv_wclk wclk swclk vbench 0 sg13g2_buf_2
Xdrv_rclk rclk srclk vbench 0 sg13g2_buf_2

* decoder
Xdut a0 a1 a2 a3 wclk rclk
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vdd 0 pharam_rowdec

* wordline loads
* Each write wordline carries 32 write access gates (0.30 um / 0.13 um) and each read wordline
* 16 read access gates (0.50 um / 0.13 um), lumped into one NMOS of the same gate area. The
* wire is the extracted column's (1.08 fF a WWL and 0.84 fF a RWL in each of 16 columns)
* and 5 um from the driver to the first column.
Xwwl_gates0 0 wwl0 0 0 sg13_lv_nmos w=9.6u l=0.13u ng=1 ad=3.264p as=3.264p pd=19.88u ps=19.88u
Cwwl0 wwl0 0 18f
Xwwl_gates1 0 wwl1 0 0 sg13_lv_nmos w=9.6u l=0.13u ng=1 ad=3.264p as=3.264p pd=19.88u ps=19.88u
Cwwl1 wwl1 0 18f
Xwwl_gates2 0 wwl2 0 0 sg13_lv_nmos w=9.6u l=0.13u ng=1 ad=3.264p as=3.264p pd=19.88u ps=19.88u
Cwwl2 wwl2 0 18f
Xwwl_gates3 0 wwl3 0 0 sg13_lv_nmos w=9.6u l=0.13u ng=1 ad=3.264p as=3.264p pd=19.88u ps=19.88u
Cwwl3 wwl3 0 18f
Xwwl_gates4 0 wwl4 0 0 sg13_lv_nmos w=9.6u l=0.13u ng=1 ad=3.264p as=3.264p pd=19.88u ps=19.88u
Cwwl4 wwl4 0 18f
Xwwl_gates5 0 wwl5 0 0 sg13_lv_nmos w=9.6u l=0.13u ng=1 ad=3.264p as=3.264p pd=19.88u ps=19.88u
Cwwl5 wwl5 0 18f
Xwwl_gates6 0 wwl6 0 0 sg13_lv_nmos w=9.6u l=0.13u ng=1 ad=3.264p as=3.264p pd=19.88u ps=19.88u
Cwwl6 wwl6 0 18f
Xwwl_gates7 0 wwl7 0 0 sg13_lv_nmos w=9.6u l=0.13u ng=1 ad=3.264p as=3.264p pd=19.88u ps=19.88u
Cwwl7 wwl7 0 18f
Xwwl_gates8 0 wwl8 0 0 sg13_lv_nmos w=9.6u l=0.13u ng=1 ad=3.264p as=3.264p pd=19.88u ps=19.88u
Cwwl8 wwl8 0 18f
Xwwl_gates9 0 wwl9 0 0 sg13_lv_nmos w=9.6u l=0.13u ng=1 ad=3.264p as=3.264p pd=19.88u ps=19.88u
Cwwl9 wwl9 0 18f
Xwwl_gates10 0 wwl10 0 0 sg13_lv_nmos w=9.6u l=0.13u ng=1 ad=3.264p as=3.264p pd=19.88u ps=19.88u
Cwwl10 wwl10 0 18f
Xwwl_gates11 0 wwl11 0 0 sg13_lv_nmos w=9.6u l=0.13u ng=1 ad=3.264p as=3.264p pd=19.88u ps=19.88u
Cwwl11 wwl11 0 18f
Xwwl_gates12 0 wwl12 0 0 sg13_lv_nmos w=9.6u l=0.13u ng=1 ad=3.264p as=3.264p pd=19.88u ps=19.88u
Cwwl12 wwl12 0 18f
Xwwl_gates13 0 wwl13 0 0 sg13_lv_nmos w=9.6u l=0.13u ng=1 ad=3.264p as=3.264p pd=19.88u ps=19.88u
Cwwl13 wwl13 0 18f
Xwwl_gates14 0 wwl14 0 0 sg13_lv_nmos w=9.6u l=0.13u ng=1 ad=3.264p as=3.264p pd=19.88u ps=19.88u
Cwwl14 wwl14 0 18f
Xwwl_gates15 0 wwl15 0 0 sg13_lv_nmos w=9.6u l=0.13u ng=1 ad=3.264p as=3.264p pd=19.88u ps=19.88u
Cwwl15 wwl15 0 18f
Xrwl_gates0 0 rwl0 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Crwl0 rwl0 0 14f
Xrwl_gates1 0 rwl1 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Crwl1 rwl1 0 14f
Xrwl_gates2 0 rwl2 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Crwl2 rwl2 0 14f
Xrwl_gates3 0 rwl3 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Crwl3 rwl3 0 14f
Xrwl_gates4 0 rwl4 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Crwl4 rwl4 0 14f
Xrwl_gates5 0 rwl5 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Crwl5 rwl5 0 14f
Xrwl_gates6 0 rwl6 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Crwl6 rwl6 0 14f
Xrwl_gates7 0 rwl7 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Crwl7 rwl7 0 14f
Xrwl_gates8 0 rwl8 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Crwl8 rwl8 0 14f
Xrwl_gates9 0 rwl9 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Crwl9 rwl9 0 14f
Xrwl_gates10 0 rwl10 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Crwl10 rwl10 0 14f
Xrwl_gates11 0 rwl11 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Crwl11 rwl11 0 14f
Xrwl_gates12 0 rwl12 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Crwl12 rwl12 0 14f
Xrwl_gates13 0 rwl13 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Crwl13 rwl13 0 14f
Xrwl_gates14 0 rwl14 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Crwl14 rwl14 0 14f
Xrwl_gates15 0 rwl15 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Crwl15 rwl15 0 14f

.tran 10p 65n
.save v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7) v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)
+ v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15) v(wclk) v(rclk) v(vdd)

.control
run

* set the thresholds from the supply of this run
let vsup = v(vdd)[0]
let low = 0.1 * vsup
let high = 0.9 * vsup
let half = 0.5 * vsup

* check every line at every address
* A line is wrong if the selected one misses its pulse or any line is up outside its own pulse.
* Every level starts at -1, so a meas that fails counts as a wrong line.
let wrong = 0
let slot = 4e-9
let k = 0
while k < 16
  let t_start = 0.5e-9 + slot * k
  let t_write = 1.5e-9 + slot * k
  let t_write_end = 2.9e-9 + slot * k
  let t_write_gone = 3.4e-9 + slot * k
  let t_read = 3.0e-9 + slot * k
  let t_read_end = 4.4e-9 + slot * k
  let t_end = 4.5e-9 + slot * k
  let j = 0
  while j < 16
    * The line of the previous address is checked from 0.9 ns later, because at ss,
    * -40 C and 0.95 V its RWL is still falling from its own pulse when the slot starts.
    let t_stray = t_start
    if j eq k - 1
      let t_stray = t_start + 0.9e-9
    end
    let bad = 0
    if j eq k
      let peak = -1
      meas tran peak max v(wwl$&j) from=$&t_write to=$&t_write_end
      if peak < high
        let bad = 1
      end
      let before = -1
      meas tran before max v(wwl$&j) from=$&t_start to=$&t_write
      let after = -1
      * WWL falls to 10% in 0.8 ns at ss
      meas tran after max v(wwl$&j) from=$&t_write_gone to=$&t_end
      if before < 0 or before > low or after < 0 or after > low
        let bad = 1
      end
    else
      let stray = -1
      meas tran stray max v(wwl$&j) from=$&t_stray to=$&t_end
      if stray < 0 or stray > low
        let bad = 1
      end
    end
    let wrong = wrong + bad

    let bad = 0
    if j eq k
      let peak = -1
      meas tran peak max v(rwl$&j) from=$&t_read to=$&t_read_end
      if peak < high
        let bad = 1
      end
      let before = -1
      meas tran before max v(rwl$&j) from=$&t_start to=$&t_read
      if before < 0 or before > low
        let bad = 1
      end
    else
      let stray = -1
      meas tran stray max v(rwl$&j) from=$&t_stray to=$&t_end
      if stray < 0 or stray > low
        let bad = 1
      end
    end
    let wrong = wrong + bad
    let j = j + 1
  end
  let k = k + 1
end

* measure the clock to wordline delays, worst address
let wwl_rise = 0
let wwl_fall = 0
let rwl_rise = 0
let rwl_fall = 0
let missing = 0
let k = 0
while k < 16
  let edge = k + 1
  let delay = -1
  meas tran delay trig v(wclk) val=$&half rise=$&edge targ v(wwl$&k) val=$&half rise=1
  if delay < 0
    let missing = missing + 1
  end
  let wwl_rise = max(wwl_rise, delay)
  let delay = -1
  meas tran delay trig v(wclk) val=$&half fall=$&edge targ v(wwl$&k) val=$&half fall=1
  if delay < 0
    let missing = missing + 1
  end
  let wwl_fall = max(wwl_fall, delay)
  let delay = -1
  meas tran delay trig v(rclk) val=$&half rise=$&edge targ v(rwl$&k) val=$&half rise=1
  if delay < 0
    let missing = missing + 1
  end
  let rwl_rise = max(rwl_rise, delay)
  let delay = -1
  meas tran delay trig v(rclk) val=$&half fall=$&edge targ v(rwl$&k) val=$&half fall=1
  if delay < 0
    let missing = missing + 1
  end
  let rwl_fall = max(rwl_fall, delay)
  let k = k + 1
end

* report, in ns
let wwl_rise_ns = wwl_rise * 1e9
let wwl_fall_ns = wwl_fall * 1e9
let rwl_rise_ns = rwl_rise * 1e9
let rwl_fall_ns = rwl_fall * 1e9
echo rowdec_wrong_lines = $&wrong
echo rowdec_missing_delays = $&missing
echo rowdec_wclk_wwl_rise_ns = $&wwl_rise_ns
echo rowdec_wclk_wwl_fall_ns = $&wwl_fall_ns
echo rowdec_rclk_rwl_rise_ns = $&rwl_rise_ns
echo rowdec_rclk_rwl_fall_ns = $&rwl_fall_ns
.endc

.end
