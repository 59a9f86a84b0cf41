GAVSA read bench: write 1111 to word 63 and 0000 to word 60 (row 15, the farthest row), then read 60, 63, 60
* The levels above the leaf cells are included here; signoff supplies the leaf cells and models.
.include $ROOT/cells/gavsa_rowdec.sp
.include $ROOT/cells/gavsa_slice.sp
.include $ROOT/cells/gavsa.sp
.include $ROOT/trim/codes.sp
.csparam vdd_c = {vdd}
.csparam trim_code = {trim_code}
.param per = 5n t0 = 2n th = 0.5n tr = 50p
.csparam per_c = {per}
.csparam t0_c = {t0}

VDD vdd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} {t0 - tr/2} {tr} {tr} {per/2 - tr} {per})
VCE ce 0 {vdd}
* cycles: 0 write 63 <- 1111, 1 write 60 <- 0000, 2 read 60, 3 read 63, 4 read 60
* each input takes its cycle-k value from th after edge k-1 to th after edge k
VA0 a0 0 PWL(0 {vdd} {t0+th} {vdd} {t0+th+tr} 0 {t0+2*per+th} 0 {t0+2*per+th+tr} {vdd} {t0+3*per+th} {vdd} {t0+3*per+th+tr} 0)
VA1 a1 0 PWL(0 {vdd} {t0+th} {vdd} {t0+th+tr} 0 {t0+2*per+th} 0 {t0+2*per+th+tr} {vdd} {t0+3*per+th} {vdd} {t0+3*per+th+tr} 0)
VA2 a2 0 {vdd}
VA3 a3 0 {vdd}
VA4 a4 0 {vdd}
VA5 a5 0 {vdd}
VWE we 0 PWL(0 {vdd} {t0+per+th} {vdd} {t0+per+th+tr} 0)
VD d 0 PWL(0 {vdd} {t0+th} {vdd} {t0+th+tr} 0)
VT0 trim0 0 {vdd * trim_b0}
VT1 trim1 0 {vdd * trim_b1}
VT2 trim2 0 {vdd * trim_b2}
XDUT clk ce we a0 a1 a2 a3 a4 a5 d d d d trim0 trim1 trim2 q0 q1 q2 q3 vdd 0 gavsa
CQ0 q0 0 10f
CQ1 q1 0 10f
CQ2 q2 0 10f
CQ3 q3 0 10f

* defined start (review R3 + O5): each written cell holds the opposite of what it is written, the
* rest of the array a checkerboard, and every output latch holds 1, the opposite of the first read's 0
.include $ROOT/benches/ic_read.sp

.tran 20p {t0 + 5*per}
.control
set num_threads=1
save v(clk) v(q0) v(q1) v(q2) v(q3) v(xdut.sae) v(xdut.wl15) v(xdut.rwl) i(vdd)
+ v(xdut.xs0.bl0) v(xdut.xs0.blb0) v(xdut.xs0.bl3) v(xdut.xs0.blb3) v(xdut.xs0.sat) v(xdut.xs0.sac)
+ v(xdut.xs1.bl0) v(xdut.xs1.blb0) v(xdut.xs1.bl3) v(xdut.xs1.blb3) v(xdut.xs1.sat) v(xdut.xs1.sac)
+ v(xdut.xs2.bl0) v(xdut.xs2.blb0) v(xdut.xs2.bl3) v(xdut.xs2.blb3) v(xdut.xs2.sat) v(xdut.xs2.sac)
+ v(xdut.xs3.bl0) v(xdut.xs3.blb0) v(xdut.xs3.bl3) v(xdut.xs3.blb3) v(xdut.xs3.sat) v(xdut.xs3.sac)
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata read_wave.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(xdut.sae) v(xdut.wl15) v(xdut.rwl) i(vdd)
+ v(xdut.xs0.bl0) v(xdut.xs0.blb0) v(xdut.xs0.bl3) v(xdut.xs0.blb3) v(xdut.xs0.sat) v(xdut.xs0.sac)
+ v(xdut.xs1.bl0) v(xdut.xs1.blb0) v(xdut.xs1.bl3) v(xdut.xs1.blb3) v(xdut.xs1.sat) v(xdut.xs1.sac)
+ v(xdut.xs2.bl0) v(xdut.xs2.blb0) v(xdut.xs2.bl3) v(xdut.xs2.blb3) v(xdut.xs2.sat) v(xdut.xs2.sac)
+ v(xdut.xs3.bl0) v(xdut.xs3.blb0) v(xdut.xs3.bl3) v(xdut.xs3.blb3) v(xdut.xs3.sat) v(xdut.xs3.sac)
echo "vdd_v = $&vdd_c"
echo "trim_code = $&trim_code"
.endc
.end
