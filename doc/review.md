# GAVSA design review: findings, their tests and their last results

Each finding of the GAVSA design review (the plan's review), and the case of the second review of
the plan, with the test or run that answers it and its last result. Results are from the schematic
(no block is drawn yet) and name the run that made them: "CI run" is the `signoff run
signoff/gavsa.toml` of the CI run that the README's results table names.

## R1. Cpk can pass with no mismatch at all
Not yet built: the Python model and the Cpk extractor (the model's issue, after the first cut). The
rows cpk and model_split are on signoff/pending.

## R2. The code is chosen at V, T points that no transistor run checks
Partly answered: the first-cut codes come from the code-sweep bench at each corner's own V and T
(trim/gen_codes.py), which the transistor benches then use. The production trim search over the
whole supply and temperature range is not yet built (pending: trim search).

## R3 + O5. Benches measure from undefined power-up states
Test: every bench through the macro starts its cells, output latches and replica cells from
explicit states (benches/gen_ic.py), the opposite of what the bench writes or reads; CLK starts low;
reads go 0, 1, 0. The read bench prints n_start_ok (row read_start), the pattern bench start_ok (row
pattern_start), the hold bench n_start_ok, the write bench n_start_ok and the chain bench
n_start_ok. Planted faults: write_pu_strong (pull-up 1.0/0.13) and write_wdrv_quarter (write
driver at a quarter width) must fail the write row; read_q_preset (output latches preset to the
value read) must fail the access row.
Last result (CI run of d9851da): read_start 4 of 4, pattern_start 1, write_start 16 of 16 at every
corner. Faults: write_pu_strong caught (no flip, so no t_flip_ns, at 4 of 5 corners);
read_q_preset caught (no t_access_ns at ss, both temperatures); write_wdrv_quarter not caught: every
cell still flips, worst 0.51 ns at sf against 0.8 ns (the write has about four times margin; a listed
miss on signoff/pending).

## R4 + O2. Q is not held through a write or an idle cycle
Test: the hold bench (benches/hold.sp) at every corner reads 0 from word 21, writes 1111 to word 17
in the same column, reads word 21 again, runs two CE-low cycles with write-like inputs, then reads
word 17. Rows q_hold (largest Q excursion, at most 10 % of VDD) and read_lines_shut (largest dip of
a read line in the write and CE-low cycles, at most 10 % of VDD). Planted fault hold_rsel_ungated
(RSEL_B not gated by read) must fail read_lines_shut.
Last result (CI run of d9851da): q_hold at most 0.022 % of VDD, read_lines_shut at most 0.361 %
(both at ff), at every corner. Fault: hold_rsel_ungated caught: read lines fell by 57 to 66 % of VDD.
Found while building it: with RSEL_B ungated the read lines fell by 61 % of VDD in the write (hold
bench, tt, on a patched copy), but Q itself moved by only 0.016 % of VDD, because gavsa_dout takes
the sense amplifier's nodes only while SAE is high and SAE never rises in a write. The row on Q
alone could not see the fault, so the read lines carry their own row.

## R5. Nothing checks that a bench applies its corner's trim code
First half built: every bench that applies a code (read, pattern, hold, write, sweep, chain) prints
trim_code, and the read, hold, sweep and write benches print their measured WL-to-SAE delay
(t_wl_sae_ps). Not yet built: the trim command's own check of the table and its two planted faults
(swapped sf/fs lines, reversed TRIM bit order); on signoff/pending with the trim search.

## O1. The input latches reopen before the row closes
Test: the hold bench writes row 4 (word 17) then reads row 5 (word 21), with A, WE and D moving at
the hold limit of the pins table (0.5 ns after CLK rises); row wl_unaddressed holds the largest
unaddressed wordline under 10 % of VDD, and row hold_reads checks that row 5 still reads 0000.
make typ's inverse row is row 2 (benches/gen_pattern.py).
Last result (CI run of d9851da): wl_unaddressed at most 0.782 % of VDD (ff), hold_reads 12 of 12,
at every corner.

## O3 + B1. Sense enable races the decoder, and the trim range is narrow and uneven
Test: the code-sweep bench (benches/sweep.sp) reads through the macro at all eight codes at every
corner and prints t_SAE - t_WL and the bitline split per code; row sense_after_wl holds t_SAE - t_WL
at code 0 to at least 40 ps at every corner. Planted fault chain_from_gclk (the chain started from
WLEN, in parallel with the decoder) must fail it. The chain bench checks the steps (trim_monotonic).
Last result (CI run of d9851da): t_SAE - t_WL at code 0 from 200 ps (ff) to 475 ps (ss);
trim_monotonic least step 11.9 ps (ff). Fault: chain_from_gclk caught: t_SAE - t_WL 11.6 to 21.1 ps at code 0.
Note: the chain now trims by binary-weighted load on one node, not by starving devices (see
docs/failures.md); the specification's block list names starving devices, so the cell is on
signoff/pending until that is settled.

## O4 + B3. The SA sees a late copy of the split
Test: the read bench prints split_mv (bitline split at SAE 50 %) and split_sa_mv (latch split at SAE
30 % of VDD, before the tail conducts); row split_ratio holds split_sa_mv >= 0.8 x split_mv.
Planted fault read_pass_minwidth (read pass PMOS at the least width) must fail it. The model's
intercept fit is not yet built (the model's issue).
Last result (CI run of d9851da): split_ratio 0.63 to 0.64 at the five corners, unmet (pending, three
attempts in docs/failures.md); the fault therefore has no passing item to turn (pending), though
planted it drops the ratio to 0.28 at tt (read bench on a patched copy).

## B2. The Cpk leaves out the split's own spread
Not yet built: the Cpk extractor and its pytest (the model's issue); on signoff/pending.

## B4. The compute does not fit without a budget
Ten pattern cycles at ss took 185 s (schematic, reltol 1e-4, three other simulations running),
so the 132 cycles take ~40 minutes a corner: the whole pattern then took 43 minutes at tt (make typ)
and 41 minutes at ss (signoff sim, run pat_ss), each beside two or three other simulations. The
pattern bench has minutes = 80. With reltol 1e-3, ten cycles at tt took 122 s instead of over 240 s,
but the known traps of this kit record "timestep too small" stops that reltol 1e-4 avoided, so the
sign-off keeps 1e-4. No fault is aimed at the pattern bench. The README gives each bench's run time
at each corner from the CI run.
Last result: the CI run of d9851da took 90 min 39 s in all (spec check 50 min, faults 40 min),
39 s over the 90 minutes this finding asks for (signoff/pending: ci_time). The faults took most of
their time in chain_from_gclk, which reruns the eight-code sweep at every corner one after another.

## Second review of the plan

### Case 1. Inputs need a hold time after CLK rises, but no figure is given or checked
Held for the plan: the A, D and WE latches close only when LOPEN falls, several gates after CLK.
Fix: the README's pins table states setup 0.3 ns and hold 0.5 ns for CE, WE, A and D at every
corner. The pattern bench (benches/gen_pattern.py) holds each input valid only from the setup limit
before its edge to the hold limit after it and drives the complement outside (CE low), at every
corner, so the 64 writes and 64 reads check both limits; the hold bench moves A, WE and D at the
hold limit too. The BIST outputs are not built yet (pending: BIST).
