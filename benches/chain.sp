GAVSA chain bench: gavsa_dchain with its SAE load, all eight trim codes side by side, plus the corner's code
* Nine copies of the chain, each with static TRIM pins: copy k (0..7) at code k, copy tc at the committed
* code of trim/codes.sp (through trim_b0..2, the same path that the macro benches use). Each IN is the
* replica wordline RWL, driven as the wordline driver drives it and loaded as a row; each OUT drives
* what SAIN drives in gavsa_ctrl: the SAIN input of the AOI21 SN1 (RDEN high, SAEQ low, as before SAE
* sets) and ~2 fF of wire. IN is low from t=0 (driver input high), rises at t_r, falls at t_f.
* Prints t_sae_ps_c0..c7 (IN 50 % rise to OUT 50 % rise) with n_measured (of 8), min_step_ps and
* max_step_ps (least and largest of code k+1 minus code k, only when all 8 are measured), t_reset_ps_max
* (IN 50 % fall to OUT 50 % fall, worst code) with n_reset (of 8), n_start_ok (of 9: IN and OUT within
* 10 % of VSS before the edge; a sample that can't be read counts as not ok), trim_code, and t_wl_sae_ps
* (the committed code's copy) with n_wl_sae (of 1).
.include $ROOT/trim/codes.sp
.csparam trim_code_c = {trim_code}
.csparam vhalf = {vdd/2}
.csparam vtenth = {vdd/10}
.param t_r = 0.4n t_f = 3.0n t_edge = 30p t_stop = 5.0n
.csparam t_pre = {t_r - 50p}
.csparam t_end = {t_stop}

VDD vdd 0 {vdd}
* driver input: high from t=0, so every IN starts low; a 30 ps edge into the driver inverter
VINB inb 0 PWL(0 {vdd} {t_r} {vdd} {t_r + t_edge} 0 {t_f} 0 {t_f + t_edge} {vdd})
VT0 tc0 0 {vdd * trim_b0}
VT1 tc1 0 {vdd * trim_b1}
VT2 tc2 0 {vdd * trim_b2}

* one copy: the replica wordline's driver and load, the chain, the SAE AOI21's input and wire
.subckt chain_cell INB T0 T1 T2 IN OUT VDD VSS
* RWL: the wordline driver's output inverter (P 3.0, N 1.5) into 16 cells' pass gates and 8 fF of wire
XDP IN INB VDD VDD sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XDN IN INB VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
CRW IN VSS 20f
XCH IN T0 T1 T2 OUT VDD VSS gavsa_dchain
* AOI21 SN1 = NOT((SAIN AND RDEN) OR SAEQ) with RDEN high and SAEQ low, as before SAE sets:
* P 4.0 on SAIN (and on RDEN, off) in series with P 4.0 on SAEQ; N 2.0 on SAIN over N 2.0 on RDEN
XLPA p1 OUT VDD VDD sg13_lv_pmos w=4.0u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLPB p1 VDD VDD VDD sg13_lv_pmos w=4.0u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLPC Y VSS p1 VDD sg13_lv_pmos w=4.0u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLNA Y OUT n1 VSS sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLNB n1 VDD VSS VSS sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLNC Y VSS VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* SN1 drives the SAE inverter (4.0/8.0) and the latch's NOR (0.6/3.6): ~16 fF
CY Y VSS 16f
* wire from the chain to the control block
CW OUT VSS 2f
.ends chain_cell

X0 inb 0   0   0   in0 out0 vdd 0 chain_cell
X1 inb vdd 0   0   in1 out1 vdd 0 chain_cell
X2 inb 0   vdd 0   in2 out2 vdd 0 chain_cell
X3 inb vdd vdd 0   in3 out3 vdd 0 chain_cell
X4 inb 0   0   vdd in4 out4 vdd 0 chain_cell
X5 inb vdd 0   vdd in5 out5 vdd 0 chain_cell
X6 inb 0   vdd vdd in6 out6 vdd 0 chain_cell
X7 inb vdd vdd vdd in7 out7 vdd 0 chain_cell
XTC inb tc0 tc1 tc2 intc outtc vdd 0 chain_cell

.tran 1p {t_stop}
.control
set num_threads=1
save v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7) v(intc)
+ v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(outtc)
run
echo "trim_code = $&trim_code_c"
* start state: IN and OUT of every copy within 10 % of VSS just before the rising edge
let n_start = 0
foreach k 0 1 2 3 4 5 6 7 tc
  let vin0_$k = 1e3
  let vout0_$k = 1e3
  meas tran vin0_$k find v(in$k) at=$&t_pre
  meas tran vout0_$k find v(out$k) at=$&t_pre
  if vin0_$k < $&vtenth
    if vout0_$k < $&vtenth
      let n_start = n_start + 1
    end
  end
end
echo "n_start_ok = $&n_start"
* rising delays; each measure's name is used once, and starts from a sentinel that no delay can be
let n_meas = 0
foreach k 0 1 2 3 4 5 6 7
  let dr_$k = -1
  meas tran dr_$k trig v(in$k) val=$&vhalf rise=1 targ v(out$k) val=$&vhalf rise=1
  if dr_$k > 0
    let n_meas = n_meas + 1
    let ps_$k = dr_$k * 1e12
    let cur = ps_$k
    echo "t_sae_ps_c$k = $&cur"
  else
    echo "chain copy $k: rising delay not measured"
  end
end
let dr_tc = -1
let n_tc = 0
meas tran dr_tc trig v(intc) val=$&vhalf rise=1 targ v(outtc) val=$&vhalf rise=1
if dr_tc > 0
  let n_tc = 1
  let ps_tc = dr_tc * 1e12
  echo "t_wl_sae_ps = $&ps_tc"
else
  echo "chain copy at the committed code: rising delay not measured"
end
echo "n_wl_sae = $&n_tc"
echo "n_measured = $&n_meas"
if n_meas = 8
  let st = vector(7)
  let st[0] = ps_1 - ps_0
  let st[1] = ps_2 - ps_1
  let st[2] = ps_3 - ps_2
  let st[3] = ps_4 - ps_3
  let st[4] = ps_5 - ps_4
  let st[5] = ps_6 - ps_5
  let st[6] = ps_7 - ps_6
  let min_step = minimum(st)
  let max_step = maximum(st)
  echo "min_step_ps = $&min_step"
  echo "max_step_ps = $&max_step"
  echo "steps_ps: $&st"
else
  echo "min_step_ps not computed: only $&n_meas of 8 delays measured"
end
* reset: the falling IN must bring OUT low again (chain reset in the clock's low phase)
let n_reset = 0
let reset_max = 0
foreach k 0 1 2 3 4 5 6 7
  let df_$k = -1
  meas tran df_$k trig v(in$k) val=$&vhalf fall=1 targ v(out$k) val=$&vhalf fall=1
  if df_$k > 0
    let n_reset = n_reset + 1
    if df_$k > reset_max
      let reset_max = df_$k
    end
  end
end
echo "n_reset = $&n_reset"
if n_reset = 8
  let reset_ps = reset_max * 1e12
  echo "t_reset_ps_max = $&reset_ps"
else
  echo "t_reset_ps_max not computed: only $&n_reset of 8 resets measured"
end
.endc
.end
