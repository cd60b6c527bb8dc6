* pharam array header bench
.include $ROOT/cells/pharam_header.sp
.include $ROOT/cells/pharam_bitcell.sp
.csparam vdd={vdd}
.csparam vdda={vdda}

* supplies
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdda}
Vbench vbench 0 {vdd}

* stimulus
* PD is high at the start, so the operating point gives the VDDAV level with the header off.
* After the wake, one row of 16 cells is written to 1 and then back to 0.
Vpd spd 0 PWL(0 {vdd} 1n {vdd} 1.1n 0)
Vwen swen 0 PWL(0 0 5n 0 5.1n {vdd} 8n {vdd} 8.1n 0 10n 0 10.1n {vdd} 13n {vdd} 13.1n 0)
Vwwl swwl 0 PWL(0 0 5.5n 0 5.6n {vdd} 7.5n {vdd} 7.6n 0 10.5n 0 10.6n {vdd} 12.5n {vdd} 12.6n 0)
Vdata sdata 0 PWL(0 0 4n 0 4.1n {vdd} 9n {vdd} 9.1n 0)
Vidle sidle 0 0

* drivers on the bench supply
Xdrv_pd pd spd vbench 0 sg13g2_buf_2
Xdrv_wen wen swen vbench 0 sg13g2_buf_2
Xdrv_data data sdata vbench 0 sg13g2_buf_2
Xdrv_wwl wwl swwl vbench 0 sg13g2_buf_4
Xdrv_rwl rwl sidle vbench 0 sg13g2_buf_2
Xdrv_rbl rbl vbench vbench 0 sg13g2_buf_2

* header
Xhdr pd vdda vddav vdd 0 pharam_header

* one row, each cell with its own write drivers
Xwbl0 wbl0 data wen vdd 0 sg13g2_nand2b_1
Xwblb0 wblb0 data wen vdd 0 sg13g2_nand2_1
Xcell0 wwl rwl wbl0 wblb0 rbl q0 qb0 vddav 0 pharam_bitcell
Xwbl1 wbl1 data wen vdd 0 sg13g2_nand2b_1
Xwblb1 wblb1 data wen vdd 0 sg13g2_nand2_1
Xcell1 wwl rwl wbl1 wblb1 rbl q1 qb1 vddav 0 pharam_bitcell
Xwbl2 wbl2 data wen vdd 0 sg13g2_nand2b_1
Xwblb2 wblb2 data wen vdd 0 sg13g2_nand2_1
Xcell2 wwl rwl wbl2 wblb2 rbl q2 qb2 vddav 0 pharam_bitcell
Xwbl3 wbl3 data wen vdd 0 sg13g2_nand2b_1
Xwblb3 wblb3 data wen vdd 0 sg13g2_nand2_1
Xcell3 wwl rwl wbl3 wblb3 rbl q3 qb3 vddav 0 pharam_bitcell
Xwbl4 wbl4 data wen vdd 0 sg13g2_nand2b_1
Xwblb4 wblb4 data wen vdd 0 sg13g2_nand2_1
Xcell4 wwl rwl wbl4 wblb4 rbl q4 qb4 vddav 0 pharam_bitcell
Xwbl5 wbl5 data wen vdd 0 sg13g2_nand2b_1
Xwblb5 wblb5 data wen vdd 0 sg13g2_nand2_1
Xcell5 wwl rwl wbl5 wblb5 rbl q5 qb5 vddav 0 pharam_bitcell
Xwbl6 wbl6 data wen vdd 0 sg13g2_nand2b_1
Xwblb6 wblb6 data wen vdd 0 sg13g2_nand2_1
Xcell6 wwl rwl wbl6 wblb6 rbl q6 qb6 vddav 0 pharam_bitcell
Xwbl7 wbl7 data wen vdd 0 sg13g2_nand2b_1
Xwblb7 wblb7 data wen vdd 0 sg13g2_nand2_1
Xcell7 wwl rwl wbl7 wblb7 rbl q7 qb7 vddav 0 pharam_bitcell
Xwbl8 wbl8 data wen vdd 0 sg13g2_nand2b_1
Xwblb8 wblb8 data wen vdd 0 sg13g2_nand2_1
Xcell8 wwl rwl wbl8 wblb8 rbl q8 qb8 vddav 0 pharam_bitcell
Xwbl9 wbl9 data wen vdd 0 sg13g2_nand2b_1
Xwblb9 wblb9 data wen vdd 0 sg13g2_nand2_1
Xcell9 wwl rwl wbl9 wblb9 rbl q9 qb9 vddav 0 pharam_bitcell
Xwbl10 wbl10 data wen vdd 0 sg13g2_nand2b_1
Xwblb10 wblb10 data wen vdd 0 sg13g2_nand2_1
Xcell10 wwl rwl wbl10 wblb10 rbl q10 qb10 vddav 0 pharam_bitcell
Xwbl11 wbl11 data wen vdd 0 sg13g2_nand2b_1
Xwblb11 wblb11 data wen vdd 0 sg13g2_nand2_1
Xcell11 wwl rwl wbl11 wblb11 rbl q11 qb11 vddav 0 pharam_bitcell
Xwbl12 wbl12 data wen vdd 0 sg13g2_nand2b_1
Xwblb12 wblb12 data wen vdd 0 sg13g2_nand2_1
Xcell12 wwl rwl wbl12 wblb12 rbl q12 qb12 vddav 0 pharam_bitcell
Xwbl13 wbl13 data wen vdd 0 sg13g2_nand2b_1
Xwblb13 wblb13 data wen vdd 0 sg13g2_nand2_1
Xcell13 wwl rwl wbl13 wblb13 rbl q13 qb13 vddav 0 pharam_bitcell
Xwbl14 wbl14 data wen vdd 0 sg13g2_nand2b_1
Xwblb14 wblb14 data wen vdd 0 sg13g2_nand2_1
Xcell14 wwl rwl wbl14 wblb14 rbl q14 qb14 vddav 0 pharam_bitcell
Xwbl15 wbl15 data wen vdd 0 sg13g2_nand2b_1
Xwblb15 wblb15 data wen vdd 0 sg13g2_nand2_1
Xcell15 wwl rwl wbl15 wblb15 rbl q15 qb15 vddav 0 pharam_bitcell

* start every cell at 0
.ic v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0 v(q7)=0 v(q8)=0 v(q9)=0 v(q10)=0 v(q11)=0 v(q12)=0 v(q13)=0 v(q14)=0 v(q15)=0

.save v(vddav) v(wwl) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

.control
tran 5p 15n

* VDDAV with the header off
let vddav_pd = -1
meas tran vddav_pd find v(vddav) at=0.5n

* drop while the row flips, both ways
let lowest = -1
meas tran lowest min v(vddav) from=4n to=15n
let header_drop_mv = 1e3 * (vdda - lowest)
if vddav_pd < 0 or lowest < 0
  let header_drop_mv = 1e3
end
let vddav_pd_mv = 1e3 * vddav_pd

* count the cells that missed a write
let missed = 0
let b = 0
while b < 16
  let ones = -1
  let zeros = -1
  meas tran ones find v(q$&b) at=9.5n
  meas tran zeros find v(q$&b) at=14.5n
  if ones < 0.8 * vdda or zeros > 0.2 * vdda
    let missed = missed + 1
  end
  let b = b + 1
end

* report
echo "header_drop_mv = $&header_drop_mv"
echo "header_write_errors = $&missed"
echo "vddav_pd_mv = $&vddav_pd_mv"
.endc
.end
