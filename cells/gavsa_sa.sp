* gavsa_sa
.subckt gavsa_sa RDL RDLB SAT SAC ISO SAE RST_B VDD VSS
* isolation 1.6/0.13: the latch catches up with the frozen split after the row's close, also at
* fs, where the pmos is slow and the split largest
XIT RDL  ISO SAT VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XIC RDLB ISO SAC VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u

* nmos pair 1.5/0.26, two devices: sets the offset (W L = 0.39 um2)
XNT SAT SAC TAIL VSS sg13_lv_nmos w=1.5u l=0.26u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XNC SAC SAT TAIL VSS sg13_lv_nmos w=1.5u l=0.26u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* pmos pair 0.6/0.26: restores the winner, weaker than the nmos pair so the nmos sets the offset
XPT SAT SAC VDD VDD sg13_lv_pmos w=0.6u l=0.26u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPC SAC SAT VDD VDD sg13_lv_pmos w=0.6u l=0.26u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* tail 1.2/0.13: the split is frozen at 120 mV or more before SAE, so it need not race it
XTAIL TAIL SAE VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* reset 0.45/0.13, on PRE_B from the pulse's end through the idle time: the latch nodes and,
* through isolation, the read lines are back at VDD by the next edge
XRT SAT RST_B VDD VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XRC SAC RST_B VDD VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XRE SAT RST_B SAC VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
.ends gavsa_sa
