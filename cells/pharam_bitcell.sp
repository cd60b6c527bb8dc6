* pharam 8T bitcell
.subckt pharam_bitcell WWL RWL WBL WBLB RBL Q QB VDDA VSS
* latch
XPU1 Q QB VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.11625p as=0.0555p pd=1.55u ps=0.74u $ minimum, loses to the write access
XPD1 Q QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.07725p as=0.066p pd=0.815u ps=0.74u $ twice minimum, hold gain and matching
XPU2 QB Q VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.11625p as=0.0555p pd=1.55u ps=0.74u $ as XPU1
XPD2 QB Q VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.07725p as=0.066p pd=0.815u ps=0.74u $ as XPD1
* write access
XAX1 WBL WWL Q VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.07725p pd=1.28u ps=0.815u $ width of XPD1, shares its diffusion, 2x pull-up
XAX2 WBLB WWL QB VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.07725p pd=1.28u ps=0.815u $ as XAX1
* read port
XRD RS Q VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.045p as=0.185p pd=0.68u ps=1.74u $ read current, 0.6 ns RBL fall
XRA RBL RWL RS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.045p pd=1.68u ps=0.68u $ as XRD, stack of two
.ends
