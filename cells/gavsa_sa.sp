* gavsa_sa
.subckt gavsa_sa RDL RDLB SAT SAC ISO SAE RST_B VDD VSS
* isolation 2.0/0.13, off on ISO one stage before the tail: sized with the read pass gates
XIT RDL  ISO SAT VDD sg13_lv_pmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIC RDLB ISO SAC VDD sg13_lv_pmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* nmos pair 1.5/0.26, two devices: sets the offset (W L = 0.39 um2)
XNT SAT SAC TAIL VSS sg13_lv_nmos w=1.5u l=0.26u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XNC SAC SAT TAIL VSS sg13_lv_nmos w=1.5u l=0.26u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* pmos pair 0.6/0.26: restores the winner, weaker than the nmos pair so the nmos sets the offset
XPT SAT SAC VDD VDD sg13_lv_pmos w=0.6u l=0.26u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPC SAC SAT VDD VDD sg13_lv_pmos w=0.6u l=0.26u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* tail 3.0/0.13: resolves 100 mV within 0.15 ns at ss
XTAIL TAIL SAE VSS VSS sg13_lv_nmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* reset 0.3/0.13 after the pulse, while isolation is still off: both nodes back to VDD in
* ~0.15 ns at ss, little load on the nodes while they sense
XRT SAT RST_B VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRC SAC RST_B VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRE SAT RST_B SAC VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends gavsa_sa
