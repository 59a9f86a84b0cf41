GAVSA column-split bench: one slice read twice, a 0 in column 0 and a 1 in column 1 of row 4
.include $ROOT/cells/gavsa_ctrl.sp
.include $ROOT/trim/codes.sp
.csparam vdd_c = {vdd}
.csparam trim_code_c = {trim_code}
.param t_first = 0.2n t_second = 5.2n t_high = 2.5n t_edge = 50p t_stop = 7.7n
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

* access phases: high from t_first and from t_second, each for t_high
VCLK clk_in 0 PWL(0 0 {t_first} 0 {t_first + t_edge} {vdd} {t_first + t_high} {vdd} {t_first + t_high + t_edge} 0
+ {t_second} 0 {t_second + t_edge} {vdd} {t_second + t_high} {vdd} {t_second + t_high + t_edge} 0)
* precharge returns 0.1 ns after the clock falls, once the row has closed
VPRE pre_in 0 PWL(0 0 {t_first} 0 {t_first + t_edge} {vdd} {t_first + t_high + 0.1n} {vdd}
+ {t_first + t_high + 0.1n + t_edge} 0 {t_second} 0 {t_second + t_edge} {vdd})
VRS0 rsel0_in 0 PWL(0 {vdd} {t_first + 0.1n} {vdd} {t_first + 0.1n + t_edge} 0 {t_first + t_high} 0
+ {t_first + t_high + t_edge} {vdd})
VRS1 rsel1_in 0 PWL(0 {vdd} {t_second + 0.1n} {vdd} {t_second + 0.1n + t_edge} 0 {t_second + t_high} 0
+ {t_second + t_high + t_edge} {vdd})
* row enable: leaves 50 ps before the clock falls, so the row is shut before DONE clears
VROW row_in 0 PWL(0 {vdd} {t_first + 0.15n} {vdd} {t_first + 0.15n + t_edge} 0 {t_first + t_high - 50p} 0
+ {t_first + t_high} {vdd} {t_second + 0.15n} {vdd} {t_second + 0.15n + t_edge} 0 {t_second + t_high - 50p} 0
+ {t_second + t_high} {vdd})
VHIGH high_in 0 {vdd}
VLOW low_in 0 0
VT0 trim0_in 0 {vdd * trim_b0}
VT1 trim1_in 0 {vdd * trim_b1}
VT2 trim2_in 0 {vdd * trim_b2}
XDCLK clk_in clk vdd 0 bench_driver
XDRDEN clk_in rden vdd 0 bench_driver
XDPRE pre_in pre_b vdd 0 bench_driver
XDRS0 rsel0_in rsel_b0 vdd 0 bench_driver
XDRS1 rsel1_in rsel_b1 vdd 0 bench_driver
XDRSX high_in rsel_off vdd 0 bench_driver
XDWS low_in wsel vdd 0 bench_driver
XDWD low_in wden vdd 0 bench_driver
XDD low_in data vdd 0 bench_driver
XDWL low_in wl_idle vdd 0 bench_driver
XDPA row_in pa_b vdd 0 bench_driver
XDPR row_in pa_b_replica vdd 0 bench_driver
XDPB low_in pb_b vdd 0 bench_driver
XDT0 trim0_in trim0 vdd 0 bench_driver
XDT1 trim1_in trim1 vdd 0 bench_driver
XDT2 trim2_in trim2 vdd 0 bench_driver

* slice, row 4 addressed
XS wl_idle wl_idle wl_idle wl_idle wl4 wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle
+ wl_idle wl_idle wl_idle wl_idle pre_b rsel_b0 rsel_b1 rsel_off rsel_off wsel wsel wsel wsel
+ wden data iso sae q vdd 0 gavsa_slice
CQ q 0 10f

* four cells whose bitlines hold them at 0 and draw no read current, as on the replica row
.subckt bench_cells wl vdd vss
XC0 vss vdd wl vdd vss gavsa_bitcell
XC1 vss vdd wl vdd vss gavsa_bitcell
XC2 vss vdd wl vdd vss gavsa_bitcell
XC3 vss vdd wl vdd vss gavsa_bitcell
.ends bench_cells

* addressed row: its driver, the other slices' 12 cells and the wire
XWL pa_b pb_b done wl4 vdd 0 gavsa_wldrv
XRL0 wl4 vdd 0 bench_cells
XRL1 wl4 vdd 0 bench_cells
XRL2 wl4 vdd 0 bench_cells
CWL wl4 0 18.4f

* replica row into the chain, and the precharge gate's nor input on rwl
XWR pa_b_replica 0 0 rwl vdd 0 gavsa_wldrv
XRR0 rwl vdd 0 bench_cells
XRR1 rwl vdd 0 bench_cells
XRR2 rwl vdd 0 bench_cells
XRR3 rwl vdd 0 bench_cells
CRWL rwl 0 18.4f
XLRP 0 rwl vdd vdd sg13_lv_pmos w=4.0u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLRN 0 rwl 0 0 sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCH rwl trim0 trim1 trim2 iso vdd 0 gavsa_dchain
* sense timing and its load in the macro
XSNS iso rden clk sae done vdd 0 gavsa_ctrl_sense
CISO iso 0 8f
CSAE sae 0 8f
CDONE done 0 10.96f
XSA1 vdd vdd sat1 sac1 iso sae vdd 0 gavsa_sa
XSA2 vdd vdd sat2 sac2 iso sae vdd 0 gavsa_sa
XSA3 vdd vdd sat3 sac3 iso sae vdd 0 gavsa_sa
XDO1 sat1 sac1 sae q1 vdd 0 gavsa_dout
XDO2 sat2 sac2 sae q2 vdd 0 gavsa_dout
XDO3 sat3 sac3 sae q3 vdd 0 gavsa_dout
CQ1 q1 0 10f
CQ2 q2 0 10f
CQ3 q3 0 10f
* done into the other 15 row drivers' nor3, p 1.8 and n 0.4 each
XLDP 0 done 0 vdd sg13_lv_pmos w=27.0u l=0.13u as=9.18p ad=9.18p ps=54.68u pd=54.68u
XLDN 0 done 0 0 sg13_lv_nmos w=6.0u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u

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
+ v(xrr1.xc3.q)=0 v(xrr2.xc0.q)=0 v(xrr2.xc1.q)=0 v(xrr2.xc2.q)=0 v(xrr2.xc3.q)=0 v(xrr3.xc0.q)=0
+ v(xrr3.xc1.q)=0 v(xrr3.xc2.q)=0 v(xrr3.xc3.q)=0 v(xrl0.xc0.q)=0 v(xrl0.xc1.q)=0 v(xrl0.xc2.q)=0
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
