* pharam bitcell retention voltage

* supplies
Vbench vbench 0 {vdd}
Vvdda vdda 0 {vdda}

* idle wordlines, bitlines at vdd
Vwwl_in wwl_in 0 pwl(0 0 1n 0)
Vrwl_in rwl_in 0 pwl(0 0 1n 0)
Vbl_in bl_in 0 pwl(0 {vdd} 1n {vdd})
Xwwl_buf wwl wwl_in vbench 0 sg13g2_buf_2
Xrwl_buf rwl rwl_in vbench 0 sg13g2_buf_2
Xwbl_buf wbl bl_in vbench 0 sg13g2_buf_2
Xwblb_buf wblb bl_in vbench 0 sg13g2_buf_2
Xrbl_buf rbl bl_in vbench 0 sg13g2_buf_2

Xcell wwl rwl wbl wblb rbl q qb vdda 0 pharam_bitcell

* storage node forces
* One instance is forced from either side in turn, as in the hold bench, so that every
* step keeps the same mismatch draw.
Vforce_q force_q 0 0
Vforce_qb force_qb 0 0
Rforce_q force_q q 10
Rforce_qb force_qb qb 1e12

.save v(q) v(qb) v(vdda)

.control
set wr_singlescale
set wr_vecnames

* step the array supply down, both sweeps at each step
* 600 mV to 25 mV; a lobe is under 20 mV at 25 mV
* 50 points a sweep move no figure by more than 0.6 mV against 200 (note on retention cost).
let index = 0
let supply = 0.6
while index < 24
  let step = supply / 50
  alter Vvdda dc = supply

  alter Rforce_q = 10
  alter Rforce_qb = 1e12
  dc Vforce_q 0 $&supply $&step
  set table = retention_q_{$&index}.txt
  wrdata $table v(q) v(qb) v(vdda)

  alter Rforce_q = 1e12
  alter Rforce_qb = 10
  dc Vforce_qb 0 $&supply $&step
  set table = retention_qb_{$&index}.txt
  wrdata $table v(q) v(qb) v(vdda)

  let index = index + 1
  let supply = supply - 0.025
end
.endc

.end
