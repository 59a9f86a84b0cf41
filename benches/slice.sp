GAVSA slice bench: write 1 then 0 into row 0 of column 0 and read each back through the drawn slice
.include $ROOT/benches/pindrv.sp
.csparam vdd_c = {vdd}
.param per = 5n t0 = 1n tr = 50p
.param c0 = {t0} c1 = {t0 + per} c2 = {t0 + 2*per} c3 = {t0 + 3*per}
.csparam t_q1 = {t0 + per + 4.5n}
.csparam t_q3 = {t0 + 3*per + 4.5n}

VDD vdd 0 {vdd}
VDRV vdrv 0 {vdd}

* cycles 0 and 2 write, 1 and 3 read; precharge is off from 0.1 to 3.0 ns of each cycle
VPRE s_pre 0 PWL(0 0
+ {c0+0.1n} 0 {c0+0.1n+tr} {vdd} {c0+3n} {vdd} {c0+3n+tr} 0
+ {c1+0.1n} 0 {c1+0.1n+tr} {vdd} {c1+3n} {vdd} {c1+3n+tr} 0
+ {c2+0.1n} 0 {c2+0.1n+tr} {vdd} {c2+3n} {vdd} {c2+3n+tr} 0
+ {c3+0.1n} 0 {c3+0.1n+tr} {vdd} {c3+3n} {vdd} {c3+3n+tr} 0)
VWL s_wl 0 PWL(0 0
+ {c0+0.5n} 0 {c0+0.5n+tr} {vdd} {c0+2n} {vdd} {c0+2n+tr} 0
+ {c1+0.5n} 0 {c1+0.5n+tr} {vdd} {c1+1.7n} {vdd} {c1+1.7n+tr} 0
+ {c2+0.5n} 0 {c2+0.5n+tr} {vdd} {c2+2n} {vdd} {c2+2n+tr} 0
+ {c3+0.5n} 0 {c3+0.5n+tr} {vdd} {c3+1.7n} {vdd} {c3+1.7n+tr} 0)
VWR s_wr 0 PWL(0 0
+ {c0+0.3n} 0 {c0+0.3n+tr} {vdd} {c0+2.3n} {vdd} {c0+2.3n+tr} 0
+ {c2+0.3n} 0 {c2+0.3n+tr} {vdd} {c2+2.3n} {vdd} {c2+2.3n+tr} 0)
VRS s_rsel 0 PWL(0 {vdd}
+ {c1+0.3n} {vdd} {c1+0.3n+tr} 0 {c1+2.6n} 0 {c1+2.6n+tr} {vdd}
+ {c3+0.3n} {vdd} {c3+0.3n+tr} 0 {c3+2.6n} 0 {c3+2.6n+tr} {vdd})
VISO s_iso 0 PWL(0 0
+ {c1+1.3n} 0 {c1+1.3n+tr} {vdd} {c1+2.8n} {vdd} {c1+2.8n+tr} 0
+ {c3+1.3n} 0 {c3+1.3n+tr} {vdd} {c3+2.8n} {vdd} {c3+2.8n+tr} 0)
VSAE s_sae 0 PWL(0 0
+ {c1+1.45n} 0 {c1+1.45n+tr} {vdd} {c1+2.5n} {vdd} {c1+2.5n+tr} 0
+ {c3+1.45n} 0 {c3+1.45n+tr} {vdd} {c3+2.5n} {vdd} {c3+2.5n+tr} 0)
* latch reset from the end of each SAE pulse, released while the next read is still precharged
VRST s_rst 0 PWL(0 {vdd}
+ {c1+2.5n+tr} {vdd} {c1+2.5n+2*tr} 0 {c3} 0 {c3+tr} {vdd}
+ {c3+2.5n+tr} {vdd} {c3+2.5n+2*tr} 0)
VD s_d 0 PWL(0 {vdd} {c1} {vdd} {c1+tr} 0)

XDPRE s_pre pre_b vdrv 0 bench_drv
XDWL s_wl wl0 vdrv 0 bench_drv
XDWSEL s_wr wsel0 vdrv 0 bench_drv
XDWDEN s_wr wden vdrv 0 bench_drv
XDRSEL s_rsel rsel_b0 vdrv 0 bench_drv
XDISO s_iso iso vdrv 0 bench_drv
XDSAE s_sae sae vdrv 0 bench_drv
XDRST s_rst rst_b vdrv 0 bench_drv
XDD s_d d vdrv 0 bench_drv

* the other rows and columns stay shut
XDUT wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_b rsel_b0 vdd vdd vdd wsel0 0 0 0
+ wden d iso sae rst_b q vdd 0 gavsa_slice
CQ q 0 10f

.tran 20p {t0 + 4*per}
.control
set num_threads=1
save v(sae) v(q) v(xdut.bl0) v(xdut.blb0)
run
let half = vdd_c / 2
let t_sae1 = -1
let t_sae3 = -1
meas tran t_sae1 when v(sae)=$&half rise=1
meas tran t_sae3 when v(sae)=$&half rise=2
let reads_measured = (t_sae1 gt 0) + (t_sae3 gt 0)
let split1 = 0
let split3 = 0
let q1 = -1
let q3 = -1
let bl_split = v(xdut.bl0) - v(xdut.blb0)
if t_sae1 gt 0
  meas tran split1 find bl_split at=$&t_sae1
end
if t_sae3 gt 0
  meas tran split3 find bl_split at=$&t_sae3
end
meas tran q1 find v(q) at=$&t_q1
meas tran q3 find v(q) at=$&t_q3
let reads_right = (q1 gt 0.9 * vdd_c) + ((q3 gt -0.5) * (q3 lt 0.1 * vdd_c))
let split1_mv = 1000 * split1
let split3_mv = -1000 * split3
let split_mv = (split1_mv lt split3_mv) * split1_mv + (split1_mv ge split3_mv) * split3_mv
echo "reads_measured = $&reads_measured"
echo "split_read1_mv = $&split1_mv"
echo "split_read0_mv = $&split3_mv"
echo "split_mv = $&split_mv"
echo "q_read1_v = $&q1"
echo "q_read0_v = $&q3"
echo "reads_right = $&reads_right"
.endc
.end
