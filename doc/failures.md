# Design failures

Each failure met while building GAVSA: what failed, its cause, its fix. Figures name the run that
showed them and say whether they come from the schematic or the extracted slice; entries before the
slice was drawn are all from the schematic.

## Benches and simulation

- **The macro benches took many minutes for a few cycles.** Cause: a 2 ps print step; ngspice caps
  its internal step at the print step, so every quiet nanosecond took 500 steps. Fix: a 20 ps print
  step for the short benches and 50 ps for the pattern bench; the internal step still follows every
  edge. (read bench, tt, before and after: ~27 ns of simulated time went from tens of minutes to
  80-115 s.)
- **Cells left to the operating point sat metastable.** The first read bench drew 2.1 mA of idle
  current at tt: cells with no defined state settle near VDD/2 with both sides half on. Cause: a
  symmetric latch has a metastable operating point that the solver can land on. Fix: every bench
  through the macro starts each cell, output latch and replica cell from an explicit state
  (benches/gen_ic.py), the opposite of what the bench writes or reads (review R3 + O5).
- **The operating point with 532 .ic nodes hung for minutes in gmin stepping.** Cause: ngspice's
  default operating-point path (a direct Newton iteration, then dynamic gmin stepping) struggles
  with hundreds of clamped latch nodes. `.nodeset` instead of `.ic` hung as well; `uic` was fast but
  left the wordlines to glitch from a 0 V start. First fix: the options `noopiter gminsteps=0` in
  signoff/gavsa.toml; the read bench's figures at tt were the same with and without them
  (t_access 1.9985 ns both). That failed at ss, -40 C: source stepping, the only path left, did not
  converge, and the transient operating point stopped on "timestep too small" (read bench, run
  ss_temp_-40). Fix: `noopiter` alone, so the operating point goes straight to dynamic gmin
  stepping; in trial decks of the read bench's operating point it converged at tt, ss, ff, sf, fs
  and ss at -40 C in 20 to 54 s each.
- **numpy 2 has no np.trapz.** The energy figure of read_post.py failed under the project's
  python3. Fix: the trapezoid written out by hand.
- **The read bench's post script found six clock edges.** Cause: the stop time fell exactly on a
  sixth rising edge. Fix: edges within 0.5 ns of the stop time are not counted.

## Circuits

- **CLK to WL took 0.73 ns at tt.** Cause: precharge-off went through three inverters after LOPEN
  and the wordline enable through three more stages behind it. Fix: PRE_B is one 3.0/6.0 inverter
  from LOPEN, WLEN is NAND3(GCLK, PRE_B, not DONE) and one inverter (cells/gavsa_ctrl.sp).
- **The first sense-enable chain was far too slow.** Code 3 put SAE 0.88 ns after the wordline at
  tt and 1.44 ns at ss (read bench, runs gavsa.sim.read tt and ss), so the bitlines discharged fully
  (split ~1.1 V) and the read cost 3.5 pJ. Cause: starving devices of 0.15/0.5 (N) and 0.3/0.5 (P)
  passed only a few microamps. Fix: see the chain entry below.
- **A starved chain could not be both short and monotonic** (chain bench and trial decks, schematic).
  (1) The seven-stage chain with one starved stage per code unit: code 0 274 ps, steps 63-127 ps and
  reset 929 ps at tt (443 ps, 114-204 ps, 1524 ps at ss); cause: eight inversions of 30-40 ps each,
  every stage starved on both edges. (2) Starving one edge per stage brought the reset to 232 ps, but
  code 0 stayed at 264 ps at tt; cause: eight inversions. (3) Two starved inverters with series
  stacks of 1, 2 and 4 starving units, each with a bypass: steps of +53, -11, +56 and -83 ps at tt,
  not monotonic; cause: the output shares charge with the stack's bypassed nodes, in amounts that
  depend on which groups are bypassed. (4) The load-trimmed chain with one minimum driver per group
  line: the 3-to-4 step was 9 ps at tt against ~24 ps for the others; cause: TRIM2's four units drew
  their channel charge through one small driver. Fix: two inverters with seven identical gate
  capacitors on their middle node, switched in groups of 1, 2 and 4 by drivers sized 1 : 2 : 4:
  code 0 97 ps, steps 15.6-16.4 ps at tt and 24.8-26.0 ps at ss, reset at most 239 ps (chain bench,
  five corners). It trims by load, not by the starving devices that the specification's block list
  names, so gavsa_dchain is on signoff/pending until that is settled.
- **A read cost 3.47 pJ at tt, over the 2 pJ limit.** Cause: the replica row's bitlines were tied
  to VDD, so each of its 16 cells drew its read current from VDD for the whole replica wordline
  pulse (split supplies in a copy of the read deck: 1.7 of the 3.39 pJ came from no block at all,
  that is from the replica cells). Fix: the replica cells' BL tied to VSS and BLB to VDD, so each
  holds Q = 0 with no current through its pass gates (cells/levels.py); the read at ss then cost
  1.40 pJ (run gavsa.sim.read, ss).
- **The chain first fell back to a slow path around it.** With the load-trimmed chain the read at tt
  still put SAE 433 ps after the wordline at code 3 (read bench, tt): RWL was gated with the read
  enable by a NAND2 and an inverter before the chain, and SAIN reached SAE through four gates.
  Fix: the chain takes RWL directly; SAIN is gated with the read enable inside an AOI21 that is also
  the DONE latch's first gate, so SAE rises two gates after SAIN (365 ps at code 3, 298 ps at code 0,
  read and code-sweep benches, tt). The fixed part of WL to SAE is still large: code 0 gives 257 to
  389 mV of split at the five corners (code-sweep bench), so every corner uses code 0 and the codes
  above it are unused. Shortening it is the next step of the design.
- **Read energy sat at 2.00 pJ at tt.** Split supplies in a trial deck (tt, code 3) put 0.87 pJ in
  the control block, 0.27 pJ of it in the SAE group and 0.14 pJ in the PRE_B driver, most of it
  crowbar current in large inverters driven by slow edges (SN1 rises through the AOI's series P,
  LOPEN through the NOR's). Fix: the drivers whose second edge is off the access path (SAE, PRE_B,
  WLEN, GCLK, RSEL_B) are skewed with a small N or P; the read then cost 1.966 pJ (read bench, tt).
- **The sense amplifier saw a late copy of the bitline split** (review O4 + B3). With 3.0/0.13 read
  pass PMOS and isolation, the latch split lagged the bitline split by ~55 ps at tt (trial deck). Three
  attempts on the row split_ratio (latch split at SAE 30 % over bitline split at SAE 50 %, at least
  0.8): (1) 3.0 and 3.0, ratio 0.43 to 0.61 (read bench, ss and tt); (2) 5.0 and 5.0, lag ~35 ps,
  ratio 0.61 at tt; (3) WL to SAE shortened from 433 to 355 ps, ratio 0.63 at tt. Cause: while SAE
  rises from 10 to 50 % (~50 ps) the isolation devices already close and the bitlines go on
  splitting, and at 300-400 mV of split the read PMOS pass the falling line poorly. Still open: the
  row is on signoff/pending with its figure.
- **The code-sweep bench printed a split of 10 V.** `v(xdut.xs$b.bl3)` inside a foreach was read
  as the variable `b.bl3`; the measure failed and the least split kept its start value. Fix: the
  four slices are measured by name, without a loop variable.
- **The pattern bench ran twice a corner, once without its period.** The project row pattern_start
  had no `at`, so signoff also ran the deck without {period_ns}, and that run stopped on an undefined
  parameter. Fix: the row has at = {period_ns = 5}, as the locked pattern row has.
- **The write driver misses its architecture budget.** The GAVSA architecture asks for the selected
  bitline below 0.1 V before the wordline is half up; with the faster WLEN path the wordline now
  leads the write enable, and the bitline is still at 0.70-0.74 V at WL 50 % (write bench, five
  corners, 1.08 V; 0.25-0.30 V before that change). Cause: WDEN and WSEL take as many gates as the
  decoder but drive heavier lines. The specification's row holds with margin (flip 0.12-0.19 ns
  against 0.8 ns), so the budget is left for the next pass; with this margin the planted quarter-width
  driver is not caught (signoff/pending).
- **The sense amplifier resolves slower than its architecture budget at ss.** The GAVSA architecture
  gives gavsa_sa 0.15 ns to resolve 100 mV at ss; with a 2.0/0.13 tail it took 153-168 ps (offset
  bench, ss, two seeds). A 3.0/0.13 tail did not bring it under: 148-171 ps over 30 seeds (make mc,
  run mc_ss), because the wider isolation devices chosen for review O4 + B3 load the latch nodes.
  Not a row of the specification; the access row holds (2.15 ns at ss, read bench). Left for the
  sense-path pass.

## Sense timing, row close and the drawn slice

- **The load-trimmed chain was superseded.** The chain above (seven gate capacitors on one node,
  switched 1 : 2 : 4) was monotonic, but the specification's block list names binary-weighted
  starving devices. Fix: one starved inverter whose pull-down current flows through parallel
  starving devices on a single node, an always-on base and groups of 1, 2 and 4 units, each a
  separate device. Every device's drain stays on that node in every code, so no charge is shared
  and the delay follows about 1/(base + units on): unequal, monotonic steps (chain bench, schematic,
  five corners, run ch_tt to ch_fs: least step 2.15 ps at ff).
- **The sense drivers set a floor under the trim.** With the starved chain replaced by two plain
  inverters, the replica wordline to ISO still took 165 ps at tt (trial deck, schematic): 103 ps of
  it from SAIN to ISO, through the AOI21 that was also the DONE latch's first gate (81 ps fall on
  25 fF) and the ISO inverter. Code 0 gave 203 ps and 460 mV of bitline split, so no code above 0
  could be needed. Fix: the chain's last stage drives ISO itself; the replica row is no longer
  closed by DONE, so ISO stays up to the clock's fall with no latch, and SAE and DONE are each a
  NAND and an inverter from ISO, gated by the read enable; the starving unit went from 0.6/1.0 to
  0.4/0.26 with a base of one unit. Replica wordline to ISO at tt: 100 ps at code 0, 213 ps at
  code 7 (chain bench, schematic, run me_ch3).
- **DONE from the chain's starved node closed the row sooner but moved the trim back to code 0.**
  A NOR2 of the starved node and the read enable made DONE one stage after ISO's complement, so the
  row closed 94 ps after SAE instead of 109 ps; but the NOR2's gate load on the starved node delayed
  ISO by 24 ps at every code, the latch had 60 mV at code 0 at tt, and the read energy moved only
  from 2.171 to 2.146 pJ (read bench, tt, extracted, runs me_read10 and me_read11). Fix: reverted;
  DONE is a NAND and an inverter from ISO.
- **The energy split's copy of the deck left VDD floating inside the row decoder.** The first
  generator gave each block its own supply port and dropped VDD from the row decoder's port list,
  so the predecoders' enables tied to VDD floated and drew ~60 uA (energy bench, tt, run me_en1).
  Fix: the copies keep VDD as a port beside the block supplies.
- **The first drawn slice put its periphery in one 84 um row.** Extracted in the macro it read
  correctly at tt, but access rose to 2.87 ns, the latch split at ISO fell to 32 mV and a read cost
  2.61 pJ (read bench, tt, extracted, run me_read4): the bitlines, read lines and latch nodes ran
  across the whole row. Fix: the periphery pitch-matched to the four columns, stacked under the
  array (layout/slice.tcl).
- **The first drawn slice read wrongly at ss and sf.** The sense amplifier decided correctly, but
  the output latch did not flip before SAE fell: its 0.15/0.26 keepers had to charge X and XB wires
  that crossed ~24 um on Metal3 (slice bench, extracted, ss). Fix: the output latch's devices side
  by side and its nets on the tracks nearest the devices.
- **Q rose 0.84 ns after the latch had decided.** In the extracted slice at tt, a read of 1 took
  835 ps from SAC's fall to Q's rise, a read of 0 only 310 ps (read bench, run me_t2): Q follows
  the output latch's X, which rose only through a keeper PMOS of 0.15/0.26 once the set stack had
  pulled XB down. Fix: keepers 0.3/0.13, still weaker than the 0.6/0.13 stacks; access at tt went
  from 1.76 to 1.53 ns (runs me_read6 and me_read10).
- **The row closed 168 ps after SAE.** DONE took 52 ps to pull SEL down through the row driver's
  0.4 um NOR input, SELB 48 ps to rise through a 1.0 um PMOS and the wordline 65 ps to fall through
  a 1.5 um NMOS (read bench with the row driver's nodes saved, tt, run me_t2). Fix: DONE's NOR input
  1.0 um, the first inverter's PMOS 2.0 um, the last inverter's NMOS 3.0 um: 109 ps (run me_read10).
- **The energy copy of the read bench did not start with trap or klu.** Its operating point stopped
  on "timestep too small" at the first driver's node (run me_en7). Fix: that deck sets gear and the
  sparse solver itself.
- **The read costs more than the specification's 2 pJ at tt.** With the row changing on every read,
  every pin through its driver and the extracted slice, a read took 2.14 to 2.29 pJ at tt over
  three attempts (read and energy benches, tt, code 0, runs me_read9 to me_read12 and me_en7 to
  me_en10): (1) the sense path rebuilt so the chain drives ISO and the row closes 109 ps after SAE
  instead of 168 ps, and the output latch's keepers resized: 2.291 to 2.171 pJ; (2) DONE taken one
  stage after the chain's starved node: 2.146 pJ, reverted because it moved the trim back to code 0;
  (3) the n devices of the SAE, DONE, PRE_B and ISO drivers cut to limit crowbar current on their
  slow edges: 2.138 pJ. The split by block at the last attempt (energy bench, run me_en10): control
  1.01 pJ (precharge driver 0.22, input latches 0.21, sense drivers 0.28, enables 0.15), replica
  path 0.27, row path 0.20, the four slices 0.65. Cause: every read discharges the 0-side bitline of
  all 16 pairs in the open row, ~320 mV each before the row closes, and the control block drives
  ~90 fF of precharge gates, ~45 fF each of SAE, DONE and ISO and the address lines of a row change
  in every cycle. Still open, on signoff/pending with its figure: the next step is a shorter
  wordline pulse (a weaker pass gate lowers the bitline slope, so the row can close at a smaller
  swing) or column-gated wordlines.
- **The latch still sees less than half the bitline split at ISO.** With 2.0 um read pass gates and
  isolation, and WL to ISO of 71 to 229 ps at the corners' codes, the latch split at ISO is 0.39 to
  0.51 of the bitline split (read bench, extracted slice, run build/sweep), against the project's
  0.8 (review O4 + B3). Three attempts on the first cut (5.0 um devices, the split taken at SAE) are
  recorded above; this cut moved the isolation ahead of the tail and narrowed the devices for load
  and energy, which left the mux and isolation lag at ~50 ps against a shorter sense time. Still
  open, on signoff/pending with its figure.
- **The last read of the pattern and read benches could not be sampled.** With every pin behind its
  driver the clock edges arrive ~40 ps late, and the sampling point of the last read fell past the
  stop time (pattern bench, tt; read bench, ss and sf). Fix: both benches run 0.5 ns past the last
  cycle.
- **The column-split bench read wrongly at ss.** Its second read came 2.5 ns after the first, and
  SAE stayed high only 0.4 ns in the first; at ss the output latch did not flip in that time and
  the amplifier was not precharged before the next read (column-split bench, ss, run
  build/mc/colsplit_ss). Fix: the bench's reads follow the macro's 5 ns cycle.
- **make crossings stopped after its first point.** signoff exits non-zero when a row misses, and
  the stretch and pending rows miss. Fix: the target runs both points and fails at the end if
  either failed.
- **Faults patched into the slice's cells changed nothing.** write_pu_strong and write_wdrv_quarter
  gave exactly the unpatched flip times (CI run of 2026-12-25, first attempt): the macro benches
  simulate the extracted slice, and the patch only touched the schematic cell. Fix: the faults on
  the slice's cells draw the slice again from the patched cells before simulating. The 1.0 um
  pull-up of write_pu_strong then overlaps the cell's VDD rail and shorts Q to VDD, so that slice
  does not extract; the fault stays listed until the bit cell has a drawn variant for it.
- **The chain fault was not counted as caught.** With the chain started from WLEN, ISO and DONE rise
  before the row opens, so the row never opens; the read bench's post script stopped on the missing
  wordline edge, and a run with no figure does not count as a catch. Fix: a read whose row never
  opens prints t_wl_sae_ps as SAE less the end of the read's window (negative) and no other figure.
- **The hold bench lost its last read.** Like the read and pattern benches, it ended at the last
  clock edge, which the pin drivers delay (CI run, first attempt). Fix: it runs 0.5 ns longer.

## Read cycle, third cut

Figures in this section come from development runs of the read and energy benches on the macro with
the extracted slice, at the corner's supply and temperature unless stated.

- **The replica row lagged the addressed row by 60 to 100 ps.** The first version closed the replica
  from the clock by a NOR of GCLK and SAE in its driver's DONE input; that gate fell after the
  replica's predecode line, so RWL rose 105 ps after WL at ss, -40 C (70 ps at tt), and the chain's
  start moved with it. It also could not hold the replica open while SAE was high: the replica's
  predecoder still closed it from WLEN at the clock's fall (review J4). Fix: the replica's predecoder
  takes REN = NAND(GCLKB, SAEB), which rises beside WLEN and stays high until SAE has fallen; the
  replica driver is a plain copy of a row's again. RWL now follows WL by 28 to 36 ps at tt.
- **The read selects opened after the row.** With WLEN moved beside the precharge release, RSEL_B,
  which still waited for PRE_B, opened 160 ps after WL and 110 ps before ISO at tt, so the read lines
  joined a bitline split of ~500 mV and the latch held 0.21 of it at ISO (read bench, tt, code 6).
  Fix: the read enable is taken from GCLK, the latched WE and the end of the sense pulse; RSEL_B now
  falls 50 ps before WL at tt.
- **DONE was slow and heavy.** As a NOR of the starved node and a write block with two series p 12
  devices, DONE rose with a 150 ps edge into ~60 fF, and the row closed 240 to 260 ps after ISO at
  ss, -40 C against 250 ps. Fix: the chain itself is held off in writes by a read-enable device under
  its starved stage, so DONE is a plain inverter of the starved node (p 6.0), and the row drivers'
  DONE devices were cut to p 0.8 and n 0.5; the row closes 133 ps after ISO at tt and 210 ps at ss.
- **The first sense pulse was three times longer than needed.** Four long-channel stages at 0.5 um
  held SAE for 945 ps at tt, and a minimum inverter into 7.5 um of gate added ~300 ps to the pulse's
  end at ss (review J6). Fix: three stages at 0.3 um and one inverter, a nand that ends the pulse
  state as soon as ISO falls, and drivers sized for their loads: SAE lasts 516 ps at tt and 765 ps
  at ss, -40 C.
- **SAE came after the row had closed, and the model's bitline split missed by 24 %.** With SAE four
  stages behind ISO (207 ps at tt, 317 ps at ss), the row closed before SAE, so the bitline split at
  SAE was no longer on the ramp that the model extends (trim bench at tt: split_error_pct 24.3).
  Fix: SAE is two stages behind ISO (91 ps at tt, 152 ps at ss), ahead of the row's close. The
  model still read 10 to 18 % low (trim bench at tt, ss and fs: 11.7, 10.2 and 15.0 %), because SAE
  lands after ISO has taken the latch's load off the read lines and the bitline ramp has steepened.
  Fix: the model fits a second slope over the 50 ps after ISO (gavsa_model.fit_after); 0.7 to 2.8 %
  at the five corners (CI run of 3bb3b4a).
- **The trim search did not return its own table.** Read at the table's code 6, it chose tt 3, ss 2,
  ff 2, sf 6, fs 3; read at those, it chose 0, 0, 0, 2, 0; read at those, 0 at every corner (make
  codes, three runs). The read path's lag is modelled as one delay fitted at the read's code, so a
  read at a higher code predicts less latch split at the lower codes. The table holds the search's
  last answer, which the CI run's search returned unchanged at every corner; the lag's model across
  codes is left for the next change to the read path.
- **The trim bench stopped at ss.** Code 7's SAE at 1.08 V, -40 C came 1.51 ns into the read, past
  the read's 1.4 ns stop, once DONE loaded the starved node (make codes, first run). Fix: the reads
  stop at 1.8, 1.5 and 1.3 ns at 1.08, 1.2 and 1.32 V.
- **A write's flip grew from 0.15 to 0.68 ns at ss.** The wordline now rises beside the precharge
  release while WDEN still waits for PRE_B, so the write driver starts pulling after the wordline
  is up (the selected bitline is at 1.147 V when WL is half up; write bench, ss, 1.08 V). It stays
  within the 0.8 ns row (0.685 ns, CI run of 3bb3b4a); WSEL straight from the clock gate would
  take ~0.15 ns off at ss.
- **The output latch took up to 0.73 ns from SAE to Q at ss.** Its X node rose through a 0.3 um
  keeper alone after XB was pulled down. Fix: set and reset both drive XB, which drives Q through
  one inverter (0.36 to 0.41 ns at ss). Still over the plan's 0.35 ns at ss: the amplifier's losing
  node takes 105 to 140 ps to pass 0.3 V, and the detectors must keep a low trip point so the
  winning node's dip is not read.
- **The read lines were 10 mV off VDD when the next read's row rose.** The measure first sampled the
  latch and read lines when the next wordline reached 10 % of VDD, after RSEL_B had already opened
  and its gate charge had kicked the read lines (read bench, tt, rest_mv 10.0). The lines were at
  rest at the clock edge (0.2 mV at tt, 4.1 mV at ss, -40 C). Fix: rest_mv is taken at the clock
  edge of the next read.
- **The energy per read is still over 2 pJ.** The first version of this cut read at 2.52 pJ at tt,
  code 6: every block over its floor, the sense block alone 0.37 pJ. Cutting the precharge width
  from 0.6 to 0.25 um, DONE's load, the SAE taper, the reset devices, the latch drivers and the
  A[5:4] predecoder took it to 2.221 pJ at code 0 (CI run of 3bb3b4a). By block (make energy on
  3bb3b4a, tt, code 0): control 1.03 pJ (sense pulse 0.36, precharge 0.20, latches 0.19, clock 0.09,
  enables 0.08, selects 0.08), replica path 0.34, row path 0.19, slices 0.66. Cause: the
  periphery's own loads, not the bitlines (review K1): closing the row 0.15 ns earlier raised the
  unselected bitlines' low from 0.11 to 0.23 V and saved 0.02 pJ. Met in the fourth cut (below).

## Read cycle, fourth cut

Figures in this section come from development runs of the read, chain and energy benches on the
macro with the extracted slice (the chain bench is schematic), at the corner's supply and
temperature unless stated.

- **The third cut's energy cause was wrong.** Its entry gave the 2.221 pJ read to every unselected
  bitline falling to ~0.1 V (corrected above). Closing the row 0.15 ns before ISO
  raised those bitlines' low from 0.11 to 0.23 V and saved only 0.02 pJ (review K1). The account by
  net (doc/energy_account.md) puts the energy in the periphery's own loads, drawn as C V^2 with little
  short-circuit current: PRE_B (82 fF), ISO, DONE, the read selects, RST_B and SAE (50 to 57 fF
  each), the clock and the address latches, the sense latch nodes and the output latch; the bitlines
  of the open row hold about a tenth. Fix: loads cut where the design chooses them (below), not
  the bitlines' swing.
- **The chain barely moved with its code when it started from the replica's select.** The select is
  the replica NOR3's output, whose rise through three series PMOS took 150 ps, and the starved
  stage's precharge PMOS shared that input, so the starved node fell only once the select was nearly
  at VDD: IN to DONE was 180 ps at code 0 and 234 ps at code 7 (range 1.30, chain bench, tt). Fix:
  the chain starts from the replica predecode line (RPB), three stages ahead of RWL, through one
  inverter that trips early on its fall.
- **Codes 3 and 4 gave the same delay.** The trim decode inverters (p 0.3, n 0.15) were too weak for
  the long starving gates: as the starved node fell, TB2 dipped to 0.77 V through the gates' overlap,
  so group 4 starved less (DONE 288.9 and 288.0 ps at codes 3 and 4, chain bench, tt). Fix: the
  decode inverters are p 1.0 and n 0.5; steps 7 to 92 ps at tt.
- **A 1.2 ns low phase after a read lost the next read at ss, -40 C (review M4).** The input
  latches reopened only when RWL fell, 0.79 ns after CLK fell, and then took 0.5 ns to pass the new
  address, so row 15's predecode lines settled 0.4 ns after the edge and DONE closed the row before
  it rose (8 of 12 reads, read bench at ss, 1.08 V, -40 C, CLK high 2.8 ns). Fix: in a read the
  latches open at GCLK's fall once the sense pulse has ended (LOPEN = NOR(GCLK, RWL and RST_B)), long
  after DONE closed the row; the pulse's end state clears on NOR(GCLK, RWL), so LOPEN does not
  glitch. The precharge and read-enable gates take RST_B directly (PRDB and its inverter are gone).
  12 of 12, read_rest 4.9 mV.
- **Code 0 opened the row only partly (review M1).** With the chain from RPB and the first unit
  sizes, DONE rose before the row was fully up: WL peaked at 0.37 to 0.54 of VDD at ss, -40 C, and
  the bitline split was 3 to 5 mV. Fix: longer starving units and a faster close path; at code 0 the
  row now peaks at 96 to 101 % of VDD at ss, tt and ff, 1.08 V, -40 C (new row row_full at ff).
- **The code range was first too narrow, then too long at code 0.** With a base of two units the
  delay runs as 1/(9 - code), so the low codes were 8 to 10 ps apart and tt's code came out 5 to 6
  by the model; longer units lengthened code 0 as well, so ff's code 0 froze 115 to 122 mV at 1.08 V,
  -40 C against the ~96 mV (0.8 x 120 mV) that the plan allows. Fix: one base unit (range 8:1 on the
  starved part), units 0.15/1.4 um, and a faster close path (the row driver's DONE NMOS 0.6, first
  inverter's PMOS 3.0, last inverter's NMOS 4.5). At 1.08 V, -40 C code 0 freezes 95 mV at ff and 50
  mV at ss, and tt needs code 4 (131 mV; code 3 gives 112 mV).
- **Halving the SA tail saved nothing.** The slices' energy fell from 0.557 to 0.550 pJ: the latch
  nodes fell more slowly, and the output latch's detectors drew that much more while they crossed
  (per-device supplies on a scratch copy of the energy deck, tt, code 3).
- **The energy row, three attempts at the plan's 1.4 pJ.** (1) SA tail, output latch SAE devices and
  SAE's driver cut for a frozen split: 2.121 to 2.058 pJ at code 3. (2) Isolation 2.0 to 1.0 um,
  read pass PMOS 2.0 to 1.4 um, detectors, the output latch's reset PMOS, PRE_B's NMOS, GCLKB's nand,
  the read-select nor2s, the predecoders' address and enable devices, the DONE devices of the row
  drivers and the DONE driver: 2.120 to 1.979 pJ at code 4. (3) The replica row at half length with a
  half-size driver (8 cells, k = 0.5), which still falls with or after the addressed row: 2.086 to
  2.020 pJ at code 4 (with part of (2)). The energy row (2 pJ) is met; the 1.4 pJ budget is not:
  what is left is the C V^2 of nets that every read must swing, listed in doc/energy_account.md.
- **The latch held 0.79 of the split at ISO at fs.** With the final codes the fs read (1.32 V,
  105 C, code 5) froze 534 mV at the row's close, and the latch, behind the slow PMOS of the read
  pass and isolation gates, held 353 mV of the bitlines' 448 mV at ISO (split_ratio 0.787; read
  bench, all corners). Trials on a copy of the fs run: isolation 1.6 um 0.832, read pass 2.0 um
  0.821, ISO's delay 60 ps longer 0.836 (access +56 ps at fs, more at ss). Fix: isolation PMOS 1.6
  um (tt energy +9 fJ).
- **The latch nodes sat 11 mV above VDD at the next edge at ss, 105 C (read_rest 11.21 mV).** The
  latch reset ended when the replica row was down (RST_B from the end state, cleared on NOR(GCLK,
  RWL)); RST_B's rise kicked both latch nodes and the read lines about 10 mV above VDD through the
  reset gates, and at ss, 105 C the kick came 0.3 ns before the edge and had not leaked away (at tt
  it came 1.3 ns before and was gone; read bench, all corners). Tried: (1) RST_B held low to the
  next access by one OAI: 1.16 mV, but precharge release and the read selects moved two stages
  later, the split fell a third at tt and ff and ss access grew 36 ps; (2) a separate latch reset
  net from an OAI on END, IDLE and SAEB: 2.0 mV, but the OAI loaded SAEB and the extra net cost
  energy (2.007 pJ at tt, over the 2 pJ row; access_stretch 2.516 ns). Fix: the latch reset gates
  ride on PRE_B, whose logic is the same (on in the idle time and from the pulse's end, off two
  stages after GCLK): read_rest 2.19 mV at ss, energy 1.953 pJ at tt, access 2.460 ns at ss, 105 C.
- **CLK to WL grew from 0.66 to 0.82-0.84 ns at ss, over the plan's 0.7 ns, and SAE to Q from
  0.43 to 0.53-0.55 ns (CI run of ea0f0a2, read bench at ss).** Not a row, so nothing stopped it;
  found in the final run's figures. Cause: the energy attempts above cut the wordline's rise path
  (predecoder EN NMOS 2.5 to 2.0 um, address NMOS 1.5 to 1.0, PMOS 1.0 to 0.8; the row driver's
  DONE PMOS 0.8 to 0.6 in the NOR3's series pull-up, and its first inverter's PMOS 2.0 to 3.0, a
  larger load on SEL, for a faster close) and the sense latch's output path (tail, detectors,
  output latch); which change costs what was not measured. Access is 2.46 ns at ss against the
  3.5 ns limit and the 2.5 ns stretch. Not fixed in this cut: CI ran once, at the end, on these
  cells.
- **make mc stopped: 30 of 30 column split runs failed (make mc on ea0f0a2).** The column split deck
  still set start states on the cells of replica row copies 2 and 3, which the half-length replica
  row no longer has, and signoff counts ngspice's "IC on non-existent node" as a failed run. Fix:
  those start states removed from benches/colsplit.sp. benches/trim_read.sp carries the same stale
  lines; its runs go through model/trim.py, which does not stop on the warning, and ngspice ignores
  the lines, so the CI run's trim figures stand; the lines are left for the next change to the trim
  decks, since CI ran once, on ea0f0a2. Then the ss column split gave no split for any seed: the
  deck's 2.5 ns window closed before the output latch decided (access 2.46 ns at ss). Fix: the deck
  gives ss a 3.5 ns window in a 7 ns cycle.

## Error budget, trim search and BIST

- **The model's split sat 15 to 24 % under the transistors.** The first ramp fit took the bitline
  differential from 20 to 100 mV; the ramp steepens after that, as the wordline finishes rising and
  once ISO takes the latch off the read lines, so the line through its start under-reads the split
  at SAE (339.5 mV on transistors against 278 mV from the fit at tt, 1.2 V, 27 C, code 5, trim read
  on the extracted slice, run build/t7/read_1.2_27). Fix: the fit window is 50 to 250 mV, where SAE
  lands at the codes in use (3 to 9 % at tt over the nine V, T points, run build/t7/trim_tt).
- **The first mismatch deck of the trim command cost 2.3 s a sample and transient.** It placed one
  whole column (16 cells, four precharges, every bench driver) a sample; 30 samples and a bisection
  would have taken more than 15 minutes a corner. Fix: the 15 idle cells' pass gates are lumped by
  the level behind them, the other columns' bitlines and the write lines rest at VDD, the static
  pins are shared, and the access starts 0.1 ns after time zero (0.9 to 1.0 s a sample and run, run
  build/t7/batch).
- **The secant search on the latch differential 25 ps after SAE did not find the trip.** At that
  moment the latch still follows its input split, so the differential changes sign where the split
  does, not where the decision does (tt, seed 3: the differential was +0.07 mV while the latch
  decided 0). Fix: the differential 80 ps after SAE, when regeneration has amplified the split less
  the offset about seven times at tt; each sample's trip is where it crosses zero.
- **The search landed on the trip from one side and was taken as unconverged.** With the
  differential linear near the trip, the secant's run read -0.07 mV and the next -0.00 mV, both
  below zero (tt, run build/t7/batch). Fix: a run whose differential is within 2 mV of zero counts
  as the trip; otherwise two runs on opposite sides within 5 mV of bitline split are needed.
- **At ff one sample did not close in after three runs.** Its latch leaned hard (-208 mV at no
  split), the differential saturates there, and the secant through two saturated runs overshot to
  +3.5 mV, 43 mV of split from its partner (make codes, log build/t7/codes.log, ff, sample 27). Fix: the search runs
  until every sample has closed in, at most five runs.
- **The noise run stopped.** ngspice's .noise needs an AC value on its input source; the supply had
  none. Fix: the supply carries `ac 1`; the figure used is the integrated output noise, which is the
  rms voltage (checked on an RC of 1 kohm and 10 fF: 0.643 mV, the kT/C value).
- **The search's codes moved with the committed table.** The split samples first ran at the table's
  code and their spread was scaled with the split as one fraction; at a higher code the fraction is
  smaller, so the choice followed the table it was meant to check (make codes, logs
  build/t7/codes.log, ff_only.log and codes2.log: ss 5 then 6, ff 6 then 5, sf 7 then 6). Fixing the
  samples at code 4 instead made the fraction overstate the spread at high codes, where the read
  path's lag no longer grows with the split: Cpk could not pass 1.79 at sf at any code (log
  build/t7/codes3.log). Fix: the same 30 samples are read at codes 3 and 7, and each is moved along
  its own ramp to the code in question.
- **fs flipped between codes 4 and 5.** tau is fitted at the read's own code, and code 4's Cpk came
  out 2.02 from a read at code 3 and 1.96 from a read at code 4 (make codes, log
  build/t7/codes4.log, and run build/trim/all of build/t7/codes5.log). Fix: a code away from the
  table is read again at that code, and where the two reads disagree the higher code, the one that
  holds at its own read, is taken.
- **At ss the split samples at code 7 had not decided by 1.4 ns.** Fix: their transient ends 0.6 ns
  after code 3's last SAE.
- **With the amplifier's pair at the least size, one sample's trip lay past the search's 250 mV
  clamp** (planted fault sa_minpair_cpk at tt, sample 27). Fix: the clamp is 0.8 V of bitline split,
  so a planted fault ends in a figure, not a crash.
- **CI took 217 CPU-minutes, past its 200.** The CI run of 5b2fd04 (33 min 33 s on 8 cores) added
  the trim search at five corners (about 18 minutes of runs), its planted faults (two command faults
  each with its own clean run, about 10 minutes) and the flow (2 minutes) to the 158 to 188
  CPU-minutes of the runs before; the three planted faults that catch nothing took 22 minutes of
  runs. Fix: those three are planted only at a release (release = true) and stay listed on
  signoff/pending; both trim command faults run `make trim CORNER=sf`, so they share one clean run;
  the offset bench starts its access 0.1 ns sooner and stops at 1.3 ns instead of 1.6 ns (offsets
  within 0.03 mV on two seeds, run build/t7/off3 against build/t7/off2).
- **The trim read kept 25 to 28 % more split than the macro's worst read.** It read row 4 of column
  0 (a 0), while the read bench's least split comes from word 63 (row 15, column 3, a 1): at tt its
  bitline ramp rises at 1.33 mV/ps against 1.57 mV/ps for word 0, and SAE comes 16 ps sooner after
  its wordline (read bench at tt, CI run of 0fa3e39: 275 mV against 391 mV for word 0). The model,
  fitted to the trim read, was 22 to 32 % above the macro's worst read. Fix: the trim read reads
  word 63; the search then moved ff from code 5 to 6, sf from 6 to 7 and fs from 5 to 6 (make codes,
  logs build/t7/codes6.log and codes7.log).

## Documents

- **The documents overstated the read margin.** The split and latch split given as the least over
  slices and reads were those of BL0 and BLB3, the two outer bitlines that the read bench pulls
  down, and the model's agreement with the transistors (2.3 to 4.6 %) was that with word 63's read
  on BLB3. The six inner bitlines carry the next column's coupling and split less, and no bench
  here measures their split. The trim bench takes its offsets from the latch differential 80 ps
  after SAE, which stands in for the trip only where the latch has begun to regenerate by then; at
  ss and sf its offset sigma (2.23 and 4.56 mV, CI run of ea0f0a2) lay well below the offset
  bench's (8.07 and 8.00 mV, make mc), so the Cpk and failing dies there were optimistic. The
  datasheet's "slope sigma" was the split spread at code 7, not at the table code, and the Cpk has
  not been held against the whole macro's own mismatch reads. Fix: the README and the datasheet
  name the bitlines, the read and the code that these figures hold for, and mark the ss and sf Cpk
  as optimistic. No circuit, bench, model or limit changed, and no new run was made.
- **The energy per read named no input activity.** The read bench holds D and WE low while every A
  bit changes, so its 1.953 pJ at tt (CI run of ea0f0a2) is met with D held. A D input that moves
  during a read cycle toggles the input latches, which open in every low phase, and adds their
  energy. Fix: the results tables and the datasheet's energy caption say so.
