* pharam bitcell write margin

* supplies
Vbench vbench 0 {vdd}
Vvdda vdda 0 {vdda}

* wordlines and held bitline
Vwwl_in wwl_in 0 {vdd}
Vrwl_in rwl_in 0 0
Vbl_in bl_in 0 {vdd}
Xwwl_buf wwl wwl_in vbench 0 sg13g2_buf_2
Xrwl_buf rwl rwl_in vbench 0 sg13g2_buf_2
Xbl_buf bl_hold bl_in vbench 0 sg13g2_buf_2
Xrbl_buf rbl bl_in vbench 0 sg13g2_buf_2

* bitline sweep
* A DC sweep follows the held state from point to point until that state vanishes, so the
* flip is a jump between two points and no time step can collapse on it, as a transient
* ramp did on the extracted cell. The sweep goes on below ground, so that a cell that still
* holds at 0 V reads a negative flip voltage. A kit buffer can't pass a level below ground,
* so the sweep drives the bitline directly.
Vsweep sweep 0 0
Bramp ramp 0 V = min(v(sweep), {vdd})

* bitline selection
* Each bitline hangs on both the sweep and the held level, and alter opens one of the two
* resistors, so that both sides are written in one instance with one mismatch draw.
Rwbl_ramp ramp wbl 10
Rwbl_hold bl_hold wbl 1e12
Rwblb_ramp ramp wblb 1e12
Rwblb_hold bl_hold wblb 10

Xcell wwl rwl wbl wblb rbl q qb vdda 0 pharam_bitcell

* preset
* The sweep starts above vdd, where both nodes are held through 100 ohm switches, so the
* first point lands in the preset state. The switches open before the bitline leaves vdd.
Vtarget_q target_q 0 {vdda}
Vtarget_qb target_qb 0 0
Spreset_q target_q q sweep 0 preset_switch
Spreset_qb target_qb qb sweep 0 preset_switch
.model preset_switch sw vt={vdd + 0.05} vh=0 ron=100 roff=1e12

.csparam supply = {vdda}
.csparam start = {vdd + 0.1}
.csparam stop = -0.3
.save v(sweep) v(q) v(qb) v(wbl) v(wblb)

.control
set wr_singlescale
set wr_vecnames

* Q at 1, WBL falls
dc Vsweep $&start $&stop -2m
wrdata write_q.txt v(q) v(qb) v(wbl) v(wblb)

* QB at 1, WBLB falls
alter Vtarget_q dc = 0
alter Vtarget_qb dc = $&supply
alter Rwbl_ramp = 1e12
alter Rwbl_hold = 10
alter Rwblb_ramp = 10
alter Rwblb_hold = 1e12
dc Vsweep $&start $&stop -2m
wrdata write_qb.txt v(q) v(qb) v(wbl) v(wblb)
.endc

.end
