GAVSA hold bench: Q and the read lines held through a write and idle cycles; no stray wordline
* Review R4 + O2 and O1 (GAVSA design review). Column 1 of every slice, rows 4 and 5:
*   cycle 0  read word 21 (row 5) = 0000; Q starts 1111 (.ic), so Q falls to 0000
*   1  write word 17 (row 4, the same column) <- 1111; the cells start 0000, so the write flips them
*   2  read word 21 again: still 0000 (no stray write onto row 5), Q stays 0000
*   3  CE low, with WE, A and D set as for another write of 1111 to word 17: nothing may happen
*   4  CE low, inputs as for a read of word 21
*   5  read word 17 = 1111: the write of cycle 1 took place (Q rises)
* Each input holds its cycle-k value from th after edge k-1 to th after edge k, so A, WE and D move
* right after the hold limit of the pins table (README, Pins), the case of review O1.
* Figures (benches/hold_post.py, from hold_wave.txt):
*   q_hold_pct      largest |Q - 0| of any bit from edge 1 to edge 5, % of VDD (Q held at the 0 read)
*   rdl_hold_pct    largest dip of any read line (RDL, RDLB of the four slices) below VDD in the
*                   write and the two CE-low cycles, % of VDD: the read path stays shut (RSEL_B only
*                   in reads)
*   wl_unaddr_pct   largest unaddressed wordline in any cycle, % of VDD (review O1)
*   reads_correct   of 12 (three reads of four bits), n_start_ok, trim_code and t_wl_sae_ps (R5)
.include $ROOT/cells/gavsa_rowdec.sp
.include $ROOT/cells/gavsa_slice.sp
.include $ROOT/cells/gavsa.sp
.include $ROOT/trim/codes.sp
.csparam vdd_c = {vdd}
.csparam trim_code = {trim_code}
* th: the hold limit of the pins table
.param per = 5n t0 = 2n th = 0.5n tr = 50p

VDD vdd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} {t0 - tr/2} {tr} {tr} {per/2 - tr} {per})
* CE: 1 1 1 0 0 1
VCE ce 0 PWL(0 {vdd} {t0+2*per+th-tr/2} {vdd} {t0+2*per+th+tr/2} 0 {t0+4*per+th-tr/2} 0 {t0+4*per+th+tr/2} {vdd})
* WE and D: 0 1 0 1 0 0
VWE we 0 PWL(0 0 {t0+th-tr/2} 0 {t0+th+tr/2} {vdd} {t0+per+th-tr/2} {vdd} {t0+per+th+tr/2} 0
+ {t0+2*per+th-tr/2} 0 {t0+2*per+th+tr/2} {vdd} {t0+3*per+th-tr/2} {vdd} {t0+3*per+th+tr/2} 0)
VD d 0 PWL(0 0 {t0+th-tr/2} 0 {t0+th+tr/2} {vdd} {t0+per+th-tr/2} {vdd} {t0+per+th+tr/2} 0
+ {t0+2*per+th-tr/2} 0 {t0+2*per+th+tr/2} {vdd} {t0+3*per+th-tr/2} {vdd} {t0+3*per+th+tr/2} 0)
* A = 21, 17, 21, 17, 21, 17: only A2 moves (A0 = 1, A1 = 0, A3 = 0, A4 = 1, A5 = 0)
VA2 a2 0 PWL(0 {vdd} {t0+th-tr/2} {vdd} {t0+th+tr/2} 0 {t0+per+th-tr/2} 0 {t0+per+th+tr/2} {vdd}
+ {t0+2*per+th-tr/2} {vdd} {t0+2*per+th+tr/2} 0 {t0+3*per+th-tr/2} 0 {t0+3*per+th+tr/2} {vdd}
+ {t0+4*per+th-tr/2} {vdd} {t0+4*per+th+tr/2} 0)
VA0 a0 0 {vdd}
VA1 a1 0 0
VA3 a3 0 0
VA4 a4 0 {vdd}
VA5 a5 0 0
VT0 trim0 0 {vdd * trim_b0}
VT1 trim1 0 {vdd * trim_b1}
VT2 trim2 0 {vdd * trim_b2}
XDUT clk ce we a0 a1 a2 a3 a4 a5 d d d d trim0 trim1 trim2 q0 q1 q2 q3 vdd 0 gavsa
CQ0 q0 0 10f
CQ1 q1 0 10f
CQ2 q2 0 10f
CQ3 q3 0 10f

* defined start (review R3 + O5): word 17 opposite to the 1111 written, the rest a checkerboard,
* Q = 1111, the opposite of the first read
.include $ROOT/benches/ic_hold.sp

.tran 20p {t0 + 6*per}
.control
set num_threads=1
save v(clk) v(q0) v(q1) v(q2) v(q3) v(xdut.sae)
+ v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7)
+ v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
+ v(xdut.xs0.rdl) v(xdut.xs0.rdlb) v(xdut.xs1.rdl) v(xdut.xs1.rdlb)
+ v(xdut.xs2.rdl) v(xdut.xs2.rdlb) v(xdut.xs3.rdl) v(xdut.xs3.rdlb)
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata hold_wave.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(xdut.sae)
+ v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7)
+ v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
+ v(xdut.xs0.rdl) v(xdut.xs0.rdlb) v(xdut.xs1.rdl) v(xdut.xs1.rdlb)
+ v(xdut.xs2.rdl) v(xdut.xs2.rdlb) v(xdut.xs3.rdl) v(xdut.xs3.rdlb)
echo "vdd_v = $&vdd_c"
echo "trim_code = $&trim_code"
.endc
.end
