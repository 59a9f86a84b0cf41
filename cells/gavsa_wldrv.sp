* gavsa_wldrv
.subckt gavsa_wldrv PA_B PB_B DONE WL SEL VDD VSS k=1
* k scales every device, for the replica's shorter row
* nor3 of the two predecode lines and DONE. series p 1.2, 0.6 on DONE to keep its load down (the
* three act as 0.3); PA_B nearest SEL since it switches last; n 0.4 on the predecode lines, n 0.6
* on DONE: its rise closes the row
XNP1 nx  PB_B VDD VDD sg13_lv_pmos w={k*1.2e-6} l=0.13u as={k*0.408e-12} ad={k*0.408e-12} ps={2*k*1.2e-6+0.68e-6} pd={2*k*1.2e-6+0.68e-6}
XNP2 ny  DONE nx  VDD sg13_lv_pmos w={k*0.6e-6} l=0.13u as={k*0.204e-12} ad={k*0.204e-12} ps={2*k*0.6e-6+0.68e-6} pd={2*k*0.6e-6+0.68e-6}
XNP3 SEL PA_B ny  VDD sg13_lv_pmos w={k*1.2e-6} l=0.13u as={k*0.408e-12} ad={k*0.408e-12} ps={2*k*1.2e-6+0.68e-6} pd={2*k*1.2e-6+0.68e-6}
XNN1 SEL PA_B VSS VSS sg13_lv_nmos w={k*0.4e-6} l=0.13u as={k*0.136e-12} ad={k*0.136e-12} ps={2*k*0.4e-6+0.68e-6} pd={2*k*0.4e-6+0.68e-6}
XNN2 SEL PB_B VSS VSS sg13_lv_nmos w={k*0.4e-6} l=0.13u as={k*0.136e-12} ad={k*0.136e-12} ps={2*k*0.4e-6+0.68e-6} pd={2*k*0.4e-6+0.68e-6}
XNN3 SEL DONE VSS VSS sg13_lv_nmos w={k*0.6e-6} l=0.13u as={k*0.204e-12} ad={k*0.204e-12} ps={2*k*0.6e-6+0.68e-6} pd={2*k*0.6e-6+0.68e-6}

* first inverter n 1.0 for the row's rise, p 3.0 for its close
XI1P SELB SEL VDD VDD sg13_lv_pmos w={k*3.0e-6} l=0.13u as={k*1.02e-12} ad={k*1.02e-12} ps={2*k*3.0e-6+0.68e-6} pd={2*k*3.0e-6+0.68e-6}
XI1N SELB SEL VSS VSS sg13_lv_nmos w={k*1.0e-6} l=0.13u as={k*0.34e-12} ad={k*0.34e-12} ps={2*k*1.0e-6+0.68e-6} pd={2*k*1.0e-6+0.68e-6}

* last inverter into 16 pass gates and the wire (~30 fF): p 3.0 for the rise, n 4.5 for the close
XI2P WL SELB VDD VDD sg13_lv_pmos w={k*3.0e-6} l=0.13u as={k*1.02e-12} ad={k*1.02e-12} ps={2*k*3.0e-6+0.68e-6} pd={2*k*3.0e-6+0.68e-6}
XI2N WL SELB VSS VSS sg13_lv_nmos w={k*4.5e-6} l=0.13u as={k*1.53e-12} ad={k*1.53e-12} ps={2*k*4.5e-6+0.68e-6} pd={2*k*4.5e-6+0.68e-6}
.ends gavsa_wldrv
