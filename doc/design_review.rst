GAVSA design review
===================

The plan was reviewed before any circuit was built, and the first cut was reviewed again with its
netlists, waveforms and read energy by block. Each finding below has its failing case, its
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
     - 30 distinct samples at every corner; offset sigma 5.31 (ss) to 7.99 mV (ff), 6.92 mV at tt against 8.68 mV from the offset bench (trim bench, schematic column, CI run); trim_mismatch_dropped caught (CI run)
   * - R2
     - The code is chosen at V, T points that no transistor run checks; a model from WL 50 % is ~50 % optimistic.
     - high
     - The model fits the ramp's slope and intercept to the bitline differential of a slice read at each of the nine V, T points and is held against the transistors' split at SAE at all nine, at the chosen code.
     - row model_split (trim bench, every corner)
     - worst 10.34 % (sf, limit 15 %); 6.28 to 10.34 % at the five corners (trim bench, model against the extracted slice, CI run of 8fb295b); the trim read takes word 63, the macro's worst read, and keeps within 3 % of the read bench's split_mv at each corner's own V and T, the model 1 to 7 % under it (same run)
   * - R3 + O5
     - A symmetric cell or latch starts metastable; a write flips a cell already there; a read's Q never moves.
     - high
     - Cells, latches and Q start opposite to what the edge produces (benches/gen_ic.py); CLK starts low; reads go 0, 1, 0.
     - rows read_start, pattern_start, write_start; faults write_pu_strong, write_wdrv_quarter, read_q_preset
     - read_start 4 of 4, pattern_start 1, write_start 16 of 16 at every corner (extracted slice, CI run); read_q_preset caught; write_pu_strong and write_wdrv_quarter not caught, so planted only at a release (pending)
   * - R4 + O2
     - RSEL_B ungated opens the read path in a write; Q glitches while nobody reads.
     - high
     - RSEL_B in reads only; separate read and write lines; gavsa_dout moves only while SAE is high.
     - hold bench at ff and fs: rows q_hold, read_lines_shut; fault hold_rsel_ungated
     - q_hold at most 0.41 % of VDD, read_lines_shut at most 1.33 % of VDD at ff and fs (hold bench, extracted slice, CI run); hold_rsel_ungated caught
   * - R5
     - A swapped line of trim/codes.sp or reversed TRIM bits runs every bench at the wrong code.
     - medium
     - Every bench prints trim_code and its WL-to-SAE delay; the chain bench and the trim bench each time a chain copy on the table's bits against the copy wired to the table's code; the trim bench fails where the table differs from its search.
     - rows chain_code (chain bench) and trim_table (trim bench), every corner; faults trim_bits_reversed (chain_code) and codes_sf_fs_swapped (make trim CORNER=sf)
     - chain_code 1 and trim_table 1 at every corner (CI run); both faults caught (CI run)
   * - O1
     - The input latches reopen before the row closes; the next address opens a second row during a write.
     - high
     - WE, A and D latch on LOPEN = CLK low and replica row low; precharge on LOPEN too.
     - hold bench: rows wl_unaddressed, hold_reads
     - wl_unaddressed at most 0.42 % of VDD, hold_reads 12 of 12 at every corner (hold bench, extracted slice, CI run)
   * - O3 + B1
     - The chain started at GCLK races the decoder; codes 0 to 4 fire SAE before the wordline.
     - high
     - The chain starts from a replica row driven like a real row; code 0 at least 40 ps after WL.
     - row sense_after_wl (read bench, code 0, ff); fault chain_from_gclk
     - code 0 at ff: SAE 115 ps after WL (read bench, extracted slice, run build/sweep ff_code_sel_0); chain_from_gclk caught: the row never opens and SAE comes first (CI run)
   * - O4 + B3
     - The mux and isolation lag the bitlines, so the latch decides on less split than the bitlines show.
     - medium
     - Mux and isolation sized with the read line's load; the model fits the ramp's intercept t0, not WL 50 %, and the lag tau from the latch split at ISO in the same read.
     - row split_ratio (read bench, both splits at ISO); fault read_pass_minwidth; the model's t0 and tau (trim bench)
     - unmet: 0.44 (fs) to 0.55 at each corner's code (read bench, extracted slice, CI run of 8fb295b); the fault has no passing item to turn, so it is planted only at a release (pending); the model's tau is 45 to 103 ps over the nine points of the five corners (trim bench, CI run of 8fb295b)
   * - B2
     - The Cpk leaves out the split's own spread and counts failure one-sided.
     - high
     - sigma_m includes offset, noise and split spread; failure 2 Phi(-3 Cpk) a pair, 256 times a die.
     - Cpk extractor and the model's pytest (tests/test_model.py); row cpk (trim bench, every corner)
     - pytest passes (known mean offset, both polarities, a factor of 2, a swapped sign, both orders of a worst, garbled input); Cpk 2.087 (tt) to 2.661 (sf) at each corner's code, sigma_m 8.9 to 11.3 mV at the worst point, 1.08 V and -40 C at every corner (trim bench, model, CI run of 8fb295b)
   * - B4
     - The pattern bench may take hours; a naive trim search is 360 transistor points a corner.
     - medium
     - Time the benches, set minutes, keep faults off long benches.
     - README run-time table from the CI run
     - the whole CI run of 8fb295b took 27 min and 167.3 CPU-minutes on 8 cores (the run of 5b2fd04 took 217.2 and was cut back, doc/failures.md); the pattern 15.0 to 18.8 minutes a corner, the trim search 3.3 to 3.9 (README, Bench run times)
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
     - at most 109 ps at tt and 173 ps at ss with each corner's code (read bench, extracted slice, run build/sweep)
   * - F2
     - Code 0 gave 2.6 to 3.9 times the needed split at every corner; the chain trimmed by load.
     - high
     - A starved chain with parallel starving devices; the fixed part of WL to ISO shortened.
     - make sweep and trim/gen_codes.py; row trim_monotonic
     - codes tt 5, ss 6, ff 4, sf 6, fs 3 from the first rule (make sweep, run build/sweep), now tt 6, ss 6, ff 6, sf 7, fs 6 from the trim search (CI run of 8fb295b); chain least step 1.56 ps at ff (row trim_monotonic, CI run)
   * - F3
     - Isolation and tail shared one SAE edge; the latch regenerated while tied to the read lines.
     - high
     - ISO one stage ahead of SAE's last driver; SAE falls two stages after CLK.
     - row iso_first (read bench, every corner)
     - at least 33 ps (ff) with each corner's code (read bench, extracted slice, run build/sweep)
   * - F4
     - 5 um read pass gates and isolation put 25 fF on each read line and 57 fF on RSEL_B and SAE.
     - medium
     - Read pass gates and isolation 2.0 um.
     - row split_ratio; rows energy and energy_budget
     - split_ratio unmet (see O4 + B3); read energy 2.176 pJ at tt with code 6, unmet (CI run of 8fb295b, pending)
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
     - 2.176 pJ at tt with code 6 (read bench, extracted slice, CI run of 8fb295b), over the 2 pJ limit and the 1.4 pJ budget (pending)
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
     - flip at most 0.151 ns at 1.08 V (ss); a write costs 1.38 to 1.41 pJ; the selected bitline is still at 0.27 to 0.31 V when the wordline is half up (write bench, extracted slice, CI run)
   * - F10
     - CI took 90 of its 120 minutes and would not fit 2 cores.
     - high
     - trap, klu and reltol 1e-3 on the pattern bench; trap and klu on the others; faults on short benches; the sweep out of CI.
     - README run-time table from the CI run
     - 167.3 CPU-minutes and 27 min wall for the whole CI run of 8fb295b, under 200 CPU-minutes; the three planted faults that catch nothing run only at a release (README, Bench run times)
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
     - model_split met at every corner (worst 10.34 %, CI run of 8fb295b); at each read's own code the model's latch split equals the read's by the fit of tau
   * - F13
     - Narrow read pass gates leave the latch ~20 mV of a 120 mV bitline split.
     - high
     - Chain and read path sized for the latch split at ISO; the code is now the trim search's, which holds Cpk 2.0 at the latch over the whole range.
     - split_ratio; the trim search (row cpk)
     - codes tt 6, ss 6, ff 6, sf 7, fs 6 (trim search, CI run of 8fb295b); at the worst point (1.08 V, -40 C) the latch holds 59 to 90 mV at ISO against sigma_m of 8.9 to 11.3 mV, Cpk 2.087 to 2.661 (model, same run)
   * - F14
     - Row close in 0.2 ns at ss and a 45-minute CI fail on arithmetic.
     - medium
     - Row close 0.2 ns at tt and 0.4 ns at every corner; CI held to 200 CPU-minutes.
     - rows row_close, row_close_all; README run-time table
     - row close as F1; CI as F10
