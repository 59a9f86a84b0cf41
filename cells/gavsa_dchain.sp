* gavsa_dchain: sense-enable delay from the replica wordline. Seven identical inverters, each with
* a starving PMOS header and NMOS footer; TRIM[0] starves stage 1, TRIM[1] stages 2 and 3, TRIM[2]
* stages 4 to 7. An unstarved stage has its header and footer bypassed by wide switches. Each code
* step adds whole starved stages, so the delay rises with the code by construction and the steps
* are near equal (review O3 + B1). TRIM is static; an eighth inverter restores the polarity, so OUT
* rises a chain delay after IN rises. A falling IN passes every stage at once in either edge's time
* only through stages that are unstarved for it; the chain is reset well within the low phase.
.subckt gavsa_dchain IN TRIM0 TRIM1 TRIM2 OUT VDD VSS
* trim inverters N 0.3, P 0.6: static, each drives up to four bypass gates
XT0P TB0 TRIM0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XT0N TB0 TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XT1P TB1 TRIM1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XT1N TB1 TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XT2P TB2 TRIM2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XT2N TB2 TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
X1 IN s1 TRIM0 TB0 VDD VSS gavsa_dchain_stage
X2 s1 s2 TRIM1 TB1 VDD VSS gavsa_dchain_stage
X3 s2 s3 TRIM1 TB1 VDD VSS gavsa_dchain_stage
X4 s3 s4 TRIM2 TB2 VDD VSS gavsa_dchain_stage
X5 s4 s5 TRIM2 TB2 VDD VSS gavsa_dchain_stage
X6 s5 s6 TRIM2 TB2 VDD VSS gavsa_dchain_stage
X7 s6 s7 TRIM2 TB2 VDD VSS gavsa_dchain_stage
* output inverter N 0.5, P 1.0: drives the SAE latch's NOR input in the control block
XOP OUT s7 VDD VDD sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XON OUT s7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends gavsa_dchain

* One starved stage. ST high starves it (bypasses off), STB is ST inverted.
.subckt gavsa_dchain_stage A Y ST STB VDD VSS
* inverter N 0.3, P 0.6: small, so the starving current sets its delay
XP Y A hp VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XN Y A fn VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* starving devices, always on: long L sets a current of a few tens of uA, ~30 to 50 ps a stage at ss
XPS hp VSS VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNS fn VDD VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* bypass switches P 2.0, N 1.0: on while the stage is unstarved, leaving it near a plain inverter
XPB hp ST  VDD VDD sg13_lv_pmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNB fn STB VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends gavsa_dchain_stage
