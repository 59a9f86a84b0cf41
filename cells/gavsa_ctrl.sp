* gavsa_ctrl: clock gate, input latches, column decode and the timing of one access (static CMOS).
* Sequence (GAVSA architecture, One cycle):
*  - CE is latched transparent while CLK is low; GCLK = CLK AND latched CE.
*  - LOPEN = NOR(GCLK, RWL): high only while the clock gate is low AND the replica row is closed.
*    WE, A and D are latched transparent while LOPEN is high (review O1); PRE_B = NOT LOPEN.
*  - ACT = GCLK AND PRE_B: nothing of an access starts before precharge is off.
*    WLEN = ACT AND NOT DONE; WDEN = ACT AND WE; RDEN = ACT AND NOT WE.
*  - WSEL[c] = WDEN AND column c; RSEL_B[c] = NOT (RDEN AND column c): the read path opens in reads only.
*  - CHIN = RWL AND RDEN starts the sense-enable chain; its output SAIN sets the SAE latch (DONE), which
*    holds until GCLK falls; DONE drops WLEN, so the row closes once a read has been sensed.
* Junctions of every device: one contact row, 0.34 um extent (as = W * 0.34 um, ps = 2 W + 0.68 um).
.subckt gavsa_ctrl CLK CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 RWL SAIN
+ AL2 AL2B AL3 AL3B AL4 AL4B AL5 AL5B DL0 DL1 DL2 DL3
+ WLEN PRE_B WDEN WSEL0 WSEL1 WSEL2 WSEL3 RSEL_B0 RSEL_B1 RSEL_B2 RSEL_B3 CHIN SAE VDD VSS
* ---- clock gate: CE latch open while CLK low; minimum gates, they drive one gate each
XCKB CLK CLKB VDD VSS gavsa_ctrl_inv wn=0.3u wp=0.6u
XLCE CE CLKB CLK CEL CELB VDD VSS gavsa_ctrl_latch
* GCLK drives four gates: a 1.0/2.0 inverter after a 0.6 NAND, CLK to GCLK ~2 gate delays
XGCB CLK CEL GCLKB VDD VSS gavsa_ctrl_nand2 wn=0.6u wp=0.6u
XGC GCLKB GCLK VDD VSS gavsa_ctrl_inv wn=1.0u wp=2.0u
* ---- LOPEN and precharge. The NOR drives the latch enables' buffers only
XLO GCLK RWL LOPEN VDD VSS gavsa_ctrl_nor2 wn=0.6u wp=2.4u
* LOPENB and LEN: each drives the 11 input latches' transmission gates (~15 fF), 1.0/2.0
XLOB LOPEN LOPENB VDD VSS gavsa_ctrl_inv wn=1.0u wp=2.0u
XLEN LOPENB LEN VDD VSS gavsa_ctrl_inv wn=1.0u wp=2.0u
* PRE_B drives 24 precharge cells (72 PMOS gates, ~90 fF with wire): taper 0.6 -> 3.0 (fan-out ~5)
XPR1 LOPENB PRX VDD VSS gavsa_ctrl_inv wn=0.6u wp=1.2u
XPR2 PRX PRE_B VDD VSS gavsa_ctrl_inv wn=3.0u wp=6.0u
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
* ---- access enables: minimum NANDs into inverters sized for their loads
XACB GCLK PRE_B ACTB VDD VSS gavsa_ctrl_nand2 wn=0.6u wp=0.6u
XAC ACTB ACT VDD VSS gavsa_ctrl_inv wn=0.6u wp=1.2u
* WLEN drives eight NAND3 inputs of the predecoders (~20 fF): 1.0/2.0
XWLB ACT SAEQB WLENB VDD VSS gavsa_ctrl_nand2 wn=0.6u wp=0.6u
XWL WLENB WLEN VDD VSS gavsa_ctrl_inv wn=1.0u wp=2.0u
* WDEN drives four write drivers (4 x 2 um gates, ~12 fF) and the WSEL NANDs: 1.0/2.0
XWDB ACT WEL WDENB VDD VSS gavsa_ctrl_nand2 wn=0.6u wp=0.6u
XWD WDENB WDEN VDD VSS gavsa_ctrl_inv wn=1.0u wp=2.0u
XRDB ACT WELB RDENB VDD VSS gavsa_ctrl_nand2 wn=0.6u wp=0.6u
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
* RSEL_B<c> drives 8 read pass PMOS of 3 um in four slices (~35 fF): NOR 0.6/2.4, then a 2.0/4.0
* inverter whose NMOS pulls the select low (fan-out ~4)
XRS0 RDENB CSB0 RS0 VDD VSS gavsa_ctrl_nor2 wn=0.6u wp=2.4u
XRS1 RDENB CSB1 RS1 VDD VSS gavsa_ctrl_nor2 wn=0.6u wp=2.4u
XRS2 RDENB CSB2 RS2 VDD VSS gavsa_ctrl_nor2 wn=0.6u wp=2.4u
XRS3 RDENB CSB3 RS3 VDD VSS gavsa_ctrl_nor2 wn=0.6u wp=2.4u
XRI0 RS0 RSEL_B0 VDD VSS gavsa_ctrl_inv wn=2.0u wp=4.0u
XRI1 RS1 RSEL_B1 VDD VSS gavsa_ctrl_inv wn=2.0u wp=4.0u
XRI2 RS2 RSEL_B2 VDD VSS gavsa_ctrl_inv wn=2.0u wp=4.0u
XRI3 RS3 RSEL_B3 VDD VSS gavsa_ctrl_inv wn=2.0u wp=4.0u
* ---- sense-enable chain start: replica row up in a read
XCHB RWL RDEN CHINB VDD VSS gavsa_ctrl_nand2 wn=0.6u wp=0.6u
XCH CHINB CHIN VDD VSS gavsa_ctrl_inv wn=0.6u wp=1.2u
* ---- SAE latch (DONE): set by SAIN, cleared while GCLK is low
XSN1 SAIN SAEQ SN1 VDD VSS gavsa_ctrl_nor2 wn=0.3u wp=1.2u
XSN2 SN1 GCLKB SAEQ VDD VSS gavsa_ctrl_nor2 wn=0.6u wp=2.4u
XSQB SAEQ SAEQB VDD VSS gavsa_ctrl_inv wn=0.3u wp=0.6u
* SAE drives four sense amplifiers and output latches (~10 um of gate each, ~50 fF): 0.6 -> 2.5
XSE1 SAEQ SAEX VDD VSS gavsa_ctrl_inv wn=0.6u wp=1.2u
XSE2 SAEX SAE VDD VSS gavsa_ctrl_inv wn=2.5u wp=5.0u
.ends gavsa_ctrl

* Gates of the control block. P twice N in an inverter for equal edges; in a NAND2 the N stack is
* the same width as each P (two in series), in a NOR2 each series P is four times N.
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

.subckt gavsa_ctrl_nor2 A B Y VDD VSS wn=0.3u wp=1.2u
XPA p1 A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
XPB Y B p1 VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
XNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
XNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
.ends gavsa_ctrl_nor2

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
