* gavsa_pre: precharge and equalise of one line pair (bitlines, read lines or write lines).
* On while PRE_B is low, that is while LOPEN is high (clock low and the replica row closed).
.subckt gavsa_pre BL BLB PRE_B VDD
* precharge pair 0.6/0.13: returns ~25 fF from a full write swing to within 10 mV of VDD in < 1 ns at ss
XPL BL  PRE_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPR BLB PRE_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* equaliser 0.6/0.13: shorts the pair so both sides leave precharge at one level, whatever the last swing
XPE BL  PRE_B BLB VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends gavsa_pre
