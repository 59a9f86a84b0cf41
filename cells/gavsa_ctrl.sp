* gavsa_ctrl
.subckt gavsa_ctrl CLK CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 RWL ISO
+ AL2 AL2B AL3 AL3B AL4 AL4B AL5 AL5B DL0 DL1 DL2 DL3
+ WLEN PRE_B WDEN WSEL0 WSEL1 WSEL2 WSEL3 RSEL_B0 RSEL_B1 RSEL_B2 RSEL_B3 SAE RST_B REN RDB VDD VSS
* clock gate
XCKB CLK CLKB VDD VSS gavsa_ctrl_inv wn=0.3u wp=0.6u
XLCE CE CLKB CLK CEL CELB VDD VSS gavsa_ctrl_latch
* n 2.5 series, p 2.5: GCLKB drives GCLK's and WLEN's inverters and REN's nand (~30 fF)
XGCB CLK CEL GCLKB VDD VSS gavsa_ctrl_nand2 wn=2.5u wp=2.5u
* GCLK into the precharge, latch and enable gates (~12 fF)
XGC GCLKB GCLK VDD VSS gavsa_ctrl_inv wn=1.5u wp=3.0u

* wordline enable beside GCLK, in parallel with the precharge release
* p 4.5 into four predecoder enables and wire (~26 fF)
XWL GCLKB WLEN VDD VSS gavsa_ctrl_inv wn=1.5u wp=4.5u

* precharge: on in the low phase once the replica row is down, and in a read once the sense
* latch's reset has begun, so SAE is low first
* n 1.5 under PRE_B's driver (~12 fF); its fall releases precharge two stages after GCLK
XPRE GCLK RWL RST_B PRE VDD VSS gavsa_ctrl_oai21 wn=1.5u wp=2.4u
* PRE_B into 72 precharge gates, the 12 sense latch reset gates and wire (~51 fF); n 1.0, its
* fall is not closely timed. The latch reset rides on it: on from the pulse's end through the idle
* time, so the latch nodes are held at VDD at the next edge, and off before the row opens
XPRB PRE PRE_B VDD VSS gavsa_ctrl_inv wn=1.0u wp=5.0u

* input latches, open while the clock gate is low and the row is closed: the replica row is down,
* or in a read the sense pulse has ended (RST_B low), long after DONE closed the row
* IDLE clears the pulse's end state once the replica row is down; small, into one nor2
XID GCLK RWL IDLE VDD VSS gavsa_ctrl_nor2 wn=0.3u wp=1.2u
* n 0.5, p 2.0 series: LOPEN drives only LOPENB's inverter
XLO RWL RST_B GCLK LOPEN VDD VSS gavsa_ctrl_aoi21 wn=0.5u wp=2.0u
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
XRDN GCLK RST_B WELB RDENB VDD VSS gavsa_ctrl_nand3 wn=1.2u wp=1.2u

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
XRS0 RDENB CSB0 RS0 VDD VSS gavsa_ctrl_nor2 wn=0.6u wp=1.8u
XRS1 RDENB CSB1 RS1 VDD VSS gavsa_ctrl_nor2 wn=0.6u wp=1.8u
XRS2 RDENB CSB2 RS2 VDD VSS gavsa_ctrl_nor2 wn=0.6u wp=1.8u
XRS3 RDENB CSB3 RS3 VDD VSS gavsa_ctrl_nor2 wn=0.6u wp=1.8u
XRI0 RS0 RSEL_B0 VDD VSS gavsa_ctrl_inv wn=1.2u wp=1.2u
XRI1 RS1 RSEL_B1 VDD VSS gavsa_ctrl_inv wn=1.2u wp=1.2u
XRI2 RS2 RSEL_B2 VDD VSS gavsa_ctrl_inv wn=1.2u wp=1.2u
XRI3 RS3 RSEL_B3 VDD VSS gavsa_ctrl_inv wn=1.2u wp=1.2u

* sense timing
XSNS ISO WELB GCLK GCLKB IDLE SAE RST_B REN VDD VSS gavsa_ctrl_sense
.ends gavsa_ctrl

* SAE is a pulse from ISO in reads; its width does not depend on CLK. Its end is a state held
* until the replica row is down, and from it the latch reset, ISO's fall and the precharge start.
.subckt gavsa_ctrl_sense ISO RD GCLK GCLKB IDLE SAE RST_B REN VDD VSS
* SAE from ISO until the pulse has ended
* n 1.0 series into SAE's driver and the end gates (~8 fF)
XSEB ISO ENDB SAEB VDD VSS gavsa_ctrl_nand2 wn=1.0u wp=0.6u
* SAE into four tails and output latches and wire (~25 fF)
XSE SAEB SAE VDD VSS gavsa_ctrl_inv wn=0.8u wp=3.0u

* pulse width: three long-channel stages, set for the output latch at ss
XW1 SAE W1 VDD VSS gavsa_ctrl_slow
XW2 W1 W2 VDD VSS gavsa_ctrl_slow
XW3 W2 W3 VDD VSS gavsa_ctrl_slow
* high once SAE has been high for the width, low again when SAE falls; small, into one nor2
XWS SAEB W3 SETE VDD VSS gavsa_ctrl_nor2 wn=0.3u wp=0.6u

* end state: set at the width, cleared once the replica row is down; small, each into
* two or three gates
XE1 IDLE ENDB END VDD VSS gavsa_ctrl_nor2 wn=0.3u wp=0.6u
XE2 SETE END ENDB VDD VSS gavsa_ctrl_nor2 wn=0.3u wp=0.6u

* once SAE is down, to the end of the access
* n 1.2 series: its fall starts ISO's fall and the precharge with the latch reset; three control
* gates, the chain's ISO gate and wire (~15 fF)
XRST END SAEB RST_B VDD VSS gavsa_ctrl_nand2 wn=1.2u wp=0.6u

* replica hold: set by the clock in a read, cleared at the pulse's end or outside reads, so a
* short high phase can't reset the chain before ISO; small, none is closely timed
XHS GCLK RD HSB VDD VSS gavsa_ctrl_nand2 wn=0.3u wp=0.3u
XHA HSB HY ACT VDD VSS gavsa_ctrl_nand2 wn=0.3u wp=0.3u
XHY ACT ENDB RD HY VDD VSS gavsa_ctrl_nand3 wn=0.45u wp=0.3u

* replica enable: the clock gate or the hold, beside WLEN from GCLKB
* p 3.5 into the replica predecoder's four enables (~22 fF)
XREN GCLKB HY REN VDD VSS gavsa_ctrl_nand2 wn=1.5u wp=3.5u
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
.subckt gavsa_ctrl_aoi21 A B C Y VDD VSS wn=0.5u wp=2.0u
XPA p1 A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
XPB p1 B VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
XPC Y C p1 VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
XNA Y A n1 VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
XNB n1 B VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
XNC Y C VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
.ends gavsa_ctrl_aoi21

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
