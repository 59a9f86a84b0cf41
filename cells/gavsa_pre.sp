* gavsa_pre
.subckt gavsa_pre BL BLB PRE_B VDD
* precharge pair 0.6/0.13: restores a full write swing within the low phase at ss
XPL BL  PRE_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPR BLB PRE_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* equaliser 0.6/0.13: both sides leave precharge at one level
XPE BL  PRE_B BLB VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends gavsa_pre
