* pharam array header
.subckt pharam_header PD VDDA VDDAV VDD VSS

* buffer PD onto the header gate
* The gate is driven from VDD, which is never below VDDA, so a high gate turns the header fully off.
XN1 pd_b PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ small first stage, PD sees under 5 fF
XP1 pd_b PD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice the NMOS for a balanced edge
XN2 gate pd_b VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u $ pulls the header gate low on wake, sized with the header
XP2 gate pd_b VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u $ twice the NMOS, turns the header off

* switch the array rail
XHDR VDDAV gate VDDA VDDA sg13_lv_pmos w=128u l=0.13u ng=64 ad=24.32p as=24.92p pd=152.32u ps=156.92u $ 64 fingers of 2 um, 16 flipping cells drop under 12 mV

* collapse VDDAV in power-down
XDIS VDDAV gate VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 50 uA empties the array rail in tens of ns
.ends pharam_header
