GAVSA offset bench: signed input offset and resolve time of gavsa_sa with its read-line and output-latch load
* The read lines RDL/RDLB start precharged at VDD; one of them falls by |dvin| as a bitline would
* (dvin = V(RDL) - V(RDLB) > 0 is a read of 1, RDLB falls), the split settles, both lines are let go
* to float on their ~25 fF, then SAE rises in ~30 ps as in the macro. A binary search over dvin,
* one sample of mismatch for the whole run (alterparam and reset keep it), finds the split at which
* the latch flips: offset_mv. A positive offset means RDL must be that much above RDLB to read a 1.
* signoff supplies the leaf cells (gavsa_sa, gavsa_dout), the models, the seed and {vdd}.
.csparam vdd_c = {vdd}
.param dvin = 0
* time plan: split ramps 50..250 ps, lines float from 300 ps, SAE 0 -> VDD from 350 ps in 30 ps
.param tsplit0 = 50p tsplit1 = 250p trel = 300p tsae = 350p trsae = 30p

VDD vdd 0 {vdd}
* the line that loses the split falls by |dvin|; the other stays at VDD (common mode VDD - |dvin|/2)
VRL vrl 0 PWL(0 {vdd} {tsplit0} {vdd} {tsplit1} {vdd - (abs(dvin) - dvin) / 2})
VRLB vrlb 0 PWL(0 {vdd} {tsplit0} {vdd} {tsplit1} {vdd - (abs(dvin) + dvin) / 2})
* ideal release switches: the lines follow the sources until trel, then float on their load
VREL rel 0 PWL(0 1 {trel} 1 {trel + 5p} 0)
SRL vrl rdl rel 0 swrel
SRLB vrlb rdlb rel 0 swrel
.model swrel sw vt=0.5 vh=0 ron=10 roff=1e12
* read-line load, each line: 4 bitline pairs' mux junctions, the read-line precharge and wire (~25 fF)
CRL rdl 0 25f
CRLB rdlb 0 25f
VSAE sae 0 PWL(0 0 {tsae} 0 {tsae + trsae} {vdd})

XSA rdl rdlb sat sac sae vdd 0 gavsa_sa
* the output latch of the slice: its detector gates (0.3u P + 0.6u N) are the load of SAT and SAC
XDO sat sac sae q vdd 0 gavsa_dout
CQ q 0 10f
* defined start (review R3 + O5): SAT/SAC are precharged through the isolation PMOS from the read
* lines (checked below); the output latch starts at X = 0
.ic v(xdo.x)=0 v(xdo.xb)={vdd}

.control
set num_threads=1
save v(sat) v(sac) v(sae) v(rdl) v(rdlb)
* Every vector that outlives a run is made here, in the const plot, so that "destroy all" keeps it
* and an "if" never meets a missing vector; each starts at a value that fails its check.
let vdd = vdd_c
let vhalf = vdd / 2
let vlose = 0.1 * vdd
let n = 0
let start_sat_v = 0
let start_sac_v = 0
let start_sat_pre_v = 0
let start_sac_pre_v = 0
let start_ok = 0
let lo = -0.064
let hi = 0.064
let mid = 0
let dlo = 0
let dhi = 0
let dmid = 0
let dlo2 = 0
let dhi2 = 0
let bracket_ok = 0
let recheck_ok = 0
let steps = 0
let undecided = 0
let res_mv = 1000
let converged = 0
let offs = 0
let t_resolve1_ps = 0
let t_resolve0_ps = 0
let t_resolve_ps = 0
let win1_v = 0
let win0_v = 0
let win_min_v = 0
let resolve_ok = 0

* --- start state, at dvin = 0: both latch nodes within 10 % of VDD of VDD at t = 0 and just
* before SAE (precharged by the isolation devices from the read lines)
alterparam dvin = 0
reset
tran 1p 1n
meas tran st_sat_pre find v(sat) at=340p
meas tran st_sac_pre find v(sac) at=340p
let start_sat_v = v(sat)[0]
let start_sac_v = v(sac)[0]
let start_sat_pre_v = st_sat_pre
let start_sac_pre_v = st_sac_pre
destroy all
let start_ok = 1
if start_sat_v < 0.9 * vdd
  let start_ok = 0
end
if start_sac_v < 0.9 * vdd
  let start_ok = 0
end
if start_sat_pre_v < 0.9 * vdd
  let start_ok = 0
end
if start_sac_pre_v < 0.9 * vdd
  let start_ok = 0
end
echo "start_sat_v = $&start_sat_v"
echo "start_sac_v = $&start_sac_v"
echo "start_sat_pre_v = $&start_sat_pre_v"
echo "start_sac_pre_v = $&start_sac_pre_v"
echo "start_ok = $&start_ok"

* --- bracket: at -64 mV the latch must read 0 (SAT low), at +64 mV read 1 (SAC low)
alterparam dvin = $&lo
reset
tran 1p 2n
let n = length(v(sat)) - 1
let dlo = v(sat)[n] - v(sac)[n]
destroy all
alterparam dvin = $&hi
reset
tran 1p 2n
let n = length(v(sat)) - 1
let dhi = v(sat)[n] - v(sac)[n]
destroy all
let bracket_ok = 1
if dlo > -0.5 * vdd
  let bracket_ok = 0
end
if dhi < 0.5 * vdd
  let bracket_ok = 0
end
echo "offset_bracket_ok = $&bracket_ok"

* --- binary search: 12 halvings of 128 mV leave a bracket of 0.031 mV; a step whose latch has not
* reached half a swing by 2 ns is counted as undecided (its sign still tells the way it goes)
* Each step runs to 2 ns, 1.65 ns after SAE: at ss a split within ~2 mV of the trip point took more
* than 0.65 ns to reach half a swing; on two ss seeds, 1 ns and 3 ns windows gave the same offset.
repeat 12
  let mid = (lo + hi) / 2
  alterparam dvin = $&mid
  reset
  tran 1p 2n
  let n = length(v(sat)) - 1
  let dmid = v(sat)[n] - v(sac)[n]
  destroy all
  if abs(dmid) < 0.5 * vdd
    let undecided = undecided + 1
  end
  if dmid > 0
    let hi = mid
  else
    let lo = mid
  end
  let steps = steps + 1
end

* --- recheck both ends of the final bracket: the same sample must still decide each way, which
* also shows that alterparam and reset kept the mismatch draw
alterparam dvin = $&lo
reset
tran 1p 2n
let n = length(v(sat)) - 1
let dlo2 = v(sat)[n] - v(sac)[n]
destroy all
alterparam dvin = $&hi
reset
tran 1p 2n
let n = length(v(sat)) - 1
let dhi2 = v(sat)[n] - v(sac)[n]
destroy all
let recheck_ok = 1
if dlo2 >= 0
  let recheck_ok = 0
end
if dhi2 <= 0
  let recheck_ok = 0
end

let res_mv = (hi - lo) * 1000
let converged = 1
if bracket_ok < 1
  let converged = 0
end
if recheck_ok < 1
  let converged = 0
end
if start_ok < 1
  let converged = 0
end
if res_mv > 0.5
  let converged = 0
end
let offs = (lo + hi) / 2 * 1000
echo "offset_steps = $&steps"
echo "offset_res_mv = $&res_mv"
echo "offset_undecided = $&undecided"
echo "offset_recheck_ok = $&recheck_ok"
echo "offset_converged = $&converged"
if converged > 0
  echo "offset_mv = $&offs"
else
  echo "offset_search_mv = $&offs"
  echo "offset_mv = nan"
end

* --- resolve time at 100 mV, both data values: SAE 50 % to the losing node at 10 % of VDD
alterparam dvin = 0.1
reset
tran 1p 1n
meas tran tr1_sae when v(sae)=$&vhalf rise=1
meas tran tr1_lose when v(sac)=$&vlose fall=1
meas tran tr1_win find v(sat) at=0.95n
let t_resolve1_ps = (tr1_lose - tr1_sae) * 1e12
let win1_v = tr1_win
destroy all
alterparam dvin = -0.1
reset
tran 1p 1n
meas tran tr0_sae when v(sae)=$&vhalf rise=1
meas tran tr0_lose when v(sat)=$&vlose fall=1
meas tran tr0_win find v(sac) at=0.95n
let t_resolve0_ps = (tr0_lose - tr0_sae) * 1e12
let win0_v = tr0_win
destroy all
let t_resolve_ps = t_resolve1_ps
if t_resolve0_ps > t_resolve1_ps
  let t_resolve_ps = t_resolve0_ps
end
let win_min_v = win1_v
if win0_v < win1_v
  let win_min_v = win0_v
end
* both losing edges found after SAE, and both winning nodes still within 10 % of VDD of VDD
let resolve_ok = 1
if t_resolve1_ps <= 0
  let resolve_ok = 0
end
if t_resolve0_ps <= 0
  let resolve_ok = 0
end
if win_min_v < 0.9 * vdd
  let resolve_ok = 0
end
echo "resolve_ok = $&resolve_ok"
echo "resolve_win_min_v = $&win_min_v"
if resolve_ok > 0
  echo "t_resolve1_ps = $&t_resolve1_ps"
  echo "t_resolve0_ps = $&t_resolve0_ps"
  echo "t_resolve_ps = $&t_resolve_ps"
else
  echo "t_resolve_ps = nan"
end
echo "vdd_v = $&vdd"
.endc
.end
