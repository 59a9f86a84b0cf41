* gavsa_ctrl
.subckt gavsa_ctrl CLK CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 RWL ISO
+ AL2 AL2B AL3 AL3B AL4 AL4B AL5 AL5B DL0 DL1 DL2 DL3
+ WLEN PRE_B WDEN WSEL0 WSEL1 WSEL2 WSEL3 RSEL_B0 RSEL_B1 RSEL_B2 RSEL_B3 SAE RST_B REN RDB VDD VSS
* clock gate
XCKB CLK CLKB VDD VSS gavsa_ctrl_inv wn=0.3u wp=0.6u
XLCE CE CLKB CLK CEL CELB VDD VSS gavsa_ctrl_latch
* n 3.0 series, p 3.0: GCLKB drives GCLK's and WLEN's inverters and REN's nand (~33 fF)
XGCB CLK CEL GCLKB VDD VSS gavsa_ctrl_nand2 wn=3.0u wp=3.0u
* GCLK into the precharge, latch and enable gates (~12 fF)
XGC GCLKB GCLK VDD VSS gavsa_ctrl_inv wn=1.5u wp=3.0u

* wordline enable beside GCLK, in parallel with the precharge release
* p 4.5 into four predecoder enables and wire (~26 fF)
XWL GCLKB WLEN VDD VSS gavsa_ctrl_inv wn=1.5u wp=4.5u

* precharge: on in the low phase once the replica row is down, and in a read once the sense
* latch's reset has begun, so SAE is low first
* into the prdb nand
XRSI RST_B RST VDD VSS gavsa_ctrl_inv wn=0.6u wp=1.2u
* n 2.0 series: PRDB falls into the oai21 and the read-enable nand3 (~9 fF)
XPRD RST WELB PRDB VDD VSS gavsa_ctrl_nand2 wn=2.0u wp=1.0u
* n 1.5 under PRE_B's driver (~12 fF); its fall releases precharge two stages after GCLK
XPRE GCLK RWL PRDB PRE VDD VSS gavsa_ctrl_oai21 wn=1.5u wp=2.4u
* PRE_B into 72 precharge gates and wire (~60 fF)
XPRB PRE PRE_B VDD VSS gavsa_ctrl_inv wn=2.0u wp=5.0u

* input latches, open while the clock gate and the replica row are both low
* n 0.5, p 2.0 series: LOPEN drives only LOPENB's inverter
XLO GCLK RWL LOPEN VDD VSS gavsa_ctrl_nor2 wn=0.5u wp=2.0u
* 0.6/1.2 into the eleven latches' clocks (~15 and ~9 fF)
XLOB LOPEN LOPENB VDD VSS gavsa_ctrl_inv wn=0.6u wp=1.2u
XLEN LOPENB LEN VDD VSS gavsa_ctrl_inv wn=0.6u wp=1.2u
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
* RDB holds DONE in the chain low in writes; its 8 um gate there is static through the access
XRDB WELB RDB VDD VSS gavsa_ctrl_inv wn=0.5u wp=1.0u

* write enable once precharge is off; read selects open with the clock, ahead of the row, and
* close at the end of the sense pulse
XWDB GCLK PRE_B WEL WDENB VDD VSS gavsa_ctrl_nand3 wn=0.9u wp=0.6u
XWD WDENB WDEN VDD VSS gavsa_ctrl_inv wn=1.0u wp=2.0u
* p 1.2: RDENB's rise into the four read-select nor2s stays sharp
XRDN GCLK PRDB WELB RDENB VDD VSS gavsa_ctrl_nand3 wn=1.2u wp=1.2u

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
XSNS ISO WELB GCLKB SAE RST_B REN VDD VSS gavsa_ctrl_sense
.ends gavsa_ctrl

* SAE is a pulse from ISO in reads, ended by ISO delayed; its width does not depend on CLK.
* REN holds the replica row open while SAE is high, so a short clock high phase can't cut the pulse.
.subckt gavsa_ctrl_sense ISO RD GCLKB SAE RST_B REN VDD VSS
* pulse width: three long-channel stages, set for the output latch at ss. The nand ends the
* pulse state as soon as ISO falls, so the latch reset is off well before the next access.
XD1 ISO D1 VDD VSS gavsa_ctrl_slow
XD2 D1 D2 VDD VSS gavsa_ctrl_slow
XD3 D2 D3 VDD VSS gavsa_ctrl_slow
XD4 D3 D4 VDD VSS gavsa_ctrl_inv wn=0.3u wp=0.6u
* small, since D3's edge is slow
XD5 ISO D4 PENDB VDD VSS gavsa_ctrl_nand2 wn=0.6u wp=0.6u
* into the prb nor2 and the reset nand (~4 fF)
XD6 PENDB PEND VDD VSS gavsa_ctrl_inv wn=0.5u wp=1.0u

* read and pulse not yet ended, settled off the ISO path
XRDI RD RDI VDD VSS gavsa_ctrl_inv wn=0.3u wp=0.6u
* n 0.5: its fall ends the pulse, which has time; p 2.0 series re-arms it in the low phase
XPRB RDI PEND PRB VDD VSS gavsa_ctrl_nor2 wn=0.5u wp=2.0u

* two stages from ISO, so SAE rises while the row is still open
* n 5.0 series (act as 2.5) into SAE's driver and the reset and replica nands (~28 fF)
XSEB ISO PRB SAEB VDD VSS gavsa_ctrl_nand2 wn=5.0u wp=2.5u
* SAE into four tails and output latches and wire (~45 fF)
XSE SAEB SAE VDD VSS gavsa_ctrl_inv wn=3.0u wp=10.0u

* latch reset once SAE is down, to the end of the access
* 1.0/1.0 into 12 reset gates and their wire (~30 fF): neither edge is closely timed
XRST PEND SAEB RST_B VDD VSS gavsa_ctrl_nand2 wn=1.0u wp=1.0u

* replica enable: the clock gate or SAE, beside WLEN from GCLKB
* p 3.5 into the replica predecoder's four enables (~22 fF)
XREN GCLKB SAEB REN VDD VSS gavsa_ctrl_nand2 wn=1.5u wp=3.5u
.ends gavsa_ctrl_sense

* gates of the control block
.subckt gavsa_ctrl_inv A Y VDD VSS wn=0.3u wp=0.6u
XP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
XN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
.ends gavsa_ctrl_inv

* delay stage, l 0.3 um
.subckt gavsa_ctrl_slow A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends gavsa_ctrl_slow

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

* Y = NOT((A OR B) AND C)
.subckt gavsa_ctrl_oai21 A B C Y VDD VSS wn=2.0u wp=3.0u
XPA p1 A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
XPB Y B p1 VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
XPC Y C VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
XNA Y A n1 VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
XNB Y B n1 VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
XNC n1 C VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
.ends gavsa_ctrl_oai21

* transparent while EN is high
.subckt gavsa_ctrl_latch D EN ENB Q QB VDD VSS
XTN D EN X VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTP D ENB X VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* forward 0.35/0.7: Q and QB each drive two predecoder inputs and their wire
XQB X QB VDD VSS gavsa_ctrl_inv wn=0.35u wp=0.7u
XQ QB Q VDD VSS gavsa_ctrl_inv wn=0.35u wp=0.7u
* feedback at least width, so the input gate overpowers it
XFB QB F VDD VSS gavsa_ctrl_inv wn=0.15u wp=0.3u
XFN F ENB X VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XFP F EN X VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends gavsa_ctrl_latch
