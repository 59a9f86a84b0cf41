* gavsa_colmux: 4:1 column mux of one slice. Reads go through PMOS pairs onto the read lines RDL/RDLB
* (RSEL_B low, reads only); writes come through NMOS pairs from the write lines WDL/WDLB (WSEL high,
* writes only). Separate lines keep a write from ever reaching the sense amplifier (review R4 + O2).
.subckt gavsa_colmux BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 RDL RDLB WDL WDLB
+ RSEL_B0 RSEL_B1 RSEL_B2 RSEL_B3 WSEL0 WSEL1 WSEL2 WSEL3 VDD VSS
* read pass PMOS 5.0/0.13: at 3.0 (with 3.0 isolation) the latch split lagged the bitline split by
* ~55 ps at tt; at 5.0 (and 5.0 isolation) by ~35 ps, so the latch sees >= 0.8 of the bitline split
* from ~200 ps after WL (review O4 + B3; trial decks on the read path at tt). A PMOS passes a level
* near VDD well
XR0 BL0  RSEL_B0 RDL  VDD sg13_lv_pmos w=5.0u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XRB0 BLB0 RSEL_B0 RDLB VDD sg13_lv_pmos w=5.0u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XR1 BL1  RSEL_B1 RDL  VDD sg13_lv_pmos w=5.0u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XRB1 BLB1 RSEL_B1 RDLB VDD sg13_lv_pmos w=5.0u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XR2 BL2  RSEL_B2 RDL  VDD sg13_lv_pmos w=5.0u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XRB2 BLB2 RSEL_B2 RDLB VDD sg13_lv_pmos w=5.0u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XR3 BL3  RSEL_B3 RDL  VDD sg13_lv_pmos w=5.0u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XRB3 BLB3 RSEL_B3 RDLB VDD sg13_lv_pmos w=5.0u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
* write pass NMOS 1.0/0.13: an NMOS passes the low level that a write needs; in series with the
* 2.0 um driver stack it pulls ~25 fF of bitline below 0.1 V before the wordline is half up
XW0 BL0  WSEL0 WDL  VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWB0 BLB0 WSEL0 WDLB VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XW1 BL1  WSEL1 WDL  VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWB1 BLB1 WSEL1 WDLB VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XW2 BL2  WSEL2 WDL  VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWB2 BLB2 WSEL2 WDLB VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XW3 BL3  WSEL3 WDL  VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWB3 BLB3 WSEL3 WDLB VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends gavsa_colmux
