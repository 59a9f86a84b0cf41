GAVSA write bench: flip all four bits of words 63 and 60 (row 15, the farthest row) both ways, then read word 63 back
* The levels above the leaf cells are included here; signoff supplies the leaf cells and models.
* Row "write" (GAVSA specification): cell flip after wordline rise in a write, at most 0.8 ns at
* 1.08 V at every corner; the row's `at` sets .param vdd = 1.08.
*
* cycles (5 ns, CLK starts low, first rising edge at t0):
*   0  write word 63 <- D = 0101 (D0 = 1): cells start 1010, so bits 0 and 2 flip 0->1, bits 1 and 3 1->0
*   1  write word 60 <- D = 1010 (D0 = 0): cells start 0101, so bits 0 and 2 flip 1->0, bits 1 and 3 0->1
*   2  read word 63: Q starts 1010 (.ic), the opposite of the 0101 that the read must return
* Every slice thus sees one 0->1 and one 1->0 flip of a row-15 cell: 8 flips, 4 of each direction.
* Each input takes its cycle-k value from th after edge k-1 to th after edge k.
*
* Figures (benches/write_post.py, from write_wave.txt):
*   t_flip_ns          worst of the 8 flips: WL15 50 % rise to the crossing of the cell's Q and QB
*   n_flips_measured   flips expected (8); n_flips_ok: flips that crossed while WL15 was high and
*                      ended within 10 % of VDD of the written rails before the next edge
*   n_start_ok         of 16: Q and QB of the 8 written cells within 10 % of VDD of their start rails
*                      just before the first edge (review R3 + O5)
*   n_row_ok           of 16: every cell of row 15 at its expected value after both writes (the
*                      half-selected columns 1 and 2 kept, word 63 kept through the write to word 60)
*   write_readback_ok  1 if Q3..Q0 = 0101 at the end of the read cycle; t_wl_sae_ps of that read (R5)
* A flip that is missing, or a start node off its rail, prints no t_flip_ns at all, only the counts:
* the row then has no figure and fails ("not measured"; signoff's faults check counts that as a catch,
* seen with the planted unwritable cell). We chose a missing figure over a large stand-in value
* because a stand-in would be a number for a flip that was never measured. A slow flip that does
* happen is timed and judged as it is. A wave file that cannot be read (a crashed run) makes the
* script exit non-zero: that is a voided run, never a pass.
.include $ROOT/cells/gavsa_rowdec.sp
.include $ROOT/cells/gavsa_slice.sp
.include $ROOT/cells/gavsa.sp
.include $ROOT/trim/codes.sp
.csparam vdd_c = {vdd}
.csparam trim_code = {trim_code}
.param per = 5n t0 = 2n th = 0.5n tr = 50p

VDD vdd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} {t0 - tr/2} {tr} {tr} {per/2 - tr} {per})
VCE ce 0 {vdd}
* A[1:0]: 3 (word 63) in cycles 0 and 2, 0 (word 60) in cycle 1; A[5:2] = 15 throughout
VA0 a0 0 PWL(0 {vdd} {t0+th} {vdd} {t0+th+tr} 0 {t0+per+th} 0 {t0+per+th+tr} {vdd})
VA1 a1 0 PWL(0 {vdd} {t0+th} {vdd} {t0+th+tr} 0 {t0+per+th} 0 {t0+per+th+tr} {vdd})
VA2 a2 0 {vdd}
VA3 a3 0 {vdd}
VA4 a4 0 {vdd}
VA5 a5 0 {vdd}
VWE we 0 PWL(0 {vdd} {t0+per+th} {vdd} {t0+per+th+tr} 0)
* D0 and D2: 1 in cycle 0, 0 in cycle 1; D1 and D3 the opposite (D is not used by the read)
VD0 d0 0 PWL(0 {vdd} {t0+th} {vdd} {t0+th+tr} 0)
VD1 d1 0 PWL(0 0 {t0+th} 0 {t0+th+tr} {vdd})
VT0 trim0 0 {vdd * trim_b0}
VT1 trim1 0 {vdd * trim_b1}
VT2 trim2 0 {vdd * trim_b2}
XDUT clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d0 d1 trim0 trim1 trim2 q0 q1 q2 q3 vdd 0 gavsa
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
save v(clk) v(xdut.wl15) v(xdut.sae) v(q0) v(q1) v(q2) v(q3)
+ v(xdut.xs0.xc15_0.q) v(xdut.xs0.xc15_0.qb) v(xdut.xs0.xc15_1.q) v(xdut.xs0.xc15_1.qb)
+ v(xdut.xs0.xc15_2.q) v(xdut.xs0.xc15_2.qb) v(xdut.xs0.xc15_3.q) v(xdut.xs0.xc15_3.qb)
+ v(xdut.xs1.xc15_0.q) v(xdut.xs1.xc15_0.qb) v(xdut.xs1.xc15_1.q) v(xdut.xs1.xc15_1.qb)
+ v(xdut.xs1.xc15_2.q) v(xdut.xs1.xc15_2.qb) v(xdut.xs1.xc15_3.q) v(xdut.xs1.xc15_3.qb)
+ v(xdut.xs2.xc15_0.q) v(xdut.xs2.xc15_0.qb) v(xdut.xs2.xc15_1.q) v(xdut.xs2.xc15_1.qb)
+ v(xdut.xs2.xc15_2.q) v(xdut.xs2.xc15_2.qb) v(xdut.xs2.xc15_3.q) v(xdut.xs2.xc15_3.qb)
+ v(xdut.xs3.xc15_0.q) v(xdut.xs3.xc15_0.qb) v(xdut.xs3.xc15_1.q) v(xdut.xs3.xc15_1.qb)
+ v(xdut.xs3.xc15_2.q) v(xdut.xs3.xc15_2.qb) v(xdut.xs3.xc15_3.q) v(xdut.xs3.xc15_3.qb)
+ v(xdut.xs0.bl0) v(xdut.xs0.blb0) v(xdut.xs0.bl3) v(xdut.xs0.blb3)
+ v(xdut.xs1.bl0) v(xdut.xs1.blb0) v(xdut.xs1.bl3) v(xdut.xs1.blb3)
+ v(xdut.xs2.bl0) v(xdut.xs2.blb0) v(xdut.xs2.bl3) v(xdut.xs2.blb3)
+ v(xdut.xs3.bl0) v(xdut.xs3.blb0) v(xdut.xs3.bl3) v(xdut.xs3.blb3)
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata write_wave.txt v(clk) v(xdut.wl15) v(xdut.sae) v(q0) v(q1) v(q2) v(q3)
+ v(xdut.xs0.xc15_0.q) v(xdut.xs0.xc15_0.qb) v(xdut.xs0.xc15_1.q) v(xdut.xs0.xc15_1.qb)
+ v(xdut.xs0.xc15_2.q) v(xdut.xs0.xc15_2.qb) v(xdut.xs0.xc15_3.q) v(xdut.xs0.xc15_3.qb)
+ v(xdut.xs1.xc15_0.q) v(xdut.xs1.xc15_0.qb) v(xdut.xs1.xc15_1.q) v(xdut.xs1.xc15_1.qb)
+ v(xdut.xs1.xc15_2.q) v(xdut.xs1.xc15_2.qb) v(xdut.xs1.xc15_3.q) v(xdut.xs1.xc15_3.qb)
+ v(xdut.xs2.xc15_0.q) v(xdut.xs2.xc15_0.qb) v(xdut.xs2.xc15_1.q) v(xdut.xs2.xc15_1.qb)
+ v(xdut.xs2.xc15_2.q) v(xdut.xs2.xc15_2.qb) v(xdut.xs2.xc15_3.q) v(xdut.xs2.xc15_3.qb)
+ v(xdut.xs3.xc15_0.q) v(xdut.xs3.xc15_0.qb) v(xdut.xs3.xc15_1.q) v(xdut.xs3.xc15_1.qb)
+ v(xdut.xs3.xc15_2.q) v(xdut.xs3.xc15_2.qb) v(xdut.xs3.xc15_3.q) v(xdut.xs3.xc15_3.qb)
+ v(xdut.xs0.bl0) v(xdut.xs0.blb0) v(xdut.xs0.bl3) v(xdut.xs0.blb3)
+ v(xdut.xs1.bl0) v(xdut.xs1.blb0) v(xdut.xs1.bl3) v(xdut.xs1.blb3)
+ v(xdut.xs2.bl0) v(xdut.xs2.blb0) v(xdut.xs2.bl3) v(xdut.xs2.blb3)
+ v(xdut.xs3.bl0) v(xdut.xs3.blb0) v(xdut.xs3.bl3) v(xdut.xs3.blb3)
echo "vdd_v = $&vdd_c"
echo "trim_code = $&trim_code"
.endc
.end
