GAVSA trim read: one slice read of row 15, column 3 closed by the chain, and the chain at every code
.include $ROOT/benches/chain_copy.sp
.include $ROOT/trim/codes.sp
.param code_read = {trim_code}
.param read_b0 = {code_read - 2 * floor(code_read / 2)}
.param read_b1 = {floor(code_read / 2) - 2 * floor(code_read / 4)}
.param read_b2 = {floor(code_read / 4)}
.param t_first = 0.1n t_edge = 50p t_stop = 1.5n
.csparam t_stop_c = {t_stop}
.csparam vdd_c = {vdd}
.csparam code_c = {code_read}
.csparam table_c = {trim_code}
.csparam stop_c = {0.9 * vdd}

VDD vdd 0 {vdd}

* one access from t_first; the clock stays high, so the sense pulse runs once
VCLKB clkb_in 0 PWL(0 {vdd} {t_first} {vdd} {t_first + t_edge} 0)
VRS3 rsel3_in 0 PWL(0 {vdd} {t_first + 0.1n} {vdd} {t_first + 0.1n + t_edge} 0)
VPRE pre_in 0 PWL(0 0 {t_first} 0 {t_first + t_edge} {vdd})
VHIGH high_in 0 {vdd}
VLOW low_in 0 0
VT0 trim0_in 0 {vdd * read_b0}
VT1 trim1_in 0 {vdd * read_b1}
VT2 trim2_in 0 {vdd * read_b2}
XDCLKB clkb_in gclkb vdd 0 bench_driver
XDRD high_in rd vdd 0 bench_driver
XDPRE pre_in pre_b vdd 0 bench_driver
XDRS3 rsel3_in rsel_b3 vdd 0 bench_driver
XDRSX high_in rsel_off vdd 0 bench_driver
XDWS low_in wsel vdd 0 bench_driver
XDWD low_in wden vdd 0 bench_driver
XDD low_in data vdd 0 bench_driver
XDWL low_in wl_idle vdd 0 bench_driver
XDPB low_in pb_b vdd 0 bench_driver
XDT0 trim0_in trim0 vdd 0 bench_driver
XDT1 trim1_in trim1 vdd 0 bench_driver
XDT2 trim2_in trim2 vdd 0 bench_driver

* slice, row 15 addressed, column 3 read: word 63, the read bench's worst
XS wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle
+ wl_idle wl_idle wl_idle wl15 pre_b rsel_off rsel_off rsel_off rsel_b3 wsel wsel wsel wsel
+ wden data iso sae pre_b q vdd 0 gavsa_slice
CQ q 0 10f

.subckt trim_cells wl vdd vss
XC0 vss vdd wl vdd vss gavsa_bitcell
XC1 vss vdd wl vdd vss gavsa_bitcell
XC2 vss vdd wl vdd vss gavsa_bitcell
XC3 vss vdd wl vdd vss gavsa_bitcell
.ends trim_cells

* row 15 and the replica row opened as in the row decoder: WLEN from GCLKB through row
* 15's predecoder, REN from the sense block through the replica's
XWLEN gclkb wlen vdd 0 gavsa_ctrl_inv wn=1.5u wp=4.5u
CWLEN wlen 0 6f
XPA vdd 0 vdd 0 wlen pa0b pa1b pa2b pa3b vdd 0 gavsa_predec
CWPA pa3b 0 8.96f
* the other three rows on pa3b
XLPP 0 pa3b 0 vdd sg13_lv_pmos w=3.6u l=0.13u as=1.224p ad=1.224p ps=7.88u pd=7.88u
XLPN 0 pa3b 0 0 sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* row 15's driver, closed by done; the other slices' 12 cells on the row and the wire
XWL pa3b pb_b done wl15 sel15 vdd 0 gavsa_wldrv
XRL0 wl15 vdd 0 trim_cells
XRL1 wl15 vdd 0 trim_cells
XRL2 wl15 vdd 0 trim_cells
CWL wl15 0 18.4f
* the replica's predecoder on REN, its line into the chain, and its driver
XPR vdd 0 vdd 0 ren rp0b rp1b rp2b rpb vdd 0 gavsa_predec
CWRP rpb 0 14.36f
CREN ren 0 6f
XWR rpb 0 0 rwl rsel vdd 0 gavsa_wldrv k=0.5
XRR0 rwl vdd 0 trim_cells
XRR1 rwl vdd 0 trim_cells
CRWL rwl 0 11.2f

* the control block's gates on the clock and rwl: GCLK, LOPEN and the precharge oai21's input
XGC gclkb gclk vdd 0 gavsa_ctrl_inv wn=1.5u wp=3.0u
CGC gclk 0 8f
XLO gclk rwl lopen vdd 0 gavsa_ctrl_nor2 wn=0.5u wp=2.0u
XLOB lopen lopenb vdd 0 gavsa_ctrl_inv wn=0.6u wp=1.2u
XLRWP 0 rwl 0 vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XLRWN 0 rwl 0 0 sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=4.08u pd=4.08u

* sense timing and its load in the macro; rd stands for WELB
XRDB rd rdb vdd 0 gavsa_ctrl_inv wn=0.5u wp=1.0u
XCH rpb trim0 trim1 trim2 rdb rst_b iso done vdd 0 gavsa_dchain
XSNS iso rd gclk gclkb lopen sae rst_b ren vdd 0 gavsa_ctrl_sense
CRDB rdb 0 4f
XSA1 vdd vdd sat1 sac1 iso sae pre_b vdd 0 gavsa_sa
XSA2 vdd vdd sat2 sac2 iso sae pre_b vdd 0 gavsa_sa
XSA3 vdd vdd sat3 sac3 iso sae pre_b vdd 0 gavsa_sa
XDO1 sat1 sac1 sae q1 vdd 0 gavsa_dout
XDO2 sat2 sac2 sae q2 vdd 0 gavsa_dout
XDO3 sat3 sac3 sae q3 vdd 0 gavsa_dout
CQ1 q1 0 10f
CQ2 q2 0 10f
CQ3 q3 0 10f
* wires of the other three slices and to the slices' edge, from the extraction and the macro
CISO iso 0 21.2f
CSAE sae 0 20.7f
CRST rst_b 0 4f
* done into the other 15 row drivers' nor3; the three rows beside row 15 on its PB line have
* their p stacks at vdd
XLDA vdd done vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
XLDP 0 done 0 vdd sg13_lv_pmos w=7.2u l=0.13u as=2.448p ad=2.448p ps=15.08u pd=15.08u
XLDN 0 done 0 0 sg13_lv_nmos w=9.0u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
CDONE done 0 10.96f
* rst_b into the control's precharge, read-enable and latch-open gates
XLRP vdd rst_b vdd vdd sg13_lv_pmos w=5.6u l=0.13u as=1.904p ad=1.904p ps=12.88u pd=12.88u
XLRN 0 rst_b 0 0 sg13_lv_nmos w=3.2u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u

* chain timing at every code and at the table's bits, from the same clock
VTC0 tc0 0 {vdd * trim_b0}
VTC1 tc1 0 {vdd * trim_b1}
VTC2 tc2 0 {vdd * trim_b2}
X0 clkb_in 0   0   0   in0 iso0 sae0 done0 vdd 0 chain_copy
X1 clkb_in vdd 0   0   in1 iso1 sae1 done1 vdd 0 chain_copy
X2 clkb_in 0   vdd 0   in2 iso2 sae2 done2 vdd 0 chain_copy
X3 clkb_in vdd vdd 0   in3 iso3 sae3 done3 vdd 0 chain_copy
X4 clkb_in 0   0   vdd in4 iso4 sae4 done4 vdd 0 chain_copy
X5 clkb_in vdd 0   vdd in5 iso5 sae5 done5 vdd 0 chain_copy
X6 clkb_in 0   vdd vdd in6 iso6 sae6 done6 vdd 0 chain_copy
X7 clkb_in vdd vdd vdd in7 iso7 sae7 done7 vdd 0 chain_copy
XTC clkb_in tc0 tc1 tc2 intc isotc saetc donetc vdd 0 chain_copy

* checkerboard with word 63's cell at 1, load cells at 0, output latch opposite to the read
.ic v(xs.xc0_0_q)=0 v(xs.xc0_1_q)={vdd} v(xs.xc0_2_q)=0 v(xs.xc0_3_q)={vdd} v(xs.xc1_0_q)={vdd}
+ v(xs.xc1_1_q)=0 v(xs.xc1_2_q)={vdd} v(xs.xc1_3_q)=0 v(xs.xc2_0_q)=0 v(xs.xc2_1_q)={vdd}
+ v(xs.xc2_2_q)=0 v(xs.xc2_3_q)={vdd} v(xs.xc3_0_q)={vdd} v(xs.xc3_1_q)=0 v(xs.xc3_2_q)={vdd}
+ v(xs.xc3_3_q)=0 v(xs.xc4_0_q)=0 v(xs.xc4_1_q)={vdd} v(xs.xc4_2_q)=0 v(xs.xc4_3_q)={vdd}
+ v(xs.xc5_0_q)={vdd} v(xs.xc5_1_q)=0 v(xs.xc5_2_q)={vdd} v(xs.xc5_3_q)=0 v(xs.xc6_0_q)=0
+ v(xs.xc6_1_q)={vdd} v(xs.xc6_2_q)=0 v(xs.xc6_3_q)={vdd} v(xs.xc7_0_q)={vdd} v(xs.xc7_1_q)=0
+ v(xs.xc7_2_q)={vdd} v(xs.xc7_3_q)=0 v(xs.xc8_0_q)=0 v(xs.xc8_1_q)={vdd} v(xs.xc8_2_q)=0
+ v(xs.xc8_3_q)={vdd} v(xs.xc9_0_q)={vdd} v(xs.xc9_1_q)=0 v(xs.xc9_2_q)={vdd} v(xs.xc9_3_q)=0
+ v(xs.xc10_0_q)=0 v(xs.xc10_1_q)={vdd} v(xs.xc10_2_q)=0 v(xs.xc10_3_q)={vdd} v(xs.xc11_0_q)={vdd}
+ v(xs.xc11_1_q)=0 v(xs.xc11_2_q)={vdd} v(xs.xc11_3_q)=0 v(xs.xc12_0_q)=0 v(xs.xc12_1_q)={vdd}
+ v(xs.xc12_2_q)=0 v(xs.xc12_3_q)={vdd} v(xs.xc13_0_q)={vdd} v(xs.xc13_1_q)=0 v(xs.xc13_2_q)={vdd}
+ v(xs.xc13_3_q)=0 v(xs.xc14_0_q)=0 v(xs.xc14_1_q)={vdd} v(xs.xc14_2_q)=0 v(xs.xc14_3_q)={vdd}
+ v(xs.xc15_0_q)={vdd} v(xs.xc15_1_q)=0 v(xs.xc15_2_q)={vdd} v(xs.xc15_3_q)={vdd} v(xrr0.xc0.q)=0
+ v(xrr0.xc1.q)=0 v(xrr0.xc2.q)=0 v(xrr0.xc3.q)=0 v(xrr1.xc0.q)=0 v(xrr1.xc1.q)=0 v(xrr1.xc2.q)=0
+ v(xrr1.xc3.q)=0 v(xrr2.xc0.q)=0 v(xrr2.xc1.q)=0 v(xrr2.xc2.q)=0 v(xrr2.xc3.q)=0 v(xrr3.xc0.q)=0
+ v(xrr3.xc1.q)=0 v(xrr3.xc2.q)=0 v(xrr3.xc3.q)=0 v(xrl0.xc0.q)=0 v(xrl0.xc1.q)=0 v(xrl0.xc2.q)=0
+ v(xrl0.xc3.q)=0 v(xrl1.xc0.q)=0 v(xrl1.xc1.q)=0 v(xrl1.xc2.q)=0 v(xrl1.xc3.q)=0 v(xrl2.xc0.q)=0
+ v(xrl2.xc1.q)=0 v(xrl2.xc2.q)=0 v(xrl2.xc3.q)=0 v(xs.xdo_x)=0 v(xdo1.x)={vdd} v(xdo2.x)={vdd}
+ v(xdo3.x)={vdd}

.control
set num_threads=1
* every node, for the operating point that the next read starts from
save all
* stop once code 7's copy has its SAE and the slice its data out; t_stop only caps the run
stop when v(sae7) > $&stop_c when v(q) > $&stop_c
tran 10p $&t_stop_c
set wr_singlescale
set wr_vecnames
wrdata trim_read.txt v(wl15) v(rwl) v(rpb) v(done) v(iso) v(sae) v(xs.sat) v(xs.sac) v(xs.bl3) v(xs.blb3)
+ v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7) v(intc)
+ v(iso0) v(iso1) v(iso2) v(iso3) v(iso4) v(iso5) v(iso6) v(iso7) v(isotc)
+ v(sae0) v(sae1) v(sae2) v(sae3) v(sae4) v(sae5) v(sae6) v(sae7) v(saetc)
+ v(done0) v(done1) v(done2) v(done3) v(done4) v(done5) v(done6) v(done7) v(donetc)
write trim_read.raw
echo "trim_read_vdd = $&vdd_c"
echo "trim_read_code = $&code_c"
echo "trim_read_table = $&table_c"
.endc
.end
