GAVSA chain bench: replica wordline, gavsa_dchain and the sense drivers, one copy at each trim code and one at the corner's code
* gavsa_ctrl_sense is defined in the control block's file
.include $ROOT/cells/gavsa_ctrl.sp
.include $ROOT/trim/codes.sp
.csparam trim_code_c = {trim_code}
.csparam vhalf = {vdd/2}
.csparam vtenth = {vdd/10}
.param t_clock = 0.2n t_shut = 2.4n t_edge = 30p t_stop = 5n
.csparam t_pre = {t_clock}

VDD vdd 0 {vdd}
* clock high from t_clock to t_shut, inverted into each copy's bench driver; each copy's replica
* row opens and closes from it
VCLKB clockb 0 PWL(0 {vdd} {t_clock} {vdd} {t_clock + t_edge} 0 {t_shut} 0 {t_shut + t_edge} {vdd})
* static TRIM pins of the copy at the committed code
VT0 tc0 0 {vdd * trim_b0}
VT1 tc1 0 {vdd * trim_b1}
VT2 tc2 0 {vdd * trim_b2}

.include $ROOT/benches/chain_copy.sp

X0 clockb 0   0   0   in0 iso0 sae0 done0 vdd 0 chain_copy
X1 clockb vdd 0   0   in1 iso1 sae1 done1 vdd 0 chain_copy
X2 clockb 0   vdd 0   in2 iso2 sae2 done2 vdd 0 chain_copy
X3 clockb vdd vdd 0   in3 iso3 sae3 done3 vdd 0 chain_copy
X4 clockb 0   0   vdd in4 iso4 sae4 done4 vdd 0 chain_copy
X5 clockb vdd 0   vdd in5 iso5 sae5 done5 vdd 0 chain_copy
X6 clockb 0   vdd vdd in6 iso6 sae6 done6 vdd 0 chain_copy
X7 clockb vdd vdd vdd in7 iso7 sae7 done7 vdd 0 chain_copy
XTC clockb tc0 tc1 tc2 intc isotc saetc donetc vdd 0 chain_copy

.tran 5p {t_stop}
.control
set num_threads=1
save v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7) v(intc)
+ v(iso0) v(iso1) v(iso2) v(iso3) v(iso4) v(iso5) v(iso6) v(iso7) v(isotc)
+ v(sae0) v(sae1) v(sae2) v(sae3) v(sae4) v(sae5) v(sae6) v(sae7) v(saetc)
+ v(done0) v(done1) v(done2) v(done3) v(done4) v(done5) v(done6) v(done7) v(donetc)
run
echo "trim_code = $&trim_code_c"

* start state: ISO, SAE and DONE of every copy near VSS until the clock rises
let early = time lt $&t_pre
let n_start = 0
foreach k 0 1 2 3 4 5 6 7 tc
  let ok_$k = 1
  foreach node iso sae done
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

* access: IN fall to ISO and SAE rise
let n_meas = 0
foreach k 0 1 2 3 4 5 6 7
  let dsae_$k = -1
  let diso_$k = -1
  meas tran dsae_$k trig v(in$k) val=$&vhalf fall=1 targ v(sae$k) val=$&vhalf rise=1
  meas tran diso_$k trig v(in$k) val=$&vhalf fall=1 targ v(iso$k) val=$&vhalf rise=1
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

* the row's pulse: IN fall to DONE rise at each code, and the range of codes 7 over 0
let n_done = 0
foreach k 0 1 2 3 4 5 6 7
  let ddone_$k = -1
  meas tran ddone_$k trig v(in$k) val=$&vhalf fall=1 targ v(done$k) val=$&vhalf rise=1
  if ddone_$k > 0
    let n_done = n_done + 1
    let cur = ddone_$k * 1e12
    echo "t_done_ps_c$k = $&cur"
  end
end
echo "n_done = $&n_done"
if n_done = 8
  let range = ddone_7 / ddone_0
  echo "done_range = $&range"
else
  echo "done_range not computed: $&n_done of 8 codes measured"
end

* committed code
let dtc = -1
let n_tc = 0
meas tran dtc trig v(intc) val=$&vhalf fall=1 targ v(saetc) val=$&vhalf rise=1
if dtc > 0
  let n_tc = 1
  let tc_ps = dtc * 1e12
  echo "t_wl_sae_ps = $&tc_ps"
end
echo "n_wl_sae = $&n_tc"

* the copy on the committed table's bits must time like the copy wired to that code
let code_applied = 0
foreach k 0 1 2 3 4 5 6 7
  if $k = trim_code_c
    if abs(dsae_$k - dtc) < 0.05e-12
      let code_applied = 1
    end
  end
end
echo "code_applied = $&code_applied"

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
