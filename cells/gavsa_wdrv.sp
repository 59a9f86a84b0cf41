* gavsa_wdrv
.subckt gavsa_wdrv WDL WDLB D WDEN VDD VSS
* data inverter 0.3/0.6: D settles half a cycle before WDEN
XIP DB D VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XIN DB D VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* stacks 2.0/0.13: two in series act as ~1 um, twice the column's write pass gate
XD0 WDL  DB n0 VSS sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XE0 n0 WDEN VSS VSS sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD1 WDLB D  n1 VSS sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XE1 n1 WDEN VSS VSS sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends gavsa_wdrv
