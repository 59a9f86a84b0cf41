* column 0 of the slice behind its amplifier, for the trim command's mismatch samples
.subckt trim_column VDD VSS PRE_IN CLKB_IN RD_IN RSEL_IN ROW_IN REP_IN TRIM0 TRIM1 TRIM2
+ RSEL_OFF WSEL dv=0
* the precharge sources split the bitlines by dv, one of them at VDD
VBL VBL VSS {vdd - (abs(dv) - dv) / 2}
VBLB VBLB VSS {vdd - (abs(dv) + dv) / 2}

* bench drivers of the moving pins
XDPRE PRE_IN PRE_B VDD VSS bench_driver
XDCLKB CLKB_IN GCLKB VDD VSS bench_driver
XDRD RD_IN RD VDD VSS bench_driver
XDRSEL RSEL_IN RSEL_B0 VDD VSS bench_driver
XDROW ROW_IN PA_B VDD VSS bench_driver
XDREP REP_IN PA_B_REP VDD VSS bench_driver

* column 0 and the read-line precharge
XPL BL0 PRE_B VBL VDD sg13_lv_pmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XPR BLB0 PRE_B VBLB VDD sg13_lv_pmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XPE BL0 VDD BLB0 VDD sg13_lv_pmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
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

XSA RDL RDLB SAT SAC ISO SAE PRE_B VDD VSS gavsa_sa
XDO SAT SAC SAE Q VDD VSS gavsa_dout
CQ Q VSS 10f

* row 4: its driver, closed by DONE, the row's 15 other pass-gate pairs as two devices, and the wire
XWL PA_B VSS DONE WL SEL VDD VSS gavsa_wldrv
XRGQ VSS WL VSS VSS sg13_lv_nmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
XRGB VDD WL VDD VSS sg13_lv_nmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
CWL WL VSS 20f

* replica predecode line into the chain and the replica row's driver
CWRP PA_B_REP VSS 14.36f
XWR PA_B_REP VSS VSS RWL RSEL VDD VSS gavsa_wldrv k=0.5
XPGQ VSS RWL VSS VSS sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XPGB VDD RWL VDD VSS sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
CRWL RWL VSS 11.2f

* the control block's gates on the clock and RWL: GCLK, LOPEN and the precharge oai21's input
XGC GCLKB GCLK VDD VSS gavsa_ctrl_inv wn=1.5u wp=3.0u
CGC GCLK VSS 8f
XLO GCLK RWL LOPEN VDD VSS gavsa_ctrl_nor2 wn=0.5u wp=2.0u
XLOB LOPEN LOPENB VDD VSS gavsa_ctrl_inv wn=0.6u wp=1.2u
XLRWP VSS RWL VSS VDD sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XLRWN VSS RWL VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=4.08u pd=4.08u

* sense timing; RD stands for WELB
XRDB RD RDB VDD VSS gavsa_ctrl_inv wn=0.5u wp=1.0u
XCH PA_B_REP TRIM0 TRIM1 TRIM2 RDB RST_B ISO DONE VDD VSS gavsa_dchain
XSNS ISO RD GCLK GCLKB LOPEN SAE RST_B REN VDD VSS gavsa_ctrl_sense
CRDB RDB VSS 4f

* the other three slices' isolation gates, tails, output-latch enables and reset gates, and the
* wires of four slices, from the extraction, and to their edge
XISL VDD ISO VDD VDD sg13_lv_pmos w=9.6u l=0.13u as=3.264p ad=3.264p ps=19.88u pd=19.88u
XTAL VSS SAE VSS VSS sg13_lv_nmos w=3.6u l=0.13u as=1.224p ad=1.224p ps=7.88u pd=7.88u
XDOL VSS SAE VSS VSS sg13_lv_nmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
* and the control's precharge, read-enable and latch-open gates on RST_B
XRSL VDD RST_B VDD VDD sg13_lv_pmos w=5.6u l=0.13u as=1.904p ad=1.904p ps=11.88u pd=11.88u
XRSN VSS RST_B VSS VSS sg13_lv_nmos w=3.2u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u
CISO ISO VSS 25.6f
CSAE SAE VSS 26.3f
CRST RST_B VSS 4f

* DONE into the other 15 row drivers' nor3; the three rows beside row 4 on its PB line have
* their p stacks at VDD
XLDA VDD DONE VDD VDD sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
XLDP VSS DONE VSS VDD sg13_lv_pmos w=7.2u l=0.13u as=2.448p ad=2.448p ps=15.08u pd=15.08u
XLDN VSS DONE VSS VSS sg13_lv_nmos w=9.0u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
CDONE DONE VSS 10.96f

* REN into the replica predecoder's four enables
XLNP VDD REN VDD VDD sg13_lv_pmos w=3.2u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u
XLNN VSS REN VSS VSS sg13_lv_nmos w=8.0u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
CREN REN VSS 6f
.ends trim_column
