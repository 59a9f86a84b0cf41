* gavsa_dchain
.subckt gavsa_dchain IN TRIM0 TRIM1 TRIM2 RDB OUT DONE VDD VSS
* trim decode, TBb = not TRIMb; RD = not RDB
XD0P TB0 TRIM0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD0N TB0 TRIM0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD1P TB1 TRIM1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD1N TB1 TRIM1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD2P TB2 TRIM2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD2N TB2 TRIM2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRDP RD RDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRDN RD RDB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* starved stage
* p 1.2: recharges X fast enough for the reset at ss
XAP X IN VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* n 3.0: stronger than all starving devices on together, so they alone set the current.
* the read enable below it keeps the chain, ISO and DONE still in writes
XAN X IN XE VSS sg13_lv_nmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XEN XE RD S VSS sg13_lv_nmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* starving devices on S: a base of one unit and groups of 1, 2 and 4 units, separate devices
* unit 0.4/0.26: eight on leave the stage near its unstarved delay, the base alone about eight times slower
XSB S VDD VSS VSS sg13_lv_nmos w=0.4u l=0.26u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XS0 S TB0 VSS VSS sg13_lv_nmos w=0.4u l=0.26u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XS1 S TB1 VSS VSS sg13_lv_nmos w=0.4u l=0.26u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XS2 S TB1 VSS VSS sg13_lv_nmos w=0.4u l=0.26u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XS3 S TB2 VSS VSS sg13_lv_nmos w=0.4u l=0.26u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XS4 S TB2 VSS VSS sg13_lv_nmos w=0.4u l=0.26u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XS5 S TB2 VSS VSS sg13_lv_nmos w=0.4u l=0.26u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XS6 S TB2 VSS VSS sg13_lv_nmos w=0.4u l=0.26u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* ISO driver: p 6.0 into 8 isolation gates, the sense gates and wire (~35 fF); n 0.5, its fall is
* the reset, and a small n draws little current while X falls slowly
XBP OUT X VDD VDD sg13_lv_pmos w=6.0u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XBN OUT X VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* DONE beside it: p 6.0 into the 16 row drivers' nor3 and wire (~40 fF); n 0.6, its fall has
* the low phase
XDP DONE X VDD VDD sg13_lv_pmos w=6.0u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XDN DONE X VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends gavsa_dchain
