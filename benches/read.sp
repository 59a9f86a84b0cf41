GAVSA read bench: words 0 (0000), 63 (1111) and 0 read at 250 MHz
.include $ROOT/cells/gavsa_rowdec.sp
.include $ROOT/cells/gavsa.sp
.include $ROOT/trim/codes.sp
.include $ROOT/benches/pindrv.sp
* code_sel >= 0 overrides the corner's code (the code-0 row)
.param code_sel = -1
.param code_used = {code_sel < 0 ? trim_code : code_sel}
.param rb0 = {code_used - 2 * floor(code_used / 2)}
.param rb1 = {floor(code_used / 2) - 2 * floor(code_used / 4)}
.param rb2 = {floor(code_used / 4)}
.csparam vdd_c = {vdd}
.csparam trim_used = {code_used}
.param per = 4n t0 = 2n th = 0.5n tr = 50p
* CLK high time, half the period unless a run sets it
.param thigh = {per/2}
.csparam per_c = {per}
.csparam t0_c = {t0}

VDD vdd 0 {vdd}
VDRV vdrv 0 {vdd}

* A moves from 63 to 0 before the first edge and th after each edge, so every read changes the row
VCLK s_clk 0 PULSE(0 {vdd} {t0 - tr/2} {tr} {tr} {thigh - tr} {per})
VCE s_ce 0 {vdd}
VA s_a 0 PWL(0 {vdd} {t0-1n} {vdd} {t0-1n+tr} 0 {t0+th} 0 {t0+th+tr} {vdd}
+ {t0+per+th} {vdd} {t0+per+th+tr} 0)
VWE s_we 0 0
VD s_d 0 0
VT0 s_trim0 0 {vdd * rb0}
VT1 s_trim1 0 {vdd * rb1}
VT2 s_trim2 0 {vdd * rb2}

* every pin through its own driver
XDCLK s_clk clk vdrv 0 bench_drv
XDCE s_ce ce vdrv 0 bench_drv
XDWE s_we we vdrv 0 bench_drv
XDA0 s_a a0 vdrv 0 bench_drv
XDA1 s_a a1 vdrv 0 bench_drv
XDA2 s_a a2 vdrv 0 bench_drv
XDA3 s_a a3 vdrv 0 bench_drv
XDA4 s_a a4 vdrv 0 bench_drv
XDA5 s_a a5 vdrv 0 bench_drv
XDD0 s_d d0 vdrv 0 bench_drv
XDD1 s_d d1 vdrv 0 bench_drv
XDD2 s_d d2 vdrv 0 bench_drv
XDD3 s_d d3 vdrv 0 bench_drv
XDT0 s_trim0 trim0 vdrv 0 bench_drv
XDT1 s_trim1 trim1 vdrv 0 bench_drv
XDT2 s_trim2 trim2 vdrv 0 bench_drv

XDUT clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 trim0 trim1 trim2 q0 q1 q2 q3 vdd 0 gavsa
CQ0 q0 0 10f
CQ1 q1 0 10f
CQ2 q2 0 10f
CQ3 q3 0 10f

* word 0 holds 0000 and word 63 1111, the rest a checkerboard; Q starts at 1
.include $ROOT/benches/ic_read.sp

.tran 20p {t0 + 3*per + 0.5n}
.control
set num_threads=1
save v(clk) v(q0) v(q1) v(q2) v(q3) v(xdut.sae) v(xdut.iso) v(xdut.wl0) v(xdut.wl15) i(vdd)
+ v(xdut.xs0.bl0) v(xdut.xs0.blb0) v(xdut.xs0.bl3) v(xdut.xs0.blb3) v(xdut.xs0.sat) v(xdut.xs0.sac) v(xdut.xs0.rdl) v(xdut.xs0.rdlb)
+ v(xdut.xs1.bl0) v(xdut.xs1.blb0) v(xdut.xs1.bl3) v(xdut.xs1.blb3) v(xdut.xs1.sat) v(xdut.xs1.sac) v(xdut.xs1.rdl) v(xdut.xs1.rdlb)
+ v(xdut.xs2.bl0) v(xdut.xs2.blb0) v(xdut.xs2.bl3) v(xdut.xs2.blb3) v(xdut.xs2.sat) v(xdut.xs2.sac) v(xdut.xs2.rdl) v(xdut.xs2.rdlb)
+ v(xdut.xs3.bl0) v(xdut.xs3.blb0) v(xdut.xs3.bl3) v(xdut.xs3.blb3) v(xdut.xs3.sat) v(xdut.xs3.sac) v(xdut.xs3.rdl) v(xdut.xs3.rdlb)
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata read_wave.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(xdut.sae) v(xdut.iso) v(xdut.wl0) v(xdut.wl15) i(vdd)
+ v(xdut.xs0.bl0) v(xdut.xs0.blb0) v(xdut.xs0.bl3) v(xdut.xs0.blb3) v(xdut.xs0.sat) v(xdut.xs0.sac) v(xdut.xs0.rdl) v(xdut.xs0.rdlb)
+ v(xdut.xs1.bl0) v(xdut.xs1.blb0) v(xdut.xs1.bl3) v(xdut.xs1.blb3) v(xdut.xs1.sat) v(xdut.xs1.sac) v(xdut.xs1.rdl) v(xdut.xs1.rdlb)
+ v(xdut.xs2.bl0) v(xdut.xs2.blb0) v(xdut.xs2.bl3) v(xdut.xs2.blb3) v(xdut.xs2.sat) v(xdut.xs2.sac) v(xdut.xs2.rdl) v(xdut.xs2.rdlb)
+ v(xdut.xs3.bl0) v(xdut.xs3.blb0) v(xdut.xs3.bl3) v(xdut.xs3.blb3) v(xdut.xs3.sat) v(xdut.xs3.sac) v(xdut.xs3.rdl) v(xdut.xs3.rdlb)
echo "vdd_v = $&vdd_c"
echo "trim_code = $&trim_used"
.endc
.end
