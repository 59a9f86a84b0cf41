GAVSA write bench: flip all four bits of words 63 and 60 (row 15, the farthest row) both ways, then read word 63 back
.include $ROOT/cells/gavsa_rowdec.sp
.include $ROOT/cells/gavsa.sp
.include $ROOT/trim/codes.sp
.include $ROOT/benches/pindrv.sp
.csparam vdd_c = {vdd}
.csparam trim_code = {trim_code}
.param per = 5n t0 = 2n th = 0.5n tr = 50p
* CLK high time, half the period unless a run sets it
.param thigh = {per/2}

VDD vdd 0 {vdd}
VDRV vdrv 0 {vdd}
VCLK s_clk 0 PULSE(0 {vdd} {t0 - tr/2} {tr} {tr} {thigh - tr} {per})
VCE s_ce 0 {vdd}
* A[1:0]: 3 (word 63) in cycles 0 and 2, 0 (word 60) in cycle 1; A[5:2] = 15 throughout
VA0 s_a0 0 PWL(0 {vdd} {t0+th} {vdd} {t0+th+tr} 0 {t0+per+th} 0 {t0+per+th+tr} {vdd})
VA1 s_a1 0 PWL(0 {vdd} {t0+th} {vdd} {t0+th+tr} 0 {t0+per+th} 0 {t0+per+th+tr} {vdd})
VA2 s_a2 0 {vdd}
VA3 s_a3 0 {vdd}
VA4 s_a4 0 {vdd}
VA5 s_a5 0 {vdd}
VWE s_we 0 PWL(0 {vdd} {t0+per+th} {vdd} {t0+per+th+tr} 0)
* D0 and D2: 1 in cycle 0, 0 in cycle 1; D1 and D3 the opposite (D is not used by the read)
VD0 s_d0 0 PWL(0 {vdd} {t0+th} {vdd} {t0+th+tr} 0)
VD1 s_d1 0 PWL(0 0 {t0+th} 0 {t0+th+tr} {vdd})
VT0 s_trim0 0 {vdd * trim_b0}
VT1 s_trim1 0 {vdd * trim_b1}
VT2 s_trim2 0 {vdd * trim_b2}
* every pin through its own driver
XDCLK s_clk clk vdrv 0 bench_drv
XDCE s_ce ce vdrv 0 bench_drv
XDWE s_we we vdrv 0 bench_drv
XDA0 s_a0 a0 vdrv 0 bench_drv
XDA1 s_a1 a1 vdrv 0 bench_drv
XDA2 s_a2 a2 vdrv 0 bench_drv
XDA3 s_a3 a3 vdrv 0 bench_drv
XDA4 s_a4 a4 vdrv 0 bench_drv
XDA5 s_a5 a5 vdrv 0 bench_drv
XDD0 s_d0 d0 vdrv 0 bench_drv
XDD1 s_d1 d1 vdrv 0 bench_drv
XDD2 s_d0 d2 vdrv 0 bench_drv
XDD3 s_d1 d3 vdrv 0 bench_drv
XDTRIM0 s_trim0 trim0 vdrv 0 bench_drv
XDTRIM1 s_trim1 trim1 vdrv 0 bench_drv
XDTRIM2 s_trim2 trim2 vdrv 0 bench_drv

XDUT clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 trim0 trim1 trim2 q0 q1 q2 q3 vdd 0 gavsa
CQ0 q0 0 10f
CQ1 q1 0 10f
CQ2 q2 0 10f
CQ3 q3 0 10f

* defined start (review R3 + O5): each written cell holds the opposite of what it is written, the
* rest of the array a checkerboard, each output latch the opposite of the read-back, the replica row Q = 0
.include $ROOT/benches/ic_write.sp

.tran 20p {t0 + 3*per}
.control
set num_threads=1
save v(clk) i(vdd) v(xdut.wl15) v(xdut.sae) v(q0) v(q1) v(q2) v(q3)
+ v(xdut.xs0.xc15_0_q) v(xdut.xs0.xc15_0_qb) v(xdut.xs0.xc15_1_q) v(xdut.xs0.xc15_1_qb)
+ v(xdut.xs0.xc15_2_q) v(xdut.xs0.xc15_2_qb) v(xdut.xs0.xc15_3_q) v(xdut.xs0.xc15_3_qb)
+ v(xdut.xs1.xc15_0_q) v(xdut.xs1.xc15_0_qb) v(xdut.xs1.xc15_1_q) v(xdut.xs1.xc15_1_qb)
+ v(xdut.xs1.xc15_2_q) v(xdut.xs1.xc15_2_qb) v(xdut.xs1.xc15_3_q) v(xdut.xs1.xc15_3_qb)
+ v(xdut.xs2.xc15_0_q) v(xdut.xs2.xc15_0_qb) v(xdut.xs2.xc15_1_q) v(xdut.xs2.xc15_1_qb)
+ v(xdut.xs2.xc15_2_q) v(xdut.xs2.xc15_2_qb) v(xdut.xs2.xc15_3_q) v(xdut.xs2.xc15_3_qb)
+ v(xdut.xs3.xc15_0_q) v(xdut.xs3.xc15_0_qb) v(xdut.xs3.xc15_1_q) v(xdut.xs3.xc15_1_qb)
+ v(xdut.xs3.xc15_2_q) v(xdut.xs3.xc15_2_qb) v(xdut.xs3.xc15_3_q) v(xdut.xs3.xc15_3_qb)
+ v(xdut.xs0.bl0) v(xdut.xs0.blb0) v(xdut.xs0.bl3) v(xdut.xs0.blb3)
+ v(xdut.xs1.bl0) v(xdut.xs1.blb0) v(xdut.xs1.bl3) v(xdut.xs1.blb3)
+ v(xdut.xs2.bl0) v(xdut.xs2.blb0) v(xdut.xs2.bl3) v(xdut.xs2.blb3)
+ v(xdut.xs3.bl0) v(xdut.xs3.blb0) v(xdut.xs3.bl3) v(xdut.xs3.blb3)
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata write_wave.txt v(clk) i(vdd) v(xdut.wl15) v(xdut.sae) v(q0) v(q1) v(q2) v(q3)
+ v(xdut.xs0.xc15_0_q) v(xdut.xs0.xc15_0_qb) v(xdut.xs0.xc15_1_q) v(xdut.xs0.xc15_1_qb)
+ v(xdut.xs0.xc15_2_q) v(xdut.xs0.xc15_2_qb) v(xdut.xs0.xc15_3_q) v(xdut.xs0.xc15_3_qb)
+ v(xdut.xs1.xc15_0_q) v(xdut.xs1.xc15_0_qb) v(xdut.xs1.xc15_1_q) v(xdut.xs1.xc15_1_qb)
+ v(xdut.xs1.xc15_2_q) v(xdut.xs1.xc15_2_qb) v(xdut.xs1.xc15_3_q) v(xdut.xs1.xc15_3_qb)
+ v(xdut.xs2.xc15_0_q) v(xdut.xs2.xc15_0_qb) v(xdut.xs2.xc15_1_q) v(xdut.xs2.xc15_1_qb)
+ v(xdut.xs2.xc15_2_q) v(xdut.xs2.xc15_2_qb) v(xdut.xs2.xc15_3_q) v(xdut.xs2.xc15_3_qb)
+ v(xdut.xs3.xc15_0_q) v(xdut.xs3.xc15_0_qb) v(xdut.xs3.xc15_1_q) v(xdut.xs3.xc15_1_qb)
+ v(xdut.xs3.xc15_2_q) v(xdut.xs3.xc15_2_qb) v(xdut.xs3.xc15_3_q) v(xdut.xs3.xc15_3_qb)
+ v(xdut.xs0.bl0) v(xdut.xs0.blb0) v(xdut.xs0.bl3) v(xdut.xs0.blb3)
+ v(xdut.xs1.bl0) v(xdut.xs1.blb0) v(xdut.xs1.bl3) v(xdut.xs1.blb3)
+ v(xdut.xs2.bl0) v(xdut.xs2.blb0) v(xdut.xs2.bl3) v(xdut.xs2.blb3)
+ v(xdut.xs3.bl0) v(xdut.xs3.blb0) v(xdut.xs3.bl3) v(xdut.xs3.blb3)
echo "vdd_v = $&vdd_c"
echo "trim_code = $&trim_code"
.endc
.end
