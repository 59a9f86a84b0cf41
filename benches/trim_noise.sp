GAVSA trim noise: the latch nodes on the read lines before ISO opens, column 0 selected
.include $ROOT/benches/chain_copy.sp
VDD vdd 0 dc {vdd} ac 1
VLOW low_in 0 0
VHIGH high_in 0 {vdd}
XDPRE low_in pre_b vdd 0 bench_driver
XDRSEL low_in rsel_b0 vdd 0 bench_driver
XDOFF high_in rsel_off vdd 0 bench_driver
XDLOW low_in low vdd 0 bench_driver
XDHIGH high_in high vdd 0 bench_driver

* column 0 held by its precharge, idle cells as in the trim column
XPRE bl0 blb0 pre_b vdd gavsa_pre
XPRD rdl rdlb pre_b vdd gavsa_pre
XC4 bl0 blb0 low vdd 0 gavsa_bitcell
XIL0 bl0 0 0 0 sg13_lv_nmos w=2.1u l=0.13u as=0.714p ad=0.714p ps=8.96u pd=8.96u
XIL1 bl0 0 vdd 0 sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=10.24u pd=10.24u
XIB0 blb0 0 vdd 0 sg13_lv_nmos w=2.1u l=0.13u as=0.714p ad=0.714p ps=8.96u pd=8.96u
XIB1 blb0 0 0 0 sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=10.24u pd=10.24u
CBL0 bl0 0 8.96f
CBLB0 blb0 0 8.96f
XMUX bl0 blb0 vdd vdd vdd vdd vdd vdd rdl rdlb vdd vdd
+ rsel_b0 rsel_off rsel_off rsel_off low low low low vdd 0 gavsa_colmux
CRDL rdl 0 4.6f
CRDLB rdlb 0 4.6f

* amplifier tracking the read lines: isolation on, tail and reset off
XSA rdl rdlb sat sac low low high vdd 0 gavsa_sa
XDO sat sac low q vdd 0 gavsa_dout

.control
set num_threads=1
noise v(sat,sac) vdd dec 20 1e6 1e11
echo "noise_rms_v = $&onoise_total"
.endc
.end
