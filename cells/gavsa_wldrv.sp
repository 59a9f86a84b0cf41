* gavsa_wldrv: one row's wordline driver: NOR2 of its two active-low predecode lines, then two
* inverters, tapered at fan-out ~4 into 16 cells' pass gates plus the wire (~30 fF).
* One more copy, always selected, drives the replica row RWL that starts the sense-enable chain.
.subckt gavsa_wldrv PA_B PB_B WL VDD VSS
* NOR2: series PMOS 1.2/0.13 (two in series act as 0.6, equal to the N side in strength), NMOS 0.3/0.13
XNP1 nx  PA_B VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNP2 SEL PB_B nx  VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNN1 SEL PA_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNN2 SEL PB_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* first inverter N 0.5, P 1.0: ~2.5 fF in, drives the last stage's ~7 fF
XI1P SELB SEL VDD VDD sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI1N SELB SEL VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* last inverter N 1.5, P 3.0: ~7 fF in, drives the ~30 fF wordline (fan-out ~4)
XI2P WL SELB VDD VDD sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XI2N WL SELB VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends gavsa_wldrv
