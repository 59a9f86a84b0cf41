* replica row, chain and sense block with the macro's loads on their nets, one copy per code;
* IN is the replica predecode line, the chain's start
.subckt bench_driver A Y VDD VSS
XP1 M A VDD VDD sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN1 M A VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP2 Y M VDD VDD sg13_lv_pmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN2 Y M VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bench_driver

.subckt chain_copy CLOCK_B T0 T1 T2 IN ISO SAE DONE VDD VSS
* bench drivers; RD stands for WELB, which holds through a read
XDC CLOCK_B GCLKB VDD VSS bench_driver
XGC GCLKB GCLK VDD VSS gavsa_ctrl_inv wn=1.5u wp=3.0u
CGC GCLK VSS 8f
XDR VDD RD VDD VSS bench_driver
XRDB RD RDB VDD VSS gavsa_ctrl_inv wn=0.5u wp=1.0u
CRDB RDB VSS 4f

* replica row path as in the row decoder: opened by REN from the clock, held open while SAE is high
XPR VDD VSS VDD VSS REN RP0B RP1B RP2B IN VDD VSS gavsa_predec
CREN REN VSS 6f
CWRP IN VSS 14.36f
XWL IN VSS VSS RWL RSEL VDD VSS gavsa_wldrv k=0.5
* 8 cells' pass gates as two devices of equal gate: the Q = 0 side and the QB = VDD side
XPGQ VSS RWL VSS VSS sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XPGB VDD RWL VDD VSS sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
* LOPEN as in the control block, and the precharge oai21's input
XLO GCLK RWL LOPEN VDD VSS gavsa_ctrl_nor2 wn=0.5u wp=2.0u
XLOB LOPEN LOPENB VDD VSS gavsa_ctrl_inv wn=0.6u wp=1.2u
XLOP VSS RWL VSS VDD sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XLON VSS RWL VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=4.08u pd=4.08u
* replica row wire and its run to the control block
CRW RWL VSS 11.2f

* chain and sense block
XCH IN T0 T1 T2 RDB RST_B ISO DONE VDD VSS gavsa_dchain
XSNS ISO RD GCLK GCLKB LOPEN SAE RST_B REN VDD VSS gavsa_ctrl_sense

* isolation gates of four slices; ISO and SAE wires run to the slices' edge and across
* the four slices (their extraction)
XISL VDD ISO VDD VDD sg13_lv_pmos w=12.8u l=0.13u as=4.352p ad=4.352p ps=26.28u pd=26.28u
CISO ISO VSS 25.6f

* four tails and four output latches' SAE gates
XTAL VSS SAE VSS VSS sg13_lv_nmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
XDOL VSS SAE VSS VSS sg13_lv_nmos w=6.0u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
CSAE SAE VSS 26.3f

* the control's precharge, read-enable and latch-open gates
XRSL VDD RST_B VDD VDD sg13_lv_pmos w=5.6u l=0.13u as=1.904p ad=1.904p ps=11.88u pd=11.88u
XRSN VSS RST_B VSS VSS sg13_lv_nmos w=3.2u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u
CRST RST_B VSS 4f

* DONE into the 16 row drivers' nor3; four rows share the addressed PB line, their stacks at VDD
XDNA VDD DONE VDD VDD sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XDNP VSS DONE VSS VDD sg13_lv_pmos w=7.2u l=0.13u as=2.448p ad=2.448p ps=15.08u pd=15.08u
XDNN VSS DONE VSS VSS sg13_lv_nmos w=9.6u l=0.13u as=3.264p ad=3.264p ps=19.88u pd=19.88u
CDN DONE VSS 10.96f
.ends chain_copy
