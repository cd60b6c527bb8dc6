* pharam control and decoder bench
.include $ROOT/cells/pharam_ctrl.sp
.include $ROOT/cells/pharam_rowdec.sp
.csparam vdd={vdd}

* supplies
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* clock, 10 ns, first rising edge at 10 ns
Vclk sclk 0 PWL(0 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0
+ 30n 0 30.1n {vdd} 35n {vdd} 35.1n 0 40n 0 40.1n {vdd} 45n {vdd} 45.1n 0
+ 50n 0 50.1n {vdd} 55n {vdd} 55.1n 0 60n 0 60.1n {vdd} 65n {vdd} 65.1n 0
+ 70n 0 70.1n {vdd} 75n {vdd} 75.1n 0 80n 0 80.1n {vdd} 85n {vdd} 85.1n 0
+ 90n 0 90.1n {vdd} 95n {vdd} 95.1n 0 100n 0 100.1n {vdd} 105n {vdd} 105.1n 0)

* command: idle, W 5, R 10, W 15, R 0, R 5, W 10, W 3, R 12 in power-down, R 3
Vce sce 0 PWL(0 0 15n 0 15.1n {vdd})
Vwe swe 0 PWL(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0
+ 65n 0 65.1n {vdd} 85n {vdd} 85.1n 0)
Vpd spd 0 PWL(0 0 83n 0 83.1n {vdd} 96n {vdd} 96.1n 0)

* address
Va0 sa0 0 PWL(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0
+ 55n 0 55.1n {vdd} 65n {vdd} 65.1n 0 75n 0 75.1n {vdd} 85n {vdd} 85.1n 0 95n 0
+ 95.1n {vdd})
Va1 sa1 0 PWL(0 0 25n 0 25.1n {vdd} 45n {vdd} 45.1n 0 65n 0 65.1n {vdd} 85n {vdd} 85.1n 0
+ 95n 0 95.1n {vdd})
Va2 sa2 0 PWL(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0
+ 55n 0 55.1n {vdd} 65n {vdd} 65.1n 0 85n 0 85.1n {vdd} 95n {vdd} 95.1n 0)
Va3 sa3 0 PWL(0 0 25n 0 25.1n {vdd} 45n {vdd} 45.1n 0 65n 0 65.1n {vdd} 75n {vdd} 75.1n 0
+ 85n 0 85.1n {vdd} 95n {vdd} 95.1n 0)

* data: A5A5, 5A5A, FFFF, 0000
Vd0 sd0 0 PWL(0 0 15n 0 15.1n {vdd} 35n {vdd} 35.1n 0 65n 0 65.1n {vdd} 75n {vdd} 75.1n 0)
Vd1 sd1 0 PWL(0 0 35n 0 35.1n {vdd} 75n {vdd} 75.1n 0)
Vd2 sd2 0 PWL(0 0 15n 0 15.1n {vdd} 35n {vdd} 35.1n 0 65n 0 65.1n {vdd} 75n {vdd} 75.1n 0)
Vd3 sd3 0 PWL(0 0 35n 0 35.1n {vdd} 75n {vdd} 75.1n 0)
Vd4 sd4 0 PWL(0 0 35n 0 35.1n {vdd} 75n {vdd} 75.1n 0)
Vd5 sd5 0 PWL(0 0 15n 0 15.1n {vdd} 35n {vdd} 35.1n 0 65n 0 65.1n {vdd} 75n {vdd} 75.1n 0)
Vd6 sd6 0 PWL(0 0 35n 0 35.1n {vdd} 75n {vdd} 75.1n 0)
Vd7 sd7 0 PWL(0 0 15n 0 15.1n {vdd} 35n {vdd} 35.1n 0 65n 0 65.1n {vdd} 75n {vdd} 75.1n 0)
Vd8 sd8 0 PWL(0 0 15n 0 15.1n {vdd} 35n {vdd} 35.1n 0 65n 0 65.1n {vdd} 75n {vdd} 75.1n 0)
Vd9 sd9 0 PWL(0 0 35n 0 35.1n {vdd} 75n {vdd} 75.1n 0)
Vd10 sd10 0 PWL(0 0 15n 0 15.1n {vdd} 35n {vdd} 35.1n 0 65n 0 65.1n {vdd} 75n {vdd}
+ 75.1n 0)
Vd11 sd11 0 PWL(0 0 35n 0 35.1n {vdd} 75n {vdd} 75.1n 0)
Vd12 sd12 0 PWL(0 0 35n 0 35.1n {vdd} 75n {vdd} 75.1n 0)
Vd13 sd13 0 PWL(0 0 15n 0 15.1n {vdd} 35n {vdd} 35.1n 0 65n 0 65.1n {vdd} 75n {vdd}
+ 75.1n 0)
Vd14 sd14 0 PWL(0 0 35n 0 35.1n {vdd} 75n {vdd} 75.1n 0)
Vd15 sd15 0 PWL(0 0 15n 0 15.1n {vdd} 35n {vdd} 35.1n 0 65n 0 65.1n {vdd} 75n {vdd}
+ 75.1n 0)

* input drivers on the bench supply
Xdrv_clk clk sclk vbench 0 sg13g2_buf_2
Xdrv_ce ce sce vbench 0 sg13g2_buf_2
Xdrv_we we swe vbench 0 sg13g2_buf_2
Xdrv_pd pd spd vbench 0 sg13g2_buf_2
Xdrv_a0 a0 sa0 vbench 0 sg13g2_buf_2
Xdrv_a1 a1 sa1 vbench 0 sg13g2_buf_2
Xdrv_a2 a2 sa2 vbench 0 sg13g2_buf_2
Xdrv_a3 a3 sa3 vbench 0 sg13g2_buf_2
Xdrv_d0 d0 sd0 vbench 0 sg13g2_buf_2
Xdrv_d1 d1 sd1 vbench 0 sg13g2_buf_2
Xdrv_d2 d2 sd2 vbench 0 sg13g2_buf_2
Xdrv_d3 d3 sd3 vbench 0 sg13g2_buf_2
Xdrv_d4 d4 sd4 vbench 0 sg13g2_buf_2
Xdrv_d5 d5 sd5 vbench 0 sg13g2_buf_2
Xdrv_d6 d6 sd6 vbench 0 sg13g2_buf_2
Xdrv_d7 d7 sd7 vbench 0 sg13g2_buf_2
Xdrv_d8 d8 sd8 vbench 0 sg13g2_buf_2
Xdrv_d9 d9 sd9 vbench 0 sg13g2_buf_2
Xdrv_d10 d10 sd10 vbench 0 sg13g2_buf_2
Xdrv_d11 d11 sd11 vbench 0 sg13g2_buf_2
Xdrv_d12 d12 sd12 vbench 0 sg13g2_buf_2
Xdrv_d13 d13 sd13 vbench 0 sg13g2_buf_2
Xdrv_d14 d14 sd14 vbench 0 sg13g2_buf_2
Xdrv_d15 d15 sd15 vbench 0 sg13g2_buf_2

* control and decoder
Xctrl clk ce we pd a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 aq0 aq1 aq2 aq3
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ pre_b wclk rclk wen_drv lat vdd 0 pharam_ctrl
Xrowdec aq0 aq1 aq2 aq3 wclk rclk
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vdd 0 pharam_rowdec

* address wires to the decoder
Caq0 aq0 0 1.5f
Caq1 aq1 0 1.5f
Caq2 aq2 0 1.5f
Caq3 aq3 0 1.5f

* wordline loads
* Each write wordline carries 32 write access gates (0.20 um / 0.13 um) and each read
* wordline 16 read access gates (0.50 um / 0.13 um), lumped into one NMOS of the same
* gate area, plus 40 um of wire.
Xwwl_gates0 0 wwl0 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=1 ad=2.176p as=2.176p pd=13.48u ps=13.48u
Cwwl0 wwl0 0 6f
Xwwl_gates1 0 wwl1 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=1 ad=2.176p as=2.176p pd=13.48u ps=13.48u
Cwwl1 wwl1 0 6f
Xwwl_gates2 0 wwl2 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=1 ad=2.176p as=2.176p pd=13.48u ps=13.48u
Cwwl2 wwl2 0 6f
Xwwl_gates3 0 wwl3 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=1 ad=2.176p as=2.176p pd=13.48u ps=13.48u
Cwwl3 wwl3 0 6f
Xwwl_gates4 0 wwl4 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=1 ad=2.176p as=2.176p pd=13.48u ps=13.48u
Cwwl4 wwl4 0 6f
Xwwl_gates5 0 wwl5 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=1 ad=2.176p as=2.176p pd=13.48u ps=13.48u
Cwwl5 wwl5 0 6f
Xwwl_gates6 0 wwl6 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=1 ad=2.176p as=2.176p pd=13.48u ps=13.48u
Cwwl6 wwl6 0 6f
Xwwl_gates7 0 wwl7 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=1 ad=2.176p as=2.176p pd=13.48u ps=13.48u
Cwwl7 wwl7 0 6f
Xwwl_gates8 0 wwl8 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=1 ad=2.176p as=2.176p pd=13.48u ps=13.48u
Cwwl8 wwl8 0 6f
Xwwl_gates9 0 wwl9 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=1 ad=2.176p as=2.176p pd=13.48u ps=13.48u
Cwwl9 wwl9 0 6f
Xwwl_gates10 0 wwl10 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=1 ad=2.176p as=2.176p pd=13.48u ps=13.48u
Cwwl10 wwl10 0 6f
Xwwl_gates11 0 wwl11 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=1 ad=2.176p as=2.176p pd=13.48u ps=13.48u
Cwwl11 wwl11 0 6f
Xwwl_gates12 0 wwl12 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=1 ad=2.176p as=2.176p pd=13.48u ps=13.48u
Cwwl12 wwl12 0 6f
Xwwl_gates13 0 wwl13 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=1 ad=2.176p as=2.176p pd=13.48u ps=13.48u
Cwwl13 wwl13 0 6f
Xwwl_gates14 0 wwl14 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=1 ad=2.176p as=2.176p pd=13.48u ps=13.48u
Cwwl14 wwl14 0 6f
Xwwl_gates15 0 wwl15 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=1 ad=2.176p as=2.176p pd=13.48u ps=13.48u
Cwwl15 wwl15 0 6f
Xrwl_gates0 0 rwl0 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Crwl0 rwl0 0 6f
Xrwl_gates1 0 rwl1 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Crwl1 rwl1 0 6f
Xrwl_gates2 0 rwl2 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Crwl2 rwl2 0 6f
Xrwl_gates3 0 rwl3 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Crwl3 rwl3 0 6f
Xrwl_gates4 0 rwl4 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Crwl4 rwl4 0 6f
Xrwl_gates5 0 rwl5 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Crwl5 rwl5 0 6f
Xrwl_gates6 0 rwl6 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Crwl6 rwl6 0 6f
Xrwl_gates7 0 rwl7 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Crwl7 rwl7 0 6f
Xrwl_gates8 0 rwl8 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Crwl8 rwl8 0 6f
Xrwl_gates9 0 rwl9 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Crwl9 rwl9 0 6f
Xrwl_gates10 0 rwl10 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Crwl10 rwl10 0 6f
Xrwl_gates11 0 rwl11 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Crwl11 rwl11 0 6f
Xrwl_gates12 0 rwl12 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Crwl12 rwl12 0 6f
Xrwl_gates13 0 rwl13 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Crwl13 rwl13 0 6f
Xrwl_gates14 0 rwl14 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Crwl14 rwl14 0 6f
Xrwl_gates15 0 rwl15 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Crwl15 rwl15 0 6f

* column control loads, 40 um of wire each
* PRE_B drives 16 precharge PMOS of 1 um, lumped. LAT drives in each column a pass NMOS
* of 0.5 um and an inverter of 0.5 um and 1 um, lumped. WEN_DRV drives the two NAND2 write
* drivers of each column, here the kit gates themselves, with 30 um of data wire on DQ.
Xpre_gates vdd pre_b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
Cpre_b pre_b 0 6f
Xlat_ngates 0 lat 0 0 sg13_lv_nmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
Xlat_pgates vdd lat vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
Clat lat 0 6f
Cwen_drv wen_drv 0 6f
Xwbl0 wbl0 dq0 wen_drv vdd 0 sg13g2_nand2b_1
Xwblb0 wblb0 dq0 wen_drv vdd 0 sg13g2_nand2_1
Cdq0 dq0 0 4.5f
Xwbl1 wbl1 dq1 wen_drv vdd 0 sg13g2_nand2b_1
Xwblb1 wblb1 dq1 wen_drv vdd 0 sg13g2_nand2_1
Cdq1 dq1 0 4.5f
Xwbl2 wbl2 dq2 wen_drv vdd 0 sg13g2_nand2b_1
Xwblb2 wblb2 dq2 wen_drv vdd 0 sg13g2_nand2_1
Cdq2 dq2 0 4.5f
Xwbl3 wbl3 dq3 wen_drv vdd 0 sg13g2_nand2b_1
Xwblb3 wblb3 dq3 wen_drv vdd 0 sg13g2_nand2_1
Cdq3 dq3 0 4.5f
Xwbl4 wbl4 dq4 wen_drv vdd 0 sg13g2_nand2b_1
Xwblb4 wblb4 dq4 wen_drv vdd 0 sg13g2_nand2_1
Cdq4 dq4 0 4.5f
Xwbl5 wbl5 dq5 wen_drv vdd 0 sg13g2_nand2b_1
Xwblb5 wblb5 dq5 wen_drv vdd 0 sg13g2_nand2_1
Cdq5 dq5 0 4.5f
Xwbl6 wbl6 dq6 wen_drv vdd 0 sg13g2_nand2b_1
Xwblb6 wblb6 dq6 wen_drv vdd 0 sg13g2_nand2_1
Cdq6 dq6 0 4.5f
Xwbl7 wbl7 dq7 wen_drv vdd 0 sg13g2_nand2b_1
Xwblb7 wblb7 dq7 wen_drv vdd 0 sg13g2_nand2_1
Cdq7 dq7 0 4.5f
Xwbl8 wbl8 dq8 wen_drv vdd 0 sg13g2_nand2b_1
Xwblb8 wblb8 dq8 wen_drv vdd 0 sg13g2_nand2_1
Cdq8 dq8 0 4.5f
Xwbl9 wbl9 dq9 wen_drv vdd 0 sg13g2_nand2b_1
Xwblb9 wblb9 dq9 wen_drv vdd 0 sg13g2_nand2_1
Cdq9 dq9 0 4.5f
Xwbl10 wbl10 dq10 wen_drv vdd 0 sg13g2_nand2b_1
Xwblb10 wblb10 dq10 wen_drv vdd 0 sg13g2_nand2_1
Cdq10 dq10 0 4.5f
Xwbl11 wbl11 dq11 wen_drv vdd 0 sg13g2_nand2b_1
Xwblb11 wblb11 dq11 wen_drv vdd 0 sg13g2_nand2_1
Cdq11 dq11 0 4.5f
Xwbl12 wbl12 dq12 wen_drv vdd 0 sg13g2_nand2b_1
Xwblb12 wblb12 dq12 wen_drv vdd 0 sg13g2_nand2_1
Cdq12 dq12 0 4.5f
Xwbl13 wbl13 dq13 wen_drv vdd 0 sg13g2_nand2b_1
Xwblb13 wblb13 dq13 wen_drv vdd 0 sg13g2_nand2_1
Cdq13 dq13 0 4.5f
Xwbl14 wbl14 dq14 wen_drv vdd 0 sg13g2_nand2b_1
Xwblb14 wblb14 dq14 wen_drv vdd 0 sg13g2_nand2_1
Cdq14 dq14 0 4.5f
Xwbl15 wbl15 dq15 wen_drv vdd 0 sg13g2_nand2b_1
Xwblb15 wblb15 dq15 wen_drv vdd 0 sg13g2_nand2_1
Cdq15 dq15 0 4.5f

.tran 50p 110n
.save v(clk) v(pd) v(pre_b) v(wclk) v(rclk) v(wen_drv) v(lat)
.save v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7) v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)
.save v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
.save v(xrowdec.sel_b0) v(xrowdec.sel_b1) v(xrowdec.sel_b2) v(xrowdec.sel_b3) v(xrowdec.sel_b4) v(xrowdec.sel_b5) v(xrowdec.sel_b6) v(xrowdec.sel_b7) v(xrowdec.sel_b8) v(xrowdec.sel_b9) v(xrowdec.sel_b10) v(xrowdec.sel_b11) v(xrowdec.sel_b12) v(xrowdec.sel_b13) v(xrowdec.sel_b14) v(xrowdec.sel_b15)
.save v(dq0) v(dq1) v(dq2) v(dq3) v(dq4) v(dq5) v(dq6) v(dq7) v(dq8) v(dq9) v(dq10) v(dq11) v(dq12) v(dq13) v(dq14) v(dq15)

.control
run

* set the thresholds from the supply of this run
let low = 0.1 * vdd
let half = 0.5 * vdd
let high = 0.9 * vdd

* list the cycles: address, kind (0 idle, 1 write, 2 read) and previous address
* Cycle 7 is the write cut by PD, cycle 8 the read started while PD is high.
compose addr values 0 5 10 15 0 5 10 3 12 3
compose kind values 0 1 2 1 2 2 1 1 0 2
let period = 10n
let cycles = 10
let pd_cycle = 7

* check every cycle
* A measure that fails keeps its old value, so each one starts at -1 and counts as an error.
let order = 0
let failed = 0
let wrong = 0
let clk_rwl = 0
let margin = 1e3
let k = 0
while k < cycles
  let start = period * (k + 1) - 1n
  let stop = start + period
  let row = addr[k]
  let what = kind[k]

  * time the edge
  let t_edge = -1
  meas tran t_edge when v(clk)=$&half rise=1 td=$&start
  if t_edge < 0
    let failed = failed + 1
  end

  * check every wordline against the one expected
  let j = 0
  while j < 16
    let peak_w = -1
    let peak_r = -1
    meas tran peak_w max v(wwl$&j) from=$&start to=$&stop
    meas tran peak_r max v(rwl$&j) from=$&start to=$&stop
    let want_w = (j eq row) * (what eq 1)
    let want_r = (j eq row) * (what eq 2)
    if peak_w < -0.5 or peak_r < -0.5
      let failed = failed + 1
    end
    if (want_w eq 1 and peak_w < high) or (want_w eq 0 and peak_w > half)
      let wrong = wrong + 1
    end
    if (want_r eq 1 and peak_r < high) or (want_r eq 0 and peak_r > half)
      let wrong = wrong + 1
    end
    let j = j + 1
  end

  * keep LAT low outside reads and WEN_DRV low outside writes
  let lat_peak = -1
  let wen_peak = -1
  meas tran lat_peak max v(lat) from=$&start to=$&stop
  meas tran wen_peak max v(wen_drv) from=$&start to=$&stop
  if lat_peak < -0.5 or wen_peak < -0.5
    let failed = failed + 1
  end
  if what ne 2 and lat_peak > half
    let order = order + 1
  end
  if what ne 1 and wen_peak > half
    let order = order + 1
  end

  if what > 0
    if what eq 1
      set line = wwl
      set clock = wclk
    else
      set line = rwl
      set clock = rclk
    end
    let t_line_on = -1
    let t_line_off = -1
    let t_pre_off = -1
    let t_clock = -1
    let t_select = -1
    let t_deselect = -1
    meas tran t_line_on when v($line$&row)=$&low rise=1 td=$&start
    meas tran t_line_off when v($line$&row)=$&low fall=1 td=$&start
    meas tran t_pre_off when v(pre_b)=$&high fall=1 td=$&start
    meas tran t_clock when v($clock)=$&half rise=1 td=$&start
    let before = addr[k - 1]
    meas tran t_select when v(xrowdec.sel_b$&row)=$&half fall=1 td=$&start
    meas tran t_deselect when v(xrowdec.sel_b$&before)=$&half rise=1 td=$&start
    if t_line_on < 0 or t_line_off < 0 or t_pre_off < 0 or t_clock < 0 or t_select < 0 or t_deselect < 0
      let failed = failed + 1
    end

    * the wordline falls before PRE_B
    if t_line_off > t_pre_off
      let order = order + 1
    end

    * the wordline clock comes 30% after the decoder has settled
    let t_decoded = max(t_select, t_deselect)
    let path = t_decoded - t_edge
    let slack = 100 * (t_clock - t_decoded) / path
    let margin = min(margin, slack)

    if what eq 1
      * WEN_DRV is high before WWL rises, and falls after it is low and before PRE_B falls
      let t_wen_on = -1
      let t_wen_off = -1
      meas tran t_wen_on when v(wen_drv)=$&high rise=1 td=$&start
      meas tran t_wen_off when v(wen_drv)=$&high fall=1 td=$&start
      let t_wen_low = -1
      meas tran t_wen_low when v(wen_drv)=$&low fall=1 td=$&start
      if t_wen_on < 0 or t_wen_off < 0 or t_wen_low < 0
        let failed = failed + 1
      end
      if t_wen_on > t_line_on or t_wen_low > t_pre_off
        let order = order + 1
      end
      * PD clears both at once in its cycle, when the array data is lost anyway.
      if k ne pd_cycle and t_line_off > t_wen_off
        let order = order + 1
      end
    else
      * LAT falls before PRE_B, and the read wordline is timed
      let t_lat_off = -1
      let delay = -1
      meas tran t_lat_off when v(lat)=$&low fall=1 td=$&start
      meas tran delay when v(rwl$&row)=$&half rise=1 td=$&start
      if t_lat_off < 0 or delay < 0
        let failed = failed + 1
      end
      if t_lat_off > t_pre_off
        let order = order + 1
      end
      let clk_rwl = max(clk_rwl, delay - t_edge)
    end
  end
  let k = k + 1
end

* no wordline is high while PRE_B is low
let lines = v(wwl0) + v(rwl0)
let j = 1
while j < 16
  let lines = lines + v(wwl$&j) + v(rwl$&j)
  let j = j + 1
end
let clash = vecmax((lines gt half) * (v(pre_b) lt half))
let order = order + clash

* clear the write at once on PD
let t_pd = -1
let t_pd_end = -1
let wclk_at_pd = -1
let t_wclk_clear = -1
let t_wen_clear = -1
meas tran t_pd when v(pd)=$&half rise=1
meas tran t_pd_end when v(pd)=$&half fall=1
meas tran wclk_at_pd find v(wclk) at=$&t_pd
meas tran t_wclk_clear when v(wclk)=$&low fall=1 td=$&t_pd
meas tran t_wen_clear when v(wen_drv)=$&low fall=1 td=$&t_pd
if t_pd < 0 or t_pd_end < 0 or wclk_at_pd < high or t_wclk_clear < 0 or t_wen_clear < 0
  let failed = failed + 1
end
let pd_clear = max(t_wclk_clear, t_wen_clear) - t_pd

* keep the clocks low through PD
let settled = t_pd + 1n
let rclk_pd = -1
let wclk_pd = -1
let wen_pd = -1
meas tran rclk_pd max v(rclk) from=$&settled to=$&t_pd_end
meas tran wclk_pd max v(wclk) from=$&settled to=$&t_pd_end
meas tran wen_pd max v(wen_drv) from=$&settled to=$&t_pd_end
if rclk_pd < -0.5 or wclk_pd < -0.5 or wen_pd < -0.5
  let failed = failed + 1
end
if rclk_pd > low or wclk_pd > low or wen_pd > low
  let order = order + 1
end

* count failed measures as errors, and fail the timing figures with them
let order = order + failed
let wrong = wrong + failed
if failed > 0
  let clk_rwl = 1
  let margin = -100
  let pd_clear = 1
end

* report
let clk_to_rwl_ns = clk_rwl * 1e9
let pd_clear_ns = pd_clear * 1e9
echo "failed_measures = $&failed"
echo "ctrl_order_errors = $&order"
echo "wrong_lines = $&wrong"
echo "clk_to_rwl_ns = $&clk_to_rwl_ns"
echo "chain_margin_pct = $&margin"
echo "pd_clear_ns = $&pd_clear_ns"
.endc
.end
