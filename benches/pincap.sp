GAVSA pin capacitance: each input toggled alone through a 0 V ammeter, with CLK and CE low
.include $ROOT/cells/gavsa_rowdec.sp
.include $ROOT/cells/gavsa.sp
.include $ROOT/trim/codes.sp
.include $ROOT/benches/pindrv.sp
.csparam vdd_c = {vdd}
.csparam trim_code = {trim_code}
* pin k goes to its other level at t0 + k*slot and back one high later
.param slot = 2n t0 = 1n high = 1n tr = 50p

VDD vdd 0 {vdd}
VDRV vdrv 0 {vdd}

* every pin low but TRIM, which sits at the corner's code and goes to the other level
VCLK s_clk 0 PWL(0 0 {t0-tr/2} 0 {t0+tr/2} {vdd} {t0+high-tr/2} {vdd} {t0+high+tr/2} 0)
VCE s_ce 0 PWL(0 0 {t0+1*slot-tr/2} 0 {t0+1*slot+tr/2} {vdd} {t0+1*slot+high-tr/2} {vdd} {t0+1*slot+high+tr/2} 0)
VWE s_we 0 PWL(0 0 {t0+2*slot-tr/2} 0 {t0+2*slot+tr/2} {vdd} {t0+2*slot+high-tr/2} {vdd} {t0+2*slot+high+tr/2} 0)
VA0 s_a0 0 PWL(0 0 {t0+3*slot-tr/2} 0 {t0+3*slot+tr/2} {vdd} {t0+3*slot+high-tr/2} {vdd} {t0+3*slot+high+tr/2} 0)
VA1 s_a1 0 PWL(0 0 {t0+4*slot-tr/2} 0 {t0+4*slot+tr/2} {vdd} {t0+4*slot+high-tr/2} {vdd} {t0+4*slot+high+tr/2} 0)
VA2 s_a2 0 PWL(0 0 {t0+5*slot-tr/2} 0 {t0+5*slot+tr/2} {vdd} {t0+5*slot+high-tr/2} {vdd} {t0+5*slot+high+tr/2} 0)
VA3 s_a3 0 PWL(0 0 {t0+6*slot-tr/2} 0 {t0+6*slot+tr/2} {vdd} {t0+6*slot+high-tr/2} {vdd} {t0+6*slot+high+tr/2} 0)
VA4 s_a4 0 PWL(0 0 {t0+7*slot-tr/2} 0 {t0+7*slot+tr/2} {vdd} {t0+7*slot+high-tr/2} {vdd} {t0+7*slot+high+tr/2} 0)
VA5 s_a5 0 PWL(0 0 {t0+8*slot-tr/2} 0 {t0+8*slot+tr/2} {vdd} {t0+8*slot+high-tr/2} {vdd} {t0+8*slot+high+tr/2} 0)
VD0 s_d0 0 PWL(0 0 {t0+9*slot-tr/2} 0 {t0+9*slot+tr/2} {vdd} {t0+9*slot+high-tr/2} {vdd} {t0+9*slot+high+tr/2} 0)
VD1 s_d1 0 PWL(0 0 {t0+10*slot-tr/2} 0 {t0+10*slot+tr/2} {vdd} {t0+10*slot+high-tr/2} {vdd} {t0+10*slot+high+tr/2} 0)
VD2 s_d2 0 PWL(0 0 {t0+11*slot-tr/2} 0 {t0+11*slot+tr/2} {vdd} {t0+11*slot+high-tr/2} {vdd} {t0+11*slot+high+tr/2} 0)
VD3 s_d3 0 PWL(0 0 {t0+12*slot-tr/2} 0 {t0+12*slot+tr/2} {vdd} {t0+12*slot+high-tr/2} {vdd} {t0+12*slot+high+tr/2} 0)
VTRIM0 s_trim0 0 PWL(0 {vdd*trim_b0} {t0+13*slot-tr/2} {vdd*trim_b0} {t0+13*slot+tr/2} {vdd*(1-trim_b0)}
+ {t0+13*slot+high-tr/2} {vdd*(1-trim_b0)} {t0+13*slot+high+tr/2} {vdd*trim_b0})
VTRIM1 s_trim1 0 PWL(0 {vdd*trim_b1} {t0+14*slot-tr/2} {vdd*trim_b1} {t0+14*slot+tr/2} {vdd*(1-trim_b1)}
+ {t0+14*slot+high-tr/2} {vdd*(1-trim_b1)} {t0+14*slot+high+tr/2} {vdd*trim_b1})
VTRIM2 s_trim2 0 PWL(0 {vdd*trim_b2} {t0+15*slot-tr/2} {vdd*trim_b2} {t0+15*slot+tr/2} {vdd*(1-trim_b2)}
+ {t0+15*slot+high-tr/2} {vdd*(1-trim_b2)} {t0+15*slot+high+tr/2} {vdd*trim_b2})

* every pin through its own driver and ammeter
XDCLK s_clk m_clk vdrv 0 bench_drv
XDCE s_ce m_ce vdrv 0 bench_drv
XDWE s_we m_we vdrv 0 bench_drv
XDA0 s_a0 m_a0 vdrv 0 bench_drv
XDA1 s_a1 m_a1 vdrv 0 bench_drv
XDA2 s_a2 m_a2 vdrv 0 bench_drv
XDA3 s_a3 m_a3 vdrv 0 bench_drv
XDA4 s_a4 m_a4 vdrv 0 bench_drv
XDA5 s_a5 m_a5 vdrv 0 bench_drv
XDD0 s_d0 m_d0 vdrv 0 bench_drv
XDD1 s_d1 m_d1 vdrv 0 bench_drv
XDD2 s_d2 m_d2 vdrv 0 bench_drv
XDD3 s_d3 m_d3 vdrv 0 bench_drv
XDTRIM0 s_trim0 m_trim0 vdrv 0 bench_drv
XDTRIM1 s_trim1 m_trim1 vdrv 0 bench_drv
XDTRIM2 s_trim2 m_trim2 vdrv 0 bench_drv
VM_CLK m_clk clk 0
VM_CE m_ce ce 0
VM_WE m_we we 0
VM_A0 m_a0 a0 0
VM_A1 m_a1 a1 0
VM_A2 m_a2 a2 0
VM_A3 m_a3 a3 0
VM_A4 m_a4 a4 0
VM_A5 m_a5 a5 0
VM_D0 m_d0 d0 0
VM_D1 m_d1 d1 0
VM_D2 m_d2 d2 0
VM_D3 m_d3 d3 0
VM_TRIM0 m_trim0 trim0 0
VM_TRIM1 m_trim1 trim1 0
VM_TRIM2 m_trim2 trim2 0

XDUT clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 trim0 trim1 trim2 q0 q1 q2 q3 vdd 0 gavsa
CQ0 q0 0 10f
CQ1 q1 0 10f
CQ2 q2 0 10f
CQ3 q3 0 10f

* the hold bench's defined start: every cell and output latch on a rail
.include $ROOT/benches/ic_hold.sp

.tran 20p {t0 + 16*slot}
.control
set num_threads=1
save v(clk) v(ce) v(we) v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(d0) v(d1) v(d2) v(d3) v(trim0) v(trim1) v(trim2)
+ i(vm_clk) i(vm_ce) i(vm_we) i(vm_a0) i(vm_a1) i(vm_a2) i(vm_a3) i(vm_a4) i(vm_a5)
+ i(vm_d0) i(vm_d1) i(vm_d2) i(vm_d3) i(vm_trim0) i(vm_trim1) i(vm_trim2)
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata pincap_wave.txt v(clk) v(ce) v(we) v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(d0) v(d1) v(d2) v(d3)
+ v(trim0) v(trim1) v(trim2)
+ i(vm_clk) i(vm_ce) i(vm_we) i(vm_a0) i(vm_a1) i(vm_a2) i(vm_a3) i(vm_a4) i(vm_a5)
+ i(vm_d0) i(vm_d1) i(vm_d2) i(vm_d3) i(vm_trim0) i(vm_trim1) i(vm_trim2)
echo "vdd_v = $&vdd_c"
echo "trim_code = $&trim_code"
.endc
.end
