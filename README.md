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

RESULTS_TABLE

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

RUN_TIMES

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
