* gavsa_pre
.subckt gavsa_pre BL BLB PRE_B VDD
* precharge pair 0.25/0.13: restores a full swing within 0.8 ns at ss, before the next edge
XPL BL  PRE_B VDD VDD sg13_lv_pmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XPR BLB PRE_B VDD VDD sg13_lv_pmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
* equaliser 0.25/0.13: both sides leave precharge at one level
XPE BL  PRE_B BLB VDD sg13_lv_pmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
.ends gavsa_pre
