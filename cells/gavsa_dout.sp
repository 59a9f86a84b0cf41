* gavsa_dout: output latch and Q driver of one slice. The latch X/XB is set or reset by the sense
* amplifier's nodes only while SAE is high, so Q holds through writes, idle cycles and precharge
* (review R4 + O2), and moves at most once a read.
.subckt gavsa_dout SAT SAC SAE Q VDD VSS
* detectors, N 0.6 and P 0.3: a strong N puts the trip point low (~0.35 VDD), so the winning node's
* common-mode dip while the latch resolves is not read as a decision; only the losing node trips one
XDSP NS SAC VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDSN NS SAC VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDRP NR SAT VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDRN NR SAT VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* set and reset stacks 0.6/0.13: with the keepers below they overpower a held state within ~50 ps
XSS XB NS ns1 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XSE ns1 SAE VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XRS X NR nr1 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XRE nr1 SAE VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* keepers 0.15/0.26 and N 0.15/0.13: weak enough for the stacks to win, strong enough to hold X/XB
XKP1 X XB VDD VDD sg13_lv_pmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XKN1 X XB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XKP2 XB X VDD VDD sg13_lv_pmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XKN2 XB X VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* Q driver, two stages from X (Q = X): 0.3/0.6 then 1.0/2.0, fan-out ~3 each into the 10 fF load
XQ1P QI X VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XQ1N QI X VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XQ2P Q QI VDD VDD sg13_lv_pmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XQ2N Q QI VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends gavsa_dout
