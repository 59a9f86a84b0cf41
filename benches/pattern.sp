GAVSA pattern bench: checkerboard to all 64 words, its inverse to row 2, all 64 words read back
.include $ROOT/cells/gavsa_rowdec.sp
.include $ROOT/cells/gavsa.sp
.include $ROOT/trim/codes.sp
.include $ROOT/benches/pindrv.sp
* tsu, th: the setup and hold limits of CE, WE, A and D stated in the README's pins table
.param per = {period_ns * 1n} t0 = 2n tsu = 0.3n th = 0.5n tr = 50p
.csparam vdd_c = {vdd}
.csparam trim_code = {trim_code}
.csparam per_ns = {per * 1e9}
.csparam tsu_ns = {tsu * 1e9}
.csparam th_ns = {th * 1e9}
.csparam t_stop = {t0 + ncycles * per + 0.5n}
.include $ROOT/benches/pattern_stim.sp

VDD vdd 0 {vdd}
VDRV vdrv 0 {vdd}
VCLK s_clk 0 PULSE(0 {vdd} {t0 - tr/2} {tr} {tr} {per/2 - tr} {per})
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
XDD2 s_d2 d2 vdrv 0 bench_drv
XDD3 s_d3 d3 vdrv 0 bench_drv
XDTRIM0 s_trim0 trim0 vdrv 0 bench_drv
XDTRIM1 s_trim1 trim1 vdrv 0 bench_drv
XDTRIM2 s_trim2 trim2 vdrv 0 bench_drv

XDUT clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 trim0 trim1 trim2 q0 q1 q2 q3 vdd 0 gavsa
* 10 fF on each output, the load of the access-time row
CQ0 q0 0 10f
CQ1 q1 0 10f
CQ2 q2 0 10f
CQ3 q3 0 10f

* defined start (review R3 + O5): every cell holds the inverse of the checkerboard written to it,
* and every output latch the inverse of the first word read
.include $ROOT/benches/ic_pattern.sp

* a pass/fail count of settled levels: trap, reltol 1e-3, klu and a 100 ps print step keep the run
* short, with the internal step still following every edge
.option method=trap reltol=1e-3 klu
.tran 100p {t0 + ncycles * per + 0.5n}
.control
set num_threads=1
save v(clk) v(q0) v(q1) v(q2) v(q3)
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata pattern_wave.txt v(clk) v(q0) v(q1) v(q2) v(q3)
echo "vdd_v = $&vdd_c"
echo "trim_code = $&trim_code"
echo "period_ns = $&per_ns"
echo "t_setup_ns = $&tsu_ns"
echo "t_hold_ns = $&th_ns"
.endc
.end
