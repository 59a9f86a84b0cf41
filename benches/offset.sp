GAVSA offset bench: gavsa_sa behind its column, input split found by bisection
.include $ROOT/cells/gavsa_ctrl.sp
.include $ROOT/trim/codes.sp
.csparam vdd_c = {vdd}
.csparam trim_code_c = {trim_code}
.param dv = 0
.param t_pre = 0.1n t_col = 0.25n t_rep = 0.3n t_edge = 50p
* the latch has decided by then at the committed code: ss and sf are the slow ones
.param t_stop = {corner_index == 1 || corner_index == 3 ? 2.4n : 1.8n}
.csparam t_stop_c = {t_stop}
.csparam t_open_c = {t_col - 20p}

VDD vdd 0 {vdd}

* bitline split: BL from VBL and BLB from VBLB through their precharge devices, one of them at VDD
VBL vbl 0 {vdd - (abs(dv) - dv) / 2}
VBLB vblb 0 {vdd - (abs(dv) + dv) / 2}

* bench driver: two inverters, last stage N 1.0/0.13, P 2.0/0.13
.subckt bench_driver in out vdd vss
XP1 mid in vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP2 out mid vdd vdd sg13_lv_pmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN2 out mid vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bench_driver

* control pins
VPRE pre_in 0 PWL(0 0 {t_pre} 0 {t_pre + t_edge} {vdd})
VCLKB clkb_in 0 PWL(0 {vdd} {t_pre} {vdd} {t_pre + t_edge} 0)
VRD rd_in 0 {vdd}
VRSEL rsel_in 0 PWL(0 {vdd} {t_col} {vdd} {t_col + t_edge} 0)
VREP rep_in 0 PWL(0 {vdd} {t_rep} {vdd} {t_rep + t_edge} 0)
VT0 trim0_in 0 {vdd * trim_b0}
VT1 trim1_in 0 {vdd * trim_b1}
VT2 trim2_in 0 {vdd * trim_b2}
VOFF off_in 0 {vdd}
VWSEL wsel_in 0 0
XDPRE pre_in pre_b vdd 0 bench_driver
XDCLKB clkb_in gclkb vdd 0 bench_driver
XDRD rd_in rd vdd 0 bench_driver
XDRSEL rsel_in rsel_b0 vdd 0 bench_driver
XDREP rep_in rpb vdd 0 bench_driver
XDT0 trim0_in trim0 vdd 0 bench_driver
XDT1 trim1_in trim1 vdd 0 bench_driver
XDT2 trim2_in trim2 vdd 0 bench_driver
XDOFF off_in rsel_off vdd 0 bench_driver
XDWSEL wsel_in wsel vdd 0 bench_driver

* column 0 is read; the equaliser of its pair is held off and kept for its junctions
XPL bl0 pre_b vbl vdd sg13_lv_pmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XPR blb0 pre_b vblb vdd sg13_lv_pmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XPE bl0 vdd blb0 vdd sg13_lv_pmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XP1 bl1 blb1 pre_b vdd gavsa_pre
XP2 bl2 blb2 pre_b vdd gavsa_pre
XP3 bl3 blb3 pre_b vdd gavsa_pre
XPRD rdl rdlb pre_b vdd gavsa_pre
XPWD wdl wdlb pre_b vdd gavsa_pre

* column 0 holds 16 cells in a checkerboard, wordlines low; the other columns keep their wire and mux
XC0 bl0 blb0 0 vdd 0 gavsa_bitcell
XC1 bl0 blb0 0 vdd 0 gavsa_bitcell
XC2 bl0 blb0 0 vdd 0 gavsa_bitcell
XC3 bl0 blb0 0 vdd 0 gavsa_bitcell
XC4 bl0 blb0 0 vdd 0 gavsa_bitcell
XC5 bl0 blb0 0 vdd 0 gavsa_bitcell
XC6 bl0 blb0 0 vdd 0 gavsa_bitcell
XC7 bl0 blb0 0 vdd 0 gavsa_bitcell
XC8 bl0 blb0 0 vdd 0 gavsa_bitcell
XC9 bl0 blb0 0 vdd 0 gavsa_bitcell
XC10 bl0 blb0 0 vdd 0 gavsa_bitcell
XC11 bl0 blb0 0 vdd 0 gavsa_bitcell
XC12 bl0 blb0 0 vdd 0 gavsa_bitcell
XC13 bl0 blb0 0 vdd 0 gavsa_bitcell
XC14 bl0 blb0 0 vdd 0 gavsa_bitcell
XC15 bl0 blb0 0 vdd 0 gavsa_bitcell
* bitline wire, 16 cells of 2.8 um
CBL0 bl0 0 8.96f
CBLB0 blb0 0 8.96f
CBL1 bl1 0 8.96f
CBLB1 blb1 0 8.96f
CBL2 bl2 0 8.96f
CBLB2 blb2 0 8.96f
CBL3 bl3 0 8.96f
CBLB3 blb3 0 8.96f

XMUX bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 rdl rdlb wdl wdlb
+ rsel_b0 rsel_off rsel_off rsel_off wsel wsel wsel wsel vdd 0 gavsa_colmux
* read and write lines across the columns to the amplifier, 23 um
CRDL rdl 0 4.6f
CRDLB rdlb 0 4.6f
CWDL wdl 0 4.6f
CWDLB wdlb 0 4.6f

XSA rdl rdlb sat sac iso sae pre_b vdd 0 gavsa_sa
XDO sat sac sae q vdd 0 gavsa_dout
CQ q 0 10f

* replica predecode line into the chain and the replica row's driver
CWRP rpb 0 14.36f
XWR rpb 0 0 rwl rsel vdd 0 gavsa_wldrv k=0.5
XPGQ 0 rwl 0 0 sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XPGB vdd rwl vdd 0 sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
CRWL rwl 0 11.2f

* the control block's gates on the clock and rwl: GCLK, LOPEN and the precharge oai21's input
XGC gclkb gclk vdd 0 gavsa_ctrl_inv wn=1.5u wp=3.0u
CGC gclk 0 8f
XLO gclk rwl lopen vdd 0 gavsa_ctrl_nor2 wn=0.5u wp=2.0u
XLOB lopen lopenb vdd 0 gavsa_ctrl_inv wn=0.6u wp=1.2u
XLRWP 0 rwl 0 vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XLRWN 0 rwl 0 0 sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=4.08u pd=4.08u

* sense timing from the replica predecode line, and its load in the macro; rd stands for WELB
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
* wires of four slices and to their edge, from the extraction and the macro
CISO iso 0 25.6f
CSAE sae 0 26.3f
CRST rst_b 0 4f
* done into the 16 row drivers' nor3; the four rows on the addressed PB line have their p stacks
* at vdd
XLDA vdd done vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XLDP 0 done 0 vdd sg13_lv_pmos w=7.2u l=0.13u as=2.448p ad=2.448p ps=15.08u pd=15.08u
XLDN 0 done 0 0 sg13_lv_nmos w=9.6u l=0.13u as=3.264p ad=3.264p ps=19.88u pd=19.88u
CDONE done 0 10.96f
* ren into the replica predecoder's four enables, rst_b into the control's precharge,
* read-enable and latch-open gates
XLNP vdd ren vdd vdd sg13_lv_pmos w=3.2u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u
XLNN 0 ren 0 0 sg13_lv_nmos w=8.0u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
CREN ren 0 6f
XLRP vdd rst_b vdd vdd sg13_lv_pmos w=5.6u l=0.13u as=1.904p ad=1.904p ps=12.88u pd=12.88u
XLRN 0 rst_b 0 0 sg13_lv_nmos w=3.2u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u

* stored data and output latches
.ic v(xc0.q)=0 v(xc1.q)={vdd} v(xc2.q)=0 v(xc3.q)={vdd} v(xc4.q)=0 v(xc5.q)={vdd}
+ v(xc6.q)=0 v(xc7.q)={vdd} v(xc8.q)=0 v(xc9.q)={vdd} v(xc10.q)=0 v(xc11.q)={vdd}
+ v(xc12.q)=0 v(xc13.q)={vdd} v(xc14.q)=0 v(xc15.q)={vdd}
+ v(xdo.x)=0 v(xdo1.x)=0 v(xdo2.x)=0 v(xdo3.x)=0

.control
set num_threads=1
save v(sat) v(sac) v(iso) v(sae) v(bl0) v(blb0)
let vdd = vdd_c
let vhalf = vdd / 2
let lo = -0.16
let hi = 0.16
let mid = 0
let d = 0
let n = 0
let split = 0
let step = 0

* the decision is the latch's as SAE falls (its last sample above half), before the reset clears
* it, or at the end of a run that ends first

* bracket ends, with the start state from the first run. The read lines and the latch start at
* VDD and share charge with the bitlines, so the latch sees about a third of dv: each step prints
* the latch split at ISO too, and offset_post.py refers the trip to it.
alterparam dv = -0.16
reset
tran 10p $&t_stop_c
meas tran start_sat find v(sat) at=0
meas tran start_sac find v(sac) at=0
meas tran open_bl find v(bl0) at=$&t_open_c
meas tran open_blb find v(blb0) at=$&t_open_c
let open_split = open_bl - open_blb
echo "offset_start $&start_sat $&start_sac $&open_split"
meas tran lo_iso when v(iso)=$&vhalf rise=1
meas tran lo_sat find v(sat) at=$&lo_iso
meas tran lo_sac find v(sac) at=$&lo_iso
let n = maximum((v(sae) gt vhalf) * vector(length(v(sae))))
let d = v(sat)[n] - v(sac)[n]
let split = lo_sat - lo_sac
echo "offset_step $&step $&lo $&d $&split"
destroy all

let step = step + 1
alterparam dv = 0.16
reset
tran 10p $&t_stop_c
meas tran hi_iso when v(iso)=$&vhalf rise=1
meas tran hi_sat find v(sat) at=$&hi_iso
meas tran hi_sac find v(sac) at=$&hi_iso
let n = maximum((v(sae) gt vhalf) * vector(length(v(sae))))
let d = v(sat)[n] - v(sac)[n]
let split = hi_sat - hi_sac
echo "offset_step $&step $&hi $&d $&split"
destroy all

* bisection: the run keeps its mismatch draw across alterparam and reset
repeat 8
  let step = step + 1
  let mid = (lo + hi) / 2
  alterparam dv = $&mid
  reset
  tran 10p $&t_stop_c
  meas tran mid_iso when v(iso)=$&vhalf rise=1
  meas tran mid_sat find v(sat) at=$&mid_iso
  meas tran mid_sac find v(sac) at=$&mid_iso
  let n = maximum((v(sae) gt vhalf) * vector(length(v(sae))))
  let d = v(sat)[n] - v(sac)[n]
  let split = mid_sat - mid_sac
  echo "offset_step $&step $&mid $&d $&split"
  destroy all
  if d > 0
    let hi = mid
  else
    let lo = mid
  end
end
echo "trim_code = $&trim_code_c"
echo "vdd_v = $&vdd"
.endc
.end
