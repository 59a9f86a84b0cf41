# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/slice.tcl
# Run from the project root. Writes build/layout/gavsa_slice.gds.

proc size {cell device key} {
    set file [open cells/$cell.sp]
    set text [read $file]
    close $file
    if {![regexp -line "^$device \[^\n\]* $key=(\[0-9.\]+)u" $text -> value]} {
        error "no $key for $device in cells/$cell.sp"
    }
    return $value
}

# device sizes, w and l in um
set w_pd [size gavsa_bitcell XPD1 w];  set l_pd [size gavsa_bitcell XPD1 l]
set w_pu [size gavsa_bitcell XPU1 w];  set l_pu [size gavsa_bitcell XPU1 l]
set w_pg [size gavsa_bitcell XPG1 w];  set l_pg [size gavsa_bitcell XPG1 l]
set w_pre [size gavsa_pre XPL w];      set l_pre [size gavsa_pre XPL l]
set w_eq [size gavsa_pre XPE w];       set l_eq [size gavsa_pre XPE l]
set w_rd [size gavsa_colmux XR0 w];    set l_rd [size gavsa_colmux XR0 l]
set w_wr [size gavsa_colmux XW0 w];    set l_wr [size gavsa_colmux XW0 l]
set w_dip [size gavsa_wdrv XIP w];     set l_dip [size gavsa_wdrv XIP l]
set w_din [size gavsa_wdrv XIN w];     set l_din [size gavsa_wdrv XIN l]
set w_wd [size gavsa_wdrv XD0 w];      set l_wd [size gavsa_wdrv XD0 l]
set w_we [size gavsa_wdrv XE0 w];      set l_we [size gavsa_wdrv XE0 l]
set w_iso [size gavsa_sa XIT w];       set l_iso [size gavsa_sa XIT l]
set w_san [size gavsa_sa XNT w];       set l_san [size gavsa_sa XNT l]
set w_sap [size gavsa_sa XPT w];       set l_sap [size gavsa_sa XPT l]
set w_tail [size gavsa_sa XTAIL w];    set l_tail [size gavsa_sa XTAIL l]
set w_reset [size gavsa_sa XRT w];     set l_reset [size gavsa_sa XRT l]
set w_reset_eq [size gavsa_sa XRE w];  set l_reset_eq [size gavsa_sa XRE l]
set w_detp [size gavsa_dout XDSP w];   set l_detp [size gavsa_dout XDSP l]
set w_detn [size gavsa_dout XDSN w];   set l_detn [size gavsa_dout XDSN l]
set w_set [size gavsa_dout XSS w];     set l_set [size gavsa_dout XSS l]
set w_sen [size gavsa_dout XSE w];     set l_sen [size gavsa_dout XSE l]
set w_rs [size gavsa_dout XRS w];      set l_rs [size gavsa_dout XRS l]
set w_ren [size gavsa_dout XRE w];     set l_ren [size gavsa_dout XRE l]
set w_rp [size gavsa_dout XRP w];      set l_rp [size gavsa_dout XRP l]
set w_nrp [size gavsa_dout XNRP w];    set l_nrp [size gavsa_dout XNRP l]
set w_nrn [size gavsa_dout XNRN w];    set l_nrn [size gavsa_dout XNRN l]
set w_kp [size gavsa_dout XKP1 w];     set l_kp [size gavsa_dout XKP1 l]
set w_kn [size gavsa_dout XKN1 w];     set l_kn [size gavsa_dout XKN1 l]
set w_qp [size gavsa_dout XQP w];      set l_qp [size gavsa_dout XQP l]
set w_qn [size gavsa_dout XQN w];      set l_qn [size gavsa_dout XQN l]

set rows 16
set columns 4
set out build/layout/gavsa_slice.gds
file mkdir [file dirname $out]

random seed 7
drc off

proc f {value} { return [format %.3f $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    paint $layer
}

proc square {layer x y half} { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }

proc poly_contact {x y} {
    square poly $x $y 0.15
    square metal1 $x $y 0.13
    square pc $x $y 0.08
}

proc via1 {x y} {
    square metal1 $x $y 0.15
    square metal2 $x $y 0.15
    square via1 $x $y 0.1
}

proc via2 {x y} {
    square metal2 $x $y 0.15
    square metal3 $x $y 0.15
    square via2 $x $y 0.1
}

# ties are 0.8 um long for the least pSD area
proc tap {kind x y {along x}} {
    set dx [expr {$along eq "x" ? 0.4 : 0.15}]
    set dy [expr {$along eq "x" ? 0.15 : 0.4}]
    rect [expr {$kind eq "n" ? "nsd" : "psd"}] [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    square metal1 $x $y 0.13
    square [expr {$kind eq "n" ? "nsc" : "psc"}] $x $y 0.08
}

# contact centre from the gate, as the kit's generator draws it
proc sd_offset {w l} { return [expr {$l / 2.0 + ($w < 0.3 ? 0.22 : 0.19)}] }

# one generated cell per type and size, placed by its centre
proc fet {type w l x y} {
    global fet_cells
    set key $type/$w/$l
    if {![info exists fet_cells($key)]} {
        box values 0 0 0 0
        magic::gencell sg13g2::sg13_lv_$type fet_probe w $w l $l nf 1 m 1 topc 0 botc 0 \
            viasrc 0 viadrn 0 viagate 0 doports 0
        select cell fet_probe
        set fet_cells($key) [lindex [lindex [what -list] 2] 0 1]
        delete
    }
    getcell $fet_cells($key) child 0 0 parent [f $x]um [f $y]um
    select clear
}

# bitcell: VSS rail at y = 0, VDD rail at y = cell_h, wordline on metal2, bitlines on metal3
set cell_w 4.5
set cell_h 2.8
set x_pg1 0.6
set x_pd1 1.7
set x_pd2 2.8
set x_pg2 3.9
set y_n 0.72
set y_p 2.15
set y_wl 1.3
set y_a 1.25
set y_b 1.75
set x_tap 2.25

load gavsa_bitcell
fet nmos $w_pg $l_pg $x_pg1 $y_n
fet nmos $w_pd $l_pd $x_pd1 $y_n
fet nmos $w_pd $l_pd $x_pd2 $y_n
fet nmos $w_pg $l_pg $x_pg2 $y_n
fet pmos $w_pu $l_pu $x_pd1 $y_p
fet pmos $w_pu $l_pu $x_pd2 $y_p

set sd_pg [sd_offset $w_pg $l_pg]
set sd_pd [sd_offset $w_pd $l_pd]
set sd_pu [sd_offset $w_pu $l_pu]
set top_n [expr {$y_n + $w_pd / 2.0 - 0.07}]
set bottom_n [expr {$y_n - $w_pd / 2.0 + 0.07}]
set top_p [expr {$y_p + 0.08}]
set bottom_p [expr {$y_p - 0.08}]

# rails and ties, half of each in this cell
rect metal1 0 -0.15 $cell_w 0.15
rect metal1 0 [expr {$cell_h - 0.15}] $cell_w [expr {$cell_h + 0.15}]
tap p $x_tap 0
tap n $x_tap $cell_h
rect nwell 0 1.45 $cell_w [expr {$cell_h + 0.5}]

# pull-down sources down to VSS, pull-up sources up to VDD
rect metal1 [expr {$x_pd1 + $sd_pd - 0.13}] 0 [expr {$x_pd1 + $sd_pd + 0.13}] $top_n
rect metal1 [expr {$x_pd2 - $sd_pd - 0.13}] 0 [expr {$x_pd2 - $sd_pd + 0.13}] $top_n
rect metal1 [expr {$x_pd1 + $sd_pu - 0.13}] $bottom_p [expr {$x_pd1 + $sd_pu + 0.13}] $cell_h
rect metal1 [expr {$x_pd2 - $sd_pu - 0.13}] $bottom_p [expr {$x_pd2 - $sd_pu + 0.13}] $cell_h

# storage nodes Q (left) and QB (right)
rect metal1 [expr {$x_pd1 - $sd_pu - 0.13}] $bottom_n [expr {$x_pd1 - $sd_pd + 0.13}] $top_p
rect metal1 [expr {$x_pg1 + $sd_pg - 0.13}] [expr {$y_n - 0.08}] [expr {$x_pd1 - $sd_pd + 0.13}] [expr {$y_n + 0.08}]
rect metal1 [expr {$x_pd2 + $sd_pd - 0.13}] $bottom_n [expr {$x_pd2 + $sd_pu + 0.13}] $top_p
rect metal1 [expr {$x_pd2 + $sd_pd - 0.13}] [expr {$y_n - 0.08}] [expr {$x_pg2 - $sd_pg + 0.13}] [expr {$y_n + 0.08}]

# inverter gates, cross-coupled through poly stubs in the gap
foreach x [list $x_pd1 $x_pd2] {
    rect poly [expr {$x - $l_pd / 2.0}] [expr {$y_n + $w_pd / 2.0}] [expr {$x + $l_pd / 2.0}] [expr {$y_p - $w_pu / 2.0}]
}
rect poly [expr {$x_pd1 - $l_pd / 2.0}] [expr {$y_a - 0.15}] [expr {$x_pd1 + 0.6}] [expr {$y_a + 0.15}]
poly_contact [expr {$x_pd1 + 0.45}] $y_a
rect metal1 [expr {$x_pd1 + 0.32}] [expr {$y_a - 0.08}] [expr {$x_pd2 + $sd_pd + 0.13}] [expr {$y_a + 0.08}]
rect poly [expr {$x_pd2 - 0.6}] [expr {$y_b - 0.15}] [expr {$x_pd2 + $l_pd / 2.0}] [expr {$y_b + 0.15}]
poly_contact [expr {$x_pd2 - 0.45}] $y_b
rect metal1 [expr {$x_pd1 - $sd_pd - 0.13}] [expr {$y_b - 0.08}] [expr {$x_pd2 - 0.32}] [expr {$y_b + 0.08}]

# pass gates onto the wordline
foreach x [list $x_pg1 $x_pg2] {
    rect poly [expr {$x - $l_pg / 2.0}] [expr {$y_n + $w_pg / 2.0}] [expr {$x + $l_pg / 2.0}] $y_wl
    poly_contact $x $y_wl
    via1 $x $y_wl
}
rect metal2 0 [expr {$y_wl - 0.1}] $cell_w [expr {$y_wl + 0.1}]

# bitlines; the stacked pads are 0.38 um for metal2's least area
set x_bl [expr {$x_pg1 - $sd_pg}]
set x_blb [expr {$x_pg2 + $sd_pg}]
foreach x [list $x_bl $x_blb] {
    via1 $x $y_n
    square metal2 $x $y_n 0.19
    via2 $x $y_n
    rect metal3 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $cell_h
}

# periphery below the array, one row of devices after another, all within the array's width.
# Each row has gate tracks above its devices and source-drain tracks over and below them, all
# horizontal on metal2, 0.6 um apart. A track entry lists the nets that share it side by side;
# a net marked * runs the slice's whole width, so that slices abut. Nets change rows on metal3.
set width [expr {$columns * $cell_w}]
set rails {VDD VSS}
set row_names {}
set devices {}
set ties {}
set jumpers {}

proc row {name well gate_tracks sd_tracks} {
    global row_names row_well row_tracks current
    lappend row_names $name
    set row_well($name) $well
    set row_tracks($name,gate) $gate_tracks
    set row_tracks($name,sd) $sd_tracks
    set current $name
}
proc dev {name type w l x left right gate} {
    global devices current
    lappend devices [list $current $name $type $w $l $x $left $right $gate]
}
proc tie {x} { global ties current; lappend ties [list $current $x] }
proc jumper {net x stops} { global jumpers; lappend jumpers [list $net $x $stops] }

set bitlines {}
set read_selects {}
set write_selects {}
for {set c 0} {$c < $columns} {incr c} {
    lappend bitlines BL$c BLB$c
    lappend read_selects RSEL_B$c*
    lappend write_selects WSEL$c*
}

# bitline precharge and equalise, one per pair
row pre pmos {PRE_B*} [list $bitlines VDD*]
for {set c 0} {$c < $columns} {incr c} {
    set x [expr {$c * $cell_w}]
    dev XPL$c pmos $w_pre $l_pre [expr {$x + 0.75}] BL$c VDD PRE_B
    dev XPE$c pmos $w_eq $l_eq [expr {$x + 2.25}] BL$c BLB$c PRE_B
    dev XPR$c pmos $w_pre $l_pre [expr {$x + 3.75}] VDD BLB$c PRE_B
}

# column mux: read pmos, then write nmos, each under its pair
# the read lines lie between supply rails so that both see the same neighbours
row read_mux pmos $read_selects [list $bitlines VDD* RDL VDD* RDLB VDD*]
for {set c 0} {$c < $columns} {incr c} {
    set x [expr {$c * $cell_w}]
    dev XR$c pmos $w_rd $l_rd [expr {$x + 0.75}] BL$c RDL RSEL_B$c
    tie [expr {$x + 2.25}]
    dev XRB$c pmos $w_rd $l_rd [expr {$x + 3.75}] RDLB BLB$c RSEL_B$c
}
row write_mux nmos $write_selects [list $bitlines WDL VSS* WDLB]
for {set c 0} {$c < $columns} {incr c} {
    set x [expr {$c * $cell_w}]
    dev XW$c nmos $w_wr $l_wr [expr {$x + 0.75}] BL$c WDL WSEL$c
    tie [expr {$x + 2.25}]
    dev XWB$c nmos $w_wr $l_wr [expr {$x + 3.75}] WDLB BLB$c WSEL$c
}

# read- and write-line precharges and the data inverter's pmos
row line_pre pmos {{D PRE_B}} {{DB WDL WDLB RDL RDLB} VDD*}
dev XIP pmos $w_dip $l_dip 1.5 DB VDD D
dev XPLW pmos $w_pre $l_pre 3.04 VDD WDL PRE_B
dev XPEW pmos $w_eq $l_eq 4.2 WDL WDLB PRE_B
dev XPRW pmos $w_pre $l_pre 5.36 WDLB VDD PRE_B
dev XPLR pmos $w_pre $l_pre 7.84 VDD RDL PRE_B
dev XPER pmos $w_eq $l_eq 9.0 RDL RDLB PRE_B
dev XPRR pmos $w_pre $l_pre 10.16 RDLB VDD PRE_B
tie 12.5
tie 16.5

# write driver
row write_driver nmos {DB D WDEN*} {{n0 n1} {DB WDL WDLB} VSS*}
dev XIN nmos $w_din $l_din 1.5 DB VSS D
dev XD0 nmos $w_wd $l_wd 2.9 WDL n0 DB
dev XE0 nmos $w_we $l_we 4.06 n0 VSS WDEN
dev XE1 nmos $w_we $l_we 5.22 VSS n1 WDEN
dev XD1 nmos $w_wd $l_wd 6.38 n1 WDLB D
tie 7.6
tie 12.5
tie 16.5

# sense amplifier, mirrored about the slice's centre line, with shorted dummies at the ends.
# The tail is drawn as two halves so that TAIL sits on the centre line.
set mid [expr {$width / 2.0}]
row sa_isolation pmos {ISO* VDD*} {{RDL RDLB} {SAT SAC} VDD*}
dev DI0 pmos $w_iso $l_iso [expr {$mid - 1.74}] VDD VDD VDD
dev XIT pmos $w_iso $l_iso [expr {$mid - 0.58}] RDL SAT ISO
dev XIC pmos $w_iso $l_iso [expr {$mid + 0.58}] SAC RDLB ISO
dev DI1 pmos $w_iso $l_iso [expr {$mid + 1.74}] VDD VDD VDD
tie [expr {$mid - 4.0}]
tie [expr {$mid + 4.0}]

row sa_pmos pmos {SAC SAT VDD*} {{SAT SAC} VDD*}
dev DP0 pmos $w_sap $l_sap [expr {$mid - 1.935}] VDD VDD VDD
dev XPT pmos $w_sap $l_sap [expr {$mid - 0.645}] VDD SAT SAC
dev XPC pmos $w_sap $l_sap [expr {$mid + 0.645}] SAC VDD SAT
dev DP1 pmos $w_sap $l_sap [expr {$mid + 1.935}] VDD VDD VDD

# latch reset, the equaliser on the centre line
row sa_reset pmos {RST_B*} {{SAT SAC} VDD*}
dev XRT pmos $w_reset $l_reset [expr {$mid - 1.16}] VDD SAT RST_B
dev XRE pmos $w_reset_eq $l_reset_eq $mid SAT SAC RST_B
dev XRC pmos $w_reset $l_reset [expr {$mid + 1.16}] SAC VDD RST_B

# SAT and SAC swap gate tracks from the pmos pair's row, so each lies beside a supply rail once
row sa_nmos nmos {SAT SAC VSS*} {{SAT TAIL SAC} VSS*}
dev DN0 nmos $w_san $l_san [expr {$mid - 1.935}] VSS VSS VSS
dev XNT nmos $w_san $l_san [expr {$mid - 0.645}] SAT TAIL SAC
dev XNC nmos $w_san $l_san [expr {$mid + 0.645}] TAIL SAC SAT
dev DN1 nmos $w_san $l_san [expr {$mid + 1.935}] VSS VSS VSS
tie [expr {$mid - 3.7}]
tie [expr {$mid + 3.7}]

row sa_tail nmos {SAE*} {TAIL VSS*}
dev XTA nmos [expr {$w_tail / 2.0}] $l_tail [expr {$mid - 0.58}] VSS TAIL SAE
dev XTB nmos [expr {$w_tail / 2.0}] $l_tail [expr {$mid + 0.58}] TAIL VSS SAE
tie [expr {$mid - 3.7}]
tie [expr {$mid + 3.7}]

# output latch and Q driver; the detectors sit under SAT and SAC, the reset inverter beside NR's,
# the set stack beside NS's, and XB's devices together on the right
row out_pmos pmos {{NR SAT SAC X} {NRB XB}} {{NRB NR NS XB X Q} VDD*}
dev XNRP pmos $w_nrp $l_nrp 6.8 NRB VDD NR
dev XDRP pmos $w_detp $l_detp [expr {$mid - 1.0}] NR VDD SAT
dev XDSP pmos $w_detp $l_detp [expr {$mid + 1.0}] VDD NS SAC
dev XRP pmos $w_rp $l_rp 11.2 VDD XB NRB
dev XKP2 pmos $w_kp $l_kp 12.36 XB VDD X
dev XKP1 pmos $w_kp $l_kp 13.52 VDD X XB
dev XQP pmos $w_qp $l_qp 15.84 VDD Q XB
tie 3.0
tie 14.68

row out_nmos nmos {{NR SAT SAC NS X} XB SAE} {{nr1 NRB NR NS ns1 Q} X XB VSS*}
dev XRE nmos $w_ren $l_ren 4.48 VSS nr1 SAE
dev XRS nmos $w_rs $l_rs 5.64 nr1 X NR
dev XNRN nmos $w_nrn $l_nrn 6.8 NRB VSS NR
dev XDRN nmos $w_detn $l_detn [expr {$mid - 1.0}] NR VSS SAT
dev XDSN nmos $w_detn $l_detn [expr {$mid + 1.0}] VSS NS SAC
dev XSS nmos $w_set $l_set 11.2 XB ns1 NS
dev XSE nmos $w_sen $l_sen 12.36 ns1 VSS SAE
dev XKN2 nmos $w_kn $l_kn 13.52 XB VSS X
dev XKN1 nmos $w_kn $l_kn 14.68 VSS X XB
dev XQN nmos $w_qn $l_qn 15.84 VSS Q XB
tie 2.0
tie 17.0

# metal3 between rows: net, x, and the tracks it lands on (array and edge run it to the array or the
# bottom). RDLB's metal3 starts level with RDL's track, without a via, so that both run beside the
# bitlines for the same length.
for {set c 0} {$c < $columns} {incr c} {
    set stops {array {} pre sd read_mux sd write_mux sd}
    jumper BL$c [expr {$c * $cell_w + $x_bl}] $stops
    jumper BLB$c [expr {$c * $cell_w + $x_blb}] $stops
}
jumper PRE_B 15.75 {pre gate line_pre gate}
jumper RDL [expr {$mid - 1.0}] {read_mux sd line_pre sd sa_isolation sd}
jumper RDLB [expr {$mid + 1.0}] {read_mux sd=RDL read_mux sd line_pre sd sa_isolation sd}
jumper WDL 3.62 {write_mux sd line_pre sd write_driver sd}
jumper WDLB 4.78 {write_mux sd line_pre sd write_driver sd}
jumper DB 2.0 {line_pre sd write_driver gate write_driver sd}
jumper D 0.6 {line_pre gate write_driver gate edge {}}
jumper SAT [expr {$mid - 1.0}] {sa_isolation sd sa_pmos gate sa_pmos sd sa_reset sd sa_nmos gate sa_nmos sd out_pmos gate out_nmos gate}
jumper SAC [expr {$mid + 1.0}] {sa_isolation sd sa_pmos gate sa_pmos sd sa_reset sd sa_nmos gate sa_nmos sd out_pmos gate out_nmos gate}
jumper TAIL $mid {sa_nmos sd sa_tail sd}
jumper SAE 14.0 {sa_tail gate out_nmos gate}
jumper Q 16.5 {out_pmos sd out_nmos sd edge {}}
jumper X 14.6 {out_pmos sd out_pmos gate out_nmos gate out_nmos sd}
jumper XB 13.0 {out_pmos sd out_pmos gate out_nmos gate out_nmos sd}
jumper NR 7.35 {out_pmos sd out_pmos gate out_nmos gate out_nmos sd}
jumper NRB 6.75 {out_pmos sd out_pmos gate out_nmos sd}
jumper NS 10.6 {out_pmos sd out_nmos gate out_nmos sd}

# supply straps on metal3 from the array's rails through every full-width rail below
set straps [list VSS [expr {$cell_w + 1.6}] VDD [expr {2 * $cell_w + 2.9}]]

# row heights: gate tracks from 0.4 um above the channel, source-drain tracks from 0.2 um below its top
proc level {net tracks} {
    set k 0
    foreach entry $tracks {
        foreach name $entry { if {[string trimright $name *] eq $net} { return $k } }
        incr k
    }
    return -1
}
proc track_y {name kind k} {
    global top
    return [expr {$kind eq "gate" ? $top($name) + 0.4 + 0.6 * $k : $top($name) - 0.2 - 0.6 * $k}]
}
foreach name $row_names { set tallest($name) 0 }
foreach device $devices {
    lassign $device name - - w
    set tallest($name) [expr {max($tallest($name), $w)}]
}
foreach t $ties { set tallest([lindex $t 0]) [expr {max($tallest([lindex $t 0]), 0.8)}] }

set previous ""
foreach name $row_names {
    set gates [llength $row_tracks($name,gate)]
    if {$previous eq ""} {
        set top($name) -1.0
    } else {
        set lowest [expr {min($top($previous) - $tallest($previous) - 0.1, \
            [track_y $previous sd [expr {[llength $row_tracks($previous,sd)] - 1}]] - 0.19)}]
        set top($name) [expr {$lowest - 0.44 - 0.4 - 0.6 * ($gates - 1)}]
    }
    set previous $name
}
set last [lindex $row_names end]
set bottom [expr {min($top($last) - $tallest($last), [track_y $last sd [expr {[llength $row_tracks($last,sd)] - 1}]] - 0.19) - 0.3}]

load gavsa_slice

# devices and ties, with stubs to their tracks
set extent {}
proc reach {name kind k net x} {
    global extent
    set key $name/$kind/$k/$net
    if {[dict exists $extent $key]} {
        lassign [dict get $extent $key] low high
        dict set extent $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set extent $key [list $x $x]
    }
}
proc land {name kind net x y} {
    global row_tracks
    set k [level $net $row_tracks($name,$kind)]
    if {$k < 0} { error "no $kind track for $net in row $name" }
    set ty [track_y $name $kind $k]
    rect metal1 [expr {$x - 0.13}] [expr {min($y, $ty)}] [expr {$x + 0.13}] [expr {max($y, $ty)}]
    via1 $x $ty
    reach $name $kind $k $net $x
}
foreach device $devices {
    lassign $device name - type w l x left right gate
    set y [expr {$top($name) - $w / 2.0}]
    set sd [sd_offset $w $l]
    fet $type $w $l $x $y
    set y_gate [expr {$top($name) + 0.4}]
    rect poly [expr {$x - $l / 2.0}] $top($name) [expr {$x + $l / 2.0}] $y_gate
    poly_contact $x $y_gate
    land $name gate $gate $x $y_gate
    land $name sd $left [expr {$x - $sd}] $y
    land $name sd $right [expr {$x + $sd}] $y
}
foreach t $ties {
    lassign $t name x
    set kind [expr {$row_well($name) eq "pmos" ? "n" : "p"}]
    set y [expr {$top($name) - 0.4}]
    tap $kind $x $y y
    land $name sd [expr {$kind eq "n" ? "VDD" : "VSS"}] $x $y
}

# metal3 jumpers
foreach jumper $jumpers {
    lassign $jumper net x stops
    set ys {}
    foreach {name kind} $stops {
        if {$name eq "array"} { lappend ys 0.2; continue }
        if {$name eq "edge"} { lappend ys $bottom; continue }
        if {[regexp {^sd=(.*)$} $kind -> other]} {
            lappend ys [track_y $name sd [level $other $row_tracks($name,sd)]]
            continue
        }
        set k [level $net $row_tracks($name,$kind)]
        if {$k < 0} { error "no $kind track for $net in row $name" }
        set ty [track_y $name $kind $k]
        via2 $x $ty
        reach $name $kind $k $net $x
        lappend ys $ty
    }
    rect metal3 [expr {$x - 0.1}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.1}] [tcl::mathfunc::max {*}$ys]
}

# supply straps, with a via on every rail of their own net
set y_array_top [expr {$rows * $cell_h}]
foreach {net sx} $straps {
    set ys {}
    for {set k [expr {$net eq "VSS" ? 0 : 1}]} {$k <= $rows} {incr k 2} {
        set ry [expr {$k * $cell_h}]
        via1 $sx $ry
        square metal2 $sx $ry 0.19
        via2 $sx $ry
        lappend ys $ry
    }
    foreach name $row_names {
        foreach kind {gate sd} {
            set k 0
            foreach entry $row_tracks($name,$kind) {
                if {"$net*" in $entry} {
                    via2 $sx [track_y $name $kind $k]
                    lappend ys [track_y $name $kind $k]
                }
                incr k
            }
        }
    }
    rect metal3 [expr {$sx - 0.15}] [tcl::mathfunc::min {*}$ys] [expr {$sx + 0.15}] [tcl::mathfunc::max {*}$ys]
}

# tracks; nets sharing a track must keep 0.21 um apart, pads grow to metal2's least area
set spans {}
foreach name $row_names {
    foreach kind {gate sd} {
        set k 0
        foreach entry $row_tracks($name,$kind) {
            set ty [track_y $name $kind $k]
            foreach item $entry {
                set net [string trimright $item *]
                if {$net ne $item} {
                    rect metal2 0 [expr {$ty - 0.15}] $width [expr {$ty + 0.15}]
                    dict lappend spans $name/$kind/$k [list 0 $width $net]
                    continue
                }
                if {![dict exists $extent $name/$kind/$k/$net]} { error "track $net in row $name reaches nothing" }
                lassign [dict get $extent $name/$kind/$k/$net] low high
                set x1 [expr {$low - 0.15}]
                set x2 [expr {$high + 0.15}]
                set half 0.15
                if {($x2 - $x1) * 0.3 < 0.15} {
                    set half 0.19
                    set grow [expr {max(0, (0.4 - ($x2 - $x1)) / 2.0)}]
                    set x1 [expr {$x1 - $grow}]
                    set x2 [expr {$x2 + $grow}]
                }
                rect metal2 $x1 [expr {$ty - $half}] $x2 [expr {$ty + $half}]
                dict lappend spans $name/$kind/$k [list $x1 $x2 $net]
            }
            incr k
        }
    }
}
dict for {key list} $spans {
    set list [lsort -real -index 0 $list]
    for {set i 1} {$i < [llength $list]} {incr i} {
        lassign [lindex $list [expr {$i - 1}]] - end first
        lassign [lindex $list $i] start - second
        if {$start - $end < 0.2099} { error "$first and $second collide on track $key" }
    }
}

# n-wells over the pmos rows, edges halfway between the rows' diffusions
set well_top -0.45
set previous ""
foreach name [concat $row_names end] {
    if {$previous ne "" && $row_well($previous) eq "pmos" && ($name eq "end" || $row_well($name) ne "pmos")} {
        set low [expr {$top($previous) - $tallest($previous)}]
        set edge [expr {$name eq "end" ? $low - 0.4 : ($low + $top($name)) / 2.0}]
        rect nwell 0 $edge $width $well_top
    }
    if {$name ne "end" && $row_well($name) eq "pmos" && $previous ne "" && $row_well($previous) ne "pmos"} {
        set well_top [expr {($top($previous) - $tallest($previous) + $top($name)) / 2.0}]
    }
    set previous $name
}

# array above the periphery, odd rows mirrored so that neighbours share a rail
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        set cx [expr {$c * $cell_w}]
        if {$r % 2 == 0} {
            getcell gavsa_bitcell child 0 0 parent [f $cx]um [f [expr {$r * $cell_h}]]um
        } else {
            getcell gavsa_bitcell v child 0 0 parent [f $cx]um [f [expr {($r + 1) * $cell_h}]]um
        }
        select clear
    }
}

# ports, labelled on the top cell's own metal
proc port_label {net layer x y} {
    box values [f $x]um [f $y]um [f $x]um [f $y]um
    label $net c $layer
}
for {set r 0} {$r < $rows} {incr r} {
    set y [expr {$r * $cell_h + ($r % 2 == 0 ? $y_wl : $cell_h - $y_wl)}]
    rect metal2 0 [expr {$y - 0.1}] 0.4 [expr {$y + 0.1}]
    port_label WL$r metal2 0.2 $y
}
set labelled {}
foreach name $row_names {
    foreach kind {gate sd} {
        set k 0
        foreach entry $row_tracks($name,$kind) {
            foreach item $entry {
                set net [string trimright $item *]
                if {$net ne $item && $net ni $labelled} {
                    port_label $net metal2 0.3 [track_y $name $kind $k]
                    lappend labelled $net
                }
            }
            incr k
        }
    }
}
foreach jumper $jumpers {
    lassign $jumper net x stops
    if {"edge" in $stops} {
        rect metal3 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] [expr {$bottom + 0.6}]
        port_label $net metal3 $x [expr {$bottom + 0.15}]
    }
}

select top cell
puts "slice [f $width] x [f [expr {$y_array_top - $bottom}]] um, periphery [f [expr {-$bottom}]] um"
gds write $out
puts "wrote $out"
