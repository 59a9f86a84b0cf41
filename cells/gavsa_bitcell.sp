* gavsa_bitcell
.subckt gavsa_bitcell BL BLB WL VDD VSS
* pull-down 0.42/0.13: cell ratio 1.4 keeps the read bump below the other side's trip point
XPD1 Q  QB VSS VSS sg13_lv_nmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XPD2 QB Q  VSS VSS sg13_lv_nmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
* pull-up 0.15/0.13, least width: the pass gate overpowers it in a write
XPU1 Q  QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPU2 QB Q  VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* pass gate 0.30/0.13: read current for the bitline slope, weaker than the pull-down
XPG1 BL  WL Q  VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPG2 BLB WL QB VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends gavsa_bitcell
