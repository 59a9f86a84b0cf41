GAVSA column-split bench: one slice read twice, a 0 in column 0 and a 1 in column 1 of row 4
.include $ROOT/cells/gavsa_ctrl.sp
.include $ROOT/trim/codes.sp
.csparam vdd_c = {vdd}
.csparam trim_code_c = {trim_code}
.param t_first = 0.2n t_edge = 50p
* ss's access (2.46 ns) outlasts a 2.5 ns window: there a 3.5 ns window in a 7 ns cycle
.param t_high = {corner_index == 1 ? 3.5n : 2.5n}
.param t_second = {corner_index == 1 ? 7.2n : 5.2n}
.param t_stop = {corner_index == 1 ? 11.2n : 7.7n}
.csparam t_first_c = {t_first}
.csparam t_second_c = {t_second}
.csparam t_high_c = {t_high}
.csparam t_stop_c = {t_stop}

VDD vdd 0 {vdd}

* bench driver: two inverters, last stage N 1.0/0.13, P 2.0/0.13
.subckt bench_driver in out vdd vss
XP1 mid in vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP2 out mid vdd vdd sg13_lv_pmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN2 out mid vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bench_driver

* access phases, as the clock gate's GCLKB: low from t_first and from t_second, each for t_high
VCLKB clkb_in 0 PWL(0 {vdd} {t_first} {vdd} {t_first + t_edge} 0 {t_first + t_high} 0 {t_first + t_high + t_edge} {vdd}
+ {t_second} {vdd} {t_second + t_edge} 0 {t_second + t_high} 0 {t_second + t_high + t_edge} {vdd})
* precharge returns 0.1 ns after the clock falls, once the row has closed
VPRE pre_in 0 PWL(0 0 {t_first} 0 {t_first + t_edge} {vdd} {t_first + t_high + 0.1n} {vdd}
+ {t_first + t_high + 0.1n + t_edge} 0 {t_second} 0 {t_second + t_edge} {vdd})
VRS0 rsel0_in 0 PWL(0 {vdd} {t_first + 0.1n} {vdd} {t_first + 0.1n + t_edge} 0 {t_first + t_high} 0
+ {t_first + t_high + t_edge} {vdd})
VRS1 rsel1_in 0 PWL(0 {vdd} {t_second + 0.1n} {vdd} {t_second + 0.1n + t_edge} 0 {t_second + t_high} 0
+ {t_second + t_high + t_edge} {vdd})
VHIGH high_in 0 {vdd}
VLOW low_in 0 0
VT0 trim0_in 0 {vdd * trim_b0}
VT1 trim1_in 0 {vdd * trim_b1}
VT2 trim2_in 0 {vdd * trim_b2}
XDCLKB clkb_in gclkb vdd 0 bench_driver
XDRD high_in rd vdd 0 bench_driver
XDPRE pre_in pre_b vdd 0 bench_driver
XDRS0 rsel0_in rsel_b0 vdd 0 bench_driver
XDRS1 rsel1_in rsel_b1 vdd 0 bench_driver
XDRSX high_in rsel_off vdd 0 bench_driver
XDWS low_in wsel vdd 0 bench_driver
XDWD low_in wden vdd 0 bench_driver
XDD low_in data vdd 0 bench_driver
XDWL low_in wl_idle vdd 0 bench_driver
XDPB low_in pb_b vdd 0 bench_driver
XDT0 trim0_in trim0 vdd 0 bench_driver
XDT1 trim1_in trim1 vdd 0 bench_driver
XDT2 trim2_in trim2 vdd 0 bench_driver

* slice, row 4 addressed
XS wl_idle wl_idle wl_idle wl_idle wl4 wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle
+ wl_idle wl_idle wl_idle wl_idle pre_b rsel_b0 rsel_b1 rsel_off rsel_off wsel wsel wsel wsel
+ wden data iso sae pre_b q vdd 0 gavsa_slice
CQ q 0 10f

* four cells whose bitlines hold them at 0 and draw no read current, as on the replica row
.subckt bench_cells wl vdd vss
XC0 vss vdd wl vdd vss gavsa_bitcell
XC1 vss vdd wl vdd vss gavsa_bitcell
XC2 vss vdd wl vdd vss gavsa_bitcell
XC3 vss vdd wl vdd vss gavsa_bitcell
.ends bench_cells

* row 4 and the replica row opened as in the row decoder: WLEN from GCLKB through row
* 4's predecoder, REN from the sense block through the replica's
XWLEN gclkb wlen vdd 0 gavsa_ctrl_inv wn=1.5u wp=4.5u
CWLEN wlen 0 6f
XPA 0 vdd 0 vdd wlen pa0b pa1b pa2b pa3b vdd 0 gavsa_predec
CWPA pa0b 0 8.96f
* the other three rows on pa0b
XLPP 0 pa0b 0 vdd sg13_lv_pmos w=3.6u l=0.13u as=1.224p ad=1.224p ps=7.88u pd=7.88u
XLPN 0 pa0b 0 0 sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* row 4's driver, closed by done; the other slices' 12 cells on the row and the wire
XWL pa0b pb_b done wl4 sel4 vdd 0 gavsa_wldrv
XRL0 wl4 vdd 0 bench_cells
XRL1 wl4 vdd 0 bench_cells
XRL2 wl4 vdd 0 bench_cells
CWL wl4 0 18.4f
* the replica's predecoder on REN, its line into the chain, and its driver
XPR vdd 0 vdd 0 ren rp0b rp1b rp2b rpb vdd 0 gavsa_predec
CWRP rpb 0 14.36f
CREN ren 0 6f
XWR rpb 0 0 rwl rsel vdd 0 gavsa_wldrv k=0.5
XRR0 rwl vdd 0 bench_cells
XRR1 rwl vdd 0 bench_cells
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
* done into the other 15 row drivers' nor3; the three rows beside row 4 on its PB line have
* their p stacks at vdd
XLDA vdd done vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
XLDP 0 done 0 vdd sg13_lv_pmos w=7.2u l=0.13u as=2.448p ad=2.448p ps=15.08u pd=15.08u
XLDN 0 done 0 0 sg13_lv_nmos w=9.0u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
CDONE done 0 10.96f
* rst_b into the control's precharge, read-enable and latch-open gates
XLRP vdd rst_b vdd vdd sg13_lv_pmos w=5.6u l=0.13u as=1.904p ad=1.904p ps=12.88u pd=12.88u
XLRN 0 rst_b 0 0 sg13_lv_nmos w=3.2u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u

* checkerboard, load cells at 0, output latches opposite to the first read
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
+ v(xs.xc15_0_q)={vdd} v(xs.xc15_1_q)=0 v(xs.xc15_2_q)={vdd} v(xs.xc15_3_q)=0 v(xrr0.xc0.q)=0
+ v(xrr0.xc1.q)=0 v(xrr0.xc2.q)=0 v(xrr0.xc3.q)=0 v(xrr1.xc0.q)=0 v(xrr1.xc1.q)=0 v(xrr1.xc2.q)=0
+ v(xrr1.xc3.q)=0 v(xrl0.xc0.q)=0 v(xrl0.xc1.q)=0 v(xrl0.xc2.q)=0
+ v(xrl0.xc3.q)=0 v(xrl1.xc0.q)=0 v(xrl1.xc1.q)=0 v(xrl1.xc2.q)=0 v(xrl1.xc3.q)=0 v(xrl2.xc0.q)=0
+ v(xrl2.xc1.q)=0 v(xrl2.xc2.q)=0 v(xrl2.xc3.q)=0 v(xs.xdo_x)={vdd} v(xdo1.x)={vdd} v(xdo2.x)={vdd}
+ v(xdo3.x)={vdd}

.control
set num_threads=1
save v(wl4) v(iso) v(sae) v(q) v(xs.sat) v(xs.sac) v(xs.bl0) v(xs.blb0) v(xs.bl1) v(xs.blb1)
let vdd = vdd_c
let vhalf = vdd / 2
let rail = 0.1 * vdd
tran 5p $&t_stop_c

* start state before each access: latch and read bitlines high, Q opposite to the read
let before0 = t_first_c - 20p
let before1 = t_second_c - 20p
meas tran sat_start0 find v(xs.sat) at=$&before0
meas tran sac_start0 find v(xs.sac) at=$&before0
meas tran bl_start0 find v(xs.bl0) at=$&before0
meas tran blb_start0 find v(xs.blb0) at=$&before0
meas tran q_start0 find v(q) at=$&before0
meas tran sat_start1 find v(xs.sat) at=$&before1
meas tran sac_start1 find v(xs.sac) at=$&before1
meas tran bl_start1 find v(xs.bl1) at=$&before1
meas tran blb_start1 find v(xs.blb1) at=$&before1
meas tran q_start1 find v(q) at=$&before1
let start_ok = 0
if abs(sat_start0 - vdd) < rail & abs(sac_start0 - vdd) < rail & abs(bl_start0 - vdd) < rail & abs(blb_start0 - vdd) < rail & abs(q_start0 - vdd) < rail
  let start_ok = start_ok + 1
end
if abs(sat_start1 - vdd) < rail & abs(sac_start1 - vdd) < rail & abs(bl_start1 - vdd) < rail & abs(blb_start1 - vdd) < rail & abs(q_start1) < rail
  let start_ok = start_ok + 1
end

* edges of each access
meas tran wl_up0 when v(wl4)=$&vhalf rise=1
meas tran wl_up1 when v(wl4)=$&vhalf rise=2
meas tran iso_up0 when v(iso)=$&vhalf rise=1
meas tran iso_up1 when v(iso)=$&vhalf rise=2
meas tran sae_up0 when v(sae)=$&vhalf rise=1
meas tran sae_up1 when v(sae)=$&vhalf rise=2
meas tran sat_iso0 find v(xs.sat) at=$&iso_up0
meas tran sac_iso0 find v(xs.sac) at=$&iso_up0
meas tran sat_iso1 find v(xs.sat) at=$&iso_up1
meas tran sac_iso1 find v(xs.sac) at=$&iso_up1
meas tran bl_sae0 find v(xs.bl0) at=$&sae_up0
meas tran blb_sae0 find v(xs.blb0) at=$&sae_up0
meas tran bl_sae1 find v(xs.bl1) at=$&sae_up1
meas tran blb_sae1 find v(xs.blb1) at=$&sae_up1
let split_iso0 = sat_iso0 - sac_iso0
let split_iso1 = sat_iso1 - sac_iso1
let split_bl0 = bl_sae0 - blb_sae0
let split_bl1 = bl_sae1 - blb_sae1

* decisions: Q at the end of each access, 0 then 1
let end0 = t_first_c + t_high_c - 20p
let end1 = t_second_c + t_high_c - 20p
meas tran q_end0 find v(q) at=$&end0
meas tran q_end1 find v(q) at=$&end1
let reads_ok = 0
if q_end0 < rail
  let reads_ok = reads_ok + 1
end
if q_end1 > vdd - rail
  let reads_ok = reads_ok + 1
end

* splits carry the data's sign: a read of 0 is negative
let signs_ok = 0
if split_iso0 < 0 & split_bl0 < 0
  let signs_ok = signs_ok + 1
end
if split_iso1 > 0 & split_bl1 > 0
  let signs_ok = signs_ok + 1
end
let split_iso_mv = 1e3 * abs(split_iso0)
if abs(split_iso1) < abs(split_iso0)
  let split_iso_mv = 1e3 * abs(split_iso1)
end
let split_bl_mv = 1e3 * abs(split_bl0)
if abs(split_bl1) < abs(split_bl0)
  let split_bl_mv = 1e3 * abs(split_bl1)
end
let t_wl_iso_ps = 1e12 * (iso_up0 - wl_up0)
if iso_up1 - wl_up1 < iso_up0 - wl_up0
  let t_wl_iso_ps = 1e12 * (iso_up1 - wl_up1)
end
let t_wl_sae_ps = 1e12 * (sae_up0 - wl_up0)
if sae_up1 - wl_up1 < sae_up0 - wl_up0
  let t_wl_sae_ps = 1e12 * (sae_up1 - wl_up1)
end

echo "colsplit_start_ok = $&start_ok"
echo "colsplit_reads_ok = $&reads_ok"
echo "colsplit_signs_ok = $&signs_ok"
echo "trim_code = $&trim_code_c"
if start_ok = 2 & reads_ok = 2 & signs_ok = 2
  echo "split_iso_mv = $&split_iso_mv"
  echo "split_bl_mv = $&split_bl_mv"
  echo "t_wl_iso_ps = $&t_wl_iso_ps"
  echo "t_wl_sae_ps = $&t_wl_sae_ps"
else
  echo "split_iso_mv = nan"
  echo "split_bl_mv = nan"
  echo "t_wl_iso_ps = nan"
  echo "t_wl_sae_ps = nan"
end
echo "vdd_v = $&vdd"
.endc
.end
