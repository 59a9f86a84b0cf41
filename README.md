# GAVSA

GAVSA is the periphery of a 64-word by 4-bit synchronous SRAM on IHP SG13G2 (sg13_lv devices,
1.08 to 1.32 V, -40 to 105 C), built at transistor level around the project's own logic-rule 6T
cell, for the lookup and descriptor tables of a network switch. One access a clock: the high phase
reads or writes, the low phase precharges. A replica wordline starts a trimmed sense-enable chain, a
latch sense amplifier with PMOS isolation decides, and an output latch holds Q through writes and
idle cycles. Headline: 3.5 ns read access at ss, 1.08 V.

## Block diagram

```
 A[5:2] -> in latch -> gavsa_predec x2 -> 16 x gavsa_wldrv -> WL[15:0] -> 16 x 16 gavsa_bitcell
                              ^ WLEN    -> gavsa_wldrv (always selected) -> RWL (replica row)
 CLK, CE -> gavsa_ctrl: clock gate GCLK, LOPEN = !GCLK & !RWL        |
 WE, A[1:0], D ->  input latches (open while LOPEN), column decode,   +-> gavsa_dchain(TRIM[2:0])
                   PRE_B = !LOPEN, WLEN, WDEN/WSEL (writes only),     |        | SAIN
                   RSEL_B (reads only), SAE = SAIN&read | DONE  <-----+--------+
                   DONE drops WLEN: the row closes once sensed
 4 x gavsa_slice (bit b): 4 columns x 16 cells, gavsa_pre on every line pair,
     gavsa_colmux (PMOS read onto RDL/RDLB, NMOS write from WDL/WDLB), gavsa_wdrv,
     gavsa_sa (isolation off on SAE) -> gavsa_dout (takes the SA only while SAE is high) -> Q[b]
```

Bit b lives in slice b, physical column 4b + A[1:0], row A[5:2]. Every block is one file in
cells/ (hand-written SPICE, the reason for each size beside the device); cells/levels.py writes the
levels above (gavsa_rowdec, gavsa_slice, gavsa) with their estimated wire loads.

## Results

From the CI run of commit d9851da (`bash .ci/run` on a clean clone, empty HOME, 2026-12-24/25;
`signoff run signoff/gavsa.toml -j 8`, verdict SIGNOFF OPEN: everything that failed is on
signoff/pending). Every figure is from the schematic with estimated wire loads: no block is drawn
yet, so the rows that the specification wants extracted (access, split) are not yet extracted
figures, and cpk and model_split wait for the Python model. "figure" is the worst over the row's
corners, "corner" where it occurs; rows from access to trim_monotonic are the specification's
(locked), the rest the project's own (review findings).

| row | limit | figure (worst) | corner | source | status | run |
|---|---|---|---|---|---|---|
| access | <= 3.5 ns | 2.154 | ss temp=105 | schematic | met | CI run, d9851da |
| pattern | >= 256 bits | 256 | tt period_ns=5 | schematic | met | CI run, d9851da |
| split | >= 100 mV | 261.2 | sf | schematic | met | CI run, d9851da |
| offset | <= 15 mV | 12.23 | tt, sigma of 30 samples | schematic | met | CI run, d9851da |
| cpk | >= 2.0 | not measured |  |  | **not measured** (pending) | CI run, d9851da |
| model_split | <= 15 % | not measured |  |  | **not measured** (pending) | CI run, d9851da |
| write | <= 0.8 ns | 0.1869 | ss vdd=1.08 | schematic | met | CI run, d9851da |
| energy | <= 2.0 pJ | 1.953 | tt | schematic | met | CI run, d9851da |
| access_stretch | <= 2.5 ns (stretch) | 2.154 | ss temp=105 | schematic | met, stretch | CI run, d9851da |
| trim_monotonic | >= 1 ps (stretch) | 11.89 | ff | schematic | met, stretch | CI run, d9851da |
| read_start | >= 4 of 4 | 4 | tt | schematic | met | CI run, d9851da |
| read_reads | >= 12 of 12 | 12 | tt | schematic | met | CI run, d9851da |
| split_ratio | >= 0.8 | 0.6266 | tt | schematic | **unmet** (pending) | CI run, d9851da |
| pattern_start | >= 1 | 1 | tt period_ns=5 | schematic | met | CI run, d9851da |
| write_start | >= 16 of 16 | 16 | tt vdd=1.08 | schematic | met | CI run, d9851da |
| write_readback | >= 1 | 1 | tt vdd=1.08 | schematic | met | CI run, d9851da |
| q_hold | <= 10 % of VDD | 0.022 | ff | schematic | met | CI run, d9851da |
| read_lines_shut | <= 10 % of VDD | 0.361 | ff | schematic | met | CI run, d9851da |
| wl_unaddressed | <= 10 % of VDD | 0.782 | ff | schematic | met | CI run, d9851da |
| hold_reads | >= 12 of 12 | 12 | tt | schematic | met | CI run, d9851da |
| sense_after_wl | >= 40 ps | 200 | ff | schematic | met | CI run, d9851da |

Planted faults (tests/faults/, same CI run): write_pu_strong, read_q_preset, hold_rsel_ungated and
chain_from_gclk are caught; write_wdrv_quarter is not (the write has about four times margin) and
read_pass_minwidth has no passing row to turn (split_ratio is unmet); both are on signoff/pending.

Mismatch of the sense path (`make mc`: the offset bench, 30 fixed seeds at each corner, schematic,
runs mc_tt to mc_fs of 2026-12-24): offset sigma 12.23 mV at tt, 11.84 at ss, 11.52 at ff, 12.16 at
sf and 12.20 at fs; the specification's row asks for at most 15 mV at tt.

## Pins

| pin | dir | meaning | setup before CLK rise | hold after CLK rise |
|---|---|---|---|---|
| CLK | in | rising edge starts an access; 200 MHz, 50 % duty | | |
| CE | in | 1: the edge accesses; 0: nothing past the clock gate toggles, Q holds | 0.3 ns | 0.5 ns |
| WE | in | 1 write, 0 read | 0.3 ns | 0.5 ns |
| A[5:0] | in | A[5:2] row, A[1:0] column | 0.3 ns | 0.5 ns |
| D[3:0] | in | write data | 0.3 ns | 0.5 ns |
| TRIM[2:0] | in | static sense-enable code, 0 = shortest; the corner's code from trim/codes.sp | static | static |
| Q[3:0] | out | read data, valid t_access after CLK rise of a read; held through writes and CE-low cycles; drives 10 fF | | |
| VDD, VSS | supply | 1.08 to 1.32 V | | |

Setup and hold hold at every corner: the pattern bench drives each input valid only from 0.3 ns
before its edge to 0.5 ns after it, and the complement outside (CE low), for all 132 cycles (second
review of the plan, case 1). The address latches close when LOPEN falls, a few gates after CLK
rises; the hold limit covers that at ss.

## Commands

    make typ     # the main job: checkerboard to all 64 words, its inverse to row 2, all 64 read back at 200 MHz, tt
    make test    # the tests: pytest (tests/) and `signoff run signoff/gavsa.toml`

`make typ` runs `signoff sim signoff/gavsa.toml pattern --corner tt` and prints bits_correct (256 of
256 is the pass). `make test` runs pytest, then the whole sign-off: every bench at every corner and
every planted fault. `make gen` rewrites the generated files (levels, start states, pattern
stimulus); `python3 trim/gen_codes.py` rewrites trim/codes.sp from a code-sweep run.

The project needs `signoff`, the project's sign-off tool (installed on the machine, as are ngspice
and the IHP SG13G2 kit under $PDK_ROOT), and Python 3 with numpy, scipy, matplotlib and pytest
(.ci/run installs them). The last line of `signoff run` is its verdict: only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on signoff/pending, the list of every figure
not yet met and every part of the specification not yet built, with its reason; CI prints it.

## Bench run times

Minutes from each run's deck being written to its log's last line in the CI run of commit d9851da
(`signoff run -j 8` on 8 cores, run folders build/signoff/gavsa/spec/): each run shared the machine
with up to seven others, and a run may have waited for a free core within that time (the long tt
sweep and ff write most likely did).
The whole .ci/run took 90 min 39 s: the spec check 50 minutes (3009 s), the planted faults 40
minutes (2417 s), over the 90 minutes that review B4 asks for (on signoff/pending).

| bench | tt | ss | ff | sf | fs | other runs |
|---|---|---|---|---|---|---|
| read | 2.3 | 2.0 | 2.4 | 3.9 | 3.0 | ss_temp_-40 2.0, ss_temp_105 1.9 |
| pattern | 48.6 | 43.8 | 50.1 | 49.0 | 46.2 |  |
| write | 1.6 | 1.5 | 8.0 | 5.2 | 1.5 |  |
| hold | 5.1 | 2.3 | 3.0 | 3.2 | 5.4 |  |
| sweep | 28.9 | 6.8 | 6.4 | 9.2 | 12.4 |  |
| chain | 0.2 | 0.2 | 0.2 | 0.2 | 0.2 |  |
| offset |  |  |  |  |  | 30 mismatch samples at tt, 0.15 at most |

## Tree

- cells/: one block a file (gavsa_*.sp) and the generated levels above them.
- benches/: read, pattern, write, offset, chain, sweep (the code sweep) and hold decks, their post
  scripts (Python, numpy) and the generated start states and stimulus.
- trim/: codes.sp (the trim table, generated) and gen_codes.py.
- signoff/: gavsa.toml (cells, benches, the project's own rows, planted faults), the locked
  gavsa.limits.toml and pending.
- tests/: pytest of the access-time extractor; faults/ holds the planted faults (patches).
- docs/: failures.md (each design failure: what, cause, fix) and review.md (each design-review
  finding, its test and last result).
