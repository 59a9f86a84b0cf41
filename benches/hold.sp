GAVSA hold bench: Q and the read lines held through a write and idle cycles; no stray wordline; supply with CE low
.include $ROOT/cells/gavsa_rowdec.sp
.include $ROOT/cells/gavsa.sp
.include $ROOT/trim/codes.sp
.include $ROOT/benches/pindrv.sp
.csparam vdd_c = {vdd}
.csparam trim_code = {trim_code}
* th: the hold limit of the pins table
.param per = 5n t0 = 2n th = 0.5n tr = 50p
* A and D move with CE low in cycles 9 and 10
.param tmove = {t0 + 9*per + th}

VDD vdd 0 {vdd}
VDRV vdrv 0 {vdd}
VCLK s_clk 0 PULSE(0 {vdd} {t0 - tr/2} {tr} {tr} {per/2 - tr} {per})
* CE: 1 1 1 0 0 1, then low from cycle 6 on
VCE s_ce 0 PWL(0 {vdd} {t0+2*per+th-tr/2} {vdd} {t0+2*per+th+tr/2} 0 {t0+4*per+th-tr/2} 0 {t0+4*per+th+tr/2} {vdd}
+ {t0+5*per+th-tr/2} {vdd} {t0+5*per+th+tr/2} 0)
* WE: 0 1 0 1 0 0, then 0. D: the same, then 1 in cycle 9
VWE s_we 0 PWL(0 0 {t0+th-tr/2} 0 {t0+th+tr/2} {vdd} {t0+per+th-tr/2} {vdd} {t0+per+th+tr/2} 0
+ {t0+2*per+th-tr/2} 0 {t0+2*per+th+tr/2} {vdd} {t0+3*per+th-tr/2} {vdd} {t0+3*per+th+tr/2} 0)
VD s_d 0 PWL(0 0 {t0+th-tr/2} 0 {t0+th+tr/2} {vdd} {t0+per+th-tr/2} {vdd} {t0+per+th+tr/2} 0
+ {t0+2*per+th-tr/2} 0 {t0+2*per+th+tr/2} {vdd} {t0+3*per+th-tr/2} {vdd} {t0+3*per+th+tr/2} 0
+ {tmove-tr/2} 0 {tmove+tr/2} {vdd} {tmove+per-tr/2} {vdd} {tmove+per+tr/2} 0)
* A = 21, 17, 21, 17, 21, 17: only A2 moves (A0 = 1, A1 = 0, A3 = 0, A4 = 1, A5 = 0).
* Then 17 until every bit flips in cycle 9 (46) and back in cycle 10.
VA2 s_a2 0 PWL(0 {vdd} {t0+th-tr/2} {vdd} {t0+th+tr/2} 0 {t0+per+th-tr/2} 0 {t0+per+th+tr/2} {vdd}
+ {t0+2*per+th-tr/2} {vdd} {t0+2*per+th+tr/2} 0 {t0+3*per+th-tr/2} 0 {t0+3*per+th+tr/2} {vdd}
+ {t0+4*per+th-tr/2} {vdd} {t0+4*per+th+tr/2} 0
+ {tmove-tr/2} 0 {tmove+tr/2} {vdd} {tmove+per-tr/2} {vdd} {tmove+per+tr/2} 0)
VA0 s_a0 0 PWL(0 {vdd} {tmove-tr/2} {vdd} {tmove+tr/2} 0 {tmove+per-tr/2} 0 {tmove+per+tr/2} {vdd})
VA1 s_a1 0 PWL(0 0 {tmove-tr/2} 0 {tmove+tr/2} {vdd} {tmove+per-tr/2} {vdd} {tmove+per+tr/2} 0)
VA3 s_a3 0 PWL(0 0 {tmove-tr/2} 0 {tmove+tr/2} {vdd} {tmove+per-tr/2} {vdd} {tmove+per+tr/2} 0)
VA4 s_a4 0 PWL(0 {vdd} {tmove-tr/2} {vdd} {tmove+tr/2} 0 {tmove+per-tr/2} 0 {tmove+per+tr/2} {vdd})
VA5 s_a5 0 PWL(0 0 {tmove-tr/2} 0 {tmove+tr/2} {vdd} {tmove+per-tr/2} {vdd} {tmove+per+tr/2} 0)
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
XDD0 s_d d0 vdrv 0 bench_drv
XDD1 s_d d1 vdrv 0 bench_drv
XDD2 s_d d2 vdrv 0 bench_drv
XDD3 s_d d3 vdrv 0 bench_drv
XDTRIM0 s_trim0 trim0 vdrv 0 bench_drv
XDTRIM1 s_trim1 trim1 vdrv 0 bench_drv
XDTRIM2 s_trim2 trim2 vdrv 0 bench_drv

XDUT clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 trim0 trim1 trim2 q0 q1 q2 q3 vdd 0 gavsa
CQ0 q0 0 10f
CQ1 q1 0 10f
CQ2 q2 0 10f
CQ3 q3 0 10f

* defined start (review R3 + O5): word 17 opposite to the 1111 written, the rest a checkerboard,
* Q = 1111, the opposite of the first read
.include $ROOT/benches/ic_hold.sp

* cycle 6 settles, 7 and 8 hold every input still for the standby current. The stop lies 0.3 ns
* past the edge after cycle 10, so that edge is not counted.
.tran 50p {t0 + 11*per + 0.3n}
.control
set num_threads=1
save v(clk) v(q0) v(q1) v(q2) v(q3) v(xdut.sae)
+ v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7)
+ v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
+ v(xdut.xs0.rdl) v(xdut.xs0.rdlb) v(xdut.xs1.rdl) v(xdut.xs1.rdlb)
+ v(xdut.xs2.rdl) v(xdut.xs2.rdlb) v(xdut.xs3.rdl) v(xdut.xs3.rdlb) i(vdd)
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata hold_wave.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(xdut.sae)
+ v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7)
+ v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
+ v(xdut.xs0.rdl) v(xdut.xs0.rdlb) v(xdut.xs1.rdl) v(xdut.xs1.rdlb)
+ v(xdut.xs2.rdl) v(xdut.xs2.rdlb) v(xdut.xs3.rdl) v(xdut.xs3.rdlb) i(vdd)
echo "vdd_v = $&vdd_c"
echo "trim_code = $&trim_code"
.endc
.end
