# gl_replica drawn from the kit's device generators: a quarter-size copy of the TIA's DC path
# and the whole post-amplifier from the main path's own units, the loop's current sense and its
# MOS capacitors. make draw runs it and writes build/layout/gl_replica.gds.

# SIZES: gl_replica
# every finger has its schematic unit's W and L, in the main path's orientation
set in_w 5.5                 ;# input device XMNA, XMNB
set in_l 0.15
set in_nf 2
set ld_w 10                  ;# load XMLA..XMLE
set ld_l 0.5
set ld_nf 5
set unit_w 1.41              ;# res_high_po unit of Rf, the pull-down, RLS, RSK, the divider and R_Y
set rf_l 3.13
set rf_units 20              ;# RF1..RF20, and as many RPD and RSK units
set rls_units 8
set rd_l 2.4
set rda_units 8              ;# divider, VPR to G1R
set rdb_units 12             ;# divider, G1R to VSS
set ry_units 16
set mls_w 22.5               ;# level-shift source XMLS, in a well of its own at LSR
set mls_l 0.5
set mlsw_w 22.5              ;# its switch XMLSW
set mlsw_l 0.25
set msk_w 6                  ;# level-shift sink XMSK, lvt
set msk_l 0.5
set msink_w 1                ;# the post-amplifier's sink XMSINK
set msw_w 15                 ;# series switch XMSW
set msw_l 0.25
set rs_w 5.73                ;# RS1, RS2 in series
set rs_l 4.15
set mpi_w 22.5               ;# post-amplifier XMPI
set mpi_l 0.18
set m1_w 3.5                 ;# XM1
set m1_l 0.15
set m2_w 2                   ;# XM2, in a well of its own at VPR
set m2_l 0.15
set mcy_w 1.5                ;# XMCY
set mcy_l 1.6
set miy_w 10                 ;# XMIY
set miy_l 0.5
set sw_w 0.42                ;# XMTPD, XMPDV, XMPDY, XMCLU
set sw_l 0.15
set mir_w 2                  ;# sense diode XMDA..H, up mirror XMXA..T, pull-down XMDNA..D
set mir_l 0.5
set md_nf 8
set mx_nf 20
set mdn_nf 4
set mpu_w 16                 ;# XMPU and XMUP, one finger each
set mpu_l 1
set mrdn_w 0.42              ;# XMRDN
set mrdn_l 1
set mrdp_w 0.42              ;# XMRDP
set mrdp_l 4
set mcl_w 2                  ;# XMRCL and XMCLC
set mcl_l 0.15
set cc_w 20                  ;# loop capacitor, XCCNA..E to VSS and XCCPA..E to VDD
set cc_l 5
set cc_nf 5
set cpg_w 10                 ;# PG filter XCPGA..D
set cpg_l 6
set cpg_nf 4

source [file join [file dirname [info script]] lib.tcl]

# GL_REPLICA
load gl_replica -force
box values 0 0 0 0
ring_spacings

# PLACEMENT
# Left column: the loop capacitor's VSS half along VSS, the sense mirror and VLSO's pull-down
# over it, the PG filter and the VDD half under VDD. Right column, bottom up: the input device
# and sink, the RSK, RPD and Rf arrays, RLS beside RS, the divider and R_Y arrays, then the p
# devices in one row under VDD; the post-amplifier's sink, M1 and pull-downs, the ready
# detector and VLSO's clamps sit under the row's short devices, RT's and VPR's pull-downs right
# of the load, on RT's spine.
set x_cap [on_grid [expr {0.6 + $well + [mos_edge $cc_l $cc_nf]}]]
mos ccn nfet_01v8 $x_cap [on_grid [expr {1.3 + [n_ring $cc_w]}]] $cc_w $cc_l $cc_nf
set x_left [ring_x ccn left]

set y_row [expr {[ring_y ccn top] + $apart}]
set x_next [expr {$x_left - $apart}]
row mir nfet_01v8 $mir_w $mir_l [expr {$md_nf + $mx_nf + 2}] $apart
set y_row [expr {[ring_y mir top] + $apart}]
set x_next [expr {$x_left - $apart}]
row mdn nfet_01v8 $mir_w $mir_l $mdn_nf $apart

set x_r [expr {[ring_x ccn right] + $res_well + $well + 2.0}]
set y_row 1.3
set x_next [expr {$x_r - $apart}]
row xin nfet_01v8 $in_w $in_l [expr {$in_nf + 2}] $apart
row msk nfet_01v8_lvt $msk_w $msk_l 1 $apart
set y_row [expr {max([ring_y xin top], [ring_y msk top]) + $apart}]
res_row rsk $x_r $unit_w $rf_l [expr {$rf_units + 2}]
set y_row [expr {$y_row + $apart}]
res_row rpd $x_r $unit_w $rf_l [expr {$rf_units + 2}]
set y_row [expr {$y_row + $apart}]
res_row rf $x_r $unit_w $rf_l [expr {$rf_units + 2}]
set y_row [expr {$y_row + $apart}]
set y_rs $y_row
res_row rls $x_r $unit_w $rf_l [expr {$rls_units + 2}]
set y_row $y_rs
res_row rs [expr {[ring_x rls right] + $apart}] $rs_w $rs_l 2
set y_row [expr {max($y_row, [ring_y rls top]) + $apart}]
res_row rd $x_r $unit_w $rd_l [expr {$rda_units + $rdb_units + 2}]
set y_row [expr {$y_row + $apart}]
res_row ry $x_r $unit_w $rd_l [expr {$ry_units + 2}]

set y_top [on_grid [expr {[ring_y ry top] + $res_well + $well + [p_ring $mpi_w] * 2}]]
set y_vdd [expr {$y_top + 1.065}]
set height [expr {$y_vdd + 0.4}]
mos ccp pfet_01v8 $x_cap [expr {$y_top - [p_ring $cc_w]}] $cc_w $cc_l $cc_nf
mos cpg pfet_01v8 $x_cap [expr {[ring_y ccp bottom] - $abut - [p_ring $cpg_w]}] $cpg_w $cpg_l $cpg_nf
set x_next [ring_x ccp right]
top mpu $mpu_w $mpu_l 2 $abut
top mclu $sw_w $sw_l 1 $abut
top mrdp $mrdp_w $mrdp_l 1 $abut
top mls $mls_w $mls_l 1 $wells
top mlsw $mlsw_w $mlsw_l 1 $wells
top miy $miy_w $miy_l 1 $abut
top mcy $mcy_w $mcy_l 1 $abut
top m2 $m2_w $m2_l 1 $wells
top msw $msw_w $msw_l 1 $wells
top mpi $mpi_w $mpi_l 1 $abut
top ld $ld_w $ld_l $ld_nf $abut
# the post-amplifier's sink, M1 and pull-downs under the short p devices
set y_row [expr {[ring_y ry top] + $apart}]
set x_next [expr {[ring_x mlsw right] + $well + $sub}]
row msink nfet_01v8 $msink_w $msk_l 1 0
row m1 nfet_01v8 $m1_w $m1_l 1 $apart
row mpdy nfet_01v8 $sw_w $sw_l 1 $apart
# RT's and VPR's pull-downs right of the load
mos mtpd nfet_01v8 [expr {[unit rf $rf_units] + [half_pitch $sw_l 1]}] [on_grid [expr {$y_row + [n_ring $sw_w]}]] \
    $sw_w $sw_l 1                             ;# its drain under RT's spine
need {[ring_x mtpd left] >= [ring_x ld right] + $well + $sub} "XMTPD reaches the load's well"
set y_row [expr {[ring_y mtpd top] + $apart}]
mos mpdv nfet_01v8 [get mtpd x] [on_grid [expr {$y_row + [n_ring $sw_w]}]] $sw_w $sw_l 1
# the ready detector and VLSO's clamps under XMCLU and XMRDP
set y_row [expr {[ring_y ry top] + $apart}]
set x_next [expr {[ring_x ccn right] + 2.0}]
row mcl nfet_01v8 $mcl_w $mcl_l 2 0
row mrdn nfet_01v8 $mrdn_w $mrdn_l 1 $apart
set width [on_grid [expr {max([ring_x mlsw right] + $well, [ring_x rsk right]) + 0.6}]]

# one n-well for the VDD devices, joined where neighbours abut; XMLS and XM2 keep the generator's
foreach name {ccp cpg mpu mclu mrdp mlsw miy mcy msw mpi ld} {
    rect nwell [expr {[ring_x $name left] - $well}] [expr {[ring_y $name bottom] - $well}] \
        [expr {[ring_x $name right] + $well}] [expr {[ring_y $name top] + $well}]
}

# SUPPLY RAILS
rect m2 0 0 $width 0.8
rect m2 0 [expr {$y_vdd - 0.4}] $width [expr {$y_vdd + 0.4}]

# VSS
# Left column: one m2 trunk through the first columns; right column: the arrays' rings joined
# in li and tied at their right edge, the small devices through their rings.
set x_vl [column ccn 0]
wire m2 0.4 $x_vl 0.4 $x_vl [expr {[get mdn y] + [bus_dy $mir_w bottom]}]
foreach name {ccn mdn} { up li $x_vl [ring_y $name bottom] m2 }
foreach {lower upper} {ccn mir mir mdn} {
    wire li 0.3 [expr {$x_vl + 1.0}] [ring_y $lower top] [expr {$x_vl + 1.0}] [ring_y $upper bottom]
}
set x_vr [ring_x rsk right]
foreach {lower upper} {rsk rpd rpd rf rf rls rls rd rd ry} {
    set x [expr {min([ring_x $lower right], [ring_x $upper right]) - 0.6}]
    wire li 0.3 $x [ring_y $lower top] $x [ring_y $upper bottom]
}
wire li 0.3 [expr {[ring_x rls right] - 0.6}] [ring_y rs bottom] [ring_x rs left] [ring_y rs bottom]
up li $x_vr [get rsk y] m2
wire m2 0.4 $x_vr 0.4 $x_vr [get rsk y]
foreach name {mrdn msink m1 mpdy} {
    wire li 0.3 [get $name x] [ring_y ry top] [get $name x] [ring_y $name bottom]
}
wire li 0.3 [ring_x mcl right] [get mcl y] [ring_x mrdn left] [get mcl y]

# LOOP CAPACITOR AND CLAMPS: VLSO one m3 spine left of the clamps, from its pin to XMUP's drain
set x_vlso [expr {[ring_x mcl left] - 0.55}]
set x_pu [expr {$x_vlso - 0.8}]
bus ccn [range 0 $cc_nf] bottom
gate ccn 0 [expr {$cc_nf - 1}] top $x_vlso
gate ccn 0 [expr {$cc_nf - 1}] bottom
set y_ccp [bus ccp [range 0 $cc_nf] top]
gate ccp 0 [expr {$cc_nf - 1}] bottom $x_vlso
gate ccp 0 [expr {$cc_nf - 1}] top
tie_vdd [column ccp 0] $y_ccp
set y_mdnd [bus mdn [range 1 $mdn_nf 2] top]
bus mdn [range 0 $mdn_nf 2] bottom
gate mdn 0 [expr {$mdn_nf - 1}]
wire m2 0.4 [column mdn 1] $y_mdnd $x_vlso $y_mdnd
set y_mcld [bus mcl 1 top]
bus mcl {0 2} bottom
wire m2 0.4 $x_vlso $y_mcld [column mcl 1] $y_mcld
wire m2 0.4 [column mcl 0] [expr {[get mcl y] + [bus_dy $mcl_w bottom]}] [column mcl 0] [ring_y mcl bottom]
up li [column mcl 0] [ring_y mcl bottom] m2
set y_mpuv [expr {[get mpu y] + [bus_dy $mpu_w bottom]}]
bus mpu 2 bottom
wire m2 0.4 $x_vlso $y_mpuv [column mpu 2] $y_mpuv
col $x_vlso [list m1 [gate_y ccn top] m2 $y_mdnd m2 $y_mcld m1 [gate_y ccp bottom] m2 $y_mpuv] 0.35

# PG FILTER: its ring joined to the VDD half's, its gates to PG
set y_cpg [bus cpg [range 0 $cpg_nf] top]
gate cpg 0 [expr {$cpg_nf - 1}] {top bottom}
wire m2 0.4 [column cpg 0] $y_cpg [column cpg 0] $y_ccp
wire li 0.3 [get cpg x] [ring_y cpg top] [get cpg x] [ring_y ccp bottom]

# SENSE MIRROR: dummy, then the 20 up-mirror and 8 diode units with the diode's drains at
# 2, 5, 8 and 11 of the 14 drain columns (common centroid), dummy
set nf_mir [expr {$md_nf + $mx_nf + 2}]
set d2_cols {}
set pu_cols {}
for {set m 0} {$m < ($md_nf + $mx_nf) / 2} {incr m} {
    if {$m in {2 5 8 11}} { lappend d2_cols [expr {2 + 2 * $m}] } else { lappend pu_cols [expr {2 + 2 * $m}] }
}
bus mir [concat 0 [range 1 [expr {$nf_mir - 1}] 2] $nf_mir] bottom
set y_pu [bus mir $pu_cols top]
gate mir 1 [expr {$nf_mir - 2}] top
foreach j $d2_cols {
    rect m1 [expr {[column mir $j] - 0.115}] [expr {[get mir y] + $mir_w / 2.0 - 0.05}] \
        [expr {[column mir $j] + 0.115}] [gate_y mir top]
}
foreach i [list 0 [expr {$nf_mir - 1}]] {
    set x [finger mir $i]
    wire m1 0.23 $x [gate_y mir bottom] $x [ring_y mir bottom]
    m1_to_li $x [ring_y mir bottom]
}
wire m2 0.4 [column mir [lindex $pu_cols end]] $y_pu $x_pu $y_pu
set x_d2m [column mir [lindex $d2_cols end]]
up m1 $x_d2m [gate_y mir top] m2

# UP MIRROR XMPU/XMUP: PU on column 0 (the diode) and the gates, VDD in the middle, VLSO right
bus mpu 1 top
tie_vdd [column mpu 1] [expr {[get mpu y] + [bus_dy $mpu_w top]}]
gate mpu 0 1 bottom $x_pu
gate mpu 0 1 top
rect m1 [expr {[column mpu 0] - 0.115}] [gate_y mpu bottom] [expr {[column mpu 0] + 0.115}] \
    [expr {[get mpu y] - $mpu_w / 2.0 + 0.05}]
col $x_pu [list m2 $y_pu m1 [gate_y mpu bottom]]
# XMCLU: PU to VDD, gate PDB
side_tie mclu 1 right
bus_at mclu 0 [expr {[get mclu y] + 0.01}]
gate mclu 0 0 top [expr {[ring_x mclu right] + 0.27}]
gate mclu 0 0 bottom
set x_pux [expr {[finger mpu 1] + 0.4}]
wire m2 0.4 $x_pux [expr {[get mclu y] + 0.01}] [column mclu 0] [expr {[get mclu y] + 0.01}]
wire m2 0.4 $x_pux [expr {[get mclu y] + 0.01}] $x_pux [gate_y mpu top]
up m1 $x_pux [gate_y mpu top] m2
set x_pdb [expr {[ring_x mclu right] + 0.27}]
col $x_pdb [list m1 [gate_y mclu top]] [expr {$height - 0.35}]

# READY DETECTOR: XMRDN and XMRDP to RDY, which gates XMRCL (XMCL's finger 1); XMCLC is finger 0
side_tie mrdp 1 right
bus_at mrdp 0 [expr {[get mrdp y] + 0.01}]
gate mrdp 0 0 {top bottom}
set y_rdy [bus mrdn 1 top]   ;# the narrow detector: RDY at its middle, its source led to the ring
side_tie mrdn 0 left
gate mrdn 0 0 {top bottom}
set x_rdy [column mrdp 0]
wire m2 0.4 [column mrdn 1] $y_rdy $x_rdy $y_rdy
col $x_rdy [list m2 $y_rdy m2 [expr {[get mrdp y] + 0.01}]]
set x_q [expr {([ring_x mcl right] + [ring_x mrdn left]) / 2.0}]
gate mcl 1 1 top $x_q
gate mcl 0 0 bottom $x_q
up m1 $x_q [gate_y mcl top] m2
set y_rdyq [expr {$y_rdy + 0.6}]   ;# over the PD strap that reaches XMCL's lower gate
wire m2 0.4 $x_q [gate_y mcl top] $x_q $y_rdyq
wire m2 0.4 $x_q $y_rdyq [column mrdn 1] $y_rdyq
wire m2 0.4 [column mrdn 1] $y_rdyq [column mrdn 1] $y_rdy

# TIA REPLICA: INPUT DEVICE AND SINK
# XMNA/XMNB between a dummy finger each side (XMNDL, XMNDR); RT on the middle column
set y_xs [bus xin {0 1 3 4} bottom]
set y_rtb [bus xin 2 top]
gate xin 1 2 {top bottom}
foreach i {0 3} side {bottom top} {
    set x [finger xin $i]
    wire m1 0.23 $x [gate_y xin $side] $x [ring_y xin $side]
    m1_to_li $x [ring_y xin $side]
}
set x_xv [column xin 4]
wire m2 0.4 $x_xv $y_xs $x_xv 0.4
up li $x_xv [ring_y xin bottom] m2
set x_ri [unit rf 1]                          ;# RI's spine, over RF20
set x_rt [unit rf $rf_units]                  ;# RT's spine, over RF1 and RPD1
set x_nb [on_grid [expr {[ring_x msk right] + 0.6}]]
wire m2 0.4 [column xin 2] $y_rtb $x_rt $y_rtb
# XMSK: SKR on column 0 to RSK1, RI on column 1, NB on the gate
set y_sks [bus msk 0 bottom]
set y_skd [get msk y]                         ;# RI at the sink's middle, clear of RT's bus
bus_at msk 1 $y_skd
col [get xin x] [list m1 [gate_y xin bottom] m1 [gate_y xin top] m2 $y_skd]
gate msk 0 0 bottom $x_nb
wire m2 0.4 [get xin x] $y_skd [column msk 1] $y_skd
set y_skr [pad_y rsk bottom]
col [column msk 0] [list m2 $y_sks m2 $y_skr]
wire m2 0.4 $x_ri $y_skr [column msk 0] $y_skr
up m1 $x_ri $y_skr m2

# RESISTOR STRINGS: a dummy unit at each end of every 1.41 um array
foreach name {rsk rpd rf rd} {
    dummy $name 0
    dummy $name [expr {$rf_units + 1}]
}
dummy rls 0
dummy rls [expr {$rls_units + 1}]
dummy ry 0
dummy ry [expr {$ry_units + 1}]
# RSK1 (left) from SKR, RSK20 to VSS; RPD1 and RF1 (right) from RT; RF20 (left) to RI
series rsk 1 $rf_units bottom
series rpd $rf_units 1
series rf $rf_units 1
foreach {name k side} [list rsk $rf_units bottom rpd 1 top] {
    set x [unit $name $k]
    wire m1 0.23 $x [pad_y $name $side] $x [ring_y $name $side]
    m1_to_li $x [ring_y $name $side]
}
# RLS1 (left) from LSWR to RLS8 at LSR; RS1 from SWR to RS2 at SR
series rls 1 $rls_units
series rs 0 1
# divider: RDA1 (right) from VPR, G1R after eight units, RDB12 (left) to VSS; R_Y likewise
set k_g1 [expr {$rf_units - $rda_units}]
series rd $rf_units 1
series ry $ry_units 1
foreach name {rd ry} {
    set x [unit $name 1]
    wire m1 0.23 $x [pad_y $name top] $x [ring_y $name top]
    m1_to_li $x [ring_y $name top]
}

# RT: the input device, RPD1, RF1, XMTPD, the post-amplifier's gate and the load
set y_mpig [gate_y mpi bottom]
set y_ldd [expr {[get ld y] + [bus_dy $ld_w bottom]}]
col $x_rt [list m2 $y_rtb m1 [pad_y rpd top] m1 [pad_y rf top] m2 $y_mpig m2 $y_ldd] 0.35
set y_mtpd [expr {[get mtpd y] + 0.01}]
bus_at mtpd 0 $y_mtpd
up m2 $x_rt $y_mtpd
need {abs([column mtpd 0] - $x_rt) < 0.01} "XMTPD's drain is off RT's spine"
side_tie mtpd 1 right
set x_mpig [expr {[ring_x mpi right] + 0.3}]
gate mpi 0 0 bottom $x_mpig
gate mpi 0 0 top
up m1 $x_mpig $y_mpig m2
wire m2 0.4 $x_mpig $y_mpig $x_rt $y_mpig
bus ld [range 1 $ld_nf 2] bottom
set y_ldv [bus ld [range 0 $ld_nf 2] top]
wire m2 0.4 [column ld $ld_nf] $y_ldd $x_rt $y_ldd
tie_vdd [column ld 0] $y_ldv

# RI: RF20, the input device's gates, XMSK's drain and XMLS's drain
set y_rij [get ry y]                           ;# RI steps right over R_Y to XMLS
set x_ri2 [expr {[ring_x mls left] - 0.65}]
set y_mlsd [expr {[get mls y] + [bus_dy $mls_w bottom]}]
col $x_ri [list m2 $y_skd m1 [pad_y rf top] m2 $y_rij]
wire m2 0.4 $x_ri $y_rij $x_ri2 $y_rij
bus mls 0 bottom
wire m2 0.4 $x_ri2 $y_mlsd [column mls 0] $y_mlsd
col $x_ri2 [list m2 $y_rij m2 $y_mlsd]

# LEVEL SHIFT: XMLS in its well at LSR to RLS8, XMLSW from VDD to RLS1 at LSWR
set y_lsr [expr {[get mls y] + 0.22}]
bus_at mls 1 $y_lsr
set x_lsr [unit rls $rls_units]
wire m2 0.4 [column mls 1] $y_lsr $x_lsr $y_lsr
up li [ring_x mls right] $y_lsr m2
col $x_lsr [list m1 [pad_y rls top] m2 $y_lsr]
gate mls 0 0 {top bottom}
set x_vls [get mls x]
col $x_vls [list m1 [gate_y mls top]] [expr {$height - 0.35}]
set x_lsw [expr {([ring_x mls right] + [ring_x mlsw left]) / 2.0 - 0.15}]
up m1 [unit rls 1] [pad_y rls top] m2
wire m2 0.4 [unit rls 1] [pad_y rls top] $x_lsw [pad_y rls top]
set y_lswd [bus mlsw 0 bottom]
wire m2 0.4 $x_lsw $y_lswd [column mlsw 0] $y_lswd
col $x_lsw [list m2 [pad_y rls top] m2 $y_lswd]
gate mlsw 0 0 top
set y_lswv [bus mlsw 1 top]
tie_vdd [column mlsw 1] $y_lswv

# POST-AMPLIFIER REPLICA
# XMSW from VDD to RS1 at SWR; XMPI from SR (RS2) to VPR, its gate on RT
set y_swd [bus msw 0 bottom]
set y_swv [bus msw 1 top]
tie_vdd [column msw 1] $y_swv
col [unit rs 0] [list m1 [pad_y rs top] m2 $y_swd]
wire m2 0.4 [unit rs 0] $y_swd [column msw 0] $y_swd
set y_mpis [bus mpi 0 bottom]
set y_mpid [bus mpi 1 top]
col [column mpi 0] [list m1 [pad_y rs top] m2 $y_mpis]
up li [get mpi x] $y_top m2
wire m2 0.4 [get mpi x] $y_top [get mpi x] $y_vdd
# VPR: RDA1, XMPI, XMSINK, XMPDV and XM2's source and well
set x_vpr [expr {[ring_x mtpd left] - 0.6}]
set y_vpr [expr {max([ring_y msink top], [ring_y m1 top]) + 0.7}]
up m1 $x_rt [pad_y rd top] m2
wire m2 0.4 $x_vpr [pad_y rd top] $x_rt [pad_y rd top]
wire m2 0.4 [column mpi 1] $y_mpid $x_vpr $y_mpid
set y_mpdv [expr {[get mpdv y] + 0.01}]
bus_at mpdv 0 $y_mpdv
wire m2 0.4 $x_vpr $y_mpdv [column mpdv 0] $y_mpdv
side_tie mpdv 1 right
col $x_vpr [list m2 [pad_y rd top] m2 $y_vpr m2 $y_mpdv m2 $y_mpid]
set y_snd [bus msink 1 top]
set y_sns [bus msink 0 bottom]
col [column msink 1] [list m2 $y_snd m2 $y_vpr]
wire m2 0.4 [column msink 1] $y_vpr $x_vpr $y_vpr
set y_m2s [bus m2 1 top]
set x_m2w [ring_x m2 right]
wire m2 0.4 [column m2 1] $y_m2s $x_m2w $y_m2s
col $x_m2w [list li $y_m2s m2 $y_vpr]
# G1R: the divider's tap to M1's gate
set x_tap [expr {([unit rd $k_g1] + [unit rd [expr {$k_g1 + 1}]]) / 2.0}]
set x_g1 [expr {([ring_x msink right] + [ring_x m1 left]) / 2.0}]
set y_g1 [get ry y]
col $x_tap [list m1 [pad_y rd top] m2 $y_g1]
wire m2 0.4 $x_g1 $y_g1 $x_tap $y_g1
gate m1 0 0 bottom $x_g1
gate m1 0 0 top
col $x_g1 [list m2 $y_g1 m1 [gate_y m1 bottom]]
# YR: M1's drain, RY1, XMPDY, C_Y, XMIY's drain and XM2's gate
set x_yr [expr {[ring_x m1 right] + 0.3}]
set x_d2 [expr {$x_yr + 0.85}]
set y_m1d [bus m1 1 top]
set y_m1s [bus m1 0 bottom]
wire m2 0.4 [column m1 1] $y_m1d $x_yr $y_m1d
set y_ry [pad_y ry top]
up m1 [unit ry $ry_units] $y_ry m2
wire m2 0.4 $x_yr $y_ry [unit ry $ry_units] $y_ry
set y_pdy [expr {[get mpdy y] + 0.01}]
bus_at mpdy 0 $y_pdy
wire m2 0.4 $x_yr $y_pdy [column mpdy 0] $y_pdy
side_tie mpdy 1 right
set y_miyd [bus miy 1 bottom]
set y_miyv [bus miy 0 top]
tie_vdd [column miy 0] $y_miyv
wire m2 0.4 [column miy 1] $y_miyd $x_yr $y_miyd
set x_m2g [expr {[ring_x m2 left] - 0.5}]
gate mcy 0 0 bottom $x_m2g
gate m2 0 0 bottom $x_m2g
gate m2 0 0 top
wire m1 0.23 $x_m2g [gate_y m2 bottom] $x_m2g [gate_y mcy bottom]
col $x_yr [list m2 $y_ry m2 $y_pdy m2 $y_m1d m2 $y_miyd m1 [gate_y mcy bottom]]
set y_mcyv [bus mcy {0 1} top]
tie_vdd [column mcy 0] $y_mcyv
# D2: XM2's drain into the sense diode
set y_m2d [bus m2 0 bottom]
wire m2 0.4 $x_d2 $y_m2d [column m2 0] $y_m2d
wire m2 0.4 $x_d2m [gate_y mir top] $x_d2 [gate_y mir top]
col $x_d2 [list m2 [gate_y mir top] m2 $y_m2d]

# NB: XMSK, XMDN, XMRDN, XMSINK and XMRDP, from the pin under XMSK
set y_nbl [expr {[gate_y mcl top] + 2.0}]   ;# clear of the row's straps
gate msink 0 0 top
up m1 [get mdn x] [gate_y mdn top] m2
wire m2 0.4 [get mdn x] [gate_y mdn top] $x_nb [gate_y mdn top]
wire m1 0.23 [get mrdn x] [gate_y mrdn top] [get mrdn x] $y_nbl   ;# the narrow detector's gate is lower
up m1 [get mrdn x] $y_nbl m2
wire m1 0.23 [get msink x] [gate_y msink top] [get msink x] $y_nbl   ;# the narrow sink's gate is lower
up m1 [get msink x] $y_nbl m2
wire m2 0.4 [get mrdn x] $y_nbl [get msink x] $y_nbl
col $x_nb [list m1 [gate_y msk bottom] m2 [gate_y mdn top] m2 $y_nbl m1 [gate_y mrdp bottom]] 0.35

# PD: one m2 line under the second n row, from XMCL to XMTPD; up to XMSW and the pin
set y_pd [expr {[ring_y ry top] + 0.25}]
set x_pdl $x_q
set x_pd [expr {[ring_x msw left] - 0.55}]
set x_pdr [expr {[ring_x mtpd left] - 0.3}]
wire m2 0.4 $x_pdl $y_pd $x_pdr $y_pd
foreach {name x} [list mcl $x_q mlsw [expr {[ring_x mlsw left] - 0.2}] mpdy [expr {[ring_x mpdy right] + 0.35}] \
        mtpd $x_pdr] {
    if {$name ne "mcl"} { gate $name 0 0 bottom $x }
    up m1 $x [gate_y $name bottom] m2
    wire m2 0.4 $x [gate_y $name bottom] $x $y_pd
}
gate mtpd 0 0 top
gate mpdy 0 0 top
set x_pdv [expr {[ring_x mtpd right] + 0.45}]   ;# XMPDV's gate joined to XMTPD's in m1
gate mtpd 0 0 bottom $x_pdv
gate mpdv 0 0 bottom $x_pdv
gate mpdv 0 0 top
wire m1 0.23 $x_pdv [gate_y mtpd bottom] $x_pdv [gate_y mpdv bottom]
gate msw 0 0 bottom $x_pd
gate msw 0 0 top
col $x_pd [list m2 $y_pd m1 [gate_y msw bottom]] [expr {$height - 0.35}]

# PG: the filter's gates and XMIY's
set x_pg [expr {[ring_x cpg right] - 2.5}]
set y_pg [gate_y miy bottom]
gate miy 0 0 bottom
wire m2 0.4 $x_pg $y_pg [get miy x] $y_pg
up m1 [get miy x] $y_pg m2
col $x_pg [list m1 [gate_y cpg top] m2 $y_pg] [expr {$height - 0.35}]

# PB: the load's gates
gate ld 0 [expr {$ld_nf - 1}] bottom
set x_pb [finger ld 2]
col $x_pb [list m1 [gate_y ld bottom]] [expr {$height - 0.35}]

# REMAINING VDD AND VSS TIES
tie_vdd [get mclu x]
tie_vdd [expr {[ring_x mrdp right] - 0.5}]
foreach name {msink m1} y [list $y_sns $y_m1s] {
    wire m2 0.4 [column $name 0] $y [column $name 0] [ring_y $name bottom]
    up li [column $name 0] [ring_y $name bottom] m2
}
wire li 0.3 [get mtpd x] [ring_y mtpd top] [get mtpd x] [ring_y mpdv bottom]
up li [ring_x mtpd right] [ring_y mtpd bottom] m2
wire m2 0.4 [ring_x mtpd right] [ring_y mtpd bottom] $x_vr [ring_y mtpd bottom]
wire m2 0.4 $x_vr [get rsk y] $x_vr [ring_y mtpd bottom]
foreach name {rpd rf rd} { up li $x_vr [get $name y] m2 }

# PORTS
pin VDD 1 m2 1.0 $y_vdd
pin VSS 2 m2 1.0 0.4
pin PD 3 m3 $x_pd [expr {$height - 0.35}]
pin PDB 4 m3 $x_pdb [expr {$height - 0.35}]
pin NB 5 m3 $x_nb 0.35
pin PB 6 m3 $x_pb [expr {$height - 0.35}]
pin PG 7 m3 $x_pg [expr {$height - 0.35}]
pin VLSO 8 m3 $x_vlso 0.35
pin VLS 9 m3 $x_vls [expr {$height - 0.35}]
pin RT 10 m3 $x_rt 0.35

write_block gl_replica
quit -noprompt
