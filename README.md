# GAVSA

GAVSA is the periphery of a 64-word by 4-bit synchronous SRAM on IHP SG13G2 (sg13_lv devices,
1.08 to 1.32 V, -40 to 105 C), built at transistor level around the project's own logic-rule 6T
cell, for the lookup and descriptor tables of a network switch. One access a clock: the high phase
reads or writes, the low phase precharges. In a read the replica row's predecode line starts a
current-starved delay chain whose binary-weighted starving devices set the wordline pulse. DONE,
from the starved node through one gate, closes the row first, so every bitline split is frozen;
ISO rises through a rise-only delay about three lags of the read path later, once the sense latch
has caught up with the frozen split, and cuts the latch off the read lines; SAE then fires the
latch for a self-timed pulse, at whose end ISO falls and precharge starts; the latch reset rides on
the precharge line, so it holds the latch at VDD through the idle time.
An output latch holds Q through writes and idle cycles. Headline: 3.5 ns read access at ss,
1.08 V (the specification's limit; the measured access is in the results below). The trim code of
each process corner comes from an error-budget model (model/) that holds the settled bitline split
to 120 mV and the sense margin to a Cpk of 2.0 over the supply and temperature range, and a
synthesisable BIST (rtl/) runs March C- and the checkerboard through the macro's pins.

## Block diagram

```
 A[5:2] -> in latch -> gavsa_predec x2 -> 16 x gavsa_wldrv (NOR3 with DONE, INV, INV) -> WL[15:0]
                              ^ WLEN    -> replica predecoder on REN -> RPB -> half-size gavsa_wldrv -> RWL
 CLK, CE -> gavsa_ctrl: clock gate GCLK, WLEN beside it,                         |         (half row)
            LOPEN = !GCLK & !(RWL & RST_B)                                       v
 WE, A[1:0], D ->  input latches (open while LOPEN), column decode,      gavsa_dchain(TRIM[2:0])
                   precharge off with GCLK, on after RWL or the pulse end,   DONE (closes the row),
                   WDEN/WSEL (writes only), RSEL_B (reads only),              ISO (rise-only delay)
                   SAE pulse from ISO, RST_B at its end, REN held by HY from GCLK to the pulse's end
 4 x gavsa_slice (bit b, drawn): 4 columns x 16 cells, gavsa_pre on every line pair,
     gavsa_colmux (PMOS read onto RDL/RDLB, NMOS write from WDL/WDLB), gavsa_wdrv,
     gavsa_sa (isolation off on ISO, tail on SAE, reset on PRE_B) -> gavsa_dout (takes the SA only while SAE is high) -> Q[b]
```

Bit b lives in slice b, physical column 4b + A[1:0], row A[5:2]. Every block is one file in
cells/ (hand-written SPICE, the reason for each size beside the device); cells/levels.py writes the
levels above (gavsa_rowdec, gavsa_slice, gavsa). The column slice is drawn (layout/slice.tcl,
18.0 x 85.9 um, 64 cells in mirrored rows with the periphery pitch-matched below them) and every
macro bench simulates its extraction; the rest of the macro is schematic with estimated wires on
the nets between blocks.

![column slice](doc/slice.png)

## Results

From the CI run of commit ea0f0a2 (`.ci/run` on a clean clone with an empty HOME, 2026-12-26;
`signoff run signoff/gavsa.toml -j 8`, verdict SIGNOFF OPEN: everything that failed is on
signoff/pending). Every macro bench simulates the drawn slice's extraction (C only) inside the
schematic periphery with estimated wires; the read bench runs at 250 MHz and the pattern bench at
200 MHz; the offset and chain benches are schematic; cpk, model_split, trim_table, trim_seeds and
the trim code rows come from the trim bench's model, whose slice reads are on the extracted slice;
the bist and flow rows are logic. "figure" is the worst over the row's corners with each corner's
trim code (tt 4, ss 5, ff 3, sf 4, fs 5), "where" the corner it occurs at. Rows access to
flow_slack_fast are the specification's (locked), the rest the project's own (design review
findings). The table is printed by `python3 doc/gen_datasheet.py RUN --results-only`, the same
function that writes the datasheet's. With the row closed before ISO and SAE, row_close,
row_close_all, iso_close and iso_close_all fall below zero, as the plan expects; their limits are
unchanged.

| row | limit | figure (worst) | where | source | status |
|---|---|---|---|---|---|
| access | <= 3.5 ns | 2.46 | ss temp=105 | transistors, extracted slice | met |
| pattern | >= 256 bits | 256 | tt period_ns=5 | transistors, extracted slice | met |
| typ | >= 256 bits | 256 | tt period_ns=5 | transistors, extracted slice | met |
| split | >= 100 mV | 139.02, on BL0 and BLB3, which the read bench pulls down (the six inner bitlines couple to the next column's lines and split less) | sf | transistors, extracted slice | met |
| offset | <= 15 mV | 8.3742 | tt, sigma of 30 samples | transistors, schematic | met |
| cpk | >= 2 | 3.446 | ff | model | met |
| model_split | <= 15 % | 4.64, against the read of word 63 (BLB3), and the inner bitlines split less than the model | fs | model | met |
| write | <= 0.8 ns | 0.5611 | ss vdd=1.08 | transistors, extracted slice | met |
| energy | <= 2 pJ | 1.9527, with D and WE held and A changing on every read (a D input that moves in a read adds the energy of the input latches that it toggles) | tt | transistors, extracted slice | met |
| access_stretch | <= 2.5 ns (stretch) | 2.46 | ss temp=105 | transistors, extracted slice | met |
| trim_monotonic | >= 1 ps (stretch) | 6.692 | ff | transistors, schematic | met |
| bist_bench | <= 0 | 0 | tt | logic | met |
| bist_reset | <= 0 | 0 | tt | logic | met |
| flow_routed | <= 0 | 0 | tt | logic | met |
| flow_slack_slow | >= 0 ns | 0.2453 | tt | logic | met |
| flow_slack_fast | >= 0 ns | 0.1218 | tt | logic | met |
| read_start | >= 4 of 4 | 4 | tt | transistors, extracted slice | met |
| read_reads | >= 12 of 12 | 12 | tt | transistors, extracted slice | met |
| split_ratio | >= 0.8 | 0.8537 | fs | transistors, extracted slice | met |
| iso_first | >= 0 ps | 68.53 | ff | transistors, extracted slice | met |
| row_close | <= 200 ps | -372.2 | tt | transistors, extracted slice | met |
| row_close_all | <= 400 ps | -257.13 | ff | transistors, extracted slice | met |
| iso_close | <= 150 ps | -212.81 | tt | transistors, extracted slice | met |
| iso_close_all | <= 250 ps | -149.79 | ff | transistors, extracted slice | met |
| read_rest | <= 10 mV | 2.19 | ss | transistors, extracted slice | met |
| energy_budget | <= 1.4 pJ | 1.9527, with D and WE held and A changing on every read (a D input that moves in a read adds the energy of the input latches that it toggles) | tt | transistors, extracted slice | unmet, pending |
| pattern_start | >= 1 | 1 | tt period_ns=5 | transistors, extracted slice | met |
| write_start | >= 16 of 16 | 16 | tt vdd=1.08 | transistors, extracted slice | met |
| write_readback | >= 1 | 1 | tt vdd=1.08 | transistors, extracted slice | met |
| q_hold | <= 10 % of VDD | 0.054 | ff | transistors, extracted slice | met |
| read_lines_shut | <= 10 % of VDD | 3.319 | fs | transistors, extracted slice | met |
| wl_unaddressed | <= 10 % of VDD | 0.232 | ff | transistors, extracted slice | met |
| hold_reads | >= 12 of 12 | 12 | tt | transistors, extracted slice | met |
| sense_after_wl | >= 40 ps | 370 | ff code_sel=0 | transistors, extracted slice | met |
| row_first | >= 140 ps | 149.79 | ff | transistors, extracted slice | met |
| row_full | >= 90 % of VDD | 100.3 | ff code_sel=0 | transistors, extracted slice | met |
| read_high_short | >= 12 of 12 | 12 | ss temp=-40 thigh=1n vdd=1.08 | transistors, extracted slice | met |
| read_high_short_rest | <= 10 mV | 0.21 | ss temp=-40 thigh=1n vdd=1.08 | transistors, extracted slice | met |
| read_low_short | >= 12 of 12 | 12 | ss temp=-40 thigh=2.8n vdd=1.08 | transistors, extracted slice | met |
| read_low_short_rest | <= 10 mV | 0.2 | ss temp=-40 thigh=2.8n vdd=1.08 | transistors, extracted slice | met |
| write_high_short | <= 0.8 ns | 0.561 | ss thigh=1.4n vdd=1.08 | transistors, extracted slice | met |
| chain_range | >= 1.6 | 2.4571 | tt | transistors, schematic | met |
| trim_code_typical | >= 2, <= 5 | 4 | tt | model | met |
| trim_code_top | <= 6 | 5 | ss | model | met |
| trim_table | >= 1 | 1 | tt | model | met |
| trim_seeds | >= 2 | 30 | tt | model | met |
| chain_code | >= 1 | 1 | tt | transistors, schematic | met |

Two of the plan's budgets are printed by the read bench but judged by no row, and both are missed
in this run: CLK to WL 0.82 to 0.84 ns at ss (budget 0.7 ns; 0.66 ns in the third cut) and SAE to
Q 0.53 to 0.55 ns at ss (budget 0.35 ns); doc/failures.md gives the cause.

The drawn slice alone (signoff/slice.toml, same CI run, SIGNOFF PASS): DRC clean, LVS match,
18.0 x 85.9 um, 1545 um2; slice_reads 2 of 2 at every corner, lu_b 7.26 um (at most 20),
wide_space 0 violations, pitch 18.0 um; the planted fault slice_tie_far (substrate ties removed) is
caught.

Planted faults of the macro (same CI run, 11 of 11 caught): read_q_preset (row access),
hold_rsel_ungated (read_lines_shut), chain_from_gclk (sense_after_wl), row_done_tied (iso_close),
iso_beside_done (row_first: ISO taken from the starved node beside DONE), offset_sa_minpair
(offset), trim_mismatch_dropped (trim_seeds), trim_bits_reversed (chain_code), codes_sf_fs_swapped
and sa_minpair_cpk (both through `make trim CORNER=sf`, which stops where the committed table
differs from the search: the swapped table gives sf the fs code, and the least-size pair needs
code 5 at sf where the table holds 4) and bist_march_slip. write_pu_strong, write_wdrv_quarter and
read_pass_minwidth stay in signoff/gavsa.toml but are planted only at a release (release = true),
and signoff/pending lists them with their reasons; read_pass_minwidth is caught on development
runs (split_ratio 0.609 at tt and 0.745 at ff) but its runs do not fit CI's CPU-minutes.

The datasheet (doc/datasheet.md, with its plots) is built from this same run by `make datasheet
RUN=build/ci_ea0f0a2 VT_RUN=build/access_vt`, where build/ci_ea0f0a2 is the run's
build/signoff/gavsa folder copied from the clean clone; its access plot over V and T comes from
the `make access_vt` run on ea0f0a2, and its pin capacitances from `make pincap` on the same
commit.

## Commands

    make typ     # the main job: checkerboard to all 64 words, its inverse to row 2, all 64 read back at 200 MHz, tt
    make test    # the tests: pytest, the drawn slice (make layout) and `signoff run signoff/gavsa.toml`

`make typ` draws the slice if build/layout/gavsa_slice.gds is missing (about 1 minute), then runs
`signoff sim signoff/gavsa.toml pattern --corner tt` and prints bits_correct (256 of 256 is the
pass). On a fresh clone it takes 16 to 25 minutes of one core (15 min 50 s wall, 15.7 CPU-minutes
and 256 of 256 on a fresh clone of ea0f0a2; 25 min 10 s, 24.9 CPU-minutes and 256 of 256 on a fresh
clone of a958b22, the same cells, while the machine ran slower; both with an empty HOME) and prints
nothing between its first line and its result; the run's deck, log and waveform land in build/signoff/gavsa.sim.pattern
(spec/pattern/tt/), beside spec/table.md and spec/values.csv. signoff's notes "met on the schematic"
and "Schematic of gavsa_ctrl, ..." name the blocks simulated from their schematics: every macro
bench simulates the periphery as schematic around the drawn slice's extraction (gavsa_bitcell is
named for the replica row's cells, outside the slice), so a figure met "on the schematic" is met on
that mixed netlist. `make test` runs pytest, draws the slice and signs
it off (DRC, LVS, extraction, its own rows and planted fault, signoff/slice.toml), then runs the
whole sign-off of the macro: every bench at every corner with the extracted slice, the trim search,
the BIST's bench and flow, and every planted fault. Other targets:

| target | what it runs |
|---|---|
| `make trim CORNER=ss` | the production trim search at one corner; prints the chosen code, its margin and Cpk, and fails where no code holds the split and Cpk or where the committed table differs |
| `make codes` | the search at every corner, then trim/codes.sp from it |
| `make bist` | the BIST's Icarus testbench (benches/bist.sh) |
| `make flow` | the BIST through the stock OpenROAD flow, and doc/bist_routed.png |
| `make datasheet RUN=...` | doc/datasheet.md and its plots from a sign-off run's folder |
| `make access_vt` | the read bench at ss over 1.08-1.32 V and -40-105 C, for the datasheet |
| `make corners`, `make mc`, `make sweep`, `make energy`, `make crossings` | the pattern at every corner, 30 seeds of the sense path at every corner, the eight codes at every corner, the read energy by block, the crossings of the ranges |
| `make layout` | the slice drawn, checked, extracted and signed off |
| `make gen` | the generated netlists, start states, stimulus and energy copy |

The project needs `signoff`, the project's sign-off tool (installed on the machine, as are ngspice,
Magic, Netgen, KLayout and the IHP SG13G2 kit under $PDK_ROOT), and Python 3 with numpy, scipy,
matplotlib, pytest and klayout (.ci/run installs them). The last line of `signoff run` is its
verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
signoff/pending, the list of every figure not yet met and every part of the specification not yet
built, with its reason; CI prints it.

## Error budget and trim

The margin of a read is the split that the latch holds when ISO cuts it off the read lines, less
the amplifier's offset (taken before trim, since trim moves only timing). model/trim.py, the trim
bench, finds it for every code at nine supply and temperature points of a process corner (1.08,
1.2 and 1.32 V by -40, 27 and 105 C) from simulations that it runs itself through signoff's header
and cells, then picks the lowest code that holds 120 mV of settled bitline split and a Cpk of 2.0
at all nine. The row closes first, so the model follows the bitline ramp to the close and the
charge sharing after it. model/gavsa_model.py holds the equations:

| quantity | equation | from |
|---|---|---|
| S, t0 | straight line through the read column's bitline differential from 50 to 250 mV, up to the wordline's fall | a slice read of word 63 (row 15, column 3, a 1, so BLB3 falls), its row closed by the chain at the table's code (extracted slice, its real row and replica drivers, chain and sense drivers), one a point |
| r = C_L / (C_B + C_L), s_inf | bitline against latch split after the cells stop and before ISO: a straight line, from charge conservation | the same read |
| tau | from the decay of the bitline-to-latch gap after the close, tau C_B / (C_B + C_L) | the same read |
| t_close(c), t_ISO(c), t_SAE(c) | the chain's DONE, ISO and SAE at code c, plus the close's tail fitted at the read's code | eight chain copies in the same deck, on the slice's own path |
| s_BL(c) | S (t_close(c) - t0) | |
| L(c) | S tau (1 - exp(-(t_close(c) - t0) / tau)), the latch side's lag at the close | |
| s_inf(c) | s_BL - L r, the settled split that the bitline holds at SAE | |
| s_SA(c) | s_inf - L (1 - r) exp(-(t_ISO - t_close) / (tau (1 - r))), the latch split at ISO | |
| sigma_o, mean o | the amplifier's trip, referred to the latch split at ISO | 30 mismatch samples of the column behind its amplifier, the corner's own V and T |
| sigma_s(c) | the same 30 samples' latch split at codes 3 and 7, each sample moved along its own ramp to code c, relative to the mean | a second set of 30 samples, each reading a 0 from row 4 of its column, the corner's own V and T, scaled with the split to the other eight points |
| sigma_n | rms noise on the latch nodes while they track the read lines, integrated from 1 MHz to 100 GHz | .noise, an estimate (run without KLU) |
| Cpk | (s_SA - abs(mean o)) / (3 sqrt(sigma_o^2 + sigma_n^2 + sigma_s^2)), least of the nine points | |
| failure | 2 Phi(-3 Cpk) a cell, 256 times that a die | |

The mismatch samples are separate instances of one column in one deck (benches/trim_column.sp),
drawn from a header whose MOS sections are swapped for their _mismatch twins with a fixed seed;
the bench fails when every sample gives one figure (row trim_seeds). The 15 idle cells of the
column are lumped by the level behind their pass gates and the other slices' loads are lumped
devices, so the samples' mean split sits above the slice's; only their spread enters the model.
The offset search takes each sample's trip where the latch differential 80 ps after SAE crosses
zero, after two runs and one or two secant steps. This stands in for the trip only where the latch
has begun to regenerate 80 ps after SAE, so that the differential is a linear function of the split
less the offset. It holds at tt, ff and fs, where the trim bench's offset sigma lies within 12 % of
the offset bench's (make mc, Mismatch below), and not at ss and sf (the table below). The model's
settled split is held against the transistors' read of word 63 at the chosen code at all nine
points, and against one more read a code below at the point that sets the code, so the fit is
checked off its own code (row model_split, the worse of the two). Where the search's code differs
from the committed table, or the table's bits do not time like its code, the bench prints
table_ok = 0 (row trim_table). `make trim CORNER=ss` runs the bench at one corner and prints the
code, its margin and Cpk; it fails where no code holds both conditions or where the table differs.
`make codes` runs it at every corner and writes trim/codes.sp (trim/gen_codes.py).

From the CI run of ea0f0a2 (trim bench at every corner; model on the extracted slice's reads; the search
returned the committed table at every corner, row trim_table). "least" is the worst of the nine
supply and temperature points at the chosen code:

| corner | code (search) | table code | least settled bitline split (model) | least margin | offset mean, sigma | noise (estimate) | Cpk | failing dies | model against the read of word 63 (BLB3) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4 | 4 | 122 mV (1.08 V, -40 C) | 118 mV | -3.31 mV, 7.37 mV | 1.15 mV | 3.97 | 3.2e-24 ppm | 2.3 % |
| ss | 5 | 5 | 160 mV (1.08 V, -40 C) | 158 mV | -1.05 mV, 2.23 mV (offset bench 8.07 mV) | 1.31 mV | 6.73 (optimistic) | 3e-82 ppm (optimistic) | 4.1 % |
| ff | 3 | 3 | 124 mV (1.08 V, -40 C) | 120 mV | -4.05 mV, 9.43 mV | 0.98 mV | 3.45 | 1.2e-16 ppm | 2.6 % |
| sf | 4 | 4 | 135 mV (1.08 V, -40 C) | 132 mV | -2.05 mV, 4.56 mV (offset bench 8.00 mV) | 1.01 mV | 4.48 (optimistic) | 7.4e-33 ppm (optimistic) | 2.5 % |
| fs | 5 | 5 | 156 mV (1.08 V, -40 C) | 152 mV | -3.72 mV, 8.46 mV | 1.29 mV | 5.37 | 5.8e-50 ppm | 4.6 % |

At ss and sf the trim bench's offset sigma lies well below the offset bench's (make mc), so the Cpk
and failing dies there are optimistic. The split spread is taken from samples at the corner's own
supply and temperature and scaled with the split to the other eight points, and the Cpk has not been
held against the whole macro's own mismatch reads. The model is fitted to and held against the read
of word 63, so its agreement with the transistors is that of BLB3's read. The six inner bitlines
split less than the model, and no bench here measures their split.

tt's code is 4 (in the range 2 to 5 that the plan asks) and every corner leaves at least one code
above its own (trim_code_top 5 at most). Each corner's code is set at 1.08 V, -40 C, where the cells
are slowest against the chain; the model's Cpk is above 2.0 there, so the settled split's 120 mV,
not the offset, picks the code. At ss the search counts one (CI run) or two (make codes run) of its
30 code-7 column samples as misread (split_misreads_high): in the make codes run both had their SAE
40 to 80 ps before the run's stop and were still deciding; only their split at ISO, taken before,
enters the model.

## BIST

rtl/gavsa_bist.sv is a synthesisable SystemVerilog self-test that drives the macro's pins from the
same 200 MHz clock: March C- over all 64 words with all-0 and all-1 word backgrounds (up w0; up r0
w1; up r1 w0; down r0 w1; down r1 w0; up r0), then the pattern of `make typ` (the checkerboard
D = {4{A[2] ^ A[0]}} to all 64 words, its inverse to row 2, all 64 read back), 772 accesses back to
back. Every pin to the macro is launched from a falling-edge flop, so it is valid half a cycle
before the rising edge that samples it and stays half a cycle after (the pins need 0.3 ns of setup
and 0.5 ns of hold). A read's Q is compared at the rising edge one cycle after the edge that
sampled the read, 5 ns after it, against at most 3.5 ns of access at ss.

| port | dir | width | meaning |
|---|---|---|---|
| clk | in | 1 | 200 MHz clock, also the macro's CLK |
| rst_n | in | 1 | reset, asserted at once, released through two flops |
| start | in | 1 | a rising level starts a run; ignored while one runs |
| ce, we, a, d | out | 1, 1, 6, 4 | the macro's CE, WE, A and D; d carries the expected word during reads |
| q | in | 4 | the macro's Q |
| pass | out | 1 | 1 when a run finished with no miscompare; held until reset or a new start |
| done | out | 1 | 1 one edge after the last read's compare; held until reset or a new start |
| fail | out | 1 | 1 once any miscompare has been seen |
| fail_addr | out | 6 | word of the first failing read |
| fail_bit | out | 2 | lowest failing bit of that read |

The testbench (rtl/gavsa_bist_tb.sv, Icarus) wraps the BIST around a reference model of the macro
(rtl/gavsa_model.sv: 64 x 4 words, pins sampled at the rising edge with their setup and hold
checked, Q a parameterised access time after a read's edge and held otherwise, stuck bits and a
flipped read on request). The bench builds the expected access stream itself and compares every
access on the pins and every read's Q with its own copy of the memory, then checks pass, done,
fail_addr and fail_bit. benches/bist.sh runs nine cases, each after a reset test that counts
unknown output bits: good memory at 3.5 ns and 0.65 ns access (the first with two runs), stuck-at-0
and stuck-at-1 bits at words 5, 42, 63 and 10, two stuck bits in word 27, a single flipped bit in
the last read, and a reset in the middle of a run.

In the CI run of commit ea0f0a2 the bench (benches/bist.sh, command bench bist) gave 0 mismatches
and 0 unknown output bits over its nine cases, and the planted slip bist_march_slip (both down
elements of March C- run upwards) gave 2570 mismatches. The BIST synthesises to 182 cells with
yosys (45 flops, 10 of them on the falling edge).

rtl/flow/run.sh takes it through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform
ihp-sg13g2, its SystemVerilog front end) with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty as CORNERS, the Liberty fanout limit of 8 on the clock tree, tracks of 0.48 x 0.42 um on
Metal1 to Metal5 and fill cells without decap. The constraints (rtl/flow/constraint.sdc) give the
macro's pins their 0.3 ns setup and 0.5 ns hold as output delays, and Q 3.5 ns of input delay at
most and 0.6 ns at least (the fast corner's access is 0.955 ns at its code 3 and 0.933 ns at code 0,
read bench at ff, CI run of ea0f0a2). After the flow, OpenSTA times the
routed block with its extracted parasitics at each corner alone, with a 5 % derate on cell and net
delays (early 0.95, late 1.05). Results (logic, stock flow): route violations and slacks from the CI
run of ea0f0a2, die and cell count from that of 3bb3b4a on the same RTL:

| figure | value |
|---|---|
| route violations | 0 |
| least slack, slow corner | 0.245 ns (setup: Q to fail_addr); hold 0.355 ns |
| least slack, fast corner | 0.122 ns (hold); setup 0.926 ns |
| die | 136.1 x 136.1 um, 321 cells after the flow |
| run time | about 2 CPU-minutes |

![routed BIST](doc/bist_routed.png)

## Read energy by block

`make energy` runs a copy of the read bench (benches/gen_energy.py writes it from the cells) with
every block on its own zero-volt supply branch; the slices are extracted as one netlist with one
supply each, so the four slices are one block. Worst read of three at 250 MHz with D and WE held,
tt, code 4 (tt's code), `make energy` on commit ea0f0a2, run build/energy (macro with the extracted
slice):

| block | energy | third cut (3bb3b4a) | plan's guidance |
|---|---|---|---|
| control: clock gate (GCLK, GCLKB) | 0.095 pJ | 0.090 pJ | |
| control: precharge (PRE, PRE_B, and the latch reset on it) | 0.194 pJ | 0.202 pJ | |
| control: input latches and their enables | 0.188 pJ | 0.190 pJ | |
| control: access enables (WLEN, WDEN, RDEN, RDB) | 0.073 pJ | 0.084 pJ | |
| control: column decode | 0.019 pJ | 0.019 pJ | |
| control: read and write selects | 0.078 pJ | 0.084 pJ | |
| control: sense pulse (SAE, RST_B, REN and the pulse delay) | 0.235 pJ | 0.358 pJ | |
| control, all | 0.881 pJ | 1.027 pJ | 0.70 pJ |
| row path (predecoders, row drivers, wordline) | 0.192 pJ | 0.191 pJ | 0.14 pJ |
| replica path (replica predecoder and row, chain, ISO, DONE) | 0.319 pJ | 0.344 pJ | 0.20 pJ |
| four slices (bitlines, read lines, sense amplifiers, output latches, Q) | 0.559 pJ | 0.657 pJ | 0.36 pJ |
| total | 1.951 pJ | 2.219 pJ | 1.4 pJ |

The read meets the specification's 2 pJ and misses the plan's 1.4 pJ (signoff/pending). The
account by net in doc/energy_account.md (generated by doc/energy_account.py from the read bench at tt
of the CI run of ea0f0a2 and the energy run above) gives each switching net's capacitance, its
swing and its energy beside each block's measured energy: the blocks draw 0.77 to 1.21 times the
C V^2 of their nets (1.951 pJ against 2.075 pJ in all), so what is left is load that every read must
swing (the largest: PRE_B with the latch reset 155 fJ, ISO 73 fJ, SAE 70 fJ, the addressed read
select 70 fJ, DONE 65 fJ; then the clock and the address latches), not short-circuit current. The write energy at each corner is in the datasheet.

## Mismatch

`make mc`, 30 fixed seeds a corner (macro blocks as transistors, extracted slice in the column
split bench), on the cells of ea0f0a2 with the column split deck's start states mended (next
commit; doc/failures.md), runs build/mc/offset_CORNER and build/mc/colsplit_CORNER of 2026-12-26.
The offset is the latch split at ISO at which the decision flips (offset bench: the amplifier
behind its column, one bitline precharged from a supply at VDD - dv, dv found by bisection in one
run a seed); every seed converged. The column split is the latch split at ISO of a slice read
with the corner's code (cell, mux, chain and sense driver mismatch); both reads of every seed
returned their data with the right sign.

| corner | code | offset mean | offset sigma | column split at ISO, mean | its sigma | WL to ISO, mean | its sigma |
|---|---|---|---|---|---|---|---|
| tt | 4 | -0.42 mV | 8.37 mV | 273.7 mV | 16.12 mV | 460 ps | 9.4 ps |
| ss | 5 | -0.41 mV | 8.07 mV | 327.0 mV | 14.30 mV | 858 ps | 17.1 ps |
| ff | 3 | -0.38 mV | 8.48 mV | 262.8 mV | 13.93 mV | 293 ps | 5.5 ps |
| sf | 4 | -0.38 mV | 8.00 mV | 184.1 mV | 15.41 mV | 511 ps | 12.1 ps |
| fs | 5 | -0.38 mV | 8.87 mV | 435.0 mV | 10.26 mV | 533 ps | 11.0 ps |

The offset row (sigma at most 15 mV at tt) is met, and the sigma is 8.0 to 8.9 mV at every corner.
The column split bench lumps the other slices' loads, so its mean split sits above the macro's
(204 mV of latch split at tt in the read bench's reads of BL0 and BLB3); only its spread feeds the
model. At ss a 2.5 ns
access window ends before the output latch has decided (access 2.46 ns at ss): with it every ss
seed reported no split (run build/mc/colsplit_ss). The deck now gives ss a 3.5 ns window in a 7 ns
cycle; the ss row above ran with that window set by `--at t_high=3.5n --at t_second=7.2n --at
t_stop=11.2n` (run build/mc/colsplit_ss_long), and two seeds with the deck's new default gave the
same splits (332.8 and 336.5 mV). The trim bench draws its own samples at every corner (Error
budget and trim, above); these runs are a check beside it.

## Crossings

`make crossings` runs each block's shortest benches (read, chain, offset with 2 seeds, write) at
slow and cold (ss, 1.08 V, -40 C) and at fast and hot at low supply (ff, 1.08 V, 105 C), each with
its corner's code (5 and 3); macro with the extracted slice, commit ea0f0a2, runs
build/crossings/ss_cold and build/crossings/ff_hot_low of 2026-12-26. Nothing stops working there,
and no row misses beyond energy_budget, which is on signoff/pending (make crossings exits 1 on it):

| figure | ss, 1.08 V, -40 C | ff, 1.08 V, 105 C |
|---|---|---|
| access | 2.310 ns | 1.524 ns |
| CLK to WL | 0.842 ns | 0.526 ns |
| settled bitline split at SAE, BL0 and BLB3 | 165 mV | 209 mV |
| reads correct | 12 of 12 (also with CLK high 1.0 ns and low 1.2 ns) | 12 of 12 (also with CLK high 1.0 ns and low 1.2 ns) |
| write flip | 0.548 ns (0.565 and 0.594 ns over 2 mismatch seeds) | 0.361 ns (0.372 and 0.385 ns) |
| iso_first | 205 ps | 125 ps |
| WL fall to ISO (row_first) | 296 ps | 238 ps |
| code 0: WL peak, settled split | 96.5 % of VDD, 48 mV | 100.8 % of VDD, 158 mV |
| read energy | 1.521 pJ | 1.657 pJ |
| latch split over bitline split at ISO, BL0 and BLB3 | 0.958 | 0.962 |
| latch and read lines at the next read's edge | 0.21 mV from VDD | 0.08 mV from VDD |

Every split in the table is of BL0 and BLB3, the two bitlines that the read bench pulls down. The
six inner bitlines couple to the next column's lines and split less.

## Pins

| pin | dir | meaning | setup before CLK rise | hold after CLK rise |
|---|---|---|---|---|
| CLK | in | rising edge starts an access; up to 250 MHz. High at least 1.0 ns in a read and 1.4 ns in a write; low at least 1.2 ns after a read and 1.6 ns after a write (ss, 1.08 V, -40 C; the first three are rows read_high_short, write_high_short and read_low_short, the last a development run) | | |
| CE | in | 1: the edge accesses; 0: no access and Q holds. The input latches stay open, so WE, A and D inputs that move still toggle them and the lines they drive | 0.3 ns | 0.5 ns |
| WE | in | 1 write, 0 read | 0.3 ns | 0.5 ns |
| A[5:0] | in | A[5:2] row, A[1:0] column | 0.3 ns | 0.5 ns |
| D[3:0] | in | write data | 0.3 ns | 0.5 ns |
| TRIM[2:0] | in | static sense-enable code, 0 = shortest; the corner's code from trim/codes.sp | static | static |
| Q[3:0] | out | read data, valid t_access after CLK rise of a read; held through writes and CE-low cycles; drives 10 fF | | |
| VDD, VSS | supply | 1.08 to 1.32 V | | |

Every bench feeds every pin through a driver of two sg13_lv inverters (benches/pindrv.sp, last
stage N 1.0/0.13, P 2.0/0.13) on its own supply, so the macro's energy is taken from VDD alone.
The pattern bench drives each input valid only from 0.3 ns before its edge to 0.5 ns after it, and
the complement outside (CE low), for all 132 cycles at every corner.

## Simulator settings

Every bench runs with trap integration, reltol 1e-4 and the KLU solver, except the pattern bench
(reltol 1e-3 and a 100 ps print step, a pass/fail count of settled levels) and the energy copy
(gear and the sparse solver, because its operating point stopped on "timestep too small" with trap
or KLU). The check before adopting them, each run with gear and reltol 1e-4 beside the settings
above: the chain bench at all five corners agreed within 0.4 ps (an earlier sizing of its starved
stage, runs me_ch2 and me_ch2t); the read bench at every corner with its code (8 runs,
build/gear_check against build/sweep) within 0.17 % on access, 0.73 % on the bitline split, 1.7 %
on the latch split, 2.6 % on their ratio and 0.11 % on energy; the write bench at every corner
(build/gear_check against the CI run) within 0.7 % on the flip time and 0.1 % on energy. The hold,
offset and slice benches were not run with gear. The trim command's decks take the same options
from signoff's header, except its noise run, which drops KLU because KLU breaks .noise. The pattern bench has no gear run of this design;
it read 256 of 256 bits at every corner with its settings in the CI run below.

## Bench run times

From the CI run of commit ea0f0a2 (`.ci/run` on a clean clone with an empty HOME, 8 cores, the
machine to itself): the whole run took 34 min 26 s of wall time and 196.1 CPU-minutes (user 11674 s,
system 92 s, all child processes), within the 200 CPU-minutes that a 2-core machine allows in 100
minutes, by 3.9. The run of 3bb3b4a before this cut took 188.9 CPU-minutes with a `make typ` on a
second clone sharing the machine for its first 21 minutes; earlier runs of the same work have
differed by up to 19 % in CPU time on this machine. The tables give minutes from each run's first
file to its last (one ngspice thread a run, up to eight at a time, so a run may also have waited
for a core); a fault's minutes span its runs, which run side by side. The 3bb3b4a figures are in
brackets.

| bench | tt | ss | ff | sf | fs | other runs |
|---|---|---|---|---|---|---|
| read | 1.2 (1.6) | 1.1 (1.5) | 1.2 (1.8) | 1.1 (1.7) | 1.1 (1.7) | ff code_sel 0 1.2 (1.5), ss -40 C 1.1 (1.4), ss 105 C 1.1 (1.4); new: ss -40 C CLK high 1.0 ns 1.0, ss -40 C CLK low 1.2 ns 1.0 |
| pattern | 15.5 (20.3) | 13.1 (17.3) | 16.6 (20.8) | 14.4 (20.0) | 15.5 (20.4) |  |
| write | 1.0 (1.4) | 1.0 (1.4) | 1.0 (1.4) | 1.0 (1.3) | 1.0 (1.3) | new: ss CLK high 1.4 ns 1.0 |
| hold | 2.0 (2.5) | 1.8 (2.2) | 2.1 (2.5) | 1.9 (2.4) | 2.1 (2.4) |  |
| chain | 0.4 (0.3) | 0.4 (0.3) | 0.4 (0.3) | 0.4 (0.3) | 0.4 (0.3) |  |
| offset |  |  |  |  |  | 30 samples at tt, 0.2 to 0.3 each (0.3 to 0.6) |
| trim | 5.7 (5.9) | 6.3 (6.0) | 5.8 (5.9) | 6.3 (5.9) | 5.5 (5.8) |  |
| bist | 0.0 (0.0) |  |  |  |  |  |
| flow | 1.5 (2.0) |  |  |  |  |  |

| planted fault | minutes |
|---|---|
| bist_march_slip | 0.0 (0.0) |
| chain_from_gclk | 1.1 (1.5) |
| codes_sf_fs_swapped | 8.1, new (back in CI) |
| hold_rsel_ungated | 4.4 (4.6) |
| iso_beside_done | 5.7, new |
| offset_sa_minpair | 8.5 (9.5) |
| read_q_preset | 2.2 (2.5) |
| row_done_tied | 1.1 (1.5) |
| sa_minpair_cpk | 7.9 (7.7) |
| trim_bits_reversed | 2.1, new (back in CI) |
| trim_mismatch_dropped | 4.0 (3.3) |

The new rows and faults of this cut took 18.9 minutes of the run: read_high_short and its rest row
1.0 (one read run), read_low_short and its rest row 1.0, write_high_short 1.0, iso_beside_done 5.7
(row_first's five read runs on the patched copy), trim_bits_reversed 2.1 (the chain at five
corners) and codes_sf_fs_swapped 8.1 (one trim search at sf; its clean run is sa_minpair_cpk's).
row_first, row_full, chain_range, trim_code_typical and trim_code_top add no run: they read the
read, chain and trim runs that other rows already make. No bench or fault was cut to pay for them.
The macro benches ran 20 to 35 % quicker a run than in the 3bb3b4a run (pattern 75.1 against 98.8
minutes over five corners, read 1.0 to 1.2 against 1.4 to 1.8 a run, hold 9.9 against 12.0), while
the trim bench, whose decks are the same size, took the same 29.6 minutes; that difference paid for
the new rows. How much of it is this cut's smaller netlist (half the replica row, fewer control
gates) and how much the shared machine of the earlier run was not measured. The next CI run, of
commit 01dce68 (documents and the datasheet generator changed, every bench and figure the same),
took 239.4 CPU-minutes and 41 min 20 s of wall time on the same 8 cores, its runs 8 to 33 % slower
each (read 1.3 to 1.6 minutes, trim 6.9 to 8.0), so CI does not fit the 200 CPU-minutes on this
machine with any certainty.

The drawn slice's own sign-off (make layout: Magic, DRC, LVS, extraction, its rows and its fault)
took under 2 minutes. The longer runs are outside CI: make codes took 6.5 to 7.4 minutes a corner,
34 CPU-minutes in all, on 5 cores on this cut (the trim search at five corners; its last run,
on the final cells, returned the committed table at every corner, row trim_table). The sweep was not run again on this cut.

## Tree

- cells/: one block a file (gavsa_*.sp) and the generated levels above them (cells/levels.py).
- layout/: slice.tcl (the slice, from the kit's device generators), rules.py (LU.b and the
  wide-line spaces, measured on the GDS), schematic.py (the LVS netlist), png.py, layout.mk.
- benches/: read, pattern, write, hold, offset, colsplit, chain, slice and energy decks, their post
  scripts (Python, numpy), the pin driver and the generated start states, stimulus and energy copy;
  the trim command's decks (trim_read, trim_column, trim_noise, chain_copy) and the BIST's bench
  script (bist.sh).
- model/: the error-budget model (gavsa_model.py), the trim command (trim.py) with its decks and
  mismatch samples (spice.py, batch.py) and its report (report.py).
- rtl/: the BIST (gavsa_bist.sv), the macro's reference model and the testbench; flow/ holds the
  OpenROAD configuration, constraints and run script.
- trim/: codes.sp (the trim table, generated) and gen_codes.py.
- signoff/: gavsa.toml (cells, the slice's layout, benches, the project's own rows, planted
  faults), the locked gavsa.limits.toml, slice.toml (the drawn slice alone) and pending.
- tests/: pytest of the access-time extractor, the offset post script, the rule script, the error
  model and Cpk extractor, the trim search's header and offset search, and the datasheet
  generator; faults/ holds the planted faults (patches).
- doc/: datasheet.md and its plots (gen_datasheet.py), design_review.rst (each review finding, its
  test and last result), failures.md (each design failure: what, cause, fix), slice.png,
  bist_routed.png.
