GAVSA code-sweep bench: one read of the farthest word through the macro at each of the eight trim codes
* Review O3 + B1 (GAVSA design review): prints t_SAE - t_WL and the bitline split of the read column
* at every code, the sweep that chooses trim/codes.sp (trim/gen_codes.py: the lowest code whose
* split reaches 120 mV at the corner's own V and T). Word 63 (row 15, column 3) starts 0000 and the
* output latches 1111 (benches/ic_read.sp), so each read moves Q. The code is set through the TRIM
* pins by alterparam; each code is a fresh run from the same start state.
* Figures, for each code k: t_wl_sae_ps_c<k> (WL15 50 % rise to SAE 50 % rise), split_mv_c<k>
* (least |BL3 - BLB3| over the four slices at SAE 50 %), q_ok_c<k> (1 when all four Q read 0 and
* started at 1); n_codes (codes measured, of 8); code_pick (the lowest code with split >= 120 mV
* and a correct read) with code_found = 1, or code_found = 0 and no code_pick; trim_code (the
* committed code of trim/codes.sp) and t_wl_sae_ps at that code (review R5).
.include $ROOT/cells/gavsa_rowdec.sp
.include $ROOT/cells/gavsa_slice.sp
.include $ROOT/cells/gavsa.sp
.include $ROOT/trim/codes.sp
.csparam vdd_c = {vdd}
.csparam trim_code = {trim_code}
.csparam vhalf = {vdd / 2}
.param per = 5n t0 = 2n tr = 50p code = 0
.csparam t_stop = {t0 + per}

VDD vdd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} {t0 - tr/2} {tr} {tr} {per/2 - tr} {per})
VCE ce 0 {vdd}
VWE we 0 0
VA0 a0 0 {vdd}
VA1 a1 0 {vdd}
VA2 a2 0 {vdd}
VA3 a3 0 {vdd}
VA4 a4 0 {vdd}
VA5 a5 0 {vdd}
VD d 0 0
* TRIM pins from the swept code (bit b of code)
VT0 trim0 0 {vdd * (code - 2 * floor(code / 2))}
VT1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
VT2 trim2 0 {vdd * floor(code / 4)}
XDUT clk ce we a0 a1 a2 a3 a4 a5 d d d d trim0 trim1 trim2 q0 q1 q2 q3 vdd 0 gavsa
CQ0 q0 0 10f
CQ1 q1 0 10f
CQ2 q2 0 10f
CQ3 q3 0 10f

* defined start (review R3 + O5): word 63 = 0000, output latches 1111
.include $ROOT/benches/ic_read.sp

.control
set num_threads=1
let n_codes = 0
let code_found = 0
let code_pick = 0
let wlsae_tc = 0
foreach k 0 1 2 3 4 5 6 7
  alterparam code = $k
  reset
  save v(clk) v(xdut.wl15) v(xdut.sae) v(q0) v(q1) v(q2) v(q3)
+ v(xdut.xs0.bl3) v(xdut.xs0.blb3) v(xdut.xs1.bl3) v(xdut.xs1.blb3)
+ v(xdut.xs2.bl3) v(xdut.xs2.blb3) v(xdut.xs3.bl3) v(xdut.xs3.blb3)
  tran 20p $&t_stop
  meas tran twl when v(xdut.wl15)=$&vhalf rise=1
  meas tran tsae when v(xdut.sae)=$&vhalf rise=1
  let dt = (tsae - twl) * 1e12
  meas tran bl0 find v(xdut.xs0.bl3) at=$&tsae
  meas tran blb0 find v(xdut.xs0.blb3) at=$&tsae
  meas tran bl1 find v(xdut.xs1.bl3) at=$&tsae
  meas tran blb1 find v(xdut.xs1.blb3) at=$&tsae
  meas tran bl2 find v(xdut.xs2.bl3) at=$&tsae
  meas tran blb2 find v(xdut.xs2.blb3) at=$&tsae
  meas tran bl3 find v(xdut.xs3.bl3) at=$&tsae
  meas tran blb3 find v(xdut.xs3.blb3) at=$&tsae
  let spl = abs(bl0 - blb0)
  if abs(bl1 - blb1) < spl
    let spl = abs(bl1 - blb1)
  end
  if abs(bl2 - blb2) < spl
    let spl = abs(bl2 - blb2)
  end
  if abs(bl3 - blb3) < spl
    let spl = abs(bl3 - blb3)
  end
  let spl_mv = spl * 1000
  let qok = 1
  let n = length(v(q0)) - 1
  foreach b 0 1 2 3
    if v(q$b)[0] < 0.9 * vdd_c
      let qok = 0
    end
    if v(q$b)[n] > 0.1 * vdd_c
      let qok = 0
    end
  end
  echo "t_wl_sae_ps_c$k = $&dt"
  echo "split_mv_c$k = $&spl_mv"
  echo "q_ok_c$k = $&qok"
  let n_codes = n_codes + 1
  if code_found = 0
    if spl_mv >= 120
      if qok = 1
        let code_found = 1
        let code_pick = $k
      end
    end
  end
  if $k = trim_code
    let wlsae_tc = dt
  end
  destroy all
end
echo "n_codes = $&n_codes"
echo "code_found = $&code_found"
if code_found = 1
  echo "code_pick = $&code_pick"
end
echo "vdd_v = $&vdd_c"
echo "trim_code = $&trim_code"
echo "t_wl_sae_ps = $&wlsae_tc"
.endc
.end
