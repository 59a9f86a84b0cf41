* gavsa_colmux
.subckt gavsa_colmux BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 RDL RDLB WDL WDLB
+ RSEL_B0 RSEL_B1 RSEL_B2 RSEL_B3 WSEL0 WSEL1 WSEL2 WSEL3 VDD VSS
* read pass pmos 1.4/0.13, reads only: the latch follows the frozen split after the row's close,
* so the pair can be narrow, keeping drain load off the lines and gate load off RSEL_B
XR0 BL0  RSEL_B0 RDL  VDD sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u
XRB0 BLB0 RSEL_B0 RDLB VDD sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u
XR1 BL1  RSEL_B1 RDL  VDD sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u
XRB1 BLB1 RSEL_B1 RDLB VDD sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u
XR2 BL2  RSEL_B2 RDL  VDD sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u
XRB2 BLB2 RSEL_B2 RDLB VDD sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u
XR3 BL3  RSEL_B3 RDL  VDD sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u
XRB3 BLB3 RSEL_B3 RDLB VDD sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u

* write pass nmos 1.0/0.13, writes only: passes the low level
XW0 BL0  WSEL0 WDL  VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWB0 BLB0 WSEL0 WDLB VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XW1 BL1  WSEL1 WDL  VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWB1 BLB1 WSEL1 WDLB VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XW2 BL2  WSEL2 WDL  VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWB2 BLB2 WSEL2 WDLB VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XW3 BL3  WSEL3 WDL  VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWB3 BLB3 WSEL3 WDLB VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends gavsa_colmux
