* gavsa_dchain
.subckt gavsa_dchain START_B TRIM0 TRIM1 TRIM2 RDB RST_B OUT DONE VDD VSS
* trim decode, TBb = not TRIMb; RD = not RDB
* p 1.0, n 0.5: the long starving gates couple to X, so a weak decode lets TBb dip as X falls
XD0P TB0 TRIM0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD0N TB0 TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XD1P TB1 TRIM1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD1N TB1 TRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XD2P TB2 TRIM2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD2N TB2 TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRDP RD RDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRDN RD RDB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* start: START_B is the replica predecode line, falling three stages ahead of RWL
* p 1.0 over n 0.6 trips early on its fall; into XAP and XAN (~4 fF)
XI1P INS START_B VDD VDD sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI1N INS START_B VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* starved stage: the starving devices between X and S, the switch and read enable below S, so
* S is near X before the switch closes and X shares no charge with it
* p 0.8: recharges X and S within a 1.2 ns low phase at ss
XAP X INS VDD VDD sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
* n 2.0: stronger than all starving devices on together, so they alone set the current
XAN S INS XE VSS sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* the read enable keeps the chain, ISO and DONE still in writes
XEN XE RD VSS VSS sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* starving devices X to S: a base unit and groups of 1, 2 and 4 units, separate devices;
* 0.15/1.4 each, weak enough that they, not the gates, set the row's pulse
XSB X VDD S VSS sg13_lv_nmos w=0.15u l=1.4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS0 X TB0 S VSS sg13_lv_nmos w=0.15u l=1.4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS1 X TB1 S VSS sg13_lv_nmos w=0.15u l=1.4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS2 X TB1 S VSS sg13_lv_nmos w=0.15u l=1.4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS3 X TB2 S VSS sg13_lv_nmos w=0.15u l=1.4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS4 X TB2 S VSS sg13_lv_nmos w=0.15u l=1.4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS5 X TB2 S VSS sg13_lv_nmos w=0.15u l=1.4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS6 X TB2 S VSS sg13_lv_nmos w=0.15u l=1.4u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* DONE closes the rows: p 5.0 into the 16 row drivers' nor3 and wire (~40 fF); n 0.8, its fall
* ends before the next row's select rises with a 1.2 ns low phase
XDP DONE X VDD VDD sg13_lv_pmos w=5.0u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XDN DONE X VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* rise-only delay to ISO, so the latch catches up with the frozen split after the row's close
* first gate small, the only other load on X; its trip point is high, like DONE's
XYP Y X VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XYN Y X VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* two stages at l 0.3 um and least width: with Y they place ISO about three lags of the read
* path after the row's close
XL1P L1 Y VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XL1N L1 Y VSS VSS sg13_lv_nmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XL2P L2 L1 VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XL2N L2 L1 VSS VSS sg13_lv_nmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* nand3 of Y, its delayed copy and RST_B: ISO falls with Y or at the pulse's end; n 0.9 series,
* p 0.6, and 0.8 on RST_B, whose fall ends ISO at the pulse's end; into the ISO driver (~7 fF)
XIPA ISOB Y VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XIPB ISOB L2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XIPC ISOB RST_B VDD VDD sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XINA ISOB L2 in1 VSS sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
XINB in1 Y in2 VSS sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
XINC in2 RST_B VSS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u

* ISO driver: p 2.5 into 8 isolation gates, the sense gate and wire (~40 fF); n 3.0, its fall
* releases the latch for the next access
XBP OUT ISOB VDD VDD sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XBN OUT ISOB VSS VSS sg13_lv_nmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends gavsa_dchain
