* pharam bitcell hold butterfly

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
* Each node is forced through its own resistor, and the unused one is opened with alter,
* so that both curves come from one instance and keep one mismatch draw.
Vforce_q force_q 0 0
Vforce_qb force_qb 0 0
Rforce_q force_q q 10
Rforce_qb force_qb qb 1e12

.csparam supply = {vdda}
.save v(q) v(qb) v(vdda)

.control
set wr_singlescale
set wr_vecnames
let step = supply / 200

* sweep Q, QB follows
dc Vforce_q 0 $&supply $&step
wrdata hold_q.txt v(q) v(qb) v(vdda)

* sweep QB, Q follows
alter Rforce_q = 1e12
alter Rforce_qb = 10
dc Vforce_qb 0 $&supply $&step
wrdata hold_qb.txt v(q) v(qb) v(vdda)
.endc

.end
