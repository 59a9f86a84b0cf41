* gavsa_dchain: sense-enable delay from the replica wordline, OUT rises a trimmed delay after IN rises.
* Two inverters, A (IN -> SD) and B (SD -> OUT). A's pull-down is one 0.6 um NMOS whose current sets
* the slope of SD; the trim adds load to SD, not resistance.
* Trim scheme: binary-weighted load. SD carries seven identical NMOS gate capacitors in three groups:
* TRIM0 drives one, TRIM1 two, TRIM2 four (weights 1, 2, 4; code 0 = shortest). A group is engaged
* when its source/drain line TBb is low (TRIMb high): its channel is inverted while SD is above Vt,
* ~6 fF a unit at tt. Idle (TBb high, at VDD) the channel can't form and a unit loads SD with ~1.2 fF
* of overlap and depletion. Code k engages exactly k identical units on the one node SD, whichever they
* are, so each code adds one unit's load: monotonic and near-equal steps by construction. Each group's
* line has its own driver scaled with the group (1 : 2 : 4), so every unit sees the same line resistance
* and the same effective load.
* This replaces the seven-stage starved chain (one starved stage per code unit): its eight inversions
* took 274 ps at tt at code 0 in the chain bench (264 ps in a trial deck starving one edge a stage only),
* and in trial decks series stacks of binary-weighted starving devices were not monotonic (the charge
* that the output shares with the stack's nodes depends on which groups are bypassed).
* Reset: falling IN turns A's PMOS on (SD rises), then B's NMOS pulls OUT low; nothing is starved on
* this path, the trim only loads SD. In the chain bench OUT is low again 0.24 ns after IN falls at ss
* 1.08 V 105 C, worst code.
* TRIM is static. No node floats: every unit's gate is SD, its source/drain a driven line.
.subckt gavsa_dchain IN TRIM0 TRIM1 TRIM2 OUT VDD VSS
* group line drivers: TBb = not TRIMb. Sized 1 : 2 : 4 with the number of units they serve.
XT0P TB0 TRIM0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XT0N TB0 TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XT1P TB1 TRIM1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XT1N TB1 TRIM1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XT2P TB2 TRIM2 VDD VDD sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XT2N TB2 TRIM2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* stage A. N 0.6: its current and the unit's load set the step (~16 ps at tt, ~25 ps at ss, ~10 ps at
* ff); a wider N shortens code 0 only a little (SD's fixed load is B's gate and the idle units) and
* loads IN more. P 1.4: recharges SD with all seven units engaged within the low phase (the reset),
* kept at 1.4 so that IN, the replica wordline RWL (16 cells' gates and 8 fF of wire on the wordline
* driver's 3.0/1.5 inverter), is loaded little more than a real row.
XAP SD IN VDD VDD sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u
XAN SD IN VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* trim units, NMOS gate capacitors 0.6/0.8: long L so the overlap (present in both states) is small
* beside the channel (the switched part); ~5 fF switched a unit.
XC0 TB0 SD TB0 VSS sg13_lv_nmos w=0.6u l=0.8u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XC1 TB1 SD TB1 VSS sg13_lv_nmos w=0.6u l=0.8u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XC2 TB1 SD TB1 VSS sg13_lv_nmos w=0.6u l=0.8u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XC3 TB2 SD TB2 VSS sg13_lv_nmos w=0.6u l=0.8u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XC4 TB2 SD TB2 VSS sg13_lv_nmos w=0.6u l=0.8u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XC5 TB2 SD TB2 VSS sg13_lv_nmos w=0.6u l=0.8u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XC6 TB2 SD TB2 VSS sg13_lv_nmos w=0.6u l=0.8u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* stage B, output. P 1.4: drives SAIN (the SAIN input of the AOI21 SN1 in gavsa_ctrl, P 4.0 and
* N 2.0, plus wire) and trips early on SD's falling ramp. N 0.6: pulls OUT low in the reset.
XBP OUT SD VDD VDD sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u
XBN OUT SD VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends gavsa_dchain
