* gavsa_sa: cross-coupled latch sense amplifier with PMOS isolation, one a slice.
* While SAE is low the isolation PMOS join the latch nodes SAT/SAC to the read lines RDL/RDLB, so the
* bitline split reaches the latch; SAE high cuts them off (the latch then sees only its own small load)
* and turns on the tail, which fires the latch. Read of a 1 (BL high): SAC falls, SAT stays high.
.subckt gavsa_sa RDL RDLB SAT SAC SAE VDD VSS
* isolation PMOS 5.0/0.13: with the 5.0 mux PMOS the latch lags the bitline by ~35 ps at tt (review
* O4 + B3; at 3.0 and 3.0, ~55 ps)
XIT RDL  SAE SAT VDD sg13_lv_pmos w=5.0u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XIC RDLB SAE SAC VDD sg13_lv_pmos w=5.0u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
* NMOS pair 1.5/0.26, two separate devices: area W L = 0.39 um2 each puts the kit's Vt mismatch near
* 8 to 10 mV sigma for the pair; the longer L also lowers its sensitivity to the tail's common mode
XNT SAT SAC TAIL VSS sg13_lv_nmos w=1.5u l=0.26u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XNC SAC SAT TAIL VSS sg13_lv_nmos w=1.5u l=0.26u as=0.51p ad=0.51p ps=3.68u pd=3.68u
* PMOS pair 0.6/0.26: restores the winning side to VDD; kept smaller than the NMOS pair so the offset
* is set mostly by the NMOS, and long for the same matching reason
XPT SAT SAC VDD VDD sg13_lv_pmos w=0.6u l=0.26u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPC SAC SAT VDD VDD sg13_lv_pmos w=0.6u l=0.26u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* tail 3.0/0.13: at 2.0 it resolved 100 mV in 153 to 168 ps at ss, 105 C (offset bench), over the
* 0.15 ns budget of the GAVSA architecture; half as wide again for margin
XTAIL TAIL SAE VSS VSS sg13_lv_nmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends gavsa_sa
