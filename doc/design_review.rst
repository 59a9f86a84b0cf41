GAVSA design review
===================

The plan was reviewed before any circuit was built, the first cut was reviewed again with its
netlists, waveforms and read energy by block, the extracted macro was reviewed (G1 to G11) and its
revised plan read by one more reviewer (H1 to H5), and the planned netlists of the third cut of the
read cycle were reviewed before they were built (J1 to J7). The third cut was reviewed on the
extracted macro (K1 to K9), its revised plan read by one reviewer (L1 to L5), and the planned
netlists of the fourth cut were worked through by one more reviewer with no part in them, by
simulation at the worst corner's cases (M1 to M10). Each finding below has its failing case, its
severity, the fix (or the reason there is none), the test or run that covers it and the last
result of that test. Results name their run and say whether they come from the schematic, the
extracted slice or the model. "CI" is the `signoff run` of the last `.ci/run` that the README's
results table names; "pending" marks an item on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 22 18 25

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Last result
   * - R1
     - A command bench's header loads nominal MOS sections, so every seed gives one offset and Cpk is huge.
     - high
     - The trim command builds its own header from signoff's with every MOS section swapped for its _mismatch twin and fixed seeds; its 30 samples are separate instances of one column; it stops and prints seeds_distinct = 1 when every sample gives one figure.
     - row trim_seeds (trim bench, every corner); fault trim_mismatch_dropped; trim prints sigma_o_mv
     - 30 distinct samples at every corner; offset sigma 5.11 (ss) to 7.44 mV (ff), 6.69 mV at tt against 8.45 mV from the offset bench (trim bench, schematic column, CI run of 3bb3b4a); trim_mismatch_dropped caught (same run)
   * - R2
     - The code is chosen at V, T points that no transistor run checks; a model from WL 50 % is ~50 % optimistic.
     - high
     - The model fits the ramp's slope and intercept to the bitline differential of a slice read at each of the nine V, T points and is held against the transistors' split at SAE at all nine, at the chosen code.
     - row model_split (trim bench, every corner)
     - worst 2.78 % (fs, limit 15 %); 0.74 to 2.78 % at the five corners with the ramp's second slope after ISO (trim bench, model against the extracted slice, CI run of 3bb3b4a)
   * - R3 + O5
     - A symmetric cell or latch starts metastable; a write flips a cell already there; a read's Q never moves.
     - high
     - Cells, latches and Q start opposite to what the edge produces (benches/gen_ic.py); CLK starts low; reads go 0, 1, 0.
     - rows read_start, pattern_start, write_start; faults write_pu_strong, write_wdrv_quarter, read_q_preset
     - read_start 4 of 4, pattern_start 1, write_start 16 of 16 at every corner (extracted slice, CI run of 3bb3b4a); read_q_preset caught; write_pu_strong and write_wdrv_quarter not caught, so planted only at a release (pending)
   * - R4 + O2
     - RSEL_B ungated opens the read path in a write; Q glitches while nobody reads.
     - high
     - RSEL_B in reads only; separate read and write lines; gavsa_dout moves only while SAE is high.
     - hold bench at ff and fs: rows q_hold, read_lines_shut; fault hold_rsel_ungated
     - q_hold at most 0.098 % of VDD, read_lines_shut at most 4.90 % of VDD at ff and fs (hold bench, extracted slice, CI run of 3bb3b4a); hold_rsel_ungated caught
   * - R5
     - A swapped line of trim/codes.sp or reversed TRIM bits runs every bench at the wrong code.
     - medium
     - Every bench prints trim_code and its WL-to-SAE delay; the chain bench and the trim bench each time a chain copy on the table's bits against the copy wired to the table's code; the trim bench fails where the table differs from its search.
     - rows chain_code (chain bench) and trim_table (trim bench), every corner; faults trim_bits_reversed (chain_code) and codes_sf_fs_swapped (make trim CORNER=sf)
     - chain_code 1 and trim_table 1 at every corner (CI run of 3bb3b4a); with code 0 at every corner neither trim_bits_reversed nor codes_sf_fs_swapped changes a code, so both are planted only at a release (pending)
   * - O1
     - The input latches reopen before the row closes; the next address opens a second row during a write.
     - high
     - WE, A and D latch on LOPEN = CLK low and replica row low; precharge on LOPEN too.
     - hold bench: rows wl_unaddressed, hold_reads
     - wl_unaddressed at most 0.44 % of VDD, hold_reads 12 of 12 at every corner (hold bench, extracted slice, CI run of 3bb3b4a)
   * - O3 + B1
     - The chain started at GCLK races the decoder; codes 0 to 4 fire SAE before the wordline.
     - high
     - The chain starts from a replica row driven like a real row; code 0 at least 40 ps after WL.
     - row sense_after_wl (read bench, code 0, ff); fault chain_from_gclk
     - code 0 at ff: SAE 173 ps after WL (read bench, extracted slice, CI run of 3bb3b4a); chain_from_gclk caught: the row never opens and SAE comes first (same run)
   * - O4 + B3
     - The mux and isolation lag the bitlines, so the latch decides on less split than the bitlines show.
     - medium
     - Mux and isolation sized with the read line's load; the model fits the ramp's intercept t0, not WL 50 %, and the lag tau from the latch split at ISO in the same read.
     - row split_ratio (read bench, both splits at ISO); fault read_pass_minwidth; the model's t0 and tau (trim bench)
     - unmet: 0.46 (fs) to 0.54 at each corner's code (read bench, extracted slice, CI run of 3bb3b4a); the fault has no passing item to turn, so it is planted only at a release (pending)
   * - B2
     - The Cpk leaves out the split's own spread and counts failure one-sided.
     - high
     - sigma_m includes offset, noise and split spread; failure 2 Phi(-3 Cpk) a pair, 256 times a die.
     - Cpk extractor and the model's pytest (tests/test_model.py); row cpk (trim bench, every corner)
     - pytest passes (known mean offset, both polarities, a factor of 2, a swapped sign, both orders of a worst, garbled input); Cpk 2.485 (sf) to 2.799 (ss) at code 0, the worst point 1.08 V and -40 C at every corner (trim bench, model, CI run of 3bb3b4a)
   * - B4
     - The pattern bench may take hours; a naive trim search is 360 transistor points a corner.
     - medium
     - Time the benches, set minutes, keep faults off long benches.
     - README run-time table from the CI run
     - the whole CI run of 3bb3b4a took 36 min 35 s and 188.9 CPU-minutes on 8 cores (the run of 5b2fd04 took 217.2 and was cut back, doc/failures.md); the pattern 17.3 to 20.8 minutes a corner, the trim search 5.8 to 6.0 (README, Bench run times)
   * - Case 1
     - Inputs need a hold time after CLK rises, but no figure was given or checked.
     - medium
     - Setup 0.3 ns and hold 0.5 ns in the pins table; the pattern bench moves every input at those limits.
     - pattern bench at every corner (rows pattern, typ)
     - 256 of 256 bits at every corner with its code, inputs moved at the setup and hold limits (pattern bench, extracted slice, CI run)
   * - F1
     - The row stayed open 0.61 ns past SAE at tt; every 0-side bitline fell to ground.
     - high
     - DONE into the row drivers' first stage (a NOR3), the path sized for that edge.
     - rows row_close (tt, 200 ps) and row_close_all (400 ps)
     - at most 40 ps at tt and 66 ps at ss after SAE, since DONE now closes the row from ISO (read bench, extracted slice, CI run of 3bb3b4a)
   * - F2
     - Code 0 gave 2.6 to 3.9 times the needed split at every corner; the chain trimmed by load.
     - high
     - A starved chain with parallel starving devices; the fixed part of WL to ISO shortened.
     - make sweep and trim/gen_codes.py; row trim_monotonic
     - codes 0 at every corner from the trim search (CI run of 3bb3b4a); chain least step 2.21 ps at ff (row trim_monotonic, same run)
   * - F3
     - Isolation and tail shared one SAE edge; the latch regenerated while tied to the read lines.
     - high
     - ISO one stage ahead of SAE's last driver; SAE falls two stages after CLK.
     - row iso_first (read bench, every corner)
     - at least 38 ps (ff) with each corner's code (read bench, extracted slice, CI run of 3bb3b4a)
   * - F4
     - 5 um read pass gates and isolation put 25 fF on each read line and 57 fF on RSEL_B and SAE.
     - medium
     - Read pass gates and isolation 2.0 um.
     - row split_ratio; rows energy and energy_budget
     - split_ratio unmet (see O4 + B3); read energy 2.221 pJ at tt, unmet (CI run of 3bb3b4a, pending)
   * - F5
     - The offset was measured through ideal switches with a 30 ps ideal SAE.
     - high
     - The offset bench behind the real column with a copy of the ISO and SAE drivers; bisection in one run.
     - row offset (30 seeds, tt); fault offset_sa_minpair
     - offset sigma 8.68 mV at tt, 30 seeds (offset bench, CI run of 8fb295b); offset_sa_minpair caught there only because 5 of its 30 searches did not converge (the least-size pair's offsets pass the bench's 160 mV bracket of bitline split), which is no clean figure; the same patch fails the trim search's Cpk at sf cleanly (sa_minpair_cpk: Cpk 0.98, CI run of 8fb295b)
   * - F6
     - Pins driven by ideal 50 ps sources.
     - medium
     - A bench driver of two sg13_lv inverters on every pin (benches/pindrv.sp).
     - every macro bench
     - every macro bench, the offset, column split, chain and slice benches drive their pins through bench drivers
   * - F7
     - The energy row read one row only; a row change adds 50 to 70 fJ.
     - medium
     - The read bench changes the row on every read; e_read_pj is the worst read.
     - rows energy, energy_budget; make energy
     - 2.221 pJ at tt with code 0 (read bench, extracted slice, CI run of 3bb3b4a), over the 2 pJ limit and the 1.4 pJ budget (pending)
   * - F8
     - No wire on WLEN, AL, DL, SAIN, or RWL to the control block and chain.
     - medium
     - An estimated wire on every net between blocks (cells/levels.py); the slice's wires extracted.
     - levels.py; rows access, row_close
     - estimated wires on WLEN, AL, ISO, DONE, RWL, DL and the edges of the slices (cells/levels.py); the slice's own wires extracted
   * - F9
     - WDEN and WSEL arrive after the wordline; a write starts as a read.
     - low
     - None required by a row (flip well inside 0.8 ns); write energy recorded.
     - row write
     - flip at most 0.685 ns at 1.08 V (ss), now that the row rises beside the precharge release and WDEN still waits for PRE_B; a write costs 1.32 to 1.34 pJ (write bench, extracted slice, CI run of 3bb3b4a)
   * - F10
     - CI took 90 of its 120 minutes and would not fit 2 cores.
     - high
     - trap, klu and reltol 1e-3 on the pattern bench; trap and klu on the others; faults on short benches; the sweep out of CI.
     - README run-time table from the CI run
     - 188.9 CPU-minutes and 36 min 35 s wall for the whole CI run of 3bb3b4a, under 200 CPU-minutes; five planted faults run only at a release (README, Bench run times)
   * - F11
     - Comments were design histories, some wrong.
     - low
     - Cells rewritten to the style paragraph; histories moved to doc/failures.md.
     - read at the next review
     - cells rewritten; not yet read at a review
   * - F12
     - The model took the split at SAE, but the latch freezes at ISO.
     - high
     - s_SA = S (t_ISO - t0 - tau) in model/gavsa_model.py; the chain bench prints t_iso_ps per code.
     - row model_split; the trim bench's latch split against the read's latch split at ISO
     - model_split met at every corner (worst 2.78 %, CI run of 3bb3b4a); at each read's own code the model's latch split equals the read's by the fit of tau
   * - F13
     - Narrow read pass gates leave the latch ~20 mV of a 120 mV bitline split.
     - high
     - Chain and read path sized for the latch split at ISO; the code is now the trim search's, which holds Cpk 2.0 at the latch over the whole range.
     - split_ratio; the trim search (row cpk)
     - code 0 at every corner (trim search, CI run of 3bb3b4a); at the worst point (1.08 V, -40 C) the latch holds 68 to 77 mV at ISO, Cpk 2.485 to 2.799 (model, same run)
   * - F14
     - Row close in 0.2 ns at ss and a 45-minute CI fail on arithmetic.
     - medium
     - Row close 0.2 ns at tt and 0.4 ns at every corner; CI held to 200 CPU-minutes.
     - rows row_close, row_close_all; README run-time table
     - row close as F1; CI as F10
   * - G2
     - No clock headroom at ss: at a 4 ns period the latch held its last decision at the next edge and 8 of 12 reads failed at 3.3 ns; SAE was gated by CLK and precharge began 1.57 ns after CLK fell.
     - high
     - A self-timed SAE pulse from ISO, ended by ISO delayed; the sense latch's own reset and, in a read, precharge start once SAE is down; the replica row stays open while SAE is high (REN).
     - the read bench runs at 250 MHz at every corner: rows read_reads (12 of 12) and read_rest (latch nodes and read lines within 10 mV of VDD at the next read's edge)
     - 12 of 12 reads at every corner at 250 MHz; at the next read's edge the latch nodes and read lines are at most 1.62 mV from VDD at the corners (ss), 3.82 mV at ss, -40 C (read bench, extracted slice, CI run of 3bb3b4a)
   * - G3
     - 2.176 pJ a read at tt; control took 1.01 pJ with crowbar-limited drivers.
     - high
     - Drivers sized by fan-out with sharp inner edges, precharge devices 0.25 um, DONE from the chain on fewer devices, the sense latch's reset at 0.3 um, smaller latch drivers and A[5:4] predecoder.
     - rows energy and energy_budget; make energy by block
     - 2.221 pJ at tt, code 0, against 2 pJ: unmet, pending (read bench, extracted slice, CI run of 3bb3b4a); by block, control 1.03, replica path 0.34, row path 0.19, slices 0.66 pJ (make energy on 3bb3b4a, run build/energy)
   * - G4
     - The row stayed open ~0.4 ns at ss and every unselected bitline fell to ground.
     - high
     - DONE from the chain's starved node, beside the ISO driver, into the row drivers.
     - rows iso_close (150 ps at tt) and iso_close_all (250 ps)
     - the read row falls 130 ps after ISO at tt and at most 208 ps at the corners (ss); SAE to the row's fall at most 66 ps (read bench, extracted slice, CI run of 3bb3b4a)
   * - G5
     - CLK to WL 0.92 ns at ss, 1.2 V (ten stages); SAE to Q up to 0.73 ns.
     - medium
     - WLEN from GCLKB beside GCLK, the row address decoded in the low phase; the output latch's set and reset both drive XB, which drives Q through one inverter.
     - rows access and access_stretch; the read bench prints t_clk_wl_ps and t_sae_q_ps
     - CLK to WL 824 to 842 ps at ss (budget 0.7 ns, missed again: 662 to 673 ps in the CI run of 3bb3b4a, lost to the fourth cut's smaller predecoders and row drivers, doc/failures.md); SAE to Q 528 to 552 ps at ss (budget 0.35 ns, missed; 420 to 430 ps in the third cut); access 2.460 ns at ss (limit 3.5 ns and stretch 2.5 ns met) (read bench, extracted slice, CI run of ea0f0a2)
   * - G10
     - make typ stopped on a fresh clone: no drawn slice.
     - medium
     - Every target that simulates the macro depends on build/layout/gavsa_slice.gds, drawn by layout/slice.tcl from its cells.
     - make typ on a fresh clone
     - a fresh clone of 3bb3b4a drew the slice and read 256 of 256 bits at tt under `make typ` (20 min 49 s)
   * - H1
     - Precharge and the latch reset could not start within 0.3 ns of CLK falling (ten gates to PRE_B; no reset in the latch).
     - high
     - The latch's own reset (PMOS pair and equaliser on RST_B) at the end of the SAE pulse, precharge in a read from that reset, the replica closed from GCLKB and SAE through its predecoder.
     - row read_rest at 250 MHz, every corner
     - as G2: precharge in a read starts from the latch reset ~0.3 ns after SAE falls at tt; read_rest at most 1.62 mV at the corners (CI run of 3bb3b4a)
   * - H3
     - The block budgets sat below the C V^2 floors of the loads.
     - medium
     - Loads cut where the design chose them (precharge width, DONE's devices, reset devices, latch drivers); the remaining floor is set by the unselected bitlines.
     - rows energy and energy_budget; make energy by block
     - as G3
   * - H4
     - With DONE two gates after ISO the row fell 0.17 ns after ISO at tt and 0.23 ns at ss.
     - medium
     - DONE is an inverter of the starved node beside the ISO driver, and rises ~15 ps before ISO's 50 %.
     - rows iso_close and iso_close_all
     - as G4: DONE rises ~15 ps before ISO's 50 % at tt (development run of the read bench); iso_close 130 ps at tt, iso_close_all 208 ps (CI run of 3bb3b4a)
   * - H5
     - With CE low the input latches stay open and moving inputs toggle them.
     - low
     - Kept as built: the pins table says that moving WE, A and D inputs toggle the latches with CE low, and the datasheet gives that idle energy.
     - the hold bench prints e_idle_pj and i_standby_ua at every corner
     - an idle cycle with every A and D bit moving costs 0.24 pJ (ss) to 0.38 pJ (fs); standby current with CE low 0.46 uA (sf) to 1.18 uA (fs), 0.55 uA at tt (hold bench, extracted slice, CI run of 3bb3b4a)
   * - J1
     - The planned cells read at 2.52 pJ at tt: every block over its guidance, the sense block 0.32 pJ, slow edges into wide gates at X, PRE, PENDB and RDENB.
     - high
     - The sizing cuts of G3; DONE an inverter with the chain held off in writes; the SAE path and the read enable resized; make energy regenerates its deck from the cells.
     - rows energy and energy_budget; make energy
     - as G3: from 2.52 pJ to 2.221 pJ at tt; unmet, pending
   * - J2
     - The planned cells broke the chain, trim, offset and column-split benches' ports.
     - medium
     - Every deck moved to the new ports, with the macro's loads on DONE, RST_B, SAE and RWL; the trim read opens its row and replica through the macro's own predecoders.
     - the chain, offset, colsplit and trim benches in the CI run
     - chain, offset (30 seeds), trim and their faults ran at every corner in the CI run of 3bb3b4a; colsplit is run only by make mc and was checked at tt with 2 samples (development run)
   * - J3
     - RWL lagged the addressed row by 57 to 78 ps at ss (its driver's extra load and slot).
     - low
     - The replica driver is a plain copy of a row's again, opened through its predecoder on REN beside WLEN.
     - the trim read against the macro (RWL, ISO and SAE after WL); rows model_split and cpk
     - RWL 50 % 28 to 36 ps after WL at tt in the trim read and the macro (development runs); model_split at most 2.78 % (fs), cpk at least 2.485 (sf) (trim bench, model against the extracted slice, CI run of 3bb3b4a)
   * - J4
     - RCLOSE could not hold RWL while SAE was high: with a 1.3 ns CLK high phase the latches opened while SAE was still up.
     - low
     - The replica's predecoder takes REN = NAND(GCLKB, SAEB), so RWL, ISO and the latches wait for the end of SAE whatever CLK does.
     - the read bench at ss, -40 C with CLK high for 1.0 ns (run outside CI, thigh=1e-9)
     - with CLK high 1.0 ns at ss, -40 C: 12 of 12 reads, access 1.505 ns, SAE whole (read bench, extracted slice, development run at thigh = 1 ns); no row runs a short high phase
   * - J5
     - SAE to Q 0.40 to 0.55 ns at ss, over the 0.35 ns budget (G5 again).
     - low
     - The output latch rebuilt (set and reset drive XB, one inverter to Q); the rest is the amplifier's losing node, which must pass the detectors' low trip point.
     - the read bench's t_sae_q_ps
     - SAE to Q 528 to 552 ps at ss (426 ps at sf, 326 ps at tt), over the 0.35 ns budget; 420 to 430 ps in the CI run of 3bb3b4a; recorded in doc/failures.md (CI run of ea0f0a2)
   * - J6
     - SAE lasted 0.9 to 1.0 ns at ss and precharge began ~0.1 ns before SAE fell.
     - low
     - Three long-channel stages and a nand that ends the pulse state when ISO falls; precharge in a read starts from the latch reset, which waits for SAE to fall.
     - development runs of the read bench (SAE width, SAE fall to PRE_B fall); row read_rest
     - SAE lasts 516 ps at tt and 765 ps at ss, -40 C; PRE_B falls ~0.3 ns (tt) to 0.5 ns (ss) after SAE falls (development runs of the read bench); read_rest as G2
   * - J7
     - H5 was not addressed: an idle cycle with moving inputs draws 0.04 pJ at ss.
     - low
     - As H5.
     - as H5
     - an idle cycle with every A and D bit moving costs 0.24 pJ (ss) to 0.38 pJ (fs); standby current with CE low 0.46 uA (sf) to 1.18 uA (fs), 0.55 uA at tt (hold bench, extracted slice, CI run of 3bb3b4a)
   * - K1
     - The third cut's cause of its 2.221 pJ read (unselected bitlines at ~0.1 V) was wrong: closing the row 0.15 ns earlier saved 0.02 pJ.
     - high
     - The cause corrected in doc/failures.md; the energy account by net (doc/energy_account.md, generated by doc/energy_account.py); loads cut in the sense path, output latch, isolation, read pass gates, predecoders, row drivers and replica row.
     - rows energy and energy_budget; make energy; doc/energy_account.py
     - energy 1.953 pJ at tt, code 4, met against 2 pJ; energy_budget 1.953 against 1.4 pJ, pending with its account by net and three attempts (CI run of ea0f0a2, read bench on the macro with the extracted slice)
   * - K2
     - The row closed 130 to 207 ps after ISO, so the latch held 0.46 to 0.54 of a split still growing.
     - high
     - DONE from the starved node closes the row first; ISO rises through a rise-only delay after it; SAE from ISO.
     - rows split_ratio and row_first (every corner)
     - split_ratio 0.854 (fs) to 0.969 (ff) at every corner; row_first 150 ps (ff) to 320 ps (ss) against 140 ps; iso_beside_done caught by row_first (CI run of ea0f0a2)
   * - K3
     - A delayed ISO delayed its own fall and the latch reset into the next cycle (read_rest 13.2 mV at ss in the trial).
     - medium
     - ISO falls through the nand3 on RST_B at the end of the SAE pulse; the latch reset starts with the precharge (PRE_B), two stages later, and holds through the idle time.
     - row read_rest (every corner) and the short-phase rows
     - read_rest 0.02 to 2.19 mV at every corner (ss the worst), read_high_short_rest 0.21 mV, read_low_short_rest 0.20 mV (CI run of ea0f0a2); the latch reset now rides on PRE_B, on from the pulse's end through the idle time (doc/failures.md, Read cycle, fourth cut)
   * - K4
     - CLK low 1.5 ns at ss, -40 C read 8 of 12: reset, precharge and the next select waited for ISO's fall.
     - high
     - Reset, ISO's fall and precharge start at the pulse's end; the input latches reopen at GCLK's fall once the pulse has ended (M4).
     - rows read_low_short and read_low_short_rest (ss, 1.08 V, -40 C, CLK low 1.2 ns)
     - read_low_short 12 of 12, read_low_short_rest 0.20 mV (ss, 1.08 V, -40 C, CLK low 1.2 ns; CI run of ea0f0a2)
   * - K5
     - The trim moved WL to ISO by 14 ps over codes 0 to 3 and the search returned code 0 everywhere.
     - high
     - The chain starts from the replica predecode line; the starved node carries only DONE's driver and the ISO delay's first gate; one base unit and groups of 1, 2 and 4 long units set the row's pulse.
     - rows chain_range (tt), trim_code_typical (tt), trim_code_top (every corner), trim_monotonic; faults trim_bits_reversed and codes_sf_fs_swapped back in CI
     - chain_range 2.457 at tt; codes tt 4, ss 5, ff 3, sf 4, fs 5 (trim_code_typical 4, trim_code_top 5 at most); trim_monotonic 6.7 ps a step at least (ff); trim_bits_reversed (chain_code) and codes_sf_fs_swapped (make trim CORNER=sf) caught (CI run of ea0f0a2)
   * - K6
     - The model gained 3.3 to 6.0 mV a code where the macro gained 1.6 to 2.8 mV.
     - medium
     - The model's two-capacitor form (s_BL at the close, the lag, charge sharing to s_inf), tau and C_L/(C_B+C_L) fitted per corner from the trim read's waveform after the close.
     - rows model_split and cpk (every corner)
     - model_split 2.3 % (tt) to 4.6 % (fs), cpk 3.45 (ff) to 6.73 (ss), every corner (CI run of ea0f0a2)
   * - K7
     - Hold needs 0.4 ns at ss, -40 C; the stated 0.5 ns holds with 0.1 ns to spare.
     - low
     - None needed by the specification.
     - the hold bench (row wl_unaddressed, hold_reads)
     - hold_reads 12 of 12 and wl_unaddressed at most 0.23 % of VDD at every corner (CI run of ea0f0a2); the 0.4 ns figure is the review's and was not measured again
   * - K8
     - make typ gave a new user 18 minutes with no word, and signoff's notes read as if the slice were schematic.
     - low
     - The README gives make typ's run time, where its results land and what the notes mean.
     - make typ on a fresh clone
     - typ 256 of 256 at tt on the clean clone of the CI run of ea0f0a2 (pattern bench at tt, 15.5 minutes of one core), and make typ itself on a fresh clone of ea0f0a2 with an empty HOME: 256 of 256 in 15 min 50 s; the README's Commands give the run time, where the results land and what "met on the schematic" means
   * - K9
     - CI was 13 CPU-minutes from its 200 cap.
     - medium
     - The README's run-time table gives each new row's minutes (18.9 in all). No bench or fault was cut for them: the macro benches ran 20 to 35 % quicker a run than in the 3bb3b4a run, for a cause not measured, and that paid for them; the margin is thin.
     - .ci/run under time
     - 196.1 CPU-minutes (user 11674 s, system 92 s; 34 min 26 s on 8 cores) in the CI run of ea0f0a2, 3.9 under the cap; the new rows and faults took 18.9 of them (README, Bench run times)
   * - L1
     - A 1.0 ns high phase would reset the chain before ISO (REN = GCLK or SAE leaves a gap).
     - high
     - The replica's enable is held by a set-reset state (HY) from GCLK's rise to the end of the pulse.
     - rows read_high_short and read_high_short_rest (ss, 1.08 V, -40 C, CLK high 1.0 ns)
     - read_high_short 12 of 12, read_high_short_rest 0.21 mV (ss, 1.08 V, -40 C, CLK high 1.0 ns; CI run of ea0f0a2)
   * - L2
     - Code 0 froze about twice the 120 mV need.
     - high
     - The chain starts three stages ahead of RWL from the replica predecode line, and the close path is faster; code 0 freezes 95 mV at ff, 1.08 V, -40 C (0.79 of the need) and 50 mV at ss.
     - rows trim_code_typical, trim_code_top, row_full; read bench at code 0 (development runs, 1.08 V, -40 C)
     - row_full 100.3 % of VDD and sense_after_wl 370 ps at ff, code 0 (CI run of ea0f0a2); codes tt 4, ss 5, ff 3, sf 4, fs 5 (trim bench, same run)
   * - L3
     - After the close the bitline shares its split with the read line and latch.
     - medium
     - The model's s_inf; the read bench prints split_close_mv and the split row judges the settled split at SAE.
     - row split (settled split at SAE); model_split
     - split, the settled bitline split at SAE, 139 mV (sf) to 390 mV (fs) against 100 mV (CI run of ea0f0a2); the read bench prints split_close_mv beside it
   * - L4
     - RWL from the clock would reopen the latches with the row up.
     - medium
     - RWL stays on its own predecoder on REN and falls with or after the addressed row; the replica row is half a row behind a half-size driver, so it tracks.
     - row write_high_short (ss, 1.08 V, CLK high 1.4 ns); hold bench
     - write_high_short 0.561 ns (ss, 1.08 V, CLK high 1.4 ns); write 0.35 to 0.56 ns at every corner; hold_reads 12 of 12 at every corner (CI run of ea0f0a2)
   * - L5
     - The compute did not close: 211 to 233 CPU-minutes planned against 200.
     - medium
     - Each new row's minutes in the README's run-time table; the two trim faults share one clean run, and the new read and write rows take one run each; no run was cut.
     - .ci/run under time
     - 196.1 CPU-minutes (user 11674 s, system 92 s; 34 min 26 s on 8 cores) in the CI run of ea0f0a2, 3.9 under the cap; the new rows and faults took 18.9 of them (README, Bench run times)
   * - M1
     - With the first chain sizes DONE rose before the row was up at code 0 (WL peaked at 0.37 to 0.54 of VDD at ss, -40 C) and code 7 gave 89 mV at ss, -40 C.
     - high
     - Longer starving units and a faster close path (see L2); code 7 at ss far above the need.
     - row row_full (WL at least 90 % of VDD at code 0, ff); development runs at code 0
     - row_full 100.3 % of VDD at ff, code 0 (CI run of ea0f0a2)
   * - M2
     - The committed trim table predated the fourth cut's chain (code 0 everywhere).
     - high
     - make codes run again on the final cells; trim/codes.sp follows the search.
     - row trim_table (every corner)
     - trim_table 1 at every corner: the search returned the committed table (CI run of ea0f0a2, and make codes on the same cells)
   * - M3
     - The read energy at the code that meets the split exceeded 2 pJ (2.05 pJ at code 7, tt).
     - high
     - As K1.
     - rows energy and energy_budget
     - energy 1.953 pJ at tt, code 4, met against 2 pJ; energy_budget 1.953 against 1.4 pJ, pending with its account by net and three attempts (CI run of ea0f0a2, read bench on the macro with the extracted slice)
   * - M4
     - CLK low 1.2 ns after a read lost the next read at ss, -40 C: the latches reopened 0.86 ns after CLK fell and passed the address after the edge.
     - high
     - In a read the latches open at GCLK's fall once the sense pulse has ended (LOPEN = NOR(GCLK, RWL and RST_B)).
     - rows read_low_short and read_low_short_rest
     - read_low_short 12 of 12, read_low_short_rest 0.20 mV (ss, 1.08 V, -40 C, CLK low 1.2 ns; CI run of ea0f0a2)
   * - M5
     - A read after a write with CLK low 1.2 ns at ss, -40 C returned the wrong word: the written bitline is restored only from RWL's fall, 1.06 ns after CLK falls.
     - high
     - Not fixed in the circuit: the write's row closes from the clock through the predecoder, 0.66 ns after CLK falls. The pins table asks CLK low for at least 1.6 ns after a write.
     - development run of a write followed by a read of the written column (ss, 1.08 V, -40 C)
     - with CLK low 1.2 ns the read returned the wrong word; with 1.6 and 2.0 ns it was right (development runs at ss, 1.08 V, -40 C, before the latch reset moved to PRE_B; not in CI)
   * - M6
     - WDEN and WSEL reach the bitline after the row is up; the flip comes 0.62 ns after WL at ss, -40 C with CLK high 1.4 ns.
     - medium
     - Not changed in this cut: the flip stays within the 0.8 ns row.
     - row write_high_short (ss, 1.08 V, CLK high 1.4 ns)
     - write_high_short 0.561 ns (ss, 1.08 V, CLK high 1.4 ns); write 0.35 to 0.56 ns at every corner; hold_reads 12 of 12 at every corner (CI run of ea0f0a2)
   * - M7
     - The chain and trim benches did not run the fourth cut's netlists.
     - medium
     - Every deck moved to the new ports and loads; each bench was run at one corner after the change.
     - the chain, offset, colsplit and trim benches in CI
     - chain (chain_range 2.457, chain_code 1), offset (8.37 mV over 30 seeds) and trim (five corners) in the CI run of ea0f0a2; colsplit is not in CI (make mc)
   * - M8
     - The read path's lag grows with the split (about 70 ps at ss, 190 ps at 400 mV).
     - medium
     - The model fits tau and the sharing ratio per corner at the code it reads, and checks the chosen code against a second read.
     - rows model_split and split_ratio
     - model_split 2.3 % (tt) to 4.6 % (fs), cpk 3.45 (ff) to 6.73 (ss), every corner (CI run of ea0f0a2)
   * - M9
     - The latch reset let ISO fall onto a latch node still at 0.3 V.
     - low
     - Reset devices 0.3 to 0.45 um. Since the reset rides on PRE_B it starts with ISO's fall rather than before it; the next edge still finds the latch at VDD.
     - row read_rest
     - read_rest 0.02 to 2.19 mV at every corner (ss the worst), read_high_short_rest 0.21 mV, read_low_short_rest 0.20 mV (CI run of ea0f0a2); the latch reset now rides on PRE_B, on from the pulse's end through the idle time (doc/failures.md, Read cycle, fourth cut)
   * - M10
     - The split depends on the word by up to a factor 0.6; word 63 is the worst.
     - low
     - None needed: the read bench and the trim read use word 63.
     - row split
     - split, the settled bitline split at SAE, 139 mV (sf) to 390 mV (fs) against 100 mV (CI run of ea0f0a2); the read bench prints split_close_mv beside it
   * - N1
     - Documents overstated the read margin (outer bitlines only, a low ss and sf offset) and named no input activity for the read energy.
     - medium
     - Documents narrowed, no circuit changed.
     - none (documents only)
     - not simulated
