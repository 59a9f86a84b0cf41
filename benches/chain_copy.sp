* replica row, chain and sense drivers with their lumped loads, one copy per code
.subckt bench_driver A Y VDD VSS
XP1 M A VDD VDD sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN1 M A VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP2 Y M VDD VDD sg13_lv_pmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN2 Y M VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bench_driver

.subckt chain_copy OPEN CLOCK T0 T1 T2 IN ISO SAE VDD VSS
* bench drivers
XDO OPEN PAB VDD VSS bench_driver
XDR CLOCK RDEN VDD VSS bench_driver
XDC CLOCK CLK VDD VSS bench_driver

* replica row driver and its load; the replica row is not closed by DONE
XWL PAB PAB VSS IN VDD VSS gavsa_wldrv
* 16 cells' pass gates as two devices of equal gate: the Q = 0 side and the QB = VDD side
XPGQ VSS IN VSS VSS sg13_lv_nmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
XPGB VDD IN VDD VSS sg13_lv_nmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
* LOPEN nor input, LOPEN low while the clock is high
XLON VSS IN VSS VSS sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLOP VSS IN VSS VDD sg13_lv_pmos w=4.0u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
CRW IN VSS 12f

* chain, its last stage driving ISO
XCH IN T0 T1 T2 ISO VDD VSS gavsa_dchain
* sense drivers
XSNS ISO RDEN CLK SAE DONE VDD VSS gavsa_ctrl_sense
* isolation gates of four slices
XISL VDD ISO VDD VDD sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
CISO ISO VSS 12f
* four tails and four output latches' SAE inputs
XTAL VSS SAE VSS VSS sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XDOL VSS SAE VSS VSS sg13_lv_nmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
CSAE SAE VSS 8f
* DONE into the 16 other row drivers' nor3
XDNP VSS DONE VSS VDD sg13_lv_pmos w=28.8u l=0.13u as=9.792p ad=9.792p ps=58.28u pd=58.28u
XDNN VSS DONE VSS VSS sg13_lv_nmos w=6.4u l=0.13u as=2.176p ad=2.176p ps=13.48u pd=13.48u
CDN DONE VSS 13f
.ends chain_copy
