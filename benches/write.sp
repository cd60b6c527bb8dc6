* pharam bitcell write margin

* supplies
Vbench vbench 0 {vdd}
Vvdda vdda 0 {vdda}

* wordlines and held bitline
* WWL rises after the preset has let go, and the bitline that is not swept stays at vdd.
Vwwl_in wwl_in 0 pwl(0 0 2n 0 2.1n {vdd})
Vrwl_in rwl_in 0 pwl(0 0 1n 0)
Vbl_in bl_in 0 pwl(0 {vdd} 1n {vdd})
Xwwl_buf wwl wwl_in vbench 0 sg13g2_buf_2
Xrwl_buf rwl rwl_in vbench 0 sg13g2_buf_2
Xbl_buf bl_hold bl_in vbench 0 sg13g2_buf_2
Xrbl_buf rbl bl_in vbench 0 sg13g2_buf_2

* bitline ramp
* The swept bitline falls from vdd to 0 in 20 us. A 200 ns ramp read 5 mV low at 1.08 V,
* because the flip lags the static trip point, and a 2 us ramp still 1 mV low. The slow
* ramp costs no more timepoints. A kit buffer can't pass a ramp, so the source drives the
* bitline directly.
Vramp ramp 0 pwl(0 {vdd} 3n {vdd} 20003n 0)

* bitline selection
* Each bitline hangs on both the ramp and the held level, and alter opens one of the two
* resistors, so that both sides are written in one instance with one mismatch draw.
Rwbl_ramp ramp wbl 10
Rwbl_hold bl_hold wbl 1e12
Rwblb_ramp ramp wblb 1e12
Rwblb_hold bl_hold wblb 10

Xcell wwl rwl wbl wblb rbl q qb vdda 0 pharam_bitcell

* preset
* A transient is used rather than a DC sweep, because a DC sweep of the latch keeps its
* state only through the solver's continuation and can land on either branch at the flip.
* Both nodes are held through 100 ohm switches for the first nanosecond and then let go,
* so the operating point starts in the forced state and the ramp makes a real write.
Vpreset preset 0 pwl(0 1 1n 1 1.1n 0)
Vtarget_q target_q 0 {vdda}
Vtarget_qb target_qb 0 0
Spreset_q target_q q preset 0 preset_switch
Spreset_qb target_qb qb preset 0 preset_switch
.model preset_switch sw vt=0.5 vh=0 ron=100 roff=1e12

* Sparse and a tight tolerance through the flip, where KLU stalled
.option sparse reltol=1e-4

.csparam supply = {vdda}
.save v(q) v(qb) v(wbl) v(wblb)

.control
set wr_singlescale
set wr_vecnames

* The 50 ns step cap keeps the solver from a long step into the flip, where two of 100
* samples stopped with 'timestep too small' without it.

* Q at 1, WBL falls
tran 10n 20010n 0 50n
wrdata write_q.txt v(q) v(qb) v(wbl) v(wblb)

* QB at 1, WBLB falls
alter Vtarget_q dc = 0
alter Vtarget_qb dc = $&supply
alter Rwbl_ramp = 1e12
alter Rwbl_hold = 10
alter Rwblb_ramp = 10
alter Rwblb_hold = 1e12
tran 10n 20010n 0 50n
wrdata write_qb.txt v(q) v(qb) v(wbl) v(wblb)
.endc

.end
