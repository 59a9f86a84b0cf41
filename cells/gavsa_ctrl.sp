* gavsa_ctrl: clock gate, input latches, column decode and the timing of one access (static CMOS).
* Sequence (GAVSA architecture, One cycle):
*  - CE is latched transparent while CLK is low; GCLK = CLK AND latched CE.
*  - LOPEN = NOR(GCLK, RWL): high only while the clock gate is low AND the replica row is closed.
*    WE, A and D are latched transparent while LOPEN is high (review O1); PRE_B = NOT LOPEN.
*  - An access starts only once precharge is off: WLEN = GCLK AND PRE_B AND NOT DONE,
*    WDEN = GCLK AND PRE_B AND WE, RDEN = GCLK AND PRE_B AND NOT WE (NAND3 and inverter each).
*    WLEN is two stages behind PRE_B, so no row opens onto a bitline still being precharged.
*  - WSEL[c] = WDEN AND column c; RSEL_B[c] = NOT (RDEN AND column c): the read path opens in reads only.
*  - The replica wordline RWL drives the sense-enable chain directly (in the macro); its output SAIN
*    counts only in reads: SAE = (SAIN AND RDEN) OR DONE, two stages from SAIN (an AOI21 and the SAE
*    inverter). The DONE latch holds SAE until GCLK falls; DONE drops WLEN, so the row closes once a
*    read has been sensed. A write's chain edge sets nothing: its row stays open to CLK fall.
* Junctions of every device: one contact row, 0.34 um extent (as = W * 0.34 um, ps = 2 W + 0.68 um).
.subckt gavsa_ctrl CLK CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 RWL SAIN
+ AL2 AL2B AL3 AL3B AL4 AL4B AL5 AL5B DL0 DL1 DL2 DL3
+ WLEN PRE_B WDEN WSEL0 WSEL1 WSEL2 WSEL3 RSEL_B0 RSEL_B1 RSEL_B2 RSEL_B3 SAE VDD VSS
* ---- clock gate: CE latch open while CLK low; minimum gates, they drive one gate each
XCKB CLK CLKB VDD VSS gavsa_ctrl_inv wn=0.3u wp=0.6u
XLCE CE CLKB CLK CEL CELB VDD VSS gavsa_ctrl_latch
* GCLKB: NAND 1.0/1.0 drives the GCLK inverter and the SAE latch's clear input (~6 fF)
XGCB CLK CEL GCLKB VDD VSS gavsa_ctrl_nand2 wn=1.0u wp=1.0u
* GCLK drives the LOPEN NOR and three NAND3 inputs (~12 fF): P 3.0 for the rise that starts an
* access; N 0.75 (skewed): its fall ends the access in the low phase, and a small N cuts crowbar
XGC GCLKB GCLK VDD VSS gavsa_ctrl_inv wn=0.75u wp=3.0u
* ---- LOPEN and precharge. The NOR drives PRE_B's driver and the latch-enable buffer (~15 fF):
* N 2.0, since its fall (GCLK rising) is on the CLK-to-WL path; series P 4.0, its rise (precharge
* on) has the whole low phase
XLO GCLK RWL LOPEN VDD VSS gavsa_ctrl_nor2 wn=2.0u wp=4.0u
* PRE_B drives 24 precharge cells (72 PMOS gates of 0.6 um, ~90 fF with wire) one stage after LOPEN:
* P 6.0, fan-out ~6; one stage keeps CLK to WL short. N 1.5 (skewed): PRE_B's fall turns precharge
* on at the start of the low phase, which has time; a small N cuts the crowbar current of LOPEN's slow
* rise (0.14 pJ a cycle in this group with N 3.0, split-supply trial deck at tt)
XPR LOPEN PRE_B VDD VSS gavsa_ctrl_inv wn=1.5u wp=6.0u
* LOPENB and LEN: each drives the 11 input latches' transmission gates (~15 fF), 1.0/2.0
XLOB LOPEN LOPENB VDD VSS gavsa_ctrl_inv wn=1.0u wp=2.0u
XLEN LOPENB LEN VDD VSS gavsa_ctrl_inv wn=1.0u wp=2.0u
* ---- input latches, transparent while LOPEN is high
XLWE WE LEN LOPENB WEL WELB VDD VSS gavsa_ctrl_latch
XLA0 A0 LEN LOPENB AL0 AL0B VDD VSS gavsa_ctrl_latch
XLA1 A1 LEN LOPENB AL1 AL1B VDD VSS gavsa_ctrl_latch
XLA2 A2 LEN LOPENB AL2 AL2B VDD VSS gavsa_ctrl_latch
XLA3 A3 LEN LOPENB AL3 AL3B VDD VSS gavsa_ctrl_latch
XLA4 A4 LEN LOPENB AL4 AL4B VDD VSS gavsa_ctrl_latch
XLA5 A5 LEN LOPENB AL5 AL5B VDD VSS gavsa_ctrl_latch
XLD0 D0 LEN LOPENB DL0 DL0B VDD VSS gavsa_ctrl_latch
XLD1 D1 LEN LOPENB DL1 DL1B VDD VSS gavsa_ctrl_latch
XLD2 D2 LEN LOPENB DL2 DL2B VDD VSS gavsa_ctrl_latch
XLD3 D3 LEN LOPENB DL3 DL3B VDD VSS gavsa_ctrl_latch
* ---- access enables: NAND3 (N 0.9 in series of three, P 0.6) into inverters sized for their loads
* WLEN drives eight NAND3 inputs of the predecoders (~20 fF): 2.0/4.0; its NAND3 (N 1.8 in series
* of three, ~0.6 effective) drives that inverter's 6 um at fan-out ~4 on the CLK-to-WL path
XWLB GCLK PRE_B SAEQB WLENB VDD VSS gavsa_ctrl_nand3 wn=1.8u wp=1.2u
* (P 4.0 for WLEN's rise; N 1.0, skewed: its fall comes at DONE or CLK fall, off the access path)
XWL WLENB WLEN VDD VSS gavsa_ctrl_inv wn=1.0u wp=4.0u
* WDEN drives four write drivers (4 x 2 um gates, ~12 fF) and the WSEL NANDs: 1.0/2.0
XWDB GCLK PRE_B WEL WDENB VDD VSS gavsa_ctrl_nand3 wn=0.9u wp=0.6u
XWD WDENB WDEN VDD VSS gavsa_ctrl_inv wn=1.0u wp=2.0u
* RDEN drives the SAE AOI21's RDEN input (6 um of gate) and settles long before SAIN: 0.6/1.2
XRDB GCLK PRE_B WELB RDENB VDD VSS gavsa_ctrl_nand3 wn=0.9u wp=0.6u
XRD RDENB RDEN VDD VSS gavsa_ctrl_inv wn=0.6u wp=1.2u
* ---- column decode (active-low CSB<c> = NAND of the latched A[1:0])
XCS0 AL0B AL1B CSB0 VDD VSS gavsa_ctrl_nand2 wn=0.6u wp=0.6u
XCS1 AL0  AL1B CSB1 VDD VSS gavsa_ctrl_nand2 wn=0.6u wp=0.6u
XCS2 AL0B AL1  CSB2 VDD VSS gavsa_ctrl_nand2 wn=0.6u wp=0.6u
XCS3 AL0  AL1  CSB3 VDD VSS gavsa_ctrl_nand2 wn=0.6u wp=0.6u
XCI0 CSB0 CS0 VDD VSS gavsa_ctrl_inv wn=0.3u wp=0.6u
XCI1 CSB1 CS1 VDD VSS gavsa_ctrl_inv wn=0.3u wp=0.6u
XCI2 CSB2 CS2 VDD VSS gavsa_ctrl_inv wn=0.3u wp=0.6u
XCI3 CSB3 CS3 VDD VSS gavsa_ctrl_inv wn=0.3u wp=0.6u
* WSEL<c> drives 8 write pass gates of 1 um in four slices (~12 fF): NAND then 1.0/2.0
XWS0B WDEN CS0 WSB0 VDD VSS gavsa_ctrl_nand2 wn=0.6u wp=0.6u
XWS1B WDEN CS1 WSB1 VDD VSS gavsa_ctrl_nand2 wn=0.6u wp=0.6u
XWS2B WDEN CS2 WSB2 VDD VSS gavsa_ctrl_nand2 wn=0.6u wp=0.6u
XWS3B WDEN CS3 WSB3 VDD VSS gavsa_ctrl_nand2 wn=0.6u wp=0.6u
XWS0 WSB0 WSEL0 VDD VSS gavsa_ctrl_inv wn=1.0u wp=2.0u
XWS1 WSB1 WSEL1 VDD VSS gavsa_ctrl_inv wn=1.0u wp=2.0u
XWS2 WSB2 WSEL2 VDD VSS gavsa_ctrl_inv wn=1.0u wp=2.0u
XWS3 WSB3 WSEL3 VDD VSS gavsa_ctrl_inv wn=1.0u wp=2.0u
* RSEL_B<c> drives 8 read pass PMOS of 5 um in four slices (~50 fF): NOR 0.6/2.4, then an inverter
* whose N 2.0 pulls the select low (fan-out ~4); P 2.0 (skewed): the select's rise closes the column
* in the low phase
XRS0 RDENB CSB0 RS0 VDD VSS gavsa_ctrl_nor2 wn=0.6u wp=2.4u
XRS1 RDENB CSB1 RS1 VDD VSS gavsa_ctrl_nor2 wn=0.6u wp=2.4u
XRS2 RDENB CSB2 RS2 VDD VSS gavsa_ctrl_nor2 wn=0.6u wp=2.4u
XRS3 RDENB CSB3 RS3 VDD VSS gavsa_ctrl_nor2 wn=0.6u wp=2.4u
XRI0 RS0 RSEL_B0 VDD VSS gavsa_ctrl_inv wn=2.0u wp=2.0u
XRI1 RS1 RSEL_B1 VDD VSS gavsa_ctrl_inv wn=2.0u wp=2.0u
XRI2 RS2 RSEL_B2 VDD VSS gavsa_ctrl_inv wn=2.0u wp=2.0u
XRI3 RS3 RSEL_B3 VDD VSS gavsa_ctrl_inv wn=2.0u wp=2.0u
* ---- SAE and its latch (DONE). SN1 = NOT((SAIN AND RDEN) OR SAEQ) is both the latch's first gate and
* the SAE driver's input, so SAE rises two stages after SAIN; SAEQ = NOR(SN1, GCLKB) holds it until
* GCLK falls. The AOI's series N 2.0 (acts as 1.0) pulls down the SAE inverter's 12 um of gate at
* fan-out ~4; its P 4.0: SN1's rise ends SAE in the low phase, where there is time
XSN1 SAIN RDEN SAEQ SN1 VDD VSS gavsa_ctrl_aoi21 wn=2.0u wp=4.0u
* SAEQ rises through the NOR's series P: P 3.6 (two in series act as 1.8)
XSN2 SN1 GCLKB SAEQ VDD VSS gavsa_ctrl_nor2 wn=0.6u wp=3.6u
XSQB SAEQ SAEQB VDD VSS gavsa_ctrl_inv wn=0.3u wp=0.6u
* SAE drives four sense amplifiers and output latches (~15 um of gate each, ~65 fF): P 8.0 for the
* rise, N 2.0 (skewed): SAE's fall at CLK fall has time, and with N 4.0 the slow rise of SN1 through
* the AOI's series P cost crowbar current (0.27 pJ a cycle in the SAE group, split-supply trial deck
* at tt); the skew also raises the trip point, so SAE starts up earlier on SN1's fall
XSE2 SN1 SAE VDD VSS gavsa_ctrl_inv wn=2.0u wp=8.0u
.ends gavsa_ctrl

* Gates of the control block. P twice N in an inverter for equal edges; in a NAND2 the N stack is
* the same width as each P (two in series; a NAND3's N is 1.5 times its P), in a NOR2 each series P is four times N.
.subckt gavsa_ctrl_inv A Y VDD VSS wn=0.3u wp=0.6u
XP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
XN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
.ends gavsa_ctrl_inv

.subckt gavsa_ctrl_nand2 A B Y VDD VSS wn=0.6u wp=0.6u
XPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
XPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
XNA Y A n1 VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
XNB n1 B VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
.ends gavsa_ctrl_nand2

.subckt gavsa_ctrl_nand3 A B C Y VDD VSS wn=0.9u wp=0.6u
XPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
XPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
XPC Y C VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
XNA Y A n1 VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
XNB n1 B n2 VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
XNC n2 C VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
.ends gavsa_ctrl_nand3

.subckt gavsa_ctrl_nor2 A B Y VDD VSS wn=0.3u wp=1.2u
XPA p1 A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
XPB Y B p1 VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
XNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
XNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
.ends gavsa_ctrl_nor2

* AOI21: Y = NOT((A AND B) OR C). N: A and B in series (wn each), C alone (wn/2); P: A parallel B,
* in series with C (wp each).
.subckt gavsa_ctrl_aoi21 A B C Y VDD VSS wn=2.0u wp=4.0u
XPA p1 A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
XPB p1 B VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
XPC Y C p1 VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
XNA Y A n1 VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
XNB n1 B VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
XNC Y C VSS VSS sg13_lv_nmos w={wn/2} l=0.13u as={wn*0.17e-6} ad={wn*0.17e-6} ps={wn+0.68e-6} pd={wn+0.68e-6}
.ends gavsa_ctrl_aoi21

* Transparent latch: D passes to Q while EN is high (ENB low); holds while EN is low.
.subckt gavsa_ctrl_latch D EN ENB Q QB VDD VSS
* input transmission gate N 0.3, P 0.6
XTN D EN X VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTP D ENB X VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* forward inverter 0.6/1.2: QB drives two NAND3 inputs of a predecoder, or a gate or two
XQB X QB VDD VSS gavsa_ctrl_inv wn=0.6u wp=1.2u
XQ QB Q VDD VSS gavsa_ctrl_inv wn=0.6u wp=1.2u
* feedback: a weak inverter (least width) through a transmission gate that is on while EN is low
XFB QB F VDD VSS gavsa_ctrl_inv wn=0.15u wp=0.3u
XFN F ENB X VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XFP F EN X VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends gavsa_ctrl_latch
