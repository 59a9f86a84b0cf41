* column 0 of the slice behind its amplifier, for the trim command's mismatch samples
.subckt trim_column VDD VSS PRE_IN CLK_IN RDEN_IN RSEL_IN ROW_IN REP_IN TRIM0 TRIM1 TRIM2
+ RSEL_OFF WSEL dv=0
* the precharge sources split the bitlines by dv, one of them at VDD
VBL VBL VSS {vdd - (abs(dv) - dv) / 2}
VBLB VBLB VSS {vdd - (abs(dv) + dv) / 2}

* bench drivers of the moving pins
XDPRE PRE_IN PRE_B VDD VSS bench_driver
XDCLK CLK_IN CLK VDD VSS bench_driver
XDRDEN RDEN_IN RDEN VDD VSS bench_driver
XDRSEL RSEL_IN RSEL_B0 VDD VSS bench_driver
XDROW ROW_IN PA_B VDD VSS bench_driver
XDREP REP_IN PA_B_REP VDD VSS bench_driver

* column 0 and the read-line precharge
XPL BL0 PRE_B VBL VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPR BLB0 PRE_B VBLB VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPE BL0 VDD BLB0 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPRD RDL RDLB PRE_B VDD gavsa_pre
CBL0 BL0 VSS 8.96f
CBLB0 BLB0 VSS 8.96f

* row 4's cell, and the 15 idle cells' pass gates by the level behind them (checkerboard)
XC4 BL0 BLB0 WL VDD VSS gavsa_bitcell
XIL0 BL0 VSS VSS VSS sg13_lv_nmos w=2.1u l=0.13u as=0.714p ad=0.714p ps=8.96u pd=8.96u
XIL1 BL0 VSS VDD VSS sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=10.24u pd=10.24u
XIB0 BLB0 VSS VDD VSS sg13_lv_nmos w=2.1u l=0.13u as=0.714p ad=0.714p ps=8.96u pd=8.96u
XIB1 BLB0 VSS VSS VSS sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=10.24u pd=10.24u

* the other columns' bitlines and the write lines rest at VDD
XMUX BL0 BLB0 VDD VDD VDD VDD VDD VDD RDL RDLB VDD VDD
+ RSEL_B0 RSEL_OFF RSEL_OFF RSEL_OFF WSEL WSEL WSEL WSEL VDD VSS gavsa_colmux
CRDL RDL VSS 4.6f
CRDLB RDLB VSS 4.6f

XSA RDL RDLB SAT SAC ISO SAE VDD VSS gavsa_sa
XDO SAT SAC SAE Q VDD VSS gavsa_dout
CQ Q VSS 10f

* row 4: its driver, the row's 15 other pass-gate pairs as two devices, and the wire
XWL PA_B VSS VSS WL VDD VSS gavsa_wldrv
XRGQ VSS WL VSS VSS sg13_lv_nmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
XRGB VDD WL VDD VSS sg13_lv_nmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
CWL WL VSS 20f

* replica row into the chain, and the precharge gate's nor input
XWR PA_B_REP VSS VSS RWL VDD VSS gavsa_wldrv
XPGQ VSS RWL VSS VSS sg13_lv_nmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
XPGB VDD RWL VDD VSS sg13_lv_nmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
XLRP VSS RWL VDD VDD sg13_lv_pmos w=4.0u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLRN VSS RWL VSS VSS sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
CRWL RWL VSS 18.4f
XCH RWL TRIM0 TRIM1 TRIM2 ISO VDD VSS gavsa_dchain
XSNS ISO RDEN CLK SAE DONE VDD VSS gavsa_ctrl_sense

* the other three slices' isolation gates, tails and output-latch enables, and the wires
XISL VDD ISO VDD VDD sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XTAL VSS SAE VSS VSS sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
XDOL VSS SAE VSS VSS sg13_lv_nmos w=7.2u l=0.13u as=2.448p ad=2.448p ps=15.08u pd=15.08u
CISO ISO VSS 8f
CSAE SAE VSS 8f
XLDP VSS DONE VSS VDD sg13_lv_pmos w=28.8u l=0.13u as=9.792p ad=9.792p ps=58.28u pd=58.28u
XLDN VSS DONE VSS VSS sg13_lv_nmos w=6.4u l=0.13u as=2.176p ad=2.176p ps=13.48u pd=13.48u
CDONE DONE VSS 10.96f
.ends trim_column
