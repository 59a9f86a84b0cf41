* gavsa_ctrl
.subckt gavsa_ctrl CLK CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 RWL ISO
+ AL2 AL2B AL3 AL3B AL4 AL4B AL5 AL5B DL0 DL1 DL2 DL3
+ WLEN PRE_B WDEN WSEL0 WSEL1 WSEL2 WSEL3 RSEL_B0 RSEL_B1 RSEL_B2 RSEL_B3 SAE DONE VDD VSS
* clock gate
XCKB CLK CLKB VDD VSS gavsa_ctrl_inv wn=0.3u wp=0.6u
XLCE CE CLKB CLK CEL CELB VDD VSS gavsa_ctrl_latch
XGCB CLK CEL GCLKB VDD VSS gavsa_ctrl_nand2 wn=1.0u wp=1.0u
* p 3.0 for the rise that starts an access; n 0.75, its fall is in the low phase
XGC GCLKB GCLK VDD VSS gavsa_ctrl_inv wn=0.75u wp=3.0u

* precharge, on only while the clock gate and the replica row are both low
* n 2.0: LOPEN's fall is on the clock-to-wordline path
XLO GCLK RWL LOPEN VDD VSS gavsa_ctrl_nor2 wn=2.0u wp=4.0u
* p 6.0 into 72 precharge gates (~90 fF); n 0.75 limits crowbar on LOPEN's slow rise
XPR LOPEN PRE_B VDD VSS gavsa_ctrl_inv wn=0.75u wp=6.0u
XLOB LOPEN LOPENB VDD VSS gavsa_ctrl_inv wn=1.0u wp=2.0u
XLEN LOPENB LEN VDD VSS gavsa_ctrl_inv wn=1.0u wp=2.0u

* input latches, open while LOPEN is high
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

* access enables, each two stages behind PRE_B
* WLEN into eight predecoder inputs (~20 fF): p 4.0 for the rise, n 1.0 since its fall has time
XWLB GCLK PRE_B WLENB VDD VSS gavsa_ctrl_nand2 wn=1.2u wp=1.2u
XWL WLENB WLEN VDD VSS gavsa_ctrl_inv wn=1.0u wp=4.0u
XWDB GCLK PRE_B WEL WDENB VDD VSS gavsa_ctrl_nand3 wn=0.9u wp=0.6u
XWD WDENB WDEN VDD VSS gavsa_ctrl_inv wn=1.0u wp=2.0u
XRDB GCLK PRE_B WELB RDENB VDD VSS gavsa_ctrl_nand3 wn=0.9u wp=0.6u
XRD RDENB RDEN VDD VSS gavsa_ctrl_inv wn=0.6u wp=1.2u

* column decode
XCS0 AL0B AL1B CSB0 VDD VSS gavsa_ctrl_nand2 wn=0.6u wp=0.6u
XCS1 AL0  AL1B CSB1 VDD VSS gavsa_ctrl_nand2 wn=0.6u wp=0.6u
XCS2 AL0B AL1  CSB2 VDD VSS gavsa_ctrl_nand2 wn=0.6u wp=0.6u
XCS3 AL0  AL1  CSB3 VDD VSS gavsa_ctrl_nand2 wn=0.6u wp=0.6u
XCI0 CSB0 CS0 VDD VSS gavsa_ctrl_inv wn=0.3u wp=0.6u
XCI1 CSB1 CS1 VDD VSS gavsa_ctrl_inv wn=0.3u wp=0.6u
XCI2 CSB2 CS2 VDD VSS gavsa_ctrl_inv wn=0.3u wp=0.6u
XCI3 CSB3 CS3 VDD VSS gavsa_ctrl_inv wn=0.3u wp=0.6u

* write selects into 8 write pass gates (~12 fF)
XWS0B WDEN CS0 WSB0 VDD VSS gavsa_ctrl_nand2 wn=0.6u wp=0.6u
XWS1B WDEN CS1 WSB1 VDD VSS gavsa_ctrl_nand2 wn=0.6u wp=0.6u
XWS2B WDEN CS2 WSB2 VDD VSS gavsa_ctrl_nand2 wn=0.6u wp=0.6u
XWS3B WDEN CS3 WSB3 VDD VSS gavsa_ctrl_nand2 wn=0.6u wp=0.6u
XWS0 WSB0 WSEL0 VDD VSS gavsa_ctrl_inv wn=1.0u wp=2.0u
XWS1 WSB1 WSEL1 VDD VSS gavsa_ctrl_inv wn=1.0u wp=2.0u
XWS2 WSB2 WSEL2 VDD VSS gavsa_ctrl_inv wn=1.0u wp=2.0u
XWS3 WSB3 WSEL3 VDD VSS gavsa_ctrl_inv wn=1.0u wp=2.0u

* read selects, reads only, into 8 read pass gates (~25 fF with wire)
XRS0 RDENB CSB0 RS0 VDD VSS gavsa_ctrl_nor2 wn=0.6u wp=2.4u
XRS1 RDENB CSB1 RS1 VDD VSS gavsa_ctrl_nor2 wn=0.6u wp=2.4u
XRS2 RDENB CSB2 RS2 VDD VSS gavsa_ctrl_nor2 wn=0.6u wp=2.4u
XRS3 RDENB CSB3 RS3 VDD VSS gavsa_ctrl_nor2 wn=0.6u wp=2.4u
XRI0 RS0 RSEL_B0 VDD VSS gavsa_ctrl_inv wn=1.2u wp=1.2u
XRI1 RS1 RSEL_B1 VDD VSS gavsa_ctrl_inv wn=1.2u wp=1.2u
XRI2 RS2 RSEL_B2 VDD VSS gavsa_ctrl_inv wn=1.2u wp=1.2u
XRI3 RS3 RSEL_B3 VDD VSS gavsa_ctrl_inv wn=1.2u wp=1.2u

* sense timing
XSNS ISO RDEN CLK SAE DONE VDD VSS gavsa_ctrl_sense
.ends gavsa_ctrl

* ISO comes from the chain's last stage and stays up while the replica row is open, to the clock's
* fall; SAE and DONE follow it in reads only. SAE takes CLK directly so it falls two stages after
* CLK, well before precharge turns on.
.subckt gavsa_ctrl_sense ISO RDEN CLK SAE DONE VDD VSS
* three series n 4.5 (act as 1.5) into SAE's driver
XSEB ISO CLK RDEN SAEB VDD VSS gavsa_ctrl_nand3 wn=4.5u wp=1.5u
* SAE into four tails and output latches (~45 fF with wire): p 8.0; n 1.0 limits crowbar on
* SAEB's slow rise
XSE SAEB SAE VDD VSS gavsa_ctrl_inv wn=1.0u wp=8.0u

XDNB ISO RDEN DONEB VDD VSS gavsa_ctrl_nand2 wn=3.0u wp=1.5u
* DONE into the 16 row drivers' nor3 (~45 fF with wire): p 8.0, its rise closes the row; n 0.75
* limits crowbar on DONEB's slow rise
XDN DONEB DONE VDD VSS gavsa_ctrl_inv wn=0.75u wp=8.0u
.ends gavsa_ctrl_sense

* gates of the control block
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

* Y = NOT((A AND B) OR C)
.subckt gavsa_ctrl_aoi21 A B C Y VDD VSS wn=2.0u wp=4.0u
XPA p1 A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
XPB p1 B VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
XPC Y C p1 VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
XNA Y A n1 VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
XNB n1 B VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
XNC Y C VSS VSS sg13_lv_nmos w={wn/2} l=0.13u as={wn*0.17e-6} ad={wn*0.17e-6} ps={wn+0.68e-6} pd={wn+0.68e-6}
.ends gavsa_ctrl_aoi21

* transparent while EN is high
.subckt gavsa_ctrl_latch D EN ENB Q QB VDD VSS
XTN D EN X VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTP D ENB X VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* forward 0.6/1.2: QB drives two predecoder inputs
XQB X QB VDD VSS gavsa_ctrl_inv wn=0.6u wp=1.2u
XQ QB Q VDD VSS gavsa_ctrl_inv wn=0.6u wp=1.2u
* feedback at least width, so the input gate overpowers it
XFB QB F VDD VSS gavsa_ctrl_inv wn=0.15u wp=0.3u
XFN F ENB X VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XFP F EN X VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends gavsa_ctrl_latch
