* pharam column
.subckt pharam_column
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PRE_B WEN_DRV D LAT Q VDD VDDA VSS

* cells
Xrow0 WWL0 RWL0 wbl wblb rbl q0 qb0 VDDA VSS pharam_bitcell
Xrow1 WWL1 RWL1 wbl wblb rbl q1 qb1 VDDA VSS pharam_bitcell
Xrow2 WWL2 RWL2 wbl wblb rbl q2 qb2 VDDA VSS pharam_bitcell
Xrow3 WWL3 RWL3 wbl wblb rbl q3 qb3 VDDA VSS pharam_bitcell
Xrow4 WWL4 RWL4 wbl wblb rbl q4 qb4 VDDA VSS pharam_bitcell
Xrow5 WWL5 RWL5 wbl wblb rbl q5 qb5 VDDA VSS pharam_bitcell
Xrow6 WWL6 RWL6 wbl wblb rbl q6 qb6 VDDA VSS pharam_bitcell
Xrow7 WWL7 RWL7 wbl wblb rbl q7 qb7 VDDA VSS pharam_bitcell
Xrow8 WWL8 RWL8 wbl wblb rbl q8 qb8 VDDA VSS pharam_bitcell
Xrow9 WWL9 RWL9 wbl wblb rbl q9 qb9 VDDA VSS pharam_bitcell
Xrow10 WWL10 RWL10 wbl wblb rbl q10 qb10 VDDA VSS pharam_bitcell
Xrow11 WWL11 RWL11 wbl wblb rbl q11 qb11 VDDA VSS pharam_bitcell
Xrow12 WWL12 RWL12 wbl wblb rbl q12 qb12 VDDA VSS pharam_bitcell
Xrow13 WWL13 RWL13 wbl wblb rbl q13 qb13 VDDA VSS pharam_bitcell
Xrow14 WWL14 RWL14 wbl wblb rbl q14 qb14 VDDA VSS pharam_bitcell
Xrow15 WWL15 RWL15 wbl wblb rbl q15 qb15 VDDA VSS pharam_bitcell

* precharge RBL
XPRE rbl PRE_B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.475p as=0.475p pd=2.95u ps=2.95u $ 20 fF to 80% in 0.3 ns, ss -40 C 0.95 V

* keeper
* The keeper current at the sense trip is 1.3 to 2.6 uA over the corners. That is about
* 40 times the leakage of 15 idle cells at ff 125 C, and under 1/15 of one read stack at
* sf -40 C 0.95 V.
XKEEP rbl sense VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 ad=0.1005p as=0.1005p pd=1.34u ps=1.34u $ long channel sets the weak current

* skewed sense
XSENSEP sense rbl VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 ad=1.47p as=1.92p pd=4.96u ps=8.56u $ trip 0.45 V below VDD at 1.2 V
XSENSEN sense rbl VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.1005p as=0.1005p pd=1.34u ps=1.34u $ weak, only resets in precharge

* latch enable
XLATBP lat_b LAT VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1425p as=0.2162p pd=1.55u ps=1.45u $ drives two gates
XLATBN lat_b LAT VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.1163p as=0.1081p pd=1.55u ps=1.05u $ minimum

* transparent stage
XPASSP1 pass_p sense VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.14p as=0.2162p pd=1.15u ps=1.45u $ feedback is off, sized for speed
XPASSP2 hold_b lat_b pass_p VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.38p as=0.14p pd=2.55u ps=1.15u
XPASSN2 hold_b LAT pass_n VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.19p as=0.07p pd=1.75u ps=0.75u
XPASSN1 pass_n sense VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.07p as=0.1081p pd=0.75u ps=1.05u

* hold stage
XHOLDP hold hold_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1425p as=0.08438p pd=1.55u ps=0.95u
XHOLDN hold hold_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.1163p as=0.07125p pd=1.55u ps=0.95u
XFBP1 fb_p hold VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.02625p as=0.08438p pd=0.5u ps=0.95u
XFBP2 hold_b LAT fb_p VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.1163p as=0.02625p pd=1.55u ps=0.5u
XFBN2 hold_b lat_b fb_n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.1163p as=0.02625p pd=1.55u ps=0.5u
XFBN1 fb_n hold VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.02625p as=0.07125p pd=0.5u ps=0.95u

* Q driver
XQP Q hold_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.95p as=0.65p pd=5.9u ps=3.3u $ 10 fF wire and one gate
XQN Q hold_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2 ad=0.475p as=0.325p pd=3.9u ps=2.3u $ 2:1 for even edges

* write data
XDBP db D VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.285p as=0.285p pd=2.15u ps=2.15u
XDBN db D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1425p as=0.1425p pd=1.55u ps=1.55u

* WBL driver
* The NAND's own PMOS pair is the bitline pull-up. It is off whenever the stack pulls,
* so the driver never fights it.
XWBLN1 wbl WEN_DRV wbl_n VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.475p as=0.325p pd=2.95u ps=1.65u $ flips the cell within 0.2 ns of WWL
XWBLN2 wbl_n db VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.325p as=0.475p pd=1.65u ps=2.95u
XWBLP1 wbl WEN_DRV VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.195p as=0.285p pd=1.25u ps=2.15u
XWBLP2 wbl db VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.195p as=0.285p pd=1.25u ps=2.15u

* WBLB driver
XWBLBN1 wblb WEN_DRV wblb_n VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.475p as=0.325p pd=2.95u ps=1.65u
XWBLBN2 wblb_n D VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.325p as=0.475p pd=1.65u ps=2.95u
XWBLBP1 wblb WEN_DRV VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.195p as=0.285p pd=1.25u ps=2.15u
XWBLBP2 wblb D VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.195p as=0.285p pd=1.25u ps=2.15u
.ends pharam_column
