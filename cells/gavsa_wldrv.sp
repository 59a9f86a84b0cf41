* gavsa_wldrv
.subckt gavsa_wldrv PA_B PB_B DONE WL VDD VSS
* nor3 of the two predecode lines and DONE. series p 1.2, 0.8 on DONE to keep its load down (the
* three act as 0.34); PA_B nearest SEL since it switches last; n 0.4 on the predecode lines, n 0.5
* on DONE: its rise closes the row
XNP1 nx  PB_B VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNP2 ny  DONE nx  VDD sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XNP3 SEL PA_B ny  VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNN1 SEL PA_B VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XNN2 SEL PB_B VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XNN3 SEL DONE VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* first inverter n 1.0 for the row's rise, p 2.0 for its close
XI1P SELB SEL VDD VDD sg13_lv_pmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XI1N SELB SEL VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* last inverter into 16 pass gates and the wire (~30 fF): p 3.0 for the rise, n 3.0 for the close
XI2P WL SELB VDD VDD sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XI2N WL SELB VSS VSS sg13_lv_nmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends gavsa_wldrv
