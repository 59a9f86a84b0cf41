GAVSA chain bench: replica wordline, gavsa_dchain and the sense drivers, one copy at each trim code and one at the corner's code
* gavsa_ctrl_sense is defined in the control block's file
.include $ROOT/cells/gavsa_ctrl.sp
.include $ROOT/trim/codes.sp
.csparam trim_code_c = {trim_code}
.csparam vhalf = {vdd/2}
.csparam vtenth = {vdd/10}
.param t_clock = 0.2n t_open = 0.4n t_shut = 2.4n t_edge = 30p t_stop = 3.5n
.csparam t_pre = {t_open}

VDD vdd 0 {vdd}
* clock high and the row opened after it, then both back, all through bench drivers in each copy
VCLK clock 0 PWL(0 0 {t_clock} 0 {t_clock + t_edge} {vdd} {t_shut} {vdd} {t_shut + t_edge} 0)
VOPEN open 0 PWL(0 {vdd} {t_open} {vdd} {t_open + t_edge} 0 {t_shut} 0 {t_shut + t_edge} {vdd})
* static TRIM pins of the copy at the committed code
VT0 tc0 0 {vdd * trim_b0}
VT1 tc1 0 {vdd * trim_b1}
VT2 tc2 0 {vdd * trim_b2}

.subckt bench_driver A Y VDD VSS
XP1 M A VDD VDD sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN1 M A VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP2 Y M VDD VDD sg13_lv_pmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN2 Y M VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bench_driver

.subckt chain_copy OPEN CLOCK T0 T1 T2 IN ISO SAE VDD VSS
* bench drivers
XDO OPEN PAB VDD VSS bench_driver
XDR CLOCK RDEN VDD VSS bench_driver
XDC CLOCK CLK VDD VSS bench_driver

* replica row driver and its load; the replica row is not closed by DONE
XWL PAB PAB VSS IN VDD VSS gavsa_wldrv
* 16 cells' pass gates as two devices of equal gate: the Q = 0 side and the QB = VDD side
XPGQ VSS IN VSS VSS sg13_lv_nmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
XPGB VDD IN VDD VSS sg13_lv_nmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
* LOPEN nor input, LOPEN low while the clock is high
XLON VSS IN VSS VSS sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLOP VSS IN VSS VDD sg13_lv_pmos w=4.0u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
CRW IN VSS 12f

* chain, its last stage driving ISO
XCH IN T0 T1 T2 ISO VDD VSS gavsa_dchain
* sense drivers
XSNS ISO RDEN CLK SAE DONE VDD VSS gavsa_ctrl_sense
* isolation gates of four slices
XISL VDD ISO VDD VDD sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
CISO ISO VSS 12f
* four tails and four output latches' SAE inputs
XTAL VSS SAE VSS VSS sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XDOL VSS SAE VSS VSS sg13_lv_nmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
CSAE SAE VSS 8f
* DONE into the 16 other row drivers' nor3
XDNP VSS DONE VSS VDD sg13_lv_pmos w=28.8u l=0.13u as=9.792p ad=9.792p ps=58.28u pd=58.28u
XDNN VSS DONE VSS VSS sg13_lv_nmos w=6.4u l=0.13u as=2.176p ad=2.176p ps=13.48u pd=13.48u
CDN DONE VSS 13f
.ends chain_copy

X0 open clock 0   0   0   in0 iso0 sae0 vdd 0 chain_copy
X1 open clock vdd 0   0   in1 iso1 sae1 vdd 0 chain_copy
X2 open clock 0   vdd 0   in2 iso2 sae2 vdd 0 chain_copy
X3 open clock vdd vdd 0   in3 iso3 sae3 vdd 0 chain_copy
X4 open clock 0   0   vdd in4 iso4 sae4 vdd 0 chain_copy
X5 open clock vdd 0   vdd in5 iso5 sae5 vdd 0 chain_copy
X6 open clock 0   vdd vdd in6 iso6 sae6 vdd 0 chain_copy
X7 open clock vdd vdd vdd in7 iso7 sae7 vdd 0 chain_copy
XTC open clock tc0 tc1 tc2 intc isotc saetc vdd 0 chain_copy

.tran 5p {t_stop}
.control
set num_threads=1
save v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7) v(intc)
+ v(iso0) v(iso1) v(iso2) v(iso3) v(iso4) v(iso5) v(iso6) v(iso7) v(isotc)
+ v(sae0) v(sae1) v(sae2) v(sae3) v(sae4) v(sae5) v(sae6) v(sae7) v(saetc)
run
echo "trim_code = $&trim_code_c"

* start state: every measured node of every copy near VSS until the row opens
let early = time lt $&t_pre
let n_start = 0
foreach k 0 1 2 3 4 5 6 7 tc
  let ok_$k = 1
  foreach node in iso sae
    let peak_$node$k = maximum(abs(v($node$k)) * early)
    if peak_$node$k > $&vtenth
      let ok_$k = 0
    end
  end
  if ok_$k = 1
    let n_start = n_start + 1
  end
end
echo "n_start_ok = $&n_start"

* access: IN rise to ISO and SAE rise
let n_meas = 0
foreach k 0 1 2 3 4 5 6 7
  let dsae_$k = -1
  let diso_$k = -1
  meas tran dsae_$k trig v(in$k) val=$&vhalf rise=1 targ v(sae$k) val=$&vhalf rise=1
  meas tran diso_$k trig v(in$k) val=$&vhalf rise=1 targ v(iso$k) val=$&vhalf rise=1
  if dsae_$k > 0
    if diso_$k > 0
      let n_meas = n_meas + 1
      let sae_ps_$k = dsae_$k * 1e12
      let iso_ps_$k = diso_$k * 1e12
      let cur = sae_ps_$k
      echo "t_sae_ps_c$k = $&cur"
      let cur = iso_ps_$k
      echo "t_iso_ps_c$k = $&cur"
    end
  end
end
echo "n_measured = $&n_meas"
if n_meas = 8
  let steps = vector(7)
  let steps[0] = sae_ps_1 - sae_ps_0
  let steps[1] = sae_ps_2 - sae_ps_1
  let steps[2] = sae_ps_3 - sae_ps_2
  let steps[3] = sae_ps_4 - sae_ps_3
  let steps[4] = sae_ps_5 - sae_ps_4
  let steps[5] = sae_ps_6 - sae_ps_5
  let steps[6] = sae_ps_7 - sae_ps_6
  let min_step = minimum(steps)
  let max_step = maximum(steps)
  echo "min_step_ps = $&min_step"
  echo "max_step_ps = $&max_step"
  echo "steps_ps: $&steps"
else
  echo "min_step_ps not computed: $&n_meas of 8 codes measured"
end

* committed code
let dtc = -1
let n_tc = 0
meas tran dtc trig v(intc) val=$&vhalf rise=1 targ v(saetc) val=$&vhalf rise=1
if dtc > 0
  let n_tc = 1
  let tc_ps = dtc * 1e12
  echo "t_wl_sae_ps = $&tc_ps"
end
echo "n_wl_sae = $&n_tc"

* reset, once the row has closed: IN 50 % fall to ISO at 10 % of VDD
let n_reset = 0
let reset_max = 0
foreach k 0 1 2 3 4 5 6 7
  let dreset_$k = -1
  meas tran dreset_$k trig v(in$k) val=$&vhalf fall=1 targ v(iso$k) val=$&vtenth fall=1
  if dreset_$k > 0
    let n_reset = n_reset + 1
    if dreset_$k > reset_max
      let reset_max = dreset_$k
    end
  end
end
echo "n_reset = $&n_reset"
if n_reset = 8
  let reset_ps = reset_max * 1e12
  echo "t_reset_ps_max = $&reset_ps"
else
  echo "t_reset_ps_max not computed: $&n_reset of 8 resets measured"
end
.endc
.end
